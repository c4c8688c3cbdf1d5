Residue OTA loop gain, amplification configuration

.include $ROOT/benches/residue_loop_rig.sp

* Residue OTA behind the loop-break probes
* Tian's method: series probes toward the OTA inputs and shunt injection
* there, two AC runs for each loop.
xota ota_inp ota_inn voutp voutn vref ibias vcm_in rst vdda 0 ota
vtp ota_inn xp dc 0 ac 0
vtn ota_inp xn dc 0 ac 0
itp 0 ota_inn dc 0 ac 0
itn 0 ota_inp dc 0 ac 0

* CM loop break across the CMFB-to-tail link, which is opened for AC
vtc xota.cmg xota.cmc dc 0 ac 0
itc 0 xota.cmg dc 0 ac 0

* Bias-loop break across the link from the reference resistor to the
* reference amplifier's input, also opened for AC
vtb xota.vfbg xota.vfb dc 0 ac 0
itb 0 xota.vfbg dc 0 ac 0

* vcm_in buffer loop break across the link from its output to its
* inverting input, also opened for AC
vtv xota.vcmf vcm_in dc 0 ac 0
itv 0 xota.vcmf dc 0 ac 0

.control
set num_threads=1
save xota.vfb xota.vfbg vtb#branch xota.vcmf vtv#branch vdda voutp voutn xp xn ota_inp ota_inn vcm_in xota.vbn vref xota.s xota.dn xota.dp xota.cmg xota.cmc vtp#branch vtn#branch vtc#branch

* Each AC run keeps its operating point in a plot of its own, which the
* lines after it read in place of a separate operating point. The first
* run at each point starts with no other plot, so without that plot the one
* before it is the constants.
option keepopinfo

* Links opened for AC
alter @r.xota.rlnk[resistance] = 1e15
alter @r.xota.rfbl[resistance] = 1e15
alter @r.xota.rvfl[resistance] = 1e15

* a failed operating point would fall back to the supply-at-zero state: flag it
set bad = 0
if $rig_ok = 0
  set bad = 1
end

* Operating points
* With the input common mode moved by -50 and +50 mV: -0.5 V differential
* output alone, for the headroom table. With it unmoved: the residue loop at
* -0.5, +0.5 and 0 V, zero last for the loop figures below.
foreach dcm -0.05 0.05 0
  alter vxcm dc = $dcm
  if $dcm = 0
    set targets = ( -0.5 0.5 0 )
  else
    set targets = ( -0.5 )
  end
  foreach target $targets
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

    * Tian's first run: series injection, over the whole sweep at 0 V and
    * at 10 Hz alone elsewhere, where only the low-frequency gain and
    * feedback factor are read
    alter vtp ac = 1
    alter vtn ac = -1
    alter itp ac = 0
    alter itn ac = 0
    alter vtc ac = 0
    alter itc ac = 0
    destroy all
    if $target = 0
      ac dec 20 10 10g
    else
      ac lin 1 10 10
    end
    set pv = $curplot
    let aol = (v(voutp) - v(voutn))/(v(ota_inn) - v(ota_inp))
    if $target = 0
      let adb = 20*log10(mag(aol[0]))
    else
      let adb = 20*log10(mag(aol))
    end

    * its operating point
    setplot previous
    strcmp noop $curplot const
    if $noop = 0
      echo "the AC run at $target V kept no operating point"
      set bad = 1
    end
    let vod = v(voutp) - v(voutn)
    set vodv = "$&vod"
    if $dcm = 0
      if v(vdda) < 1.5
        set bad = 1
      end
      let vocm = (v(voutp) + v(voutn))/2
      echo "op: vod $&vod vocm $&vocm xp $&v(xp) s $&v(xota.s) dn $&v(xota.dn) dp $&v(xota.dp)"
    end
    setplot $pv

    * headroom: Vds less Vdsat of the tail, input pair, cascodes and loads
    * (worse side of each pair), at -0.5 V, the worse side's swing; the gain
    * at +0.5 and 0 V is in the open-loop lines
    if $target = -0.5
      let m_tail = abs(@m.xota.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
      let m2 = abs(@m.xota.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmt2.msky130_fd_pr__nfet_01v8[vdsat])
      if m2 < m_tail
        let m_tail = m2
      end
      let m_pair = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let m2 = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if m2 < m_pair
        let m_pair = m2
      end
      let m_ncasc = abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])
      let m2 = abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])
      if m2 < m_ncasc
        let m_ncasc = m2
      end
      let m_pcasc = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let m2 = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if m2 < m_pcasc
        let m_pcasc = m2
      end
      let m_load = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat])
      let m2 = abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat])
      if m2 < m_load
        let m_load = m2
      end
      set mline = "$dcm  $vodv  $&m_tail  $&m_pair  $&m_ncasc  $&m_pcasc  $&m_load"
      set agv = "$&adb"
      if $dcm < 0
        set mline_low = "$mline"
        set ag_low = "$agv"
      end
      if $dcm = 0
        set mline_mid = "$mline"
        set ag_mid = "$agv"
      end
      if $dcm > 0
        set mline_high = "$mline"
        set ag_high = "$agv"
      end
    end

    * Tian's second run: shunt injection
    if $dcm = 0
      let v1 = (v(ota_inn) - v(ota_inp))/2
      let i1 = (i(vtp) - i(vtn))/2
      alter vtp ac = 0
      alter vtn ac = 0
      alter itp ac = 1
      alter itn ac = -1
      if $target = 0
        ac dec 20 10 10g
      else
        ac lin 1 10 10
      end
      let v2 = (v(ota_inn) - v(ota_inp))/2
      let i2 = (i(vtp) - i(vtn))/2
      let t = -1/(1 - 1/(2*({$pv}.i1*v2 - {$pv}.v1*i2) + {$pv}.v1 + i2))
      let tmag = mag(t)
      let tph = 180/pi*cph(t)
      let amag = mag({$pv}.aol)
      let adb = {$pv}.adb
      if $target = 0
        let bet = tmag[0]/amag[0]
      else
        let bet = tmag/amag
      end
      echo "open-loop gain at vod $vodv V: $&adb dB, feedback factor $&bet"
      set adb_{$target} = "$&adb"
    end
  end
end
echo "margins (V):  cm shift  vod   tail  pair  ncasc pcasc load, open-loop gain"
echo "margins (V):  $mline_low  gain $ag_low dB"
echo "margins (V):  $mline_mid  gain $ag_mid dB"
echo "margins (V):  $mline_high  gain $ag_high dB"

* phase margin and gain-bandwidth, at zero differential output
let fc = -1
let phc = -1000
let fu = -1
meas ac fc when tmag=1 fall=1
meas ac phc find tph when tmag=1 fall=1
meas ac fu when amag=1 fall=1
set pmv = -1
set gbwv = -1
if fc > 0
  let pm = 180 + phc
  set pmv = "$&pm"
end
if fu > 0
  let gbw = fu/1e6
  set gbwv = "$&gbw"
end
echo "residue loop: crossover $&fc Hz, phase margin $pmv deg, OTA unity gain $gbwv MHz"

* CM loop at zero differential output
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 0
alter itn ac = 0
alter vtc ac = 1
alter itc ac = 0
ac dec 20 10 10g
set pc = $curplot
let v1 = v(xota.cmg)
let i1 = i(vtc)
alter vtc ac = 0
alter itc ac = 1
ac dec 20 10 10g
let t = -1/(1 - 1/(2*({$pc}.i1*v(xota.cmg) - {$pc}.v1*i(vtc)) + {$pc}.v1 + i(vtc)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let fcc = -1
let phcc = -1000
meas ac fcc when tmag=1 fall=1
meas ac phcc find tph when tmag=1 fall=1
set cmpmv = -1
if fcc > 0
  let cmpm = 180 + phcc
  set cmpmv = "$&cmpm"
end
let tcm0 = tmag[0]
echo "CM loop: low-frequency loop gain $&tcm0, crossover $&fcc Hz, phase margin $cmpmv deg"

* Bias loop of the reference amplifier
alter vtc ac = 0
alter itc ac = 0
alter vtb ac = 1
alter itb ac = 0
ac dec 20 10 10g
set pb = $curplot
let v1 = v(xota.vfbg)
let i1 = i(vtb)
alter vtb ac = 0
alter itb ac = 1
ac dec 20 10 10g
let t = -1/(1 - 1/(2*({$pb}.i1*v(xota.vfbg) - {$pb}.v1*i(vtb)) + {$pb}.v1 + i(vtb)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let fcb = -1
let phcb = -1000
meas ac fcb when tmag=1 fall=1
meas ac phcb find tph when tmag=1 fall=1
set bpmv = -1
if fcb > 0
  let bpm = 180 + phcb
  set bpmv = "$&bpm"
end
let tb0 = 20*log10(tmag[0])
echo "bias loop: low-frequency loop gain $&tb0 dB, crossover $&fcb Hz, phase margin $bpmv deg"
alter itb ac = 0

* Loop of the vcm_in buffer
* In this state only its 1 pF and stage 2's top plates load vcm_in, the
* lightest load it sees, where its margin is least.
alter vtv ac = 1
alter itv ac = 0
ac dec 20 10 10g
set pv = $curplot
let v1 = v(xota.vcmf)
let i1 = i(vtv)
alter vtv ac = 0
alter itv ac = 1
ac dec 20 10 10g
let t = -1/(1 - 1/(2*({$pv}.i1*v(xota.vcmf) - {$pv}.v1*i(vtv)) + {$pv}.v1 + i(vtv)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let fcv = -1
let phcv = -1000
meas ac fcv when tmag=1 fall=1
meas ac phcv find tph when tmag=1 fall=1
set vpmv = -1
if fcv > 0
  let vpm = 180 + phcv
  set vpmv = "$&vpm"
end
let tv0 = 20*log10(tmag[0])
echo "vcm_in buffer loop: low-frequency loop gain $&tv0 dB, crossover $&fcv Hz, phase margin $vpmv deg"
alter itv ac = 0

* figures
let g1 = $adb_0.5
let g2 = $adb_-0.5
let g3 = $adb_0
let gmin = g1
if g2 < gmin
  let gmin = g2
end
if g3 < gmin
  let gmin = g3
end
set gminv = "$&gmin"
let pmx = $pmv
let cmpmx = $cmpmv
let bpmx = $bpmv
let vpmx = $vpmv
let gbwx = $gbwv
let badx = $bad
if badx > 0.5
  echo "operating point failed: no figures"
  let pmx = -1
  let cmpmx = -1
  let bpmx = -1
  let vpmx = -1
  let gbwx = -1
end
if pmx > 0
  echo "pm_deg = $pmv"
end
if cmpmx > 0
  echo "cm_pm_deg = $cmpmv"
end
if bpmx > 0
  echo "bias_pm_deg = $bpmv"
end
if vpmx > 0
  echo "buffer_pm_deg = $vpmv"
end
if badx < 0.5
  echo "dc_gain_db = $gminv"
end
if gbwx > 0
  echo "gbw_mhz = $gbwv"
end
.endc
.end
