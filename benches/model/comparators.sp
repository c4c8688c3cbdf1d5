* Comparators and stage-2 DAC for the model: offsets, top-plate gain, ratios

* Two fixtures side by side, each on its own supply:
* - comp1 as in benches/comp1_offset.sp, on 1.9 pF inputs biased through
*   10 Mohm at the summing-node level vcm1 (from the residue deck), supply
*   ramped from zero;
* - cdac2 with comp2 on its top plates, vref and vcm_in from sources, the
*   OTA outputs from sources through 200 ohm at the output common mode vocm,
*   supply from the operating point.
* Every transient runs both. Run 0 corrects comp1's bias and samples
* +LSB2/2 on cdac2, run 1 samples -LSB2/2; comp1 is then bisected in runs
* 1 to 7 (0.1 mV in a 6.4 mV window) and comp2 in runs 2 to 7 (LSB2/64).
* The same cdac2 then gives the stage-2 ratios from one AC point for each
* bottom-plate group in the conversion state. The levels vcm1, vocm, vrefv
* and vcmin are the residue deck's, set ahead of this.

* Solver
* rshunt: at ss_cold with the stage-2 inputs below about 0.8 V the comp2
* fixture's transient stopped on a step too small at 4 ns; 1 Tohm from each
* node to ground lets it through and moves no figure.
.options klu rshunt=1e12

*** comp1 fixture
.param cs=1.9p rbias=10meg tr=2n tclk=4n tper=8.3333n

vsup1 vsup1 0 pwl(0 0 {tr} {vdd})
rsup1 vsup1 vdda1 0.5
vlog1 vlog1 0 pwl(0 0 {tr} {vdd})

* a preset strobe and the strobe under test, 100 ps edges through a logic inverter
vck0 ck0 0 pwl(0 {vdd} {tclk} {vdd} {tclk+0.1n} 0 {tclk+tper/2} 0 {tclk+tper/2+0.1n} {vdd}
+ {tclk+tper} {vdd} {tclk+tper+0.1n} 0)
xdn1 clk1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdp1 clk1 ck0 vlog1 vlog1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs: the preset step st puts them 60 mV low for the first strobe
vbp bp 0 dc {vcm1}
vbn bn 0 dc {vcm1}
rbp bp inp1 {rbias}
rbn bn inn1 {rbias}
csp inp1 botp {cs}
csn inn1 botn {cs}
vst st 0 pwl(0 0 3.4n 0 3.5n 1 11n 1 11.1n 0)
ebp botp0 0 st 0 -30m
ebn botn0 0 st 0 30m
rbotp botp0 botp 100
rbotn botn0 botn 100

xc1 inp1 inn1 clk1 out1p out1n vdda1 0 comp1

xl1pn l1p out1p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xl1pp l1p out1p vlog1 vlog1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1nn l1n out1n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xl1np l1n out1n vlog1 vlog1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vhalf half 0 {vdd/2}
vcmset cmset 0 {vcm1}

*** cdac2 and comp2 fixture
vsup2 vsup2 0 {vdd}
rsup2 vsup2 vdda2 0.5
* vref and vcm_in at the levels that the residue deck found, with no source
* resistance: the ratio runs drive each bottom plate with a current, and any
* impedance on vref would carry part of it onto the plates that sit on vref.
vrs vref 0 {vrefv}
vvcm vcm_in 0 {vcmin}

* OTA outputs: vo set by the control block, common mode vocm
vvo vo 0 0
vvocm nvocm 0 {vocm}
bop sop 0 v = v(nvocm) + 0.5*v(vo)
bon son 0 v = v(nvocm) - 0.5*v(vo)
rop sop voutp 200
ron son voutn 200

* Logic: track until 2 ns, code 127 for a preset strobe at 6.2 ns, code 64
* on its falling edge, the strobe under test at 14.5 ns. The operating
* points, the transients' too, take the DC value: the conversion state.
vb6 b6 0 {vdd}
vb5 b5 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.333n {vdd} 10.433n 0)
vb4 b4 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.333n {vdd} 10.433n 0)
vb3 b3 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.333n {vdd} 10.433n 0)
vb2 b2 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.333n {vdd} 10.433n 0)
vb1 b1 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.333n {vdd} 10.433n 0)
vb0 b0 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.333n {vdd} 10.433n 0)
vtrk2 trk2 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vclk2 clk2 0 pwl(0 0 6.167n 0 6.267n {vdd} 10.333n {vdd} 10.433n 0 14.5n 0 14.6n {vdd})

xdac voutp voutn vref vcm_in topp topn trk2 b6 b5 b4 b3 b2 b1 b0 vdda2 0 cdac2
xc2 topn topp clk2 cmp2 cmp2_b vdda2 0 comp2

xl2pn l2p cmp2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xl2pp l2p cmp2 vdda2 vdda2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2nn l2n cmp2_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xl2np l2n cmp2_b vdda2 vdda2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bench-only DC paths for the top plates in the conversion state
* 1e12 H chokes to vcm_in plus tshift: in tracking they carry no current, and
* they are open in the AC runs and the transients.
vtshift tshift 0 0
btp ltp 0 v = v(vcm_in) + v(tshift)
btn ltn 0 v = v(vcm_in) + v(tshift)
lltp topp ltp 1e12
lltn topn ltn 1e12

* Bottom-plate drives for the ratios
ibp6 0 xdac.bp6 dc 0 ac 0
ibp5 0 xdac.bp5 dc 0 ac 0
ibp4 0 xdac.bp4 dc 0 ac 0
ibp3 0 xdac.bp3 dc 0 ac 0
ibp2 0 xdac.bp2 dc 0 ac 0
ibp1 0 xdac.bp1 dc 0 ac 0
ibp0 0 xdac.bp0 dc 0 ac 0
ibpd 0 xdac.bpd dc 0 ac 0
ibpx 0 xdac.bpx dc 0 ac 0
ibn6 0 xdac.bn6 dc 0 ac 0
ibn5 0 xdac.bn5 dc 0 ac 0
ibn4 0 xdac.bn4 dc 0 ac 0
ibn3 0 xdac.bn3 dc 0 ac 0
ibn2 0 xdac.bn2 dc 0 ac 0
ibn1 0 xdac.bn1 dc 0 ac 0
ibn0 0 xdac.bn0 dc 0 ac 0
ibnd 0 xdac.bnd dc 0 ac 0
ibnx 0 xdac.bnx dc 0 ac 0

vlsb2 nlsb2 0 {7*vrefv/512}

.control
set num_threads=1
option noinit
save inp1 inn1 out1p topp topn cmp2 vcm_in vdda1 vdda2
* results pass from each run's plot to the constants plot as strings; a
* failed measure leaves its sentinel in place and counts as a failure
setplot const
let vh = @vhalf[dc]
let vcm = @vcmset[dc]
let lsb2 = @vlsb2[dc]
let vddv = 2*vh
let bad = 0
let vcmb = vcm
let lo1 = -6.4m
let hi1 = 6.4m
let n1hi = 0
let n1lo = 0
let lo2 = -lsb2/2
let hi2 = lsb2/2
let d2lo = 0
let d2hi = 0
let n2hi = 0
let n2lo = 0
let tdp = 0
let tdm = 0
let cmt = 0

let run = 0
while run < 8
  * comp1 input
  let vt = (lo1 + hi1)/2
  if run eq 0
    let vt = 0
    let vpv = vcm
    let vnv = vcm
  else
    let vpv = vcmb + vt/2
    let vnv = vcmb - vt/2
  end
  alter vbp dc = $&vpv
  alter vbn dc = $&vnv
  * comp2 input
  let vo = (lo2 + hi2)/2
  if run eq 0
    let vo = lsb2/2
  end
  if run eq 1
    let vo = -lsb2/2
  end
  alter vvo dc = $&vo
  tran 40p 18.7n
  let vcs = 1e3
  let pre1 = 2*v(vdda1)[0] + 10
  let fin1 = -1
  let td = 1e3
  let cmtop = 1e3
  let pre2 = 2*v(vdda2)[0] + 10
  let fin2 = -1
  let tdv = v(topn) - v(topp)
  let cmv = (v(topn) + v(topp))/2 - v(vcm_in)
  meas tran vcs find v(inp1) at=3.95n > /dev/null
  meas tran pre1 find v(out1p) at=12.2n > /dev/null
  meas tran fin1 find v(out1p) at=16.2n > /dev/null
  meas tran td find tdv at=14.48n > /dev/null
  meas tran cmtop find cmv at=14.48n > /dev/null
  meas tran pre2 find v(cmp2) at=10.3n > /dev/null
  meas tran fin2 find v(cmp2) at=18.6n > /dev/null
  set s_r = ( $&vcs $&pre1 $&fin1 $&td $&cmtop $&pre2 $&fin2 )
  setplot const
  let r = vector(7)
  let r[0] = 1e3
  let r[1] = 2*vh
  let r[2] = -1
  let r[3] = 1e3
  let r[5] = 2*vh
  let r[6] = -1
  let i = 0
  foreach rv $s_r
    let r[i] = $rv
    let i = i + 1
  end
  destroy all
  if i ne 7
    let bad = bad + 1
  end

  * comp1: bias correction, then bisection after a low preset decision
  if run eq 0
    if r[0] gt 10
      echo "comp1 bias measure failed"
      let bad = bad + 1
    else
      let vcmb = 2*vcm - r[0]
    end
    echo "comp1: bias $&vcmb V for $&vcm V at the strobe"
  end
  if run gt 0
    if (r[1] gt vh) or (r[2] lt -0.5)
      let bad = bad + 1
    end
    if r[2] gt vh
      let hi1 = vt
      let n1hi = n1hi + 1
    else
      let lo1 = vt
      let n1lo = n1lo + 1
    end
    let f1 = r[2]
    echo "comp1 run $&run: $&vt V, decided $&f1 V"
  end

  * comp2: the code-centred inputs, then bisection, each after a low preset
  if (r[3] gt 10) or (r[5] gt vh) or (r[6] lt -0.5)
    let bad = bad + 1
  end
  let d2 = r[3]
  let f2 = r[6]
  echo "comp2 run $&run: $&vo V sampled, $&d2 V at the top plates, decided $&f2 V"
  if run eq 0
    let tdp = r[3]
    let cmt = r[4]
    if r[6] lt vh
      echo "comp2 decided low at +LSB2/2"
      let bad = bad + 1
    end
  end
  if run eq 1
    let tdm = r[3]
    if r[6] gt vh
      echo "comp2 decided high at -LSB2/2"
      let bad = bad + 1
    end
  end
  if run gt 1
    if r[6] gt vh
      let hi2 = vo
      let d2hi = r[3]
      let n2hi = n2hi + 1
    else
      let lo2 = vo
      let d2lo = r[3]
      let n2lo = n2lo + 1
    end
  end
  let run = run + 1
end
if (n1hi eq 0) or (n1lo eq 0)
  echo "comp1 trip point outside the 6.4 mV window"
  let bad = bad + 1
end
if (n2hi eq 0) or (n2lo eq 0)
  echo "comp2 trip point outside the bisection window"
  let bad = bad + 1
end
let comp1_offset_v = (lo1 + hi1)/2
let comp2_offset_v = (d2lo + d2hi)/2
let s2_gain_top = (tdp - tdm)/lsb2
let top_shift = cmt
echo "comp1_offset_v = $&comp1_offset_v"
echo "comp2_offset_v = $&comp2_offset_v"
echo "s2_gain_top = $&s2_gain_top"
echo "top_cm_shift_v = $&top_shift"
set tshiftv = "$&top_shift"
set badv = "$&bad"

* Stage-2 ratios at 1 MHz, conversion state with code 64
alter vtshift dc = $tshiftv
save topp topn xdac.bp6 xdac.bp5 xdac.bp4 xdac.bp3 xdac.bp2 xdac.bp1 xdac.bp0 xdac.bpd xdac.bpx xdac.bn6 xdac.bn5 xdac.bn4 xdac.bn3 xdac.bn2 xdac.bn1 xdac.bn0 xdac.bnd xdac.bnx
op
echo "conversion state: top plates $&v(topp) and $&v(topn) V"
foreach grp 6 5 4 3 2 1 0 d x
  alter ibp{$grp} ac = 1u
  alter ibn{$grp} ac = -1u
  ac lin 1 1meg 1meg
  let rp = real(v(topp)/v(xdac.bp{$grp}))
  let rn = real(v(topn)/v(xdac.bn{$grp}))
  echo "s2_p_b{$grp} = $&rp"
  echo "s2_n_b{$grp} = $&rn"
  alter ibp{$grp} ac = 0
  alter ibn{$grp} ac = 0
  destroy all
end
echo "failed_checks = $badv"
.endc
