"""Functional Verilog models."""
from __future__ import annotations

import os

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class VerilogError(ValueError):
    pass


def verilog_text(name: str, ports, function: dict) -> str:
    signals = [p for p in ports if p.name not in SUPPLIES]
    outputs = [p.name for p in signals if p.direction == "OUTPUT"]
    if sorted(outputs) != sorted(function):
        raise VerilogError(f"{name}: outputs {sorted(outputs)} but functions for {sorted(function)}")
    names = [p.name for p in signals]
    lines = [f"// {name}: written by magtrack.views.verilog from magtrack/library.py; do not edit.",
             "`timescale 1ns / 1ps", "`default_nettype none", "", f"module {name} ("]
    if names:
        lines.append("  " + ", ".join(names))
    # put the supply ports under `ifdef USE_POWER_PINS
    lines += ["`ifdef USE_POWER_PINS", ("  , " if names else "  ") + ", ".join(SUPPLIES), "`endif", ");"]
    for p in signals:
        lines.append(f"  {'input' if p.direction == 'INPUT' else 'output'} wire {p.name};")
    lines += ["`ifdef USE_POWER_PINS", "  inout wire " + ", ".join(SUPPLIES) + ";", "`endif"]
    # assign each output its expression from CellSpec.function
    for out in outputs:
        lines.append(f"  assign {out} = {function[out]};")
    # Leave out specify blocks: the delays come with the Liberty tables.
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def write_verilog(path: str, name: str, ports, function: dict) -> None:
    text = verilog_text(name, ports, function)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".part", "w") as fh:
        fh.write(text)
    os.replace(path + ".part", path)
