"""ngspice batch runner."""
from __future__ import annotations

import os
import re
import shutil
import subprocess

MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def kit_spinit() -> str:
    path = os.path.expandvars(SPINIT)
    if not os.path.isfile(path):
        raise SpiceError(f"{path}: no such file (the kit's ngspice initialisation)")
    with open(path) as fh:
        return "".join(line for line in fh if line.strip() and not line.startswith("*"))


def corner_header(process: str, vdd: float, temp: float, models: bool = True) -> str:
    lines = [f"* corner {process}, {vdd} V, {temp} C"]
    if models:
        lines.append(f".lib {os.path.expandvars(MODELS)} {process}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def measure_names(deck: str) -> list[str]:
    return [m.lower() for m in re.findall(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", deck, re.I | re.M)]


def parse_figures(log: str, names, may_fail=()) -> dict[str, float | None]:
    """Figures printed as NAME = NUMBER; a name in MAY_FAIL that failed gives None."""
    allowed = {n.lower() for n in may_fail}

    # Refuse the run on any error line but a failed measure that may fail.
    for line in log.splitlines():
        failed = re.match(r"\s*error:\s*measure\s+(\w+)", line, re.I)
        if failed and failed.group(1).lower() in allowed:
            continue
        if re.match(r"\s*(error|fatal)\b", line, re.I) or "could not find a valid modelname" in line:
            raise SpiceError(f"ngspice: {line.strip()}")

    # Read every NAME = VALUE line once; the last one of a name counts.
    printed, windows = {}, {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)(.*)$", log, re.M):
        name = match.group(1).lower()
        printed[name] = match.group(2)
        window = re.match(rf"\s*from=\s*({NUMBER})\s+to=\s*({NUMBER})", match.group(3))
        windows[name] = (float(window.group(1)), float(window.group(2))) if window else None

    # Refuse any named figure that is missing or failed.
    figures = {}
    for name in list(names) + [n for n in allowed if n not in names]:
        value = printed.get(name)
        if name in allowed and (value is None or not re.fullmatch(NUMBER, value)):
            figures[name] = None
            continue
        if value is None:
            raise SpiceError(f"ngspice printed no figure {name}")
        if not re.fullmatch(NUMBER, value):
            raise SpiceError(f"ngspice: figure {name} = {value} (the measure failed)")

        # Refuse a window past the run's end: ngspice clips it to the end and prints a figure anyway.
        if windows[name] and windows[name][0] > windows[name][1]:
            raise SpiceError(f"ngspice: figure {name} measured over a window from {windows[name][0]:g} "
                             f"to {windows[name][1]:g} (the measure failed)")
        figures[name] = float(value)
    return figures


def run(deck: str, workdir: str, expect=(), may_fail=()) -> dict[str, float | None]:
    """Run DECK (title line first) in WORKDIR with one thread; return its measures and EXPECT figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("missing tool: ngspice (not on PATH)")
    names = [n for n in measure_names(deck) + [n.lower() for n in expect]
             if n not in {m.lower() for m in may_fail}]
    if not names and not may_fail:
        raise SpiceError("the deck has no .meas and no figure is expected")
    os.makedirs(workdir, exist_ok=True)

    # Start from the kit's spinit, as the kit asks and signoff does: its HSPICE-compatible mode moves
    # slow-corner levels by a few mV. One thread a run: several runs share the cores.
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write(kit_spinit() + "set num_threads=1\n")
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as fh:
        fh.write(deck if deck.endswith("\n") else deck + "\n")

    # Run in batch; the log stays beside the deck.
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(workdir, "deck.log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode}; log in {workdir}/deck.log")
    return parse_figures(log, names, may_fail)
