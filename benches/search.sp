* search testbench
* ----------------------------------------------------------------------------
* search.sp    code that the replica's trial search reaches
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/replica_bench.inc

.control
save v(xcore.cr) v(xcore.cr2)
.include benches/include/replica_search.inc
.endc
.end
