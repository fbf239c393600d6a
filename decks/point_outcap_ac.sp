* ----------------------------------------------------------------------------
* point_outcap_ac.sp : small-signal capacitance of a disabled output
* ----------------------------------------------------------------------------
* output {{PIN}} biased at {{LEVEL}} of vdd by {{SOURCE}}, state {{STATE}}
{{LEVELS}}
{{FIXTURES}}
{{LOADS}}
reset
option reltol=1e-6 abstol=1e-16 vntol=1e-9
ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
let capacitance = abs(imag(i({{SOURCE}}))) / (2 * pi * {{FREQUENCY}})
echo RESULT capacitance $&capacitance
destroy all
