cdac1 array: feedback factor at ff_hot
======================================

Case
----
``signoff run signoff/cdac1_array.toml`` failed the ``beta`` row at ff_hot with
0.10998 against at least 0.11 (0.1130 at tt).

Cause
-----
At the low capacitor corner the units shrink while the wiring does not. Most
of the summing node's wiring was the met4 shield over each channel, 1.7 um
from the top-plate strips (96 fF to vssa), and the xp and xn strips facing
each other across 1.22 um gaps (39 fF, counted twice in the differential
node).

Fix
---
The track band keeps 1 um more from the rows, so the shield moves away from
the strips, and rows of opposite sides face each other across 2.4 um. That
gives 76 fF to vssa and 27 fF between xp and xn, and ``beta`` is 0.1121 at
ff_hot and 0.1147 at tt. The array grew from 163.6 to 215.7 um in height.
