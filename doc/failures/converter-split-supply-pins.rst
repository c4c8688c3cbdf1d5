Converter decks: split supply pins slowed every run threefold
=============================================================

Case
----
To read power by block, the top level ``skorvi_analog`` was given one supply
pin for each block group (stage-1 switches, OTA, comparators, stage-2 DAC),
and the converter rig fed them from vdda through a 0 V source each. In the
next whole sign-off run the staircase decks took 26 to 28 minutes at tt,
ss_cold and ff_hot (5 to 6 before), and the ripple deck ran past signoff's
30-minute limit at three corners, so the ``ripple`` row had no value there.
The same ``staircase_high`` deck at ss_hot without the split pins took 4.7
minutes on the same machine.

Cause
-----
Not isolated: the codes and the total power did not change, only the run
time. The four zero-volt sources in series with the supply were the only
change in those decks.

Fix
---
The top level has one ``vdda`` again and the rig no ammeters. The datasheet's
power by block comes from the one staircase run at tt that had the split
pins, on the same circuits, and says so; CI does not repeat it.
