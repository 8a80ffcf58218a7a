* ==================================================================================================
* odd_inverters.spice
* npath_mixer with one inverter after each NOR
* ==================================================================================================
* Deliberate test case (review R13): each chain's NOR drives its gate through one inverter, so
* PD high holds both switch gates high. The pd bench must fail.

* npath_mixer: two-path passive mixer, LO chains, split baseband banks and bias resistors

* switch_pair_mixer: two sg13_lv_nmos switches sharing COM, 4 fingers of 4.2 x 0.13 um each, pairs of fingers in A B B A order with dummies between pairs of one switch and at both ends, in a ptap ring
.subckt switch_pair_mixer COM OUT1 OUT2 G1 G2 B
XM1 OUT1 G1 COM B sg13_lv_nmos w=16.8u l=0.13u ng=4 m=1
XM2 OUT2 G2 COM B sg13_lv_nmos w=16.8u l=0.13u ng=4 m=1
XMD COM B B B sg13_lv_nmos w=8.4u l=0.13u ng=2 m=1
XMC COM COM COM B sg13_lv_nmos w=4.2u l=0.13u ng=1 m=1
.ends switch_pair_mixer

* lo_buffer_typ: two gated LO buffer chains, PD inverter, NAND2 with PD, NOR2 with the other chain's gate, 2 inverters tapered by 3 to 2.4 um (NMOS), in ptap and ntap rings
.subckt lo_buffer_typ LOP LON PD G1 G2 VDD VSS
XMN1_pd pdb_1 PD VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMP1_pd pdb_1 PD VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMN1_nand_lo a_1 LOP mid_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1_nand_lo a_1 LOP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1_nand_pd mid_1 pdb_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1_nand_pd a_1 pdb_1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1_nor_in b_1 a_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1_nor_in pm_1 a_1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN1_nor_fb b_1 G2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1_nor_fb b_1 G2 pm_1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN1_inv1 G1 b_1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMP1_inv1 G1 b_1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMN2_pd pdb_2 PD VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMP2_pd pdb_2 PD VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMN2_nand_lo a_2 LON mid_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2_nand_lo a_2 LON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2_nand_pd mid_2 pdb_2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2_nand_pd a_2 pdb_2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2_nor_in b_2 a_2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2_nor_in pm_2 a_2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN2_nor_fb b_2 G1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2_nor_fb b_2 G1 pm_2 VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN2_inv1 G2 b_2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMP2_inv1 G2 b_2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
.ends lo_buffer_typ

.subckt npath_mixer RF BBP BBN LOP LON PD VDD VSS
* switches and LO chains
Xswitch RF BBP BBN g1 g2 VSS switch_pair_mixer
Xlo LOP LON PD g1 g2 VDD VSS lo_buffer_typ

* banks to VSS
XCP0 BBP VSS cap_cmim w=60.47u l=60.47u
XCN0 BBN VSS cap_cmim w=60.47u l=60.47u
XCP1 BBP VSS cap_cmim w=60.47u l=60.47u
XCN1 BBN VSS cap_cmim w=60.47u l=60.47u
XCP2 BBP VSS cap_cmim w=60.47u l=60.47u
XCN2 BBN VSS cap_cmim w=60.47u l=60.47u
XCP3 BBP VSS cap_cmim w=60.47u l=60.47u
XCN3 BBN VSS cap_cmim w=60.47u l=60.47u
XCP4 BBP VSS cap_cmim w=60.47u l=60.47u
XCN4 BBN VSS cap_cmim w=60.47u l=60.47u
XCP5 BBP VSS cap_cmim w=60.47u l=60.47u
XCN5 BBN VSS cap_cmim w=60.47u l=60.47u

* bank between the nodes, top plates alternating
XCD0 BBP BBN cap_cmim w=60.47u l=60.47u
XCD1 BBN BBP cap_cmim w=60.47u l=60.47u
XCD2 BBP BBN cap_cmim w=60.47u l=60.47u
XCD3 BBN BBP cap_cmim w=60.47u l=60.47u
XCD4 BBP BBN cap_cmim w=60.47u l=60.47u
XCD5 BBN BBP cap_cmim w=60.47u l=60.47u

* bias resistors
XRP BBP VSS VSS rppd w=0.5u l=135u
XRN BBN VSS VSS rppd w=0.5u l=135u
.ends npath_mixer
