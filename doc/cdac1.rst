Stage-1 array and switches
==========================

The first stage is a differential 6-bit capacitor DAC that also serves as the
decoupled flip-around MDAC. Each side has 512 identical ``cap_mim_m3_1``
cells of 1.2 x 1.2 um (3.645 fF at tt). A 64-cell flip section (16C) holds
vref while the stage samples and converts, and closes the residue loop around
the OTA during amplification. The other 448 cells sample the input on their
bottom plates and form the 6-bit DAC: bits of 224, 112, 56, 28, 14 and 7 cells
and a 7-cell dummy. Because only 16C of the 128C array flips, the residue gain
is 128C / 16C = 8 at a feedback factor near 1/8, behind a full 6-bit
capacitive sub-DAC.

The array (``spice/cdac1_array.sp``) is written by
``scripts/gen_cdac1_array.py``. Edit the generator and run it again; ``make
netlists`` fails when the file and the generator differ. Every cell is its
own instance, so each draws its own mismatch.

The switches and their drivers are in ``spice/cdac1_switch.sp``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Function
   * - ``xp``, ``xn``
     - both
     - Summing nodes (top plates), to comp1 and the OTA
   * - ``pb5`` .. ``pb0``, ``pbd``, ``pbf``
     - both
     - p-side bottom plates of the bits, the dummy and the flip section
   * - ``nb5`` .. ``nb0``, ``nbd``, ``nbf``
     - both
     - n-side bottom plates
   * - ``vinp``, ``vinn``
     - switch
     - Converter input
   * - ``vref``
     - switch
     - 0.8 V reference
   * - ``vcm_in``
     - switch
     - Top-plate sampling level, from the OTA's bias network
   * - ``voutp``, ``voutn``
     - switch
     - OTA outputs, taken by the flip section in amplification
   * - ``trk1``
     - switch
     - High: track the input
   * - ``b5`` .. ``b0``
     - switch
     - Bit levels; high puts the p plate on vref and the n plate on vssa
   * - ``dmy``
     - switch
     - High: the dummy's p plate moves from vssa to vref
   * - ``amp``
     - switch
     - High: the flip section is on the OTA outputs, low: on vref
   * - ``vdda``, ``vssa``
     - switch; ``vssa`` also array
     - Supply of the drivers, ground of the wire loads

Operation
---------

While ``trk1`` is high, the bottom plates of the 448 sampling cells follow the
input through bootstrapped switches (see Input sampling below) and the top
plates sit on ``vcm_in``. When ``trk1`` falls, the top-plate
switches open first and the input switches about 1 ns later, so the sample
is set by the top plates and does not depend on the input. Only then may a
bit switch close. Each bit has a cross-coupled NOR pair that keeps its vref
and vssa switches from closing together, and one pair serves both sides,
because the n plate of a bit takes the level that the p plate does not. After
the last decision ``dmy`` moves the dummy's p plate from vssa to vref while
its n plate stays on vref. That shifts the DAC by exactly half a stage-1 step
(12.5 mV at the input) and centres the residue. The flip section then leaves
vref for the OTA outputs through a break-before-make pair.

Input sampling
--------------

Each input switch is a single ``nfet_01v8_lvt`` whose gate is driven about
vdda above the input while the stage tracks, so its on-resistance hardly
depends on the input level. One bootstrap a side (``cdac1_switch_boot``)
drives the gates of that side's six bit switches and its dummy switch. The
gate widths scale with the plates (16 um for bit 5 down to 0.5 um for bit 0
and the dummy), so every bit tracks with the same time constant and what
remains of a level-dependent lag is a common delay. The sample is still set
by the top plates, which open about 1 ns before the input gates fall.

The bootstrap holds a 1.2 pF MIM capacitor (``cb``), eight times the 150 fF
of the gate net, its wiring and its own devices. During hold ``xch``
charges ``cb`` to vdda while ``xbdn`` holds its bottom plate on vssa and
``xgc``, ``xgd`` hold the gates on vssa. When tracking starts, ``xpgs`` pulls
the gate of the pass device ``xpass`` down to the bottom plate, ``xpass``
joins the top plate to the gates, and ``xbin`` lifts the bottom plate to the
input. The gates then ride 1.60 to 1.62 V above the input at tt, because
the gate net's share of the charge lowers the boost by about 10%. The wells
of ``xch`` and ``xpass`` sit on the top plate, the highest node.

Start-up
~~~~~~~~

The logic holds ``trk1`` high through reset, so after power-up the bootstrap
gets no hold phase before the first sample. Without help its bottom plate
floats up with the top plate and the gates stay near 0.5 V, which leaves the
input switches off. The cascode node ``gmid`` follows the gates up to vdda
less a threshold. While it is below about 0.4 V during tracking, the sense
inverter (``xsip``, ``xsin``) turns on ``xsa`` and ``xsb``, which pull the
bottom plate down until ``xpass`` and the gates come up. The capacitor then
holds 0.7 V (ss_hot) to 0.9 V (ss_cold), which drives the switches well
enough for a DC input, and the first hold phase charges it fully. In normal tracking ``gmid`` stands at 1.1 V (ss_cold) to 1.4 V (tt),
well above the sense threshold.

The sampling bench reads the first conversion after a power-up track of
825 ns and compares it with the sine fitted to the later ones
(``startup_error_lsb``). The input sine starts 25 ns before that sample, so
the figure includes the extra lag of the weakly driven switches on the
sine's steepest slope.

Device voltages
~~~~~~~~~~~~~~~

The kit's documentation on this machine has no voltage limits for these
devices. The SkyWater SKY130 PDK documentation (Device details, 1.8 V NMOS
and PMOS FET and MiM capacitor) gives the ranges where the models are valid:
0 to 1.95 V for Vds and Vgs of the 1.8 V and low-threshold transistors,
+0.3 to -1.95 V for an NMOS's Vbs (-0.3 to +1.95 V for a PMOS), and 5 V
across a MIM capacitor. As tracking starts, ``xpass`` shares the charge of
``cb`` with the gate net before ``xbin`` lifts the bottom plate, so the
bottom plate is pulled below vssa until its junctions conduct. For that
moment ``xpgs``, ``xpgu`` and ``xpgf`` see more than vdda, beyond the ranges
above, and the junctions on the bottom plate forward-bias into the
substrate. The table below does not list these devices. The boosted gates
reach vdda plus the input above vssa, and the wells of ``xch`` and ``xpass``
reach the same level. That stress lies across the depletion region under an
inverted channel and across the n-well junction, and stays below the sum of
the Vgs and Vbs ranges (3.9 V). The figures below are the largest in the
sampling bench at each corner (schematic, ``signoff sim signoff/skorvi.toml
sampling --corner CORNER``). Note that at ff_hot the specification's 1.98 V
supply already puts 1.98 V on the gate of every inverter, 30 mV beyond that
range.

.. list-table:: Largest bootstrap voltages in V (schematic), sampling bench
   :header-rows: 1

   * - Device
     - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Input switches, ``xbin``
     - Vgs while tracking
     - 1.62
     - 1.47
     - 1.48
     - 1.76
   * - Input switches, ``xbin``, ``xgc``
     - gate to vssa
     - 2.89
     - 2.74
     - 2.75
     - 3.02
   * - ``xpass``
     - Vsg
     - 1.82
     - 1.65
     - 1.64
     - 2.01
   * - ``xgc``
     - Vds
     - 1.63
     - 1.90
     - 1.71
     - 1.62
   * - ``xch``
     - Vds while tracking
     - 1.09
     - 1.12
     - 1.13
     - 1.04
   * - ``xch``, ``xpass`` wells
     - to vssa
     - 2.89
     - 2.74
     - 2.75
     - 3.02

``xpass`` overshoots vdda by 20 to 30 mV for a few hundred picoseconds as
tracking starts, which at ff_hot reaches 2.01 V. The gate-to-vssa and well
figures are not terminal pairs of one channel.

Switch sizes
------------

Every other switch that passes a level between 0.5 and 1.3 V is a
transmission gate of ``nfet_01v8_lvt`` (L = 0.15 um) and ``pfet_01v8_lvt``
(L = 0.35 um). At ss_cold both halves are weak near 0.9 V, so the gates are
sized from the on-resistance sweep below. The top-plate gates are 40 um wide
because they carry the charge of the whole summing node. The reference gates
of bit 5 hold 1.4 kohm at ss_cold. The vssa switches are ``nfet_01v8`` with
the full supply on the gate. The flip section's output gate, which sits
inside the residue loop, is 32 um wide.

The sweep is ``benches/switch_ron.sp``: every switched level comes from one
swept source and 1 uA is drawn from each switched node. The figures are the
largest resistance over each switch's signal range, from the schematic, run
with ``signoff sim signoff/skorvi.toml switch_ron --corner CORNER``. The tt
and ss_cold columns are from the run with the bootstrapped input switches,
the other two from the earlier run, and none of these switches changed.

.. list-table:: On-resistance in ohm over the signal range (schematic)
   :header-rows: 1

   * - Switch
     - Range (V)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Top plate
     - 0.9 to 1.35
     - 190
     - 306
     - 556
     - 125
   * - vref, bit 5
     - 0.75 to 0.85
     - 141
     - 585
     - 1421
     - 89
   * - vref, bit 0
     - 0.75 to 0.85
     - 5346
     - 24896
     - 56521
     - 2910
   * - vssa, bit 5
     - 0
     - 190
     - 282
     - 190
     - 200
   * - Flip section to the OTA
     - 0.5 to 1.1
     - 222
     - 383
     - 705
     - 69
   * - Flip section to vref
     - 0.75 to 0.85
     - 564
     - 2371
     - 5746
     - 355

Input switch on-resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~

The input switches need their bootstrap capacitor charged, which no DC state
gives, so ``benches/switch_ron.sp`` runs a second copy of the block through
eleven 133 ns frames, one input level each, and reads the resistance 1.3 ns
before each tracking phase ends, with 100 uA drawn from the bit-5 plates and
2 uA from the bit-0 and dummy plates. Figures in ohm, from the schematic.

.. list-table:: Bootstrapped input switch on-resistance in ohm (schematic), ``signoff sim signoff/skorvi.toml switch_ron --corner CORNER``
   :header-rows: 1

   * - Input (V)
     - Bit 5, tt
     - Bit 0, tt
     - Bit 5, ss_cold
     - Bit 0, ss_cold
   * - 0.4
     - 50.9
     - 1911
     - 49.5
     - 2109
   * - 0.5
     - 51.4
     - 1933
     - 50.2
     - 2145
   * - 0.6
     - 52.0
     - 1954
     - 50.8
     - 2180
   * - 0.7
     - 52.5
     - 1975
     - 51.5
     - 2214
   * - 0.8
     - 52.9
     - 1994
     - 52.1
     - 2247
   * - 0.9
     - 53.4
     - 2013
     - 52.7
     - 2279
   * - 1.0
     - 53.8
     - 2031
     - 53.3
     - 2311
   * - 1.1
     - 54.2
     - 2049
     - 53.8
     - 2341
   * - 1.2
     - 54.6
     - 2065
     - 54.3
     - 2372
   * - 1.3
     - 55.0
     - 2082
     - 54.9
     - 2401
   * - 1.4
     - 55.3
     - 2098
     - 55.3
     - 2429

The n-side bit-5 switch reads within 0.3% of the p side, and the dummy
switches within 0.1% of bit 0. Over the 0.5 to 1.3 V signal range bit 5
varies by 7% at tt and 9% at ss_cold, rising with the input through the body
effect.

The transmission gates that these switches replace ran from 476 ohm (tt) and
1415 ohm (ss_cold) at their worst for bit 5, highest near the input common
mode.

Trial settling
--------------

At ss_cold the bit-5 reference gate gives a time constant near 0.9 ns with the
0.6 pF that the plate presents, so a stage-1 trial does not settle to the
quarter LSB that the plan budgets in the half cycle before its strobe. It
need not: the stage-1 redundancy corrects decision errors of up to about
58 mV at the input, and the last trial and the dummy step settle during the
50 ns of amplification, so the residue is not affected.

A settling error is harmless while it stays within the plan's share for
settling and kickback, 13 mV at the input (Skorvi architecture, Budgets). ``benches/trial1_settle.sp`` measures how long a
trial takes to get there. It runs the switch block, the array, comp1 and the
OTA inputs as in the top level, at a DC input of +0.78 V or -0.78 V
(parameter ``vin``), tracks from power-up for 825 ns and then applies the six
trials that the SAR would, each held for two cycles so that it settles
fully. ``trk1`` and the bits come from sources with 100 ps edges, as the
logic's ports drive them in the top level, so each time counts from the
port edge and includes the drivers and the switch sequencing. At +0.78 V
each trial sets one bit; at -0.78 V it also clears the bit above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settle_first_ns``
     - ``trk1`` edge to the last excursion beyond 13 mV (at the input) of
       the first trial's final level
   * - ``settle_ns``
     - The same for the five bit trials, from the bit edge; the worst
   * - ``settle_first_full_ns``, ``settle_full_ns``
     - The same to 43 mV: the 58 mV that the redundancy corrects less
       comp1's 15 mV offset budget
   * - ``gain_top``
     - Top-plate difference per volt at the input, from the bit-4 trial

Run it with ``signoff sim signoff/skorvi.toml trial1_settle --corner ss_cold
--at vin=0.78,-0.78``. Each run took 5.5 minutes on a loaded machine. From
the extracted array and the schematics of the switches, comp1 and the OTA,
at ss_cold:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``vin`` = +0.78 V
     - ``vin`` = -0.78 V
   * - ``settle_first_ns``
     - 3.42
     - 3.32
   * - ``settle_ns``
     - 2.82
     - 1.72
   * - ``settle_first_full_ns``
     - 3.24
     - 3.22
   * - ``settle_full_ns``
     - 1.86
     - 1.42
   * - ``gain_top``
     - 0.753
     - 0.754

The slowest bit trial is bit 4, the largest step after the first. The first
trial's time changes little with the tolerance (3.24 to 3.42 ns), which
points to a delay before the plates move rather than to the time constant;
the bench does not separate the two. comp1 stays in reset here, so its
kickback is not in these figures. The logic's port budgets for ``trk1`` and
``b1`` (3.45 ns and 3.0 ns before the strobe) come from them; see the logic
flow note. Only ss_cold was run.

Sampling linearity
------------------

``benches/sampling.sp`` runs the stage-1 sampling network alone: the switch
block with its drivers, the array, and comp1 and the OTA on the top plates
as in the top level. The input is a 1.6 Vpp differential sine at 0.9 V
common mode through 50 ohm a side, 8 cycles in 17 conversions at 7.5 MS/s
(3.53 MHz), so every conversion samples a new phase. ``trk1`` comes through
a two-inverter driver with 100 ps edges. After each sample the bench holds
the stage-1 code just below the ideal sample, as the SAR would end, so the
top plates are read near balance. ``benches/sampling_post.py`` fits the
code plus a fitted multiple of the top-plate difference to the input sine
and prints ``sndr_db``. The project row ``sampling_sndr`` holds it to at
least 68 dB at every corner. The deck takes 58 to 70 s of CPU a corner.

.. list-table:: Sampling bench (schematic), ``signoff sim signoff/skorvi.toml sampling --corner CORNER``, crossed rows with ``--at vdd=V --at vddd=V``
   :header-rows: 1

   * - Input switches
     - Corner
     - ``sndr_db``
     - ``readout_gain``
     - ``startup_error_lsb``
     - CPU (s)
   * - bootstrapped
     - tt
     - 87.4
     - 0.743
     - 6.1
     - 62
   * - bootstrapped
     - ss_hot
     - 75.8
     - 0.769
     - 39.0
     - 58
   * - bootstrapped
     - ss_cold
     - 77.6
     - 0.768
     - 2.2
     - 61
   * - bootstrapped
     - ff_hot
     - 88.3
     - 0.707
     - 0.0
     - 63
   * - bootstrapped
     - ff_hot at 1.62 V
     - 94.4
     - 0.707
     - 21.5
     - 63
   * - bootstrapped
     - ss_cold at 1.98 V
     - 71.1
     - 0.771
     - 1.1
     - 70
   * - transmission gates
     - tt
     - 60.8
     - 0.740
     - 0.1
     - 64
   * - transmission gates
     - ss_cold
     - 45.3
     - 1.640
     - 0.8
     - 57

The transmission-gate rows come from the same bench run on the switch block
as it stood before the bootstrap (``spice/cdac1_switch.sp`` at commit
0b91253): they miss 68 dB at ss_cold (45.3 dB) and at tt
(60.8 dB). The read-out gain of the ss_cold row is off because the fit
absorbs part of the distortion. With the bootstrap the worst corner is
ss_cold at 1.98 V, 71.1 dB.

``startup_error_lsb`` is large at ss_hot (39 LSB) and at ff_hot with 1.62 V
(21.5 LSB): after power-up the capacitor holds only 0.7 to 0.9 V, and the
weakly driven switches lag the sine's steepest slope. A DC input still
reaches the plates: in a scratch deck of the switch block alone at ss_hot,
powered up while tracking (not committed), the bit-5 plate came within 0.1 mV of a 0.5 V and of a 1.3 V
input 50 ns after the supply ramp. From the first hold phase on the
capacitor is full.

Whole-converter sine
--------------------

``make sine`` runs the whole converter on transistors through
``benches/converter_rig.sp`` with a 0.79 V amplitude sine (0.1 dB below full
scale) at 1.52 MHz, 13 cycles in 64 coherent conversions, after the same two
warm-up conversions as the staircase. comp1 carries the staircase's 15 mV
offset, negative at tt and positive at ss_cold, set by the deck parameter
``comp1_offset_mv``. ``benches/sine_post.py`` prints SNDR, SFDR and the third
harmonic from the 64 codes. The run is too long for CI: each corner took
about 35 minutes of CPU. The figures below are from one run of ``make sine``
(schematic), which runs both corners at once.

.. list-table:: Whole-converter sine (schematic), ``make sine``
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SFDR (dB)
     - Third harmonic (dBc)
     - CPU (s)
   * - tt
     - 61.65
     - 70.37
     - 77.53
     - 2050
   * - ss_cold
     - 48.76
     - 56.84
     - 72.36
     - 2161

The review of the first build measured 44.2 dB at ss_cold and 59.1 dB at tt
for a 1.52 MHz full-scale sine with the transmission gates, limited by the
third harmonic. That run was not repeated here. The third harmonic now stands
72 dB down at ss_cold. What limits ss_cold is a scatter of code errors of up
to 2.9 LSB at single codes (the largest spur, at bin 6, is 56.8 dB down), of
the same size as the staircase's errors at ss_cold. Their cause was not
looked into here. At tt every code lies within 0.8 LSB of the fitted sine.
Other benches with the bootstrapped switches
--------------------------------------------

These runs show that the residue stage and the converter still meet their
rows with the new switches (schematic, ``signoff sim signoff/skorvi.toml
BENCH --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures
   * - residue, tt
     - ``settle_error_mv`` 0.019, ``gain`` 7.977 (8.007 with the transmission gates)
   * - residue, ss_cold
     - ``settle_error_mv`` 0.131, ``gain`` 7.986
   * - staircase, tt
     - ``max_error_lsb`` 0.570, ``power_mw`` 0.470, ``stage2_min`` 46, codes 6, 160, 319, 467, 556, 704, 864, 1017

Wire loads
----------

The array is drawn (see the array note), and every converter and residue
bench simulates its extracted netlist, so its wiring comes from the
extraction and ``spice/cdac1_array.sp`` carries none. The switch block still
carries its estimates: 20 fF on ``vcm_in``, 10 fF on each input-switch
control net, 40 fF on each bootstrapped gate net and 15 fF on ``conv``.
