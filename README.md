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
 | clock_buffer + 28 switch_cells           |----+---------+            +-+----+-+
 | (latch drivers, P/N/trim NMOS switches)  |---> OUTP, OUTN  (100 ohm    | VBM  | VBL
 +---^---------------------^----------------+      and 2 pF each)         |      |
     | 15 units, 6 LSB bits | 7 calDAC bits                               |      |
 +---+----------------------+--+   +--------------------+                 |      |
 | array: 60 segments, 64 LSB  |   | caldac: 7 bits,    |<----------------+------+
 | cells, dummy, two replicas  |   | quarter, pedestal  |
 +-----------------------------+   +--------------------+
```

## Results

| Row | Limit | Figure | Corner | Bench | From |
|---|---|---|---|---|---|
| inl (end-point, after trim) | 1.0 LSB | 0.38, 0.25 / 0.30, 0.32 / 0.32, 0.25 | tt / slow / fast, seeds 1 and 2 | linearity | schematic |
| dnl (carries included) | 0.75 LSB | 0.26, 0.28 / 0.24, 0.39 / 0.25, 0.30 | tt / slow / fast, seeds 1 and 2 | linearity | schematic |
| inl, dnl before trim (printed only) | | 0.46, 0.35 and 0.51, 0.50 | tt, seeds 1 and 2 | linearity | schematic |
| trim_cycles | 160 | 143 | tt, slow, fast, both seeds | linearity | schematic, logic cosimulated |
| trim_saturated | 0 words | 0 | tt, slow, fast, both seeds | linearity | schematic, logic cosimulated |
| function (error of a full-scale sine) | 1.0 LSB | 0.07 / 0.12 / 0.36 | tt / slow / fast | function | schematic |
| function_tt (SFDR of a -1 dBFS tone) | 60 dBc | 68.0 | tt | tone | schematic |
| power | 8 mW | 3.40 | tt | tone | schematic |
| settling | 3.0 ns | 1.96 | slow | settling | schematic (the array is not drawn) |
| msb_sigma | 0.7% | 0.21% | tt, 30 seeds | units | schematic |
| lsb_sigma | 1.0% | 0.56% | tt, 30 seeds | units | schematic |
| bias_ratio_sigma (our own) | 0.4% | 0.20% | tt, 30 seeds | units | schematic |

Every figure above comes from the sign-off run of this version (`make test`, which runs
`signoff run signoff/nuncal.toml`; its figures are in build/signoff/nuncal/report.json), on
the schematic. Nothing comes from the model or from an extracted layout yet: the model, the
logic bench, the logic flow and the drawn array are not built. The startup row of our own
(bias settled 10 us after IREF at the most) is judged in the same run.

Rows that are not met or not built stand in `signoff/pending`, which CI prints.

## Using it

On a fresh machine of this kind (ngspice, Icarus Verilog, Yosys and the IHP kit installed,
with `$PDK_ROOT` set):

| What | Command |
|---|---|
| main job: the whole converter at typical, a trim and then the tone | `make main` |
| tests: the project's own tests, then the whole sign-off | `make test` |

`.ci/run` installs the Python packages and calls `make test`. One bench at one corner runs
with `make sim BENCH=function CORNER=slow`.

The project needs the `signoff` command, the sign-off that every landing must pass. Its last
line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V, equal; VDDD feeds the drivers, clock buffer and logic |
| IREF | in | 62.5 uA sunk by the macro, present at least 20 us before TRIM rises |
| OUTP, OUTN | out | current outputs, each 100 ohm to VDDA with 2 pF |
| CLK | in | 250 MHz in normal mode, 20 MHz during a trim |
| RST_N | in | asynchronous reset; the table resets to word 64 |
| DATA[9:0] | in | offset binary, registered on CLK rising |
| TRIM | in | a rising edge after reset starts a trim; held high through a reset it starts nothing |
| TRIM_DONE, TRIM_FAULT | out | trim finished; a word or a search saturated, or unit 1 moved |
| SCAN_EN, SCAN_IN, SCAN_OUT | in, in, out | 105-bit table shift, word 1 first, MSB first, ignored during a trim |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, array, switch_cell, clock_buffer, caldac, comparator, and the levels above them (nuncal_core, nuncal_macro) |
| rtl/ | the logic, and the wrapper that runs it in ngspice through d_cosim |
| benches/ | the sign-off benches, their generators and post scripts, and block design benches |
| measure/ | INL and DNL, settling, SFDR and unit ratios, used by the benches |
| tests/ | tests of the measurements and post scripts, logic testbenches, planted faults |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design notes and the design review |
