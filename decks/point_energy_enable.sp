* ----------------------------------------------------------------------------
* point_energy_enable.sp : supply charge of a three-state enable edge
* ----------------------------------------------------------------------------
* arc {{ARC}}: slew {{SLEW}} ns, load {{LOAD}} pF, the stimulus of point_enable.sp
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
* charge from every source at vdd; a source's current is negative while it supplies
let supply = -({{SUPPLY_CURRENTS}})
meas tran q1 integ supply from={{T1}}n to={{STOP}}n
let i1 = supply[length(time)-1]
echo RESULT charge_1 $&q1
echo RESULT current_1 $&i1
destroy all
