* peel-arcs path deck: {{PATH}} at {{CORNER}}
* ----------------------------------------------------------------------------
* path.sp : timed path on the extracted netlists
* ----------------------------------------------------------------------------
{{MODELS}}
{{INCLUDES}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7

* ramp: 0 to 100% of the swing in slew / (upper - lower threshold)
.param vdd={{VDD}} slew={{SLEW}}n load={{LOAD}}p t1={{T1}}n t2={{T2}}n
.param ramp={slew*{{RAMP_PER_SLEW}}}

* supplies and bias
{{SUPPLIES}}

* side inputs
{{SIDES}}

* path input: rises at t1, falls at t2
vin {{INPUT}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

* stages
{{INSTANCES}}
cload {{OUTPUT}} 0 {load}

.control
set num_threads=1
{{CONTROL}}
.endc
.end
