"""Figures from the converter benches."""

import math
import os
import re
from pathlib import Path

FIGURE_LINE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)"
)


class MeasureError(Exception):
    """A bench output that can't give its figure."""


def read_figures(text):
    """Return every 'name = number' line of an ngspice log, last value winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def indexed(figures, prefix, count):
    """Return figures prefix_0 .. prefix_{count-1}, failing on any missing one."""
    values = []
    for index in range(count):
        name = f"{prefix}_{index}"
        if name not in figures:
            raise MeasureError(f"{name} is missing")
        value = figures[name]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        values.append(value)
    return values


def as_codes(values, bits=10):
    """Round bridge read-outs to integer codes, failing on a level between codes."""
    codes = []
    for value in values:
        code = round(value)
        if abs(value - code) > 0.05 or not 0 <= code < 2 ** bits:
            raise MeasureError(f"read-out {value} is no {bits}-bit code")
        codes.append(code)
    return codes


def endpoint_fit_errors(inputs, codes, extra_inputs=(), extra_codes=()):
    """Code errors in LSB against the line through the lowest and highest input.

    Extra points are judged against the same line without setting it.
    """
    if len(inputs) != len(codes) or len(extra_inputs) != len(extra_codes):
        raise MeasureError("inputs and codes differ in number")
    if len(inputs) < 3:
        raise MeasureError("an endpoint fit needs at least three points")
    order = sorted(range(len(inputs)), key=lambda index: inputs[index])
    low, high = order[0], order[-1]
    span = inputs[high] - inputs[low]
    if span <= 0:
        raise MeasureError("the inputs do not span a range")
    slope = (codes[high] - codes[low]) / span
    return [code - (codes[low] + slope * (vin - inputs[low]))
            for vin, code in zip(list(inputs) + list(extra_inputs), list(codes) + list(extra_codes))]


def max_abs(values):
    return max(abs(value) for value in values)


def code_shift(clean, disturbed):
    """Largest code difference between two conversions of the same inputs."""
    if len(clean) != len(disturbed) or not clean:
        raise MeasureError("the two code sets differ in number or are empty")
    return max(abs(a - b) for a, b in zip(clean, disturbed))


def stage2_codes(codes, stage1):
    """Stage-2 codes behind each output code: code = 16 D1 + D2 - 56."""
    if len(codes) != len(stage1):
        raise MeasureError("codes and stage-1 codes differ in number")
    stage2 = []
    for code, first in zip(codes, stage1):
        if code in (0, 1023):
            raise MeasureError(f"code {code} is clipped, so its stage-2 code is unknown")
        second = code - 16 * first + 56
        if not 0 <= second < 128:
            raise MeasureError(f"code {code} and stage-1 code {first} give no 7-bit stage-2 code")
        stage2.append(second)
    return stage2


def bench_log(argv):
    """The log a post script reads: its argument, else run.log in $SIGNOFF_DIR."""
    if argv:
        log = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no log given and SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    return log.read_text(errors="replace")


def _check_record(samples, cycles):
    count = len(samples)
    if count < 5:
        raise MeasureError("a sine fit needs at least five samples")
    if any(not math.isfinite(value) for value in samples):
        raise MeasureError("a sample is not a number")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is no coherent record below Nyquist")
    if math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{int(cycles)} cycles in {count} samples repeat phases")
    return count, int(cycles)


def _solve(matrix, vector):
    """Solve a small square linear system by Gaussian elimination."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    solution = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][entry] * solution[entry] for entry in range(row + 1, size))
        solution[row] = total / rows[row][row]
    return solution


def sine_fit(samples, cycles, regressors=()):
    """Least-squares sine at a known coherent frequency.

    Each regressor is a record of the same length whose scale is fitted too.
    Returns offset, amplitude, phase, the regressors' scales and the residuals.
    """
    count, cycles = _check_record(samples, cycles)
    for record in regressors:
        if len(record) != count or any(not math.isfinite(value) for value in record):
            raise MeasureError("a regressor differs in length from the record or is not a number")
    angles = [2 * math.pi * cycles * index / count for index in range(count)]
    columns = [[1.0] * count, [math.cos(angle) for angle in angles],
               [math.sin(angle) for angle in angles]] + [list(record) for record in regressors]
    normal = [[sum(x * y for x, y in zip(left, right)) for right in columns] for left in columns]
    projection = [sum(x * y for x, y in zip(column, samples)) for column in columns]
    solution = _solve(normal, projection)
    residuals = [samples[index] - sum(solution[column] * columns[column][index]
                                      for column in range(len(columns)))
                 for index in range(count)]
    offset, in_phase, quadrature = solution[:3]
    amplitude = math.hypot(in_phase, quadrature)
    phase = math.atan2(in_phase, quadrature)
    return offset, amplitude, phase, solution[3:], residuals


def sndr_db(samples, cycles, regressors=()):
    """Signal to noise and distortion of a coherent record, from its sine fit."""
    _, amplitude, _, _, residuals = sine_fit(samples, cycles, regressors)
    noise = sum(value * value for value in residuals) / len(residuals)
    if amplitude == 0:
        raise MeasureError("the record holds no sine")
    if noise == 0:
        raise MeasureError("the record fits a sine exactly, so its SNDR is unbounded")
    return 10 * math.log10(amplitude * amplitude / 2 / noise)


def bin_powers(samples):
    """Power in each DFT bin from 0 to N/2 of a real record, one-sided."""
    count = len(samples)
    powers = []
    for frequency in range(count // 2 + 1):
        real = 0.0
        imaginary = 0.0
        for index, value in enumerate(samples):
            angle = 2 * math.pi * frequency * index / count
            real += value * math.cos(angle)
            imaginary -= value * math.sin(angle)
        power = (real * real + imaginary * imaginary) / (count * count)
        if 0 < frequency < count / 2:
            power *= 2
        powers.append(power)
    return powers


def harmonic_bin(order, cycles, count):
    """Bin that harmonic `order` of a tone in bin `cycles` folds into."""
    folded = (order * cycles) % count
    return min(folded, count - folded)


def spurs_dbc(samples, cycles):
    """SFDR and third harmonic in dB below the tone of a coherent record."""
    count, cycles = _check_record(samples, cycles)
    powers = bin_powers(samples)
    signal = powers[cycles]
    if signal == 0:
        raise MeasureError("the record holds no sine")
    spurs = [power for frequency, power in enumerate(powers) if frequency not in (0, cycles)]
    if not spurs:
        raise MeasureError("the record has no bin beside the tone")
    largest = max(spurs)
    third = powers[harmonic_bin(3, cycles, count)]
    if largest == 0 or third == 0:
        raise MeasureError("a spur bin is exactly empty, so its level is unbounded")
    return 10 * math.log10(signal / largest), 10 * math.log10(signal / third)
