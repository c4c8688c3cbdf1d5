Skorvi residue gain, short run for mismatch samples

* The residue bench's circuit and phases, with two warm-up frames at the
* +0.2 V residue and then the +0.2 V and -0.2 V residues that give the gain.

.param tframe=150n tstart=300n tamp=35n
.param tramp=100n

* Inputs
.param vdac=12.5m
.param v1={vdac+0.2/7} v2={vdac-0.2/7}
vdiff vdiff 0 pwl(0 {v1}
+ {tstart+3*tframe-10n} {v1} {tstart+3*tframe-9n} {v2})
.include $ROOT/benches/residue_stage.sp

.tran 1n {tstart+4*tframe}

.meas tran vo1_end find par('v(voutp)-v(voutn)') at={tstart+2*tframe+tamp+99n}
.meas tran vo2_end find par('v(voutp)-v(voutn)') at={tstart+3*tframe+tamp+99n}
.meas tran vin1 find v(vdiff) at={tstart+2*tframe+20n}
.meas tran vin2 find v(vdiff) at={tstart+3*tframe+20n}
.meas tran gain param='(vo1_end - vo2_end)/(0.875*(vin1 - vin2))'

.save v(voutp) v(voutn) v(vdiff)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1
.endc
.end
