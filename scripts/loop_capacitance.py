#!/usr/bin/env python3
import argparse
import os
import sys

import inductor_ac
from inductor_ac import CheckError, run_ngspice

LIMIT = 0.20
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECK = """* loop capacitance: own extraction of {name} against the inductor2 model
.lib {kit}/cornerRES.lib res_typ
.include {model}
.include {extracted}
vown own 0 dc 0 ac 1
xown own own 0 {name}
vmodel model 0 dc 0 ac 1
xmodel model model 0 inductor2 {sizes}
.control
set num_threads=1
ac lin 1 1g 1g
let own_ff = abs(imag(i(vown)))/(2*pi*1e9)*1e15
let model_ff = abs(imag(i(vmodel)))/(2*pi*1e9)*1e15
print own_ff model_ff
.endc
.end
"""


def loop_sizes(extracted):
    """the w, s, d and nr_r of the loop's inductor2 line, and its lead where stated"""
    for line in extracted.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0].upper().startswith("X") and fields[4] == "inductor2":
            sizes = dict(f.split("=", 1) for f in fields[5:] if "=" in f)
            missing = [k for k in ("w", "s", "d", "nr_r") if k not in sizes]
            if missing:
                raise CheckError(f"the inductor2 line lacks {', '.join(missing)}")
            keys = ("w", "s", "d", "nr_r") + (("lead",) if "lead" in sizes else ())
            for key in keys:
                inductor_ac.spice_number(sizes[key])
            return " ".join(f"{k}={sizes[k]}" for k in keys)
    raise CheckError("no inductor2 line in the extracted netlist")


def read_figures(output):
    return inductor_ac.read_figures(output, ("own_ff", "model_ff"))


def compare(measured, expected):
    return inductor_ac.within(measured, expected, LIMIT)


def check(name, run_dir, ngspice, extracted_dir=os.path.join(ROOT, "build", "extracted")):
    extracted = os.path.join(extracted_dir, f"{name}.spice")
    with open(extracted) as handle:
        sizes = loop_sizes(handle.read())
    kit = inductor_ac.kit_models()
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(name=name, sizes=sizes, extracted=extracted, kit=kit,
                                 model=os.path.join(ROOT, "models", "inductor.lib")))
    figures = read_figures(run_ngspice(deck, run_dir, ngspice))
    return figures["own_ff"], figures["model_ff"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare each loop's own extracted capacitance with the inductor2 model's.")
    parser.add_argument("run_dir")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    failed = 0
    print(f"{'cell':22} {'own (fF)':>9} {'model (fF)':>10} {'deviation':>10}  limit {LIMIT:.0%}")
    for name in args.cells:
        try:
            own, model = check(name, os.path.join(args.run_dir, name), args.ngspice)
            deviation, passed = compare(own, model)
        except (CheckError, OSError) as error:
            print(f"{name:22} FAIL: {error}")
            failed += 1
            continue
        print(f"{name:22} {own:9.3f} {model:10.3f} {deviation:+10.1%}  {'pass' if passed else 'FAIL'}")
        failed += not passed
    print(f"loop_capacitance: {len(args.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
