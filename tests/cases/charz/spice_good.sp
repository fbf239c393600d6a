* peel-arcs test deck: resistor divider
* ----------------------------------------------------------------------------
* spice_good.sp : a divider with one measured level
* ----------------------------------------------------------------------------
v1 a 0 1.8
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
tran 0.1n 2n
meas tran vb avg v(b) from=0.5n to=1.5n
echo RESULT vb $&vb
.endc
.end
