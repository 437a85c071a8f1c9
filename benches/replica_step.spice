* Nuncal replica loops: VBM and VBL after a 2% IREF step, core held at mid-scale
.include $ROOT/spice/nuncal_core.spice

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* reference current, with the output resistance and pin capacitance of a bench source
* It steps from 62.5 uA to 63.75 uA at 200 ns with a 1 ns edge, on a settled operating point.
IREFS VDDA IREF PWL(0 62.5u 200n 62.5u 201n 63.75u)
RIREFS VDDA IREF 10Meg
CIREF IREF 0 2p

* baseband filter inputs
ROUTP VDDA OUTP 100
COUTP OUTP 0 2p
ROUTN VDDA OUTN 100
COUTN OUTN 0 2p

* static logic levels
* Code 511 in normal mode: units 1 to 7 and LSB bits 5 to 0 on P, calibration word 64,
* trim switches off, comparator off and the driver latches open with CLK low.
VHIGH HIGH 0 {vddd}
VLOW LOW 0 0
VCLK SCLK 0 0
RCLK SCLK CLK 50

* analog core
XCORE OUTP OUTN IREF CLK
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ HIGH HIGH HIGH HIGH HIGH HIGH LOW
+ LOW LOW LOW LOW LOW LOW HIGH
+ LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW CMP_OUT VDDA VDDD 0 nuncal_core
CCMP CMP_OUT 0 20f

.control
set num_threads=1
* The step on each line is a few mV on 0.6 V, so the tolerance is tightened well below it
option reltol=1e-5
save v(xcore.vbm) v(xcore.vbl)
tran 0.1n 2.2u 0 0.5n
wrdata replica_step.txt v(xcore.vbm) v(xcore.vbl)
.endc
.end
