* Nuncal switch cell: latch driver and the three NMOS switches of one weight
* wsw is the switch width (16u for an MSB unit, scaled with current elsewhere);
* drv scales the output stage that drives the switch gates
.subckt switch_cell CS OUTP OUTN TRIM D T CKD CKDB VDDD VSS wsw=16u drv=1

* data inverters
* X and Y each take their source from an equal in-cell inverter, so both latch nodes are driven
* alike in both directions. With X fed straight from the kit buffer on D and Y from a small
* inverter, the P switch's gate rose about 90 ps after the N switch's at the slow corner and
* the output took a second harmonic at -69.5 dBc.
* YS = not D and XS = not DN: 0.5/1 um, P twice N for equal edges, enough to move a gate and
* its latch node within the setup the interface rows allow at the fast corner
XIYN YS D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIYP YS D VDDD VDDD sg13_lv_pmos w=1u l=0.13u
* DN = not D only turns D round for INV_X and drives its gate alone: 0.3/0.6 um
XIDN DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIDP DN D VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XIXN XS DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIXP XS DN VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* transmission gates, open while CKD is low
* X and Y flip together when the latch opens, so the P and N switch gates move at the same
* instant. With Y made from X by an inverter, GP lagged GN by a gate delay and the output
* took a code-dependent error at every transition (second harmonic at -53 dBc).
XTXN XS CKDB X VSS sg13_lv_nmos w=0.3u l=0.13u
XTXP XS CKD X VDDD sg13_lv_pmos w=0.6u l=0.13u
XTYN YS CKDB Y VSS sg13_lv_nmos w=0.3u l=0.13u
XTYP YS CKD Y VDDD sg13_lv_pmos w=0.6u l=0.13u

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
