* Nuncal switch row: the 28 switch cells, the driver clock buffer with its trunks, and the output buses
* Cells sit along the array's top edge in the order of its ports: MSB units 1 to 15, LSB bits
* 0 to 5, then calibration DAC bits 0 to 6
.include switch_cell.spice
.include clock_buffer.spice

.subckt switch_row OUTP OUTN TRIMP TRIMN
+ CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15
+ CL0 CL1 CL2 CL3 CL4 CL5 CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ MSB_D1 MSB_D2 MSB_D3 MSB_D4 MSB_D5 MSB_D6 MSB_D7 MSB_D8 MSB_D9 MSB_D10 MSB_D11 MSB_D12 MSB_D13 MSB_D14 MSB_D15
+ MSB_T1 MSB_T2 MSB_T3 MSB_T4 MSB_T5 MSB_T6 MSB_T7 MSB_T8 MSB_T9 MSB_T10 MSB_T11 MSB_T12 MSB_T13 MSB_T14 MSB_T15
+ LSB_D0 LSB_D1 LSB_D2 LSB_D3 LSB_D4 LSB_D5 LSB_T
+ CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5 CAL_D6
+ CAL_T0 CAL_T1 CAL_T2 CAL_T3 CAL_T4 CAL_T5 CAL_T6
+ CLK CMP_EN STROBE VDDD VSS

* clock
XCLK CLK CMP_EN CKD CKDB STROBE VDDD VSS clock_buffer

* MSB unit switches, into TRIMP in trim
XSWM1 CM1 OUTP OUTN TRIMP MSB_D1 MSB_T1 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM2 CM2 OUTP OUTN TRIMP MSB_D2 MSB_T2 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM3 CM3 OUTP OUTN TRIMP MSB_D3 MSB_T3 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM4 CM4 OUTP OUTN TRIMP MSB_D4 MSB_T4 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM5 CM5 OUTP OUTN TRIMP MSB_D5 MSB_T5 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM6 CM6 OUTP OUTN TRIMP MSB_D6 MSB_T6 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM7 CM7 OUTP OUTN TRIMP MSB_D7 MSB_T7 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM8 CM8 OUTP OUTN TRIMP MSB_D8 MSB_T8 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM9 CM9 OUTP OUTN TRIMP MSB_D9 MSB_T9 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM10 CM10 OUTP OUTN TRIMP MSB_D10 MSB_T10 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM11 CM11 OUTP OUTN TRIMP MSB_D11 MSB_T11 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM12 CM12 OUTP OUTN TRIMP MSB_D12 MSB_T12 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM13 CM13 OUTP OUTN TRIMP MSB_D13 MSB_T13 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM14 CM14 OUTP OUTN TRIMP MSB_D14 MSB_T14 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1
XSWM15 CM15 OUTP OUTN TRIMP MSB_D15 MSB_T15 CKD CKDB VDDD VSS switch_cell wsw=16u drv=1

* LSB bit switches, into TRIMN in trim; width and drive follow the bit weight
XSWL0 CL0 OUTP OUTN TRIMN LSB_D0 LSB_T CKD CKDB VDDD VSS switch_cell wsw=0.25u drv=0.015625
XSWL1 CL1 OUTP OUTN TRIMN LSB_D1 LSB_T CKD CKDB VDDD VSS switch_cell wsw=0.5u drv=0.03125
XSWL2 CL2 OUTP OUTN TRIMN LSB_D2 LSB_T CKD CKDB VDDD VSS switch_cell wsw=1u drv=0.0625
XSWL3 CL3 OUTP OUTN TRIMN LSB_D3 LSB_T CKD CKDB VDDD VSS switch_cell wsw=2u drv=0.125
XSWL4 CL4 OUTP OUTN TRIMN LSB_D4 LSB_T CKD CKDB VDDD VSS switch_cell wsw=4u drv=0.25
XSWL5 CL5 OUTP OUTN TRIMN LSB_D5 LSB_T CKD CKDB VDDD VSS switch_cell wsw=8u drv=0.5

* calibration DAC switches, into TRIMP in trim
XSWC0 CB0 OUTP OUTN TRIMP CAL_D0 CAL_T0 CKD CKDB VDDD VSS switch_cell wsw=0.15u drv=0.00390625
XSWC1 CB1 OUTP OUTN TRIMP CAL_D1 CAL_T1 CKD CKDB VDDD VSS switch_cell wsw=0.15u drv=0.0078125
XSWC2 CB2 OUTP OUTN TRIMP CAL_D2 CAL_T2 CKD CKDB VDDD VSS switch_cell wsw=0.25u drv=0.015625
XSWC3 CB3 OUTP OUTN TRIMP CAL_D3 CAL_T3 CKD CKDB VDDD VSS switch_cell wsw=0.5u drv=0.03125
XSWC4 CB4 OUTP OUTN TRIMP CAL_D4 CAL_T4 CKD CKDB VDDD VSS switch_cell wsw=1u drv=0.0625
XSWC5 CB5 OUTP OUTN TRIMP CAL_D5 CAL_T5 CKD CKDB VDDD VSS switch_cell wsw=2u drv=0.125
XSWC6 CB6 OUTP OUTN TRIMP CAL_D6 CAL_T6 CKD CKDB VDDD VSS switch_cell wsw=4u drv=0.25
.ends switch_row
