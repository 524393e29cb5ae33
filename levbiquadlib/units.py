"""Quantities with SI prefixes and units, checked on the way in."""

from __future__ import annotations

import math
import re

PREFIXES = {
    "a": 1e-18,
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "µ": 1e-6,
    "m": 1e-3,
    "": 1.0,
    "k": 1e3,
    "meg": 1e6,
    "M": 1e6,
    "G": 1e9,
}

# unit name -> accepted spellings after the prefix
UNITS = {
    "m": ("m",),
    "F": ("F",),
    "Ohm": ("Ohm", "ohm", "Ω"),
    "A": ("A",),
    "V": ("V",),
    "Hz": ("Hz",),
    "s": ("s",),
}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PREFIX = "|".join(sorted((re.escape(p) for p in PREFIXES if p), key=len, reverse=True))


class QuantityError(ValueError):
    """A quantity that is malformed, in the wrong unit or out of range."""

    def __init__(self, name: str, message: str):
        super().__init__(f"{name}: {message}")
        self.argument = name


def _split(text: str, unit: str, name: str) -> float:
    spellings = UNITS[unit]
    suffix = "|".join(re.escape(s) for s in sorted(spellings, key=len, reverse=True))
    match = re.fullmatch(rf"\s*({_NUMBER})\s*({_PREFIX})?({suffix})?\s*", text)
    if match is None:
        other = re.fullmatch(rf"\s*{_NUMBER}\s*(?:{_PREFIX})?\s*([A-Za-zΩ]+)\s*", text)
        if other:
            raise QuantityError(name, f"'{text}' is not in {unit}")
        raise QuantityError(name, f"'{text}' is not a quantity (write it as 4p, 10k or 0.35u)")
    number, prefix, _ = match.groups()
    # a bare 'm' after the number is milli unless the unit itself is metres
    if prefix == "m" and unit == "m" and match.group(3) is None:
        prefix = ""
    return float(number) * PREFIXES[prefix or ""]


def quantity(value, unit: str, name: str, *, lo: float | None = None, hi: float | None = None,
             lo_open: bool = False) -> float:
    """Return `value` in base SI units, or raise QuantityError naming `name`.

    A number is taken as already in base units; a string may carry an SI
    prefix and the unit ("4p", "4pF", "10k", "0.35u").
    """
    if unit not in UNITS:
        raise QuantityError(name, f"unknown unit '{unit}'")
    if isinstance(value, bool) or value is None:
        raise QuantityError(name, f"missing or not a number: {value!r}")
    if isinstance(value, (int, float)):
        number = float(value)
    elif isinstance(value, str):
        number = _split(value, unit, name)
    else:
        raise QuantityError(name, f"not a quantity: {value!r}")
    if not math.isfinite(number):
        raise QuantityError(name, f"not a finite number: {value!r}")
    if lo is not None and lo_open and number <= lo:
        raise QuantityError(name, f"{format_si(number, unit)} must be more than {format_si(lo, unit)}")
    if lo is not None and number < lo:
        raise QuantityError(name, f"{format_si(number, unit)} is under the minimum {format_si(lo, unit)}")
    if hi is not None and number > hi:
        raise QuantityError(name, f"{format_si(number, unit)} is over the maximum {format_si(hi, unit)}")
    return number


def length_um(value, name: str, *, lo: float | None = None, hi: float | None = None) -> float:
    """A length in micrometres. A bare number is taken as micrometres."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        value = f"{value!r}u"
    metres = quantity(value, "m", name,
                      lo=None if lo is None else lo * 1e-6,
                      hi=None if hi is None else hi * 1e-6)
    if metres <= 0:
        raise QuantityError(name, "a length must be positive")
    return round(metres * 1e6, 6)


def count(value, name: str, *, lo: int = 1, hi: int | None = None) -> int:
    """A whole number such as a finger or unit count."""
    if isinstance(value, bool):
        raise QuantityError(name, f"not a whole number: {value!r}")
    if isinstance(value, str):
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise QuantityError(name, f"'{value}' is not a whole number")
        value = int(value)
    if isinstance(value, float):
        if not value.is_integer():
            raise QuantityError(name, f"{value} is not a whole number")
        value = int(value)
    if not isinstance(value, int):
        raise QuantityError(name, f"not a whole number: {value!r}")
    if value < lo:
        raise QuantityError(name, f"{value} is under the minimum {lo}")
    if hi is not None and value > hi:
        raise QuantityError(name, f"{value} is over the maximum {hi}")
    return value


def ratio(value, name: str) -> tuple[int, ...]:
    """A mirror ratio such as '1:1:2', every part a whole number of at least 1."""
    if isinstance(value, str):
        parts = value.split(":")
    elif isinstance(value, (tuple, list)):
        parts = list(value)
    else:
        raise QuantityError(name, f"not a ratio: {value!r}")
    if len(parts) < 2:
        raise QuantityError(name, f"'{value}' needs at least two parts, as in 1:1")
    out = []
    for part in parts:
        try:
            out.append(count(part.strip() if isinstance(part, str) else part, name))
        except QuantityError:
            raise QuantityError(name, f"'{value}' is not a ratio of whole numbers") from None
    return tuple(out)


def format_si(number: float, unit: str = "") -> str:
    """4e-12 -> '4p' plus the unit; used in messages and reports."""
    if number == 0:
        return f"0{unit}"
    exponent = int(math.floor(math.log10(abs(number)) / 3) * 3)
    exponent = max(-18, min(9, exponent))
    prefix = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}[exponent]
    scaled = number / 10 ** exponent
    text = f"{scaled:.4g}"
    return f"{text}{prefix}{unit}"

