* Stage-1 sampling noise at the end of tracking
* The deck that runs this sets boot_p and boot_n, the bootstrap capacitors'
* levels at the end of tracking, cmfb_level, the OTA's CMFB node there, and
* inv_ratio, the summing-node level per volt of input in hold, all from the
* sampling transient at the same corner.

* Supplies, reference and bias
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdda 0.5
vrefsrc vref_src 0 0.8
rref vref_src vref 10
iibias 0 ibias 10u

* Input at mid-scale, 50 ohm a side
vcmin cm_src 0 0.9
vdiff vdiff 0 dc 0 ac 1
bsigp sigp 0 v = v(cm_src) + v(vdiff)/2
bsign sign 0 v = v(cm_src) - v(vdiff)/2
rsigp sigp vinp 50
rsign sign vinn 50

* Tracking through the two-inverter driver, bits low, OTA in reset
vtrk trk_src 0 {vddd}
xdrv1 trk_src trk_b vdda 0 cdac1_switch_inv
xdrv2 trk_b trk1 vdda 0 cdac1_switch_inv wn=0.84 wp=1.68
vlow blow 0 0
vrst rst 0 {vddd}

* Stage 1, comp1 and the OTA
xarray xp xn pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf 0 cdac1_array
xswitch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 blow blow blow blow blow blow blow blow vdda 0 cdac1_switch
xcomp1 xn xp blow cmp1 cmp1_b vdda 0 comp1
xota xn xp voutp voutn vref ibias vcm_in rst vdda 0 ota

* Bench-only DC paths for the floating nodes
* The bootstrap capacitors hold their charge through tracking and the CMFB
* node floats in reset. Each gets a 1e12 H choke to its transient level, a
* short at DC and open above 1 Hz.
bbootp nbootp 0 v = v(xswitch.xbootp.bot) + {boot_p}
lbootp xswitch.xbootp.top nbootp 1e12
bbootn nbootn 0 v = v(xswitch.xbootn.bot) + {boot_n}
lbootn xswitch.xbootn.top nbootn 1e12
vcmfb ncmfb 0 {cmfb_level}
lcmfb xota.cmc ncmfb 1e12

* Sampled charge in input volts
* The charge that the summing node keeps when its switch opens, over the
* sampling capacitance: summing node over the hold ratio less the bottom
* plates weighted by their cells (455 sample the input, the flip section's
* 64 sit on vref), differential.
bq q 0 v = {inv_ratio}*(v(xp)-v(xn))
+ - (224*(v(pb5)-v(nb5)) + 112*(v(pb4)-v(nb4)) + 56*(v(pb3)-v(nb3))
+ + 28*(v(pb2)-v(nb2)) + 14*(v(pb1)-v(nb1)) + 7*(v(pb0)-v(nb0))
+ + 7*(v(pbd)-v(nbd)) + 64*(v(pbf)-v(nbf)))/455

.options rshunt=1e12

.control
set num_threads=1
set filetype=ascii

* Tracking levels
op
let gate_drive = v(xswitch.gp) - v(vinp)
let top_level = (v(xp)+v(xn))/2
echo "track_gate_drive_v = $&gate_drive"
echo "track_top_level_v = $&top_level"
echo "track_vcm_in_v = $&v(vcm_in)"
destroy all

* Noise of the sampled charge
noise v(q) vdiff dec 10 1k 100g 1
setplot previous
write noise_track.raw
destroy all
.endc
