* Skorvi staircase, eight DC inputs across full scale
* The deck that includes this sets comp1_offset, in volts, and nprobe
* redundancy probes p0 and p1 after the eight inputs (frames 11 and 12),
* with their measures.

.include $ROOT/spice/skorvi_analog.sp
.include $ROOT/benches/converter_rig.sp

* Inputs, one a conversion, ascending
* Frames 0 to 2 convert the first input while the bias network, vcm_in and
* the OTA's common-mode loop settle after power-up; frames 3 to 10 give the
* eight codes. Each input changes at cycle 5 of the conversion before its
* own, while stage 1 converts, and has 12 cycles to settle before it is
* tracked.
.param v0=-0.79 v1=-0.55 v2=-0.30 v3=-0.07 v4=0.07 v5=0.30 v6=0.55 v7=0.79
.param tin={tr+4*T+3*tframe}
vdiff vdiff 0 pwl(0 {v0}
+ {tin+0*tframe} {v0} {tin+0*tframe+1n} {v1}
+ {tin+1*tframe} {v1} {tin+1*tframe+1n} {v2}
+ {tin+2*tframe} {v2} {tin+2*tframe+1n} {v3}
+ {tin+3*tframe} {v3} {tin+3*tframe+1n} {v4}
+ {tin+4*tframe} {v4} {tin+4*tframe+1n} {v5}
+ {tin+5*tframe} {v5} {tin+5*tframe+1n} {v6}
+ {tin+6*tframe} {v6} {tin+6*tframe+1n} {v7}
+ {tin+7*tframe} {v7} {tin+7*tframe+1n} {p0}
+ {tin+8*tframe} {p0} {tin+8*tframe+1n} {p1})
vquiet vdd_return 0 0

* comp1 offset, read by the control lines
voffset offset_level 0 dc {comp1_offset}

.tran 1n {tr+183*T+nprobe*tframe}

* Inputs at their sampling edges, 2.5 of each frame
.meas tran vin_0 find v(vdiff) at={tr+1.5*T+3*tframe}
.meas tran vin_1 find v(vdiff) at={tr+1.5*T+4*tframe}
.meas tran vin_2 find v(vdiff) at={tr+1.5*T+5*tframe}
.meas tran vin_3 find v(vdiff) at={tr+1.5*T+6*tframe}
.meas tran vin_4 find v(vdiff) at={tr+1.5*T+7*tframe}
.meas tran vin_5 find v(vdiff) at={tr+1.5*T+8*tframe}
.meas tran vin_6 find v(vdiff) at={tr+1.5*T+9*tframe}
.meas tran vin_7 find v(vdiff) at={tr+1.5*T+10*tframe}

* Codes, half a cycle into the valid strobe of the next frame
.meas tran code_0 find v(codeval) at={tr+6.5*T+4*tframe}
.meas tran code_1 find v(codeval) at={tr+6.5*T+5*tframe}
.meas tran code_2 find v(codeval) at={tr+6.5*T+6*tframe}
.meas tran code_3 find v(codeval) at={tr+6.5*T+7*tframe}
.meas tran code_4 find v(codeval) at={tr+6.5*T+8*tframe}
.meas tran code_5 find v(codeval) at={tr+6.5*T+9*tframe}
.meas tran code_6 find v(codeval) at={tr+6.5*T+10*tframe}
.meas tran code_7 find v(codeval) at={tr+6.5*T+11*tframe}
.meas tran valid_0 find v(valid_a) at={tr+6.5*T+4*tframe}
.meas tran valid_1 find v(valid_a) at={tr+6.5*T+5*tframe}
.meas tran valid_2 find v(valid_a) at={tr+6.5*T+6*tframe}
.meas tran valid_3 find v(valid_a) at={tr+6.5*T+7*tframe}
.meas tran valid_4 find v(valid_a) at={tr+6.5*T+8*tframe}
.meas tran valid_5 find v(valid_a) at={tr+6.5*T+9*tframe}
.meas tran valid_6 find v(valid_a) at={tr+6.5*T+10*tframe}
.meas tran valid_7 find v(valid_a) at={tr+6.5*T+11*tframe}

* Stage-1 codes, read in amplification
.meas tran stage1_0 find v(stage1val) at={tr+11*T+3*tframe}
.meas tran stage1_1 find v(stage1val) at={tr+11*T+4*tframe}
.meas tran stage1_2 find v(stage1val) at={tr+11*T+5*tframe}
.meas tran stage1_3 find v(stage1val) at={tr+11*T+6*tframe}
.meas tran stage1_4 find v(stage1val) at={tr+11*T+7*tframe}
.meas tran stage1_5 find v(stage1val) at={tr+11*T+8*tframe}
.meas tran stage1_6 find v(stage1val) at={tr+11*T+9*tframe}
.meas tran stage1_7 find v(stage1val) at={tr+11*T+10*tframe}

* Power after start-up, six whole conversions
.meas tran isupply avg i(vsupply) from={tr+63*T} to={tr+159*T}
.meas tran iref avg i(vrefsrc) from={tr+63*T} to={tr+159*T}
.meas tran vref_level avg v(vref) from={tr+63*T} to={tr+159*T}
.meas tran power_mw param='-1e3*(vdd*isupply + vref_level*iref)'

.save v(vdiff) v(codeval) v(valid_a) v(stage1val) v(vref) i(vsupply) i(vrefsrc)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1

* comp1 offset
* comp1 gets the deck's offset as a threshold shift on the four fingers of
* its positive input device. At 15 mV, its 3-sigma budget, stage-2 codes
* leave 48 to 80, so the correction is exercised on the transistors.
let offset = @voffset[dc]
let shift = @m.xdut.xcomp1.xm1a.msky130_fd_pr__nfet_01v8_lvt[delvto] + offset
alter @m.xdut.xcomp1.xm1a.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shift
let shift = @m.xdut.xcomp1.xm1b.msky130_fd_pr__nfet_01v8_lvt[delvto] + offset
alter @m.xdut.xcomp1.xm1b.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shift
let shift = @m.xdut.xcomp1.xm1c.msky130_fd_pr__nfet_01v8_lvt[delvto] + offset
alter @m.xdut.xcomp1.xm1c.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shift
let shift = @m.xdut.xcomp1.xm1d.msky130_fd_pr__nfet_01v8_lvt[delvto] + offset
alter @m.xdut.xcomp1.xm1d.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shift
let offset_mv = 1e3*offset
echo "comp1_offset_mv = $&offset_mv"
.endc
