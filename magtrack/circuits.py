"""CDL schematic reader and writer."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits")
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")


class CircuitError(ValueError):
    """A schematic that is missing, garbled or not one .subckt of kit devices."""


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple  # drain gate source bulk
    model: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple
    text: str


def parse(text: str, origin: str = "<text>") -> Circuit:
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise CircuitError(f"{origin}: a continuation line comes first")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name, ports, devices, ended = None, (), [], False
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        word = s.split()[0].lower()
        if word == ".subckt":
            if name is not None:
                raise CircuitError(f"{origin}:{n}: a second .subckt; one cell per file")
            parts = s.split()
            if len(parts) < 2:
                raise CircuitError(f"{origin}:{n}: .subckt without a name")
            name, ports = parts[1], tuple(parts[2:])
        elif word == ".ends":
            if name is None or ended:
                raise CircuitError(f"{origin}:{n}: .ends without its .subckt")
            parts = s.split()
            if len(parts) > 1 and parts[1] != name:
                raise CircuitError(f"{origin}:{n}: .ends {parts[1]} closes .subckt {name}")
            ended = True
        elif name is None or ended:
            raise CircuitError(f"{origin}:{n}: {s!r} outside the .subckt")
        elif word[0] in "xm":
            devices.append(_device(s, origin, n))
        else:
            raise CircuitError(f"{origin}:{n}: cannot read {s!r}")
    if name is None:
        raise CircuitError(f"{origin}: no .subckt")
    if not ended:
        raise CircuitError(f"{origin}: .subckt {name} has no .ends (truncated?)")
    dup = sorted({p for p in ports if ports.count(p) > 1})
    if dup:
        raise CircuitError(f"{origin}: .subckt {name} names port {', '.join(dup)} twice")
    names = [d.name.lower() for d in devices]
    twice = sorted({d for d in names if names.count(d) > 1})
    if twice:
        raise CircuitError(f"{origin}: .subckt {name} names device {', '.join(twice)} twice")
    return Circuit(name, ports, tuple(devices), text)


def _device(s: str, origin: str, n: int) -> Device:
    parts = s.split()
    params = dict(p.lower().split("=", 1) for p in parts if "=" in p)
    words = [p for p in parts if "=" not in p]
    if len(words) != 6:
        raise CircuitError(f"{origin}:{n}: a device needs name, drain, gate, source, bulk and model: {s!r}")
    model = words[5]
    if model not in MODELS:
        raise CircuitError(f"{origin}:{n}: model {model!r} is not one of {', '.join(MODELS)}")
    try:
        w, l = float(params["w"]), float(params["l"])
    except (KeyError, ValueError) as exc:
        raise CircuitError(f"{origin}:{n}: device needs numeric w= and l= in um: {s!r}") from exc
    if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
        raise CircuitError(f"{origin}:{n}: w= and l= must be positive lengths in um: {s!r}")
    return Device(words[0], tuple(words[1:5]), model, w, l)


def load(cell: str, folder: str = CIRCUITS) -> Circuit:
    path = os.path.join(folder, f"{cell}.cdl")
    if not os.path.isfile(path):
        raise CircuitError(f"{path}: no schematic for cell {cell}")
    with open(path) as fh:
        circ = parse(fh.read(), path)
    if circ.name != cell:
        raise CircuitError(f"{path}: .subckt {circ.name}, expected {cell}")
    return circ


def prefixed(circ: Circuit, lib: str) -> str:
    """The schematic text with the cell renamed LIB__CELL, and a line saying what wrote it."""
    full = f"{lib}__{circ.name}"
    pat = re.compile(rf"^(\s*\.(?:subckt|ends)\s+){re.escape(circ.name)}\b", re.IGNORECASE | re.MULTILINE)
    body = pat.sub(lambda m: m.group(1) + full, circ.text)
    return f"* {full}: written by magtrack.build from circuits/{circ.name}.cdl\n" + body
