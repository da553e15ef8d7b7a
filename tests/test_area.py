import subprocess
import sys
import unittest
from pathlib import Path

from cenmir import area

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def read(*names):
    return area.read_cells([CASES / name for name in names])


class Numbers(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(area.number("2.53u"), 2.53e-6)
        self.assertAlmostEqual(area.number("4meg"), 4e6)
        self.assertAlmostEqual(area.number("3f"), 3e-15)
        self.assertAlmostEqual(area.number("1e-6"), 1e-6)

    def test_not_a_number(self):
        for text in ("", "u", "2..5u", "{w}"):
            with self.assertRaises(area.AreaError, msg=text):
                area.number(text)


class KnownAnswer(unittest.TestCase):
    def test_one_cell_by_kind(self):
        # fingers share the total width, so ng=2 must not double the gate
        found = area.cell_area("unit", read("area_cells.spice"))
        self.assertAlmostEqual(found["gate"], 8.0)
        self.assertAlmostEqual(found["mos_cap"], 80.0)
        self.assertAlmostEqual(found["mim_cap"], 25.0)
        self.assertAlmostEqual(found["resistor"], 18.0)

    def test_hierarchy_counts_each_instance(self):
        cells = read("area_cells.spice", "area_top.spice")
        parts = area.breakdown("top", cells)
        self.assertEqual(parts["unit"][0], 2)
        self.assertAlmostEqual(sum(parts["unit"][1].values()), 262.0)
        # one bend doubles the resistor's length
        self.assertAlmostEqual(parts["top_own"][1]["resistor"], 20.0)
        self.assertAlmostEqual(sum(area.cell_area("top", cells).values()), 282.0)

    def test_report_lines(self):
        lines = area.report(read("area_cells.spice", "area_top.spice"), "top", ["column"])
        values = dict(line.split(" = ") for line in lines)
        self.assertAlmostEqual(float(values["top_um2"]), 282.0)
        self.assertAlmostEqual(float(values["top_resistor_um2"]), 56.0)
        self.assertAlmostEqual(float(values["unit_um2"]), 262.0)
        self.assertAlmostEqual(float(values["column_apart_um2"]), 2.0)
        self.assertNotIn("column_um2", values)

    def test_extracted_wiring_takes_no_area(self):
        text = ".subckt one A B\nXM1 A B A A sg13_hv_pmos w=1u l=2u ng=1\nCw0 A B 3.8e-16\nRfloat0 B 0 1e15\n.ends\n"
        cells = area.parse(text, {"one"})
        self.assertAlmostEqual(sum(area.cell_area("one", cells).values()), 2.0)
        with self.assertRaises(area.AreaError):
            area.parse(text)

    def test_isolbox_counts_its_outline(self):
        text = ".subckt one OUT VDD VSS\nXD1 OUT VDD VSS isolbox l=6.12u w=5.48u\nXM1 VDD OUT OUT OUT sg13_hv_nmos w=2.5u l=0.45u\n.ends\n"
        found = area.cell_area("one", area.parse(text))
        self.assertAlmostEqual(found["isolbox"], 33.5376)
        self.assertAlmostEqual(found["gate"], 1.125)
        with self.assertRaises(area.AreaError):
            area.cell_area("two", area.parse(".subckt two A B\nXD1 A B isolbox l=6u w=5u\n.ends\n"))

    def test_multiplier_on_a_device(self):
        cells = area.parse(".subckt one A\nXM1 A A A A sg13_hv_pmos w=1u l=2u ng=1 m=3\n.ends\n")
        self.assertAlmostEqual(area.cell_area("one", cells)["gate"], 6.0)


class BadInput(unittest.TestCase):
    def test_garbled_parameter(self):
        cells = read("area_garbled.spice")
        with self.assertRaises(area.AreaError):
            area.cell_area("unit", cells)

    def test_ideal_element(self):
        with self.assertRaises(area.AreaError):
            read("area_unknown.spice")

    def test_missing_cell(self):
        with self.assertRaises(area.AreaError):
            area.breakdown("top", read("area_top.spice"))

    def test_missing_file(self):
        with self.assertRaises(area.AreaError):
            area.read_cells([CASES / "no_such_netlist.spice"])

    def test_multiplier_on_a_subcircuit(self):
        text = (CASES / "area_cells.spice").read_text() + ".subckt top A B\nx1 A A A B unit m=2\n.ends\n"
        with self.assertRaises(area.AreaError):
            area.cell_area("top", area.parse(text))

    def test_unclosed_subcircuit(self):
        with self.assertRaises(area.AreaError):
            area.parse(".subckt one A\nXM1 A A A A sg13_hv_pmos w=1u l=2u\n")

    def test_command_fails(self):
        done = subprocess.run([sys.executable, "-m", "cenmir.area", str(CASES / "area_garbled.spice"), "--top", "unit"],
                              cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)
        self.assertEqual(done.stdout, "")


def write_gds(path, cell, width, height):
    import klayout.db as kdb
    layout = kdb.Layout()
    top = layout.create_cell(cell)
    top.shapes(layout.layer(8, 0)).insert(kdb.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


class DrawnCells(unittest.TestCase):
    def test_each_instance_counts_its_cell_area(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            drawn = [write_gds(Path(folder) / "unit.gds", "unit", 4.0, 2.5)]
            lines = area.drawn_report(read("area_cells.spice", "area_top.spice"), "top", drawn)
        values = dict(line.split(" = ") for line in lines)
        # unit is placed twice in top: 2 x 10 um2
        self.assertAlmostEqual(float(values["drawn_cells_um2"]), 20.0)
        self.assertAlmostEqual(float(values["unit_cell_um2"]), 10.0)
        self.assertEqual(values["undrawn_cells"], "0")

    def test_drawn_cell_outside_the_top_fails(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            drawn = [write_gds(Path(folder) / "nokit.gds", "nokit", 1.0, 1.0)]
            with self.assertRaises(area.AreaError):
                area.drawn_report(read("area_cells.spice", "area_top.spice"), "top", drawn)

    def test_drawn_cell_printed_apart_stays_out_of_the_sum(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            drawn = [write_gds(Path(folder) / "unit.gds", "unit", 4.0, 2.5),
                     write_gds(Path(folder) / "column.gds", "column", 3.0, 2.0)]
            lines = area.drawn_report(read("area_cells.spice", "area_top.spice"), "top", drawn, apart=["column"])
        values = dict(line.split(" = ") for line in lines)
        self.assertAlmostEqual(float(values["column_cell_um2"]), 6.0)
        self.assertAlmostEqual(float(values["drawn_cells_um2"]), 20.0)
        self.assertEqual(values["drawn_cells"], "1")

    def test_missing_or_garbled_layout_fails(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.gds"
            garbled.write_text("not a layout\n")
            for path in (Path(folder) / "missing.gds", garbled):
                with self.assertRaises(area.AreaError, msg=str(path)):
                    area.drawn_area([path])
