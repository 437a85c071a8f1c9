* Nuncal interface: CLK pin to the driver latches, and latch setup and hold at the kit buffer inputs

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
VHIGH HIGH 0 {vddd}

* baseband filter inputs, with the core's wire estimate
ROUTP VDDA OUTP 100
COUTP OUTP 0 2p
CWOP OUTP 0 80f
ROUTN VDDA OUTN 100
COUTN OUTN 0 2p
CWON OUTN 0 80f

* clock, normal mode
VCLK SCLK 0 PULSE(0 {vddd} 0.5n 50p 50p 1.95n 4n)
RCLK SCLK CLK 50
XCLK CLK 0 CKD CKDB STROBE VDDD 0 clock_buffer
CWCK CKD 0 70f
CWCB CKDB 0 70f
CWST STROBE 0 20f

* tested data, at the logic's output ports
* Each source moves 0 to 1 and is scaled to VDDD, so that the control block can rewrite its
* edges as plain numbers. The edges are 80 ps, as at the cosimulation's output bridge.
VQM1 SQM1 0 PWL(0 0 1n 0 1.08n 0 3n 0 3.08n 0)
EQM1 QM1 0 SQM1 0 {vddd}
XBUFM1 DM1 QM1 VDDD 0 sg13g2_buf_1
VQL0 SQL0 0 PWL(0 0 1n 0 1.08n 0 3n 0 3.08n 0)
EQL0 QL0 0 SQL0 0 {vddd}
XBUFL0 DL0 QL0 VDDD 0 sg13g2_buf_1
VQC0 SQC0 0 PWL(0 0 1n 0 1.08n 0 3n 0 3.08n 0)
EQC0 QC0 0 SQC0 0 {vddd}
XBUFC0 DC0 QC0 VDDD 0 sg13g2_buf_1

* switch cells, sized as in the core
* One cell of each class is tested: MSB unit 1, LSB bit 0 and calibration DAC bit 0. Bit 0 of
* each binary class has the narrowest driver and the smallest switch gates, so data that
* slips through a closing latch moves its gates furthest and it sets the class's hold. The
* other cells hold units 2 to 7, LSB bits 1 to 5 and calibration bit 6, near mid-scale with
* word 64. Their trim switches stay off in normal mode, so every trim drain goes to VDDA.
XSWM1 CM1 OUTP OUTN VDDA DM1 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM2 CM2 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM3 CM3 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM4 CM4 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM5 CM5 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM6 CM6 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM7 CM7 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM8 CM8 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM9 CM9 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM10 CM10 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM11 CM11 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM12 CM12 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM13 CM13 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM14 CM14 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1
XSWM15 CM15 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=16u drv=1

XSWL0 CL0 OUTP OUTN VDDA DL0 0 CKD CKDB VDDD 0 switch_cell wsw=0.25u drv=0.015625
XSWL1 CL1 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=0.5u drv=0.03125
XSWL2 CL2 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=1u drv=0.0625
XSWL3 CL3 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=2u drv=0.125
XSWL4 CL4 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=4u drv=0.25
XSWL5 CL5 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=8u drv=0.5

XSWC0 CB0 OUTP OUTN VDDA DC0 0 CKD CKDB VDDD 0 switch_cell wsw=0.15u drv=0.00390625
XSWC1 CB1 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=0.15u drv=0.0078125
XSWC2 CB2 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=0.25u drv=0.015625
XSWC3 CB3 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=0.5u drv=0.03125
XSWC4 CB4 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=1u drv=0.0625
XSWC5 CB5 OUTP OUTN VDDA 0 0 CKD CKDB VDDD 0 switch_cell wsw=2u drv=0.125
XSWC6 CB6 OUTP OUTN VDDA HIGH 0 CKD CKDB VDDD 0 switch_cell wsw=4u drv=0.25

* unit currents
* Ideal sinks stand in for the array and the calibration DAC, each at its unit's DC current.
IM1 CM1 0 125u
IM2 CM2 0 125u
IM3 CM3 0 125u
IM4 CM4 0 125u
IM5 CM5 0 125u
IM6 CM6 0 125u
IM7 CM7 0 125u
IM8 CM8 0 125u
IM9 CM9 0 125u
IM10 CM10 0 125u
IM11 CM11 0 125u
IM12 CM12 0 125u
IM13 CM13 0 125u
IM14 CM14 0 125u
IM15 CM15 0 125u
IL0 CL0 0 {1*1.953u}
IL1 CL1 0 {2*1.953u}
IL2 CL2 0 {4*1.953u}
IL3 CL3 0 {8*1.953u}
IL4 CL4 0 {16*1.953u}
IL5 CL5 0 {32*1.953u}
IC0 CB0 0 {1*0.488u}
IC1 CB1 0 {2*0.488u}
IC2 CB2 0 {4*0.488u}
IC3 CB3 0 {8*0.488u}
IC4 CB4 0 {16*0.488u}
IC5 CB5 0 {32*0.488u}
IC6 CB6 0 {64*0.488u}

* routes from the array edge to the switch row, as estimated in the core
CWCM1 CM1 0 7.0f
CWCM2 CM2 0 5.7f
CWCM3 CM3 0 4.4f
CWCM4 CM4 0 3.1f
CWCM5 CM5 0 2.1f
CWCM6 CM6 0 3.4f
CWCM7 CM7 0 4.7f
CWCM8 CM8 0 6.0f
CWCM9 CM9 0 7.3f
CWCM10 CM10 0 8.5f
CWCM11 CM11 0 9.8f
CWCM12 CM12 0 11.1f
CWCM13 CM13 0 12.4f
CWCM14 CM14 0 13.7f
CWCM15 CM15 0 14.9f
CWCL0 CL0 0 6.4f
CWCL1 CL1 0 5.2f
CWCL2 CL2 0 3.9f
CWCL3 CL3 0 2.6f
CWCL4 CL4 0 2.7f
CWCL5 CL5 0 4.0f
CWCB0 CB0 0 11.1f
CWCB1 CB1 0 9.8f
CWCB2 CB2 0 8.4f
CWCB3 CB3 0 7.0f
CWCB4 CB4 0 5.6f
CWCB5 CB5 0 4.2f
CWCB6 CB6 0 2.9f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Straight to gmin stepping: the plain Newton start never converges on this netlist and
* cost a tenth of every run.
option noopiter
* With trtol at its default of 7, the gates' crossing moved by up to 10 ps between trials
* with equally early data, as much as the setup criterion. At 1 it moves by under 2 ps.
option trtol=1
save v(vddd) v(clk) v(ckd) v(qm1) v(ql0) v(qc0)
+ v(xswm1.gp) v(xswm1.gn) v(xswl0.gp) v(xswl0.gn) v(xswc0.gp) v(xswc0.gn)

* search settings
* Vectors made after the first tran belong to that run's plot and vanish with the next one,
* so everything the search carries from trial to trial is made here.
let trials = 8
let early = 0.5e-9
let trial = 0
let level = 0
let shift_limit = 10e-12
let glitch_limit = 0.1
let edge = 80e-12
let missing = -1e30
foreach cell m1 l0 c0
  let setup_pass_{$cell} = 0
  let setup_fail_{$cell} = 0
  let hold_pass_{$cell} = 0
  let hold_fail_{$cell} = 0
  let setup_{$cell} = 0
  let hold_{$cell} = 0
  let gp_ref_{$cell} = 0
  let gn_ref_{$cell} = 0
end

* nominal CLK pin crossings: rising at 0.525 ns, falling at 2.525 ns, rising at 4.525 ns
let fall_one = 2.525e-9
let rise_two = 4.525e-9

* bisection, three cells side by side, once for each data polarity
* Setup: the data moves at fall_one - setup and the latch opens on it. The gates' crossing is
* held against trial 0, where the data comes 0.5 ns early, and each later trial halves the
* setup bracket. Hold: the data moves back at rise_two + hold, and the latched gates must
* stay within 10% of VDDD until the run ends, before CLK falls again. Every trial halves the
* hold bracket. Both brackets end 3.9 ps wide.
foreach polarity 0 1
  let level = $polarity
  foreach cell m1 l0 c0
    let setup_pass_{$cell} = 0.1e-9
    let setup_fail_{$cell} = -0.4e-9
    let hold_pass_{$cell} = 0.75e-9
    let hold_fail_{$cell} = -0.25e-9
  end

  let trial = 0
  while trial < trials

    * data edges
    foreach cell m1 l0 c0
      if trial = 0
        let setup_{$cell} = early
      else
        let setup_{$cell} = (setup_pass_{$cell} + setup_fail_{$cell}) / 2
      end
      let hold_{$cell} = (hold_pass_{$cell} + hold_fail_{$cell}) / 2
      let first = level
      let second = 1 - level
      let setup_start = fall_one - setup_{$cell} - edge / 2
      let setup_end = setup_start + edge
      let hold_start = rise_two + hold_{$cell} - edge / 2
      let hold_end = hold_start + edge
      alter @vq{$cell}[pwl] = [ 0 $&first $&setup_start $&first $&setup_end $&second $&hold_start $&second $&hold_end $&first ]
    end

    tran 5p 5.8n 0 250p

    * CLK pin edges
    let half = 0.5 * v(vddd)[0]
    let glitch_max = glitch_limit * v(vddd)[0]
    let pin_rise_one = missing
    let pin_rise_two = missing
    meas tran pin_rise_one when v(clk)=$&half rise=1 > /dev/null
    meas tran pin_rise_two when v(clk)=$&half rise=2 > /dev/null
    if pin_rise_one = missing or pin_rise_two = missing
      echo "error: CLK edges missing in trial $&trial"
      quit 1
    end

    foreach cell m1 l0 c0

      * setup: the gates' crossing between the two rising edges
      let gp_cross = missing
      let gn_cross = missing
      meas tran gp_cross when v(xsw{$cell}.gp)=$&half cross=1 from=$&pin_rise_one to=$&pin_rise_two > /dev/null
      meas tran gn_cross when v(xsw{$cell}.gn)=$&half cross=1 from=$&pin_rise_one to=$&pin_rise_two > /dev/null
      if gp_cross = missing or gn_cross = missing
        echo "error: $cell gates did not switch in trial $&trial"
        quit 1
      end
      if trial = 0
        let gp_ref_{$cell} = gp_cross
        let gn_ref_{$cell} = gn_cross
      end
      let gp_shift = abs(gp_cross - gp_ref_{$cell})
      let gn_shift = abs(gn_cross - gn_ref_{$cell})
      if trial > 0
        if gp_shift <= shift_limit and gn_shift <= shift_limit
          let setup_pass_{$cell} = setup_{$cell}
        else
          let setup_fail_{$cell} = setup_{$cell}
        end
      end

      * hold: the gates from the rising edge, or from the data edge if that came first
      let data_back = missing
      meas tran data_back when v(q{$cell})=$&half cross=2 > /dev/null
      if data_back = missing
        echo "error: $cell data edge missing in trial $&trial"
        quit 1
      end
      let hold_from = pin_rise_two
      if data_back < hold_from
        let hold_from = data_back
      end
      let gp_base = missing
      let gp_high = missing
      let gp_low = missing
      let gn_base = missing
      let gn_high = missing
      let gn_low = missing
      meas tran gp_base find v(xsw{$cell}.gp) at=$&hold_from > /dev/null
      meas tran gp_high max v(xsw{$cell}.gp) from=$&hold_from > /dev/null
      meas tran gp_low min v(xsw{$cell}.gp) from=$&hold_from > /dev/null
      meas tran gn_base find v(xsw{$cell}.gn) at=$&hold_from > /dev/null
      meas tran gn_high max v(xsw{$cell}.gn) from=$&hold_from > /dev/null
      meas tran gn_low min v(xsw{$cell}.gn) from=$&hold_from > /dev/null
      if gp_base = missing or gp_high = missing or gp_low = missing or gn_base = missing or gn_high = missing or gn_low = missing
        echo "error: $cell gate levels missing in trial $&trial"
        quit 1
      end
      let gp_glitch = gp_high - gp_base
      if gp_base - gp_low > gp_glitch
        let gp_glitch = gp_base - gp_low
      end
      let gn_glitch = gn_high - gn_base
      if gn_base - gn_low > gn_glitch
        let gn_glitch = gn_base - gn_low
      end
      if gp_glitch <= glitch_max and gn_glitch <= glitch_max
        let hold_pass_{$cell} = hold_{$cell}
      else
        let hold_fail_{$cell} = hold_{$cell}
      end

      let setup_now = setup_{$cell}
      let hold_now = hold_{$cell}
      echo "trial {$polarity}.$&trial $cell: setup $&setup_now s, shifts $&gp_shift $&gn_shift s; hold $&hold_now s, glitches $&gp_glitch $&gn_glitch V"
    end

    set record = interface_{$polarity}_{$&trial}.txt
    wrdata $record v(clk) v(ckd) v(qm1) v(xswm1.gp) v(xswm1.gn) v(ql0) v(xswl0.gp) v(xswl0.gn) v(qc0) v(xswc0.gp) v(xswc0.gn)
    let trial = trial + 1
  end
end
.endc
.end
