"""Noise and sampling-dynamics parameters for the real-number model."""

import importlib.util
import math
from pathlib import Path

from skorvi.measure import MeasureError, indexed, sndr_db, _solve
from skorvi.spice import ROOT, run_deck

DECKS = ROOT / "benches" / "model"
STAGE1_STEP_V = 1.6 / 64
FULL_SCALE_V = 0.8

# Device groups of the residue run, by the instance path that holds them
STAGE2_CELLS = ("xdac2.", "xcomp2.")
LOOP_CELLS = ("xota.", "xswitch.", "xarray.", "xcomp1.")

_runs = {}


# Stored runs
def _run(corner, name, body):
    """Run a deck once for each corner folder and keep its figures and log."""
    key = (str(corner.folder), name)
    if key not in _runs:
        _runs[key] = run_deck(corner, name, body)
    return _runs[key]


def _load_sampling_post():
    spec = importlib.util.spec_from_file_location("sampling_post", ROOT / "benches" / "sampling_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Raw files
def read_raw(text):
    """Vectors of an ngspice ASCII raw file with one real plot, by name."""
    lines = text.splitlines()
    count = points = None
    names = []
    values_at = None
    for index, line in enumerate(lines):
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError("the raw file holds complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise MeasureError("the raw file gives no variable count")
            for entry in lines[index + 1:index + 1 + count]:
                fields = entry.split()
                if len(fields) < 2:
                    raise MeasureError("the raw file's variable list is cut short")
                names.append(fields[1])
        elif line.startswith("Values:"):
            values_at = index + 1
            break
    if count is None or points is None or values_at is None or len(names) != count:
        raise MeasureError("the raw file has no complete header")
    tokens = [token for line in lines[values_at:] for token in line.split()]
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"the raw file holds {len(tokens)} numbers, not {points * (count + 1)}")
    vectors = {name: [] for name in names}
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise MeasureError(f"the raw file's point {point} is out of order")
            for name, value in zip(names, row[1:]):
                vectors[name].append(float(value))
    except ValueError as error:
        raise MeasureError(f"the raw file holds a value that is no number: {error}") from None
    for name, values in vectors.items():
        if any(not math.isfinite(value) for value in values):
            raise MeasureError(f"{name} in the raw file is not a number")
    return vectors


def read_raw_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    return read_raw(path.read_text(errors="replace"))


# Integration
def _check_spectrum(freqs, density):
    if len(freqs) != len(density) or len(freqs) < 2:
        raise MeasureError("a noise spectrum needs at least two points, one density for each frequency")
    if any(not math.isfinite(value) for value in list(freqs) + list(density)):
        raise MeasureError("a noise spectrum holds a value that is no number")
    if any(value < 0 for value in density):
        raise MeasureError("a noise density is negative")
    if any(low <= 0 or high <= low for low, high in zip(freqs, freqs[1:])):
        raise MeasureError("the frequencies of a noise spectrum do not rise")


def integrate_density(freqs, density, weight=None, steps=40):
    """Rms of a noise density in V/sqrt(Hz), integrated over its frequencies.

    Each interval is split into log-spaced steps with the power interpolated
    as a power law, so a coarse sweep of a smooth density integrates closely.
    weight(f), if given, multiplies the power (a sampling or integrating
    window's response).
    """
    _check_spectrum(freqs, density)
    total = 0.0
    for (f1, f2), (d1, d2) in zip(zip(freqs, freqs[1:]), zip(density, density[1:])):
        p1, p2 = d1 * d1, d2 * d2
        ratio = math.log(f2 / f1)
        grid = [f1 * math.exp(ratio * step / steps) for step in range(steps + 1)]
        if p1 > 0 and p2 > 0:
            slope = math.log(p2 / p1) / ratio
            powers = [p1 * (f / f1) ** slope for f in grid]
        else:
            powers = [p1 + (p2 - p1) * (f - f1) / (f2 - f1) for f in grid]
        if weight is not None:
            powers = [power * weight(f) for power, f in zip(powers, grid)]
        total += sum(0.5 * (a + b) * (y - x) for x, y, a, b in zip(grid, grid[1:], powers, powers[1:]))
    return math.sqrt(total)


def integrator_weight(tint):
    """Power response of an integrator over tint, one at DC."""
    if not tint > 0:
        raise MeasureError(f"integration time {tint} is not positive")

    def weight(freq):
        x = math.pi * freq * tint
        return 1.0 if x == 0 else (math.sin(x) / x) ** 2
    return weight


def comparator_noise(freqs, input_density, tint):
    """Input-referred rms of a comparator whose pair integrates for tint.

    A latch has no steady state, so this is an estimate from .noise. A copy of
    the comparator is held in its integration phase: clock high, the pair's
    drains held 0.2 V below the supply, as they stand just after reset, with
    its inputs at the common mode its comparator reads in the converter.
    input_density is that copy's input-referred density (pair and tail),
    which is weighted with the response of an integrator over tint, the time
    from the clock edge to the mean of the drains falling 0.4 V (about where
    the latch nmos turn on), and integrated. The latch's own noise during
    regeneration is divided by the integration gain and left out; ending the
    integration early makes the estimate high rather than low.
    """
    return integrate_density(freqs, input_density, integrator_weight(tint))


# Device shares of a noise run
def device_densities(vectors):
    """Output density of each device of a run with per-device output.

    ngspice gives each device's total and each of its generators; a device
    total is a name that other names extend with a generator suffix.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    stripped = {name: name[len("onoise") + 1:] for name in names}
    parents = set()
    for device in stripped.values():
        for index, character in enumerate(device):
            if character in "._":
                parents.add(device[:index])
    devices = {device: vectors[name] for name, device in stripped.items() if device in parents}
    if not devices:
        raise MeasureError("the noise run holds no device's share")
    return devices


def grouped_noise(vectors, groups):
    """Rms of each group of devices, and of the whole output.

    groups maps a group name to instance-path prefixes; devices that match
    none fall in "other". The shares must add up to the output's own total.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("the noise run holds no frequency or output spectrum")
    freqs = vectors["frequency"]
    devices = device_densities(vectors)
    powers = {name: [0.0] * len(freqs) for name in list(groups) + ["other"]}
    for device, density in devices.items():
        path = device.split(".", 1)[1] if "." in device else device
        group = next((name for name, prefixes in groups.items()
                      if any(path.startswith(prefix) for prefix in prefixes)), "other")
        powers[group] = [total + value * value for total, value in zip(powers[group], density)]
    result = {name: integrate_density(freqs, [math.sqrt(value) for value in power])
              for name, power in powers.items()}
    total = integrate_density(freqs, vectors["onoise_spectrum"])
    shared = math.sqrt(sum(value * value for value in result.values()))
    if total == 0 or abs(shared / total - 1) > 0.01:
        raise MeasureError(f"device shares add up to {shared:.4g} V, not the output's {total:.4g} V")
    result["total"] = total
    return result


# Sampling dynamics
def ideal_input(time, amplitude, freq, delay):
    return amplitude * math.sin(2 * math.pi * freq * (time - delay))


def _tau(params, level, elapsed):
    return params[2] + params[3] * level + params[4] * level * level + params[6] * elapsed


def _model(params, time, amplitude, freq, delay, reference):
    level = ideal_input(time, amplitude, freq, delay)
    shifted = ideal_input(time - _tau(params, level, time - reference), amplitude, freq, delay)
    return params[0] * shifted + params[1] + params[5] * level ** 3


def fit_sampling(times, codes, residues, amplitude, freq, delay):
    """Fit the sampled record to g v(t - tau(v)) + off + k3 v^3.

    tau(v) = tau0 + tau1 v + tau2 v^2, with v the ideal input at the nominal
    sampling time: a level-dependent delay. k3 is a static cubic, which the
    records need beside the delay. Each sample is read as a stage-1 code plus
    a multiple of the top-plate difference, so the read-out scale is fitted
    too, and so is a drift of the delay over the record, which the network's
    start-up leaves at the slow corners. Returns the parameters and a dict of
    the drift (s per s from the record's middle), the scale and the rms of
    what is left.
    """
    if len(codes) != len(times) or len(residues) != len(times):
        raise MeasureError("every sample needs a time, a code and a residue")
    targets = [STAGE1_STEP_V * code - FULL_SCALE_V for code in codes]
    return _fit(times, targets, residues, amplitude, freq, delay)


def fit_samples(times, samples, amplitude, freq, delay):
    """The same fit of samples given in volts, with no read-out."""
    return _fit(times, samples, None, amplitude, freq, delay)


def _fit(times, targets, residues, amplitude, freq, delay, iterations=30):
    count = len(times)
    if len(targets) != count or count < 10:
        raise MeasureError("the sampling fit needs at least ten samples")
    values = list(times) + list(targets) + list(residues or []) + [amplitude, freq, delay]
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a sampling record value is not a number")
    if not amplitude > 0 or not freq > 0:
        raise MeasureError("the input sine has no amplitude or frequency")
    levels = [ideal_input(time, amplitude, freq, delay) for time in times]
    readout = residues if residues is not None else [0.0] * count
    reference = sum(times) / count

    # Gauss-Newton on gain, offset, tau0, tau1, tau2, k3, drift and the read-out scale
    size = 8 if residues is not None else 7
    params = [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    omega = 2 * math.pi * freq
    for _ in range(iterations):
        rows = []
        errors = []
        for time, level, target, residue in zip(times, levels, targets, readout):
            elapsed = time - reference
            shifted = time - _tau(params, level, elapsed)
            slope = -params[0] * amplitude * omega * math.cos(omega * (shifted - delay))
            predicted = _model(params, time, amplitude, freq, delay, reference) - STAGE1_STEP_V * params[7] * residue
            row = [ideal_input(shifted, amplitude, freq, delay), 1.0, slope, slope * level,
                   slope * level * level, level ** 3, slope * elapsed, -STAGE1_STEP_V * residue]
            rows.append(row[:size])
            errors.append(target - predicted)
        normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
        projection = [sum(row[i] * error for row, error in zip(rows, errors)) for i in range(size)]
        scales = [math.sqrt(normal[i][i]) or 1.0 for i in range(size)]
        scaled = [[normal[i][j] / (scales[i] * scales[j]) for j in range(size)] for i in range(size)]
        step = _solve(scaled, [projection[i] / scales[i] for i in range(size)])
        params = [value + delta / scale for value, delta, scale in zip(params, step, scales)] + params[size:]
    residuals = [target + STAGE1_STEP_V * params[7] * residue
                 - _model(params, time, amplitude, freq, delay, reference)
                 for time, target, residue in zip(times, targets, readout)]
    rms = math.sqrt(sum(value * value for value in residuals) / count)
    return ({"samp_gain": params[0], "samp_off_v": params[1], "samp_tau0_s": params[2],
             "samp_tau1_s": params[3], "samp_tau2_s": params[4], "samp_k3": params[5]},
            {"drift": params[6], "scale": params[7], "rms": rms})


def model_record(params, times, amplitude, freq, delay, drift=0.0):
    """Samples that the fitted sampling error alone gives at the given times.

    drift, s per s from the record's middle, adds the start-up's drift of
    the delay; the model's parameters leave it out.
    """
    vector = [params["samp_gain"], params["samp_off_v"], params["samp_tau0_s"],
              params["samp_tau1_s"], params["samp_tau2_s"], params["samp_k3"], drift]
    reference = sum(times) / len(times)
    return [_model(vector, time, amplitude, freq, delay, reference) for time in times]


def _sampling_record(figures):
    for name in ("frames", "cycles", "sample_time_0", "frame_time", "input_freq", "input_amp", "input_delay"):
        if name not in figures or not math.isfinite(figures[name]):
            raise MeasureError(f"{name} is missing")
    count = figures["frames"]
    if count != int(count) or count < 10:
        raise MeasureError(f"frames = {count} is no record of ten or more frames")
    count = int(count)
    frame = figures["frame_time"]
    times = [figures["sample_time_0"] + index * frame for index in range(count)]

    # The log's six digits put the input 1e-5 off coherence, about 15 uV by
    # the record's end, so the frequency comes from the cycle count.
    freq = figures["cycles"] / (count * frame)
    if abs(freq / figures["input_freq"] - 1) > 1e-4:
        raise MeasureError(f"{figures['cycles']} cycles in {count} frames do not match the input's frequency")
    return (times, indexed(figures, "code", count), indexed(figures, "sample", count),
            figures["input_amp"], freq, figures["input_delay"], figures["cycles"])


def sampling_run(corner):
    """The stage-1 sampling transient at the corner: figures and log."""
    return _run(corner, "sampling_stage1", (DECKS / "sampling_stage1.sp").read_text())


def sampling_check(corner):
    """SNDR of the sampling bench's read-out and of the fitted error alone.

    The fitted error is given with and without the start-up's drift of the
    delay. The plates are also read as the top-plate switches open, the
    top-plate difference over the hold ratio less the bit-5 bottom-plate
    difference, which no DAC level enters, and fitted the same way.
    """
    figures, text = sampling_run(corner)
    bench = _load_sampling_post().sampling_figures(text)
    times, codes, residues, amplitude, freq, delay, cycles = _sampling_record(figures)
    params, extra = fit_sampling(times, codes, residues, amplitude, freq, delay)
    ratio = abs(bench["readout_gain"])
    plates = [bottom - top / ratio for top, bottom in
              zip(indexed(figures, "top", len(times)), indexed(figures, "bottom", len(times)))]
    plate_params, plate_extra = fit_samples(times, plates, amplitude, freq, delay)

    def model_sndr(fitted, drift):
        return sndr_db(model_record(fitted, times, amplitude, freq, delay, drift), cycles)
    return {"samp_sndr_bench_db": bench["sndr_db"],
            "samp_sndr_model_db": model_sndr(params, extra["drift"]),
            "samp_sndr_steady_db": model_sndr(params, 0.0),
            "samp_fit_rms_v": extra["rms"], "samp_drift_s_per_s": extra["drift"],
            "samp_readout_gain": bench["readout_gain"],
            "samp_sndr_plates_db": sndr_db(plates, cycles),
            "samp_sndr_plates_model_db": model_sndr(plate_params, plate_extra["drift"]),
            "samp_plates_fit_rms_v": plate_extra["rms"], "samp_plates_tau1_s": plate_params["samp_tau1_s"],
            "samp_plates_tau2_s": plate_params["samp_tau2_s"], "samp_plates_k3": plate_params["samp_k3"]}


def sampling_parameters(corner):
    """Dynamic error of the stage-1 sampling network at the corner.

    A short run of the sampling network (bootstrapped input switches,
    extracted array) samples a near-full-scale sine at 3.53 MHz, and the
    record is fitted as v_sampled = g v(t_s - tau(v)) + off, with
    tau(v) = tau0 + tau1 v + tau2 v^2 and v the differential input.
    """
    figures, _ = sampling_run(corner)
    times, codes, residues, amplitude, freq, delay, _ = _sampling_record(figures)
    params, _ = fit_sampling(times, codes, residues, amplitude, freq, delay)
    return params


# Noise
def _figure(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{name} is missing")
    return figures[name]


def noise_parameters(corner):
    """Noise estimates for the model, rms volts, differential.

    ngspice has no periodic noise analysis and its devices are silent in
    transient, so every figure is an estimate from .noise at an operating
    point that a transient at the same corner sets, integrated from 1 kHz
    to 100 GHz.

    s1_noise_v: the charge that the stage-1 summing nodes keep at the end of
    tracking (input switches on, top plates on vcm_in, 50 ohm source), as
    volts at the converter input. ota_noise_v: the residue loop's devices
    (OTA, stage-1 switches and array, comp1) at the stage-2 sample in
    amplification, in residue volts. s2_noise_v: stage 2's own devices
    (its DAC and comp2) at the same sample. comp1_noise_v, comp2_noise_v:
    input-referred, see comparator_noise.
    """
    figures, _ = _run(corner, "noise_residue", (DECKS / "noise_residue.sp").read_text())
    shares = grouped_noise(read_raw_file(corner.folder / "noise_residue.raw"),
                           {"loop": LOOP_CELLS, "stage2": STAGE2_CELLS})
    comparators = {}
    for name in ("comp1", "comp2"):
        vectors = read_raw_file(corner.folder / f"noise_{name}.raw")
        for vector in ("frequency", "inoise_spectrum"):
            if vector not in vectors:
                raise MeasureError(f"noise_{name}.raw holds no {vector}")
        comparators[name] = comparator_noise(vectors["frequency"], vectors["inoise_spectrum"],
                                             _figure(figures, f"{name}_tint_s"))

    sampling, text = sampling_run(corner)
    ratio = abs(_load_sampling_post().sampling_figures(text)["readout_gain"])
    if not 0.3 < ratio < 1:
        raise MeasureError(f"the summing nodes' read-out gain {ratio} is outside 0.3 to 1")
    levels = "".join(f".param {name}={_figure(sampling, name):.6g}\n"
                     for name in ("boot_p", "boot_n", "cmfb_level"))
    body = levels + f".param inv_ratio={1 / ratio:.6g}\n" + (DECKS / "noise_track.sp").read_text()
    _run(corner, "noise_track", body)
    track = read_raw_file(corner.folder / "noise_track.raw")
    stage1 = integrate_density(track["frequency"], track["onoise_spectrum"])

    return {"s1_noise_v": stage1, "ota_noise_v": shares["loop"], "s2_noise_v": shares["stage2"],
            "comp1_noise_v": comparators["comp1"], "comp2_noise_v": comparators["comp2"]}
