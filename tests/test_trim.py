"""Tests of the production trim."""
import subprocess
import sys
from pathlib import Path

import pytest

from nutrex import trim
from nutrex.trim import (GarbledReading, MissingReading, NonPositiveReading, OutOfRange,
                         TrimError, WrongUnit, code_for, predicted_ua, step_pct)

ROOT = Path(__file__).resolve().parents[1]


def reading_for(code: float) -> float:
    """outa at code 32 (uA) for which the law gives exactly 10 uA at `code`."""
    return trim.TARGET_UA * (trim.W0_UNITS + code) / (trim.W0_UNITS + trim.MIDSCALE)


def test_constants():
    assert (trim.W0_UNITS, trim.MIDSCALE, trim.TARGET_UA) == (98, 32, 10.0)
    assert list(trim.CODES) == list(range(64))


def fingers(cell: str) -> list[dict]:
    """The transistors of a generated array: drain, gate, source, w and l."""
    out = []
    for line in (ROOT / "ip" / f"{cell}.spice").read_text().splitlines():
        if line.startswith("X") and "fet" in line.split("$")[0]:
            _name, d, g, s, _body, _model, *params = line.split("$")[0].split()
            kv = dict(p.split("=") for p in params)
            out.append({"d": d, "g": g, "s": s, "w": kv["w"], "l": kv["l"]})
    return out


def test_law_matches_arrays():
    # one unit is half a 0.42/10 um finger; a width counts only on the gate line vg
    mirror = [f for f in fingers("nutrex_mirror") if f["g"] == "vg"]
    assert {(f["w"], f["l"]) for f in mirror} == {("0.42", "10")}
    units = {node: 2 * sum(f["d"] == node for f in mirror) for node in ("sa", "sb", "da", "db")}
    assert units == {"sa": trim.W0_UNITS, "sb": trim.W0_UNITS,
                     "da": trim.W_OUT_UNITS, "db": trim.W_OUT_UNITS}
    assert trim.W_OUT_UNITS == 2 * trim.w_ref(trim.MIDSCALE)

    # bit k: 2^k units on each side; bit 0 is two fingers in series
    array = [f for f in fingers("nutrex_trim") if f["l"] == "10"]
    assert {f["w"] for f in array} == {"0.42"}
    for node, mid in (("sa", "ta0"), ("sb", "tb0")):
        pair = sorted((f["d"], f["s"]) for f in array if f["g"] == "g0" and mid in (f["d"], f["s"]))
        assert pair == [(node, mid), (mid, "vdd")]
        for k in range(1, 6):
            n = sum(f["g"] == f"g{k}" and f["d"] == node and f["s"] == "vdd" for f in array)
            assert 2 * n == 2 ** k * trim.WU_UNITS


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


@pytest.mark.parametrize("bad", ["9.71 nA", "0.00971 mA", "9.71e-6 A", "9.71 A", "9710 nA"])
def test_wrong_unit(bad):
    with pytest.raises(WrongUnit, match="takes outa in uA") as err:
        code_for(bad)
    assert bad.split()[-1] in str(err.value)


@pytest.mark.parametrize("text", ["9.71 uA", "9.71 \u00b5A", "9.71 \u03bcA", "9.71uA"])
def test_micro_sign_is_the_same_unit(text):
    assert code_for(text) == code_for(9.71)


def test_exponent_is_refused_as_amperes():
    with pytest.raises(GarbledReading, match="value in amperes"):
        code_for("9.71e-6")


@pytest.mark.parametrize("bad", [0, 0.0, "0", "0.000", -9.73, "-9.73", "-0.1 uA"])
def test_zero_and_negative(bad):
    with pytest.raises(NonPositiveReading):
        code_for(bad)


def test_errors_are_value_errors():
    for cls in (MissingReading, GarbledReading, WrongUnit, NonPositiveReading, OutOfRange):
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


# Readings from the function bench of the clean-clone CI run of signoff/nutrex.toml: outa at
# code 32 with the outputs at 0.2 V, extracted mirror, one a corner. ss_cold runs at 1.62 V and
# -40 C and ff_hot at 1.98 V and 105 C, not at the trim's 27 C and 1.8 V, so here they serve as
# readings as far from 10 uA as those corners' outputs.
#   tt      9.71456 uA: c* = 130 * 0.971456 - 98 = 28.29, I(28) = 10.0230, I(29) = 9.9440 -> 28
#   ss_cold 9.06206 uA: c* = 19.81, I(19) = 10.0690, I(20) = 9.9836 -> 20
#   ff_hot  10.8167 uA: c* = 42.62, I(42) = 10.0441, I(43) = 9.9728 -> 43
@pytest.mark.parametrize("reading, code, predicted", [(9.71456, 28, 10.0230),
                                                      (9.06206, 20, 9.9836),
                                                      (10.8167, 43, 9.9728)])
def test_function_bench_corners(reading, code, predicted):
    assert code_for(reading) == code
    assert code_for(f"{reading} uA") == code
    assert predicted_ua(reading, code) == pytest.approx(predicted, abs=1e-4)
    lo = int(trim.ideal_code(reading))
    half_step = (predicted_ua(reading, lo) - predicted_ua(reading, lo + 1)) / 2
    assert abs(predicted_ua(reading, code) - trim.TARGET_UA) <= half_step


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "nutrex.trim", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_code():
    # 9.6 uA: code 27 as above, 9.6 * 130 / 125 = 9.984 uA
    p = _cli("9.6")
    assert p.returncode == 0 and p.stdout.splitlines() == ["code = 27", "predicted_ua = 9.9840"]
    assert p.stderr == ""


def test_cli_reading_from_tt():
    p = _cli("9.71456 uA")
    assert p.returncode == 0 and p.stdout.splitlines() == ["code = 28", "predicted_ua = 10.0230"]


@pytest.mark.parametrize("args", [("abc",), ("-3",), ("20",), ()])
def test_cli_errors_exit_2(args):
    p = _cli(*args)
    assert p.returncode == 2 and p.stdout == "" and p.stderr.strip()


@pytest.mark.parametrize("arg, reason", [("abc", "not a plain decimal"), ("", "empty reading"),
                                         ("   ", "empty reading"), ("9.71 nA", "is in nA"),
                                         ("9.71e-6", "value in amperes"),
                                         ("-3", "not positive"), ("20", "outside 0..63")])
def test_cli_reason_on_stderr(arg, reason):
    p = _cli(arg)
    assert p.returncode == 2 and p.stdout == ""
    assert p.stderr.startswith("trim: ") and reason in p.stderr


@pytest.mark.parametrize("args", [(), ("9.7", "9.8")])
def test_cli_usage_exit_2(args):
    p = _cli(*args)
    assert p.returncode == 2 and p.stdout == "" and p.stderr.startswith("usage: ")
