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
  arrival at the registers, then repairs timing and legalises.
- ``flow/sta_corner.tcl``: after ``finish``, times ``6_final.odb`` with
  ``6_final.spef`` at one corner per session and writes
  ``7_sta_slow.rpt`` and ``7_sta_fast.rpt``. With both corners in one
  session, a forwarded strobe's latency mixes them, so the flow's own
  ``6_finish.rpt`` (-1.54 ns worst setup slack) is not used. OpenSTA infers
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

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Max (ns)
     - Min (ns)
     - Source
   * - ``cmp1``, ``cmp2`` (inputs)
     - ``strobe1``, ``strobe2``
     - 2.0
     - 0
     - comparator decision, 2 ns for 0.1 mV (Skorvi architecture, Blocks and
       ports)
   * - ``trk1``, ``b1``, ``b2``
     - ``strobe1``, ``strobe2``
     - 4.0
     - -2.0
     - reference steps settle in 4 ns at ss_cold (Skorvi architecture, Blocks
       and ports); the trial holds while the comparator decides
   * - ``trk2``
     - ``strobe2``
     - 4.0
     - 0
     - moves at 9.0 and 15.0, where ``clk2`` stays low
   * - ``dmy``, ``amp``, ``rst_ota``
     - ``clk``
     - 4.0
     - 0
     - settled before the next clock edge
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

Two multicycle exceptions, each proved in a comment in the SDC: ``code``
loads only at 7.0, when ``b2[6:1]`` have held since 5.5 and ``d1`` since 8.5
of the conversion before (``b2[0]``, written at 6.5, keeps its half cycle),
and ``amp_over`` ends amplification at 15.5, after stage 2 has sampled.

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
     - **-1.166**
   * - ``flow_hold_slack``
     - ``flow.hold_slack_ns``, fast corner
     - at least 0 ns
     - 0.276

The flow took 5.0 minutes on one thread in the run above, from ``synth``
to the second corner's timing, and 4.3 to 6.0 minutes in four runs as the
machine's load varied; pin access takes about 80 s in each of global and
detailed routing. With ``FLOW_THREADS=2`` it took 4.0 minutes. Synthesis gives 279 cells; the routed block has 478
instances with taps and repair buffers.

Worst setup paths by kind:

.. list-table::
   :header-rows: 1

   * - Path
     - Slow (ns)
     - Fast (ns)
   * - ``dmy`` register to ``dmy``, against the mean clock arrival
     - -1.166
     - -0.212
   * - ``b1``, ``trk1`` registers to their ports, against ``strobe1``
     - -0.759
     - -0.101
   * - ``b2`` registers to their ports, against ``strobe2``
     - -0.694
     - -0.080
   * - ``cmp2`` to the ``b2`` registers
     - -0.224
     - met
   * - ``cmp1`` to the ``b1`` registers
     - -0.065
     - met

These misses come from the timing plan, not from the flow. A trial is
launched on a falling edge and must settle 4 ns before the next strobe, 4.17
ns later, which leaves 0.17 ns for the register's clock to Q (0.74 ns at the
slow corner), the port buffer (0.28 ns) and the skew between the register's
clock and the strobe. The other half of the loop, from the strobe through
the 2 ns decision and the SAR logic to the falling-edge register, misses too
at the slow corner, so no skew of the strobes closes both halves: the whole
loop (2 ns decision, about 1.9 ns of input buffer, SAR logic and setup, 1.0
ns of clock to Q and port buffer, 4 ns settling) takes about 8.9 ns of the
8.33 ns period.

``dmy`` is held to the clock edge that starts amplification. ``amp`` itself
reaches its port 2.6 ns after that edge at the slow corner, 1.8 ns after the
mean clock arrival that ``dmy`` counts from, so against ``amp`` the dummy
step would have about 0.7 ns to spare; the SDC keeps the stricter reading.

Open points
-----------

- Hold at the fast corner is met; setup at the fast corner misses by up to
  0.21 ns on the same paths as at the slow corner.
- The strobe gates' margins are 2.67 ns (setup, slow) and 0.32 ns (hold,
  fast): the enables change 0.96 ns after the falling edge reaches the gate
  at the slow corner and 0.32 ns after at the fast one.
