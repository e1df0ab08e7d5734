"""Model bench: the model from block runs at this corner against the whole macro's transistors."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nutrex import bench, measure, model, spice, trim  # noqa: E402

T_START, T_STOP = -40, 105
CORE_STEP = 1                           # C, the core's table
BLOCK_STEP = 5                          # C, mirror and OTA ops and the transistor sweep
V_START, V_STOP, V_STEP = 0.40, 0.80, 0.001
SEGMENT = "w=1 l=2"                     # two kit segments, whose difference is body alone
LONG_SEGMENT = "w=1 l=6"
CODES = (0, 32, 63)
CODE_TEMPS = (-40.0, 27.0, 105.0)
SUPPLIES = (1.62, 1.98)                 # the supply slope, over the specified range
VOUTS = (0.2, 1.1)                      # the output slope, over the compliance range
GATE_FROM, GATE_TO, GATE_STEP = 0.5, 1.5, 0.01   # V below vdd, the mirror block's gate sweep
NOISE_BAND = (10.0, 1e6)
ROOT = Path(__file__).resolve().parents[1]


def corner_vdd() -> float:
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise spice.SpiceError("$SIGNOFF_VDD is not set to a number: run through signoff") from exc


def block_temps() -> np.ndarray:
    return np.arange(T_START, T_STOP + 0.5, BLOCK_STEP, dtype=float)


def core_temps() -> np.ndarray:
    return np.arange(T_START, T_STOP + 0.5, CORE_STEP, dtype=float)


def core_block() -> model.Core:
    """The ztc cell with a = b = V over V and T, and kit fingers with their channel off."""
    wd = bench.workdir("core")
    deck = spice.bench_prelude() + f"""
Va a 0 0.6
Vb a b 0
x1 a b 0 0 nutrex_ztc

* junction alone: a ztc finger and a replica finger with gate on source
Vj j 0 0.6
Vjz j jz 0
Vjr j jr 0
XJZ jz 0 0 jz sky130_fd_pr__nfet_01v8 w=0.48 l=2 nf=1 as=0.1392 ad=0.1392 ps=1.54 pd=1.54
XJR jr 0 0 jr sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.control
save i(Va) i(Vb) i(Vjz) i(Vjr)
dc Va {V_START} {V_STOP} {V_STEP} temp {T_START} {T_STOP} {CORE_STEP}
wrdata cell i(Va) i(Vb)
dc Vj {V_START} {V_STOP} {V_STEP} temp {T_START} {T_STOP} {CORE_STEP}
wrdata finger i(Vjz) i(Vjr)
echo "swept = 1"
.endc
.end
"""
    spice.run(deck, wd, expect=("swept",))
    volts = np.round(np.arange(V_START, V_STOP + V_STEP / 2, V_STEP), 6)
    temps = core_temps()
    shape = (temps.size, volts.size)
    cell = measure.read_wrdata(wd / "cell", 4)
    finger = measure.read_wrdata(wd / "finger", 4)
    for name, data in (("cell", cell), ("finger", finger)):
        if data.shape[0] != volts.size * temps.size or \
                not np.allclose(data[:volts.size, 0], volts):
            raise measure.MeasureError(f"core {name}: not a {volts.size} x {temps.size} sweep")
    # Va supplies both ports; Vb carries b's share
    total = -cell[:, 1].reshape(shape)
    replica = cell[:, 3].reshape(shape)
    branch = total - replica
    k = finger[:, 3].reshape(shape) / (3 * finger[:, 1].reshape(shape))
    return model.Core(volts, temps, branch, replica, k)


def resistor_block() -> model.Resistor:
    """R(T) of the cell and of a short and a long kit segment."""
    wd = bench.workdir("resistor")
    deck = spice.bench_prelude() + f"""
Vp p 0 0.6
x1 p 0 0 nutrex_rref
Vs s 0 0.01
XRS s 0 0 sky130_fd_pr__res_high_po {SEGMENT}
Vl l 0 0.01
XRL l 0 0 sky130_fd_pr__res_high_po {LONG_SEGMENT}

.control
save i(Vp) i(Vs) i(Vl)
dc temp {T_START} {T_STOP} {CORE_STEP}
wrdata resistor i(Vp) i(Vs) i(Vl)
echo "swept = 1"
.endc
.end
"""
    spice.run(deck, wd, expect=("swept",))
    data = measure.read_wrdata(wd / "resistor", 6)
    temps = core_temps()
    if data.shape[0] != temps.size or not np.allclose(data[:, 0], temps):
        raise measure.MeasureError("resistor: temperature column is not the sweep")
    return model.Resistor.from_sweeps(temps, -0.6 / data[:, 1], -0.01 / data[:, 3],
                                      -0.01 / data[:, 5])


def _points(wd: Path, deck: str, points: list[dict], names: tuple) -> list[dict]:
    """Run each point (temp, alters, its analysis lines) and print `names` with its index.

    A point's analysis defaults to one op; names are (name, expression) pairs, or a bare name
    that the analysis itself defines as NAME_n.
    """
    ctl = []
    pairs = [(n, None) if isinstance(n, str) else n for n in names]
    for n, point in enumerate(points):
        ctl.append(f"option temp={point['temp']}")
        ctl += [f"alter {dev} dc = {value:.9g}" for dev, value in point["alter"].items()]
        ctl += [line.format(n=n) for line in point.get("analysis", ["op"])]
        ctl += [f"let {name}_{n} = {expr}" for name, expr in pairs if expr]
        ctl += [f'echo "{name}_{n} = $&{name}_{n}"' for name, _ in pairs]
    text = deck + ".control\n" + "\n".join(ctl) + '\necho "done = 1"\n.endc\n.end\n'
    fig = spice.run(text, wd, expect=("done",) + tuple(f"{name}_{n}" for n in range(len(points))
                                                     for name, _ in pairs))
    return [{name: fig[f"{name}_{n}"] for name, _ in pairs} for n in range(len(points))]


def mirror_block(code: int, vdd: float, points: list[dict]) -> list[dict]:
    """Mirror, trim and bias cells with a held at V_a and b at V_b, read where a takes I_a.

    The gate line is swept from near vdd down, and every figure is read where the current
    into a crosses I_a. An op under a servo on the gate line failed to converge at some
    points (at ff_hot), while the sweep follows its own solution from point to point.
    """
    deck = spice.bench_prelude() + f"""
Vsup vdd 0 {vdd}
{bench.trim_pins(code, vdd)}
Vg vg 0 {vdd}
Vhold a 0 0.6
Vb b 0 0.6
Voa outa 0 {model.VOUT_NOM}
Vob outb 0 {model.VOUT_NOM}
Xmirror vdd vg vcas sa sb a b outa outb nutrex_mirror
Xtrim vdd 0 vg sa sb t0 t1 t2 t3 t4 t5 nutrex_trim
Xbias vdd 0 vg vcas vbn nutrex_bias
"""
    runs = []
    for p in points:
        alter = {"Vhold": p["v_a"], "Vb": p["v_b"], "Vsup": p["vdd"], "Voa": p["vout"],
                 "Vob": p["vout"]}
        alter.update({f"Vt{k}": p["vdd"] * bit for k, bit in enumerate(bench.code_bits(p["code"]))})
        target = f"{p['i_a']:.9g}"
        runs.append({"temp": p["temp"], "alter": alter, "analysis": [
            f"dc Vg {p['vdd'] - GATE_FROM:.4f} {p['vdd'] - GATE_TO:.4f} {-GATE_STEP}",
            "let ia = i(Vhold)",
            f"meas dc vgate_{{n}} when ia={target}",
            f"meas dc ioa_{{n}} find i(Voa) when ia={target}",
            f"meas dc ib_{{n}} find i(Vb) when ia={target}"]})
    return _points(bench.workdir("mirror"), deck, runs, ("ioa", "ib", "vgate"))


def ota_block(vdd: float, points: list[dict]) -> list[dict]:
    """The OTA as a follower with a level shift, so that its output sits on the gate line's
    voltage; the bias cell runs from that voltage. Prints V(inn) - V(inp)."""
    deck = spice.bench_prelude() + f"""
Vsup vdd 0 {vdd}
Vgl vgl 0 0.7
Xbias vdd 0 vgl vcas vbn nutrex_bias
Vinp inp 0 0.6
Vsh out inn 0.1
Xota inp inn out vbn vdd 0 nutrex_ota
"""
    runs = [{"temp": p["temp"], "alter": {"Vsup": p["vdd"], "Vgl": p["vg"], "Vinp": p["v_b"],
                                          "Vsh": p["vg"] - p["v_b"]}} for p in points]
    names = (("vos", "v(inn) - v(inp)"),)
    return _points(bench.workdir("ota"), deck, runs, names)


def blocks(code: int, vdd: float, core: model.Core, resistor: model.Resistor) -> model.Mirror:
    """Mirror and OTA at the ideal loop's working points: over T at the trim code, at a few
    codes at CODE_TEMPS, and at T_TRIM for the output and supply slopes."""
    temps = block_temps()
    zero = np.zeros_like(temps)
    ideal = model.Mirror(code, vdd, temps, zero, zero, zero, CODE_TEMPS,
                         {code: np.zeros(len(CODE_TEMPS))}, {code: np.zeros(len(CODE_TEMPS))},
                         0.0, 0.0, 0.0)
    first = model.Model("ideal", core, resistor, ideal)

    def point(t: float, **change) -> dict:
        v_a, v_b, i_a = first.working_point(t)
        p = dict(temp=t, v_a=v_a, v_b=v_b, i_a=i_a, vdd=vdd, code=code, vout=model.VOUT_NOM)
        p.update(change)
        return p

    # over T, then codes, then slopes
    codes = sorted(set(CODES) | {code})
    over_t = [point(t) for t in temps]
    by_code = [point(t, code=c) for t in CODE_TEMPS for c in codes]
    slopes = [point(model.T_TRIM, vout=VOUTS[0]), point(model.T_TRIM, vout=VOUTS[1]),
              point(model.T_TRIM, vdd=SUPPLIES[0]), point(model.T_TRIM, vdd=SUPPLIES[1])]
    points = over_t + by_code + slopes
    for p, m in zip(points, mirror_block(code, vdd, points)):
        p["vg"] = m["vgate"]
        p["ratio_error"] = m["ioa"] / (p["i_a"] * trim.W_OUT_UNITS / trim.w_ref(p["code"])) - 1
        p["branch_error"] = m["ib"] / p["i_a"] - 1
    for p, o in zip(points, ota_block(vdd, points)):
        p["offset"] = o["vos"]

    def per_code(name: str) -> dict:
        return {c: [p[name] for p in by_code if p["code"] == c] for c in codes}

    lo_o, hi_o, lo_s, hi_s = slopes
    return model.Mirror(
        code=code, vdd=vdd, temps=temps,
        ratio_error=[p["ratio_error"] for p in over_t],
        branch_error=[p["branch_error"] for p in over_t],
        offset=[p["offset"] for p in over_t],
        code_temps=CODE_TEMPS,
        ratio_error_codes=per_code("ratio_error"), offset_codes=per_code("offset"),
        g_out=((hi_o["ratio_error"] - lo_o["ratio_error"]) / (1 + lo_o["ratio_error"])
               / (hi_o["vout"] - lo_o["vout"])),
        ratio_error_supply=((hi_s["ratio_error"] - lo_s["ratio_error"])
                            / (hi_s["vdd"] - lo_s["vdd"])),
        offset_supply=(hi_s["offset"] - lo_s["offset"]) / (hi_s["vdd"] - lo_s["vdd"]))


def transistors(code: int, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """outa of the whole macro over T at this corner's supply, outputs at VOUT_NOM."""
    wd = bench.workdir("transistors")
    deck = spice.bench_prelude() + bench.surroundings(code, vdd, model.VOUT_NOM) + f"""
.control
save i(Voa)
dc temp {T_START} {T_STOP} {BLOCK_STEP}
wrdata outa i(Voa)
echo "swept = 1"
.endc
.end
"""
    spice.run(deck, wd, expect=("swept",))
    data = measure.read_wrdata(wd / "outa", 2)
    temps = block_temps()
    if data.shape[0] != temps.size or not np.allclose(data[:, 0], temps):
        raise measure.MeasureError("transistors: temperature column is not the sweep")
    current = data[:, 1]
    measure.check_alive(current * 1e6, 5.0, labels=[f"outa {t:g} C" for t in temps])
    return temps, current


def noise() -> list[tuple[str, float]]:
    """outa's current noise from .noise of the whole macro, as the noise bench's deck runs it."""
    wd = bench.workdir("noise")
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()[1:]
    deck = "\n".join(line for line in lines if not line.startswith(".include ip/nutrex.spice"))
    fig = spice.run(spice.bench_prelude() + deck + "\n", wd, expect=("noise_na_rms",))
    spectrum = measure.read_wrdata(wd / "noise_spectrum", 2)
    band = 1e9 * measure.integrated_rms(spectrum[:, 0], spectrum[:, 1], *NOISE_BAND)
    if abs(band / fig["noise_na_rms"] - 1) > 0.01:
        raise measure.MeasureError(f"noise: the spectrum integrates to {band:.4g} nA, "
                                   f"ngspice to {fig['noise_na_rms']:.4g} nA")
    np.savetxt(bench.workdir("record") / "noise.txt", spectrum, fmt="%.6e",
               header="frequency_hz outa_a_per_root_hz")
    return [("noise_na_rms", band),
            ("noise_1khz_pa", 1e12 * np.interp(3.0, np.log10(spectrum[:, 0]), spectrum[:, 1])),
            ("noise_100khz_pa", 1e12 * np.interp(5.0, np.log10(spectrum[:, 0]),
                                                 spectrum[:, 1]))]


def produce():
    vdd = corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    reading, code = bench.read_and_trim()
    core = core_block()
    resistor = resistor_block()
    mirror = blocks(code, vdd, core, resistor)
    fitted = model.Model(corner, core, resistor, mirror)
    fitted.save(bench.workdir("record") / "model")
    temps, measured = transistors(code, vdd)
    predicted = fitted.curve(temps)
    err, worst = model.agreement_pct(predicted, measured)
    table = np.column_stack([temps, predicted * 1e6, measured * 1e6])
    np.savetxt(bench.workdir("record") / "agreement.txt", table, fmt="%.6f",
               header="temp_c model_ua transistors_ua")
    v_a, _, _ = fitted.working_point(model.T_TRIM)
    return [("reading_ua", reading), ("trim_code", code),
            ("v_a_27", v_a), ("k_27", core.share(v_a, model.T_TRIM)),
            ("junction_share_27_pct", 100 * core.junction(v_a, model.T_TRIM)
             / core.drain(v_a, model.T_TRIM)),
            ("alpha_r_ppm", 1e6 * resistor.alpha_r()),
            ("head_share_pct", 100 * resistor.head / float(resistor.r(model.T_TRIM))),
            ("offset_27_mv", 1e3 * mirror.at(model.T_TRIM, vdd, code)[2]),
            ("ratio_error_27_pct", 100 * mirror.at(model.T_TRIM, vdd, code)[0]),
            ("model_worst_temp", temps[worst]),
            ("model_err_pct", err)] + (noise() if corner == "tt" else [])


if __name__ == "__main__":
    sys.exit(bench.run_command("model", produce, errors=(model.ModelError,)))
