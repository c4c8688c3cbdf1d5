OTA: 59.6 dB at ff_hot at the real summing-node level
=====================================================

Case
----
Once the loop bench took the summing-node level from a transient frame of
the circuit (0.708 V at ff_hot, where the typed-in level had been 45 mV
lower), the project row ``ota_dc_gain`` read 59.6 dB at ff_hot at +/-0.5 V
differential output, against 60 dB. The other corners read 62.5 to 72.1 dB.

Cause
-----
The bench's ``margins`` lines at ff_hot show the NMOS side starved at the low
output (0.525 V, with the output common mode 25 mV below vref): the pair
keeps 54 mV and the NMOS cascode 60 mV above Vdsat, while the PMOS cascode
keeps 455 mV. At zero differential output the gain is 67.5 dB.

What was tried
--------------
The CMFB's refresh reference was moved 38 mV above vref, to a tap of the
reference resistor above the regulated node, to give the NMOS side that much
more room. The refresh caps then pumped the tap, a high-impedance node, and
through it the reference loop: the residue bench read the reference
amplifier's input 43 mV off vref at 595 ns and the output common mode at
1.0 V at ss_hot, and the settling row rose to 1.14 mV there. The change was
taken back.

Fix
---
Not made yet; the row stays in ``signoff/pending`` with its best figure. A
buffered common-mode target, or a CMFB whose tail split leaves the output
common mode at vref at ff_hot, would give the NMOS side its room.
