"""Runs ngspice on the SKY130 kit for the design scripts and command benches."""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CAP = {"typical": "nom", "nom": "nom", "low": "low", "high": "high"}


class SpiceError(RuntimeError):
    """A simulation that did not run to the end, or printed no usable figure."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the kit's models can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SpiceError(f"no sky130A combined models under {root}")
    return path


def kit_header(process: str = "tt", res: str = "typical", cap: str = "typical",
               temp: float = 27.0) -> str:
    """Model includes for one corner, read from the kit's combined continuous library."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}")
    if res not in RES_CAP or cap not in RES_CAP:
        raise SpiceError(f"unknown res/cap corner {res!r}/{cap!r}")
    base = pdk_root()
    cont = base / "continuous"
    r, c = RES_CAP[res], RES_CAP[cap]
    rc_name = ("res_typical__cap_typical" if (r, c) == ("nom", "nom")
               else f"res_{'typical' if r == 'nom' else r}__cap_{'typical' if c == 'nom' else c}")
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{r}.spice",
        f".include {cont}/parameters_cap_{c}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/{rc_name}.spice",
        f".include {base}/rescap/{rc_name}__lin.spice",
        f".temp {temp}",
    ]
    for line in lines:
        if line.startswith(".include"):
            path = line.split(None, 1)[1]
            if not Path(path).is_file():
                raise SpiceError(f"kit file missing: {path}")
    return "\n".join(lines) + "\n"


def bench_prelude() -> str:
    """Include lines for a command bench run by signoff: its header and netlist."""
    out = []
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(var)
        if not path or not Path(path).is_file():
            raise SpiceError(f"${var} is not set or names no file")
        out.append(f".include {path}")
    return "\n".join(out) + "\n"


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
_ERRORS = re.compile(r"(^|\s)(error|Error|ERROR)[\s:]|no such vector|"
                     r"could not find a valid modelname|simulation interrupted|"
                     r"doAnalyses: |Timestep too small|singular matrix", re.M)


def parse_figures(text: str) -> dict[str, float]:
    """`name = number` lines of a log, as floats; a later line with the same name wins."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return figures


def run(deck: str, workdir: str | os.PathLike | None = None, expect: tuple[str, ...] = (),
        timeout: float = 1800.0) -> dict[str, float]:
    """Run `deck` in ngspice (batch, one thread) and return its figures.

    The deck comes without a title line: run() writes one, so a first card is never lost.

    `expect` names figures that must be printed as numbers; any of them missing, any ngspice
    error line, a non-zero exit or a time-out raises SpiceError.
    """
    own = workdir is None
    wd = Path(tempfile.mkdtemp(prefix="nutrex-")) if own else Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    path = wd / "deck.sp"
    path.write_text("* nutrex deck\n" + deck)
    try:
        proc = subprocess.run(["ngspice", "-b", str(path)], cwd=wd, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"ngspice timed out after {timeout} s") from exc
    log = proc.stdout + "\n" + proc.stderr
    (wd / "deck.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode}; log in {wd / 'deck.log'}")
    bad = _ERRORS.search(log)
    if bad:
        line = log[max(0, bad.start() - 80): bad.end() + 120].strip()
        raise SpiceError(f"ngspice reported an error: {line!r}")
    figures = parse_figures(proc.stdout)
    for name in expect:
        value = figures.get(name)
        if value is None or value != value:  # missing or nan
            raise SpiceError(f"figure {name!r} missing or not a number in {wd / 'deck.log'}")
    return figures
