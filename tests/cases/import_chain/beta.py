"""Made-up module in the middle of a chain"""

from .alpha import once


def twice(value):
    return once(value) * 2
