Wake-up: the OTA's bias network took ten conversions to settle
================================================================

Case
----
With reset released as soon as the supplies are up, the fourth conversion
samples 517 ns after the supply ramp starts. A scratch deck of the residue
stage (``cdac1_array`` extracted, the other blocks schematic) run under the
logic's phases from that release, with a +0.2 V and a -0.2 V residue in
turn, read every bias node at each frame. At ss_hot, in the fourth
conversion (frame 3):

.. list-table::
   :header-rows: 1

   * - Node
     - Distance from its settled level, frame 3
     - Frame 9
   * - ``vcp``, PMOS cascode bias
     - 287 mV
     - 19 mV
   * - ``vcm_in``, at stage 1's sampling edge
     - -203 mV
     - -35 mV
   * - ``cmg``, CMFB control node
     - 256 mV
     - 8 mV
   * - Differential output against its settled value
     - 30 mV
     - 0.1 mV

``vfb`` (the reference amplifier's input) was within 1.4 mV from frame 1.
This is the start-up behind the pending ``residue_gain_mismatch`` row and
behind the sines that lost 6 to 9 dB in their first conversions at the slow
corners.

Cause
-----
Three nodes were slow, and the CMFB kept the errors that they left.

- ``vcp`` carries the PMOS cascode gates and 1 pF of decoupling to vdda,
  about 3.5 pF, and started at the supply. Only a 2.5 uA sink brought it
  down, so it slewed for about a microsecond and then settled through
  112 kohm (note on the CMFB under mismatch). While it was high the
  load copy's cascode was off, ``vbp`` fell to 0.3 V and the loads ran at
  several times their current.
- ``vcm_in`` hung on a 30 kohm string with 1 pF, and the stage-1 top plates
  (4.2 pF) come back to each sampling with the level of the one before, so
  each frame kept about 70 % of the last frame's error (note on the vcm_in
  creep).
- The CMFB's sense caps kept the charge that the ramp left on them, and a
  quarter of it after each conversion.

Attempts
--------
Each was run on the scratch deck at ss_hot and tt, and later on the start-up
deck (``benches/startup.sp``, OTA alone with a replica of its loads).

.. list-table::
   :header-rows: 1

   * - Change
     - Frame 3, ss_hot
   * - 1: ``vcp`` driven by an NMOS follower from a replica chain; ``vcm_in``
       from a unity-gain buffer (40 uA) of the string's top
     - ``vcp`` 0.3 mV, ``vcm_in`` -81 mV, ``cmg`` 34 mV
   * - 2: as 1, the NMOS cascode bias ``vcn`` hung from the buffered
       ``vcm_in`` instead of the string
     - ``vcm_in`` -40 mV, ``cmg`` 14 mV
   * - 3: as 2, buffer at 80 uA
     - ``vcm_in`` -3.0 mV, ``cmg`` 0.1 mV; output common mode 63 mV off at
       ss_cold (start-up deck)
   * - 4: as 3, the ``vbp`` branch at 40 uA
     - output common mode 66 mV off at ss_hot, 60 mV at ss_cold: worse
   * - 5: as 3, outputs set to vref and the CMFB node to ``vbn`` in reset
     - every node within 1.1 mV at every corner (start-up deck)

In attempt 1 the string's top jumped by up to 0.25 V at the OTA's reset and
amplification edges: the NMOS cascode gates (about 1 pF) hung on the string
one resistor below it, and the buffer copied each kick onto ``vcm_in``.
In attempt 4 ``vbp`` settled by 200 ns instead of 450 ns, but the outputs
then swung between the rails in frames 0 to 2, and the CMFB stored larger
errors, not smaller ones.

Fix
---
``spice/ota.sp`` keeps attempt 5 with the ``vbp`` branch at 10 uA:

- ``vcp`` is the source of an ``nfet_01v8_lvt`` follower (5 uA) whose gate
  sits one Vgs above a cascode replica at 0.28 V below vdda; its decoupling
  now goes to vssa, so the follower pulls it up from below after power-up.
- ``vcm_in`` is the output of a five-transistor buffer (80 uA) of the
  string's top, which now carries nothing else.
- ``vcn`` hangs 31 mV below ``vcm_in`` on 6.2 kohm carrying 5 uA, both
  ratio-set from the reference current as before.
- In reset both outputs go to vref and the CMFB node to ``vbn`` through lvt
  transmission gates, so the sense caps start every conversion at the
  refresh level and no start-up error survives a conversion.

In run A of the README (the whole ``.ci/run`` on the final circuits) the
start-up deck with 10 mismatch samples at each corner gives at most 2.41 mV
for any node, ``residue_gain_mismatch`` reads 7.950 to 7.989 over the four
corners, and the power at tt is 0.701 mW against the first build's 0.502 mW,
most of the rise in the buffer.
