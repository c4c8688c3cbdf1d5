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
- Eight 1 pF cells of decoupling with twice the string current: the memory
  fell, but the start-up took longer, and the creep was the same in the
  residue bench at ss_hot.
- Four times the string current (80 uA, 7 kohm) with 2 pF: ``vcm_in`` was
  within 4 mV of its final level by the third frame. The mirror's gate
  (160 um x 2 um) on the reference amplifier's output then slowed that
  amplifier's start-up to beyond 500 ns at ss_cold and cut its margin to
  49 to 58 degrees at ff_hot in every compensation tried; a tail of 10 uA
  sped the start-up but left 38 to 57 degrees.

Fix
---
The string is left as it was. The converter decks count codes from their
third frame, and the ripple deck takes its codes on the corner's supply
after the same warm-up as before. A buffered ``vcm_in`` (a follower whose
level is set by a replica in the string) would remove the creep and is the
way to go if a later row needs it.
