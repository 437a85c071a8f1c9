Nuncal array alone: mean MSB unit over the LSB array, with ideal replica currents

* supply and replica currents: three MSB units into the VBM replica, 32 I_u into the VBL replica
VD VDDD 0 {vddd}
IBM VDDD VBM 375u
IBL VDDD VBL 62.5u

XARRAY CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15 CL0 CL1 CL2 CL3 CL4 CL5 TRIMN VBM VBL VDDD 0 array

* every common-source node held where the switch cells put it; the dummy runs through its own switch
.param vcs = {vddd - 0.62}
VM1 CM1 0 {vcs}
VM2 CM2 0 {vcs}
VM3 CM3 0 {vcs}
VM4 CM4 0 {vcs}
VM5 CM5 0 {vcs}
VM6 CM6 0 {vcs}
VM7 CM7 0 {vcs}
VM8 CM8 0 {vcs}
VM9 CM9 0 {vcs}
VM10 CM10 0 {vcs}
VM11 CM11 0 {vcs}
VM12 CM12 0 {vcs}
VM13 CM13 0 {vcs}
VM14 CM14 0 {vcs}
VM15 CM15 0 {vcs}
VL0 CL0 0 {vcs}
VL1 CL1 0 {vcs}
VL2 CL2 0 {vcs}
VL3 CL3 0 {vcs}
VL4 CL4 0 {vcs}
VL5 CL5 0 {vcs}
VTRIM TRIMN 0 {vddd - 0.04}

.control
set num_threads=1
op
let msb = -(i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7) + i(vm8) + i(vm9) + i(vm10) + i(vm11) + i(vm12) + i(vm13) + i(vm14) + i(vm15)) / 15
let lsb = -(i(vl0) + i(vl1) + i(vl2) + i(vl3) + i(vl4) + i(vl5) + i(vtrim))
let msb_ua = msb * 1e6
let lsb_ua = lsb * 1e6
let ratio_error = 100 * (msb / lsb - 1)
echo "msb_unit_ua = $&msb_ua"
echo "lsb_array_ua = $&lsb_ua"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
