Skorvi supply ripple, eight mid-code inputs with and without ripple

.include $ROOT/spice/skorvi_analog.sp
.include $ROOT/benches/converter_rig.sp

* Inputs at code centres
* Codes 64, 192, 320, 448, 576, 704, 832 and 960, the centres nearest -0.7
* to +0.7 V in steps of 0.2 V. Frames 0 to 2 convert the first while the
* bias network, vcm_in and the OTA's common-mode loop settle after power-up,
* frames 3 to 10 convert all eight on the corner's supply, and frames 12 to
* 19 with ripple. Frame 11 repeats the last input while the ripple starts.
.param lsb={1.6/1024}
.param v0={64.5*lsb-0.8} v1={192.5*lsb-0.8} v2={320.5*lsb-0.8} v3={448.5*lsb-0.8}
.param v4={576.5*lsb-0.8} v5={704.5*lsb-0.8} v6={832.5*lsb-0.8} v7={960.5*lsb-0.8}
.param tin={tr+4*T}
vdiff vdiff 0 pwl(0 {v0}
+ {tin+3*tframe} {v0} {tin+3*tframe+1n} {v1}
+ {tin+4*tframe} {v1} {tin+4*tframe+1n} {v2}
+ {tin+5*tframe} {v2} {tin+5*tframe+1n} {v3}
+ {tin+6*tframe} {v3} {tin+6*tframe+1n} {v4}
+ {tin+7*tframe} {v4} {tin+7*tframe+1n} {v5}
+ {tin+8*tframe} {v5} {tin+8*tframe+1n} {v6}
+ {tin+9*tframe} {v6} {tin+9*tframe+1n} {v7}
+ {tin+11*tframe} {v7} {tin+11*tframe+1n} {v0}
+ {tin+12*tframe} {v0} {tin+12*tframe+1n} {v1}
+ {tin+13*tframe} {v1} {tin+13*tframe+1n} {v2}
+ {tin+14*tframe} {v2} {tin+14*tframe+1n} {v3}
+ {tin+15*tframe} {v3} {tin+15*tframe+1n} {v4}
+ {tin+16*tframe} {v4} {tin+16*tframe+1n} {v5}
+ {tin+17*tframe} {v5} {tin+17*tframe+1n} {v6}
+ {tin+18*tframe} {v6} {tin+18*tframe+1n} {v7})

* Ripple on vdda
* A 30 mVpp, 4.1 MHz square with 2 ns edges starts at cycle 8 of frame 11,
* once the last code on the corner's supply is out. It is centred on the
* corner's supply, moved inside 1.62 to 1.98 V where that supply sits at a
* limit.
.param tripple={tr+(11*16+7)*T}
.param vcentre={min(max(vdd, 1.635), 1.965)}
.param vripper={1/4.1e6}
vshift vdd_return vdd_square pwl(0 0 {tripple} 0 {tripple+2n} {vcentre-0.015-vdd})
vripple vdd_square 0 pulse(0 30m {tripple} 2n 2n {vripper/2-2n} {vripper})

.tran 1n {tr+327*T}

* Inputs at their sampling edges
.meas tran vin_0 find v(vdiff) at={tr+1.5*T+3*tframe}
.meas tran vin_1 find v(vdiff) at={tr+1.5*T+4*tframe}
.meas tran vin_2 find v(vdiff) at={tr+1.5*T+5*tframe}
.meas tran vin_3 find v(vdiff) at={tr+1.5*T+6*tframe}
.meas tran vin_4 find v(vdiff) at={tr+1.5*T+7*tframe}
.meas tran vin_5 find v(vdiff) at={tr+1.5*T+8*tframe}
.meas tran vin_6 find v(vdiff) at={tr+1.5*T+9*tframe}
.meas tran vin_7 find v(vdiff) at={tr+1.5*T+10*tframe}
.meas tran vin_8 find v(vdiff) at={tr+1.5*T+12*tframe}
.meas tran vin_9 find v(vdiff) at={tr+1.5*T+13*tframe}
.meas tran vin_10 find v(vdiff) at={tr+1.5*T+14*tframe}
.meas tran vin_11 find v(vdiff) at={tr+1.5*T+15*tframe}
.meas tran vin_12 find v(vdiff) at={tr+1.5*T+16*tframe}
.meas tran vin_13 find v(vdiff) at={tr+1.5*T+17*tframe}
.meas tran vin_14 find v(vdiff) at={tr+1.5*T+18*tframe}
.meas tran vin_15 find v(vdiff) at={tr+1.5*T+19*tframe}

* Codes and strobes, half a cycle into the valid strobe of the next frame
.meas tran code_0 find v(codeval) at={tr+6.5*T+4*tframe}
.meas tran code_1 find v(codeval) at={tr+6.5*T+5*tframe}
.meas tran code_2 find v(codeval) at={tr+6.5*T+6*tframe}
.meas tran code_3 find v(codeval) at={tr+6.5*T+7*tframe}
.meas tran code_4 find v(codeval) at={tr+6.5*T+8*tframe}
.meas tran code_5 find v(codeval) at={tr+6.5*T+9*tframe}
.meas tran code_6 find v(codeval) at={tr+6.5*T+10*tframe}
.meas tran code_7 find v(codeval) at={tr+6.5*T+11*tframe}
.meas tran code_8 find v(codeval) at={tr+6.5*T+13*tframe}
.meas tran code_9 find v(codeval) at={tr+6.5*T+14*tframe}
.meas tran code_10 find v(codeval) at={tr+6.5*T+15*tframe}
.meas tran code_11 find v(codeval) at={tr+6.5*T+16*tframe}
.meas tran code_12 find v(codeval) at={tr+6.5*T+17*tframe}
.meas tran code_13 find v(codeval) at={tr+6.5*T+18*tframe}
.meas tran code_14 find v(codeval) at={tr+6.5*T+19*tframe}
.meas tran code_15 find v(codeval) at={tr+6.5*T+20*tframe}
.meas tran valid_0 find v(valid_a) at={tr+6.5*T+4*tframe}
.meas tran valid_1 find v(valid_a) at={tr+6.5*T+5*tframe}
.meas tran valid_2 find v(valid_a) at={tr+6.5*T+6*tframe}
.meas tran valid_3 find v(valid_a) at={tr+6.5*T+7*tframe}
.meas tran valid_4 find v(valid_a) at={tr+6.5*T+8*tframe}
.meas tran valid_5 find v(valid_a) at={tr+6.5*T+9*tframe}
.meas tran valid_6 find v(valid_a) at={tr+6.5*T+10*tframe}
.meas tran valid_7 find v(valid_a) at={tr+6.5*T+11*tframe}
.meas tran valid_8 find v(valid_a) at={tr+6.5*T+13*tframe}
.meas tran valid_9 find v(valid_a) at={tr+6.5*T+14*tframe}
.meas tran valid_10 find v(valid_a) at={tr+6.5*T+15*tframe}
.meas tran valid_11 find v(valid_a) at={tr+6.5*T+16*tframe}
.meas tran valid_12 find v(valid_a) at={tr+6.5*T+17*tframe}
.meas tran valid_13 find v(valid_a) at={tr+6.5*T+18*tframe}
.meas tran valid_14 find v(valid_a) at={tr+6.5*T+19*tframe}
.meas tran valid_15 find v(valid_a) at={tr+6.5*T+20*tframe}

* Supply extremes under ripple
.meas tran vdda_min min v(vdda) from={tripple+10n} to={tr+327*T}
.meas tran vdda_max max v(vdda) from={tripple+10n} to={tr+327*T}

.save v(vdiff) v(codeval) v(valid_a) v(vdda)

* Batch mode runs the .tran above once the control lines are done.
.control
set num_threads=1
.endc
.end
