"""Tests of the supply-ripple measurement."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from skorvi.measure import MeasureError, code_shift, read_figures  # noqa: E402
import ripple_post  # noqa: E402

CENTRES = [64, 192, 320, 448, 576, 704, 832, 960]


def centre_input(code):
    return (code + 0.5) * 1.6 / 1024 - 0.8


def ripple_log(clean, rippled, inputs=None):
    inputs = inputs or [centre_input(code) for code in CENTRES] * 2
    codes = list(clean) + list(rippled)
    lines = ["Circuit: ripple", ""]
    lines += [f"vin_{index} = {vin:.9e}" for index, vin in enumerate(inputs)]
    lines += [f"code_{index} = {code:.6e}" for index, code in enumerate(codes)]
    lines += [f"valid_{index} = 1.8" for index in range(len(codes))]
    return "\n".join(lines) + "\n"


class CodeShift(unittest.TestCase):
    def test_known_answer(self):
        print("code shift, known answer")
        self.assertEqual(code_shift([10, 20, 30], [10, 22, 29]), 2)

    def test_both_orders(self):
        print("code shift, both orders")
        self.assertEqual(code_shift([10, 20, 30], [13, 20, 30]), 3)
        self.assertEqual(code_shift([13, 20, 30], [10, 20, 30]), 3)

    def test_empty_fails(self):
        print("code shift, empty")
        with self.assertRaises(MeasureError):
            code_shift([], [])


class RipplePost(unittest.TestCase):
    def run_post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(text)
            return subprocess.run([sys.executable, str(ROOT / "benches" / "ripple_post.py"),
                                   str(path)], capture_output=True, text=True)

    def test_shift_found(self):
        print("ripple post script finds a shift of two under ripple")
        rippled = list(CENTRES)
        rippled[5] -= 2
        clean, shifted = ripple_post.ripple_figures(ripple_log(CENTRES, rippled))
        self.assertEqual(code_shift(clean, shifted), 2)

    def test_sets_not_swapped(self):
        print("ripple post script reads the clean set first and the rippled set second")
        clean = list(CENTRES)
        clean[0] += 3
        rippled = list(CENTRES)
        rippled[7] -= 1
        first, second = ripple_post.ripple_figures(ripple_log(clean, rippled))
        self.assertEqual(first, clean)
        self.assertEqual(second, rippled)
        result = self.run_post(ripple_log(clean, rippled))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = read_figures(result.stdout)
        self.assertEqual(figures["code_shift_lsb"], 3.0)

    def test_different_inputs_fail(self):
        print("ripple post script, inputs that differ between sets")
        inputs = [centre_input(code) for code in CENTRES] * 2
        inputs[13] += 1e-3
        with self.assertRaises(MeasureError):
            ripple_post.ripple_figures(ripple_log(CENTRES, CENTRES, inputs))

    def test_missing_code_fails(self):
        print("ripple post script, missing code")
        text = ripple_log(CENTRES, CENTRES)
        text = "\n".join(line for line in text.splitlines() if not line.startswith("code_12 "))
        result = self.run_post(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("code_shift_lsb", result.stdout)

    def test_invalid_strobe_fails(self):
        print("ripple post script, code read outside its strobe")
        text = ripple_log(CENTRES, CENTRES).replace("valid_12 = 1.8", "valid_12 = 0.0")
        result = self.run_post(text)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
