* peel session test: ramp into an RC load
* ----------------------------------------------------------------------------
* rc.sp : session circuit for the runner tests
* ----------------------------------------------------------------------------
.param r=1k c=1p tr=100p
vin in 0 pwl(0 0 1n 0 '1n+tr' 1)
r1 in out {r}
c1 out 0 {c}
.end
