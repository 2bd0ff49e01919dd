import math
import re

from inductor_ac import CheckError

N_SETTLED = 20
MIN_CYCLES = N_SETTLED + 5
AMPLITUDE_TOLERANCE = 0.10
FREQUENCY_TOLERANCE = 0.01
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class Unsettled(Exception):
    """the record shows no settled oscillation; the bench reports a failing time for it"""


def plain_number(text):
    """a plain float as ngspice prints it, without a unit suffix; nan and inf fail"""
    if not NUMBER.fullmatch(text):
        raise CheckError(f"not a number: {text!r}")

    # a long exponent such as 1e999 reads as inf
    value = float(text)
    if not math.isfinite(value):
        raise CheckError(f"not a finite number: {text!r}")
    return value


def read_wave(path):
    """time and vd, the first two columns of an ngspice wrdata file"""
    time, values = [], []
    columns = None
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise CheckError(f"{path} line {number}: fewer than 2 columns")
            if columns is None:
                columns = len(fields)
            if len(fields) != columns:
                raise CheckError(f"{path} line {number}: {len(fields)} columns, the lines before have {columns}")
            try:
                moment, value = plain_number(fields[0]), plain_number(fields[1])
            except CheckError as error:
                raise CheckError(f"{path} line {number}: {error}") from None
            if time and moment <= time[-1]:
                raise CheckError(f"{path} line {number}: time {moment:g} s does not follow {time[-1]:g} s")
            time.append(moment)
            values.append(value)
    if len(time) < 2:
        raise CheckError(f"{path} holds fewer than 2 samples")
    return time, values


def cycles(time, values, after):
    """(end time, frequency, amplitude) of each cycle between rising zero crossings later than after"""
    starts = []
    for index in range(1, len(values)):
        if values[index - 1] < 0 <= values[index]:
            step = (time[index] - time[index - 1]) / (values[index] - values[index - 1])
            crossing = time[index - 1] - values[index - 1] * step
            if crossing > after:
                starts.append((crossing, index))

    found = []
    for (begin, first), (end, last) in zip(starts, starts[1:]):
        inside = values[first:last]
        found.append((end, 1 / (end - begin), (max(inside) - min(inside)) / 2))
    return found


def settle_time(found, edge, check_frequency=False):
    """seconds from the edge to the end of the last cycle off its settled amplitude (or frequency,
    if asked), with the settled frequency and amplitude; Unsettled if there is no such time"""
    if len(found) < MIN_CYCLES:
        raise Unsettled(f"only {len(found)} cycles follow the edge, {MIN_CYCLES} needed")

    # settled values
    window = found[-N_SETTLED:]
    settled_frequency = sum(cycle[1] for cycle in window) / N_SETTLED
    settled_amplitude = sum(cycle[2] for cycle in window) / N_SETTLED

    # last cycle off them
    last = None
    for index, (_, cycle_frequency, cycle_amplitude) in enumerate(found):
        off = abs(cycle_amplitude - settled_amplitude) > AMPLITUDE_TOLERANCE * settled_amplitude
        if check_frequency:
            off = off or abs(cycle_frequency - settled_frequency) > FREQUENCY_TOLERANCE * settled_frequency
        if off:
            last = index
    if last is not None and last >= len(found) - N_SETTLED:
        raise Unsettled(f"the cycle ending {(found[last][0] - edge) * 1e9:.3f} ns after the edge is off "
                        f"the settled value and lies among the last {N_SETTLED} cycles")
    end = found[0 if last is None else last][0]
    return end - edge, settled_frequency, settled_amplitude
