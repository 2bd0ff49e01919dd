import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

import vco_post
from vco_post import overlap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "vco_bands")
FIGURE = re.compile(r"(\w+) = (\S+)")
LOOKS_LIKE_FIGURE = re.compile(r"\s*[A-Za-z_]\w*\s*=")
BAND_FIGURES = ("fmin_ghz", "fmax_ghz", "span_ghz", "overlap_mhz")
GOOD = {"low": (17.9, 20.4, 2.5, 100.0), "mid": (26.7, 30.1, 3.4, 150.0), "high": (33.9, 38.2, 4.3, -50.0)}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def change(text, band, code, tune, **values):
    """the log with fields of one state set"""
    pattern = re.compile(rf"^\s*state band={band} code={code} tune={tune} .*$", re.M)
    line = pattern.search(text).group(0)
    changed = line
    for key, value in values.items():
        changed, count = re.subn(rf"\b{key}=\S*", f"{key}={value}", changed)
        assert count == 1, key
    return text.replace(line, changed)


def frequencies(text, band, table):
    """the log with a band's frequencies set from {code: (lo, hi)}"""
    for code, ends in table.items():
        for tune, value in zip(("lo", "hi"), ends):
            text = change(text, band, code, tune, f_ghz=value)
    return text


def run_main(*argv):
    with redirect_stdout(io.StringIO()) as printed, redirect_stderr(io.StringIO()) as complained:
        status = vco_post.main(list(argv))
    return status, printed.getvalue(), complained.getvalue()


def split(printed):
    """figures and the other lines; no other line may look like a figure to signoff"""
    figures, notes = {}, []
    for line in printed.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert not LOOKS_LIKE_FIGURE.match(line), line
            notes.append(line)
    return figures, notes


class Bands(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def bench(self, text):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write(text)
        return run_main("bands", "--dir", self.folder)

    def figures(self, text):
        status, printed, complained = self.bench(text)
        self.assertEqual(status, 0, complained)
        self.assertEqual(complained, "")
        return split(printed)

    def fails(self, text, says):
        status, printed, complained = self.bench(text)
        self.assertEqual(status, 1, printed)
        self.assertEqual(printed, "")
        self.assertIn(says, complained)

    def assertBand(self, figures, band, expected):
        for name, value in zip(BAND_FIGURES, expected):
            self.assertAlmostEqual(figures[f"{band}_{name}"], value, places=9, msg=f"{band}_{name}")

    def test_good_log(self):
        figures, notes = self.figures(case("good.out"))
        self.assertEqual(notes, [])
        names = [f"{band}_{name}" for band in vco_post.BANDS for name in BAND_FIGURES]
        self.assertEqual(list(figures), names + ["vce_peak_v"])
        for band, expected in GOOD.items():
            self.assertBand(figures, band, expected)
        self.assertEqual(figures["vce_peak_v"], 1.31)

    def test_bands_out_of_mode(self):
        figures, notes = self.figures(case("odd_modes.out"))
        self.assertEqual(list(figures), [f"high_{name}" for name in BAND_FIGURES] + ["vce_peak_v"])
        self.assertBand(figures, "high", GOOD["high"])
        self.assertEqual(figures["vce_peak_v"], 1.31)
        self.assertEqual(notes, ["low band: code 1 tune hi is not in the even mode (ratio 0.93)",
                                 "mid band: code 0 tune hi does not oscillate (amplitude 0.021 V)",
                                 "mid band: code 2 tune lo is not in the odd mode (ratio 0.41)"])

    def test_oscillation_limit(self):
        for amplitude, valid in ((0.0501, True), (0.05, True), (0.0499, False)):
            figures, notes = self.figures(change(case("good.out"), "high", 2, "hi", amp_v=amplitude))
            self.assertEqual("high_span_ghz" in figures, valid, msg=amplitude)
            says = f"high band: code 2 tune hi does not oscillate (amplitude {amplitude} V)"
            self.assertEqual(notes, [] if valid else [says])

    def test_even_mode_limit(self):
        for ratio, valid in ((0.199, True), (0.2, True), (0.201, False)):
            figures, notes = self.figures(change(case("good.out"), "low", 3, "lo", ratio=ratio))
            self.assertEqual("low_fmin_ghz" in figures, valid, msg=ratio)
            self.assertEqual("mid_fmin_ghz" in figures, True)
            self.assertEqual(len(notes), 0 if valid else 1)

    def test_odd_mode_limit(self):
        for band in ("mid", "high"):
            for ratio, valid in ((0.801, True), (0.8, True), (0.799, False)):
                figures, notes = self.figures(change(case("good.out"), band, 0, "lo", ratio=ratio))
                self.assertEqual(f"{band}_overlap_mhz" in figures, valid, msg=(band, ratio))
                self.assertEqual(len(notes), 0 if valid else 1)

    def test_codes_rising_in_frequency(self):
        text = frequencies(case("good.out"), "low",
                           {0: (17.9, 18.6), 1: (18.5, 19.25), 2: (19.0, 19.8), 3: (19.6, 20.4)})
        text = frequencies(text, "high", {0: (35.0, 33.9), 1: (36.1, 34.9), 2: (36.95, 35.9), 3: (38.2, 37.0)})
        figures, _ = self.figures(text)
        self.assertBand(figures, "low", GOOD["low"])
        self.assertBand(figures, "high", GOOD["high"])

    def test_least_overlap_in_either_place(self):
        text = frequencies(case("good.out"), "low",
                           {0: (19.6, 20.4), 1: (18.9, 19.65), 2: (18.2, 19.25), 3: (17.9, 18.6)})
        figures, _ = self.figures(text)
        self.assertAlmostEqual(figures["low_overlap_mhz"], 50.0, places=9)
        text = frequencies(case("good.out"), "low",
                           {0: (19.6, 20.4), 1: (19.0, 19.8), 2: (18.5, 19.01), 3: (17.9, 18.6)})
        figures, _ = self.figures(text)
        self.assertAlmostEqual(figures["low_overlap_mhz"], 10.0, places=9)

    def test_extremes_in_either_place(self):
        text = change(case("good.out"), "mid", 3, "hi", f_ghz=31.0)
        text = change(text, "mid", 0, "lo", f_ghz=26.5)
        figures, _ = self.figures(text)
        self.assertAlmostEqual(figures["mid_fmin_ghz"], 26.5, places=9)
        self.assertAlmostEqual(figures["mid_fmax_ghz"], 31.0, places=9)
        self.assertAlmostEqual(figures["mid_span_ghz"], 4.5, places=9)

    def test_peak_voltage_in_either_place(self):
        for band, code, tune in (("low", 0, "lo"), ("high", 3, "hi")):
            figures, _ = self.figures(change(case("good.out"), band, code, tune, vce_v=1.4))
            self.assertEqual(figures["vce_peak_v"], 1.4, msg=band)

    def test_peak_voltage_of_a_state_out_of_mode(self):
        figures, _ = self.figures(change(case("odd_modes.out"), "mid", 2, "lo", vce_v=1.45))
        self.assertEqual(figures["vce_peak_v"], 1.45)

    def test_damaged_logs(self):
        for name, says in (("missing_state.out", "no record for band=high code=3 tune=hi"),
                           ("duplicate_state.out", "band=low code=2 tune=hi is twice"),
                           ("garbled_value.out", "f_ghz not a number: '30.1.5'"),
                           ("nan_value.out", "amp_v not a number: 'nan'"),
                           ("truncated_record.out", "unreadable record")):
            self.fails(case(name), says)

    def test_garbled_fields(self):
        good = case("good.out")
        first = "tune=lo f_ghz=19.6"
        for text, says in ((change(good, "low", 0, "lo", f_ghz="1e999"), "not a finite number"),
                           (change(good, "low", 0, "lo", f_ghz="19.6g"), "not a number"),
                           (change(good, "mid", 1, "hi", ratio="inf"), "not a number"),
                           (good.replace("code=3 tune=hi", "code=4 tune=hi", 1), "code is not one of"),
                           (good.replace("code=0 tune=lo", "code=0 tune=mid", 1), "tune is not one of"),
                           (good.replace(first, first + " f_ghz=19.6"), "unreadable record"),
                           (good.replace(first, first + " margin=3"), "does not hold exactly"),
                           (good.replace(first, "tune=lo f_ghz 19.6"), "unreadable record"),
                           (good + "state of the oscillator\n", "unreadable record")):
            self.fails(text, says)

    def test_other_lines_are_not_records(self):
        figures, notes = self.figures("statement band=low\n  * state band=low code=0\n" + case("good.out"))
        self.assertEqual(notes, [])
        self.assertEqual(len(figures), 13)

    def test_empty_log(self):
        self.fails("", "no record for band=low code=0 tune=lo")

    def test_run_log_missing(self):
        status, printed, complained = run_main("bands", "--dir", self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(printed, "")
        self.assertIn("run.log", complained)


class Overlap(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(overlap((1.0, 3.0), (2.0, 5.0)), 1.0)
        self.assertEqual(overlap((2.0, 5.0), (1.0, 3.0)), 1.0)

    def test_gap(self):
        self.assertEqual(overlap((1.0, 2.0), (3.0, 4.0)), -1.0)
        self.assertEqual(overlap((3.0, 4.0), (1.0, 2.0)), -1.0)

    def test_inside(self):
        self.assertEqual(overlap((1.0, 5.0), (2.0, 3.0)), 1.0)
        self.assertEqual(overlap((2.0, 3.0), (1.0, 5.0)), 1.0)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copy(os.path.join(CASES, "good.out"), os.path.join(self.folder, "run.log"))

    def test_from_the_environment(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder}):
            status, printed, _ = run_main("bands")
        self.assertEqual(status, 0)
        self.assertIn("vce_peak_v = 1.31", printed)

    def test_argument_before_the_environment(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": os.path.join(self.folder, "absent")}):
            status, _, complained = run_main("bands", "--dir", self.folder)
        self.assertEqual(status, 0, complained)

    def test_no_folder(self):
        without = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        for environment in (without, dict(without, SIGNOFF_DIR="")):
            with mock.patch.dict(os.environ, environment, clear=True):
                status, printed, complained = run_main("bands")
            self.assertEqual(status, 1)
            self.assertEqual(printed, "")
            self.assertIn("no run folder", complained)

    def test_unknown_bench(self):
        with redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            vco_post.main(["pnoise", "--dir", self.folder])

    def test_as_signoff_calls_it(self):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        done = subprocess.run([sys.executable, "scripts/vco_post.py", "bands"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("low_overlap_mhz = 100", done.stdout)
        os.remove(os.path.join(self.folder, "run.log"))
        done = subprocess.run([sys.executable, "scripts/vco_post.py", "bands"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertIn("vco_post bands:", done.stderr)


if __name__ == "__main__":
    unittest.main()
