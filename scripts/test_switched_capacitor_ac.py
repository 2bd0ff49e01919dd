import io
import os
import unittest
from contextlib import redirect_stdout
from unittest import mock

import switched_capacitor_ac as sc
from inductor_ac import CheckError

NETLIST = """.subckt bank p n b0 vss
XCb0_1 p n1_1 cap_cmim w=5u l=5u
XCb0_2 n n2_1 cap_cmim w=5u l=5u
XCdummy_1 vss vss cap_cmim w=5u l=5u
.ends bank
"""


class Netlist(unittest.TestCase):
    def test_bits_and_plates_are_read(self):
        name, bits, plates = sc.read_netlist(NETLIST)
        self.assertEqual((name, bits, plates), ("bank", ["b0"], [(5.0, 5.0), (5.0, 5.0)]))

    def test_one_unit_is_half_a_plate(self):
        # 37.5 fF of area and 0.8 fF of edge per plate, two plates in series
        self.assertAlmostEqual(sc.hand_on_ff([(5.0, 5.0), (5.0, 5.0)]), 19.15)

    def test_bad_netlists_are_errors(self):
        for text in ["XCb0_1 p n1 cap_cmim w=5u l=5u\n",
                     NETLIST.replace("p n b0 vss", "a b b0 vss"),
                     NETLIST.replace("p n b0 vss", "p n vss"),
                     NETLIST.replace(" l=5u\nXCb0_2", "\nXCb0_2"),
                     NETLIST.replace("XCb0_2 n n2_1 cap_cmim w=5u l=5u\n", "")]:
            with self.assertRaises(CheckError):
                sc.read_netlist(text)


class Compare(unittest.TestCase):
    def test_just_inside_and_just_past_each_side(self):
        self.assertTrue(sc.compare(10.999, 10.0)[1])
        self.assertFalse(sc.compare(11.001, 10.0)[1])
        self.assertTrue(sc.compare(9.001, 10.0)[1])
        self.assertFalse(sc.compare(8.999, 10.0)[1])

    def test_a_factor_of_two_either_way_fails(self):
        self.assertFalse(sc.compare(20.0, 10.0)[1])
        self.assertFalse(sc.compare(5.0, 10.0)[1])

    def test_no_capacitance_is_an_error(self):
        for simulated, hand in [(0.0, 8.0), (-3.0, 8.0), (8.0, 0.0)]:
            with self.assertRaises(CheckError):
                sc.compare(simulated, hand)


class Output(unittest.TestCase):
    GOOD = "c_off_ff = 26.6\nq_off = 48.2\nc_on_ff = 57.0\nq_on = 15.1\n"

    def test_figures_are_read(self):
        self.assertEqual(sc.read_figures(self.GOOD),
                         {"c_off_ff": 26.6, "q_off": 48.2, "c_on_ff": 57.0, "q_on": 15.1})

    def test_missing_twice_garbled_or_error_fails(self):
        for text in ["c_on_ff = 57.0\nq_on = 15.1\n", self.GOOD.replace("q_off = 48.2\n", ""),
                     self.GOOD + "q_on = 15.1\n",
                     self.GOOD.replace("57.0", "abc"), self.GOOD + "Error: no such vector\n"]:
            with self.assertRaises(CheckError):
                sc.read_figures(text)

    def test_no_kit_or_no_cell_fails_the_run(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with redirect_stdout(io.StringIO()) as printed:
                status = sc.main(["build/switched_capacitor_ac_test", "vco_bank"])
        self.assertEqual(status, 1)
        self.assertIn("PDK_ROOT is not set", printed.getvalue())
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/nonexistent"}):
            with redirect_stdout(io.StringIO()) as printed:
                status = sc.main(["build/switched_capacitor_ac_test", "no_such_cell"])
        self.assertEqual(status, 1)
        self.assertIn("0 passed, 1 failed", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
