"""Retarget equivalence check."""
from __future__ import annotations

import dataclasses
import os
import re
import subprocess
import sys
import tempfile

SETUP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "netgen_setup.tcl")
KIT_SETUP = "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl"

# Spot unread netlists or setup.
ERROR_LINES = re.compile(r"^\s*error\b|cannot find cell|missing \.ends|no file|while executing"
                         r"|invalid command|couldn't read", re.I | re.M)
DEVICE_COUNTS = re.compile(r"^Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices", re.M)
MATCHED = "Circuits match uniquely."

# Pick the summary lines.
SUMMARY_LINES = re.compile(r"^(Netlists |Final result|Property errors|Top level cell|.* vs\. .*:$"
                           r"|\s*\w+ circuit1: .* circuit2: )")


@dataclasses.dataclass
class Result:
    matched: bool
    source_devices: int | None
    target_devices: int | None
    summary: list[str]
    reasons: list[str]
    report: str = ""
    log: str = ""

    def text(self, source_cell: str, target_cell: str) -> str:
        verdict = "MATCH" if self.matched else "MISMATCH"
        lines = [f"equivalence: {verdict} {source_cell} ({count(self.source_devices)} devices) "
                 f"vs {target_cell} ({count(self.target_devices)} devices)"]
        lines += [f"  {line}" for line in self.summary]
        lines += [f"  failed: {reason}" for reason in self.reasons]
        if self.report:
            lines.append(f"  report: {self.report}")
        if self.log:
            lines.append(f"  log: {self.log}")
        return "\n".join(lines)


def count(devices: int | None) -> str:
    return "?" if devices is None else str(devices)


def failure(reason: str) -> Result:
    return Result(False, None, None, [], [reason])


def table(report: str) -> list[str]:
    # Take the last subcircuit summary, the top cell's.
    lines = report.splitlines()
    starts = [n for n, line in enumerate(lines) if line.startswith("Subcircuit summary:")]
    if not starts:
        return []
    out = []
    for line in lines[starts[-1] + 1:]:
        out.append(line.rstrip())
        if line.startswith("-" * 80):
            break
    return [line for line in out if not line.startswith("---")]


def compare(source_netlist: str, source_cell: str, target_netlist: str, target_cell: str,
            workdir: str, setup: str = SETUP) -> Result:
    # Check the inputs.
    for path in (source_netlist, target_netlist):
        if not os.path.isfile(path):
            return failure(f"{path}: no such netlist")

        # Refuse blanks: netgen splits "FILE CELL" at whitespace.
        if re.search(r"\s", os.path.abspath(path)):
            return failure(f"{path}: a path with blanks cannot be passed to netgen")
    kit_setup = os.path.expandvars(KIT_SETUP)
    if not os.path.isfile(kit_setup):
        return failure(f"{kit_setup}: no such file (the kit's netgen setup; is PDK_ROOT set?)")
    if not os.path.isfile(setup):
        return failure(f"{setup}: no such netgen setup")

    # Clear a stale report.
    os.makedirs(workdir, exist_ok=True)
    report_path = os.path.join(os.path.abspath(workdir), f"{source_cell}__{target_cell}.lvs.out")
    log_path = os.path.join(os.path.abspath(workdir), f"{source_cell}__{target_cell}.lvs.log")
    for path in (report_path, log_path):
        if os.path.exists(path):
            os.remove(path)

    # Run netgen, one process per comparison.
    command = ["netgen", "-batch", "lvs",
               f"{os.path.abspath(source_netlist)} {source_cell}",
               f"{os.path.abspath(target_netlist)} {target_cell}",
               os.path.abspath(setup), report_path]
    try:
        run = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        return failure("netgen: not on PATH")
    console = run.stdout + run.stderr
    with open(log_path, "w") as handle:
        handle.write(console)

    # Collect every reason to fail.
    reasons = []
    if run.returncode != 0:
        reasons.append(f"netgen exited with {run.returncode}")
    errors = [line.strip() for line in console.splitlines() if ERROR_LINES.search(line)]
    reasons += [f"netgen: {line}" for line in errors]
    report = ""
    if os.path.isfile(report_path):
        with open(report_path) as handle:
            report = handle.read()
    else:
        reasons.append("netgen wrote no report")

    # Read the device counts.
    counts = DEVICE_COUNTS.findall(console)
    source_devices = target_devices = None
    if counts:
        source_devices, target_devices = (int(n) for n in counts[-1])
        if source_devices != target_devices:
            reasons.append(f"device counts differ: {source_cell} {source_devices}, "
                           f"{target_cell} {target_devices}")
        if source_devices == 0 or target_devices == 0:
            reasons.append("a netlist holds no devices")
    else:
        reasons.append("no device counts in netgen's output")

    # Read the verdict.
    finals = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    if not finals:
        reasons.append("no final result in netgen's report")
    elif finals[-1].strip() != MATCHED:
        reasons.append(f"netgen: {finals[-1].strip()}")
    if re.search(r"property errors", report, re.I):
        reasons.append("netgen: property errors (W or L differ)")

    # Keep the summary lines.
    summary = table(report) + [line.rstrip() for line in report.splitlines()
                               if SUMMARY_LINES.match(line)]
    summary += [line for line in console.splitlines() if DEVICE_COUNTS.match(line)]
    return Result(not reasons, source_devices, target_devices, summary, reasons,
                  report_path if report else "", log_path)


# python3 -m magtrack.retarget.equivalence SRC.spice SRC_CELL TGT.spice TGT_CELL [--workdir DIR]
def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    workdir = None
    if "--workdir" in args:
        at = args.index("--workdir")
        workdir = args[at + 1] if at + 1 < len(args) else None
        args = args[:at] + args[at + 2:]
        if workdir is None:
            print("equivalence: --workdir needs a folder", file=sys.stderr)
            return 2
    if len(args) != 4:
        print("usage: python3 -m magtrack.retarget.equivalence SRC.spice SRC_CELL TGT.spice TGT_CELL "
              "[--workdir DIR]", file=sys.stderr)
        return 2
    source_netlist, source_cell, target_netlist, target_cell = args

    # Compare in a scratch folder unless one is named.
    if workdir is None:
        workdir = tempfile.mkdtemp(prefix="equivalence_")
    result = compare(source_netlist, source_cell, target_netlist, target_cell, workdir)
    print(result.text(source_cell, target_cell))
    return 0 if result.matched else 1


if __name__ == "__main__":
    sys.exit(main())
