Sampling bench: early frames taken while vcm_in settles
=======================================================

Case
----
With the read-out near balance, the bench still gave 53.7 dB at tt when its
record started 333 ns after the supply ramp. Starting the record four frames
later gave 74 dB.

Cause
-----
``vcm_in`` comes from the OTA's bias network and rose from 0.90 to 1.11 V
during the first five frames. The top plates sample at that level, and the
first residuals of the fit were 1 to 3 mV at the input.

Fix
---
The bench tracks from power-up for 825 ns before its first sample, which is
not fitted, and ``vcm_in`` then moves by 5 to 9 mV over the record. This
costs little CPU, because nothing switches during the long first tracking
phase.
