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
     - 120 MHz, both edges used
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
that it meets come from the blocks' measured settling and decision times
("Logic flow" note).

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
     - 120 MHz, 16 periods a conversion (7.5 MS/s)

The corners simulated are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 105 C), each slow and fast corner with
its resistor and capacitor corner. ``make crossed`` runs the block benches at
the crossings that these leave out (design review).

Results
-------

Bold figures miss their limit; ``signoff/pending`` lists them with their
cause. Figures in parentheses are printed where the row does not apply.
Source: **extracted** means the drawn stage-1 array from its layout and the
other blocks from their schematics; **schematic** means the block's own
bench without the array; **model** the real-number model; **RTL** the logic
in Icarus; **logic layout** the logic after the stock flow. The runs:

- **A**: the last whole ``.ci/run`` that finished, on a clean clone in the
  previous round of work. The circuits have not changed since; the ripple
  deck has since lost its DC-step frames, and its row read 0 LSB again at
  tt, ss_hot and ss_cold (``signoff sim signoff/skorvi.toml ripple --corner
  CORNER``); ff_hot was not rerun.
- **B**: ``signoff sim signoff/skorvi.toml staircase model --corner CORNER``
  on the present circuits, one corner a call.
- **C**: ``signoff sim signoff/skorvi.toml flow logic --corner tt``.

A later whole ``.ci/run`` with all of these, and with two changes since
taken back (a faster OTA cascode bias and split supply pins), gave
``model_agreement`` 0, 0, 1 and 1 LSB and otherwise the same model, flow and
logic figures, and was stopped before its planted faults; the
notes on the CMFB under mismatch and on the split supply pins say why both
changes were taken back.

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
     - Run
   * - ``convert_tt``, ``staircase``
     - ``staircase.max_error_lsb``
     - at most 1.5 LSB
     - 0.57
     - 0.57
     - 0.57
     - 0.28
     - extracted
     - A
   * - ``staircase_offset_high`` (project)
     - ``staircase_high.max_error_lsb``
     - at most 1.5 LSB
     - 0.57
     - 0.57
     - 0.57
     - 0.28
     - extracted
     - A
   * - ``staircase_mismatch`` (project)
     - worst of 4 seeds
     - at most 1.5 LSB
     - 0.71
     -
     -
     -
     - extracted
     - A
   * - ``power``
     - ``staircase.power_mw``
     - at most 0.8 mW
     - 0.502
     -
     -
     -
     - extracted
     - A
   * - ``model_agreement``
     - ``staircase.model_match_lsb``
     - at most 1 LSB
     - 0
     - 1
     - 1
     - 1
     - model and extracted
     - B
   * - ``model_sndr`` (stretch)
     - ``model.sndr_db``
     - at least 59 dB
     - (60.8)
     - 60.9
     - 61.1
     - (60.6)
     - model
     - B
   * - ``model_dnl`` (stretch)
     - ``model.dnl_lsb``
     - none
     - 0.172
     - 0.188
     - 0.188
     - 0.219
     - model
     - B
   * - ``model_dnl_bound`` (project)
     - ``model.dnl_lsb``
     - at most 0.5 LSB
     - 0.172
     - 0.188
     - 0.188
     - 0.219
     - model
     - B
   * - ``settling``
     - ``residue.settle_error_mv``
     - at most 1.0 mV
     - 0.026
     - 0.823
     - 0.098
     - 0.045
     - extracted
     - A
   * - ``residue_gain``
     - ``residue.gain``
     - 7.88 to 8.12
     - 7.979
     - 7.972
     - 7.989
     - 7.951
     - extracted
     - A
   * - ``residue_gain_mismatch`` (project)
     - worst of 10 samples
     - 7.88 to 8.12
     - 7.924
     - **7.659**
     - **7.760**
     - 7.937
     - extracted
     - A
   * - ``loop_pm``
     - ``loop.pm_deg``
     - at least 55 deg
     - 87.8
     - 89.8
     - 92.3
     - 87.6
     - extracted
     - A
   * - ``cm_loop_pm``
     - ``loop.cm_pm_deg``
     - at least 45 deg
     - 83.8
     - 84.6
     - 77.0
     - 83.9
     - extracted
     - A
   * - ``bias_loop_pm`` (project)
     - ``loop.bias_pm_deg``
     - at least 55 deg
     - 64.7
     - 67.3
     - 71.2
     - 60.7
     - extracted
     - A
   * - ``ota_dc_gain`` (project)
     - ``loop.dc_gain_db``
     - at least 60 dB
     - 69.5
     - 63.7
     - 72.6
     - 61.5
     - extracted
     - A
   * - ``bias_start`` (project)
     - ``residue.bias_error_mv``
     - at most 8 mV
     - 1.32
     - 1.36
     - 1.67
     - 1.61
     - extracted
     - A
   * - ``ripple``
     - ``ripple.code_shift_lsb``
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 0
     - extracted
     - A
   * - ``psrr``
     - worst of 20 samples
     - at least 40 dB
     - 77.5
     - 73.7
     - 80.1
     - 65.4
     - extracted
     - A
   * - ``redundancy_low`` (project)
     - ``staircase.stage2_min``
     - at most 47
     - 45
     - 45
     - 45
     - 38
     - extracted
     - A
   * - ``redundancy_high`` (project)
     - ``staircase_high.stage2_max``
     - at least 81
     - 83
     - 83
     - 87
     - 86
     - extracted
     - A
   * - ``comp2_resolution`` (project)
     - ``comp2.resolve_steps``
     - at most 0.25 step
     - 0.011
     - 0.048
     - 0.116
     - 0.014
     - schematic
     - A
   * - ``comp1_offset`` (project)
     - worst of 20 samples
     - at most 15 mV
     - 6.55
     - 6.85
     - 6.15
     - 6.75
     - schematic
     - A
   * - ``sampling_sndr`` (project)
     - ``sampling.sndr_db``
     - at least 68 dB
     - 80.4
     - 73.2
     - 75.1
     - 78.0
     - extracted
     - A
   * - ``logic_bench``, ``logic_reset``
     - ``logic.failures``, ``logic.reset_unknown_outputs``
     - 0
     - 0, 0
     -
     -
     -
     - RTL
     - C
   * - ``flow_violations``
     - ``flow.violations``
     - 0
     - 0
     -
     -
     -
     - logic layout
     - C
   * - ``flow_setup_slack``, ``flow_hold_slack``
     - ``flow.setup_slack_ns``, ``flow.hold_slack_ns``
     - at least 0 ns
     - 0.106, 0.185
     -
     -
     -
     - logic layout
     - C
   * - ``beta`` (stage-1 array)
     - ``cdac1_weights.beta``
     - at least 0.11
     - 0.1147
     -
     - 0.1167
     - 0.1121
     - extracted
     - A
   * - ``weight_error`` (stage-1 array)
     - ``cdac1_weights.max_weight_error_lsb``
     - at most 0.25 LSB
     - 0.041
     -
     - 0.033
     - 0.053
     - extracted
     - A

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The whole converter on the transistors (extracted array) converts a 0.79 V,
1.52 MHz sine, 13 cycles in 64 conversions, in ``make sine`` (outside CI,
about 35 CPU-minutes a corner); the model bench converts the same record
with the same comp1 shift and no noise or mismatch (``sine64_low_sndr_db``,
``sine64_high_sndr_db``, run B):

.. list-table::
   :header-rows: 1

   * - Corner, comp1 shift
     - Transistors, SNDR
     - Model, SNDR
     - Model less transistors
   * - tt, -15 mV
     - 60.9 dB
     - 62.1 dB
     - 1.2 dB
   * - ss_cold, +15 mV
     - 54.8 dB
     - 62.2 dB
     - 7.4 dB

A 64-point record of an ideal 10-bit converter reads about 62 dB. At tt the
model and the transistors agree within the scatter of so short a record. At
ss_cold the transistors lose 7 dB that the model does not show; their SFDR
there is 64.7 dB. The sampling network's block run at ss_cold drifts in its
sampling instant over the first frames after power-up ("Noise and sampling
parameters of the model"), which a
64-conversion record from power-up contains and the model, in steady state,
does not; that this is the whole difference was not shown.

The model's own sine, 4096 points near 1 MHz at -0.5 dBFS with noise and one
mismatch draw, reads 60.8, 60.9, 61.1 and 60.6 dB at tt, ss_hot, ss_cold and
ff_hot (run B).

Curves
------

``scripts/plot_datasheet.py`` makes these: it reads the parameters that the
model bench wrote at each corner (``params.txt`` in its run folders), runs
the model, and writes the PNGs in ``doc/datasheet/``; ``make datasheet``
runs it on the folders of the last ``make signoff``. The curves here come
from the parameters of runs B. The model curves draw the array's mismatch
once, from the same seed as the model bench, and include the noise
estimates. Power by block is from ``doc/datasheet/power_tt.txt``: one
staircase run at tt on the present circuits, with the top level's supply
split into a pin for each block group, each read through a 0 V source (note
on the split supply pins); its parts add up to the 0.502 mW of the power
row.

.. figure:: datasheet/sndr_frequency.png

   SNDR against input frequency at -0.5 dBFS, model, 1024-point records.

.. figure:: datasheet/sndr_amplitude.png

   SNDR against amplitude at 1 MHz, model, 1024-point records.

.. figure:: datasheet/spectrum.png

   Spectrum of a 4096-point record near 1 MHz at -0.5 dBFS, model, at tt.

.. figure:: datasheet/dnl_inl.png

   DNL and INL from a ramp with 64 hits a code, model, at tt.

.. figure:: datasheet/power.png

   Power by block at tt, extracted, from the staircase's supply pins.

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
- The crossed corners (``make crossed``) were last run in the previous round
  of work; the design review gives that run. They are not in CI.
- comp2's random offset on its present input pair is an estimate, not a
  simulation.
