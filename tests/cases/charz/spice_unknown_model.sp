* peel-arcs test deck: unknown model
* ----------------------------------------------------------------------------
* spice_unknown_model.sp : a device whose model is not defined
* ----------------------------------------------------------------------------
v1 a 0 1
r1 a b 1k
m1 b b 0 0 no_such_model w=1u l=1u
.control
set num_threads=1
op
echo RESULT vb $&v(b)
.endc
.end
