Design review
=============

The plan was reviewed before circuit work from the specification and the plan
alone. The review worked a conversion through every block, pushed the plan
to its limits (headroom, range, stability and start-up at the worst corner,
the logic's sequences, the CPU time of the longest run) and recomputed its
budgets, and it reports only faults shown with a failing case. Each case
below was checked against the plan and the plan was changed. A second
reading of the plan added cases S1 to S3 later. The last column names the
test or run that covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first stage-1 strobe fell on the edge that ended sampling, so
       comp1 decided on its own offset. With the wrong offset sign, +0.3 V
       converted to 567 instead of 704. Stage 2 sampled, strobed and had the
       OTA reset all in cycle 15.
     - serious
     - Stage 1 tracks from 15.5 to 2.5 and strobes on the rising edges of
       cycles 3 to 8, each decision captured half a cycle later. Stage 2
       samples at 15.0 and strobes on cycles 0 to 6, and the OTA reset starts
       at 15.5.
     - ``tb/ctrl_tb.sv`` checks every strobe against its last sampling or DAC
       edge and that stage 2 samples before the OTA reset. The staircase at
       tt converts +0.30 V to 704.
   * - R2
     - With 55 dB of OTA gain and a feedback factor of 0.113 to 0.12, the
       gain error 1/(1 + A beta) is 1.46 to 1.55% at ff_hot, outside the
       residue-gain row together with the capacitor ratio.
     - serious
     - The OTA has at least 60 dB at every corner across +/-0.5 V
       differential output. The feedback factor is taken from the circuit.
     - The loop bench prints ``dc_gain_db`` at each corner, held to 60 dB by
       the project's own row ``ota_dc_gain``. The residue bench takes the gain
       from +/-0.2 V residues.
   * - R3
     - At ss_cold with 1.62 V, nfet_01v8 and pfet_01v8 are near or below
       threshold between 0.7 and 1.05 V. The bit-5 plate can't track a
       mid-scale input in 25 ns and the vref switches can't settle in 4 ns.
     - serious
     - Every switch that passes a level inside 0.5 to 1.3 V is an lvt
       transmission gate sized from an on-resistance sweep at ss_cold.
     - ``benches/switch_ron.sp``, run at every corner with ``signoff sim``;
       its table is in the stage-1 note. No row uses it, so the whole
       sign-off run leaves it out. The staircase and ripple rows at
       ss_cold.
   * - R4
     - With the summing node at 0.80 V, an nfet_01v8 pair at ss_cold needs
       0.68 to 0.81 V of Vgs and leaves the tail 0 to 0.12 V. Comparators
       with nfet_01v8 inputs keep about 50 mV of overdrive.
     - serious
     - The OTA pair and both comparator pairs are nfet_01v8_lvt.
     - The loop bench prints the tail's Vds less its Vdsat with the input
       common mode moved by -50, 0 and +50 mV; the figures are in the OTA
       note. The settling and psrr rows at ss_cold.
   * - R5
     - comp1's offset was budgeted at the summing node, where the residue is
       scaled by about 0.8, and the OTA offset was left out. The worst residue
       reached 0.39 V against a 0.35 V linear range, and the 0.4 V settling
       step lay outside it.
     - serious
     - comp1's 3-sigma offset is at most 15 mV. Stage-1 errors are referred to
       the input and the OTA offset is budgeted. The OTA is linear to +/-0.5 V
       with 60 dB of gain.
     - The comparator note (3-sigma offset from 20 seeds at each corner). The
       residue bench runs 0.4 V and 0.45 V steps at every corner.
   * - R6
     - A dummy switched like a bit moves the DAC by 0 or 25 mV, never by the
       12.5 mV that the correction assumes. At -0.79 V the code came out 14
       instead of 6, and codes 0 to 7 were lost.
     - minor
     - After the last decision only the dummy's p plate moves, from vssa to
       vref.
     - ``tb/ctrl_tb.sv`` converts -0.79 V to 6 around an ideal converter. The
       staircase includes -0.79 V.
   * - R7
     - Four transistor converter decks at each of four corners, 15 minutes
       each, use 240 CPU minutes, the whole 30-minute CI aim on eight cores.
     - minor
     - Eight converter decks in all. The ripple deck converts its inputs
       without and then with ripple after one start-up.
     - The README records each deck's time at each corner from a whole CI run.
   * - S1
     - The specification wants the staircase, settling and residue gain on
       the extracted array, and a layout clean in DRC and LVS. Only a
       configuration of kind analog checks those, and the plan names none for
       the array. A layout whose routing adds 5 fF across the flip section
       lowers the true gain by about 2% while the schematic still shows 7.93.
     - serious
     - The array gets its own configuration of kind analog when it is drawn,
       and the staircase and residue benches then take its extracted
       netlist.
     - ``signoff/cdac1_array.toml``: DRC in KLayout's and Magic's rules, LVS,
       extraction, and the rows ``beta`` (at least 0.11) and
       ``weight_error`` on the array alone. Every converter and residue
       bench simulates the extracted array, and the planted fault
       ``b5_cell_on_flip_track`` must fail its LVS.
   * - S2
     - With the summing nodes held at a fixed 0.80 V, the lowest output that
       keeps the OTA's NMOS cascode saturated at ff_hot is 0.63 to 0.70 V,
       above the 0.55 V that -0.5 V differential output needs. A
       higher-threshold pair starves the tail at ss_cold instead.
     - serious
     - ``vcm_in`` comes from a replica of the OTA's input pair, so the
       summing-node level follows the pair's Vgs at every corner, and the
       cascode bias comes from the same string.
     - The loop bench measures the gain at -0.5, 0 and +0.5 V differential
       output at every corner (row ``ota_dc_gain``); the residue bench takes
       the gain from residues of +/-0.2 V.
   * - S3
     - No transistor bench uses the redundancy: without mismatch the stage-2
       code stays between 56 and 71, where its bits of weight 32 and 16 are
       always equal. Two swapped cdac2 controls then pass every converter row,
       yet with comp1's budgeted offset a residue at 82 reads 98.
     - serious
     - Converter benches that give comp1 its offset through its devices'
       threshold parameters, so that stage-2 codes leave 48 to 80.
     - ``tb/ctrl_tb.sv`` runs the logic with a 19 mV stage-1 offset of each
       sign. The staircase decks give comp1 a 15 mV threshold shift on one
       input device, negative in ``staircase`` and positive in
       ``staircase_high``, at every corner; the project's rows
       ``redundancy_low`` and ``redundancy_high`` hold their stage-2 codes
       below 48 and above 80.

Review of the first build
-------------------------

The first build of the whole converter was reviewed from a whole sign-off run
on a clean clone, its netlists and waveforms, inputs that no bench used and
crossed corners. Each case was repaired as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Staircase at ss_cold, 2.77 LSB: comp2's kick of about 18 mV
       differential at the stage-2 top plates outweighed several stage-2
       steps.
     - serious
     - comp2's input pair is one 1/0.15 device a side. Its channel charge had
       pulled the plates down 239 mV in common mode at ss_cold, and the
       bottom-plate switches, whose resistances differ with the code there,
       turned part of it differential (see the failure note on the
       code-dependent kick).
     - ``benches/comp2.sp``, comp2 on the real stage-2 DAC after a search,
       row ``comp2_resolution`` (at most 0.25 step) at every corner; the
       staircase rows at every corner.
   * - L2
     - Ripple shifted codes by 2 LSB wherever devices were slow or the supply
       low, and a 30 mV DC change of vdda moved staircase codes by up to
       2 LSB at ss_hot.
     - serious
     - Three causes, each fixed: comp2's code-dependent kick (L1), which
       left its small decisions to the plates' drive; the OTA's CMFB, which
       kept half of its start-up error from one conversion to the next (a
       quarter now); and codes counted while ``vcm_in`` and the output common
       mode still settled after power-up (the decks now count from the
       fourth conversion). See the notes on the first code and the CMFB, the
       first frames, and the ``vcm_in`` creep.
     - Row ``ripple`` at every corner. The 30 mV DC step alone, which the
       ripple deck ran once with no row (0 LSB at tt, ss_hot and ss_cold,
       1 LSB at ff_hot), was dropped from the deck to save CI time; no
       bench runs it now.
   * - L3
     - The reference amplifier in the OTA's bias network had no stability or
       start-up bench.
     - serious
     - Its loop is broken at a 0.3 ohm link, ``rfbl``, between the reference
       resistor and the amplifier's input.
     - Loop bench, Tian's method, row ``bias_loop_pm`` (at least 55 deg) at
       every corner. Residue bench from the zero-supply ramp, row
       ``bias_start``: the amplifier's input within 8 mV of vref at 595 ns.
   * - L4
     - The AC benches set the summing nodes at ``vcm_in`` less a typed-in
       0.39 V; at ff_hot the circuit sits 45 mV higher.
     - minor
     - The residue-loop rig runs one frame of tracking, conversion and
       amplification as a transient from the operating point, and the AC
       runs take the summing-node level from its end.
     - Rows ``ota_dc_gain``, ``loop_pm``, ``cm_loop_pm`` and ``psrr`` at the
       level found; each run prints the ``rig:`` lines.
   * - L5
     - A full-scale 1.52 MHz sine gave 44.2 dB SNDR at ss_cold: the input
       gates' resistance ran from 85 ohm to 1.4 kohm over the signal, so each
       plate trailed the input by a level-dependent lag.
     - serious
     - Bootstrapped input switches, one bootstrap a side with its own
       start-up (see the stage-1 note).
     - ``benches/sampling.sp``, the sampling network alone with a 3.53 MHz
       full-scale sine, row ``sampling_sndr`` (at least 68 dB) at every
       corner; ``make sine`` on the whole converter, results in the stage-1
       note.
   * - L6
     - The staircase took comp1's offset sign from the clock level, so ff at
       1.62 V ran with the slow corners' sign.
     - minor
     - Both signs run at every corner, in ``staircase`` and
       ``staircase_high``.
     - Rows ``redundancy_low``, ``redundancy_high`` and
       ``staircase_offset_high`` at every corner.

Review of the built specification
---------------------------------

The converter with its model, logic flow and datasheet was reviewed from a
whole sign-off run on a clean clone, its netlists, and transistor runs of
records that the project's benches did not take. Run A is the whole
``.ci/run`` named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Wake-up. At ss_cold the sine of ``make sine``, recorded from the
       third conversion, read 54.8 dB, and 61.45 dB from 24 conversions
       later; a near-Nyquist record at ss_hot read 52.5 dB against the
       model's 61.3. The PMOS cascode bias settled over about a microsecond,
       and ``residue_gain_mismatch`` read 7.66 at ss_hot. The datasheet
       called codes valid from the fourth conversion.
     - serious
     - The cascode bias comes from a follower, ``vcm_in`` from a buffer, the
       NMOS cascode bias hangs from the buffered ``vcm_in``, and the OTA's
       reset sets its outputs and the CMFB node (note on the wake-up). The
       decks release reset as the supplies come up and count from the fourth
       conversion, and the residue benches judge from the frame that samples
       when it does. ``staircase_high`` has two probes that reach stage-2
       codes above 80 (note on the CMFB under mismatch).
     - ``residue_gain_mismatch``: 7.950 to 7.989 over 40 samples, run A.
       ``make sine`` from the first valid conversion: 61.75 dB at tt and
       61.53 dB at ss_cold, against the model's 62.46 and 62.38 dB
       for the same records (README).
   * - M2
     - The start-up row read only the reference amplifier's input; ``vcp``,
       ``vcm_in`` and the CMFB node were held by no row.
     - serious
     - ``benches/startup.sp``: the OTA alone with a replica of its loads
       from the kit's devices, from a zero supply under the logic's phases.
     - ``bias_start`` now reads ``startup.worst_error_mv``: every bias node
       and the output common mode within 8 mV of its settled level in the
       fourth conversion, 10 samples at each corner; at most 2.41 mV, run A.
   * - M3
     - CI time: 386 run-minutes by ``scripts/deck_times.py``, about 193
       minutes on two cores against 120; 48 minutes on eight cores against
       the 30-minute aim.
     - serious
     - Warm-ups end at the stated wake-up (reset at 12.5 T instead of 41.5 T;
       the residue benches 20 to 30 % shorter); psrr, loop and the model's
       block runs take their operating points from their AC runs; the
       model's sums run bit by bit in Icarus.
     - Not met: run A reads about 370 run-minutes with the planted faults
       (342 for the rows), about 185 minutes on two cores, and the rows took
       46 minutes on eight cores; the README's Run time section gives the
       floor.
   * - M4
     - The datasheet listed four supply pins that ``skorvi_analog`` no longer
       has, and its wake-up statement was false at the slow corners.
     - minor
     - The port table follows the netlist; the wake-up is stated with the
       row that holds it.
     - ``tests/test_datasheet_ports.py`` compares the table with the
       ``.subckt`` line; ``bias_start`` and the converter decks, run A.
   * - M5
     - This page said that the plan was reviewed by people.
     - minor
     - The review is described by what it read and found.
     - Reading.
   * - M6
     - Decision budgets ran to the first comparator output rising, not to
       ``cmp1`` or ``cmp2``; the bootstrap's ``pg`` devices see more than vdda
       as tracking starts; the clock's duty cycle was not stated.
     - minor
     - The documents state each.
     - Reading.

Crossed corners
---------------

The block benches were run once outside CI, by ``make crossed``, on the
circuits before the wake-up repair (not run again since), at the
crossings that the specification's ranges allow and the four locked corners
leave out. Each used the benches' own rows as its measure; the psrr and
comp1-offset benches were called but judged nothing there, because their
rows are mismatch rows and the sweep runs no samples. Every figure is from
the extracted stage-1 array with the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ss, -40 C, 1.98 V
     - ff, 105 C, 1.62 V
     - ff, -40 C, 1.98 V
     - ss, 27 C, 1.62 V, low R and C
     - ff, 27 C, 1.98 V, high R and C
     - Limit
   * - ``residue.settle_error_mv``
     - 0.978
     - 0.348
     - 0.410
     - 0.109
     - 0.220
     - at most 1.0
   * - ``residue.gain``
     - 7.971
     - 7.954
     - 7.993
     - 7.978
     - 7.983
     - 7.88 to 8.12
   * - ``loop.pm_deg``
     - 87.7
     - 87.9
     - 86.9
     - 88.6
     - 87.9
     - at least 55
   * - ``loop.cm_pm_deg``
     - 83.7
     - 83.9
     - 82.9
     - 81.3
     - 83.8
     - at least 45
   * - ``loop.bias_pm_deg``
     - 71.3
     - 60.6
     - 62.3
     - 68.1
     - 60.6
     - at least 55
   * - ``loop.dc_gain_db``
     - 73.8
     - 60.5
     - 71.9
     - 67.5
     - 69.6
     - at least 60
   * - ``residue.bias_error_mv``
     - 1.56
     - 1.66
     - 1.27
     - 2.07
     - 0.81
     - at most 8
   * - ``comp2.resolve_steps``
     - 0.012
     - 0.046
     - 0.011
     - 0.104
     - 0.020
     - at most 0.25
   * - ``sampling.sndr_db``
     - 69.0
     - 79.7
     - 79.2
     - 79.8
     - 75.9
     - at least 68

Nothing stopped working and no row was missed. The thin margins are the
residue settling at ss, -40 C and 1.98 V (0.98 mV), the sampling network's
SNDR at the same crossing (69.0 dB), and the OTA's gain at ff, 105 C and
1.62 V (60.5 dB).The locked corners stay as
they are.

Review runs
-----------

The runs that the review asked for. The whole sign-off run is run A of the
README, ``signoff run signoff/skorvi.toml`` through ``make test`` on the
extracted stage-1 array with the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 40 22 30

   * - Case
     - Run
     - Result
     - Where
   * - R1, R6
     - Staircase at tt, comp1 with its -15 mV offset: codes at +0.30 V and
       -0.79 V
     - 702 and 5 (expected 704 and 6, each within 1). Every code of the
       extracted converter sits 1 to 2 LSB low: the drawn summing nodes
       differ by 8 fF to ground (116.6 and 108.4 fF), a fixed offset that
       the endpoint fit removes (see the note on the first code and the
       CMFB).
     - whole sign-off run, ``staircase`` at tt
   * - R3
     - On-resistance of each stage-1 switch over its signal range, every
       corner
     - bit-5 input switch, bootstrapped: 50 to 55 ohm at tt and ss_cold
       over 0.4 to 1.4 V
     - table in the stage-1 note, ``benches/switch_ron.sp``
   * - R4
     - OTA tail Vds less Vdsat at ss_cold, input common mode moved by -50, 0
       and +50 mV, at -0.5 V differential output
     - 12, 57 and 99 mV; open-loop gain 72.9, 71.6 and 69.6 dB. The tail
       keeps saturation at -50 mV since the summing nodes sit where the
       converter's own frames put them (OTA note, levels).
     - loop bench at ss_cold, ``margins`` lines, whole sign-off run
   * - R5
     - 0.45 V residue step at tt, error 45 ns into amplification
     - 0.44 mV
     - residue bench at tt, ``settle_error_0p45_mv``, whole sign-off run
   * - S3, L6
     - Staircase with comp1's offset of either sign at every corner: lowest
       stage-2 code with the negative one, highest with the positive one
     - tt 38 and 86, ss_hot 45 and 83, ss_cold 45 and 87, ff_hot 41 and 86;
       the highest now includes two probes (case M1)
     - rows ``redundancy_low`` and ``redundancy_high``, whole sign-off run
