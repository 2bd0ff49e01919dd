import os
import tempfile
import unittest

import klayout.db as db

import feed_study as fs
from inductor_ac import CheckError, loop_inductance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TANK = os.path.join(ROOT, "build", "gds", "vco_tank.gds")
FLOORPLAN = os.path.join(ROOT, "build", "gds", "vco_floorplan.gds")
SCHEMATIC = os.path.join(ROOT, "sch", "vco.spice")
INNER = "w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u"
OUTER = "w=2u s=2.1u d=15.48u nr_r=1 lead=6u wire_l=10u wire_w=2u wire_pitch=4.1u"
UNITS = {"bank_off_ff": 10.0, "bank_on_ff": 30.0, "mode_off_ff": 35.0, "mode_on_ff": 100.0,
         "varactor_high_end_ff": 30.0, "varactor_low_end_ff": 70.0, "switch_off_ff": 9.0,
         "mode_common_ff": 80.0}


def schematic_text(loops=True, groups=True):
    lines = [".subckt vco vdd vss outp outn"]
    if loops:
        for name, a, b in (("ap_1", "outp", "x1"), ("ap_2", "outp", "x1"), ("bp_1", "bp", "x1"),
                           ("bp_2", "bp", "x1"), ("an_1", "outn", "x2"), ("an_2", "outn", "x2"),
                           ("bn_1", "bn", "x2"), ("bn_2", "bn", "x2")):
            lines.append(f"XL{name} {a} {b} vss inductor2 {INNER}")
        lines.append(f"XLo1 x1 vdd vss inductor2 {OUTER}")
        lines.append(f"XLo2 vdd x2 vss inductor2 {OUTER}")
    if groups:
        for _, _, _, nets, names in fs.GROUPS:
            for name in names:
                lines.append(f"{name} {nets[0]} {nets[1]} g vss unit")
    lines.append(".ends vco")
    return "\n".join(lines) + "\n"


def edited(source, folder, edit):
    layout = db.Layout()
    layout.read(source)
    edit(layout, layout.top_cell())
    path = os.path.join(folder, os.path.basename(source))
    layout.write(path)
    return path


def remove_text(layer, string):
    def edit(layout, top):
        index = layout.find_layer(*layer)
        for cell in layout.each_cell():
            doomed = [s for s in cell.shapes(index).each() if s.is_text() and s.text.string == string]
            for shape in doomed:
                cell.shapes(index).erase(shape)
    return edit


def remove_outline_at(x, y):
    def edit(layout, top):
        index = layout.find_layer(*fs.OUTLINE)
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        doomed = [s for s in top.shapes(index).each() if s.bbox().contains(point)
                  and s.bbox().width() < 200 / layout.dbu]
        for shape in doomed:
            top.shapes(index).erase(shape)
    return edit


def loops_of(text):
    return {name: (a, b) for name, (a, b, _) in fs.read_schematic(text).items()}


class PairFormula(unittest.TestCase):
    def test_feed_pair_against_hand_value(self):
        # 47 um at 5 um and 7.1 um: bar 28.218 pH, filaments 16.249 pH, skin factor 1.9872 at 28 GHz
        inductance, resistance = fs.feed_pair(47)
        self.assertAlmostEqual(inductance * 1e12, 23.938, delta=0.002)
        self.assertAlmostEqual(resistance, 0.41096, delta=0.0001)

    def test_bus_uses_the_model_wire_term(self):
        p = fs.read_schematic(schematic_text())["ap_1"][2]
        longer = fs.with_wire(p, 80)
        self.assertAlmostEqual(longer["wire_l"], 100e-6)
        self.assertGreater(loop_inductance(longer), loop_inductance(p))

    def test_mode_inductances_of_equal_loops(self):
        loops = fs.read_schematic(schematic_text())
        inner = loop_inductance(loops["ap_1"][2])
        outer = loop_inductance(loops["o1"][2])
        modes = fs.mode_inductances(loops)
        self.assertAlmostEqual(modes["lo_a"] / inner, 1, places=12)
        self.assertAlmostEqual(modes["le_b"] / (inner + 4 * outer), 1, places=12)

    def test_a_longer_bus_on_one_loop_only_moves_its_segment(self):
        loops = fs.read_schematic(schematic_text())
        bus = {"ap_1": {"length": 50.0}}
        plain, longer = fs.mode_inductances(loops), fs.mode_inductances(loops, bus)
        self.assertGreater(longer["lo_a"], plain["lo_a"])
        self.assertAlmostEqual(longer["lo_b"], plain["lo_b"], places=20)


class Distances(unittest.TestCase):
    box = (-10.0, 20.0, 10.0, 40.0)

    def test_inside_and_on_the_edge_is_zero(self):
        self.assertEqual(fs.manhattan_to_box((0, 30), self.box), 0)
        self.assertEqual(fs.manhattan_to_box((10, 20), self.box), 0)

    def test_just_past_each_side(self):
        for point in ((10.01, 30), (-10.01, 30), (0, 40.01), (0, 19.99)):
            self.assertAlmostEqual(fs.manhattan_to_box(point, self.box), 0.01, places=9)

    def test_beyond_a_corner_adds_both_axes(self):
        self.assertAlmostEqual(fs.manhattan_to_box((-9.5, 14), (-31.26, -12.75, -16.74, -1.25)), 7.24 + 15.25)

    def test_the_pair_takes_the_mean_of_unequal_runs_in_either_order(self):
        for ends in ({"outp": (-39.75, 62.75), "x1": (-32.15, 62.75)}, {"x1": (-32.15, 62.75), "outp": (-39.75, 62.75)}):
            bus = fs.bus_lengths({"ap_1": ends})["ap_1"]
            self.assertAlmostEqual(bus["runs"]["outp"], 79.0)
            self.assertAlmostEqual(bus["runs"]["x1"], 85.4)
            self.assertAlmostEqual(bus["length"], 82.2)

    def test_an_outer_loop_takes_vdd_to_its_x_point(self):
        bus = fs.bus_lengths({"o2": {"vdd": (46.0, -2.05), "x2": (46.0, 2.05)}})["o2"]
        self.assertAlmostEqual(bus["runs"]["vdd"], 38.55)
        self.assertAlmostEqual(bus["length"], 38.55)


@unittest.skipUnless(os.path.isfile(TANK) and os.path.isfile(FLOORPLAN), "make all writes the tank and floorplan")
class Geometry(unittest.TestCase):
    def test_drawn_tank_and_floorplan(self):
        ends = fs.wire_ends(TANK, loops_of(schematic_text()))
        self.assertEqual(len(ends), 10)
        self.assertEqual(set(ends["o1"]), {"x1", "vdd"})
        areas = fs.floorplan(FLOORPLAN)
        left, bottom, right, top = areas["bank_a"]
        self.assertLess(left, right)
        self.assertLess(bottom, top)
        self.assertEqual(len([name for name in areas if name.startswith("mode_switch_")]), 4)
        feeds = fs.feed_lengths(areas)
        self.assertEqual(set(feeds), {group[0] for group in fs.GROUPS})

    def test_a_missing_wire_label_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = edited(TANK, folder, remove_text(fs.TOPMETAL2_TEXT, "outp_ap_1"))
            with self.assertRaisesRegex(CheckError, "outp_ap_1"):
                fs.wire_ends(path, loops_of(schematic_text()))

    def test_a_missing_outline_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = edited(FLOORPLAN, folder, remove_text(fs.OUTLINE_TEXT, "varactor_b"))
            with self.assertRaisesRegex(CheckError, "varactor_b"):
                fs.floorplan(path)

    def test_a_missing_outline_fails(self):
        layout = db.Layout()
        layout.read(FLOORPLAN)
        x, y = next((t.x * layout.dbu, t.y * layout.dbu) for t in
                    (s.text for s in layout.top_cell().shapes(layout.find_layer(*fs.OUTLINE_TEXT)).each()
                     if s.is_text()) if t.string == "mode_capacitor_e")
        with tempfile.TemporaryDirectory() as folder:
            path = edited(FLOORPLAN, folder, remove_outline_at(x, y))
            with self.assertRaisesRegex(CheckError, "mode_capacitor_e"):
                fs.floorplan(path)

    def test_a_moved_quad_fails(self):
        def move(layout, top):
            for instance in top.each_inst():
                if instance.cell.name == fs.QUAD_CELL:
                    instance.transform(db.Trans(0, 1000))
                    break
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(CheckError, "collector points"):
                fs.floorplan(edited(FLOORPLAN, folder, move))

    def test_a_missing_mode_switch_fails(self):
        def remove(layout, top):
            for instance in top.each_inst():
                if instance.cell.name.startswith(fs.SWITCH_PREFIX):
                    instance.delete()
                    break
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(CheckError, "3 mode switch"):
                fs.floorplan(edited(FLOORPLAN, folder, remove))

    def test_no_layout_fails(self):
        with self.assertRaisesRegex(CheckError, "no layout"):
            fs.wire_ends("/nonexistent/tank.gds", {})


class StudySchematic(unittest.TestCase):
    def setUp(self):
        self.text = schematic_text()
        self.loops = fs.read_schematic(self.text)
        self.bus = {name: {"length": 10.0} for name in self.loops}
        self.feeds = {group[0]: {"length": 20.0} for group in fs.GROUPS}

    def study(self, text=None, bus=True, feeds=True):
        return fs.study_schematic(text or self.text, self.loops, self.bus, self.feeds, bus, feeds)

    def test_unchanged_without_either(self):
        self.assertEqual(self.study(bus=False, feeds=False), self.text)

    def test_wire_lengthened_in_place(self):
        out = self.study(feeds=False)
        self.assertIn("XLap_1 outp x1 vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=30u ", out)
        self.assertIn("XLo1 x1 vdd vss inductor2 w=2u s=2.1u d=15.48u nr_r=1 lead=6u wire_l=20u ", out)

    def test_each_group_fed_through_half_its_pair(self):
        out = self.study(bus=False)
        inductance, resistance = fs.feed_pair(20)
        self.assertIn("XCsp1 mode_capacitor_w_outp mode_capacitor_w_bp g vss unit", out)
        self.assertIn(f"Lfeed_mode_capacitor_w_bp bp mode_capacitor_w_bp_l {fs.number(inductance / 2)}", out)
        self.assertIn(f"Rfeed_varactor_a_outn varactor_a_outn_l varactor_a_outn {fs.number(resistance / 2)}", out)
        self.assertLess(out.index("Lfeed_bank_a_outp"), out.index(".ends vco"))
        self.assertNotIn(" m=", out)

    def test_an_instance_on_other_nets_fails(self):
        text = self.text.replace("XSo1 outp bn", "XSo1 outp bp")
        with self.assertRaisesRegex(CheckError, "XSo1"):
            self.study(text)

    def test_a_missing_instance_fails(self):
        text = self.text.replace("XVB bp bn g vss unit\n", "")
        with self.assertRaisesRegex(CheckError, "XVB"):
            self.study(text)

    def test_no_vco_or_no_loops_fails(self):
        with self.assertRaisesRegex(CheckError, "no subcircuit"):
            fs.read_schematic("* nothing\n")
        with self.assertRaisesRegex(CheckError, "no inductor2"):
            fs.read_schematic(schematic_text(loops=False))

    def test_a_loop_on_a_net_without_a_point_fails(self):
        with self.assertRaisesRegex(CheckError, "collector point"):
            fs.read_schematic(self.text.replace("XLap_1 outp x1", "XLap_1 outq x1"))


class Bench(unittest.TestCase):
    def test_the_bands_bench_runs_on_to_two_nanoseconds(self):
        with open(os.path.join(ROOT, "benches", "vco_bands.sp")) as handle:
            text = handle.read()
        out = fs.lengthened_bands(text)
        self.assertIn("tran 0.2p 2e-09 0 0.2p", out)
        self.assertEqual(out.replace("2e-09", "1.7n"), text)

    def test_no_tran_two_trans_or_a_long_one_fails(self):
        for text in ("* no analysis\n", "tran 1p 1n\ntran 1p 1n\n", "tran 1p 2.5n 0 1p\n"):
            with self.assertRaises(CheckError):
                fs.lengthened_bands(text)


class HandBound(unittest.TestCase):
    def test_units_read_and_refused(self):
        text = "\n".join(f"{name} = {value}" for name, value in UNITS.items())
        self.assertAlmostEqual(fs.unit_capacitances(text)["bank_on_ff"], 30e-15)
        with self.assertRaisesRegex(CheckError, "switch_off_ff"):
            fs.unit_capacitances(text.replace("switch_off_ff = 9.0", ""))
        with self.assertRaisesRegex(CheckError, "mode_common_ff"):
            fs.unit_capacitances(text.replace("mode_common_ff = 80.0", ""))
        with self.assertRaisesRegex(CheckError, "not a number"):
            fs.unit_capacitances(text.replace("= 9.0", "= nine"))
        with self.assertRaisesRegex(CheckError, "twice"):
            fs.unit_capacitances(text + "\nbank_on_ff = 31")

    def test_group_capacitance_by_state(self):
        units = {name: value * 1e-15 for name, value in UNITS.items()}
        self.assertAlmostEqual(fs.group_capacitance("bank", "low", "3", "lo", units), 90e-15)
        self.assertAlmostEqual(fs.group_capacitance("bank", "low", "1", "lo", units), 50e-15)
        self.assertAlmostEqual(fs.group_capacitance("bank", "low", "2", "lo", units), 70e-15)
        self.assertAlmostEqual(fs.group_capacitance("varactor", "mid", "0", "hi", units), 30e-15)
        self.assertEqual(fs.group_capacitance("mode", "low", "0", "lo", units), 0)
        self.assertAlmostEqual(fs.group_capacitance("mode", "mid", "0", "lo", units), 200e-15)
        self.assertAlmostEqual(fs.group_capacitance("mode", "high", "0", "lo", units), 70e-15)
        self.assertEqual(fs.group_capacitance("even_switch", "low", "0", "lo", units), 0)
        self.assertAlmostEqual(fs.group_capacitance("odd_switch", "low", "0", "lo", units), 9e-15)
        self.assertAlmostEqual(fs.group_capacitance("even_switch", "high", "0", "lo", units), 9e-15)
        with self.assertRaises(CheckError):
            fs.group_capacitance("inductor", "low", "0", "lo", units)

    def test_shift_against_hand_value(self):
        # 20 um feed to 90 fF at 20 GHz on a 250 pH tank: -(1/4) w^4 L Ltank C^2
        units = {name: value * 1e-15 for name, value in UNITS.items()}
        feeds = {group[0]: {"length": 20.0} for group in fs.GROUPS}
        rows = fs.feed_bound("low", "3", "lo", 20.0, 250e-12, feeds, units)
        inductance, _ = fs.feed_pair(20)
        omega = 2 * 3.141592653589793 * 20e9
        self.assertAlmostEqual(rows["bank_a"]["shift"] / (-omega**4 * inductance * 250e-12 * (90e-15) ** 2 / 4), 1)
        # the mode capacitor in phase: two units of 80 fF behind half the pair on each terminal
        in_phase = omega**2 * inductance / 2 * (160e-15) ** 2
        tank = 2 / (omega**2 * 250e-12)
        self.assertAlmostEqual(rows["mode_capacitor_w"]["shift"] / (-in_phase / (4 * tank)), 1)
        self.assertTrue(rows["mode_capacitor_w"]["in_phase"])
        self.assertEqual(rows["switch_se1"]["shift"], 0)

    def test_edges_pick_the_extremes_in_either_order(self):
        for first, second in ((18.0, 21.0), (21.0, 18.0)):
            states = {("low", "0", "hi"): {"f_ghz": first}, ("low", "3", "lo"): {"f_ghz": second},
                      ("mid", "0", "hi"): {"f_ghz": 30.0}, ("high", "0", "hi"): {"f_ghz": 37.0}}
            found = fs.edges(states)
            self.assertEqual(found["low", "fmin"][0], 18.0)
            self.assertEqual(found["low", "fmax"][0], 21.0)

    def test_a_band_without_states_fails(self):
        with self.assertRaisesRegex(CheckError, "high"):
            fs.edges({("low", "0", "hi"): {"f_ghz": 20.0}, ("mid", "0", "hi"): {"f_ghz": 30.0}})

    def test_room_in_the_row_direction(self):
        self.assertAlmostEqual(fs.room("low", "fmin", 18.0), 100 / 18)
        self.assertAlmostEqual(fs.room("high", "fmax", 37.0), 100 / 37)
        self.assertLess(fs.room("low", "fmin", 19.01), 0)
        self.assertLess(fs.room("high", "fmax", 35.99), 0)

    def test_a_garbled_or_short_bands_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as handle:
                handle.write("state band=low code=0 tune=lo f_ghz=19.3 amp_v=0.8 ratio=0.01 vce_v=1.1\n")
            with self.assertRaisesRegex(CheckError, "no record"):
                fs.read_states(path)
            with open(path, "w") as handle:
                handle.write("state band=low code=0 tune=lo f_ghz=fast amp_v=0.8 ratio=0.01 vce_v=1.1\n")
            with self.assertRaises(CheckError):
                fs.read_states(path)


if __name__ == "__main__":
    unittest.main()
