"""Tests of the production trim."""
import subprocess
import sys
from pathlib import Path

import pytest

from nutrex import trim
from nutrex.trim import (GarbledReading, MissingReading, NonPositiveReading, OutOfRange,
                         TrimError, code_for, predicted_ua, step_pct)

ROOT = Path(__file__).resolve().parents[1]


def reading_for(code: float) -> float:
    """outa at code 32 (uA) for which the law gives exactly 10 uA at `code`."""
    return trim.TARGET_UA * (trim.W0_UNITS + code) / (trim.W0_UNITS + trim.MIDSCALE)


def test_constants():
    assert (trim.W0_UNITS, trim.MIDSCALE, trim.TARGET_UA) == (98, 32, 10.0)
    assert list(trim.CODES) == list(range(64))


@pytest.mark.parametrize("code", [0, 1, 7, 20, 31, 32, 33, 45, 62, 63])
def test_known_codes_exact(code):
    assert code_for(reading_for(code)) == code
    assert predicted_ua(reading_for(code), code) == pytest.approx(10.0, abs=1e-12)


@pytest.mark.parametrize("code", [1, 20, 32, 45, 62])
def test_known_codes_perturbed(code):
    # +-0.3 of a code still rounds to the code; +-0.7 goes to the neighbour
    assert code_for(reading_for(code + 0.3)) == code
    assert code_for(reading_for(code - 0.3)) == code
    assert code_for(reading_for(code + 0.7)) == code + 1
    assert code_for(reading_for(code - 0.7)) == code - 1


def test_midscale_reading_is_midscale():
    assert code_for(10.0) == 32
    assert code_for("10") == 32


def test_sign_high_reading_gives_high_code():
    # outa too high at code 32: widen the reference side, so the code goes up
    # 10.4 uA: c* = 130 * 1.04 - 98 = 37.2
    assert code_for(10.4) == 37
    assert predicted_ua(10.4, 37) == pytest.approx(10.4 * 130 / 135)
    assert predicted_ua(10.4, 37) < 10.4


def test_sign_low_reading_gives_low_code():
    # 9.6 uA: c* = 130 * 0.96 - 98 = 26.8
    assert code_for(9.6) == 27
    assert predicted_ua(9.6, 27) > 9.6


def test_nearest_in_current_not_in_code():
    # between codes 63 and 64 the current midway lies at c = 63.4985, not 63.5
    assert code_for(reading_for(63.49)) == 63
    with pytest.raises(OutOfRange):
        code_for(reading_for(63.499))


def test_range_ends_reachable():
    assert code_for(reading_for(0)) == 0
    assert code_for(reading_for(63)) == 63
    assert code_for(reading_for(-0.45)) == 0
    assert code_for(reading_for(63.45)) == 63


@pytest.mark.parametrize("c_star", [-0.6, -1.0, -30.0, 63.6, 64.0, 100.0])
def test_beyond_range_raises(c_star):
    with pytest.raises(OutOfRange, match="outside 0..63"):
        code_for(reading_for(c_star))


def test_value_in_amperes_is_out_of_range():
    with pytest.raises(OutOfRange):
        code_for(9.73e-6)


def test_string_forms():
    r = reading_for(40)
    assert code_for(f"{r:.6f}") == 40
    assert code_for(f"  {r:.6f} uA ") == 40
    assert code_for(f"{r:.6f}uA") == 40
    assert code_for(10) == 32


@pytest.mark.parametrize("bad", [None, "", "   "])
def test_missing(bad):
    with pytest.raises(MissingReading):
        code_for(bad)


@pytest.mark.parametrize("bad", ["9,7", "abc", "nan", "inf", "-inf", float("nan"),
                                 float("inf"), True, False, "9.73e-6", "9.73 A", "9.7 mA",
                                 "uA", "9.7.3", [9.7], b"9.7"])
def test_garbled(bad):
    with pytest.raises(GarbledReading):
        code_for(bad)


@pytest.mark.parametrize("bad", [0, 0.0, "0", "0.000", -9.73, "-9.73", "-0.1 uA"])
def test_zero_and_negative(bad):
    with pytest.raises(NonPositiveReading):
        code_for(bad)


def test_errors_are_value_errors():
    for cls in (MissingReading, GarbledReading, NonPositiveReading, OutOfRange):
        assert issubclass(cls, TrimError) and issubclass(cls, ValueError)


def test_steps_and_range():
    assert step_pct(0) == pytest.approx(100 / 98)
    assert step_pct(62) == pytest.approx(100 / 160)
    assert predicted_ua(10.0, 0) / 10.0 - 1 == pytest.approx(130 / 98 - 1)   # +32.7 %
    assert predicted_ua(10.0, 63) / 10.0 - 1 == pytest.approx(130 / 161 - 1)  # -19.3 %
    with pytest.raises(TrimError):
        step_pct(63)
    with pytest.raises(TrimError):
        predicted_ua(10.0, 64)
    with pytest.raises(TrimError):
        predicted_ua(10.0, 3.0)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "nutrex.trim", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_code():
    p = _cli("9.6")
    assert p.returncode == 0 and p.stdout.strip() == "27"


@pytest.mark.parametrize("args", [("abc",), ("-3",), ("20",), ()])
def test_cli_errors_exit_2(args):
    p = _cli(*args)
    assert p.returncode == 2 and p.stdout == "" and p.stderr.strip()
