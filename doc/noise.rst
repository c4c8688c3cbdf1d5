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
fitted by Gauss-Newton as

    v_sampled = g v(t_s - tau) + off + k3 v^3,   tau = tau0 + tau1 v + tau2 v^2 + d (t_s - t_mid)

where v is the ideal differential input at the nominal sampling time t_s
(the end of the tracking pulse) and t_mid the record's middle. The read-out
scale is fitted with the parameters. The drift d is the network's start-up:
over the 2.1 us record after power-up the sampling instant moves by 25 ps
(ss_cold) and 32 ps (ss_hot), while the bias and bootstrap levels are still
settling (``vcm_in`` rises 11 mV over the record at ss_cold). The model
runs in steady state, so ``sampling_parameters`` leaves d out. The static
cubic k3 takes up a third-harmonic term that the delay alone left.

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

``sampling_check`` compares the fitted error with the sampling bench's
SNDR, which it computes from the same run with the bench's own script. It
also reads the plates as the top-plate switches open (where their nmos gate
has fallen to 3/4 of the supply): the top-plate difference over the hold
ratio less the bit-5 bottom-plate difference, a sample that no DAC level
enters. These held plates are fitted the same way.

Results
-------

Schematic blocks with the extracted stage-1 array, nominal devices, one run
of ``scripts/model_noise.py`` at each corner, on the circuits before the
wake-up repair of the OTA's bias (not run again since). Run A's model bench
printed ``ota_noise_v`` 0.38 to 0.55 mV over the four corners, and the other
noise parameters, in its log.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - ``s1_noise_v``
     - uV rms
     - 73.7
     - 72.5
     - 55.7
     - 101.0
   * - ``ota_noise_v``
     - uV rms
     - 448
     - 474
     - 383
     - 547
   * - ``s2_noise_v``
     - uV rms
     - 320
     - 315
     - 238
     - 424
   * - ``comp1_noise_v``
     - uV rms
     - 223
     - 250
     - 163
     - 288
   * - ``comp2_noise_v``
     - uV rms
     - 652
     - 783
     - 504
     - 810
   * - ``samp_gain``
     -
     - 1.0003
     - 0.9996
     - 0.9998
     - 1.0005
   * - ``samp_off_v``
     - mV
     - -1.73
     - -1.37
     - -1.38
     - -2.22
   * - ``samp_tau0_s``
     - ps
     - 272
     - 626
     - 393
     - -129
   * - ``samp_tau1_s``
     - ps/V
     - -4.9
     - -4.8
     - -5.2
     - -6.5
   * - ``samp_tau2_s``
     - ps/V^2
     - 1.6
     - 4.2
     - 2.5
     - 5.6
   * - ``samp_k3``
     - uV/V^3
     - -461
     - 375
     - 266
     - -505
   * - Delay drift over the record
     - ps/us
     - 2.3
     - -15.1
     - -11.6
     - -1.3
   * - SNDR of the read-out (sampling bench's method)
     - dB
     - 80.37
     - 73.16
     - 75.05
     - 77.95
   * - SNDR of the fitted error alone
     - dB
     - 81.50
     - 73.26
     - 75.20
     - 79.50
   * - The same without the drift
     - dB
     - 81.34
     - 82.52
     - 84.01
     - 79.88
   * - SNDR of the held plates
     - dB
     - 86.31
     - 74.20
     - 77.12
     - 97.73
   * - SNDR of their fitted error alone
     - dB
     - 86.58
     - 74.36
     - 77.35
     - 101.22
   * - CPU time of the whole command
     - s
     - 85
     - 78
     - 87
     - 80

The read-out SNDRs are the sampling bench's own figures at each corner to
within 0.1 dB. Levels that the noise runs took from the circuit:

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Stage-1 hold ratio (read-out gain)
     - 0.700
     - 0.732
     - 0.730
     - 0.659
   * - Stage-2 hold ratio
     - 0.814
     - 0.844
     - 0.846
     - 0.774
   * - comp1 common mode, V
     - 0.725
     - 0.704
     - 0.737
     - 0.712
   * - comp2 common mode, V
     - 0.854
     - 0.830
     - 0.862
     - 0.844
   * - comp1 integration time, ps
     - 210
     - 320
     - 291
     - 174
   * - comp2 integration time, ps
     - 135
     - 218
     - 211
     - 101
   * - Input switch gate drive in tracking, V
     - 1.60
     - 1.45
     - 1.45
     - 1.72

At tt the OTA's input pair gives 68% of the power in ``ota_noise_v`` and
its pmos loads 22%. The pmos of the stage-2 top-plate switches give 91% of
``s2_noise_v``, because the hold ratio scales the top plates' noise by 1.2.

As a hand check, kT/C of the summing node's capacitance over the hold ratio,
sqrt(kT / C_tot) / a with C_tot = 455 cells of 3.645 fF / 0.70, is 60 uV a
side or 84 uV differential at tt. ``s1_noise_v`` is 13% lower. The same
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

- The fitted error reproduces the sampling bench's SNDR within 1 dB at
  ss_hot (0.10 dB) and ss_cold (0.15 dB), but not at tt (1.13 dB) or ff_hot
  (1.55 dB). There the read-out carries 27 uV (tt) and 41 uV (ff_hot) rms
  that is no function of the input: the held plates, which no DAC level
  enters, give 86.3 dB and 97.7 dB, and their own fit matches them within
  0.3 dB at tt. The read-out takes the stage-1 DAC's steps as ideal, so its
  weight errors are the first suspect. The returned parameters come from the
  read-out, as specified, so they take up part of that error: at tt the held
  plates give tau1 = 0.4 ps/V and k3 = -156 uV/V^3 against -4.9 ps/V and
  -461 uV/V^3 from the read-out. A tt run with reltol 1e-4 and a 0.5 ns step
  limit gave the same read-out SNDR (80.41 dB against 80.46 dB before the
  start-up lines were aligned) and the same 27 uV left over, so it is not
  numerical.
- At the slow corners the bench's SNDR is set by the start-up, not by the
  steady-state error: without the drift of 12 to 15 ps/us the fitted error
  gives 82.5 dB (ss_hot) and 84.0 dB (ss_cold) instead of 73.2 dB and
  75.0 dB. A model that runs from the returned parameters will read those
  higher figures.
- The 17 frames of the bench's record leave 9 degrees of freedom after the
  fit, so tau2 and k3 are loosely held; their sign changes between corners.
  A longer record would hold them better, at about three times the sampling
  run's CPU time.
- The stage-2 sample counts the msb side only. The lsb array behind the
  bridge samples on its own top-plate switch, and its noise is left out.
- The hold ratios come from large-signal steps, while the noise runs see the
  tracking operating point, where the top plates sit higher and the gate
  capacitances differ.
- Flicker noise below 1 kHz is not counted.
- ``skorvi/spice.py`` now writes signoff's own ngspice start-up lines into
  each command deck's folder. Before, the folder's one-line ``.spiceinit``
  hid them, and at ff_hot the kit's models stopped ngspice in their
  parameter check.
