"""ngspice batch runner."""
from __future__ import annotations

import os
import re
import shutil
import subprocess

MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def corner_header(process: str, vdd: float, temp: float, models: bool = True) -> str:
    lines = [f"* corner {process}, {vdd} V, {temp} C"]
    if models:
        lines.append(f".lib {os.path.expandvars(MODELS)} {process}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def measure_names(deck: str) -> list[str]:
    return [m.lower() for m in re.findall(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", deck, re.I | re.M)]


def parse_figures(log: str, names) -> dict[str, float]:
    # Refuse the run on any error line, then on any named figure that is missing or failed.
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.I) or "could not find a valid modelname" in line:
            raise SpiceError(f"ngspice: {line.strip()}")
    figures = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.I | re.M)
        if not hits:
            raise SpiceError(f"ngspice printed no figure {name}")
        if not re.fullmatch(NUMBER, hits[-1]):
            raise SpiceError(f"ngspice: figure {name} = {hits[-1]} (the measure failed)")

        # Refuse a window past the run's end: ngspice clips it to the end and prints a figure anyway.
        window = re.search(rf"^\s*{re.escape(name)}\s*=\s*\S+\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})",
                           log, re.I | re.M)
        if window and float(window.group(1)) > float(window.group(2)):
            raise SpiceError(f"ngspice: figure {name} measured over a window from {window.group(1)} "
                             f"to {window.group(2)} (the measure failed)")
        figures[name] = float(hits[-1])
    return figures


def run(deck: str, workdir: str, expect=()) -> dict[str, float]:
    """Run DECK (title line first) in WORKDIR with one thread; return its measures and EXPECT figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("missing tool: ngspice (not on PATH)")
    names = measure_names(deck) + [n.lower() for n in expect]
    if not names:
        raise SpiceError("the deck has no .meas and no figure is expected")
    os.makedirs(workdir, exist_ok=True)

    # One thread a run: several runs share the cores.
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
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
    return parse_figures(log, names)
