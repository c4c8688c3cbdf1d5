"""Block parameters for the real-number model."""

import math
import resource
from pathlib import Path

from skorvi.measure import MeasureError
from skorvi.spice import ROOT, run_deck

DECKS = ROOT / "benches" / "model"
SIDES = ("p", "n")
STAGE1_GROUPS = ("b5", "b4", "b3", "b2", "b1", "b0", "bd", "bf")
STAGE1_CELLS = 512
STAGE2_GROUPS = ("b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd", "bx")

# Resampling step of the frame waveforms, and the tail window of the
# settling fit as shares of the largest slope
GRID_S = 0.1e-9
TAIL_UPPER = 0.3
TAIL_LOWER = 0.02
# Saturated level: the last part of the amplification phase
SATURATION_WINDOW_S = 5e-9


def figure(figures, name, low=-math.inf, high=math.inf):
    """One figure, failing if it is missing, not a number or out of range."""
    if name not in figures:
        raise MeasureError(f"{name} is missing")
    value = figures[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    if not low <= value <= high:
        raise MeasureError(f"{name} = {value:g} is outside {low:g} to {high:g}")
    return float(value)


def shares(figures, stage, groups):
    """Group shares of each side's summing node, failing unless they sum below 1."""
    params = {}
    for side in SIDES:
        total = 0.0
        for group in groups:
            name = f"{stage}_{side}_{group}"
            params[name] = figure(figures, name, 0.0, 1.0)
            total += params[name]
        if not 0 < total < 1:
            raise MeasureError(f"{stage} {side}-side shares sum to {total:g}, not below 1")
    return params


def stage1_parameters(figures):
    """Stage-1 group shares and the unit cell's capacitance.

    The unit is each side's array capacitance (its shares times the summing
    node's capacitance) over its 512 cells, the mean of both sides.
    """
    params = shares(figures, "s1", STAGE1_GROUPS)
    units = []
    for side in SIDES:
        total = figure(figures, f"s1_ctotal_{side}_f", 1e-13, 1e-10)
        array = sum(params[f"s1_{side}_{group}"] for group in STAGE1_GROUPS)
        units.append(array * total / STAGE1_CELLS)
    params["s1_unit_f"] = sum(units) / len(units)
    return params


def stage2_parameters(figures):
    """Stage-2 group shares and the top-plate gain."""
    params = shares(figures, "s2", STAGE2_GROUPS)
    params["s2_gain_top"] = figure(figures, "s2_gain_top", 0.0, 1.0)
    return params


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    times, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines()):
        fields = line.split()
        if not fields or (number == 0 and fields[0] == "time"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number + 1} has {len(fields)} columns, not 2")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path.name} line {number + 1} is not two numbers") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path.name} line {number + 1} is not finite")
        if times and time < times[-1]:
            raise MeasureError(f"{path.name} goes back in time at line {number + 1}")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path.name} holds no waveform")
    return times, values


def resample(times, values, start, stop, step=GRID_S):
    """Linear interpolation of a waveform on a uniform grid from start to stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    grid, out = [], []
    index = 0
    for point in range(count):
        time = start + point * step
        while index < len(times) - 2 and times[index + 1] < time:
            index += 1
        t0, t1 = times[index], times[index + 1]
        share = 0.0 if t1 == t0 else (time - t0) / (t1 - t0)
        grid.append(time)
        out.append(values[index] + share * (values[index + 1] - values[index]))
    return grid, out


def slopes(times, values, start, stop, step=GRID_S):
    """Slopes between neighbours of the uniform grid, at their midpoints."""
    grid, level = resample(times, values, start, stop, step)
    if len(grid) < 3:
        raise MeasureError("the window holds too few points for a slope")
    middles = [(grid[i] + grid[i + 1]) / 2 for i in range(len(grid) - 1)]
    rates = [(level[i + 1] - level[i]) / step for i in range(len(grid) - 1)]
    return middles, rates


def slew_rate(times, values, start, stop, step=GRID_S):
    """Largest magnitude of the slope in the window."""
    _, rates = slopes(times, values, start, stop, step)
    return max(abs(rate) for rate in rates)


def settling_tau(times, values, start, stop, upper=TAIL_UPPER, lower=TAIL_LOWER, step=GRID_S):
    """Time constant of the exponential tail of a step, from the log of its slope.

    The slope of a - b exp(-t/tau) is (b/tau) exp(-t/tau), whatever the final
    level, so tau is -1 over the fitted slope of ln|slope| in the tail: from
    where the slope first falls below `upper` of its peak to where it first
    falls below `lower`. The slope must keep its sign there.
    """
    middles, rates = slopes(times, values, start, stop, step)
    peak_index = max(range(len(rates)), key=lambda i: abs(rates[i]))
    peak = rates[peak_index]
    if peak == 0:
        raise MeasureError("the waveform does not move")
    first = last = None
    for index in range(peak_index, len(rates)):
        share = rates[index] / peak
        if first is None and share < upper:
            first = index
        if first is not None and share < lower:
            last = index
            break
    if first is None or last is None:
        raise MeasureError("the step does not settle within the window")
    window = range(first, last)
    if len(window) < 5:
        raise MeasureError("the settling tail holds fewer than five points")
    if any(rates[index] / peak <= 0 for index in window):
        raise MeasureError("the slope changes sign in the settling tail")
    xs = [middles[index] for index in window]
    ys = [math.log(abs(rates[index])) for index in window]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope >= 0:
        raise MeasureError("the settling tail does not decay")
    return -1 / slope


def saturated_level(times, values, start, stop, window=SATURATION_WINDOW_S):
    """Mean level over the last `window` of the phase, failing if it still moves."""
    grid, level = resample(times, values, max(start, stop - window), stop)
    mean = sum(level) / len(level)
    if max(level) - min(level) > 1e-3 * max(abs(mean), 1e-3):
        raise MeasureError(f"the output still moves by {max(level) - min(level):g} V "
                           "at the end of the phase, so it is not saturated")
    return mean


def read_table(path, columns):
    """Rows of a wrdata table: frequency and `columns` values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines()):
        fields = line.split()
        if not fields or (number == 0 and not _is_number(fields[0])):
            continue
        if len(fields) != columns + 1 or not all(_is_number(field) for field in fields):
            raise MeasureError(f"{path.name} line {number + 1} is not {columns + 1} numbers")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds no table")
    return rows


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def unity_frequency(frequencies, magnitudes):
    """First frequency where a falling magnitude crosses 1, log-interpolated."""
    for index in range(len(frequencies) - 1):
        above, below = magnitudes[index], magnitudes[index + 1]
        if above >= 1 > below:
            f0, f1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
            m0, m1 = math.log(above), math.log(below)
            return math.exp(f0 + (f1 - f0) * (0 - m0) / (m1 - m0))
    raise MeasureError("the magnitude does not fall through 1 in the sweep")


def value_at(frequencies, values, frequency):
    """Value at a frequency, log-interpolated in frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the sweep")
    for index in range(len(frequencies) - 1):
        if frequencies[index] <= frequency <= frequencies[index + 1]:
            f0, f1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
            share = 0.0 if f1 == f0 else (math.log(frequency) - f0) / (f1 - f0)
            return values[index] + share * (values[index + 1] - values[index])
    raise MeasureError(f"{frequency:g} Hz is outside the sweep")


# The amplification edge switches the flip section and releases the reset,
# which kicks the outputs one way and back within 1 to 2 ns; slopes in that
# time are not the stage's.
EDGE_SKIP_S = 1.2e-9
KICK_SPAN_S = 3e-9
# Amplification ends 0.1 ns before its frame does; the window stops earlier
END_MARGIN_S = 1e-9


def phase_start(times, values, edge, stop, step=GRID_S):
    """Start of a step's own response after the kick of its phase edge.

    That is EDGE_SKIP_S after the edge, or later if the slope runs against
    the step within KICK_SPAN_S of the edge: just after the last such slope.
    """
    middles, rates = slopes(times, values, edge, stop, step)
    _, (first, last) = resample(times, values, edge, stop, stop - edge)
    direction = 1 if last >= first else -1
    start = edge + EDGE_SKIP_S
    for middle, rate in zip(middles, rates):
        if middle > edge + KICK_SPAN_S:
            break
        if rate * direction < 0:
            start = max(start, middle + step)
    return start


def residue_parameters(figures, times, values):
    """Settling, slew and saturation from the four frames of the residue deck.

    Frame 1 is a small step, frame 2 a large one, frames 3 and 4 overdrive
    the stage up and down.
    """
    period = figure(figures, "frame_period_s", 1e-9, 1e-6)
    start = figure(figures, "amp_start_s", 0.0, period)

    def window(frame):
        edge, stop = frame * period + start, (frame + 1) * period - END_MARGIN_S
        return phase_start(times, values, edge, stop), stop

    _, levels = resample(times, values, window(0)[1] - GRID_S, window(0)[1])
    if not 0.03 <= abs(levels[-1]) <= 0.3:
        raise MeasureError(f"the small step ends at {levels[-1]:g} V, not near 0.1 V")
    _, levels = resample(times, values, window(1)[1] - GRID_S, window(1)[1])
    if not 0.8 <= abs(levels[-1]) <= 1.6:
        raise MeasureError(f"the large step ends at {levels[-1]:g} V, not near 1.2 V")
    high = saturated_level(times, values, *window(2))
    low = saturated_level(times, values, *window(3))
    if not high > 0 > low:
        raise MeasureError(f"the overdriven levels {high:g} and {low:g} V do not straddle zero")
    return {"res_tau_s": settling_tau(times, values, *window(0)),
            "ota_sr_v_per_s": slew_rate(times, values, *window(1)),
            "ota_vo_max_p_v": high,
            "ota_vo_max_n_v": low}


def loop_parameters(figures, rows):
    """Open-loop gains, and the residue loop's unity frequency and feedback factor.

    rows are frequency, |T|, |A| and |T|/|A| at zero differential output. The
    feedback factor is |T|/|A| at the unity frequency: at 10 Hz the input
    pair's Miller capacitance lowers it.
    """
    params = {name: figure(figures, name, 1.0, 1e7)
              for name in ("ota_a0_m", "ota_a0_z", "ota_a0_p")}
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the loop sweep's frequencies do not rise")
    unity = unity_frequency(frequencies, [row[1] for row in rows])
    params["loop_fu_hz"] = unity
    params["loop_beta"] = value_at(frequencies, [row[3] for row in rows], unity)
    if not 0 < params["loop_beta"] < 1:
        raise MeasureError(f"feedback factor {params['loop_beta']:g} is not between 0 and 1")
    return params


def level_parameters(figures):
    """Levels that the residue deck reads from the circuit."""
    return {"ota_vocm_v": figure(figures, "ota_vocm_v", 0.3, 1.5),
            "vref_v": figure(figures, "vref_v", 0.5, 1.1),
            "vcm_in_v": figure(figures, "vcm_in_v", 0.5, 1.5)}


def comparator_parameters(figures):
    """Offsets of both comparators, comp1's within its bisection window."""
    return {"comp1_offset_v": figure(figures, "comp1_offset_v", -6.4e-3, 6.4e-3),
            "comp2_offset_v": figure(figures, "comp2_offset_v", -0.1, 0.1)}


def cpu_seconds():
    """CPU time of the ngspice runs so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_run(figures, deck):
    """Fail unless a deck's own checks passed."""
    if figure(figures, "failed_checks") != 0:
        raise MeasureError(f"{deck}: {figures['failed_checks']:g} checks failed, see its log")


def block_parameters(corner):
    """Every parameter of the real-number model at one corner, in SI units."""
    folder = corner.folder
    for name in ("frames.txt", "loop.txt"):
        (folder / name).unlink(missing_ok=True)

    residue, _ = run_deck(corner, "residue", (DECKS / "residue.sp").read_text())
    check_run(residue, "residue")
    params = stage1_parameters(residue)
    params.update(loop_parameters(residue, read_table(folder / "loop.txt", 3)))
    params.update(residue_parameters(residue, *read_waveform(folder / "frames.txt")))
    params.update(level_parameters(residue))
    print(f"{corner.name}: residue deck done, {cpu_seconds():.0f} s of CPU so far", flush=True)

    # comp1 sits at the summing-node level, the stage-2 inputs at the
    # output common mode, vref and vcm_in where the residue deck found them
    level = figure(residue, "sum_level_v", 0.4, 1.2)
    levels = (f".param vcm1={level:.6g} vocm={params['ota_vocm_v']:.6g} "
              f"vrefv={params['vref_v']:.6g} vcmin={params['vcm_in_v']:.6g}\n")
    comparators, _ = run_deck(corner, "comparators",
                              levels + (DECKS / "comparators.sp").read_text())
    check_run(comparators, "comparators")
    params.update(stage2_parameters(comparators))
    params.update(comparator_parameters(comparators))
    print(f"{corner.name}: comparator deck done, {cpu_seconds():.0f} s of CPU in all", flush=True)
    return params
