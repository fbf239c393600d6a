* peel-arcs verify deck: {{CELL}} {{ARC}} at {{CORNER}}
* ----------------------------------------------------------------------------
* verify.sp : sensitising and blocking runs of one arc
* ----------------------------------------------------------------------------
{{MODELS}}
.include {{NETLIST}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17

.param vdd={{VDD}} ramp={{RAMP}}n t1={{T1}}n t2={{T2}}n rel_from=0 rel_to=1
.param hold_ohms=1e12 pull_on=0 pull_level=0
{{STATE_PARAMS}}

* supplies and bias
{{SUPPLIES}}

* other inputs, levels set per run
{{STATE_SOURCES}}

* related pin: rel_from, rel_to after t1, back to rel_from after t2
vrel {{RELATED}} 0 pwl(0 {vdd*rel_from} {t1} {vdd*rel_from} {t1+ramp} {vdd*rel_to} {t2} {vdd*rel_to} {t2+ramp} {vdd*rel_from})

xcell {{PORTS}} {{CELL}}
cload {{PIN}} 0 {{LOAD}}p

* output held at vdd/2 when hold_ohms is low; i(v_hold) is the current out of the cell
r_hold {{PIN}} hold {hold_ohms}
v_hold hold 0 {vdd/2}

* output pulled to a rail while pull_on is set, released before t1
s_pull {{PIN}} pull pull_gate 0 pull_switch
v_pull pull 0 {vdd*pull_level}
v_pull_gate pull_gate 0 pwl(0 {pull_on} {{RELEASE}}n {pull_on} {{RELEASED}}n 0)
.model pull_switch sw vt=0.5 vh=0.1 ron=2 roff=1e12

.control
set num_threads=1
{{RUNS}}
.endc
.end
