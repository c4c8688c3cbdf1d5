"""Runs of the real-number converter model and the figures taken from them."""

import math
import random
import subprocess
from pathlib import Path

from skorvi.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/model_tb.sv", "model/skorvi_model.sv", "rtl/ctrl.sv"]

FRAME_RATE_HZ = 120e6 / 16
CODES = 1024
LSB_V = 1.6 / CODES
INPUT_CM_V = 0.9

# Stage-1 groups: bits 5..0, dummy, flip section; stage-2: bits 6..0, dummy, extra
S1_GROUPS = ["b5", "b4", "b3", "b2", "b1", "b0", "bd", "bf"]
S2_GROUPS = ["b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd", "bx"]
S1_CELLS = {"b5": 224, "b4": 112, "b3": 56, "b2": 28, "b1": 14, "b0": 7, "bd": 7, "bf": 64}
# Stage-2 cells; the lsb cells sit behind the bridge, so a cell there
# carries an eighth of the weight, and the extra capacitor is 16/7 units.
S2_CELLS = {"b6": 8, "b5": 4, "b4": 2, "b3": 1, "b2": 4, "b1": 2, "b0": 1, "bd": 1, "bx": 16 / 7}

# cap_mim_m3_1 mismatch: 0.47% over the square root of the widened area in
# square micrometres, the area read from the cell's capacitance at the kit's
# 2 fF/um2 area term (SKY130 models, cap_mim_m3_1).
MIM_MISMATCH_PCT_UM = 0.47
MIM_AREA_F_PER_UM2 = 2.0e-15

NOISE_NAMES = ["s1_noise_v", "ota_noise_v", "s2_noise_v", "comp1_noise_v", "comp2_noise_v"]


def unit_sigma(unit_f):
    """Relative sigma of one unit cell of capacitance unit_f."""
    if not unit_f > 0:
        raise MeasureError(f"unit capacitance {unit_f} is not positive")
    return MIM_MISMATCH_PCT_UM / 100 / math.sqrt(unit_f / MIM_AREA_F_PER_UM2)


def with_mismatch(params, seed):
    """A copy of params whose capacitor shares carry one mismatch draw.

    Each group of n cells moves by sigma / sqrt(n) of its value; each side's
    shares are scaled again so that its total capacitance stays consistent.
    """
    sigma = unit_sigma(params["s1_unit_f"])
    draw = random.Random(seed)
    result = dict(params)
    for stage, groups, cells in (("s1", S1_GROUPS, S1_CELLS), ("s2", S2_GROUPS, S2_CELLS)):
        for side in "pn":
            names = [f"{stage}_{side}_{group}" for group in groups]
            shares = [params[name] for name in names]
            moved = [share * (1 + draw.gauss(0, sigma / math.sqrt(cells[group])))
                     for share, group in zip(shares, groups)]
            total = 1 + sum(new - old for new, old in zip(moved, shares))
            for name, share in zip(names, moved):
                result[name] = share / total
    return result


def without_lag(params):
    """No sampling lag, for DC inputs, on which it has nothing to act."""
    return dict(params, samp_tau0_s=0.0, samp_tau1_s=0.0, samp_tau2_s=0.0)


def without_noise(params):
    result = dict(params)
    for name in NOISE_NAMES:
        result[name] = 0.0
    return result


def compile_bench(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = (folder / "model_tb.vvp").resolve()
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("iverilog failed: " + (result.stderr or result.stdout).strip())
    return image


def run(image, params, mode, count, folder, name, seed=1, **inputs):
    """Run the model bench and return (input, code) pairs in conversion order."""
    folder = Path(folder)
    out = (folder / f"{name}.codes").resolve()
    args = [f"+{key}={value!r}" for key, value in sorted(params.items())]
    args += [f"+seed={seed}", f"+mode={mode}", f"+count={count}", f"+out={out}",
             f"+vin_cm={INPUT_CM_V}"]
    args += [f"+{key}={value!r}" for key, value in inputs.items()]
    print(f"model: {name}, {mode}, {count} conversions", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True,
                            cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower():
        raise MeasureError(f"model run {name} failed: " + output.strip()[-400:])
    return read_codes(out.read_text() if out.is_file() else "", count)


def read_codes(text, count):
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            level, code = float(fields[0]), int(fields[1])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"model codes, line {number}: {line!r}") from error
        if len(fields) != 2 or not math.isfinite(level) or not 0 <= code < CODES:
            raise MeasureError(f"model codes, line {number}: {line!r}")
        pairs.append((level, code))
    if len(pairs) != count:
        raise MeasureError(f"the model gave {len(pairs)} codes for {count} inputs")
    return pairs


def code_density(codes):
    """DNL and INL in LSB of a code-density record of a ramp.

    The end codes gather the over-range and are left out; INL is the running
    sum of DNL, which ends at zero.
    """
    hits = [0] * CODES
    for code in codes:
        hits[code] += 1
    inner = hits[1:CODES - 1]
    mean = sum(inner) / len(inner)
    if mean < 1:
        raise MeasureError("the record holds fewer hits than inner codes")
    dnl = [count / mean - 1 for count in inner]
    inl = []
    total = 0.0
    for value in dnl:
        total += value
        inl.append(total)
    return dnl, inl, min(inner)


def ramp_inputs(hits_per_code):
    """Ramp from just below to just above full scale with the given density."""
    start, stop = -0.8 - 2 * LSB_V, 0.8 + 2 * LSB_V
    count = int(math.ceil((stop - start) / LSB_V * hits_per_code)) + 1
    return start, stop, count


def coherent_cycles(frequency_hz, count):
    """The odd cycle count nearest frequency_hz that is prime to count."""
    cycles = max(1, round(frequency_hz / FRAME_RATE_HZ * count))
    for step in range(count):
        for candidate in (cycles + step, cycles - step):
            if 0 < candidate < count / 2 and math.gcd(candidate, count) == 1:
                return candidate
    raise MeasureError(f"no coherent cycle count near {frequency_hz} Hz in {count} points")


def nominal_parameters():
    """The plan's ideal converter: exact cell ratios, no parasitic, loss or noise.

    The logic bench runs around it, since no circuit corner bears on the logic.
    """
    params = {}
    for side in "pn":
        for group in S1_GROUPS:
            params[f"s1_{side}_{group}"] = S1_CELLS[group] / 512
        # stage-2 weights in eighths of a cell: msb cells 8, lsb cells 1
        weights = {"b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bd": 1,
                   "bx": 128 / 7}
        total = sum(weights.values())
        for group in S2_GROUPS:
            params[f"s2_{side}_{group}"] = weights[group] / total
    params.update({
        "s1_unit_f": 3.645e-15, "vref_v": 0.8, "vcm_in_v": 0.9, "ota_vocm_v": 0.9,
        "ota_a0_m": 1e9, "ota_a0_z": 1e9, "ota_a0_p": 1e9, "res_tau_s": 1e-9,
        "ota_sr_v_per_s": 1e12, "ota_vo_max_p_v": 1.2, "ota_vo_max_n_v": -1.2,
        "comp1_offset_v": 0.0, "comp2_offset_v": 0.0,
        "samp_tau0_s": 0.0, "samp_tau1_s": 0.0, "samp_tau2_s": 0.0,
    })
    for name in NOISE_NAMES:
        params[name] = 0.0
    return params
