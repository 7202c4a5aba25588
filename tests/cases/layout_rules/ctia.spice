* Written by make layouts as build/netlist/ctia.spice, ota_folded_cascode.spice, cap_array_ctia.spice, cmos_switch_com.spice and cmos_switch_sel.spice, joined in that order by cat
* ctia: schematic written by manhattan.netlist
.subckt ctia in out vref vbn vbp vcn vcp pos_int pos_int_b neg_int neg_int_b sel1 sel1_b sel2 sel2_b vdd vss
XOTA vref in out vbn vbp vcn vcp vdd vss ota_folded_cascode
XCAP t1 t2 a b vss cap_array_ctia
XSW1 a in pos_int pos_int_b vdd vss cmos_switch_com
XSW2 b in neg_int neg_int_b vdd vss cmos_switch_com
XSW3 out a neg_int neg_int_b vdd vss cmos_switch_com
XSW4 out b pos_int pos_int_b vdd vss cmos_switch_com
XSW5 b t1 sel1 sel1_b vdd vss cmos_switch_sel
XSW6 a t2 sel2 sel2_b vdd vss cmos_switch_sel
.ends ctia
* ota_folded_cascode: schematic written by manhattan.netlist
.subckt ota_folded_cascode inp inn out vbn vbp vcn vcp vdd vss
XMT tail vbn vss vss sg13_lv_nmos w=0.9u l=2u ng=3 m=1
XMTDL tail vss tail vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XMTDR vss vss vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XPMA x1 inp tail vss sg13_lv_nmos w=14.96u l=2u ng=8 m=1
XPMB x2 inn tail vss sg13_lv_nmos w=14.96u l=2u ng=8 m=1
XPMDL x1 vss x1 vss sg13_lv_nmos w=1.87u l=2u ng=1 m=1
XPMDR x1 vss x1 vss sg13_lv_nmos w=1.87u l=2u ng=1 m=1
XPMDBL x2 vss x2 vss sg13_lv_nmos w=1.87u l=2u ng=1 m=1
XPMDBR x2 vss x2 vss sg13_lv_nmos w=1.87u l=2u ng=1 m=1
XMF1 x1 vbp vdd vdd sg13_lv_pmos w=12.6u l=3u ng=7 m=1
XMF2 x2 vbp vdd vdd sg13_lv_pmos w=12.6u l=3u ng=7 m=1
XMFD0L vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=3u ng=1 m=1
XMFD0R vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=3u ng=1 m=1
XMFD1L vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=3u ng=1 m=1
XMFD1R vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=3u ng=1 m=1
XMFD2L x1 vdd x1 vdd sg13_lv_pmos w=1.8u l=3u ng=1 m=1
XMFD2R x2 vdd x2 vdd sg13_lv_pmos w=1.8u l=3u ng=1 m=1
XMC1 y1 vcp x1 vdd sg13_lv_pmos w=2.36u l=1u ng=2 m=1
XMC2 out vcp x2 vdd sg13_lv_pmos w=2.36u l=1u ng=2 m=1
XMCD1L y1 vdd y1 vdd sg13_lv_pmos w=1.18u l=1u ng=1 m=1
XMCD1R y1 vdd y1 vdd sg13_lv_pmos w=1.18u l=1u ng=1 m=1
XMCD2L out vdd out vdd sg13_lv_pmos w=1.18u l=1u ng=1 m=1
XMCD2R out vdd out vdd sg13_lv_pmos w=1.18u l=1u ng=1 m=1
XNM1 mirror_z1 y1 vss vss sg13_lv_nmos w=0.84u l=6u ng=1 m=1
XNM2 mirror_z2 y1 vss vss sg13_lv_nmos w=0.84u l=6u ng=1 m=1
XNM3 y1 vcn mirror_z1 vss sg13_lv_nmos w=1.32u l=2u ng=2 m=1
XNM4 out vcn mirror_z2 vss sg13_lv_nmos w=1.32u l=2u ng=2 m=1
XNMDML mirror_z1 vss mirror_z1 vss sg13_lv_nmos w=0.84u l=6u ng=1 m=1
XNMDMR mirror_z2 vss mirror_z2 vss sg13_lv_nmos w=0.84u l=6u ng=1 m=1
XNMDCIL y1 vss y1 vss sg13_lv_nmos w=0.66u l=2u ng=1 m=1
XNMDCIR y1 vss y1 vss sg13_lv_nmos w=0.66u l=2u ng=1 m=1
XNMDCOL out vss out vss sg13_lv_nmos w=0.66u l=2u ng=1 m=1
XNMDCOR out vss out vss sg13_lv_nmos w=0.66u l=2u ng=1 m=1
.ends ota_folded_cascode
* cap_array_ctia: schematic written by manhattan.netlist
.subckt cap_array_ctia t1 t2 b1 b2 vss
XC1_1 t1 b1 cap_cmim w=4.3u l=7.66u m=1
XC1_2 t1 b1 cap_cmim w=4.3u l=7.66u m=1
XC2_1 t2 b2 cap_cmim w=4.3u l=7.66u m=1
XC2_2 t2 b2 cap_cmim w=4.3u l=7.66u m=1
XC2_3 t2 b2 cap_cmim w=4.3u l=7.66u m=1
XC2_4 t2 b2 cap_cmim w=4.3u l=7.66u m=1
XC1_3 t1 b1 cap_cmim w=4.3u l=7.66u m=1
XC1_4 t1 b1 cap_cmim w=4.3u l=7.66u m=1
XCD_1 vss vss cap_cmim w=1.26u l=7.66u m=1
XCD_2 vss vss cap_cmim w=1.26u l=7.66u m=1
XCD_3 vss vss cap_cmim w=1.26u l=7.66u m=1
XCD_4 vss vss cap_cmim w=1.26u l=7.66u m=1
XCD_5 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_6 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_7 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_8 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_9 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_10 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_11 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_12 vss vss cap_cmim w=4.3u l=1.26u m=1
XCD_13 vss vss cap_cmim w=1.26u l=1.26u m=1
XCD_14 vss vss cap_cmim w=1.26u l=1.26u m=1
XCD_15 vss vss cap_cmim w=1.26u l=1.26u m=1
XCD_16 vss vss cap_cmim w=1.26u l=1.26u m=1
.ends cap_array_ctia
* cmos_switch_com: schematic written by manhattan.netlist
.subckt cmos_switch_com a b en en_b vdd vss
XMN b en a vss sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XMP b en_b a vdd sg13_lv_pmos w=1u l=0.13u ng=2 m=1
XMND b en_b b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPD b en b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends cmos_switch_com
* cmos_switch_sel: schematic written by manhattan.netlist
.subckt cmos_switch_sel a b en en_b vdd vss
XMN b en a vss sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XMP b en_b a vdd sg13_lv_pmos w=0.6u l=1u ng=2 m=1
XMND b en_b b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPD b en b vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1
.ends cmos_switch_sel
