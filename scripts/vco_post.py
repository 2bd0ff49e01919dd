#!/usr/bin/env python3
import argparse
import os
import re
import sys

from inductor_ac import CheckError
from vco_settle import FREQUENCY_TOLERANCE, Unsettled, cycles, plain_number, read_wave, settle_time

AMPLITUDE_MIN = 0.05
EVEN_RATIO_MAX = 0.2
ODD_RATIO_MIN = 0.8

# the npn13G2 self-heating settles over nanoseconds after the enable edge and moves the
# frequency by up to about 5 %, so start-up only has to land near its band; the bands
# are at least 28 % apart
START_BAND_TOLERANCE = 0.10
BANDS = ("low", "mid", "high")
MODES = {"low": "even", "mid": "odd", "high": "odd"}
CODES = ("0", "1", "2", "3")
TUNES = ("lo", "hi")
CHANGES = tuple((start, target) for start in BANDS for target in BANDS if start != target)

STATE = {"band": BANDS, "code": CODES, "tune": TUNES,
         "f_ghz": float, "amp_v": float, "ratio": float, "vce_v": float}
REF = {"band": BANDS, "f_ghz": float}
START_RUN = {"band": BANDS, "edge_ns": float, "ratio": float, "vce_v": float, "wave": str}
CHANGE_RUN = {"from": BANDS, "to": BANDS, "edge_ns": float, "ratio": float, "vce_v": float, "wave": str}


# twelve digits, far finer than any limit, so that rounding does not decide a row
def figure(name, value):
    return f"{name} = {value:.12g}"


def read_records(text, kinds):
    """{kind: [fields]} of the lines 'kind key=value ...'; kinds gives each kind's keys and their values"""
    records = {kind: [] for kind in kinds}
    pattern = re.compile(rf"[ \t]*({'|'.join(kinds)})[ \t]+(\S.*)")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        kind, shown = match.group(1), line.strip()
        fields = {}
        for pair in match.group(2).split():
            key, equals, value = pair.partition("=")
            if not equals or not value or key in fields:
                raise CheckError(f"unreadable record: {shown}")
            fields[key] = value
        if sorted(fields) != sorted(kinds[kind]):
            raise CheckError(f"record does not hold exactly {', '.join(kinds[kind])}: {shown}")
        for key, allowed in kinds[kind].items():
            if allowed is float:
                try:
                    fields[key] = plain_number(fields[key])
                except CheckError as error:
                    raise CheckError(f"{key} {error}: {shown}") from None
            elif allowed is str:
                if os.path.basename(fields[key]) != fields[key]:
                    raise CheckError(f"{key} must name a file in the run folder: {shown}")
            elif fields[key] not in allowed:
                raise CheckError(f"{key} is not one of {', '.join(allowed)}: {shown}")
        records[kind].append(fields)
    return records


def keyed(records, keys, expected):
    """the records by the values of keys; each of the expected key tuples exactly once"""
    def shown(key):
        return " ".join(f"{name}={value}" for name, value in zip(keys, key))

    found = {}
    for record in records:
        key = tuple(record[name] for name in keys)
        if key in found:
            raise CheckError(f"record {shown(key)} is twice in the log")
        if key not in expected:
            raise CheckError(f"record {shown(key)} is not expected")
        found[key] = record
    missing = [shown(key) for key in expected if key not in found]
    if missing:
        raise CheckError(f"no record for {', '.join(missing)}")
    return found


def in_mode(band, ratio):
    if MODES[band] == "even":
        return ratio <= EVEN_RATIO_MAX
    return ratio >= ODD_RATIO_MIN


def state_fault(band, state):
    """why a state does not oscillate in its band's mode, None if it does"""
    if state["amp_v"] < AMPLITUDE_MIN:
        return f"does not oscillate (amplitude {state['amp_v']:g} V)"
    if not in_mode(band, state["ratio"]):
        return f"is not in the {MODES[band]} mode (ratio {state['ratio']:g})"
    return None


def overlap(first, second):
    """common length of two (low, high) ranges, negative for a gap"""
    return min(first[1], second[1]) - max(first[0], second[0])


def band_figures(band, frequencies):
    """figures of one band from its frequencies in GHz by (code, tune)"""
    ranges = []
    for code in CODES:
        ends = (frequencies[code, "lo"], frequencies[code, "hi"])
        ranges.append((min(ends), max(ends)))
    low = min(start for start, _ in ranges)
    high = max(end for _, end in ranges)
    least = min(overlap(first, second) for first, second in zip(ranges, ranges[1:]))
    return [figure(f"{band}_fmin_ghz", low), figure(f"{band}_fmax_ghz", high),
            figure(f"{band}_span_ghz", high - low), figure(f"{band}_overlap_mhz", least * 1e3)]


def bands(folder, text):
    records = read_records(text, {"state": STATE})["state"]
    states = keyed(records, ("band", "code", "tune"),
                   [(band, code, tune) for band in BANDS for code in CODES for tune in TUNES])

    lines = []
    for band in BANDS:
        faults = []
        for code in CODES:
            for tune in TUNES:
                fault = state_fault(band, states[band, code, tune])
                if fault:
                    faults.append(f"{band} band: code {code} tune {tune} {fault}")
        if faults:
            lines += faults
            continue
        lines += band_figures(band, {(code, tune): states[band, code, tune]["f_ghz"]
                                     for code in CODES for tune in TUNES})
    lines.append(figure("vce_peak_v", max(state["vce_v"] for state in states.values())))
    return lines


def settling(folder, run, reference, band, check_frequency, band_tolerance):
    """settling time in ns after the run's edge, or None and the reason that it has none"""
    time, values = read_wave(os.path.join(folder, run["wave"]))
    edge = run["edge_ns"] * 1e-9
    if not time[0] <= edge < time[-1]:
        raise CheckError(f"the edge at {run['edge_ns']:g} ns lies outside the record in {run['wave']}")
    if not reference["f_ghz"] > 0:
        raise CheckError(f"the {band} band's reference frequency {reference['f_ghz']:g} GHz is not positive")
    failing = None

    try:
        seconds, settled_frequency, amplitude = settle_time(cycles(time, values, edge), edge, check_frequency)
    except Unsettled as reason:
        return failing, str(reason)

    # band check
    if amplitude < AMPLITUDE_MIN:
        return failing, f"the settled amplitude {amplitude:g} V is below {AMPLITUDE_MIN:g} V"
    deviation = settled_frequency / (reference["f_ghz"] * 1e9) - 1
    if abs(deviation) > band_tolerance:
        return failing, (f"the settled frequency {settled_frequency * 1e-9:.4f} GHz is {deviation:+.2%} off "
                         f"the {band} band's {reference['f_ghz']:g} GHz")
    if not in_mode(band, run["ratio"]):
        return failing, f"the ratio {run['ratio']:g} is not the {MODES[band]} mode's"
    return seconds * 1e9, None


def timed(folder, cases, runs, references, worst, check_frequency, band_tolerance):
    """per-case times and the worst; cases are (key, target band, figure name, what it is)"""
    lines, times = [], []
    for key, target, name, what in cases:
        time, reason = settling(folder, runs[key], references[target,], target, check_frequency, band_tolerance)
        if reason:
            lines.append(f"{what}: {reason}; no time is given, so the row fails")
            continue
        lines.append(figure(name, time))
        times.append(time)
    if len(times) == len(cases):
        lines.append(figure(worst, max(times)))
    lines.append(figure("vce_peak_v", max(run["vce_v"] for run in runs.values())))
    return lines


def startup(folder, text):
    records = read_records(text, {"ref": REF, "run": START_RUN})
    references = keyed(records["ref"], ("band",), [(band,) for band in BANDS])
    runs = keyed(records["run"], ("band",), [(band,) for band in BANDS])
    cases = [((band,), band, f"{band}_t_start_ns", f"{band} band start-up") for band in BANDS]
    return timed(folder, cases, runs, references, "t_start_ns",
                 check_frequency=False, band_tolerance=START_BAND_TOLERANCE)


def bandswitch(folder, text):
    records = read_records(text, {"ref": REF, "run": CHANGE_RUN})
    references = keyed(records["ref"], ("band",), [(band,) for band in BANDS])
    runs = keyed(records["run"], ("from", "to"), CHANGES)
    cases = [((start, target), target, f"{start}_to_{target}_t_settle_ns", f"{start} to {target} band change")
             for start, target in CHANGES]
    return timed(folder, cases, runs, references, "t_settle_ns",
                 check_frequency=True, band_tolerance=FREQUENCY_TOLERANCE)


BENCHES = {"bands": bands, "startup": startup, "bandswitch": bandswitch}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the VCO benches from the ngspice run folder.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="the run folder, $SIGNOFF_DIR if not given")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")

    try:
        if not folder:
            raise CheckError("no run folder: give --dir or set SIGNOFF_DIR")
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            lines = BENCHES[args.bench](folder, handle.read())
    except (CheckError, OSError) as error:
        print(f"vco_post {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
