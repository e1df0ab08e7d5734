"""Production trim: one reading of outa at code 32 in, one code out."""
from __future__ import annotations

import math
import numbers
import re
import sys

# trim law: W_ref(c) = W0 + c*Wu, I_out(c) = I_out(32)*W_ref(32)/W_ref(c)
W0_UNITS = 98
WU_UNITS = 1
W_OUT_UNITS = 260          # MA, MB: 2 x W_ref(32)
MIDSCALE = 32
CODES = range(64)
TARGET_UA = 10.0


class TrimError(ValueError):
    """A reading or a code that the trim can't use."""


class MissingReading(TrimError):
    """No reading at all: None or an empty string."""


class GarbledReading(TrimError):
    """A reading that is not a finite number in uA."""


class WrongUnit(GarbledReading):
    """A reading in a unit other than uA: the trim converts no unit."""


class NonPositiveReading(TrimError):
    """A reading of zero or below: a dead or reversed measurement."""


class OutOfRange(TrimError):
    """The nearest code lies outside 0..63: the part can't be trimmed to target."""


# A reading is a plain decimal in uA, with or without its unit. Another current unit is
# refused, never converted. An exponent is garbled, so that a value in amperes (9.73e-6) is
# not read as a tiny current.
_READING = re.compile(r"^(?P<number>[+-]?(?:\d+(?:\.\d*)?|\.\d+))(?P<exponent>[eE][+-]?\d+)?"
                      r"\s*(?P<unit>\S*)$")
_CURRENT_UNIT = re.compile(r"^[kmunpf\u00b5\u03bc]?A$")


def w_ref(code: float) -> float:
    """Reference-side width at `code`, in units."""
    return W0_UNITS + code * WU_UNITS


def parse_reading(reading) -> float:
    """The reading as a positive finite float in uA, or a TrimError."""
    if reading is None:
        raise MissingReading("no reading: outa at code 32 is required (uA)")
    if isinstance(reading, bool):
        raise GarbledReading(f"reading {reading!r} is a boolean, not a current in uA")
    if isinstance(reading, numbers.Real):
        value = float(reading)
    elif isinstance(reading, str):
        text = reading.strip()
        if not text:
            raise MissingReading("empty reading: outa at code 32 is required (uA)")
        m = _READING.match(text)
        if not m:
            raise GarbledReading(f"reading {reading!r} is not a plain decimal number in uA")
        if m["unit"] not in ("", "uA", "\u00b5A", "\u03bcA"):
            if not _CURRENT_UNIT.match(m["unit"]):
                raise GarbledReading(f"reading {reading!r} is not a plain decimal number in uA")
            raise WrongUnit(f"reading {reading!r} is in {m['unit']}: the trim takes outa in uA, "
                            "as a plain decimal such as 9.71 or 9.71 uA, and converts no unit")
        if m["exponent"]:
            raise GarbledReading(f"reading {reading!r} has an exponent: the trim takes a plain "
                                 "decimal in uA, so that a value in amperes is never read "
                                 "as a tiny current")
        value = float(m["number"])
    else:
        raise GarbledReading(f"reading {reading!r} of type {type(reading).__name__} "
                             "is not a number")
    if not math.isfinite(value):
        raise GarbledReading(f"reading {reading!r} is not a finite number")
    if value <= 0.0:
        raise NonPositiveReading(f"reading {value} uA is not positive: "
                                 "no current to trim")
    return value


def ideal_code(reading) -> float:
    """Real-valued code c* at which the law gives exactly TARGET_UA."""
    value = parse_reading(reading)
    return (w_ref(MIDSCALE) * value / TARGET_UA - W0_UNITS) / WU_UNITS


def _law(value: float, code: int) -> float:
    return value * w_ref(MIDSCALE) / w_ref(code)


def code_for(reading) -> int:
    """The code in 0..63 whose predicted outa is nearest TARGET_UA; raises, never clamps."""
    value = parse_reading(reading)
    c_star = (w_ref(MIDSCALE) * value / TARGET_UA - W0_UNITS) / WU_UNITS
    lo = math.floor(c_star)
    hi = lo + 1
    if w_ref(lo) <= 0:  # a width of zero or less has no current: only hi is a candidate
        code = hi
    else:
        err_lo = abs(_law(value, lo) - TARGET_UA)
        err_hi = abs(_law(value, hi) - TARGET_UA)
        code = lo if err_lo <= err_hi else hi
    if code not in CODES:
        raise OutOfRange(f"reading {value} uA needs code {code} (ideal {c_star:.2f}), "
                         f"outside {CODES.start}..{CODES.stop - 1}: not trimmable")
    return code


def predicted_ua(reading, code: int) -> float:
    """outa predicted by the law at `code`, from the reading at code 32 (uA)."""
    value = parse_reading(reading)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise TrimError(f"code {code!r} is not an integer in 0..63")
    return _law(value, int(code))


def step_pct(code: int) -> float:
    """Relative current step from `code` + 1 up to `code`: 100 * Wu / W_ref(code), in %.

    Largest at code 0 (1.02%), smallest at code 62 (0.625%).
    """
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) \
            or code not in range(CODES.start, CODES.stop - 1):
        raise TrimError(f"code {code!r} has no step above it in 0..63")
    return 100.0 * WU_UNITS / w_ref(int(code))


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m nutrex.trim READING\n"
              "  READING: outa in uA at 27 C, 1.8 V, code 32, outputs at 0.65 V",
              file=sys.stderr)
        return 2
    try:
        code = code_for(args[0])
        predicted = predicted_ua(args[0], code)
    except TrimError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    print(f"predicted_ua = {predicted:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
