Model comparator deck: the transient stopped at ss_cold
=======================================================

Case
----
In the whole sign-off run after the wake-up repair, the ``staircase`` and
``model`` commands at ss_cold ran past signoff's 30-minute limit in
``benches/model/comparators.sp``. Every comp2 transient of the deck stopped
at about 4 ns with ``Timestep too small ... trouble with node "vdda2"`` (or
``voutp``), so every measure kept its sentinel, the top-plate shift read
1000 V, and the conversion state's operating point that follows failed gmin
and source stepping and fell back to a transient operating point that did
not end.

Cause
-----
The deck takes the stage-2 input common mode from the model's residue deck.
With the OTA's reset now setting its outputs to vref, that level at ss_cold
fell from 0.809 to 0.792 V. Run by hand with the same corner and cells, the
deck passes at 0.809 V and stops at 0.792 and 0.78 V, whatever the other
three levels; nothing else in the deck changed. It is a convergence failure
of the fixture, not a fault of comp2: a smaller step (20 ps) and gear
integration stopped the same way.

Fix
---
``.options rshunt=1e12`` in the deck, as ``benches/comp2.sp`` and
``benches/sampling.sp`` already have. With it the ss_cold deck ran through in
59 s with the levels that had stopped it (comp2 offset -0.157 mV, stage-2
top-plate gain 0.848, top plates 0.890 V in the conversion state).
