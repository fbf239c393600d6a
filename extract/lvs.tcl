# ----------------------------------------------------------------------------
# lvs.tcl : netgen match, extracted layout against mapped CDL
# ----------------------------------------------------------------------------
# env: PEEL_CELL  PEEL_LAYOUT  PEEL_SCHEMATIC  PEEL_SETUP  PEEL_REPORT

set cell $env(PEEL_CELL)
lvs "$env(PEEL_LAYOUT) $cell" "$env(PEEL_SCHEMATIC) $cell" \
    $env(PEEL_SETUP) $env(PEEL_REPORT) -json
quit
