# ----------------------------------------------------------------------------
# cdl_subckt.awk : one kit CDL subcircuit with device names mapped
# ----------------------------------------------------------------------------
# -v cell=NAME.  M cards become X cards on sky130_fd_pr__ models, so that
# netgen sees the same device classes as Magic's ext2spice output. The
# latch devices special_nfet_01v8 and special_pfet_01v8_hvt are mapped the
# same way; a card on any other model stops the copy.

BEGIN { inside = 0; found = 0; bad = 0 }

toupper($1) == ".SUBCKT" && $2 == cell { inside = 1; found = 1 }

inside {
    line = $0
    if (line ~ /^[Mm]/) {
        model = $6
        if (model !~ /^(special_)?[np]fet_/ || !sub(" " model " ", " sky130_fd_pr__" model " ", line)) {
            printf "cdl_subckt: %s: device %s has unknown model %s\n", cell, $1, model > "/dev/stderr"
            bad = 1
            exit 4
        }
        sub(/^[Mm]/, "X", line)
    }
    print line
    if (toupper($1) == ".ENDS") inside = 0
}

END {
    if (bad) exit 4
    if (!found) exit 3
}
