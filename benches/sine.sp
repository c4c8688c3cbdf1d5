Skorvi whole-converter sine, 64 coherent conversions

.include $ROOT/spice/skorvi_analog.sp
.include $ROOT/benches/converter_rig.sp

* Input, 0.79 V amplitude (0.1 dB below full scale), 13 cycles in 64 conversions
* Frames 0 to 2 are the wake-up, and frames 3 to 66 give the record from the
* first valid conversion. code_k is read half a cycle into the valid strobe
* of the frame after its own.
.param nconv=64 ncycles=13
.param fin={ncycles/(nconv*tframe)}
.param comp1_offset_mv=-15
vdiff vdiff 0 sin(0 0.79 {fin})
vquiet vdd_return 0 0

* comp1's offset in mV, carried to the control lines by an unconnected source
voffset offset_mv 0 {comp1_offset_mv}
roffset offset_mv 0 1meg

.tran 1n {tr+(4+nconv)*tframe}

* Record length and the input's cycles in it, for the spectrum
.meas tran frames param='nconv'
.meas tran cycles param='ncycles'

* Codes and their valid strobes
.meas tran code_0 find v(codeval) at={tr+6.5*T+4*tframe}
.meas tran code_1 find v(codeval) at={tr+6.5*T+5*tframe}
.meas tran code_2 find v(codeval) at={tr+6.5*T+6*tframe}
.meas tran code_3 find v(codeval) at={tr+6.5*T+7*tframe}
.meas tran code_4 find v(codeval) at={tr+6.5*T+8*tframe}
.meas tran code_5 find v(codeval) at={tr+6.5*T+9*tframe}
.meas tran code_6 find v(codeval) at={tr+6.5*T+10*tframe}
.meas tran code_7 find v(codeval) at={tr+6.5*T+11*tframe}
.meas tran code_8 find v(codeval) at={tr+6.5*T+12*tframe}
.meas tran code_9 find v(codeval) at={tr+6.5*T+13*tframe}
.meas tran code_10 find v(codeval) at={tr+6.5*T+14*tframe}
.meas tran code_11 find v(codeval) at={tr+6.5*T+15*tframe}
.meas tran code_12 find v(codeval) at={tr+6.5*T+16*tframe}
.meas tran code_13 find v(codeval) at={tr+6.5*T+17*tframe}
.meas tran code_14 find v(codeval) at={tr+6.5*T+18*tframe}
.meas tran code_15 find v(codeval) at={tr+6.5*T+19*tframe}
.meas tran code_16 find v(codeval) at={tr+6.5*T+20*tframe}
.meas tran code_17 find v(codeval) at={tr+6.5*T+21*tframe}
.meas tran code_18 find v(codeval) at={tr+6.5*T+22*tframe}
.meas tran code_19 find v(codeval) at={tr+6.5*T+23*tframe}
.meas tran code_20 find v(codeval) at={tr+6.5*T+24*tframe}
.meas tran code_21 find v(codeval) at={tr+6.5*T+25*tframe}
.meas tran code_22 find v(codeval) at={tr+6.5*T+26*tframe}
.meas tran code_23 find v(codeval) at={tr+6.5*T+27*tframe}
.meas tran code_24 find v(codeval) at={tr+6.5*T+28*tframe}
.meas tran code_25 find v(codeval) at={tr+6.5*T+29*tframe}
.meas tran code_26 find v(codeval) at={tr+6.5*T+30*tframe}
.meas tran code_27 find v(codeval) at={tr+6.5*T+31*tframe}
.meas tran code_28 find v(codeval) at={tr+6.5*T+32*tframe}
.meas tran code_29 find v(codeval) at={tr+6.5*T+33*tframe}
.meas tran code_30 find v(codeval) at={tr+6.5*T+34*tframe}
.meas tran code_31 find v(codeval) at={tr+6.5*T+35*tframe}
.meas tran code_32 find v(codeval) at={tr+6.5*T+36*tframe}
.meas tran code_33 find v(codeval) at={tr+6.5*T+37*tframe}
.meas tran code_34 find v(codeval) at={tr+6.5*T+38*tframe}
.meas tran code_35 find v(codeval) at={tr+6.5*T+39*tframe}
.meas tran code_36 find v(codeval) at={tr+6.5*T+40*tframe}
.meas tran code_37 find v(codeval) at={tr+6.5*T+41*tframe}
.meas tran code_38 find v(codeval) at={tr+6.5*T+42*tframe}
.meas tran code_39 find v(codeval) at={tr+6.5*T+43*tframe}
.meas tran code_40 find v(codeval) at={tr+6.5*T+44*tframe}
.meas tran code_41 find v(codeval) at={tr+6.5*T+45*tframe}
.meas tran code_42 find v(codeval) at={tr+6.5*T+46*tframe}
.meas tran code_43 find v(codeval) at={tr+6.5*T+47*tframe}
.meas tran code_44 find v(codeval) at={tr+6.5*T+48*tframe}
.meas tran code_45 find v(codeval) at={tr+6.5*T+49*tframe}
.meas tran code_46 find v(codeval) at={tr+6.5*T+50*tframe}
.meas tran code_47 find v(codeval) at={tr+6.5*T+51*tframe}
.meas tran code_48 find v(codeval) at={tr+6.5*T+52*tframe}
.meas tran code_49 find v(codeval) at={tr+6.5*T+53*tframe}
.meas tran code_50 find v(codeval) at={tr+6.5*T+54*tframe}
.meas tran code_51 find v(codeval) at={tr+6.5*T+55*tframe}
.meas tran code_52 find v(codeval) at={tr+6.5*T+56*tframe}
.meas tran code_53 find v(codeval) at={tr+6.5*T+57*tframe}
.meas tran code_54 find v(codeval) at={tr+6.5*T+58*tframe}
.meas tran code_55 find v(codeval) at={tr+6.5*T+59*tframe}
.meas tran code_56 find v(codeval) at={tr+6.5*T+60*tframe}
.meas tran code_57 find v(codeval) at={tr+6.5*T+61*tframe}
.meas tran code_58 find v(codeval) at={tr+6.5*T+62*tframe}
.meas tran code_59 find v(codeval) at={tr+6.5*T+63*tframe}
.meas tran code_60 find v(codeval) at={tr+6.5*T+64*tframe}
.meas tran code_61 find v(codeval) at={tr+6.5*T+65*tframe}
.meas tran code_62 find v(codeval) at={tr+6.5*T+66*tframe}
.meas tran code_63 find v(codeval) at={tr+6.5*T+67*tframe}
.meas tran valid_0 find v(valid_a) at={tr+6.5*T+4*tframe}
.meas tran valid_1 find v(valid_a) at={tr+6.5*T+5*tframe}
.meas tran valid_2 find v(valid_a) at={tr+6.5*T+6*tframe}
.meas tran valid_3 find v(valid_a) at={tr+6.5*T+7*tframe}
.meas tran valid_4 find v(valid_a) at={tr+6.5*T+8*tframe}
.meas tran valid_5 find v(valid_a) at={tr+6.5*T+9*tframe}
.meas tran valid_6 find v(valid_a) at={tr+6.5*T+10*tframe}
.meas tran valid_7 find v(valid_a) at={tr+6.5*T+11*tframe}
.meas tran valid_8 find v(valid_a) at={tr+6.5*T+12*tframe}
.meas tran valid_9 find v(valid_a) at={tr+6.5*T+13*tframe}
.meas tran valid_10 find v(valid_a) at={tr+6.5*T+14*tframe}
.meas tran valid_11 find v(valid_a) at={tr+6.5*T+15*tframe}
.meas tran valid_12 find v(valid_a) at={tr+6.5*T+16*tframe}
.meas tran valid_13 find v(valid_a) at={tr+6.5*T+17*tframe}
.meas tran valid_14 find v(valid_a) at={tr+6.5*T+18*tframe}
.meas tran valid_15 find v(valid_a) at={tr+6.5*T+19*tframe}
.meas tran valid_16 find v(valid_a) at={tr+6.5*T+20*tframe}
.meas tran valid_17 find v(valid_a) at={tr+6.5*T+21*tframe}
.meas tran valid_18 find v(valid_a) at={tr+6.5*T+22*tframe}
.meas tran valid_19 find v(valid_a) at={tr+6.5*T+23*tframe}
.meas tran valid_20 find v(valid_a) at={tr+6.5*T+24*tframe}
.meas tran valid_21 find v(valid_a) at={tr+6.5*T+25*tframe}
.meas tran valid_22 find v(valid_a) at={tr+6.5*T+26*tframe}
.meas tran valid_23 find v(valid_a) at={tr+6.5*T+27*tframe}
.meas tran valid_24 find v(valid_a) at={tr+6.5*T+28*tframe}
.meas tran valid_25 find v(valid_a) at={tr+6.5*T+29*tframe}
.meas tran valid_26 find v(valid_a) at={tr+6.5*T+30*tframe}
.meas tran valid_27 find v(valid_a) at={tr+6.5*T+31*tframe}
.meas tran valid_28 find v(valid_a) at={tr+6.5*T+32*tframe}
.meas tran valid_29 find v(valid_a) at={tr+6.5*T+33*tframe}
.meas tran valid_30 find v(valid_a) at={tr+6.5*T+34*tframe}
.meas tran valid_31 find v(valid_a) at={tr+6.5*T+35*tframe}
.meas tran valid_32 find v(valid_a) at={tr+6.5*T+36*tframe}
.meas tran valid_33 find v(valid_a) at={tr+6.5*T+37*tframe}
.meas tran valid_34 find v(valid_a) at={tr+6.5*T+38*tframe}
.meas tran valid_35 find v(valid_a) at={tr+6.5*T+39*tframe}
.meas tran valid_36 find v(valid_a) at={tr+6.5*T+40*tframe}
.meas tran valid_37 find v(valid_a) at={tr+6.5*T+41*tframe}
.meas tran valid_38 find v(valid_a) at={tr+6.5*T+42*tframe}
.meas tran valid_39 find v(valid_a) at={tr+6.5*T+43*tframe}
.meas tran valid_40 find v(valid_a) at={tr+6.5*T+44*tframe}
.meas tran valid_41 find v(valid_a) at={tr+6.5*T+45*tframe}
.meas tran valid_42 find v(valid_a) at={tr+6.5*T+46*tframe}
.meas tran valid_43 find v(valid_a) at={tr+6.5*T+47*tframe}
.meas tran valid_44 find v(valid_a) at={tr+6.5*T+48*tframe}
.meas tran valid_45 find v(valid_a) at={tr+6.5*T+49*tframe}
.meas tran valid_46 find v(valid_a) at={tr+6.5*T+50*tframe}
.meas tran valid_47 find v(valid_a) at={tr+6.5*T+51*tframe}
.meas tran valid_48 find v(valid_a) at={tr+6.5*T+52*tframe}
.meas tran valid_49 find v(valid_a) at={tr+6.5*T+53*tframe}
.meas tran valid_50 find v(valid_a) at={tr+6.5*T+54*tframe}
.meas tran valid_51 find v(valid_a) at={tr+6.5*T+55*tframe}
.meas tran valid_52 find v(valid_a) at={tr+6.5*T+56*tframe}
.meas tran valid_53 find v(valid_a) at={tr+6.5*T+57*tframe}
.meas tran valid_54 find v(valid_a) at={tr+6.5*T+58*tframe}
.meas tran valid_55 find v(valid_a) at={tr+6.5*T+59*tframe}
.meas tran valid_56 find v(valid_a) at={tr+6.5*T+60*tframe}
.meas tran valid_57 find v(valid_a) at={tr+6.5*T+61*tframe}
.meas tran valid_58 find v(valid_a) at={tr+6.5*T+62*tframe}
.meas tran valid_59 find v(valid_a) at={tr+6.5*T+63*tframe}
.meas tran valid_60 find v(valid_a) at={tr+6.5*T+64*tframe}
.meas tran valid_61 find v(valid_a) at={tr+6.5*T+65*tframe}
.meas tran valid_62 find v(valid_a) at={tr+6.5*T+66*tframe}
.meas tran valid_63 find v(valid_a) at={tr+6.5*T+67*tframe}

.save v(codeval) v(valid_a) v(vdiff)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1

* comp1 offset
* comp1 gets its 3-sigma offset, 15 mV, as a threshold shift on the four
* fingers of its positive input device, as in the staircase. The sign is the
* parameter comp1_offset_mv, which make sine sets for each corner.
let offset = 1e-3*@voffset[dc]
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
.end
