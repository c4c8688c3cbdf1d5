Input bootstrap: no start-up while the logic holds tracking
==========================================================

Case
----
In the first sampling run at tt the first conversion after power-up read
about 0.3 V of differential input as nothing: the bootstrapped gates stood at
0.5 V while the input was at 1.1 V, and the bit-5 plate stopped at 0.73 V.

Cause
-----
The logic holds ``trk1`` high through reset, so the bootstrap sees no hold
phase between power-up and the first sample. A first attempt precharged the
capacitor's top plate to vdda less a threshold through an NMOS with its gate
on vdda. The bottom plate has no path to vssa while tracking, so it floated
up with the top plate, the capacitor stayed empty, and the pass device,
whose gate follows the bottom plate, never turned the gates on.

Fix
---
The precharge device was removed. ``gmid``, the protected copy of the gate
level below the cascode, feeds a sense inverter with a trip point near 0.4 V.
While the gates are low during tracking, ``xsa`` and ``xsb`` pull the bottom
plate down until the pass device lifts the gates. The capacitor then holds
0.8 to 0.9 V until the first hold phase charges it fully, which is enough
for a DC input (bit 5 reaches a 1.3 V input at ss_cold).
