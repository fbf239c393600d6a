* peel-arcs test deck: log removed by the run
* ----------------------------------------------------------------------------
* spice_no_log.sp : the run deletes its own log
* ----------------------------------------------------------------------------
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
echo RESULT va $&v(a)
shell rm -f run.log
.endc
.end
