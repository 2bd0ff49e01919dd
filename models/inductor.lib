.subckt inductor2 LA LB sub w=2u s=2.1u d=15.48u nr_r=1 freq=28g substrate_cap=1
+ lead=31u wire_l=0 wire_w=5u wire_pitch=7.1u wire_paths=1 wire_stack=1

* current-sheet expression for an octagon, coefficients from Table II of
* "Simple Accurate Expressions for Planar Spiral Inductances"
.param pi = {4*atan(1)}
.param outer_diameter = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param mean_diameter = {(d + outer_diameter)/2}
.param fill_ratio = {(outer_diameter - d)/(outer_diameter + d)}
.param turn_inductance = {4e-7*pi*nr_r*nr_r*mean_diameter*1.07/2*(ln(2.29/fill_ratio) + 0.19*fill_ratio*fill_ratio)}

* topmetal2, "SG13G2 Process Specification" sections 2.13 and 2.16.
* rsh_rppd comes from the kit's cornerRES.lib section, 234, 260 and 286 at
* res_bcs, res_typ and res_wcs, which maps onto RSTM2 7.5m, 11m and 14.5m.
.param sheet_resistance = {11m + (rsh_rppd - 260)*3.5m/26}
.param thickness = 3u
.param ring = {8*(sqrt(2) - 1)*nr_r*mean_diameter}

* partial inductance of a bar and of two parallel filaments, Grover,
* "Inductance Calculations". Lengths are held above zero so that no
* expression takes ln(0), and a factor of 0 or 1 removes a term of zero length.
.func bar_inductance(length, width) {2e-7*length*(ln(2*length/(width + thickness)) + 0.5 + 0.2235*(width + thickness)/length)}
.func filament_mutual(length, pitch) {2e-7*length*(ln(length/pitch + sqrt(1 + pwr(length/pitch, 2))) - sqrt(1 + pwr(pitch/length, 2)) + pitch/length)}
.func pair_inductance(length, width, pitch) {2*(bar_inductance(length, width) - filament_mutual(length, pitch))}

* lead pair, w wide at a pitch of w + s
.param lead_on = {lead > 0 ? 1 : 0}
.param lead_length = {max(lead, 1n)}
.param lead_inductance = {lead_on*pair_inductance(lead_length, w, w + s)}

* feed and return pair carried by this loop, wire_paths times, on topmetal2 alone
* (wire_stack=1) or on topmetal2 over topmetal1 joined by topvia2 along its length
* (wire_stack=2). a stacked conductor is taken as one bar 7.2u tall, which meets a sum
* over filaments of the two metals (3u and 2u, 2.8u apart) within 2 % from 20u to 70u.
* it runs on straight from the leads, so it adds what the pair gains from lead to
* lead + wire_l, which holds the mutual inductance between the lead and the wire.
.param stacked = {wire_stack > 1 ? 1 : 0}
.param wire_thickness = {stacked > 0 ? 7.2u : thickness}
.func tall_bar(length, width, height) {2e-7*length*(ln(2*length/(width + height)) + 0.5 + 0.2235*(width + height)/length)}
.func wire_pair(length, width, pitch) {2*(tall_bar(length, width, wire_thickness) - filament_mutual(length, pitch))}
.param wire_on = {wire_l > 0 ? 1 : 0}
.param wire_length = {max(wire_l, 1n)}
.param wire_inductance = {wire_on*wire_paths*(wire_pair(lead_on*lead_length + wire_length, wire_w, wire_pitch) - lead_on*wire_pair(lead_length, wire_w, wire_pitch))}
.param inductance = {turn_inductance + lead_inductance + wire_inductance}

* skin effect, current in a shell one skin depth deep around the section
.param skin_depth = {sqrt(sheet_resistance*thickness/(pi*freq*4e-7*pi))}
.func skin_factor(width) {width*thickness/(width*thickness - max(width - 2*skin_depth, 0)*max(thickness - 2*skin_depth, 0))}
.param loop_resistance = {sheet_resistance*(ring + 2*lead_on*lead_length)/w*skin_factor(w)}
* topmetal1 is 18m typical in the kit's interconnect table and is taken to follow
* topmetal2's res corner; a stacked wire's two metals are in parallel
.param tm1_sheet = {sheet_resistance*18/11}
.param tm1_thickness = 2u
.param tm1_skin_depth = {sqrt(tm1_sheet*tm1_thickness/(pi*freq*4e-7*pi))}
.func tm1_skin_factor(width) {width*tm1_thickness/(width*tm1_thickness - max(width - 2*tm1_skin_depth, 0)*max(tm1_thickness - 2*tm1_skin_depth, 0))}
.param tm2_wire_sheet = {sheet_resistance*skin_factor(wire_w)}
.param wire_sheet = {stacked > 0 ? 1/(1/tm2_wire_sheet + 1/(tm1_sheet*tm1_skin_factor(wire_w))) : tm2_wire_sheet}
.param wire_resistance = {wire_on*wire_paths*wire_sheet*2*wire_length/wire_w}
.param resistance = {loop_resistance + wire_resistance}

* capacitance to the substrate, area and fringe, from "Simple Formulas for
* Two- and Three-Dimensional Capacitances" with the stack of sections 2.16 and 2.17.
* the two leads run s apart and are counted as one strip of width 2w + s.
* the wire's capacitance belongs to the extraction of the drawn metal.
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
