# Nuncal datasheet

Nuncal is a 10-bit, 250 MS/s current-steering transmit DAC hard macro for one I/Q baseband
channel on IHP SG13G2 (sg13_lv devices). Fifteen thermometer MSB units of 64 LSB currents and
a 6-bit binary LSB array steer 2 mA full scale into two 100 ohm loads. The MSB units are small
on purpose: a production trim measures each of them against the LSB array, the macro returns a
table of 15 correction words over a scan chain, and a 7-bit calibration DAC (calDAC) adds the
word of the present thermometer code to the output in normal mode. With the table loaded, the
end-point INL stays within 1 LSB.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and digital supplies, 1.08 to 1.32 V each |
| IREF | in | 62.5 uA sunk by the macro |
| OUTP, OUTN | out | current outputs, each into 100 ohm to VDDA with 2 pF |
| CLK | in | 250 MHz in normal mode, 20 MHz during a trim |
| RST_N | in | asynchronous reset, low active, released on the third CLK rising edge after it rises; the table resets to word 64 (no correction) |
| DATA[9:0] | in | offset binary, registered on CLK rising |
| TRIM | in | synchronised; a rising edge after reset starts a trim |
| TRIM_DONE, TRIM_FAULT | out | trim finished; trim result not usable |
| SCAN_EN, SCAN_IN, SCAN_OUT | in, in, out | 105-bit table shift, one bit a CLK, ignored during a trim |

The differential output is V(OUTN) - V(OUTP) = (I_P - I_N) x 100 ohm. One LSB is 0.391 mV,
and full scale is about +-0.2 V.

## Operating conditions

| Condition | Range |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V each; the two may sit at opposite ends of the range |
| Temperature | -40 to 85 C |
| IREF | 62.5 uA, present at least 20 us before TRIM rises |
| CLK | 250 MHz in normal mode, 20 MHz during a trim and a scan |
| Loads | 100 ohm to VDDA and 2 pF on each output |

## Normal mode

DATA is registered on a rising CLK edge, decoded into the thermometer count, the six LSB bits
and the table word of that count, and registered again on the next rising edge. The switch
drivers pass the new state at the falling edge that follows, so the output moves 1.5 clock
cycles (6 ns at 250 MHz) after the edge that took DATA, plus the switches' own delay, and
settles to 0.5 LSB within the figure of the settling row below. The comparator draws no
current, and the table and trim engine get no clock.

## Performance

Every row of the specification and our own rows, with the worst figure over corners and seeds.
The figures come from the clean-clone CI run of commit 288213b (`bash .ci/run`), read from its
run folders (build/signoff/nuncal/spec/values.csv). Transistor rows simulate the extracted array (capacitance only) with the
other blocks as schematics; model rows run the real-number model with parameters read at ports
from the same netlist at each corner and seed. The power goal, analog and logic together, is
3.41 + 1.85 = 5.27 mW against 8 mW.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| inl | at most 1.0 LSB | 0.3486 | fast sample 2 | 0.1689 to 0.3486 (6 runs) | transistors, extracted array |
| dnl | at most 0.75 LSB | 0.3426 | slow sample 2 | 0.1766 to 0.3426 (6 runs) | transistors, extracted array |
| trim_cycles | at most 160 cycles | 145 | tt sample 1 | 145 to 145 (6 runs) | transistors, extracted array |
| trim_saturated | at most 0 words | 0 | tt sample 1 | 0 to 0 (6 runs) | transistors, extracted array |
| model_agreement | at most 0.2 LSB | 0.05303 | slow sample 2 | 0.03329 to 0.05303 (6 runs) | model against transistors |
| inl_stretch (stretch) | at most 0.5 LSB | 0.3486 | fast sample 2 | 0.1689 to 0.3486 (6 runs) | transistors, extracted array |
| model_inl | at most 1.0 LSB | 0.5293 | slow sample 6 | 0.1738 to 0.5293 (21 runs) | model |
| model_dnl | at most 0.75 LSB | 0.3798 | tt sample 1 | 0.1373 to 0.3798 (21 runs) | model |
| model_inl_stretch (stretch) | at most 0.5 LSB | 0.5293 | slow sample 6 | 0.1738 to 0.5293 (21 runs) | model |
| sfdr | at least 60 dBc | 64.88 | slow sample 4 | 64.88 to 69.57 (7 runs) | model |
| sfdr_stretch (stretch) | at least 66 dBc | 64.88 | slow sample 4 | 64.88 to 69.57 (7 runs) | model |
| settling | at most 3.0 ns | 2.426 | slow |  | transistors, extracted array |
| power | at most 8.0 mW | 3.413 | tt |  | transistors, extracted array |
| logic_power | at most 8.0 mW | 1.853 | flow bench |  | routed logic |
| function | at most 1.0 LSB | 0.3828 | fast | 0.1914 to 0.3828 (3 runs) | transistors, extracted array |
| function_tt | at least 60 dBc | 70.07 | tt |  | transistors, extracted array |
| msb_sigma | at most 0.007  | 0.002539 | tt, sigma/mean of 30 samples |  | transistors, extracted array |
| lsb_sigma | at most 0.01  | 0.004808 | tt, sigma/mean of 30 samples |  | transistors, extracted array |
| logic_bench | at most 0 failures | 0 | tt |  | Icarus, logic and model |
| logic_reset | at most 0 outputs | 0 | tt |  | Icarus, logic and model |
| slack_slow | at least 0 ns | 0.2066 | flow bench |  | routed logic |
| slack_fast | at least 0 ns | 0.1155 | flow bench |  | routed logic |
| route_violations | at most 0 violations | 0 | flow bench |  | routed logic |
| reload_inl (ours) | at most 1.0 LSB | 0.2485 | tt, hot sweep (cold 0.2153) |  | transistors, extracted array |
| reload_dnl (ours) | at most 0.75 LSB | 0.2679 | tt, hot sweep (cold 0.2284) |  | transistors, extracted array |
| bias_ratio_sigma (ours) | at most 0.004  | 0.002167 | tt, sigma/mean of 30 samples |  | transistors, extracted array |
| bias_ratio (ours) | at least 0.9925 and at most 1.0075  | 1.006 | fast | 1.003 to 1.006 (3 runs) | transistors, extracted array |
| driver_slack (ours) | at least 0.1 ns | 0.3651 | flow bench |  | routed logic |
| clock_kick (ours) | at most 0.25 LSB | 0.1738 | slow | 0.16 to 0.1738 (3 runs) | transistors, extracted array |
| startup_settle (ours) | at most 10 us | 0.7215 | fast | 0.5064 to 0.7215 (3 runs) | transistors, extracted array |
| replica_overshoot (ours) | at most 10 % | 9.263e-08 | slow | 0 to 9.263e-08 (3 runs) | transistors, extracted array |
| tone_hd2 (ours) | at most -60 dBc | -81.63 | tt |  | transistors, extracted array |
| tone_hd3 (ours) | at most -60 dBc | -71.73 | tt |  | transistors, extracted array |
| model_tone_sfdr (ours) | at least 60 dBc | 67.99 | tt |  | model, nominal |
| model_tone_hd2 (ours) | at most -60 dBc | -85.57 | tt |  | model, nominal |
| model_tone_hd3 (ours) | at most -60 dBc | -71.37 | tt |  | model, nominal |
| interface_hold_fast (ours) | at most 0.15 ns | 0.1245 | fast |  | transistors, schematic |
| interface_hold (ours) | at most 0.25 ns | 0.2418 | slow | 0.1245 to 0.2418 (3 runs) | transistors, schematic |
| interface_setup_fast (ours) | at most -0.05 ns | -0.09094 | fast |  | transistors, schematic |
| interface_setup (ours) | at most -0.05 ns | -0.09094 | fast | -0.1965 to -0.09094 (3 runs) | transistors, schematic |

The plots below are made by doc/plots.py (`make plots RUN=build/signoff/nuncal/spec`, which
needs matplotlib) from the run folders of the same CI run: INL and DNL of the transistor run at
tt, sample 1; the model's spectrum of the slow-corner sample with the lowest SFDR, its largest
spur marked; the full-scale steps of the settling bench at the slow corner. Redrawn from that
run, each came out the same as from the earlier run of commit e5c0e0c. The array's picture is
drawn by layout/plot.py from the layout that layout/array.py makes.

![INL and DNL before and after trim](linearity.png)

![Model spectrum at the slow corner, the worst of seven seeds](model_spectrum.png)

![Full-scale settling at the slow corner](settling.png)

![Array layout](array_layout.png)

## Production trim

The macro holds no non-volatile memory. A tester trims each part once, reads the table out and
stores it; the system shifts it back in at every power-up.

| Step | Action | Condition |
|---|---|---|
| 1 | Power VDDA and VDDD, RST_N low, CLK running at 20 MHz | supplies within 1.08 to 1.32 V |
| 2 | Apply IREF | 62.5 uA sunk |
| 3 | Wait | at least 20 us from IREF to TRIM, for the bias lines to settle |
| 4 | RST_N high, TRIM low | TRIM still low at the third rising CLK edge after RST_N rises |
| 5 | TRIM high and held | the trim starts 2 cycles later |
| 6 | Wait for TRIM_DONE | within 160 CLK cycles of TRIM rising (8 us at 20 MHz) |
| 7 | Read TRIM_FAULT | high: reject the part |
| 8 | Scan out | SCAN_EN high, read SCAN_OUT before each of 105 rising CLK edges |
| 9 | Store | 105 bits, 15 words of 7 bits, in the system's memory |
| 10 | At every power-up | steps 1 to 4, then SCAN_EN high from the third rising CLK edge after RST_N rises, 105 bits into SCAN_IN, then SCAN_EN low |

TRIM_FAULT is set when a word had to be clamped to 1 or 127, when a search ended at 0 or 127,
or when unit 1, searched again at the end of the trim, moved by more than 2 words (the bias was
still settling, or the supply moved). TRIM held high through a reset starts nothing, because its
synchroniser resets to 1, so only a fresh rising edge starts a trim. SCAN_EN is ignored while a
trim runs.

RST_N is released through a two-register synchroniser, so the logic leaves reset on the third
rising CLK edge after RST_N rises. SCAN_EN may be high from that edge on. A scan that starts
on the second edge loses its first bit, and word 1 then comes up wrong with no flag. A TRIM rise
counts only if the third edge still samples TRIM low, which step 4 gives.

The trim takes 145 cycles from the TRIM edge to TRIM_DONE: two start cycles, the chopped search
of unit 1, fifteen searches of 7 cycles, the repeat of unit 1, and the arithmetic and word
writes. Each search is a 7-step successive approximation on the calDAC against the LSB array,
its dummy and a 16 I_u pedestal.

### Scan format

The chain is the table itself, 15 words of 7 bits. Word 1 leaves first, most significant bit
first, and SCAN_OUT shows the next bit before each rising edge. SCAN_IN enters behind the least
significant bit of word 15, so 105 shifts replace the whole table and a shift of 105 with
SCAN_IN tied to SCAN_OUT leaves it unchanged. A pause in SCAN_EN, even in the middle of a word,
holds the chain where it is. Word k corrects thermometer count k, and word 64 is no correction.
The table stores any 7-bit value, so a word of 0 loaded by scan is applied as it stands (0.25 LSB
steps below word 64, 16 LSB down); the trim itself writes words from 1 to 127 only.

## The carry step

The trim subtracts the mean of the 15 unit codes. This cancels the comparator's offset, the
pedestal's error and the trim loads' mismatch, and sets every MSB unit to the mean MSB current.
The difference d between that mean and the LSB array plus its dummy is then left as an equal
step at every carry, with a sawtooth of INL of the same size. Because the MSB and LSB bias
lines come from separate replicas, d is set mostly by the MSB to LSB bias ratio: a ratio 0.4%
off is a step of 0.26 LSB. The trim therefore also searches unit 1 with the comparator's inputs
crossed, which gives the offset o on its own, and adds k d to word k, which moves every unit
from the mean onto REF. What remains is the pedestal's error and the rounding of o.

The linearity bench prints the step before its correction as `carry_step_lsb` and the mean DNL
of the 15 carries after trim as `mean_carry_dnl_lsb`. In the CI run of commit 288213b on the extracted
array (two seeds at each corner) the step before correction was -0.23 to -0.53 LSB, and after
the carry term the mean carry DNL was -0.05 to +0.11 LSB, +0.04 LSB on average over the six
runs, against a 0.75 LSB DNL limit that the step shares with the units' mismatch.
