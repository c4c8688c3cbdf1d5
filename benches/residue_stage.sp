* Skorvi residue stage under bench phases
* The deck that includes this defines vdiff, the differential input, and
* the frame timing tframe, tstart, tamp and tramp.

* Supplies and references
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdda 0.5
vrefsrc vref_src 0 pwl(0 0 {tramp} 0.8)
rref vref_src vref 10
iibias 0 ibias pwl(0 0 {tramp} 10u)

* Input, 0.9 V common mode, 50 ohm a side
vcmin cm_src 0 pwl(0 0 {tramp} 0.9)
bsigp sigp 0 v = v(cm_src) + v(vdiff)/2
bsign sign 0 v = v(cm_src) - v(vdiff)/2
rsigp sigp vinp 50
rsign sign vinn 50

* Phases, 100 ps edges, one frame a period
* trk1 is high until the first frame's sampling edge, as the logic holds it
* in reset, so the top plates sit on vcm_in while the supplies come up.
vtrk1 trk1 0 pulse({vddd} 0 {tstart+25n} 100p 100p {tframe-25n-200p} {tframe})
vdmy dmy 0 pulse(0 {vddd} {tstart+30n} 100p 100p {tamp+100n-30n} {tframe})
vamp amp 0 pulse(0 {vddd} {tstart+tamp} 100p 100p 100n {tframe})
vrst rst 0 pulse({vddd} 0 {tstart+tamp} 100p 100p 100n {tframe})
vtrk2 trk2 0 pulse(0 {vddd} {tstart+tamp} 100p 100p {100n-1n} {tframe})
vb15 b15 0 pwl(0 0 {tramp} {vddd})
vb14 b14 0 0
vb13 b13 0 0
vb12 b12 0 0
vb11 b11 0 0
vb10 b10 0 0
vclk1 clk1 0 0
vclk2 clk2 0 0
vb2 b2x 0 0

* Stage 1 and the OTA
xarray xp xn pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf 0 cdac1_array
xswitch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b15 b14 b13 b12 b11 b10 dmy amp vdda 0 cdac1_switch
xcomp1 xn xp clk1 cmp1 cmp1_b vdda 0 comp1
xota xn xp voutp voutn vref ibias vcm_in rst vdda 0 ota

* Stage 2 as the OTA's load, tracking during amplification
xdac2 voutp voutn vref vcm_in topp topn trk2 b2x b2x b2x b2x b2x b2x b2x vdda 0 cdac2
xcomp2 topn topp clk2 cmp2 cmp2_b vdda 0 comp2

* KLU factors the 2000 internal nodes of the MIM cells three times faster.
.options klu
