* peel-arcs verify deck: {{CELL}} {{ARC}} at {{CORNER}}
* ----------------------------------------------------------------------------
* verify.sp : toggle under the sensitising state, hold under the blocking one
* ----------------------------------------------------------------------------
{{MODELS}}
.include {{NETLIST}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17

.param vdd={{VDD}} ramp={{RAMP}}n t1={{T1}}n t2={{T2}}n moving=1
{{STATE_PARAMS}}

* supplies and bias
{{SUPPLIES}}

* other inputs, levels set per run
{{STATE_SOURCES}}

* related pin: rises at t1, falls at t2 (held low when moving=0)
vrel {{RELATED}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd*moving} {t2} {vdd*moving} {t2+ramp} 0)

xcell {{PORTS}} {{CELL}}
cload {{PIN}} 0 {{LOAD}}p

.control
set num_threads=1

* sensitising state
{{SENSITISE}}
reset
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
meas tran toggle_low_1 min v({{PIN}}) from={{T1}}n to={{T2}}n
meas tran toggle_high_1 max v({{PIN}}) from={{T1}}n to={{T2}}n
meas tran toggle_low_2 min v({{PIN}}) from={{T2}}n to={{STOP}}n
meas tran toggle_high_2 max v({{PIN}}) from={{T2}}n to={{STOP}}n
echo RESULT toggle_low_1 $&toggle_low_1
echo RESULT toggle_high_1 $&toggle_high_1
echo RESULT toggle_low_2 $&toggle_low_2
echo RESULT toggle_high_2 $&toggle_high_2

* blocking state, same ramp
{{BLOCK}}
reset
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
meas tran hold_low min v({{PIN}}) from=0 to={{STOP}}n
meas tran hold_high max v({{PIN}}) from=0 to={{STOP}}n
echo RESULT hold_low $&hold_low
echo RESULT hold_high $&hold_high
.endc
.end
