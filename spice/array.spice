* Nuncal unit current-source array with its two bias replicas
* CM1..CM15 MSB unit common-source nodes, CL0..CL5 LSB bit nodes; dummy switched to TRIMN here
.subckt array CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15
+ CL0 CL1 CL2 CL3 CL4 CL5 TRIMN VBM VBL VDDD VSS

* MSB segments, 16 I_u each, four per unit
* w=4u l=5u: Vov near 0.3 V for gm/Id about 5, and 20 um^2 for about 0.5% sigma a segment,
* so a unit of four lands near 0.25%; l=5u keeps gds/Id close to the long LSB cell
XMS1_1 CM1 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS1_2 CM1 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS1_3 CM1 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS1_4 CM1 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS2_1 CM2 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS2_2 CM2 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS2_3 CM2 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS2_4 CM2 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS3_1 CM3 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS3_2 CM3 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS3_3 CM3 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS3_4 CM3 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS4_1 CM4 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS4_2 CM4 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS4_3 CM4 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS4_4 CM4 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS5_1 CM5 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS5_2 CM5 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS5_3 CM5 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS5_4 CM5 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS6_1 CM6 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS6_2 CM6 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS6_3 CM6 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS6_4 CM6 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS7_1 CM7 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS7_2 CM7 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS7_3 CM7 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS7_4 CM7 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS8_1 CM8 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS8_2 CM8 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS8_3 CM8 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS8_4 CM8 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS9_1 CM9 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS9_2 CM9 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS9_3 CM9 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS9_4 CM9 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS10_1 CM10 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS10_2 CM10 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS10_3 CM10 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS10_4 CM10 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS11_1 CM11 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS11_2 CM11 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS11_3 CM11 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS11_4 CM11 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS12_1 CM12 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS12_2 CM12 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS12_3 CM12 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS12_4 CM12 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS13_1 CM13 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS13_2 CM13 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS13_3 CM13 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS13_4 CM13 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS14_1 CM14 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS14_2 CM14 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS14_3 CM14 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS14_4 CM14 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS15_1 CM15 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS15_2 CM15 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS15_3 CM15 VBM VSS VSS sg13_lv_nmos w=4u l=5u
XMS15_4 CM15 VBM VSS VSS sg13_lv_nmos w=4u l=5u

* LSB unit cells, 1 I_u each; bit j has 2^j cells
* w=0.9u l=18u: the same Vov as a segment at 1/16 of its W/L; 16 um^2 gives about 0.7% sigma
* with the 4 nm width term, and keeps VBL's gate load low enough for a 100 ns settle
XL0_1 CL0 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL1_1 CL1 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL1_2 CL1 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL2_1 CL2 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL2_2 CL2 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL2_3 CL2 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL2_4 CL2 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_1 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_2 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_3 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_4 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_5 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_6 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_7 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL3_8 CL3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_1 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_2 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_3 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_4 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_5 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_6 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_7 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_8 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_9 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_10 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_11 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_12 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_13 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_14 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_15 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL4_16 CL4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_1 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_2 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_3 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_4 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_5 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_6 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_7 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_8 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_9 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_10 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_11 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_12 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_13 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_14 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_15 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_16 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_17 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_18 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_19 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_20 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_21 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_22 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_23 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_24 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_25 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_26 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_27 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_28 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_29 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_30 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_31 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XL5_32 CL5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u

* dummy cell, static into TRIMN in both modes
XLD CDUM VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
* w=0.25u: same current density as the unit switches, so its source sits at their level
XSD TRIMN VDDD CDUM VSS sg13_lv_nmos w=0.25u l=0.13u

* VBM replica, 12 segments as one diode
* The always-on switch inside the loop holds the replica drains at VDDD - Vgs_sw, as the
* units' switches do, so the replica follows the units' Vds over supply; w=48u is 3 units' switch.
XRM1 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM2 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM3 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM4 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM5 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM6 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM7 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM8 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM9 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM10 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM11 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRM12 YM VBM VSS VSS sg13_lv_nmos w=4u l=5u
XRMS VBM VDDD YM VSS sg13_lv_nmos w=48u l=0.13u

* VBL replica, 32 cells as one diode, with its switch at 32 cells' density
XRL1 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL2 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL3 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL4 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL5 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL6 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL7 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL8 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL9 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL10 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL11 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL12 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL13 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL14 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL15 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL16 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL17 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL18 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL19 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL20 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL21 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL22 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL23 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL24 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL25 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL26 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL27 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL28 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL29 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL30 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL31 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRL32 YL VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XRLS VBL VDDD YL VSS sg13_lv_nmos w=8u l=0.13u
.ends array
