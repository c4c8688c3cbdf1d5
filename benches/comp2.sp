Stage-2 comparator on the stage-2 DAC, last decision after a kicked search

* Search A ends on code 39 after a high decision, search B on code 89 after a
* low one. Each runs with the logic's frame timing: the top plates sample on
* the falling edge of trk2, comp2 strobes one cycle later and every cycle
* after, and each trial follows on the falling edge of its strobe.
.param T=8.333333n ta={2*T} tb={12*T} tend={19.5*T+0.3n}

* Supply, reference and bias current
vsup sup 0 {vdd}
rsup sup vdda 0.5
vrs nref 0 0.8
rref nref vref 10
iibias 0 ibias 10u

* Solver
* KLU needs a DC path at every node, and the OTA's CMFB node has none,
* so every node gets 1 Tohm to ground.
.options klu rshunt=1e12

* vcm_in from the OTA's bias network, OTA in reset
* Its inputs sit at vref, near the summing-node level.
xota nref nref ota_p ota_n vref ibias vcm_in vdda vdda 0 ota

* OTA outputs in amplification: 200 ohm closed-loop output resistance
* sel hands over from the residue of search A to that of search B while
* trk2 is high between them. The control block sets va and vb.
va va 0 0
vb vb 0 0
vsel sel 0 pwl(0 1 {ta+8.2*T} 1 {ta+8.2*T+1n} 0)
bop sop 0 v = v(nref) + 0.5*(v(sel)*v(va) + (1 - v(sel))*v(vb))
bon son 0 v = v(nref) - 0.5*(v(sel)*v(va) + (1 - v(sel))*v(vb))
rop sop voutp 200
ron son voutn 200

* Logic outputs with 100 ps edges, as from the bridges
vb6 b6 0 pwl(
+ 0 {vddd} 29.167n {vddd} 29.267n {0} 87.500n {0}
+ 87.600n {vddd}
+ )
vb5 b5 0 pwl(
+ 0 {0} 29.167n {0} 29.267n {vddd} 87.500n {vddd}
+ 87.600n {0} 112.500n {0} 112.600n {vddd} 120.833n {vddd}
+ 120.933n {0}
+ )
vb4 b4 0 pwl(
+ 0 {0} 37.500n {0} 37.600n {vddd} 45.833n {vddd}
+ 45.933n {0} 120.833n {0} 120.933n {vddd}
+ )
vb3 b3 0 pwl(
+ 0 {0} 45.833n {0} 45.933n {vddd} 54.167n {vddd}
+ 54.267n {0} 129.167n {0} 129.267n {vddd}
+ )
vb2 b2 0 pwl(
+ 0 {0} 54.167n {0} 54.267n {vddd} 87.500n {vddd}
+ 87.600n {0} 137.500n {0} 137.600n {vddd} 145.833n {vddd}
+ 145.933n {0}
+ )
vb1 b1 0 pwl(
+ 0 {0} 62.500n {0} 62.600n {vddd} 87.500n {vddd}
+ 87.600n {0} 145.833n {0} 145.933n {vddd} 154.167n {vddd}
+ 154.267n {0}
+ )
vb0 b0 0 pwl(
+ 0 {0} 70.833n {0} 70.933n {vddd} 87.500n {vddd}
+ 87.600n {0} 154.167n {0} 154.267n {vddd}
+ )
vtrk trk2 0 pwl(
+ 0 {vddd} 16.667n {vddd} 16.767n {0} 83.333n {0}
+ 83.433n {vddd} 100.000n {vddd} 100.100n {0}
+ )
vclk clk2 0 pwl(
+ 0 {0} 25.000n {0} 25.100n {vddd} 29.167n {vddd}
+ 29.267n {0} 33.333n {0} 33.433n {vddd} 37.500n {vddd}
+ 37.600n {0} 41.667n {0} 41.767n {vddd} 45.833n {vddd}
+ 45.933n {0} 50.000n {0} 50.100n {vddd} 54.167n {vddd}
+ 54.267n {0} 58.333n {0} 58.433n {vddd} 62.500n {vddd}
+ 62.600n {0} 66.667n {0} 66.767n {vddd} 70.833n {vddd}
+ 70.933n {0} 75.000n {0} 75.100n {vddd} 79.167n {vddd}
+ 79.267n {0} 108.333n {0} 108.433n {vddd} 112.500n {vddd}
+ 112.600n {0} 116.667n {0} 116.767n {vddd} 120.833n {vddd}
+ 120.933n {0} 125.000n {0} 125.100n {vddd} 129.167n {vddd}
+ 129.267n {0} 133.333n {0} 133.433n {vddd} 137.500n {vddd}
+ 137.600n {0} 141.667n {0} 141.767n {vddd} 145.833n {vddd}
+ 145.933n {0} 150.000n {0} 150.100n {vddd} 154.167n {vddd}
+ 154.267n {0} 158.333n {0} 158.433n {vddd} 162.500n {vddd}
+ 162.600n {0}
+ )

xdac voutp voutn vref vcm_in topp topn trk2 b6 b5 b4 b3 b2 b1 b0 vdda 0 cdac2
xdut topn topp clk2 cmp2 cmp2_b vdda 0 comp2

* Logic input loads
xlpn lp cmp2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpp lp cmp2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn ln cmp2_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlnp ln cmp2_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option noinit
save topp topn cmp2 sup
* results pass from each run's plot to the constants plot as strings; a
* failed measure leaves its sentinel in place and counts as a failure
setplot const
let t = 8.333333e-9
let lsb2 = 7*0.8/512
let bad = 0
let path_errors = 0

* searches and the decisions that they expect before their last one
compose code_a values 64 32 48 40 36 38 39
compose code_b values 64 96 80 88 92 90 89
compose want values 0 1 0 0 1 1 1 0 1 1 0 0
let ca = (code_a[6] - 64)*lsb2
let cb = (code_b[6] - 64)*lsb2

* bisection of each last decision
* The input stays within 0.9 of a step of the last trial level, so the
* earlier trials keep their expected decisions.
let w = 0.9*lsb2
let lo = -w*unitvec(2)
let hi = w*unitvec(2)
let dlo = 0*unitvec(2)
let dhi = 0*unitvec(2)
let seen_lo = 0*unitvec(2)
let seen_hi = 0*unitvec(2)
let wrong_max = 0
let step = 0
let vcm_top = 0
let kick_dm = 0
let kick_cm = 0

let iter = 0
while iter < 5
  let oa = 0.5*(lo[0] + hi[0])
  let ob = 0.5*(lo[1] + hi[1])
  let vav = ca + oa
  let vbv = cb + ob
  alter va dc = $&vav
  alter vb dc = $&vbv
  tran 20p 162.8n 0 0.5n

  * top plates 20 ps before each strobe, decision at its falling edge
  let n = length(time)
  let vh = 0.5*v(sup)[0]
  let vd = v(topn) - v(topp)
  let vc = 0.5*(v(topn) + v(topp))
  let pre = vector(14)
  let q = vector(14)
  let kd = 0
  let kc = 0
  let j = 0
  while j < 14
    let ts = 2*t + t*(j + 1) + 3*t*floor(j/7)
    let k = floor(mean(time le ts - 20e-12)*n + 0.5) - 1
    let pre[j] = vd[k] + (vd[k+1] - vd[k])*(ts - 20e-12 - time[k])/(time[k+1] - time[k])
    let k2 = floor(mean(time le ts + 0.5*t)*n + 0.5) - 1
    let q[j] = v(cmp2)[k2] gt vh
    let kcj = vecmax(abs(vc[k+1,k2] - vc[k]))
    if kcj gt kc
      let kc = kcj
    end
    if (j eq 6) or (j eq 13)
      let kdj = vecmax(abs(vd[k+1,k2] - pre[j]))
      if kdj gt kd
        let kd = kdj
      end
    end
    if j eq 0
      let vc0 = vc[k]
    end
    let j = j + 1
  end
  let pe = 0
  let pem = 0
  let j = 0
  while j < 12
    let jq = j + floor(j/6)
    if q[jq] ne want[j]
      let pe = pe + 1
      if abs(pre[jq]) gt pem
        let pem = abs(pre[jq])
      end
    end
    let j = j + 1
  end
  let qa = q[6]
  let qb = q[13]
  let da = pre[6]
  let db = pre[13]
  let st = 0.5*(abs(pre[0] - pre[6]) + abs(pre[7] - pre[13]))/25
  set s_r = ( $&pe $&qa $&qb $&da $&db $&st $&vc0 $&kd $&kc $&pem )
  setplot const
  let r = vector(10)
  let r[0] = -1
  let i = 0
  foreach rv $s_r
    let r[i] = $rv
    let i = i + 1
  end
  destroy all
  if (i ne 10) or (r[0] lt 0)
    echo "run $&iter: measure failed"
    let bad = bad + 1
  else
    let path_errors = path_errors + r[0]
    if r[9] gt wrong_max
      let wrong_max = r[9]
    end
    let ra = r[3]
    let rb = r[4]
    let rqa = r[1]
    let rqb = r[2]
    echo "run $&iter: A at $&oa V from its last trial, $&ra V at the top plates, decided $&rqa"
    echo "run $&iter: B at $&ob V from its last trial, $&rb V at the top plates, decided $&rqb"
    if r[1] gt 0.5
      let hi[0] = oa
      let dhi[0] = r[3]
      let seen_hi[0] = 1
    else
      let lo[0] = oa
      let dlo[0] = r[3]
      let seen_lo[0] = 1
    end
    if r[2] gt 0.5
      let hi[1] = ob
      let dhi[1] = r[4]
      let seen_hi[1] = 1
    else
      let lo[1] = ob
      let dlo[1] = r[4]
      let seen_lo[1] = 1
    end
    let step = r[5]
    let vcm_top = r[6]
    if r[7] gt kick_dm
      let kick_dm = r[7]
    end
    if r[8] gt kick_cm
      let kick_cm = r[8]
    end
  end
  let iter = iter + 1
end

* figures
* A trip point that the window does not bracket is taken as the last
* top-plate difference decided the wrong way, a lower bound on its size.
* So is any earlier decision of a search that went the wrong way.
let trip = vector(2)
let j = 0
while j < 2
  if seen_lo[j] and seen_hi[j]
    let trip[j] = 0.5*(dlo[j] + dhi[j])
  else
    echo "the window does not bracket the trip point of search $&j"
    if seen_lo[j]
      let trip[j] = dlo[j]
    else
      let trip[j] = dhi[j]
    end
  end
  let j = j + 1
end
let trip_a_mv = 1e3*trip[0]
let trip_b_mv = 1e3*trip[1]
let step_mv = 1e3*step
let kick_dm_mv = 1e3*kick_dm
let kick_cm_mv = 1e3*kick_cm
echo "trip_a_mv = $&trip_a_mv"
echo "trip_b_mv = $&trip_b_mv"
echo "step_mv = $&step_mv"
echo "kick_dm_mv = $&kick_dm_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "vcm_top = $&vcm_top"
echo "path_errors = $&path_errors"
if (bad eq 0) and (step gt 0)
  let worst = abs(trip_a_mv)
  if abs(trip_b_mv) gt worst
    let worst = abs(trip_b_mv)
  end
  if 1e3*wrong_max gt worst
    let worst = 1e3*wrong_max
  end
  let resolve_steps = worst/step_mv
  echo "resolve_steps = $&resolve_steps"
end
echo "failed_checks = $&bad"
.endc
.end
