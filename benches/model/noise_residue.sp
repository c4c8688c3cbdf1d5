* Residue amplifier, stage-2 sampling and comparator noise

* Solver
* The operating points go straight to gmin stepping, as in the loop bench.
* The noise analyses switch to the default solver, which needs the 1 Tohm
* shunts to converge.
.options klu noopiter rshunt=1e12

* Supply, reference and bias
vsup vsup 0 {vdd}
rsup vsup vdda 0.5
vrefs vrefs 0 0.8
rref vrefs vref 10
iibias 0 ibias 10u

* Amplification with code 63 and the dummy step applied
* The operating point and the noise runs see this state, with stage 2
* tracking the OTA. The transient first runs one frame from it: tracking from
* 2 ns to 27 ns, code 32 with the dummy step, amplification from 35 ns, stage
* 2 sampling at 80 ns and trying code 0, and both comparator copies strobing
* at 85 ns.
vinp vinp 0 0.9
vinn vinn 0 0.9
vtrk1 trk1 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0)
vb15 b15 0 {vdd}
vb14 b14 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb13 b13 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb12 b12 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb11 b11 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb10 b10 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vdmy dmy 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 30n 0 30.1n {vdd})
vamp amp 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 35n 0 35.1n {vdd})
vrst rst 0 pwl(0 0 2n 0 2.1n {vdd} 35n {vdd} 35.1n 0)
vclk1 clk1 0 0
vtrk2 trk2 0 dc {vdd} pwl(0 {vdd} 80n {vdd} 80.1n 0)
vb2 b2x 0 0
vclk2 clk2 0 0

* Stage 1, the OTA and stage 2 as its load
xarray xp xn pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf 0 cdac1_array
xswitch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b15 b14 b13 b12 b11 b10 dmy amp vdda 0 cdac1_switch
xcomp1 xn xp clk1 cmp1 cmp1_b vdda 0 comp1
xota xn xp voutp voutn vref ibias vcm_in rst vdda 0 ota
xdac2 voutp voutn vref vcm_in topp topn trk2 b2x b2x b2x b2x b2x b2x b2x vdda 0 cdac2
xcomp2 topn topp clk2 cmp2 cmp2_b vdda 0 comp2

* Bench-only DC paths for the floating nodes
* As in the residue loop rig: 1e12 H chokes, shorts at DC and open above
* 1 Hz and through the transient. The control block sets the summing-node
* level and the CMFB step from the transient.
vxlevel xlevel 0 0.7
blxp lxp 0 v=v(xlevel)+0.12*(v(voutp)-0.8)
blxn lxn 0 v=v(xlevel)+0.12*(v(voutn)-0.8)
llxp xp lxp 1e12
llxn xn lxn 1e12
vcm0 ncm0 0 -0.1
blcm lcm 0 v=(v(voutp)+v(voutn))/2+v(ncm0)
lcm xota.cmc lcm 1e12

* Stage-2 sample in residue volts
* The charge that the msb side's top plates keep, over its sampling
* capacitance: bottom plates weighted by their units (bits 6 to 3 and the
* extra capacitor) less the top plates over their hold ratio, differential.
* The control block sets the ratio from the transient. The lsb side, behind
* the bridge, is left out.
vtop2 top2 0 1
bs2 s2 0 v = (8*(v(xdac2.bp6)-v(xdac2.bn6)) + 4*(v(xdac2.bp5)-v(xdac2.bn5))
+ + 2*(v(xdac2.bp4)-v(xdac2.bn4)) + (v(xdac2.bp3)-v(xdac2.bn3))
+ + 2.29*(v(xdac2.bpx)-v(xdac2.bnx)))/17.29 - v(top2)*(v(topp)-v(topn))

* Input of the noise runs that have none of their own
vnref nref 0 dc 0 ac 1
rnref nref 0 1k

* Comparator strobe copies
* Each copy's inputs follow the common mode of the nodes that its comparator
* reads, 1 mV apart, and it strobes once at 85 ns through a logic inverter.
vlog vlog 0 {vdd}
vck0 ck0 0 pwl(0 {vdd} 85n {vdd} 85.1n 0)
xckn ckt ck0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xckp ckt ck0 vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
bt1p t1p 0 v = (v(xp)+v(xn))/2 + 0.5m
bt1n t1n 0 v = (v(xp)+v(xn))/2 - 0.5m
xt1 t1p t1n ckt t1op t1on vlog 0 comp1
bt2p t2p 0 v = (v(topp)+v(topn))/2 + 0.5m
bt2n t2n 0 v = (v(topp)+v(topn))/2 - 0.5m
xt2 t2p t2n ckt t2op t2on vlog 0 comp2

* Comparator noise copies
* Clock held high and the pair drains held 0.2 V below the supply, the
* integration phase; the output is the difference of the drain currents.
vnzs nzs 0 {vdd}
vnzi nzi 0 dc 0 ac 1
vn1c n1c 0 0.7
en1p n1p n1c nzi 0 0.5
en1n n1n n1c nzi 0 -0.5
xn1 n1p n1n nzs n1op n1on nzs 0 comp1
vp1p nzd xn1.dp 0
vp1n nzd xn1.dn 0
vn2c n2c 0 0.9
en2p n2p n2c nzi 0 0.5
en2n n2n n2c nzi 0 -0.5
xn2 n2p n2n nzs n2op n2on nzs 0 comp2
vp2p nzd xn2.dp 0
vp2n nzd xn2.dn 0
vnzd nzd 0 {vdd-0.2}
hn1 n1o 0 poly(2) vp1p vp1n 0 1k -1k
hn2 n2o 0 poly(2) vp2p vp2n 0 1k -1k

.control
set num_threads=1
set filetype=ascii

* One frame: summing-node level, CMFB step, comparator levels and timing
tran 1n 90n
let vbn0 = v(xota.vbn)
let vref0 = v(vref)
let step = vbn0[0] - vref0[0]
let xpl = -1
let xnl = -1
let vopl = -1
let vonl = -1
let c2l = -1
let t1 = -1
let t2 = -1
meas tran vrefl find v(vref) at=79n
meas tran xpl find v(xp) at=79n
meas tran xnl find v(xn) at=79n
meas tran vopl find v(voutp) at=79n
meas tran vonl find v(voutn) at=79n
let c2 = (v(topp)+v(topn))/2
let top2d = v(topp)-v(topn)
let vod = v(voutp)-v(voutn)
let g2 = -1
let vodl = 0
let top2l = 0
meas tran c2l find c2 at=89.9n
meas tran vodl find vod at=79n
meas tran top2l find top2d at=89.9n
let vh = 0.5*v(vlog)[0]
let d1 = (v(xt1.dp)+v(xt1.dn))/2
let d2 = (v(xt2.dp)+v(xt2.dn))/2
let vti = 2*vh - 0.4
meas tran t1 trig v(ckt) val=$&vh rise=1 td=84n targ d1 val=$&vti fall=1 td=84n
meas tran t2 trig v(ckt) val=$&vh rise=1 td=84n targ d2 val=$&vti fall=1 td=84n
* Code 0 tries -7/8 vref against the sampled residue, so the top plates'
* step over that difference is their hold ratio.
let g2 = top2l/(-0.875*vrefl - vodl)
let c1l = (xpl + xnl)/2
let level = c1l - 0.12*((vopl + vonl)/2 - vrefl)
echo "summing_level_v = $&c1l"
echo "stage2_top_level_v = $&c2l"
echo "comp1_tint_s = $&t1"
echo "comp2_tint_s = $&t2"
echo "stage2_top_gain = $&g2"
if level < 0.5 | level > 1.2 | c2l < 0.3 | t1 < 0 | t2 < 0 | g2 < 0.3 | g2 > 1
  echo "frame levels out of range: no noise run"
  quit 1
end
alter vxlevel dc = $&level
alter vcm0 dc = $&step
alter vn1c dc = $&c1l
alter vn2c dc = $&c2l
let r2 = 1/g2
alter vtop2 dc = $&r2
destroy all

* Noise at the stage-2 sample, every device's share
option sparse
noise v(s2) vnref dec 10 1k 100g 1
setplot previous
write noise_residue.raw
destroy all

* Comparators in their integration phase, input-referred
noise v(n1o) vnzi dec 10 1k 100g
setplot previous
write noise_comp1.raw frequency inoise_spectrum
destroy all
noise v(n2o) vnzi dec 10 1k 100g
setplot previous
write noise_comp2.raw frequency inoise_spectrum
destroy all
.endc
