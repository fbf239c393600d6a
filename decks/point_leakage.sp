* ----------------------------------------------------------------------------
* point_leakage.sp : supply power in one input state
* ----------------------------------------------------------------------------
* state {{STATE}}
alterparam slew={{SLEW}}n
alterparam t1={{T1}}n
alterparam t2={{T2}}n
{{LEVELS}}
{{LOADS}}
reset
option reltol=1e-6 abstol=1e-16 vntol=1e-9
op
* power from every source at vdd; a source's current is negative while it supplies
let supply = -({{SUPPLY_CURRENTS}}) * {{VDD}}
echo RESULT power $&supply
destroy all
