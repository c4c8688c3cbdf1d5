"""Tests of the sine fit, the spur figures and the sampling post script."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from skorvi.measure import (MeasureError, bin_powers, harmonic_bin,  # noqa: E402
                            sine_fit, sndr_db, spurs_dbc)
import sampling_post  # noqa: E402

CASES = ROOT / "tests" / "cases"


def tone(count, cycles, amplitude=1.0, phase=0.3, offset=0.0, spurs=()):
    """A coherent record with harmonics or spurs given as (bin order, amplitude)."""
    values = []
    for index in range(count):
        angle = 2 * math.pi * cycles * index / count
        value = offset + amplitude * math.sin(angle + phase)
        for order, size in spurs:
            value += size * math.sin(order * angle + 0.7)
        values.append(value)
    return values


class SineFit(unittest.TestCase):
    def test_known_sine(self):
        print("fitting a known sine")
        offset, amplitude, phase, scales, residuals = sine_fit(tone(17, 8, 0.7, 0.4, 0.05), 8)
        self.assertEqual(scales, [])
        self.assertAlmostEqual(offset, 0.05, places=12)
        self.assertAlmostEqual(amplitude, 0.7, places=12)
        self.assertAlmostEqual(phase, 0.4, places=12)
        self.assertLess(max(abs(value) for value in residuals), 1e-12)

    def test_sign_flip_moves_the_phase_by_pi(self):
        print("sign of the record")
        _, _, phase, _, _ = sine_fit([-value for value in tone(17, 8, 0.7, 0.4)], 8)
        self.assertAlmostEqual(abs(phase - 0.4), math.pi, places=9)

    def test_known_sndr(self):
        print("SNDR of a tone with a third harmonic 60 dB down")
        record = tone(17, 8, 1.0, spurs=((3, 1e-3),))
        self.assertAlmostEqual(sndr_db(record, 8), 60.0, places=6)

    def test_twice_the_distortion_costs_6_db(self):
        print("SNDR scales with the distortion")
        small = sndr_db(tone(31, 15, spurs=((3, 1e-3),)), 15)
        large = sndr_db(tone(31, 15, spurs=((3, 2e-3),)), 15)
        self.assertAlmostEqual(small - large, 20 * math.log10(2), places=6)

    def test_wrong_cycle_count_reads_low(self):
        print("a record read with the wrong cycle count")
        self.assertLess(sndr_db(tone(17, 8, spurs=((3, 1e-4),)), 7), 10)

    def test_regressor_scale_is_fitted(self):
        print("fitting a quantized sine with its residue as a regressor")
        record = tone(17, 8, 20.0, 0.2, 31.5)
        codes = [math.floor(value) for value in record]
        residues = [-0.75 * (value - code) for value, code in zip(record, codes)]
        _, amplitude, _, scales, residuals = sine_fit(codes, 8, [residues])
        self.assertAlmostEqual(amplitude, 20.0, places=9)
        self.assertAlmostEqual(scales[0], 1 / 0.75, places=9)
        self.assertLess(max(abs(value) for value in residuals), 1e-9)
        self.assertLess(sndr_db(codes, 8), 45)

    def test_bad_records_fail(self):
        print("records that cannot be fitted")
        with self.assertRaises(MeasureError):
            sine_fit([0.1, 0.2, 0.3], 1)
        with self.assertRaises(MeasureError):
            sine_fit(tone(16, 4), 4)
        with self.assertRaises(MeasureError):
            sine_fit(tone(17, 9), 9)
        with self.assertRaises(MeasureError):
            sine_fit(tone(17, 8)[:-1] + [float("nan")], 8)
        with self.assertRaises(MeasureError):
            sndr_db([0.0] * 17, 8)
        with self.assertRaises(MeasureError):
            sine_fit(tone(17, 8), 8, [[0.0] * 16])


class Spurs(unittest.TestCase):
    def test_power_of_a_tone(self):
        print("bin power of a unit tone")
        powers = bin_powers(tone(64, 13))
        self.assertAlmostEqual(powers[13], 0.5, places=12)
        self.assertAlmostEqual(sum(powers), 0.5, places=12)

    def test_harmonic_folding(self):
        print("folding of harmonics")
        self.assertEqual(harmonic_bin(3, 13, 64), 25)
        self.assertEqual(harmonic_bin(3, 8, 17), 7)
        self.assertEqual(harmonic_bin(2, 8, 17), 1)

    def test_largest_spur_in_either_order(self):
        print("SFDR picks the larger spur whichever bin holds it")
        low_first = tone(64, 13, spurs=((2, 1e-3), (3, 1e-2)))
        high_first = tone(64, 13, spurs=((2, 1e-2), (3, 1e-3)))
        self.assertAlmostEqual(spurs_dbc(low_first, 13)[0], 40.0, places=6)
        self.assertAlmostEqual(spurs_dbc(high_first, 13)[0], 40.0, places=6)
        self.assertAlmostEqual(spurs_dbc(low_first, 13)[1], 40.0, places=6)
        self.assertAlmostEqual(spurs_dbc(high_first, 13)[1], 60.0, places=6)


def sampling_record(count=17, cycles=8, amplitude=20.0, gain=0.75, third=0.0):
    """Codes and top-plate differences of a stage 1 with a read-out gain, as the bench prints them."""
    record = tone(count, cycles, amplitude, 0.3, 31.5, spurs=((3, third),) if third else ())
    codes = [math.floor(value) for value in record]
    residues = [-gain * 0.025 * (value - code) for value, code in zip(record, codes)]
    return codes, residues


def sampling_log(codes, residues, warm=(31, 0.0), frames=None, cycles=8):
    lines = ["Circuit: sampling", ""]
    lines.append(f"sample_warm         =  {warm[1]:.9e}")
    lines.append(f"code_warm           =  {warm[0]:.6e}")
    for index, (code, value) in enumerate(zip(codes, residues)):
        lines.append(f"sample_{index}            =  {value:.9e}")
        lines.append(f"code_{index}              =  {code:.6e}")
    lines.append(f"frames              =  {len(codes) if frames is None else frames:.6e}")
    lines.append(f"cycles              =  {cycles:.6e}")
    return "\n".join(lines) + "\n"


class SamplingPost(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "run.log"
        path.write_text(text)
        return path

    def run_post(self, path):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "sampling_post.py"), str(path)],
                              capture_output=True, text=True)

    def test_known_record(self):
        print("sampling post on a record 70 dB clean with read-out gain 0.75")
        codes, residues = sampling_record(third=20.0 * 10 ** (-70 / 20))
        warm_value = 31.5 + 20.0 * math.sin(-2 * math.pi * 8 / 17 + 0.3) + 2 / 16
        warm_code = math.floor(warm_value)
        warm = (warm_code, 0.75 * 0.025 * (warm_code - warm_value))
        figures = sampling_post.sampling_figures(sampling_log(codes, residues, warm))
        self.assertAlmostEqual(figures["sndr_db"], 70.0, delta=0.5)
        self.assertAlmostEqual(figures["readout_gain"], 0.75, delta=0.01)
        self.assertAlmostEqual(figures["amplitude_v"], 0.5, places=3)
        self.assertAlmostEqual(figures["startup_error_lsb"], 2.0, delta=0.05)

    def test_case_file(self):
        print("sampling post on tests/cases/sampling_60db.log")
        result = self.run_post(CASES / "sampling_60db.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sndr_db = 60.", result.stdout)

    def test_missing_sample_fails(self):
        print("sampling post with a sample missing")
        text = sampling_log(*sampling_record()).replace("sample_5 ", "sample_x ")
        self.assertNotEqual(self.run_post(self.write(text)).returncode, 0)

    def test_code_between_codes_fails(self):
        print("sampling post with a code that is no integer")
        text = sampling_log(*sampling_record()).replace("code_3              =  ", "code_3              =  0.5")
        self.assertNotEqual(self.run_post(self.write(text)).returncode, 0)

    def test_garbled_sample_fails(self):
        print("sampling post with a garbled sample")
        result = self.run_post(CASES / "sampling_garbled.log")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_frame_count_fails(self):
        print("sampling post without its frame count")
        text = "\n".join(line for line in sampling_log(*sampling_record()).splitlines()
                         if not line.startswith("frames"))
        self.assertNotEqual(self.run_post(self.write(text)).returncode, 0)

    def test_missing_log_fails(self):
        print("sampling post without a log")
        self.assertNotEqual(self.run_post(Path(tempfile.mkdtemp()) / "run.log").returncode, 0)


if __name__ == "__main__":
    unittest.main()
