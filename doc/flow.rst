Logic flow
==========

``scripts/flow.sh`` takes the conversion logic (``rtl/ctrl.sv``, module
``ctrl``) through the stock OpenROAD-flow-scripts on sky130hd at 120 MHz,
times the routed block at a slow and a fast corner, and prints the three
figures of the rows ``flow_violations``, ``flow_setup_slack`` and
``flow_hold_slack``.

Design
------

The flow runs the steps ``synth``, ``floorplan``, ``place``, ``cts``,
``route`` and ``finish`` of ``$FLOW_HOME/Makefile`` with the design files
in ``flow/``:

- ``flow/config.mk``: the design, its corners and its floorplan. Yosys reads
  the SystemVerilog with ``read_slang``.
- ``flow/constraint.sdc``: clocks, derates and port budgets (below).
- ``flow/post_cts.tcl``: the flow's own repair after the tree is switched
  off (``SKIP_CTS_REPAIR_TIMING = 1``); this script sources the SDC again with
  ``::clock_tree_built`` set, so port budgets count from the mean clock
  arrival at the registers, removes the port buffer of ``trk1``, then
  repairs timing and legalises.
- ``flow/sta_corner.tcl``: after ``finish``, times ``6_final.odb`` with
  ``6_final.spef`` at one corner per session and writes
  ``7_sta_slow.rpt`` and ``7_sta_fast.rpt``. With both corners in one
  session, a forwarded strobe's latency mixes them, so the flow's own
  ``6_finish.rpt`` (-0.68 ns worst setup slack) is not used. OpenSTA infers
  no clock-gating check where a gated clock leaves through a port, so the
  script checks each strobe gate itself: ``en1`` or ``en2`` must reach the
  gate after the falling clock edge does (hold) and before the next rising
  one (setup), and the report lists both margins.

``scripts/flow_figures.py`` reads the figures from the flow's reports and
logs, and fails on a missing file, a missing section or a garbled number:

.. list-table::
   :header-rows: 1

   * - Figure
     - Read from
   * - ``violations``
     - last ``Number of violations`` of ``logs/.../5_2_route.log``, which
       ``reports/.../5_route_drc.rpt`` must list entry for entry, plus the net
       violations of the last antenna check in the same log
   * - ``setup_slack_ns``
     - worst setup path of ``7_sta_slow.rpt``, which must agree with the
       report's stated worst, or the strobe gates' setup margin if lower
   * - ``hold_slack_ns``
     - worst hold path of ``7_sta_fast.rpt``, checked the same way, or the
       strobe gates' hold margin if lower

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Note
   * - Clock
     - 8.333 ns on ``clk``
     - 120 MHz
   * - ``CORNERS``
     - ``slow fast``
     -
   * - ``SLOW_LIB_FILES``
     - ``sky130_fd_sc_hd__ss_n40C_1v60.lib``
     - slower than ``ss_100C_1v60``: dfxtp_1 clock to Q 0.61 against 0.57 ns
       at the smallest table entry
   * - ``FAST_LIB_FILES``
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     -
   * - Derate
     - 0.95 early, 1.05 late, cells and nets
     - ``set_timing_derate`` in the SDC
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns, 0.05 ns
     -
   * - ``CORE_UTILIZATION``, ``CORE_ASPECT_RATIO``, ``CORE_MARGIN``
     - 30 %, 1, 2 um
     - die 92.6 um square; 47 % used after the flow
   * - ``PLACE_DENSITY``
     - 0.55
     -
   * - ``NUM_CORES``
     - 1
     - ``FLOW_THREADS=2`` for two, with the same figures
   * - Work folder
     - ``build/flow``
     - ``FLOW_WORK`` moves it; each run empties it first

Constraints
-----------

``clk1`` and ``clk2`` are forwarded clocks, ``strobe1`` and ``strobe2``:
generated clocks on the output ports, so each trial and decision counts from
the strobe as it leaves the block. The other ports count from the mean
register clock arrival (``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``).

Each trial and decision budget comes from a measurement of the circuit at
ss_cold, rounded up, and the SDC gives its source in the comment line above
it.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Max (ns)
     - Min (ns)
     - Source
   * - ``cmp1`` (input)
     - ``strobe1``
     - 1.0
     - 0
     - comp1 decides 0.1 mV in 0.83 ns, slowest of 20 mismatch samples at
       0.70 V (Comparators, Results), to the first output that rises;
       ``cmp1`` falls one latch gate later, which the budget leaves out
   * - ``cmp2`` (input)
     - ``strobe2``
     - 1.5
     - 0
     - comp2 decides 0.1 mV in 1.44 ns and a quarter stage-2 step (2 mV) in
       0.94 ns at 0.84 V, the low end of its working common mode
       (Comparators, Results), to the first output that rises; ``cmp2``
       falls one latch gate later, which the budget leaves out
   * - ``trk1``, falling
     - ``strobe1``
     - 3.45
     - -2.0
     - the first trial settles to 13 mV at the input in 3.42 ns (Stage-1
       array and switches, Trial settling); 13 mV is the plan's share for
       settling and kickback of the 58 mV that the redundancy corrects
   * - ``b1``
     - ``strobe1``
     - 3.0
     - -2.0
     - the bit trials settle to 13 mV at the input in 2.82 ns (same)
   * - ``b2``, ``trk2``
     - ``strobe2``
     - 3.0
     - -2.0 (``b2``), 0 (``trk2``)
     - settled to a quarter LSB2 at comp2 in 2.41 ns, the first trial in
       2.21 ns (Stage-2 DAC, Results); no redundancy below them.
       ``trk2`` moves at 9.0 and 15.0, where ``clk2`` stays low
   * - ``dmy``
     - ``clk``
     - 0
     - 0
     - the dummy step settles during the 50 ns of amplification (Stage-1
       array and switches, Trial settling), so ``dmy`` need only arrive by
       the edge at 9.0 that launches ``amp``
   * - ``amp``, ``rst_ota``
     - ``clk``
     - 4.0
     - 0
     - settled before the next clock edge; the timing plan gives no figure
   * - ``rst_n`` (input)
     - ``clk``
     - 2.08
     - 0
     - the timing plan gives none: half of the half cycle to the falling-edge
       registers
   * - ``code``, ``valid``
     - ``clk``
     - 4.17
     - 0
     - the timing plan gives none: half the period

The trial hold (min -2.0 ns) keeps the plan's 2 ns decision time, which is
longer than either comparator's measured decision at its working common
mode. The settling figures come from
``signoff sim signoff/skorvi.toml trial1_settle --corner ss_cold --at
vin=0.78,-0.78`` and ``signoff sim CONFIG cdac2 --corner ss_cold``, the
decision times from ``signoff sim signoff/skorvi.toml comp1 --corner ss_cold
--samples 20`` and ``signoff sim signoff/skorvi.toml comp2_char --corner
ss_cold --at vcm=0.84 --at od=0.1m,2m``.

Three multicycle exceptions, each proved in a comment in the SDC: ``code``
loads only at 7.0, when ``b2[6:1]`` have held since 5.5 and ``d1`` since 8.5
of the conversion before (``b2[0]``, written at 6.5, keeps its half cycle);
``amp_over`` ends amplification at 15.5, after stage 2 has sampled; and
``trk1`` rises at 15.5 to start tracking, while ``en1`` is low from 8.5 to
2.5, so no strobe reads the rise before 3.0. Its fall at 2.5 keeps the half
cycle to the first strobe.

``flow/post_cts.tcl`` removes the port buffer of ``trk1``, so its register
drives the port: the first trial has only the half cycle from
2.5 to the strobe at 3.0, and the buffer cost about 0.15 ns.

Run it
------

The flow alone, with progress and the figures::

    make flow-bench

Through sign-off, one run at the corner that the rows name::

    signoff sim signoff/skorvi.toml flow --corner tt --out build/sflow

You need ``openroad``, ``yosys`` with ``read_slang``, ``$FLOW_HOME`` and
``$PDK_ROOT``; ``.ci/run`` checks them. The tests of the figures' reader are
in ``tests/test_flow_figures.py`` (``make unit``).

Results
-------

From ``signoff sim signoff/skorvi.toml flow --corner tt --out build/sflow``,
on the routed and extracted block:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
   * - ``flow_violations``
     - ``flow.violations``
     - at most 0
     - 0 (0 routing, 0 antenna)
   * - ``flow_setup_slack``
     - ``flow.setup_slack_ns``, slow corner
     - at least 0 ns
     - 0.106
   * - ``flow_hold_slack``
     - ``flow.hold_slack_ns``, fast corner
     - at least 0 ns
     - 0.185

The flow took 5.4 minutes on one thread in the run above, from ``synth``
to the second corner's timing (322 s by its own count), and 5.3 minutes
(315 s) in a second run that gave the same figures; earlier runs took 4.3
to 6.0 minutes as the machine's load varied; pin access takes
about 80 s in each of global and detailed routing. With ``FLOW_THREADS=2``
it took 4.0 minutes in an earlier run. Synthesis gives 279 cells; the
routed block has 470 instances with taps and repair buffers, and 755 fill
cells.

Worst setup slack by kind of path, timed again on the same routed block
with the same SDC:

.. list-table::
   :header-rows: 1

   * - Path
     - Budget (ns)
     - Slow (ns)
     - Fast (ns)
   * - ``trk1`` register to ``trk1``, falling, against ``strobe1``
     - 3.45
     - 0.106
     - 0.534
   * - ``cmp2`` to the ``b2`` registers
     - 1.5
     - 0.225
     - 2.011
   * - ``b1`` registers to their ports, against ``strobe1``
     - 3.0
     - 0.303
     - 0.930
   * - ``b2`` registers to their ports, against ``strobe2``
     - 3.0
     - 0.306
     - 0.932
   * - ``rst_n`` to the registers
     - 2.08
     - 0.421
     - 1.590
   * - ``cmp1`` to the ``b1`` registers
     - 1.0
     - 0.466
     - 2.444
   * - ``trk2`` register to ``trk2``, against ``strobe2``
     - 3.0
     - 1.052
     - 3.820
   * - ``amp``, ``rst_ota``
     - 4.0
     - 2.332
     - 3.754
   * - ``dmy`` register to ``dmy``
     - 0
     - 2.456
     - 3.684
   * - ``code``, ``valid``
     - 4.17
     - 2.690
     - 3.728

The ``cmp2`` budget leaves out the fall of ``outp``, so the ``cmp2`` path's
0.225 ns at the slow corner is no margin.

Against the budgets as set, ``trk1`` is the tightest path because the first
trial has only the half cycle from 2.5 to the strobe at 3.0 and takes longer
to settle than the bit trials. At the slow corner the register sees the
falling edge 1.08 ns after the clock port and its clock to Q into the port
takes 0.73 ns; the strobe reaches ``clk1`` 1.20 ns after the clock port, 0.61
ns of it in the port's delay buffer. That leaves 3.56 ns of the half cycle
against the 3.45 ns budget.

The RTL is unchanged: with measured budgets every path closes without
shortening the SAR logic.

Open points
-----------

- The ``trk1`` margin is 0.106 ns at the slow corner. Its settling figure
  is from the schematic of the switches with the extracted array, at two
  inputs; a slower switch block would first show here.
- The strobes leave through the delay buffer (``clkdlybuf4s15_1``) that the
  flow's port buffering picks; timing repair leaves it alone on a clock net,
  and the trial margins count on its 0.6 ns.
- The stage-1 settling figures use the plan's 13 mV share for settling and
  kickback; comp1's kickback is not in the settling bench.
- The strobe gates' margins are 2.67 ns (setup, slow) and 0.31 ns (hold,
  fast): the enables change after the falling edge reaches the gate by
  0.93 ns at the slow corner and 0.31 ns at the fast one.
