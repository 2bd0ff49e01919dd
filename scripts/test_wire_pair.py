import io
import os
import stat
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

import inductor_ac
import wire_pair as wp
from inductor_ac import CheckError

GOOD = ("plain_ph = 70.5\nwire_ph = 85.1\nplain_ohm = 0.55\nwire_ohm = 0.81\n"
        "short_ph = 69.1\nstack_ph = 83.4\nshort_ohm = 0.52\nstack_ohm = 0.70\n")


def run_main(*argv):
    with redirect_stdout(io.StringIO()) as printed:
        status = wp.main(list(argv))
    return status, printed.getvalue()


def expected_corners():
    return {section: (wp.loop_resistance(sheet), wp.wire_resistance(sheet), wp.stack_resistance(sheet))
            for section, sheet in wp.CORNERS}


def model_wire(lead=6e-6, length=30e-6):
    return inductor_ac.wire_inductance(lead, length, 5.5e-6, 7.6e-6)


class Filaments(unittest.TestCase):
    def test_drawn_wire(self):
        self.assertEqual((wp.LOOP["lead"], wp.WIRE["length"], wp.WIRE["width"], wp.WIRE["pitch"]),
                         (6e-6, 30e-6, 5.5e-6, 7.6e-6))
        self.assertAlmostEqual(wp.filament_wire(6e-6, 30e-6, 5.5e-6, 7.6e-6) * 1e12, 15.561, places=3)

    def test_difference_of_two_pairs(self):
        self.assertAlmostEqual(wp.filament_wire(6e-6, 30e-6, 5.5e-6, 7.6e-6),
                               wp.filament_pair(36e-6, 5.5e-6, 7.6e-6) - wp.filament_pair(6e-6, 5.5e-6, 7.6e-6))

    def test_converged_at_twelve(self):
        coarse = wp.filament_wire(6e-6, 30e-6, 5.5e-6, 7.6e-6, filaments=8)
        fine = wp.filament_wire(6e-6, 30e-6, 5.5e-6, 7.6e-6, filaments=20)
        self.assertLess(abs(coarse / fine - 1), 0.001)

    def test_below_the_centre_filament_expression(self):
        # the filament sum sees the near edges of the two sections, so its mutual is larger
        self.assertLess(wp.filament_wire(6e-6, 30e-6, 5.5e-6, 7.6e-6), model_wire())


class Wire(unittest.TestCase):
    hand = wp.filament_wire(6e-6, 30e-6, 5.5e-6, 7.6e-6)

    def test_just_inside_and_just_past_each_side(self):
        self.assertTrue(wp.compare_wire(self.hand * 1.0499, self.hand)[1])
        self.assertTrue(wp.compare_wire(self.hand * 0.9501, self.hand)[1])
        self.assertFalse(wp.compare_wire(self.hand * 1.0501, self.hand)[1])
        self.assertFalse(wp.compare_wire(self.hand * 0.9499, self.hand)[1])

    def test_factor_of_two(self):
        model = model_wire()
        self.assertTrue(wp.compare_wire(model, self.hand)[1])
        self.assertFalse(wp.compare_wire(2 * model, self.hand)[1])
        self.assertFalse(wp.compare_wire(model / 2, self.hand)[1])

    def test_dropped_mutual(self):
        bars = 2 * (inductor_ac.bar_inductance(36e-6, 5.5e-6) - inductor_ac.bar_inductance(6e-6, 5.5e-6))
        self.assertFalse(wp.compare_wire(bars, self.hand)[1])

    def test_wire_counted_on_its_own(self):
        # the mutual between lead and wire dropped, 6.4 % low
        self.assertFalse(wp.compare_wire(model_wire(lead=0), self.hand)[1])

    def test_lead_length_ignored_in_the_hand_value(self):
        model = model_wire()
        self.assertFalse(wp.compare_wire(model, wp.filament_pair(30e-6, 5.5e-6, 7.6e-6))[1])

    def test_no_wire_is_an_error(self):
        for model in (0.0, -self.hand, float("nan")):
            with self.assertRaises(CheckError):
                wp.compare_wire(model, self.hand)


class Stacked(unittest.TestCase):
    hand = wp.filament_stack_wire(2e-6, 40e-6, 5.5e-6, 7.6e-6)

    def model(self, thickness=inductor_ac.STACK_THICKNESS, length=40e-6):
        return inductor_ac.wire_inductance(2e-6, length, 5.5e-6, 7.6e-6, thickness)

    def test_model_height_meets_the_filaments(self):
        self.assertTrue(wp.compare_wire(self.model(), self.hand)[1])
        for length in (20e-6, 70e-6):
            hand = wp.filament_stack_wire(2e-6, length, 5.5e-6, 7.6e-6)
            self.assertLess(abs(self.model(length=length) / hand - 1), 0.02)

    def test_one_metal_alone_is_caught(self):
        # topmetal2 alone raises the wire by about 45 %
        self.assertFalse(wp.compare_wire(self.model(thickness=inductor_ac.THICKNESS), self.hand)[1])

    def test_stack_below_one_metal(self):
        alone = wp.filament_stack_wire(2e-6, 40e-6, 5.5e-6, 7.6e-6, strips=((0.0, 3e-6),))
        self.assertLess(self.hand, 0.75 * alone)

    def test_converged(self):
        coarse = wp.filament_stack_pair(42e-6, 5.5e-6, 7.6e-6, across=10, per_um=1.5)
        fine = wp.filament_stack_pair(42e-6, 5.5e-6, 7.6e-6, across=16, per_um=2.5)
        self.assertLess(abs(coarse / fine - 1), 0.005)

    def test_two_metals_in_parallel(self):
        tm2_alone = 2 * 40e-6 / 5.5e-6 * 11e-3 * wp.skin_factor(5.5e-6, 11e-3)
        self.assertLess(wp.stack_resistance(11e-3), 0.65 * tm2_alone)
        self.assertGreater(wp.stack_resistance(11e-3), 0.5 * tm2_alone)


class Corners(unittest.TestCase):
    def verdicts(self, measured):
        return [row[-1] for row in wp.compare_corners(measured)]

    def test_expected_values_pass(self):
        self.assertEqual(self.verdicts(expected_corners()), [True, True, True])

    def test_just_past_each_side(self):
        for scale in (1.0101, 0.9899):
            for part in (0, 1, 2):
                measured = expected_corners()
                values = list(measured["res_wcs"])
                values[part] *= scale
                measured["res_wcs"] = tuple(values)
                self.assertEqual(self.verdicts(measured), [True, True, False], (scale, part))
        measured = expected_corners()
        measured["res_bcs"] = tuple(value * 1.0099 for value in measured["res_bcs"])
        self.assertEqual(self.verdicts(measured), [True, True, True])

    def test_swapped_corners(self):
        measured = expected_corners()
        measured["res_bcs"], measured["res_wcs"] = measured["res_wcs"], measured["res_bcs"]
        self.assertEqual(self.verdicts(measured), [False, True, False])

    def test_corner_ignored(self):
        measured = expected_corners()
        measured = {section: measured["res_typ"] for section in measured}
        self.assertEqual(self.verdicts(measured), [False, True, False])

    def test_skin_factor_held_at_typical(self):
        typical = expected_corners()["res_typ"]
        measured = {section: tuple(value * sheet / 11e-3 for value in typical) for section, sheet in wp.CORNERS}
        self.assertEqual(self.verdicts(measured), [False, True, False])

    def test_missing_corner(self):
        measured = expected_corners()
        del measured["res_wcs"]
        with self.assertRaisesRegex(CheckError, "res_wcs"):
            wp.compare_corners(measured)

    def test_sheet_ratio_without_skin(self):
        # at 1 GHz the skin depth exceeds half the thickness at every corner
        ratios = [sheet * wp.skin_factor(5.5e-6, sheet, 1e9) for _, sheet in wp.CORNERS]
        self.assertEqual(ratios, [7.5e-3, 11e-3, 14.5e-3])


class Figures(unittest.TestCase):
    def test_good_output(self):
        self.assertEqual(wp.read_figures(GOOD)["wire_ph"], 85.1)

    def test_bad_outputs(self):
        for text in ("", GOOD.replace("wire_ph = 85.1\n", ""), GOOD.replace("85.1", "8x5"),
                     GOOD.replace("85.1", "nan"), GOOD + "Error: no such vector wire_ph\n",
                     GOOD + "plain_ph = 70.5\n"):
            with self.assertRaises(CheckError, msg=text):
                wp.read_figures(text)


class Run(unittest.TestCase):
    def test_passes(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(run_dir)
        self.assertEqual(status, 0, printed)
        self.assertIn("wire_pair: pass", printed)

    def test_failing_ngspice(self):
        with tempfile.TemporaryDirectory() as run_dir:
            fake = os.path.join(run_dir, "ngspice")
            with open(fake, "w") as handle:
                handle.write("#!/bin/sh\necho 'plain_ph = 70.5'\nexit 1\n")
            os.chmod(fake, os.stat(fake).st_mode | stat.S_IXUSR)
            status, printed = run_main(run_dir, "--ngspice", fake)
        self.assertEqual(status, 1)
        self.assertIn("exited with 1", printed)

    def test_ngspice_missing(self):
        with tempfile.TemporaryDirectory() as run_dir:
            status, printed = run_main(run_dir, "--ngspice", os.path.join(run_dir, "ngspice"))
        self.assertEqual(status, 1)
        self.assertIn("ngspice not found", printed)

    def test_kit_missing(self):
        with tempfile.TemporaryDirectory() as run_dir:
            with mock.patch.dict(os.environ):
                os.environ.pop("PDK_ROOT", None)
                status, printed = run_main(run_dir)
        self.assertEqual(status, 1)
        self.assertIn("PDK_ROOT is not set", printed)


if __name__ == "__main__":
    unittest.main()
