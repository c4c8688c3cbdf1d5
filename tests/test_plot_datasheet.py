"""Tests of the datasheet curves' data functions."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from plot_datasheet import block_power, read_parameters, spectrum_dbfs  # noqa: E402
from skorvi.measure import MeasureError  # noqa: E402


class Parameters(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_reads_name_value_lines(self):
        print("parameters: a clean file")
        params = read_parameters(self.write("vref_v 0.8\nres_tau_s 3.1e-09\n"))
        self.assertEqual(params, {"vref_v": 0.8, "res_tau_s": 3.1e-9})

    def test_garbled_missing_or_empty_fails(self):
        print("parameters: garbled, missing and empty files")
        for text in ("vref_v\n", "vref_v eight\n", "vref_v nan\n", ""):
            with self.assertRaises(MeasureError):
                read_parameters(self.write(text))
        with self.assertRaises(MeasureError):
            read_parameters("/nonexistent/params.txt")


class Spectrum(unittest.TestCase):

    def tone(self, amplitude, cycles=13, count=256):
        return [512 + amplitude * math.sin(2 * math.pi * cycles * index / count)
                for index in range(count)]

    def test_full_scale_tone_is_zero_dbfs(self):
        print("spectrum: a full-scale tone sits at 0 dBFS in its bin")
        power = spectrum_dbfs(self.tone(512))
        self.assertEqual(int(power.argmax()), 13)
        self.assertAlmostEqual(float(power[13]), 0.0, places=6)

    def test_half_amplitude_is_six_db_down(self):
        print("spectrum: half the amplitude is 6 dB down")
        power = spectrum_dbfs(self.tone(256))
        self.assertAlmostEqual(float(power[13]), -6.0206, places=3)

    def test_short_record_fails(self):
        print("spectrum: too short a record")
        with self.assertRaises(MeasureError):
            spectrum_dbfs([1, 2, 3])


class Power(unittest.TestCase):

    LOG = ("power_mw = 0.5\npower_ota_mw = 0.4\npower_stage1_mw = 0.04\n"
           "power_comparators_mw = 0.03\npower_stage2_mw = 0.02\npower_reference_mw = 0.01\n")

    def test_parts_in_order(self):
        print("power: block parts read in their order, and the total")
        parts, total = block_power(self.LOG)
        self.assertEqual(total, 0.5)
        self.assertEqual([value for _, value in parts], [0.4, 0.04, 0.03, 0.02, 0.01])

    def test_parts_must_add_up(self):
        print("power: parts that miss the total by a factor fail")
        with self.assertRaises(MeasureError):
            block_power(self.LOG.replace("power_ota_mw = 0.4", "power_ota_mw = 0.2"))

    def test_missing_part_fails(self):
        print("power: a missing part fails")
        with self.assertRaises(MeasureError):
            block_power(self.LOG.replace("power_stage2_mw = 0.02\n", ""))


if __name__ == "__main__":
    unittest.main()
