CMFB: the output common mode spreads under mismatch at ss_hot
=============================================================

Case
----
The project row ``residue_gain_mismatch`` (10 mismatch samples a corner)
read down to 7.55 at ss_hot in the first whole run against 7.88. On the
residue bench with 10 samples at ss_hot (``signoff sim signoff/skorvi.toml
residue --corner ss_hot --samples 10``, extracted array, 90 uA OTA), the gain
ran from 7.86 to 7.98, the settling error from 0.50 to 4.0 mV, and the
positive output at the end of the fifth frame from 0.97 to 1.13 V, so the
output common mode ranged from about 0.77 to 0.93 V (sigma 54 mV) where the
nominal run holds it at vref. With the gain taken from later frames the row
read 7.66 at ss_hot and 7.76 at ss_cold.

In the worst sample the outputs sat at 1.074 and 0.898 V at the end of the
third frame, the CMFB node 15 mV below ``vbn`` and the PMOS load drains
28 mV below vdda: the loads were out of saturation and the OTA's gain had
collapsed. The CMFB's switches were suspected first.

Cause
-----
The CMFB is not the cause. The PMOS cascode bias ``vcp`` had not settled
when the bench judges the gain, and how far it had come depended on the
mismatch of one small mirror.

``vcp`` is decoupled to vdda (1 pF, ``xdvcp``) and carries the gates of the
PMOS cascodes (about 2 pF more), so it starts at the supply. Only the
2.5 uA sink ``xmnc`` (W 1, L 0.5, a copy of ``xmnq`` fed by ``xmpq`` from the
reference amplifier) brings it down, and near its final level it settles
through the 112 kohm ``xrcp`` and the replica diode with a time constant of
about 290 ns. While ``vcp`` is high the cascode sources, and with them the
load drains, sit near vdda, and the output common mode sits high.
In a sample whose sink draws less, ``vcp`` falls more slowly and settles
higher, with less drain room for the loads.

A scratch copy of the samples' decks that saved the OTA's inner nodes, run
for 3 us at ss_hot (schematic OTA, extracted array), shows it:

.. list-table::
   :header-rows: 1

   * - Sample
     - Gain
     - ``vcp`` at 884 / 1184 ns / settled
     - Load drain room, settled
     - Output CM at 884 / 1184 ns / settled
   * - 6 (worst)
     - 7.659
     - 0.987 / 0.889 / 0.828 V
     - 0.20 V
     - 0.989 / 0.840 / 0.809 V
   * - 8 (best)
     - 7.977
     - 0.717 / 0.650 / 0.614 V
     - 0.37 V
     - 0.788 / 0.812 / 0.818 V

Both samples reach the same differential output (0.185 and 0.183 V) once
settled, so the steady amplifier is fine; the spread is in its start-up. The
CMFB node sits within 10 mV of ``vbn`` in both.

A threshold shift of one device at a time, as a DC source in series with its
gate in a scratch copy of the ss_hot deck without mismatch, names the
device:

.. list-table::
   :header-rows: 1

   * - Shift
     - ``residue_gain.gain`` at ss_hot, before
     - after attempt 1
   * - none
     - 7.947
     - 7.980
   * - ``xmnc``, 25 mV less gate drive
     - 7.618
     - 7.959
   * - ``xmpq``, 25 mV less gate drive
     - 7.746
     - not run

A 25 mV shift of ``xmnc`` alone gives a gain below the worst of the ten
samples. Even without mismatch ``vcp`` was still falling by 27 mV a frame in
the last judged frame.

Attempts
--------
Every attempt is judged with these two runs (schematic OTA, extracted
array):

.. code-block:: sh

   signoff sim signoff/skorvi.toml residue_gain --corner ss_hot --samples 10 --out build/rg_sshot -j 2
   signoff sim signoff/skorvi.toml residue_gain --corner ss_cold --samples 10 --out build/rg_sscold -j 2

.. list-table::
   :header-rows: 1

   * - Circuit
     - ss_hot, worst (range, sigma)
     - ss_cold, worst (range, sigma)
     - Drift between the two +0.2 V frames, ss_hot
   * - Before: cascode bias at 2.5 uA, mirrors W 1 L 0.5, 112 kohm
     - 7.659 (7.659 to 7.977, 0.102)
     - 7.76 (from the whole sign-off run; not rerun)
     - 0.18 to 8.7 mV
   * - Attempt 1: cascode bias at 10 uA, mirrors W 4 L 2, 28 kohm
     - 7.978 (7.978 to 7.984, 0.0023)
     - 7.986 (7.986 to 7.994, 0.0022)
     - -0.28 to 0.06 mV

Attempt 1 raises the branch current four times, so ``vcp`` slews four times
faster and settles through a quarter of the resistance, and builds the
mirror ``xmnq``/``xmnc`` sixteen times larger in area (W 4, L 2), which
quarters its threshold mismatch (the kit's 3.4 mV um over the root of the
area: 1.2 mV a device) and runs it at four times the current per square.
``xmpq`` becomes two copies of ``xmpv`` and the replica ``xmcr`` two cascode
fingers, which keeps the replica at the cascode's current density and the
drop at 0.28 V. Its two branches draw 15 uA more from vdda: the staircase's
``power_mw`` at tt goes from 0.502 to 0.530 mW against 0.8 mW.

Fix
---
Attempt 1 met this row, but in the whole sign-off run of ``.ci/run`` on a
clean clone with it in place, ``staircase_high``'s highest stage-2 code at
ss_hot fell from 83 to 80, below the ``redundancy_high`` row's 81. It was
taken back then. The bias network was later rebuilt for a fast wake-up (note
on the wake-up): ``vcp`` now comes from a follower, and the row reads 7.950
to 7.994 over 10 samples at each corner (``signoff sim signoff/skorvi.toml
residue_gain --samples 10``, judged from the first valid conversion).

The staircase's 83 and 80 were both settled converters. The highest stage-2
code came from +0.07 V, whose fifth comp1 decision falls within about 1 mV of
comp1's threshold with the deck's +15 mV shift; whichever way it goes, the
output code is 555 and the redundancy takes it. The circuit of the time,
run with its frames 3.3 us later (``staircase_high`` at ss_hot, a scratch
copy of the rig with reset released at 401.5 T), gave stage-1 code 33 and
stage-2 code 83 again. With the wake-up's follower and buffer, before the
CMFB's reset was added, the same input gave 34 and 67 at ss_hot, and the
final circuit gives 33 and 83 or 84 at every corner. A row that turns on one
millivolt is not a test of the redundancy, so ``staircase_high`` now adds two
probes 2.0 and 3.5 mV below +0.07 V; at every corner at least one of them
takes that decision low and reaches a stage-2 code of 81 or 82 (the design
review, case M1).

For the record, with attempt 1 the row also held at tt (7.978 to 7.991, sigma 0.0041) and ff_hot (7.954 to
7.970, sigma 0.0047), 10 samples each (worst 7.92 and 7.94 before). The
same 25 mV shift of the new ``xmnc`` (W 4, L 2, about 20 of its sigmas)
costs 0.02 of gain, where it cost 0.33 before.

At tt and ss_hot (schematic OTA, extracted array) the residue bench gives
settling errors of 0.011 and 0.54 mV (0.026 and 0.82 before), gains of 7.982
and 7.977 and bias errors of 1.45 and 1.20 mV; the loop bench gives phase
margins of 87.8 and 89.8 degrees, CM margins of 83.8 and 84.6 degrees,
reference-loop margins of 63.1 and 65.9 degrees (64.7 and 67.3 before; 59.1
at ff_hot, 60.7 before) and DC gains of 69.3 and 63.9 dB; psrr with 4
samples gives 78.4 and 75.1 dB; the staircase gives 0.57 LSB at both, with
the same codes at tt as before, and 0.28 LSB at ff_hot, where its lowest
stage-2 code is 41 (38 in the last whole run; at most 47). 
