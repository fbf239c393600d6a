* ----------------------------------------------------------------------------
* point_swing.sp : disable delay by output swing through a resistor
* ----------------------------------------------------------------------------
* arc {{ARC}}: slew {{SLEW}} ns, no load, {{OHMS}} ohm to {{RAIL}} V
alterparam slew={{SLEW}}n
alterparam t1={{T1}}n
alterparam t2={{T2}}n
{{LEVELS}}
{{FIXTURES}}
{{LOADS}}
reset
option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
rusage trantime
* level before the edge, then a tenth of the way from it to the pull rail
meas tran enabled find v({{PIN}}) at={{T1}}n
let target = enabled + 0.1 * ({{RAIL}} - enabled)
meas tran d1 trig v({{RELATED}}) val={{INPUT_LEVEL}} td=0 {{INPUT_EDGE}}=1 targ v({{PIN}}) val=$&target td={{T1}}n {{OUTPUT_EDGE}}=1
echo RESULT enabled_level $&enabled
echo RESULT swing_delay $&d1
destroy all
