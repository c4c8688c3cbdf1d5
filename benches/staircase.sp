Skorvi staircase, comp1's offset negative

.param comp1_offset=-15m nprobe=0 p0=0.79 p1=0.79
.include $ROOT/benches/staircase_run.sp
.end
