"""ngspice start-up lines for the command benches."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.measure import MeasureError  # noqa: E402
from skorvi.spice import ROOT, inline_project_files, spice_init  # noqa: E402


class SpiceInitTest(unittest.TestCase):
    def test_takes_signoffs_lines(self):
        print("start-up lines from a folder with a .spiceinit")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\n")
            lines = spice_init({"SPICE_USERINIT_DIR": folder}).splitlines()
        self.assertEqual(lines, ["set ng_nomodcheck", "set ngbehavior=hsa", "set num_threads=1"])

    def test_one_thread_alone(self):
        self.assertEqual(spice_init({}), "set num_threads=1\n")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(spice_init({"SPICE_USERINIT_DIR": folder}), "set num_threads=1\n")


class InlineTest(unittest.TestCase):
    def test_rig_is_inlined_with_the_root(self):
        print("project includes inlined, $ROOT replaced in code-model arguments")
        text = inline_project_files("xdut a b c\n.include $ROOT/benches/converter_rig.sp\n")
        self.assertNotIn("$ROOT", text)
        self.assertIn(f'sim_args=["{ROOT}/build/rtl/ctrl_cosim.vvp"]', text)
        self.assertTrue(text.startswith("xdut a b c\n* from benches/converter_rig.sp"))

    def test_other_includes_stay(self):
        print("an include outside the project stays as it is")
        line = ".include /opt/pdk/models.spice"
        self.assertEqual(inline_project_files(line), line)

    def test_missing_file_fails(self):
        print("a missing project include fails")
        with self.assertRaises(MeasureError):
            inline_project_files(".include $ROOT/benches/nonexistent.sp")


if __name__ == "__main__":
    unittest.main()
