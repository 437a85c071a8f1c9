* Nuncal calibration DAC sources: seven bits, the fixed quarter unit and the pedestal, all on VBL
.subckt caldac CB0 CB1 CB2 CB3 CB4 CB5 CB6 OUTN TRIMN VBL VDDD VSS

* bits 2 to 6: 1, 2, 4, 8 and 16 LSB unit cells
* the same cell as the LSB array, so the calDAC step tracks I_u over corners
XC2_1 CB2 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC3_1 CB3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC3_2 CB3 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC4_1 CB4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC4_2 CB4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC4_3 CB4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC4_4 CB4 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_1 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_2 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_3 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_4 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_5 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_6 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_7 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC5_8 CB5 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_1 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_2 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_3 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_4 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_5 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_6 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_7 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_8 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_9 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_10 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_11 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_12 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_13 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_14 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_15 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC6_16 CB6 VBL VSS VSS sg13_lv_nmos w=0.9u l=18u

* bit 1 (0.5 I_u) and bit 0 (0.25 I_u): series stacks of the unit cell
* Stacking keeps the device and its Vov, so the half-code carry matches to about 0.06 I_u
XC1_1 CB1 VBL C1M VSS sg13_lv_nmos w=0.9u l=18u
XC1_2 C1M VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XC0_1 CB0 VBL C0A VSS sg13_lv_nmos w=0.9u l=18u
XC0_2 C0A VBL C0B VSS sg13_lv_nmos w=0.9u l=18u
XC0_3 C0B VBL C0C VSS sg13_lv_nmos w=0.9u l=18u
XC0_4 C0C VBL VSS VSS sg13_lv_nmos w=0.9u l=18u

* fixed quarter unit, always into OUTN
* It centres the calDAC so that word 64 gives zero differential current
XQ_1 CQ VBL CQA VSS sg13_lv_nmos w=0.9u l=18u
XQ_2 CQA VBL CQB VSS sg13_lv_nmos w=0.9u l=18u
XQ_3 CQB VBL CQC VSS sg13_lv_nmos w=0.9u l=18u
XQ_4 CQC VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
* minimum width; at 0.5 uA its source sits a little low, which the stack does not notice
XSQ OUTN VDDD CQ VSS sg13_lv_nmos w=0.15u l=0.13u

* pedestal, 16 unit cells, always into TRIMN
* It centres the one-sided trim search at word 64. Sixteen instances, so that each cell draws
* its own mismatch; the carry term carries the pedestal's error into every carry step.
XPD_1 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_2 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_3 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_4 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_5 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_6 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_7 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_8 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_9 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_10 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_11 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_12 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_13 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_14 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_15 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
XPD_16 CPD VBL VSS VSS sg13_lv_nmos w=0.9u l=18u
* w=4u: 16 cells at the unit switches' current density
XSPD TRIMN VDDD CPD VSS sg13_lv_nmos w=4u l=0.13u
.ends caldac
