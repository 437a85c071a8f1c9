Design review
=============

The plan was read against the specification before any circuit was drawn, by readers who had
no part in it, and the faults they could show were fixed in the plan. A second reading of the
plan added three more cases. This table keeps each case with its fix and the test or run that
covers it. Runs are named as ``signoff sim signoff/nuncal.toml BENCH --corner C``; the
figures they give are on the schematic.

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
     - linearity figures ``trim_word_*``; the model and its agreement row are not built yet
       and stand in the open items
   * - DR-4
     - medium
     - VBL settled in about 18 us after IREF, so a trim started early saw REF, pedestal and
       calibration DAC low and stored a wrong table without a flag.
     - A larger VBL replica (tau under 100 ns), 20 us from IREF to TRIM in the datasheet, and
       a repeat search of unit 1 at the end of the trim that raises TRIM_FAULT when it moved
       by more than two words.
     - startup bench (IREF arriving late, TRIM 20 us after it); logic test ``test_drift``
       (unit 1 moving by 3 words faults, by 1 word does not)
   * - DR-5
     - medium
     - With TRIM held high through a reset, the edge detector saw a rising edge after reset
       and started a trim that overwrote a table just loaded by scan.
     - The TRIM synchroniser and edge register reset to 1; SCAN_EN is ignored during a trim.
     - logic tests ``test_trim_interrupts`` (reset during a trim with TRIM held high, scan
       during a trim)
   * - DR-6
     - medium
     - The logic's clock energy gave 2.7 mW instead of 1.5 mW, and comparator noise
       accumulated to about 0.12 LSB.
     - The table and trim engine are clock-gated in normal mode; the budgets carry the
       corrected terms.
     - tone row ``power``; the flow's ``logic_power`` row is not built yet
   * - R2-1
     - medium
     - A part trimmed at 1.2 V and 27 C and used at 1.08 V and -40 C sees its switch sources
       move with VDDD while plain diode replicas do not. With the MSB and LSB devices of
       different length, the bias ratio moves and the stored table no longer fits.
     - The replicas carry an always-on switch inside their diode loop, so their drains follow
       the units' sources over supply (at 1.32 V the switch leaves saturation and tracks only
       part of the way). The reload run itself is not built yet.
     - units bench at the corners without mismatch (``bias_ratio``); the reload run is an
       open item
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
     - not built yet; the rule stands with the model in the open items
