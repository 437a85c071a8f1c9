* Nuncal interface: CLK pin to the driver latches, and latch setup and hold at the kit buffer inputs

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* baseband filter inputs, with the core's wire estimate
ROUTP VDDA OUTP 100
COUTP OUTP 0 2p
CWOP OUTP 0 20f
ROUTN VDDA OUTN 100
COUTN OUTN 0 2p
CWON OUTN 0 20f

* comparator trim loads, with the core's wire estimate
* The comparator's 1.2 kOhm loads through its chop switches hold the trim nodes near VDDA.
RTRIMP VDDA TRIMP 1.2k
CWTP TRIMP 0 20f
RTRIMN VDDA TRIMN 1.2k
CWTN TRIMN 0 20f

* clock, normal mode
VCLK SCLK 0 PULSE(0 {vddd} 0.5n 50p 50p 1.95n 4n)
RCLK SCLK CLK 50
CWST STROBE 0 20f

* tested data, at the logic's output ports
* Each source moves 0 to 1 and is scaled to VDDD, so that the control block can rewrite its
* edges as plain numbers. The edges are 80 ps, as at the cosimulation's output bridge. One
* port drives every cell of a class, each through its own kit buffer.
VQM SQM 0 PWL(0 0 1n 0 1.08n 0 3n 0 3.08n 0)
EQM QM 0 SQM 0 {vddd}
VQL SQL 0 PWL(0 0 1n 0 1.08n 0 3n 0 3.08n 0)
EQL QL 0 SQL 0 {vddd}
VQC SQC 0 PWL(0 0 1n 0 1.08n 0 3n 0 3.08n 0)
EQC QC 0 SQC 0 {vddd}

XBUFM1 DM1 QM VDDD 0 sg13g2_buf_1
XBUFM2 DM2 QM VDDD 0 sg13g2_buf_1
XBUFM3 DM3 QM VDDD 0 sg13g2_buf_1
XBUFM4 DM4 QM VDDD 0 sg13g2_buf_1
XBUFM5 DM5 QM VDDD 0 sg13g2_buf_1
XBUFM6 DM6 QM VDDD 0 sg13g2_buf_1
XBUFM7 DM7 QM VDDD 0 sg13g2_buf_1
XBUFM8 DM8 QM VDDD 0 sg13g2_buf_1
XBUFM9 DM9 QM VDDD 0 sg13g2_buf_1
XBUFM10 DM10 QM VDDD 0 sg13g2_buf_1
XBUFM11 DM11 QM VDDD 0 sg13g2_buf_1
XBUFM12 DM12 QM VDDD 0 sg13g2_buf_1
XBUFM13 DM13 QM VDDD 0 sg13g2_buf_1
XBUFM14 DM14 QM VDDD 0 sg13g2_buf_1
XBUFM15 DM15 QM VDDD 0 sg13g2_buf_1

XBUFL0 DL0 QL VDDD 0 sg13g2_buf_1
XBUFL1 DL1 QL VDDD 0 sg13g2_buf_1
XBUFL2 DL2 QL VDDD 0 sg13g2_buf_1
XBUFL3 DL3 QL VDDD 0 sg13g2_buf_1
XBUFL4 DL4 QL VDDD 0 sg13g2_buf_1
XBUFL5 DL5 QL VDDD 0 sg13g2_buf_1

XBUFC0 DC0 QC VDDD 0 sg13g2_buf_1
XBUFC1 DC1 QC VDDD 0 sg13g2_buf_1
XBUFC2 DC2 QC VDDD 0 sg13g2_buf_1
XBUFC3 DC3 QC VDDD 0 sg13g2_buf_1
XBUFC4 DC4 QC VDDD 0 sg13g2_buf_1
XBUFC5 DC5 QC VDDD 0 sg13g2_buf_1
XBUFC6 DC6 QC VDDD 0 sg13g2_buf_1

* switch row, normal mode
* Every trim input and CMP_EN are low. The instance stays on one line, because signoff renames
* probes into an extracted cell (xrow.xswm1.gp to xrow.xswm1_gp) only where the cell's name
* stands on the instance's first line.
XROW OUTP OUTN TRIMP TRIMN CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15 CL0 CL1 CL2 CL3 CL4 CL5 CB0 CB1 CB2 CB3 CB4 CB5 CB6 DM1 DM2 DM3 DM4 DM5 DM6 DM7 DM8 DM9 DM10 DM11 DM12 DM13 DM14 DM15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 DL0 DL1 DL2 DL3 DL4 DL5 0 DC0 DC1 DC2 DC3 DC4 DC5 DC6 0 0 0 0 0 0 0 CLK 0 STROBE VDDD 0 switch_row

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
save v(vddd) v(clk) v(xrow.ckd) v(qm) v(ql) v(qc)
save v(xrow.xswm1.gp) v(xrow.xswm1.gn) v(xrow.xswm2.gp) v(xrow.xswm2.gn) v(xrow.xswm3.gp) v(xrow.xswm3.gn) v(xrow.xswm4.gp) v(xrow.xswm4.gn) v(xrow.xswm5.gp) v(xrow.xswm5.gn) v(xrow.xswm6.gp) v(xrow.xswm6.gn) v(xrow.xswm7.gp) v(xrow.xswm7.gn) v(xrow.xswm8.gp) v(xrow.xswm8.gn) v(xrow.xswm9.gp) v(xrow.xswm9.gn) v(xrow.xswm10.gp) v(xrow.xswm10.gn) v(xrow.xswm11.gp) v(xrow.xswm11.gn) v(xrow.xswm12.gp) v(xrow.xswm12.gn) v(xrow.xswm13.gp) v(xrow.xswm13.gn) v(xrow.xswm14.gp) v(xrow.xswm14.gn) v(xrow.xswm15.gp) v(xrow.xswm15.gn)
save v(xrow.xswl0.gp) v(xrow.xswl0.gn) v(xrow.xswl1.gp) v(xrow.xswl1.gn) v(xrow.xswl2.gp) v(xrow.xswl2.gn) v(xrow.xswl3.gp) v(xrow.xswl3.gn) v(xrow.xswl4.gp) v(xrow.xswl4.gn) v(xrow.xswl5.gp) v(xrow.xswl5.gn)
save v(xrow.xswc0.gp) v(xrow.xswc0.gn) v(xrow.xswc1.gp) v(xrow.xswc1.gn) v(xrow.xswc2.gp) v(xrow.xswc2.gn) v(xrow.xswc3.gp) v(xrow.xswc3.gn) v(xrow.xswc4.gp) v(xrow.xswc4.gn) v(xrow.xswc5.gp) v(xrow.xswc5.gn) v(xrow.xswc6.gp) v(xrow.xswc6.gn)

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
let lowest_m = 1
let highest_m = 15
let lowest_l = 0
let highest_l = 5
let lowest_c = 0
let highest_c = 6
foreach class m l c
  let setup_pass_{$class} = 0
  let setup_fail_{$class} = 0
  let hold_pass_{$class} = 0
  let hold_fail_{$class} = 0
  let setup_{$class} = 0
  let hold_{$class} = 0
  let lowest = lowest_{$class}
  let highest = highest_{$class}
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $index >= lowest and $index <= highest
      let gp_ref_{$class}{$index} = 0
      let gn_ref_{$class}{$index} = 0
    end
  end
end

* nominal CLK pin crossings: rising at 0.525 ns, falling at 2.525 ns, rising at 4.525 ns
let fall_one = 2.525e-9
let rise_two = 4.525e-9

* bisection, one for each class, once for each data polarity
* Every cell of a class takes the class's data edge, as the logic launches them on one edge,
* and a trial passes only if every cell of the class passes. Each search therefore closes on
* the class's worst cell of the drawn row, wherever it sits, with three data edges a trial.
* Setup: the data moves at fall_one - setup and the latch opens on it. The gates' crossing is
* held against trial 0, where the data comes 0.5 ns early, and each later trial halves the
* setup bracket. Hold: the data moves back at rise_two + hold, and the latched gates must
* stay within 10% of VDDD until the run ends, before CLK falls again. Every trial halves the
* hold bracket. Both brackets end 3.9 ps wide.
foreach polarity 0 1
  let level = $polarity
  foreach class m l c
    let setup_pass_{$class} = 0.1e-9
    let setup_fail_{$class} = -0.4e-9
    let hold_pass_{$class} = 0.75e-9
    let hold_fail_{$class} = -0.25e-9
  end

  let trial = 0
  while trial < trials

    * data edges
    foreach class m l c
      if trial = 0
        let setup_{$class} = early
      else
        let setup_{$class} = (setup_pass_{$class} + setup_fail_{$class}) / 2
      end
      let hold_{$class} = (hold_pass_{$class} + hold_fail_{$class}) / 2
      let first = level
      let second = 1 - level
      let setup_start = fall_one - setup_{$class} - edge / 2
      let setup_end = setup_start + edge
      let hold_start = rise_two + hold_{$class} - edge / 2
      let hold_end = hold_start + edge
      alter @vq{$class}[pwl] = [ 0 $&first $&setup_start $&first $&setup_end $&second $&hold_start $&second $&hold_end $&first ]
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

    * the row's nets under names that the loops can build
    let ckd = v(xrow.ckd)
    let gp_m1 = v(xrow.xswm1.gp)
    let gn_m1 = v(xrow.xswm1.gn)
    let gp_m2 = v(xrow.xswm2.gp)
    let gn_m2 = v(xrow.xswm2.gn)
    let gp_m3 = v(xrow.xswm3.gp)
    let gn_m3 = v(xrow.xswm3.gn)
    let gp_m4 = v(xrow.xswm4.gp)
    let gn_m4 = v(xrow.xswm4.gn)
    let gp_m5 = v(xrow.xswm5.gp)
    let gn_m5 = v(xrow.xswm5.gn)
    let gp_m6 = v(xrow.xswm6.gp)
    let gn_m6 = v(xrow.xswm6.gn)
    let gp_m7 = v(xrow.xswm7.gp)
    let gn_m7 = v(xrow.xswm7.gn)
    let gp_m8 = v(xrow.xswm8.gp)
    let gn_m8 = v(xrow.xswm8.gn)
    let gp_m9 = v(xrow.xswm9.gp)
    let gn_m9 = v(xrow.xswm9.gn)
    let gp_m10 = v(xrow.xswm10.gp)
    let gn_m10 = v(xrow.xswm10.gn)
    let gp_m11 = v(xrow.xswm11.gp)
    let gn_m11 = v(xrow.xswm11.gn)
    let gp_m12 = v(xrow.xswm12.gp)
    let gn_m12 = v(xrow.xswm12.gn)
    let gp_m13 = v(xrow.xswm13.gp)
    let gn_m13 = v(xrow.xswm13.gn)
    let gp_m14 = v(xrow.xswm14.gp)
    let gn_m14 = v(xrow.xswm14.gn)
    let gp_m15 = v(xrow.xswm15.gp)
    let gn_m15 = v(xrow.xswm15.gn)
    let gp_l0 = v(xrow.xswl0.gp)
    let gn_l0 = v(xrow.xswl0.gn)
    let gp_l1 = v(xrow.xswl1.gp)
    let gn_l1 = v(xrow.xswl1.gn)
    let gp_l2 = v(xrow.xswl2.gp)
    let gn_l2 = v(xrow.xswl2.gn)
    let gp_l3 = v(xrow.xswl3.gp)
    let gn_l3 = v(xrow.xswl3.gn)
    let gp_l4 = v(xrow.xswl4.gp)
    let gn_l4 = v(xrow.xswl4.gn)
    let gp_l5 = v(xrow.xswl5.gp)
    let gn_l5 = v(xrow.xswl5.gn)
    let gp_c0 = v(xrow.xswc0.gp)
    let gn_c0 = v(xrow.xswc0.gn)
    let gp_c1 = v(xrow.xswc1.gp)
    let gn_c1 = v(xrow.xswc1.gn)
    let gp_c2 = v(xrow.xswc2.gp)
    let gn_c2 = v(xrow.xswc2.gn)
    let gp_c3 = v(xrow.xswc3.gp)
    let gn_c3 = v(xrow.xswc3.gn)
    let gp_c4 = v(xrow.xswc4.gp)
    let gn_c4 = v(xrow.xswc4.gn)
    let gp_c5 = v(xrow.xswc5.gp)
    let gn_c5 = v(xrow.xswc5.gn)
    let gp_c6 = v(xrow.xswc6.gp)
    let gn_c6 = v(xrow.xswc6.gn)

    foreach class m l c
      let lowest = lowest_{$class}
      let highest = highest_{$class}
      let setup_passed = 1
      let hold_passed = 1

      * hold counts from the rising edge, or from the data edge if that came first
      let data_back = missing
      meas tran data_back when v(q{$class})=$&half cross=2 > /dev/null
      if data_back = missing
        echo "error: class $class data edge missing in trial $&trial"
        quit 1
      end
      let hold_from = pin_rise_two
      if data_back < hold_from
        let hold_from = data_back
      end

      foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if $index >= lowest and $index <= highest

          * setup: the gates' crossing between the two rising edges
          let gp_cross = missing
          let gn_cross = missing
          meas tran gp_cross when gp_{$class}{$index}=$&half cross=1 from=$&pin_rise_one to=$&pin_rise_two > /dev/null
          meas tran gn_cross when gn_{$class}{$index}=$&half cross=1 from=$&pin_rise_one to=$&pin_rise_two > /dev/null
          if gp_cross = missing or gn_cross = missing
            echo "error: {$class}{$index} gates did not switch in trial $&trial"
            quit 1
          end
          if trial = 0
            let gp_ref_{$class}{$index} = gp_cross
            let gn_ref_{$class}{$index} = gn_cross
          end
          let gp_shift = abs(gp_cross - gp_ref_{$class}{$index})
          let gn_shift = abs(gn_cross - gn_ref_{$class}{$index})
          if gp_shift > shift_limit or gn_shift > shift_limit
            let setup_passed = 0
          end

          * hold: the latched gates after hold_from
          let gp_base = missing
          let gp_high = missing
          let gp_low = missing
          let gn_base = missing
          let gn_high = missing
          let gn_low = missing
          meas tran gp_base find gp_{$class}{$index} at=$&hold_from > /dev/null
          meas tran gp_high max gp_{$class}{$index} from=$&hold_from > /dev/null
          meas tran gp_low min gp_{$class}{$index} from=$&hold_from > /dev/null
          meas tran gn_base find gn_{$class}{$index} at=$&hold_from > /dev/null
          meas tran gn_high max gn_{$class}{$index} from=$&hold_from > /dev/null
          meas tran gn_low min gn_{$class}{$index} from=$&hold_from > /dev/null
          if gp_base = missing or gp_high = missing or gp_low = missing or gn_base = missing or gn_high = missing or gn_low = missing
            echo "error: {$class}{$index} gate levels missing in trial $&trial"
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
          if gp_glitch > glitch_max or gn_glitch > glitch_max
            let hold_passed = 0
          end

          echo "trial {$polarity}.$&trial {$class}{$index}: shifts $&gp_shift $&gn_shift s, glitches $&gp_glitch $&gn_glitch V"
        end
      end

      * brackets
      if trial > 0
        if setup_passed = 1
          let setup_pass_{$class} = setup_{$class}
        else
          let setup_fail_{$class} = setup_{$class}
        end
      end
      if hold_passed = 1
        let hold_pass_{$class} = hold_{$class}
      else
        let hold_fail_{$class} = hold_{$class}
      end
      let setup_now = setup_{$class}
      let hold_now = hold_{$class}
      echo "trial {$polarity}.$&trial class $class: setup $&setup_now s passed $&setup_passed, hold $&hold_now s passed $&hold_passed"
    end

    set record = interface_{$polarity}_{$&trial}.txt
    wrdata $record v(clk) ckd v(qm) v(ql) v(qc) gp_m1 gn_m1 gp_m2 gn_m2 gp_m3 gn_m3 gp_m4 gn_m4 gp_m5 gn_m5 gp_m6 gn_m6 gp_m7 gn_m7 gp_m8 gn_m8 gp_m9 gn_m9 gp_m10 gn_m10 gp_m11 gn_m11 gp_m12 gn_m12 gp_m13 gn_m13 gp_m14 gn_m14 gp_m15 gn_m15 gp_l0 gn_l0 gp_l1 gn_l1 gp_l2 gn_l2 gp_l3 gn_l3 gp_l4 gn_l4 gp_l5 gn_l5 gp_c0 gn_c0 gp_c1 gn_c1 gp_c2 gn_c2 gp_c3 gn_c3 gp_c4 gn_c4 gp_c5 gn_c5 gp_c6 gn_c6
    let trial = trial + 1
  end
end
.endc
.end
