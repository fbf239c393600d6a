* ----------------------------------------------------------------------------
* point_enable.sp : one grid point of a three-state enable arc
* ----------------------------------------------------------------------------
* arc {{ARC}}: slew {{SLEW}} ns, load {{LOAD}} pF, output held at its start rail until {{RELEASE}} ns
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
* output level as the enable edge starts, then the edge timed as any arc
meas tran start find v({{PIN}}) at={{T1}}n
meas tran d1 trig v({{RELATED}}) val={{INPUT_LEVEL}} td=0 {{INPUT_EDGE}}=1 targ v({{PIN}}) val={{OUTPUT_LEVEL}} td=0 {{EDGE}}=1
meas tran s1 trig v({{PIN}}) val={{SLEW_FROM}} td=0 {{EDGE}}=1 targ v({{PIN}}) val={{SLEW_TO}} td=0 {{EDGE}}=1
echo RESULT start_level $&start
echo RESULT {{DELAY}} $&d1
echo RESULT {{TRANSITION}} $&s1
destroy all
