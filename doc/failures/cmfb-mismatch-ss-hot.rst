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
nominal run holds it at vref. The other corners were not run this way.

What is known
-------------
In the worst sample (6) of the short gain deck the outputs sat at 1.074 and
0.898 V at the end of the third frame, the CMFB node 15 mV below ``vbn``, and
the PMOS load drains 28 mV below vdda, so the loads were out of saturation
and the OTA's gain had collapsed. Taking the gain from later frames moved
the worst sample from 7.55 to 7.66 only, so the spread is not start-up alone.
The CMFB's switches (lvt 1/0.15 n, 2/0.35 p) inject charge onto sense caps
of 15 fF; a mismatch in their thresholds is a likely source of a common-mode
error this large, but it was not shown.

Fix
---
Not made yet; the row stays in ``signoff/pending`` with its best figure. The
nominal residue, settling and loop rows hold at every corner.
