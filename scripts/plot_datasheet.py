#!/usr/bin/env python3
"""Datasheet curves from the model and a sign-off run.

Reads the model parameters that the model bench wrote at each corner of a
sign-off run (params.txt in its run folders) and the power by block group,
runs the model for the curves, and writes small PNGs to doc/datasheet/.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi import model  # noqa: E402
from skorvi.measure import MeasureError, read_figures, sndr_db  # noqa: E402

MISMATCH_SEED = 20261
NOISE_SEED = 7
SWEEP_POINTS = 1024
SPECTRUM_POINTS = 4096
FULL_SCALE_V = 0.8
FREQUENCIES_HZ = [0.1e6, 0.25e6, 0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6, 3.5e6]
AMPLITUDES_DBFS = [-40, -30, -20, -12, -6, -3, -1, -0.5]
STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 100, "font.size": 8}
POWER_BLOCKS = [("power_ota_mw", "OTA and bias"), ("power_stage1_mw", "stage-1 switches"),
                ("power_comparators_mw", "comparators"), ("power_stage2_mw", "stage-2 DAC"),
                ("power_reference_mw", "reference")]


def read_parameters(path):
    """A params.txt of name value lines; a garbled or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}, line {number}: {line!r}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: {line!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {line!r}")
        params[fields[0]] = value
    if not params:
        raise MeasureError(f"{path} holds no parameters")
    return params


def block_power(text):
    """Power of each block group in mW from a staircase log, and their total.

    The parts must add up to the bench's power_mw within 1 %.
    """
    figures = read_figures(text)
    missing = [name for name, _ in POWER_BLOCKS + [("power_mw", "")] if name not in figures]
    if missing:
        raise MeasureError("the staircase log lacks " + ", ".join(missing))
    parts = [(label, figures[name]) for name, label in POWER_BLOCKS]
    total = figures["power_mw"]
    if any(value < 0 for _, value in parts) or abs(sum(v for _, v in parts) - total) > 0.01 * total:
        raise MeasureError("the block powers do not add up to power_mw")
    return parts, total


def spectrum_dbfs(codes):
    """One-sided power spectrum of a coherent record, dB below a full-scale sine."""
    record = np.asarray(codes, dtype=float)
    if record.size < 8:
        raise MeasureError("a spectrum needs at least eight codes")
    record = record - record.mean()
    bins = np.fft.rfft(record) / record.size
    power = np.abs(bins) ** 2
    power[1:] *= 2
    full_scale = (model.CODES / 2) ** 2 / 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def sine_sndr(image, params, folder, name, frequency_hz, dbfs, points):
    cycles = model.coherent_cycles(frequency_hz, points)
    amplitude = FULL_SCALE_V * 10 ** (dbfs / 20)
    pairs = model.run(image, params, "sine", points, folder, name, seed=NOISE_SEED,
                      cycles=cycles, amp=amplitude)
    codes = [code for _, code in pairs]
    return cycles, codes, sndr_db(codes, cycles)


def plot_power(parts, total, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update(STYLE)
    figure, axes = plt.subplots()
    labels = [label for label, _ in parts]
    values = [value for _, value in parts]
    axes.barh(labels[::-1], values[::-1])
    for index, value in enumerate(values[::-1]):
        axes.text(value, index, f" {value * 1e3:.0f} uW", va="center")
    axes.set_xlabel(f"power (mW), tt, {total:.3f} mW in all")
    axes.set_xlim(0, max(values) * 1.3)
    figure.tight_layout()
    figure.savefig(out / "power.png")
    plt.close(figure)


def plot_all(corners, out, work):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update(STYLE)
    out.mkdir(parents=True, exist_ok=True)
    image = model.compile_bench(work)
    drawn = {name: model.with_mismatch(params, MISMATCH_SEED) for name, params in corners.items()}

    sweeps = [("SNDR against input frequency", "sndr_frequency.png",
               "input frequency (MHz), -0.5 dBFS", [frequency / 1e6 for frequency in FREQUENCIES_HZ],
               [(frequency, -0.5) for frequency in FREQUENCIES_HZ]),
              ("SNDR against amplitude", "sndr_amplitude.png", "input amplitude (dBFS), 1 MHz",
               AMPLITUDES_DBFS, [(1.0e6, level) for level in AMPLITUDES_DBFS])]
    for title, file_name, label, axis, points in sweeps:
        print(title, flush=True)
        figure, axes = plt.subplots()
        for name, params in drawn.items():
            values = [sine_sndr(image, params, work, f"{file_name[:-4]}_{name}_{index}", frequency,
                                level, SWEEP_POINTS)[2]
                      for index, (frequency, level) in enumerate(points)]
            axes.plot(axis, values, "o-", label=name)
        axes.set_xlabel(label)
        axes.set_ylabel("SNDR (dB)")
        axes.grid(True, alpha=0.3)
        axes.legend()
        figure.tight_layout()
        figure.savefig(out / file_name)
        plt.close(figure)

    first = next(iter(drawn))
    print(f"spectrum at {first}", flush=True)
    cycles, codes, value = sine_sndr(image, drawn[first], work, "spectrum", 1.0e6, -0.5,
                                     SPECTRUM_POINTS)
    power = spectrum_dbfs(codes)
    frequencies = np.arange(power.size) * model.FRAME_RATE_HZ / SPECTRUM_POINTS / 1e6
    figure, axes = plt.subplots()
    axes.plot(frequencies[1:], power[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{first}, {cycles / SPECTRUM_POINTS * model.FRAME_RATE_HZ / 1e6:.3f} MHz "
                   f"at -0.5 dBFS, {SPECTRUM_POINTS} points, SNDR {value:.1f} dB")
    axes.set_ylim(-130, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")
    plt.close(figure)

    print(f"DNL and INL at {first}", flush=True)
    start, stop, count = model.ramp_inputs(64)
    pairs = model.run(image, drawn[first], "ramp", count, work, "ramp", seed=NOISE_SEED,
                      vstart=start, vstop=stop)
    dnl, inl, _ = model.code_density([code for _, code in pairs])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True)
    codes = range(1, model.CODES - 1)
    upper.plot(codes, dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "dnl_inl.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/skorvi",
                        help="the sign-off run folder, whose spec/model/CORNER/params.txt it reads")
    parser.add_argument("--power", default="doc/datasheet/power_tt.txt",
                        help="power figures by block group, as a staircase log prints them")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_hot")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--work", default="build/datasheet")
    args = parser.parse_args(argv)
    try:
        corners = {}
        for name in args.corners.split(","):
            found = Path(args.run) / "spec" / "model" / name / "params.txt"
            corners[name] = read_parameters(found)
            print(f"{name}: {found}", flush=True)
        log = Path(args.power)
        if not log.is_file():
            raise MeasureError(f"{log} does not exist")
        parts, total = block_power(log.read_text())
        Path(args.out).mkdir(parents=True, exist_ok=True)
        print("power by block", flush=True)
        plot_power(parts, total, Path(args.out))
        plot_all(corners, Path(args.out), Path(args.work))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote the curves to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
