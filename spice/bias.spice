* Nuncal bias generator: IREF mirror, PMOS copies into the array replicas, comparator tail bias
.subckt bias IREF VBM VBL VBT VDDA VSS

* IREF cascoded NMOS mirror
* Wide-swing cascode: the rppd drop (62.5 uA x 2.4 kOhm = 0.15 V) sets the Vds of both bottom
* devices equal, so the copy matches IREF without the headroom of a stacked diode.
XRC IREF NQ VSS rppd w=1u l=9.2u b=0
XN0C NQ IREF NA VSS sg13_lv_nmos w=16u l=1u ng=2
XN0 NA NQ VSS VSS sg13_lv_nmos w=16u l=2u ng=2
XN1C VP IREF NB VSS sg13_lv_nmos w=16u l=1u ng=2
XN1 NB NQ VSS VSS sg13_lv_nmos w=16u l=2u ng=2

* PMOS reference diode and copies
* w=56u l=2u: Vov near 0.25 V and 112 um^2 a device, about 0.1% sigma, so the VBM to VBL
* copy ratio holds to about 0.15%; no cascode fits above the replicas at 1.08 V
XP0 VP VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8

* VBL replica feed, 62.5 uA (32 unit cells)
XPL1 VBL VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8

* VBM replica feed, 375 uA (12 segments) as six separate copies
XPM1 VBM VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8
XPM2 VBM VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8
XPM3 VBM VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8
XPM4 VBM VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8
XPM5 VBM VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8
XPM6 VBM VP VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8

* comparator tail reference, 10 uA into a w=2u l=1u diode
XPT VBT VP VDDA VDDA sg13_lv_pmos w=9u l=2u
XNT VBT VBT VSS VSS sg13_lv_nmos w=2u l=1u

* decoupling
* VBM takes the switches' kicks on a full-scale step; 30 pF brings them to about 1 mV. VBL gets 1 pF only,
* because its replica must settle with tau under 100 ns on about 25 pF of gates.
XCM VBM VSS cap_cmim w=140u l=140u
XCL VBL VSS cap_cmim w=26u l=26u
.ends bias
