* Nuncal switch cell: latch driver and the three NMOS switches of one weight
* wsw is the switch width (16u for an MSB unit, scaled with current elsewhere);
* drv scales the output stage that drives the switch gates
.subckt switch_cell CS OUTP OUTN TRIM D T CKD CKDB VDDD VSS wsw=16u drv=1

* transmission gate, open while CKD is low
XTXN D CKDB X VSS sg13_lv_nmos w=0.3u l=0.13u
XTXP D CKD X VDDD sg13_lv_pmos w=0.6u l=0.13u

* latch: Y = not X, with a weak keeper back onto X
* l=0.5u keeps the keeper weak enough for the gate to overwrite
XIYN Y X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIYP Y X VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XKXN X Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XKXP X Y VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u

* output stages: GP = NOR(Y, T), GN = NOR(X, T)
* Strong pull-up and a pull-down a sixth as wide put the crossing high, so that one switch
* is on before the other lets go and the common-source node does not dip.
XGPP1 GPA T VDDD VDDD sg13_lv_pmos w={max(0.3u, 4u*drv)} l=0.13u
XGPP2 GP Y GPA VDDD sg13_lv_pmos w={max(0.3u, 4u*drv)} l=0.13u
XGPN1 GP Y VSS VSS sg13_lv_nmos w={max(0.15u, 0.6u*drv)} l=0.13u
XGPN2 GP T VSS VSS sg13_lv_nmos w={max(0.15u, 0.6u*drv)} l=0.13u
XGNP1 GNA T VDDD VDDD sg13_lv_pmos w={max(0.3u, 4u*drv)} l=0.13u
XGNP2 GN X GNA VDDD sg13_lv_pmos w={max(0.3u, 4u*drv)} l=0.13u
XGNN1 GN X VSS VSS sg13_lv_nmos w={max(0.15u, 0.6u*drv)} l=0.13u
XGNN2 GN T VSS VSS sg13_lv_nmos w={max(0.15u, 0.6u*drv)} l=0.13u

* switches
* The trim switch gate is T itself: T only moves in trim mode, with the latch open, and the
* kit buffer that delivers it drives the gate directly.
* l=0.13u and a common current density: the sources sit 0.47 V up at the slow corner
XSP OUTP GP CS VSS sg13_lv_nmos w={wsw} l=0.13u
XSN OUTN GN CS VSS sg13_lv_nmos w={wsw} l=0.13u
XST TRIM T CS VSS sg13_lv_nmos w={wsw} l=0.13u
.ends switch_cell
