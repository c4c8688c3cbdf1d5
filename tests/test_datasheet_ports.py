"""The datasheet's port table of skorvi_analog against its netlist."""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(text, name):
    """Ports of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {name}")


def expand(cell):
    """Port names in one table cell; 'b15 .. b10' stands for the range."""
    names = re.findall(r"``([^`]+)``", cell)
    ports = []
    index = 0
    while index < len(names):
        if (index + 1 < len(names) and re.search(re.escape(names[index]) + r"``\s*\.\.\s*``", cell)):
            first, last = names[index], names[index + 1]
            stem = first.rstrip("0123456789")
            if stem != last.rstrip("0123456789"):
                raise ValueError(f"range {first} .. {last} has two stems")
            high, low = int(first[len(stem):]), int(last[len(stem):])
            step = -1 if high > low else 1
            ports += [f"{stem}{bit}" for bit in range(high, low + step, step)]
            index += 2
        else:
            ports.append(names[index])
            index += 1
    return ports


def table_ports(text, caption):
    """First-column port names of the list-table with this caption."""
    start = text.index(f".. list-table:: {caption}")
    end = text.find(".. list-table::", start + 1)
    block = text[start:end if end > 0 else len(text)]
    ports = []
    for row in re.findall(r"^   \* - (.*)$", block, flags=re.MULTILINE)[1:]:
        ports += expand(row)
    return ports


class DatasheetPorts(unittest.TestCase):
    def test_table_matches_netlist(self):
        print("datasheet: skorvi_analog's port table against spice/skorvi_analog.sp")
        netlist = subckt_ports((ROOT / "spice/skorvi_analog.sp").read_text(), "skorvi_analog")
        table = table_ports((ROOT / "doc/datasheet.rst").read_text(), "``skorvi_analog``")
        self.assertEqual(sorted(table), sorted(netlist))

    def test_range_expands_both_ways(self):
        print("datasheet: a bit range reads in either order")
        self.assertEqual(expand("``b15`` .. ``b12``"), ["b15", "b14", "b13", "b12"])
        self.assertEqual(expand("``b0`` .. ``b2``, ``dmy``"), ["b0", "b1", "b2", "dmy"])

    def test_extra_or_missing_port_is_seen(self):
        print("datasheet: an extra supply pin in the table is caught")
        netlist = "* top\n.subckt top a b\n+ vdda vssa\n.ends\n"
        self.assertEqual(subckt_ports(netlist, "top"), ["a", "b", "vdda", "vssa"])
        page = (".. list-table:: ``top``\n   :header-rows: 1\n\n   * - Port\n     - Function\n"
                "   * - ``a``, ``b``\n     - in\n   * - ``vdda_s1``\n     - supply\n"
                "   * - ``vssa``\n     - ground\n")
        self.assertNotEqual(sorted(table_ports(page, "``top``")), sorted(subckt_ports(netlist, "top")))

    def test_missing_subckt_fails(self):
        print("datasheet: a netlist without the cell fails")
        with self.assertRaises(ValueError):
            subckt_ports(".subckt other a\n.ends\n", "top")


if __name__ == "__main__":
    sys.exit(unittest.main())
