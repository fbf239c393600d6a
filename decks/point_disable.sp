* ----------------------------------------------------------------------------
* point_disable.sp : one slew of a three-state disable arc
* ----------------------------------------------------------------------------
* arc {{ARC}}: slew {{SLEW}} ns, output held at vdd/2 by {{SOURCE}}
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
* driver current before the edge, and the first time it falls through its share
meas tran enabled find i({{SOURCE}}) at={{T1}}n
let threshold = {{SHARE}} * enabled
meas tran d1 trig v({{RELATED}}) val={{INPUT_LEVEL}} td=0 {{INPUT_EDGE}}=1 targ i({{SOURCE}}) val=$&threshold td={{T1}}n {{CURRENT_EDGE}}=1
let final = i({{SOURCE}})[length(time)-1]
echo RESULT enabled_current $&enabled
echo RESULT final_current $&final
echo RESULT {{DELAY}} $&d1
destroy all
