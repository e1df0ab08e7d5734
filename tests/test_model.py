"""Tests of the model of the output current and of its agreement measure."""
import math

import numpy as np
import pytest

from nutrex import model, trim
from nutrex.model import Core, Mirror, Model, ModelError, Resistor, agreement_pct, spread_pct

BETA = 200e-6         # A/V^2
V_T = 0.45            # V
R = 120e3             # ohm


def square_law_core(replica_share: float = 0.0) -> Core:
    volts = np.round(np.arange(0.40, 0.80001, 0.0005), 6)
    temps = np.array([-40.0, 27.0, 105.0])
    branch = np.tile(BETA * np.clip(volts - V_T, 0, None) ** 2, (temps.size, 1))
    replica = replica_share * branch
    return Core(volts, temps, branch, replica, np.full(branch.shape, 0.3))


def ideal_mirror(code: int = 32, offset: float = 0.0, branch: float = 0.0) -> Mirror:
    temps = np.array([-40.0, 105.0])
    return Mirror(code, 1.8, temps, np.zeros(2), np.full(2, branch), np.full(2, offset),
                  temps, {code: np.zeros(2)}, {code: np.full(2, offset)}, 0.0, 0.0, 0.0)


def flat_resistor(r: float = R) -> Resistor:
    return Resistor(body=r, head=0.0, alpha1=0.0, alpha2=0.0)


def square_law_root(r: float = R) -> float:
    """V with BETA*(V - V_T)^2 = V/r, the upper root."""
    a, b, c = BETA, -(2 * BETA * V_T + 1 / r), BETA * V_T ** 2
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


# agreement

def test_agreement_known_answer():
    err, worst = agreement_pct([10.1e-6, 10.0e-6], [10.0e-6, 10.0e-6])
    assert err == pytest.approx(1.0)
    assert worst == 0


def test_agreement_factor_of_two():
    assert agreement_pct([20e-6], [10e-6])[0] == pytest.approx(100.0)
    assert agreement_pct([5e-6], [10e-6])[0] == pytest.approx(50.0)


def test_agreement_sign_of_the_difference():
    low, _ = agreement_pct([9.9e-6], [10e-6])
    high, _ = agreement_pct([10.1e-6], [10e-6])
    assert low == pytest.approx(1.0) and high == pytest.approx(1.0)


def test_agreement_worst_in_both_orders():
    ref = [10e-6, 10e-6, 10e-6]
    assert agreement_pct([10.3e-6, 10.1e-6, 10.0e-6], ref) == pytest.approx((3.0, 0))
    assert agreement_pct([10.0e-6, 10.1e-6, 10.3e-6], ref) == pytest.approx((3.0, 2))


@pytest.mark.parametrize("m, x", [([], []), ([1e-5], [1e-5, 1e-5]), ([float("nan")], [1e-5]),
                                  ([1e-5], [float("inf")]), ([-1e-5], [1e-5]),
                                  ([1e-5], [0.0])])
def test_agreement_refuses_garbled_sweeps(m, x):
    with pytest.raises(ModelError):
        agreement_pct(m, x)


def test_agreement_refuses_text():
    with pytest.raises(ValueError):
        agreement_pct(["ten"], [1e-5])


# resistor

def test_resistor_law_from_sweeps():
    temps = np.arange(-40.0, 106.0, 5.0)
    dt = temps - model.T_NOM
    law = 1 + 514e-6 * dt + 1.22e-6 * dt * dt
    short = 650.0 * law + 300.0
    long = 1950.0 * law + 300.0
    cell = 129 * short
    r = Resistor.from_sweeps(temps, cell, short, long)
    assert r.alpha1 == pytest.approx(514e-6, rel=1e-6)
    assert r.alpha2 == pytest.approx(1.22e-6, rel=1e-5)
    assert r.body == pytest.approx(129 * 650.0, rel=1e-9)
    assert r.head == pytest.approx(129 * 300.0, rel=1e-6)
    assert r.alpha_r(model.T_NOM) == pytest.approx(514e-6 * 650 / 950, rel=1e-6)


def test_resistor_refuses_swapped_segments():
    temps = np.arange(-40.0, 106.0, 5.0)
    with pytest.raises(ModelError):
        Resistor.from_sweeps(temps, np.full(temps.size, 1e5), np.full(temps.size, 2e3),
                             np.full(temps.size, 1e3))


# loop

def test_working_point_known_answer():
    m = Model("test", square_law_core(), flat_resistor(), ideal_mirror())
    v_a, v_b, i_a = m.working_point(27.0)
    v = square_law_root()
    assert v_a == pytest.approx(v, abs=1e-6) and v_b == pytest.approx(v, abs=1e-6)
    assert i_a == pytest.approx(v / R, rel=1e-4)


def test_output_follows_the_trim_law():
    m = Model("test", square_law_core(), flat_resistor(), ideal_mirror())
    i_a = m.working_point(27.0)[2]
    for code in (0, 32, 63):
        assert m.iout(27.0, code=code) == pytest.approx(i_a * 260 / trim.w_ref(code), rel=1e-9)
    assert m.iout(27.0, code=0) > m.iout(27.0, code=63)


def test_replica_draws_from_the_resistor_branch():
    # I_A(V) = V/R + k*I_J: with the replica on b the branch settles at a higher V
    plain = Model("test", square_law_core(), flat_resistor(), ideal_mirror())
    shared = Model("test", square_law_core(0.1), flat_resistor(), ideal_mirror())
    assert shared.working_point(27.0)[0] > plain.working_point(27.0)[0]


def test_working_point_at_half_the_resistor():
    low = Model("test", square_law_core(), flat_resistor(R / 2), ideal_mirror())
    v = square_law_root(R / 2)
    assert low.working_point(27.0)[2] == pytest.approx(v / (R / 2), rel=1e-4)


def test_offset_raises_v_a_above_v_b():
    m = Model("test", square_law_core(), flat_resistor(), ideal_mirror(offset=1e-3))
    v_a, v_b, _ = m.working_point(27.0)
    assert v_a - v_b == pytest.approx(1e-3, abs=1e-9)


def test_resistor_sensitivity_against_hand_value():
    m = Model("test", square_law_core(), flat_resistor(), ideal_mirror())
    v = square_law_root()
    g_r = 2 * BETA * (v - V_T) * R
    s = m.sensitivities(27.0, step=1e-5)
    assert s["resistor"] == pytest.approx(-g_r / (g_r - 1), rel=1e-3)
    assert s["ztc"] == pytest.approx(-1 / (g_r - 1), rel=1e-3)
    assert s["mirror"] == 1.0


def test_no_working_point_raises():
    m = Model("test", square_law_core(), flat_resistor(1e3), ideal_mirror())
    with pytest.raises(ModelError, match="working points"):
        m.working_point(27.0)


def test_outside_the_sweep_raises():
    m = Model("test", square_law_core(), flat_resistor(), ideal_mirror())
    with pytest.raises(ModelError):
        m.iout(125.0)
    with pytest.raises(ModelError):
        m.iout(27.0, code=64)


def test_garbled_tables_raise():
    core = square_law_core()
    with pytest.raises(ModelError):
        Core(core.volts[::-1], core.temps, core.branch, core.replica, core.k)
    with pytest.raises(ModelError):
        Core(core.volts, core.temps, core.branch[:, :-1], core.replica, core.k)
    bad = core.branch.copy()
    bad[1, 3] = np.nan
    with pytest.raises(ModelError):
        Core(core.volts, core.temps, bad, core.replica, core.k)


# records

def test_record_round_trip(tmp_path):
    m = Model("test", square_law_core(), Resistor(1e5, 3e4, 5e-4, 1e-6), ideal_mirror(28, 3e-4))
    m.save(tmp_path / "model")
    back = Model.load(tmp_path / "model")
    assert back.iout(27.0) == m.iout(27.0)
    assert back.mirror.code == 28


def test_missing_record_raises(tmp_path):
    with pytest.raises(ModelError):
        Model.load(tmp_path / "none")


# spread

def test_spread_known_answer():
    assert spread_pct({"a": 0.003, "b": 0.004}, {"a": 1.0, "b": 1.0}) == pytest.approx(0.5)
    assert spread_pct({"a": 0.003}, {"a": -2.0}) == pytest.approx(0.6)


@pytest.mark.parametrize("sigmas", [{"a": -0.01}, {"a": float("nan")}, {"c": 0.01}])
def test_spread_refuses_garbled(sigmas):
    with pytest.raises(ModelError):
        spread_pct(sigmas, {"a": 1.0})


# per-code entries

def test_code_entries_interpolate_in_temperature_and_width():
    temps = np.array([-40.0, 105.0])
    codes_t = np.array([-40.0, 27.0, 105.0])
    m = Mirror(32, 1.8, temps, np.zeros(2), np.zeros(2), np.zeros(2), codes_t,
               {0: [0.004, 0.002, 0.0], 32: [0.0, 0.0, 0.0], 63: [-0.003, -0.001, 0.001]},
               {0: [0.0, 0.0, 0.0], 32: [0.0, 0.0, 0.0], 63: [0.0, 0.0, 0.0]}, 0.0, 0.0, 0.0)
    assert m.at(-40.0, 1.8, 0)[0] == pytest.approx(0.004)
    assert m.at(66.0, 1.8, 0)[0] == pytest.approx(0.001)
    assert m.at(27.0, 1.8, 63)[0] == pytest.approx(-0.001)
    # code 16 sits halfway between the widths of codes 0 and 32
    assert m.at(-40.0, 1.8, 16)[0] == pytest.approx(0.002)
    assert m.at(27.0, 1.8, 32)[0] == 0.0


def test_code_entries_need_the_trim_code():
    temps = np.array([-40.0, 105.0])
    with pytest.raises(ModelError, match="code 28 missing"):
        Mirror(28, 1.8, temps, np.zeros(2), np.zeros(2), np.zeros(2), temps,
               {32: np.zeros(2)}, {32: np.zeros(2)}, 0.0, 0.0, 0.0)
