"""Noise and sampling-dynamics parameters."""

import math
import os
import subprocess
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.measure import MeasureError, sndr_db  # noqa: E402
from skorvi import noise  # noqa: E402

BOLTZMANN = 1.380649e-23


def log_sweep(low, high, per_decade):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def one_pole(freqs, resistance, capacitance, temp=300.0):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return [math.sqrt(4 * BOLTZMANN * temp * resistance / (1 + (f / corner) ** 2)) for f in freqs]


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


class IntegrationTest(unittest.TestCase):
    def test_one_pole_gives_kt_over_c(self):
        print("one-pole density of 1 kohm and 1.9 pF, 1 kHz to 100 GHz")
        freqs = log_sweep(1e3, 100e9, 10)
        rms = noise.integrate_density(freqs, one_pole(freqs, 1e3, 1.9e-12))
        self.assertAlmostEqual(rms / math.sqrt(BOLTZMANN * 300 / 1.9e-12), 1, delta=0.01)
        self.assertAlmostEqual(rms, 46.7e-6, delta=0.5e-6)

    def test_resistance_drops_out(self):
        freqs = log_sweep(1e3, 100e9, 10)
        low = noise.integrate_density(freqs, one_pole(freqs, 100, 1e-12))
        high = noise.integrate_density(freqs, one_pole(freqs, 5e3, 1e-12))
        self.assertAlmostEqual(low / high, 1, delta=0.01)

    def test_integrator_window_sets_the_bandwidth(self):
        print("white 10 nV/rtHz through a 200 ps integrator")
        freqs = log_sweep(1e3, 100e9, 10)
        density = [10e-9] * len(freqs)
        rms = noise.comparator_noise(freqs, density, 200e-12)
        self.assertAlmostEqual(rms / math.sqrt(1e-16 / (2 * 200e-12)), 1, delta=0.02)
        longer = noise.comparator_noise(freqs, density, 800e-12)
        self.assertAlmostEqual(rms / longer, 2, delta=0.05)

    def test_bad_spectra_fail(self):
        freqs = log_sweep(1e3, 1e9, 10)
        with self.assertRaises(MeasureError):
            noise.integrate_density(freqs, [1e-9] * (len(freqs) - 1))
        with self.assertRaises(MeasureError):
            noise.integrate_density(freqs, [1e-9] * (len(freqs) - 1) + [float("nan")])
        with self.assertRaises(MeasureError):
            noise.integrate_density(freqs, [1e-9] * (len(freqs) - 1) + [-1e-9])
        with self.assertRaises(MeasureError):
            noise.integrate_density(list(reversed(freqs)), [1e-9] * len(freqs))
        with self.assertRaises(MeasureError):
            noise.comparator_noise(freqs, [1e-9] * len(freqs), 0)


class RawTest(unittest.TestCase):
    NAMES = ["frequency", "onoise_spectrum",
             "onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
             "onoise_r.xdac2.r1", "onoise_r.xdac2.r1_thermal",
             "onoise_r.rsup", "onoise_r.rsup_thermal"]

    def record(self, loop, stage2, bench, total=None):
        freqs = log_sweep(1e3, 1e9, 10)
        rows = []
        for f in freqs:
            parts = [loop, stage2, bench]
            whole = math.sqrt(sum(part * part for part in parts)) if total is None else total
            rows.append([f, whole, loop, loop, 0.0, stage2, stage2, bench, bench])
        return raw_text(self.NAMES, rows)

    def test_groups_split_by_instance(self):
        print("three devices of 3, 4 and 1 nV/rtHz, 1 kHz to 1 GHz")
        vectors = noise.read_raw(self.record(3e-9, 4e-9, 1e-9))
        shares = noise.grouped_noise(vectors, {"loop": ("xota.",), "stage2": ("xdac2.",)})
        band = math.sqrt(1e9 - 1e3)
        self.assertAlmostEqual(shares["loop"] / band, 3e-9, delta=0.03e-9)
        self.assertAlmostEqual(shares["stage2"] / band, 4e-9, delta=0.04e-9)
        self.assertAlmostEqual(shares["other"] / band, 1e-9, delta=0.01e-9)
        self.assertAlmostEqual(shares["total"] / band, math.sqrt(26) * 1e-9, delta=0.05e-9)
        swapped = noise.grouped_noise(noise.read_raw(self.record(4e-9, 3e-9, 1e-9)),
                                      {"loop": ("xota.",), "stage2": ("xdac2.",)})
        self.assertGreater(swapped["loop"], swapped["stage2"])

    def test_shares_that_miss_the_total_fail(self):
        vectors = noise.read_raw(self.record(3e-9, 4e-9, 1e-9, total=8e-9))
        with self.assertRaises(MeasureError):
            noise.grouped_noise(vectors, {"loop": ("xota.",)})

    def test_garbled_raw_fails(self):
        text = self.record(3e-9, 4e-9, 1e-9)
        with self.assertRaises(MeasureError):
            noise.read_raw(text.replace("e-09", "x-09", 1))
        with self.assertRaises(MeasureError):
            noise.read_raw("\n".join(text.splitlines()[:-5]))
        with self.assertRaises(MeasureError):
            noise.read_raw(text.replace("No. Points", "Points"))
        with self.assertRaises(MeasureError):
            noise.read_raw_file(Path("/nonexistent/noise.raw"))


class SamplingFitTest(unittest.TestCase):
    AMPLITUDE = 0.8
    FREQ = 8 / (17 * 16 * 8.333333e-9)
    DELAY = 800e-9

    def record(self, gain, offset, taus, cubic=0.0, drift=0.0, scale=-50.0):
        frame = 16 * 8.333333e-9
        times = [self.DELAY + 25e-9 + (1 + index) * frame for index in range(17)]
        middle = sum(times) / len(times)
        codes, residues = [], []
        for time in times:
            level = noise.ideal_input(time, self.AMPLITUDE, self.FREQ, self.DELAY)
            tau = taus[0] + taus[1] * level + taus[2] * level * level + drift * (time - middle)
            value = (gain * noise.ideal_input(time - tau, self.AMPLITUDE, self.FREQ, self.DELAY)
                     + offset + cubic * level ** 3)
            code = math.floor((value + 0.8) / noise.STAGE1_STEP_V)
            codes.append(code)
            residues.append((value - noise.STAGE1_STEP_V * code + 0.8) / (noise.STAGE1_STEP_V * scale))
        return times, codes, residues

    def check(self, gain, offset, taus, cubic, drift=0.0):
        times, codes, residues = self.record(gain, offset, taus, cubic, drift)
        params, extra = noise.fit_sampling(times, codes, residues, self.AMPLITUDE, self.FREQ, self.DELAY)
        self.assertAlmostEqual(params["samp_gain"], gain, delta=1e-6)
        self.assertAlmostEqual(params["samp_off_v"], offset, delta=1e-7)
        self.assertAlmostEqual(params["samp_tau0_s"], taus[0], delta=1e-13)
        self.assertAlmostEqual(params["samp_tau1_s"], taus[1], delta=1e-13)
        self.assertAlmostEqual(params["samp_tau2_s"], taus[2], delta=1e-13)
        self.assertAlmostEqual(params["samp_k3"], cubic, delta=1e-7)
        self.assertAlmostEqual(extra["drift"], drift, delta=1e-5)
        self.assertAlmostEqual(extra["scale"], -50.0, delta=1e-3)
        self.assertLess(extra["rms"], 1e-9)

    def test_recovers_a_known_tau_polynomial(self):
        print("fit of a 17-frame record with tau = 1 ns + 50 ps v - 80 ps v^2, k3 = -4e-4")
        self.check(0.998, 1.5e-3, (1e-9, 50e-12, -80e-12), -4e-4)

    def test_recovers_the_opposite_signs(self):
        self.check(1.002, -1.5e-3, (0.3e-9, -50e-12, 80e-12), 4e-4)

    def test_recovers_a_delay_drift(self):
        print("fit of a record whose delay drifts by 5 ps over the record")
        self.check(1.0, 0.0, (0.4e-9, -8e-12, -30e-12), 0.0, 5e-12 / 2.13e-6)

    def test_recovers_plain_samples(self):
        times, _, _ = self.record(1, 0, (0, 0, 0))
        samples = []
        for time in times:
            level = noise.ideal_input(time, self.AMPLITUDE, self.FREQ, self.DELAY)
            tau = 0.5e-9 - 20e-12 * level + 60e-12 * level * level
            samples.append(-0.999 * noise.ideal_input(time - tau, self.AMPLITUDE, self.FREQ, self.DELAY)
                           + 2e-3 + 1e-4 * level ** 3)
        params, extra = noise.fit_samples(times, samples, self.AMPLITUDE, self.FREQ, self.DELAY)
        self.assertAlmostEqual(params["samp_gain"], -0.999, delta=1e-6)
        self.assertAlmostEqual(params["samp_tau1_s"], -20e-12, delta=1e-13)
        self.assertAlmostEqual(params["samp_tau2_s"], 60e-12, delta=1e-13)
        self.assertAlmostEqual(params["samp_k3"], 1e-4, delta=1e-7)
        self.assertLess(extra["rms"], 1e-9)

    def test_second_harmonic_sets_the_model_sndr(self):
        print("model record with tau1 = 100 ps, 0.8 V at 3.53 MHz")
        times, _, _ = self.record(1, 0, (0, 0, 0))
        params = {"samp_gain": 1.0, "samp_off_v": 0.0, "samp_tau0_s": 0.5e-9,
                  "samp_tau1_s": 100e-12, "samp_tau2_s": 0.0, "samp_k3": 0.0}
        record = noise.model_record(params, times, self.AMPLITUDE, self.FREQ, self.DELAY)
        expected = 20 * math.log10(2 / (100e-12 * self.AMPLITUDE * 2 * math.pi * self.FREQ))
        self.assertAlmostEqual(sndr_db(record, 8), expected, delta=0.2)

    def test_bad_records_fail(self):
        times, codes, residues = self.record(1, 0, (1e-9, 0, 0))
        with self.assertRaises(MeasureError):
            noise.fit_sampling(times[:9], codes[:9], residues[:9], self.AMPLITUDE, self.FREQ, self.DELAY)
        with self.assertRaises(MeasureError):
            noise.fit_sampling(times, codes, residues[:-1] + [float("nan")],
                               self.AMPLITUDE, self.FREQ, self.DELAY)
        with self.assertRaises(MeasureError):
            noise.fit_sampling(times, codes, residues, 0, self.FREQ, self.DELAY)

    def test_missing_figure_fails(self):
        figures = {"frames": 17, "cycles": 8, "sample_time_0": 0, "frame_time": 1e-7,
                   "input_freq": self.FREQ, "input_amp": 0.8}
        with self.assertRaises(MeasureError):
            noise._sampling_record(figures)
        figures["input_delay"] = self.DELAY
        with self.assertRaises(MeasureError):
            noise._sampling_record(figures)


class ScriptTest(unittest.TestCase):
    def test_fails_outside_signoff(self):
        print("model_noise.py with no corner in its environment")
        environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        script = Path(__file__).resolve().parent.parent / "scripts" / "model_noise.py"
        result = subprocess.run([sys.executable, str(script)], env=environ, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not run by signoff", result.stderr)


if __name__ == "__main__":
    unittest.main()
