"""ngspice start-up lines for the command benches."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.spice import spice_init  # noqa: E402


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


if __name__ == "__main__":
    unittest.main()
