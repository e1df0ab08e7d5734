"""Accuracy bench: output current error after one trim, over supply, temperature and output."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nutrex import bench, measure, spice, trim  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
VOUTS = (0.2, 1.1)
T_START, T_STOP, T_STEP = -40, 105, 5
ALIVE_UA = 5.0            # half the target: below it the core is taken as dead


def _tag(vdd: float, vo: float) -> str:
    """File tag of one supply and output voltage, e.g. 162_11 for 1.62 V and 1.1 V."""
    return f"{round(vdd * 100)}_{round(vo * 10)}"


def sweep(code: int) -> dict:
    """I(T) of outa and outb at each supply and output voltage, in uA."""
    wd = bench.workdir("sweep")
    ctl = []
    for vdd in SUPPLIES:
        for vo in VOUTS:
            tag = _tag(vdd, vo)
            ctl.append(f"alter Vsup dc = {vdd}")
            for k, bit in enumerate(bench.code_bits(code)):
                ctl.append(f"alter Vt{k} dc = {vdd * bit}")
            ctl += [f"alter Voa dc = {vo}", f"alter Vob dc = {vo}",
                    f"dc temp {T_START} {T_STOP} {T_STEP}",
                    f"wrdata sweep_{tag} i(Voa) i(Vob)",
                    "dc temp 27 27 1",
                    f"wrdata room_{tag} i(Voa) i(Vob)"]
    deck = spice.bench_prelude() + bench.surroundings(code, 1.8, 0.65) + (
        ".control\nsave i(Voa) i(Vob)\n" + "\n".join(ctl) + '\necho "swept = 1"\n.endc\n.end\n')
    spice.run(deck, wd, expect=("swept",))
    grid = np.arange(T_START, T_STOP + T_STEP / 2, T_STEP, dtype=float)
    temps = np.sort(np.append(grid, 27.0))
    order = np.argsort(np.append(grid, 27.0), kind="stable")
    out = {}
    for vdd in SUPPLIES:
        for vo in VOUTS:
            tag = _tag(vdd, vo)
            data = measure.read_wrdata(wd / f"sweep_{tag}", 4)
            room = measure.read_wrdata(wd / f"room_{tag}", 4)
            if data.shape[0] != len(grid) or not np.allclose(data[:, 0], grid):
                raise measure.MeasureError(f"sweep_{tag}: temperature column is not "
                                           f"{T_START}..{T_STOP} in {T_STEP} C steps")
            if room.shape[0] != 1 or room[0, 0] != 27.0:
                raise measure.MeasureError(f"room_{tag}: not one point at 27 C")
            data = np.vstack([data, room])[order]
            for col, port in ((1, "outa"), (3, "outb")):
                cur = data[:, col] * 1e6
                measure.check_alive(cur, ALIVE_UA, labels=[f"{port} {vdd} V {vo} V {t:g} C"
                                                          for t in temps])
                out[(port, vdd, vo)] = cur
    return temps, out


def figures(temps, curves, target=trim.TARGET_UA):
    """The three figures from the swept curves; pure, so that tests can feed it."""
    allv = np.concatenate([c for c in curves.values()])
    err, signed, _ = measure.worst_error_pct(allv, target)
    i27 = int(np.argmin(abs(temps - 27.0)))
    if temps[i27] != 27.0:
        raise measure.MeasureError("the sweep has no 27 C point")
    tcs = [measure.tceff_ppm(temps, c, c[i27]) for c in curves.values()]
    v_lo, v_nom, v_hi = SUPPLIES
    sens = []
    for port in ("outa", "outb"):
        for vo in VOUTS:
            _, worst, _ = measure.supply_sens_pct_v(curves[(port, v_lo, vo)],
                                                     curves[(port, v_nom, vo)],
                                                     curves[(port, v_hi, vo)], v_lo, v_hi)
            sens.append(worst)
    return err, signed, max(tcs), max(sens)


def produce():
    ia, code = bench.read_and_trim()
    temps, curves = sweep(code)
    err, signed, tc, sens = figures(temps, curves)
    return [("reading_ua", ia), ("trim_code", code), ("iout_err_signed_pct", signed),
            ("iout_err_pct", err), ("tceff_ppm", tc), ("supply_sens_pct_v", sens)]


if __name__ == "__main__":
    sys.exit(bench.run_command("accuracy", produce))
