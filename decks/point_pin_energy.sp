* ----------------------------------------------------------------------------
* point_pin_energy.sp : supply charge of an input toggle in one state
* ----------------------------------------------------------------------------
* pin {{PIN}}, every output loaded; each edge is its own transient from the
* operating point of its initial level
alterparam slew={{SLEW}}n
alterparam t1={{T1}}n
alterparam t2={{T2}}n
{{LOADS}}
* rise: {{PIN}} rises at t1
{{LEVELS_1}}
reset
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=7
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
rusage trantime
* charge from every source at vdd; a source's current is negative while it supplies
let supply = -({{SUPPLY_CURRENTS}})
meas tran q1 integ supply from={{T1}}n to={{STOP}}n
let i1 = supply[length(time)-1]
echo RESULT charge_1 $&q1
echo RESULT current_1 $&i1
* fall: {{PIN}} falls at t1
{{LEVELS_2}}
reset
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=7
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
rusage trantime
let supply = -({{SUPPLY_CURRENTS}})
meas tran q2 integ supply from={{T1}}n to={{STOP}}n
let i2 = supply[length(time)-1]
echo RESULT charge_2 $&q2
echo RESULT current_2 $&i2
destroy all
