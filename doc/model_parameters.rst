Block parameters of the real-number model
=========================================

The real-number model takes its deterministic parameters from block
simulations at the corner that signoff hands a command bench.
``block_parameters(corner)`` in ``skorvi/characterise.py`` runs two ngspice
decks in the corner's folder and turns their figures and waveforms into one
dictionary of SI values.
``scripts/model_params.py`` is the command bench around it: it writes
``$SIGNOFF_DIR/params.txt`` (one ``name value`` line each), prints every
parameter as ``name = value`` and exits non-zero on any failure. Its bench
must list all six cells in ``cell``, so that ``$SIGNOFF_NETLIST`` holds the
extracted ``cdac1_array`` and the schematics of the others.

Decks
-----

Both decks are in ``benches/model/``; ``skorvi.spice.run_deck`` adds the
title, the corner's header and the cells.

``residue.sp`` is the circuit of ``benches/residue_loop_rig.sp``: the
extracted stage-1 array, ``cdac1_switch``, ``comp1``, the OTA behind Tian's
loop-break probes as in ``benches/loop.sp``, and ``cdac2`` with ``comp2`` as
the OTA's load. A 0 V source sits between each bottom-plate pin of the array
and the switch block. Each control source carries a DC value for the
operating points (amplification) and a pulse for the transient. The deck
runs:

1. One transient of four 85 ns frames: conversion with code 32 and the dummy
   step, tracking from 2 to 27 ns, the code again, amplification from 35 ns.
   The inputs give a 0.1 V and a 1.2 V residue step, then overdrive the stage
   up and down. The output difference goes to ``frames.txt``. The first frame
   gives the summing-node level and the CMFB step for the operating points,
   as the rig does, and ``vref``, ``vcm_in`` (in tracking) and the output
   common mode (end of amplification).
2. The residue loop at +0.5, -0.5 and 0 V differential output (operating
   points with the rig's chokes): the open-loop gain at 10 Hz, and at 0 V
   both of Tian's runs from 10 Hz to 1 GHz into ``loop.txt``.
3. The conversion state (``trk1`` and ``amp`` low, ``rst`` high, ``clk1``
   low) at 1 MHz: each bottom-plate group driven differentially (+1 V on the p
   group, -1 V on the n group) with the others at AC ground, and then a
   differential current into the summing nodes for their capacitance.

``comparators.sp`` holds two fixtures that run side by side in every
transient:

* ``comp1`` as in ``benches/comp1_offset.sp`` (1.9 pF inputs, 10 Mohm bias,
  supply ramped from zero, a low preset strobe before the strobe under
  test), at the summing-node level that ``residue.sp`` found;
* ``cdac2`` with ``comp2`` on its top plates, ``vref`` and ``vcm_in`` from
  sources at the levels ``residue.sp`` found, the OTA outputs from sources
  through 200 ohm at its output common mode. Each run tracks until 2 ns,
  strobes once on code 127 (a low preset decision) and then on code 64,
  whose trial level is Vo = 0.

Run 0 corrects comp1's bias and samples Vo = +LSB2/2, run 1 samples
-LSB2/2 (the centres of codes 64 and 63); comp1 is then bisected to 0.1 mV
in a +/-6.4 mV window and comp2 to LSB2/64 between the two code centres.
The same ``cdac2`` then gives the stage-2 ratios: conversion state with code
64, each bottom-plate group driven by a differential AC current, at 1 MHz.
``vref`` has no source resistance here, since an impedance on it would carry
part of that current onto the plates that sit on ``vref``.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Unit
   * - ``s1_p_b5`` .. ``s1_p_b0``, ``s1_p_bd``, ``s1_p_bf``, ``s1_n_*``
     - Stage 1: real part of v(summing node) over v(group's plates), that is
       C_group / C_total of that side; 1 less their sum is the parasitic share
     - 
   * - ``s1_unit_f``
     - Mean capacitance of one of the 512 cells of a side, wiring included:
       the shares' sum times the summing node's capacitance, over 512; mean
       of both sides
     - F
   * - ``s2_p_b6`` .. ``s2_p_b0``, ``s2_p_bd``, ``s2_p_bx``, ``s2_n_*``
     - Stage 2: share of each bottom-plate group (bits, lsb dummy, extra
       sampling capacitor) at that side's top plate; the lsb groups through
       the bridge
     - 
   * - ``s2_gain_top``
     - Change of v(topn) - v(topp) 20 ps before the strobe over the change of
       the sampled Vo, between the centres of codes 63 and 64, code 64 applied
     - 
   * - ``ota_a0_m``, ``ota_a0_z``, ``ota_a0_p``
     - Open-loop gain at 10 Hz in the residue loop at -0.5, 0 and +0.5 V
       differential output, as ``benches/loop.sp`` measures it
     - V/V
   * - ``loop_fu_hz``
     - Frequency where Tian's loop gain falls through 1, at 0 V output
     - Hz
   * - ``loop_beta``
     - Loop gain over open-loop gain at ``loop_fu_hz`` (at 10 Hz the input
       pair's Miller capacitance lowers it)
     - 
   * - ``res_tau_s``
     - Time constant of the first frame's 0.1 V step: -1 over the slope of
       ln|dVo/dt| while the slope falls from 30 % to 2 % of its peak
     - s
   * - ``ota_sr_v_per_s``
     - Largest |dVo/dt| of the second frame's 1.2 V step
     - V/s
   * - ``ota_vo_max_p_v``, ``ota_vo_max_n_v``
     - Output difference of the overdriven third and fourth frames over their
       last 5 ns, which must be flat to 0.1 %
     - V
   * - ``ota_vocm_v``
     - Output common mode at the end of the first amplification
     - V
   * - ``vref_v``
     - v(vref) at the end of the first amplification
     - V
   * - ``vcm_in_v``
     - v(vcm_in) 1 ns before the first tracking phase ends
     - V
   * - ``comp1_offset_v``
     - comp1's trip point, v(inp) - v(inn), after a low decision
     - V
   * - ``comp2_offset_v``
     - comp2's trip point at its inputs, v(topn) - v(topp) 20 ps before the
       strobe, after a low decision
     - V

Slopes come from the output difference resampled every 0.1 ns. The flip
section's switching and the reset's release kick the outputs one way and
back as amplification starts, for about 1 ns at tt and 1.5 ns at ss_cold:
each phase is read from 1.2 ns after its edge, or from just after the last
slope against the step within 3 ns of the edge if that is later.

Results
-------

``signoff sim signoff/skorvi.toml params --corner CORNER`` with a bench that
runs ``python3 scripts/model_params.py`` (extracted stage-1 array, the other
blocks from their schematics):

.. list-table:: Model parameters (extracted stage-1 array, other blocks schematic)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - ``s1_p_b5``
     - 0.3495
     - 0.3645
     - 0.3647
     - 0.3274
   * - ``s1_p_b4``
     - 0.1747
     - 0.1823
     - 0.1823
     - 0.1637
   * - ``s1_p_b3``
     - 0.08735
     - 0.09113
     - 0.09116
     - 0.08184
   * - ``s1_p_b2``
     - 0.04372
     - 0.0456
     - 0.04561
     - 0.04097
   * - ``s1_p_b1``
     - 0.02187
     - 0.02281
     - 0.02282
     - 0.0205
   * - ``s1_p_b0``
     - 0.01093
     - 0.0114
     - 0.0114
     - 0.01024
   * - ``s1_p_bd``
     - 0.01093
     - 0.0114
     - 0.0114
     - 0.01024
   * - ``s1_p_bf``
     - 0.09979
     - 0.1041
     - 0.1041
     - 0.09348
   * - ``s1_n_b5``
     - 0.3508
     - 0.3657
     - 0.3658
     - 0.3289
   * - ``s1_n_b4``
     - 0.1754
     - 0.1828
     - 0.1829
     - 0.1645
   * - ``s1_n_b3``
     - 0.08767
     - 0.0914
     - 0.09143
     - 0.08221
   * - ``s1_n_b2``
     - 0.04387
     - 0.04573
     - 0.04575
     - 0.04115
   * - ``s1_n_b1``
     - 0.02195
     - 0.02288
     - 0.02288
     - 0.02059
   * - ``s1_n_b0``
     - 0.01097
     - 0.01143
     - 0.01143
     - 0.01028
   * - ``s1_n_bd``
     - 0.01097
     - 0.01143
     - 0.01143
     - 0.01028
   * - ``s1_n_bf``
     - 0.1001
     - 0.1044
     - 0.1044
     - 0.09388
   * - ``s1_unit_f``
     - 3.824e-15
     - 4.836e-15
     - 4.836e-15
     - 2.983e-15
   * - ``ota_a0_m``
     - 2986
     - 1539
     - 4242
     - 1252
   * - ``ota_a0_z``
     - 4812
     - 3148
     - 6597
     - 2461
   * - ``ota_a0_p``
     - 2987
     - 1540
     - 4243
     - 1253
   * - ``loop_fu_hz``
     - 3.006e+07
     - 2.354e+07
     - 3.703e+07
     - 2.525e+07
   * - ``loop_beta``
     - 0.09973
     - 0.1042
     - 0.1058
     - 0.09342
   * - ``res_tau_s``
     - 5.062e-09
     - 6.726e-09
     - 4.643e-09
     - 5.979e-09
   * - ``ota_sr_v_per_s``
     - 1.801e+08
     - 1.336e+08
     - 1.74e+08
     - 1.563e+08
   * - ``ota_vo_max_p_v``
     - 1.504
     - 1.4
     - 1.469
     - 1.441
   * - ``ota_vo_max_n_v``
     - -1.475
     - -1.395
     - -1.453
     - -1.397
   * - ``ota_vocm_v``
     - 0.8052
     - 0.814
     - 0.8089
     - 0.7989
   * - ``vref_v``
     - 0.8
     - 0.8
     - 0.8
     - 0.8
   * - ``vcm_in_v``
     - 1.08
     - 1.072
     - 1.115
     - 1.039
   * - ``s2_p_b6``
     - 0.3561
     - 0.3694
     - 0.3701
     - 0.3388
   * - ``s2_p_b5``
     - 0.1781
     - 0.1847
     - 0.185
     - 0.1695
   * - ``s2_p_b4``
     - 0.08902
     - 0.09232
     - 0.09242
     - 0.08472
   * - ``s2_p_b3``
     - 0.04451
     - 0.04616
     - 0.04619
     - 0.04236
   * - ``s2_p_b2``
     - 0.02234
     - 0.02338
     - 0.02341
     - 0.02101
   * - ``s2_p_b1``
     - 0.01117
     - 0.01169
     - 0.0117
     - 0.01051
   * - ``s2_p_b0``
     - 0.005584
     - 0.005842
     - 0.005846
     - 0.005253
   * - ``s2_p_bd``
     - 0.005584
     - 0.005842
     - 0.005846
     - 0.005253
   * - ``s2_p_bx``
     - 0.1017
     - 0.1046
     - 0.1048
     - 0.09774
   * - ``s2_n_b6``
     - 0.3561
     - 0.3694
     - 0.3699
     - 0.3389
   * - ``s2_n_b5``
     - 0.178
     - 0.1847
     - 0.1851
     - 0.1694
   * - ``s2_n_b4``
     - 0.08903
     - 0.09236
     - 0.09253
     - 0.08471
   * - ``s2_n_b3``
     - 0.04452
     - 0.04618
     - 0.04626
     - 0.04236
   * - ``s2_n_b2``
     - 0.02234
     - 0.02338
     - 0.02342
     - 0.02101
   * - ``s2_n_b1``
     - 0.01117
     - 0.01169
     - 0.01171
     - 0.01051
   * - ``s2_n_b0``
     - 0.005585
     - 0.005845
     - 0.005855
     - 0.005253
   * - ``s2_n_bd``
     - 0.005585
     - 0.005845
     - 0.005855
     - 0.005253
   * - ``s2_n_bx``
     - 0.1017
     - 0.1046
     - 0.1048
     - 0.09774
   * - ``s2_gain_top``
     - 0.8133
     - 0.8467
     - 0.8469
     - 0.7738
   * - ``comp1_offset_v``
     - -5e-05
     - -5e-05
     - -5e-05
     - -5e-05
   * - ``comp2_offset_v``
     - 8.322e-05
     - 4.995e-05
     - 2.392e-06
     - 4.019e-05

The stage-1 shares sum to 0.799 (p) at tt and 0.834 at ss_cold, so 20 % and
17 % of each summing node is parasitic (the OTA's input, comp1, the switch
block and the array's wiring): ``s1_p_b5`` is 224/641 and 224/614 of a cell.
The flip section's share ``s1_p_bf`` agrees with ``loop_beta`` to 0.1 % at
tt and 1.6 % at ss_cold. The array alone gives a feedback factor of 0.1147
(``cdac1_weights.beta``); the loads on the summing node bring it down to
about 0.10. ``s1_unit_f`` includes the wiring between the top and bottom
plates, and moves with the capacitor corner (cap high at ss_cold).
``ota_a0_p`` and ``ota_a0_m`` match ``loop.dc_gain_db`` (69.5, 63.7, 72.6
and 61.5 dB in the README's table; here 69.5, 63.7, 72.6 and 62.0 dB), and
``loop_fu_hz`` the residue-loop crossover of the OTA note (30.1, 23.6, 37.0
and 25.1 MHz). The stage-2 shares sum to the top-plate gain
within 0.1 %. Both comparators' offsets, with nominal devices, lie within
their bisection's resolution of zero.

CPU time per corner, both decks on one thread each (each pays the kit's
12 s model load), two corners running at once: residue deck 57 to 78 s,
comparator deck 39 to 66 s, 108 to 123 s in all.

Use
---

Run the tests with ``make unit`` (``tests/test_characterise.py``). To try
the parameters at one corner, add a command bench to your configuration::

    [[bench]]
    name = "params"
    command = "python3 scripts/model_params.py"
    cell = ["cdac1_array", "cdac1_switch", "comp1", "comp2", "ota", "cdac2"]

and run ``signoff sim signoff/skorvi.toml params --corner tt``.

Limits
------

* The stage-1 share of the dummy is taken with both its plates driven, like
  the bits; in the converter only its p plate steps.
* ``res_tau_s`` fits a single exponential to the small step's tail. The
  loop has about 90 degrees of phase margin, but the large step's tail,
  fitted the same way, gives 3.7 ns at tt and 5.4 ns at ss_cold against 5.1
  and 4.6 ns: the model's one time constant is the small-signal one.
* ``ota_sr_v_per_s`` is the steepest slope of the 1.2 V step (1.15 V at tt),
  which is only partly slewing; the overdriven frames reach 1.9e8 to
  2.1e8 V/s.
* comp2's trip point is resolved to LSB2/64 of the sampled input (about
  0.14 mV at the top plates).
