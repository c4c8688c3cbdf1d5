Skorvi residue gain, short run for mismatch samples

* The residue bench's circuit and phases: three warm-up frames at the +0.2 V
* residue, then +0.2 V, -0.2 V and +0.2 V again. Frames taken earlier read
* the OTA before its CMFB has brought the outputs down from their start-up
* level; at ss_hot the loads then leave saturation and the gain reads up to
* 5 % low. The gain takes the mean of the two +0.2 V frames against the
* -0.2 V frame between them, which cancels a steady drift of vcm_in.

.param tframe=150n tstart=300n tamp=35n
.param tramp=100n

* Inputs
.param vdac=12.5m
.param v1={vdac+0.2/7} v2={vdac-0.2/7}
vdiff vdiff 0 pwl(0 {v1}
+ {tstart+4*tframe-10n} {v1} {tstart+4*tframe-9n} {v2}
+ {tstart+5*tframe-10n} {v2} {tstart+5*tframe-9n} {v1})
.include $ROOT/benches/residue_stage.sp

.tran 1n {tstart+6*tframe}

.meas tran vo1_end find par('v(voutp)-v(voutn)') at={tstart+3*tframe+tamp+99n}
.meas tran vo2_end find par('v(voutp)-v(voutn)') at={tstart+4*tframe+tamp+99n}
.meas tran vo3_end find par('v(voutp)-v(voutn)') at={tstart+5*tframe+tamp+99n}
.meas tran vin1 find v(vdiff) at={tstart+3*tframe+20n}
.meas tran vin2 find v(vdiff) at={tstart+4*tframe+20n}
.meas tran drift_mv param='1e3*(vo3_end - vo1_end)'
.meas tran gain param='((vo1_end + vo3_end)/2 - vo2_end)/(0.875*(vin1 - vin2))'

.save v(voutp) v(voutn) v(vdiff)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1
.endc
.end
