.subckt inductor2 LA LB sub w=2u s=2.1u d=15.48u nr_r=1 freq=28g substrate_cap=1

* current-sheet expression for an octagon, coefficients from Table II of
* "Simple Accurate Expressions for Planar Spiral Inductances"
.param pi = {4*atan(1)}
.param outer_diameter = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param mean_diameter = {(d + outer_diameter)/2}
.param fill_ratio = {(outer_diameter - d)/(outer_diameter + d)}
.param inductance = {4e-7*pi*nr_r*nr_r*mean_diameter*1.07/2*(ln(2.29/fill_ratio) + 0.19*fill_ratio*fill_ratio)}

* topmetal2, "SG13G2 Process Specification" sections 2.13 and 2.16
.param sheet_resistance = 11m
.param thickness = 3u
.param ring = {8*(sqrt(2) - 1)*nr_r*mean_diameter}
.param lead = 30u

* skin effect, current in a shell one skin depth deep around the section
.param skin_depth = {sqrt(sheet_resistance*thickness/(pi*freq*4e-7*pi))}
.param core = {max(w - 2*skin_depth, 0)*max(thickness - 2*skin_depth, 0)}
.param skin_factor = {w*thickness/(w*thickness - core)}
.param resistance = {sheet_resistance*(ring + 2*lead)/w*skin_factor}

* capacitance to the substrate, area and fringe, from "Simple Formulas for
* Two- and Three-Dimensional Capacitances" with the stack of sections 2.16 and 2.17
* the two leads run s apart and are counted as one strip of width 2w + s
.param height = 11.23u
.param permittivity = {4.11*8.854e-12}
.param fringe = {2.80*pwr(thickness/height, 0.222)}
.param ring_capacitance = {permittivity*(1.15*w/height + fringe)*ring}
.param lead_capacitance = {permittivity*(1.15*(2*w + s)/height + fringe)*lead}
.param substrate_capacitance = {substrate_cap*(ring_capacitance + lead_capacitance)}

Lturn LA turn {inductance}
Rturn turn LB {resistance} tc1=3.8m
Ca LA sub {substrate_capacitance/2}
Cb LB sub {substrate_capacitance/2}
.ends inductor2
