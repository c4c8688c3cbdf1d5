"""Tests of the model's block characterisation."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from skorvi.characterise import (STAGE1_GROUPS, STAGE2_GROUPS,  # noqa: E402
                                 comparator_parameters, figure, loop_parameters, phase_start,
                                 read_table, read_waveform, residue_parameters,
                                 saturated_level, settling_tau, slew_rate,
                                 stage1_parameters, stage2_parameters, unity_frequency)
from skorvi.measure import MeasureError  # noqa: E402
from skorvi.spice import Corner  # noqa: E402

STAGE1_CELLS = {"b5": 224, "b4": 112, "b3": 56, "b2": 28, "b1": 14, "b0": 7, "bd": 7, "bf": 64}


def stage1_figures(parasitic_cells=128, ctotal=2.4e-12):
    total = 512 + parasitic_cells
    figures = {}
    for side in ("p", "n"):
        for group, cells in STAGE1_CELLS.items():
            figures[f"s1_{side}_{group}"] = cells / total
        figures[f"s1_ctotal_{side}_f"] = ctotal
    return figures


def step(tau, final, start=0.0, stop=50e-9, points=2001):
    """a - a exp(-(t - start)/tau) sampled from 0 to stop, zero before start."""
    times = [stop * index / (points - 1) for index in range(points)]
    values = [0.0 if time < start else final * (1 - math.exp(-(time - start) / tau))
              for time in times]
    return times, values


def ramp(rate, start, level, stop=50e-9, points=2001):
    """Zero, then a ramp at rate from start until it reaches level."""
    times = [stop * index / (points - 1) for index in range(points)]
    values = [0.0 if time < start else
              (rate * (time - start) if abs(rate * (time - start)) < abs(level) else level)
              for time in times]
    return times, values


def write_waveform(folder, times, values):
    path = Path(folder) / "frames.txt"
    lines = [" time vod"] + [f" {time:.12e} {value:.12e}" for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


class Figure(unittest.TestCase):
    def test_reads_a_figure(self):
        print("one figure within its range")
        self.assertEqual(figure({"a": 0.5}, "a", 0, 1), 0.5)

    def test_missing_figure_fails(self):
        print("a missing figure")
        with self.assertRaises(MeasureError):
            figure({"a": 0.5}, "b")

    def test_garbled_figure_fails(self):
        print("a figure that is not a number")
        with self.assertRaises(MeasureError):
            figure({"a": math.nan}, "a")
        with self.assertRaises(MeasureError):
            figure({"a": "0.5x"}, "a")

    def test_out_of_range_fails(self):
        print("a figure outside its range")
        with self.assertRaises(MeasureError):
            figure({"a": 1.5}, "a", 0, 1)


class Stage1(unittest.TestCase):
    def test_known_shares_and_unit(self):
        print("stage-1 shares and unit cell, 128 parasitic cells")
        params = stage1_parameters(stage1_figures())
        self.assertAlmostEqual(params["s1_p_b5"], 224 / 640, places=12)
        self.assertAlmostEqual(params["s1_n_bf"], 64 / 640, places=12)
        # 512 of 640 cells of 2.4 pF is 0.8 x 2.4 pF over 512 cells
        self.assertAlmostEqual(params["s1_unit_f"] / 3.75e-15, 1, places=12)
        self.assertEqual(len(params), 2 * len(STAGE1_GROUPS) + 1)

    def test_unit_follows_the_capacitance(self):
        print("twice the summing-node capacitance gives twice the unit")
        small = stage1_parameters(stage1_figures(ctotal=1.2e-12))["s1_unit_f"]
        large = stage1_parameters(stage1_figures(ctotal=2.4e-12))["s1_unit_f"]
        self.assertAlmostEqual(large / small, 2, places=12)

    def test_unit_is_the_mean_of_both_sides(self):
        print("unequal sides, in both orders")
        for first, second in ((2.0e-12, 2.4e-12), (2.4e-12, 2.0e-12)):
            figures = stage1_figures()
            figures["s1_ctotal_p_f"] = first
            figures["s1_ctotal_n_f"] = second
            unit = stage1_parameters(figures)["s1_unit_f"]
            self.assertAlmostEqual(unit / (0.8 * 2.2e-12 / 512), 1, places=12)

    def test_shares_at_or_above_one_fail(self):
        print("stage-1 shares that leave no parasitic")
        figures = stage1_figures(parasitic_cells=0)
        with self.assertRaises(MeasureError):
            stage1_parameters(figures)
        figures = stage1_figures()
        figures["s1_n_b5"] = 0.9
        with self.assertRaises(MeasureError):
            stage1_parameters(figures)

    def test_negative_share_fails(self):
        print("a negative stage-1 share")
        figures = stage1_figures()
        figures["s1_p_b2"] = -0.04
        with self.assertRaises(MeasureError):
            stage1_parameters(figures)

    def test_missing_share_fails(self):
        print("a missing stage-1 share")
        figures = stage1_figures()
        del figures["s1_n_bd"]
        with self.assertRaises(MeasureError):
            stage1_parameters(figures)


class Stage2(unittest.TestCase):
    def figures(self):
        figures = {"s2_gain_top": 0.8}
        for side in ("p", "n"):
            for group in STAGE2_GROUPS:
                figures[f"s2_{side}_{group}"] = 0.05
        return figures

    def test_known_shares(self):
        print("stage-2 shares and top-plate gain")
        params = stage2_parameters(self.figures())
        self.assertEqual(params["s2_p_bx"], 0.05)
        self.assertEqual(params["s2_gain_top"], 0.8)
        self.assertEqual(len(params), 2 * len(STAGE2_GROUPS) + 1)

    def test_missing_gain_fails(self):
        print("stage-2 gain missing")
        figures = self.figures()
        del figures["s2_gain_top"]
        with self.assertRaises(MeasureError):
            stage2_parameters(figures)

    def test_gain_above_one_fails(self):
        print("stage-2 gain above 1")
        figures = self.figures()
        figures["s2_gain_top"] = 1.3
        with self.assertRaises(MeasureError):
            stage2_parameters(figures)


class Settling(unittest.TestCase):
    def test_known_time_constant(self):
        print("tau of a 5 ns exponential")
        times, values = step(5e-9, 0.1, start=2e-9)
        self.assertAlmostEqual(settling_tau(times, values, 2e-9, 50e-9) / 5e-9, 1, places=3)

    def test_half_the_time_constant(self):
        print("tau of a 2.5 ns exponential")
        times, values = step(2.5e-9, 0.1, start=2e-9)
        self.assertAlmostEqual(settling_tau(times, values, 2e-9, 50e-9) / 2.5e-9, 1, places=3)

    def test_falling_step_and_final_level(self):
        print("tau of a falling step does not depend on its sign or size")
        times, values = step(5e-9, -0.7, start=2e-9)
        self.assertAlmostEqual(settling_tau(times, values, 2e-9, 50e-9) / 5e-9, 1, places=3)

    def test_unsettled_step_fails(self):
        print("a step that does not settle in its window")
        times, values = step(50e-9, 0.1)
        with self.assertRaises(MeasureError):
            settling_tau(times, values, 0, 50e-9)

    def test_flat_waveform_fails(self):
        print("a waveform that does not move")
        times = [index * 1e-10 for index in range(500)]
        with self.assertRaises(MeasureError):
            settling_tau(times, [0.3] * 500, 0, 40e-9)


def kicked_step(tau, final, kick, edge=5e-9, stop=60e-9, points=6001):
    """A step from the edge whose first 1.5 ns carry a kick up, then down, of size kick."""
    times = [stop * index / (points - 1) for index in range(points)]
    values = []
    for time in times:
        elapsed = time - edge
        value = 0.0 if elapsed < 0 else final * (1 - math.exp(-elapsed / tau))
        if 0 <= elapsed < 1.5e-9:
            value += kick * math.sin(2 * math.pi * elapsed / 1.5e-9)
        values.append(value)
    return times, values


class Kick(unittest.TestCase):
    def test_kick_against_the_step_is_left_out(self):
        print("the edge's kick is left out, for either sign of the kick")
        for kick in (0.05, -0.05):
            times, values = kicked_step(5e-9, 0.1, kick)
            start = phase_start(times, values, 5e-9, 59e-9)
            self.assertGreaterEqual(start, 6.2e-9)
            self.assertLess(start, 6.7e-9)
            self.assertAlmostEqual(settling_tau(times, values, start, 59e-9) / 5e-9, 1, places=2)

    def test_falling_step(self):
        print("the kick of a falling step")
        times, values = kicked_step(5e-9, -0.1, 0.05)
        start = phase_start(times, values, 5e-9, 59e-9)
        self.assertAlmostEqual(settling_tau(times, values, start, 59e-9) / 5e-9, 1, places=2)

    def test_without_a_kick_the_start_is_the_least_skip(self):
        print("no kick: the least skip after the edge")
        times, values = kicked_step(5e-9, 0.1, 0.0)
        self.assertAlmostEqual(phase_start(times, values, 5e-9, 59e-9), 6.2e-9, places=15)


class Slew(unittest.TestCase):
    def test_known_ramp(self):
        print("slope of a 2e8 V/s ramp")
        times, values = ramp(2e8, 5e-9, 1.2)
        self.assertAlmostEqual(slew_rate(times, values, 0, 50e-9) / 2e8, 1, places=6)

    def test_falling_ramp(self):
        print("a falling ramp gives a positive rate")
        times, values = ramp(-2e8, 5e-9, -1.2)
        self.assertAlmostEqual(slew_rate(times, values, 0, 50e-9) / 2e8, 1, places=6)

    def test_steeper_part_wins_in_either_order(self):
        print("the steeper of two ramps, in both orders")
        for first, second in ((1e8, 3e8), (3e8, 1e8)):
            times = [index * 0.05e-9 for index in range(1001)]
            values = []
            for time in times:
                if time < 10e-9:
                    values.append(first * time)
                else:
                    values.append(first * 10e-9 + second * (time - 10e-9))
            self.assertAlmostEqual(slew_rate(times, values, 0, 50e-9) / 3e8, 1, places=6)

    def test_window_outside_the_waveform_fails(self):
        print("a window outside the waveform")
        times, values = ramp(2e8, 5e-9, 1.2)
        with self.assertRaises(MeasureError):
            slew_rate(times, values, 40e-9, 60e-9)


class Saturation(unittest.TestCase):
    def test_flat_level(self):
        print("a saturated level")
        times, values = ramp(5e8, 2e-9, -1.48)
        self.assertAlmostEqual(saturated_level(times, values, 0, 50e-9), -1.48, places=9)

    def test_moving_level_fails(self):
        print("an output still moving at the end")
        times, values = ramp(1e7, 2e-9, 1.5)
        with self.assertRaises(MeasureError):
            saturated_level(times, values, 0, 50e-9)


class Frames(unittest.TestCase):
    def frames(self, small=0.1, large=1.2, high=1.5, low=-1.48, tau=5e-9, rate=2e8):
        period, start = 85e-9, 35e-9
        times = [index * 0.05e-9 for index in range(int(4 * period / 0.05e-9) + 1)]
        values = []
        for time in times:
            frame = min(int(time / period), 3)
            elapsed = time - frame * period - start
            if elapsed <= 0:
                values.append(0.0)
            elif frame == 0:
                values.append(small * (1 - math.exp(-elapsed / tau)))
            elif frame == 1:
                values.append(min(rate * elapsed, large))
            else:
                level = high if frame == 2 else low
                values.append(level * min(1.0, elapsed / 5e-9))
        figures = {"frame_period_s": period, "amp_start_s": start}
        return figures, times, values

    def test_known_frames(self):
        print("four synthetic frames")
        figures, times, values = self.frames()
        params = residue_parameters(figures, times, values)
        self.assertAlmostEqual(params["res_tau_s"] / 5e-9, 1, places=3)
        self.assertAlmostEqual(params["ota_sr_v_per_s"] / 2e8, 1, places=6)
        self.assertAlmostEqual(params["ota_vo_max_p_v"], 1.5, places=9)
        self.assertAlmostEqual(params["ota_vo_max_n_v"], -1.48, places=9)

    def test_swapped_overdrive_fails(self):
        print("overdriven levels of the wrong signs")
        figures, times, values = self.frames(high=-1.48, low=1.5)
        with self.assertRaises(MeasureError):
            residue_parameters(figures, times, values)

    def test_missing_timing_fails(self):
        print("frame timing missing")
        figures, times, values = self.frames()
        del figures["amp_start_s"]
        with self.assertRaises(MeasureError):
            residue_parameters(figures, times, values)

    def test_wrong_step_size_fails(self):
        print("a small step far from 0.1 V")
        figures, times, values = self.frames(small=0.5)
        with self.assertRaises(MeasureError):
            residue_parameters(figures, times, values)


class Loop(unittest.TestCase):
    def rows(self, gbw=300e6, beta=0.1):
        rows = []
        for index in range(81):
            frequency = 10 * 10 ** (index / 10)
            gain = 3000 / math.hypot(1, frequency * 3000 / gbw)
            rows.append([frequency, beta * gain, gain, beta])
        return rows

    def test_known_loop(self):
        print("single-pole loop: unity at beta times GBW")
        figures = {"ota_a0_m": 2500, "ota_a0_z": 4800, "ota_a0_p": 2500}
        params = loop_parameters(figures, self.rows())
        self.assertAlmostEqual(params["loop_fu_hz"] / 30e6, 1, places=2)
        self.assertAlmostEqual(params["loop_beta"], 0.1, places=9)
        self.assertEqual(params["ota_a0_z"], 4800)

    def test_twice_the_feedback_doubles_unity(self):
        print("twice the feedback factor, twice the unity frequency")
        figures = {"ota_a0_m": 2500, "ota_a0_z": 4800, "ota_a0_p": 2500}
        low = loop_parameters(figures, self.rows(beta=0.05))["loop_fu_hz"]
        high = loop_parameters(figures, self.rows(beta=0.1))["loop_fu_hz"]
        self.assertAlmostEqual(high / low, 2, places=2)

    def test_no_crossing_fails(self):
        print("a loop gain that never falls through 1")
        with self.assertRaises(MeasureError):
            unity_frequency([1, 10, 100], [50, 20, 3])

    def test_missing_gain_fails(self):
        print("an open-loop gain missing")
        with self.assertRaises(MeasureError):
            loop_parameters({"ota_a0_m": 2500, "ota_a0_p": 2500}, self.rows())


class Files(unittest.TestCase):
    def test_reads_wrdata(self):
        print("reading a wrdata waveform")
        with tempfile.TemporaryDirectory() as folder:
            path = write_waveform(folder, [0.0, 1e-9, 2e-9], [0.0, 0.5, -0.25])
            times, values = read_waveform(path)
        self.assertEqual(times, [0.0, 1e-9, 2e-9])
        self.assertEqual(values, [0.0, 0.5, -0.25])

    def test_missing_file_fails(self):
        print("a waveform file that is missing")
        with self.assertRaises(MeasureError):
            read_waveform("/nonexistent/frames.txt")

    def test_garbled_file_fails(self):
        print("a garbled waveform file")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "frames.txt"
            path.write_text(" time vod\n 0 0.1\n 1e-9 0.x2\n")
            with self.assertRaises(MeasureError):
                read_waveform(path)
            path.write_text(" time vod\n 1e-9 0.1\n 0 0.2\n")
            with self.assertRaises(MeasureError):
                read_waveform(path)

    def test_garbled_table_fails(self):
        print("a garbled loop table")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "loop.txt"
            path.write_text(" frequency tmag amag bet\n 10 300 3000 0.1\n 20 300 nan\n")
            with self.assertRaises(MeasureError):
                read_table(path, 3)


class Comparators(unittest.TestCase):
    def test_offsets(self):
        print("comparator offsets, either sign")
        params = comparator_parameters({"comp1_offset_v": -1.2e-3, "comp2_offset_v": 2e-4})
        self.assertEqual(params, {"comp1_offset_v": -1.2e-3, "comp2_offset_v": 2e-4})

    def test_offset_at_the_window_edge_fails(self):
        print("comp1's offset outside its bisection window")
        with self.assertRaises(MeasureError):
            comparator_parameters({"comp1_offset_v": 20e-3, "comp2_offset_v": 0})


class Environment(unittest.TestCase):
    def environ(self, folder, init=None):
        folder = Path(folder)
        for name in ("header.spice", "cells.spice"):
            (folder / name).write_text("* empty\n")
        environ = {"SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_CORNER": "tt"}
        if init is not None:
            (folder / "init").mkdir()
            (folder / "init" / ".spiceinit").write_text(init)
            environ["SPICE_USERINIT_DIR"] = str(folder / "init")
        return environ

    def test_keeps_signoff_settings(self):
        print("the run folder's .spiceinit keeps signoff's settings")
        with tempfile.TemporaryDirectory() as folder:
            corner = Corner(self.environ(folder, "set ngbehavior=hsa\nset num_threads=1\n"))
        self.assertIn("set ngbehavior=hsa", corner.init)
        self.assertEqual(corner.init.count("set num_threads=1"), 1)

    def test_one_thread_without_signoff_settings(self):
        print("one thread without signoff's settings")
        with tempfile.TemporaryDirectory() as folder:
            corner = Corner(self.environ(folder))
        self.assertEqual(corner.init, ["set num_threads=1"])

    def test_script_fails_outside_signoff(self):
        print("the command bench fails when signoff did not start it")
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_params.py")],
                                capture_output=True, text=True,
                                env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not run by signoff", result.stderr)


if __name__ == "__main__":
    unittest.main()
