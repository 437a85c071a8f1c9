* Stand-in switch row whose CM7 is left open while D is low, as a switch that did not turn on
.subckt switch_row OUTP OUTN TRIMP TRIMN CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15
+ CL0 CL1 CL2 CL3 CL4 CL5 CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ MSB_D1 MSB_D2 MSB_D3 MSB_D4 MSB_D5 MSB_D6 MSB_D7 MSB_D8 MSB_D9 MSB_D10 MSB_D11 MSB_D12 MSB_D13 MSB_D14 MSB_D15
+ MSB_T1 MSB_T2 MSB_T3 MSB_T4 MSB_T5 MSB_T6 MSB_T7 MSB_T8 MSB_T9 MSB_T10 MSB_T11 MSB_T12 MSB_T13 MSB_T14 MSB_T15
+ LSB_D0 LSB_D1 LSB_D2 LSB_D3 LSB_D4 LSB_D5 LSB_T
+ CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5 CAL_D6
+ CAL_T0 CAL_T1 CAL_T2 CAL_T3 CAL_T4 CAL_T5 CAL_T6
+ CLK CMP_EN STROBE VDDD VSS
CP OUTP VSS {base_p}
CN OUTN VSS {base_n}
CPN OUTP OUTN 20f

* extra capacitance on OUTP while D is high and on OUTN while it is low, each through a
* conductance of about 1 S that D sets
BP OUTP XP I = v(msb_d1) * (v(outp) - v(xp))
CXP XP VSS {extra_p}
BN OUTN XN I = (v(vddd) - v(msb_d1)) * (v(outn) - v(xn))
CXN XN VSS {extra_n}

* common-source nodes fed from VDDD through 1 kOhm, as an on switch would hold it
RCM1 CM1 VDDD 1k
RCM2 CM2 VDDD 1k
RCM3 CM3 VDDD 1k
RCM4 CM4 VDDD 1k
RCM5 CM5 VDDD 1k
RCM6 CM6 VDDD 1k
BCM7 CM7 VDDD I = v(msb_d1) * (v(cm7) - v(vddd)) / 1k
RCM8 CM8 VDDD 1k
RCM9 CM9 VDDD 1k
RCM10 CM10 VDDD 1k
RCM11 CM11 VDDD 1k
RCM12 CM12 VDDD 1k
RCM13 CM13 VDDD 1k
RCM14 CM14 VDDD 1k
RCM15 CM15 VDDD 1k
RCL0 CL0 VDDD 1k
RCL1 CL1 VDDD 1k
RCL2 CL2 VDDD 1k
RCL3 CL3 VDDD 1k
RCL4 CL4 VDDD 1k
RCL5 CL5 VDDD 1k
RCB0 CB0 VDDD 1k
RCB1 CB1 VDDD 1k
RCB2 CB2 VDDD 1k
RCB3 CB3 VDDD 1k
RCB4 CB4 VDDD 1k
RCB5 CB5 VDDD 1k
RCB6 CB6 VDDD 1k
.ends
