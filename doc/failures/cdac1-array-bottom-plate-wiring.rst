cdac1 array: residue settling on the first extracted array
==========================================================

Case
----
With the first extracted array, ``signoff sim signoff/skorvi.toml residue
--corner tt`` gave ``settle_error_mv`` = 0.947 mV against 1.0 mV, where the
schematic with its wire estimates gives 0.018 mV. The gain fell from 8.007 to
7.992.

Cause
-----
The groups were spread cell by cell over the whole array, so every channel
carried all eight nets of its side on full-width met2 tracks 0.14 um apart.
Each bottom-plate net had 90 to 250 fF of wiring, most of it to its
neighbouring tracks (b0 and b1: 94 fF, bf and b4: 108 fF). In amplification
the flip section drives the tracks beside it, which are held through the bit
switches, and the slow recovery of those nets shows in the residue.

Fix
---
The array is placed by rows, so a channel carries two to six nets, spread
over the track band, and each track ends at the furthest cell of its net. The
flip section takes two full rows and the small bits the centre rows. The same
run gives 0.077 mV and a gain of 7.9974. The bottom-plate nets still carry
44 to 70 fF (b0, the dummy, b1 and the flip section), far above the old
estimate.
