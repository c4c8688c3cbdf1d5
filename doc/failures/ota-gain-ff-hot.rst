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
The low output common mode came from the core itself: eight load copies
(80 uA a side) sat over a tail of 18 units (180 uA), so the CMFB had to pull
its eight units below ``vbn`` to shed 20 uA, and the outputs settled 11 to
25 mV below vref. A balanced tail alone (eight and eight units, 160 uA)
gave 61.7 dB at ff_hot on the loop bench. The OTA now has nine load copies
(90 uA a side) over the 18 units, with the pair, the NMOS cascodes and the
PMOS loads and cascodes scaled with the current at the same density. This
also answered the residue settling at ss_hot on the extracted array, which
had read 1.005 to 1.021 mV: the 90 uA core reads 0.82 mV there (residue
bench, ``signoff sim signoff/skorvi.toml residue --corner ss_hot`` on a copy
of the project). The figures at every corner are in the OTA note.
