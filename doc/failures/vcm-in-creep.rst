vcm_in: the summing-node common mode creeps after start-up
==========================================================

Case
----
In a copy of the ripple deck at ss_hot with ``vcm_in``, the summing nodes
and the OTA outputs saved, ``vcm_in`` at each stage-1 sampling edge read
0.859, 0.946, 0.989, 1.016, 1.035 and 1.049 V in the first six frames and
was still 7 mV short of its DC level of 1.087 V ten frames in. The summing
nodes followed it. The same creep shows in the residue bench's frames.

Cause
-----
The stage-1 top plates (4.2 pF for both sides) come back to each sampling at
the level that they sampled in the frame before. While ``vcm_in`` is still
moving, they share charge with its 1 pF decoupling, and its generator
(about 30 kohm through the string and the replica) can't restore it within
the 25 ns of tracking. Each frame therefore keeps about 70 % of the last
frame's error, so ``vcm_in`` settles over several conversions after the
bias network is up.

The creep moves the residue by about 5 % of the change in ``vcm_in`` (4.3 mV
at the OTA output for 88 mV, a 0.4 stage-2 step), because the summing nodes'
common mode reaches the output only through the OTA's common-mode
rejection.

What was tried
--------------
Each was run on copies of the OTA: the converter copy at ss_hot, the residue
bench with ``vcm_in`` read at each frame, a transient of the bias network
alone from the supply ramp, and an AC run of the bias loop alone.

- Eight 1 pF cells of decoupling with twice the string current: the creep
  was the same (0.961, 1.005 and 1.032 V in frames 2 to 4 of the converter
  copy), and the first frame sampled 0.76 V.
- Four times the string current (80 uA, about 7 kohm) with 2 pF: ``vcm_in``
  came within 4 mV of its final level by the third frame of the residue
  bench at ss_hot. The larger mirror (160 um x 2 um) on the reference
  amplifier's output slowed that amplifier's start-up: with the Miller
  capacitor at 1 pF and 27 to 36 kohm in series, its input was still
  0.62 V at 400 ns at ss_cold.
- A 10 uA tail in the reference amplifier sped its start-up (within 3 mV of
  vref by 200 ns at ss_cold) but left 38 to 57 degrees of margin at ff_hot.
- Mirror devices of L = 1 um: 76 to 91 degrees and a start-up like the first
  design's, but ``vcm_in`` settled 90 mV low at ss_hot (0.997 against
  1.087 V), outside the sampling shift's window.

Fix
---
The string is left as it was. The converter decks count codes from their
third frame, and the ripple deck takes its codes on the corner's supply
after the same warm-up as before. A buffered ``vcm_in`` (a follower whose
level is set by a replica in the string) would remove the creep and is the
way to go if a later row needs it.

Later, for the wake-up within four conversions, ``vcm_in`` became the output
of a unit-gain buffer of the string's top, and the NMOS cascode bias moved
off the string (note on the wake-up).
