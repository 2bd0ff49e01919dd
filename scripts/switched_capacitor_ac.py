#!/usr/bin/env python3
import argparse
import os
import re
import sys

import inductor_ac
from inductor_ac import CheckError, run_ngspice, spice_number

LIMIT = 0.10
FREQUENCY = 28e9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM = 0.04

DECK = """* switched capacitor array {name}: differential capacitance and Q at 28 GHz, every bit off, then on
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerMOSlv.lib mos_tt
.include {netlist}
.param bits=0
vp p 0 dc 1.2 ac 0.5
vn n 0 dc 1.2 ac -0.5
{sources}
xarray p n {bit_nodes} 0 {name}
.control
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/r3_cmc.osdi
set num_threads=1
ac lin 1 28g 28g
let y = i(vp)/(v(p) - v(n))
let c_off_ff = -imag(y)/(2*pi*28e9)*1e15
let q_off = imag(y)/real(y)
print c_off_ff q_off
alterparam bits=1.2
reset
ac lin 1 28g 28g
let y = i(vp)/(v(p) - v(n))
let c_on_ff = -imag(y)/(2*pi*28e9)*1e15
let q_on = imag(y)/real(y)
print c_on_ff q_on
.endc
.end
"""


def read_netlist(text):
    """the bit ports and the plates (w, l in um) of the switched units"""
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M)
    if not header:
        raise CheckError("no .subckt line")
    ports = header.group(2).split()
    if ports[:2] != ["p", "n"] or ports[-1] != "vss" or len(ports) < 4:
        raise CheckError(f"ports {ports} are not p n BITS vss")
    bits = ports[2:-1]
    plates = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].startswith("XC") and not fields[0].startswith("XCdummy") \
                and fields[3] == "cap_cmim":
            sizes = dict(f.split("=", 1) for f in fields[4:] if "=" in f)
            try:
                plates.append((spice_number(sizes["w"]) * 1e6, spice_number(sizes["l"]) * 1e6))
            except KeyError as missing:
                raise CheckError(f"{fields[0]} lacks {missing}")
    if not plates or len(plates) % 2:
        raise CheckError(f"{len(plates)} plates of switched units, an even number of at least 2 expected")
    return header.group(1), bits, plates


def hand_on_ff(plates):
    """each unit is two plates in series, so half a plate; an ideal switch"""
    total = 0.0
    for w, l in plates:
        total += (AREA_FF_PER_UM2 * w * l + EDGE_FF_PER_UM * 2 * (w + l)) / 4
    return total


def read_figures(output):
    return inductor_ac.read_figures(output, ("c_off_ff", "q_off", "c_on_ff", "q_on"))


def compare(measured, expected):
    return inductor_ac.within(measured, expected, LIMIT)


def check(cell, run_dir, ngspice, pdk_root):
    netlist = os.path.join(ROOT, "build", "spice", f"{cell}.spice")
    with open(netlist) as handle:
        name, bits, plates = read_netlist(handle.read())
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, f"{cell}.sp")
    sources = "\n".join(f"v{bit} {bit} 0 dc {{bits}}" for bit in bits)
    with open(deck, "w") as handle:
        handle.write(DECK.format(name=name, models=models, osdi=osdi, netlist=netlist,
                                 sources=sources, bit_nodes=" ".join(bits)))
    figures = read_figures(run_ngspice(deck, run_dir, ngspice))
    return figures, hand_on_ff(plates)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Differential capacitance and Q of switched capacitor arrays against the hand value.")
    parser.add_argument("run_dir")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")

    failed = 0
    print(f"{'cell':20} {'off (fF)':>9} {'Q off':>6} {'on (fF)':>9} {'hand (fF)':>10} {'deviation':>10} "
          f"{'Q on':>6}  limit {LIMIT:.0%}")
    for cell in args.cells:
        try:
            if not pdk_root:
                raise CheckError("PDK_ROOT is not set")
            figures, hand = check(cell, os.path.join(args.run_dir, cell), args.ngspice, pdk_root)
            deviation, passed = compare(figures["c_on_ff"], hand)
        except (CheckError, OSError) as error:
            print(f"{cell:20} FAIL: {error}")
            failed += 1
            continue
        print(f"{cell:20} {figures['c_off_ff']:9.2f} {figures['q_off']:6.1f} {figures['c_on_ff']:9.2f} {hand:10.2f} "
              f"{deviation:+10.1%} {figures['q_on']:6.1f}  {'pass' if passed else 'FAIL'}")
        failed += not passed
    print(f"switched_capacitor_ac: {len(args.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
