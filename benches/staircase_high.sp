Skorvi staircase, comp1's offset positive

.param comp1_offset=15m
.include $ROOT/benches/staircase_run.sp
.end
