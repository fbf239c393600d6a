* peel-arcs test deck: expression syntax error
* ----------------------------------------------------------------------------
* spice_syntax.sp : a parameter expression that does not parse
* ----------------------------------------------------------------------------
v1 a 0 1
r1 a 0 {1k+}
.control
set num_threads=1
op
echo RESULT va $&v(a)
.endc
.end
