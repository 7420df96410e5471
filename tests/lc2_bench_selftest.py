#!/usr/bin/env python3
"""Tests of the bench library, the LC2 keeper and lowest-VDDL benches and the keeper-bias post."""

import math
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
    SOURCES = {"n1": 4e-12, "n2": -1e-12, "d1": 2e-12, "d2": -3e-12}

    def raw(self, **changes):
        # Side 1: on 100 nA against 2.5 nA, hold 1.6 nA against 0.1 nA.
        # Side 2: on 300 nA against 4 nA, hold 2.05 nA against 0.05 nA.
        values = {"keep1": 2e-9, "pull1": -98e-9, "edge1": -97.5e-9, "sagged1": 1.5e-9, "held1": -1e-10,
                  "keep2": 3e-9, "pull2": -297e-9, "edge2": -296e-9, "sagged2": 2e-9, "held2": -0.5e-10,
                  **self.SOURCES}
        values.update(changes)
        return values

    def test_currents_and_ratios(self):
        values = lc2.keeper_margin(self.raw())
        self.assertAlmostEqual(values["keeper_current"], 2e-9)
        self.assertAlmostEqual(values["on_current"], 100e-9)
        self.assertAlmostEqual(values["opposing_current"], 2.5e-9)
        self.assertAlmostEqual(values["hold_keeper_current"], 1.6e-9)
        self.assertAlmostEqual(values["off_current"], 1e-10)
        self.assertAlmostEqual(values["keep_over_off"], 16)
        self.assertAlmostEqual(values["on_over_keep"], 40)
        self.assertEqual((values["hold_side"], values["fight_side"]), (1, 1))

    def test_restore_current_at_the_edge_counts_against_the_pull_down(self):
        # 1 nA more into n1 at the edge than with the restore's twin off
        values = lc2.keeper_margin(self.raw(edge1=-96.5e-9))
        self.assertAlmostEqual(values["opposing_current"], 3.5e-9)
        self.assertAlmostEqual(values["on_over_keep"], 100 / 3.5)

    def test_least_side_in_both_orders(self):
        swapped = self.raw(keep1=3e-9, pull1=-297e-9, edge1=-296e-9, sagged1=2e-9, held1=-0.5e-10,
                           keep2=2e-9, pull2=-98e-9, edge2=-97.5e-9, sagged2=1.5e-9, held2=-1e-10)
        values = lc2.keeper_margin(swapped)
        self.assertAlmostEqual(values["on_over_keep"], 40)
        self.assertAlmostEqual(values["keep_over_off"], 16)
        self.assertEqual((values["hold_side"], values["fight_side"]), (2, 2))
        mixed = lc2.keeper_margin(self.raw(sagged2=0.7e-9))
        self.assertAlmostEqual(mixed["keep_over_off"], 15)
        self.assertEqual((mixed["hold_side"], mixed["fight_side"]), (2, 1))

    def test_current_the_wrong_way_fails(self):
        for change in ({"keep1": -2e-9},                     # keeper takes charge
                       {"pull2": 4e-9},                      # pull-down feeds n2
                       {"edge1": -102e-9},                   # opposing current out of n1
                       {"held2": 1e-10},                     # off current feeds n2
                       {"held1": 0.0},
                       {"sagged1": -2e-10}):                 # keeper loses at 90% of VDDH
            with self.subTest(change=change), self.assertRaises(BenchError):
                lc2.keeper_margin(self.raw(**change))

    def test_source_on_a_missing_node_fails(self):
        for node in self.SOURCES:
            with self.subTest(node=node), self.assertRaisesRegex(BenchError, "no such node"):
                lc2.keeper_margin(self.raw(**{node: 0.0}))

    def test_deck_holds_vddl_at_the_claim_while_a_pull_down_is_on(self):
        deck = lc2.keeper_deck(Point("ss", -40, 3.6, 1.08), 0.5)
        self.assertEqual(deck.count("\nop\n"), 10)
        for side in ("1", "2"):
            for name in ("pull", "edge"):
                block = deck[:deck.index(f"let {name}{side} =")]
                self.assertTrue(block.rstrip().endswith("op"), name)
                self.assertEqual(block[block.rindex("alter VDDL"):].split("\n")[0], "alter VDDL dc=0.5")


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
                span = lc2.VDDL_RANGE[1] - lc2.VDDL_RANGE[0]
                self.assertLessEqual(len(tried), 2 + math.ceil(math.log2(span / lc2.VDDL_STEP)))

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


class StoppedTrial(unittest.TestCase):
    def trial_with(self, error):
        saved = ovbench.retried

        def retried(*_):
            raise error
        ovbench.retried = retried
        try:
            return lc2.trial("lc2", Point("tt", -40, 3.6, 0.427), tempfile.gettempdir())
        finally:
            ovbench.retried = saved

    def test_every_run_stopped_is_no_conversion(self):
        self.assertFalse(self.trial_with(ovbench.Stopped("lc2_0.427: every transient stopped")))

    def test_any_other_error_still_fails(self):
        with self.assertRaisesRegex(BenchError, "could not find"):
            self.trial_with(BenchError("lc2_0.427: could not find model"))

    def test_stopped_trial_only_raises_the_result(self):
        def passes(vddl):
            return vddl >= 0.45 and not 0.5 < vddl < 0.52
        result = lc2.lowest_vddl(passes)
        self.assertGreater(result, 0.45)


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
