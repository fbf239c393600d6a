* peel-arcs path deck: {{PATH}} at {{CORNER}}
* ----------------------------------------------------------------------------
* path.sp : timed path on the extracted netlists
* ----------------------------------------------------------------------------
{{MODELS}}
{{INCLUDES}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7

* ramp: 0 to 100% of the swing in slew / (upper - lower threshold)
.param vdd={{VDD}} slew={{SLEW}}n load={{LOAD}}p t1={{T1}}n
.param vlo=0 vhi={{VDD}}
.param ramp={slew*{{RAMP_PER_SLEW}}}

* supplies and bias
{{SUPPLIES}}

* side inputs
{{SIDES}}

* path input: moves from vlo to vhi at t1; each edge is its own transient
* from the operating point of its initial level
vin {{INPUT}} 0 pwl(0 {vlo} {t1} {vlo} {t1+ramp} {vhi})

* stages
{{INSTANCES}}
cload {{OUTPUT}} 0 {load}

.control
set num_threads=1
{{CONTROL}}
.endc
.end
