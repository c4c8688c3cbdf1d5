"""Tests of the model runs and of the figures taken from them."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from skorvi import model  # noqa: E402
from skorvi.measure import MeasureError  # noqa: E402


class CodeDensity(unittest.TestCase):

    def test_even_histogram_has_no_dnl(self):
        print("code density: even histogram")
        codes = [code for code in range(1024) for _ in range(4)]
        dnl, inl, fewest = model.code_density(codes)
        self.assertEqual(len(dnl), 1022)
        self.assertAlmostEqual(max(abs(value) for value in dnl), 0.0)
        self.assertAlmostEqual(max(abs(value) for value in inl), 0.0)
        self.assertEqual(fewest, 4)

    def test_wide_and_missing_codes(self):
        print("code density: a code twice as wide and a missing one")
        hits = [4] * 1024
        hits[100] = 8
        hits[101] = 0
        codes = [code for code in range(1024) for _ in range(hits[code])]
        dnl, inl, fewest = model.code_density(codes)
        self.assertAlmostEqual(dnl[99], 1.0)
        self.assertAlmostEqual(dnl[100], -1.0)
        self.assertAlmostEqual(inl[99], 1.0)
        self.assertAlmostEqual(inl[100], 0.0)
        self.assertEqual(fewest, 0)

    def test_end_codes_are_left_out(self):
        print("code density: over-range piles up in the end codes only")
        codes = [0] * 500 + [code for code in range(1, 1023) for _ in range(4)] + [1023] * 300
        dnl, _, _ = model.code_density(codes)
        self.assertAlmostEqual(max(abs(value) for value in dnl), 0.0)

    def test_too_short_record_fails(self):
        print("code density: too few hits")
        with self.assertRaises(MeasureError):
            model.code_density([5, 6, 7])


class Records(unittest.TestCase):

    def test_codes_read_back(self):
        print("model codes: a clean record")
        pairs = model.read_codes("0.1 700\n-0.2 300\n", 2)
        self.assertEqual(pairs, [(0.1, 700), (-0.2, 300)])

    def test_garbled_or_short_records_fail(self):
        print("model codes: garbled, out of range and short records")
        for text in ("0.1 seven\n0.2 3\n", "0.1 1024\n0.2 3\n", "0.1\n0.2 3\n", "0.1 7\n"):
            with self.assertRaises(MeasureError):
                model.read_codes(text, 2)

    def test_coherent_cycles(self):
        print("coherent sine: 1 MHz in 4096 conversions")
        self.assertEqual(model.coherent_cycles(1.0e6, 4096), 547)
        self.assertEqual(math.gcd(model.coherent_cycles(1.875e6, 4096), 4096), 1)

    def test_ramp_density(self):
        print("ramp: 64 hits a code over full scale and a little more")
        start, stop, count = model.ramp_inputs(64)
        self.assertLess(start, -0.8)
        self.assertGreater(stop, 0.8)
        self.assertAlmostEqual((stop - start) / (count - 1) / model.LSB_V, 1 / 64, places=4)


class Mismatch(unittest.TestCase):

    def test_unit_sigma_from_the_kit_figure(self):
        print("mismatch: 1.35 um widened cell gives 0.35%")
        self.assertAlmostEqual(model.unit_sigma(3.645e-15), 0.00348, places=5)
        with self.assertRaises(MeasureError):
            model.unit_sigma(0.0)

    def test_draw_is_fixed_by_its_seed(self):
        print("mismatch: same seed, same draw; another seed, another")
        params = model.nominal_parameters()
        first = model.with_mismatch(params, 3)
        self.assertEqual(first, model.with_mismatch(params, 3))
        self.assertNotEqual(first, model.with_mismatch(params, 4))
        self.assertNotEqual(first["s1_p_b5"], params["s1_p_b5"])

    def test_draw_keeps_each_side_whole(self):
        print("mismatch: the shares of a side still add to one")
        drawn = model.with_mismatch(model.nominal_parameters(), 9)
        for side in "pn":
            total = sum(drawn[f"s1_{side}_{group}"] for group in model.S1_GROUPS)
            self.assertAlmostEqual(total, 1.0, places=9)

    def test_spread_matches_the_kit_figure(self):
        print("mismatch: spread of the bit-0 share over many draws")
        params = model.nominal_parameters()
        moves = [model.with_mismatch(params, seed)["s1_p_b0"] / params["s1_p_b0"] - 1
                 for seed in range(400)]
        spread = math.sqrt(sum(move * move for move in moves) / len(moves))
        expected = model.unit_sigma(params["s1_unit_f"]) / math.sqrt(7)
        self.assertGreater(spread, 0.8 * expected)
        self.assertLess(spread, 1.2 * expected)


class ModelRuns(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = model.compile_bench(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_ideal_converter_codes(self):
        print("model: the ideal converter converts code centres exactly")
        levels = [(code + 0.5) * model.LSB_V - 0.8 for code in (3, 511, 1000)]
        pairs = model.run(self.image, model.nominal_parameters(), "list", 3, self.folder.name,
                          "ideal", **{f"v{index}": level for index, level in enumerate(levels)})
        self.assertEqual([code for _, code in pairs], [3, 511, 1000])

    def test_ideal_converter_every_code(self):
        print("model: the ideal converter converts every inner code centre exactly")
        codes = list(range(1, 1023))
        levels = [(code + 0.5) * model.LSB_V - 0.8 for code in codes]
        pairs = model.run(self.image, model.nominal_parameters(), "list", len(codes),
                          self.folder.name, "every",
                          **{f"v{index}": level for index, level in enumerate(levels)})
        self.assertEqual([code for _, code in pairs], codes)

    def test_swapped_stage1_shares_move_codes(self):
        print("model: stage-1 bits 4 and 3 swapped on the p side move codes")
        params = model.nominal_parameters()
        params["s1_p_b4"], params["s1_p_b3"] = params["s1_p_b3"], params["s1_p_b4"]
        codes = list(range(8, 1016, 16))
        levels = [(code + 0.5) * model.LSB_V - 0.8 for code in codes]
        pairs = model.run(self.image, params, "list", len(codes), self.folder.name, "swapped",
                          **{f"v{index}": level for index, level in enumerate(levels)})
        self.assertNotEqual([code for _, code in pairs], codes)

    def test_half_gain_flip_section_moves_codes(self):
        print("model: a flip section twice as large halves the residue")
        params = model.nominal_parameters()
        for side in "pn":
            params[f"s1_{side}_bf"] *= 2
        levels = [(code + 0.5) * model.LSB_V - 0.8 for code in (3, 511, 1000)]
        pairs = model.run(self.image, params, "list", 3, self.folder.name, "half",
                          **{f"v{index}": level for index, level in enumerate(levels)})
        self.assertNotEqual([code for _, code in pairs], [3, 511, 1000])

    def test_missing_parameter_fails(self):
        print("model: a missing parameter stops the run")
        params = model.nominal_parameters()
        del params["res_tau_s"]
        with self.assertRaises(MeasureError):
            model.run(self.image, params, "list", 1, self.folder.name, "missing", v0=0.0)


class StaircaseMatch(unittest.TestCase):

    def test_largest_difference_either_order(self):
        print("staircase: model match is the largest code difference")
        from staircase_bench import model_match
        self.assertEqual(model_match([5, 158, 318], [5, 160, 317]), 2)
        self.assertEqual(model_match([5, 160, 317], [5, 158, 318]), 2)
        self.assertEqual(model_match([700, 10], [699, 10]), 1)
        with self.assertRaises(MeasureError):
            model_match([1, 2, 3], [1, 2])


if __name__ == "__main__":
    unittest.main()
