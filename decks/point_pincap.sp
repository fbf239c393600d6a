* ----------------------------------------------------------------------------
* point_pincap.sp : input charge over the swing in one state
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
* charge drawn from the pin's source: its current is negative while it supplies
meas tran qrise integ i({{SOURCE}}) from={{T1}}n to={{STOP}}n
echo RESULT rise_charge $&qrise
* fall: {{PIN}} falls at t1
{{LEVELS_2}}
reset
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=7
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
rusage trantime
meas tran qfall integ i({{SOURCE}}) from={{T1}}n to={{STOP}}n
echo RESULT fall_charge $&qfall
destroy all
