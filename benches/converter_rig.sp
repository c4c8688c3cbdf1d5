* Skorvi converter rig

* Clock and frame
* Rising clock edges fall at (n + 0.5) T. Reset is released in the low
* phase before tr, so the rising edge at tr starts cycle 1 of frame 0, and
* cycle n of frame k starts at tr + (16 k + n - 1) T. tr is the first rising
* edge after the supplies are up, so frame 3, the first valid conversion,
* samples 517 ns after the ramp starts.
.param T=8.333333n tframe={16*T} tramp=100n tr={12.5*T}

* Supplies and references, ramped from zero
* The bench puts any ripple between vdd_return and ground.
vsupply vdd_src vdd_return pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdda 0.5
vrefsrc vref_src 0 pwl(0 0 {tramp} 0.8)
rref vref_src vref 10
iibias 0 ibias pwl(0 0 {tramp} 10u)

* Input, 0.9 V common mode, 50 ohm a side
* vdiff, the differential input in volts, comes from the bench.
vcmin cm_src 0 pwl(0 0 {tramp} 0.9)
bsigp sigp 0 v = v(cm_src) + v(vdiff)/2
bsign sign 0 v = v(cm_src) - v(vdiff)/2
rsigp sigp vinp 50
rsign sign vinn 50

* Clock, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vddd} {T/2} 100p 100p {T/2-100p} {T})
rclk clk_src clk 50
cclk clk 0 20f
vrstn rstn 0 pwl(0 0 {tr-0.25*T} 0 {tr-0.25*T+100p} {vddd})

* Solver
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices sit, which doubles
* the time points of these decks, so the analog part keeps the usual 7 here.
* KLU factors the 2000 internal nodes of the MIM cells three times faster.
.options xtrtol=7 klu

* Conversion logic
atologic [clk rstn cmp1 cmp2] [dclk drstn dcmp1 dcmp2] tologic
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
actrl [dclk drstn dcmp1 dcmp2]
+ [dtrk1 db15 db14 db13 db12 db11 db10 ddmy damp drst dclk1
+  dtrk2 db26 db25 db24 db23 db22 db21 db20 dclk2
+  dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]
afromlogic [dtrk1 db15 db14 db13 db12 db11 db10 ddmy damp drst dclk1
+  dtrk2 db26 db25 db24 db23 db22 db21 db20 dclk2]
+ [trk1 b15 b14 b13 b12 b11 b10 dmy amp rst clk1
+  trk2 b26 b25 b24 b23 b22 b21 b20 clk2] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* Converter
xdut vinp vinn vref ibias
+ trk1 b15 b14 b13 b12 b11 b10 dmy amp rst clk1
+ trk2 b26 b25 b24 b23 b22 b21 b20 clk2
+ cmp1 cmp1_b cmp2 cmp2_b vdda 0 skorvi_analog

* Code readout
acode [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_a] fromlogic
bstage1 stage1val 0 v = (32*v(b15) + 16*v(b14) + 8*v(b13) + 4*v(b12) + 2*v(b11) + v(b10)) / {vddd}
bcode codeval 0 v = (512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5)
+ + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vddd}
