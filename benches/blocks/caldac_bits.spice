* Calibration DAC bit currents against the LSB unit cell, static switch cells

* supplies and reference
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
IREFS VDDA IREF 62.5u

* blocks
XBIAS IREF VBM VBL VBT VDDA 0 bias
XARRAY CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15 CL0 CL1 CL2 CL3 CL4 CL5 DUMMY VBM VBL VDDD 0 array
XCALDAC CB0 CB1 CB2 CB3 CB4 CB5 CB6 QUARTER PEDESTAL VBL VDDD 0 caldac

* static drivers, every source steered to its P side
VCKD CKD 0 0
VCKDB CKDB 0 {vddd}
VDATA D 0 {vddd}
VT T 0 0

* MSB units into one node
XSWM1 CM1 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM2 CM2 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM3 CM3 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM4 CM4 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM5 CM5 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM6 CM6 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM7 CM7 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM8 CM8 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM9 CM9 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM10 CM10 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM11 CM11 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM12 CM12 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM13 CM13 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM14 CM14 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM15 CM15 OUTP OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=16u drv=1

* LSB bits and calDAC bits, each into its own source
XSWL0 CL0 PL0 OUTN TRIMN D T CKD CKDB VDDD 0 switch_cell wsw=0.25u drv=0.015625
XSWL1 CL1 PL1 OUTN TRIMN D T CKD CKDB VDDD 0 switch_cell wsw=0.5u drv=0.03125
XSWL2 CL2 PL2 OUTN TRIMN D T CKD CKDB VDDD 0 switch_cell wsw=1u drv=0.0625
XSWL3 CL3 PL3 OUTN TRIMN D T CKD CKDB VDDD 0 switch_cell wsw=2u drv=0.125
XSWL4 CL4 PL4 OUTN TRIMN D T CKD CKDB VDDD 0 switch_cell wsw=4u drv=0.25
XSWL5 CL5 PL5 OUTN TRIMN D T CKD CKDB VDDD 0 switch_cell wsw=8u drv=0.5
XSWC0 CB0 PC0 OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=0.15u drv=0.00390625
XSWC1 CB1 PC1 OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=0.15u drv=0.0078125
XSWC2 CB2 PC2 OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=0.25u drv=0.015625
XSWC3 CB3 PC3 OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=0.5u drv=0.03125
XSWC4 CB4 PC4 OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=1u drv=0.0625
XSWC5 CB5 PC5 OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=2u drv=0.125
XSWC6 CB6 PC6 OUTN TRIMP D T CKD CKDB VDDD 0 switch_cell wsw=4u drv=0.25

* Every output sits at the full-scale level, the lowest that a normal-mode output reaches
VOUTP OUTP 0 {vdd - 0.2}
VOUTN OUTN 0 {vdd - 0.2}
VTRIMP TRIMP 0 {vdd - 0.2}
VTRIMN TRIMN 0 {vdd - 0.2}
VPL0 PL0 0 {vdd - 0.2}
VPL1 PL1 0 {vdd - 0.2}
VPL2 PL2 0 {vdd - 0.2}
VPL3 PL3 0 {vdd - 0.2}
VPL4 PL4 0 {vdd - 0.2}
VPL5 PL5 0 {vdd - 0.2}
VDUMMY DUMMY 0 {vdd - 0.2}
VPC0 PC0 0 {vdd - 0.2}
VPC1 PC1 0 {vdd - 0.2}
VPC2 PC2 0 {vdd - 0.2}
VPC3 PC3 0 {vdd - 0.2}
VPC4 PC4 0 {vdd - 0.2}
VPC5 PC5 0 {vdd - 0.2}
VPC6 PC6 0 {vdd - 0.2}
VQUARTER QUARTER 0 {vdd - 0.2}
VPEDESTAL PEDESTAL 0 {vdd - 0.2}

.control
set num_threads=1
op

* LSB unit: the LSB array and the dummy over 64 cells
* Sunk currents leave each source at its plus node, so they read negative
let unit = -(i(vpl0) + i(vpl1) + i(vpl2) + i(vpl3) + i(vpl4) + i(vpl5) + i(vdummy)) / 64
let cal_unit_ua = unit * 1e6
let cal_bit0 = -i(vpc0) / unit
let cal_bit1 = -i(vpc1) / unit
let cal_bit2 = -i(vpc2) / unit
let cal_bit3 = -i(vpc3) / unit
let cal_bit4 = -i(vpc4) / unit
let cal_bit5 = -i(vpc5) / unit
let cal_bit6 = -i(vpc6) / unit
let cal_quarter = -i(vquarter) / unit
let cal_pedestal = -i(vpedestal) / unit

* Carry errors, each carry less its ideal step of 0.25 unit
* An error of -0.25 or below would make the calDAC non-monotonic at that carry.
let cal_carry1 = cal_bit1 - cal_bit0 - 0.25
let cal_carry2 = cal_bit2 - cal_bit1 - cal_bit0 - 0.25
let cal_carry3 = cal_bit3 - cal_bit2 - cal_bit1 - cal_bit0 - 0.25
let cal_carry4 = cal_bit4 - cal_bit3 - cal_bit2 - cal_bit1 - cal_bit0 - 0.25
let cal_carry5 = cal_bit5 - cal_bit4 - cal_bit3 - cal_bit2 - cal_bit1 - cal_bit0 - 0.25
let cal_carry6 = cal_bit6 - cal_bit5 - cal_bit4 - cal_bit3 - cal_bit2 - cal_bit1 - cal_bit0 - 0.25
let cal_range = (cal_bit0 + cal_bit1 + cal_bit2 + cal_bit3 + cal_bit4 + cal_bit5 + cal_bit6) / 31.75
print cal_unit_ua cal_bit0 cal_bit1 cal_bit2 cal_bit3 cal_bit4 cal_bit5 cal_bit6 cal_quarter cal_pedestal
print cal_carry1 cal_carry2 cal_carry3 cal_carry4 cal_carry5 cal_carry6 cal_range
.endc
.end
