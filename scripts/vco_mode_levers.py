#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

from inductor_ac import CheckError, read_figures, spice_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "slow_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": 125},
    "fast_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": -40},
}
MODE_WIDTHS = (176, 144, 120, 100, 80, 64)
SWITCH_WIDTHS = (36, 30, 24, 20)
SWITCH_CORNERS = ("tt", "slow_hot")
FINGER_WIDTH = 4.0
SWITCH_FINGER_WIDTH = 3.0
TARGET_OFF_FF = 25.0
GRID = 0.01
PLATE_RANGE = (5.0, 30.0)
HOLD_LIMIT = 0.005
SEARCH_RUNS = 8
MODE_FIGURES = ("on_ff", "on_q", "off_ff", "off_q", "off36_ff", "off36_q")
SWITCH_FIGURES = ("collector_ff", "differential_ff", "on_ohm")

HEADER = """* mode unit and mode switch levers at {corner}
.lib {kit}/models/cornerMOSlv.lib {mos}
.lib {kit}/models/cornerRES.lib {res}
.lib {kit}/models/cornerCAP.lib {cap}
.param vdd={vdd}
.temp {temp}
.include {schematic}
.control
pre_osdi {kit}/osdi/psp103.osdi
pre_osdi {kit}/osdi/r3_cmc.osdi
.endc
"""

MODE_MEASURE = """let y = i(v{label}_p)/(v({label}_p) - v({label}_n))
let {label}_{state}_ff = -imag(y)/(2*pi*{frequency})*1e15
let {label}_{state}_q = imag(y)/real(y)
echo "{label}_{state}_ff = $&{label}_{state}_ff"
echo "{label}_{state}_q = $&{label}_{state}_q"
"""


def subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise CheckError(f"no subcircuit {name} in the schematic")
    return match.group(1).split(), [line for line in match.group(2).splitlines() if line.strip()]


def fingers(width, finger_width):
    count = width / finger_width
    if width <= 0 or abs(count - round(count)) > 1e-9:
        raise CheckError(f"{width} um is not a whole number of {finger_width} um fingers")
    return round(count)


def nearest_fingers(width, finger_width):
    if width < finger_width:
        raise CheckError(f"{width} um is narrower than one {finger_width} um finger")
    return max(1, round(width / finger_width))


def set_sizes(line, sizes):
    fields = line.split()
    for key, value in sizes.items():
        places = [i for i, field in enumerate(fields) if field.lower().startswith(f"{key}=")]
        if len(places) != 1:
            raise CheckError(f"{fields[0]} has {len(places)} {key}= fields")
        fields[places[0]] = f"{key}={value}"
    return " ".join(fields)


def variant(text, name, new_name, device_sizes):
    """the schematic's subcircuit under a new name, with each named model's sizes replaced"""
    ports, body = subckt_body(text, name)
    found = {model: 0 for model in device_sizes}
    lines = []
    for line in body:
        fields = line.split()
        model = next((field for field in fields[1:] if field in device_sizes), None)
        if fields[0].lower().startswith("x") and model:
            line = set_sizes(line, device_sizes[model])
            found[model] += 1
        lines.append(line)
    for model, count in found.items():
        if not count:
            raise CheckError(f"{name} holds no {model}")
    return "\n".join([f".subckt {new_name} {' '.join(ports)}"] + lines + [f".ends {new_name}"])


def mode_unit(text, new_name, width, plate):
    return variant(text, "vco_mode_unit", new_name, {
        "sg13_lv_nmos": {"w": f"{width:g}u", "ng": fingers(width, FINGER_WIDTH)},
        "cap_cmim": {"w": f"{plate:.2f}u", "l": f"{plate:.2f}u"},
    })


def mode_switch(text, new_name, width):
    return variant(text, "vco_mode_switch", new_name, {
        "sg13_lv_pmos": {"w": f"{width:g}u", "ng": nearest_fingers(width, SWITCH_FINGER_WIDTH)},
    })


def schematic_plate(text):
    _, body = subckt_body(text, "vco_mode_unit")
    for line in body:
        fields = line.split()
        if "cap_cmim" in fields:
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            return spice_number(sizes["w"]) * 1e6
    raise CheckError("vco_mode_unit holds no cap_cmim")


def header(corner, schematic, kit):
    return HEADER.format(corner=corner, kit=kit, schematic=schematic, **CORNERS[corner])


def mode_deck(corner, schematic, kit, units):
    """units is a list of (width, plate); each unit sits between its own antiphase pair at vdd"""
    with open(schematic) as handle:
        text = handle.read()
    parts = [header(corner, schematic, kit), ".param gate=0", "vdd vdd 0 {vdd}", "vgate g 0 {gate*vdd}", ""]
    for index, (width, plate) in enumerate(units):
        label = f"u{index}"
        parts += [f"* {width:g} um switch, {plate:.2f} um plates",
                  mode_unit(text, f"mode_unit_{index}", width, plate),
                  f"v{label}_p {label}_p 0 dc {{vdd}} ac 0.5",
                  f"v{label}_n {label}_n 0 dc {{vdd}} ac -0.5",
                  f"x{label} {label}_p {label}_n g 0 mode_unit_{index}", ""]
    parts += [".control", "set num_threads=1"]
    for gate, state, frequency in ((1, "on", 28e9), (0, "off", 28e9), (0, "off36", 36e9)):
        if state != "off36":
            parts += [f"alterparam gate = {gate}", "reset"]
        parts.append(f"ac lin 1 {frequency / 1e9:g}g {frequency / 1e9:g}g")
        parts += [MODE_MEASURE.format(label=f"u{index}", state=state, frequency=f"{frequency / 1e9:g}e9").rstrip()
                  for index in range(len(units))]
    parts += [".endc", ".end", ""]
    return "\n".join(parts)


def switch_deck(corner, schematic, kit, widths):
    """each switch off between an antiphase pair with its gate at vdd, and a replica on with 10 mV across it"""
    with open(schematic) as handle:
        text = handle.read()
    parts = [header(corner, schematic, kit), "vdd vdd 0 {vdd}", ""]
    for index, width in enumerate(widths):
        label = f"s{index}"
        parts += [f"* {width:g} um, {nearest_fingers(width, SWITCH_FINGER_WIDTH)} fingers",
                  mode_switch(text, f"mode_switch_{index}", width),
                  f"v{label}_p {label}_p 0 dc {{vdd}} ac 0.5",
                  f"v{label}_n {label}_n 0 dc {{vdd}} ac -0.5",
                  f"x{label} {label}_p {label}_n vdd vdd mode_switch_{index}",
                  f"v{label}_r {label}_r 0 {{vdd - 10m}}",
                  f"x{label}_r {label}_r vdd 0 vdd mode_switch_{index}", ""]
    parts += [".control", "set num_threads=1", "op"]
    for index in range(len(widths)):
        label = f"s{index}"
        parts += [f"let {label}_on_ohm = 10m/abs(i(v{label}_r))", f'echo "{label}_on_ohm = $&{label}_on_ohm"']
    parts.append("ac lin 1 28g 28g")
    for index in range(len(widths)):
        label = f"s{index}"
        # the mean of both terminals, because the odd finger count leaves the two ends unequal
        parts += [f"let y_p = i(v{label}_p)/v({label}_p)",
                  f"let y_n = i(v{label}_n)/v({label}_n)",
                  f"let y = i(v{label}_p)/(v({label}_p) - v({label}_n))",
                  f"let {label}_collector_ff = -imag(y_p + y_n)/2/(2*pi*28e9)*1e15",
                  f"let {label}_differential_ff = -imag(y)/(2*pi*28e9)*1e15",
                  f'echo "{label}_collector_ff = $&{label}_collector_ff"',
                  f'echo "{label}_differential_ff = $&{label}_differential_ff"']
    parts += [".endc", ".end", ""]
    return "\n".join(parts)


def read_log(path, names):
    if not os.path.isfile(path):
        raise CheckError(f"no ngspice log at {path}")
    with open(path) as handle:
        return read_figures(handle.read(), names)


def simulate(deck, run_dir, names, ngspice):
    executable = shutil.which(ngspice)
    if executable is None:
        raise CheckError(f"ngspice not found: {ngspice}")
    os.makedirs(run_dir, exist_ok=True)
    deck_path = os.path.join(run_dir, "run.sp")
    log_path = os.path.join(run_dir, "ngspice.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        result = subprocess.run([executable, "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}, see {log_path}")
    return read_log(log_path, names)


def unit_names(count):
    return tuple(f"u{index}_{figure}" for index in range(count) for figure in MODE_FIGURES)


def unit_rows(figures, units):
    return [dict(width=width, plate=plate, **{name: figures[f"u{index}_{name}"] for name in MODE_FIGURES})
            for index, (width, plate) in enumerate(units)]


def on_grid(side):
    return round(round(side / GRID) * GRID, 2)


def next_side(points, target):
    """the next plate side on the grid, taking the on capacitance as linear in plate area"""
    if not points:
        raise CheckError("no plate measured yet")
    if len(points) == 1:
        side, capacitance = points[0]
        if capacitance <= 0:
            raise CheckError(f"on capacitance {capacitance} fF at {side} um is not positive")
        area = side**2 * target / capacitance
    else:
        (side_a, c_a), (side_b, c_b) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
        if c_a == c_b:
            raise CheckError(f"plates {side_a} and {side_b} um give the same on capacitance")
        area = side_a**2 + (target - c_a) * (side_b**2 - side_a**2) / (c_b - c_a)
    if area <= 0:
        raise CheckError("the plate search left positive areas")
    side = on_grid(math.sqrt(area))
    if not PLATE_RANGE[0] <= side <= PLATE_RANGE[1]:
        raise CheckError(f"plate side {side} um lies outside {PLATE_RANGE[0]} to {PLATE_RANGE[1]} um")
    return side


def held(capacitance, target):
    deviation = capacitance / target - 1
    return deviation, abs(deviation) <= HOLD_LIMIT


def hold_plates(measure, widths, start, target):
    """for each width the grid plate whose on capacitance lies nearest target; measure maps
    {width: [plates]} to {(width, plate): row} in one run"""
    points = {width: {} for width in widths}
    pending = {width: [start] for width in widths}
    for _ in range(SEARCH_RUNS):
        rows = measure(pending)
        for width, plates in pending.items():
            for plate in plates:
                points[width][plate] = rows[width, plate]
        pending = {}
        for width in widths:
            measured = [(plate, row["on_ff"]) for plate, row in points[width].items()]
            side = next_side(measured, target)
            wanted = [plate for plate in (side, on_grid(side - GRID), on_grid(side + GRID))
                      if plate not in points[width]]
            # neighbours only once the estimate has landed on a measured plate
            if side not in points[width]:
                wanted = [side]
            if wanted:
                pending[width] = wanted
        if not pending:
            break
    else:
        raise CheckError(f"the plate search did not settle within {SEARCH_RUNS} runs")
    chosen = {}
    for width in widths:
        plate = min(points[width], key=lambda side: (abs(points[width][side]["on_ff"] - target), side))
        deviation, passed = held(points[width][plate]["on_ff"], target)
        if not passed:
            raise CheckError(f"{width} um: best plate {plate} um misses the on capacitance by {deviation:+.2%}")
        chosen[width] = points[width][plate]
    return chosen


def nearest(rows, key, target):
    if not rows:
        raise CheckError("no rows to choose from")
    return min(rows, key=lambda row: abs(row[key] - target))


def mode_table(title, rows, corner_column=False):
    lines = [title, ("corner     " if corner_column else "") +
             "width (um)  fingers  plate (um)  on (fF)  Q on  off (fF)  Q off  off 36 GHz (fF)  Q off 36 GHz"]
    for row in rows:
        lines.append((f"{row['corner']:10} " if corner_column else "") +
                     f"{row['width']:10g}  {fingers(row['width'], FINGER_WIDTH):7d}  {row['plate']:10.2f}  "
                     f"{row['on_ff']:7.2f}  {row['on_q']:4.1f}  {row['off_ff']:8.2f}  {row['off_q']:5.1f}  "
                     f"{row['off36_ff']:15.2f}  {row['off36_q']:12.1f}")
    return "\n".join(lines)


def switch_table(rows):
    lines = ["mode switch, off with its gate at vdd, on with its gate at vss",
             "corner     width (um)  fingers  per collector (fF)  differential (fF)  on-resistance (ohm)"]
    for row in rows:
        lines.append(f"{row['corner']:10} {row['width']:10g}  {nearest_fingers(row['width'], SWITCH_FINGER_WIDTH):7d}  "
                     f"{row['collector_ff']:18.2f}  {row['differential_ff']:17.2f}  {row['on_ohm']:19.1f}")
    return "\n".join(lines)


def study(run_dir, schematic, kit, ngspice):
    with open(schematic) as handle:
        today_plate = schematic_plate(handle.read())
    today = (MODE_WIDTHS[0], today_plate)
    runs = {"count": 0}

    def run_units(corner, units, name):
        runs["count"] += 1
        figures = simulate(mode_deck(corner, schematic, kit, units),
                           os.path.join(run_dir, f"{runs['count']:02d}_{corner}_{name}"),
                           unit_names(len(units)), ngspice)
        return unit_rows(figures, units)

    # every width with today's plates
    same_plate = run_units("tt", [(width, today_plate) for width in MODE_WIDTHS], "today_plates")
    target = same_plate[0]["on_ff"]

    # plates that hold the on capacitance
    measured = {(row["width"], row["plate"]): row for row in same_plate}

    def measure(pending):
        units = [(width, plate) for width, plates in pending.items() for plate in plates
                 if (width, plate) not in measured]
        if units:
            measured.update({(row["width"], row["plate"]): row for row in run_units("tt", units, "hold")})
        return measured

    held_rows = hold_plates(measure, MODE_WIDTHS, today_plate, target)
    held_list = [held_rows[width] for width in MODE_WIDTHS]
    choice = nearest(held_list, "off_ff", TARGET_OFF_FF)

    corner_rows = []
    for corner in ("tt", "slow_hot", "fast_cold"):
        units = [today, (choice["width"], choice["plate"])]
        rows = same_plate[:1] + [choice] if corner == "tt" else run_units(corner, units, "corner")
        corner_rows += [dict(row, corner=corner) for row in rows]

    switch_rows = []
    names = tuple(f"s{index}_{figure}" for index in range(len(SWITCH_WIDTHS)) for figure in SWITCH_FIGURES)
    for corner in SWITCH_CORNERS:
        runs["count"] += 1
        figures = simulate(switch_deck(corner, schematic, kit, SWITCH_WIDTHS),
                           os.path.join(run_dir, f"{runs['count']:02d}_{corner}_switch"), names, ngspice)
        switch_rows += [dict(corner=corner, width=width,
                             **{figure: figures[f"s{index}_{figure}"] for figure in SWITCH_FIGURES})
                        for index, width in enumerate(SWITCH_WIDTHS)]
    return same_plate, held_list, choice, corner_rows, switch_rows, runs["count"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Mode unit and mode switch of the vco at several widths, with plates that hold the on capacitance.")
    parser.add_argument("run_dir")
    parser.add_argument("--schematic", default=os.path.join(ROOT, "sch", "vco.spice"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CheckError("PDK_ROOT is not set")
        kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
        same_plate, held_list, choice, corner_rows, switch_rows, count = study(
            os.path.abspath(args.run_dir), os.path.abspath(args.schematic), kit, args.ngspice)
    except (CheckError, OSError) as error:
        print(f"vco_mode_levers: FAIL: {error}")
        return 1

    print(mode_table("mode unit at tt with today's plates", same_plate))
    print()
    print(mode_table(f"mode unit at tt, plates holding {same_plate[0]['on_ff']:.2f} fF on", held_list))
    print()
    print(f"nearest {TARGET_OFF_FF:g} fF off: {choice['width']:g} um switch, {choice['plate']:.2f} um plates")
    print()
    print(mode_table("today's unit and the nearest, by corner", corner_rows, corner_column=True))
    print()
    print(switch_table(switch_rows))
    print(f"vco_mode_levers: {count} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
