"""Made-up module that takes alpha's private helper"""

from . import alpha


def quarter(value):
    return alpha._half(alpha._half(value))
