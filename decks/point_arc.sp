* ----------------------------------------------------------------------------
* point_arc.sp : one grid point of a timing arc
* ----------------------------------------------------------------------------
* arc {{ARC}}: slew {{SLEW}} ns, load {{LOAD}} pF
* each edge is its own transient from the operating point of its initial vector
alterparam slew={{SLEW}}n
alterparam t1={{T1}}n
alterparam t2={{T2}}n
{{LOADS}}
* edge one: {{RELATED}} rises at t1 from the operating point with {{RELATED}} low
{{LEVELS_1}}
reset
option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
rusage trantime
meas tran d1 trig v({{RELATED}}) val={{INPUT_RISE}} td=0 rise=1 targ v({{PIN}}) val={{OUTPUT_1}} td=0 {{EDGE_1}}=1
meas tran s1 trig v({{PIN}}) val={{SLEW_FROM_1}} td=0 {{EDGE_1}}=1 targ v({{PIN}}) val={{SLEW_TO_1}} td=0 {{EDGE_1}}=1
echo RESULT {{DELAY_1}} $&d1
echo RESULT {{TRANSITION_1}} $&s1
* edge two: {{RELATED}} falls at t1 from the operating point with {{RELATED}} high
{{LEVELS_2}}
reset
option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
rusage trantime
meas tran d2 trig v({{RELATED}}) val={{INPUT_FALL}} td=0 fall=1 targ v({{PIN}}) val={{OUTPUT_2}} td=0 {{EDGE_2}}=1
meas tran s2 trig v({{PIN}}) val={{SLEW_FROM_2}} td=0 {{EDGE_2}}=1 targ v({{PIN}}) val={{SLEW_TO_2}} td=0 {{EDGE_2}}=1
echo RESULT {{DELAY_2}} $&d2
echo RESULT {{TRANSITION_2}} $&s2
destroy all
