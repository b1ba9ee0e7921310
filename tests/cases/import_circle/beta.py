"""Made-up module that imports alpha, which imports it back"""

from .alpha import twice


def once(value):
    return value


def four_times(value):
    return twice(twice(value))
