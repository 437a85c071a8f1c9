* Nuncal trim comparator

.subckt comparator TRIMP TRIMN CMP_OUT CMP_EN CMP_CHOP STROBE VBT VDDA VDDD VSS

* Control inverters
* minimum size, they drive only switch gates
XIC1 CMP_CHOP chop_b VDDD VSS comparator_inv wn=0.5u wp=1u
XIC2 chop_b chop VDDD VSS comparator_inv wn=0.5u wp=1u
XIE1 CMP_EN enable_b VDDD VSS comparator_inv wn=0.5u wp=1u

* Chop switches
* 20 um drops about 60 mV at 187.5 uA at ss, -40 C, so the trim nodes stay near
* 0.78 V for the trim switches. Their mismatch does not matter because the array
* drives the trim nodes as a current.
XMCA1 TRIMP chop loada VDDA sg13_lv_pmos w=20u l=0.13u ng=4
XMCB1 TRIMN chop loadb VDDA sg13_lv_pmos w=20u l=0.13u ng=4
XMCA2 TRIMN chop_b loada VDDA sg13_lv_pmos w=20u l=0.13u ng=4
XMCB2 TRIMP chop_b loadb VDDA sg13_lv_pmos w=20u l=0.13u ng=4

* Trim loads
* 1.2 kOhm, 3 um wide for 0.24% matching (rppd 1.5% um)
XRA VDDA loada VSS rppd w=3u l=13.6u b=0
XRB VDDA loadb VSS rppd w=3u l=13.6u b=0

* Tail bias switch
* Passes VBT while CMP_EN is high and grounds the tail gate otherwise, so the
* preamplifier draws nothing in normal mode. Minimum devices, because the tail gate
* carries no DC current.
XMS1 VBT CMP_EN vbt_tail VSS sg13_lv_nmos w=0.5u l=0.13u
XMS2 VBT enable_b vbt_tail VDDD sg13_lv_pmos w=0.5u l=0.13u
XMS3 vbt_tail enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Preamplifier
* Input pair 80/1 um at 80 uA a side: moderate inversion for gm, because its
* thermal noise leads the budget, and 80 um^2 for 0.6 mV pair sigma.
XM1 pre_m loada tail VSS sg13_lv_nmos w=80u l=1u ng=8
XM2 pre_p loadb tail VSS sg13_lv_nmos w=80u l=1u ng=8
* tail is 16 copies of the 2/1 um VBT diode, 160 uA
XMT tail vbt_tail VSS VSS sg13_lv_nmos w=32u l=1u ng=16
* 3.7 kOhm loads drop 0.3 V. The gate sits at VDDA - 0.19 V, so the pair has about
* 0.1 V of saturation margin at tt and almost none at ff. A larger drop would cost
* gain, which stays near 4.4 (3.4 at ff).
XRL1 VDDA pre_m VSS rppd w=4u l=57u b=0
XRL2 VDDA pre_p VSS rppd w=4u l=57u b=0
* 430 fF puts the output pole near 55 MHz. It limits the noise band and soaks up
* the latch kickback, and still settles a 37 mV step to about 10 uV in 25 ns at ss.
XCL1 pre_m VSS cap_cmim w=17u l=17u
XCL2 pre_p VSS cap_cmim w=17u l=17u

* StrongARM latch
XLI drain_a drain_b pre_p pre_m STROBE VSS comparator_latch_input
* Cross pairs 2/0.5 um, 1 um^2 each. The NMOS pair refers to the input at about
* 0.15 of its offset (0.8 mV sigma), the PMOS pair at under 0.01.
XMNA out_a out_b drain_a VSS sg13_lv_nmos w=2u l=0.5u
XMNB out_b out_a drain_b VSS sg13_lv_nmos w=2u l=0.5u
XMPA out_a out_b VDDD VDDD sg13_lv_pmos w=2u l=0.5u
XMPB out_b out_a VDDD VDDD sg13_lv_pmos w=2u l=0.5u
* reset switches recharge 50 fF in well under the 25 ns reset phase
XMRA out_a STROBE VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XMRB out_b STROBE VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XMRC drain_a STROBE VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XMRD drain_b STROBE VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
* 50 fF on each output stretches the integration phase, which sets the latch noise
XCXA out_a VSS cap_cmim w=5.8u l=5.8u
XCXB out_b VSS cap_cmim w=5.8u l=5.8u

* SR latch and output
* Each latch output drives one inverter and never the SR latch itself, because the
* NAND input capacitance depends on the held state. On the latch nodes that load
* acted as an offset of over 1 mV towards the last decision.
XBA1 out_a set_a VDDD VSS comparator_inv wn=0.5u wp=1u
XBB1 out_b set_b VDDD VSS comparator_inv wn=0.5u wp=1u
XBA2 set_a set_a_b VDDD VSS comparator_inv wn=0.5u wp=1u
XBB2 set_b set_b_b VDDD VSS comparator_inv wn=0.5u wp=1u
* The reset side takes CMP_EN as a third input, so the latch rests at CMP_OUT = 0 in normal
* mode. Left symmetric, it sat metastable at VDDD/2 out of the operating point and made the
* logic's input bridge chatter.
XNS set_a_b hold_b hold VDDD VSS comparator_nand
XNR set_b_b hold CMP_EN hold_b VDDD VSS comparator_nand3
* 1/2 um drives the 20 fF load in under 0.1 ns, the dummy keeps both sides equal
XIO hold_b CMP_OUT VDDD VSS comparator_inv wn=1u wp=2u
XID hold hold_dummy VDDD VSS comparator_inv wn=1u wp=2u

.ends comparator

* The noise estimate biases this part of the latch on its own.
.subckt comparator_latch_input drain_a drain_b gate_a gate_b strobe vss
* weak tail for a slow, quiet integration
XMT tail strobe vss vss sg13_lv_nmos w=1u l=1u
* 8/0.5 um: 4 um^2 is 2.8 mV pair sigma, 0.6 mV behind the preamplifier
XMA drain_a gate_a tail vss sg13_lv_nmos w=8u l=0.5u ng=2
XMB drain_b gate_b tail vss sg13_lv_nmos w=8u l=0.5u ng=2
.ends comparator_latch_input

.subckt comparator_inv in out vdd vss wn=0.5u wp=1u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends comparator_inv

* minimum logic
.subckt comparator_nand3 a b c out vdd vss
XMNA out a mid1 vss sg13_lv_nmos w=1u l=0.13u
XMNB mid1 b mid2 vss sg13_lv_nmos w=1u l=0.13u
XMNC mid2 c vss vss sg13_lv_nmos w=1u l=0.13u
XMPA out a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPB out b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPC out c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends comparator_nand3

.subckt comparator_nand a b out vdd vss
XMNA out a mid vss sg13_lv_nmos w=1u l=0.13u
XMNB mid b vss vss sg13_lv_nmos w=1u l=0.13u
XMPA out a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPB out b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends comparator_nand
