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
     - The model bench measures every stage of the read path at its corner.
     - model_agreement, to come with the model.
   * - R9
     - The failure figure rounded to 0 at typical margins and returned 1 at large differentials.
     - serious
     - Tail-accurate complement in the log domain over plus or minus 12 sigma.
     - access_failure and its tcltest cases, to come with the budget.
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
