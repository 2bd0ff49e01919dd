# amitilekit

amitilekit is a Rust crate that compiles matched analog layout for the IHP SG13G2 process and writes a SPICE netlist for every cell it tiles, from the same placement. It draws every device itself from the kit's rules, instantiates no PCell and copies no kit cell. The first release carries a triple-band class-B HBT VCO with a dual-path inductor and the fully differential OTA of its loop filter. Their design descriptions are in `doc/vco.rst` and `doc/ota.rst`, and the design review is in `doc/design_review.rst`.

## Setting up and testing

On a machine with the kit under `$PDK_ROOT` and the tools below:

    make            # builds every layout and netlist into build/, merges the GDS per block and draws the VCO floorplan
    make test       # cargo test, the build, the centroid and guard-ring checks, the inductor bench, the coupling study
                    # between the tank's loops, the capacitor bench, the tests of the VCO bench scripts,
                    # signoff run on signoff/vco.toml and signoff/ota.toml, then prints signoff/pending

`.ci/run` installs what is missing and runs `make test`.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of every generated cell, the specification's rows, the faults |
| cargo and rustc | the crate |
| KLayout's Python module and numpy (`$PYTHON_EXE`) | merging the cell GDS files per block, reading the tank in the coupling study, drawing the floorplan picture |
| ngspice | the inductor, coupling, capacitor and VCO unit benches, and called by `signoff` for the VCO benches |
| Magic, Netgen, KLayout | called by `signoff` |

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on `signoff/pending`, which lists every binding row not yet met and every row, cell and fault of the specification not built yet (keys starting with `unbuilt:`).

The crate uses gds21 and lef21 at 3.0.0-pre.2, the version served by crates.io.

## What is built

| Cell | Primitive | Contents |
|---|---|---|
| npn_quad_u1 | npn_quad | cross-coupled npn13G2 pair, four units of Nx = 1 in A B / B A, guard ring |
| npn_quad_u2 | npn_quad | the same with units of Nx = 2 (first cut of the VCO core) |
| npn_quad_u3 | npn_quad | the same with units of Nx = 3 |
| npn_quad_u4 | npn_quad | the same with units of Nx = 4 |
| npn_octet_u2 | npn_quad | both VCO cores in one array, columns A B B A of units of Nx = 2, each core's collector bars side by side on the faces, guard ring |
| vco_tail_mirror | current_mirror | sg13_lv_nmos 1 to 160 mirror, 2.5 µm / 0.5 µm fingers, reference at the centre of 23 rows of seven units |
| nmos_switch_7u, nmos_switch_min, pmos_switch_36u | mos_switch | one switch device of 7 µm, 0.15 µm (NMOS) and 36 µm (PMOS, the VCO's mode switch) at L = 0.13 µm |
| ota_input_pair | cc_pair | sg13_lv_nmos pair, 32 µm / 2 µm per device, A B B A over B A A B |
| ota_load_pair, nmos_pair_min | cc_pair | PMOS pair of 16 µm / 2 µm per device, and a minimum-width NMOS pair |
| pmos_interdigitated_4u, nmos_interdigitated_1u, nmos_interdigitated_min | interdigitated_pair | A B A B pairs |
| nmos_mirror_1to4, nmos_mirror_min | current_mirror | a 1 to 4 mirror and a minimum-width 2 to 4 mirror |
| vco_bank | switched_capacitor | one core's 2-bit bank (b0 one unit, b1 two), plate-switch-plate units of 6.3 µm plates and a 36 µm switch, one rppd segment of 3.3 kΩ on each channel node, one column without dummies with each unit's switch and resistors under its plates |
| vco_mode_capacitor | switched_capacitor | half of the mode capacitor Cs, two units of 11.2 µm plates and a 176 µm switch, switched by band between one pair of collectors, one rppd segment of 1 kΩ on each channel node, without dummies, switches and resistors under the plates |
| vco_varactor | varactor | one core's varactor, both sg13_lv_nmos pairs of 13 µm / 0.5 µm in common centroid, four 18 µm cap_cmim couplings over them and four five-segment rppd bias strings, guard ring |
| vco_tail_capacitor, cap_array_2bit | cap_array | the 2 pF tail capacitor, and a 1 + 2 unit array of two nets |
| rppd_bias_8u, rppd_series_4x10u, rppd_parallel_min | rppd_string | rppd strings with end dummies in a substrate ring |
| inductor_loop_kit, inductor_loop_inner, inductor_loop_outer | inductor_loop | one-turn inductor2 loops, one at the kit's geometry and keep-out of 30 µm, the schematic's inner loop L1 (70.5 pH with its 6 µm leads at w = 5.5 µm, two in parallel per inner segment) and its outer loop Lh (37.4 pH with its 6 µm leads, the kit's geometry again), these two drawn 5 µm inside their markers, with their own extracted netlists |
| vco_tank | vco_tank | the ten loops of the dual-path inductor at a keep-out of 5 µm, each with its TopMetal2 feed and return pair drawn straight on from its leads to a 90 µm x 120 µm core box (20 µm on the inner loops, 10 µm on the outer loops), every wire end a port, with its own extracted netlist |

The cells are listed in `cells.toml`, with the devices that the centroid test holds to a common centroid. `amitilekit build` writes `build/gds/CELL.gds` and `build/spice/CELL.spice`. A missing or bad parameter stops the build with a message that names it, and no file is written. `amitilekit check centroid --all build/gds` reads each generated array's GDS and fails where the area-weighted centroids of the matched devices differ by more than one 5 nm grid step along either axis, or where fewer dummies are found than the entry requires. A MOS array's units are its gates, and an interdigitated pair is held along its fingers only. `amitilekit check guard-ring --all build/gds` fails where a MOS gate or an HBT lies outside a closed ring of ties (Activ with contacts under Metal1, with a tie's implant). Every MOS array has end dummies with every terminal on the supply and sits inside a substrate ring (NMOS) or an n-well ring (PMOS). The MOS primitives are described in `doc/mos_primitives.rst`, the capacitor and resistor primitives in `doc/passives.rst`, and the inductor loops, their model (`models/inductor.lib`) the ten-loop AC bench (`benches/inductor_ac.sp`, run by `make check-inductor`) and the coupling study between the tank's loops (`scripts/loop_coupling.py`, run by `make check-coupling`) in `doc/inductor.rst`. `amitilekit floorplan`, which `make` runs, writes the VCO floorplan to `build/gds/vco_floorplan.gds`, the tank with the quads, the mode switches, the tail mirror and outlines for the arrays not drawn yet, and its wire table to `build/vco_floorplan/wires.csv`. `make floorplan-image` redraws its picture in `doc/vco.rst`. The VCO schematic (`sch/vco.spice`), its bands, startup and bandswitch benches, which `signoff run` judges at tt, slow_hot and fast_cold, and `make vco-units` (the capacitance of its switched and tuned parts) are described in `doc/vco.rst`. A cell marked passive in `cells.toml` must hold no active device, which the guard-ring check confirms.

## Build time

`make bench-build` times `amitilekit build` of every catalogue cell against KLayout drawing the first-cut quad's four npn13G2 (Nx = 2) through the kit's PCells, each as one process, 15 runs each. In the run of 2026-12-22 on an 8-core machine, the build of the four quads took a median of 5.6 ms and the PCell run 2176 ms, a ratio of 0.0026. KLayout's start-up with the kit and an empty script took 2067 ms of that. Against the remaining 110 ms the ratio is 0.051, a figure that moves by a factor of two or more between runs because it is the difference of two noisy medians (an earlier run, with two quads in the catalogue, gave 0.032).

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | `tech`, `geometry`, `layout`, `netlist`, `devices/`, `primitives/` (one file per primitive), `blocks/`, `checks/`, the catalogue and the command |
| `cells.toml` | the generated cells and their parameters |
| `scripts/` | the KLayout merge script, the build benchmark, the checks of the inductor and capacitor benches, the coupling study, the floorplan rendering, the figures of the VCO benches (`vco_post.py`), the feed study, the hand study of tank floorplans (`tank_candidates.py`) with the partial inductance of the tank's ring (`partial_inductance.py`), and the mode unit's sweep (`vco_mode_levers.py`) |
| `signoff/` | `vco.toml`, `ota.toml`, the locked limits copies, `pending` |
| `doc/` | design descriptions, the datasheets of the primitives and the inductor, and the design review |
| `sch/` | the VCO block schematic, written apart from the generator |
| `models/`, `benches/` | the inductor2 model, the ngspice benches and the coupling study deck |
| `tests/` | integration tests, `cases/` (inputs written here), `fixtures/`, `faults/` |
