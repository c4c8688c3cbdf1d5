Skorvi datasheet
================

Skorvi is a 10-bit, 7.5 MS/s pipelined-SAR analog-to-digital converter in
SKY130, the receive converter of a 10BASE-T1L PHY. It converts a 1.6 Vpp
differential input around a 0.9 V common mode against a 0.8 V reference,
from one 120 MHz clock, with 16 clock periods a conversion. A 6-bit SAR
first stage, whose capacitor array is also a decoupled flip-around residue
amplifier with a gain of 8, hands its residue to a 7-bit split-capacitor SAR
second stage; the logic joins both codes with three bits of redundancy.

You get the analog macro ``skorvi_analog`` (SPICE, ``spice/``), its stage-1
array as a drawn layout, the conversion logic ``ctrl`` (SystemVerilog,
``rtl/ctrl.sv``) and a real-number model of the analog part
(``model/skorvi_model.sv``).

Every figure below names its source: **model** (the real-number model with
parameters from block simulations at that corner), **schematic**, or
**extracted** (the stage-1 array from its layout, every other block from its
schematic; this is how every converter and residue bench runs). None is
from silicon.

Ports
-----

.. list-table:: ``skorvi_analog``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vinp``, ``vinn``
     - in
     - Differential input, 0.9 V common mode, 1.6 Vpp full scale
   * - ``vref``
     - in
     - 0.8 V reference
   * - ``ibias``
     - in
     - 10 uA bias current into the macro
   * - ``trk1``, ``b15`` .. ``b10``, ``dmy``, ``amp``, ``rst``, ``clk1``
     - in
     - Stage-1 tracking, bits, dummy step, amplification, OTA reset, comp1 strobe, from ``ctrl``
   * - ``trk2``, ``b26`` .. ``b20``, ``clk2``
     - in
     - Stage-2 tracking, bits and comp2 strobe, from ``ctrl``
   * - ``cmp1``, ``cmp1_b``, ``cmp2``, ``cmp2_b``
     - out
     - Comparator decisions, to ``ctrl``
   * - ``vdda``
     - supply
     - 1.62 to 1.98 V, every block of the macro
   * - ``vssa``
     - ground
     -

.. list-table:: ``ctrl``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 120 MHz, 50 % duty cycle, both edges used. The logic's half-cycle
       paths are closed at 50 % only: ``trk1`` with about 0.1 ns to spare at
       the slow corner, ``cmp2`` with none once the fall of ``cmp2`` is
       counted ("Logic flow" note)
   * - ``rst_n``
     - in
     - Synchronous reset, active low
   * - ``cmp1``, ``cmp2``
     - in
     - Comparator decisions
   * - ``code[9:0]``, ``valid``
     - out
     - Output code, 0 to 1023, and its one-cycle strobe
   * - the controls above
     - out
     - To ``skorvi_analog``

Timing
------

A conversion takes 16 clock periods (133.3 ns). Stage 1 tracks the input
from 15.5 to 2.5 (n.5 is the falling clock edge in cycle n) and samples on
the falling edge of ``trk1`` at 2.5. It decides its six bits on the rising
edges of cycles 3 to 8, applies the dummy half step at 8.5 and amplifies the
residue from 9.0 to 15.0, while stage 2 tracks the OTA. Stage 2 decides its
seven bits on the rising edges of cycles 0 to 6 of the next conversion, and
``ctrl`` registers the corrected code with ``valid`` at 7.0. A code is thus
valid 20.5 clock periods (171 ns) after its sample.

Wake-up
~~~~~~~

Release ``rst_n`` once the supplies, the reference and the bias current are
up; the first conversion starts at the next rising clock edge. Codes are
valid from the fourth conversion, which samples its input 417 ns after the
supplies are up (517 ns after a 100 ns supply ramp from zero starts) and
gives its code 171 ns later. Releasing ``rst_n`` later only gives the bias
more time. Every converter bench releases reset as the supplies come up and
counts codes from that conversion. The project row ``bias_start`` holds the
wake-up: on a deck of the OTA alone, every bias node (the reference
amplifier's input less vref, both cascode biases, the PMOS load bias,
``vcm_in`` and the CMFB node) and the output common mode are within 8 mV of
their settled levels in that conversion, at every corner in 10 mismatch
samples each (the results below give the worst).

The logic's timing is closed in the stock OpenROAD flow for sky130hd at
120 MHz, at the slow and fast corners with a 5 % derate; the port budgets
that it meets come from the blocks' measured settling and decision times.
The decision budgets run to the first comparator output that rises, not to
the fall of ``cmp1`` or ``cmp2`` ("Logic flow" note).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply, ``vdda``
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Input
     - 1.6 Vpp differential, 0.9 V common mode, 50 ohm a side
   * - Reference
     - 0.8 V, through at most 10 ohm
   * - Bias
     - 10 uA
   * - Clock
     - 120 MHz with a 50 % duty cycle, 16 periods a conversion (7.5 MS/s)

The corners simulated are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 105 C), each slow and fast corner with
its resistor and capacitor corner. ``make crossed`` runs the block benches at
the crossings that these leave out (design review).

Results
-------
Every figure below comes from run A, one whole ``.ci/run`` on a clean clone
with an empty HOME, in which every row was met; the stage-1 array's rows
come from its own configuration in the same run. Its planted-fault stage
was stopped after the OTA fault's patch failed to apply to the rebuilt bias;
the README says how the faults were checked after that. Source: **extracted** means the drawn stage-1 array from its
layout and the other blocks from their schematics; **schematic** means the
block's own bench without the array; **model** the real-number model;
**RTL** the logic in Icarus; **logic layout** the logic after the stock flow.
Figures in parentheses are printed where the row does not apply. Ranges are
over the mismatch samples. ``signoff/pending`` is empty.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Source
   * - ``convert_tt``, ``staircase``
     - ``staircase.max_error_lsb``
     - at most 1.5 LSB
     - 0.57
     - 0.57
     - 0.57
     - 0.28
     - extracted
   * - ``staircase_offset_high`` (project)
     - ``staircase_high.max_error_lsb``, with two probes
     - at most 1.5 LSB
     - 0.57
     - 0.57
     - 0.71
     - 0.45
     - extracted
   * - ``staircase_mismatch`` (project)
     - 4 seeds
     - at most 1.5 LSB
     - 0.57 to 0.71
     -
     -
     -
     - extracted
   * - ``power``
     - ``staircase.power_mw``
     - at most 0.8 mW
     - 0.701
     - (0.617)
     - (0.618)
     - (0.823)
     - extracted
   * - ``model_agreement``
     - ``staircase.model_match_lsb``
     - at most 1 LSB
     - 0
     - 0
     - 1
     - 1
     - model, extracted
   * - ``model_sndr`` (stretch)
     - ``model.sndr_db``
     - at least 59 dB
     - (60.84)
     - 60.87
     - 61.10
     - (60.63)
     - model
   * - ``model_dnl_bound`` (project)
     - ``model.dnl_lsb``
     - at most 0.5 LSB
     - 0.203
     - 0.188
     - 0.203
     - 0.188
     - model
   * - ``settling``
     - ``residue.settle_error_mv``
     - at most 1.0 mV
     - 0.003
     - 0.582
     - 0.042
     - 0.547
     - extracted
   * - ``residue_gain``
     - ``residue.gain``
     - 7.88 to 8.12
     - 7.980
     - 7.975
     - 7.988
     - 7.956
     - extracted
   * - ``residue_gain_mismatch`` (project)
     - 10 samples
     - 7.88 to 8.12
     - 7.977 to 7.986
     - 7.970 to 7.981
     - 7.983 to 7.989
     - 7.950 to 7.963
     - extracted
   * - ``loop_pm``
     - ``loop.pm_deg``
     - at least 55 deg
     - 87.8
     - 89.8
     - 92.3
     - 87.6
     - extracted
   * - ``cm_loop_pm``
     - ``loop.cm_pm_deg``
     - at least 45 deg
     - 83.0
     - 84.3
     - 74.7
     - 83.4
     - extracted
   * - ``bias_loop_pm`` (project)
     - ``loop.bias_pm_deg``
     - at least 55 deg
     - 63.1
     - 65.9
     - 69.7
     - 59.1
     - extracted
   * - ``buffer_loop_pm`` (project)
     - ``loop.buffer_pm_deg``
     - at least 55 deg
     - 85.9
     - 88.8
     - 85.8
     - 87.3
     - extracted
   * - ``ota_dc_gain`` (project)
     - ``loop.dc_gain_db``
     - at least 60 dB
     - 68.5
     - 64.0
     - 71.6
     - 60.7
     - extracted
   * - ``bias_start`` (project)
     - ``startup.worst_error_mv``, 10 samples
     - at most 8 mV
     - 0.03 to 2.41
     - 0.73 to 1.49
     - 0.28 to 1.88
     - 0.05 to 0.43
     - schematic
   * - ``ripple``
     - ``ripple.code_shift_lsb``
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 1
     - extracted
   * - ``psrr``
     - ``psrr.psrr_db``, worst of 20
     - at least 40 dB
     - 74.2
     - 72.5
     - 77.2
     - 63.3
     - extracted
   * - ``redundancy_low`` (project)
     - ``staircase.stage2_min``
     - at most 47
     - 38
     - 45
     - 45
     - 41
     - extracted
   * - ``redundancy_high`` (project)
     - ``staircase_high.stage2_max``
     - at least 81
     - 86
     - 83
     - 87
     - 86
     - extracted
   * - ``comp2_resolution`` (project)
     - ``comp2.resolve_steps``
     - at most 0.25 step
     - 0.013
     - 0.048
     - 0.059
     - 0.011
     - schematic
   * - ``comp1_offset`` (project)
     - ``comp1_offset.offset_abs_mv``, worst of 20
     - at most 15 mV
     - 6.55
     - 6.85
     - 6.15
     - 6.75
     - schematic
   * - ``sampling_sndr`` (project)
     - ``sampling.sndr_db``
     - at least 68 dB
     - 82.1
     - 83.6
     - 82.2
     - 79.8
     - schematic
   * - ``logic_bench``, ``logic_reset``
     - failures, unknown outputs
     - 0
     - 0, 0
     -
     -
     -
     - RTL
   * - ``flow_violations``
     - ``flow.violations``
     - 0
     - 0
     -
     -
     -
     - logic layout
   * - ``flow_setup_slack``, ``flow_hold_slack``
     - slow, fast
     - at least 0 ns
     - 0.106, 0.185
     -
     -
     -
     - logic layout
   * - ``beta`` (stage-1 array)
     - ``cdac1_weights.beta``
     - at least 0.11
     - 0.1147
     -
     - 0.1167
     - 0.1121
     - extracted
   * - ``weight_error`` (stage-1 array)
     - ``cdac1_weights.max_weight_error_lsb``
     - at most 0.25 LSB
     - 0.041
     -
     - 0.033
     - 0.053
     - extracted

The power at tt is 0.198 mW above the first build's 0.502 mW: the ``vcm_in``
buffer draws 80 uA and the follower and replicas of the cascode biases
30 uA more (note on the wake-up).

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The whole converter on the transistors (extracted array, no noise) converts
a 0.79 V, 1.52 MHz sine, 13 cycles in 64 conversions, recorded from the
first valid conversion, in ``make sine`` (outside CI, about 30 CPU-minutes a
corner); the model bench of run A converts the same record with the same
comp1 shift and no noise or mismatch (``sine64_low_sndr_db`` at tt,
``sine64_high_sndr_db`` at ss_cold):

.. list-table::
   :header-rows: 1

   * - Corner, comp1 shift
     - Transistors, SNDR (SFDR)
     - Model, SNDR
     - Model less transistors
   * - tt, -15 mV
     - 61.75 dB (70.2 dB)
     - 62.46 dB
     - 0.71 dB
   * - ss_cold, +15 mV
     - 61.53 dB (69.7 dB)
     - 62.38 dB
     - 0.85 dB

A 64-point record of an ideal 10-bit converter reads 61 to 63 dB. Before the
wake-up repair the same records, then taken from the third conversion, read
60.9 dB at tt and 54.8 dB at ss_cold; the lost decibels were the first
conversions' codes (note on the wake-up).

The model's own sine, 4096 points near 1 MHz at -0.5 dBFS with noise and one
mismatch draw, reads 60.84, 60.87, 61.10 and 60.63 dB at tt, ss_hot,
ss_cold and ff_hot (run A).

Curves
------

``scripts/plot_datasheet.py`` makes these: it reads the parameters that the
model bench wrote at each corner (``params.txt`` in its run folders), runs
the model, and writes the PNGs in ``doc/datasheet/``; ``make datasheet``
runs it on the folders of the last ``make signoff``. The curves here come
from the parameters of run A. The model curves draw the array's mismatch
once, from the same seed as the model bench, and include the noise
estimates. Power by block is from ``doc/datasheet/power_tt.txt``: one
staircase run at tt on the first build's circuits, with the top level's
supply split into a pin for each block group, each read through a 0 V
source (note on the split supply pins); its parts add up to 0.502 mW. The
wake-up repair added about 0.2 mW to the OTA and its bias (0.701 mW in all,
run A); the split was not measured again.

.. figure:: datasheet/sndr_frequency.png

   SNDR against input frequency at -0.5 dBFS, model, 1024-point records.

.. figure:: datasheet/sndr_amplitude.png

   SNDR against amplitude at 1 MHz, model, 1024-point records.

.. figure:: datasheet/spectrum.png

   Spectrum of a 4096-point record near 1 MHz at -0.5 dBFS, model, at tt.

.. figure:: datasheet/dnl_inl.png

   DNL and INL from a ramp with 64 hits a code, model, at tt.

.. figure:: datasheet/power.png

   Power by block at tt, extracted, from the staircase's supply pins, first
   build (0.502 mW; 0.701 mW now, most of the rise in the OTA's bias).

.. figure:: cdac1_array.png

   The drawn stage-1 array (doc/cdac1_array.rst).

What is not covered
-------------------

- Only the stage-1 array is drawn. The switches, the OTA, the comparators and
  the stage-2 DAC are simulated from their schematics with estimated wire
  loads, and the logic's layout from the stock flow is not joined to them.
- Every noise figure is an estimate from ``.noise``; the transistor benches
  have no noise in transient.
- The model leaves out the settling of each SAR trial, the comparators'
  metastability and kickback, supply and reference ripple, and the start-up
  of the bias network and ``vcm_in`` ("Converter model").
- The whole-converter sine on the transistors is a 64-conversion record at
  two corners (``make sine``), outside CI.
- The crossed corners (``make crossed``) were last run on the circuits
  before the wake-up repair; the design review gives that run. They are not
  in CI.
- CI takes about 370 run-minutes (README, Run time), more than a two-core
  machine can run within CI's 120 minutes.
- comp2's random offset on its present input pair is an estimate, not a
  simulation.
