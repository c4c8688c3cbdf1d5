Skorvi residue OTA start-up from a zero supply

* The OTA alone, loaded by a replica of stage 1's array and stage 2's input
* built from the kit's devices, under the logic's phases from the supply
* ramp. Frame k's stage-1 sampling edge is ts0 + k tframe; frame 3 is the
* first valid conversion. Each bias node is read in frame 3 and in the last
* frame (13) at the same phase point: vcm_in just before stage 1 samples,
* the others just before stage 2 samples, at the end of amplification. The
* output common mode is read there too: it shows the CMFB's stored charge,
* which the control node alone doesn't. A figure is the distance between the
* two readings. A node that moves by more
* than 0.5 mV between frames 12 and 13 has not settled within the run, and
* then no figure is printed. The control lines repeat the timing.

.param T=8.333333n tframe={16*T} tramp=100n tr={12.5*T} ts0={tr+1.5*T}

* Supplies and references, ramped from zero
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdda 0.5
vrefsrc vref_src 0 pwl(0 0 {tramp} 0.8)
rref vref_src vref 10
iibias 0 ibias pwl(0 0 {tramp} 10u)

* Input common mode, 0.9 V through 50 ohm a side
vcmin cm_src 0 pwl(0 0 {tramp} 0.9)
rsigp cm_src vinp 50
rsign cm_src vinn 50

* Phases, 100 ps edges through 50 ohm
* Reset holds trk1 high, amp low and trk2 low until ts0. As in cdac1_switch,
* the bottom plates leave the input 1 ns after the top plates open (bin),
* the reference and ground switches close 0.5 ns later (bcv), and on
* tracking they open at once and the input closes 1 ns later.
vtrk1 trk1_src 0 pulse({vddd} 0 {ts0} 100p 100p {13*T-100p} {tframe})
vtrk1b trk1b_src 0 pulse(0 {vddd} {ts0} 100p 100p {13*T-100p} {tframe})
vbin bin_src 0 pulse({vddd} 0 {ts0+1n} 100p 100p {13*T-100p} {tframe})
vbinb binb_src 0 pulse(0 {vddd} {ts0+1n} 100p 100p {13*T-100p} {tframe})
vbcv bcv_src 0 pulse(0 {vddd} {ts0+1.5n} 100p 100p {13*T-1.5n-100p} {tframe})
vbcvb bcvb_src 0 pulse({vddd} 0 {ts0+1.5n} 100p 100p {13*T-1.5n-100p} {tframe})
vamp amp_src 0 pulse(0 {vddd} {ts0+6.5*T} 100p 100p {6.5*T-100p} {tframe})
vampb ampb_src 0 pulse({vddd} 0 {ts0+6.5*T} 100p 100p {6.5*T-100p} {tframe})
vrst rst_src 0 pulse({vddd} 0 {ts0+6.5*T} 100p 100p {6.5*T-100p} {tframe})
vtrk2 trk2_src 0 pulse(0 {vddd} {ts0+6.5*T} 100p 100p {6*T-100p} {tframe})
vtrk2b trk2b_src 0 pulse({vddd} 0 {ts0+6.5*T} 100p 100p {6*T-100p} {tframe})
rtrk1 trk1_src trk1 50
rtrk1b trk1b_src trk1b 50
rbin bin_src bin 50
rbinb binb_src binb 50
rbcv bcv_src bcv 50
rbcvb bcvb_src bcvb 50
ramp amp_src amp 50
rampb ampb_src ampb 50
rrst rst_src rst 50
rtrk2 trk2_src trk2 50
rtrk2b trk2b_src trk2b 50

* lvt transmission gate, ng high and pg low to close
* The kit's lvt pfet is binned from 0.35 um, so that is its length.
.subckt startup_tg a b ng pg vdda vssa wn=1 wp=1 nf=1
xn a ng b vssa sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nf} ad={0.29*wn*(nf+1)/(2*nf)} as={0.29*wn*(nf+1)/(2*nf)} pd={(wn/nf+0.29)*(nf+1)} ps={(wn/nf+0.29)*(nf+1)}
xp a pg b vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nf} ad={0.29*wp*(nf+1)/(2*nf)} as={0.29*wp*(nf+1)/(2*nf)} pd={(wp/nf+0.29)*(nf+1)} ps={(wp/nf+0.29)*(nf+1)}
.ends startup_tg

* One side of stage 1
* Conversion section at code 32: half its cells go to vref, half to vssa.
* The flip section sits on vref and closes the loop in amplification.
* Each section is one m= instance, one mismatch draw: a load, not a weight.
.subckt startup_stage1 top vin vout vref vcm_in trk1 trk1b bin binb bcv bcvb amp ampb vdda vssa
xttop vcm_in top trk1 trk1b vdda vssa startup_tg wn=40 wp=40 nf=10  $ as cdac1_switch's top-plate gate
xcr top br sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=224
xcg top bg sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=224
xcf top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=64
xtinr vin br bin binb vdda vssa startup_tg wn=32 wp=32 nf=8  $ a 0.45 V step on 0.8 pF to 0.5 mV in 3.5 ns at ss_cold
xting vin bg bin binb vdda vssa startup_tg wn=32 wp=32 nf=8  $ as xtinr
xtref vref br bcv bcvb vdda vssa startup_tg wn=16 wp=8 nf=4  $ as cdac1_switch's bit 5: 0.8 V to 0.5 mV in 3.2 ns at ss_cold
xtgnd vssa bg bcv bcvb vdda vssa startup_tg wn=8 wp=8 nf=2  $ the nfet carries it all at vssa
xtfr vref bf ampb amp vdda vssa startup_tg wn=4 wp=2  $ as cdac1_switch's flip reference gate
xtfo vout bf amp ampb vdda vssa startup_tg wn=32 wp=32 nf=8  $ as cdac1_switch's flip output gate
* estimated wiring and bottom-plate parasitic
cwtop top vssa 110f
.ends startup_stage1

* One side of stage 2's input
* Bottom plates on the OTA output and top plates on vcm_in while trk2 is
* high; both float in conversion.
.subckt startup_stage2 vout vcm_in trk2 trk2b vdda vssa
xtbot vout bot trk2 trk2b vdda vssa startup_tg wn=16 wp=16 nf=4  $ the sum of cdac2's track gates
xttop vcm_in top trk2 trk2b vdda vssa startup_tg wn=1 wp=8  $ as cdac2's top-plate gate
xc top bot sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=15
* estimated wire loads
cwbot bot vssa 15f
cwtop top vssa 10f
.ends startup_stage2

* OTA and its loads
xota xn xp voutp voutn vref ibias vcm_in rst vdda 0 ota
xs1p xp vinp voutp vref vcm_in trk1 trk1b bin binb bcv bcvb amp ampb vdda 0 startup_stage1
xs1n xn vinn voutn vref vcm_in trk1 trk1b bin binb bcv bcvb amp ampb vdda 0 startup_stage1
xs2p voutp vcm_in trk2 trk2b vdda 0 startup_stage2
xs2n voutn vcm_in trk2 trk2b vdda 0 startup_stage2

.options klu

.control
set num_threads=1
save vref vcm_in voutp voutn xota.vfb xota.vcp xota.cmg xota.vbp xota.vcn

* Timing, as the .param line
let T = 8.333333e-9
let tframe = 16*T
let ts0 = 14*T
let first = 3
let last = 13
let prev = last - 1
let tstop = ts0 + last*tframe + 13*T
echo "start-up from a zero supply, frames 0 to $&last"
tran 1n $&tstop

* Nodes and their read points after the stage-1 sampling edge
let n_vfb = v(xota.vfb) - v(vref)
let n_vcp = v(xota.vcp)
let n_vcm_in = v(vcm_in)
let n_cmfb = v(xota.cmg)
let n_vbp = v(xota.vbp)
let n_vcn = v(xota.vcn)
let n_vocm = (v(voutp) + v(voutn))/2
let ph_vfb = 12.5*T - 0.1e-9
let ph_vcp = 12.5*T - 0.1e-9
let ph_vcm_in = -0.1e-9
let ph_cmfb = 12.5*T - 0.1e-9
let ph_vbp = 12.5*T - 0.1e-9
let ph_vcn = 12.5*T - 0.1e-9
let ph_vocm = 12.5*T - 0.1e-9

* Readings in the first valid frame and the last two
* A failed measure leaves its sentinel in place and counts as a failure.
let bad = 0
let worst = 0
foreach n vfb vcp vcm_in cmfb vbp vcn vocm
  let t_first = ts0 + first*tframe + ph_{$n}
  let t_prev = ts0 + prev*tframe + ph_{$n}
  let t_last = ts0 + last*tframe + ph_{$n}
  let r_first = 1e30
  let r_prev = 1e30
  let r_last = 1e30
  meas tran r_first find n_{$n} at=$&t_first > /dev/null
  meas tran r_prev find n_{$n} at=$&t_prev > /dev/null
  meas tran r_last find n_{$n} at=$&t_last > /dev/null
  if (r_first gt 1e29) or (r_prev gt 1e29) or (r_last gt 1e29)
    echo "$n: a reading failed"
    let bad = bad + 1
    let e_{$n} = 0
  else
    let e = 1e3*abs(r_first - r_last)
    let e_{$n} = e
    let drift = 1e3*abs(r_prev - r_last)
    echo "$n: $&r_first V in frame $&first, $&r_prev V in frame $&prev, $&r_last V in frame $&last"
    if drift gt 0.5
      echo "$n: moved by $&drift mV from frame $&prev to frame $&last, not settled"
      let bad = bad + 1
    end
    if e gt worst
      let worst = e
    end
  end
end

* Figures, only when every node settled
if bad eq 0
  foreach n vfb vcp vcm_in cmfb vbp vcn vocm
    let e = e_{$n}
    echo "{$n}_error_mv = $&e"
  end
  echo "worst_error_mv = $&worst"
else
  echo "no figures: $&bad checks failed"
end
.endc
.end
