Staircase at ss_cold: the first counted code taken before the OTA's common mode settled
=====================================================================================

Case
----
With the extracted stage-1 array (the other blocks from their schematics),
``signoff sim signoff/skorvi.toml staircase --corner ss_cold`` (comp1 at
-15 mV) gave 3.11 LSB against the row's 1.5 LSB:

.. list-table::
   :header-rows: 1

   * - Input (V)
     - -0.79
     - -0.55
     - -0.30
     - -0.07
     - +0.07
     - +0.30
     - +0.55
     - +0.79
   * - Ideal code
     - 6.4
     - 160.0
     - 320.0
     - 467.2
     - 556.8
     - 704.0
     - 864.0
     - 1017.6
   * - Code
     - 8
     - 158
     - 318
     - 466
     - 555
     - 702
     - 862
     - 1016
   * - Stage-2 code
     - 48
     - 54
     - 54
     - 58
     - 51
     - 54
     - 38
     - 64
   * - Error after endpoint fit (LSB)
     - 0
     - -3.11
     - -2.61
     - -1.34
     - -1.66
     - -1.39
     - -0.89
     - 0

The same command for ``staircase_high`` (+15 mV) gave 0.71 LSB with codes
6, 159, 319, 466, 556, 703, 863 and 1017. An earlier run of that command gave
1.75 LSB with 7 at -0.79 V. In every case the middle codes read low against the line
through the two end codes.

Cause
-----
Scratch copies of both runs saved the summing nodes, ``vcm_in``, every
bottom plate, the OTA outputs, the stage-2 top plates and the decisions, and
each conversion was compared with the ideal converter at its input.

Stage 1 is not the cause. The bit-5 and bit-0 plates sampled the input
within 0.01 mV, the DAC level read from the bottom plates at stage 2's
sampling edge was within 0.07 mV of ideal, and the OTA output in frames 3 to
9 was 7 (vin - vdac) less 9.7 to 10.5 mV whatever the code. In those frames
comp2 decided every bit on the right side but one, which went high from
-0.8 mV, inside its known trip error. The final top-plate difference put
each stage-2 value 0.67 to 1.16 LSB below the ideal one: the fixed offset
below, and a stage-2 gain 1.2% above its nominal 7 LSB a step at the OTA
output.

The first counted code is the exception. The deck takes it from frame 2,
about 720 ns after the supply ramp starts. The OTA's switched-capacitor CMFB
then still carries most of the error that it picked up when the bias network
came up, because its refresh caps were equal to its sense caps, so each
conversion removed only half of the stored error:

.. list-table:: staircase, ss_cold, scratch copy
   :header-rows: 1

   * - Frame
     - OTA output common mode at stage 2's sampling edge (V)
     - Stage-2 top-plate common mode in the search (V)
   * - 1 (warm-up)
     - 1.113
     - 0.666
   * - 2 (-0.79 V)
     - 1.012
     - 0.704
   * - 3
     - 0.834
     - 0.848
   * - 5
     - 0.800
     - 0.889
   * - 9
     - 0.792
     - 0.901

Stage 2 samples the OTA outputs on its bottom plates, so their common-mode
error moves the stage-2 top plates almost one for one. At 0.70 V, 0.2 V below
its usual level, comp2's ``nfet_01v8_lvt`` pair is near threshold at ss_cold.
In frame 2 comp2 decided its third bit high with the plates 19.6 mV (two
steps) on the low side. The stage-2 code came out 48 where the plates held
45.95, and the code at -0.79 V rose by two. In the ``staircase_high`` run
the same frame had its top plates at 0.706 V, and comp2 decided its sixth bit
high from -4.7 mV (half a step). A first code that is one or two high lifts
the low end of the fit line, which pulls every middle code down by half of
that.

Without that error the codes follow the ideal converter with its fixed
offset, and the quantisation of these eight inputs gives up to about 0.6 LSB
after the fit.

Fix
---
The CMFB keeps its 60 fF of capacitance between each output and ``cmc`` in
amplification, but splits it into a 15 fF sense cap and a 45 fF refresh cap
(``spice/ota.sp``). A quarter of the stored error is then left after each
conversion instead of a half. The OTA's load and the common-mode loop in
amplification do not change, because the two caps are in parallel there.

.. list-table:: After the fix, extracted stage-1 array
   :header-rows: 1

   * - Deck, corner
     - Codes
     - Stage-2 codes
     - ``max_error_lsb``
   * - ``staircase``, ss_cold
     - 5, 158, 318, 466, 555, 702, 862, 1016
     - 45 54 38 58 51 54 38 64
     - 0.570
   * - ``staircase_high``, ss_cold
     - 5, 159, 319, 466, 555, 703, 863, 1016
     - 61 71 71 74 67 71 71 80
     - 0.570
   * - ``staircase``, tt
     - 5, 158, 318, 466, 555, 702, 862, 1016
     - 45 54 54 58 51 54 54 64
     - 0.570
   * - ``staircase_high``, tt
     - 5, 158, 318, 466, 555, 702, 862, 1016
     - 61 70 70 74 67 70 70 80
     - 0.570
   * - ``staircase``, ss_hot
     - 6, 159, 319, 466, 555, 703, 863, 1016
     - 46 55 55 58 51 55 55 64
     - 0.747
   * - ``staircase_high``, ss_hot
     - 6, 158, 319, 466, 555, 703, 863, 1016
     - 62 70 71 74 83 71 71 80
     - 1.418
   * - ``staircase``, ff_hot
     - 4, 158, 318, 465, 555, 702, 862, 1016
     - 44 54 54 57 51 54 54 64
     - 0.279
   * - ``staircase_high``, ff_hot
     - 4, 158, 318, 465, 555, 702, 862, 1016
     - 60 70 70 73 83 86 86 80
     - 0.279

Each row was printed by ``signoff sim signoff/skorvi.toml DECK --corner
CORNER``. In a scratch copy of the ss_cold ``staircase`` run, the output
common mode at stage 2's sampling edge is 0.947 V in frame 2 and 0.778 V in
frame 3 (final 0.789 V). Frame 2's stage-2 top plates sit at 0.755 V, and
comp2 decides every bit of every conversion on the right side.

The code at -0.55 V in ``staircase_high`` at ss_hot is one below the other
deck's at that corner, which gives its 1.42 LSB; its cause was not looked
for. The residue bench at ss_hot on the extracted array gives
``settle_error_mv`` 0.965 (1.005 before the split) and ``gain`` 7.9728
(7.9737), and the loop bench at ss_cold gives ``cm_pm_deg`` 80.9.

What is left
------------
- Frame 2 is still 0.15 V from its final common mode at ss_cold. comp2 is
  right there in these runs, but it has not been characterised below about
  0.84 V of input common mode.
- The residue carries a fixed offset of about -10 mV at the OTA output
  (0.9 LSB). The extracted summing nodes are not balanced: ``xp`` has
  116.6 fF to ``vssa`` and the substrate, ``xn`` 108.4 fF. The summing
  nodes' common mode falls by about 0.38 V from sampling to amplification,
  so the 8.2 fF difference leaves about 3.1 fC on the 0.24 pF flip section,
  about -13 mV at the output, most of the -10 mV seen. Because that charge
  follows the common mode, it is a likely path by which ``vcm_in`` reaches
  the residue (about 3% of its change, against the 5% in the note on the
  ``vcm_in`` creep). The fix belongs in the array's layout, which this
  repair does not touch.
- ``redundancy_high`` reads 80 at ss_cold after the fix (at least 81). The
  deck's highest stage-2 code at ss_cold came from +0.07 V. Its fifth comp1
  decision is taken with the summing nodes 15.94 mV apart in both runs,
  right at comp1's threshold with the deck's +15 mV shift. It went low
  before the fix and goes high after it (stage-1 code 34 and stage-2 code
  67 instead of 33 and 84). The highest stage-2 code is then the 80 at
  +0.79 V, from a stage-2 value of 80.93. The row's figure at ss_cold
  depends on that one decision.
