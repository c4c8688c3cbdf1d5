cdac1 array: first DRC run
==========================

Case
----
The first layout of ``cdac1_array`` failed DRC in both decks: 128 via3 cuts of
the dummy ties outside met4 (m4.3_a), and 128 met4 slivers narrower than
0.3 um (m4.1, Magic's met4.1) where the top-plate rows turn into their exits.

Cause
-----
The dummy ties placed their via3 pair 0.3 um off the plate's centre line, past
the 0.75 um met4 pad. Each exit's vertical jog started at the centre line of
the row and of the gap, so the two boxes of an L-shaped turn overlapped by
half a width and left 0.2 um corners.

Fix
---
The tie cuts moved to 0.2 um off centre, and each jog now covers both ends of
its turn in full. Both decks report no error since.
