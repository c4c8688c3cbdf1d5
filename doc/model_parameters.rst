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

The values are the ``params.txt`` that the model bench of run A (README)
wrote at each corner, copied into the table (extracted stage-1 array, the
other blocks from their schematics):

.. list-table:: Model parameters (extracted stage-1 array, other blocks schematic)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - ``s1_p_b5``
     - 0.3485
     - 0.3638
     - 0.3641
     - 0.3261
   * - ``s1_p_b4``
     - 0.1742
     - 0.1819
     - 0.1821
     - 0.1631
   * - ``s1_p_b3``
     - 0.08711
     - 0.09095
     - 0.09103
     - 0.08152
   * - ``s1_p_b2``
     - 0.04359
     - 0.04551
     - 0.04555
     - 0.04081
   * - ``s1_p_b1``
     - 0.02181
     - 0.02277
     - 0.02278
     - 0.02042
   * - ``s1_p_b0``
     - 0.0109
     - 0.01138
     - 0.01139
     - 0.0102
   * - ``s1_p_bd``
     - 0.0109
     - 0.01137
     - 0.01138
     - 0.0102
   * - ``s1_p_bf``
     - 0.0995
     - 0.1039
     - 0.104
     - 0.09311
   * - ``s1_n_b5``
     - 0.3498
     - 0.3649
     - 0.3652
     - 0.3276
   * - ``s1_n_b4``
     - 0.1749
     - 0.1825
     - 0.1826
     - 0.1638
   * - ``s1_n_b3``
     - 0.08742
     - 0.09122
     - 0.0913
     - 0.08188
   * - ``s1_n_b2``
     - 0.04375
     - 0.04564
     - 0.04568
     - 0.04099
   * - ``s1_n_b1``
     - 0.02189
     - 0.02283
     - 0.02285
     - 0.02051
   * - ``s1_n_b0``
     - 0.01093
     - 0.01141
     - 0.01142
     - 0.01024
   * - ``s1_n_bd``
     - 0.01094
     - 0.01141
     - 0.01142
     - 0.01024
   * - ``s1_n_bf``
     - 0.09985
     - 0.1042
     - 0.1043
     - 0.0935
   * - ``s1_unit_f``
     - 3.824e-15
     - 4.836e-15
     - 4.836e-15
     - 2.983e-15
   * - ``ota_a0_m``
     - 2643
     - 1576
     - 3800
     - 1078
   * - ``ota_a0_z``
     - 4172
     - 3191
     - 5448
     - 2167
   * - ``ota_a0_p``
     - 2644
     - 1577
     - 3801
     - 1079
   * - ``loop_fu_hz``
     - 2.966e+07
     - 2.329e+07
     - 3.681e+07
     - 2.465e+07
   * - ``loop_beta``
     - 0.09943
     - 0.1041
     - 0.1056
     - 0.09304
   * - ``res_tau_s``
     - 5.099e-09
     - 6.775e-09
     - 4.654e-09
     - 6.095e-09
   * - ``ota_sr_v_per_s``
     - 1.848e+08
     - 1.389e+08
     - 1.739e+08
     - 1.575e+08
   * - ``ota_vo_max_p_v``
     - 1.493
     - 1.401
     - 1.446
     - 1.442
   * - ``ota_vo_max_n_v``
     - -1.496
     - -1.402
     - -1.45
     - -1.446
   * - ``ota_vocm_v``
     - 0.8093
     - 0.8162
     - 0.7922
     - 0.8163
   * - ``vref_v``
     - 0.8
     - 0.8
     - 0.8
     - 0.8
   * - ``vcm_in_v``
     - 1.102
     - 1.077
     - 1.148
     - 1.05
   * - ``s2_p_b6``
     - 0.356
     - 0.3694
     - 0.3699
     - 0.3388
   * - ``s2_p_b5``
     - 0.178
     - 0.1847
     - 0.1849
     - 0.1695
   * - ``s2_p_b4``
     - 0.089
     - 0.09232
     - 0.09237
     - 0.08472
   * - ``s2_p_b3``
     - 0.0445
     - 0.04616
     - 0.04617
     - 0.04236
   * - ``s2_p_b2``
     - 0.0224
     - 0.0234
     - 0.02345
     - 0.02105
   * - ``s2_p_b1``
     - 0.0112
     - 0.0117
     - 0.01172
     - 0.01052
   * - ``s2_p_b0``
     - 0.005599
     - 0.005849
     - 0.005857
     - 0.005262
   * - ``s2_p_bd``
     - 0.005599
     - 0.005849
     - 0.005857
     - 0.005262
   * - ``s2_p_bx``
     - 0.1017
     - 0.1046
     - 0.1047
     - 0.09774
   * - ``s2_n_b6``
     - 0.356
     - 0.3694
     - 0.3697
     - 0.3389
   * - ``s2_n_b5``
     - 0.178
     - 0.1847
     - 0.185
     - 0.1694
   * - ``s2_n_b4``
     - 0.08901
     - 0.09235
     - 0.09248
     - 0.08471
   * - ``s2_n_b3``
     - 0.04451
     - 0.04618
     - 0.04624
     - 0.04236
   * - ``s2_n_b2``
     - 0.0224
     - 0.0234
     - 0.02346
     - 0.02104
   * - ``s2_n_b1``
     - 0.0112
     - 0.0117
     - 0.01173
     - 0.01052
   * - ``s2_n_b0``
     - 0.0056
     - 0.005851
     - 0.005866
     - 0.005262
   * - ``s2_n_bd``
     - 0.0056
     - 0.005851
     - 0.005866
     - 0.005262
   * - ``s2_n_bx``
     - 0.1017
     - 0.1046
     - 0.1047
     - 0.09774
   * - ``s2_gain_top``
     - 0.8134
     - 0.8468
     - 0.8484
     - 0.7738
   * - ``comp1_offset_v``
     - -5e-05
     - -5e-05
     - 5e-05
     - -5e-05
   * - ``comp2_offset_v``
     - 7.82e-05
     - 4.91e-05
     - -0.0001566
     - 4.133e-05

The stage-1 shares sum to 0.796 (p) at tt and 0.832 at ss_cold, so 20 % and
17 % of each summing node is parasitic (the OTA's input, comp1, the switch
block and the array's wiring): ``s1_p_b5`` is 224/643 and 224/615 of a cell.
The flip section's share ``s1_p_bf`` agrees with ``loop_beta`` to 0.1 % at
tt and 1.5 % at ss_cold. The array alone gives a feedback factor of 0.1147
(``cdac1_weights.beta``); the loads on the summing node bring it down to
about 0.10. ``s1_unit_f`` includes the wiring between the top and bottom
plates, and moves with the capacitor corner (cap high at ss_cold).
``ota_a0_p`` and ``ota_a0_m`` match ``loop.dc_gain_db`` (68.5, 64.0, 71.6
and 60.7 dB in the README's table; here 68.4, 64.0, 71.6 and 60.6 dB), and
``loop_fu_hz`` the residue-loop crossover of the OTA note (29.8, 23.4, 36.8
and 24.7 MHz). The stage-2 shares sum to the top-plate gain within 0.5 %.
Both comparators' offsets, with nominal devices, lie within their
bisection's resolution of zero.

The CPU times below were measured on the first build's circuits and were not
measured again; run A's deck times are in the README.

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
