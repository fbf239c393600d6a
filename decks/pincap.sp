* peel-arcs pin capacitance deck: {{CELL}} {{PIN}} at {{CORNER}}
* ----------------------------------------------------------------------------
* pincap.sp : input charge over the swing, one state per run
* ----------------------------------------------------------------------------
{{MODELS}}
.include {{NETLIST}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.param vdd={{VDD}} ramp={{RAMP}}n t1={{T1}}n t2={{T2}}n

* supplies and bias
{{SUPPLIES}}

* state of the other inputs
{{SIDES}}

* pin under test: rises at t1, falls at t2
vpin {{PIN}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

xcell {{PORTS}} {{CELL}}
{{LOADS}}

.control
set num_threads=1
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
* charge drawn from the source: the source current is negative when it supplies
meas tran qrise integ i(vpin) from={{T1}}n to={{T2}}n
meas tran qfall integ i(vpin) from={{T2}}n to={{STOP}}n
echo RESULT rise_charge $&qrise
echo RESULT fall_charge $&qfall
.endc
.end
