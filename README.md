# Nuncal

Nuncal is a 10-bit, 250 MS/s current-steering transmit DAC hard macro for one I/Q baseband
channel on IHP SG13G2, built from sg13_lv devices. Its fifteen thermometer MSB units are kept
small, and a production trim measures each of them against the LSB array and stores a
correction word for every thermometer code. A 7-bit calibration DAC adds that word to the
output in normal mode, which keeps the end-point INL within 1 LSB.

```
 DATA[9:0] CLK RST_N TRIM SCAN_*                         IREF (62.5 uA sunk)
     |                                                      |
 +---v---------------------------+  cmp_out  +--------------v--+
 | nuncal_logic (SystemVerilog)  |<----------| comparator      |
 | input register, decoder,      |  en, chop | trim loads, chop|
 | 15 x 7 table, trim engine     |---------->| preamp, latch   |
 +---+---------------------------+           +--^---------^----+
     | 53 outputs, each through a kit buffer    | TRIMP   | TRIMN      +--------+
 +---v-------------------------------------+    |         |            |  bias  |
 | switch_row (drawn): clock_buffer, trunks |----+---------+            +-+----+-+
 | and 28 switch_cells, P/N/trim switches   |---> OUTP, OUTN  (100 ohm    | VBM  | VBL
 +---^---------------------^----------------+      and 2 pF each)         |      |
     | 15 units, 6 LSB bits | 7 calDAC bits                               |      |
 +---+----------------------+--+   +--------------------+                 |      |
 | array: 60 segments, 64 LSB  |   | caldac: 7 bits,    |<----------------+------+
 | cells, dummy, two replicas  |   | quarter, pedestal  |
 +-----------------------------+   +--------------------+
```

## Results

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| inl | at most 1.0 LSB | 0.3386 | slow sample 2 | 0.1848 to 0.3386 (6 runs) | transistors, extracted array and switch row |
| dnl | at most 0.75 LSB | 0.3145 | slow sample 2 | 0.1197 to 0.3145 (6 runs) | transistors, extracted array and switch row |
| trim_cycles | at most 160 cycles | 145 | tt sample 1 | 145 to 145 (6 runs) | transistors, extracted array and switch row |
| trim_saturated | at most 0 words | 0 | tt sample 1 | 0 to 0 (6 runs) | transistors, extracted array and switch row |
| model_agreement | at most 0.2 LSB | 0.04854 | slow sample 1 | 0.02478 to 0.04854 (6 runs) | model against transistors |
| inl_stretch (stretch) | at most 0.5 LSB | 0.3386 | slow sample 2 | 0.1848 to 0.3386 (6 runs) | transistors, extracted array and switch row |
| model_inl | at most 1.0 LSB | 0.4932 | slow sample 7 | 0.1789 to 0.4932 (21 runs) | model |
| model_dnl | at most 0.75 LSB | 0.4138 | tt sample 1 | 0.1454 to 0.4138 (21 runs) | model |
| model_inl_stretch (stretch) | at most 0.5 LSB | 0.4932 | slow sample 7 | 0.1789 to 0.4932 (21 runs) | model |
| sfdr | at least 60 dBc | 60.93 | slow sample 4 | 60.93 to 71.94 (7 runs) | model |
| sfdr_stretch (stretch) | at least 66 dBc | 60.93 | slow sample 4 | 60.93 to 71.94 (7 runs) | model |
| settling | at most 3.0 ns | 2.41 | slow |  | transistors, extracted array and switch row |
| power | at most 8.0 mW | 3.455 | tt |  | transistors, extracted array and switch row |
| logic_power | at most 8.0 mW | 1.853 | flow bench |  | routed logic |
| function | at most 1.0 LSB | 0.3736 | fast | 0.1929 to 0.3736 (3 runs) | transistors, extracted array and switch row |
| function_tt | at least 60 dBc | 70.61 | tt |  | transistors, extracted array and switch row |
| msb_sigma | at most 0.007  | 0.00255 | tt, sigma/mean of 30 samples |  | transistors, extracted array and switch row |
| lsb_sigma | at most 0.01  | 0.004819 | tt, sigma/mean of 30 samples |  | transistors, extracted array and switch row |
| logic_bench | at most 0 failures | 0 | tt |  | Icarus, logic and model |
| logic_reset | at most 0 outputs | 0 | tt |  | Icarus, logic and model |
| slack_slow | at least 0 ns | 0.2066 | flow bench |  | routed logic |
| slack_fast | at least 0 ns | 0.1155 | flow bench |  | routed logic |
| route_violations | at most 0 violations | 0 | flow bench |  | routed logic |
| reload_inl (ours) | at most 1.0 LSB | 0.2191 | tt, hot sweep (cold 0.1604) |  | transistors, extracted array and switch row |
| reload_dnl (ours) | at most 0.75 LSB | 0.2368 | tt, hot sweep (cold 0.1722) |  | transistors, extracted array and switch row |
| bias_ratio_sigma (ours) | at most 0.004  | 0.002222 | tt, sigma/mean of 30 samples |  | transistors, extracted array and switch row |
| bias_ratio (ours) | at least 0.9925 and at most 1.0075  | 1.006 | fast | 1.003 to 1.006 (3 runs) | transistors, extracted array and switch row |
| driver_slack (ours) | at least 0.1 ns | 0.3651 | flow bench |  | routed logic |
| clock_kick (ours) | at most 0.25 LSB | 0.2039 | slow | 0.1978 to 0.2039 (3 runs) | transistors, extracted array and switch row |
| startup_settle (ours) | at most 10 us | 0.7202 | fast | 0.5047 to 0.7202 (3 runs) | transistors, extracted array and switch row |
| replica_overshoot (ours) | at most 10 % | 2.178e-07 | tt | 0 to 2.178e-07 (3 runs) | transistors, extracted array and switch row |
| tone_hd2 (ours) | at most -60 dBc | -83.81 | tt |  | transistors, extracted array and switch row |
| tone_hd3 (ours) | at most -60 dBc | -70.61 | tt |  | transistors, extracted array and switch row |
| model_tone_sfdr (ours) | at least 60 dBc | 70.5 | tt |  | model, nominal |
| model_tone_hd2 (ours) | at most -60 dBc | -97.42 | tt |  | model, nominal |
| model_tone_hd3 (ours) | at most -60 dBc | -70.73 | tt |  | model, nominal |
| interface_hold_fast (ours) | at most 0.15 ns | 0.0542 | fast |  | transistors, extracted switch row |
| interface_hold (ours) | at most 0.25 ns | 0.08941 | slow | 0.0542 to 0.08941 (3 runs) | transistors, extracted switch row |
| interface_setup_fast (ours) | at most -0.05 ns | -0.05574 | fast |  | transistors, extracted switch row |
| interface_setup (ours) | at most -0.05 ns | -0.05574 | fast | -0.1222 to -0.05574 (3 runs) | transistors, extracted switch row |

Every figure above comes from one clean-clone run of `bash .ci/run` on commit 2080a92 (an empty
HOME, CI=true, the distribution's python3, the shared documents beside the clone), which runs
`make test` and so `signoff run` on every configuration (build/signoff/*/spec/values.csv).
That run took 3138 s (52 min) and 317 CPU min on 8 cores and exited 0:
523 tests passed with 1 listed miss, the 13 logic tests passed, and the array, the switch row
and the reload ended SIGNOFF PASS; the converter ended SIGNOFF OPEN, every row met and one
goal open in `signoff/pending`: the model's HD2 on the tone record, -97.42 dBc against the
transistors' -83.81 dBc (goal within 3 dB; its HD3 lies within 0.13 dB). The converter's four
planted faults and each drawn block's layout fault were caught. The stretch SFDR of 66 dBc is
missed at three of seven seeds (worst 60.93 dBc, set by the fourth harmonic); stretch rows are
printed and do not gate. The design notes give each bench's CPU time (Run times). The logic
meets its 4 ns clock at both Liberty corners and keeps 0.365 ns at the switch drivers' inputs
against the interface bench's setup and hold. The power goal, analog and logic together, is
3.45 + 1.85 = 5.31 mW against 8 mW.
Transistor figures are on the extracted array and switch row (capacitance only) with the
calibration DAC, comparator and bias as schematics. Model figures come from the real-number
model with parameters read at ports from the same netlist, corner and seed. Rows not met stand in `signoff/pending`, which CI prints.

The transistor tone's 256-sample record quantises to a spur of its own at -67.2 dBc. Read as the
circuit's samples are, through the record's own switching delay and output pole, the ideal
record gives `sfdr_ideal_dbc` = 70.95 dBc against the circuit's 70.61 dBc, so the tone shows the
60 dBc row met and little more. The specification's SFDR row
belongs to the model's 4096-sample record with slow-corner parameters. The function bench runs
without a trim, so its error carries the bias ratio's step of about 0.2 LSB at every carry.

The same tone at the slow corner, where the SFDR row is judged, runs on transistors beside the
model outside CI (`make tone-slow`: 128 samples, 19 ps step, untrimmed, a run by hand on the
commit of the CI run). The transistors read 73.69 dBc without mismatch and 66.49 and 66.30 dBc
at the first two seeds, each set by the third harmonic; the model reads 68.50, 64.08 and 64.60
dBc on the same records. Its goals hold the model within 3 dB: on the worst seed they are met,
and without mismatch they stand open in `signoff/pending` (SFDR 5.19 dB and HD2 7.22 dB under
the transistors'; design notes, Drawn switch row and Slow-corner tone).

The model (model/nuncal_model.sv) takes its currents at ports from the linearity bench's own
netlist, corner and seed, and agrees with the transistor sweep to the figure of the
model_agreement row. Its untrimmed levels agree as closely with the transistors' untrimmed
sweep:

![Model and transistors before trim](doc/model_agreement.png)

The datasheet in doc/ gives the production trim for a tester, the scan format and
the plots of INL and DNL, the model's spectrum and the settling step.

## Layout

The unit current-source array is drawn by layout/array.py from the kit's PCells: 194.06 x
107.00 um (20,764 um^2), with the MSB segments and the VBM replica on a common-centroid grid of
6 x 12 and the LSB cells and the VBL replica on a grid of 4 x 24, each with a ring of dummies.
signoff/array.toml holds it to zero DRC errors in the kit's deck and an LVS match, and every
bench simulates its extraction.

![Array layout](doc/array_layout.png)

The switch row is drawn by layout/switch_row.py: the 28 switch cells in the order of the
array's ports, each with its data inverters, latch, NOR stages and switches in four tiers and
its X and Y sides mirrored, the clock buffer with CKD and CKDB on two balanced trees, and the
mirrored OUTP and OUTN buses, 215.5 x 36.15 um (7,790 um^2). signoff/switch_row.toml holds it
to zero DRC errors, an LVS match and C(OUTP) with every P switch on within 8 fF of C(OUTN) with
every N switch on (-0.22 fF on the extracted row in the CI run above), and every bench
simulates its extraction. The calibration DAC,
the comparator and the bias are not drawn yet.

![Switch row layout](doc/switch_row_layout.png)

## Operating conditions

| Condition | Range |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V each, independently |
| Temperature | -40 to 85 C |
| IREF | 62.5 uA, at least 20 us before TRIM rises |
| CLK | 250 MHz in normal mode, 20 MHz during a trim |

The locked corners keep both supplies equal. The two supplies may sit at opposite ends of the
range: with VDDA at 1.08 V and VDDD at 1.32 V, and the reverse, every block's shortest bench
held its limits on the earlier switch row (the crossed-corner table in the design notes). With
VDDA low and VDDD high the on switch kept 137 mV across it at full scale and the function error
rose to
0.28 LSB (limit 1.0), against 0.17 to 0.38 LSB at the other crossings
(`make crossed`, extracted array, without mismatch, on the switch row of commit 6b20e67,
before each cell had its own data inverters; not yet run again on the present row).

## Using it

On a fresh machine of this kind (ngspice, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and the IHP kit installed, with
`$PDK_ROOT` set):

| What | Command |
|---|---|
| main job: the whole converter at typical, a trim and then the tone | `make main` |
| tests: the project's own tests, then the whole sign-off | `make test` |

`.ci/run` installs numpy and pytest into a virtual environment of its own and calls
`make test`. `make signoff` starts the reload configuration first, on one core, beside the
others, because it holds the converter's longest run. One bench at one corner runs
with `make sim BENCH=function CORNER=slow`. `make plots RUN=FOLDER` redraws the datasheet's
plots from the run folders of a sign-off run (it needs matplotlib, which CI does not install). `make crossed` runs each block's shortest bench at
the crossed corners, `make iref` the function bench with IREF 10% low and high, and
`make reload-seed SEED=1` the reload bench with mismatch, and `make tone-slow` the
slow-corner tone on transistors beside the model on the same record (design notes, Slow-corner
tone); none of them is part of CI.

The project needs the `signoff` command, the sign-off that every landing must pass. Its last
line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V each; VDDD feeds the drivers, clock buffer and logic |
| IREF | in | 62.5 uA sunk by the macro, present at least 20 us before TRIM rises |
| OUTP, OUTN | out | current outputs, each 100 ohm to VDDA with 2 pF |
| CLK | in | 250 MHz in normal mode, 20 MHz during a trim |
| RST_N | in | asynchronous reset, released on the third CLK rising edge after it rises; the table resets to word 64 |
| DATA[9:0] | in | offset binary, registered on CLK rising |
| TRIM | in | a rising edge after reset starts a trim; held high through a reset it starts nothing |
| TRIM_DONE, TRIM_FAULT | out | trim finished; a word or a search saturated, or unit 1 moved |
| SCAN_EN, SCAN_IN, SCAN_OUT | in, in, out | 105-bit table shift, word 1 first, MSB first, ignored during a trim |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, array, switch_cell, clock_buffer, switch_row, caldac, comparator, and the levels above them (nuncal_core, nuncal_macro) |
| layout/ | the klayout.db scripts of the array and the switch row, and the script of their pictures |
| rtl/ | the logic, and the wrapper that runs it in ngspice through d_cosim |
| model/ | the real-number model of the analog core, for Icarus |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints |
| benches/ | the sign-off benches, their generators and post scripts, and block design benches |
| measure/ | INL and DNL, settling, SFDR and unit ratios, used by the benches |
| tests/ | tests of the measurements and post scripts, logic testbenches, planted faults |
| signoff/ | the configurations (the converter, its reload run, the drawn array and the drawn switch row), the locked limits and the open items |
| doc/ | the datasheet, design notes, the design review and the plot script |
