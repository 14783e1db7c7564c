Design review of sram16x8
=========================

The plan was reviewed by reading it against the specification, and each finding below was
worked through a concrete case. The table keeps the failing case, its severity, what the
design does about it, and the test or run that covers it. Where a run showed that a fix
does not hold in this design, the row says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - A read right after a write. WDEN rose from the clock while the registered WE and DIN
       still held the previous write, so the drivers pulled a bitline low under the read row.
     - serious
     - The inputs are latches, transparent while CLK is low (the data latches only while a
       write is selected), so WE and DIN have settled at the edge. WDEN rises from the
       delayed clock, gated by the latched CS and WE.
     - pattern bench (every write is followed by reads of unequal data, and every write
       flips every bit), write bench, latch_setup bench (a write whose select arrives 1.0 ns
       before the edge after a read)
   * - 2
     - Trim code 4. A load behind an NMOS switch charged only to about VDD minus a body-affected
       threshold and joined RBL after the inverter had tripped, so every code gave one split.
     - serious
     - Each trim load is a MIM capacitor with its top plate on RBL at all times. An NMOS
       switches its bottom plate to VSS. The procedure rejects a search in which a higher
       code did not give a larger split.
     - trim bench (search splits per code are printed), tests of the procedure with flat
       and falling curves
   * - 3
     - The split budget at tt. The sense-enable buffer alone gave far more split than the
       window, so the trim always returned code 0.
     - serious
     - The replica wordline now leads the row by about the fixed delay of the replica
       path, so most of the split is the replica bitline's fall (R1 below). At tt the
       typical die reads 98 mV at code 0 and 362 mV at code 7. Its split meets the 189 mV
       target from code 3, and TRIM_OK passes from code 5 (trim bench at tt, extracted
       core). The bitlines still swing fully
       before the row closes, and read energy is over its limit (R3 and the design notes).
     - trim bench (codes and search splits printed for each die), energy bench
   * - 4
     - Read at ss_cold. The wordline-enable budget was shorter than a register's clock to
       output time, and the access ended at 50% instead of 10% of the rail.
     - moderate
     - Latches move decoding into the low phase. Access is measured to 10% of the rail.
     - trim bench (access at every corner), pattern bench (WLEN margin printed)
   * - 5
     - RWL and the dummy wordline skipped the gated predecoder B stage, so sense enable fired
       early, and precharge could start while a row wordline was still high.
     - moderate
     - RWL and the dummy wordline each pass a predecoder copy loaded like predecoder B and a
       row driver loaded like a row. PRE_N falls a fixed delay after the dummy wordline
       falls.
     - write bench (precharge margin printed), pattern bench
   * - 6
     - CI time. The trim search and the plan's cost per timepoint were optimistic.
     - serious
     - Storage nodes are preset with .ic and the read decks start from them without an
       operating point, and the trim search reads its eight codes in one deck (R6). The
       cost of a whole-macro cycle was measured (README).
     - the CI run's time and the measured cost per cycle, both in the README
   * - 7
     - Offset at ff_hot. A minimum cross-coupled NMOS pair alone referred about 90 mV to the
       input.
     - serious
     - Every pair is sized for offset against the read energy. The input pair is 2.4/0.5
       (1.2 um2), the cross-coupled NMOS 3/0.15 and the PMOS 1/0.15. The sigma of 30 samples
       is at most 10.9 mV, at ff_hot and sf_hot, in the CI run.
     - offset bench, 30 samples at every corner
   * - 8
     - The planted replica fault. Losing two of four active cells raised the split, which has
       only a lower bound, so no row failed.
     - serious
     - The plan's two slips were worked out on this design and neither fails a row. With the
       active cells cut to one, access at ss_cold went from 1.43 to 1.79 ns, well inside 4.0
       ns (two corner reads in a scratch folder, before the fixes in the design notes). A
       wordline tied to the dummy wordline changes nothing on a read. The planted fault is
       therefore the active cells' storage tied to the wrong rails, so RBL never falls,
       sense enable never fires and no read completes.
     - the fault replica_storage_wrong_rail, caught by the access row
   * - 9
     - Reset in mid-write. An asynchronous reset cleared the address registers under an open
       wordline, so other rows opened with the drivers on.
     - serious
     - Only the latched CS and WE are reset. RST_N forces WLEN, WDEN and RWLEN low in
       timing_control. Address and data latches are never reset.
     - reset bench at tt and its row reset_write_disturb (disturbed words other than the one
       written)
   * - 10
     - The kit's process letters. Its sf is fast NMOS with slow PMOS, so the plan's corners
       were the easy cases.
     - moderate
     - The corners are fs_cold and sf_hot with the kit's letters.
     - every row that runs at every corner
   * - 11
     - The trim bench's die. ngspice draws mismatch again at every parse, so the search and
       the corner read could be two dies.
     - moderate
     - The search and the corner read use one netlist and the seed that the header sets for
       every parse. Only supply and temperature differ.
     - the repeat bench, which reads the die again at 1.8 V and 27 C after its corner read
       and checks the split within 1 mV (`make repeat-read`, recorded in the document
       'Repeated trim read')

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - S1
     - The input latches reopened directly from CLK falling while WLEN and WDEN were still
       shutting down, so a new address or data could reach an open row, and CS could pulse
       WLEN while the delayed clock was high.
     - serious
     - The latches are transparent only while CLK and HOLD are both low. HOLD is the OR of
       the delayed clock, WLEN, WDEN and the dummy wordline, so the latches open only after
       the row wordline and the write drivers are off.
     - pattern bench, whose inputs change 0.5 ns after each rising edge and which prints the
       falling-edge margin (HOLD falling against the row wordline at 10% and WDEN at 10%).
       The project's row latch_hold_margin holds it at 0 or more at every corner.
   * - S2
     - The production trim needs a split at sense enable that no pin of the die shows, so no
       tester can run the procedure.
     - serious
     - A ninth bitline pair, the test column, has its own sense amplifier with a built-in
       offset and an output latch that drives the pin TRIM_OK, enabled by the pin TEST. The
       procedure reads TRIM_OK at the eight codes and picks the lowest code from which it
       stays high (R4).
     - trim bench (the code from TRIM_OK of every die at every corner), the tests of the
       pin search in tests/test_trim.py

Second round: the revised sense timing and the test column
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - Trim at tt on the first cut. Sense enable came about 185 ps after the bitline began
       to fall, so every die picked code 0 and split_tracking held only because the
       bitline saturated.
     - serious
     - RWL skips the gated predecoder stage that the row passes, so it leads the row
       by about 130 ps at tt. The SAE buffer's second stage is sized so that the lead
       cancels little more than the gates after RWL (one RWL driver and eight replica
       cells since T3).
       The typical die's split meets the target from code 3, and the split at code 3
       stays within 0.69 to 1.42 of its typical value (ratio bench at five corners,
       extracted core). At 1.62 V and
       105 C the lead does not track the cell well enough, and two of ten dies with
       mismatch read less than 120 mV there (signoff/pending and the design notes).
     - trim bench (the curve and code of every die), the project's rows trim_window,
       trim_window_dies, trim_failed and trim_failed_dies, split_tracking
   * - R2
     - Replica read current. Active replica cells tied Q straight to VSS, so the access
       device alone discharged RBL.
     - serious
     - Each active cell keeps Q as a node on its own pull-down, with QB tied to VDD. The
       layout labels RBL and Q0 to Q7 in its top cell.
     - LVS of replica_core in signoff/replica_core.toml, the fault
       replica_storage_wrong_rail
   * - R3
     - Read energy with the test column.
     - serious
     - The test column's precharge is gated by TEST, so with TEST low its bitlines stay
       discharged through the test cells and draw no charge on a read. Its write driver is
       held off and its amplifier's tail has a foot on TEST. What remains is the ninth
       cell on each wordline and the gate load on PRE_N and SAE. Read energy missed its
       limit before the column (3.49 pJ at tt and code 3) and still does, and stands in
       signoff/pending with its attempts.
     - energy bench with TEST low, read_energy
   * - R4
     - TRIM_OK against the data split.
     - serious
     - Test cells tie only QB to VDD, so Q sits on its own pull-down. The threshold
       needed is the target (189 mV) times the test split over the data split on the
       typical die (0.89), over one less the weakest-of-16 gap (0.144, from 1.77 sigma of
       an 8.1% cell-current spread), plus four sigma of 10 mV for the test amplifier,
       which gives 236 mV. The amplifier holds its inputs at SAE and takes its offset from
       the overlap of a 0.7 um NMOS on one input. Its threshold is 248 mV at tt and moves
       from 218 mV (fs) to 279 mV (sf) with the process (`make threshold`). The trim bench prints the split-based and TRIM_OK-based codes of
       each die side by side, and the split row is judged at the TRIM_OK code.
     - threshold bench at five processes (`make threshold`), test_offset (30 samples at
       tt), trim bench and the split row on every die at every corner
   * - R5
     - Trim window with a perfect lead.
     - serious
     - The trip inverter's output crosses 50% only once RBL is down to 0.15 to 0.35 V, and
       the drawn RBL carries 21.9 fF of wire, so the plan's eight cells and 7 fF units gave
       far too much split. All 16 cells were made active with 3 by 2 um MIM units
       (about 12.5 fF), which gave 87 to 350 mV over the codes at tt. The third round
       went back to eight cells on a shorter RBL with 1.8 um units (T3).
     - trim bench curve at tt, the datasheet's sweep, trim_window
   * - R6
     - CI time with three or four start-ups in each trim run.
     - moderate
     - The search reads all eight codes in one deck, after one read that it leaves out.
       The decks already started from uic, so start-up was small, and the eight reads
       first cost more than the bisection. The timepoint grid now covers 0.9 ns after
       each edge, and CI took 30 min 47 s on 8 cores (35 min 48 s with 1.2 ns). With
       the test column, the model bench and the flow it took 44 min 46 s and 41 min 33 s
       in two runs, over the budget of about 30 minutes (README).
     - CI time in the README
   * - R7
     - The dummy wordline sharing RWL's predecoder copy.
     - moderate
     - The dummy wordline keeps its own predecoder copy on WLEN, and only RWL skips it.
     - write bench precharge margin at every corner, pattern bench
   * - R8
     - The offset bench held its bitlines through 1 kohm.
     - moderate
     - The bench releases the bitlines before SAE rises, and they float on 25 fF each. The
       sigma fell, since the input gates pull both bitlines down about 0.3 V while the
       latch resolves.
     - sa_offset, 30 samples at every corner

Third round: read energy by structure
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - T1
     - Energy at tt on the typical die with TEST low. The first revision of the budget
       started from the wrong code and counted savings that were not there.
     - serious
     - The budget starts from the measured split by block (2.18 pC on the honest cycle).
       The dummy wordline fires on writes only, the data latches open only for a write,
       predecoder A is static NAND2 gates, predecoder B, WLEN and the DOUT drivers are
       smaller, and the replica column has eight cells on a turned cell with 1.8 um trim
       units. Read energy fell from 3.927 to 2.968 pJ at code 4, against 3.0 pJ. The
       closing path through predecoder B saved 6 fJ for its load, so it is not built,
       and the bitlines still swing fully (design notes).
     - `make energy-split` and the document 'Read energy by block', read_energy
   * - T2
     - The high bitline's drop after SAE is the input pair's inversion charge, and a
       quarter of the gate area takes the offset over its limit.
     - serious
     - The input pair keeps its 2.4/0.5 um devices. A smaller tail and cross-coupled NMOS
       saved 45 fC and took the offset sigma to 11.2 mV at ff_hot, so they were not kept.
       Only the output precharge devices shrank, from 0.84 to 0.6 um.
     - sa_offset at every corner, the energy split
   * - T3
     - Trim at tt with eight active cells on today's RBL doubles the split a femtofarad.
     - serious
     - RBL spans the eight cells only. Units of 1.7 um missed trim_span at ff_hot, so
       they are 1.8 by 1.8 um (7.9 fF), about 50 mV a code, and the SAE buffer's second
       stage (4.3/1.08 um) sets code 0 below the target while split_tracking holds at
       ff_hot. With the test amplifier's threshold raised, the typical die picks code 4,
       and dies with mismatch pick codes 3 to 7. One ff_hot die meets TRIM_OK at no
       code, which the trim over process and mismatch must mend (signoff/pending).
     - trim bench at five corners with five dies, trim_window, trim_window_dies,
       trim_failed_dies, trim_span
   * - T4
     - The access fault on a changed cell.
     - serious
     - The bitcell's devices did not change, so the patch applies as it was and the
       fault is still aimed at read_snm.
     - faults check of sram16x8
   * - T6
     - A longer access device adds gate charge on every wordline.
     - moderate
     - Not taken. The row still closes through WLEN, so the low bitline swings fully
       whatever the access strength (its least value is -14 mV at tt), and a longer
       device would only add its gate charge.
     - energy split with timing probes at tt
   * - T7
     - CI time with the 16-bit macro. The cost of a whole-macro cycle must fall to about 0.4
       of the read-energy design's.
     - moderate
     - A profile of one pattern run and one trim run at tt put the cost in forced timepoints
       (a 10 ps grid through 0.9 ns of each read, 4.4 timepoints each 10 ps), in a 50 ps
       largest step through quiet time, and in Sparse's factor, and put no cost in the
       extracted core (design notes, 'Where a run's time went'). KLU, a 0.5 ns largest step
       outside the grids, grids that end about 0.1 ns after the latest sense enable of each
       process, saving only what the figures read, and a looser truncation tolerance in the
       pattern deck alone cut a search read at tt from 26 to 9.5 s and a pattern cycle from
       8.0 to 3.0 s, both trees run side by side, with every figure within the step error
       of the runs before. CI's simulation fell from 227 to 103.2 CPU-minutes. Simulating a
       deck that another run of the bench has already simulated once per sign-off run, and
       ending the grids of the reads with TEST low 50 ps past the latest sense enable,
       brought it to 90.0 CPU-minutes and CI to 14 min 18 s on 8 cores.
     - CI time and the CPU-minutes by bench in the README (`make cost`)
   * - T8
     - The threshold's inputs, cell-current sigma and the weakest of 16, move with the cell.
     - moderate
     - The cell's devices did not change. The cell-current bench again gave a sigma of
       11.9 uA on 146.4 uA (8.1%). The threshold was measured again in the whole macro,
       and the test amplifier's offset device was widened from 0.7 to 0.85 um, since
       dies with mismatch at ff_hot trimmed too low. The threshold is then 309 mV at tt
       and runs from 259 mV (fs) to 398 mV (sf).
     - cell_current bench (30 samples at tt), threshold bench, test_offset
   * - T9
     - A step of TRIM in precharge fires an SAE pulse with the bitlines equal, which may set
       DOUT and TRIM_OK. DOUT after a TRIM step was not run.
     - moderate
     - Not mended. The trim_step bench steps TRIM in precharge through each bit and all three
       at once and counts the DOUT bits that change. A step from code 0 to 7 changed all
       eight at tt, sf_hot and ff_hot, and the next read restored DOUT and TRIM_OK. The
       datasheet says that DOUT and TRIM_OK are not defined after a TRIM change until the
       next read. Holding SAE low in precharge inside the replica core, added by hand to
       the extracted core's netlist, removed every change of DOUT at the five corners and
       moved the typical die from code 4 to 3. It must be drawn in the core's layout and
       run through every bench (design notes, 'A TRIM step in precharge sets DOUT').
     - trim_step_dout (pending)
   * - T10
     - The trim range over process with mismatch: another draw of dies put every ff die at
       code 7 and failed three of twelve.
     - serious
     - The test column of eight cells against a reference step (U3 to U9). The nominal die
       picks codes 2 to 5 at every process, and `make second-seed` ran ten dies at each of
       ff_hot and fs_cold on seed 2: codes 4 to 6 at ff and 4 to 5 at fs, no trim failure,
       and splits of 162.9 mV or more on all 16 rows at ff_hot (the document 'Trim on a
       second seed'). The same fs runs at 1.62 V and 105 C, which the make target also
       made, split 116.1 to 179.2 mV on rows 15 and 14, so one of ten fs dies misses 120 mV
       at that crossing, which no CI row reads with mismatch.
     - trim_code_processes, trim_failed_dies, `make second-seed`
   * - T11
     - The energy bench's measured cycle decoded nothing.
     - serious
     - The energy deck reads rows 0, 15 and 0 and integrates the read of row 15, whose
       address and data differ from the last read's in every bit, and whose next address
       is decoded inside the window. It gave 3.927 pJ against 3.659 pJ for the old cycle
       on the same tree.
     - read_energy, and both tables in the document 'Read energy by block'

Fourth round: the split over the whole range
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - U1
     - The split at ff, 1.62 V and 105 C misses 120 mV on four of CI's five ff dies at their
       TRIM_OK codes, on all 16 rows.
     - serious
     - Four attempts shortened the lead and none was kept (design notes, 'Sense enable races
       the bitline'). The test column of eight cells (U3 to U9) now picks codes one to three
       above the code from the split, and on the dies of the sign-off run of that test
       column the five ff dies split 122.8 to 153.2 mV there and the nominal die 210.7 mV,
       so both rows are met. The second seed's ten ff dies split 162.9 to 226.3 mV on all
       16 rows at ff_hot. The margin on the weakest die is 2.8 mV.
     - split_hot_low_supply and split_hot_low_supply_dies
   * - U2
     - The split rows read rows 15 and 14 alone, which hides the weakest cell.
     - serious
     - The trim bench reads all 16 rows at ff, 1.62 V and 105 C, and rows 15 and 14
       elsewhere. `make all-rows` reads all 16 rows of the five ff_hot dies and records
       them in doc/all_rows.md.
     - split_hot_low_supply_dies, `make all-rows`, tests of the rows read
   * - U3
     - TRIM_OK's threshold came from a shorted device's coupling into a held input and ran from
       259 mV at fs to 398 mV at sf, so one ff die met TRIM_OK at no code and another trimmed
       a code low.
     - serious
     - A reference node with one data column's load, of the same kinds of capacitance, is
       cleared in precharge and shared with BLBT when precharge ends. The step is 282 to 293
       mV over the five processes with their capacitor corners, and the nominal die picks
       codes 2 to 5 (sf 2, ss 3, tt and fs 4, ff 5). No die of the sign-off run or of the
       second seed failed its trim.
     - `make threshold` (the document 'TRIM_OK flip at 1.8 V and 27 C'), trim_code_processes,
       trim_failed_dies
   * - U4
     - One test cell decides the code, and its split sat with a sigma of 20% about its die's
       mean data split.
     - serious
     - Eight test cells on a test wordline of their own discharge BLT together. The test
       split now sits with a sigma of 8.0% about its die's mean at code 4, over the 25 dies.
     - `make spread` (the document 'Split spread at sense enable'), the trim bench's code from
       the split and from TRIM_OK
   * - U5
     - The threshold's margin rested on the DC cell-current sigma, where the split at SAE
       spreads more.
     - serious
     - The threshold's terms come from the measured spread: one cell about its die's mean
       12.3% at code 4, so the weakest of 128 about 32% below the die's mean, and the test
       column's own errors by root sum of squares (the document 'TRIM_OK threshold').
     - `make spread`
   * - U6
     - The first revised budget added three margins linearly and asked for a step above ff's
       split at code 7.
     - serious
     - The step is placed on the curves so that the nominal die at every process crosses it
       between codes 2 and 5, and the budget adds the random terms by root sum of squares.
       Its flip sits near the one-sigma placement at tt, ss and ff and below it at fs.
     - trim_code_processes, trim_window, the document 'TRIM_OK threshold'
   * - U7
     - A latch on the live test bitlines decides tens of picoseconds after SAE while BLT
       falls 7 mV/ps.
     - serious
     - The test amplifier keeps an input hold and fires two gates after it. Holding on SAE
       itself failed (the switches weakened through SAE's slow rise and the held BL trailed
       BLT by up to 200 mV), so the hold takes a sharp edge from a NAND2 of SAE and TEST,
       62 ps after SAE at tt, and the test wordline rises two gates after a row to match
       (design notes, 'Bringing up the test column of eight cells'). The amplifier's SAE
       load is kept as before.
     - `make threshold`, trim rows, test_offset (8.82 mV), read_energy
   * - U8
     - A MIM load on BLT shrinks at cap_low while a data bitline does not.
     - serious
     - Both test bitlines carry eight data columns' load of junctions, gates and estimated
       wire, as eight test cells, two precharge cells and lumped devices of the same junction
       area, perimeter and gate area, and no MIM. The reference is of the same kinds.
     - `make threshold` at each process with its capacitor corner
   * - U9
     - A test wordline built like the dummy wordline's predecoder copy would switch on WLEN on
       every read.
     - moderate
     - TWL is driven from one NAND3 of WLEN, TEST and READ. With TEST low it puts 1.7 um of
       gate on WLEN, whose driver was widened to keep the row's timing, and read energy fell
       from 2.721 to 2.697 pJ, since the test amplifier no longer toggles with TEST low.
     - read_energy, trim_window, the document 'Read energy by block'
   * - U10
     - CI time with all 16 rows read at ff_hot and at the hot low-supply crossing: about 234
       more whole-macro cycles at about 21 s each.
     - moderate
     - The cost of a cycle was cut first (T7), and the crossing's six runs take the search
       of their ff_hot die from the run that already made it. The all-row read at ff_hot is
       a make target.
     - CI time in the README
   * - U11
     - Bitlines above VDD: SAE falls after the bitline precharge has begun, and the
       amplifiers' internal nodes couple onto the bitlines, up to 2.25 V at ff_hot.
     - moderate
     - The data columns take COLUMN_PRE_N, a NAND2 of the precharge phase and SAEB, so
       their precharge waits for SAE to fall. The highest bitline is now 72 mV above VDD
       at ff_hot against 270 mV, and the read costs 2.721 pJ against 2.968 pJ at tt
       (design notes, 'The sense amplifiers lifted the bitlines above VDD'). The test
       column precharges from a NAND2 of PRE_INT and TEST, and its bitlines were not
       measured in test mode.
     - bitline_above_vdd, the project's row on the pattern bench at five corners
   * - U12
     - Sense enable races the bitline: the window from WL15 to SAE is 28 to 44 ps on CI's ff
       dies at ff_hot.
     - serious
     - Partly mended. The trim bench prints the lead, the replica term, the fixed path and the
       window at every corner. With RWLEN's stack narrowed (U13) the nominal die's window is
       93.3 ps at tt, 158.1 at ss_cold, 63.1 at ff_hot, 140.7 at fs_cold and 73.4 ps at sf_hot,
       and at least 58.0 ps on all 16 rows of the ff dies with mismatch at ff_hot (make
       all-rows), still short of the plan's 100 ps there.
     - window_ps and least_window_ps of the trim bench, the design notes' table of terms
   * - U13
     - At 1.62 V and 105 C, code 3 kept 0.46 (ff) and 0.58 (tt) of the typical split, and a
       trimmed tt die split 118.5 mV.
     - serious
     - Narrower RWLEN stack, 2.5-column reference: now 0.639 and 290.7 mV.
     - split_tracking_crossings, split_hot_low_supply_dies_tt
