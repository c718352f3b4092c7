# Yield gate case: drc on the planted inv_2

# Take the specification's part as mt_12t does.
include = "signoff/mt_12t.limits.toml"

# tests/test_yield_gate_case.py sets both with -D: the folder it built inv_2 and tap_1 into, and the case's GDS
# that tests/cases/make_yield_gate_case.py wrote there.
[vars]
build = "build"
case = "build/yield_gate_case/mt_12t__inv_2.gds"

# The planted inv_2 alone, between mt_12t's taps.
[library]
cells = ["mt_12t__inv_2"]
layout = "$build/gds/{cell}.gds"
schematic = "$build/cdl/{cell}.cdl"
lef = ["lef/{cell}.lef", "lef/mt12t_site.lef"]
verilog = "verilog/{cell}.v"
tap = "mt_12t__tap_1"

[[cell]]
name = "mt_12t__inv_2"
ports = "A Y VGND VNB VPB VPWR"
layout = "$case"

# signoff takes the tap only from a listed cell; this entry lists it, and drc judges it too.
[[cell]]
name = "mt_12t__tap_1"
ports = "VGND VNB VPB VPWR"
