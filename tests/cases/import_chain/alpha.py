"""Made-up module at the bottom of a chain"""


def once(value):
    return value
