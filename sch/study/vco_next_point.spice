* vco study: 4.5 um inner loops, 100 um mode unit and the planned lines of the next floorplan (vco document, Bench study of the next design point)

* pmos between two collectors, which sit at vdd; a gate at vss turns it fully on
.subckt vco_mode_switch p n g vdd
XM p g n vdd sg13_lv_pmos w=36u l=0.13u ng=12
.ends vco_mode_switch

* one switched unit of the bank: plate, switch, plate with the channel held at vss through rppd
.subckt vco_bank_unit p n g vss
XCp p sp cap_cmim w=7.25u l=7.25u
XCn n sn cap_cmim w=7.25u l=7.25u
XM sp g sn vss sg13_lv_nmos w=45u l=0.13u ng=10
XRp1 sp vss vss rppd w=0.5u l=6.39u
XRn1 sn vss vss rppd w=0.5u l=6.39u
.ends vco_bank_unit

* one unit of the mode capacitor, its channel held at vss through 1 kohm so that it settles within a band change
.subckt vco_mode_unit p n g vss
XCp p sp cap_cmim w=10u l=10u
XCn n sn cap_cmim w=10u l=10u
XM sp g sn vss sg13_lv_nmos w=100u l=0.13u ng=25
XRp1 sp vss vss rppd w=0.5u l=1.92u
XRn1 sn vss vss rppd w=0.5u l=1.92u
.ends vco_mode_unit

* varactor pairs: gates on the tank with the channel at vtp, channels on the tank with the gate at vtn
.subckt vco_varactor p n vtp vtn vdd vss
XCgp p gp cap_cmim w=22.8u l=22.8u
XCgn n gn cap_cmim w=22.8u l=22.8u
XMgp vtp gp vtp vss sg13_lv_nmos w=12u l=0.5u ng=12
XMgn vtp gn vtp vss sg13_lv_nmos w=12u l=0.5u ng=12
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
XCcp p cp cap_cmim w=22.8u l=22.8u
XCcn n cn cap_cmim w=22.8u l=22.8u
XMcp cp vtn cp vss sg13_lv_nmos w=12u l=0.5u ng=12
XMcn cn vtn cn vss sg13_lv_nmos w=12u l=0.5u ng=12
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

* dual-path inductor: each inner segment is two loops in parallel; every loop carries its
* line to the quads as wire_l, wire_w and wire_pitch at the next floorplan's estimated lengths,
* with the keep-out cut to 1 um so that every lead is 2 um
XLap_1 outp x1 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=56u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLap_2 outp x1 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=45u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLbp_1 bp x1 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=56u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLbp_2 bp x1 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=45u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLan_1 outn x2 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=56u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLan_2 outn x2 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=45u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLbn_1 bn x2 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=56u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLbn_2 bn x2 vss inductor2 w=4.5u s=2.1u d=26.85u nr_r=1 lead=2u wire_l=45u wire_w=4.5u wire_pitch=6.6u wire_stack=1
XLo1 x1 vdd vss inductor2 w=2u s=2.1u d=15.48u nr_r=1 lead=2u wire_l=29u wire_w=2u wire_pitch=4.1u wire_stack=1
XLo2 vdd x2 vss inductor2 w=2u s=2.1u d=15.48u nr_r=1 lead=2u wire_l=29u wire_w=2u wire_pitch=4.1u wire_stack=1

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
