import math
import os
import re
import shutil
import tempfile
import unittest

import vco_post
import vco_settle
from inductor_ac import CheckError
from test_vco_post import run_main, split
from vco_settle import Unsettled, cycles, plain_number, read_wave, settle_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "vco_settle")
REFERENCE = {"low": 20e9, "mid": 28e9, "high": 36e9}
START_EDGE = 0.5e-9
CHANGE_EDGE = 0.6e-9
SAMPLES = 16
PERIOD = 50e-12


def draw(path, pieces, start, columns=2):
    """an ngspice wrdata file: vd just below zero until start, then one sine period per
    (frequency, amplitude); returns the end time of each period"""
    rows = [(0.0, -1e-6)]
    ends = []
    moment = start
    for frequency, amplitude in pieces:
        for step in range(SAMPLES):
            rows.append((moment + step / frequency / SAMPLES, amplitude * math.sin(2 * math.pi * step / SAMPLES)))
        moment += 1 / frequency
        ends.append(moment)
    rows.append((moment, 0.0))
    with open(path, "w") as handle:
        for time, value in rows:
            handle.write(f" {time:.15e}  {value:.15e}" * (columns // 2) + "\n")
    return ends


def train(pieces):
    """cycles as settle_time takes them, PERIOD apart from an edge at zero"""
    return [((index + 1) * PERIOD, frequency, amplitude) for index, (frequency, amplitude) in enumerate(pieces)]


def edit(folder, record, changes):
    """set fields of the one run.log line that starts with record"""
    path = os.path.join(folder, "run.log")
    with open(path) as handle:
        lines = handle.read().split("\n")
    hits = [index for index, line in enumerate(lines) if line.strip().startswith(record + " ")]
    assert len(hits) == 1, record
    for key, value in changes.items():
        lines[hits[0]], count = re.subn(rf"\b{key}=\S*", f"{key}={value}", lines[hits[0]])
        assert count == 1, key
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def drop(folder, record):
    path = os.path.join(folder, "run.log")
    with open(path) as handle:
        lines = [line for line in handle.read().split("\n") if not line.strip().startswith(record + " ")]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


class Numbers(unittest.TestCase):
    def test_plain_numbers(self):
        self.assertEqual(plain_number("19.6"), 19.6)
        self.assertEqual(plain_number("1.98e+01"), 19.8)
        self.assertEqual(plain_number("-3.5E-12"), -3.5e-12)
        self.assertEqual(plain_number(".5"), 0.5)
        self.assertEqual(plain_number("7"), 7.0)

    def test_not_plain_numbers(self):
        for text in ("nan", "inf", "-inf", "1e999", "19.6g", "30.1.5", "", "1_0", "0x1f", "2e-1l"):
            with self.assertRaises(CheckError, msg=text):
                plain_number(text)


class Wave(unittest.TestCase):
    def test_one_period(self):
        time, values = read_wave(os.path.join(CASES, "good.txt"))
        self.assertEqual(len(time), 9)
        self.assertEqual(time[-1], 4e-11)
        self.assertEqual(values[2], 0.3)

    def test_first_pair_of_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            ends = draw(path, [(REFERENCE["low"], 0.4)] * 3, 0.1e-9, columns=4)
            time, values = read_wave(path)
        self.assertEqual(len(time), 3 * SAMPLES + 2)
        self.assertAlmostEqual(time[-1], ends[-1], delta=1e-24)
        self.assertAlmostEqual(max(values), 0.4, places=12)

    def test_damaged_files(self):
        for name, says in (("garbled.txt", "line 5: not a number"), ("backwards.txt", "line 7: time"),
                           ("one_column.txt", "line 1: fewer than 2 columns"), ("nan.txt", "line 4: not a number"),
                           ("ragged.txt", "line 8: 3 columns")):
            with self.assertRaisesRegex(CheckError, says, msg=name):
                read_wave(os.path.join(CASES, name))

    def test_repeated_time(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            with open(path, "w") as handle:
                handle.write("0 -0.1\n1e-12 0.1\n1e-12 0.2\n2e-12 0.1\n")
            with self.assertRaisesRegex(CheckError, "line 3: time"):
                read_wave(path)

    def test_too_short(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            for text in ("", "\n\n", "0 0.1\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaisesRegex(CheckError, "fewer than 2 samples", msg=repr(text)):
                    read_wave(path)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            read_wave(os.path.join(CASES, "absent.txt"))


class Cycles(unittest.TestCase):
    def test_interpolated_crossings(self):
        found = cycles([0.0, 1.0, 2.0, 3.0, 4.0], [-1.0, 1.0, -1.0, -3.0, 1.0], -1.0)
        self.assertEqual(len(found), 1)
        end, frequency, amplitude = found[0]
        self.assertEqual(end, 3.75)
        self.assertEqual(frequency, 1 / 3.25)
        self.assertEqual(amplitude, 2.0)

    def test_crossings_after_the_edge_only(self):
        time, values = [0.0, 1.0, 2.0, 3.0, 4.0], [-1.0, 1.0, -1.0, -3.0, 1.0]
        self.assertEqual(len(cycles(time, values, 0.49)), 1)
        self.assertEqual(cycles(time, values, 0.5), [])

    def test_zero_samples_count_once(self):
        found = cycles([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [-1.0, 0.0, 1.0, 0.0, -1.0, 0.0, 1.0], -1.0)
        self.assertEqual([cycle[0] for cycle in found], [5.0])

    def test_drawn_periods(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            ends = draw(path, [(REFERENCE["mid"], 0.4)] * 30, 0.1e-9)
            found = cycles(*read_wave(path), 0.05e-9)
        self.assertEqual(len(found), 30)
        for (end, frequency, amplitude), expected in zip(found, ends):
            self.assertAlmostEqual(end, expected, delta=1e-21)
            self.assertAlmostEqual(frequency / REFERENCE["mid"], 1, places=9)
            self.assertAlmostEqual(amplitude, 0.4, places=12)


class Settle(unittest.TestCase):
    frequency = 20e9

    def time(self, amplitudes):
        return settle_time(train([(self.frequency, amplitude) for amplitude in amplitudes]), 0.0)[0]

    def test_growth(self):
        self.assertEqual(self.time([0.1, 0.2, 0.3, 0.4] + [0.5] * 25), 4 * PERIOD)

    def test_no_cycle_off(self):
        self.assertEqual(self.time([0.5] * 25), PERIOD)

    def test_amplitude_limit(self):
        for factor, time in ((1.099, 1), (1.101, 2), (0.901, 1), (0.899, 2)):
            self.assertEqual(self.time([0.1, 0.5 * factor] + [0.5] * 24), time * PERIOD, msg=factor)

    def test_cycle_count(self):
        self.assertEqual(vco_settle.MIN_CYCLES, 25)
        self.assertEqual(self.time([0.5] * 25), PERIOD)
        with self.assertRaisesRegex(Unsettled, "only 24 cycles"):
            self.time([0.5] * 24)

    def test_settled_window(self):
        amplitudes = [0.5] * 30
        amplitudes[9] = 0.8
        self.assertEqual(self.time(amplitudes), 10 * PERIOD)
        amplitudes = [0.5] * 30
        amplitudes[10] = 0.8
        with self.assertRaisesRegex(Unsettled, "among the last 20 cycles"):
            self.time(amplitudes)

    def test_settled_values(self):
        found = train([(1e9, 0.1)] * 10 + [(19e9, 0.49), (21e9, 0.51)] * 10)
        _, frequency, amplitude = settle_time(found, 0.0)
        self.assertAlmostEqual(frequency, 20e9)
        self.assertAlmostEqual(amplitude, 0.5)

    def test_frequency_limit(self):
        for factor, time in ((1.0099, 1), (1.0101, 2), (0.9901, 1), (0.9899, 2)):
            found = train([(self.frequency, 0.1), (self.frequency * factor, 0.5)] + [(self.frequency, 0.5)] * 24)
            self.assertEqual(settle_time(found, 0.0, check_frequency=True)[0], time * PERIOD, msg=factor)

    def test_frequency_only_when_asked(self):
        found = train([(self.frequency, 0.1), (self.frequency * 1.05, 0.5)] + [(self.frequency, 0.5)] * 24)
        self.assertEqual(settle_time(found, 0.0)[0], PERIOD)
        self.assertEqual(settle_time(found, 0.0, check_frequency=True)[0], 2 * PERIOD)

    def test_time_from_the_edge(self):
        found = train([(self.frequency, 0.1)] + [(self.frequency, 0.5)] * 25)
        self.assertAlmostEqual(settle_time(found, 0.25 * PERIOD)[0], 0.75 * PERIOD, delta=1e-24)


class Startup(unittest.TestCase):
    growth = {"low": 5, "mid": 9, "high": 3}

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copy(os.path.join(CASES, "startup.out"), os.path.join(self.folder, "run.log"))
        self.expected = {band: self.draw(band, grown) for band, grown in self.growth.items()}

    def draw(self, band, grown, frequency=None, amplitude=0.5, settled=30, columns=2):
        """start-up of one band; the start-up time in ns it should give"""
        frequency = frequency or REFERENCE[band]
        pieces = [(frequency, amplitude * (index + 1) / (grown + 2)) for index in range(grown)]
        pieces += [(frequency, amplitude)] * settled
        ends = draw(os.path.join(self.folder, f"startup_{band}.txt"), pieces, START_EDGE + 0.1e-9, columns)
        return (ends[max(grown - 1, 0)] - START_EDGE) * 1e9

    def run_bench(self):
        status, printed, complained = run_main("startup", "--dir", self.folder)
        self.assertEqual(status, 0, complained)
        self.assertEqual(complained, "")
        return split(printed)

    def fails(self, says):
        status, printed, complained = run_main("startup", "--dir", self.folder)
        self.assertEqual(status, 1, printed)
        self.assertEqual(printed, "")
        self.assertIn(says, complained)

    def test_each_band(self):
        figures, notes = self.run_bench()
        self.assertEqual(notes, [])
        self.assertEqual(list(figures), ["low_t_start_ns", "mid_t_start_ns", "high_t_start_ns",
                                         "t_start_ns", "vce_peak_v"])
        for band in self.growth:
            self.assertAlmostEqual(figures[f"{band}_t_start_ns"], self.expected[band], places=6)
        self.assertAlmostEqual(figures["t_start_ns"], self.expected["mid"], places=6)
        self.assertEqual(figures["vce_peak_v"], 1.262)

    def test_greatest_either_order(self):
        for slowest in ("low", "high"):
            expected = self.draw(slowest, 12)
            edit(self.folder, f"run band={slowest}", {"vce_v": 1.3})
            figures, _ = self.run_bench()
            self.assertAlmostEqual(figures["t_start_ns"], expected, places=6)
            self.assertEqual(figures["vce_peak_v"], 1.3)
            self.draw(slowest, 1)
            edit(self.folder, f"run band={slowest}", {"vce_v": 1.0})

    def test_wave_of_four_columns(self):
        expected = self.draw("low", 5, columns=4)
        figures, _ = self.run_bench()
        self.assertAlmostEqual(figures["low_t_start_ns"], expected, places=6)

    def test_reference_frequency(self):
        for factor, passes in ((1.099, True), (1.101, False), (0.901, True), (0.899, False)):
            expected = self.draw("mid", 9, frequency=REFERENCE["mid"] * factor)
            figures, notes = self.run_bench()
            if passes:
                self.assertAlmostEqual(figures["mid_t_start_ns"], expected, places=6, msg=factor)
                self.assertEqual(notes, [])
            else:
                self.assertNotIn("mid_t_start_ns", figures, msg=factor)
                self.assertNotIn("t_start_ns", figures)
                self.assertEqual(len(notes), 1)
                self.assertIn("mid band start-up: the settled frequency", notes[0])

    def test_mode(self):
        for band, ratio, passes in (("low", 0.199, True), ("low", 0.201, False),
                                    ("high", 0.801, True), ("high", 0.799, False)):
            shutil.copy(os.path.join(CASES, "startup.out"), os.path.join(self.folder, "run.log"))
            edit(self.folder, f"run band={band}", {"ratio": ratio})
            figures, notes = self.run_bench()
            if passes:
                self.assertAlmostEqual(figures[f"{band}_t_start_ns"], self.expected[band], places=6, msg=(band, ratio))
            else:
                self.assertNotIn(f"{band}_t_start_ns", figures, msg=(band, ratio))
            self.assertEqual(len(notes), 0 if passes else 1)

    def test_cycle_count(self):
        expected = self.draw("high", 0, settled=25)
        figures, notes = self.run_bench()
        self.assertAlmostEqual(figures["high_t_start_ns"], expected, places=6)
        self.draw("high", 0, settled=24)
        figures, notes = self.run_bench()
        self.assertNotIn("high_t_start_ns", figures)
        self.assertIn("only 24 cycles", notes[0])

    def test_never_settles(self):
        self.draw("low", 20, settled=10)
        figures, notes = self.run_bench()
        self.assertNotIn("low_t_start_ns", figures)
        self.assertIn("among the last 20 cycles", notes[0])

    def test_least_amplitude(self):
        expected = self.draw("low", 3, amplitude=0.0501)
        figures, notes = self.run_bench()
        self.assertAlmostEqual(figures["low_t_start_ns"], expected, places=6)
        self.draw("low", 3, amplitude=0.0499)
        figures, notes = self.run_bench()
        self.assertNotIn("low_t_start_ns", figures)
        self.assertIn("settled amplitude", notes[0])

    def test_run_log_missing(self):
        os.remove(os.path.join(self.folder, "run.log"))
        self.fails("run.log")

    def test_record_missing(self):
        drop(self.folder, "run band=high")
        self.fails("no record for band=high")

    def test_reference_twice(self):
        with open(os.path.join(self.folder, "run.log"), "a") as handle:
            handle.write("ref band=mid f_ghz=28.0\n")
        self.fails("band=mid is twice")

    def test_garbled_records(self):
        for record, changes, says in (("run band=low", {"edge_ns": "0.5.1"}, "edge_ns not a number"),
                                      ("run band=mid", {"ratio": "nan"}, "ratio not a number"),
                                      ("ref band=high", {"f_ghz": "1e999"}, "f_ghz not a finite number"),
                                      ("ref band=high", {"f_ghz": "0"}, "not positive"),
                                      ("run band=low", {"band": "lowest"}, "band is not one of"),
                                      ("run band=low", {"wave": "../startup_low.txt"}, "in the run folder"),
                                      ("run band=mid", {"edge_ns": "90"}, "outside the record")):
            shutil.copy(os.path.join(CASES, "startup.out"), os.path.join(self.folder, "run.log"))
            edit(self.folder, record, changes)
            self.fails(says)

    def test_record_with_a_key_too_many(self):
        with open(os.path.join(self.folder, "run.log"), "a") as handle:
            handle.write("ref band=mid f_ghz=28.0 margin=3\n")
        self.fails("does not hold exactly band, f_ghz")

    def test_wave_missing(self):
        os.remove(os.path.join(self.folder, "startup_mid.txt"))
        self.fails("startup_mid.txt")

    def test_damaged_waves(self):
        for name in ("garbled.txt", "backwards.txt", "one_column.txt", "nan.txt", "ragged.txt"):
            shutil.copy(os.path.join(CASES, name), os.path.join(self.folder, "startup_high.txt"))
            self.fails("startup_high.txt line")


class Bandswitch(unittest.TestCase):
    extra = {("low", "mid"): 2, ("low", "high"): 4, ("mid", "low"): 1,
             ("mid", "high"): 3, ("high", "low"): 0, ("high", "mid"): 5}

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copy(os.path.join(CASES, "bandswitch.out"), os.path.join(self.folder, "run.log"))
        self.expected = {change: self.draw(*change, extra) for change, extra in self.extra.items()}

    def draw(self, start, target, extra, late=(), frequency=None):
        """a change after 12 periods of the start band, the edge in the middle of the last one: a period
        1.5 % off in frequency and amplitude, extra periods 1.5 % off in frequency only, the late periods,
        then 30 settled ones; the settling time in ns it should give"""
        old = REFERENCE[start]
        new = frequency or REFERENCE[target]
        pieces = [(old, 0.5)] * 12 + [(new * 1.015, 0.3)] + [(new * 1.015, 0.45)] * extra
        pieces += list(late) + [(new, 0.45)] * 30
        ends = draw(os.path.join(self.folder, f"switch_{start}_{target}.txt"), pieces, CHANGE_EDGE - 11.5 / old)
        self.ends = [(end - CHANGE_EDGE) * 1e9 for end in ends[12:]]
        return self.ends[extra]

    def run_bench(self):
        status, printed, complained = run_main("bandswitch", "--dir", self.folder)
        self.assertEqual(status, 0, complained)
        return split(printed)

    def fails(self, says):
        status, printed, complained = run_main("bandswitch", "--dir", self.folder)
        self.assertEqual(status, 1, printed)
        self.assertEqual(printed, "")
        self.assertIn(says, complained)

    def test_each_change(self):
        figures, notes = self.run_bench()
        self.assertEqual(notes, [])
        names = [f"{start}_to_{target}_t_settle_ns" for start, target in vco_post.CHANGES]
        self.assertEqual(list(figures), names + ["t_settle_ns", "vce_peak_v"])
        for (start, target), expected in self.expected.items():
            self.assertAlmostEqual(figures[f"{start}_to_{target}_t_settle_ns"], expected, places=6)
        self.assertAlmostEqual(figures["t_settle_ns"], self.expected["high", "mid"], places=6)
        self.assertEqual(figures["vce_peak_v"], 1.273)

    def test_greatest_either_order(self):
        expected = self.draw("low", "mid", 8)
        self.draw("high", "mid", 0)
        edit(self.folder, "run from=low to=mid", {"vce_v": 1.3})
        figures, _ = self.run_bench()
        self.assertAlmostEqual(figures["t_settle_ns"], expected, places=6)
        self.assertEqual(figures["vce_peak_v"], 1.3)
        edit(self.folder, "run from=low to=mid", {"vce_v": 1.0})
        edit(self.folder, "run from=high to=mid", {"vce_v": 1.31})
        figures, _ = self.run_bench()
        self.assertEqual(figures["vce_peak_v"], 1.31)

    def test_frequency_limit(self):
        for factor, passes in ((1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)):
            self.draw("mid", "high", 0, late=[(REFERENCE["high"] * factor, 0.45)])
            figures, _ = self.run_bench()
            expected = self.ends[0 if passes else 1]
            self.assertAlmostEqual(figures["mid_to_high_t_settle_ns"], expected, places=6, msg=factor)

    def test_amplitude_limit(self):
        for factor, passes in ((1.099, True), (1.101, False), (0.901, True), (0.899, False)):
            self.draw("high", "low", 0, late=[(REFERENCE["low"], 0.45 * factor)])
            figures, _ = self.run_bench()
            expected = self.ends[0 if passes else 1]
            self.assertAlmostEqual(figures["high_to_low_t_settle_ns"], expected, places=6, msg=factor)

    def test_change_that_never_happens(self):
        self.draw("low", "high", 0, frequency=REFERENCE["low"])
        figures, notes = self.run_bench()
        self.assertNotIn("low_to_high_t_settle_ns", figures)
        self.assertNotIn("t_settle_ns", figures)
        self.assertEqual(len(notes), 1)
        self.assertIn("low to high band change: the settled frequency", notes[0])

    def test_target_mode(self):
        for ratio, passes in ((0.199, True), (0.201, False)):
            edit(self.folder, "run from=mid to=low", {"ratio": ratio})
            figures, notes = self.run_bench()
            if passes:
                self.assertAlmostEqual(figures["mid_to_low_t_settle_ns"], self.expected["mid", "low"], places=6, msg=ratio)
            else:
                self.assertNotIn("mid_to_low_t_settle_ns", figures, msg=ratio)
            self.assertEqual(len(notes), 0 if passes else 1)

    def test_change_to_itself(self):
        edit(self.folder, "run from=mid to=high", {"to": "mid"})
        self.fails("from=mid to=mid is not expected")

    def test_change_missing(self):
        drop(self.folder, "run from=high to=low")
        self.fails("no record for from=high to=low")

    def test_change_twice(self):
        with open(os.path.join(self.folder, "run.log"), "a") as handle:
            handle.write("run from=low to=mid edge_ns=0.6 ratio=0.96 vce_v=1.2 wave=switch_low_mid.txt\n")
        self.fails("from=low to=mid is twice")

    def test_damaged_wave(self):
        shutil.copy(os.path.join(CASES, "backwards.txt"), os.path.join(self.folder, "switch_mid_high.txt"))
        self.fails("switch_mid_high.txt line 7")


if __name__ == "__main__":
    unittest.main()
