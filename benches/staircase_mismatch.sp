Skorvi staircase under mismatch, no added comp1 offset

.param comp1_offset=0
.include $ROOT/benches/staircase_run.sp
.end
