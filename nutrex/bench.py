"""Surroundings and runner of the command benches."""
from __future__ import annotations

import os
import sys
from pathlib import Path

from nutrex import measure, spice, trim

BITS = 6


def code_bits(code: int) -> list[int]:
    if not isinstance(code, int) or code not in trim.CODES:
        raise ValueError(f"code {code!r} is not in 0..63")
    return [(code >> k) & 1 for k in range(BITS)]


def trim_pins(code: int, vdd: float) -> str:
    """Sources Vt0..Vt5 driving nodes t0..t5 to the code's levels through 1 kOhm."""
    return "".join(f"Vt{k} p{k} 0 {vdd * bit}\nRt{k} p{k} t{k} 1k\n"
                   for k, bit in enumerate(code_bits(code)))


def surroundings(code: int, vdd: float, vout: float) -> str:
    """The macro with its supply, trim pins and two output compliance sources.

    The macro itself comes from $SIGNOFF_NETLIST: its extraction, or with --schematic its
    schematic, so the bench lists nutrex among its cells.
    """
    lines = [f"Vsup vsup 0 {vdd}", "Rsup vsup vdd 1", trim_pins(code, vdd).rstrip("\n"),
             f"Voa qa 0 {vout}", "Roa outa qa 100", f"Vob qb 0 {vout}", "Rob outb qb 100",
             "Xdut vdd 0 outa outb t0 t1 t2 t3 t4 t5 nutrex"]
    return "\n".join(lines) + "\n"


def workdir(name: str) -> Path:
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        raise spice.SpiceError("$SIGNOFF_DIR is not set: run this bench through signoff")
    path = Path(base) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def outputs_op(code: int, vdd: float, temp: float, vout: float, name: str) -> tuple[float, float]:
    """outa and outb in uA from one operating point."""
    deck = spice.bench_prelude() + surroundings(code, vdd, vout) + f"""
.control
option temp={temp}
op
let ia = i(Voa)*1e6
let ib = i(Vob)*1e6
echo "ia = $&ia"
echo "ib = $&ib"
.endc
.end
"""
    fig = spice.run(deck, workdir(name), expect=("ia", "ib"))
    return fig["ia"], fig["ib"]


def read_and_trim() -> tuple[float, int]:
    """The production trim: outa at 27 C, 1.8 V, code 32 (outputs at 0.65 V), and its code."""
    reading, _ = outputs_op(trim.MIDSCALE, 1.8, 27.0, 0.65, "read")
    return reading, trim.code_for(reading)


def run_command(tag: str, produce, errors=()) -> int:
    """Run a bench's `produce()`, print its (name, value) figures, and return the exit code.

    Any simulation, measurement, trim or file error is printed on stderr under `tag` and
    gives exit code 1, so that signoff counts the run as failed and takes no figure from it.
    """
    caught = (spice.SpiceError, measure.MeasureError, trim.TrimError, OSError) + tuple(errors)
    try:
        figures = produce()
    except caught as exc:
        print(f"{tag}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
