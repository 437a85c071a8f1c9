* Nuncal analog top: bias, array, calibration DAC, switch row and trim comparator
* Logic inputs arrive buffered at VDDD level; MSB unit i is MSB_Di, MSB_Ti
.subckt nuncal_core OUTP OUTN IREF CLK
+ MSB_D1 MSB_D2 MSB_D3 MSB_D4 MSB_D5 MSB_D6 MSB_D7 MSB_D8 MSB_D9 MSB_D10 MSB_D11 MSB_D12 MSB_D13 MSB_D14 MSB_D15
+ MSB_T1 MSB_T2 MSB_T3 MSB_T4 MSB_T5 MSB_T6 MSB_T7 MSB_T8 MSB_T9 MSB_T10 MSB_T11 MSB_T12 MSB_T13 MSB_T14 MSB_T15
+ LSB_D0 LSB_D1 LSB_D2 LSB_D3 LSB_D4 LSB_D5 LSB_T
+ CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5 CAL_D6
+ CAL_T0 CAL_T1 CAL_T2 CAL_T3 CAL_T4 CAL_T5 CAL_T6
+ CMP_EN CMP_CHOP CMP_OUT VDDA VDDD VSS

* bias and sources
XBIAS IREF VBM VBL VBT VDDA VSS bias
XARRAY CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15 CL0 CL1 CL2 CL3 CL4 CL5 TRIMN VBM VBL VDDD VSS array
XCALDAC CB0 CB1 CB2 CB3 CB4 CB5 CB6 OUTN TRIMN VBL VDDD VSS caldac

* switch row: clock buffer, trunks, the 28 switch cells and the output buses
XROW OUTP OUTN TRIMP TRIMN
+ CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15
+ CL0 CL1 CL2 CL3 CL4 CL5 CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ MSB_D1 MSB_D2 MSB_D3 MSB_D4 MSB_D5 MSB_D6 MSB_D7 MSB_D8 MSB_D9 MSB_D10 MSB_D11 MSB_D12 MSB_D13 MSB_D14 MSB_D15
+ MSB_T1 MSB_T2 MSB_T3 MSB_T4 MSB_T5 MSB_T6 MSB_T7 MSB_T8 MSB_T9 MSB_T10 MSB_T11 MSB_T12 MSB_T13 MSB_T14 MSB_T15
+ LSB_D0 LSB_D1 LSB_D2 LSB_D3 LSB_D4 LSB_D5 LSB_T
+ CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5 CAL_D6
+ CAL_T0 CAL_T1 CAL_T2 CAL_T3 CAL_T4 CAL_T5 CAL_T6
+ CLK CMP_EN STROBE VDDD VSS switch_row

* trim comparator
XCMP TRIMP TRIMN CMP_OUT CMP_EN CMP_CHOP STROBE VBT VDDA VDDD VSS comparator

* estimated wire loads
* The switch row's extraction carries the output and trim buses along the row and the driver
* clock trunks. What is left are the routes from the row's ends to the output pins (about
* 100 um), to the comparator's inputs (about 100 um) and from the clock buffer to the
* comparator's strobe, at roughly 0.2 fF/um with neighbours. VBM and VBL are wired inside the
* drawn array, whose extraction carries them.
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
CWTP TRIMP VSS 20f
CWTN TRIMN VSS 20f
CWST STROBE VSS 20f

* array and calibration DAC to the switch row
* The switch row runs along the array's top edge, one cell per 6.9 um: MSB units 1 to 15 from
* the left, then LSB bits 0 to 5, then calibration DAC bits 0 to 6. Each route rises 10 um
* from its port on the edge (CM at x = 28.3 um and up, CL at 129.1 um and up, the calibration
* DAC at the right edge, 194 um) and runs across to its cell, at 0.2 fF/um.
CWCM1 CM1 VSS 7.0f
CWCM2 CM2 VSS 5.7f
CWCM3 CM3 VSS 4.4f
CWCM4 CM4 VSS 3.1f
CWCM5 CM5 VSS 2.1f
CWCM6 CM6 VSS 3.4f
CWCM7 CM7 VSS 4.7f
CWCM8 CM8 VSS 6.0f
CWCM9 CM9 VSS 7.3f
CWCM10 CM10 VSS 8.5f
CWCM11 CM11 VSS 9.8f
CWCM12 CM12 VSS 11.1f
CWCM13 CM13 VSS 12.4f
CWCM14 CM14 VSS 13.7f
CWCM15 CM15 VSS 14.9f
CWCL0 CL0 VSS 6.4f
CWCL1 CL1 VSS 5.2f
CWCL2 CL2 VSS 3.9f
CWCL3 CL3 VSS 2.6f
CWCL4 CL4 VSS 2.7f
CWCL5 CL5 VSS 4.0f
CWCB0 CB0 VSS 11.1f
CWCB1 CB1 VSS 9.8f
CWCB2 CB2 VSS 8.4f
CWCB3 CB3 VSS 7.0f
CWCB4 CB4 VSS 5.6f
CWCB5 CB5 VSS 4.2f
CWCB6 CB6 VSS 2.9f
.ends nuncal_core
