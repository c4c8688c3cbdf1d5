Skorvi residue stage, settling and gain

* Stage 1, the OTA and both stage-2 blocks as loads, driven by bench phases
* through their own switch drivers. Each frame tracks an input, holds the
* stage-1 code 32 with the dummy step applied, and amplifies for 100 ns.
* Code 32 puts the DAC at 12.5 mV referred to the input, and a residue r
* there gives 7 r at the OTA output. Frames 2 to 5 are measured: frame 2
* samples 517 ns after the supply ramp starts, as the converter's first
* valid conversion does.

.param tframe=150n tstart={62*8.333333n-2*tframe-25n} tamp=35n
.param tramp=100n

* Inputs: +0.4 V step, +0.2 V and -0.2 V residues, +0.45 V step
.param vdac=12.5m
.param v0={vdac+0.4/7} v1={vdac+0.2/7} v2={vdac-0.2/7} v3={vdac+0.45/7}
vdiff vdiff 0 pwl(0 {v0}
+ {tstart+3*tframe-10n} {v0} {tstart+3*tframe-9n} {v1}
+ {tstart+4*tframe-10n} {v1} {tstart+4*tframe-9n} {v2}
+ {tstart+5*tframe-10n} {v2} {tstart+5*tframe-9n} {v3})
.include $ROOT/benches/residue_stage.sp

.tran 1n {tstart+6*tframe}

* Residues 45 ns into amplification and at its end
.meas tran vo0_45 find par('v(voutp)-v(voutn)') at={tstart+2*tframe+tamp+45n}
.meas tran vo0_end find par('v(voutp)-v(voutn)') at={tstart+2*tframe+tamp+99n}
.meas tran vo1_end find par('v(voutp)-v(voutn)') at={tstart+3*tframe+tamp+99n}
.meas tran vo2_end find par('v(voutp)-v(voutn)') at={tstart+4*tframe+tamp+99n}
.meas tran vo3_45 find par('v(voutp)-v(voutn)') at={tstart+5*tframe+tamp+45n}
.meas tran vo3_end find par('v(voutp)-v(voutn)') at={tstart+5*tframe+tamp+99n}
.meas tran vin1 find v(vdiff) at={tstart+3*tframe+20n}
.meas tran vin2 find v(vdiff) at={tstart+4*tframe+20n}
.meas tran outcm find v(voutp) at={tstart+2*tframe+tamp+99n}
.meas tran xcm find v(xp) at={tstart+2*tframe+tamp+99n}
.meas tran vcm_level find v(vcm_in) at={tstart+2*tframe+20n}

.meas tran sampling_shift param='vcm_level - xcm'
.meas tran settle_error_mv param='1e3*abs(vo0_45 - vo0_end)'
.meas tran gain param='(vo1_end - vo2_end)/(0.875*(vin1 - vin2))'
.meas tran settle_error_0p45_mv param='1e3*abs(vo3_45 - vo3_end)'

.save v(voutp) v(voutn) v(xp) v(xn) v(vdiff) v(vcm_in)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1
.endc
.end
