* vco: triple-band class-B VCO with a dual-path inductor

* a routed topmetal2 tank segment: partial self-inductance of a straight bar,
* "Inductance Calculations" (Grover), with the loop's resistance and capacitance terms
.subckt tank_wire A B sub l=10u w=4u freq=28g
.param pi = {4*atan(1)}
.param thickness = 3u
.param sheet_resistance = 11m
.param inductance = {2e-7*l*(ln(2*l/(w + thickness)) + 0.5 + 0.2235*(w + thickness)/l)}
.param skin_depth = {sqrt(sheet_resistance*thickness/(pi*freq*4e-7*pi))}
.param core = {max(w - 2*skin_depth, 0)*max(thickness - 2*skin_depth, 0)}
.param resistance = {sheet_resistance*l/w*w*thickness/(w*thickness - core)}
.param height = 11.23u
.param permittivity = {4.11*8.854e-12}
.param capacitance = {permittivity*(1.15*w/height + 2.80*pwr(thickness/height, 0.222))*l}
Lwire A mid {inductance}
Rwire mid B {resistance} tc1=3.8m
Ca A sub {capacitance/2}
Cb B sub {capacitance/2}
.ends tank_wire

* pmos between two collectors, which sit at vdd; a gate at vss turns it fully on
.subckt vco_mode_switch p n g vdd
XM p g n vdd sg13_lv_pmos w=32u l=0.13u ng=8
.ends vco_mode_switch

* one switched unit of the bank: plate, switch, plate with the channel held at vss through rppd
.subckt vco_bank_unit p n g vss
XCp p sp cap_cmim w=6.3u l=6.3u
XCn n sn cap_cmim w=6.3u l=6.3u
XM sp g sn vss sg13_lv_nmos w=48u l=0.13u ng=12
XRp1 sp vss vss rppd w=0.5u l=6.39u
XRn1 sn vss vss rppd w=0.5u l=6.39u
.ends vco_bank_unit

* one unit of the mode capacitor, its channel held at vss through 1 kohm so that it settles within a band change
.subckt vco_mode_unit p n g vss
XCp p sp cap_cmim w=11.4u l=11.4u
XCn n sn cap_cmim w=11.4u l=11.4u
XM sp g sn vss sg13_lv_nmos w=176u l=0.13u ng=44
XRp1 sp vss vss rppd w=0.5u l=1.92u
XRn1 sn vss vss rppd w=0.5u l=1.92u
.ends vco_mode_unit

* varactor pairs: gates on the tank with the channel at vtp, channels on the tank with the gate at vtn
.subckt vco_varactor p n vtp vtn vdd vss
XCgp p gp cap_cmim w=18u l=18u
XCgn n gn cap_cmim w=18u l=18u
XMgp vtp gp vtp vss sg13_lv_nmos w=13u l=0.5u ng=13
XMgn vtp gn vtp vss sg13_lv_nmos w=13u l=0.5u ng=13
XRgp1 gp rgp1 vss rppd w=0.5u l=6.39u
XRgp2 rgp1 rgp2 vss rppd w=0.5u l=6.39u
XRgp3 rgp2 rgp3 vss rppd w=0.5u l=6.39u
XRgp4 rgp3 rgp4 vss rppd w=0.5u l=6.39u
XRgp5 rgp4 vdd vss rppd w=0.5u l=6.39u
XRgn1 gn rgn1 vss rppd w=0.5u l=6.39u
XRgn2 rgn1 rgn2 vss rppd w=0.5u l=6.39u
XRgn3 rgn2 rgn3 vss rppd w=0.5u l=6.39u
XRgn4 rgn3 rgn4 vss rppd w=0.5u l=6.39u
XRgn5 rgn4 vdd vss rppd w=0.5u l=6.39u
XCcp p cp cap_cmim w=18u l=18u
XCcn n cn cap_cmim w=18u l=18u
XMcp cp vtn cp vss sg13_lv_nmos w=13u l=0.5u ng=13
XMcn cn vtn cn vss sg13_lv_nmos w=13u l=0.5u ng=13
XRcp1 cp rcp1 vss rppd w=0.5u l=6.39u
XRcp2 rcp1 rcp2 vss rppd w=0.5u l=6.39u
XRcp3 rcp2 rcp3 vss rppd w=0.5u l=6.39u
XRcp4 rcp3 rcp4 vss rppd w=0.5u l=6.39u
XRcp5 rcp4 vss vss rppd w=0.5u l=6.39u
XRcn1 cn rcn1 vss rppd w=0.5u l=6.39u
XRcn2 rcn1 rcn2 vss rppd w=0.5u l=6.39u
XRcn3 rcn2 rcn3 vss rppd w=0.5u l=6.39u
XRcn4 rcn3 rcn4 vss rppd w=0.5u l=6.39u
XRcn5 rcn4 vss vss rppd w=0.5u l=6.39u
.ends vco_varactor

.subckt vco vdd vss ibias en mode mode_n band b0 b1 vtp vtn outp outn

* core A (collectors outp and outn) and core B (bp and bn), one emitter node
XQA1_1 outp outn e vss npn13G2 Nx=2
XQA1_2 outp outn e vss npn13G2 Nx=2
XQA2_1 outn outp e vss npn13G2 Nx=2
XQA2_2 outn outp e vss npn13G2 Nx=2
XQB1_1 bp bn e vss npn13G2 Nx=2
XQB1_2 bp bn e vss npn13G2 Nx=2
XQB2_1 bn bp e vss npn13G2 Nx=2
XQB2_2 bn bp e vss npn13G2 Nx=2

* tail: 1 to 160 mirror, enable switch in series, 2 pF to vss
XMref ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XMtail tail ibias vss vss sg13_lv_nmos w=800u l=0.5u ng=160
XMen e en tail vss sg13_lv_nmos w=160u l=0.13u ng=16
XCe1 e vss cap_cmim w=13u l=13u
XCe2 e vss cap_cmim w=13u l=13u
XCe3 e vss cap_cmim w=13u l=13u
XCe4 e vss cap_cmim w=13u l=13u
XCe5 e vss cap_cmim w=13u l=13u
XCe6 e vss cap_cmim w=13u l=13u
XCe7 e vss cap_cmim w=13u l=13u
XCe8 e vss cap_cmim w=13u l=13u

* dual-path inductor: each inner segment is two loops in parallel, with the routed segments between them
XWap outp lap vss tank_wire l=10u w=4u
XWbp bp lbp vss tank_wire l=10u w=4u
XWan outn lan vss tank_wire l=10u w=4u
XWbn bn lbn vss tank_wire l=10u w=4u
XLap_1 lap xap vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XLap_2 lap xap vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XLbp_1 lbp xbp vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XLbp_2 lbp xbp vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XLan_1 lan xan vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XLan_2 lan xan vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XLbn_1 lbn xbn vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XLbn_2 lbn xbn vss inductor2 w=5.5u s=2.1u d=31.7u nr_r=1
XWxap xap x1 vss tank_wire l=10u w=4u
XWxbp xbp x1 vss tank_wire l=10u w=4u
XWxan xan x2 vss tank_wire l=10u w=4u
XWxbn xbn x2 vss tank_wire l=10u w=4u
XWx1 x1 lo1 vss tank_wire l=10u w=4u
XWx2 x2 lo2 vss tank_wire l=10u w=4u
XLo1 lo1 vo1 vss inductor2 w=2u s=2.1u d=15.48u nr_r=1
XLo2 vo2 lo2 vss inductor2 w=2u s=2.1u d=15.48u nr_r=1
XWv1 vo1 vdd vss tank_wire l=10u w=4u
XWv2 vdd vo2 vss tank_wire l=10u w=4u

* mode switches: even pair joins like collectors, odd pair crosses; each pmos is on with its gate low
XSe1 outp bp mode vdd vco_mode_switch
XSe2 outn bn mode vdd vco_mode_switch
XSo1 outp bn mode_n vdd vco_mode_switch
XSo2 outn bp mode_n vdd vco_mode_switch

* mode capacitor, loaded in the odd mode only
XCsp1 outp bp band vss vco_mode_unit
XCsp2 outp bp band vss vco_mode_unit
XCsn1 outn bn band vss vco_mode_unit
XCsn2 outn bn band vss vco_mode_unit

* bank, b0 one unit and b1 two units on each core
XBA0 outp outn b0 vss vco_bank_unit
XBA1_1 outp outn b1 vss vco_bank_unit
XBA1_2 outp outn b1 vss vco_bank_unit
XBB0 bp bn b0 vss vco_bank_unit
XBB1_1 bp bn b1 vss vco_bank_unit
XBB1_2 bp bn b1 vss vco_bank_unit

* varactors on each core
XVA outp outn vtp vtn vdd vss vco_varactor
XVB bp bn vtp vtn vdd vss vco_varactor
.ends vco
