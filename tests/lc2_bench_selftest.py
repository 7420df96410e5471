#!/usr/bin/env python3
"""Tests of the bench library, the LC2 keeper and lowest-VDDL benches and the keeper-bias post."""

import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import keepbias_post  # noqa: E402
import lc2  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError, Point  # noqa: E402

CASES = ROOT / "tests" / "cases" / "benches" / "lc2"


def fake_ngspice(folder, script):
    """A stand-in ngspice on PATH that prints a fixed text and exits as told."""
    path = Path(folder) / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


class Figures(unittest.TestCase):
    def test_reads_each_figure(self):
        values = ovbench.figures("fig low = 1.5e-09\nnoise\nfig held = -2E-12\n", ["low", "held"])
        self.assertEqual(values, {"low": 1.5e-9, "held": -2e-12})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(BenchError, "no value for driven"):
            ovbench.figures("fig low = 1\n", ["low", "driven"])

    def test_garbled_value_fails(self):
        for text in ("fig low = abc\n", "fig low = nan\n", "fig low = inf\n", "fig low=1\n", "fig low = 1 2\n"):
            with self.subTest(text=text), self.assertRaises(BenchError):
                ovbench.figures(text, ["low"])

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(BenchError, "twice"):
            ovbench.figures("fig low = 1\nfig low = 2\n", ["low"])

    def test_ngspice_output_of_a_failed_run(self):
        for name in ("timestep_too_small.out", "unknown_subckt.out", "empty.out"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                output = (CASES / name).read_text()
                ovbench.check_output(output, name)
                ovbench.figures(output, ["y0", "y1", "y2", "y3"], name)

    def test_a_stop_is_told_from_other_errors(self):
        self.assertTrue(ovbench.stopped(BenchError("doAnalyses: TRAN:  Timestep too small; time = 1e-6")))
        self.assertFalse(ovbench.stopped(BenchError("Error: unknown subckt: xdut")))

    def test_figures_as_printed(self):
        names = ("keeper_current_3v0", "keeper_current_3v6")
        text = "vkeep_drop = 0.3\nkeeper_current_3v0 = 1e-10\nkeeper_current_3v6 = 1.5e-10\n"
        self.assertEqual(ovbench.figures_as_printed(text, names)["keeper_current_3v6"], 1.5e-10)
        for bad in ("keeper_current_3v0 = 1e-10\n",
                    "keeper_current_3v0 = x\nkeeper_current_3v6 = 1\n",
                    "keeper_current_3v0 = 1\nkeeper_current_3v0 = 1\nkeeper_current_3v6 = 1\n"):
            with self.subTest(text=bad), self.assertRaises(BenchError):
                ovbench.figures_as_printed(bad, names)


class Runs(unittest.TestCase):
    def run_fake(self, script):
        with tempfile.TemporaryDirectory() as folder:
            env = fake_ngspice(folder, script)
            saved = os.environ["PATH"]
            os.environ["PATH"] = env["PATH"]
            try:
                return ovbench.run("* deck\n.end\n", Path(folder) / "run", "deck")
            finally:
                os.environ["PATH"] = saved

    def test_clean_run_gives_its_output(self):
        self.assertIn("fig low = 1", self.run_fake("echo 'fig low = 1'\n"))

    def test_error_line_fails_even_with_status_zero(self):
        with self.assertRaisesRegex(BenchError, "unknown subckt"):
            self.run_fake("echo 'Error: unknown subckt: xdut'\necho 'fig low = 1'\n")

    def test_status_fails(self):
        with self.assertRaisesRegex(BenchError, "status 3"):
            self.run_fake("echo 'fig low = 1'\nexit 3\n")

    def test_missing_kit_fails(self):
        saved = os.environ.pop("PDK_ROOT", None)
        try:
            with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(BenchError, "PDK_ROOT"):
                ovbench.run("* deck\n.end\n", folder, "deck")
        finally:
            if saved is not None:
                os.environ["PDK_ROOT"] = saved

    def test_missing_ngspice_fails(self):
        saved = os.environ["PATH"]
        os.environ["PATH"] = "/nonexistent"
        try:
            with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(BenchError, "did not start"):
                ovbench.run("* deck\n.end\n", folder, "deck")
        finally:
            os.environ["PATH"] = saved


class Points(unittest.TestCase):
    def test_unknown_process_fails(self):
        with self.assertRaises(BenchError):
            Point("nokit", 25, 3.3, 1.2)

    def test_signoff_point_needs_every_variable(self):
        saved = dict(os.environ)
        try:
            os.environ.update(SIGNOFF_HEADER="/x/header.spice", SIGNOFF_PROCESS="ss", SIGNOFF_TEMP="-40",
                              SIGNOFF_VDD="3.6")
            os.environ.pop("SIGNOFF_VDDL", None)
            with self.assertRaisesRegex(BenchError, "SIGNOFF_VDDL"):
                Point.from_signoff()
            os.environ["SIGNOFF_VDDL"] = "1.08"
            point = Point.from_signoff()
            self.assertEqual((point.process, point.temp, point.vddh, point.vddl), ("ss", -40, 3.6, 1.08))
            self.assertIn(".include /x/header.spice", ovbench.header(point))
        finally:
            os.environ.clear()
            os.environ.update(saved)


class KeeperMargin(unittest.TestCase):
    SOURCES = {"n2": -1e-12, "d1": 2e-12, "d2": -3e-12}

    def raw(self, **changes):
        values = {"low": 2e-9, "driven": -98e-9, "sagged": 1.5e-9, "held": -1e-10, **self.SOURCES}
        values.update(changes)
        return values

    def test_currents_and_ratios(self):
        values = lc2.keeper_margin(self.raw())
        self.assertAlmostEqual(values["keeper_current"], 2e-9)
        self.assertAlmostEqual(values["on_current"], 100e-9)
        self.assertAlmostEqual(values["hold_keeper_current"], 1.6e-9)
        self.assertAlmostEqual(values["off_current"], 1e-10)
        self.assertAlmostEqual(values["keep_over_off"], 16)
        self.assertAlmostEqual(values["on_over_keep"], 50)

    def test_current_the_wrong_way_fails(self):
        for change in ({"low": -2e-9},                      # keeper takes charge
                       {"driven": 3e-9},                    # pull-down feeds n1
                       {"held": 1e-10},                     # off current feeds n1
                       {"held": 0.0},
                       {"sagged": -2e-10}):                 # keeper loses at 90% of VDDH
            with self.subTest(change=change), self.assertRaises(BenchError):
                lc2.keeper_margin(self.raw(**change))

    def test_source_on_a_missing_node_fails(self):
        for node in self.SOURCES:
            with self.subTest(node=node), self.assertRaisesRegex(BenchError, "no such node"):
                lc2.keeper_margin(self.raw(**{node: 0.0}))


class Conversion(unittest.TestCase):
    VDDH = 3.3

    def values(self, rises, falls):
        return {"y0": rises[0], "y1": falls[0], "y2": rises[1], "y3": falls[1]}

    def test_limits(self):
        high, low = 0.9 * self.VDDH, 0.1 * self.VDDH
        self.assertTrue(lc2.converts(self.values([high, 3.3], [0, low]), self.VDDH))
        self.assertFalse(lc2.converts(self.values([high - 1e-6, 3.3], [0, 0]), self.VDDH))
        self.assertFalse(lc2.converts(self.values([3.3, 3.3], [0, low + 1e-6]), self.VDDH))

    def test_worst_edge_in_either_order(self):
        for rises in ([3.3, 2.0], [2.0, 3.3]):
            with self.subTest(rises=rises):
                self.assertFalse(lc2.converts(self.values(rises, [0, 0]), self.VDDH))
        for falls in ([0.0, 1.0], [1.0, 0.0]):
            with self.subTest(falls=falls):
                self.assertFalse(lc2.converts(self.values([3.3, 3.3], falls), self.VDDH))

    def test_no_edges_fails(self):
        with self.assertRaises(BenchError):
            lc2.converts({}, self.VDDH)

    def test_deck_judges_four_edges_after_the_settle_time(self):
        deck, names = lc2.conversion_deck("lc2", Point("tt", 25, 3.3, 1.2), settle=10e-6)
        self.assertEqual(names, ["y0", "y1", "y2", "y3"])
        self.assertIn("meas tran y0 min v(y) from=2.25e-05 to=2.5e-05", deck)
        self.assertIn("meas tran y1 max v(y) from=3.5e-05 to=3.75e-05", deck)
        self.assertIn("meas tran y3 max v(y) from=6e-05 to=6.25e-05", deck)
        self.assertIn("XKB vkeep vddh 0 ovs_keepbias", deck)

    def test_levelup_comes_from_the_kit(self):
        deck, _ = lc2.conversion_deck("levelup", Point("tt", 25, 3.3, 1.2))
        self.assertIn(f".include {ovbench.LEVELUP}", deck)
        self.assertNotIn(".subckt sg13g2_LevelUp", deck)


class LowestVddl(unittest.TestCase):
    def search(self, threshold, **bounds):
        tried = []

        def passes(vddl):
            tried.append(vddl)
            return vddl >= threshold
        return lc2.lowest_vddl(passes, **bounds), tried

    def test_result_is_within_one_step_above_the_threshold(self):
        for threshold in (0.483, 0.5, 0.301, 1.319):
            with self.subTest(threshold=threshold):
                result, tried = self.search(threshold)
                self.assertGreaterEqual(result, threshold)
                self.assertLessEqual(result - threshold, lc2.VDDL_STEP + 1e-9)
                self.assertLessEqual(len(tried), 10)

    def test_failure_at_the_top_is_a_failure(self):
        with self.assertRaisesRegex(BenchError, "top of the range"):
            self.search(1.33)

    def test_pass_at_the_bottom_gives_the_bottom(self):
        result, tried = self.search(0.1)
        self.assertEqual(result, lc2.VDDL_RANGE[0])
        self.assertEqual(len(tried), 2)

    def test_empty_range_fails(self):
        with self.assertRaises(BenchError):
            self.search(0.5, low=0.8, high=0.8)

    def test_a_failed_run_is_not_a_failed_conversion(self):
        def passes(vddl):
            if vddl < 1.0:
                raise BenchError("every transient stopped")
            return True
        with self.assertRaises(BenchError):
            lc2.lowest_vddl(passes)


class KeepbiasPost(unittest.TestCase):
    def test_ratio_in_both_orders(self):
        self.assertAlmostEqual(keepbias_post.keeper_vddh_ratio(
            {"keeper_current_3v0": 1e-9, "keeper_current_3v6": 3e-9}), 3)
        self.assertAlmostEqual(keepbias_post.keeper_vddh_ratio(
            {"keeper_current_3v0": 3e-9, "keeper_current_3v6": 1e-9}), 3)

    def test_wrong_way_current_fails(self):
        with self.assertRaises(BenchError):
            keepbias_post.keeper_vddh_ratio({"keeper_current_3v0": -1e-9, "keeper_current_3v6": 1e-9})

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            saved = dict(os.environ)
            os.environ["SIGNOFF_DIR"] = folder
            try:
                self.assertEqual(keepbias_post.main(), 1)
                (Path(folder) / "run.log").write_text("keeper_current_3v0 = 1e-10\n")
                self.assertEqual(keepbias_post.main(), 1)
                (Path(folder) / "run.log").write_text("keeper_current_3v0 = 1e-10\nkeeper_current_3v6 = 2e-10\n")
                self.assertEqual(keepbias_post.main(), 0)
            finally:
                os.environ.clear()
                os.environ.update(saved)


class CommandLine(unittest.TestCase):
    def test_outside_signoff_the_point_is_required(self):
        saved = dict(os.environ)
        os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(SystemExit):
                lc2.main(["keeper", "--process", "tt"])
        finally:
            os.environ.clear()
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
