"""Made-up module with a private helper"""


def _half(value):
    return value / 2
