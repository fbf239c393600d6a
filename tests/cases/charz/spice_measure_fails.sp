* peel-arcs test deck: failed measure
* ----------------------------------------------------------------------------
* spice_measure_fails.sp : target level above the supply, never crossed
* ----------------------------------------------------------------------------
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
set num_threads=1
tran 0.1n 10n
meas tran delay trig v(a) val=0.5 rise=1 targ v(a) val=5 rise=1
echo RESULT delay $&delay
.endc
.end
