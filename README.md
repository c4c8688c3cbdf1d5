# Skorvi

Skorvi is a 10-bit, 7.5 MS/s pipelined-SAR ADC in SKY130, the receive
converter of a 10BASE-T1L PHY. It runs from 1.62 to 1.98 V over -40 to 105 C,
converts 1.6 Vpp differential around a 0.9 V common mode against a 0.8 V
reference, and takes 16 periods of a 120 MHz clock for each conversion.

The first stage is a 6-bit SAR whose capacitor array is also the residue
amplifier's feedback network: a decoupled flip-around MDAC. Only a 16C part of
the 128C array flips around the OTA, so the residue is amplified by 8 at a
feedback factor near 1/8 behind a full 6-bit capacitive sub-DAC. A 7-bit
split-capacitor SAR converts the residue, and the logic joins the two codes
with three bits of redundancy:

    code = clip(16 * D1 + D2 - 56, 0, 1023)

```
 vinp, vinn ──► cdac1_switch ──► cdac1_array ── xp, xn ──┬──► comp1 ──────────────┐
 (50 ohm)        (bottom-plate    512 cells a side       │                        │
                  sampling)       flip section 64 ◄──┐   └──► ota ── voutp, voutn │
                                                     └────────────┘       │       │
 vref 0.8 V, ibias 10 uA ──► ota bias, vcm_in                             ▼       │
                                                          cdac2 (7-bit split) ──► comp2
 clk 120 MHz ──► ctrl (SystemVerilog in d_cosim): sequencer, two SAR registers,  │
                 correction ──► switch drivers, strobes; code[9:0], valid ◄──────┘
```

| Block | File | Note |
|---|---|---|
| Stage-1 array | `spice/cdac1_array.sp` (written by `scripts/gen_cdac1_array.py`), drawn by `scripts/draw_cdac1_array.py` | `doc/cdac1.rst`, `doc/cdac1_array.rst` |
| Stage-1 switches and drivers | `spice/cdac1_switch.sp` | `doc/cdac1.rst` |
| Residue OTA, bias, CMFB, vcm_in | `spice/ota.sp` | `doc/ota.rst` |
| Comparators | `spice/comp1.sp`, `spice/comp2.sp` | `doc/comparators.rst` |
| Stage-2 DAC | `spice/cdac2.sp` | `doc/cdac2.rst` |
| Top level (connects the blocks only) | `spice/skorvi_analog.sp` | |
| Conversion logic | `rtl/ctrl.sv`, `rtl/ctrl_cosim.sv` | |
| Real-number model | `model/skorvi_model.sv`, `tb/model_tb.sv` | `doc/model.rst` |
| Logic flow | `scripts/flow.sh`, `flow/` | `doc/flow.rst` |

## Results

Start with the datasheet, `doc/datasheet.rst`.

The stage-1 array is drawn (`scripts/draw_cdac1_array.py`) and clean in
KLayout's and Magic's DRC and in LVS; every converter and residue bench
simulates its extracted netlist, and the other blocks from their schematics.
The model rows come from the real-number model with parameters from block
runs at each corner (`doc/model.rst`). Rows marked (project) are the
project's own; the rest are the specification's. `doc/datasheet.rst` gives
the same table with each figure's source and run, and the curves.

Which run made each figure: every row below comes from one whole `.ci/run`
on a clean clone of the commit that added the model deck's shunt, with
shared/ beside it and an empty HOME (run A); the figures of a first whole run
two commits earlier were the same wherever both gave one, but for the
model's figures, which that shunt moved in the last digit. The staircase
decks give comp1 a 15 mV threshold shift, negative in `staircase` and
positive in `staircase_high`, at every corner. Ranges are over the mismatch
samples.

| Row | Bench figure | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `convert_tt`, `staircase` | `staircase.max_error_lsb` | at most 1.5 LSB | 0.57 | 0.57 | 0.57 | 0.28 |
| `staircase_offset_high` (project) | `staircase_high.max_error_lsb`, eight inputs and two probes | at most 1.5 LSB | 0.57 | 0.57 | 0.71 | 0.45 |
| `staircase_mismatch` (project) | `staircase_mismatch.max_error_lsb`, 4 seeds | at most 1.5 LSB | 0.57 to 0.71 | | | |
| `power` | `staircase.power_mw` | at most 0.8 mW | 0.701 | (0.617) | (0.618) | (0.823) |
| `model_agreement` | `staircase.model_match_lsb` | at most 1 LSB | 0 | 0 | 1 | 1 |
| `model_sndr` (stretch) | `model.sndr_db`, 1 MHz, -0.5 dBFS | at least 59 dB | (60.84) | 60.87 | 61.10 | (60.63) |
| `model_dnl` (stretch), `model_dnl_bound` (project) | `model.dnl_lsb` | none; at most 0.5 LSB | 0.203 | 0.188 | 0.203 | 0.188 |
| `settling` | `residue.settle_error_mv` | at most 1.0 mV | 0.003 | 0.582 | 0.042 | 0.547 |
| `residue_gain` | `residue.gain` | 7.88 to 8.12 | 7.980 | 7.975 | 7.988 | 7.956 |
| `residue_gain_mismatch` (project) | `residue_gain.gain`, 10 samples | 7.88 to 8.12 | 7.977 to 7.986 | 7.970 to 7.981 | 7.983 to 7.989 | 7.950 to 7.963 |
| `loop_pm` | `loop.pm_deg` | at least 55 deg | 87.8 | 89.8 | 92.3 | 87.6 |
| `cm_loop_pm` | `loop.cm_pm_deg` | at least 45 deg | 83.0 | 84.3 | 74.7 | 83.4 |
| `bias_loop_pm` (project) | `loop.bias_pm_deg` | at least 55 deg | 63.1 | 65.9 | 69.7 | 59.1 |
| `buffer_loop_pm` (project) | `loop.buffer_pm_deg` | at least 55 deg | 85.9 | 88.8 | 85.8 | 87.3 |
| `ota_dc_gain` (project) | `loop.dc_gain_db` | at least 60 dB | 68.5 | 64.0 | 71.6 | 60.7 |
| `bias_start` (project) | `startup.worst_error_mv`, 10 samples | at most 8 mV | 0.03 to 2.41 | 0.73 to 1.49 | 0.28 to 1.88 | 0.05 to 0.43 |
| `ripple` | `ripple.code_shift_lsb` | at most 1 LSB | 0 | 0 | 0 | 1 |
| `psrr` | `psrr.psrr_db`, worst of 20 samples | at least 40 dB | 74.2 | 72.5 | 77.2 | 63.3 |
| `redundancy_low` (project) | `staircase.stage2_min` | at most 47 | 38 | 45 | 45 | 41 |
| `redundancy_high` (project) | `staircase_high.stage2_max` | at least 81 | 86 | 83 | 87 | 86 |
| `comp2_resolution` (project) | `comp2.resolve_steps` | at most 0.25 step | 0.013 | 0.048 | 0.059 | 0.011 |
| `comp1_offset` (project) | `comp1_offset.offset_abs_mv`, worst of 20 samples | at most 15 mV | 6.55 | 6.85 | 6.15 | 6.75 |
| `sampling_sndr` (project) | `sampling.sndr_db` | at least 68 dB | 82.1 | 83.6 | 82.2 | 79.8 |
| `logic_bench`, `logic_reset` | `logic.failures`, `logic.reset_unknown_outputs` | 0 | 0, 0 | | | |
| `flow_violations` | `flow.violations` | 0 | 0 | | | |
| `flow_setup_slack`, `flow_hold_slack` | `flow.setup_slack_ns` (slow), `flow.hold_slack_ns` (fast) | at least 0 ns | 0.106, 0.185 | | | |

Figures in parentheses are printed at corners where the row does not apply.
The model's INL at tt / ss_hot / ss_cold / ff_hot: 0.216 / 0.223 / 0.197
/ 0.238 LSB, no missing code. The stage-1 array alone
(`signoff/cdac1_array.toml`, extracted, corners tt, ss_cold and ff_hot):

| Row | Bench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `beta` | `cdac1_weights.beta` | at least 0.11 | 0.1147 | 0.1167 | 0.1121 |
| `weight_error` | `cdac1_weights.max_weight_error_lsb` | at most 0.25 LSB | 0.041 | 0.033 | 0.053 |

Codes of the staircase at tt, from -0.79 to +0.79 V: 5, 158, 318, 466, 555,
702, 862, 1016, and the model gives the same eight. Codes are valid from the
fourth conversion after the supplies are up: the converter decks release
reset as the supplies come up and count from that conversion, and
`bias_start` holds every bias node of the OTA within 8 mV of its settled
level there (`doc/datasheet.rst`, Wake-up). `signoff/pending` is empty, and
CI prints it. The planted faults: a circuit slip in the OTA
(`tests/faults/ota_cascode_bias_resistor_long.patch`, fails `residue_gain`), one in
the stage-2 DAC that moves the model's DNL
(`tests/faults/cdac2_extra_cap_square_missing.patch`, fails
`model_dnl_bound`), one in the layout (`tests/faults/cdac1_b5_on_flip_track.patch`,
fails LVS) and one in the logic (`tests/faults/ctrl_correction_off_by_8.patch`,
fails `logic_bench`). The layout fault was caught at every corner in run A.
On the final commit `signoff run signoff/skorvi.toml --only faults` made
each of the other three fail its row: `residue_gain` 5.54 to 6.92 over the
four corners, `model_dnl_bound` 0.719 to 0.813 LSB at every corner, and 65
failures of the logic bench; that run was stopped while it ran the clean
rows again, so it gave no verdict. The OTA fault is new: the old one swapped
the string resistors around a cascode tap that the rebuilt bias no longer
has.

Whole-converter sines on the transistors (`make sine`, 13 cycles in 64
conversions at 0.79 V, recorded from the first valid conversion, extracted
array, no noise) against the model's figure for the same record from run A:

| Corner, comp1 shift | Transistors, SNDR (SFDR) | Model, SNDR | Model less transistors |
|---|---|---|---|
| tt, -15 mV | 61.75 dB (70.2 dB) | 62.46 dB | 0.71 dB |
| ss_cold, +15 mV | 61.53 dB (69.7 dB) | 62.38 dB | 0.85 dB |

## Use

You need `signoff` (the project's sign-off tool), ngspice 45 with d_cosim and
its Icarus library, Icarus Verilog 13, Magic, Netgen and KLayout with its
Python module, Python 3.11 and make; the logic's flow needs OpenROAD,
Yosys with `read_slang`, OpenROAD-flow-scripts at `$FLOW_HOME` and the kit at
`$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that what failed is on the pending list. In run A the stage-1 array's
configuration ended in SIGNOFF PASS and every row of the converter's was met
with `signoff/pending` empty, but its planted-fault stage failed: the OTA
fault's patch no longer applied to the rebuilt bias network, and the run was
stopped there. The patch was rewritten and the faults were checked again on
their own (below); no whole run has been made on the final commit.

Run the converter at the typical corner and print its codes:

    make convert

Run the tests: the Python tests, the logic's testbench and `signoff run` on
every configuration in `signoff/` (the stage-1 array's drawn-block checks,
then the converter's rows):

    make test

`.ci/run` installs what is missing and calls `make test`.

## Logic

`rtl/ctrl.sv` is the 16-cycle sequencer, both SAR registers, the dummy step
and the correction, with a synchronous active-low reset. Decisions made on a
rising edge are captured on the following falling edge, and every DAC change
comes half a cycle before the strobe that depends on it.

| Output | High from | Low from | Function |
|---|---|---|---|
| `trk1` | 15.5 | 2.5 | stage 1 tracks the input |
| `b1[5:0]` | | | stage-1 bits, updated at 3.5 to 8.5 |
| `dmy` | 8.5 | 15.5 | dummy half step |
| `amp`, `rst_ota` | 9.0, 15.5 | 15.5, 9.0 | amplification, OTA reset |
| `clk1` | 3.0 to 8.0 | 3.5 to 8.5 | comp1 strobes |
| `trk2` | 9.0 | 15.0 | stage 2 tracks the OTA |
| `b2[6:0]` | | | stage-2 bits, updated at 0.5 to 6.5 |
| `clk2` | 0.0 to 6.0 | 0.5 to 6.5 | comp2 strobes |
| `code[9:0]`, `valid` | 7.0 | 8.0 | corrected code and its strobe |

Times are clock cycles of the conversion; n.5 is the falling edge in cycle n.
`rtl/ctrl_cosim.sv` wraps the logic with one input vector (`clk`, `rst_n`,
`cmp1`, `cmp2`) and one output vector for d_cosim. `tb/ctrl_tb.sv` runs the
logic around the real-number model with the plan's ideal parameters and
checks the phase order, the codes at the inputs of the design review and at
26 code centres, the correction with a stage-1 offset of 50 LSB of either
sign (stage-2 codes within 8 of their ends), over-range inputs that clip to
0 and 1023 with the next conversion right, a reset in mid-conversion after
which the next code is right, and that no output is unknown after reset.
`scripts/flow.sh` takes the logic through the kit's stock OpenROAD flow
(`doc/flow.rst`).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `staircase` (`scripts/staircase_bench.py`, a command bench) | the whole converter on `benches/staircase.sp`: eight DC inputs from -0.79 to +0.79 V counted from the fourth conversion after the supplies are up, comp1 with a -15 mV threshold shift; then the block runs of the model at the same corner and the model with the same inputs and shift | `max_error_lsb`, `power_mw` and power by block, each code, `stage2_min`, `stage2_max`, `model_match_lsb` |
| `benches/staircase_high.sp` | the same converter deck with a +15 mV shift, plus two redundancy probes at +0.068 and +0.0665 V after the eight inputs, judged on the staircase's endpoint line | `max_error_lsb`, `stage2_max` |
| `benches/staircase_mismatch.sp` | the same with no added offset, four mismatch seeds at tt | `max_error_lsb` |
| `benches/ripple.sp` | whole converter, eight code-centre inputs on the corner's supply and under 30 mVpp, 4.1 MHz square ripple on vdda | `code_shift_lsb` |
| `benches/residue.sp` | stage 1, OTA and stage 2 as load, bench phases through the blocks' drivers, from the supply ramp; frame 2 samples when the converter's first valid conversion does | `settle_error_mv`, `gain`, `settle_error_0p45_mv` |
| `benches/startup.sp` | the OTA alone from a zero supply, loaded by a replica of stage 1's array and stage 2's input built from the kit's devices, under the logic's phases with reset released as the supplies come up, frames 0 to 13; no figures unless every node is within 0.5 mV between the last two frames | `vfb_error_mv`, `vcp_error_mv`, `vcm_in_error_mv`, `cmfb_error_mv`, `vbp_error_mv`, `vcn_error_mv`, `vocm_error_mv`, `worst_error_mv` |
| `benches/residue_gain.sp` | the same circuit, a shorter run for the gain alone from the first valid conversion, ten mismatch samples a corner | `gain` |
| `benches/loop.sp` | OTA in the amplification configuration at the level that a transient frame finds, Tian's method on the residue, CM, bias and `vcm_in` buffer loops | `pm_deg`, `cm_pm_deg`, `bias_pm_deg`, `buffer_pm_deg`, `dc_gain_db`, `gbw_mhz` |
| `benches/psrr.sp` | the same configuration, 1 MHz on vdda, 20 mismatch samples | `psrr_db` |
| `benches/comp2.sp` | comp2 on the real stage-2 DAC, last decision bisected after two searches | `resolve_steps` |
| `benches/comp1_offset.sp` | comp1's offset by bisection, 20 mismatch samples a corner | `offset_abs_mv` |
| `benches/sampling.sp` | the stage-1 sampling network alone, a 3.53 MHz full-scale sine through 50 ohm | `sndr_db` |
| `benches/cdac1_weights.sp` | the extracted stage-1 array alone (`signoff/cdac1_array.toml`) | `beta`, `max_weight_error_lsb` |
| `benches/switch_ron.sp`, `comp1.sp`, `comp2_char.sp`, `sine.sp` | characterisation that no row uses; run by hand with `signoff sim`, or `make sine` | |
| `model` (`scripts/model_bench.py`, a command bench) | block runs at the corner (`skorvi/characterise.py`, `skorvi/noise.py`), then the real-number model in Icarus: a 4096-point sine near 1 MHz and a 64-hit ramp, with the array's mismatch drawn once (`doc/model.rst`) | `sndr_db`, `dnl_lsb`, `inl_lsb`, every parameter |
| `make logic-bench` | `tb/ctrl_tb.sv` in Icarus, the logic around the ideal model | `failures`, `reset_unknown_outputs` |
| `make flow-bench` | `rtl/ctrl.sv` through the stock OpenROAD flow on sky130hd at 120 MHz, timed at a slow and a fast corner (`doc/flow.rst`) | `violations`, `setup_slack_ns`, `hold_slack_ns` |

The converter decks share `benches/converter_rig.sp`: vdda through 0.5 ohm
and vref through 10 ohm, both ramped from zero in 100 ns, 10 uA into ibias,
the input through 50 ohm a side, and the clock with 100 ps edges through
50 ohm. Reset is released at the first rising clock edge after the supplies
are up (12.5 T), and no deck takes a code before the fourth conversion. The
logic runs in d_cosim behind bridges with explicit delays. The measurement
scripts (`benches/*_post.py`) have their tests in `tests/`. Every run uses
one ngspice thread; the mismatch samples have fixed seeds.

`make crossed` runs the block benches at the corners that the locked set
leaves out: ss at -40 C and 1.98 V, ff at 105 C and 1.62 V, ff at -40 C, and
ss and ff transistors with the opposite resistor and capacitor corners
(`sweeps/crossed.toml`). Its results are in the design review note.

## Run time

Each deck must stay below 15 minutes of CPU on one ngspice thread. The
minutes below are wall minutes from `scripts/deck_times.py` in run A (from
each run's command line to the last line of its log), one ngspice thread a
run, with signoff running eight at once on this machine's eight cores; in
its last ten minutes a separate check of the planted faults ran beside it.

| Deck | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| staircase (deck, the model's block runs and the model) | 9.6 | 9.5 | 9.9 | 10.3 |
| staircase_high | 9.2 | 8.5 | 9.3 | 9.5 |
| staircase_mismatch, slowest of 4 | 7.7 | | | |
| ripple | 11.6 | 11.3 | 11.8 | 11.6 |
| model | 5.9 | 5.6 | 5.7 | 5.6 |
| residue | 1.4 | 1.3 | 1.4 | 1.3 |
| residue_gain, slowest of 10 | 1.2 | 1.1 | 1.2 | 1.1 |
| startup, slowest of 10 | 0.1 | 0.1 | 0.1 | 0.1 |
| loop | 3.8 | 4.1 | 3.4 | 3.1 |
| psrr, slowest of 20 | 1.2 | 1.5 | 1.2 | 1.0 |
| comp2 | 1.7 | 1.4 | 1.6 | 1.5 |
| comp1_offset, slowest of 20 | 0.3 | 0.2 | 0.3 | 0.3 |
| sampling | 0.8 | 0.9 | 1.0 | 0.9 |
| flow (runs once) | 7.2 | | | |
| logic (runs once) | 0.0 | | | |

The converter's rows add up to 342 run-minutes, and the planted faults rerun
the residue bench (about 6 minutes in all) and the model bench (about 23) at
every corner: about 370 run-minutes, or about 185 minutes on two cores, and
the rows took 46 minutes of wall time on eight cores. That is over the 200
run-minutes (100 on two cores, where CI must finish within 120) and the
30-minute aim on eight cores: CI would not finish on a two-core machine. The
floor is the sixteen converter decks (about 150 run-minutes here, about
95 CPU-minutes alone: 1.6 us of the whole converter takes about 13,000 time
points at four Newton iterations each over 800 MOSFETs with the kit's body
networks), the 80 psrr and 40 residue_gain runs (each pays about 10 s of
subcircuit expansion and two to three operating points of about 1,500
iterations), and the model bench twice at every corner. What was cut: the
warm-ups end at the stated wake-up (reset at 12.5 T instead of 41.5 T),
residue and residue_gain run 20 to 30 % shorter, psrr, loop and the model's
residue deck take their operating points from their AC runs, and the model's
sums in Icarus run bit by bit. A looser relative tolerance (2e-3) cut a
converter deck by 15 % but moved codes by 3 LSB, and gear integration made
it 30 % slower, so neither was kept.
