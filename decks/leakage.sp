* peel-arcs leakage deck: {{CELL}} at {{CORNER}}
* ----------------------------------------------------------------------------
* leakage.sp : supply current at every input state
* ----------------------------------------------------------------------------
{{MODELS}}
.include {{NETLIST}}
.temp {{TEMP}}
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

.param vdd={{VDD}}
{{STATE_PARAMS}}

* supplies and bias
{{SUPPLIES}}

* inputs, levels set per state
{{STATE_SOURCES}}

xcell {{PORTS}} {{CELL}}

.control
set num_threads=1
* power from every source at vdd; a source's current is negative while it supplies
{{CONTROL}}
.endc
.end
