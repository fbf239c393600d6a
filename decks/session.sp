* peel-arcs session circuit: {{CELL}} at {{CORNER}}
* ----------------------------------------------------------------------------
* session.sp : one cell, its inputs and loads as parameters
* ----------------------------------------------------------------------------
{{MODELS}}
.include {{NETLIST}}
.temp {{TEMP}}
.options noinit

* Every input goes from lo to hi at t1 and back at t2 in ramp, 0 to 100% of the
* swing, so a held input has lo = hi. Names are lower case because a session
* passes its commands to ngspice unchanged.
.param vdd={{VDD}} ramp_per_slew={{RAMP_PER_SLEW}}
.param slew=0.1n t1=0.02n t2=1n ramp={slew*ramp_per_slew}
{{INPUT_PARAMS}}
{{LOAD_PARAMS}}

* supplies and bias
{{SUPPLIES}}

* inputs
{{INPUT_SOURCES}}

xcell {{PORTS}} {{CELL}}

* output loads
{{LOADS}}

* measured nodes and supply currents only
.save {{SAVES}}
.end
