Model residue deck: the CMFB choke held a current through the new reset switch
================================================================================

Case
----
After the OTA's reset began to set the CMFB node to ``vbn`` (note on the
wake-up), the model's block runs failed at every corner but tt:
``the large step ends at 0.784067 V, not near 1.2 V`` at ss_hot,
``the small step ends at 0.00185236 V, not near 0.1 V`` at ff_hot and an
unsaturated overdrive frame at ss_cold (``signoff sim signoff/skorvi.toml
staircase --corner CORNER``, the staircase's model part). In the frames of
``benches/model/residue.sp`` the output common mode fell by about 6 mV/ns
through every amplification while the CMFB node rose.

Cause
-----
The deck joins ``cmc`` to a bench level through a 1e12 H choke, a short at
DC and open above 1 Hz. Its frames started from an operating point taken at
time zero, where the ``rst`` source's pulse began high: in reset, with the
new switch from ``cmc`` to ``vbn`` closed against the choke's level, 0.94 uA
flowed through the choke. An inductor keeps its operating-point current
through a transient, so the choke went on pushing 0.94 uA into ``cmc`` in
every amplification. The converter decks have no choke, and the loop rig's
operating point is taken in amplification, where the switch is open.

Fix
---
The ``amp`` and ``rst`` pulses of the deck now begin in amplification at time
zero and switch to reset 0.1 ns later, so the operating point of the frames
is the amplification state of the DC values, and the choke carries no current.
The model bench at ss_hot then read 60.89 dB and 0.188 LSB again
(``signoff sim signoff/skorvi.toml model --corner ss_hot``).
