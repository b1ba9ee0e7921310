"""Made-up module that imports beta, which imports it back"""

from . import beta


def twice(value):
    return beta.once(value) * 2
