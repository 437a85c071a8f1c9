* Nuncal clock buffer: driver latch clock and comparator strobe
* TM is the trim-mode flag (cmp_en). CKD = CLK and not TM, so the drivers stay open in trim.
* STROBE = not CLK and TM, so the StrongARM decides while CLK is low, in trim mode only.
.subckt clock_buffer CLK TM CKD CKDB STROBE VDDD VSS

* input stage
* w=1.2u and the 1.8u NOR pull-downs below took 0.15 ns out of the falling-edge path at the
* slow corner, where settling is judged
XI0N CLKB CLK VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XI0P CLKB CLK VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u
XI1N TMB TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI1P TMB TM VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

* CKDB = NOR(CLK, TM) inverted twice; NOR first
XN1P1 NA TM VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u
XN1P2 CKN CLKB NA VDDD sg13_lv_pmos w=2.4u l=0.13u
XN1N1 CKN CLKB VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XN1N2 CKN TM VSS VSS sg13_lv_nmos w=1.8u l=0.13u

* CKN = CLK and not TM; the two trunk drivers below feed all 28 cells
* sized for up to about 400 fF on each trunk, 20 ps skew budget; the drawn trunks carry the
* 28 latches' gates and about 86 fF of wire each
* CKDB passes an always-on transmission gate sized as XB3, so both trunks switch together.
* Without it CKDB led CKD by 130 ps at the slow corner, the latch gates injected their
* charge in two halves of opposite sign, and a held code took 0.45 LSB kicks at every edge.
XTGN CKNM VDDD CKN VSS sg13_lv_nmos w=1u l=0.13u
XTGP CKNM VSS CKN VDDD sg13_lv_pmos w=2u l=0.13u
XB1N CKDB CKNM VSS VSS sg13_lv_nmos w=4u l=0.13u
XB1P CKDB CKNM VDDD VDDD sg13_lv_pmos w=8u l=0.13u
XB2N CKD CKDB_PRE VSS VSS sg13_lv_nmos w=4u l=0.13u
XB2P CKD CKDB_PRE VDDD VDDD sg13_lv_pmos w=8u l=0.13u
XB3N CKDB_PRE CKN VSS VSS sg13_lv_nmos w=1u l=0.13u
XB3P CKDB_PRE CKN VDDD VDDD sg13_lv_pmos w=2u l=0.13u

* strobe = NOR(CLK, TMB)
XS1P1 SA TMB VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u
XS1P2 STROBE CLK SA VDDD sg13_lv_pmos w=2.4u l=0.13u
XS1N1 STROBE CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XS1N2 STROBE TMB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends clock_buffer
