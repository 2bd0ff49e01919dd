#!/usr/bin/env python3
"""Loop inductance of Manhattan conductors from their partial self and mutual inductances, for
wiring that no loop device carries: the tank's junction ring and the crossing of the cores."""
import argparse
import math
import sys
from dataclasses import dataclass

from inductor_ac import CheckError, STACK_THICKNESS, THICKNESS, bar_inductance

UM = 1e-6
TOPMETAL2_UM = THICKNESS / UM
STACK_UM = STACK_THICKNESS / UM
# the cores' crossing current is taken as a bar as wide as an npn13G2 unit row
ROW_WIDTH = 5.0


@dataclass(frozen=True)
class Bar:
    """a straight conductor along x or y from `start` to `end` (um), its centre line at `across` and
    at height `z`, carrying `current` times the port current from start to end"""
    axis: str
    start: float
    end: float
    across: float
    width: float
    thickness: float = TOPMETAL2_UM
    z: float = 0.0
    current: float = 1.0

    def check(self):
        if self.axis not in ("x", "y"):
            raise CheckError(f"a bar along {self.axis!r}, which is neither x nor y")
        if not self.end > self.start:
            raise CheckError(f"a bar from {self.start} to {self.end} um has no length")
        if self.width <= 0 or self.thickness <= 0:
            raise CheckError(f"a bar {self.width} um wide and {self.thickness} um thick")
        for value in (self.start, self.end, self.across, self.z, self.current):
            if not math.isfinite(value):
                raise CheckError(f"a bar with a value that is not a number: {self}")

    @property
    def length(self):
        return self.end - self.start


def self_inductance(bar):
    return bar_inductance(bar.length * UM, bar.width * UM, bar.thickness * UM)


def filament_mutual(a0, a1, b0, b1, distance):
    """two parallel filaments over [a0, a1] and [b0, b1] on one axis, `distance` apart (metres),
    positive when both currents run the same way"""
    def g(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)
    return 1e-7 * (g(b1 - a0) + g(b0 - a1) - g(b0 - a0) - g(b1 - a1))


def mutual(one, other):
    """zero for crossing bars; parallel bars as filaments on their centre lines, or at the geometric
    mean distance of a bar from itself where they lie closer than that"""
    if one.axis != other.axis:
        return 0.0
    distance = math.hypot(one.across - other.across, one.z - other.z)
    floor = 0.2235 * (max(one.width, other.width) + max(one.thickness, other.thickness))
    if distance < floor:
        if min(one.end, other.end) > max(one.start, other.start):
            raise CheckError(f"bars {one} and {other} overlap; join them into one bar")
        # bars in line with each other
        distance = floor
    return filament_mutual(one.start * UM, one.end * UM, other.start * UM, other.end * UM, distance * UM)


def loop_inductance(bars):
    """the energy of the currents, as an inductance seen by the port current"""
    if not bars:
        raise CheckError("no bars")
    for bar in bars:
        bar.check()
    total = 0.0
    for i, one in enumerate(bars):
        total += one.current**2 * self_inductance(one)
        for other in bars[i + 1:]:
            total += 2 * one.current * other.current * mutual(one, other)
    return total


def rectangle(a, b, width, thickness, x0=0.0, y0=0.0, current=1.0):
    """a closed loop of four bars, a along x and b along y, counter-clockwise"""
    return [
        Bar("x", x0, x0 + a, y0, width, thickness, current=current),
        Bar("y", y0, y0 + b, x0 + a, width, thickness, current=current),
        Bar("x", x0, x0 + a, y0 + b, width, thickness, current=-current),
        Bar("y", y0, y0 + b, x0, width, thickness, current=-current),
    ]


def hub_ring(stacked=True):
    """the odd-mode ring of the hub drawn to scale (vco document, Tank floorplan with every conductor
    drawn), beyond the loops' lines: the x1 bar from y = 7.8 to -7.8 at x = -14.56 with the rungs that
    close the lines' ends up to y = 15.4 and down to -15.4, the collector
    conductors from the bars to the Metal4 straps at x = -6.96 and 6.96 where they land at y = 15.4 and
    -15.4, the straps down to the quads' two rows (9.5 um apart, quads centred at y = 10 and -10), the
    crossings of core B eastward and of core A westward, and the x2 bar"""
    t = STACK_UM if stacked else TOPMETAL2_UM
    strap = dict(width=0.8, thickness=0.5)
    row = dict(width=ROW_WIDTH, thickness=0.5)
    bars = [
        Bar("y", -15.4, 15.4, -14.56, 5.5, t, current=-1.0),
        Bar("y", -15.4, 15.4, 14.56, 5.5, t, current=1.0),
        Bar("x", -14.56, -6.96, 15.4, 5.5, t, current=-1.0),
        Bar("x", -14.56, -6.96, -15.4, 5.5, t, current=1.0),
        Bar("x", 6.96, 14.56, -15.4, 5.5, t, current=1.0),
        Bar("x", 6.96, 14.56, 15.4, 5.5, t, current=-1.0),
    ]
    for sign, core in ((1, -1.0), (-1, 1.0)):
        # core A (sign 1) crosses westward, core B eastward, each over two rows
        outer, inner = sign * 14.75, sign * 5.25
        for y in (outer, inner):
            bars.append(Bar("x", -6.96, 6.96, y, current=0.5 * core, **row))
        low, high = sorted((outer, sign * 15.4))
        # the west straps carry current north in both cores, toward outp's landing from core A's
        # rows and from bp's landing into core B's rows
        west = 1.0
        bars.append(Bar("y", low, high, -6.96, current=west, **strap))
        bars.append(Bar("y", min(outer, inner), max(outer, inner), -6.96, current=0.5 * west, **strap))
        bars.append(Bar("y", low, high, 6.96, current=-west, **strap))
        bars.append(Bar("y", min(outer, inner), max(outer, inner), 6.96, current=-0.5 * west, **strap))
    return bars


def interleaved_ring(pitch=7.65, strap_x=6.96):
    """the odd-mode ring when the cores' columns alternate A B B A (rows after the array is turned,
    A at y = +-1.5 pitch and B at +-0.5 pitch) and each quarter lands one ap and one bp line together:
    the ap line comes down onto the outp bar (x = -10) at y = 15.6 and the bp line in from the west onto the bp bar
    (x = -8.6), their x1 conductors meeting at (-17.6, 15.6). Each quarter carries half of a core's
    current; the pairs' ends are closed by rungs across their 7.6 um"""
    a_row, b_row = 1.5 * pitch, 0.5 * pitch
    quarter = []
    row = dict(width=ROW_WIDTH, thickness=0.5)
    strap = dict(width=0.8, thickness=0.5)
    top = dict(width=5.5, thickness=TOPMETAL2_UM)
    # north-west quarter, core A crossing west and core B east
    quarter += [
        Bar("x", -10.0, -strap_x, a_row, current=-0.5, **row),
        Bar("y", a_row, 15.6, -10.0, current=0.5, **strap),
        Bar("x", -17.6, -10.0, 15.6, current=-0.5, **top),
        Bar("y", 8.0, 15.6, -17.6, current=-0.5, **top),
        Bar("x", -17.6, -8.6, 8.0, current=0.5, **top),
        Bar("y", b_row, 8.0, -8.6, current=-0.5, **strap),
        Bar("x", -8.6, -strap_x, b_row, current=0.5, **row),
    ]
    bars = []
    for sx in (1, -1):
        for sy in (1, -1):
            for bar in quarter:
                # the crossings run west in core A and east in core B on both faces, and every
                # vertical run turns with each reflection
                if bar.axis == "x":
                    start, end = sorted((sx * bar.start, sx * bar.end))
                    bars.append(Bar("x", start, end, sy * bar.across, bar.width, bar.thickness,
                                    current=bar.current))
                else:
                    start, end = sorted((sy * bar.start, sy * bar.end))
                    bars.append(Bar("y", start, end, sx * bar.across, bar.width, bar.thickness,
                                    current=sx * sy * bar.current))
    for y, sense in ((a_row, -0.5), (-a_row, -0.5), (b_row, 0.5), (-b_row, 0.5)):
        bars.append(Bar("x", -strap_x, strap_x, y, current=sense, **row))
    return bars


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    ring = loop_inductance(hub_ring())
    print(f"hub ring as drawn: {ring * 1e12:.1f} pH, {ring / 2 * 1e12:.1f} pH on Lo")
    interleaved = loop_inductance(interleaved_ring())
    print(f"cores interleaved with each quarter landing one ap and one bp line: {interleaved * 1e12:.1f} pH, "
          f"{interleaved / 2 * 1e12:.1f} pH on Lo")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"partial_inductance: {error}", file=sys.stderr)
        sys.exit(1)
