* Nuncal switch cell: latch driver and the three NMOS switches of one weight
* wsw is the switch width (16u for an MSB unit, scaled with current elsewhere);
* drv scales the output stage that drives the switch gates
.subckt switch_cell CS OUTP OUTN TRIM D T CKD CKDB VDDD VSS wsw=16u drv=1

* data complement, settled long before the latch opens
XIDN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIDP DB D VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

* transmission gates, open while CKD is low
* X and Y flip together when the latch opens, so the P and N switch gates move at the same
* instant. With Y made from X by an inverter, GP lagged GN by a gate delay and the output
* took a code-dependent error at every transition (second harmonic at -53 dBc).
XTXN D CKDB X VSS sg13_lv_nmos w=0.3u l=0.13u
XTXP D CKD X VDDD sg13_lv_pmos w=0.6u l=0.13u
XTYN DB CKDB Y VSS sg13_lv_nmos w=0.3u l=0.13u
XTYP DB CKD Y VDDD sg13_lv_pmos w=0.6u l=0.13u

* keeper pair
* l=0.5u keeps it weak enough for the gates to overwrite
XKYN Y X VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XKYP Y X VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u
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
