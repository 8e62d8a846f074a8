import sys
import unittest
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "scripts" / "report"))

import liberty

LIBRARY = """library (test) { /* header */
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    lu_table_template (t2x2) {
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.17");
    }
    cell ("x") {
        pin (Q) {
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise (t2x2) {
                    values ("0.3, 1.6", \\
                            "0.5, \\
                             1.8");
                }
            }
        }
    }
}
"""


def error_of(text):
    try:
        liberty.parse(text, "case.lib")
    except liberty.LibertyError as error:
        return str(error)
    return None


class Parse(unittest.TestCase):
    def test_groups_and_attributes(self):
        library = liberty.parse(LIBRARY, "case.lib")
        self.assertEqual(library.arguments, ["test"])
        self.assertEqual(library.attribute("time_unit"), "1ns")
        self.assertEqual(library.complex["capacitive_load_unit"][0][0], ["1", "pf"])
        self.assertEqual([arguments for arguments, _ in library.complex["voltage_map"]],
                         [["VPWR", "1.8"], ["VGND", "0.0"]])
        pin = library.subgroups("cell", "x")[0].subgroups("pin", "Q")[0]
        self.assertEqual(pin.attribute("function"), "IQ")
        timing = pin.subgroups("timing")[0]
        self.assertEqual((timing.arguments, timing.line), ([], 13))
        table = liberty.table(timing.subgroups("cell_rise")[0], library, "case.lib")
        self.assertEqual(table, ([0.01, 1.5], [0.0005, 0.17], [0.3, 1.6, 0.5, 1.8]))

    def test_layout_does_not_matter(self):
        packed = " ".join(line.strip() for line in LIBRARY.replace("\\\n", "").splitlines())
        with_tabs = LIBRARY.replace("    ", "\t")
        for text in (packed, with_tabs):
            library = liberty.parse(text, "case.lib")
            timing = library.subgroups("cell")[0].subgroups("pin")[0].subgroups("timing")[0]
            self.assertEqual(liberty.table(timing.groups[0], library, "case.lib")[2], [0.3, 1.6, 0.5, 1.8])

    def test_garbled(self):
        cases = [
            (LIBRARY.replace("pin (Q) {", "pin (Q) {{"), "case.lib:11: '{' where a statement should start"),
            (LIBRARY.rstrip().rstrip("}"), "case.lib:1: library group opened here is still open"),
            (LIBRARY + "}\n", "case.lib:24: '}' that closes no group"),
            (LIBRARY.replace('"CLK";', '"CLK;'), "case.lib:14: a string that does not end on its line"),
            (LIBRARY.replace("/* header */", "/* header"), "case.lib:1: a comment that is never closed"),
            (LIBRARY.replace("pf);", "pf) \\ ;"), "case.lib:3: a backslash that does not end its line"),
            (LIBRARY.replace('function : "IQ";', 'function "IQ";'),
             "case.lib:12: 'IQ' where ':' or '(' after function"),
            (LIBRARY.replace('time_unit : "1ns" ;', 'time_unit : "1ns" ; time_unit : "1ps" ;'),
             "case.lib:2: time_unit is given twice"),
        ]
        for text, message in cases:
            with self.subTest(message=message):
                self.assertTrue((error_of(text) or "").startswith(message), error_of(text))

    def test_table_shape(self):
        text = LIBRARY.replace('"0.5, \\\n                             1.8"', '"0.5"')
        library = liberty.parse(text, "case.lib")
        group = library.subgroups("cell")[0].subgroups("pin")[0].subgroups("timing")[0].groups[0]
        with self.assertRaisesRegex(liberty.LibertyError, r"^case.lib:16: cell_rise has rows of \[2, 1\]"):
            liberty.table(group, library, "case.lib")

    def test_other_layout_of_a_case(self):
        tables = []
        for name in ("aged_aged.lib", "aged_aged_relaid.lib"):
            path = str(root / "tests" / "cases" / name)
            library = liberty.read(path)
            found = {}
            for pin in library.subgroups("cell", "sky130_fd_sc_hd__dfrtp_1")[0].subgroups("pin"):
                for timing in pin.subgroups("timing"):
                    for group in timing.groups:
                        key = (pin.arguments[0], timing.attribute("related_pin"), timing.attribute("timing_type"),
                               group.kind)
                        found[key] = liberty.table(group, library, path)
            tables.append(found)
        self.assertEqual(len(tables[0]), 7)
        self.assertEqual(tables[0], tables[1])


if __name__ == "__main__":
    unittest.main(verbosity=0)
