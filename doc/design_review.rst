.. ------------------------------------------------------------------
.. design_review.rst  review findings and the tests that cover them
.. ------------------------------------------------------------------

=============
Design review
=============

1. Findings of the first review
===============================

Before any design work, concrete cases were worked through the plan "Zapsen: architecture and
budgets" at its worst corners. Each finding is listed below with its failing case, its severity,
the fix and the test or run that covers it. The figures in the failing cases are estimates made
from the plan's budgets in that reading, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Read word 0, write word 5, idle. The amplifiers fired during the write with equalized inputs
       and overwrote Q.
     - serious
     - The amplifiers fire on ``sae_rd`` (SAE and not ``we``). ``done`` stays on the ungated chain.
     - ``rw`` and ``walk`` count any change of Q in a write or idle cycle as a bit error. ``walk``
       reads, writes another address, idles and checks Q again.
   * - R2
     - The chain started at ``active``, so T_SE was a small remainder of two unlike delays. At sf and
       -40 C the weakest cell kept 67 mV.
     - serious
     - A replica word line starts the chain. T_SE is sized for 120 to 150 mV at sf and -40 C at
       the chain's SAE. The amplifiers fire about 250 ps later on SAE_RD, where the differential
       is about twice that (Design notes, section 7.1).
     - ``bl_diff``, with the control's own gates from ``active_delayed`` to the decoder, replica,
       precharge, mux and SAE_RD, the full word line and the chain, read at SAE_RD. 64 samples at
       all five corners.
   * - R3
     - The word line stayed on after SAE, so every bit-line swung fully.
     - moderate
     - SAE ends the word line on reads. Precharge turns on only after the replica word line is low.
     - ``walk`` prints the bit-line swing at word line off (``bl_swing_mv``) and the read energy.
   * - R4
     - The costliest read cost 1.75 pJ against 1.5 pJ.
     - serious
     - Only A, WE, CE and ``active`` are clocked every cycle, the data registers on writes alone.
       The word line ends at SAE.
     - read_energy on the costliest read of ``walk`` (six address bits and WE change).
   * - R5
     - ``rw`` would run past the 30-minute limit at the default maximum step.
     - serious
     - Every transient names its maximum step (50 ps in the whole-macro benches). ``rw`` has
       60 minutes.
     - ``cpu_s`` printed by every bench, and the CI time in the README.
   * - R6
     - The offset budget left out three mismatch terms and the kickback, for 12 to 14 mV at the
       bit-line.
     - serious
     - All four terms are budgeted, N1/N2 near 1 um\ :sup:`2` with L of 0.3 to 0.4 um.
     - ``offset``, which drives both amplifiers through a real bit-line with cells and mux.
   * - R7
     - Cells left without a start value settle at their metastable point and draw crowbar current.
     - serious
     - Every whole-macro bench starts all 256 cells and the output latches from a generated
       ``.ic`` pattern.
     - The cell check of ``rw``, ``walk`` and ``standby`` compares the signed cell voltage of every
       cell with the expected contents.
   * - R8
     - Model parameters held at typical missed by 15 to 22% at slow and fast.
     - serious
     - The model bench measures every stage of the read path at its corner: clock to RWLEN and
       WLEN on the control's netlist, decoder, replica, chain, cell current, C_BL, the
       amplifier's resolution against three inputs and the output stage, on the drawn slice's
       extraction. The model sums them with the bit-line physics.
     - model_agreement at all five corners in CI (4.5 to 6.7%, README), and the model at the
       four crossings outside CI (4.3 to 6.2%, design notes, section 9).
   * - R9
     - The failure figure rounded to 0 at typical margins and returned 1 at large differentials.
     - serious
     - Tail-accurate complement in the log domain, integrated over every fitted mean (the
       offset's and both read polarities') plus or minus 12 sigma, and -expm1(4 log1p(-p)) for
       the macro. The figure and its log10 are printed with the fitted parameters. With the
       offset's range alone the budget printed its truncation, 1.4e-32, at every corner (design
       notes, section 10.3).
     - access_failure at all five corners, two samples each, and ``tests/budget.test``: a tail
       at z = 6, a tiny and a near-1 failure, the plan's four cell spreads, a factor of 2 in
       the spread, the sign of the offset mean, both polarities, two offset sigmas at typical
       margins, a factor of 2 and the wrong sign in the timing read at the amplifier's input
       (design notes, section 10.7), an offset beyond the search, a failed analysis in
       ngspice's notes, and missing or garbled deck output.
   * - R10
     - The stretch ratio divided sigmas from different corners.
     - moderate
     - A pair of stretch rows and a ratio goal at each corner.
     - The offset stretch rows and goals of the configuration.
   * - R11
     - Rows that name the extracted slice pass on the schematic.
     - moderate
     - The slice layout stays on the pending list until drawn, and the README marks those figures
       as schematic.
     - The pending list, read with each run.
   * - R12
     - The leakage budget used a Liberty at the wrong temperature.
     - moderate
     - Budgeted from the slow 125 C Liberty, scaled to fast and 105 C.
     - standby_leakage and its stretch row.
   * - R13
     - The timing lines were short by 0.3 ns.
     - moderate
     - Rebudgeted from the Liberty, 1.6 to 1.9 ns against 3.5 ns.
     - access_time.
   * - R14
     - Fast and hot at low supply was missing from the runs outside CI.
     - moderate
     - Three crossings are run once for each block before the corners close.
     - To come with the corner work, listed as pending.

2. Findings of the second review
================================

Two more cases were found by reading the plan. Each was checked against the design as built, by
the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A write to word 1 and then word 2 moves A[1:0] from 01 to 10 on the same edge that releases
       precharge and enables the selects. A glitch on ``wsel[0]`` can discharge column 0 and
       overwrite word 0. A late row address likewise shortens T_SE.
     - serious
     - The word-line enable, the write selects and the precharge release are taken from
       ``active_delayed``, whose rise waits for a kit delay cell, so the registered address
       settles first. Its fall is not delayed.
     - ``rw`` at every corner ends with writes to words 1, 2, 5 and 6, and its signed cell check
       covers the unaddressed words beside them. A scratch run of the control alone at the five
       corners, made before the fall of ``active_delayed`` was sped up, showed unselected WSEL
       peaks of at most 1.7 mV on the 01 to 10 edge.
   * - S2
     - The cell check took only the magnitude of the cell voltage, so a half-selected cell that
       flipped to a full opposite level passed.
     - serious
     - The check compares the signed voltage of all 256 cells with the contents that the cycle list
       leaves.
     - The cell check of ``rw``, ``walk`` and ``standby``, with tcltest cases on the sign of the
       lines that the generator writes, and stand-in runs of the ``rw`` deck in which one
       unaddressed cell is flipped each way at full level and counts one error.

3. Cases of the first cut
=========================

The first cut was signed off in the CI run of 8424725 and read in a scratch copy of ``bl_diff``
at typ with the read's nodes saved and plotted. The cases below were found there. Each fix is in
the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The amplifiers fired late: SAE returned through the control's NAND2B and inverter, so at
       typ SAE_RD crossed half VDD 0.19 ns after SAE, and the weakest of 64 cells at sf had 283 to
       292 mV at firing, three times the row.
     - serious
     - The chain's last stage is gated by the registered read (RD) in a NAND beside the slices,
       and its driver is SAE_RD; the control only reads SAE_RD back for ``done``. T_SE runs from
       the replica word line to the tails' enable and is set by the first stage's bit-line load
       (design notes, section 8.1).
     - ``bl_diff`` at the five corners, 64 samples, which reads the differential at SAE_RD and
       prints T_SE (``t_se_ps``).
   * - V2
     - The word line stayed on for about 0.4 ns after firing: BLB reached 0 V in ``bl_diff`` and
       ``walk`` printed 0.85 V of bit-line swing at word line off.
     - serious
     - A kill gate (NAND of SAE and RD) beside the decoder drives WLON into every word-line
       driver, whose NAND3 has a kill NMOS on top of its stack and a pull-up on WLON: two gates
       from SAE to the word line (design notes, section 8.2).
     - ``bl_diff`` prints the time from firing to the word line below a tenth of VDD
       (``t_wl_off_ps``); ``walk`` prints ``bl_swing_mv``. The fault ``read_gate_phase`` puts RD
       on the wrong cycle and is caught by ``function_typ``.
   * - V3
     - At firing the input pair drew its channel charge from the lines: SBL fell 0.33 V and the
       differential kept about 0.4 of its value, and the offset sigma was 12.2 to 20.8 mV.
     - serious
     - The tail is split: a 0.3 um device on SAE starts the pair slowly while the line resupplies
       its gates, and the 3.0 um tail follows through a delay pair. The pair and latch were
       resized after a per-device sensitivity run (design notes, section 8.3).
     - ``offset`` at the five corners, 40 samples, prints the share kept through firing
       (``share``) beside each offset.
   * - V4
     - The stabilized-to-plain ratio compared two unpaired 40-sample sigmas, whose scatter (16%)
       was larger than the effect sought.
     - moderate
     - ``scripts/offset.tcl`` runs one deck twice with one seed, with the stabilized and the plain
       slice, so that every shared device draws the same mismatch; the plain twin keeps its
       stabilizers with gates on VDD, and both are extracted from one drawing.
     - ``tests/offset_run.test`` (pairs, order, errors); the stretch rows.
   * - V5
     - The equalizer fault cost margin only (walk still read 32 of 32), so no circuit fault was
       caught.
     - moderate
     - ``equalizer_phase`` stays in the macro's configuration as a listed miss (the macro runs
       the drawn slice's extraction, which the patch of the schematic does not change); a second
       entry of the same patch in the slice's configuration is caught by LVS.
       ``read_gate_phase`` is a read-path slip that ``function_typ`` catches;
       ``stabilizer_strap`` is caught by the slice's LVS. The input pair at minimum size is not
       caught by ``access_failure`` and stays a listed miss there; the same patch is aimed at
       ``offset_sigma`` as ``input_pair_offset`` (design notes, section 10.10).
     - The faults of ``signoff/zapsen.toml`` and ``signoff/sense_slice.toml`` in CI.
   * - V6
     - The whole CI run took about 10,000 s of CPU, over what a 2-core machine gives in CI's 120
       minutes once the slice and the model are added.
     - serious
     - The whole-macro decks start from a supply ramp with the cells held instead of a searched
       operating point; the offset search takes nine steps at 0.5 mV and a 110 ps coupling run;
       ``bl_diff`` skips the failing plain Newton attempt.
     - ``.ci/run`` prints the CPU seconds of every run and their sum (``scripts/cpu_total.tcl``,
       with ``tests/cpu_total.test``).

4. Second review of the plan
============================

The plan "Zapsen: architecture and budgets" was revised for the read path, and its second review
("Design review of the plan", findings R15 to R19) was worked through against the design as it
now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The bench budgets summed over their own CPU cap, and five faults rerunning their rows
       needed far more than the fault share; 2 cores give 14,400 s in 120 minutes.
     - serious
     - The cap is 12,000 s. The three whole-macro faults are aimed at ``function_typ``, one
       ``walk`` run each, and the input-pair patch at the rows of the figure it moves,
       ``access_failure`` (a listed miss) and ``offset_sigma``; the whole-macro operating point
       is gone (case V6).
     - The sum of ``cpu_s`` that ``.ci/run`` prints, recorded in the README with its run. With
       the model (5 runs, 236 s), the failure budget (10 runs, 882 s), the logic benches and the
       flow (42 s) and three more faults (``write_select`` under 1 s, ``input_pair`` 957 s,
       ``input_pair_offset`` 1,242 s), the CI run of aff540a came to 10,605 s, with KLU in every
       transistor deck (design notes, section 10.9).
   * - R16
     - A 1 um2 pair on a 21 fF line keeps at most 0.68 of the differential, so the kickback
       bound alone turns 7 mV at the gates into 10.3 mV at the line.
     - serious
     - The line resupplies the gates before regeneration: the small first tail runs for about
       100 ps before the main tail. In scratch runs of the extracted slice (4 samples a corner) the
       differential kept through firing was 0.82 to 1.05 of the one before at fast and 1.09 to
       1.41 at typ and slow, where the line goes on developing (design notes, section 8.3).
     - ``offset`` (``share`` and the offset rows), ``bl_diff``.
   * - R17
     - The energy budget removed energy that the revision did not remove: word line, replica and
       chain switch fully on every read.
     - serious
     - Those lines keep their measured values in the split of the design notes (section 8.6),
       which splits the control by driver. The read still misses 1.5 pJ and stays pending.
     - ``read_energy`` (``walk``), pending, with the split kept in the design notes.
   * - R18
     - The equalizer fault would not be caught, and a word line left on would cost energy that
       ``read_energy`` need not catch.
     - moderate
     - ``equalizer_phase`` stays as a listed miss. The chain's first stage without its bit-line
       load gave 143 mV at sf in a nominal scratch run against the 90 mV row, so it is not caught
       there either; the planted read-path slips are ``kill_phase`` (the kill on RWL, a listed
       miss, see the design notes, section 8.7) and ``read_gate_phase`` (caught).
     - The faults in CI.
   * - R19
     - A twin without stabilizers loses about 3 fF on each sense node, which moves the ratio by
       about 6% for a reason other than the stabilizers.
     - moderate
     - ``sense_amp_plain`` keeps MPS1 and MPS2 with their gates on VDD, and the slice's drawing
       straps those gates in the plain twin only.
     - The stretch rows; the slice's LVS of both twins.

5. Cases of the second cut
==========================

The second cut was read again against its energy split, its benches and its scripts before the
third. The cases below were found there, except V12, found in the third cut by a scratch run of
the whole macro whose inputs change after the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V7
     - The read pass stayed open after firing until ACTIVE cleared, 0.74 ns after SAE_RD at typ.
     - moderate
     - Closing it after the decision was built with series switches on SO and SOB, which raised
       the offset sigma to 11.6 mV at fast and saved almost nothing, since the amplifier draws no
       current from the lines after the decision. The switches were taken out and the pass stays
       open (design notes, section 11.5).
     - ``offset`` at the five corners; ``read_energy``; ``make energy``.
   * - V8
     - The bit-line swing was sized for a weakest differential of 125 mV at sf, but the word line
       stayed on 137 to 152 ps after firing at typ, so the selected line swung 390 to 508 mV.
     - serious
     - WLON ends the word line from the chain's stage before SAE, so the word line falls as the
       amplifiers fire (design notes, sections 11.2 and 11.4).
     - ``bl_diff`` (``t_wl_off_ps`` and the weakest differential at every corner); ``walk``
       (``bl_swing_mv``).
   * - V9
     - The kill gate drove a 110 to 130 fF WLON line, WLEN enabled both predecoders, and the
       replica's enable carried a 40 fF dummy: three nets switched fully on every read.
     - serious
     - WLON is the one enable, the predecoders are static, and the replica is a word-line driver
       on WLON without a dummy (design notes, section 11.4).
     - ``read_energy`` and ``make energy``.
   * - V10
     - The model read with an offset sigma of 0: ``scripts/model.tcl`` wrote none and
       ``model/read_tb.sv`` set it to 0.
     - moderate
     - The model bench takes the sigma from threshold and current-factor shifts of the
       amplifier's devices at its corner (design notes, section 11.8), and ``read_tb.sv`` passes
       it to the model.
     - ``model_agreement``; ``make model`` prints the parameter beside its source;
       ``tests/model.test``.
   * - V11
     - ``scripts/cpu_total.tcl`` counted a run folder without its log as nothing, so a lost run
       lowered the CPU sum.
     - moderate
     - A point folder without a run log fails the sum.
     - ``tests/cpu_total.test`` (case ``lost``).
   * - V12
     - An address or data input that changes with the rising edge of CLK is taken from the
       next access.
     - moderate
     - Datasheet, section 3.3: keep every input stable until CLK falls.
     - No bench; the pins' hold is not characterised.

6. Review of the energy and mode revision
========================================

The plan's sections 3, 5, 6, 9 and 11 were revised for the read energy and the modes, and its
two reviews ("Review of the energy and mode revision" and "Review of the fixes for R20 to R26",
findings R20 to R31) were worked through against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The energy table did not close: nine kit registers and their clock, and amplifiers of
       about 70 fF, project the five changes to 1.7 to 2.3 pJ.
     - serious
     - The address is captured by transistor latches and the line drivers are transistor cells;
       the three attempts are recorded with their splits, and the row stays pending with its
       best figure (design notes, sections 11.3 to 11.6).
     - ``read_energy``; ``make energy``.
   * - R21
     - Closing the read pass after the small tail, before the decision, costs 15 to 17 mV of
       offset.
     - serious
     - The pass was closed only after SO or SOB rose; even so the series switches cost offset,
       and they were taken out (case V7).
     - ``offset`` at the five corners; ``read_energy``.
   * - R22
     - A weakest cell 2.3 sigma below a mean of 0.6 times typical implies a 23% spread, which
       fails the budget.
     - serious
     - The budget prints the spread it takes at every corner (``spread1_pct``,
       ``spread0_pct``), and a test reproduces the four failure figures of the plan.
     - ``access_failure``; ``tests/budget.test`` (case ``plan-case``).
   * - R23
     - Without the dummy, the replica word line runs further ahead of the word line and shortens
       the cells' discharge.
     - serious
     - The replica is a copy of the word-line driver on WLON; its lead fell to 3 to 5 ps on
       average (design notes, section 11.4).
     - ``bl_diff`` at every corner (``t_wl_rwl_ps``, weakest differential) and at the
       crossings.
   * - R24
     - Ending the word line beside the predecoders takes five stages from SAE, about 0.3 ns at
       slow.
     - serious
     - The word line starts and ends at its own driver's NAND3 through WLON; the predecoders
       have no enable.
     - ``bl_diff`` (``t_wl_off_ps``); ``read_energy``.
   * - R25
     - The fault reruns and the modes take the CPU sum to about 10,900 s, near the 12,000 s cap
       with machine noise.
     - moderate
     - The budget runs in three decks. Looser tolerances and longer steps in the whole-macro decks
       and ``bl_diff`` were tried and dropped. The CI run of b7171b8 still took 10,323 s, over the
       9,500 s; the next place to look is ``bl_diff``'s second parse (design notes, section
       11.9).
     - The CPU sum that ``.ci/run`` prints, recorded in the README with its run.
   * - R26
     - Latches that open when CLK falls pass the next address to the decoder while a write at
       slow still runs.
     - serious
     - The address latches open only while CLK, ACTIVE and SAE are all low.
     - ``rw`` at every corner, whose end-of-run check of all 256 cells sees a row written by
       mistake.
   * - R27
     - A replica on WLON falls with the word line, resets the chain and ends the read before
       the latch decides; WLON would rise again.
     - serious
     - The chain holds SAE once fired, by a PMOS on ACTIVE in series with its first pull-up,
       until ACTIVE clears.
     - ``rw`` and ``walk`` (bits read at every corner).
   * - R28
     - A write at slow still runs when the address latches open at 2.5 ns.
     - serious
     - Same fix as R26; a write ends one gate after the chain's write tap at WLON.
     - ``rw`` at every corner, with its check of all 256 cells at the end.
   * - R29
     - A WE latch raises RD while SAE is still high after a write, and the amplifiers fire in
       the write.
     - serious
     - WE stays in a kit flip-flop, so RD changes only at the rising edge.
     - ``rw`` and ``walk`` (changes of Q during writes).
   * - R30
     - The energy table lay below its own floors: kit latches and flops leave 0.56 pJ of
       control, the bit-lines return 11 to 12 fC a column, and 70 fF amplifiers take 0.40 pJ.
     - serious
     - The capture and the drivers became transistor cells, the word line falls as the
       amplifiers fire, and the amplifiers were shrunk as far as the offset allows; the
       bit-lines were found to return 16 to 19 fC a column before the change (design notes,
       section 11.2).
     - ``read_energy``; ``make energy``.
   * - R31
     - A 40 fF WLON cannot end the word line within 0.2 ns at slow, since its third-input PMOS
       alone lifts the driver's gate.
     - moderate
     - The third-input PMOS keeps 1.2 um, the NMOS is 0.6 um, and the word line's end is taken
       from the chain's stage before SAE.
     - ``bl_diff`` (``t_wl_off_ps`` at every corner).
