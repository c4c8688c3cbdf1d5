* Residue stage for the model: stage-1 ratios, residue loop, residue frames

* The circuit of benches/residue_loop_rig.sp: the extracted stage-1 array,
* its switch block, comp1, the OTA behind loop-break probes and cdac2 with
* comp2 as the OTA's load. Each bottom-plate net has a 0 V source between
* the array and the switch block, which the stage-1 ratios drive.
* The control block runs, in this order:
* 1. one transient of four 85 ns frames, one input each: track from 2 ns to
*    27 ns, code 32 with the dummy step, amplify from 35 ns to the frame's
*    end; the output difference goes to frames.txt;
* 2. the residue loop at +0.5, -0.5 and 0 V differential output, with the
*    summing-node level and CMFB step from the first frame, as loop.sp;
*    |T|, |A| and |T|/|A| at 0 V go to loop.txt;
* 3. the conversion state (trk1 and amp low, rst high, clk1 low): one AC
*    point for each bottom-plate group, driven differentially, and one
*    with a current into each summing node for their capacitance.

* Solver, as the rig: KLU, and gmin stepping straight away
.options klu noopiter

* Supply, reference and bias
vsup vsup 0 dc {vdd} ac 0
rsup vsup vdda 0.5
vrefs vrefs 0 dc 0.8 ac 0
rref vrefs vref 10
iibias 0 ibias dc 10u

* Input, one level a frame, changed before each tracking phase
* The DAC sits 12.5 mV up and the stage gives about 7 times the input less
* that: a 0.1 V and a 1.2 V step, then overdrive up and down.
.param tf=85n
.param vd1=0.029 vd2=0.2 vd3=0.5125 vd4=-0.4875
vinp vinp 0 pwl(0 {0.9+vd1/2} {tf+1n} {0.9+vd1/2} {tf+1.1n} {0.9+vd2/2}
+ {2*tf+1n} {0.9+vd2/2} {2*tf+1.1n} {0.9+vd3/2} {3*tf+1n} {0.9+vd3/2} {3*tf+1.1n} {0.9+vd4/2})
vinn vinn 0 pwl(0 {0.9-vd1/2} {tf+1n} {0.9-vd1/2} {tf+1.1n} {0.9-vd2/2}
+ {2*tf+1n} {0.9-vd2/2} {2*tf+1.1n} {0.9-vd3/2} {3*tf+1n} {0.9-vd3/2} {3*tf+1.1n} {0.9-vd4/2})

* Phases, one frame every tf
* Each frame starts in the conversion state with code 32 and the dummy step,
* tracks from 2 ns to 27 ns, converts to code 32 with the dummy step at
* 30 ns and amplifies from 35 ns to its end. The DC values hold
* amplification for the operating points of the loop, and so does the
* value at time zero for the frames' operating point: begun in reset, with
* the OTA's reset switch on the CMFB node, the choke on that node would
* keep the switch's operating-point current through the whole transient.
vtrk1 trk1 0 dc 0 pulse(0 {vdd} 2n 0.1n 0.1n 24.9n {tf})
vb15 b15 0 {vdd}
vb14 b14 0 0
vb13 b13 0 0
vb12 b12 0 0
vb11 b11 0 0
vb10 b10 0 0
vdmy dmy 0 dc {vdd} pulse({vdd} 0 2n 0.1n 0.1n 27.9n {tf})
vamp amp 0 dc {vdd} pulse({vdd} 0 0 0.1n 0.1n 34.8n {tf})
vrst rst 0 dc 0 pulse(0 {vdd} 0 0.1n 0.1n 34.8n {tf})
vclk1 clk1 0 0
vtrk2 trk2 0 {vdd}
vb2 b2x 0 0
vclk2 clk2 0 0

* Stage 1 with a drive source on each bottom-plate net
xarray xp xn apb5 apb4 apb3 apb2 apb1 apb0 apbd apbf anb5 anb4 anb3 anb2 anb1 anb0 anbd anbf 0
+ cdac1_array
vpb5 apb5 pb5 dc 0 ac 0
vpb4 apb4 pb4 dc 0 ac 0
vpb3 apb3 pb3 dc 0 ac 0
vpb2 apb2 pb2 dc 0 ac 0
vpb1 apb1 pb1 dc 0 ac 0
vpb0 apb0 pb0 dc 0 ac 0
vpbd apbd pbd dc 0 ac 0
vpbf apbf pbf dc 0 ac 0
vnb5 anb5 nb5 dc 0 ac 0
vnb4 anb4 nb4 dc 0 ac 0
vnb3 anb3 nb3 dc 0 ac 0
vnb2 anb2 nb2 dc 0 ac 0
vnb1 anb1 nb1 dc 0 ac 0
vnb0 anb0 nb0 dc 0 ac 0
vnbd anbd nbd dc 0 ac 0
vnbf anbf nbf dc 0 ac 0
xswitch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b15 b14 b13 b12 b11 b10 dmy amp vdda 0 cdac1_switch
xcomp1 xn xp clk1 cmp1 cmp1_b vdda 0 comp1

* OTA behind Tian's probes, as loop.sp
xota ota_inp ota_inn voutp voutn vref ibias vcm_in rst vdda 0 ota
vtp ota_inn xp dc 0 ac 0
vtn ota_inp xn dc 0 ac 0
itp 0 ota_inn dc 0 ac 0
itn 0 ota_inp dc 0 ac 0

* Summing-node injection for their capacitance
ixp 0 xp dc 0 ac 0
ixn 0 xn dc 0 ac 0

* Stage 2 as the OTA's load, tracking
xdac2 voutp voutn vref vcm_in topp topn trk2 b2x b2x b2x b2x b2x b2x b2x vdda 0 cdac2
xcomp2 topn topp clk2 cmp2 cmp2_b vdda 0 comp2

* Bench-only DC paths for the floating nodes, as the rig
* 1e12 H chokes: shorts at DC, open in AC and through the frames.
vxlevel xlevel 0 0.7
vxoff xoff 0 0
blxp lxp 0 v=v(xlevel)+0.12*(v(voutp)-v(vref))+v(xoff)/2
blxn lxn 0 v=v(xlevel)+0.12*(v(voutn)-v(vref))-v(xoff)/2
llxp xp lxp 1e12
llxn xn lxn 1e12
vcm0 ncm0 0 -0.1
blcm lcm 0 v=(v(voutp)+v(voutn))/2+v(ncm0)
lcm xota.cmc lcm 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
* Each AC run keeps its operating point in a plot of its own, which the
* lines after it read in place of a separate operating point. Each such run
* starts with no other plot, so without that plot the one before it is the
* constants.
option keepopinfo
let vddv = @vsup[dc]
set vddv = "$&vddv"
set bad = 0

* 1. Frames
save voutp voutn xp xn vcm_in vref xota.vbn
tran 0.2n 340n
let vod = v(voutp) - v(voutn)
wrdata frames.txt vod
echo "frame_period_s = 85e-9"
echo "amp_start_s = 35e-9"
* summing-node level and CMFB step, as the rig
let vbn0 = v(xota.vbn)
let vref0 = v(vref)
let step = vbn0[0] - vref0[0]
let xpl = -1
let xnl = -1
let vopl = -1
let vonl = -1
let vcml = -1
let vrefl = -1
meas tran vrefl find v(vref) at=84n
meas tran xpl find v(xp) at=84n
meas tran xnl find v(xn) at=84n
meas tran vopl find v(voutp) at=84n
meas tran vonl find v(voutn) at=84n
meas tran vcml find v(vcm_in) at=26n
let xmean = (xpl + xnl)/2
let level = xmean - 0.12*((vopl + vonl)/2 - vrefl)
let vocm = (vopl + vonl)/2
echo "frame 1: summing nodes $&xpl and $&xnl V, outputs $&vopl and $&vonl V, vcm_in $&vcml V"
if level > 0.5 & level < 1.2 & vcml > 0.5 & vrefl > 0.5
  set levelv = "$&level"
  set stepv = "$&step"
  echo "ota_vocm_v = $&vocm"
  echo "vref_v = $&vrefl"
  echo "vcm_in_v = $&vcml"
  echo "sum_level_v = $&level"
else
  echo "frame 1: summing-node level $&level V is out of range"
  set bad = 1
  set levelv = 0.7
  set stepv = -0.1
end
destroy all

* 2. Residue loop, as loop.sp
save voutp voutn ota_inn ota_inp vtp#branch vtn#branch vdda
alter vxlevel dc = $levelv
alter vcm0 dc = $stepv
foreach target 0.5 -0.5 0
  * At 0 V the offset and its correction are both zero, so that point
  * needs no operating point of its own before its AC run.
  let off = -0.12*$target
  set offv = "$&off"
  alter vxoff dc = $offv
  if $target ne 0
    op
    let vod = v(voutp) - v(voutn)
    if abs(vod) > 0.01
      let off2 = $offv*$target/vod
      set offv = "$&off2"
      alter vxoff dc = $offv
    end
  end
  destroy all
  alter vtp ac = 1
  alter vtn ac = -1
  alter itp ac = 0
  alter itn ac = 0
  if $target = 0
    ac dec 10 10 1g
  else
    ac dec 1 10 100
  end
  set pv = $curplot

  * its operating point
  setplot previous
  strcmp noop $curplot const
  if $noop = 0
    echo "the AC run at $target V kept no operating point"
    set bad = 1
  end
  let vod = v(voutp) - v(voutn)
  if v(vdda) < 1.5
    echo "operating point at $target V failed"
    set bad = 1
  end
  set vodv = "$&vod"
  setplot $pv
  let v1 = (v(ota_inn) - v(ota_inp))/2
  let i1 = (i(vtp) - i(vtn))/2
  let aol = (v(voutp) - v(voutn))/(v(ota_inn) - v(ota_inp))
  let amag = mag(aol)
  let a0 = amag[0]
  echo "residue loop at $vodv V: open-loop gain $&a0"
  set a0_{$target} = "$&a0"
  alter vtp ac = 0
  alter vtn ac = 0
  if $target = 0
    * Tian's second run: shunt injection
    alter itp ac = 1
    alter itn ac = -1
    ac dec 10 10 1g
    let v2 = (v(ota_inn) - v(ota_inp))/2
    let i2 = (i(vtp) - i(vtn))/2
    let t = -1/(1 - 1/(2*({$pv}.i1*v2 - {$pv}.v1*i2) + {$pv}.v1 + i2))
    let tmag = mag(t)
    let amag = mag({$pv}.aol)
    let bet = tmag/amag
    wrdata loop.txt tmag amag bet
    alter itp ac = 0
    alter itn ac = 0
  end
  destroy all
end
echo "ota_a0_p = $a0_0.5"
echo "ota_a0_m = $a0_-0.5"
echo "ota_a0_z = $a0_0"

* 3. Conversion state, stage-1 ratios at 1 MHz
save xp xn voutp voutn apb5 apb4 apb3 apb2 apb1 apb0 apbd apbf anb5 anb4 anb3 anb2 anb1 anb0 anbd anbf
alter vamp dc = 0
alter vrst dc = $vddv
alter vxoff dc = 0
foreach grp b5 b4 b3 b2 b1 b0 bd bf
  alter vp{$grp} ac = 1
  alter vn{$grp} ac = -1
  ac lin 1 1meg 1meg
  strcmp notfirst $grp b5
  if $notfirst = 0
    set pv = $curplot
    setplot previous
    strcmp noop $curplot const
    if $noop = 0
      echo "the AC run in the conversion state kept no operating point"
      set bad = 1
    end
    echo "conversion state: summing nodes $&v(xp) and $&v(xn) V, outputs $&v(voutp) and $&v(voutn) V"
    setplot $pv
  end
  let rp = real(v(xp)/v(ap{$grp}))
  let rn = real(v(xn)/v(an{$grp}))
  echo "s1_p_{$grp} = $&rp"
  echo "s1_n_{$grp} = $&rn"
  alter vp{$grp} ac = 0
  alter vn{$grp} ac = 0
  destroy all
end
alter ixp ac = 1u
alter ixn ac = -1u
ac lin 1 1meg 1meg
let ctp = imag(1e-6/v(xp))/(2*pi*1e6)
let ctn = imag(-1e-6/v(xn))/(2*pi*1e6)
echo "s1_ctotal_p_f = $&ctp"
echo "s1_ctotal_n_f = $&ctn"
echo "failed_checks = $bad"
.endc
