Sampling bench: a fixed code bends the read-out
===============================================

Case
----
The first sampling bench held code 32 after every sample and read the
top-plate difference. At tt it gave 51.7 dB, with the third harmonic at
53.8 dBc, although the bit-5 plates at the sampling instant gave 84 to
95 dB when fitted on their own.

Cause
-----
With a fixed code the top plates stand up to 0.3 V apart, a swing of about
0.6 V on each side. The inputs of the OTA and comp1 load the top plates with
capacitance that changes across that swing, so the read-out compresses by
about 1% at full scale. A fit of the read-out against the plate levels at
the sampling instant left 0.5 mV rms only after a cubic term was added. The
converter never reads the plates that far apart: the search ends with them
within a stage-1 step.

Fix
---
The bench holds, for each frame, the stage-1 code just below the ideal
sample, and the post script fits the code plus a fitted multiple of the
top-plate difference to the sine. The plates are then read within about
25 mV of balance.
