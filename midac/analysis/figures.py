"""Finite numbers read from logs and tables."""

import math


def finite(word, where, error):
    """The float that word spells, or error naming the place where it is not a finite number."""
    try:
        value = float(word)
    except ValueError:
        raise error(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{word}' is not a finite number")
    return value
