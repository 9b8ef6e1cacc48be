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


def text_of(path, error):
    """A file's text as UTF-8, or error naming the file and the first byte that is not."""
    data = path.read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as problem:
        raise error(f"{path}: byte 0x{data[problem.start]:02x} at offset {problem.start} is not UTF-8") from None
