* peel-arcs pin capacitance deck: {{CELL}} {{PIN}} at {{CORNER}}
* ----------------------------------------------------------------------------
* pincap.sp : input charge over the swing, one transient per state
* ----------------------------------------------------------------------------
{{MODELS}}
.include {{NETLIST}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.param vdd={{VDD}} ramp={{RAMP}}n t1={{T1}}n t2={{T2}}n
{{STATE_PARAMS}}

* supplies and bias
{{SUPPLIES}}

* other inputs, levels set per state
{{STATE_SOURCES}}

* pin under test: rises at t1, falls at t2
vpin {{PIN}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

xcell {{PORTS}} {{CELL}}
{{LOADS}}

.control
set num_threads=1
* charge drawn from the source: its current is negative while it supplies
{{CONTROL}}
.endc
.end
