* ----------------------------------------------------------------------------
* point_pincap.sp : input charge over the swing in one state
* ----------------------------------------------------------------------------
* pin {{PIN}} rises at t1 and falls at t2, every output loaded
alterparam slew={{SLEW}}n
alterparam t1={{T1}}n
alterparam t2={{T2}}n
{{LEVELS}}
{{LOADS}}
reset
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=7
tran {{STEP}}n {{STOP}}n 0 {{STEP}}n
rusage trantime
* charge drawn from the pin's source: its current is negative while it supplies
meas tran qrise integ i({{SOURCE}}) from={{T1}}n to={{T2}}n
meas tran qfall integ i({{SOURCE}}) from={{T2}}n to={{STOP}}n
echo RESULT rise_charge $&qrise
echo RESULT fall_charge $&qfall
destroy all
