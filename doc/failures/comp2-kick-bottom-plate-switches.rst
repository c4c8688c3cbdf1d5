Stage-2 comparator: a code-dependent kick through the bottom-plate switches
==========================================================================

Case
----
On ``benches/comp2.sp`` (comp2 on the stage-2 DAC, two searches ending on
codes 39 and 89) at ss_cold, the comp2 with three 7/0.5 fingers a side
printed ``resolve_steps`` = 1.42 against a limit of 0.25, with five earlier
decisions of the searches off their path, a differential kick of 20.5 mV
during the last strobes and a common-mode kick of 239 mV. One stage-2 step at
the top plates was 7.35 mV. This is the failure that the staircase showed at
ss_cold (2.77 LSB).

Cause
-----
When the tail turns on, the channel charge of the input pair is drawn from
its gates. Three 7/0.5 fingers a side hold about as much gate capacitance as
a whole top plate (under 0.1 pF), so the top plates fell by 239 mV in common
mode, from 0.95 to 0.71 V. That charge flows through the plate's capacitors
and their bottom-plate switches. A bit on vref goes through an nfet-heavy lvt
transmission gate and a bit on vssa through a plain nfet, and at ss_cold, near
threshold, their resistances differ. Every bit that is on vref on one side is
on vssa on the other, so the two top plates see different impedances and part
of the common-mode kick turns differential. Its sign follows the code: it
pushed toward a low decision near code 39 and toward a high one near code 89,
by 15 to 20 mV, about three steps. The first comparator bench drove both
plates through equal 100 ohm sources and could not show it.

Two smaller pairs on the same bench at ss_cold confirm the cause. The trip
points of the last decision moved by +/-1.85 mV with one 2/0.15 device a side
and by +/-0.93 mV with one 1/0.15 device, in proportion to the gate charge.
With one 1/0.15 device they stayed within 0.14 mV at tt and ff_hot, where the
switches are strong.

Fix
---
comp2's pair is one 1/0.15 ``nfet_01v8_lvt`` device a side, 0.15 um2 instead
of 10.5 um2. Its offset only shifts every code alike while stage 2 stays in
its range, so the pair is sized for the kick. On ``benches/comp2.sp`` the
common-mode kick at ss_cold is 8.6 mV and ``resolve_steps`` is 0.116 (trip
points +1.06 and -1.07 mV, step 9.22 mV). The cost is a larger random offset
(about 20 mV sigma for the pair from the kit's mismatch, 2.2 steps) and a
higher noise estimate, 0.87 mV rms at ff_hot on ``benches/comp2_char.sp``.
The cdac2 switches were not changed.
