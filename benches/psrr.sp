Residue OTA supply rejection, gain-of-8 configuration

.include $ROOT/benches/residue_loop_rig.sp
xota xn xp voutp voutn vref ibias vcm_in rst vdda 0 ota

.control
set num_threads=1
save voutp voutn xp xn vcm_in xota.vbn vref vdda

* The first AC run keeps its operating point in a plot of its own, which
* the checks read in place of a separate operating point; without that plot
* the one before the AC run is the constants.
option keepopinfo

* Supply to differential output at 1 MHz
alter vsup ac = 1
ac lin 1 1meg 1meg
let asup = mag(v(voutp) - v(voutn))
let asupcm = mag(v(voutp) + v(voutn))/2
set asupv = "$&asup"
set asupcmv = "$&asupcm"

* Operating point at the level that the rig's transient frame found
setplot previous
strcmp noop $curplot const
let vod = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn))/2
echo "op: vod $&vod vocm $&vocm vcm_in $&v(vcm_in) xp $&v(xp) vdda $&v(vdda)"
let opok = 1
if $noop = 0
  echo "the AC run kept no operating point"
  let opok = 0
end
if $rig_ok = 0
  let opok = 0
end
if v(vdda) < 1.5
  let opok = 0
end
if abs(vocm - 0.8) > 0.1
  let opok = 0
end
set opokv = "$&opok"

* vref to differential output at 1 MHz, referred to the converter input
* With code 63, vref drives 441 of the 448 sampling cells' share of the
* input, so the input-referred gain is this gain times 448/441.
alter vsup ac = 0
alter vrefs ac = 1
ac lin 1 1meg 1meg
let asig = mag(v(voutp) - v(voutn))*448/441
let asupd = $asupv
let psrr = 20*log10(asig/asupd)
echo "input-referred gain $&asig, supply to differential output $asupv, to common mode $asupcmv"

* Print no figure unless the loop is in its working point.
let opok = $opokv
if opok > 0.5 & asig > 6 & asig < 8
  echo "psrr_db = $&psrr"
else
  echo "operating point or gain out of range: no figure"
end
.endc
.end
