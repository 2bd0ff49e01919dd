import io
import os
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

import loop_capacitance as lc
from inductor_ac import CheckError

LINE = "XL1 LA LB sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 substrate_cap=0\n"


def run_main(*argv):
    with redirect_stdout(io.StringIO()) as printed:
        status = lc.main(list(argv))
    return status, printed.getvalue()


class Compare(unittest.TestCase):
    def test_just_inside_and_just_past_each_side(self):
        self.assertTrue(lc.compare(11.999, 10.0)[1])
        self.assertFalse(lc.compare(12.001, 10.0)[1])
        self.assertTrue(lc.compare(8.001, 10.0)[1])
        self.assertFalse(lc.compare(7.999, 10.0)[1])

    def test_a_factor_of_two_either_way_fails(self):
        self.assertFalse(lc.compare(20.0, 10.0)[1])
        self.assertFalse(lc.compare(10.0, 20.0)[1])

    def test_no_capacitance_is_an_error(self):
        for own, model in [(0.0, 8.0), (8.0, 0.0), (float("nan"), 8.0)]:
            with self.assertRaises(CheckError):
                lc.compare(own, model)


class Inputs(unittest.TestCase):
    def test_sizes_come_from_the_inductor2_line(self):
        self.assertEqual(lc.loop_sizes(".subckt l LA LB sub\n" + LINE), "w=5.5u s=2.1u d=31.7u nr_r=1")

    def test_lead_is_carried_where_stated(self):
        self.assertEqual(lc.loop_sizes(LINE.replace(" nr_r=1", " nr_r=1 lead=6u")),
                         "w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u")

    def test_missing_line_or_size_is_an_error(self):
        with self.assertRaises(CheckError):
            lc.loop_sizes("CLA LA sub 4f\n")
        with self.assertRaises(CheckError):
            lc.loop_sizes(LINE.replace(" d=31.7u", ""))

    def test_garbled_size_is_an_error(self):
        for line in (LINE.replace("d=31.7u", "d=31.7q"), LINE.replace(" nr_r=1", " nr_r=1 lead=six")):
            with self.assertRaises(CheckError, msg=line):
                lc.loop_sizes(line)

    def test_figures_missing_twice_or_garbled_are_errors(self):
        good = "own_ff = 8.2\nmodel_ff = 7.8\n"
        self.assertEqual(lc.read_figures(good), {"own_ff": 8.2, "model_ff": 7.8})
        for text in ["own_ff = 8.2\n", good + "own_ff = 8.2\n", "own_ff = x\nmodel_ff = 7.8\n",
                     good + "Error: no such vector\n"]:
            with self.assertRaises(CheckError):
                lc.read_figures(text)

    def test_missing_cell_or_ngspice_fails_the_run(self):
        status, printed = run_main("build/loop_capacitance_test", "no_such_loop")
        self.assertEqual(status, 1)
        self.assertIn("no_such_loop", printed)
        self.assertIn("0 passed, 1 failed", printed)

    def test_kit_missing_is_an_error(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "l.spice"), "w") as handle:
                handle.write(".subckt l LA LB sub\n" + LINE + ".ends l\n")
            with mock.patch.dict(os.environ):
                os.environ.pop("PDK_ROOT", None)
                with self.assertRaisesRegex(CheckError, "PDK_ROOT"):
                    lc.check("l", os.path.join(folder, "run"), "ngspice", folder)

    def test_ngspice_missing_is_an_error(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "l.spice"), "w") as handle:
                handle.write(".subckt l LA LB sub\n" + LINE + ".ends l\n")
            with self.assertRaises(CheckError):
                lc.check("l", os.path.join(folder, "run"), "no_such_ngspice", folder)


if __name__ == "__main__":
    unittest.main()
