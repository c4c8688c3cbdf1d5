Skorvi residue stage, settling and gain

* Stage 1, the OTA and both stage-2 blocks as loads, driven by bench phases
* through their own switch drivers. Each frame tracks an input, holds the
* stage-1 code 32 with the dummy step applied, and amplifies for 100 ns.
* Code 32 puts the DAC at 12.5 mV referred to the input, and a residue r
* there gives 7 r at the OTA output. The first four frames let the OTA's
* bias and common-mode loop settle after the supply ramp; frames 4 to 7 are
* measured.

.param tframe=150n tstart=300n tamp=35n
.param tramp=100n

* Inputs: +0.4 V step, +0.2 V and -0.2 V residues, +0.45 V step
.param vdac=12.5m
.param v0={vdac+0.4/7} v1={vdac+0.2/7} v2={vdac-0.2/7} v3={vdac+0.45/7}
vdiff vdiff 0 pwl(0 {v0}
+ {tstart+5*tframe-10n} {v0} {tstart+5*tframe-9n} {v1}
+ {tstart+6*tframe-10n} {v1} {tstart+6*tframe-9n} {v2}
+ {tstart+7*tframe-10n} {v2} {tstart+7*tframe-9n} {v3})
.include $ROOT/benches/residue_stage.sp

.tran 1n {tstart+8*tframe}

* Residues 45 ns into amplification and at its end
.meas tran vo0_45 find par('v(voutp)-v(voutn)') at={tstart+4*tframe+tamp+45n}
.meas tran vo0_end find par('v(voutp)-v(voutn)') at={tstart+4*tframe+tamp+99n}
.meas tran vo1_end find par('v(voutp)-v(voutn)') at={tstart+5*tframe+tamp+99n}
.meas tran vo2_end find par('v(voutp)-v(voutn)') at={tstart+6*tframe+tamp+99n}
.meas tran vo3_45 find par('v(voutp)-v(voutn)') at={tstart+7*tframe+tamp+45n}
.meas tran vo3_end find par('v(voutp)-v(voutn)') at={tstart+7*tframe+tamp+99n}
.meas tran vin1 find v(vdiff) at={tstart+5*tframe+20n}
.meas tran vin2 find v(vdiff) at={tstart+6*tframe+20n}
.meas tran outcm find v(voutp) at={tstart+4*tframe+tamp+99n}
.meas tran xcm find v(xp) at={tstart+4*tframe+tamp+99n}
.meas tran vcm_level find v(vcm_in) at={tstart+4*tframe+20n}

* Start-up of the reference amplifier's loop from the supply ramp: its
* input's distance from vref at 595 ns, before the third frame, and the last
* time before then that it was over 1 % of vref. The converter decks release
* reset at 346 ns and count codes from their third frame, so 595 ns stands
* for their first counted sample. Later blips of a few mV come from the
* top-plate switching on vcm_in and are no start-up matter.
.meas tran bias_err find par('abs(v(xota.vfb)-v(vref))') at={tstart+2*tframe-5n}
.meas tran bias_error_mv param='1e3*bias_err'
.meas tran bias_settle when par('abs(v(xota.vfb)-v(vref))')=0.008 cross=last from=0 to={tstart+2*tframe-5n}
.meas tran bias_start_ns param='1e9*bias_settle'

.meas tran sampling_shift param='vcm_level - xcm'
.meas tran settle_error_mv param='1e3*abs(vo0_45 - vo0_end)'
.meas tran gain param='(vo1_end - vo2_end)/(0.875*(vin1 - vin2))'
.meas tran settle_error_0p45_mv param='1e3*abs(vo3_45 - vo3_end)'

.save v(voutp) v(voutn) v(xp) v(xn) v(vdiff) v(vcm_in) v(xota.vfb) v(vref)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1
.endc
.end
