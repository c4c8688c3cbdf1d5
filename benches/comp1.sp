Stage-1 comparator bench

* input common mode and summing-node capacitance
.param vcm=0.7 cs=1.9p rbias=10meg
* overdrive past each trip point for the decision time, passed to the control lines
.param od=0.1m
vod od 0 dc {od}
* supply ramp end, first strobe, clock period
.param tr=2n tclk=4n tper=8.3333n

* supply, ramped from zero
vsup vsup 0 pwl(0 0 {tr} {vdd})
rsup vsup vdda 0.5
vlog vlog 0 pwl(0 0 {tr} {vdd})

* clock: two strobes with 100 ps edges through a logic inverter, the second held
vck0 ck0 0 pwl(0 {vdd} {tclk} {vdd} {tclk+0.1n} 0 {tclk+tper/2} 0 {tclk+tper/2+0.1n} {vdd}
+ {tclk+tper} {vdd} {tclk+tper+0.1n} 0)
xdn clk ck0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdp clk ck0 vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs: top plates biased through 10 Mohm, array bottom plates driven through 100 ohm
* the preset step st moves the bottom plates before the first strobe and back after it
vbp bp 0 dc {vcm}
vbn bn 0 dc {vcm}
rbp bp inp {rbias}
rbn bn inn {rbias}
csp inp botp {cs}
csn inn botn {cs}
vst st 0 pwl(0 0 3.4n 0 3.5n 1 11n 1 11.1n 0)
ebp botp0 0 st 0 0
ebn botn0 0 st 0 0
rbotp botp0 botp 100
rbotn botn0 botn 100

xdut inp inn clk outp outn vdda 0 comp1

* logic input loads
xlpn lp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpp lp outp vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlnp ln outn vlog vlog sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* noise copy: clock held high, pair drains held 0.2 V below the supply,
* output is the differential drain current through the holding sources
vnzs nzs 0 {vdd}
vnzi nzi 0 dc 0 ac 1
enzp nzp nzc nzi 0 0.5
enzn nzn nzc nzi 0 -0.5
vnzc nzc 0 {vcm}
xnz nzp nzn nzs nzop nzon nzs 0 comp1
vpinp nzd xnz.dp 0
vpinn nzd xnz.dn 0
vnzd nzd 0 {vdd-0.2}
hnz nzo 0 poly(2) vpinp vpinn 0 1k -1k

.control
set num_threads=1
option noinit
* results pass from each run's plot to the constants plot as strings; a failed
* measure leaves its string empty, the let fails and the sentinel set before it stays
setplot const
let vh = 0.5*@vnzs[dc]
let vcm = @vnzc[dc]
let od = @vod[dc]
let bad = 0

* bias correction
* the supply ramp couples into the floating inputs, so the bias moves
* until the inputs sit at vcm just before the first strobe
let vcmb = vcm
repeat 3
  alter vbp dc = $&vcmb
  alter vbn dc = $&vcmb
  tran 10p 4n
  meas tran vcs find v(inp) at=3.95n > /dev/null
  set s_vcs = "$&vcs"
  setplot const
  let vcs = vcm
  let vcs = $s_vcs
  let vcmb = vcmb + vcm - vcs
  destroy all
end
echo "bias $&vcmb V for $&vcm V at the strobe"

* coarse offset: one strobe after power-up
* the output latch powers up undecided, which shifts this first decision by up to 2 mV
let lo = -64.1m
let hi = 63.9m
repeat 12
  let vt = (lo+hi)/2
  let vpv = vcmb + vt/2
  let vnv = vcmb - vt/2
  alter vbp dc = $&vpv
  alter vbn dc = $&vnv
  tran 10p 8n
  meas tran op1 find v(outp) at=7.9n > /dev/null
  set s_op1 = "$&op1"
  setplot const
  let op1 = -1
  let op1 = $s_op1
  if op1 lt -0.5
    let bad = bad + 1
  end
  if op1 gt vh
    let hi = vt
  else
    let lo = vt
  end
  destroy all
end
let off0 = (lo+hi)/2
echo "coarse offset $&off0 V"

* trip point after a low decision: 10 mV preset below, then the strobe under test
alter @ebp[gain] = -5m
alter @ebn[gain] = 5m
let lo = off0 - 5m
let hi = off0 + 5m
repeat 11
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
  else
    let lo = vt
  end
  destroy all
end
let tripn = (lo+hi)/2

* trip point after a high decision: 10 mV preset above
alter @ebp[gain] = 5m
alter @ebn[gain] = -5m
let lo = off0 - 5m
let hi = off0 + 5m
repeat 11
  let vt = (lo+hi)/2
  let vpv = vcmb + vt/2
  let vnv = vcmb - vt/2
  alter vbp dc = $&vpv
  alter vbn dc = $&vnv
  tran 10p 16.3n
  meas tran pre find v(outn) at=12.2n > /dev/null
  meas tran fin find v(outn) at=16.2n > /dev/null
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
    let lo = vt
  else
    let hi = vt
  end
  destroy all
end
let tripp = (lo+hi)/2
echo "trip points $&tripn V after a low decision, $&tripp V after a high one"
if (abs(tripn-off0) gt 4.9m) or (abs(tripp-off0) gt 4.9m)
  echo "trip point search hit its 5 mV window"
  let bad = bad + 1
end

* decision time, outp rising; kickback, integration time and energy
let vpv = vcmb + (tripn+od)/2
let vnv = vcmb - (tripn+od)/2
alter vbp dc = $&vpv
alter vbn dc = $&vnv
alter @ebp[gain] = -5m
alter @ebn[gain] = 5m
tran 10p 16.3n
let vdi = v(inp)-v(inn)
let vci = 0.5*(v(inp)+v(inn))
let vdpn = 0.5*(v(xdut.dp)+v(xdut.dn))
let vti = 2*vh - 0.4
meas tran tdp trig v(clk) val=$&vh rise=1 td=11n targ v(outp) val=$&vh rise=1 td=11n > /dev/null
meas tran tint trig v(clk) val=$&vh rise=1 td=11n targ vdpn val=$&vti fall=1 td=11n > /dev/null
meas tran vd0 find vdi at=3.95n > /dev/null
meas tran vdmax max vdi from=4n to=8.9n > /dev/null
meas tran vdmin min vdi from=4n to=8.9n > /dev/null
meas tran vdres find vdi at=10.95n > /dev/null
meas tran vc0 find vci at=3.95n > /dev/null
meas tran vcmax max vci from=4n to=8.9n > /dev/null
meas tran vcmin min vci from=4n to=8.9n > /dev/null
meas tran vd2 find vdi at=12.3n > /dev/null
meas tran vd2max max vdi from=12.33n to=16.2n > /dev/null
meas tran vd2min min vdi from=12.33n to=16.2n > /dev/null
meas tran q1 integ i(vsup) from=3.9n to=12.2n > /dev/null
let vbd = v(botp)-v(botn)
meas tran vb1 find vbd at=3.35n > /dev/null
meas tran vb2 find vbd at=3.95n > /dev/null
meas tran vd1 find vdi at=3.35n > /dev/null
set s_tdp = "$&tdp"
set s_tint = "$&tint"
set s_k = ( $&vd0 $&vdmax $&vdmin $&vdres $&vc0 $&vcmax $&vcmin $&vd2 $&vd2max $&vd2min $&q1 $&vb1 $&vb2 $&vd1 )
setplot const
let tdp = -1
let tint = -1
let tdp = $s_tdp
let tint = $s_tint
let k = vector(14)
let j = 0
foreach kv $s_k
  let k[j] = $kv
  let j = j + 1
end
if j ne 14
  echo "kickback or energy measure failed"
  let bad = bad + 1
end
destroy all

* decision time, outn rising; then the clock is held high for the static current
let vpv = vcmb + (tripp-od)/2
let vnv = vcmb - (tripp-od)/2
alter vbp dc = $&vpv
alter vbn dc = $&vnv
alter @ebp[gain] = 5m
alter @ebn[gain] = -5m
tran 10p 30n
meas tran tdn trig v(clk) val=$&vh rise=1 td=11n targ v(outn) val=$&vh rise=1 td=11n > /dev/null
meas tran iq avg i(vsup) from=25n to=30n > /dev/null
set s_tdn = "$&tdn"
set s_iq = "$&iq"
setplot const
let tdn = -1
let iq = 1
let tdn = $s_tdn
let iq = $s_iq
destroy all

* noise of the integration phase: held-drain copy, integrator window of length tint
noise v(nzo) vnzi dec 50 1k 100g
setplot previous
let f = frequency
let n = length(f)
let x = pi*f*$s_tint
let s = inoise_spectrum^2*(sin(x)/x)^2
let sm = 0.5*(s[1,n-1] + s[0,n-2])*(f[1,n-1] - f[0,n-2])
let vn2 = mean(sm)*(n-1)
set s_vn2 = "$&vn2"
setplot const
let vn2 = -1
let vn2 = $s_vn2
destroy all

* figures
let offset_mv = 0.5e3*(tripn+tripp)
let hysteresis_mv = 1e3*(tripp-tripn)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
if (tdp gt 0) and (tdn gt 0)
  let delay_ns = 1e9*tdp
  if tdn gt tdp
    let delay_ns = 1e9*tdn
  end
  echo "delay_ns = $&delay_ns"
else
  echo "decision-time measure failed"
end
if j eq 14
  let kd = abs(k[1]-k[0])
  if abs(k[2]-k[0]) gt kd
    let kd = abs(k[2]-k[0])
  end
  if abs(k[8]-k[7]) gt kd
    let kd = abs(k[8]-k[7])
  end
  if abs(k[9]-k[7]) gt kd
    let kd = abs(k[9]-k[7])
  end
  let kc = abs(k[5]-k[4])
  if abs(k[6]-k[4]) gt kc
    let kc = abs(k[6]-k[4])
  end
  let kickback_mv = 1e3*kd
  let kick_cm_mv = 1e3*kc
  let kick_residual_uv = 1e6*(k[3]-k[0])
  let vcm_strobe = k[4]
  let energy_pj = -1e12*k[10]*2*vh
  let cin_ff = 1e15*@csp[capacitance]*((k[12]-k[11])/(k[0]-k[13]) - 1)
  echo "kickback_mv = $&kickback_mv"
  echo "kick_cm_mv = $&kick_cm_mv"
  echo "kick_residual_uv = $&kick_residual_uv"
  echo "vcm_strobe = $&vcm_strobe"
  echo "energy_pj = $&energy_pj"
  echo "cin_ff = $&cin_ff"
end
if (tint gt 0) and (vn2 gt 0)
  let tint_ps = 1e12*tint
  let noise_uv = 1e6*sqrt(vn2)
  echo "tint_ps = $&tint_ps"
  echo "noise_uv = $&noise_uv"
else
  echo "noise estimate failed"
end
if iq lt 0.5
  let static_na = -1e9*iq
  echo "static_na = $&static_na"
end
echo "failed_checks = $&bad"
.endc
.end
