"""Tests of the whole-converter sine post script."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from skorvi.measure import MeasureError  # noqa: E402
import sine_post  # noqa: E402


def codes_of(amplitude=500.0, third=0.0, count=64, cycles=13):
    """Rounded codes of a sine around mid-scale, with an optional third harmonic."""
    codes = []
    for index in range(count):
        angle = 2 * math.pi * cycles * index / count
        codes.append(round(511.5 + amplitude * math.sin(angle + 0.2) + third * math.sin(3 * angle)))
    return codes


def sine_log(codes, cycles=13, valid=1.8):
    lines = ["Circuit: sine", "", "comp1_offset_mv = -15"]
    for index, code in enumerate(codes):
        lines.append(f"code_{index}              =  {code:.6e}")
        lines.append(f"valid_{index}             =  {valid:.6e}")
    lines.append(f"frames              =  {len(codes):.6e}")
    lines.append(f"cycles              =  {cycles:.6e}")
    return "\n".join(lines) + "\n"


class SinePost(unittest.TestCase):
    def run_post(self, text):
        path = Path(tempfile.mkdtemp()) / "run.log"
        path.write_text(text)
        return subprocess.run([sys.executable, str(ROOT / "benches" / "sine_post.py"), str(path)],
                              capture_output=True, text=True)

    def test_rounding_alone(self):
        print("sine post on rounded codes of a clean sine")
        _, figures = sine_post.sine_figures(sine_log(codes_of()))
        self.assertGreater(figures["sndr_db"], 58)
        self.assertLess(figures["sndr_db"], 66)

    def test_third_harmonic(self):
        print("sine post with a third harmonic 40 dB down")
        _, figures = sine_post.sine_figures(sine_log(codes_of(third=5.0)))
        self.assertAlmostEqual(figures["h3_dbc"], 40.0, delta=1.0)
        self.assertAlmostEqual(figures["sfdr_db"], 40.0, delta=1.0)
        self.assertAlmostEqual(figures["sndr_db"], 40.0, delta=1.0)

    def test_prints_figures(self):
        print("sine post prints its figures")
        result = self.run_post(sine_log(codes_of(third=5.0)))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("h3_dbc = ", result.stdout)
        self.assertIn("sndr_db = ", result.stdout)

    def test_clipped_record_fails(self):
        print("sine post on a clipped record")
        with self.assertRaises(MeasureError):
            sine_post.sine_figures(sine_log(codes_of(amplitude=600.0)))

    def test_missing_or_garbled_code_fails(self):
        print("sine post with a code missing or garbled")
        text = sine_log(codes_of())
        self.assertNotEqual(self.run_post(text.replace("code_40 ", "code_x ")).returncode, 0)
        self.assertNotEqual(self.run_post(text.replace("code_7              =  ", "code_7              =  5x")).returncode, 0)

    def test_code_outside_strobe_fails(self):
        print("sine post with a code read outside its strobe")
        self.assertNotEqual(self.run_post(sine_log(codes_of(), valid=0.0)).returncode, 0)

    def test_missing_log_fails(self):
        print("sine post without a log")
        self.assertNotEqual(subprocess.run([sys.executable, str(ROOT / "benches" / "sine_post.py"),
                                            str(Path(tempfile.mkdtemp()) / "run.log")],
                                           capture_output=True).returncode, 0)


if __name__ == "__main__":
    unittest.main()
