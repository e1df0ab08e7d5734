"""FBB-ZTC sizing of the Nutrex core: ZTC device, replica junction and reference resistor."""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from nutrex import spice  # noqa: E402
from gen_arrays import SEGMENT_L, SEGMENT_W, SEGMENTS  # noqa: E402

I_REF = 4.85e-6
TEMPS = [-40, -25, -10, 5, 17, 27, 37, 50, 65, 80, 95, 105]
V_START, V_STOP, V_STEP = 0.40, 0.95, 0.001
STRIP = 0.29

# the design (ip/nutrex_ztc.spice, ip/nutrex_rref.spice)
ZTC_FINGERS = 3
ZTC_W = 0.48
ZTC_L = 2.0
REPLICA_FINGERS = 1
REPLICA_W = 0.42

CORNERS = (("tt", "typical"), ("ss", "high"), ("ff", "low"), ("ss", "low"), ("ff", "high"))
HEAD_TC1, HEAD_TC2, HEAD_TNOM = -430e-6, 12e-6, 30.0


def finger(name: str, d: str, g: str, s: str, b: str, w: float, l: float) -> str:
    """One finger with its own source strip, as drawn."""
    area = w * STRIP
    perimeter = 2 * (w + STRIP)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 w={w:.4f} l={l} nf=1 "
            f"as={area:.5f} ad={area:.5f} ps={perimeter:.4f} pd={perimeter:.4f}")


def sweep_devices(process: str, res: str, workdir: Path, ztc=(ZTC_W, ZTC_L),
                  replica=(REPLICA_W, ZTC_L)):
    """Per finger, at V = gate = drain = body: ZTC drain and junction current, replica current."""
    temps = " ".join(str(t) for t in TEMPS)
    deck = spice.kit_header(process, res, res) + f"""
Vd d 0 0.6
Vbm d bm 0
Vr d dr 0
{finger("XZ", "d", "d", "0", "bm", *ztc)}
{finger("XR", "dr", "0", "0", "dr", *replica)}
.control
foreach t {temps}
  option temp=$t
  dc Vd {V_START} {V_STOP} {V_STEP}
  wrdata device_$t i(Vd) i(Vbm) i(Vr)
end
echo "done = 1"
.endc
.end
"""
    spice.run(deck, workdir, expect=("done",))
    out = {}
    for t in TEMPS:
        data = np.loadtxt(workdir / f"device_{t}")
        v = data[:, 0]
        i_j = data[:, 3]
        i_r = data[:, 5]
        i_d = -data[:, 1] - i_j - i_r
        out[t] = (v, i_d, i_j, i_r)
    return out


def sweep_segment(process: str, res: str, w: float, l: float, workdir: Path):
    """R(T) of one res_high_po segment of w and l, and of one twice as long (head split)."""
    temps = " ".join(str(t) for t in TEMPS)
    deck = spice.kit_header(process, res, res) + f"""
I1 0 n1 1u
I2 0 n2 1u
XR1 n1 0 0 sky130_fd_pr__res_high_po w={w} l={l}
XR2 n2 0 0 sky130_fd_pr__res_high_po w={w} l={2 * l}
.control
let k = 0
foreach t {temps}
  option temp=$t
  op
  echo "one_$&k = $&v(n1)"
  echo "two_$&k = $&v(n2)"
  let k = k + 1
end
.endc
.end
"""
    names = [f"{p}_{k}" for k in range(len(TEMPS)) for p in ("one", "two")]
    fig = spice.run(deck, workdir, expect=tuple(names))
    one = np.array([fig[f"one_{k}"] for k in range(len(TEMPS))]) / 1e-6
    two = np.array([fig[f"two_{k}"] for k in range(len(TEMPS))]) / 1e-6
    # body on l + 0.247 um, one head per segment
    body = (two - one) * (l + 0.247) / l
    head = one - body
    return one, body, head


def head_what_if(body, head):
    """Segment R(T) with the head's unverified TC applied."""
    t = np.array(TEMPS, dtype=float) - HEAD_TNOM
    return body + head * (1 + HEAD_TC1 * t + HEAD_TC2 * t * t)


def crossing(v, f, rising, which):
    """V where f changes sign, interpolated; which = 0 the first, -1 the last; None if never."""
    change = (f[:-1] < 0) & (f[1:] >= 0) if rising else (f[:-1] > 0) & (f[1:] <= 0)
    found = np.where(change)[0]
    if not len(found):
        return None
    i = found[which]
    return v[i] - f[i] * (v[i + 1] - v[i]) / (f[i + 1] - f[i])


def solve_loop(dev, r_of_t, n_ztc, n_replica, k_scale=1.0):
    """Ideal loop: V where n_z (I_D + I_J) = V/R + n_r I_r; returns V and I_REF per temperature."""
    out = []
    for idx, t in enumerate(TEMPS):
        v, i_d, i_j, i_r = dev[t]
        f = n_ztc * (i_d + i_j) - v / r_of_t[idx] - k_scale * n_replica * i_r
        vb = crossing(v, f, rising=True, which=-1)
        if vb is None:
            out.append((np.nan, np.nan, np.nan))
            continue
        ib = vb / r_of_t[idx] + k_scale * n_replica * np.interp(vb, v, i_r)
        out.append((vb, ib, n_ztc * np.interp(vb, v, i_j)))
    return np.array(out)


def tceff_ppm(currents):
    i27 = currents[TEMPS.index(27)]
    return (np.max(currents) - np.min(currents)) / (i27 * 145) * 1e6


def drift_pct(currents):
    i27 = currents[TEMPS.index(27)]
    return 100 * np.max(np.abs(currents / i27 - 1))


def ztc_voltage(dev):
    """V where dI_D/dT = 0 at 27 C."""
    v = dev[27][0]
    v_ztc = crossing(v, (dev[37][1] - dev[17][1]) / 20, rising=False, which=0)
    if v_ztc is None:
        raise RuntimeError("no ZTC point in the sweep")
    return v_ztc


def balance_voltage(dev, alpha_r):
    """V_B where dI_D/dT = -g_m V alpha_R at 27 C (FBB-ZTC paper, section III)."""
    v, i_d = dev[27][0], dev[27][1]
    gm = np.gradient(i_d, v)
    v_b = crossing(v, (dev[37][1] - dev[17][1]) / 20 + gm * v * alpha_r, rising=False, which=0)
    if v_b is None:
        raise RuntimeError("no balance point in the sweep")
    return v_b


def corner_data(process, res, out):
    tag = f"{process}_{res}"
    dev = sweep_devices(process, res, out / f"device_{tag}")
    seg = sweep_segment(process, res, SEGMENT_W, SEGMENT_L, out / f"segment_{tag}")
    return dev, seg


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the FBB-ZTC core")
    parser.add_argument("--out", default="build/ztc")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--scan", action="store_true", help="also print TCeff against k")
    args = parser.parse_args(argv)
    out = Path(args.out)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        data = dict(zip(CORNERS, pool.map(lambda c: corner_data(*c, out), CORNERS)))

    # sizes at tt
    dev, (one, body, head) = data[("tt", "typical")]
    i27 = TEMPS.index(27)
    alpha_r = (one[TEMPS.index(37)] - one[TEMPS.index(17)]) / (20 * one[i27])
    head_share = head[i27] / one[i27]
    v_ztc = ztc_voltage(dev)
    v_b = balance_voltage(dev, alpha_r)
    i_unit = np.interp(v_b, dev[27][0], dev[27][1])
    fingers_eq4 = I_REF / i_unit
    r_eq3 = v_b / I_REF
    print(f"res_high_po segment w = {SEGMENT_W} um, l = {SEGMENT_L} um: {one[i27] / 1e3:.3f} kOhm, "
          f"head share {100 * head_share:.1f} %, alpha_R(27 C) = {alpha_r * 1e6:.0f} ppm/K")
    print(f"ZTC finger {ZTC_W}/{ZTC_L} um: V_ZTC(I_D) = {v_ztc:.3f} V, V_B = {v_b:.3f} V, "
          f"eq. (4) gives {fingers_eq4:.2f} fingers (W/L = {fingers_eq4 * ZTC_W / ZTC_L:.3f}), "
          f"eq. (3) R = {r_eq3 / 1e3:.1f} kOhm")
    ztc_wl = ZTC_FINGERS * ZTC_W / ZTC_L

    # resistor from the loop at 27 C: I_REF = V/R + k I_J at the chosen W/L
    v, i_d, i_j, i_r = dev[27]
    branch = ZTC_FINGERS * (i_d + i_j)
    v_op = np.interp(I_REF, branch, v)
    r_loop = v_op / (I_REF - REPLICA_FINGERS * np.interp(v_op, v, i_r))
    segments_loop = r_loop / one[i27]
    segments = SEGMENTS
    k = REPLICA_FINGERS * np.interp(v_op, v, i_r) / (ZTC_FINGERS * np.interp(v_op, v, i_j))
    gm = ZTC_FINGERS * np.interp(v_op, v, np.gradient(i_d + i_j, v))
    print(f"chosen: {ZTC_FINGERS} ZTC fingers {ZTC_W}/{ZTC_L} um (W/L = {ztc_wl:.2f}, "
          f"{ztc_wl / (fingers_eq4 * ZTC_W / ZTC_L):.2f} x eq. (4)), {REPLICA_FINGERS} replica "
          f"finger(s) of W = {REPLICA_W} um, {segments} segments ({segments * one[i27] / 1e3:.1f} kOhm; "
          f"the loop at 27 C asks for {segments_loop:.1f})")
    print(f"  at 27 C, tt: V(a) = {v_op:.3f} V, k = {k:.3f}, 1/(g_m R) = {1 / (gm * r_loop):.3f}, "
          f"junction share {100 * ZTC_FINGERS * np.interp(v_op, v, i_j) / I_REF:.2f} %")

    print("ideal loop, -40..105 C (TCeff ppm/C, largest drift from 27 C in %, V(a) at -40/27/105 C, "
          "junction share at 105 C):")
    for (process, res), (dev_c, (one_c, body_c, head_c)) in data.items():
        for label, seg in (("model", one_c), ("head TC what-if", head_what_if(body_c, head_c))):
            sol = solve_loop(dev_c, segments * seg, ZTC_FINGERS, REPLICA_FINGERS)
            cur = sol[:, 1]
            if np.isnan(cur).any():
                print(f"  {process} res {res:7s} {label:16s}: no working point at some temperature")
                continue
            print(f"  {process} res {res:7s} {label:16s}: {tceff_ppm(cur):5.0f} ppm/C  "
                  f"{drift_pct(cur):5.2f} %  I(27 C) = {cur[i27] * 1e6:.3f} uA  V(a) = "
                  f"{sol[0, 0]:.3f} / {sol[i27, 0]:.3f} / {sol[-1, 0]:.3f} V  "
                  f"{100 * sol[-1, 2] / cur[-1]:.1f} %")

    if args.scan:
        print("TCeff (ppm/C) against k, the replica current scaled from the chosen geometry:")
        scales = np.linspace(0.5, 1.5, 11)
        for (process, res), (dev_c, (one_c, _, _)) in data.items():
            row = []
            for s in scales:
                cur = solve_loop(dev_c, segments * one_c, ZTC_FINGERS, REPLICA_FINGERS, s)[:, 1]
                row.append(f"{s * k:.3f}:{tceff_ppm(cur):.0f}" if not np.isnan(cur).any() else "-")
            print(f"  {process} res {res:7s} " + " ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
