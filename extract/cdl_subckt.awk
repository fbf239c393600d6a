# ----------------------------------------------------------------------------
# cdl_subckt.awk : one kit CDL subcircuit with device names mapped
# ----------------------------------------------------------------------------
# -v cell=NAME.  M cards become X cards on sky130_fd_pr__ models, so that
# netgen sees the same device classes as Magic's ext2spice output.

BEGIN { inside = 0; found = 0 }

toupper($1) == ".SUBCKT" && $2 == cell { inside = 1; found = 1 }

inside {
    line = $0
    if (line ~ /^[Mm]/) {
        sub(/^[Mm]/, "X", line)
        sub(/ nfet_/, " sky130_fd_pr__nfet_", line)
        sub(/ pfet_/, " sky130_fd_pr__pfet_", line)
    }
    print line
    if (toupper($1) == ".ENDS") inside = 0
}

END { if (!found) exit 3 }
