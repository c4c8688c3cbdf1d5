Comparators
===========

The converter has two dynamic comparators. ``comp1`` (``spice/comp1.sp``)
decides the six stage-1 bits on the summing nodes ``xp``/``xn``; ``comp2``
(``spice/comp2.sp``) decides the seven stage-2 bits on the stage-2 top
plates. Both are the same StrongARM latch with an output latch; they differ
only in their input pair. comp1's pair is sized for offset, comp2's for the
kick that it gives the small stage-2 top plates.

Design
------

**Circuit.** ``clk`` goes through a minimum inverter and a second, wider one
to ``ck``, which drives the tail switch and four reset pmos. While ``ck`` is
low, ``ap``, ``an`` (the latch outputs) and ``dp``, ``dn`` (the pair drains)
sit at ``vdda`` and the tail is off, so nothing draws current. When ``ck``
rises, the ``nfet_01v8_lvt`` input pair discharges ``dp`` and ``dn``, the
cross-coupled latch (lvt nmos, standard pmos) takes over, and one of ``ap``,
``an`` falls to ``vssa``. A minimum inverter on each of ``ap`` and ``an``
drives a NOR set-reset latch, and two inverters buffer its outputs onto
``outp`` and ``outn``. Each output carries 5 fF of estimated wire inside the
subcircuit.

**Timing.** ``outp`` goes high when ``v(inp) > v(inn)`` at the rising edge of
``clk``. The outputs change once, 0.3 to 2.5 ns after that edge at 0.6 to
0.9 V input common mode (see the results), and then hold through the reset
half-cycle until the next decision, so you can read them on the falling edge
of ``clk``. At power-up the output
latch is undecided until the first strobe.

**Sizes.**

- Input pair, ``comp1``: four 7/0.5 fingers a side (WL 14 um2, pair sigma
  dVth 2.1 mV from the kit's 5.456 mV um). Every finger is its own instance,
  so it draws its own mismatch. L 0.5 um drives as much per um as L 1 um at
  Vgs 0.6 V and ss_cold, with half the gate charge; the kit's lvt threshold at
  ss_cold is 0.60 V at L 0.5, 0.56 V at L 1 and 0.65 V at L 0.15.
- Input pair, ``comp2``: one 1/0.15 device a side (0.15 um2, pair sigma
  dVth about 20 mV). When the tail turns on, the pair's channel charge is
  drawn from the top plates, and at ss_cold the two plates' bottom-plate
  switches differ with the code, so part of that kick is differential (see
  the failure note on the code-dependent kick). Its offset shifts every code
  alike while stage 2 stays in its range, so the pair is sized for the kick
  and the noise, not for offset. Three 7/0.5 fingers a side kicked the plates
  by 239 mV in common mode at ss_cold; this pair kicks them by 8.6 mV.
- Latch: lvt nmos 1/0.15 for headroom at 1.62 V, 1 um rather than minimum to
  trim its share of the offset. Pmos and all four reset devices are
  minimum (0.42/0.15): the weak pair at low common mode has to remove every
  femtofarad on ``ap``, ``an``, ``dp`` and ``dn``. At ss_cold ``dp`` and
  ``dn`` then take 2.7 ns (``comp2``) and 3.3 ns (``comp1``) of the 4.17 ns
  reset to come within 10 mV of ``vdda``; the benches strobe at the real
  clock, so the figures include what is left.
- Latch inverters: nmos 0.42, pmos 1.5, so they switch early on the falling
  node. They also give ``ap`` and ``an`` the same load whatever the output
  latch holds; a latch driven straight from the StrongARM favoured its held
  decision.
- Tail 8/0.15 standard nmos, clock buffer 0.42/0.84 then 2/4, output buffers
  1/2: none of these limits the decision time.

**Input common mode.** The pair's Vgs is the input common mode, so the
decision time is set by how far the common mode sits above the lvt
threshold. At ss_cold the 0.1 mV decision takes under 2 ns from 0.60 V
(``comp1``) upwards; at 0.55 V ``comp1`` needs 3.75 ns. The OTA's bias
network puts the summing nodes at 0.68 to 0.77 V (0.77 V at ss_cold; Residue
OTA note, loop bench), where ``comp1`` decides in under 0.8 ns. ``comp2`` sees
the stage-2 top plates at 0.84 to 0.91 V before its first strobe
(``vcm_top`` on ``benches/comp2.sp``, table below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - Inputs. ``comp1``: summing nodes (the top level takes ``xn`` on
       ``inp``). ``comp2``: stage-2 top plates.
   * - ``clk``
     - in
     - Logic clock, 0 / ``vdda``; high evaluates, low resets. One minimum
       inverter (0.42/0.84) loads it.
   * - ``outp``, ``outn``
     - out
     - Decision, ``outp`` high for ``v(inp) > v(inn)``; valid from the
       decision to the next one. Drives a logic input; 5 fF of wire is inside.
   * - ``vdda``, ``vssa``
     - supply
     - 1.62 to 1.98 V. No static current other than leakage.

Benches
-------

Capacitor benches
~~~~~~~~~~~~~~~~~

``benches/comp1.sp`` and ``benches/comp2_char.sp`` are the same deck with
1.9 pF and 0.3 pF on each input. They characterise the cell and hold no row,
so you run them by hand (``signoff sim signoff/skorvi.toml comp2_char
--corner tt``). Each input is a capacitor whose other plate (the
DAC bottom plates) is driven through 100 ohm, and whose top is biased through
10 Mohm, so the inputs float during a decision as the real nodes do. The
supply ramps from zero through 0.5 ohm; ``clk`` comes from a logic inverter
driven by a pulse with 100 ps edges; each output drives a logic inverter.
The input common mode is the parameter ``vcm`` (0.70 V and 0.75 V); use
``signoff sim ... --at vcm=...`` to move it. The parameter ``od`` (0.1 mV)
sets how far past the trip points the decision time is taken.

The deck runs in this order and reports its progress:

1. It corrects the bias until the inputs sit at ``vcm`` just before the
   first strobe (the supply ramp couples into the floating inputs).
2. It finds a coarse offset on the first strobe after power-up.
3. It finds the trip point after a low decision and after a high one: a
   10 mV preset strobe of the opposite sign, stepped in and out through the
   bottom plates, precedes the strobe under test. ``offset_mv`` is their
   mean and ``hysteresis_mv`` their difference.
4. It strobes ``od`` (0.1 mV) past each trip point, with the same history,
   and takes the slower of the two ``clk``-to-output times as ``delay_ns``.
5. It runs a ``.noise`` analysis of a second copy of the cell, held in its
   integration phase.

Figures it prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_mv``
     - Input offset of the run's mismatch sample, mean of the two trip points.
   * - ``hysteresis_mv``
     - Trip point after a high decision less the one after a low decision.
   * - ``delay_ns``
     - ``clk`` rising (50 %) to ``outp`` or ``outn`` rising (50 %) for an input
       ``od`` (0.1 mV) past the trip point; the slower direction.
   * - ``kickback_mv``
     - Largest change of ``v(inp) - v(inn)`` during a strobe, from the 10 mV
       preset strobe and the ``od`` strobe.
   * - ``kick_cm_mv``
     - Largest change of the input common mode during the preset strobe.
   * - ``kick_residual_uv``
     - Change of ``v(inp) - v(inn)`` from before the preset strobe to the end
       of the reset that follows it: what the next decision inherits.
   * - ``vcm_strobe``
     - Input common mode just before the first strobe.
   * - ``energy_pj``
     - Supply energy of one strobe and reset (8.33 ns).
   * - ``cin_ff``
     - Differential-mode input capacitance of each input in reset, from the
       ratio of the preset step at the inputs to that on the bottom plates.
   * - ``tint_ps``, ``noise_uv``
     - Integration time, and the noise estimate below.
   * - ``static_na``
     - Supply current with ``clk`` held high after a decision.
   * - ``failed_checks``
     - Searches whose preset or final state was wrong, plus failed measures;
       0 in every run below.

**Noise estimate.** ngspice devices are silent in transient, so the figure is
an estimate. A second copy of the cell has ``clk`` held high and ``dp``,
``dn`` held 0.2 V below the supply by two voltage sources; its output is the
difference of their currents. ``.noise`` gives the input-referred density,
which the deck weights with the response of an integrator over ``tint`` (the
time from ``clk`` rising to the mean of ``dp`` and ``dn`` falling 0.4 V, about
where the latch nmos turn on) and integrates from 1 kHz to 100 GHz. It counts
the pair and tail in the integration phase; it leaves out the latch's own
noise during regeneration and the sampled reset noise, both divided by the
integration gain. Taking the end of integration early makes the estimate
high rather than low.

A run takes 50 to 58 s of CPU time with nominal devices; mismatch samples
average 56 to 70 s.

Because both inputs are driven through equal 100 ohm sources, these benches
cannot show a kick that the real stage-2 DAC turns differential. The 0.3 pF
of ``benches/comp2_char.sp`` is also three times the real top plate.

comp2 on the stage-2 DAC
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/comp2.sp`` holds the row ``comp2_resolution``. comp2 sits on the
real ``cdac2`` as in ``skorvi_analog`` (``inp`` on ``topn``). The OTA outputs
come from sources through 200 ohm around vref, and ``vcm_in`` comes from the
``ota`` itself, held in reset. ``trk2``, the bits and ``clk2`` have 100 ps
edges at the logic's frame timing: the top plates sample on the falling edge
of ``trk2``, comp2 strobes one cycle later and then every cycle, and each new
trial is applied on the falling edge of its strobe. Each output drives a
logic inverter.

Every run holds two searches with planned trials. Search A runs
64, 32, 48, 40, 36, 38 and ends on code 39 after a high decision; search B
runs 64, 96, 80, 88, 92, 90 and ends on code 89 after a low one. The two
codes put unlike sets of bits on vref, and 89 is where the staircase failed.
The input of each search starts on its last trial level and moves by
bisection, five runs in a window of 0.9 of a step on either side, so the six
earlier trials keep their expected decisions. Each decision is read on the
falling edge of its strobe, where the logic takes it.

The figure is defined as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``trip_a_mv``, ``trip_b_mv``
     - Top-plate difference ``v(topn) - v(topp)``, 20 ps before the last
       strobe, at which the last decision changes: the mean of the closest
       differences decided high and low
   * - ``step_mv``
     - One stage-2 step at the top plates: the change of that difference from
       the first trial to the last, over the 25 codes between them, mean of
       both searches
   * - ``resolve_steps``
     - The larger of ``|trip_a_mv|`` and ``|trip_b_mv|`` over ``step_mv``:
       the smallest difference that comp2 decides the right way within half a
       cycle, in steps. A trip point outside the window, or an earlier
       decision that went the wrong way, counts with its own difference as a
       lower bound.
   * - ``path_errors``
     - Earlier decisions, over all runs, that left the planned search
   * - ``kick_dm_mv``
     - Largest change of the top-plate difference during a last strobe
   * - ``kick_cm_mv``
     - Largest change of the top-plate common mode during any strobe
   * - ``vcm_top``
     - Top-plate common mode before the first strobe
   * - ``failed_checks``
     - Runs whose measures failed; ``resolve_steps`` is printed only when it
       is 0

A run takes 86 to 92 s of CPU time.

comp1's offset
~~~~~~~~~~~~~~

``benches/comp1_offset.sp`` is the capacitor bench cut down to the offset, and
holds the row ``comp1_offset`` with 20 mismatch samples at each corner. It
corrects the bias once for the supply ramp, then bisects the trip point nine
times in a +/-25.6 mV window, each run with a 60 mV low preset strobe before
the strobe under test. It prints ``offset_mv`` (0.1 mV resolution) and its
magnitude ``offset_abs_mv``, which the row bounds. The capacitor bench's
offset is the mean of the trip points after a low and a high decision; their
difference, the hysteresis, stays below 0.05 mV, so one of them is enough
here. A run takes 11 s of CPU time.

Results
-------

All figures come from the schematic (``signoff sim`` on the benches named).
The ``comp1`` tables of the capacitor bench were run before comp2's pair
changed; comp1 itself has not changed since.

**comp2 on the stage-2 DAC**, nominal devices, ``signoff sim
signoff/skorvi.toml comp2 --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - ``resolve_steps``
     - at most 0.25
     - 0.011
     - 0.048
     - 0.116
     - 0.014
   * - ``trip_a_mv``
     -
     - -0.10
     - 0.27
     - 1.06
     - 0.12
   * - ``trip_b_mv``
     -
     - 0.03
     - -0.44
     - -1.07
     - 0.01
   * - ``step_mv``
     -
     - 8.87
     - 9.22
     - 9.22
     - 8.48
   * - ``kick_dm_mv``
     -
     - 1.40
     - 1.24
     - 1.50
     - 2.53
   * - ``kick_cm_mv``
     -
     - 12.5
     - 8.8
     - 8.6
     - 15.4
   * - ``vcm_top``
     - V
     - 0.885
     - 0.837
     - 0.906
     - 0.858
   * - ``path_errors``
     -
     - 0
     - 0
     - 0
     - 0

The same bench with the former pair (three 7/0.5 fingers a side) at ss_cold
printed ``resolve_steps`` = 1.42, ``path_errors`` = 5, ``kick_dm_mv`` = 20.5,
``kick_cm_mv`` = 239 and ``step_mv`` = 7.35, from a copy of the project whose
``comp2`` was the former one.

**comp1's offset**, 20 fixed-seed mismatch samples, ``signoff sim
signoff/skorvi.toml comp1_offset --corner CORNER --samples 20``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst sample
     - Signed range
     - Sigma
     - Limit
   * - tt
     - 6.55 mV (sample 8)
     - -6.55 to +4.25 mV
     - 2.35 mV
     - at most 15 mV
   * - ss_hot
     - 6.85 mV (sample 8)
     - -6.85 to +4.55 mV
     - 2.49 mV
     - at most 15 mV
   * - ss_cold
     - 6.15 mV (sample 8)
     - -6.15 to +4.15 mV
     - 2.21 mV
     - at most 15 mV
   * - ff_hot
     - 6.75 mV (sample 8)
     - -6.75 to +4.35 mV
     - 2.42 mV
     - at most 15 mV

Every sample meets the row, so comp1's pair keeps its size.

**Capacitor bench, nominal devices, default common mode** (0.70 V for
``comp1``, 0.75 V for ``comp2``):

.. list-table:: ``comp1``, bench ``comp1``, nominal devices
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Decision time, 0.1 mV
     - ns
     - 0.53
     - 0.76
     - 0.80
     - 0.41
   * - Input noise (estimate)
     - uV rms
     - 234
     - 262
     - 177
     - 297
   * - Integration time
     - ps
     - 207
     - 294
     - 298
     - 169
   * - Kickback, differential peak
     - mV
     - 2.8
     - 2.2
     - 1.8
     - 5.4
   * - Kickback, common-mode peak
     - mV
     - 37
     - 28
     - 24
     - 45
   * - Kick residual after reset
     - uV
     - 1.4
     - -6.5
     - -8.7
     - 2.6
   * - Hysteresis
     - mV
     - 0.005
     - -0.010
     - -0.010
     - 0.005
   * - Input capacitance in reset
     - fF
     - 61
     - 56
     - 47
     - 59
   * - Energy per decision
     - pJ
     - 0.42
     - 0.38
     - 0.33
     - 0.56
   * - Static current (leakage)
     - nA
     - 1.2
     - 7.5
     - 0.041
     - 4.5e+02

.. list-table:: ``comp2``, bench ``comp2_char``, nominal devices
   :header-rows: 1

   * - Figure
     - Unit
     - ss_cold
     - ff_hot
   * - Decision time, 0.1 mV
     - ns
     - 2.92
     - 0.38
   * - Input noise (estimate)
     - uV rms
     - 672
     - 866
   * - Integration time
     - ps
     - 280
     - 103
   * - Kickback, differential peak
     - mV
     - 0.43
     - 0.68
   * - Kickback, common-mode peak
     - mV
     - 2.5
     - 3.9
   * - Hysteresis
     - mV
     - 0.11
     - 0.06
   * - Input capacitance in reset
     - fF
     - 1.0
     - 1.0
   * - Energy per decision
     - pJ
     - 0.14
     - 0.22

These two corners were run on the present pair; tt and ss_hot were not. The
decision time at ss_cold is for 0.75 V on 0.3 pF; on the stage-2 DAC the
plates sit at 0.91 V, and the searches below decide within half a cycle.

At 0.84 V, the low end of the stage-2 top plates' common mode, and ss_cold,
the first of ``comp2``'s outputs rises 1.44 ns after the strobe for 0.1 mV
and 0.94 ns for 2 mV, a quarter of a stage-2 step at the comparator (nominal
devices, ``signoff sim signoff/skorvi.toml comp2_char --corner ss_cold --at
vcm=0.84 --at od=0.1m,2m``). When the decision is low, ``outp``, which the
logic reads as ``cmp2``, falls one latch gate after ``outn`` rises, and these
figures leave that gate out. The logic's ``cmp2`` budget is 1.5 ns from
these figures.

**Offset, 20 fixed-seed mismatch samples at each corner** (same benches and
common modes, ``--samples 20``); sigma is about the mean:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Mean
     - Sigma
     - 3 sigma
     - Worst sample
     - Slowest 0.1 mV decision, first output rising
   * - ``comp1``
     - tt
     - -0.62 mV
     - 2.30 mV
     - 6.9 mV
     - -6.39 mV
     - 0.55 ns
   * - ``comp1``
     - ss_hot
     - -0.72 mV
     - 2.42 mV
     - 7.3 mV
     - -6.72 mV
     - 0.80 ns
   * - ``comp1``
     - ss_cold
     - -0.49 mV
     - 2.16 mV
     - 6.5 mV
     - -6.03 mV
     - 0.83 ns
   * - ``comp1``
     - ff_hot
     - -0.71 mV
     - 2.37 mV
     - 7.1 mV
     - -6.60 mV
     - 0.42 ns

**Decision time for 0.1 mV against input common mode**, nominal devices
(benches with ``--at vcm=...``); "none" means no decision within the
clock-high phase:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - 0.55 V
     - 0.60 V
     - 0.62 V
     - 0.65 V
     - 0.70 V
     - 0.75 V
     - 0.80 V
     - 0.90 V
   * - ``comp1``
     - tt
     - 1.26
     - 0.81
     - -
     - 0.62
     - 0.53
     - -
     - 0.45
     - 0.42
   * - ``comp1``
     - ss_hot
     - 1.39
     - 1.03
     - -
     - 0.85
     - 0.76
     - -
     - 0.68
     - 0.65
   * - ``comp1``
     - ss_cold
     - 3.75
     - 1.82
     - -
     - 1.06
     - 0.80
     - -
     - 0.66
     - 0.65
   * - ``comp1``
     - ff_hot
     - 0.68
     - 0.54
     - -
     - 0.45
     - 0.41
     - -
     - 0.35
     - 0.33

A dash marks a level not run. The 0.70 V column is the nominal run above.
The offset spread and the common-mode sweep of ``comp2`` were run on its
former pair and have not been run on the present one.

Over the same sweep (0.55 to 0.9 V, four corners) the noise estimate stays
at or below 370 uV, the hysteresis at or below 0.044 mV where a
decision is made within 2 ns, and the kick residual at or below 27 uV.

What is short or not run
------------------------

- ``comp2`` decides 0.1 mV on 0.3 pF at 0.75 V and ss_cold in 2.92 ns, above
  the 2 ns target, and its noise estimate at ff_hot is 0.87 mV rms, close to
  the 1 mV target. On the stage-2 DAC, at 0.91 V, it resolves 0.12 of a step
  within half a cycle. At 0.55 V and ss_cold ``comp1`` takes 3.75 ns: an
  nmos-input StrongARM in this kit needs its common mode above the lvt
  threshold (0.60 V at L 0.5, 0.65 V at L 0.15, ss_cold).
- ``comp2``'s pair has a random offset of about 20 mV sigma (from the kit's
  mismatch, not simulated). It shifts every code alike, by about 2.2 steps at
  one sigma; the stage-2 codes of the staircase must leave room for it.
- The remaining kick of ``comp2`` still turns partly differential through the
  cdac2 switches at ss_cold (trip points of +/-1.07 mV). Equal vref and vssa
  switch impedances in cdac2 would remove the cause; they were not tried.
- ``comp1`` adds 47 to 61 fF (differential mode, each side, in reset) to the
  summing nodes: 60 fF and 58 fF at the 1.0 V and 1.25 V tracking levels (tt,
  ``comp1`` bench with ``--at vcm=1.0,1.25``). Count it in the 1.9 pF.
- Not run: layout and extraction, transient noise, the comparators inside the
  converter, and supply ripple.
