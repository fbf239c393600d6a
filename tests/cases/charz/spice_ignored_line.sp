* peel-arcs test deck: dropped element line
* ----------------------------------------------------------------------------
* spice_ignored_line.sp : an element line ngspice drops with a warning
* ----------------------------------------------------------------------------
v1 a 0 1
r1 a b 1k
r2 b
.control
set num_threads=1
op
echo RESULT vb $&v(b)
.endc
.end
