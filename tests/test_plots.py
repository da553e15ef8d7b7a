import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tests import script

CASES = Path(__file__).parent / "cases"
SOURCE = Path(__file__).resolve().parent.parent / "doc" / "plots.py"

plots = script("doc/plots.py")


class Waves(unittest.TestCase):
    def test_columns(self):
        waves = plots.read_waves(CASES / "plots_waves.txt", ["out10", "outr"])
        self.assertEqual(waves["time"], [0.0, 5e-13, 1e-12])
        self.assertEqual(waves["out10"], [2.5707727109e-02, 2.5710419814e-02, 2.5715288639e-02])
        self.assertEqual(waves["outr"], [4.1460810817e-01, 4.1460974005e-01, 4.1461232053e-01])

    def test_short_row(self):
        with self.assertRaises(plots.PlotError):
            plots.read_waves(CASES / "plots_waves_garbled.txt", ["out10", "outr"])

    def test_time_going_back(self):
        with self.assertRaises(plots.PlotError):
            plots.read_waves(CASES / "plots_waves_backwards.txt", ["out10", "outr"])

    def test_missing_file(self):
        with self.assertRaises(plots.PlotError):
            plots.read_waves(CASES / "no_such_waves.txt", ["out10", "outr"])


class Figures(unittest.TestCase):
    def test_numbered(self):
        self.assertEqual(plots.read_numbered(CASES / "plots_run.log", "frame"),
                         {0: 8.748426e-03, 1: 8.208381e-02, 2: 1.561816e-01})

    def test_garbled(self):
        with self.assertRaises(plots.PlotError):
            plots.read_numbered(CASES / "plots_run_garbled.log", "frame")

    def test_none_printed(self):
        with self.assertRaises(plots.PlotError):
            plots.read_numbered(CASES / "plots_run.log", "signal")

    def test_missing_figure(self):
        with self.assertRaises(plots.PlotError):
            plots.read_figures(CASES / "plots_run.log", ["linear10_v"])

    def test_missing_log(self):
        with self.assertRaises(plots.PlotError):
            plots.read_numbered(CASES / "no_such_run.log", "frame")


class Samples(unittest.TestCase):
    def test_in_order(self):
        samples = plots.read_samples(CASES / "plots_samples", "tt", ["residual_mv", "untrimmed_mv"])
        self.assertEqual(samples, {"residual_mv": [13.2705, -4.5], "untrimmed_mv": [189.189, -120.25]})

    def test_gap(self):
        with self.assertRaises(plots.PlotError):
            plots.read_samples(CASES / "plots_samples_gap", "tt", ["residual_mv"])

    def test_no_samples(self):
        with self.assertRaises(plots.PlotError):
            plots.read_samples(CASES / "plots_samples", "ff_hot", ["residual_mv"])

    def test_missing_figure(self):
        with self.assertRaises(plots.PlotError):
            plots.read_samples(CASES / "plots_samples", "tt", ["hot_residual_mv"])


class Decks(unittest.TestCase):
    def test_ramp(self):
        times, values = [0.0, 99.5e-9, 100.5e-9, 149.5e-9, 150.5e-9], [0.0, 0.0, 0.04e-6, 0.04e-6, 0.08e-6]
        self.assertAlmostEqual(plots.pwl_at(times, values, 147e-9), 0.04e-6)
        self.assertAlmostEqual(plots.pwl_at(times, values, 100e-9), 0.02e-6)
        self.assertAlmostEqual(plots.pwl_at(times, values, 1e-6), 0.08e-6)

    def test_view(self):
        self.assertEqual(plots.view(CASES / "plots_cells"), "schematic cells with mirror_core extracted")
        self.assertEqual(plots.view(CASES / "plots_cells_all"), "cells extracted")
        self.assertEqual(plots.view(CASES / "plots_cells_project"), "cells extracted")
        with self.assertRaises(plots.PlotError):
            plots.view(CASES / "plots_samples")


class Script(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(SOURCE), "--out", folder, str(CASES / "no_such_runs")],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)
            self.assertIn("no run of frames", done.stderr)
            self.assertEqual(list(Path(folder).iterdir()), [])


class Folders(unittest.TestCase):
    def test_plain_corner_first_then_the_20_mfps_run(self):
        with tempfile.TemporaryDirectory() as root:
            moded = Path(root) / "spec" / "lag" / "tt_mode_20.0"
            moded.mkdir(parents=True)
            self.assertEqual(plots.run_folder([root], "lag", "tt"), moded)
            plain = Path(root) / "spec" / "lag" / "tt"
            plain.mkdir()
            self.assertEqual(plots.run_folder([root], "lag", "tt"), plain)
            (Path(root) / "spec" / "lag" / "ff_hot_mode_10.0").mkdir()
            with self.assertRaises(plots.PlotError):
                plots.run_folder([root], "lag", "ff_hot")
