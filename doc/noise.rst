Noise and sampling parameters of the model
==========================================

The real-number model adds the converter's noise and the input sampling
network's dynamic error from figures that block simulations give at the
model's own corner. ``skorvi/noise.py`` makes them:

- ``noise_parameters(corner)`` returns five noise estimates, rms volts,
  differential.
- ``sampling_parameters(corner)`` returns the fitted dynamic error of the
  stage-1 sampling network.

``corner`` is ``skorvi.spice.Corner()``, so both run inside a command bench
that lists ``cdac1_array`` (extracted), ``cdac1_switch``, ``comp1``,
``comp2``, ``ota`` and ``cdac2`` in ``cell``. The decks are in
``benches/model/``. Each ngspice run happens once for each corner and is
shared by the two functions.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every noise figure is an estimate from ``.noise`` at an
operating point that a transient of the same circuits sets. The densities
are integrated from 1 kHz to 100 GHz.

Noise figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Where it stands
     - Fixture and output
   * - ``s1_noise_v``
     - converter input
     - Stage 1 at the end of tracking (input switches on, top plates on
       ``vcm_in``, 50 ohm a side, OTA in reset, comp1 attached). The output
       is the charge that the summing nodes keep when their switches open,
       over the sampling capacitance: the summing-node difference divided by
       the hold ratio, less the bottom plates weighted by their cells.
   * - ``ota_noise_v``
     - OTA output (residue)
     - The residue loop in amplification, closed, with stage 2 tracking as
       its load. Output is the stage-2 sample (below). The figure counts the
       devices of the OTA, the stage-1 switches and array and comp1.
   * - ``s2_noise_v``
     - OTA output (residue)
     - The same run, counting the devices of cdac2 and comp2.
   * - ``comp1_noise_v``, ``comp2_noise_v``
     - comparator input
     - A copy of each comparator held in its integration phase (below).

The stage-2 sample is the charge that the msb side's top plates keep, over
its sampling capacitance: the bottom plates of bits 6 to 3 and the extra
sampling capacitor weighted by their units, less the top-plate difference
divided by its hold ratio. Bench sources and the supply and reference
resistors fall outside both groups and are not counted.

**Hold ratios.** A top plate's noise enters the held charge through the
whole capacitance of its node, so it is divided by the ratio of sampling to
total capacitance. Stage 1 takes it from the sampling transient's read-out
gain (the top-plate difference per volt of input less DAC level). Stage 2
takes it from the residue deck's frame, in which stage 2 samples at 80 ns
and tries code 0, a level of -7/8 vref against the sampled residue.

**Comparators.** A latch has no steady state. Each comparator's copy has its
clock held high and its pair's drains held 0.2 V below the supply, as they
stand just after reset, with its inputs at the common mode that the
comparator reads in the converter: the stage-1 summing nodes in
amplification for comp1 and the stage-2 top plates after the code-0 trial
for comp2. ``.noise`` gives the input-referred density of the pair and tail,
which is weighted with the response of an integrator over the integration
time and integrated. The integration time is measured on a second copy that
strobes once at the same common mode: from the clock's mid-supply crossing
to the mean of the pair's drains falling 0.4 V, about where the latch nmos
turn on. The latch's own noise during regeneration is left out, and ending
the integration early makes the estimate high rather than low.

**Floating nodes.** The operating points need DC paths where the circuit
holds charge. As in the loop bench, each such node gets a 1e12 H choke to
the level that a transient at the same corner leaves there: the bootstrap
capacitors' tops (to their bottom plates plus the stored level), the CMFB
node, and in amplification the summing nodes. The chokes are shorts at DC
and open above 1 Hz. The noise runs use the default solver, because KLU has
no noise analysis, with 1 Tohm shunts on every node so that its operating
point converges.

Sampling dynamics
-----------------

The stage-1 sampling network trails a moving input, which no DC input shows.
``benches/model/sampling_stage1.sp`` is the sampling bench's circuit and
record: bootstrapped input switches, the extracted array, comp1 and the OTA
inputs on the top plates, a 1.6 Vpp differential 3.53 MHz sine through 50 ohm,
17 frames at 7.5 MS/s after a warm-up frame, each read near balance as a
stage-1 code plus a multiple of the top-plate difference. The record is
fitted, by Gauss-Newton with the read-out scale as a further unknown, as

    v_sampled = g v(t_s - tau(v)) + off + k3 v^3,   tau(v) = tau0 + tau1 v + tau2 v^2

where v is the ideal differential input at the nominal sampling time t_s
(the end of the tracking pulse). The delay terms alone left 46 uV rms at tt;
the static cubic brings that to 27 uV. The parameters come from the read-out
as the sampling bench reads it, so they also take up whatever part of the
read-out's own error the form can hold (see below).

.. list-table:: Returned parameters
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``samp_gain``
     - g, the sample per volt of input, with the stage-1 DAC's ideal step
       (25 mV) as the read-out's unit
   * - ``samp_off_v``
     - off, V, which includes the read-out's own offset
   * - ``samp_tau0_s``, ``samp_tau1_s``, ``samp_tau2_s``
     - the delay polynomial, s, s/V and s/V^2; tau0 includes the switch
       drivers' delay after the nominal edge
   * - ``samp_k3``
     - k3, V/V^3

Results
-------

Schematic blocks with the extracted stage-1 array, nominal devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
   * - ``s1_noise_v``
     - uV rms
     - 74.7
     - 56.6
   * - ``ota_noise_v``
     - uV rms
     - 449
     - 384
   * - ``s2_noise_v``
     - uV rms
     - 320
     - 239
   * - ``comp1_noise_v``
     - uV rms
     - 223
     - 164
   * - ``comp2_noise_v``
     - uV rms
     - 649
     - 494
   * - ``samp_gain``
     -
     - 1.0003
     - 1.0001
   * - ``samp_off_v``
     - mV
     - -1.72
     - -1.34
   * - ``samp_tau0_s``
     - ps
     - 242
     - 377
   * - ``samp_tau1_s``
     - ps/V
     - -5.8
     - -8.3
   * - ``samp_tau2_s``
     - ps/V^2
     - 0.2
     - -40.1
   * - ``samp_k3``
     - uV/V^3
     - -422
     - -103
   * - SNDR of the read-out (sampling bench's method)
     - dB
     - 80.46
     - 75.41
   * - SNDR of the fitted error alone
     - dB
     - 81.52
     - 77.51
   * - SNDR of the held plates (no read-out)
     - dB
     - 85.55
     - 77.35
   * - SNDR of the same fit to the held plates, error alone
     - dB
     - 86.08
     - 80.22
   * - CPU time of the whole command
     - s
     - 85 to 101
     - 95 to 113

As a hand check, kT/C of the summing node's capacitance over the hold ratio,
sqrt(kT / C_tot) / a with C_tot = 455 cells of 3.645 fF / 0.70, is 60 uV a
side or 84 uV differential at tt. ``s1_noise_v`` is 11% lower. The same
probe on a plain RC network (300 ohm, 1.68 pF in series with 100 ohm, 0.72 pF
on the top node) gave sqrt(kT C_tot) / C_s to within 0.1%. Referred to the
converter input, the OTA's share is ``ota_noise_v`` / 7 and stage 2's
``s2_noise_v`` / 7.

Use
---

Run the command bench at one corner:

    signoff sim signoff/skorvi.toml noise --corner tt

It needs a ``[[bench]]`` entry with ``command = "python3 scripts/model_noise.py"``
and the six cells in ``cell``. ``scripts/model_noise.py`` prints each figure
as ``name = value``, with both SNDRs and its CPU time, writes
``$SIGNOFF_DIR/noise.txt`` with a ``name value`` line for each parameter,
and exits non-zero on any failed run, missing figure or noise figure that is
not positive and finite. It runs three ngspice processes: the sampling
transient (KLU), the residue deck (one frame, then three noise analyses) and
the tracking noise deck. The tests are in ``tests/test_noise.py``.

What is short
-------------

- The fitted error does not reproduce the sampling bench's SNDR within
  1 dB: at tt it gives 81.52 dB against 80.46 dB, at ss_cold 77.51 dB
  against 75.41 dB. What it leaves is no function of the instantaneous
  input, and it is not numerical: a tt run with reltol 1e-4 and a 0.5 ns
  step limit gave 80.41 dB and the same 27 uV left over.
- At tt most of the gap is in the read-out. ``sampling_check`` also reads
  the plates as the top-plate switches open (``samp_sndr_plates_db``): the
  top-plate difference over the hold ratio less the bit-5 bottom-plate
  difference, which no DAC level enters. Those samples give 85.55 dB, and
  the same fit to them gives 86.08 dB, within 1 dB. The read-out takes the
  stage-1 DAC's steps as ideal, so its weight errors are one suspect for the
  rest.
- At ss_cold the held plates give 77.35 dB and their fit 80.22 dB. The
  first fitted frame and the last two carry most of what is left (up to
  180 uV against 20 to 80 uV elsewhere), which points at the network's
  start-up and slow drift (``vcm_in`` rises 11 mV over the record) rather
  than at the input. Terms in the previous frame's DAC level, the slope's
  sign or higher powers did not take it out. The 17 frames of the bench's
  record cannot separate more terms; a longer record would, at about three
  times the sampling run's CPU time.
- The stage-2 sample counts the msb side only. The lsb array behind the
  bridge samples on its own top-plate switch, and its noise is left out.
- The hold ratios come from large-signal steps, while the noise runs see the
  tracking operating point, where the top plates sit higher and the gate
  capacitances differ.
- Flicker noise below 1 kHz is not counted.
- Only tt and ss_cold were run.
