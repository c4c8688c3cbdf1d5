"""Tests of the bench measurements."""

import math
import os
import subprocess
import tempfile
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from skorvi.measure import (MeasureError, as_codes, bench_log,  # noqa: E402
                            endpoint_fit_errors, max_abs, read_figures, stage2_codes)
import staircase_post  # noqa: E402

CASES = ROOT / "tests" / "cases"
STAIRCASE_INPUTS = [-0.79, -0.55, -0.30, -0.07, 0.07, 0.30, 0.55, 0.79]


def ideal_code(vin):
    return min(1023, max(0, math.floor((vin + 0.8) / (1.6 / 1024))))


def ideal_stage1(vin):
    return min(63, max(0, math.floor((vin + 0.8) / 0.025)))


def staircase_log(inputs, codes, valid=1.8, stage1=None):
    stage1 = stage1 or [ideal_stage1(vin) for vin in inputs]
    lines = ["Circuit: staircase", ""]
    for index, vin in enumerate(inputs):
        lines.append(f"vin_{index}               =  {vin:.6e}")
    for index, code in enumerate(codes):
        lines.append(f"code_{index}              =  {code:.6e}")
    for index in range(len(codes)):
        lines.append(f"valid_{index}             =  {valid:.6e}")
    for index, first in enumerate(stage1):
        lines.append(f"stage1_{index}            =  {first:.6e}")
    lines.append("power_mw            =  5.1e-01")
    return "\n".join(lines) + "\n"


class ReadFigures(unittest.TestCase):
    def test_reads_meas_and_print_lines(self):
        print("reading figure lines")
        text = ("tpd                 =  5.007841e-11 targ=  1.1e-09 trig=  1.05e-09\n"
                "gain = 3.5\n"
                "Reference value :  4.6e-08\n"
                "code_3 = 467\n")
        figures = read_figures(text)
        self.assertEqual(figures, {"tpd": 5.007841e-11, "gain": 3.5, "code_3": 467.0})

    def test_garbled_number_is_not_read(self):
        print("garbled figure line")
        self.assertNotIn("code_1", read_figures("code_1 = 4x7\n"))


class EndpointFit(unittest.TestCase):
    def test_known_answer(self):
        print("endpoint fit, known answer")
        errors = endpoint_fit_errors([0.0, 1.0, 2.0], [0, 12, 20])
        self.assertAlmostEqual(errors[1], 2.0)
        self.assertAlmostEqual(max_abs(errors), 2.0)

    def test_negative_error_keeps_its_sign(self):
        print("endpoint fit, negative error")
        errors = endpoint_fit_errors([0.0, 1.0, 2.0], [0, 7, 20])
        self.assertAlmostEqual(errors[1], -3.0)
        self.assertAlmostEqual(max_abs(errors), 3.0)

    def test_gain_and_offset_are_removed(self):
        print("endpoint fit removes gain and offset")
        inputs = [-0.7, -0.2, 0.1, 0.6]
        codes = [37 + 1.02 * 640 * (vin + 0.7) for vin in inputs]
        self.assertLess(max_abs(endpoint_fit_errors(inputs, codes)), 1e-9)

    def test_input_order_does_not_matter(self):
        print("endpoint fit, both input orders")
        inputs = [-0.5, 0.0, 0.5, 0.25]
        codes = [192, 515, 832, 670]
        forward = endpoint_fit_errors(inputs, codes)
        backward = endpoint_fit_errors(inputs[::-1], codes[::-1])
        self.assertEqual([round(e, 9) for e in forward], [0.0, 3.0, 0.0, -2.0])
        self.assertEqual([round(e, 9) for e in backward], [-2.0, 0.0, 3.0, 0.0])
        self.assertAlmostEqual(max_abs(forward), 3.0)

    def test_ideal_staircase(self):
        print("ideal staircase stays within quantization")
        codes = [ideal_code(vin) for vin in STAIRCASE_INPUTS]
        self.assertEqual(codes[0], 6)
        self.assertEqual(codes[5], 704)
        self.assertLess(max_abs(endpoint_fit_errors(STAIRCASE_INPUTS, codes)), 1.0)

    def test_too_few_points_fail(self):
        print("endpoint fit needs three points")
        with self.assertRaises(MeasureError):
            endpoint_fit_errors([0.0, 1.0], [0, 1])

    def test_codes_between_levels_fail(self):
        print("code read-out between levels")
        self.assertEqual(as_codes([6.0, 703.99]), [6, 704])
        with self.assertRaises(MeasureError):
            as_codes([6.5])
        with self.assertRaises(MeasureError):
            as_codes([1024.0])


class Stage2Codes(unittest.TestCase):
    def test_known_answer(self):
        print("stage-2 codes, known answer")
        self.assertEqual(stage2_codes([704, 6], [44, 0]), [56, 62])

    def test_redundancy_range(self):
        print("stage-2 codes beyond the nominal range")
        self.assertEqual(stage2_codes([1017, 6], [62, 1]), [81, 46])

    def test_clipped_or_impossible_fails(self):
        print("stage-2 codes, clipped or impossible")
        with self.assertRaises(MeasureError):
            stage2_codes([1023], [63])
        with self.assertRaises(MeasureError):
            stage2_codes([704], [30])


class StaircasePost(unittest.TestCase):
    def run_post(self, path):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "staircase_post.py"),
                               str(path)], capture_output=True, text=True)

    def test_ideal_log(self):
        print("staircase post script on an ideal log")
        codes = [ideal_code(vin) for vin in STAIRCASE_INPUTS]
        codes[3] += 2
        text = staircase_log(STAIRCASE_INPUTS, codes)
        found_codes, errors, stage2 = staircase_post.staircase_figures(text)
        self.assertEqual(found_codes, codes)
        self.assertEqual(stage2[0], 6 - 0 + 56)
        self.assertGreater(max_abs(errors), 1.5)
        self.assertLess(max_abs(errors), 2.5)

    def test_prints_the_figure(self):
        print("staircase post script prints max_error_lsb")
        result = self.run_post(CASES / "staircase_ideal.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = read_figures(result.stdout)
        self.assertIn("max_error_lsb", figures)
        self.assertLess(figures["max_error_lsb"], 1.0)

    def test_missing_code_fails(self):
        print("staircase post script, missing code")
        result = self.run_post(CASES / "staircase_missing_code.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("max_error_lsb", result.stdout)

    def test_garbled_code_fails(self):
        print("staircase post script, garbled code")
        result = self.run_post(CASES / "staircase_garbled.log")
        self.assertNotEqual(result.returncode, 0)

    def test_code_outside_valid_strobe_fails(self):
        print("staircase post script, code read outside its strobe")
        codes = [ideal_code(vin) for vin in STAIRCASE_INPUTS]
        with self.assertRaises(MeasureError):
            staircase_post.staircase_figures(staircase_log(STAIRCASE_INPUTS, codes, valid=0.0))

    def test_probes_join_stage2_and_errors(self):
        print("staircase post script, redundancy probes judged on the staircase's line")
        inputs = STAIRCASE_INPUTS + [0.068, 0.0665]
        codes = [ideal_code(vin) for vin in inputs]
        stage1 = [ideal_stage1(vin) for vin in STAIRCASE_INPUTS] + [33, 33]
        codes[9] += 3
        text = staircase_log(inputs, codes, stage1=stage1)
        found, errors, stage2 = staircase_post.staircase_figures(text, probes=2)
        self.assertEqual(len(errors), 10)
        self.assertEqual(stage2[8], codes[8] - 16 * 33 + 56)
        self.assertEqual(max(stage2), stage2[9])
        self.assertGreater(abs(errors[9]), 2.0)
        self.assertLess(abs(errors[8]), 1.0)
        eight, _, _ = staircase_post.staircase_figures(text)
        self.assertEqual(eight, codes[:8])

    def test_probes_leave_the_line_alone(self):
        print("staircase post script, a probe far off the line does not move it")
        inputs = STAIRCASE_INPUTS + [0.068, 0.0665]
        codes = [ideal_code(vin) for vin in inputs]
        codes[8] += 40
        _, errors, _ = staircase_post.staircase_figures(staircase_log(inputs, codes), probes=2)
        self.assertLess(max_abs(errors[:8]), 1.0)
        self.assertGreater(errors[8], 39.0)

    def test_missing_probe_fails(self):
        print("staircase post script, a probe's code missing")
        codes = [ideal_code(vin) for vin in STAIRCASE_INPUTS]
        with self.assertRaises(MeasureError):
            staircase_post.staircase_figures(staircase_log(STAIRCASE_INPUTS, codes), probes=2)
        result = self.run_post_args(["--probes", "2", str(CASES / "staircase_ideal.log")])
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stage2_max", result.stdout)

    def run_post_args(self, args):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "staircase_post.py")] + args,
                              capture_output=True, text=True)

    def test_missing_log_fails(self):
        print("staircase post script, missing log")
        result = self.run_post(CASES / "no_such.log")
        self.assertNotEqual(result.returncode, 0)


class BenchLog(unittest.TestCase):
    def test_reads_run_log_in_signoff_dir(self):
        print("bench log: run.log in SIGNOFF_DIR")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text("code_0 = 5\n")
            old = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                self.assertEqual(bench_log([]), "code_0 = 5\n")
            finally:
                if old is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = old

    def test_argument_wins(self):
        print("bench log: a named log is read")
        self.assertIn("code_0", bench_log([str(CASES / "staircase_ideal.log")]))

    def test_no_log_fails(self):
        print("bench log: no argument and no SIGNOFF_DIR, or a missing file, fails")
        old = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(MeasureError):
                bench_log([])
        finally:
            if old is not None:
                os.environ["SIGNOFF_DIR"] = old
        with self.assertRaises(MeasureError):
            bench_log([str(CASES / "no_such.log")])


if __name__ == "__main__":
    unittest.main()
