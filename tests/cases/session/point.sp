* ----------------------------------------------------------------------------
* point.sp : one RC point, 50% delay of the output
* ----------------------------------------------------------------------------
alterparam r={{R}}
alterparam c={{C}}
reset
tran {{STEP}} 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
rusage trantime
echo RESULT delay $&delay
