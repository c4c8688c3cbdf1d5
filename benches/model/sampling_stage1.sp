
* Stage 1 with comp1 and the OTA inputs on its top plates, as in the top
* level. Each frame tracks the input for 25 ns and then holds the stage-1
* code nearest below the ideal sample, as the SAR would end, so the top
* plates are read near balance. The input makes ncycles periods in nconv
* frames at 7.5 MS/s, so every frame samples a new phase. The first frame
* tracks from power-up for 825 ns, about as long as the OTA's bias network
* takes to bring vcm_in within 30 mV of its level, and is not fitted.

.param tframe={16*8.333333n} ttrack=25n tramp=100n tstart=800n
.param nconv=17 ncycles=8 nwarm=1 vamp=0.8
.param fin={ncycles/(nconv*tframe)}

* Supplies, reference and bias, ramped from zero
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdda 0.5
vrefsrc vref_src 0 pwl(0 0 {tramp} 0.8)
rref vref_src vref 10
iibias 0 ibias pwl(0 0 {tramp} 10u)

* Input, 1.6 Vpp differential at 0.9 V, 50 ohm a side
vcmin cm_src 0 pwl(0 0 {tramp} 0.9)
vdiff vdiff 0 sin(0 {vamp} {fin} {tstart})
bsigp sigp 0 v = v(cm_src) + v(vdiff)/2
bsign sign 0 v = v(cm_src) - v(vdiff)/2
rsigp sigp vinp 50
rsign sign vinn 50

* Tracking phase, 100 ps edges through a two-inverter driver
* The logic holds trk1 high through reset, so the first frame tracks from
* power-up and its bootstrap starts without a hold phase. The two sources in
* series give that first long phase and then one 25 ns phase a frame.
vtrk0 trk_src trk_mid pwl(0 0 {tramp} {vddd} {tstart+ttrack} {vddd} {tstart+ttrack+100p} 0)
vtrk trk_mid 0 pulse(0 {vddd} {tstart+tframe} 100p 100p {ttrack-100p} {tframe})
xdrv1 trk_src trk_b vdda 0 cdac1_switch_inv
xdrv2 trk_b trk1 vdda 0 cdac1_switch_inv wn=0.84 wp=1.68

* Stage-1 code of each frame, through two-inverter drivers
* A fixed code would leave the top plates up to 0.3 V apart, where the OTA's
* and comp1's input capacitance bends the read-out by about 1% at full
* scale. The code changes 10 ns into tracking, while the bits are ignored.
bcode code 0 v = min(63, max(0, floor((0.8*sin(2*3.141592653589793*{fin}*(floor((time-{tstart}-10n)/{tframe})*{tframe}+{ttrack})) + 0.8)/0.025)))
bbit5 b5_src 0 v = {vddd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bbit4 b4_src 0 v = {vddd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbit3 b3_src 0 v = {vddd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbit2 b2_src 0 v = {vddd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbit1 b1_src 0 v = {vddd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbit0 b0_src 0 v = {vddd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
xd5a b5_src b5_b vdda 0 cdac1_switch_inv
xd5b b5_b b5 vdda 0 cdac1_switch_inv
xd4a b4_src b4_b vdda 0 cdac1_switch_inv
xd4b b4_b b4 vdda 0 cdac1_switch_inv
xd3a b3_src b3_b vdda 0 cdac1_switch_inv
xd3b b3_b b3 vdda 0 cdac1_switch_inv
xd2a b2_src b2_b vdda 0 cdac1_switch_inv
xd2b b2_b b2 vdda 0 cdac1_switch_inv
xd1a b1_src b1_b vdda 0 cdac1_switch_inv
xd1b b1_b b1 vdda 0 cdac1_switch_inv
xd0a b0_src b0_b vdda 0 cdac1_switch_inv
xd0b b0_b b0 vdda 0 cdac1_switch_inv

* Dummy and flip section on their conversion levels, OTA in reset
vlow blow 0 0
vrst rst 0 pwl(0 0 {tramp} {vddd})

* Stage 1, comp1 and the OTA
xarray xp xn pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf 0 cdac1_array
xswitch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b5 b4 b3 b2 b1 b0 blow blow vdda 0 cdac1_switch
xcomp1 xn xp blow cmp1 cmp1_b vdda 0 comp1
xota xn xp voutp voutn vref ibias vcm_in rst vdda 0 ota

* KLU factors the 2000 internal nodes of the MIM cells three times faster.
.options klu rshunt=1e12

* Start from zero on every node, as the supplies do, with 1 Tohm from every
* node to ground. With the earlier transmission-gate switches the operating
* point at zero supply failed in every stepping method, and without the
* shunt so did the first time point.
.tran 2n {tstart+(nwarm+nconv)*tframe} uic

* Top-plate difference and code 95 ns after each sample
.meas tran sample_warm find par('v(xp)-v(xn)') at={tstart+120n}
.meas tran code_warm find v(code) at={tstart+120n}
.meas tran sample_0 find par('v(xp)-v(xn)') at={tstart+(nwarm+0)*tframe+120n}
.meas tran code_0 find v(code) at={tstart+(nwarm+0)*tframe+120n}
.meas tran sample_1 find par('v(xp)-v(xn)') at={tstart+(nwarm+1)*tframe+120n}
.meas tran code_1 find v(code) at={tstart+(nwarm+1)*tframe+120n}
.meas tran sample_2 find par('v(xp)-v(xn)') at={tstart+(nwarm+2)*tframe+120n}
.meas tran code_2 find v(code) at={tstart+(nwarm+2)*tframe+120n}
.meas tran sample_3 find par('v(xp)-v(xn)') at={tstart+(nwarm+3)*tframe+120n}
.meas tran code_3 find v(code) at={tstart+(nwarm+3)*tframe+120n}
.meas tran sample_4 find par('v(xp)-v(xn)') at={tstart+(nwarm+4)*tframe+120n}
.meas tran code_4 find v(code) at={tstart+(nwarm+4)*tframe+120n}
.meas tran sample_5 find par('v(xp)-v(xn)') at={tstart+(nwarm+5)*tframe+120n}
.meas tran code_5 find v(code) at={tstart+(nwarm+5)*tframe+120n}
.meas tran sample_6 find par('v(xp)-v(xn)') at={tstart+(nwarm+6)*tframe+120n}
.meas tran code_6 find v(code) at={tstart+(nwarm+6)*tframe+120n}
.meas tran sample_7 find par('v(xp)-v(xn)') at={tstart+(nwarm+7)*tframe+120n}
.meas tran code_7 find v(code) at={tstart+(nwarm+7)*tframe+120n}
.meas tran sample_8 find par('v(xp)-v(xn)') at={tstart+(nwarm+8)*tframe+120n}
.meas tran code_8 find v(code) at={tstart+(nwarm+8)*tframe+120n}
.meas tran sample_9 find par('v(xp)-v(xn)') at={tstart+(nwarm+9)*tframe+120n}
.meas tran code_9 find v(code) at={tstart+(nwarm+9)*tframe+120n}
.meas tran sample_10 find par('v(xp)-v(xn)') at={tstart+(nwarm+10)*tframe+120n}
.meas tran code_10 find v(code) at={tstart+(nwarm+10)*tframe+120n}
.meas tran sample_11 find par('v(xp)-v(xn)') at={tstart+(nwarm+11)*tframe+120n}
.meas tran code_11 find v(code) at={tstart+(nwarm+11)*tframe+120n}
.meas tran sample_12 find par('v(xp)-v(xn)') at={tstart+(nwarm+12)*tframe+120n}
.meas tran code_12 find v(code) at={tstart+(nwarm+12)*tframe+120n}
.meas tran sample_13 find par('v(xp)-v(xn)') at={tstart+(nwarm+13)*tframe+120n}
.meas tran code_13 find v(code) at={tstart+(nwarm+13)*tframe+120n}
.meas tran sample_14 find par('v(xp)-v(xn)') at={tstart+(nwarm+14)*tframe+120n}
.meas tran code_14 find v(code) at={tstart+(nwarm+14)*tframe+120n}
.meas tran sample_15 find par('v(xp)-v(xn)') at={tstart+(nwarm+15)*tframe+120n}
.meas tran code_15 find v(code) at={tstart+(nwarm+15)*tframe+120n}
.meas tran sample_16 find par('v(xp)-v(xn)') at={tstart+(nwarm+16)*tframe+120n}
.meas tran code_16 find v(code) at={tstart+(nwarm+16)*tframe+120n}

* Frame count and the input's cycles in them, for the fit
.meas tran frames param='nconv'
.meas tran cycles param='ncycles'

.meas tran vcm_first find v(vcm_in) at={tstart+nwarm*tframe+20n}
.meas tran vcm_last find v(vcm_in) at={tstart+(nwarm+nconv-1)*tframe+20n}

* Plates as the top-plate switches open, read where their nmos gate has
* fallen to 3/4 of the supply and both devices are off. The top-plate
* difference over the hold ratio less the bit-5 bottom-plate difference is
* then the sample without the read-out.
.meas tran top_0 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+0)*tframe+ttrack-1n}
.meas tran bottom_0 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+0)*tframe+ttrack-1n}
.meas tran top_1 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+1)*tframe+ttrack-1n}
.meas tran bottom_1 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+1)*tframe+ttrack-1n}
.meas tran top_2 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+2)*tframe+ttrack-1n}
.meas tran bottom_2 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+2)*tframe+ttrack-1n}
.meas tran top_3 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+3)*tframe+ttrack-1n}
.meas tran bottom_3 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+3)*tframe+ttrack-1n}
.meas tran top_4 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+4)*tframe+ttrack-1n}
.meas tran bottom_4 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+4)*tframe+ttrack-1n}
.meas tran top_5 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+5)*tframe+ttrack-1n}
.meas tran bottom_5 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+5)*tframe+ttrack-1n}
.meas tran top_6 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+6)*tframe+ttrack-1n}
.meas tran bottom_6 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+6)*tframe+ttrack-1n}
.meas tran top_7 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+7)*tframe+ttrack-1n}
.meas tran bottom_7 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+7)*tframe+ttrack-1n}
.meas tran top_8 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+8)*tframe+ttrack-1n}
.meas tran bottom_8 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+8)*tframe+ttrack-1n}
.meas tran top_9 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+9)*tframe+ttrack-1n}
.meas tran bottom_9 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+9)*tframe+ttrack-1n}
.meas tran top_10 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+10)*tframe+ttrack-1n}
.meas tran bottom_10 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+10)*tframe+ttrack-1n}
.meas tran top_11 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+11)*tframe+ttrack-1n}
.meas tran bottom_11 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+11)*tframe+ttrack-1n}
.meas tran top_12 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+12)*tframe+ttrack-1n}
.meas tran bottom_12 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+12)*tframe+ttrack-1n}
.meas tran top_13 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+13)*tframe+ttrack-1n}
.meas tran bottom_13 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+13)*tframe+ttrack-1n}
.meas tran top_14 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+14)*tframe+ttrack-1n}
.meas tran bottom_14 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+14)*tframe+ttrack-1n}
.meas tran top_15 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+15)*tframe+ttrack-1n}
.meas tran bottom_15 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+15)*tframe+ttrack-1n}
.meas tran top_16 find par('v(xp)-v(xn)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+16)*tframe+ttrack-1n}
.meas tran bottom_16 find par('v(pb5)-v(nb5)') when v(xswitch.top_ng)={0.75*vdd} fall=1 td={tstart+(nwarm+16)*tframe+ttrack-1n}

* Record timing for the fit: first fitted sample, frame, input sine
.meas tran sample_time_0 param='tstart+nwarm*tframe+ttrack'
.meas tran frame_time param='tframe'
.meas tran input_freq param='fin'
.meas tran input_amp param='vamp'
.meas tran input_delay param='tstart'

* Levels at the end of the last frame's tracking, for the noise fixture
.meas tran boot_p find par('v(xswitch.xbootp.top)-v(xswitch.xbootp.bot)') at={tstart+(nwarm+nconv-1)*tframe+ttrack-1n}
.meas tran boot_n find par('v(xswitch.xbootn.top)-v(xswitch.xbootn.bot)') at={tstart+(nwarm+nconv-1)*tframe+ttrack-1n}
.meas tran cmfb_level find v(xota.cmc) at={tstart+(nwarm+nconv-1)*tframe+ttrack-1n}

* Summing-node level near balance, where comp1 decides
.meas tran comp1_cm find par('(v(xp)+v(xn))/2') at={tstart+(nwarm+nconv-1)*tframe+120n}

.save v(xp) v(xn) v(pb5) v(nb5) v(xswitch.top_ng) v(code) v(vdiff) v(vcm_in) v(xota.cmc)
+ v(xswitch.xbootp.top) v(xswitch.xbootp.bot) v(xswitch.xbootn.top) v(xswitch.xbootn.bot)

.control
set num_threads=1
.endc
