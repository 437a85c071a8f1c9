# Nuncal datasheet

Nuncal is a 10-bit, 250 MS/s current-steering transmit DAC hard macro for one I/Q baseband
channel on IHP SG13G2 (sg13_lv devices). Fifteen thermometer MSB units of 64 LSB currents and
a 6-bit binary LSB array steer 2 mA full scale into two 100 ohm loads. The MSB units are small
on purpose: a production trim measures each of them against the LSB array, the macro returns a
table of 15 correction words over a scan chain, and a 7-bit calibration DAC (calDAC) adds the
word of the present thermometer code to the output in normal mode. With the table loaded, the
end-point INL stays within 1 LSB.

Every figure below names the run that made it and says whether it comes from transistors or
from the real-number model. The CI run is one clean-clone run of `bash .ci/run` on commit
2080a92, which runs the sign-off on every configuration in signoff/. Its transistor benches
simulate the extracted unit array and switch row (capacitance only) with the calibration DAC,
comparator and bias as schematics, and its model benches run the model with parameters read
at ports from the same netlist at each corner and seed.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and digital supplies, 1.08 to 1.32 V each |
| IREF | in | 62.5 uA sunk by the macro |
| OUTP, OUTN | out | current outputs, each into 100 ohm to VDDA with 2 pF |
| CLK | in | 250 MHz in normal mode, 20 MHz during a trim |
| RST_N | in | asynchronous reset, low active; the table resets to word 64 (no correction) |
| DATA[9:0] | in | offset binary, taken on CLK rising |
| TRIM | in | a rising edge after reset starts a trim |
| TRIM_DONE, TRIM_FAULT | out | trim finished; trim result not usable |
| SCAN_EN, SCAN_IN, SCAN_OUT | in, in, out | 105-bit table shift, one bit a CLK, ignored during a trim |

The differential output is V(OUTN) - V(OUTP) = (I_P - I_N) x 100 ohm. Code 1023 puts all of
full scale on OUTP, so OUTP sits 0.2 V below VDDA and OUTN at VDDA. One LSB is 0.391 mV.

## Operating conditions

| Condition | Range |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V each; the two may sit at opposite ends of the range |
| Temperature | -40 to 85 C |
| IREF | 62.5 uA, present at least 20 us before TRIM rises |
| CLK | up to 250 MHz in normal mode and for a scan, 20 MHz during a trim, 50% duty in every run |
| Loads | 100 ohm to VDDA and 2 pF on each output |

The specification's figures are held at three corners:

| Corner | MOS | VDDA and VDDD | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case (wcs) |
| fast | ff | 1.32 V | 85 C | best case (bcs) |

The logic is timed on the kit's Liberty, whose corners differ: slow is 1.08 V at 125 C and fast
1.32 V at -40 C, each with a 5% derate. Supplies at opposite ends of the range and ten other
crossings were run once per block outside CI (`make crossed`, design notes, Crossed corners).

## Normal mode

DATA is taken on a rising CLK edge, decoded into the thermometer count, the six LSB bits and the
table word of that count, and registered again on the next rising edge. The switch drivers
pass the new state at the falling edge that follows. The output therefore moves 1.5 clock
cycles (6 ns at 250 MHz) after the rising edge that took DATA, plus the switches' own delay,
and a full-scale step is within 0.5 LSB 2.41 ns after that falling edge at the slow
corner (settling row). The comparator draws no current, and the table and trim engine get no
clock.

### Interface timing

All times are at the pins, from the rising CLK edge at the pin, for the routed logic at the
slow and fast Liberty corners (flow bench, CI run). The logic's clock tree delays the
registers' edge by about 1.2 ns at the slow corner, so the window in which DATA must be stable
lies after the pin's edge.

| Parameter | Slow | Fast | Datasheet value |
|---|---|---|---|
| DATA setup (negative: may arrive after the edge) | -0.74 | -0.30 | DATA stable from 0.30 ns |
| DATA hold | 1.04 | 0.42 | to 1.05 ns after the edge |
| SCAN_EN, SCAN_IN setup | 0.98 | 0.37 | 0.99 ns before the edge |
| SCAN_EN, SCAN_IN hold | 1.03 | 0.41 | 1.04 ns after the edge |
| SCAN_OUT after the edge | at most 2.04 | at least 0.72 | 0.72 to 2.04 ns |
| CLK high time, 250 MHz | | | at least 1.64 ns |

A source that launches DATA on the same rising edge must therefore change it between
1.05 ns after that edge and 0.30 ns after the next one. The high time comes from
the setup slack that the logic keeps at the switch drivers (0.365 ns at the slow
corner): the drivers take their data at the falling edge, so a shorter high phase eats that
slack. Every bench ran CLK at 50% duty, and duty cycles away from it were not simulated.

TRIM and RST_N are asynchronous. RST_N clears the logic at once and is released through a
two-register synchroniser, so the logic leaves reset on the third rising CLK edge after RST_N
rises, and no setup or hold applies to its release. SCAN_EN may be high from that third edge on,
and a TRIM rise counts only if that edge still sees TRIM low. TRIM passes its own two-register
synchroniser, so a trim starts two cycles after the edge that sees it high.

### Outputs

| Parameter | Value | Source |
|---|---|---|
| Full scale | 2 mA differential at IREF = 62.5 uA, 32 x IREF | design; IREF within 10% checked by `make iref` |
| Output swing | each output from VDDA down to VDDA - 0.2 V into its 100 ohm | design |
| Output resistance of the output that carries full scale (code 0 or 1023) | 71 kOhm | model bench ports run, tt sample 1, CI run |
| Output capacitance of the macro, each output | 0.30 pF with no source on it; each source adds 0.34 to 13.8 fF as it joins, 0.16 pF summed over the 28 | model_tone bench's capacitance run, tt, CI run, at 100 MHz |
| Glitch impulse before a full-scale step, rising / falling, differential | 1.73 / 1.83 pV s | settling bench, slow, CI run |

The glitch impulse is the area of the output's move the wrong way before a full-scale step,
from the falling CLK edge until the output crosses back through its level before the step.
The two directions differ by 6%, so a small part of it is a code-dependent error; no row
limits it yet.

Full scale follows IREF in proportion, and the trim and the linearity are ratios, so an IREF
error is a gain error. Every figure above used 62.5 uA from a source of 10 Mohm and 2 pF. With
IREF 10% low and 10% high, the largest error of the untrimmed full-scale sine against its
end-point line stays at 0.18 to 0.42 LSB (limit 1.0) at tt, slow, fast and with VDDA at 1.08 V
against VDDD at 1.32 V, where the outputs have the least headroom, against 0.19 to 0.38 LSB at
62.5 uA (`make iref`, transistors, extracted array, without mismatch, a run outside CI, design
notes, Crossed corners). That run was made on the switch row of commit 6b20e67, before each
cell had its own data inverters, and has not been made again on the present row. An IREF
within 10% of 62.5 uA therefore set full scale without costing linearity there.

### Power

| Supply | Power at 250 MS/s, tt | Source |
|---|---|---|
| VDDA (array, bias, calDAC, loads) | 3.23 mW | tone bench, transistors, CI run |
| VDDD (switch drivers, clock buffer) | 0.22 mW | tone bench, transistors, CI run |
| VDDD (logic) | 1.85 mW | flow bench, routed logic at typical Liberty, an estimate |
| Total | 5.31 mW | limit 8 mW |

The tone bench plays a -1 dBFS tone, and the logic's estimate toggles DATA at random with the
table and trim engine gated off.

## Performance

Rows of the specification, with the worst figure over corners and seeds in the CI run. The
linearity figures are after trim, and the untrimmed ones beside them come from the same runs,
before the trim writes the table. The tone and the sine run without a trim.

| Figure | Limit | Worst | Worst before trim | Runs | Source |
|---|---|---|---|---|---|
| INL, end-point | 1.0 LSB | 0.34 (slow sample 2) | 0.64 | 3 corners, 2 seeds each | transistors |
| DNL, carry steps included | 0.75 LSB | 0.31 (slow sample 2) | 0.71 | 3 corners, 2 seeds each | transistors |
| INL, all 1024 codes | 1.0 LSB | 0.49 (slow sample 7) | 1.09 | 3 corners, 7 seeds each | model |
| DNL, all 1024 codes | 0.75 LSB | 0.41 (tt sample 1) | 0.76 | 3 corners, 7 seeds each | model |
| Model INL against transistors | 0.2 LSB | 0.049 | | 3 corners, 2 seeds each | model and transistors |
| Trim length | 160 cycles | 145 | | 3 corners, 2 seeds each | transistors, logic cosimulated |
| Saturated words | 0 | 0 | | 3 corners, 2 seeds each | transistors, logic cosimulated |
| Full-scale settling to 0.5 LSB | 3.0 ns | 2.41 | | slow | transistors |
| SFDR, -1 dBFS at 24.6 MHz | at least 60 dBc | 60.9 (slow sample 4) | | slow, 7 seeds | model |
| SFDR, -1 dBFS at 24.4 MHz | at least 60 dBc | 70.6 | | tt, nominal | transistors, no trim |
| SFDR, -1 dBFS at 25.4 MHz, 128 samples | at least 60 dBc | 66.3 (slow sample 2) | | slow, nominal and 2 seeds | transistors, no trim, `make tone-slow` |
| Power, analog and drivers | 8 mW | 3.45 | | tt | transistors |
| Power, logic | 8 mW | 1.85 | | typical Liberty | routed logic |
| Largest error of a full-scale sine | 1.0 LSB | 0.37 (fast) | | 3 corners, nominal | transistors, no trim |
| MSB unit current, sigma over mean | 0.7% | 0.26% | | tt, 30 seeds | transistors |
| LSB unit current, sigma over mean | 1.0% | 0.48% | | tt, 30 seeds | transistors |

The stretch goals are INL within 0.5 LSB, met on transistors (0.34 LSB) and on the model
(0.49 LSB), and SFDR of at least 66 dBc, missed at three of the seven seeds (worst 60.9 dBc,
set by the fourth harmonic, which comes from that seed's spread of MSB switching instants).
The row of the 128-sample tone at the slow corner comes from `make tone-slow`, a run by hand
outside CI on the commit of the CI run (design notes, Slow-corner tone); without mismatch it
reads 73.7 dBc.

The transistor sweep holds codes 0 and 1023, both codes of each of the 15 carries and every
code of the middle segment (448 to 511), 94 codes after trim. Before trim it holds the end codes
and the carries (32 codes), because the calibration word does not change inside a segment. The
model sweeps all 1024 codes.

The plots are made by doc/plots.py from the run folders of the CI run. The linearity plot shows
the transistor run with the largest INL after trim, the spectrum the slow-corner model seed
with the lowest SFDR with its largest spur marked, and the settling plot each full-scale step at
the slow corner inside its 0.5 LSB band. The layout pictures are drawn by layout/plot.py.

![INL and DNL before and after trim](linearity.png)

![Model spectrum at the slow corner, the worst of seven seeds](model_spectrum.png)

![Full-scale settling at the slow corner](settling.png)

![Array layout](array_layout.png)

![Switch row layout](switch_row_layout.png)

## Production trim

The macro holds no non-volatile memory. A tester trims each part once, reads the table out and
stores it, and the system shifts it back in at every power-up. The trim may run at any supply
and temperature in the operating range, because the linearity rows trim and sweep at every
corner. A table trimmed at 1.2 V and 27 C and then used at 1.08 V and -40 C or at 1.32 V and
85 C keeps its INL within 0.25 LSB and its DNL within 0.27 LSB (reload bench,
tt process without mismatch, transistors, CI run), so one trim at the tester's own conditions
serves the whole range.

| Step | Action | Condition |
|---|---|---|
| 1 | Power VDDA and VDDD, RST_N low, CLK running at 20 MHz | supplies within 1.08 to 1.32 V |
| 2 | Apply IREF | 62.5 uA sunk |
| 3 | Wait | at least 20 us from IREF to TRIM, for the bias lines to settle |
| 4 | RST_N high, TRIM low | TRIM still low at the third rising CLK edge after RST_N rises |
| 5 | TRIM high and held | the trim starts 2 cycles later |
| 6 | Wait for TRIM_DONE | within 160 CLK cycles of TRIM rising (8 us at 20 MHz) |
| 7 | Read TRIM_FAULT | low: the table is good |
| 8 | Scan out | SCAN_EN high, read SCAN_OUT before each of 105 rising CLK edges |
| 9 | Store | 105 bits, 15 words of 7 bits, in the system's memory |
| 10 | At every power-up | steps 1 to 4, then SCAN_EN high from the third rising CLK edge after RST_N rises, 105 bits into SCAN_IN, then SCAN_EN low |

The trim takes 145 cycles from the TRIM edge to TRIM_DONE: two start cycles, the chopped search
of unit 1, fifteen searches of 7 cycles, the repeat of unit 1, and the arithmetic and word
writes. Each search is a 7-step successive approximation on the calDAC against the LSB array,
its dummy and a 16 I_u pedestal. The bias lines settle within 0.72 us of IREF at every
corner (startup bench, CI run), well inside the 20 us of step 3.

### When the trim fails

TRIM_FAULT is set when a word had to be clamped to 1 or 127, when a search ended at 0 or 127,
or when unit 1, searched again at the end of the trim, moved by more than 2 words. The first two
mean that an MSB unit lies beyond the calDAC's range of 15.75 LSB, the third that the bias or a
supply moved during the trim.

| Seen by the tester | Action |
|---|---|
| TRIM_DONE not high 160 cycles after TRIM rose | Check CLK, IREF and that TRIM was still low at the third edge after RST_N rose. Bring TRIM low for at least two cycles and high again, which starts a new trim; if TRIM_DONE stays low a second time, reject the part. |
| TRIM_FAULT high with TRIM_DONE | Wait 20 us with IREF applied and trim once more as above; a second TRIM_FAULT rejects the part. Do not store the table of a faulted trim. |

TRIM held high through a reset starts nothing, because its synchroniser resets to 1, so only a
fresh rising edge starts a trim. SCAN_EN is ignored while a trim runs. A new trim clears
TRIM_DONE and TRIM_FAULT at its start.

### Scan format

The chain is the table itself, 15 words of 7 bits. Word 1 leaves first, most significant bit
first, and SCAN_OUT shows the next bit before each rising edge. SCAN_IN enters behind the least
significant bit of word 15, so 105 shifts replace the whole table and a shift of 105 with
SCAN_IN tied to SCAN_OUT leaves it unchanged. A pause in SCAN_EN, even in the middle of a word,
holds the chain where it is. Word k corrects thermometer count k, and word 64 is no correction.
The table stores any 7-bit value, so a word of 0 loaded by scan is applied as it stands (0.25 LSB
steps below word 64, 16 LSB down); the trim itself writes words from 1 to 127 only. A scan that
starts on the second edge after RST_N rises loses its first bit, and word 1 then comes up wrong
with no flag.

## The carry step

The trim subtracts the mean of the 15 unit codes. This cancels the comparator's offset, the
pedestal's error and the trim loads' mismatch, and sets every MSB unit to the mean MSB current.
The difference d between that mean and the LSB array plus its dummy is then left as an equal
step at every carry, with a sawtooth of INL of the same size. Because the MSB and LSB bias
lines come from separate replicas, d is set mostly by the MSB to LSB bias ratio: its sigma over
30 seeds is 0.22% (units bench, tt, transistors, CI run), a carry step of
0.14 LSB sigma. The trim therefore also searches unit 1 with the comparator's inputs
crossed, which gives the offset o on its own, and adds k d to word k, which moves every unit
from the mean onto REF. What remains is the pedestal's error and the rounding of o.

In the CI run the step before this correction (`carry_step_lsb`) was -0.39 to -0.06 LSB over the
six transistor runs, and after it the mean DNL of the 15 carries (`mean_carry_dnl_lsb`) was
-0.08 to +0.21 LSB, +0.07 on average; the slow corner gave the two largest (+0.13 and +0.21).
