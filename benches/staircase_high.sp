Skorvi staircase, comp1's offset positive

* Redundancy probes
* With the +15 mV shift, comp1's fifth decision at +0.07 V falls within
* about 1 mV of its threshold, so whether that input reaches a stage-2 code
* above 80 turns on a millivolt. The probes sit 2.0 and 3.5 mV below it,
* where the decision goes low and stage 2 must take the code to 81 or 82;
* their codes are judged against the staircase's endpoint line.
.param comp1_offset=15m nprobe=2 p0=0.068 p1=0.0665
.include $ROOT/benches/staircase_run.sp

.meas tran vin_8 find v(vdiff) at={tr+1.5*T+11*tframe}
.meas tran vin_9 find v(vdiff) at={tr+1.5*T+12*tframe}
.meas tran code_8 find v(codeval) at={tr+6.5*T+12*tframe}
.meas tran code_9 find v(codeval) at={tr+6.5*T+13*tframe}
.meas tran valid_8 find v(valid_a) at={tr+6.5*T+12*tframe}
.meas tran valid_9 find v(valid_a) at={tr+6.5*T+13*tframe}
.meas tran stage1_8 find v(stage1val) at={tr+11*T+11*tframe}
.meas tran stage1_9 find v(stage1val) at={tr+11*T+12*tframe}
.end
