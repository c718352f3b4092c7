"""Functional Verilog models."""
from __future__ import annotations

import os
import re

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class VerilogError(ValueError):
    pass


def verilog_text(name: str, ports, function: dict, specify=(), point: str = "") -> str:
    """The model; SPECIFY holds (input, output, rise ns, fall ns[, Liberty condition]) from the Liberty tables
    at POINT."""
    signals = [p for p in ports if p.name not in SUPPLIES]
    outputs = [p.name for p in signals if p.direction == "OUTPUT"]
    if sorted(outputs) != sorted(function):
        raise VerilogError(f"{name}: outputs {sorted(outputs)} but functions for {sorted(function)}")
    names = [p.name for p in signals]
    source = "magtrack/library.py and the Liberty tables of magtrack.characterise" if specify else "magtrack/library.py"
    lines = [f"// {name}: written by magtrack.views.verilog from {source}; do not edit.",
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
    # Add the path delays, each a stated table point
    if specify:
        if not point:
            raise VerilogError(f"{name}: path delays without the table point they come from")
        known = {p.name for p in signals}
        lines += [f"  // Path delays (rise, fall) in ns: {point}.", "  specify"]
        for pin, out, rise, fall, *when in specify:
            if pin not in known or out not in outputs:
                raise VerilogError(f"{name}: path {pin} => {out} names no input or output of the cell")

            # Write a path with a condition as a state-dependent path; Liberty's ! & | are Verilog's too
            condition = when[0] if when else ""
            inputs = {p.name for p in signals if p.direction == "INPUT"}
            if condition and (not set(re.findall(r"\w+", condition)) <= inputs
                              or re.sub(r"\w+", "", condition).strip("!&|() ")):
                raise VerilogError(f"{name}: condition {condition!r} of {pin} => {out} is no condition on its inputs")
            prefix = f"if ({condition}) " if condition else ""
            lines.append(f"    {prefix}({pin} => {out}) = ({rise:.7g}, {fall:.7g});")
        lines.append("  endspecify")
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def write_verilog(path: str, name: str, ports, function: dict, specify=(), point: str = "") -> None:
    text = verilog_text(name, ports, function, specify, point)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".part", "w") as fh:
        fh.write(text)
    os.replace(path + ".part", path)
