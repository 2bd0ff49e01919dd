import io
import os
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

import inductor_ac
from inductor_ac import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "inductor_ac")
BENCH = os.path.join(ROOT, "benches", "inductor_ac.sp")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def bench_loops():
    with open(BENCH) as deck:
        return inductor_ac.read_loops(deck.read())


def bench_hand():
    return inductor_ac.hand_values(bench_loops())


def loop_line(parameters):
    fields = ("w=5.5u", "s=2.1u", "d=31.7u", "nr_r=1") + tuple(parameters)
    return inductor_ac.loop_parameters("inner_ap_1", fields)


def run_main(*argv):
    with redirect_stdout(io.StringIO()) as printed:
        status = inductor_ac.main(list(argv))
    return status, printed.getvalue()


class Expression(unittest.TestCase):
    def test_kit_geometry(self):
        inductance = inductor_ac.turn_inductance(2e-6, 2.1e-6, 15.48e-6, 1) * 1e12
        self.assertAlmostEqual(inductance, 35.24, places=2)

    def test_lead_pairs(self):
        self.assertAlmostEqual(inductor_ac.pair_inductance(31e-6, 2e-6, 4.1e-6) * 1e12, 15.000, places=3)
        self.assertAlmostEqual(inductor_ac.pair_inductance(6e-6, 5.5e-6, 7.6e-6) * 1e12, 1.882, places=3)
        self.assertAlmostEqual(inductor_ac.pair_inductance(6e-6, 2e-6, 4.1e-6) * 1e12, 2.197, places=3)

    def test_schematic_loops(self):
        hand, inductance = bench_hand()
        self.assertEqual(len(inductance), 10)
        self.assertAlmostEqual(inductance["inner_ap_1"], 68.633 + 1.882 + 10.494, places=3)
        self.assertAlmostEqual(inductance["outer_1"], 35.243 + 2.197 + 5.044, places=3)
        # two loops of L1 in parallel on each side of the core
        self.assertAlmostEqual(hand["lo_ph"], inductance["inner_ap_1"])
        self.assertAlmostEqual(hand["le_ph"], inductance["inner_ap_1"] + 4 * inductance["outer_1"])

    def test_defaults_are_the_kit_leads_and_no_wire(self):
        p = loop_line(())
        self.assertEqual((p["lead"], p["wire_l"], p["wire_paths"]), (31e-6, 0.0, 1.0))
        terms = inductor_ac.loop_terms(p)
        self.assertAlmostEqual(terms["leads"], inductor_ac.pair_inductance(31e-6, 5.5e-6, 7.6e-6))
        self.assertEqual(terms["wire"], 0.0)

    def test_missing_wire_length_means_no_wire(self):
        terms = inductor_ac.loop_terms(loop_line(("lead=6u", "wire_w=5u", "wire_pitch=7.1u", "wire_paths=2")))
        self.assertEqual(terms["wire"], 0.0)
        self.assertEqual(inductor_ac.loop_terms(loop_line(("wire_l=0",)))["wire"], 0.0)

    def test_wire_paths_double_the_wire(self):
        inner = ("lead=6u", "wire_l=30u", "wire_w=5.5u", "wire_pitch=7.6u")
        one = inductor_ac.loop_terms(loop_line(inner))["wire"]
        two = inductor_ac.loop_terms(loop_line(inner + ("wire_paths=2",)))["wire"]
        self.assertAlmostEqual(one * 1e12, 15.986, places=3)
        self.assertAlmostEqual(two, 2 * one)

    def test_wire_runs_on_from_the_leads(self):
        # at the lead's width and pitch, leads and wire are one pair of 36 um
        terms = inductor_ac.loop_terms(loop_line(("lead=6u", "wire_l=30u", "wire_w=5.5u", "wire_pitch=7.6u")))
        whole = inductor_ac.pair_inductance(36e-6, 5.5e-6, 7.6e-6)
        apart = inductor_ac.pair_inductance(6e-6, 5.5e-6, 7.6e-6) + inductor_ac.pair_inductance(30e-6, 5.5e-6, 7.6e-6)
        self.assertAlmostEqual((terms["leads"] + terms["wire"]) * 1e12, whole * 1e12, places=9)
        self.assertAlmostEqual(whole * 1e12, 17.868, places=3)
        self.assertAlmostEqual(apart * 1e12, 16.450, places=3)

    def test_wire_without_leads_is_a_pair_of_its_own(self):
        terms = inductor_ac.loop_terms(loop_line(("lead=0", "wire_l=30u", "wire_w=5.5u", "wire_pitch=7.6u")))
        self.assertEqual(terms["leads"], 0.0)
        self.assertAlmostEqual(terms["wire"], inductor_ac.pair_inductance(30e-6, 5.5e-6, 7.6e-6))

    def test_stacked_wire_is_lower(self):
        wire = ("wire_l=40u", "wire_w=5.5u", "wire_pitch=7.6u", "lead=2u")
        plain = inductor_ac.loop_terms(loop_line(wire))["wire"]
        stacked = inductor_ac.loop_terms(loop_line(wire + ("wire_stack=2",)))["wire"]
        self.assertLess(stacked, 0.75 * plain)
        self.assertGreater(stacked, 0.5 * plain)
        with self.assertRaisesRegex(CheckError, "wire_stack"):
            inductor_ac.loop_parameters("l", "w=5.5u s=2.1u d=31.7u nr_r=1 wire_stack=3".split())

    def test_garbled_loop_parameters(self):
        for fields in (("wire_l=30q",), ("wire_l",), ("wire_l=",), ("wire_w=0",), ("wire_l=-1u",),
                       ("wire_pitch=4u",), ("wire_paths=1.5",), ("wire_paths=0",), ("lead=-6u",),
                       ("wire_len=30u",), ("wire_l=30u", "wire_l=10u"), ("wire_l={wl}",)):
            with self.assertRaises(CheckError, msg=fields):
                loop_line(fields)

    def test_unequal_pair_is_taken_in_parallel(self):
        loops = bench_loops()
        loops["inner_ap_2"]["d"] = 40e-6
        hand, inductance = inductor_ac.hand_values(loops)
        a, b = inductance["inner_ap_1"], inductance["inner_ap_2"]
        self.assertGreater(b, a)
        self.assertAlmostEqual(hand["lo_ph"], a * b / (a + b) + a / 2)

    def test_spice_numbers(self):
        self.assertAlmostEqual(inductor_ac.spice_number("15.48u"), 15.48e-6)
        self.assertAlmostEqual(inductor_ac.spice_number("1meg"), 1e6)
        self.assertEqual(inductor_ac.spice_number("1"), 1.0)
        for text in ("", "u2", "2.1.1u", "2q"):
            with self.assertRaises(CheckError, msg=text):
                inductor_ac.spice_number(text)


class Limits(unittest.TestCase):
    def setUp(self):
        self.hand = bench_hand()[0]
        self.lo, self.le = self.hand["lo_ph"], self.hand["le_ph"]

    def verdicts(self, lo, le):
        return [row[4] for row in inductor_ac.compare({"lo_ph": lo, "le_ph": le}, self.hand)]

    def test_inside_limit(self):
        self.assertEqual(self.verdicts(self.lo * 1.0499, self.le * 0.9501), [True, True])

    def test_just_past_limit_each_side(self):
        lo, le = self.lo, self.le
        self.assertEqual(self.verdicts(lo * 1.0501, le), [False, True])
        self.assertEqual(self.verdicts(lo * 0.9499, le), [False, True])
        self.assertEqual(self.verdicts(lo, le * 1.0501), [True, False])
        self.assertEqual(self.verdicts(lo, le * 0.9499), [True, False])

    def test_swapped_modes(self):
        self.assertEqual(self.verdicts(self.le, self.lo), [False, False])

    def test_factor_of_two(self):
        self.assertEqual(self.verdicts(2 * self.lo, 2 * self.le), [False, False])
        self.assertEqual(self.verdicts(self.lo / 2, self.le / 2), [False, False])

    def test_inner_pairs_in_series(self):
        # each inner segment 2 L1 instead of L1 / 2
        self.assertEqual(self.verdicts(4 * self.lo, self.le + 3 * self.lo), [False, False])

    def figures_with(self, pair):
        with mock.patch.object(inductor_ac, "pair_inductance", pair):
            return bench_hand()[0]

    def test_dropped_mutual_term(self):
        def pair(length, width, pitch, thickness=inductor_ac.THICKNESS):
            return 2 * inductor_ac.bar_inductance(length, width, thickness) if length else 0.0
        wrong = self.figures_with(pair)
        self.assertEqual(self.verdicts(wrong["lo_ph"], wrong["le_ph"]), [False, False])

    def test_wire_term_doubled(self):
        loops = bench_loops()
        for p in loops.values():
            p["wire_paths"] = 2
        wrong = inductor_ac.hand_values(loops)[0]
        self.assertEqual(self.verdicts(wrong["lo_ph"], wrong["le_ph"]), [False, False])

    def test_wire_on_one_loop_of_each_pair_only(self):
        loops = bench_loops()
        for segment in inductor_ac.SEGMENTS:
            loops[f"{segment}_2"]["wire_l"] = 0.0
        wrong = inductor_ac.hand_values(loops)[0]
        self.assertEqual(self.verdicts(wrong["lo_ph"], wrong["le_ph"]), [False, True])



class Misses(unittest.TestCase):
    """faults that the 5 % bar does not see, kept as expected failures"""

    def setUp(self):
        self.hand = bench_hand()[0]

    def assert_caught(self, wrong):
        rows = inductor_ac.compare(wrong, self.hand)
        self.assertFalse(all(row[4] for row in rows), [f"{row[0]} {row[3]:+.2%}" for row in rows])

    @unittest.expectedFailure
    def test_wire_left_off_one_inner_loop(self):
        # lo_ph only 3.5 % low with the drawn 20 um wires
        loops = bench_loops()
        loops["inner_ap_2"]["wire_l"] = 0.0
        self.assert_caught(inductor_ac.hand_values(loops)[0])

    @unittest.expectedFailure
    def test_wire_counted_on_its_own(self):
        # lo_ph 1.7 % and le_ph 1.9 % low
        def wire(lead, length, width, pitch):
            return inductor_ac.pair_inductance(length, width, pitch)
        with mock.patch.object(inductor_ac, "wire_inductance", wire):
            self.assert_caught(bench_hand()[0])

    @unittest.expectedFailure
    def test_lead_pairs_left_out(self):
        # lo_ph 2.3 % and le_ph 4.3 % low
        terms = inductor_ac.loop_terms

        def without_leads(p):
            return terms(p) | {"leads": 0.0}
        with mock.patch.object(inductor_ac, "loop_terms", without_leads):
            self.assert_caught(bench_hand()[0])


class Figures(unittest.TestCase):
    def test_good_output(self):
        self.assertEqual(inductor_ac.read_figures(case("good.out")), {"lo_ph": 80.0, "le_ph": 320.0})

    def test_bad_outputs(self):
        for name in ("missing_le.out", "garbled_value.out", "nan_value.out",
                     "complex_value.out", "error_line.out"):
            with self.assertRaises(CheckError, msg=name):
                inductor_ac.read_figures(case(name))

    def test_printed_twice(self):
        with self.assertRaises(CheckError):
            inductor_ac.read_figures(case("good.out") + "lo_ph = 8.1000000e+01\n")

    def test_empty_output(self):
        with self.assertRaises(CheckError):
            inductor_ac.read_figures("")


class Deck(unittest.TestCase):
    def test_missing_loop(self):
        with self.assertRaisesRegex(CheckError, "outer_2"):
            inductor_ac.read_loops(case("missing_loop.sp"))

    def test_missing_partner_loop(self):
        with open(BENCH) as deck:
            lines = [line for line in deck if not line.startswith("Xinner_bn_2 ")]
        with self.assertRaisesRegex(CheckError, "inner_bn_2"):
            inductor_ac.read_loops("".join(lines))

    def test_unstated_diameter(self):
        deck = case("missing_loop.sp") + "Xouter_2 vdd x2 sub inductor2 w=2u s=2.1u nr_r=1\n"
        with self.assertRaisesRegex(CheckError, "does not state d"):
            inductor_ac.read_loops(deck)


class Run(unittest.TestCase):
    def test_bench_passes(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(BENCH, run_dir)
        self.assertEqual(status, 0, printed)
        self.assertIn("inductor_ac: pass", printed)

    def test_wire_on_one_loop_of_a_pair_is_followed(self):
        with open(BENCH) as deck:
            text = deck.read()
        line = next(line for line in text.splitlines() if line.startswith("Xinner_ap_2 "))
        text = text.replace(line, line.replace(" wire_l=20u", ""))
        text = text.replace("../models/inductor.lib", os.path.join(ROOT, "models", "inductor.lib"))
        with tempfile.TemporaryDirectory() as run_dir:
            deck = os.path.join(run_dir, "inductor_ac.sp")
            with open(deck, "w") as handle:
                handle.write(text)
            status, printed = run_main(deck, run_dir)
        self.assertEqual(status, 0, printed)
        self.assertIn("inner_ap_2  d = 31.700 um  L = 70.515 pH", printed)

    def test_kit_missing(self):
        with tempfile.TemporaryDirectory() as run_dir:
            with mock.patch.dict(os.environ):
                os.environ.pop("PDK_ROOT", None)
                status, printed = run_main(BENCH, run_dir)
                with self.assertRaisesRegex(CheckError, "exited with 1"):
                    inductor_ac.run_ngspice(BENCH, run_dir, "ngspice")
        self.assertEqual(status, 1)
        self.assertIn("PDK_ROOT is not set", printed)

    def test_ngspice_missing(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(BENCH, run_dir, "--ngspice", os.path.join(run_dir, "ngspice"))
        self.assertEqual(status, 1)
        self.assertIn("ngspice not found", printed)

    def test_ngspice_error(self):
        deck = os.path.join(CASES, "missing_include.sp")
        with tempfile.TemporaryDirectory() as run_dir:
            with self.assertRaises(CheckError):
                inductor_ac.read_figures(inductor_ac.run_ngspice(deck, run_dir, "ngspice"))

    def test_deck_missing(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(os.path.join(run_dir, "absent.sp"), run_dir)
        self.assertEqual(status, 1)
        self.assertIn("FAIL", printed)


if __name__ == "__main__":
    unittest.main()
