Converter model
===============

``model/skorvi_model.sv`` is a real-number SystemVerilog model of
``spice/skorvi_analog.sp``: the same ports, with the input as a real
differential voltage. It runs in Icarus around the conversion logic
``rtl/ctrl.sv``, so the correction, the sequencing and the over-range
clipping are the logic's own. ``tb/model_tb.sv`` drives it with a list of
inputs, a coherent sine or a ramp and writes one code a conversion.

Every parameter arrives as a plusarg and a missing one stops the run. At a
corner they come from block simulations that the same command bench runs
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (the extracted stage-1
array, the other blocks from their schematics):
``skorvi/characterise.py`` for the capacitor shares, the residue loop and
the comparators' offsets, ``skorvi/noise.py`` for the noise and the
sampling network's lag. The notes "Block parameters of the real-number
model" and "Noise and sampling parameters of the model" give each method and
its figures. No figure assumes trim.

Equations
---------

Stage 1 samples the input ``v`` on the bottom plates of its 448 sampling
cells a side while the top plates sit on ``vcm_in``. The sampling network
trails a moving input by a lag that depends on the level, so the model
samples

  vs = v - (tau0 + tau1 v + tau2 v^2) dv/dt + n1

with ``n1`` the tracking noise. After sampling, each bottom-plate group k of
side p moves from the sampled input to vref or vssa, and the summing node
moves by its share ``s1_p_k = C_k / C_total,p`` of that step:

  xp = sum_k s1_p_k (V_pk - (vcm + vs/2)),  xn = sum_k s1_n_k (V_nk - (vcm - vs/2))

A high bit puts its p plate on vref and its n plate on vssa; the dummy's p
plate moves from vssa to vref with ``dmy`` (the half step) while its n plate
stays on vref. ``vcm`` is the input common mode. The shares hold the drawn
array, its wiring and every load on the summing nodes, so the part of each
node's capacitance that samples nothing (the parasitic) scales the step, and
the difference between the two sides' parasitics turns the input common mode
into a differential offset. comp1 decides ``xn - xp`` against its offset
plus its noise.

In amplification the flip section (share ``s1_k = bf``) moves from vref to
the OTA outputs. With ``D = xn - xp`` at the end of the conversion, the
settled residue follows from charge conservation and the OTA's gain
``A(Vo)``, interpolated through its three measured points at -0.5, 0 and
+0.5 V:

  Vo (beta + 1/A(Vo)) = D + (s1_n_bf - s1_p_bf)(vocm - vref),  beta = (s1_p_bf + s1_n_bf)/2

which is the residue gain 8 (1 - 1/(1 + A beta)) for an ideal array. The
output clips at the stage's measured swing. It settles from zero over the
time from ``amp`` to the falling edge of ``trk2`` with the closed-loop time
constant ``tau`` and the slew rate ``SR``: it slews while the error exceeds
``SR tau``, then decays as exp(-t/tau).

Stage 2 samples ``Vo`` plus the OTA's and its own sampling noise, and its top
plates move by the shares ``s2_p_k`` of each bottom-plate step: bits, dummy
(p on vssa, n on vref) and the extra capacitor (on vref on both sides).
comp2 decides ``topn - topp`` against its offset plus its noise. The
stage-2 reach and LSB follow from these shares.

Noise is a Gaussian draw at each sample and decision, from a seeded
sequence. ngspice's devices are silent in transient and it has no periodic
noise analysis, so every noise figure is an estimate from ``.noise``.

The model leaves out: the settling of each SAR trial (the stage-1 redundancy
covers it, and stage 2 is held to a quarter step by the ``comp2_resolution``
row), the comparators' metastability, kickback, supply and reference
ripple, and the start-up of the bias network and vcm_in.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - From
   * - ``s1_p_b5`` .. ``s1_p_bd``, ``s1_p_bf``, ``s1_n_*``
     - Share of each stage-1 group in its summing node
     - AC run of the extracted array with the switches, comp1 and the OTA
   * - ``s1_unit_f``
     - Unit cell capacitance; sets the mismatch draw
     - same run
   * - ``s2_p_b6`` .. ``s2_p_b0``, ``s2_p_bd``, ``s2_p_bx``, ``s2_n_*``
     - Share of each stage-2 group in its top plate
     - AC run of cdac2 with comp2
   * - ``ota_a0_m``, ``ota_a0_z``, ``ota_a0_p``
     - OTA gain at -0.5, 0 and +0.5 V output
     - residue loop, as the loop bench
   * - ``res_tau_s``, ``ota_sr_v_per_s``
     - Closed-loop time constant and slew rate
     - residue stage transient
   * - ``ota_vo_max_p_v``, ``ota_vo_max_n_v``
     - Output clip levels
     - residue stage, overdriven
   * - ``ota_vocm_v``, ``vref_v``, ``vcm_in_v``
     - Output common mode in amplification, reference, top-plate level
     - same
   * - ``comp1_offset_v``, ``comp2_offset_v``
     - Comparator offsets, nominal devices
     - bisection of each comparator's trip point
   * - ``s1_noise_v``, ``ota_noise_v``, ``s2_noise_v``, ``comp1_noise_v``, ``comp2_noise_v``
     - Noise estimates, rms
     - ``.noise`` runs ("Noise and sampling parameters of the model")
   * - ``samp_tau0_s``, ``samp_tau1_s``, ``samp_tau2_s``
     - Sampling lag polynomial
     - stage-1 sampling transient (same note)

The sampling fit also returns a gain, an offset and a cubic term. The model
does not use them: the fit's read-out takes the stage-1 DAC as ideal, and
the shares above already give the static transfer, so they would count the
array twice.

Mismatch
--------

For SNDR and DNL the model bench draws the capacitor mismatch once, from a
fixed seed: each group of n cells moves by sigma / sqrt(n) of its share,
with sigma the kit's figure for ``cap_mim_m3_1`` (0.47 % over the square
root of the cell's widened area in square micrometres, the area read from
``s1_unit_f`` at the kit's 2 fF/um2 area term; about 0.35 % for the unit
cell at tt), and each side's shares are scaled to stay whole.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Prints
   * - ``model``
     - ``scripts/model_bench.py``
     - every parameter; ``sndr_db`` (4096-point coherent sine near 1 MHz
       at -0.5 dBFS, noise and mismatch); ``dnl_lsb``, ``inl_lsb``,
       ``missing_codes``, ``fewest_hits`` (ramp, 64 hits a code);
       ``sine64_low_sndr_db`` and ``sine64_high_sndr_db`` (the
       whole-converter sine's record, 13 cycles in 64 conversions at 0.79 V,
       with comp1 shifted by -15 and +15 mV, no noise or mismatch)
   * - ``staircase``
     - ``scripts/staircase_bench.py``
     - the transistor staircase's figures, then the model's codes for the
       same eight inputs and comp1 shift (no noise, since the transistors
       have none in transient) and ``model_match_lsb``, the largest code
       difference
   * - ``logic``
     - ``make logic-bench``
     - the logic around the ideal model (``skorvi.model.nominal_parameters``)

Run it yourself with ``signoff sim signoff/skorvi.toml model --corner tt``.
The curves in the datasheet come from ``scripts/plot_datasheet.py``, which
reads the ``params.txt`` that the model bench writes at each corner.
