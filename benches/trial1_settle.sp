Skorvi stage-1 trial settling

* Stage 1 with comp1 and the OTA inputs on its top plates, as in the top
* level, at a DC input near full scale. The stage tracks from power-up for
* 825 ns, as in the sampling bench, then runs the six trials that the SAR
* would run for this input, each held for two cycles so that it settles
* fully. trk1 and the bits come straight from sources with 100 ps edges,
* as the logic's ports drive them in the top level. vin = +0.78 sets one
* bit a trial; vin = -0.78 also clears the bit above in each trial.
* A trial's settling time runs from its port edge (trk1 for the first
* trial) to the last excursion of the top-plate difference, referred to the
* input, beyond 13 mV (settle_ns), the plan's budget for settling and
* kickback, or beyond 43 mV (settle_full_ns), what the stage-1 redundancy
* corrects (about 58 mV) less comp1's 15 mV offset budget. The control lines
* repeat t0 and thold.
.param vin=0.78
.param tramp=100n t0=825n thold={2*8.333333n}
.param up={vin > 0 ? 1 : 0}

* Supplies, reference and bias, ramped from zero
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdda 0.5
vrefsrc vref_src 0 pwl(0 0 {tramp} 0.8)
rref vref_src vref 10
iibias 0 ibias pwl(0 0 {tramp} 10u)

* Input, DC at 0.9 V common mode, 50 ohm a side
vsigp sigp 0 pwl(0 0 {tramp} {0.9 + vin/2})
vsign sign 0 pwl(0 0 {tramp} {0.9 - vin/2})
rsigp sigp vinp 50
rsign sign vinn 50

* Tracking ends at t0; trial i starts at t0 + i*thold
vtrk trk1 0 pwl(0 0 {tramp} {vddd} {t0-50p} {vddd} {t0+50p} 0)
vb5 b5 0 pwl(0 {vddd} {t0+thold-50p} {vddd} {t0+thold+50p} {up*vddd})
vb4 b4 0 pwl(0 0 {t0+thold-50p} 0 {t0+thold+50p} {vddd}
+ {t0+2*thold-50p} {vddd} {t0+2*thold+50p} {up*vddd})
vb3 b3 0 pwl(0 0 {t0+2*thold-50p} 0 {t0+2*thold+50p} {vddd}
+ {t0+3*thold-50p} {vddd} {t0+3*thold+50p} {up*vddd})
vb2 b2 0 pwl(0 0 {t0+3*thold-50p} 0 {t0+3*thold+50p} {vddd}
+ {t0+4*thold-50p} {vddd} {t0+4*thold+50p} {up*vddd})
vb1 b1 0 pwl(0 0 {t0+4*thold-50p} 0 {t0+4*thold+50p} {vddd}
+ {t0+5*thold-50p} {vddd} {t0+5*thold+50p} {up*vddd})
vb0 b0 0 pwl(0 0 {t0+5*thold-50p} 0 {t0+5*thold+50p} {vddd})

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

* KLU and the shunt as in the sampling bench: the run starts from zero.
.options klu rshunt=1e12

.control
set num_threads=1
save xp xn vdda
tran 20p 925n 0 20p uic

* Final level of each trial, 0.2 ns before the next edge, interpolated
echo "measuring final levels"
let t0 = 825e-9
let th = 2*8.333333e-9
let n = length(time)
let vd = v(xp) - v(xn)
let vf = vector(6)
let nfail = 0
let i = 0
while i < 6
  let tf = t0 + (i + 1)*th - 0.2e-9
  let k = floor(mean(time le tf)*n + 0.5) - 1
  if k < 1
    let nfail = nfail + 1
    let k = 1
  end
  let vf[i] = vd[k] + (vd[k+1] - vd[k])*(tf - time[k])/(time[k+1] - time[k])
  let i = i + 1
end

* Top-plate gain from the bit-4 trial, 0.4 V at the input either way
let gain_top = abs(vf[1] - vf[0])/0.4
if gain_top < 0.3
  echo "error: top-plate gain $&gain_top is too low for a stage-1 array"
  let nfail = nfail + 1
end

* Settling time of each trial, from its port edge
echo "measuring settling"
compose tol values 13e-3 43e-3
let st = vector(12)
let j = 0
while j < 2
  let thr = gain_top*tol[j]
  let i = 0
  while i < 6
    let ta = t0 + i*th
    let tb = t0 + (i + 1)*th - 0.2e-9
    let m = (time ge ta)*(time le tb)*(abs(vd - vf[i]) gt thr)
    let s = 1e9*(vecmax(m*time) - ta)
    if s < 0
      let s = 0
    end
    let st[6*j + i] = s
    let vfi = vf[i]
    let tolmv = 1000*tol[j]
    echo "trial $&i to $&tolmv mV: final $&vfi V, settled in $&s ns"
    let i = i + 1
  end
  let j = j + 1
end
let settle_first_ns = st[0]
let settle_ns = vecmax(st[1,5])
let settle_first_full_ns = st[6]
let settle_full_ns = vecmax(st[7,11])
let meas_failures = nfail

echo "gain_top = $&gain_top"
echo "settle_first_ns = $&settle_first_ns"
echo "settle_ns = $&settle_ns"
echo "settle_first_full_ns = $&settle_first_full_ns"
echo "settle_full_ns = $&settle_full_ns"
echo "meas_failures = $&meas_failures"
.endc
.end
