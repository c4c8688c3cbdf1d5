Skorvi staircase under mismatch, no added comp1 offset

.param comp1_offset=0 nprobe=0 p0=0.79 p1=0.79
.include $ROOT/benches/staircase_run.sp
.end
