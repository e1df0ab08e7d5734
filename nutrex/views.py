"""Readers of the macro's views: Verilog module ports, SPICE subcircuit ports and LEF macros."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field


class ViewError(ValueError):
    """A view that can't be read, or that lacks what is asked of it."""


DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


@dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    kind: str | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    size: tuple[float, float] | None = None
    pins: dict[str, Pin] = field(default_factory=dict)
    obstructions: list[tuple[str, float, float, float, float]] = field(default_factory=list)


# verilog

def verilog_ports(text: str, module: str) -> list[tuple[str, str]]:
    """(name, direction) of each port of `module`, in the order of its ANSI header."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    headers = [m for m in re.finditer(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;", text, flags=re.S)
               if m.group(1) == module]
    if len(headers) != 1:
        raise ViewError(f"{len(headers)} headers of module {module}")
    header = headers[0]
    if not re.search(r"\bendmodule\b", text[header.end():]):
        raise ViewError(f"module {module} has no endmodule")
    ports, direction = [], None
    for item in header.group(2).split(","):
        words = item.split()
        if not words:
            raise ViewError(f"module {module}: an empty port in its header")
        if words[0] in DIRECTIONS:
            direction, words = words[0], words[1:]
            if words[:1] == ["wire"]:
                words = words[1:]
        if direction is None:
            raise ViewError(f"module {module}: port {item.strip()!r} has no direction")
        if len(words) != 1 or not _NAME.fullmatch(words[0]):
            raise ViewError(f"module {module}: port {item.strip()!r} is not one plain name")
        ports.append((words[0], direction))
    return ports


# spice

def spice_ports(text: str, cell: str) -> list[str]:
    """The ports of the one `.subckt cell` line, continuation lines joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ViewError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            found.append(ports)
    if len(found) != 1:
        raise ViewError(f"{len(found)} .subckt lines of {cell}")
    if not found[0]:
        raise ViewError(f".subckt {cell} has no ports")
    return found[0]


# lef

_TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')
_HEADER = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE",
           "MANUFACTURINGGRID", "CLEARANCEMEASURE", "USEMINSPACING"}
_MACRO_SKIP = {"FOREIGN", "SYMMETRY", "SITE", "PROPERTY", "SOURCE", "EEQ", "FIXEDMASK"}
_PIN_SKIP = {"SHAPE", "MUSTJOIN", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "TAPERRULE",
             "PROPERTY"}


class _Tokens:
    def __init__(self, text: str):
        text = "\n".join(line.split("#", 1)[0] for line in text.splitlines())
        self.words = _TOKEN.findall(text)
        self.at = 0

    def next(self, what: str) -> str:
        if self.at >= len(self.words):
            raise ViewError(f"the LEF ends inside {what}")
        self.at += 1
        return self.words[self.at - 1]

    def statement(self, what: str) -> list[str]:
        """The words up to the next semicolon."""
        words = []
        while (word := self.next(what)) != ";":
            words.append(word)
        return words

    def end(self, name: str | None, what: str) -> None:
        if name is not None and self.next(what) != name:
            raise ViewError(f"{what} does not end with END {name}")


def _number(word: str, what: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise ViewError(f"{what}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ViewError(f"{what}: {word!r} is not finite")
    return value


def _geometry(tokens: _Tokens, what: str) -> list[tuple[str, float, float, float, float]]:
    """LAYER and RECT statements up to END; a rectangle keeps the layer before it."""
    rects, layer = [], None
    while (word := tokens.next(what)) != "END":
        words = tokens.statement(what)
        if word == "LAYER":
            if not words:
                raise ViewError(f"{what}: LAYER without a name")
            layer = words[0]
        elif word == "RECT":
            if words[:1] == ["MASK"]:
                words = words[2:]
            if layer is None or len(words) != 4:
                raise ViewError(f"{what}: RECT {' '.join(words)} is not read")
            x0, y0, x1, y1 = (_number(w, what) for w in words)
            rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        else:
            raise ViewError(f"{what}: {word} {' '.join(words)} is not read")
    return rects


def _pin(tokens: _Tokens, name: str) -> Pin:
    pin, what = Pin(name), f"PIN {name}"
    while (word := tokens.next(what)) != "END":
        if word == "PORT":
            pin.rects += _geometry(tokens, what)
            continue
        words = tokens.statement(what)
        if word == "DIRECTION" and len(words) == 1:
            pin.direction = words[0]
        elif word == "USE" and len(words) == 1:
            pin.use = words[0]
        elif word not in _PIN_SKIP and not word.startswith("ANTENNA"):
            raise ViewError(f"{what}: {word} {' '.join(words)} is not read")
    tokens.end(name, what)
    if not pin.rects:
        raise ViewError(f"{what} has no shape")
    return pin


def _macro(tokens: _Tokens, name: str) -> Macro:
    macro, what = Macro(name), f"MACRO {name}"
    while (word := tokens.next(what)) != "END":
        if word == "PIN":
            pin = tokens.next(what)
            if pin in macro.pins:
                raise ViewError(f"{what}: two PINs {pin}")
            macro.pins[pin] = _pin(tokens, pin)
            continue
        if word == "OBS":
            macro.obstructions += _geometry(tokens, f"{what} OBS")
            continue
        words = tokens.statement(what)
        if word == "CLASS" and words:
            macro.kind = words[0]
        elif word == "ORIGIN" and len(words) == 2:
            macro.origin = (_number(words[0], what), _number(words[1], what))
        elif word == "SIZE" and len(words) == 3 and words[1] == "BY":
            macro.size = (_number(words[0], what), _number(words[2], what))
            if min(macro.size) <= 0:
                raise ViewError(f"{what}: SIZE {' '.join(words)} is not positive")
        elif word not in _MACRO_SKIP:
            raise ViewError(f"{what}: {word} {' '.join(words)} is not read")
    tokens.end(name, what)
    if macro.size is None:
        raise ViewError(f"{what} has no SIZE")
    return macro


def read_lef(text: str) -> dict[str, Macro]:
    """Every MACRO of a LEF by name; the LEF must end with END LIBRARY."""
    tokens, macros = _Tokens(text), {}
    while True:
        word = tokens.next("the library")
        if word == "MACRO":
            name = tokens.next("the library")
            if name in macros:
                raise ViewError(f"two MACROs {name}")
            macros[name] = _macro(tokens, name)
        elif word == "UNITS":
            while tokens.next("UNITS") != "END":
                tokens.statement("UNITS")
            tokens.end("UNITS", "UNITS")
        elif word == "END":
            tokens.end("LIBRARY", "the library")
            break
        elif word in _HEADER:
            tokens.statement(word)
        else:
            raise ViewError(f"{word} {' '.join(tokens.statement(word))} is not read")
    if tokens.at != len(tokens.words):
        raise ViewError("words after END LIBRARY")
    return macros


def lef_macro(text: str, name: str) -> Macro:
    macros = read_lef(text)
    if name not in macros:
        raise ViewError(f"the LEF has no MACRO {name}, only {sorted(macros)}")
    return macros[name]


# agreement

def disagreements(verilog: list[tuple[str, str]], spice: list[str], macro: Macro) -> list[str]:
    """What differs between the ports of the three views; empty where they agree."""
    problems = []
    names = [name for name, _ in verilog]
    if len(set(names)) != len(names) or len(set(spice)) != len(spice):
        problems.append("a port is named twice")
    if names != spice:
        if set(names) == set(spice):
            problems.append(f"Verilog order {names} differs from SPICE order {spice}")
        for name in spice:
            if name not in names:
                problems.append(f"{name} is in the SPICE subcircuit, not in the Verilog module")
        for name in names:
            if name not in spice:
                problems.append(f"{name} is in the Verilog module, not in the SPICE subcircuit")
    for name in spice:
        if name not in macro.pins:
            problems.append(f"{name} has no PIN in the LEF")
    for name in macro.pins:
        if name not in spice:
            problems.append(f"PIN {name} of the LEF is no port of the subcircuit")
    for name, direction in verilog:
        pin = macro.pins.get(name)
        if pin is not None and pin.direction != DIRECTIONS[direction]:
            problems.append(f"{name} is {direction} in Verilog, DIRECTION {pin.direction} in the LEF")
    for name, use in SUPPLIES.items():
        pin = macro.pins.get(name)
        if pin is not None and pin.use != use:
            problems.append(f"{name} has USE {pin.use} in the LEF, not {use}")
    return problems
