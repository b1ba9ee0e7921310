"""Made-up module at the top of a chain"""

from . import alpha, beta


def thrice(value):
    return beta.twice(value) + alpha.once(value)
