import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

import vco_mode_levers as levers
from inductor_ac import CheckError

SCHEMATIC = """.subckt vco_mode_switch p n g vdd
XM p g n vdd sg13_lv_pmos w=36u l=0.13u ng=12
.ends vco_mode_switch

.subckt vco_mode_unit p n g vss
XCp p sp cap_cmim w=11.2u l=11.2u
XCn n sn cap_cmim w=11.2u l=11.2u
XM sp g sn vss sg13_lv_nmos w=176u l=0.13u ng=44
XRp1 sp vss vss rppd w=0.5u l=1.92u
XRn1 sn vss vss rppd w=0.5u l=1.92u
.ends vco_mode_unit
"""

GOOD_LOG = """Warning: Model issue on line 233 :
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
u0_on_ff = 94.3701
u0_on_q = 16.2876
u0_off_ff = 35.1502
u0_off_q = 33.9239
u0_off36_ff = 35.1434
u0_off36_q = 42.9425
"""


class Fingers(unittest.TestCase):
    def test_whole_fingers_only(self):
        self.assertEqual(levers.fingers(176, 4.0), 44)
        self.assertEqual(levers.fingers(132, 4.0), 33)
        for width in (130, 0, -4):
            with self.assertRaises(CheckError):
                levers.fingers(width, 4.0)

    def test_switch_takes_the_nearest_count(self):
        self.assertEqual(levers.nearest_fingers(36, 3.0), 12)
        self.assertEqual(levers.nearest_fingers(20, 3.0), 7)
        self.assertEqual(levers.nearest_fingers(3.0, 3.0), 1)
        with self.assertRaises(CheckError):
            levers.nearest_fingers(2.99, 3.0)


class Variants(unittest.TestCase):
    def test_unit_sizes_are_replaced(self):
        text = levers.mode_unit(SCHEMATIC, "mode_unit_1", 100, 11.25)
        self.assertIn(".subckt mode_unit_1 p n g vss", text)
        self.assertIn("XM sp g sn vss sg13_lv_nmos w=100u l=0.13u ng=25", text)
        self.assertEqual(text.count("cap_cmim w=11.25u l=11.25u"), 2)
        self.assertIn("XRp1 sp vss vss rppd w=0.5u l=1.92u", text)
        self.assertTrue(text.endswith(".ends mode_unit_1"))

    def test_switch_sizes_are_replaced(self):
        text = levers.mode_switch(SCHEMATIC, "mode_switch_0", 20)
        self.assertIn("XM p g n vdd sg13_lv_pmos w=20u l=0.13u ng=7", text)

    def test_today_plate_is_read(self):
        self.assertEqual(levers.schematic_plate(SCHEMATIC), 11.2)

    def test_missing_parts_are_errors(self):
        for text in [SCHEMATIC.replace("vco_mode_unit", "other_unit"),
                     SCHEMATIC.replace("cap_cmim", "cap_other"),
                     SCHEMATIC.replace("XM sp g sn vss sg13_lv_nmos w=176u l=0.13u ng=44",
                                       "XM sp g sn vss sg13_lv_nmos w=176u l=0.13u")]:
            with self.assertRaises(CheckError):
                levers.mode_unit(text, "mode_unit_0", 176, 11.2)


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.schematic = os.path.join(self.folder, "vco.spice")
        with open(self.schematic, "w") as handle:
            handle.write(SCHEMATIC)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_corner_sections_and_temperature(self):
        deck = levers.mode_deck("slow_hot", self.schematic, "/kit", [(176, 11.2), (100, 11.25)])
        for line in [".lib /kit/models/cornerMOSlv.lib mos_ss", ".lib /kit/models/cornerRES.lib res_wcs",
                     ".lib /kit/models/cornerCAP.lib cap_wcs", ".param vdd=1.08", ".temp 125",
                     "pre_osdi /kit/osdi/psp103.osdi", "xu1 u1_p u1_n g 0 mode_unit_1"]:
            self.assertIn(line, deck.splitlines())
        self.assertEqual(deck.count("ac lin 1 36g 36g"), 1)
        self.assertNotIn(" m=", deck)

    def test_switch_deck_has_both_states(self):
        deck = levers.switch_deck("tt", self.schematic, "/kit", [36, 20])
        self.assertIn("xs1 s1_p s1_n vdd vdd mode_switch_1", deck)
        self.assertIn("xs1_r s1_r vdd 0 vdd mode_switch_1", deck)
        self.assertIn("w=20u l=0.13u ng=7", deck)


class PlateSearch(unittest.TestCase):
    def test_first_step_scales_the_area(self):
        self.assertEqual(levers.next_side([(10.0, 50.0)], 200.0), 20.0)

    def test_secant_on_area(self):
        points = [(10.0, 100.0), (12.0, 144.0)]
        self.assertEqual(levers.next_side(points, 121.0), 11.0)
        self.assertEqual(levers.next_side(points[::-1], 121.0), 11.0)

    def test_just_inside_and_just_past_the_plate_range(self):
        self.assertEqual(levers.next_side([(10.0, 100.0)], 100.0 * 3.0004**2), 30.0)
        with self.assertRaises(CheckError):
            levers.next_side([(10.0, 100.0)], 100.0 * 3.0006**2)
        self.assertEqual(levers.next_side([(10.0, 100.0)], 100.0 * 0.49951**2), 5.0)
        with self.assertRaises(CheckError):
            levers.next_side([(10.0, 100.0)], 100.0 * 0.49949**2)

    def test_flat_or_empty_points_are_errors(self):
        for points in ([], [(10.0, 0.0)], [(10.0, 100.0), (11.0, 100.0)]):
            with self.assertRaises(CheckError):
                levers.next_side(points, 120.0)

    def test_hold_limit_both_sides(self):
        self.assertTrue(levers.held(100.499, 100.0)[1])
        self.assertFalse(levers.held(100.501, 100.0)[1])
        self.assertTrue(levers.held(99.501, 100.0)[1])
        self.assertFalse(levers.held(99.499, 100.0)[1])

    def fake_measure(self, slopes, calls):
        def measure(pending):
            calls.append(pending)
            return {(width, plate): {"on_ff": slopes[width] * plate**2 + 3.0, "plate": plate}
                    for width, plates in pending.items() for plate in plates}
        return measure

    def test_search_lands_on_the_nearest_grid_plate(self):
        slopes = {176: 0.75, 64: 0.70}
        calls = []
        chosen = levers.hold_plates(self.fake_measure(slopes, calls), (176, 64), 11.2, 97.08)
        for width, slope in slopes.items():
            exact = ((97.08 - 3.0) / slope) ** 0.5
            self.assertLessEqual(abs(chosen[width]["plate"] - exact), levers.GRID / 2 + 1e-9)
        self.assertLessEqual(len(calls), levers.SEARCH_RUNS)

    def test_search_that_cannot_settle_fails(self):
        with mock.patch.object(levers, "SEARCH_RUNS", 1):
            with self.assertRaises(CheckError):
                levers.hold_plates(self.fake_measure({100: 0.7}, []), (100,), 11.2, 97.0)


class Nearest(unittest.TestCase):
    def test_either_order(self):
        below = [{"width": 100, "off_ff": 24.15}, {"width": 120, "off_ff": 27.29}]
        above = [{"width": 100, "off_ff": 23.9}, {"width": 120, "off_ff": 25.6}]
        self.assertEqual(levers.nearest(below, "off_ff", 25.0)["width"], 100)
        self.assertEqual(levers.nearest(below[::-1], "off_ff", 25.0)["width"], 100)
        self.assertEqual(levers.nearest(above, "off_ff", 25.0)["width"], 120)
        self.assertEqual(levers.nearest(above[::-1], "off_ff", 25.0)["width"], 120)

    def test_no_rows_is_an_error(self):
        with self.assertRaises(CheckError):
            levers.nearest([], "off_ff", 25.0)


class Logs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = os.path.join(self.folder, "ngspice.log")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def read(self, text):
        with open(self.log, "w") as handle:
            handle.write(text)
        return levers.read_log(self.log, levers.unit_names(1))

    def test_good_log_is_read(self):
        self.assertEqual(self.read(GOOD_LOG)["u0_off_ff"], 35.1502)

    def test_missing_log_fails(self):
        with self.assertRaises(CheckError):
            levers.read_log(os.path.join(self.folder, "absent.log"), levers.unit_names(1))

    def test_garbled_or_short_log_fails(self):
        for text in [GOOD_LOG.replace("35.1502", "35.15x"), GOOD_LOG.replace("u0_on_q = 16.2876\n", ""),
                     GOOD_LOG.replace("u0_off_q = 33.9239", "u0_off_q = "), GOOD_LOG + "u0_on_ff = 94.3701\n",
                     GOOD_LOG + "Error: &u0_on_ff: no such variable.\n", GOOD_LOG[:40], ""]:
            with self.assertRaises(CheckError):
                self.read(text)

    def test_ngspice_that_prints_nothing_fails(self):
        if shutil.which("true") is None:
            self.skipTest("no true executable")
        with self.assertRaises(CheckError):
            levers.simulate("* empty\n.end\n", self.folder, levers.unit_names(1), "true")
        self.assertTrue(os.path.isfile(self.log))

    def test_failing_or_absent_ngspice_fails(self):
        for executable in ("false", "no_such_ngspice"):
            with self.assertRaises(CheckError):
                levers.simulate("* empty\n.end\n", self.folder, levers.unit_names(1), executable)


class Main(unittest.TestCase):
    def test_no_kit_fails_the_run(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with redirect_stdout(io.StringIO()) as printed:
                status = levers.main(["build/vco_mode_levers_test"])
        self.assertEqual(status, 1)
        self.assertIn("PDK_ROOT is not set", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
