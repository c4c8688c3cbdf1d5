Stage-1 comparator offset

* input common mode and summing-node capacitance
.param vcm=0.7 cs=1.9p rbias=10meg
* supply ramp end, first strobe, clock period
.param tr=2n tclk=4n tper=8.3333n

* supply, ramped from zero
vsup vsup 0 pwl(0 0 {tr} {vdd})
rsup vsup vdda 0.5
vlog vlog 0 pwl(0 0 {tr} {vdd})

* clock: a preset strobe and the strobe under test, 100 ps edges through a logic inverter
vck0 ck0 0 pwl(0 {vdd} {tclk} {vdd} {tclk+0.1n} 0 {tclk+tper/2} 0 {tclk+tper/2+0.1n} {vdd}
+ {tclk+tper} {vdd} {tclk+tper+0.1n} 0)
xdn clk ck0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdp clk ck0 vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs: top plates biased through 10 Mohm, array bottom plates driven through 100 ohm
* the preset step st puts the inputs 60 mV low for the first strobe, past any
* point of the window, and returns them before the strobe under test
vbp bp 0 dc {vcm}
vbn bn 0 dc {vcm}
rbp bp inp {rbias}
rbn bn inn {rbias}
csp inp botp {cs}
csn inn botn {cs}
vst st 0 pwl(0 0 3.4n 0 3.5n 1 11n 1 11.1n 0)
ebp botp0 0 st 0 -30m
ebn botn0 0 st 0 30m
rbotp botp0 botp 100
rbotn botn0 botn 100

xdut inp inn clk outp outn vdda 0 comp1

* logic input loads
xlpn lp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpp lp outp vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlnp ln outn vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level sources for the control block
vhalf half 0 {vdd/2}
vcmset cmset 0 {vcm}

.control
set num_threads=1
option noinit
save inp outp
* results pass from each run's plot to the constants plot as strings; a
* failed measure leaves its sentinel in place and counts as a failure
setplot const
let vh = @vhalf[dc]
let vcm = @vcmset[dc]
let bad = 0

* bias correction, one pass
* the supply ramp couples into the floating inputs, so the bias moves
* until the inputs sit at vcm just before the first strobe
alter vbp dc = $&vcm
alter vbn dc = $&vcm
tran 10p 4n
meas tran vcs find v(inp) at=3.95n > /dev/null
set s_vcs = "$&vcs"
setplot const
let vcs = 1e3
let vcs = $s_vcs
if vcs gt 10
  echo "bias measure failed"
  let bad = bad + 1
  let vcs = vcm
end
let vcmb = 2*vcm - vcs
destroy all
echo "bias $&vcmb V for $&vcm V at the strobe"

* trip point after a low decision, nine halvings of a 51.2 mV window
let lo = -25.6m
let hi = 25.6m
let nhi = 0
let nlo = 0
let i = 0
while i < 9
  let vt = (lo+hi)/2
  let vpv = vcmb + vt/2
  let vnv = vcmb - vt/2
  alter vbp dc = $&vpv
  alter vbn dc = $&vnv
  tran 10p 16.3n
  meas tran pre find v(outp) at=12.2n > /dev/null
  meas tran fin find v(outp) at=16.2n > /dev/null
  set s_pre = "$&pre"
  set s_fin = "$&fin"
  setplot const
  let pre = 2*vh
  let fin = -1
  let pre = $s_pre
  let fin = $s_fin
  if (pre gt vh) or (fin lt -0.5)
    let bad = bad + 1
  end
  if fin gt vh
    let hi = vt
    let nhi = nhi + 1
  else
    let lo = vt
    let nlo = nlo + 1
  end
  echo "step $&i: $&vt V, preset decision $&pre V, decided $&fin V"
  destroy all
  let i = i + 1
end
if (nhi eq 0) or (nlo eq 0)
  echo "trip point outside the 25.6 mV window"
  let bad = bad + 1
end

* figures
if bad eq 0
  let offset_mv = 0.5e3*(lo+hi)
  let offset_abs_mv = abs(offset_mv)
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
end
echo "failed_checks = $&bad"
.endc
.end
