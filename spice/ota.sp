* Residue OTA: telescopic cascode, replica bias, switched-capacitor CMFB

.subckt ota inp inn outp outn vref ibias vcm_in rst vdda vssa

* ibias sink: low-voltage cascode unit, pmos load copy
xrbn ibias vbn vssa sky130_fd_pr__res_high_po_0p35 l=18  $ 19 kohm: the unit's drain sits 0.19 V up, where the tail fingers sit
xmbc vbn ibias nbt vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the unit, so its vgs cancels the unit's
xmb0 nbt vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA unit; every tail finger is one of these
xmb1 nbl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA unit into the load copy
xmb1c vbp ibias nbl vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xmbc
xmpb ypb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=17.5 l=2 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16  $ two load fingers: the loads are 9 copies of this
xmpbc vbp vcp ypb vdda sky130_fd_pr__pfet_01v8_lvt w=17.5 l=1 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16  $ two cascode fingers: the copy sees the loads' drain voltage

* reference current vref/rv for the string and the pmos cascode bias
xoat oas vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 2 uA tail, enough for a 5 uA loop
xoa1 oam vfbg oas vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt: leaves tail room at 0.8 V input at ss_cold
xoa2 oao vref oas vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xoa1
xoa3 oam oam vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for gain
xoa4 oao oam vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xoa3
xmpv vfb oao vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 5 uA pass device, unit of the string source
xrv vfb vssa vssa sky130_fd_pr__res_high_po_0p35 l=147  $ 0.8 V / 160 kohm = 5 uA, same sheet as the string
xcc oao ccz sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF Miller cap: loop crossover 2 to 3 MHz, 61 to 71 degrees of margin
xrz ccz vfb vssa sky130_fd_pr__res_high_po_0p35 l=8  $ 9 kohm in series: moves the Miller cap's right-half-plane zero out
rfbl vfb vfbg sky130_fd_pr__res_generic_m1 w=0.5 l=1  $ 0.3 ohm metal link, the bias-loop bench's break point

* pmos cascode bias: replica a fixed drop below vdda, copied onto vcp by a follower
* The cascode gates and their decoupling hold about 3.5 pF, which a replica
* current alone slews for microseconds after power-up; the follower moves it
* within a few tens of nanoseconds and the replica nodes carry only small devices.
xmpq vbq oao vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one xmpv: 5 uA
xmnq vbq vbq vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long and wide: a quarter of the W 1 L 0.5 mirror's threshold mismatch
xrcp vdda ycr vssa sky130_fd_pr__res_high_po_0p35 l=54.8  $ 5 uA x 56 kohm = 0.28 V of load drain room, ratio-set
xmcr vcpr vcpr ycr vdda sky130_fd_pr__pfet_01v8_lvt w=8.75 l=1 ad=2.538 as=2.538 pd=18.08 ps=18.08  $ one cascode finger at 5 uA: the cascode's density
xmpn vgn oao vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one xmpv: 5 uA into the follower replica
xmnr vgn vgn vcpr vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower replica: lvt keeps vgn below vdda less 0.2 V at ss_cold
xmnc vcpr vbq vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  $ two xmnq: the cascode replica's 5 uA and the follower replica's 5 uA
xmnf vdda vgn vcp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower, as xmnr: vcp sits at vcpr
xmnd vcp vbq vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower's 5 uA

* vcm_in reference: input-device replica on a resistor string
xmpr vcmr oao vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ four xmpv: 20 uA
xra vcmr vcs vssa sky130_fd_pr__res_high_po_0p35 l=0.5  $ with xrb, 0.40 V at 21 uA: the sampling shift (0.38 to 0.41 V)
xrb vcs vgr vssa sky130_fd_pr__res_high_po_0p35 l=16.34  $ input drain room plus the cascode's larger vgs
xmr1 vgr vgr sr vssa sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ two input fingers at 20 uA: the pair's density
xrt sr vssa vssa sky130_fd_pr__res_high_po_0p35 l=5.9  $ 0.15 V of tail room: the tail sits near its saturation edge, the pair gets the rest

* vcm_in buffer: unity-gain follower of the string's top
* The stage-1 top plates (4.2 pF) hang on vcm_in while tracking and in reset;
* the string alone (30 kohm) left them creeping for ten conversions.
xmvt vts vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=36.64 ps=45.8  $ eight units: at 40 uA the top plates' charge still left vcm_in 40 mV short in the fourth conversion at ss_hot
xmv1 vmd vcmr vts vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ lvt: 0.3 V of drain room at 1.24 V in and 1.62 V supply
xmv2 vcm_in vcmf vts vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ as xmv1
xmvp1 vmd vmd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ lvt: the mirror node stays above the input less a vgs
xmvp2 vcm_in vmd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ as xmvp1
rvfl vcm_in vcmf sky130_fd_pr__res_generic_m1 w=0.5 l=1  $ 0.3 ohm metal link, the buffer-loop bench's break point

* nmos cascode bias: xra's drop below the buffered vcm_in
* The cascode gates take the OTA's reset and amplification edges through
* their 1 pF of gate capacitance; hung on the string they kicked its top, and
* with it vcm_in, by up to 0.2 V in the first conversions.
xrc vcm_in vcn vssa sky130_fd_pr__res_high_po_0p35 l=5.1  $ 6.2 kohm at 5 uA: the 31 mV of xra at 20 uA, both ratio-set
xmnv vcn vbq vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one xmnq: 5 uA

* tail
xmt1 s vbn vssa vssa sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9  $ nine units, fixed: with xmt2 at vbn the tail carries the loads' 180 uA, so the outputs sit at vref
xmt2 s cmg vssa vssa sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9  $ nine units, set by the CMFB

* input pair, cascodes, loads
xm1 dn inp s vssa sky130_fd_pr__nfet_01v8_lvt w=81 l=0.5 nf=9 ad=13.05 as=13.05 pd=92.9 ps=92.9  $ 90 uA in weak inversion, nine fingers at the replica's density; L=0.5 for gm/gds
xm2 dp inn s vssa sky130_fd_pr__nfet_01v8_lvt w=81 l=0.5 nf=9 ad=13.05 as=13.05 pd=92.9 ps=92.9  $ as xm1
xm3 outn vcn dn vssa sky130_fd_pr__nfet_01v8 w=90 l=1 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ wide and long: gm/gds above 40 at 0.2 V vds, hot
xm4 outp vcn dp vssa sky130_fd_pr__nfet_01v8 w=90 l=1 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ as xm3
xm5 outn vcp yn vdda sky130_fd_pr__pfet_01v8_lvt w=157.5 l=1 nf=18 ad=22.84 as=25.38 pd=162.7 ps=180.8  $ lvt for the 1.05 V output at 1.62 V
xm6 outp vcp yp vdda sky130_fd_pr__pfet_01v8_lvt w=157.5 l=1 nf=18 ad=22.84 as=25.38 pd=162.7 ps=180.8  $ as xm5
xm7 yn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=157.5 l=2 nf=18 ad=22.84 as=25.38 pd=162.7 ps=180.8  $ standard-vt: gm/gds 82 to 174 at 0.3 V vsd, where lvt gives 17 to 52
xm8 yp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=157.5 l=2 nf=18 ad=22.84 as=25.38 pd=162.7 ps=180.8  $ as xm7

* rst drivers
xi1n rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum input load
xi1p rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum input load
xi2n rstd rstb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the switch gates
xi2p rstd rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives the switch gates

* output short in reset
xsn outp rstd outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 6.3 kohm worst at ss_cold: 2 ns to clear the outputs
xsp outp rstb outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xsn

* output common mode and CMFB node set in reset
* The sense caps would otherwise keep the charge that the supply ramp left on
* them, and a quarter of it after each conversion: the output common mode
* was still 60 mV off in the fourth conversion.
xsvn outp rstd vref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the CMFB's gates: carries only the few uA of tail-to-load mismatch
xsvp outp rstb vref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsvn
xsvnn outn rstd vref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xsvn: both outputs see the same injection
xsvpn outn rstb vref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsvn
xscn cmc rstd vbn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xsvn
xscp cmc rstb vbn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsvn

* cmfb: sense caps from the outputs, refresh caps moved between (vref, tail bias) and the sense caps
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ 15 fF: with the refresh cap, 60 fF senses in amplification
xcsp csap csbp sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57  $ three sense caps: a quarter of the stored error is left after each conversion
xtapn outp rstb csap vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 14.5 kohm worst at ss_cold, far faster than needed
xtapp outp rstd csap vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
xtbpn csbp rstb cmc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtapn
xtbpp csbp rstd cmc vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
xtcpn csap rstd vref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtapn
xtcpp csap rstb vref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
xtdpn csbp rstd vbn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtapn
xtdpp csbp rstb vbn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ as xccp
xcsn csan csbn sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57  $ as xcsp
xtann outn rstb csan vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtapn
xtanp outn rstd csan vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
xtbnn csbn rstb cmc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtapn
xtbnp csbn rstd cmc vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
xtcnn csan rstd vref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtapn
xtcnp csan rstb vref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
xtdnn csbn rstd vbn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtapn
xtdnp csbn rstb vbn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtapn
rlnk cmc cmg sky130_fd_pr__res_generic_m1 w=0.5 l=1  $ 0.3 ohm metal link, the CM-loop bench's break point

* decoupling
xdvcm vcm_in vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF: holds vcm_in through the top-plate switching; the buffer's dominant pole
xdvcn vcn vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF: cascode gate against the drain swing
xdvbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF: tail bias against refresh kicks
xdvcp vcp vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF: to vssa, so the follower pulls the gate up from below after power-up

* estimated output wire
cwoutp outp vssa 20f
cwoutn outn vssa 20f

.ends ota
