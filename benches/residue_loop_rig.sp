* Residue stage in amplification, for AC benches

* Solver
* With the default solver the operating point at ss_hot fell back to gmin
* and source stepping and then to a transient operating point, which took
* over ten minutes in some mismatch samples; KLU converges directly there.
* The plain Newton start fails on this circuit at every corner, so the
* operating points go straight to gmin stepping.
.options klu noopiter

* Supply, reference and bias
vsup vsup 0 dc {vdd} ac 0
rsup vsup vdda 0.5
vrefs vrefs 0 dc 0.8 ac 0
rref vrefs vref 10
iibias 0 ibias dc 10u

* Amplification with code 63 and the dummy step applied
* Every p plate of the sampling section is on vref and every n plate on
* vssa but the dummy's, so vref reaches the output with a gain of 441/64.
* Each control holds this state at time zero, which is what the operating
* points and AC runs see. The benches' short transient first runs one frame
* from it: tracking from 2 ns to 27 ns, code 32 with the dummy step, and
* amplification from 35 ns, which leaves the summing nodes at their working
* level for a residue near zero.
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
vtrk2 trk2 0 {vdd}
vb2 b2x 0 0
vclk2 clk2 0 0

* Stage 1, the OTA and stage 2 as its load
xarray xp xn pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf 0 cdac1_array
xswitch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b15 b14 b13 b12 b11 b10 dmy amp vdda 0 cdac1_switch
xcomp1 xn xp clk1 cmp1 cmp1_b vdda 0 comp1
xdac2 voutp voutn vref vcm_in topp topn trk2 b2x b2x b2x b2x b2x b2x b2x vdda 0 cdac2
xcomp2 topn topp clk2 cmp2 cmp2_b vdda 0 comp2

* Bench-only DC paths for the floating nodes
* The summing nodes sit the sampling shift below vcm_in and follow their
* flip plates by the feedback factor. The benches take that level from the
* circuit: the transient frame above, run from the operating point, leaves
* the summing nodes where sampling at vcm_in and the DAC step put them. The
* CMFB node keeps the refresh step, the tail bias less vref, below the output
* common mode. At 105 C the switches' junction leakage outweighs even
* 1 Tohm on these nodes, so each path is a 1e12 H choke, a short at DC and
* open above 1 Hz and through the transient frame.
* The summing-node level is a fixed source, set by the bench's control
* lines: following vcm_in directly would close a loop through the top-plate
* switches' leakage.
vxlevel xlevel 0 0.7
vxoff xoff 0 0
vxcm xcm 0 0
blxp lxp 0 v=v(xlevel)+v(xcm)+0.12*(v(voutp)-0.8)+v(xoff)/2
blxn lxn 0 v=v(xlevel)+v(xcm)+0.12*(v(voutn)-0.8)-v(xoff)/2
llxp xp lxp 1e12
llxn xn lxn 1e12
vcm0 ncm0 0 -0.1
blcm lcm 0 v=(v(voutp)+v(voutn))/2+v(ncm0)
lcm xota.cmc lcm 1e12

* Summing-node level and CMFB step from the circuit
* This control block runs before the bench's own. The transient's operating
* point gives the CMFB step, the tail bias less vref, and its end gives the
* level. A level outside 0.5 to 1.2 V, or a failed measure, leaves rig_ok at
* 0 and the bench prints no figure.
.control
set rig_ok = 0
tran 1n 85n
let vbn0 = v(xota.vbn)
let vref0 = v(vref)
let step = vbn0[0] - vref0[0]
let xpl = -1
let xnl = -1
let vopl = -1
let vonl = -1
let vcml = -1
let vrefl = -1
meas tran vrefl find v(vref) at=84n
meas tran xpl find v(xp) at=84n
meas tran xnl find v(xn) at=84n
meas tran vopl find v(voutp) at=84n
meas tran vonl find v(voutn) at=84n
meas tran vcml find v(vcm_in) at=26n
let xmean = (xpl + xnl)/2
let level = xmean - 0.12*((vopl + vonl)/2 - vrefl)
let shift = vcml - xmean
echo "rig: summing nodes $&xpl and $&xnl V, outputs $&vopl and $&vonl V, vcm_in $&vcml V in tracking"
echo "rig: summing-node level $&level V, sampling shift $&shift V"
if level > 0.5 & level < 1.2 & vcml > 0.5 & vrefl > 0.5
  alter vxlevel dc = $&level
  alter vcm0 dc = $&step
  set rig_ok = 1
end
destroy all
.endc
