* Stage-1 switches and drivers

* Junction areas: fingers of at most 4 um, 0.29 um of diffusion beside each
* gate, a strip shared between two fingers counted once.

.subckt cdac1_switch_inv a y vdda vssa wn=0.42 wp=0.84 l=0.15
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cdac1_switch_inv

.subckt cdac1_switch_nand2 a b y vdda vssa
xna y a mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cdac1_switch_nand2

.subckt cdac1_switch_nor2 a b y vdda vssa
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends cdac1_switch_nor2

* lvt transmission gate, ng high and pg low to close
.subckt cdac1_switch_tg a b ng pg vdda vssa wn=1 wp=1 nf=1
xn a ng b vssa sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nf} ad={0.29*wn*(nf+1)/(2*nf)} as={0.29*wn*(nf+1)/(2*nf)} pd={(wn/nf+0.29)*(nf+1)} ps={(wn/nf+0.29)*(nf+1)}
xp a pg b vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nf} ad={0.29*wp*(nf+1)/(2*nf)} as={0.29*wp*(nf+1)/(2*nf)} pd={(wp/nf+0.29)*(nf+1)} ps={(wp/nf+0.29)*(nf+1)}
.ends cdac1_switch_tg

* Bootstrap for one side's input switches, ck high to track
* During hold, xch charges cb to vdda while its bottom plate sits on vssa.
* When ck rises, pg falls to the bottom plate, xpass joins the top plate to
* the gates and xbin lifts the bottom plate to the input, so the gates ride
* about vdda above the input.
* The logic holds trk1 high through reset, so after power-up cb would never
* see a hold phase: its bottom plate floats up with the top. gmid follows
* the gates below vdda less a threshold, and while it is low in tracking,
* xsa and xsb pull the bottom plate down until the gates come up.
.subckt cdac1_switch_boot in ck ck_b g vdda vssa
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.2 pF, about eight times the gate net
xch vdda g top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ recharges cb within the 108 ns hold
xpass top pg g top sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32  $ lifts the gate net in about 0.3 ns
xbin in g bot vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32  $ carries the gate net's charge from the input
xbdn bot ck_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ empties the bottom plate in hold
xpgu pg ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgs pg ck bot vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ starts the pass device
xpgf pg g bot vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds pg on the input once the gates are up
xgc g vdda gmid vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32  $ keeps the pull-down and the sense within vdda of the boosted gate
xgd gmid ck_b vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32  $ gates off within 0.3 ns at ss_cold

* Start-up
xsip glow gmid vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak: the sense trips near 0.4 V
xsin glow gmid vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa bot ck sdn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb sdn glow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ empties cb's bottom plate in some 20 ns

* Estimated wire loads
* The MIM model has no bottom-plate capacitance, so 2% of cb is added at
* the bottom plate.
cwbot bot vssa 30f
cwtop top vssa 5f
.ends cdac1_switch_boot

* Grounding switch, nfet_01v8 with the full supply on its gate
.subckt cdac1_switch_gnd a g vssa w=1 nf=1
xn a g vssa vssa sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf} ad={0.29*w*(nf+1)/(2*nf)} as={0.29*w*(nf+1)/(2*nf)} pd={(w/nf+0.29)*(nf+1)} ps={(w/nf+0.29)*(nf+1)}
.ends cdac1_switch_gnd

* One bit, both sides
* The p plate goes to vref when b is high and to vssa when it is low; the n
* plate does the opposite. The cross-coupled NOR pair lets neither switch
* close before the other has opened, so vref never sees vssa.
.subckt cdac1_switch_bit b conv gp gn vinp vinn vref pb nb vdda vssa
+ win=1 wref=1 wrefp=1 wgnd=1 nf=1 wdrv=1
xib b b_b vdda vssa cdac1_switch_inv
xib2 b_b b_a vdda vssa cdac1_switch_inv
xsr conv b_a ref_req_b vdda vssa cdac1_switch_nand2
xsg conv b_b gnd_req_b vdda vssa cdac1_switch_nand2
xnr ref_req_b gnd_on ref_pre vdda vssa cdac1_switch_nor2
xng gnd_req_b ref_on gnd_pre vdda vssa cdac1_switch_nor2
xbr1 ref_pre ref_b vdda vssa cdac1_switch_inv wn={wdrv/2} wp={wdrv}
xbr2 ref_b ref_on vdda vssa cdac1_switch_inv wn={wdrv} wp={2*wdrv}
xbg1 gnd_pre gnd_b vdda vssa cdac1_switch_inv wn={wdrv/2} wp={wdrv}
xbg2 gnd_b gnd_on vdda vssa cdac1_switch_inv wn={wdrv} wp={2*wdrv}

* p side
xinp vinp gp pb vssa sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 nf={nf} ad={0.29*win*(nf+1)/(2*nf)} as={0.29*win*(nf+1)/(2*nf)} pd={(win/nf+0.29)*(nf+1)} ps={(win/nf+0.29)*(nf+1)}
xrefp vref pb ref_on ref_b vdda vssa cdac1_switch_tg wn={wref} wp={wrefp} nf={nf}
xgndp pb gnd_on vssa cdac1_switch_gnd w={wgnd}

* n side
xinn vinn gn nb vssa sky130_fd_pr__nfet_01v8_lvt w={win} l=0.15 nf={nf} ad={0.29*win*(nf+1)/(2*nf)} as={0.29*win*(nf+1)/(2*nf)} pd={(win/nf+0.29)*(nf+1)} ps={(win/nf+0.29)*(nf+1)}
xrefn vref nb gnd_on gnd_b vdda vssa cdac1_switch_tg wn={wref} wp={wrefp} nf={nf}
xgndn nb ref_on vssa cdac1_switch_gnd w={wgnd}
.ends cdac1_switch_bit

.subckt cdac1_switch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b5 b4 b3 b2 b1 b0 dmy amp vdda vssa

* Sampling phases
* The top plates open first and the input switches about 1 ns later, so the
* sample is taken on the top plates and does not depend on the input. conv
* rises only once the input switches are open. When tracking starts, conv
* falls at once and the reference switches open seven gates later; the input
* switches close ten gates later, through the slow delay inverters.
xit1 trk1 trk_b vdda vssa cdac1_switch_inv
xit2 trk_b trk_a vdda vssa cdac1_switch_inv wn=0.84 wp=1.68
xtt1 trk_a top_pg vdda vssa cdac1_switch_inv wn=2 wp=4
xtt2 top_pg top_ng vdda vssa cdac1_switch_inv wn=4 wp=8
xtd1 trk_a dly1 vdda vssa cdac1_switch_inv wn=0.42 wp=0.42 l=0.5
xtd2 dly1 dly2 vdda vssa cdac1_switch_inv wn=0.42 wp=0.42 l=0.5
xtd3 dly2 dly3 vdda vssa cdac1_switch_inv wn=0.42 wp=0.42 l=0.5
xtd4 dly3 dly4 vdda vssa cdac1_switch_inv wn=0.42 wp=0.42 l=0.5
xtd5 dly4 dly5 vdda vssa cdac1_switch_inv wn=0.42 wp=0.42 l=0.5
xtd6 dly5 dly6 vdda vssa cdac1_switch_inv wn=0.42 wp=0.42 l=0.5
xtd7 dly6 dly7 vdda vssa cdac1_switch_inv wn=0.42 wp=0.84
xti1 dly7 in_pre vdda vssa cdac1_switch_inv wn=0.84 wp=1.68
xti2 in_pre in_pg vdda vssa cdac1_switch_inv wn=2 wp=4
xti3 in_pg in_ng vdda vssa cdac1_switch_inv wn=4 wp=8
xcv trk_a in_ng conv_pre vdda vssa cdac1_switch_nor2
xcv2 conv_pre conv_n vdda vssa cdac1_switch_inv
xcv3 conv_n conv vdda vssa cdac1_switch_inv wn=0.84 wp=1.68

* Top-plate switches
* vcm_in sits near 1.1 V, where the lvt PMOS carries most of the current;
* 40 um gives about 350 ohm at ss_cold against 2.4 pF of summing node.
xtopp vcm_in xp top_ng top_pg vdda vssa cdac1_switch_tg wn=40 wp=40 nf=10
xtopn vcm_in xn top_ng top_pg vdda vssa cdac1_switch_tg wn=40 wp=40 nf=10

* Input bootstraps, one a side
xbootp vinp in_ng in_pg gp vdda vssa cdac1_switch_boot
xbootn vinn in_ng in_pg gn vdda vssa cdac1_switch_boot

* Conversion bits
* Input gates scale with the plate, so every bit tracks with the same time
* constant and a level-dependent lag shows only as a common delay.
* Reference gates keep bit 5 near 1.2 kohm at 0.8 V and ss_cold, where the
* NMOS carries most of the current.
xbit5 b5 conv gp gn vinp vinn vref pb5 nb5 vdda vssa cdac1_switch_bit win=16 wref=16 wrefp=8 wgnd=4 nf=4 wdrv=2
xbit4 b4 conv gp gn vinp vinn vref pb4 nb4 vdda vssa cdac1_switch_bit win=8 wref=8 wrefp=4 wgnd=2 nf=2 wdrv=1
xbit3 b3 conv gp gn vinp vinn vref pb3 nb3 vdda vssa cdac1_switch_bit win=4 wref=4 wrefp=2 wgnd=1 nf=1 wdrv=0.84
xbit2 b2 conv gp gn vinp vinn vref pb2 nb2 vdda vssa cdac1_switch_bit win=2 wref=2 wrefp=1 wgnd=0.5 nf=1 wdrv=0.84
xbit1 b1 conv gp gn vinp vinn vref pb1 nb1 vdda vssa cdac1_switch_bit win=1 wref=1 wrefp=0.5 wgnd=0.42 nf=1 wdrv=0.84
xbit0 b0 conv gp gn vinp vinn vref pb0 nb0 vdda vssa cdac1_switch_bit win=0.5 wref=0.5 wrefp=0.42 wgnd=0.42 nf=1 wdrv=0.84

* Dummy
* The p plate waits on vssa and steps to vref with dmy; the n plate goes to
* vref as conversion starts and stays there.
xdi dmy dmy_b vdda vssa cdac1_switch_inv
xdi2 dmy_b dmy_a vdda vssa cdac1_switch_inv
xdsr conv dmy_a dref_req_b vdda vssa cdac1_switch_nand2
xdsg conv dmy_b dgnd_req_b vdda vssa cdac1_switch_nand2
xdnr dref_req_b dgnd_on dref_pre vdda vssa cdac1_switch_nor2
xdng dgnd_req_b dref_on dgnd_pre vdda vssa cdac1_switch_nor2
xdbr1 dref_pre dref_b vdda vssa cdac1_switch_inv
xdbr2 dref_b dref_on vdda vssa cdac1_switch_inv wn=0.84 wp=1.68
xdbg1 dgnd_pre dgnd_b vdda vssa cdac1_switch_inv
xdbg2 dgnd_b dgnd_on vdda vssa cdac1_switch_inv wn=0.84 wp=1.68
xdinp vinp gp pbd vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdrefp vref pbd dref_on dref_b vdda vssa cdac1_switch_tg wn=0.5 wp=0.42
xdgndp pbd dgnd_on vssa cdac1_switch_gnd w=0.42
xdinn vinn gn nbd vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdrefn vref nbd conv conv_n vdda vssa cdac1_switch_tg wn=0.5 wp=0.42

* Flip section
* The output gate sits in the residue loop. 32 um keeps it near 800 ohm at
* 0.9 V and ss_cold, a pole near 600 MHz with the 0.3 pF flip section.
xfi amp amp_b vdda vssa cdac1_switch_inv
xfi2 amp_b amp_a vdda vssa cdac1_switch_inv
xfno amp_b fr_ng fo_pre vdda vssa cdac1_switch_nor2
xfnr amp_a fo_ng fr_pre vdda vssa cdac1_switch_nor2
xfbo1 fo_pre fo_pg vdda vssa cdac1_switch_inv wn=1 wp=2
xfbo2 fo_pg fo_ng vdda vssa cdac1_switch_inv wn=2 wp=4
xfbr1 fr_pre fr_pg vdda vssa cdac1_switch_inv
xfbr2 fr_pg fr_ng vdda vssa cdac1_switch_inv wn=0.84 wp=1.68
xfoutp voutp pbf fo_ng fo_pg vdda vssa cdac1_switch_tg wn=32 wp=32 nf=8
xfoutn voutn nbf fo_ng fo_pg vdda vssa cdac1_switch_tg wn=32 wp=32 nf=8
xfrefp vref pbf fr_ng fr_pg vdda vssa cdac1_switch_tg wn=4 wp=2
xfrefn vref nbf fr_ng fr_pg vdda vssa cdac1_switch_tg wn=4 wp=2

* Estimated wire loads
cwtop vcm_in vssa 20f
cwin_ng in_ng vssa 10f
cwin_pg in_pg vssa 10f
cwgp gp vssa 40f
cwgn gn vssa 40f
cwconv conv vssa 15f
.ends cdac1_switch
