Skorvi residue gain, short run for mismatch samples

* The residue bench's circuit and phases, judged from the first valid
* conversion. The converter releases reset when the supplies are up and
* samples its fourth conversion 62 clock cycles (517 ns) after the ramp
* starts; frame 2 here samples at that time, after two warm-up frames at the
* +0.2 V residue. Frames 2 to 4 hold +0.2 V, -0.2 V and +0.2 V again, and the
* gain takes the mean of the two +0.2 V frames against the -0.2 V frame
* between them, which cancels a steady drift.

.param tframe=150n tstart={62*8.333333n-2*tframe-25n} tamp=35n
.param tramp=100n

* Inputs
.param vdac=12.5m
.param v1={vdac+0.2/7} v2={vdac-0.2/7}
vdiff vdiff 0 pwl(0 {v1}
+ {tstart+3*tframe-10n} {v1} {tstart+3*tframe-9n} {v2}
+ {tstart+4*tframe-10n} {v2} {tstart+4*tframe-9n} {v1})
.include $ROOT/benches/residue_stage.sp

.tran 1n {tstart+5*tframe}

.meas tran vo1_end find par('v(voutp)-v(voutn)') at={tstart+2*tframe+tamp+99n}
.meas tran vo2_end find par('v(voutp)-v(voutn)') at={tstart+3*tframe+tamp+99n}
.meas tran vo3_end find par('v(voutp)-v(voutn)') at={tstart+4*tframe+tamp+99n}
.meas tran vin1 find v(vdiff) at={tstart+2*tframe+20n}
.meas tran vin2 find v(vdiff) at={tstart+3*tframe+20n}
.meas tran drift_mv param='1e3*(vo3_end - vo1_end)'
.meas tran gain param='((vo1_end + vo3_end)/2 - vo2_end)/(0.875*(vin1 - vin2))'

.save v(voutp) v(voutn) v(vdiff)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1
.endc
.end
