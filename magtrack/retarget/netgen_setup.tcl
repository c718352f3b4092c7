# Retarget equivalence setup

# Take the kit's classes, permutations and tolerances (W and L 1 %).
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Leave out parasitic capacitors: signoff extract writes them as bare C lines, which netgen
# reads as class c, and a 2.72 um cell and its 4.08 um version never share their coupling
# caps, so comparing them fails every clean cell (review R2).
ignore class c

# Keep transistors apart: the kit merges parallel fingers and adds their W, which would hide
# an added or missing finger and let two fingers trade width; compare device for device.
foreach circuit {1 2} {
    foreach cell [cells list -all -circuit$circuit] {
        if {[regexp {^sky130_fd_pr__(special_)?[np]fet_} $cell]} {
            property "-circuit$circuit $cell" parallel disable
        }
    }
}
