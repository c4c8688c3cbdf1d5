Residue OTA
===========

The residue amplifier of the stage-1 MDAC is a fully differential telescopic
cascode with its own bias network, a switched-capacitor CMFB and the
generator of ``vcm_in``, the level at which the stage-1 and stage-2 top plates
sample. It is one subcircuit, ``ota``, in ``spice/ota.sp``.

Design
------

**Core.** An ``nfet_01v8_lvt`` input pair (W 81, L 0.5, 90 uA a side, weak
inversion) drives standard-vt NMOS cascodes (W 90, L 1). The loads are
standard-vt PMOS (W 157.5, L 2) under lvt PMOS cascodes (W 157.5, L 1). The
tail is 18 units of the ibias unit: nine on the bias line ``vbn``, nine on
the CMFB node. With the CMFB node at ``vbn`` the tail carries exactly the
loads' 180 uA, so the outputs sit at their target. The first build had eight
load copies (80 uA a side) over a tail of 18 units, which left the outputs
11 to 25 mV below vref, room that the NMOS side could not spare at ff_hot,
and its residue settled to 1.02 mV at ss_hot on the extracted array (see
the note on the OTA at ff_hot). Every matched device is built from the same
finger width as its reference.

**Bias.** The 10 uA into ``ibias`` runs through a low-voltage cascode: a
19 kohm resistor from the pin to ``vbn``, a cascode gated by the pin, and the
unit (W 4, L 0.5) gated by ``vbn``. The unit's drain sits 0.15 to 0.19 V up,
where the tail fingers sit, so the tail copies it at the same drain voltage.
A second unit under the same kind of cascode feeds a copy of two load fingers
under two cascode fingers, which sets ``vbp``; the loads are nine such copies.
There is no self-biased loop, so there is no start-up circuit: everything
hangs from the bench current. The reference amplifier and the ``vcm_in``
buffer below close loops, but both are biased from ``vbn`` and have no
zero-current state.

**Reference current.** A small amplifier forces ``vref`` across a 160 kohm
``res_high_po`` resistor (5 uA; Miller-compensated, crossover 2 to 3 MHz).
The loop bench breaks its loop at ``rfbl``, a 0.3 ohm ``res_generic_m1``
link between the resistor and the amplifier's input. Mirrors of that current
feed the ``vcm_in`` string (20 uA), the PMOS cascode bias (5 uA branches)
and the NMOS cascode bias (5 uA). Every resistor drop in the signal path's
bias is therefore a resistor ratio times ``vref`` and does not follow the
resistor corner (plus or minus 15 %).

**vcm_in.** A string runs from its top ``vcmr`` down to a replica of two
input-pair fingers at the pair's current density, with a 0.15 V resistor
under it for tail room. The replica gate ``vgr`` is where the summing nodes
should sit in amplification; ``vcmr`` sits 0.40 V above it, the sampling
shift (448/(512 + Cp/Cu) of the 0.5 V fall from the 0.9 V input common mode
to the 0.4 V DAC common mode). So the summing-node level follows Vgs of the
pair at every corner, and the input-pair and cascode drains follow it. A
five-transistor buffer (``nfet_01v8_lvt`` pair, lvt PMOS mirror, 80 uA)
copies ``vcmr`` onto ``vcm_in``, which carries 1 pF. The stage-1 top plates
(4.2 pF) hang on ``vcm_in`` while they track and in reset, and the buffer
restores the charge that they bring back within the 25 ns of tracking; on
the string alone (30 kohm) each conversion kept 70 % of the last one's error
(note on the vcm_in creep). The buffer's loop is broken in the loop bench at
``rvfl``, a 0.3 ohm link between its output and its inverting input.

**Cascode biases.** The NMOS cascode gate ``vcn`` hangs 31 mV below
``vcm_in`` on 6.2 kohm carrying 5 uA. It is not a tap of the string: the
cascode gates (about 1 pF) take the OTA's reset and amplification edges, and
on the string each kick reached ``vcm_in`` through the buffer. The PMOS
cascode gate ``vcp`` is set by a replica chain: a 56 kohm resistor drops
0.28 V below ``vdda`` at 5 uA, a cascode finger at the cascode's density sits
under it (``vcpr``), and an ``nfet_01v8_lvt`` diode one Vgs above it drives
the gate of an identical follower, whose source is ``vcp``. The loads get the
same drain room at every corner and any extra supply goes to the cascodes.
The follower moves the cascode gates and their 1 pF of decoupling (to vssa,
so that it pulls them up from below after power-up) within a few tens of
nanoseconds; the first build's 2.5 uA replica took about a microsecond (note
on the wake-up).

**CMFB.** Two 15 fF sense caps join the outputs at ``cmc``, which drives the
nine controlled tail units. Two 45 fF refresh caps sit between ``vref`` and
``vbn`` while ``rst`` is high and across the sense caps while ``rst`` is low.
In reset both outputs are also set to ``vref`` and ``cmc`` to ``vbn``, so the
sense caps start every conversion at the refresh level too: the CM loop
carries no error from one conversion into the next, and nothing that the
supply ramp left on the caps survives the first reset. In amplification each
output sees 60 fF to ``cmc``. All its switches are lvt transmission gates
(n 1/0.15, p 2/0.35, 14.5 kohm worst at ss_cold over 0.4 to 1.3 V). A 0.3 ohm
``res_generic_m1`` link joins ``cmc`` to the tail gates ``cmg``; it is there
so that the loop bench can break the CM loop.

**Reset.** While ``rst`` is high an lvt transmission gate (n 2/0.15, p 4/0.35,
6.3 kohm worst at ss_cold over 0.4 to 1.3 V) shorts the outputs. ``rst`` sees
one minimum inverter; a second inverter makes the other phase.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``inp``, ``inn``
     - in
     - Summing nodes. The top level takes ``xn`` on ``inp`` and ``xp`` on ``inn``.
   * - ``outp``, ``outn``
     - out
     - Residue, common mode near ``vref``; 20 fF wire estimate included
   * - ``vref``
     - in
     - 0.8 V: CMFB target and the reference current's voltage
   * - ``ibias``
     - in
     - 10 uA sunk to ``vssa``; the pin sits at 0.83 to 0.97 V
   * - ``vcm_in``
     - out
     - Top-plate sampling level, 1.05 to 1.17 V, 1 pF on chip
   * - ``rst``
     - in
     - High: outputs shorted, CMFB refresh. Low: amplification.
   * - ``vdda``, ``vssa``
     - supply
     - 1.62 to 1.98 V

Levels in amplification
-----------------------

From the loop bench's operating point at -0.5 V differential output in run A
(README), schematic OTA on the extracted array. The summing-node level comes
from the rig's transient frame at each corner (see Benches). With ``vcm_in``
buffered, the rig's frame no longer pulls ``vcm_in`` down while the top
plates charge, and the summing nodes sit 30 to 60 mV higher than the first
build's rig reported; the converter's own frames always had them there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Summing nodes
     - Outputs (CM)
     - Tail node
   * - tt
     - 0.744 V
     - 0.799 V
     - 0.169 V
   * - ss_hot
     - 0.707 V
     - 0.802 V
     - 0.152 V
   * - ss_cold
     - 0.774 V
     - 0.800 V
     - 0.140 V
   * - ff_hot
     - 0.717 V
     - 0.796 V
     - 0.201 V

The pair's Vgs in amplification is 0.51 V at ff_hot and 0.63 V at ss_cold in
this kit (lvt threshold 0.41 to 0.67 V at L 0.15 and zero back bias).

Headroom
--------

Vds less Vdsat (BSIM's vdsat) of the worse device of each pair, and the
open-loop gain, in the amplification configuration with the input common
mode moved by -50, 0 and +50 mV: the loop bench's ``margins`` lines in run A,
schematic. All columns are at -0.5 V differential output, where the cascodes
are tightest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input CM
     - Tail
     - Input pair
     - NMOS cascode
     - PMOS cascode
     - PMOS load
     - Gain
   * - tt
     - -50 mV
     - 0.021 V
     - 0.134 V
     - 0.116 V
     - 0.270 V
     - 0.162 V
     - 70.9 dB
   * - tt
     - 0
     - 0.066 V
     - 0.092 V
     - 0.110 V
     - 0.276 V
     - 0.162 V
     - 68.5 dB
   * - tt
     - +50 mV
     - 0.107 V
     - 0.050 V
     - 0.107 V
     - 0.279 V
     - 0.162 V
     - 64.1 dB
   * - ss_hot
     - -50 mV
     - -0.030 V
     - 0.126 V
     - 0.110 V
     - 0.068 V
     - 0.122 V
     - 65.9 dB
   * - ss_hot
     - 0
     - 0.020 V
     - 0.085 V
     - 0.094 V
     - 0.083 V
     - 0.123 V
     - 64.0 dB
   * - ss_hot
     - +50 mV
     - 0.062 V
     - 0.043 V
     - 0.088 V
     - 0.089 V
     - 0.123 V
     - 60.0 dB
   * - ss_cold
     - -50 mV
     - 0.012 V
     - 0.177 V
     - 0.140 V
     - 0.156 V
     - 0.144 V
     - 72.9 dB
   * - ss_cold
     - 0
     - 0.057 V
     - 0.135 V
     - 0.133 V
     - 0.163 V
     - 0.144 V
     - 71.6 dB
   * - ss_cold
     - +50 mV
     - 0.099 V
     - 0.093 V
     - 0.130 V
     - 0.167 V
     - 0.144 V
     - 69.6 dB
   * - ff_hot
     - -50 mV
     - 0.032 V
     - 0.083 V
     - 0.090 V
     - 0.354 V
     - 0.208 V
     - 65.8 dB
   * - ff_hot
     - 0
     - 0.073 V
     - 0.041 V
     - 0.085 V
     - 0.359 V
     - 0.208 V
     - 60.7 dB
   * - ff_hot
     - +50 mV
     - 0.112 V
     - -0.001 V
     - 0.082 V
     - 0.362 V
     - 0.208 V
     - 51.9 dB

The tail is deliberately left near its saturation edge: its output
resistance only sets common-mode rejection, and every millivolt taken from it
goes to the input pair, whose output resistance sets the gain. With the input
common mode 50 mV low the tail is 30 mV into triode at ss_hot and the gain is
still 65.9 dB; the CM loop keeps the output common mode. At the nominal
common mode the input pair keeps only 41 mV at ff_hot, where the gain is
60.7 dB against the row's 60; with it 50 mV high the pair reaches the edge of
triode at ff_hot and the gain falls to 51.9 dB (60.0 dB at ss_hot), below the
60 dB that the design review asks for across the output range. The row
``ota_dc_gain`` judges the nominal common mode only, so this shortfall is not
gated. The PMOS cascodes keep 68 mV at ss_hot: the follower sets ``vcp``
about 50 mV below the first build's replica there.

Results
-------

The loop, psrr and start-up rows come from run A (README), in which the
benches load the OTA with the extracted stage-1 array, its switch block and
cdac2 (schematics), and the other rows from the runs named in them. The GBW
target of 230 MHz is this note's plan, not a row of the specification;
ss_hot falls short of it at 220 MHz with 89.8 degrees of margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Target
   * - Residue-loop phase margin
     - loop, ``pm_deg``
     - 87.8 deg
     - 89.8 deg
     - 92.3 deg
     - 87.6 deg
     - 55 deg
   * - CM-loop phase margin
     - loop, ``cm_pm_deg``
     - 83.0 deg
     - 84.3 deg
     - 74.7 deg
     - 83.4 deg
     - 45 deg
   * - Reference-amplifier loop phase margin
     - loop, ``bias_pm_deg``
     - 63.1 deg
     - 65.9 deg
     - 69.7 deg
     - 59.1 deg
     - 55 deg
   * - ``vcm_in`` buffer loop phase margin
     - loop, ``buffer_pm_deg``
     - 85.9 deg
     - 88.8 deg
     - 85.8 deg
     - 87.3 deg
     - 55 deg
   * - DC gain, lowest of -0.5, 0, +0.5 V out
     - loop, ``dc_gain_db``
     - 68.5 dB
     - 64.0 dB
     - 71.6 dB
     - 60.7 dB
     - 60 dB
   * - GBW into the real load
     - loop, ``gbw_mhz``
     - 284 MHz
     - 220 MHz
     - 360 MHz
     - 251 MHz
     - 230 MHz
   * - Residue-loop crossover
     - loop
     - 29.8 MHz
     - 23.4 MHz
     - 36.8 MHz
     - 24.7 MHz
     -
   * - Feedback factor at 10 Hz
     - loop
     - 0.076
     - 0.086
     - 0.083
     - 0.070
     -
   * - Supply rejection at 1 MHz, worst of 20 samples
     - psrr, ``psrr_db``
     - 74.2 dB
     - 72.5 dB
     - 77.2 dB
     - 63.3 dB
     - 40 dB
   * - Largest bias-node distance from settled, fourth conversion, 10 samples
     - startup, ``worst_error_mv``
     - 2.41 mV
     - 1.49 mV
     - 1.88 mV
     - 0.43 mV
     - 8 mV
   * - Power from vdda, amplification, ibias included, first build at 80 uA a side (not rerun)
     - scratch operating point
     - 0.386 mW
     - 0.340 mW
     - 0.344 mW
     - 0.431 mW
     - 0.4 mW at tt
   * - Error 45 ns after a 0.4 V residue step, first build (not rerun)
     - scratch transient
     - 0.006 mV
     - 0.081 mV
     - 0.005 mV
     - 0.011 mV
     - 1 mV

The power is the bench supply current times ``vdd`` with the OTA in
amplification; 16 to 20 uW of it is the 10 uA bench current into ``ibias``.
The settling figure came from a transient of an earlier loop bench, no longer
in the project, with a 28.6 mV differential input on the sampled bottom
plates and the twelfth amplification held for 400 ns: it is the output 45 ns
into amplification less the output 390 ns into it (the final residue is 0.398
to 0.399 V). Both are one-off checks outside the repository; the residue
bench is the one that judges settling.

The feedback factor is the loop gain over the open-loop gain at 10 Hz. It
includes the input pair's Miller capacitance, which is large at low frequency:
one OTA input is 0.96 pF at 10 Hz and 0.23 pF from 1 MHz to 100 MHz at tt
(0.61 pF and 0.22 pF at ff_hot; scratch AC run). Near the crossover the
feedback factor is therefore about 0.11. At +/-0.5 V output the static loop
gain, open-loop gain times the feedback factor at 10 Hz, is 113 at ff_hot, 126
at ss_hot, 206 at tt and 303 at ss_cold. The residue bench measures the
closed-loop gain itself.

Benches
-------

``benches/residue_loop_rig.sp`` holds the amplification configuration with
the real blocks: ``cdac1_array`` with ``cdac1_switch`` in amplification at
code 63 with the dummy step applied, ``cdac2`` tracking as the load, and the
bench supply, reference and ``ibias``. The floating summing nodes and the
CMFB node get their DC level through 1e12 H chokes from bench sources, which
are shorts at DC and open in the AC sweep and the transient. Before the
bench's own lines, the rig runs one frame as a transient from the operating
point (tracking from 2 to 27 ns, code 32 with the dummy step, amplification
from 35 ns) and sets the summing-node level from the summing nodes at 84 ns,
less 0.12 of the output common mode's distance from vref; it prints the
``rig:`` lines, and a failed measure or a level outside 0.5 to 1.2 V leaves
the bench without figures. It uses KLU, without which the operating point
stalled at ss_hot.

``benches/loop.sp`` breaks the residue loop at the OTA inputs and measures it
by Tian's method with differential probes; the CM loop is broken at ``rlnk``
(altered open) with a probe between ``cmc`` and ``cmg``. It sets the output
to -0.5, 0 and +0.5 V differential with an offset source in the level path
and prints ``pm_deg``, ``cm_pm_deg``, ``dc_gain_db`` (lowest of the three) and
``gbw_mhz``, and the headroom table above. The reference amplifier's loop is
broken at ``rfbl`` the same way and gives ``bias_pm_deg``. It prints no figure if an
operating point falls back to the supply-at-zero state.

``benches/psrr.sp`` uses the same rig and runs two AC points at 1 MHz, one
with 1 V on the bench supply and one with 1 V on ``vref``, which reaches the
output with the input-referred gain of the sampled cells; it prints no
figure unless the operating point and that gain are in range. Both decks are
in ``signoff/skorvi.toml``; their run times are in the README.

Every AC run computes its own operating point by gmin stepping, several to
tens of seconds each, so both decks set ngspice's ``keepopinfo`` and read the
operating point, its checks and the headroom table's devices from the AC run
that needs it rather than from a separate ``op``. A separate ``op`` runs only
where the offset for +0.5 or -0.5 V needs correcting before the AC run. The
headroom table's middle row shares the residue loop's -0.5 V point, and
only the 0 V point, whose crossover and phase the figures read, is swept;
the others run at 10 Hz alone.

Start-up and the other phases
-----------------------------

The converter releases reset as the supplies come up, and its fourth
conversion is the first valid one; it samples 517 ns after a 100 ns supply
ramp from zero starts. ``benches/startup.sp`` runs the OTA alone from a zero
supply, loaded by a replica of stage 1's array and stage 2's input built
from the kit's devices, under the logic's phases, and reads each bias node
and the output common mode in that conversion and in the 14th; the project
row ``bias_start`` holds the largest distance within 8 mV at every corner in
10 mismatch samples each. In run A (README) the largest was 2.41 mV at tt,
1.49 mV at ss_hot, 1.88 mV at ss_cold and 0.43 mV at ff_hot, ``vcm_in`` or
the output common mode in every case. A node that moves by more than 0.5 mV
between the last two frames makes the run print no figure.

Before the wake-up repair, the same reading on the residue stage gave
287 mV on ``vcp`` and 203 mV on ``vcm_in`` at ss_hot in the fourth
conversion (note on the wake-up).

While the stage tracks, the OTA inputs sit at ``vcm_in``: the input pair goes
into triode, the tail node rises to 0.33 to 0.34 V and the shorted outputs'
common mode dips to 0.75 to 0.78 V; during conversion it sits at 0.83 to
0.84 V. The refresh caps are on ``vref`` and ``vbn`` at that time; only the
sense caps see the outputs.

Not done
--------

- No layout, no extraction. An extracted netlist has no ``rlnk``, ``rfbl``
  or ``rvfl`` element, so the loop bench will need other break points then.
- No noise analysis, no mismatch in the loop bench, no supply rejection at
  other frequencies than 1 MHz.
- The OTA and its bias draw about 0.6 mW at tt since the wake-up repair,
  against the plan's 0.4 mW; the converter's 0.701 mW stays within the
  specification's 0.8 mW. The split by block was not measured again.
- The first build's power, settling and input-capacitance figures above
  were one-off runs outside the repository and were not rerun.
- The residue bench's output rings from step to step by about 0.25 mV at
  ff_hot under trapezoidal integration (the CMFB's switched caps have time
  constants far below the 1 ns step); with gear integration the settling
  figure there reads 0.28 mV instead of 0.55 mV. The benches keep the
  trapezoidal rule, so the row carries that ringing.
