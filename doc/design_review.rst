Design review
=============

The plan was read against the specification before any circuit was drawn, by readers who had
no part in it, and the faults they could show were fixed in the plan. A second reading of the
plan added three more cases (R2). The first cut was then read as netlists and waveforms (FC),
and the plan for the later parts once more (R3). The built design was read as a customer and a
designer would read it (RB), and the plan for the logic timing and the switch row once more
(R4); the RB and R4 rows below are those that the logic timing, the datasheet, the CI time
and the drawn switch row cover. This table keeps
each case with its fix and the test or run that covers it. Runs are named as ``signoff sim signoff/nuncal.toml BENCH
--corner C``; figures of the FC and R3 rows are on the extracted array with the other blocks
as schematics, those above them on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - VBM and VBL each came from one small replica, whose mismatch moves every device on its
       line. The MSB to LSB ratio then had a sigma of about 1.35%, which mean removal keeps as
       an equal step at every carry: 0.87 LSB of DNL sigma.
     - Both replicas are built from array cells inside the array (12 segments, 32 unit cells)
       and fed by separate PMOS copies of 112 um^2 each. Unit 1 is searched a second time
       with the comparator chopped, so the trim knows its offset apart from the carry step
       and a term k d moves every unit onto REF.
     - units bench row ``bias_ratio_sigma`` (our own, at most 0.4%, 30 seeds); linearity
       figure ``carry_step_lsb`` and rows ``dnl`` and ``inl`` at every corner and two seeds
   * - DR-2
     - high
     - The units bench redrew the bias chain with each seed and printed absolute currents, so
       the common replica error entered every unit and both sigma rows would fail.
     - The units bench prints each unit over the mean of its own array in the same sample,
       with the N/(N-1) correction, and the bias ratio as a figure of its own.
     - units rows ``msb_sigma`` and ``lsb_sigma``; ``benches/post_units.py`` and its tests
   * - DR-3
     - high
     - An agreement row between transistor INL and a model running its own trim fails on
       almost every run, because an independent search may end one word away.
     - The linearity bench prints the 15 words of its trim (``trim_word_01`` to
       ``trim_word_15``) and the 17 search codes, so the model can be loaded with them.
     - linearity row ``model_agreement`` (figure ``model_delta_lsb``, the model loaded with
       the run's own currents and the transistor trim's words by scan)
   * - DR-4
     - medium
     - VBL settled in about 18 us after IREF, so a trim started early saw REF, pedestal and
       calibration DAC low and stored a wrong table without a flag.
     - A larger VBL replica (tau under 100 ns), 20 us from IREF to TRIM in the datasheet, and
       a repeat search of unit 1 at the end of the trim that raises TRIM_FAULT when it moved
       by more than two words.
     - startup bench (IREF arriving late, TRIM 20 us after it); logic test ``test_drift``
       (unit 1 moving by 3 words faults, by 1 word does not); logic bench case of a unit
       drifting during a trim around the model
   * - DR-5
     - medium
     - With TRIM held high through a reset, the edge detector saw a rising edge after reset
       and started a trim that overwrote a table just loaded by scan.
     - The TRIM synchroniser and edge register reset to 1; SCAN_EN is ignored during a trim.
     - logic tests ``test_trim_interrupts`` (reset during a trim with TRIM held high, scan
       during a trim); the same cases in the logic bench around the model (row
       ``logic_bench``)
   * - DR-6
     - medium
     - The logic's clock energy gave 2.7 mW instead of 1.5 mW, and comparator noise
       accumulated to about 0.12 LSB.
     - The table and trim engine are clock-gated in normal mode; the budgets carry the
       corrected terms.
     - tone row ``power``; the flow's ``logic_power`` row and the goal ``power_total_mw``
   * - R2-1
     - medium
     - A part trimmed at 1.2 V and 27 C and used at 1.08 V and -40 C sees its switch sources
       move with VDDD while plain diode replicas do not. With the MSB and LSB devices of
       different length, the bias ratio moves and the stored table no longer fits.
     - The replicas carry an always-on switch inside their diode loop, so their drains follow
       the units' sources over supply (at 1.32 V the switch leaves saturation and tracks only
       part of the way).
     - row ``bias_ratio`` (ours, 0.9925 to 1.0075 without mismatch at every corner); reload
       bench rows ``reload_inl`` and ``reload_dnl`` (ours, under the specification's limits)
   * - R2-2
     - medium
     - At the slow corner a plain diode replica runs at Vds = Vgs while the units run near
       0.46 V; the systematic ratio error adds about 36 words to the table range.
     - The same always-on switch in each replica loop. The systematic ratio that remains is
       printed by the units bench at each corner and enters the table range.
     - units bench ``bias_ratio`` at tt, slow and fast without mismatch; linearity row
       ``trim_saturated``
   * - R2-3
     - medium
     - The agreement row loads the model with the transistor trim's words, so a model trim
       that differs from the transistor trim is never compared.
     - The model will also run its own trim with noise off at the same seed and corner, and
       the linearity bench will fail if any search code differs from the transistor
       search by more than one.
     - linearity figure ``search_delta_words``, which fails the bench above 1
   * - FC-1
     - medium
     - Each search code is the floor of its balance point, half a word low on average. The
       chopped offset cancels that, but the words kept k half-words, a step of about -0.12
       LSB at every carry after trim.
     - The word sum adds one half-word for each unit, so d = m + 1/2 - 64 - o.
     - logic test ``test_carry_centre`` (mean carry step over 200 random trims -0.002 LSB,
       limit 0.03; -0.129 LSB on the old sum); linearity figure ``mean_carry_dnl_lsb`` in
       every run
   * - FC-2
     - low
     - The pedestal was one instance with m=16, one mismatch draw for sixteen cells, which
       the carry term put into every carry step four times too large.
     - Sixteen instances.
     - spice/caldac.spice; linearity runs
   * - FC-3
     - high
     - Every CLK edge kicked a held full-scale code by about 0.45 LSB at slow, against the
       0.5 LSB settling band; with the drawn array the settling bench read 10.5 ns.
     - CKD crossed 130 ps after CKDB, so the latch gates' charge arrived in two halves of
       opposite sign. CKDB now passes a delay-matched transmission gate, and the clock input
       stage is stronger.
     - settling figure ``clock_kick_lsb``, row ``clock_kick`` (ours, at most 0.25 LSB) at
       every corner: 0.163, 0.174 and 0.160 LSB at tt, slow and fast, extracted array
   * - FC-4
     - medium
     - CM1 to CM15, CL0 to CL5 and CB0 to CB6 ran from the array to the switch row with no
       wire load.
     - Loads of 2 to 15 fF each in nuncal_core from the drawn array's port positions on its
       top edge and a switch row of 6.9 um cells along that edge, at 0.2 fF/um.
     - settling and tone on the extracted array
   * - FC-5
     - low
     - The 256-sample tone record quantises to its own spur at -67.2 dBc, so the tone reads
       the stimulus as much as the circuit.
     - The tone bench prints ``sfdr_ideal_dbc``, the ideal record's figure, beside
       ``sfdr_dbc``, with ``hd2_dbc`` and ``hd3_dbc``.
     - tone bench; tests of ``harmonic_dbc`` and of the tone post script
   * - FC-6
     - medium
     - A linearity run took 27 to 33 CPU minutes on the schematic, and the extracted array,
       the reload run, the model and the flow all add to CI's time.
     - Linearity at most 35 CPU minutes a run with the drawn array, the reload run with its
       own ``minutes``, whole CI at most 75 minutes with the drawn array.
     - the CPU table in the design notes: in the CI run of commit fcecdf5 a linearity run took
       32.0 to 33.7 CPU min, the reload 36.8, and whole CI 50 min on 8 cores
   * - R3-1
     - high
     - The units bench summed device probes by instance name, which the extracted array
       renames, so all 30 seeds would be void.
     - Each switch cell drives its own output source and the bench reads source currents; the
       LSB cell ratio comes from bit 0 and the dummy, the two single cells with ports of
       their own.
     - rows ``msb_sigma``, ``lsb_sigma`` and ``bias_ratio_sigma`` on the extracted array;
       tests of ``measure.units``
   * - R3-2
     - high
     - The planted segment slip patched spice/array.spice, which no bench reads once the
       array is drawn.
     - The slip is drawn in the layout (one segment of unit 9 at l = 4 um) and caught by LVS
       in signoff/array.toml. The schematic circuit fault moved to the bias block: one VBM
       copy at w=5.6u.
     - faults in signoff/array.toml (LVS) and signoff/nuncal.toml (row ``bias_ratio``, 0.854
       at slow)
   * - R3-3
     - high
     - The model's own-trim check took its comparator offset from a separate block run,
       another random draw.
     - The offset comes from the same run's chopped search, o = (c_1 - c1x)/2.
     - linearity figure ``search_delta_words``
   * - R3-4
     - medium
     - model_tone compared its SFDR with another bench's, and both records sit on the same
       quantisation spur.
     - Goals bound the difference of the two benches' HD2 and HD3; the tone bench already
       prints both. The transition charge is fitted at each corner from a short transistor
       step in the model bench's own folder.
     - goals ``model_tone_hd2_delta_db`` and ``model_tone_hd3_delta_db`` (met in the CI run of
       commit 1b9a8ba at -0.05 and +0.05 dB, after the fourth attempt, RB-7; the model's tone
       section of the design notes)
   * - R3-5
     - medium
     - A simulated clock cycle costs about 6.5 CPU seconds whatever its period, and the
       reload run was missing from the budget.
     - The reload's later runs take the table through the cosimulation wrapper, and the
       reload bench has its own ``minutes``.
     - reload bench; the CPU table in the design notes
   * - RB-1
     - high
     - slack_slow was -2.6 ns: the trim engine's word step read a table word through a 105-bit
       variable part-select, then added, rounded, clamped and wrote it back in one cycle, and
       the drive came from the engine's next state. Nothing holds a trim at 20 MHz, so the
       paths are real.
     - The word step is three registered stages (a one-hot pointer selects the word and its
       term is registered, the accumulator adds it, the word is rounded, clamped and written
       two cycles later). The drive comes from registered state, with both trials ready so
       that cmp_out is the last 2:1 select. cal_d is 0 in trim. The trim takes 145 cycles from
       the TRIM edge.
     - flow rows ``slack_slow`` and ``slack_fast``; ``trim_cycles`` at every corner and seed;
       the logic tests and the logic bench against the real-number reference (words and
       faults bit-exact with the earlier engine on 6000 trims, a comparison run outside the
       project)
   * - RB-2
     - high
     - The normal-mode word select (data_q to cal_d) missed 4 ns by 0.17 ns at the slow corner,
       on every sample at 250 MHz.
     - One-hot AND-OR of the words from the thermometer bits, a term of its own for count 0
       that gives 64, msb[15] read as 0; latency unchanged. The decoder's generic gates went
       from 658 to 241. The decoder fault is planted again on the new select (each term takes
       the slot of the count above it).
     - ``slack_slow`` (the path at +1.33 ns in the flow run of the design notes); logic bench
       on every code; fault ``decoder_word_index``
   * - RB-3
     - high
     - slack_fast was -0.007 ns: the data outputs had to hold 0.6 ns after the CLK pin edge, a
       slow-corner estimate charged against fast logic, and no bench measured it.
     - The interface bench on transistors at each corner (clock buffer, both trunks loaded by
       all 28 cells, one cell of each class). The SDC takes the fast bench's hold and setup
       (0.15 ns, -0.05 ns) at the fast Liberty corner and the worst of the three (0.25 ns,
       -0.05 ns) at the slow one; rows of our own hold the bench to them. The drivers stay
       single latches, because the routed logic keeps more than 0.1 ns at their inputs.
     - rows ``interface_hold_fast``, ``interface_hold``, ``interface_setup_fast``,
       ``interface_setup``; flow rows ``slack_fast`` and ``driver_slack`` (at least 0.1 ns)
   * - RB-4
     - high
     - RST_N was released straight into about 200 registers with no synchroniser.
     - Asynchronous assertion and release through two registers; every other register takes
       the synchronised reset; the SDC bounds RST_N like TRIM, and the reading and the flow
       after the tree time recovery and removal.
     - flow rows; logic bench cases for scan and TRIM at the second, third and fourth edge after
       RST_N rises, and a reload by scan straight after reset; tests of the benches' TRIM
       timing (tests/test_trim_after_reset.py)
   * - RB-5
     - medium
     - cmp_out moves after CLK falls, but the SDC launched it from the rising edge.
     - A half-cycle path from the falling edge at the CLK pin, 1.2 ns late. The 1.2 ns is an
       allowance for the strobe, the decision and the SR latch, not a measured delay. cmp_out
       passes one gate before a register.
     - ``slack_slow`` (cmp_out to the engine at +1.12 ns in the flow run of the design notes)
   * - RB-6
     - medium
     - sfdr_ideal_dbc was taken from the raw codes, while the circuit's SFDR comes from period
       averages through the output pole and the switching delay, which take 3.7 dB off the
       ideal record's largest spur.
     - The ideal codes are read through the record's own share of the previous code in each
       average, fitted to the circuit's samples by least squares.
     - tone figure ``sfdr_ideal_dbc``; tests of ``measure.spectrum.ideal_through_output`` and of
       the tone post script
   * - RB-9
     - medium
     - An integrator could not wire or test the macro from the datasheet: no timing at the pins,
       no duty cycle or latency, no untrimmed linearity, no carry-step sigma, nothing on IREF,
       the outputs or the power of each supply, and no action for a trim that fails. Rows of
       our own stood in the customer's table, and the plots had no limits.
     - The datasheet gives the pins' timing from the routed logic (the flow bench prints it at
       both Liberty corners), the outputs, the power of each supply (the tone bench prints
       VDDA and VDDD apart), the corners, untrimmed figures beside the trimmed, the carry
       step's sigma, the trim's conditions and the tester's actions. Our rows stay in the
       README. Each plot carries its limit, the settling plot is zoomed to its band and the
       linearity plot shows the worst run.
     - datasheet, every figure from the CI run named there; tests of the flow bench's pin
       readers, of the tone's supply split and of the worst-run choice of the plots
   * - RB-10
     - medium
     - CI took 80 minutes on 8 cores and about 450 CPU minutes. The locked rows come first, so
       the six linearity runs held six cores for 33 minutes while the other two worked through
       21 model runs and the tone, and the reload run (42 minutes, one after another) started
       36 minutes in and set the end.
     - The reload rows have a configuration of their own, which make starts first on one core
       beside the others. The start-up bench lets the step grow to 10 ns while nothing switches
       and starts CLK six cycles ahead of TRIM; the model bench runs its transistor step and
       tone only at the slow corner, where SFDR is judged; the reload runs on KLU. No
       tolerance, sample or row changed.
     - the CPU table in the design notes: 50 minutes (target 60) and 367 CPU minutes (the
       plan's aim of 350 missed by 17) in the clean-clone CI run of commit fcecdf5
   * - RB-7
     - medium
     - The HD2 goal compared magnitudes near -82 dBc with a transistor tone run at a 1 ns
       maximum step that was never checked with a finer one, and the model's charges came
       from a step with the outputs held, which cannot show an error that needs the outputs
       to move.
     - The tone deck run once with a 20 ps step reads HD2 -80.80 dBc against -81.63 dBc at
       1 ns on the same circuit (design notes, Model). A loaded toggle deck (three units into
       the real loads at four background counts, 20 ps step) gives the MSB join charge a
       further slope in the output level, the fourth attempt at the goal.
     - goals ``model_tone_hd2_delta_db`` and ``model_tone_hd3_delta_db``; tests of the
       toggle measurement (tests/test_model_toggle.py)
   * - RB-8
     - medium
     - The model averaged the difference between a source's capacitance on and off an output
       and had one switching delay per class, so per-unit skew was absent.
     - A capacitance deck on the model's netlist reads each output with every source off it
       and each of the 28 sources' share alone, and each output's pole follows the switches.
       A deck of the drawn switch row alone reads every cell's instant at its ports, and each
       unit takes its class's delay plus its own offset. On the first cut of the row the LSB
       and calibration bits switched 40 to 80 ps after their class's reference.
     - model rows and goals; tests of the capacitance and row readers
       (tests/test_model_params.py)
   * - RB-11
     - low
     - The output moved the wrong way before each full-scale step at slow (about 1.8 and
       3.2 pV s), a code-dependent error that no figure reported.
     - The settling bench prints glitch_rise_pvs and glitch_fall_pvs, the wrong-way area
       before each step, and the datasheet gives both. No row limits them yet.
     - settling figures (1.37 and 2.44 pV s at slow in the CI run of commit 1b9a8ba); tests of measure.settling.glitch_impulse
   * - R4-1
     - high
     - A row on the skew of CKD at the latches would read exactly zero on a capacitance-only
       extraction, and its planted slip would not be caught.
     - The switch row's own configuration bounds C(OUTP) with every P switch on less C(OUTN)
       with every N switch on at 8 fF (-0.23 fF drawn), and its planted slip swaps one MSB
       cell's drains between the outputs, which LVS sees.
     - row ``output_cap_mismatch`` and fault ``switch_row_drains`` (signoff/switch_row.toml)
   * - R4-2
     - high
     - A master-slave driver that captures on the falling edge would ignore every trial of the
       trim, which holds CKD low.
     - Not needed: the interface bench and the routed logic leave more than 0.1 ns of hold and
       setup at the drivers' inputs, so the drivers stay single latches, transparent in trim.
     - row ``driver_slack``; the cosimulated trim of every linearity run
   * - R4-3
     - high
     - The one-hot decoder as first written selected nothing at count 0 and read a missing
       msb[15] at count 15.
     - Count 0 has its own term that gives 64, and msb[15] reads 0. The decoder fault is
       planted again on the new select.
     - logic bench on every code (codes 0 to 63 give 64, 960 to 1023 word 15); reset test with
       no unknown output; fault ``decoder_word_index``
   * - R4-4
     - high
     - With the synchroniser the logic leaves reset on the third CLK edge after RST_N rises, so
       an earlier scan or TRIM edge is lost.
     - The datasheet gives the third rising edge: SCAN_EN may be high at it, and TRIM must still
       be low at it and rise later. A scan from the second edge loses one bit, so word 1's
       leading bits are wrong and the others land in place (not every word, as first thought).
       A TRIM already high at the third edge is absorbed.
     - logic bench cases: scan from the second and the third edge, TRIM first high at the
       second, third and fourth edge, a table reloaded by scan straight after reset
   * - R4-5
     - medium
     - The interface figures would stay on the schematic once the switch row is drawn, and the
       SPICE and Liberty corners differ in temperature.
     - The SDC takes the fast bench's figures at the fast Liberty corner and the worst of the
       three at the slow one (the reading sets NUNCAL_CORNER). The bench runs on the extracted
       switch row and moves every cell of a class at once, so each search closes on the
       class's worst cell, which it names.
     - interface rows; flow rows
   * - RB-12
     - high
     - At slow, X (fed by the kit buffer, more wire) and Y (fed by a small inverter) stepped
       apart: HD2 -69.5 dBc.
     - Equal in-cell inverters feed X and Y, drawn mirrored.
     - ``make tone-slow`` rows; ``clock_kick``
