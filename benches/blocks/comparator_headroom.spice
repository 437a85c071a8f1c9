* Trim comparator headroom at the largest trim current

.options method=gear reltol=1e-4

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSS vss 0 0
IBT vdda vbt 10u
XMBT vbt vbt vss vss sg13_lv_nmos w=2u l=1u

* Largest trim current (96 I_u) into both nodes, latch in reset
ITRIMP trimp vss 187.5u
ITRIMN trimn vss 187.5u
VEN cmp_en vss {vddd}
VCHOP cmp_chop vss 0
VSTROBE strobe vss 0

XC trimp trimn cmp_out cmp_en cmp_chop strobe vbt vdda vddd vss comparator

.control
set num_threads=1
op
let load_a = v(xc.loada)
let load_b = v(xc.loadb)
let chop_drop = v(xc.loada) - v(trimp)
let preamp_out = v(xc.pre_p)
let tail = v(xc.tail)
let pair_margin = @n.xc.xm1.nsg13_lv_nmos[vds] - @n.xc.xm1.nsg13_lv_nmos[vdss]
let tail_margin = @n.xc.xmt.nsg13_lv_nmos[vds] - @n.xc.xmt.nsg13_lv_nmos[vdss]
print load_a load_b v(trimp) chop_drop preamp_out tail pair_margin tail_margin
.endc

.end
