* peel-arcs arc deck: {{CELL}} {{ARC}} at {{CORNER}}
* ----------------------------------------------------------------------------
* arc.sp : one timing arc over a list of grid points
* ----------------------------------------------------------------------------
{{MODELS}}
.include {{NETLIST}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7

* ramp: 0 to 100% of the swing in slew / (upper - lower threshold)
.param vdd={{VDD}} slew=10p load=1f t1=20p t2=1n ramp={slew*{{RAMP_PER_SLEW}}}

* supplies and bias
{{SUPPLIES}}

* side inputs
{{SIDES}}

* related pin: rises at t1, falls at t2
vrel {{RELATED}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

xcell {{PORTS}} {{CELL}}
cload {{PIN}} 0 {load}

.control
set num_threads=1
{{CONTROL}}
.endc
.end
