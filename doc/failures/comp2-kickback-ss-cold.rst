Stage-2 comparator: kickback flips small decisions at ss_cold
=============================================================

Case
----
In the whole sign-off run the staircase at ss_cold, with comp1's +15 mV
offset, missed its row: the largest code error after the endpoint fit was
2.77 LSB, at -0.55 and -0.30 V, where stage 1 decided two codes low and the
stage-2 code reached 89. The other corners gave 0.65 to 1.16 LSB.

Cause
-----
A scratch copy of that run with the top plates and comparator output saved
shows the stage-2 search for -0.55 V. Before its last strobe the top plates
stand 8.4 mV apart in the direction of a low decision; 0.5 ns into the strobe
they stand 9.7 mV apart the other way, and comp2 decides high. The plates
return to 6 mV within 1 ns, after the latch has chosen. The fourth decision
of the same search went the wrong way from 1.4 mV. One stage-2 step at the
top plates is about 3 mV at the last bits, so a differential kick of about
18 mV during the strobe outweighs several steps. The stage-2 redundancy
can't correct a wrong last decision.

Fix
---
The cause was found on the comp2 search bench with the real stage-2 DAC as
its source: the pair's channel charge passes through each plate's
bottom-plate switches, whose resistances differ with the code at ss_cold, so
part of a large common-mode kick became differential. comp2 now has a much
smaller pair, and the row ``comp2_resolution`` holds its last decision at
every corner. See the note on comp2's code-dependent kick through the
bottom-plate switches.
