Converter: the third conversion after power-up is not settled
=============================================================

Case
----
With comp2's new pair, the bootstrapped input switches and the extracted
stage-1 array, the converter decks at the slow corners missed their rows on
their first counted code, the third conversion after reset:

- staircase at ss_hot (comp1 at -15 mV): codes 8, 159, 319, 466, 555, 703,
  863, 1016, so 2.11 LSB after the endpoint fit. Every code but the first
  sits about 1 LSB below the ideal transfer; the first is 2.6 LSB above it,
  and the fit tilts through it.
- staircase_high at ss_cold: 1.75 LSB, again with only the first code off
  its line.
- ripple at ss_hot: the first input read 56 on the corner's supply and 63
  after the DC step and under ripple; the other seven codes matched.

Two copies of the ss_hot staircase isolate it: with the first design's
transmission-gate input switches the first code read 0, and with the array's
schematic it read 8, while the other seven stayed within 1 LSB of the ideal
transfer in both.

Cause
-----
The decks released reset at 346 ns and counted from the third conversion.
In the converter copy at ss_hot, ``vcm_in`` was then still about 100 mV
below its level and the OTA's output common mode 0.31 V above vref (see the
note on the ``vcm_in`` creep); the output common mode came within 10 mV of
vref from the fifth conversion on. The first residues are taken before the
stage's levels have settled.

Fix
---
Two changes. The OTA's CMFB now keeps a quarter of its stored error from one
conversion to the next instead of half (see the note on the first code and
the CMFB start-up). The staircase and ripple decks convert their first input
three times and count codes from the fourth conversion after reset. With
the first decks counted from the sixth conversion, the staircase at every
corner and both offset signs read 0.28 to 0.71 LSB, and the ripple deck
shifted no code at tt and ss_hot. The converter's codes are valid from the
fourth conversion after the supplies are up.

That last sentence did not hold: the decks released reset 246 ns after the
supplies were up, so their fourth conversion came after about six
conversions' worth of settling, and the bias network still moved in the
sines' first records at the slow corners. The note on the wake-up gives the
repair; the decks now release reset as the supplies come up.
