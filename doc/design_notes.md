# Design notes

Each design failure met while building Nuncal, with its cause and fix. Figures up to the
drawn array are from the schematic; from the section on the drawn array on, every bench
simulates the extracted array (capacitance only) with the other blocks as schematics, unless
a note says otherwise.

## Bias and array

**Replica drains did not follow the units.** With plain diode replicas the replica devices
run at Vds = Vgs (about 0.68 V), while the units' common-source nodes sit at VDDD minus the
switch Vgs: 0.47 V at the slow corner and 0.84 V at the fast one. The MSB segment (l = 5 um)
and the LSB cell (l = 18 um) have different gds/Id, so the MSB to LSB ratio moved with supply.
Each replica now carries an always-on switch (gate at VDDD) inside its diode loop, scaled to
the current of the units it copies, so its drains sit where the units' sources do. At 1.32 V
the switch drain (the diode node, about 0.69 V) falls below the units' source level and the
switch leaves saturation, so the replica tracks only part of the way there. The units bench
without mismatch gives a bias ratio of 1.0010 at tt, 0.9984 at slow and 1.0056 at fast
(`signoff sim signoff/nuncal.toml units --corner C --samples 0`). A table trimmed at tt and
reloaded at fast would therefore see a carry step about 0.29 LSB larger, and at slow 0.17 LSB
smaller. The reload run below shows it on the whole converter.

**Probes by instance name did not survive extraction.** The units bench summed device
currents such as `@n.xarray.xms1_1...`, and the extracted array renames every device, so the
bench stopped with "no such device" once the layout was in. Each switch cell now drives its
own output source and the bench reads the source currents. The LSB cell ratio comes from the
two single cells that have ports of their own, bit 0 and the dummy, each over the mean cell of
the 63 bit cells and the dummy; the seeds take them in turn. Without mismatch bit 0 reads
0.997 of the mean cell at tt, because its 0.25 um switch puts its drain a little lower than
the wider switches do (`signoff sim signoff/nuncal.toml units --corner tt --samples 0`).

**The pedestal drew one mismatch for sixteen cells.** `XPD ... m=16` shares one draw, and the
carry term carries the pedestal's error into every carry step, so the simulated step error was
four times the real one. The pedestal is now sixteen instances.

**A slip in the bias block could not be planted in the array any more.** The first planted
circuit fault patched spice/array.spice, which no bench reads once the layout is in. The
circuit fault now sits in the bias block, which stays a schematic: one of the six PMOS copies
that feed the VBM replica is written w=5.6u. The bias ratio falls to 0.854 at slow against the
row bias_ratio (0.9925 to 1.0075 at every corner without mismatch), which catches it.

**Devices in moderate inversion matched poorly and had low output resistance.** The first
unit sizes (Vgs about 0.47 V) gave gds/Id of 0.12 /V on the LSB cell and 0.2 /V on the
segment. The units now run near Vov = 0.3 V (LSB cell w = 0.9 um, l = 18 um; segment
w = 4 um, l = 5 um), which lowers gm/Id to about 5 for matching and narrows the gds/Id gap.

## Dynamics

**The tone missed 60 dBc because of its transitions.** The 256-sample tone at typical gave
53.3 dBc with each sample averaged over its whole 4 ns hold (`signoff sim signoff/nuncal.toml tone
--corner tt`), with the second harmonic highest. The same record sampled over the last 2 ns of
each hold gave 67.1 dBc, which is the limit of a 10-bit -1 dBFS tone, so the static transfer was
clean and the error was a transition error that grows with the size of the code step. The cause
was in the driver latch: Y was made from X by an inverter, so the P switch gates moved a gate
delay after the N gates. Both latch nodes now come through their own transmission gate, and the
whole tone then gave 68.0 dBc at 3.40 mW (tone bench at tt). The present design gives
70.1 dBc at 3.41 mW in the CI run of commit fcecdf5.

**Settling at the slow corner missed 3 ns (first cut).** A full-scale step was within 0.5 LSB about 2.5 ns
after the falling CLK edge, but every later CLK edge kicked the output by about 0.5 LSB, so the
output left the band again and the bench read 6.5 ns. A full-scale step also kicked VBM by about
7 mV; raising its decoupling from 4 to 30 pF moved the figure only from 6.53 to 6.51 ns. The
symmetric driver latch brought the bench to 1.96 ns (`signoff sim signoff/nuncal.toml
settling --corner slow`), but the kicks were not gone, and that figure was itself an artefact
of the time step (next two notes).

**Every CLK edge still kicked a held code by 0.45 LSB.** With the code held, the kick is a
pair of opposite pulses on the side that carries the current, each about 0.4 LSB at the slow
corner. The latch transmission gates inject their channel charge into X and Y (20 to 40 mV
there) when CKD and CKDB move, the NOR output stages couple that onto the on switch's gate
(about 1 mV), and the common-source node follows and pushes its charge through the on switch
into the output. The two latch clocks should cancel each other's charge, but CKD came one
inverter after CKDB and crossed 130 ps later, so the two halves arrived apart. CKDB now passes
an always-on transmission gate sized as that inverter, and the two trunks cross within 20 ps.
The kick fell to 0.19 LSB; a stronger input inverter and NOR pull-downs in the clock buffer
took the falling-edge path 0.15 ns shorter and the kick to 0.13 LSB (all on the schematic at
slow with a 20 ps step, diagnostic copies of the settling deck with the internal nodes saved).
Doubling the next stage as well gained only 0.04 ns and raised the kick to 0.17 LSB, so we
stopped there. With the drawn array the sign-off bench reads clock_kick_lsb = 0.174 and
time_ns = 2.43 at slow (`signoff sim signoff/nuncal.toml settling --corner slow`, extracted
array).

**A 1 ns maximum step misread the settling tail.** The settling deck left the step at 1 ns,
and ngspice took the exponential tail in 0.2 to 0.3 ns strides. The first cut read 1.96 ns;
with the step capped at 20 ps the same circuit reads 2.70 ns in both directions, and at 10 ps
the fixed circuit reads within 0.04 ns of its 20 ps figure. The settling deck now caps the
step at 20 ps, which costs about 2.5 CPU minutes a run. The function and tone decks still run
with the 1 ns step, because a 20 ps cap would cost the tone several times its 24 minutes; their
figures come from held levels and whole-period averages, but the transition area inside each
tone sample is taken with the same coarse step. One tone run with a 20 ps step moved HD2 by
0.8 dB and HD3 by 0.6 dB (Model, below).

## Drawn array

layout/array.py draws the array with the kit's PCells: the 60 MSB segments and 12 VBM replica
segments on a 6 x 12 grid, each unit as a quad symmetric about the grid centre, the 64 LSB
cells and 32 VBL replica cells on a 4 x 24 grid beside it, a dummy ring around each grid and
the three replica and dummy switches above them. It is 194.06 x 107.00 um (20,764 um^2), and
`signoff run signoff/array.toml` passes DRC in the kit's deck and LVS (figure in
doc/array_layout.png).

**DRC and LVS of the first layouts.** A Metal1 pad on the gate of XSD was under the minimum
area; it is larger now. The rail that joined the two grids crossed their tap rails with
contacts closer than Cnt.b allows, so it is drawn without contacts. The next join left a
0.1 um gap in Activ and Metal1, which split VSS, and LVS reported that VSS reached the rest of
its net only through the substrate; the join now overlaps both rails.

**The extracted array pushed settling to 10.5 ns at slow.** With the first-cut clock buffer,
each common-source node gained 4 to 13 fF to quiet nets (VSS, VBM, the replica drain), about
120 fF in all, and the 0.45 LSB clock kick on a held code grew to about 0.53 LSB, past the
0.5 LSB band, so the bench read the last kick of the hold. Removing those capacitances in a
copy of the extracted netlist brought it back to 2.5 ns, and a VSS shield over the gates made
it worse. Three layout changes did not help, so the fix went into the clock buffer (the kick
note above). With that fix the same extracted array reads 2.43 ns.

**A planted fault patch stopped applying** after edits moved its context lines. It is made
again from the current script; `signoff run signoff/array.toml` reports it caught by LVS.

## Drawn switch row

layout/switch_row.py draws the switch row with the kit's PCells: the 28 switch cells at a
6.93 um pitch in the order of the array's top-edge ports (MSB units 1 to 15, LSB bits 0 to 5,
calibration bits 0 to 6), so the row spans the array's 194 um, and the clock buffer beyond the
calibration end. Each cell has four tiers: the three switches (P, trim, N) with their tops
aligned, the two NOR output stages, the latch, and the three data inverters that feed it. Every
switch drain rises on a Metal3 stub of the same length to the four Metal4 buses (TRIMP, OUTP,
OUTN, TRIMN), and the P and N sides of each cell mirror each other, so the two outputs see the
same wiring; so do the latch's X and Y sides, from their inverters down to the NOR stages. CKD
and CKDB run as two balanced trees on Metal5, 113 um of wire from the root to every
transmission gate, each over a VSS line and with a VSS line between them; each leaf is a bar
along its track with a drop onto each of the cell's two transmission gates. The common-source
ports sit at the row's bottom edge under their cells; the routes to the array keep their
estimated loads in nuncal_core until the two are assembled. The row is 215.5 x 36.15 um
(7,790 um^2, against the switch row's bound of 8,000) and carries 1,447 fF of extracted
wiring. `signoff run signoff/switch_row.toml` passes DRC in the kit's deck and LVS, and its row
output_cap_mismatch, C(OUTP) with every P switch on less C(OUTN) with every N switch on, reads
-0.22 fF at all three corners against a bound of 8 fF (extracted row, clean-clone CI run of
commit 2080a92; picture in doc/switch_row_layout.png).
The trim switch's gate is fed from both sides of each cell: with it fed from the P side the
first cut read +0.52 fF, which was two asymmetries of 4 to 5 fF that happened to cancel.

**The first extracted row failed settling and the clock kick at slow.** The settling bench
read time_ns 11.97 and clock_kick_lsb 2.97 (`signoff sim signoff/nuncal.toml settling --corner
slow`). The output took a 1.8 mV spike when the data inputs moved while the latches were
closed. Each cell's data line and its complement ran 0.2 to 0.5 um from the latch nodes and
switch gates (D to Y 0.49 fF, D to X 0.29 fF, DB to Y 0.68 fF, DB to GP 0.11 fF), so a data
edge moved the held latch nodes by
35 to 40 mV and the on switches' gates by 5 mV. Removing those capacitances from a copy of the
extracted netlist took the spike to 0.10 mV. The two clock trees were also drawn on top of each
other, 118 fF between CKD and CKDB, which slowed CKD's edge from 138 to 420 ps. The fix is in
the layout: separate trees on Metal5 over VSS (4 fF between them), the transmission gates'
data and latch contacts 0.7 um apart, and supply lines between the data and latch wiring and
between X and Y. What remained between D and X (0.09 fF) was mostly inside the transmission
gate itself. Sharper clock edges first raised the kick of a held code to 0.34 LSB, because the
trees still coupled into X and Y; the trees over VSS brought it to 0.20. That row read time_ns
2.435 and clock_kick_lsb 0.198 at slow (0.186 at tt, 0.183 at fast) in the CI run of commit
1b9a8ba. Experiments on copies of an intermediate extraction showed that the coupling among a
cell's own latch and driver nodes set most of the remaining kick; realigning CKD and CKDB by
resizing the trunk drivers did not lower it. The row of today and its figures are in the next
note but one.

**Linearity moved at slow with the drawn row.** In the CI run of commit 1b9a8ba the trimmed
INL is 0.39 and 0.45 LSB and the DNL 0.36 and 0.46 LSB at slow (0.17 to 0.35 and 0.18 to 0.34
over all six runs of fcecdf5), and the mean DNL of the 15 carries after trim is +0.13
and +0.21 LSB there, against -0.08 to +0.11 at tt and fast. The rows and the 0.5 LSB stretch
are met, and the model agrees with the transistor sweep within 0.062 LSB at the same seeds. We
have not found the cause. The trim and the normal-mode sweep use different switches of the
same cell (the trim switch into TRIMP or TRIMN, the P and N switches in normal mode), so a
static difference between those paths on the drawn row would show as a carry step; no bench
yet compares them.

**The second harmonic at the slow corner.** The only transistor tone ran at typical, and the
model's dynamic terms came from decks with held outputs, so nothing compared the spectrum on
transistors with the model's at the slow corner, where the specification's SFDR row is judged.
The slow-corner tone (section below) now does. On the row of commit f796192 it read, at slow
without mismatch, SFDR 69.51 dBc with HD2 -69.51 and HD3 -75.51 dBc (128 samples, 13 cycles,
19 ps step; 69.09 dBc at 40 ps and 69.57 dBc at 14 ps), where typical gives HD2 near -82 dBc;
at the first two seeds 67.20 and 64.80 dBc, each set by HD2 (-67.20 and -64.80 dBc). The model
on the same record read SFDR 69.30 and HD2 -69.50 dBc without mismatch. These runs were made
by hand on copies of the deck with the project's pin edges (50 ps). A report of 60 to 61 dBc
with 100 ps CLK edges and 150 ps DATA edges was not reproduced: the earlier row was run here
with 50 ps edges only. On the final row those edges read SFDR 73.66 dBc without mismatch and
66.46 dBc at the first seed (HD2 -81.23 and -74.57 dBc), within 0.03 dB of the 50 ps figures
(copies of the deck, by hand). With a maximum step of exactly 20 ps every run stopped at 134 ns with
"timestep too small" at VDDD's source, so the deck caps the step at 19 ps.

The cause was a difference between the two directions of a cell's step. X took its source
straight from the kit buffer on D, Y from a small in-cell inverter (0.3/0.6 um), and the
drawn latch loaded X with 1.9 fF more wire than Y. At slow the P switch's gate rose about
90 ps after the N switch's, and in a deck that toggles unit 8 alone the output's centroid
came 11.4 ps later on the down step than on the up step (1021.5 against 1010.1 ps after the
edge). With VDDD raised to 1.32 V the excess HD2 went; with VDDA raised it stayed. In a copy of
the extracted netlist, each added fF on X moved the two directions about 9 ps apart.

The latch now takes both sources from equal in-cell inverters (YS from D, XS from D through a
third, 0.3/0.6 um inverter), and the layout mirrors X and Y from the inverters down to the NOR
stages. The inverters are a fourth tier over the latch, which makes the row 3.5 um taller.
Three attempts are recorded, each on the extracted row:
1. Mirrored latch and inverters, the clock rows running across the cell to both
   transmission gates. The unit-8 toggle's two directions came within 1 ps (964.3 and 965.1 ps
   at slow), and on the intermediate layout before the last moves the tone at slow read SFDR
   71.53 dBc, HD2 -81.39 dBc (typical 70.64 dBc). The clock kick of a held code rose to 0.320
   LSB at slow (row at most 0.25): the clock rows crossed X, Y and the keepers' gates (X to CKD
   0.21 fF, 0.048 before), and X and Y, now 4.1 and 4.2 fF against 7.6 and 5.7 fF, took more
   from each edge.
2. Each transmission gate under its own clock drops, from a bar along the tree's last track,
   with no clock line across the cell: X to CKD 0.041 fF and to CKDB 0.023 fF, X and Y alike.
   The kicks at the clock edges fell to 0.21 LSB at slow, but the data edge, which comes while
   the gates are off, kicked the output by 0.32 LSB there, and the bench read 0.303 LSB at tt
   and 0.285 at fast. XS coupled 0.068 fF into X and YS as much into Y, so the low latch node
   rose with its own source, and the NOR stage passed that onto the on switch's gate. In copies
   of this extracted netlist, 1.5 fF more on X and Y read 0.29 LSB at slow and a stronger keeper
   (0.3 or 0.2 um long) 0.31 and 0.30. On the third attempt's layout without its Metal1 over
   the gates (0.266 LSB), removing the sources' coupling to X and Y read 0.19 LSB, and
   removing the latch nodes' coupling to the switch gates (X to GN 0.14 fF) 0.26.
3. The transmission gates' contacts 1.03 um apart instead of 0.89, a Metal1 strip over each
   gate tied to the rail beyond it, and the VSS lines between the latch and source lines run
   down the NOR tier as well: XS to X 0.030 fF, X to GN 0.136 fF and Y to GP 0.174 fF. The
   settling bench reads clock_kick_lsb 0.204, 0.198 and 0.199 and time_ns 2.410, 2.244 and
   2.165 at slow, tt and fast, and the interface bench setup -0.0557 ns at fast (row at most
   -0.05) and hold at most 0.089 ns (`signoff sim signoff/nuncal.toml settling` and
   `interface`, each at the three corners, by hand).
On this row `make tone-slow` reads, at slow, SFDR 73.69 dBc with HD2 -81.25 and HD3 -73.69
dBc without mismatch, and 66.49 and 66.30 dBc at the first two seeds, each set by HD3 (-66.49
and -66.30 dBc; HD2 -74.55 and -70.26 dBc). The six devices added to every cell move each
later device's draw of mismatch, so a seed's sample is not the same part as before and the
seeds' figures are not comparable one by one with the earlier row's.

The model, with parameters from the same netlist, corner and seed, reads on the same record
SFDR 68.50 dBc, HD2 -88.47 and HD3 -74.11 dBc without mismatch, and 64.08 and 64.60 dBc at the
two seeds (HD2 -69.26 and -78.79 dBc). Without mismatch its largest spur is bin 63, where the
record's own quantisation, the alias of its fifth harmonic, lies at -66.0 dBc; the transistor
tone reads it at -74.3 dBc. The model's LSB skews from the row deck (bits 0 to 3 switching 47
to 88 ps after the class's reference, bits 4 and 5 18 to 22 ps before it, without mismatch)
lift it to -68.5 dBc; with them set to zero in a copy of the parameters the model reads it at
-75.6 dBc and SFDR 73.9 dBc. So the model stays within 3 dB of the transistors on the worst
of the two seeds (SFDR 2.2 dB under, HD2 1.0 dB over) but not without mismatch (SFDR 5.2 dB
under, HD2 7.2 dB under), and those two goals stand open in signoff/pending. The model bench
at slow (`signoff sim signoff/nuncal.toml model --corner slow`, 7 seeds, by hand, and the
same in the CI runs) reads SFDR 60.93 to 71.94 dBc. Seed 4 is set by its fourth harmonic (-60.93 dBc), which comes from the
MSB units' skews: with them set to zero in a copy of its parameters it reads 71.45 dBc. Their
spread over the seven seeds is 11.0 ps rms, 11.2 ps before.

At typical the same change took the model's tone away from the transistors'. In the clean-clone
CI run of 329d0fd (and again in that of 2080a92) every row held, and the transistor tone read
HD2 -83.81 and HD3 -70.61 dBc, but the model read HD2 -97.42 and HD3 -70.73 dBc, so the goal
on HD2 missed by 13.61 dB where it had held within 0.13 dB. The model's second harmonic came
from its class charges per direction; with both latch nodes driven alike those came out nearly
equal (an MSB unit joining OUTP 2.116e-16 C/um, joining OUTN 2.139e-16 C/um, against 2.85e-16
and 2.69e-16 when attempt 3 of the model's tone was fitted), while the transistors keep a
second harmonic whose cause we have not found. One candidate, not tested: the kick of the
data edge, which comes while the gates are off (0.26 ns before the falling CLK edge at the
slow corner, in the settling bench with the cell's nodes saved). Wherever it falls inside the
step fit's level window, 1.2 to 0.3 ns before the edge, the step deck does not count it as
transition charge. The goal stands open in signoff/pending.

## Trim

**Every carry kept a step of about -0.12 LSB after trim.** A search keeps a trial bit while
the unit side is still short, so each code is the floor of its balance point and half a word
low on average. The chopped offset o cancels that bias, but each word added c_k - 64 - o and
kept k half-words. The word sum now adds one half-word for each unit, so
d = m + 1/2 - 64 - o. The logic test test_carry_centre runs 200 random arrays, offsets and
carry steps with a fixed seed and averages the DNL at the 15 carries after trim: -0.0024 LSB
with the centred words, and -0.1285 LSB when the same test was run on the old word sum before
the change. The linearity bench prints mean_carry_dnl_lsb. Note that a part without mismatch
now shows carries of -0.18 and +0.07 LSB in turn (every search gives 63, so the centred words
round alternately), with DNL 0.20 LSB after trim against 0.07 before (`signoff sim
signoff/nuncal.toml linearity --corner tt --samples 0`, schematic). That is the word
quantisation of 0.25 LSB.

**The word step and the trim drive were too deep for a 4 ns clock.** The word step read its
table word through a 105-bit variable part-select, then added, rounded, clamped and wrote the
word back in one cycle, and the drive into the output register came from the engine's next
state (Logic flow, below). The word step is now three registered stages that overlap. R picks
word k with a one-hot pointer (an AND-OR over the 15 words) and registers its term
2 c_k - (127 + c_1 - c1x) in half words. A adds the term to the accumulator. W rounds half away
from zero, adds 64, clamps to 1 to 127, writes word k two cycles after R read it and sets
TRIM_FAULT on a clamp. The arithmetic is the same as before, so the words do not change. The
drive for the next cycle is worked out from the registered phase and counters, with both
trials (bit kept and bit dropped) ready before cmp_out arrives half a cycle late, so the
decision is a single 2:1 select in front of cal_t and of the engine's trial register. The last
decision of a search goes into a registered code in the same way, and the code is parked in the
table, checked for 0 and 127 and compared with unit 1 one cycle later. cal_d stays 0 in trim,
because t overrides d in the switch cell (the model's switch rule does the same). The trim
takes two cycles more, 142 from cmp_en rising to TRIM_DONE and 145 from the TRIM edge.

Yosys folded the late decision back into the trial logic, which left five gates after cmp_out,
until the two candidate trials were marked `keep`. With them, a generic synthesis (`yosys -p
"read_slang rtl/*.sv; synth -top nuncal_logic; ltp -noff; stat"`) gives a longest path of 23
gate levels, the accumulator's add, against 58 before (from the engine's count through the
word select into the table), and 2,095 cells against 2,500. cmp_out now passes one gate before
a register, against 17 before. The pipeline and the one-hot pointers add 75 registers (293
against 218), all behind the clock gate.

## Reload

The reload bench (benches/reload.py) trims at 1.2 V and 27 C on the tt process, then loads the
trim's 15 words into the table through the cosimulation wrapper at 1.08 V and -40 C and at
1.32 V and 85 C and sweeps the linearity codes at each. The wrapper prints the table it holds
when the sweep starts, and the bench fails unless it equals the trim's words. Without mismatch
(`signoff sim signoff/nuncal.toml reload --corner tt`, schematic array, before the clock buffer
change) the trim gave words 63 63 62 62 61 61 60 60 59 59 58 58 57 57 56 and both later runs
loaded exactly these.

| Run | INL (LSB) | DNL (LSB) | Mean carry DNL (LSB) |
|---|---|---|---|
| 1.08 V, -40 C | 0.182 | 0.332 | -0.196 |
| 1.32 V, 85 C | 0.203 | 0.210 | +0.075 |

The mean carry step moves by -0.13 LSB cold and +0.14 LSB hot against the nominal linearity
run, which is the bias ratio drift of the first note in this file.

## Replica loops

Each replica's always-on switch closes a local loop around the replica diode. The replica step
bench (benches/replica_step.spice) holds nuncal_core at code 511 in normal mode with its real
loads and steps IREF by 2% with a 1 ns edge through the bench source's 10 MOhm and 2 pF. Both
lines rise monotonically at every corner: the overshoot prints as 2e-7 % or less, a rounding
residue of the final level, and VBM settles to 2% of its step in 122 to 148 ns and VBL in 283
to 398 ns (`signoff sim signoff/nuncal.toml replica_step --corner C`, schematic array). The
IREF mirror filters a 1 ns edge, so a fast local mode would hardly be excited by it. As a
further check we injected a 2% current step with a 1 ns edge straight into VBM (7.5 uA) and
VBL (1.25 uA) in copies of those run folders: neither line overshot at any corner, and they
settled in 92 to 113 ns and 259 to 368 ns. That injection is not part of the committed bench.

## Crossed corners

The locked corners keep process, supply and temperature together. benches/crossed/crossed.toml
pulls them apart and runs each block's shortest bench once at ten crossings (`make crossed`,
kept out of signoff/ so that CI does not run it). Every run is without mismatch. The tables
below, and the IREF table at the end, were made on the switch row of commit 6b20e67, before
each cell had its own data inverters; neither `make crossed` nor `make iref` has been run on
the present row.

| Corner | Devices | VDDA (V) | VDDD (V) | Temperature | Passives |
|---|---|---|---|---|---|
| ss_high | ss | 1.32 | 1.32 | -40 C | wcs |
| ff_low | ff | 1.08 | 1.08 | 85 C | bcs |
| sf_low, sf_high | sf | 1.08, 1.32 | as VDDA | 27 C | typical |
| fs_low, fs_high | fs | 1.08, 1.32 | as VDDA | 27 C | typical |
| ff_wcs | ff | 1.32 | 1.32 | 85 C | wcs |
| ss_bcs | ss | 1.08 | 1.08 | -40 C | bcs |
| vdda_low | tt | 1.08 | 1.32 | 27 C | typical |
| vddd_low | tt | 1.32 | 1.08 | 27 C | typical |

**Settling missed at ss_high and fs_high with the first-cut clock buffer.** The first pass ran
on the schematic before the clock buffer change: every block held at every crossing except the
settling bench, which read 10.35 ns at ss_high and 10.31 ns at fs_high. There the clock kick on
a held code (0.54 and 0.50 LSB) passed the 0.5 LSB band. The cause and the fix are those of the
clock kick note under Dynamics, found there independently; the pass gate on copies of the run
folders gave 0.15 LSB and 2.43 ns at ss_high. The tables below are from the current design with
the drawn array (`signoff sim benches/crossed/crossed.toml BENCH --corner CORNER --samples 0`).

| Corner | bias_ratio | Mean MSB unit (uA) | Mean LSB cell (uA) | settling time_ns | clock_kick_lsb | function error_lsb |
|---|---|---|---|---|---|---|
| ss_high | 1.0043 | 126.7 | 1.972 | 2.25 | 0.174 | 0.239 |
| ff_low | 1.0033 | 126.4 | 1.969 | 2.26 | 0.166 | 0.228 |
| sf_low | 1.0031 | 124.8 | 1.944 | 2.33 | 0.239 | 0.168 |
| sf_high | 1.0040 | 128.0 | 1.992 | 2.21 | 0.209 | 0.227 |
| fs_low | 1.0032 | 124.9 | 1.946 | 2.33 | 0.192 | 0.190 |
| fs_high | 1.0060 | 128.6 | 1.997 | 2.22 | 0.165 | 0.346 |
| ff_wcs | 1.0062 | 129.8 | 2.016 | 2.18 | 0.161 | 0.383 |
| ss_bcs | 1.0036 | 123.9 | 1.930 | 2.43 | 0.174 | 0.194 |
| vdda_low | 1.0044 | 125.4 | 1.951 | 2.23 | 0.143 | 0.276 |
| vddd_low | 1.0037 | 127.8 | 1.989 | 2.32 | 0.167 | 0.211 |

Every bias ratio lies inside the locked corners' own span on the drawn array (1.0034 at tt,
1.0036 at slow, 1.0061 at fast), so a table trimmed at tt sees at most +0.17 LSB of extra carry
step at any crossing (64 LSB for each unit of ratio). sf_low has the largest kick, 0.239 LSB
against our 0.25 LSB row, which is judged at the locked corners only. The function bench runs
without a trim, so its error carries the systematic bias ratio as a step of about 0.2 LSB at
every carry; it rose from 0.05 to 0.36 LSB in the first pass to 0.17 to 0.38 LSB on the drawn
array, whose ratio sits about 0.25% higher, and stays under the 1.0 LSB limit everywhere.

The comparator and calibration DAC blocks did not change after the first pass, so their
figures stand from it (schematic). The comparator's offset deck finds no systematic offset at
any crossing; its noise estimate from .noise is 68 to 115 uV rms against 150 uV; its gain is 3.3
to 5.7. Headroom with 96 I_u in both trim nodes leaves the input pair 14 mV of margin at ff_wcs
and 31 mV at ff_low, the thinnest cases, against 37 mV at the locked fast corner. The
calibration DAC's worst carry error is +0.031 I_u (sf_low) and its most negative -0.016 I_u,
far from the -0.25 I_u that would make it non-monotonic, and its range is 0.999 of 31.75 I_u
everywhere.

At vdda_low the common-source node of an MSB unit sits at 0.743 V, so at the full-scale output
level (0.88 V) the on switch has 137 mV across it, not the 60 mV first estimated. It then works
as a weaker cascode; the function error there is 0.28 LSB, within the 1.0 LSB limit.

The replica step bench ran at the locked corners only, and the startup, tone and linearity
benches were not run at the crossings, because they take 15 to 35 CPU minutes each.

**IREF 10% off.** `make iref` runs the function bench with IREF at 56.25 and 68.75 uA at the
three locked corners and at vdda_low, where the outputs have the least headroom (extracted
array, without mismatch, 52 CPU min):

| Corner | error_lsb at 56.25 uA | at 62.5 uA | at 68.75 uA |
|---|---|---|---|
| tt | 0.216 | 0.195 | 0.183 |
| slow | 0.197 | 0.191 | 0.188 |
| fast | 0.424 | 0.383 | 0.350 |
| vdda_low | 0.313 | 0.276 | 0.259 |

The 62.5 uA column is the CI run of commit fcecdf5 and, for vdda_low, the table above. The
error falls a little as IREF rises at every corner, so 10% more output swing costs no
headroom that the sine can see, and every figure stays under the 1.0 LSB limit. The bench
runs without a trim, so its error carries the carry step of the bias ratio; why the error
moves a little with IREF was not looked into.

## Comparator

**The SR latch sat metastable after the operating point.** With the StrongARM in reset both
set inputs of the NAND latch are high, and the symmetric latch came out of the operating point
at VDDD/2. CMP_OUT then sat on the logic's input threshold and the bridge into the logic
toggled without end. The reset NAND now takes CMP_EN as a third input, so CMP_OUT rests at 0
in normal mode.

**Small decisions followed the previous one.** The NAND SR latch loaded the StrongARM outputs
with a capacitance that depends on the held state, which acted as more than 1 mV of offset
towards the last decision. Each latch output now drives one inverter, and a dummy inverter
balances the SR latch outputs.

**The preamplifier gain came out at 3.6 instead of 8.** Its gates sit at VDDA - 0.19 V, so a
0.3 V load drop leaves the pair about 0.1 V of drain margin. We kept one stage and made the
latch quiet and well matched enough to sit behind a gain of about 4.4 (3.4 at fast).

**Noise and settling of the first preamplifier.** At 10 uA a side the preamplifier alone made
127 uV of noise, and at the slow corner its 3.7 ns pole left 0.1 mV of error after a 37 mV
step, so a 0.1 mV trial came out wrong. The pair now runs at 80 uA a side with 3.7 kOhm loads
and 430 fF output capacitors; the estimate from .noise is 88 uV at tt, and a 40 mV step
settles to about 12 uV at the strobe at the slow corner (comparator design benches in
benches/blocks, run then as a typical deck with the corner edited by hand for slow and fast;
they now take the corner from sign-off, for example `signoff sim
benches/crossed/crossed.toml comparator_noise --corner tt,slow,fast --samples 0`).

**Latch kickback moved the load nodes.** Up to 20 uV reached the load nodes against the input
before the latch committed. Larger preamplifier capacitors and a slower latch bring this to
15 uV or less at every corner.

## Logic and cosimulation

**The cosimulated logic hung.** ngspice's Icarus bridge carries at most 32 bits a port and
hangs on a wider one, so the 56-bit output vector stopped the simulation at its first change.
The wrapper now sends the outputs as two ports (24 and 32 bits), which ngspice still lists as
one vector of 56 nodes. A stale build of the wrapper made the same hang later, so every bench
now builds it from the Makefile (`make rtl`).

**Bridge X pulses counted as clock edges.** An input bridge with a band between its two
thresholds emits X while an edge passes, and Icarus counts 0 to X and X to 1 as two rising
edges. The input bridges use one threshold at VDDD/2.

**The table preset's file name did not reach the wrapper.** A d_cosim `sim_args` entry that
holds `=` is parsed as a parameter expression and fails with "Undefined parameter", so the
reload runs pass the file as the plusarg `+table_words+FILE`.

**Word arithmetic went unsigned in Icarus.** A `logic [6:0]` minus an `int` is computed
unsigned there, which made the reference of the logic tests wrong for words below the
subtrahend; the testbench casts such operands to `int`.

## Simulation time

**XSPICE forces trtol to 1.** Any A device makes ngspice cut trtol from 7 to 1, which halved
the time step on the whole converter. Every deck sets `xtrtol=7`. With reltol = 1e-3 instead of
1e-4 the settled output levels agreed to within 1 uV (0.003 LSB) on a 250 MHz code ramp, at
half the CPU time; the option is set once in the configuration.

**Looser tolerances stopped the slow corner.** reltol = 3e-3 with xtrtol = 15 was 40% faster
and gave the same settled levels to 0.05 uV at typical, but at the slow corner the run stopped
with "timestep too small" at the calibration DAC's bit 0 node (a stack of four long devices at
0.5 uA) and on a logic buffer output, and at typical both seeds stopped at 13.5 us. We went back
to reltol = 1e-3 and xtrtol = 7, which ran the same decks through.

**The Icarus bridge cannot take a step back.** When ngspice rejects a time step after the logic
has seen it, the bridge prints "time reversal" and the logic runs up to 0.1 ns ahead for that
step. A register delay inside Icarus made this frequent, so the wrapper has none and the
clock-to-output delay (150 ps at first, now 0.6 ns, inside the interface rows' window) sits on the
clock's input bridge. The linearity bench counts the
remaining reversals (`cosim_time_reversals`) and fails on any other ngspice error.

**A time step longer than the bridge's output delay stopped runs.** d_cosim delays the logic's
outputs by its `delay` parameter (1 ns by default). When an analog step runs more than that past
an input event, the bridge cuts the step short, and at the slow corner one seed then stopped
with "timestep too small" during the trim. With a 1 ns maximum step (tran 1n) this path is never
taken, so every deck keeps tstep at 1 ns. The logic's outputs therefore change about 1.2 ns after
the CLK edge, well inside the 2 ns before the drivers open.

**The linearity bench is slower than its 15 minute budget.** The first version held every
code for a 20 MHz cycle and took over 30 minutes a run. We put the data edges on the clock
edges so that they share breakpoints, and cut the untrimmed sweep to the end codes and both
codes of each carry (32 codes), because the calibration word does not change inside a segment.
A 10 ns maximum step in the quiet part of each cycle (20% fewer points) and the looser
tolerances above were two further attempts, and both had to be withdrawn because runs stopped.
A run now takes the CPU time given in the table below, which is still over the budget; the cost
is set by about 100 time points per clock cycle at roughly 60 ms each on 1,000 PSP devices.

**A small tstep capped the step.** `tran 10p` limits the step to 10 ps for the whole run;
the decks use `tran 1n`.

## Run times

CI stops at 120 minutes, and a run on a busy machine has taken 101, so whole CI is held within
60 minutes on 8 cores. A clock cycle of the whole converter costs about 6.5 CPU seconds whatever
its period, so the time comes from how many cycles each bench simulates and from when the
longest runs start, not from tolerances.

**The reload run set the end of CI.** In the clean-clone run of commit 288213b (80 min, about
450 CPU min) every other run had ended by 55 min, but the reload run, a trim and two sweeps one
after another (42 min), started 36 min in. signoff starts the runs of a configuration in the
order of its rows, and the locked rows come first: the six linearity runs held six cores for
33 min while the other two worked through the 21 model runs, the tone, the flow and the
function runs, and our rows waited behind all of them. Putting the reload's rows first among
ours did not move it. The reload rows now have a configuration of their own
(signoff/reload.toml, the same bench, cells and rows), which `make signoff` starts first, on
one core, beside the others.

**Cuts, with no tolerance, sample or row changed.**
- Startup: 23.5 us at a 1 ns step took 16 CPU min a corner. Nothing switches between the IREF
  ramp and CLK's start, so the step may now grow to 10 ns there (2,200 steps instead of
  22,000). From CLK's start a source with a corner every nanosecond holds it to 1 ns, because
  the logic bridge cuts longer steps short. CLK now starts six cycles ahead of TRIM instead of
  twenty. A corner takes 4.5 CPU min, and settle_us came out within 0.002 us of the old figures
  (0.613, 0.505 and 0.720 us at tt, slow and fast).
- Model: the transistor step deck (81 of the 138 s of a run at tt) fits the transition charges,
  which reach only the spectrum, and the SFDR rows are judged with slow-corner parameters alone.
  The bench runs the step deck and the tone only at the slow corner. INL, DNL, the untrimmed
  figures, the trim and the carry step came out exactly the same without the charges (tt and
  slow, two seeds each), and a tt or fast run takes under a minute.
- Solver, for the reload configuration only: KLU in place of Sparse. The model's step deck took
  87 s instead of 101 s with the same 2,156 time points and currents equal to within 1e-13 A,
  the function bench 284 s instead of 301 s with the same error, and the reload and slow
  linearity runs by hand gave the same figures to the last digit. Under KLU the comparator
  noise deck's .noise gives no result at all, so that deck names Sparse whatever the
  configuration's solver, and reads the same 67.3 uV (slow sample 1).

**KLU and an earlier trimmed sweep stopped a linearity run.** The first clean-clone CI run of
this work (commit 31e0dec, 43 min, 317 CPU min) ran the converter on KLU with the trimmed sweep
148 cycles after TRIM instead of 152. Linearity slow sample 2 trimmed normally and then stopped
at 13.38 us, in the trimmed sweep, with "timestep too small" at the calibration DAC's bit 0 node
(xdut.xcore.cb0, the stack of four long devices at 0.5 uA that looser tolerances once stopped,
Simulation time above). The bench tries a run again only after the bridge's "cause unrecorded"
stop, so the row failed. The same sample had run through with KLU and 152 cycles by hand: the
solver and the time grid each take another numerical path past that weak node. The converter's
configuration is back on Sparse with 152 cycles, so its linearity runs repeat those of the
288213b run, which passed in one attempt each. The reload configuration keeps KLU with 152
cycles, with which it ran through by hand (and with 148 cycles in that CI run).

**The step deck keeps its 20 ps step.** At a 40 ps maximum step it ran in about half the time,
but the fitted charges moved by 11 to 37% (slow sample 1), so we kept 20 ps.

**The drawn switch row and the model's new decks.** With the switch row drawn, every
converter bench simulates its extraction (608 devices and 2,500 wiring capacitors in place of
the schematic cells and five wire estimates), and the model bench runs three more transistor
decks wherever it fits the charges (seven slow runs and model_tone): the capacitance deck
(about 1 CPU min), the row deck (about 3 CPU min, one cell stepped up and back an edge at a
time) and the loaded toggle (about 1.5 CPU min). The model's runs took 52 CPU min in all
against 28. The transistor runs did not grow: a linearity run took 23 to 26 CPU min against 32
to 34, and the tone 16.5 against 24.2. We did not find out how much of that comes from the
extraction and how much from the machine, which ran the two CI runs on different days.

**The row with data inverters made CI longer.** Each switch cell has six more devices, and
the converter's runs take longer: in the clean-clone CI run of commit 329d0fd a linearity run
took about 30 CPU min instead of 24, and the whole run 3615 s (60.3 min) and 365 CPU min by
`time` around `.ci/run`, over the plan's 60 minutes by 15 s. The CI run of 2080a92, which
changes only signoff/pending, took 3138 s (52.3 min) and 317 CPU min with the same benches
and the same figures, except the flow's: the flow's routed logic came out with 2,063 cells in
the first run and 2,067 in the second (and in the runs before), so its slacks and power
differ between the two (slow slack 0.108 against 0.207 ns, at the drivers 0.279 against 0.365
ns); the documents take the second. We have not found what made the first run 8 minutes
slower. CPU time of each bench in the run of 329d0fd, sampled as below:

| Bench | Configuration | Runs | CPU min in all (329d0fd) | CPU min in all (1b9a8ba) |
|---|---|---|---|---|
| linearity | nuncal | 6 | 179.6 | 145.4 |
| model | nuncal | 21 | 70.2 | 51.9 |
| reload | reload | 1 | 22.5 | 26.0 |
| tone | nuncal | 1 | 18.0 | 16.5 |
| function | nuncal | 3 | 14.4 | 12.5 |
| startup | nuncal | 3 | 10.7 | 9.5 |
| model_tone | nuncal | 1 | 9.0 | 6.0 |
| planted faults | nuncal, array, switch_row | 6 | 8.8 | 6.0 |
| settling | nuncal | 3 | 7.9 | 6.8 |
| replica_step | nuncal | 3 | 5.9 | 4.9 |
| interface | nuncal | 3 | 4.5 | 4.8 |
| flow | nuncal | 1 | 3.0 | 5.5 |
| units | nuncal | 29 | 0.9 | 1.4 |
| switch_row_cap | switch_row | 3 | 0.2 | 0.3 |
| logic | nuncal | 1 | 0.1 | 0.1 |
| DRC, LVS, extraction, tests, builds | all | | 1.5 | 1.7 |
| all | | | 357.1 | 299.4 |

The wall time is set as before by the six linearity runs and the 21 model runs ahead of the
tone and the planted faults, which ran last (534 s in the first run, 469 s in the second).
Nothing was cut; a run as slow as the first leaves no margin on the plan's 60 minutes.

CPU time of each bench in the clean-clone CI run of commit 1b9a8ba, read by sampling every
process's CPU time and working folder under /proc every 5 s during the run (a script outside
the project), and summed over each run folder's processes:

| Bench | Configuration | Runs | CPU min a run | CPU min in all |
|---|---|---|---|---|
| linearity | nuncal | 6 | 23.2 to 25.8 | 145.4 |
| model | nuncal | 21 | 0.3 to 7.2 | 51.9 |
| reload | reload | 1 | 26.0 | 26.0 |
| tone | nuncal | 1 | 16.5 | 16.5 |
| function | nuncal | 3 | 4.0 to 4.4 | 12.5 |
| startup | nuncal | 3 | 3.1 to 3.2 | 9.5 |
| settling | nuncal | 3 | 2.1 to 2.5 | 6.8 |
| model_tone | nuncal | 1 | 6.0 | 6.0 |
| flow | nuncal | 1 | 5.5 | 5.5 |
| replica_step | nuncal | 3 | 1.5 to 1.8 | 4.9 |
| interface | nuncal | 3 | 1.6 | 4.8 |
| units | nuncal | 29 | 0.0 to 0.1 | 1.4 |
| switch_row_cap | switch_row | 3 | 0.0 to 0.1 | 0.3 |
| logic | nuncal | 1 | 0.1 | 0.1 |
| planted faults | nuncal, array, switch_row | 6 | | 6.0 |
| DRC, LVS, extraction, tests, builds | all | | | 1.7 |
| all | | | | 299.4 |

The run took 3129 s (52 min) of wall time and 309 CPU min by `time` around `.ci/run`; the
table's sum (299 CPU min) misses up to 5 s of each process and processes shorter than that.
It meets the plan's 60 minutes and 350 CPU minutes. The final run, of commit 6b20e67, with
the row deck stepping each cell up and back (about 1.5 CPU min more in each of the eight runs
that measure the charges), took 3447 s (57 min) and 331 CPU min by the same measure, with
every configuration again SIGNOFF PASS; we did not make a table for it. The wall time is set by the order of the
rows: the tone, which signoff starts after the six linearity runs and the 21 model runs, ran
on an otherwise idle machine near the end, then the planted faults (6 min, most of it the
model_tone rerun of bias_lsb_copy_width) and the switch row's configuration. The earlier CI run
of commit fcecdf5 took 2989 s and 367 CPU min; its table follows.

| Bench | Runs | CPU min in all (fcecdf5) |
|---|---|---|
| linearity | 6 | 196.4 |
| reload | 1 | 36.8 |
| model | 21 | 28.1 |
| tone | 1 | 24.2 |
| function | 3 | 18.9 |
| startup | 3 | 14.1 |
| flow | 1 | 11.1 |
| settling | 3 | 10.9 |
| replica_step | 3 | 6.2 |
| interface | 3 | 5.9 |
| other | | 9.2 |
| all | | 361.8 |

## Reload with mismatch

`make reload-seed SEED=1` runs the reload bench once without mismatch and on draws 10001 and
10002 (extracted array, the current design):

| Sample | INL cold / hot (LSB) | DNL cold / hot (LSB) | Mean carry DNL cold / hot (LSB) |
|---|---|---|---|
| nominal | 0.215 / 0.249 | 0.228 / 0.268 | +0.092 / +0.132 |
| 10001 | 0.267 / 0.184 | 0.144 / 0.184 | -0.036 / -0.011 |
| 10002 | 0.334 / 0.346 | 0.258 / 0.264 | +0.126 / +0.153 |

Every table was loaded exactly as trimmed, nothing saturated, and every figure is inside the
specification's INL and DNL limits. The trim of draw 10002 stopped once with "timestep too
small, cause unrecorded" and passed on the bench's second attempt with a shorter step.

## Logic bench

The logic bench (`python3 benches/logic.py`, testbench in benches/logic/) runs nuncal_logic
around the real-number model in Icarus. The bench sets the model's currents itself and leaves
comparator noise off, so every trim is deterministic and is compared exactly with a reference
that the bench computes: each search as a successive approximation on the same real currents,
and the words by the arithmetic of the Trim section with the half word that the RTL adds, so
d = m + 1/2 - 64 - o and a half rounds away from zero. A failed check prints a line
`MISS case: reason` and counts in `failures`. The reset test counts the output bits of
nuncal_logic that were X or Z in or after a reset as `unknown_outputs`. The runner prints no
figure and exits non-zero on a compile error, a vvp error, a missing or second result line, or
the bench's limit of 30000 clock cycles.

In normal mode the model holds a code from the third falling edge after DATA changes (input
register, output register, then the latch drivers), and the bench compares held_code and
held_word there. Note that the model adds its currents in amperes, so on an ideal array a
search that lands exactly on its threshold is decided by floating-point rounding rather than
by the logic. The ideal cases therefore carry a comparator offset of 0.1 word either way, and
every trim checks that no reference decision lies within 1e-6 I_u of a tie.

| Case | Stimulus | Expected result |
|---|---|---|
| reset | RST_N asserted at power-up and again 40 cycles into a trim, with TRIM, DATA, SCAN_EN, SCAN_IN and CMP_OUT unknown while it lasts, then 50 cycles of random inputs with TRIM high | every output bit 0 or 1, the reset values (cal_d 64, SCAN_OUT 1, all else 0), and no trim after the release |
| scan round trip | a random 105-bit stream shifted into the reset table, then a second stream that pushes the first out | the reset table comes out as 64 in every word, the first stream comes out bit for bit, and the second reads back unchanged |
| normal codes | ideal array, table loaded by scan with word k = 64 - 4k for odd k and 64 + 4k for even k, codes 0 to 1023 in order and shuffled at 250 MHz | held_code equals the code, held_word equals word k at count k (64 at count 0), and the level is within 0.01 LSB of code - 511.5 + (word - 64)/4 |
| ideal | ideal array with an offset of +0.1 and -0.1 word | the 17 codes and 15 words of the reference (every word 64), TRIM_DONE within 160 cycles, TRIM_FAULT low |
| random 1 to 6 | units at 0.5% sigma around REF plus a carry step of 0, +-0.13, +-0.26 or +-0.4 I_u, LSB cells at 0.75%, calDAC bits at 0.2%, offsets up to 12 words | as for the ideal array |
| unit out of range | unit 5 high by 20 I_u, or unit 9 low by 24 I_u | search 5 ends at 0 and words 5 to 15 clamp at 1, or search 9 ends at 127, words equal the clamped reference, TRIM_FAULT set |
| words clamped at 1 | units 1 to 7 at 66.5 I_u and the others near 63 I_u | no search saturates, words 7 and 8 clamp at 1, TRIM_FAULT set |
| drift | the current of unit 1 ramped over the searches of units 2 to 15, so that its repeated code moves by +3, -3, +2 or -1 words | TRIM_FAULT set for a move of 3 words and low for 2 or 1, codes and words as the reference |
| reset in trim | table loaded by scan, RST_N pulsed after the fifth search with TRIM held high, a new table shifted in, then 300 cycles | every word back to 64 after the reset, then no trim starts, TRIM_DONE and TRIM_FAULT stay low, the new table is intact and no output is unknown. A new TRIM edge then trims as the reference |
| scan in trim | random SCAN_EN and SCAN_IN in every cycle of a trim, then SCAN_EN high from before TRIM rises until 30 cycles into the next trim | codes and words as the reference |
| reload | a trimmed table read out, every code at 250 MHz, a reset, the table shifted back in and every code again | the table reads 64 after the reset, held words as trimmed, and every level within 1e-6 LSB of the trimmed sweep |
| scan word 0 | word 5 loaded as 0 by scan, beside words of 90 and 20 | the word is stored and read back as 0, cal_d is 0 at count 5, which puts the output 16 LSB under the level with word 64, and TRIM_FAULT stays low, because the table takes any seven bits and only the trim clamps to 1 to 127 |
| scan gap | SCAN_EN low for four cycles inside word 6 with SCAN_IN toggling, and short SCAN_EN pulses inside the low and the high clock phase of each gap cycle | the chain holds through the gap and takes no bit, so 105 enabled edges load the stream exactly and shift the old table out exactly |
| scan after reset | a random stream with word 1 of 107, shifted in from the second or from the third rising edge after RST_N rises | from the third edge the reset table comes out and the stream loads exactly. From the second the chain shifts 104 times, so word 1's MSB keeps the reset table's last bit (0), every other bit lands in place, and SCAN_OUT gives word 1's MSB twice |
| TRIM after reset | TRIM first high at the second, the third or the fourth rising edge after RST_N rises | at the second and the third edge no trim starts and every output keeps its reset value for 100 cycles, with the table still at 64. From the fourth, cmp_en rises on the sixth edge and the trim matches the reference |

`signoff sim signoff/nuncal.toml logic --corner tt` printed failures = 0 and
unknown_outputs = 0 after 11368 checks, in 25 s of CPU. The planted fault
decoder_word_index, which pairs each term of the word select with the table slot of the count
above it, gave failures = 5438 in the cases normal codes, reload and scan word 0, and
unknown_outputs = 7, because count 15 then reads past the table.

## Model

The model (model/nuncal_model.sv) takes its parameters from three short runs in its bench's own
folder, at the bench's corner and seed. The ports deck is the linearity netlist with the logic
replaced by static levels and a zero-volt source in the wire of every source: the same
instances in the same order, so ngspice draws the same mismatch for every device, and every
current is read at a port, which extraction does not rename. It gives each source's current at
two output levels (VDDA - 0.1 V and VDDA - 0.2 V, hence its output conductance), the trim load,
the preamplifier's balance current and the output capacitance. The step deck moves the 15 units
and then the 6 LSB bits from OUTN to OUTP and back at 250 MHz with both outputs held by
sources, and gives each class's switching delay and the charge per um of switch width that
enters the joining and the leaving side. The comparator's noise is the block's .noise estimate
(88 uV rms at the trim loads at typical, 0.15 word), which ngspice cannot simulate in a
transient.

Since the switch row is drawn, the model takes two more of its terms from the row's
extraction, read at ports, and the decks run only where the charges are measured (the model
bench at the slow corner and the model_tone bench). The capacitance deck starts from the ports
deck's operating point and reads, at 100 MHz, each output with every source off it and the
change as each of the 28 sources alone joins it. At slow an MSB unit adds 4.5 to 5.7 fF, an
LSB bit 1.0 to 9.6 fF and a calibration bit 0.3 to 1.6 fF, OUTP and OUTN within 0.02 fF of
each other. The single-source steps sum to 109 fF, but every source on OUTP at once adds only
64 fF, because the extracted array couples neighbouring drain wires (21 fF between CM1 and
CM2). The model keeps the single-source values, and each output's pole follows the state of
the switches, with the output voltage kept where its capacitance steps. These capacitances
move the model's spectrum by at most 0.02 dB. The row deck is the switch row alone with a
bench sink at each source port, its outputs held, and one cell moved from OUTN to OUTP at a
falling CLK edge of its own and back at the next; each cell's instant is the mean of its two
ports' half-way crossings at the up step, with a quiet edge's clock kick taken off first. A
cell's delay in the model is its class's delay from the step deck plus its offset from that
class's reference in the row deck. In the clean-clone CI run of commit 6b20e67 at slow the
MSB units spread over -22 to +27 ps across the seven seeds (within 2 ps of each other without
mismatch, by hand), LSB bits 0 to 3 switch 24 to 81 ps and calibration bits 0 to 5 switch 37 to
142 ps after the LSB class's reference, and bits 4 and 5 and calibration bit 6 up to 40 ps
before it.

**The row deck's smallest cells read early.** To halve the row deck we first left every moved
cell on OUTP. The clock kick at OUTP grows with the switches that are on there, so the quiet
edge's kick, taken with every cell on OUTN, no longer matched the later edges. A residue of
about 1 uA stayed 0.2 to 0.8 ns after each edge, more than half the step of LSB bit 0 and the
small calibration bits, so their half-way crossings fell on it. In the clean-clone CI run of
commit 1b9a8ba LSB bit 0 read -130 to -325 ps and calibration bits 0 to 2 read -156 to -600 ps
against their class's reference at slow (-204 to -392 ps at tt), where the larger bits read
+30 to +110 ps; the MSB units spread over -10 to +27 ps. Every cell now returns to OUTN
before the next one moves, as the row deck was first written, at about 1.5 CPU min more a
spectrum run. By hand on the same layout (`signoff sim signoff/nuncal.toml model --corner slow`
and model_tone at tt, nominal) the fixed deck reads LSB bit 0 +65 ps and calibration bits 0
to 2 +63 to +112 ps at slow, the MSB units within 2 ps, and it moves model_tone's HD2 from
-81.91 to -81.99 dBc and the nominal slow SFDR from 70.80 to 70.54 dBc. In the CI run of
commit 6b20e67 model_tone read HD2 -81.99 dBc and HD3 -70.68 dBc, and the seven slow seeds
SFDR 63.96 to 67.86 dBc (63.77 to 68.97 with the early instants).

The comparator offset of the model bench is the preamplifier's DC balance on the same netlist.
The StrongARM's own offset, referred to the input through the preamplifier's gain of about 4.4,
is left out, so the figure is an estimate. It cancels in every trim result through the chopped
search and the mean removal, and matters only for the search range. The linearity bench's own
model trim takes its offset from the transistor trim's chopped search instead.

**The step's windows were too short at the slow corner.** The first fit closed its windows
1.8 ns after the falling edge. At the slow corner the switches move about 0.67 ns after the
edge and the current settles later, so the fit stopped with "the current never passes half-way
in the window". The windows now run to 3.6 ns, just before the next falling edge.

**A hold race at the driver latches.** The same step at the slow corner showed the LSB cells
switching at the rising CLK edge, 2 ns early, while the MSB units waited for the falling edge.
Data left the logic 190 ps after the rising edge (the benches' clock bridge), and a kit buffer
passed them to the small cells before the clock buffer had closed their latches, some 0.45 ns
after the edge. The large MSB output stages load the latch nodes enough to ride through the
short overlap. No transistor bench saw it, because each samples settled levels or times the step
from the falling edge, but in a tone every LSB transition would have come half a cycle early.

We first put the kit's delay gate (sg13g2_dlygate4sd3_1) on the 28 data lines. The step was then
clean at every corner, but the linearity run at tt, sample 1, stopped with "timestep too small,
cause unrecorded" at 9.6766 us in the trimmed sweep, at the same instant with a 1 ns and a
0.95 ns step, so the bench's retries could not pass it. We took the delay gates out again and
made the hold a requirement of the logic instead: its data outputs must not move until 0.6 ns
after CLK rises. The macro's clock bridge carries that delay, the flow's SDC holds the routed
logic to it, and the step at the slow corner with data 0.6 ns after the edge shows every class
switching after the falling edge (MSB 0.67 ns, LSB 0.60 ns). The interface bench has since
measured the latches' hold at every corner, and the SDC now asks 0.15 ns at the fast Liberty
corner and 0.25 ns at the slow one (Interface to the drivers).

**The model's tone against the transistor tone.** The goals hold the model's HD2 and HD3 on
the tone bench's 256-sample record within 3 dB of the transistor's. Four attempts are
recorded:

| Attempt | Model HD2 / HD3 (dBc) | Transistor HD2 / HD3 (dBc) |
|---|---|---|
| 1. one switching instant and charge per um for all cells | none / -78.4 | -81.9 / -71.7 |
| 2. a delay and charge per class (MSB, LSB), data 0.6 ns after the edge | none (-192) / -80.7 | -81.6 / -71.7 |
| 3. a charge per output and direction with a slope in the output's level, from a 3-unit step at two output spreads | -85.6 / -71.4 | -81.6 / -71.7 |
| 4. a further join-charge slope from a loaded toggle, on the drawn switch row with per-source capacitance and per-cell instants | -81.91 / -70.58 | -81.86 / -70.63 |

(tt, nominal parameters, `signoff sim signoff/nuncal.toml model_tone --corner tt`, and for
attempt 4 both benches in the clean-clone CI run of commit 1b9a8ba; the
transistor figures of attempts 2 and 3 are from the tone bench in the CI run of commit
c7e30aa, whose circuit the later commits do not change; those of attempt 1 from
`signoff sim signoff/nuncal.toml tone --corner tt` with the earlier 190 ps clock-to-output
delay.) The ideal record alone gives HD3 of -77.2 dBc and no HD2.

After attempt 2 the model's charge was fixed per switched width and averaged over both
directions, so it could give no second harmonic. Attempt 3 split it by direction and gave it a
slope in the output level.

Attempt 3 came from four extra runs of the step deck at tt with the outputs held at other
levels (both at VDDA - 0.03 V, both at VDDA - 0.17 V, and each of the two 0.14 V apart),
with the fits read against one switching instant:
- With both outputs at one level, a 0.14 V move changes every charge by less than 3%.
- A source's charge into the side it joins falls by 3.8e-16 C/um for each volt that side sits
  above the other (MSB), and by 1.3e-15 C/um (LSB). The three points per side lie on one line
  within 1%. The charge into the side it leaves hardly moves (within 6e-17 C/um/V).
- Up and down edges differ: at equal levels an MSB unit puts 2.85e-16 C/um into OUTP as it
  joins it and 2.69e-16 C/um into OUTN.
- A step of 3 units (a tone moves 2.8 a sample on average, 0 to 5) gives 6 to 12% more
  charge per um than a step of all 15, against the same instant.

The model now carries a charge per class, output and direction (join, leave), each with a
slope in that output's level above the other output's at the switching instant. The step deck
moves 3 units and the 6 LSB bits, first with OUTP held 0.14 V above OUTN and then the reverse.
The mean of the two runs gives each charge and their difference its slope. Its fit has a test
with a known answer (tests/test_model_params.py). The step deck simulates 40 ns instead of
20 ns (77 s at tt, a run by hand). With the direction split alone the model's HD2 was -91.2 dBc; adding the level
slope moved HD3 to -72.1 dBc and HD2 to -88.6 dBc; the 3-unit step moved HD2 to -85.6 dBc.

The transistor figure that the goal reads moves with the tone bench's own time step: run with
a 20 ps maximum step instead of its 1 ns (a run by hand of the tone
deck of commit 2a0a4d9, schematic switch cells and estimated loads, 28.9 CPU min against
24.2), it reads HD2 -80.80 dBc, HD3 -71.11 dBc and SFDR 70.02 dBc, against -81.63, -71.73 and
70.07 dBc at 1 ns in the CI run of fcecdf5 on the same circuit. The 0.8 dB on HD2 is about a
quarter of the goal's 3 dB bound, so the goal is judged against a transistor figure that is itself good to
about 1 dB. CI keeps the 1 ns step, because the tone's rows have more than 10 dB of margin.

Attempt 4 is a loaded toggle (benches/model_toggle.py, measure/toggle.py). The step deck holds
both outputs with sources, so it cannot show an error that needs the output to move. The
toggle deck takes the same netlist into the real loads (100 ohm to VDDA and 2 pF on each
output) and toggles units 1 to 3 up and back with 0, 4, 8 and 12 other units on OUTP, with a
20 ps step. For each toggle it takes the area of the differential output beyond an ideal step
through the model's own output poles at the model's switching instant, and fits that area
against the spread of the outputs ahead of the edge. The part of the slope that the step
deck's charge slopes do not already give becomes a further slope of the MSB join charge
(msb_q_toggle_slope, +5.4e-17 and -4.9e-17 C/um/V on OUTP and OUTN at tt). It moves a
toggle's effective instant by about 1 ps over a 0.3 V spread, in opposite directions for
the two edges. The fit is not strong: the term is a 13 to 15% difference between two slopes,
and the four points bend from their line by about 7% of their span. In the clean-clone CI
run of commit 1b9a8ba, on the drawn switch row, the model reads HD2 -81.91 dBc and HD3
-70.58 dBc against the transistor tone's -81.86 and -70.63 dBc, so both goals were met (-0.05
and +0.05 dB) and signoff/pending was empty. On the row with the data inverters the HD2 goal is
open again (Drawn switch row, the note on the second harmonic at the slow corner). Most of the move came with the drawn row and its
per-source capacitance and per-cell instants: on an intermediate extraction of the row the
model read -78.42 dBc without the toggle term and -80.75 dBc with it (model_tone by hand). The
final row was not run without the term, so the share of each is not known.

The charge slope costs the model's spectrum some margin, as it should: the model bench at the
slow corner (`signoff sim signoff/nuncal.toml model --corner slow`, 7 seeds, before the commit
of attempt 3) gave SFDR 64.9 to 69.6 dBc, where the CI run before it gave 66.9 dBc worst. The
row sfdr (at least 60 dBc) is met; its stretch of 66 dBc is missed at sample 4, whose largest
spur is its second harmonic (-64.9 dBc); HD3 lies between -72.6 and -74.9 dBc over the seven
samples. INL 0.22 to 0.53 LSB and DNL 0.15 to 0.36 LSB stay within their rows, and the planted
fault bias_lsb_copy_width still takes model_tone_sfdr to 51.3 dBc (`signoff sim` on a patched
copy).

On the drawn switch row in the clean-clone CI run of commit 6b20e67 the seven slow seeds gave
SFDR 63.96 to 67.86 dBc. Four seeds missed the 66 dBc stretch: samples 7 and 5 at 63.96 and 65.08
dBc, set by the second harmonic, sample 4 at 65.47 dBc, set by the third, and sample 2 at
65.43 dBc, set by a higher spur (HD2 -74.57 and HD3 -67.74 dBc there).
The per-cell instants move HD3 at slow: the LSB and calibration bits that switch 40 to 140 ps
after the class's reference are what the centroid matching of the next part is for. INL 0.17
to 0.42 LSB and DNL 0.11 to 0.43 LSB over the 21 model runs stay within their rows.

## Slow-corner tone

`make tone-slow` runs benches/tone_slow/tone_slow.toml with `signoff run`, outside CI: the
whole converter at the slow corner (ss, 1.08 V, -40 C, wcs passives), the extracted array and
switch row with the other blocks as schematics, the logic cosimulated through the macro's own
bridges, the reset table (untrimmed), and a -1 dBFS tone of 128 samples and 13 cycles (25.39
MHz) played after eight warm-up samples, with a 19 ps maximum step. It runs without mismatch
and at the sign-off's first two seeds, and beside each the model with parameters from the same
netlist, corner and seed on the same record. Its rows ask SFDR of at least 60 dBc and HD2 of at
most -60 dBc of each; its goals hold the model within 3 dB of the transistors on SFDR and on
HD2, without mismatch and on the worst of the two seeds.

| Run (slow) | Transistors SFDR / HD2 / HD3 (dBc) | Model SFDR / HD2 / HD3 (dBc) |
|---|---|---|
| without mismatch | 73.69 / -81.25 / -73.69 | 68.50 / -88.47 / -74.11 |
| seed 1 | 66.49 / -74.55 / -66.49 | 64.08 / -69.26 / -64.08 |
| seed 2 | 66.30 / -70.26 / -66.30 | 64.60 / -78.79 / -72.05 |

(`make tone-slow` on the row of this commit, run by hand; it ends SIGNOFF OPEN with the two
goals below open.) Every row is met. Of the goals,
the worst of the two seeds lies within 3 dB (SFDR -2.22 dB, HD2 +1.01 dB, model less
transistors), and without mismatch both miss (SFDR -5.19 dB, HD2 -7.22 dB); those two stand
in signoff/pending, with their cause in the note on the second harmonic at the slow corner
(Drawn switch row). The ideal record, read through the circuit's switching delay and output pole, gives
71.78 dBc (sfdr_ideal_dbc); without mismatch the transistor tone reads 73.69 dBc, its largest
spur the third harmonic. Each transistor run takes about 22 CPU min, the model's runs about
3 CPU min each; with six jobs on eight cores its rows took 1434 s (24 min).

## Logic flow

`bash flow/run.sh [RUN_FOLDER]` (the sign-off bench `flow`) takes rtl/ without the
cosimulation wrapper, with flow/clock_gate.sv in place of rtl/clock_gate.sv, through the stock
OpenROAD flow on ihp-sg13g2 at 4 ns (`make finish`, all output under the run folder), then
reads the routed layout itself as signoff reads a block: parasitics extracted afresh with the
kit's reference rules (IHP_rcx_patterns.rules) and the technology LEF's cut resistances,
capacitance scaled by 1.12 at the slow corner and 0.88 at the fast one, one openroad session
for each corner with only that corner's Liberty, the SDC read with the tree built, clocks
propagated, on-chip variation, recovery, removal and clock-gating checks on. It prints
slack_slow_ns, slack_fast_ns (each the worse of setup and hold), driver_slack_ns (the worst
setup or hold slack at the data outputs msb_d, lsb_d and cal_d over both corners),
route_violations (the router's last count, which its DRC report must list entry by entry) and
power_mw, and fails on any missing report or unread line (flow/reports.py,
tests/test_flow_reports.py).

The flow bench in the clean-clone CI run of commit 288213b printed slack_slow_ns = 0.2066,
slack_fast_ns = 0.1155, driver_slack_ns = 0.3651, route_violations = 0 and power_mw = 1.8534,
for 2,067 cells of 30,981 um^2 in a core of 80,832 um^2 (die 102,916 um^2), in 527 s of wall
time and 12.8 CPU min. Every row of the flow is met. The worst slack at each corner is a hold:
DATA into data_q at the slow corner (against the 0.1 ns early input budget) and the
synchronisers' second stages at the fast one. At the switch drivers' inputs (msb_d, lsb_d and
cal_d) the setup slack is 0.365 ns at the slow corner and 1.370 ns at the fast one, and the hold
slack 1.173 ns at the slow corner and 0.430 ns at the fast one, so both keep more than the
0.1 ns that the driver_slack row asks. A run by hand of the same logic gave 2,063 cells,
slack_slow_ns = 0.1076, slack_fast_ns = 0.1042 and driver_slack_ns = 0.2787; the detailed
router on two threads does not place every cell the same way twice.

### Settings

- CORNERS = slow fast with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.05 ns: the flow repairs both ends, as signoff's closing notes ask. The flow itself asks the data outputs for 0.1 ns more hold than the SDC (NUNCAL_OUTPUT_HOLD_EXTRA), so that the reading keeps the 0.1 ns of the driver_slack row.
- SDC (flow/constraint.sdc): clk at 4 ns; set_timing_derate 0.95 early and 1.05 late on every cell and net; DATA and SCAN_* budgets from the mean clock arrival at the registers (signoff's sdc.tcl), 1.2 ns late and 0.1 ns early; cmp_out launched from the falling edge at the CLK pin, 1.2 ns late, a half-cycle path; the data outputs timed at the CLK pin against the interface bench (Interface to the drivers, below), due 1.95 ns after the edge and held 0.15 ns at the fast corner and 0.25 ns at the slow one; the other outputs due half a period after the registers' edge; TRIM and RST_N, which are asynchronous, one period from the pin and no hold check.
- The reading sessions set NUNCAL_CORNER, so the SDC takes the fast bench's figures at the fast Liberty corner and the worst of the three at the slow one. The flow itself, which repairs both corners at once, takes the fast hold and the worst setup.
- SKIP_CTS_REPAIR_TIMING = 1 with flow/post_cts.tcl (read the SDC again with the tree built, turn on recovery and removal checks, then repair and legalise): the port budgets follow the tree, and the reset synchroniser's output is repaired as the reading times it.
- flow/clock_gate.sv instantiates sg13g2_lgcp_1 with the ports of rtl/clock_gate.sv. The platform lists the cell as dont-use, which keeps the resizer from using it elsewhere but leaves an instance alone; run.sh fails unless the routed netlist holds exactly one sg13g2_lgcp_1 and none of the kit's latch cells.
- SYNTH_HDL_FRONTEND = slang, the SystemVerilog reader built into Yosys.
- SYNTH_ARGS empty: with -noabc (the machine note's choice for sky130hd adders) synthesis of the earlier logic gave 2,988 cells and -1.37 ns at the floorplan, without it 2,810 cells and -1.27 ns. ABC_AREA = 1 gave 3,515 cells and -1.64 ns.
- TNS_END_PERCENT = 5 and SKIP_LAST_GASP = 1: set while the trim engine missed by 2.5 ns, when full repair only buffered its paths and took 90 s at the tree and 150 s after global routing. The pipelined logic leaves little to repair.
- CORE_UTILIZATION = 35, PLACE_DENSITY = 0.65, CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT = 2: two free sites beside each cell (and a utilisation target of 35% rather than 45%) cut the router's first pass from 5.0 to 3.1 min. After repair the routed core holds 30,981 um^2 of cells in 80,832 um^2 (38%, flow bench of the CI run of commit fcecdf5).
- MAKE_TRACKS (flow/make_tracks.tcl): 0.48 um across and 0.42 um up on Metal1 to Metal5, the cells' grid; with the platform's tracks pin access met 6,192 pins and many more patterns.
- FASTROUTE_TCL (flow/fastroute.tcl): layer adjustment 0.6 on Metal2 to Metal5. On the earlier logic the detailed route took 11 min at 0.3, 6 min at 0.5 and 5 min at 0.7, and at 0.8 the global route overflowed. With the one-hot decoder the core is smaller, and 0.7 overflowed by two edges (GRT-0116, Metal4 and Metal5, a run by hand); at 0.6 the global route has no overflow.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 (Liberty's fanout limit of 8 binds the tree), CTS_BUF_LIST = sg13g2_buf_4: left to itself the tree builder used sg13g2_buf_16 throughout, whose 85 buffers drew 1.5 mW of 4.4 mW; with sg13g2_buf_4 the tree draws 0.45 mW.
- SKIP_REPORT_METRICS = 1: scan_en gates the clock ahead of the port budgets' reference register, where signoff's closing notes say the metric reports can hang; the bench reads its own figures.
- FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2, no decap cells (rule M1.b). OR_SEED = 1, NUM_CORES = 2, TMPDIR = /tmp (ABC hangs under a long TMPDIR).
- Power: the typical Liberty (1.2 V, 25 C) at 250 MHz on the routed layout with nominal parasitics; DATA toggles at random (0.5 transitions a bit and cycle, duty 0.5), RST_N is high, TRIM, SCAN_EN, SCAN_IN and CMP_OUT are still, and the gate is closed: its enable is held at 0, and the registers behind it (table and trim engine, found from the gate's output through the tree) hold their outputs. The session fails unless the timer then sees no clock edges behind the gate. An estimate, without glitches.

### Paths before and after

Worst setup slack between register groups at the slow corner (1.08 V, 125 C, 5% derate). The
first column is the CI run of commit e5c0e0c, before the changes below, and the second the CI
run of commit 288213b. Groups are read from the start and end points' names by a one-off
OpenSTA session on that run's folder (find_timing_paths, one path an endpoint), outside the
bench. A row such as msb_d to its port is the output register into the driver.

| From | To | Before (ns) | After (ns) | Runs at |
|---|---|---|---|---|
| engine | table_memory (word step) | -2.62 | +0.315 | trim |
| engine | engine | -2.37 | +0.402 | trim |
| table_memory | table_memory, engine (word select into the word step) | -2.24 | +0.794 | trim |
| engine | cal_d, cal_t, cmp_chop, msb_t (next-state drive) | -0.98 to -0.32 | +0.480 to +1.780 | trim |
| cmp_out | engine, cal_t (the decision, half a cycle) | not timed from the falling edge | +0.989 | trim |
| data_q | cal_d (decoder's word select) | -0.17 | +1.269 | normal, 250 MHz |
| msb_d, lsb_d, cal_d | their ports (into the drivers) | | +0.365 | both |

At the fast corner the worst holds are the synchronisers' second stages and the engine's own
registers (0.115 to 0.126 ns), and the data outputs hold 0.430 ns beyond the interface bench's
0.15 ns.

### Failures

**The trim engine missed 4 ns at the slow corner, and the decoder missed it by a little.**
Every routed run of the earlier logic was 2.4 to 2.8 ns short. The longest path ran from
engine.count through the 15-way word select (`table_words[7*(word_index - 1) +: 7]`), the
14-bit sums and rounding of the word step, the clamp and the table's write select: about 5.9 ns
of logic at 1.08 V and 125 C. The drive paths started at the same state and went through
phase_next and count_next. The normal-mode path from data_q through the decoder's word select
to cal_d missed by 0.17 ns. Flow settings (synthesis options, ABC area script, repair depth,
density) moved the worst slack by at most 0.4 ns, so the RTL was changed: the word step is
three registered stages and the drive comes from registered state (Trim, above), and the
decoder selects the word by a one-hot AND-OR of the thermometer bits, with a term of its own for
count 0 that gives 64 and msb[15] read as 0, which took its generic gates from 658 to 241 and
its depth from 17 to 9 levels. Nothing ties a trim to 20 MHz, so no timing mode excuses the
engine. The table above gives the paths after the change.

**RST_N had no synchroniser.** The reset was documented as asynchronous but was released
straight into about 200 registers, whose recovery would fail for a release near a CLK edge.
Two registers now release it (rst_meta_n, rst_sync_n, both cleared by RST_N at once), every
other register takes rst_sync_n, and the SDC bounds RST_N like TRIM. The logic leaves reset on
the third rising CLK edge after RST_N rises. SCAN_EN may be high at that edge; TRIM must
still be low there, because its synchroniser resets to 1 and first samples TRIM at that edge,
so a TRIM that is already high is absorbed (logic bench cases in Logic bench, above).

**The detailed router took 18 min.** With the cells' tracks and a layer adjustment of 0.3 but
no padding at 45% utilisation, its first three passes each took about 5 min on two threads
(1,577, 894 and 911 violations, mostly Metal2 shorts and spacing between signal nets), and the
whole run 24 min. Cell padding and a larger layer adjustment (above) brought the router to
5 min. Vias inside Metal1 pins (VIA_IN_PIN on Metal1) stopped pin access with DRT-0073.

**The clock tree drew a third of the power.** With sg13g2_buf_16 throughout, the estimate was
4.37 mW, of which 1.5 mW in the tree; sg13g2_buf_4 (CTS_BUF_LIST) brought it to 3.3 mW on the
earlier logic. The one-hot decoder took the rest from 3.37 to 1.86 mW, because the decoder's
barrel shifter and its fanout buffers had drawn most of the combinational power.

**TRIM counted as an unconstrained endpoint.** set_max_delay from a port without an input
delay left the synchroniser's input unclocked for check_setup; TRIM (and now RST_N) has an
input delay of 0 as well, and the bound and the hold exception still decide its path.

**The data outputs' hold rested on a slow-corner figure.** The SDC asked the data outputs for
0.6 ns of hold after the CLK pin edge at both Liberty corners, an estimate of the latches'
closing at the slow SPICE corner, and the routed logic missed it by 7 ps at the fast corner,
where the latches close far earlier (slack_fast_ns = -0.007 in the CI run of commit e5c0e0c).
The interface bench now measures the closing at each corner (Interface to the drivers, below),
the SDC takes 0.15 ns at the fast Liberty corner and 0.25 ns at the slow one, and the
interface rows hold the bench to those numbers. Launch and latch still share an edge, so the
data outputs' hold margin comes from the tree's latency and the registers' clock-to-output
delay; the driver_slack row keeps 0.1 ns of it.

### Time

The CI run of commit 288213b took 527 s of wall time and 12.8 CPU min (user 12.4, system 0.4)
on two cores, against 907 s and 19.4 CPU min for the earlier logic: the pipelined engine and
the one-hot decoder left 2,067 cells where there were 3,606. The detailed router took twelve
passes (384, 64 and 39 violations, then 2, 2 and 1 for six passes, then none). The bench's
`minutes` is 30.

## Interface to the drivers

The logic launches msb_d, lsb_d and cal_d on the CLK rising edge that also closes the switch
drivers' latches, and each reaches its driver through a kit buffer. The interface bench
(benches/interface.spice) drives the drawn switch row, whose extraction carries the clock
buffer, both trunks and every latch, with the core's remaining wire estimates, and moves the
data of every cell of a class at once, each through its own kit buffer, with an 80 ps edge
as at the logic's port. A trial passes only when every cell of the class passes, so each
search closes on the class's worst cell, and the post script names that cell. Each cell's
common-source node sinks its unit's current from a bench source in place of the array. A
bisection of 8 steps for each data direction moves the data edge: setup is how long before
the CLK pin falls the data must arrive so that the switch gates' 50% crossing moves by at most
10 ps from its place with early data, and hold is how long after the CLK pin rises the data
must stay so that the latched gates move by at most 10% of VDDD. `option trtol=1` keeps the
crossing's run to run noise under 2 ps; without it the crossing moved by up to 10 ps between
runs with equally early data.

| Corner | CLK to CKD rising | CLK to CKD falling | Setup | Hold (MSB / LSB / calDAC) |
|---|---|---|---|---|
| tt | 0.295 | 0.207 | -0.095 | 0.089 (0.082 / 0.089 / 0.089) |
| slow | 0.469 | 0.321 | -0.153 | 0.113 (0.086 / 0.105 / 0.113) |
| fast | 0.207 | 0.152 | -0.067 | 0.074 (0.066 / 0.074 / 0.070) |

Figures in ns from the clean-clone CI run of commit 1b9a8ba (extracted switch row), about
1.6 CPU min a corner. On the schematic the bench tested MSB
unit 1, LSB bit 0 and calibration DAC bit 0 and read at slow setup -0.197 and hold 0.242 ns
(0.183 / 0.242 / 0.242) in the CI run of commit 288213b, with 70 fF estimated on each trunk.
On the drawn row the worst hold cells are the larger LSB and calibration bits, not bit 0.

CKD rises slower than it falls (the NOR's series pull-up), so the latches close late against
the logic's launch. The SDC's numbers are the measured worst rounded up to 0.05 ns: hold
0.15 ns at the fast Liberty corner (fast bench) and 0.25 ns at the slow one (worst of three),
and setup -0.05 ns at both (data may arrive up to 0.05 ns after the CLK pin falls). The rows
interface_hold_fast, interface_hold, interface_setup_fast and interface_setup bound the bench
at those numbers, so a change to the clock buffer or the switch row that would void the SDC
fails CI. The cosimulation's clock bridge (0.6 ns, the logic's clock-to-output delay in every
transistor bench) lies between 0.25 ns and 2.05 ns, as the routed logic's outputs do.

## The CI runs of the model and flow

The first clean-clone run of `bash .ci/run` with the model and flow, on commit c7e30aa (a
read-only copy of the shared documents beside it, an empty HOME), ran every bench, all six
linearity runs in one attempt each. Its flow bench stopped at once: flow/run.sh refused
sign-off's run folder under build/ as a folder inside the repository, a guard that the flow's
own runs never met because they wrote outside the tree. The flow rows were not measured, and
the converter's sign-off ended SIGNOFF FAIL after 4703 s (78 min). The guard now admits build/,
which git ignores.

**A pending row must name a goal's bound.** The next CI run, on commit dee878d, measured every
row and ended SIGNOFF FAIL after 4467 s only in the goals check: signoff names a goal's items
`model_tone_hd2_delta_db/min` and `/max`, and the pending rows, keyed by the goal's name alone,
covered neither, so signoff reported the failing bound as not pending and each row as having
nothing under it. The same had happened in the c7e30aa run, where it was read as the pending
goals failing as expected. The pending row now names the failing bound.

The run on commit e5c0e0c, with the model's third attempt at the tone goals (Model, above),
exited 0 after 4921 s (82 min): the array SIGNOFF PASS, the converter SIGNOFF OPEN with
slack_slow, slack_fast and model_tone_hd2_delta_db/min open, and all four of its faults caught
(143 s). Its figures are the README's and the datasheet's. A second clean-clone run, on
commit 3675ec2 (which changes how the step deck is written, not its text, and the plot script),
exited 0 after 4743 s with every figure in values.csv the same.

The run on commit 288213b, with the logic pipelined, the interface bench and the flow closed,
exited 0 after 4792 s (80 min): 404 tests passed with 1 listed miss, the 13 logic tests
passed, the array ended SIGNOFF PASS and the converter SIGNOFF OPEN with all 37 rows met, the
goal model_tone_hd2_delta_db/min alone open, and all four of its faults caught (138 s). Its
figures are the README's and the datasheet's. Every transistor figure of the linearity,
settling, function, tone, startup and reload runs came out the same as in the run of commit
e5c0e0c, because the trim's words are the same and the normal-mode path keeps its latency.

## Datasheet plots

**The spectrum plot hid its largest spur.** doc/plots.py drew the model's spectrum of slow
sample 1 as one thin line over 2,049 bins in a 512-pixel picture. Its largest spur (-66.4 dBc,
one bin wide) was drawn with a fraction of a pixel's width and could not be seen, so the picture
looked like an SFDR of about 80 dBc beside a table that said 66. The plot now shows the slow
sample with the lowest SFDR (measure.spectrum.lowest_sfdr, tested with two records in both
orders and with bad input) and marks its largest spur, and its title gives the SFDR.
