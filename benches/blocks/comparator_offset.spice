* Trim comparator offset and hysteresis without mismatch

.options method=gear reltol=1e-4

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSS vss 0 0
IBT vdda vbt 10u
XMBT vbt vbt vss vss sg13_lv_nmos w=2u l=1u

* Staircase input
* From 200 ns one trial every 50 ns. After two start cycles the load node difference
* climbs from -0.165 mV to +0.165 mV in 0.03 mV steps and comes back, first straight
* (cycles 2 to 25), then crossed (cycles 26 to 49). No step sits at zero.
ITRIMN trimn vss 156u
ITRIMP trimp vss PWL(0 156u
+ 200.1n 155.9875u 250.0n 155.9875u 250.1n 155.9875u 300.0n 155.9875u 300.1n 156.1375u 350.0n 156.1375u 350.1n 156.1125u 400.0n 156.1125u
+ 400.1n 156.0875u 450.0n 156.0875u 450.1n 156.0625u 500.0n 156.0625u 500.1n 156.0375u 550.0n 156.0375u 550.1n 156.0125u 600.0n 156.0125u
+ 600.1n 155.9875u 650.0n 155.9875u 650.1n 155.9625u 700.0n 155.9625u 700.1n 155.9375u 750.0n 155.9375u 750.1n 155.9125u 800.0n 155.9125u
+ 800.1n 155.8875u 850.0n 155.8875u 850.1n 155.8625u 900.0n 155.8625u 900.1n 155.8625u 950.0n 155.8625u 950.1n 155.8875u 1000.0n 155.8875u
+ 1000.1n 155.9125u 1050.0n 155.9125u 1050.1n 155.9375u 1100.0n 155.9375u 1100.1n 155.9625u 1150.0n 155.9625u 1150.1n 155.9875u 1200.0n 155.9875u
+ 1200.1n 156.0125u 1250.0n 156.0125u 1250.1n 156.0375u 1300.0n 156.0375u 1300.1n 156.0625u 1350.0n 156.0625u 1350.1n 156.0875u 1400.0n 156.0875u
+ 1400.1n 156.1125u 1450.0n 156.1125u 1450.1n 156.1375u 1500.0n 156.1375u 1500.1n 155.8625u 1550.0n 155.8625u 1550.1n 155.8875u 1600.0n 155.8875u
+ 1600.1n 155.9125u 1650.0n 155.9125u 1650.1n 155.9375u 1700.0n 155.9375u 1700.1n 155.9625u 1750.0n 155.9625u 1750.1n 155.9875u 1800.0n 155.9875u
+ 1800.1n 156.0125u 1850.0n 156.0125u 1850.1n 156.0375u 1900.0n 156.0375u 1900.1n 156.0625u 1950.0n 156.0625u 1950.1n 156.0875u 2000.0n 156.0875u
+ 2000.1n 156.1125u 2050.0n 156.1125u 2050.1n 156.1375u 2100.0n 156.1375u 2100.1n 156.1375u 2150.0n 156.1375u 2150.1n 156.1125u 2200.0n 156.1125u
+ 2200.1n 156.0875u 2250.0n 156.0875u 2250.1n 156.0625u 2300.0n 156.0625u 2300.1n 156.0375u 2350.0n 156.0375u 2350.1n 156.0125u 2400.0n 156.0125u
+ 2400.1n 155.9875u 2450.0n 155.9875u 2450.1n 155.9625u 2500.0n 155.9625u 2500.1n 155.9375u 2550.0n 155.9375u 2550.1n 155.9125u 2600.0n 155.9125u
+ 2600.1n 155.8875u 2650.0n 155.8875u 2650.1n 155.8625u)
CTRIMP trimp vss 1p
CTRIMN trimn vss 1p

* Controls through 500 ohm
VEN enable_source vss PWL(0 0 200n 0 200.1n {vddd})
REN enable_source cmp_en 500
VCHOP chop_source vss PWL(0 0 1500n 0 1500.1n {vddd})
RCHOP chop_source cmp_chop 500
VSTROBE strobe_source vss PULSE(0 {vddd} 225n 100p 100p 24.9n 50n)
RSTROBE strobe_source strobe 500

XC trimp trimn cmp_out cmp_en cmp_chop strobe vbt vdda vddd vss comparator
CLOAD cmp_out vss 20f

.control
set num_threads=1
save v(cmp_out) v(xc.loada) v(xc.loadb) v(vddd)
tran 0.2n 2700n
meas tran vdd find v(vddd) at=1n
let load_diff = v(xc.loada) - v(xc.loadb)

* input and decision of every trial
let input = vector(50) * 0
let decision = vector(50) * 0
let missing = 0
let cycle = 2
while cycle lt 50
  let t_strobe = 200e-9 + cycle * 50e-9 + 25e-9
  let t_before = t_strobe - 0.2e-9
  let t_sample = t_strobe + 24.5e-9
  let diff_before = 1
  let out_sample = -1
  meas tran diff_before find load_diff at=$&t_before
  meas tran out_sample find v(cmp_out) at=$&t_sample
  if (out_sample lt 0) or (diff_before eq 1)
    let missing = missing + 1
  end
  let input[cycle] = diff_before
  let decision[cycle] = out_sample gt vdd/2
  let cycle = cycle + 1
end

* Thresholds of the four ramps, each midway between the two trials around the flip.
* A ramp that never flips or flips more than once, and a measure that failed, count
* as failures.
let threshold = vector(4) * 0
let flips = vector(4) * 0
let ramp = 0
while ramp lt 4
  let first = 2 + 12 * ramp
  let k = first + 1
  while k lt first + 12
    if decision[k] ne decision[k - 1]
      let flips[ramp] = flips[ramp] + 1
      let threshold[ramp] = (input[k] + input[k - 1]) / 2
    end
    let k = k + 1
  end
  let ramp = ramp + 1
end
let failures = missing
let ramp = 0
while ramp lt 4
  if flips[ramp] ne 1
    let failures = failures + 1
  end
  let ramp = ramp + 1
end
let offset_straight = (threshold[0] + threshold[1]) / 2
let offset_crossed = (threshold[2] + threshold[3]) / 2
let hysteresis = max(abs(threshold[0] - threshold[1]), abs(threshold[2] - threshold[3]))
print input decision
let resolution = abs(input[3] - input[2]) / 2
print failures offset_straight offset_crossed hysteresis resolution
.endc

.end
