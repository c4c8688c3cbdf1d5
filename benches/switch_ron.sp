Stage-1 switch on-resistance over the signal range

* Every level the switches pass comes from one swept source, and 1 uA is
* drawn from each switched node, so each closed switch drops its own
* resistance times 1 uA. Three DC states close every switch once.
* The input switches need their bootstrap charged, which no DC state gives,
* so a second copy tracks eleven input levels in a transient. Each frame
* holds for 100 ns and tracks for 33 ns. 500 uA is drawn from the bit-5
* plates and 10 uA from the bit-0 and dummy plates, about 25 mV of drop each.

xsw sig sig sig sig xp xn sig sig
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b5 b4 b3 b2 b1 b0 dmy amp vdda 0 cdac1_switch

xtr lvl lvl sig sig xtp xtn sig sig
+ tpb5 tpb4 tpb3 tpb2 tpb1 tpb0 tpbd tpbf tnb5 tnb4 tnb3 tnb2 tnb1 tnb0 tnbd tnbf
+ ttrk1 0 0 0 0 0 0 0 0 vdda 0 cdac1_switch

vdd vdda 0 {vdd}
vsig sig 0 0.9
vtrk1 trk1 0 {vdd}
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vdmy dmy 0 0
vamp amp 0 0

vlvl lvl 0 pwl(0 0.4
+ 166.666n 0.4 166.766n 0.5
+ 299.999n 0.5 300.099n 0.6
+ 433.332n 0.6 433.432n 0.7
+ 566.665n 0.7 566.765n 0.8
+ 699.998n 0.8 700.098n 0.9
+ 833.331n 0.9 833.431n 1.0
+ 966.664n 1.0 966.764n 1.1
+ 1099.997n 1.1 1100.097n 1.2
+ 1233.330n 1.2 1233.430n 1.3
+ 1366.663n 1.3 1366.763n 1.4)
vttrk1 ttrk1 0 pulse(0 {vdd} 100n 100p 100p {33.333n-100p} 133.333n)
itp5 tpb5 0 500u
itp0 tpb0 0 10u
itpd tpbd 0 10u
itn5 tnb5 0 500u

itop_p xp 0 1u
itop_n xn 0 1u
i5p pb5 0 1u
i4p pb4 0 1u
i3p pb3 0 1u
i2p pb2 0 1u
i1p pb1 0 1u
i0p pb0 0 1u
idp pbd 0 1u
ifp pbf 0 1u
i5n nb5 0 1u
i0n nb0 0 1u
idn nbd 0 1u
ifn nbf 0 1u

.control
set num_threads=1
op
let vhigh = v(vdda)
set high = "$&vhigh"

* Tracking: top-plate and flip-to-vref switches
dc vsig 0.4 1.4 0.01
let r_top = (v(sig) - v(xp))/1u
let r_flipref = (v(sig) - v(pbf))/1u
meas dc ron_top max r_top from=0.9 to=1.35
meas dc ron_flip_vref max r_flipref from=0.75 to=0.85
wrdata ron_track.txt r_top

* Conversion with every bit high and amplification on
alter vtrk1 dc=0
alter vb5 dc=$high
alter vb4 dc=$high
alter vb3 dc=$high
alter vb2 dc=$high
alter vb1 dc=$high
alter vb0 dc=$high
alter vdmy dc=$high
alter vamp dc=$high
dc vsig 0.4 1.4 0.01
let r_ref5 = (v(sig) - v(pb5))/1u
let r_ref0 = (v(sig) - v(pb0))/1u
let r_gnd5n = -v(nb5)/1u
let r_gnd0n = -v(nb0)/1u
let r_refdummy = (v(sig) - v(pbd))/1u
let r_flipout = (v(sig) - v(pbf))/1u
meas dc ron_vref5 max r_ref5 from=0.75 to=0.85
meas dc ron_vref0 max r_ref0 from=0.75 to=0.85
meas dc ron_vref_dummy max r_refdummy from=0.75 to=0.85
meas dc ron_gnd5 max r_gnd5n from=0.4 to=1.4
meas dc ron_gnd0 max r_gnd0n from=0.4 to=1.4
meas dc ron_flip_out max r_flipout from=0.5 to=1.1
wrdata ron_convert.txt r_ref5 r_flipout

* Conversion with every bit low: the n-side reference switches
alter vb5 dc=0
alter vb0 dc=0
alter vdmy dc=0
dc vsig 0.4 1.4 0.01
let r_ref5n = (v(sig) - v(nb5))/1u
let r_ref_dummyn = (v(sig) - v(nbd))/1u
let r_gnd5 = -v(pb5)/1u
meas dc ron_vref5n max r_ref5n from=0.75 to=0.85
meas dc ron_vref_dummy_n max r_ref_dummyn from=0.75 to=0.85
meas dc ron_gnd5p max r_gnd5 from=0.4 to=1.4

* Input switches, bootstrapped, 1.3 ns before each tracking phase ends
* The default reltol left the 5 mV drops of a first version about 1 mV
* apart from frame to frame, so the transient runs at a tighter one.
option reltol=1e-5
tran 1n 1467n
let r5 = (v(lvl) - v(tpb5))/500u
let r5n = (v(lvl) - v(tnb5))/500u
let r0 = (v(lvl) - v(tpb0))/10u
let rd = (v(lvl) - v(tpbd))/10u
meas tran ron_input5_0p4 find r5 at=132.000n
meas tran ron_input5n_0p4 find r5n at=132.000n
meas tran ron_input0_0p4 find r0 at=132.000n
meas tran ron_input_dummy_0p4 find rd at=132.000n
meas tran ron_input5_0p5 find r5 at=265.333n
meas tran ron_input5n_0p5 find r5n at=265.333n
meas tran ron_input0_0p5 find r0 at=265.333n
meas tran ron_input_dummy_0p5 find rd at=265.333n
meas tran ron_input5_0p6 find r5 at=398.666n
meas tran ron_input5n_0p6 find r5n at=398.666n
meas tran ron_input0_0p6 find r0 at=398.666n
meas tran ron_input_dummy_0p6 find rd at=398.666n
meas tran ron_input5_0p7 find r5 at=531.999n
meas tran ron_input5n_0p7 find r5n at=531.999n
meas tran ron_input0_0p7 find r0 at=531.999n
meas tran ron_input_dummy_0p7 find rd at=531.999n
meas tran ron_input5_0p8 find r5 at=665.332n
meas tran ron_input5n_0p8 find r5n at=665.332n
meas tran ron_input0_0p8 find r0 at=665.332n
meas tran ron_input_dummy_0p8 find rd at=665.332n
meas tran ron_input5_0p9 find r5 at=798.665n
meas tran ron_input5n_0p9 find r5n at=798.665n
meas tran ron_input0_0p9 find r0 at=798.665n
meas tran ron_input_dummy_0p9 find rd at=798.665n
meas tran ron_input5_1p0 find r5 at=931.998n
meas tran ron_input5n_1p0 find r5n at=931.998n
meas tran ron_input0_1p0 find r0 at=931.998n
meas tran ron_input_dummy_1p0 find rd at=931.998n
meas tran ron_input5_1p1 find r5 at=1065.331n
meas tran ron_input5n_1p1 find r5n at=1065.331n
meas tran ron_input0_1p1 find r0 at=1065.331n
meas tran ron_input_dummy_1p1 find rd at=1065.331n
meas tran ron_input5_1p2 find r5 at=1198.664n
meas tran ron_input5n_1p2 find r5n at=1198.664n
meas tran ron_input0_1p2 find r0 at=1198.664n
meas tran ron_input_dummy_1p2 find rd at=1198.664n
meas tran ron_input5_1p3 find r5 at=1331.997n
meas tran ron_input5n_1p3 find r5n at=1331.997n
meas tran ron_input0_1p3 find r0 at=1331.997n
meas tran ron_input_dummy_1p3 find rd at=1331.997n
meas tran ron_input5_1p4 find r5 at=1465.330n
meas tran ron_input5n_1p4 find r5n at=1465.330n
meas tran ron_input0_1p4 find r0 at=1465.330n
meas tran ron_input_dummy_1p4 find rd at=1465.330n
compose all values $&ron_input5_0p5 $&ron_input5_0p6 $&ron_input5_0p7 $&ron_input5_0p8 $&ron_input5_0p9 $&ron_input5_1p0 $&ron_input5_1p1 $&ron_input5_1p2 $&ron_input5_1p3
let ron_input5 = vecmax(all)
let ron_input5_low = vecmin(all)
echo "ron_input5 = $&ron_input5"
echo "ron_input5_low = $&ron_input5_low"
compose all values $&ron_input5n_0p5 $&ron_input5n_0p6 $&ron_input5n_0p7 $&ron_input5n_0p8 $&ron_input5n_0p9 $&ron_input5n_1p0 $&ron_input5n_1p1 $&ron_input5n_1p2 $&ron_input5n_1p3
let ron_input5n = vecmax(all)
let ron_input5n_low = vecmin(all)
echo "ron_input5n = $&ron_input5n"
echo "ron_input5n_low = $&ron_input5n_low"
compose all values $&ron_input0_0p5 $&ron_input0_0p6 $&ron_input0_0p7 $&ron_input0_0p8 $&ron_input0_0p9 $&ron_input0_1p0 $&ron_input0_1p1 $&ron_input0_1p2 $&ron_input0_1p3
let ron_input0 = vecmax(all)
let ron_input0_low = vecmin(all)
echo "ron_input0 = $&ron_input0"
echo "ron_input0_low = $&ron_input0_low"
compose all values $&ron_input_dummy_0p5 $&ron_input_dummy_0p6 $&ron_input_dummy_0p7 $&ron_input_dummy_0p8 $&ron_input_dummy_0p9 $&ron_input_dummy_1p0 $&ron_input_dummy_1p1 $&ron_input_dummy_1p2 $&ron_input_dummy_1p3
let ron_input_dummy = vecmax(all)
let ron_input_dummy_low = vecmin(all)
echo "ron_input_dummy = $&ron_input_dummy"
echo "ron_input_dummy_low = $&ron_input_dummy_low"
.endc
.end
