.. ------------------------------------------------------------------
.. notes.rst  design failures met and their fixes
.. ------------------------------------------------------------------

============
Design notes
============

Each failure met while building the first cut is kept here with its cause and fix. Figures are
from scratch runs of the schematics at the corner named, unless stated otherwise.

1. Sense slice
==============

1.1 Unselected cells at their metastable point
----------------------------------------------

A read bench whose cells had no start value left them at 0.54 V, where they drew current and
disturbed the bit-lines. Every cell is now started by ``.ic`` at full level, in a pattern that leaks
against the read.

1.2 Floating bit-lines in the operating point
---------------------------------------------

With precharge off at time zero the bit-lines settled anywhere, which gave a false differential of
146 mV in the offset bench. The lines now start by ``.ic`` at VDD.

1.3 Slow offset bisection
-------------------------

Bisection by ``alterparam`` and ``reset`` re-parsed the models at every step (11.5 s a sample). The
differential is now applied as a step through a 2 fF kit capacitor at the cell end of the line and
changed with ``alter``, and nodesets on INT1, INT2 and TAIL avoid gmin stepping.

1.4 Resolution at slow
----------------------

With the latch PMOS at 2.0/0.3 um the amplifier took 218 to 242 ps to resolve at slow, over the
0.2 ns target. The PMOS went back to 1.0/0.2 um, which gave no offset penalty.

1.5 Kickback of the input pair
------------------------------

When SAE fires, the 1 um\ :sup:`2` input pair draws channel charge from its gates. In the offset
bench the amplifier inputs fall from 1.2 V to about 0.58 V and the differential at the line shrinks
from 15 mV to about 6 mV before the latch regenerates. A compensating NMOS on SAE made the offset
worse (20 mV) and was removed. The offset sigma stays above its target (section 4).

1.6 Outputs not restored between reads at ss and 105 C
------------------------------------------------------

Run again at the crossing of ss, 1.08 V and 105 C after the control's clear was changed (section
3.10), ``walk`` read 20 of 32 bits on the sources of 4ce185e, with reads up to 3.48 ns. A scratch
copy of that deck, with slice 2's amplifier nodes written out, showed a wrong decision against 220
mV at the line: after the read before, SAE_RD fell 4.4 ns after its edge, and the 0.5 um output
precharge then took until the next firing to pull the losing output O2 from 0 V back to 0.99 V,
since it also charges INT2 and the tail through the latch and input devices. At firing O2 stood
0.11 V below O1, and the amplifier repeated the last decision. The same deck with the control of
84cb9b4, whose clear released SAE_RD 0.1 ns sooner, read 32 of 32, but at 67.5 ns its O2 also fell
first and then recovered, and its slowest read took 2.97 ns: the restore had no margin in either.
The output precharge devices are now 1.0/0.13 um in both amplifiers and both drawn slices. In
scratch copies of the failing deck with the extracted devices widened, 1.0 um read 32 of 32 at 2.75
to 2.88 ns and 1.5 um at 2.76 to 2.89 ns; 1.0 um was kept. The crossing is now a row of the
project's own configuration (``function_slow_hot``, one ``walk`` run at ss and 105 C).

2. Control
==========

2.1 Late read selects
---------------------

Yosys merged ``active_delayed`` into complex gates, so RSEL_N fell 180 ps after WLEN at typical (300 ps at
slow). Marking the column terms to be kept did not help, because the mapper duplicated the logic.
The final select and enable gates are instantiated as kit cells in ``ctrl.sv``.

2.2 Clock gate on the access registers
--------------------------------------

A clock gate on the address, WE and ``active`` registers added 145 ps to every read and saved
energy only in idle cycles. It was removed. The data registers keep their clock gate.

2.3 Escaped instance names
--------------------------

OpenROAD escapes the names of generate-block instances (``drivers\[0\].ra_driver``). The netlist
converter strips the escapes and brackets and turns dots into underscores.

2.4 Hand-placed cells in the OpenROAD flow
------------------------------------------

The first scratch runs of the stock flow on ``ctrl.sv`` (``make flow``) routed without violation,
but the routed netlist had lost the delay cell ``active_delay``, the four ``rsel_n_driver``
buffers and the ``ra``, ``wdata`` and ``rwlen`` drivers. Timing-driven global placement starts
with a removal of every buffer, and the delay cell has a buffer's function. With every kept cell
set dont-touch before floorplanning, the resizer stopped on ``active_delayed`` (RSZ-3006): its 11
loads exceed the Liberty fanout limit of 8, and the resizer could not move a dont-touch load
behind a new buffer. A dont-touch net stopped the floorplan's own repair instead (ODB-0373), and
a dont-touch clock gate stopped the tree builder (ODB-0370). ``flow/keep.tcl`` now sets
dont-touch on the kept cells except the clock gate and the ten gates on ``active_delayed``,
placement runs without timing, so that no buffer is removed, and ``flow/run.tcl`` fails unless
all 33 kept cells are in the routed netlist with their own cells. The flow then split
``active_delayed`` with one buffer and kept every cell.

2.5 PRE_N late behind the port buffers
--------------------------------------

In the same runs the flow had put a buffer behind every input port, and the resizer a 16x buffer
between the PRE_N driver and its port. RWL, which may fall as late as 4.5 ns after the edge, then
reached PRE_N 5.02 ns after the edge at the slow Liberty corner with the derate, 0.02 ns after
the next edge. The ports meet the decoder, precharge and mux over short wires, so the flow now
leaves them unbuffered (``DONT_BUFFER_PORTS``). The worst setup slack at slow is now 0.123 ns,
on the same path.

3. Array, decoder and timing
============================

3.1 Read current too high
-------------------------

With the access device at 0.30 um and the pull-down at 0.45 um the cell read 74 uA at typical,
over the 30 to 60 uA target. They are now 0.20 and 0.30 um, for 54 uA.

3.2 Word line late at slow
--------------------------

The first, roughly balanced decoder took 490 ps from enable to word line at slow, against 0.40 ns.
Wider drivers made it slower through self-loading and the extra WLEN load. A narrow enable device
on top of a wide, static address stack and drivers skewed for the rising edge brought it to
379 ps (389 ps worst of 64 samples).

3.3 Replica ahead of the word line
----------------------------------

The replica enable carried one NAND3 input against eight on WLEN, and its access gates were tied
to VDD, so the replica word line led the real one by 64 to 81 ps. The seven missing enable loads
were added inside ``wl_replica`` and the gates tied to VSS. The skew is now within 20 ps over
64 samples at slow.

3.4 T_SE too long
-----------------

A whole bit-line on the first chain stage gave 284 ps at sf (244 mV). The first stage now drives
six access drains and 4 fF, for 133 ps and 139 mV nominal at sf.

3.5 Slow chain reset and write tap
----------------------------------

WDONE rose 1.23 ns after the replica word line and fell 1.28 ns after it at slow. The loaded
stages' PMOS went from 0.6 to 1.2 um and the write tap from three loaded pairs to two.

3.6 Slow word-line turn-off
---------------------------

With 0.4 um pull-ups in the NAND gates the word line took 0.52 ns to fall at typical. They are now
0.8 um, for 0.39 ns, at a cost of about 25 ps on the rising edge. The word line still stays on
after SAE_RD, so the read bit-line swings 0.85 V at word line off (``walk`` at typ, CI run of
8424725), which is the main known cause of the read-energy miss (section 5).

3.7 Difference vectors in measures
----------------------------------

ngspice rejects ``v(a,b)`` in ``meas ... find``. The difference is formed with ``let`` first and
then measured, in ``bl_diff`` and in ``walk``.

3.8 Write cycle longer than the period at slow
----------------------------------------------

The CI run of 0da6106 read only 76 of 128 bits in ``rw`` at slow (ss, 1.08 V, -40 C), and every second
write was lost. WDONE fell 4.58 ns after the clock edge, so the reset of the ``active`` flop was
still held, or only just released, at the next edge, and that cycle never started. Three slow steps
lay in series on the reset path: the delay cell on the falling edge of ``active_delayed``
(0.37 ns), the fall of the replica word line (0.86 ns) and the reset of the whole write chain
(0.70 ns). Only the rise of ``active_delayed`` has to wait for the address, so it is now the NAND
of ``active`` and its delayed copy, and WDONE is the NOR of the last chain stage and the first, so
it falls one stage after the replica word line. In a scratch run of the first four writes at slow
WDONE then fell 4.16 ns after the edge, and every cycle wrote. Scratch runs of ``rw`` read 128 of
128 bits at slow (2.24 ns access) and at sf (1.79 ns), with no cell error. The replica word line
still takes 0.87 ns to fall at slow, which leaves 0.84 ns before the next edge. The NAND and
inverter rise more slowly than the buffer they replace, and the NOR's gates load the first chain
stage, which delays SAE. From the CI run of 0da6106 to that of cb32bee the slowest read at typ
went from 1.31 to 1.40 ns, and the weakest ``bl_diff`` at sf rose from 115 to 147 mV.

3.9 Wire loads counted twice
----------------------------

The 15 um of WLEN and of RWLEN were counted both inside ``rowdec`` and ``wl_replica`` and again in
``zapsen``, and the crossing of PRE_N and SAE_RD over the slices both inside ``sense_slice`` and in
the 9 fF at the top. The top level now adds only what the levels below leave out: nothing on WLEN
and RWLEN, and 3 fF for the 20 um from the control on PRE_N and SAE_RD.

3.10 Write cycle at slow, second time
-------------------------------------

The CI run of 84cb9b4 read 116 of 128 bits in ``rw`` at slow: one word read wrong in each half of
the checkerboard, and the four cells of row 8 held the old data at the end. A scratch copy of that
run's deck to 215 ns, with the control's and the chain's nodes written out and plotted, showed that
the writes of row 10 (edge at 60 ns) and row 8 (edge at 210 ns) never started: ``active`` did not
rise. In a write cycle that started on time (edge at 45 ns) the clock took 0.35 ns to ``active``,
``active`` 0.98 ns to the replica word line, the chain 0.98 ns to WDONE, WDONE 0.59 ns to clear
``active``, the fall of ``active`` 1.12 ns to the fall of the replica line, and that fall 0.45 ns
to WDONE's fall, which released the clear 4.47 ns after the edge. Where the release came close to
an edge, the flop's next rise came late (0.60 ns instead of 0.35 ns at 205 ns), which moved that
cycle's release later again; at 205 ns WDONE fell 4.75 ns after the edge and the clear was still on
at the next. The chain's first-stage capacitor had been raised from 14 to 22 fF in 84cb9b4 for the
weakest differential (section 8.1), and the reset recharges that node through a 1.2 um PMOS before
WDONE can fall; the CI run of 59df934 (14 fF) had read 128 of 128 at slow, but the margin of the
loop had not been measured. The clear of ``active`` now ends when ``active_delayed`` has fallen
instead of when WDONE or SAE_RD falls (``rtl/ctrl.sv``), which takes the replica line's slow fall
out of the loop. In a scratch copy of ``rw`` at slow with the new control (to 215 ns, nodes written
out), the clock took 0.30 ns to ``active`` in every cycle, the clear ended 3.13 ns after the edge
in writes and 2.60 ns in reads, and WDONE fell 4.51 ns after the edge, 1.28 ns before the next
cycle's ``active_delayed`` rose, so it cannot clear that cycle. Scratch runs of the whole benches
(``signoff sim`` with ``--out``) then gave 128 of 128 bits in ``rw`` at slow (2.795 ns) and at fast
(1.317 ns), 32 of 32 in ``walk`` at typ (3.19 pJ, 391 mV of swing) and 3.650 uA in ``standby`` at
fast.

4. Sense offset
===============

The offset sigma misses its 12 mV limit on the schematic. The attempts so far are listed below,
each from the ``offset`` bench at typ on the schematic. They were run with the earlier bench, which
read each decision at 0.45 ns (section 7.2). In the one sample compared, that moved the result by
about 1 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Stabilized sigma
     - Plain sigma
   * - 1
     - latch NMOS from 1.0/0.2 to 2.0/0.3 um
     - about a third lower, to 13.4 mV (8 samples)
     - 18.2 mV (8 samples)
   * - 2
     - a kickback-compensating NMOS on SAE
     - 20 mV (8 samples), removed
     - not run
   * - 3
     - input pair from 2.5/0.4 to 5.0/0.4 um
     - 12.8 mV against 16.8 mV for 2.5 um (16 samples each)
     - 14.8 mV against 17.6 mV

   * - 4
     - latch NMOS 4.0/0.3 um, latch PMOS 2.0/0.2 um and input pair 5.0/0.4 um together
     - 11.1 mV at typ, 14.6 mV at slow (16 samples each)
     - 10.3 mV at typ, 13.2 mV at slow

Neither the third nor the fourth attempt was kept, because the row still misses at slow. The offset fell by less than the square root of the area, so the
pair is not the only large term, and the weakest ``bl_diff`` at sf fell from about 115 to 100 mV
(16 samples) because the input load grew. The kickback of the input pair at SAE, which halves the
differential at the line (section 1.5), is the next cause to mend. The latch devices carry a
large share as well, since the fourth attempt helped more than a larger pair alone. In every run so
far the stabilized amplifier is no better than the plain one, as the leakage estimate of "Zapsen:
architecture and budgets" (Section 5) predicts.

5. Read energy
==============

The costliest read of ``walk`` took 2.50 pJ at typical against 1.5 pJ in the CI run of 8424725.
A scratch copy of the macro, with each block group on its own sensed supply, split an earlier
2.46 pJ as listed below.

.. list-table::
   :header-rows: 1

   * - Block group
     - Energy (pJ)
     - Budget (pJ)
   * - control and clock
     - 1.17
     - 0.50
   * - sense slices (precharge, bit-lines, mux, amplifiers)
     - 0.66
     - 0.44
   * - row decoder and word line
     - 0.34
     - 0.06
   * - replica and chain
     - 0.25
     - 0.15
   * - output latches
     - 0.04
     - 0.05

The control takes more than twice its budget, and the decoder over five times. The read bit-line
pair swings 0.85 V before the word line falls (section 3.6). The amplifiers also fire about 250 ps
after the chain's SAE at sf (section 7.1), so the bit-lines develop for longer than the chain was
sized for.

6. Planted faults
=================

The first planted fault puts the equalizer of the amplifier's input precharge on SAE instead of
PRE_N, so that it conducts while the bit-lines develop. A scratch run of ``walk`` at typ with the
patch still read 32 of 32 bits, with the slowest read 1.32 ns against 1.28 ns. The 0.5 um
equalizer leaves most of the differential, so the fault costs margin and not function, and it is
not caught by ``function_typ``. In the CI run of 8424725 the patched copy again read 32 of 32, and
the read bit-line swing at word line off fell from 854 to 757 mV. The fault stays in the configuration and on the pending list.

The write-select fault decodes the write column from the address with A[0] and A[1] swapped. A
scratch run of ``logic_bench`` on a patched copy of 82abb20 counted 440 failed checks of 1631,
against none unpatched. Every failed read was of a word whose A[1:0] is 01 or 10, and the other
failures were write and idle cycles that held the wrong Q of such a read. The same bench run on
a copy with the read-gate fault (RD of the wrong phase) counted 1018, since Q then moves in
writes.

7. Verification
===============

7.1 Differential read before the amplifiers fire
------------------------------------------------

``bl_diff`` read the differential when the chain's SAE crossed half VDD, and its amplifier input
was held off. In the macro the amplifiers fire on SAE_RD, which passes the control's NAND2B and
inverter and drives four amplifiers. The bench now holds the control's own gates from
``active_delayed`` to WLEN, RWLEN, PRE_N, RSEL_N and SAE_RD, the loads of the other amplifiers,
precharge stages and muxes, and reads the differential at SAE_RD. In a scratch run at sf
(4 samples) SAE_RD came 250 ps after SAE, and the weakest differential was 326 mV against
147 mV at SAE in the CI run of cb32bee. The row is met with more margin than it needs, so the chain could be
shortened to cut read energy and access time. That is left to the next read-energy attempt.

7.2 Offset decisions read too early
-----------------------------------

``offset`` took each decision from the sign of SO - SOB at 0.45 ns. Near the end of the search
the input lies within a fraction of a millivolt of the offset and the latch had not left the
middle, so SO - SOB was a few millivolts. In the one sample checked, one of its ten decisions
had the opposite sign at 1.2 ns. At slow some decisions were still short of full swing at
1.2 ns. The transient now runs to 3 ns, where every decision of a scratch sample at slow reached
full swing. The bench stops with an error if any decision stays below 0.8 VDD or the search
never turns at one end of its range. The CI run of e257f8a, the first with that guard, stopped 6 of 200 runs,
because samples 13, 23 and 25 lay beyond 40 mV at fast or fs (sample 13 also at typ). The old
bench had reported them near the end of the range, which held the sigma down. The search now
covers +/-64 mV in eight steps, a resolution of 0.5 mV (+/-128 mV in nine steps since
section 10.10).

7.3 Test runner
---------------

``tests/all.tcl`` passed when a test file stopped with an error, since tcltest reports such a file
only in its output, and it passed with no test at all. It now fails in both cases. ``make check``
fails when ``signoff/`` holds no configuration.

7.4 Operating point of bl_diff at slow
--------------------------------------

With the control's gates in the bench, the operating point failed in 1 or 2 of 64 samples at
slow, inside a kit buffer. The default reltol, or 1 Tohm from every node to ground, both cured
it in the samples tried. The bench keeps reltol at 1e-4 and adds the shunts, which carry 1 pA
at VDD. A scratch run of all 320 samples then gave a value for each.

7.5 Measurements that went on without their input
-------------------------------------------------

The measurements of ``bl_diff`` and ``offset`` were run on stand-in circuits with known edges and
levels (``tests/bench_measure.test``). Run on them, the earlier ``bl_diff`` ended with exit code 0
when an edge was missing: with SAE_RD flat it printed ngspice errors and no figure, and with the
word line missing it printed ngspice errors and ``dv_mv`` all the same. The
earlier ``offset`` stopped in the two cases tried (an amplifier output missing, a step that does
not reach its line), but only because the search then ran to one end of its range: an output
that could not be read counted as a decided step. Each measured time now starts at -1 and the
deck stops with an error when one is still negative. Each decision starts at 0, so it counts as
undecided unless it is read, and a coupling ratio outside 0.01 to 1 stops the offset search
before it begins. The cases also hold known answers, both orders of the worst, a reversed sign
and a falling edge before the rising one. The conversion of the control's CDL netlist moved into
``scripts/cdl_to_spice.tcl`` for its tests (``tests/cdl_to_spice.test``); its output for the
control was compared with that of the earlier script and is the same, byte for byte.

7.6 Operating point of the whole-macro benches
----------------------------------------------

In the CI run of commit 2f9c48d every whole-macro run failed to find its operating point by Newton
and by gmin stepping, and went on to source stepping. Source stepping took from 33 minutes (rw at
slow) to over an hour (rw at fast), so rw timed out at four of its five corners, and walk at typ
and standby at fast timed out too. The rw circuit and deck were the same as in the CI run of commit
e257f8a, in which rw finished at all five corners. The solution that fs did reach holds no node
between 0.25 and 0.85 V, so no node was left floating at mid-rail. Only the first transient point
of that run's rw deck at typ was then solved, with one change at a time and up to five runs sharing
the machine. Nodesets on the amplifiers' INT1, INT2 and TAIL left gmin stepping failing; with the
shunts below as well, gmin stepping was still running after 10 minutes and was stopped. 1 Tohm from
every node to ground alone let dynamic gmin stepping finish in 163 s, and 112 s with the Newton
attempt skipped (noopiter). With the shunts and noopiter together, run at the five rw corners, at
walk typ and at standby fast, the point took 146 to 226 s with seven runs sharing the machine. The
generator now writes ``rshunt=1e12 noopiter`` into the three decks. The shunts carry 1 pA at VDD:
summed over the 1066 nodes that ngspice printed for the rw solution at typ, 0.62 nA, against
microamperes of standby current.

7.7 Whole-macro measurements that went on without their input
-------------------------------------------------------------

The measurements of ``rw``, ``walk`` and ``standby`` were run on stand-in circuits of sources that
give CLK, Q, the 256 cells, the supply and the bit-line pair known levels and edges
(``tests/deck_measure.test``). A measure that fails in ngspice leaves its vector as it was, so the
next check read the value of the measure before. With Q2 taken out of the stand-in, the earlier
``rw`` printed 128 of 128 bits and exit code 0; with one cell node taken out it compared the
neighbour's level instead, and with the word line taken out ``walk`` still printed its energy.
The generator now sets each measured vector to -99 before its measure, counts the ones still at
-99, and the three decks stop with an error before their figures when any is. The cases also hold
known answers for the access time, the costliest read's energy, the bit-line swing and the mean
leakage, the slowest read first and last, a wrong read, a Q that moves in a write or idle cycle,
a cell flipped each way at full level, a cell short of 0.8 VDD and a Q that never moves.

7.8 Loads and guards found on reading the benches again
-------------------------------------------------------

The benches were read again against their rows. Three faults were found and mended.

- The 10 fF of wire on each Q sat on the output of the kit buffer that Q drives, not on Q, so the
  access time was read at Q with only the buffer's input as load, and the read energy left out
  the charge of the wire. The generator now puts the 10 fF on Q.
- ``bl_diff`` loaded RSEL_N with column 0's mux of its own slice only. In the macro RSEL_N0 also
  drives column 0's mux in the other three slices. Those three muxes are now in the bench, with
  their lines at VDD.
- ``bl_diff`` read the differential with a measure whose failure left no value and no error: with
  an amplifier input taken out of its stand-in it ended with exit code 0 and no figure. The
  differential now starts at -99 and the deck stops with an error when it is still there.

The read-energy window was also checked, with a scratch copy of ``walk`` at typ that integrated the
supply over other windows. From the read's clock edge to the next it drew 2.47 pJ, as in the CI run
of 0e77b8f. The half period before the edge, in which the read's address and WE change, drew 0.83
pJ, most of it the end of the write cycle before, and an idle cycle drew 0.25 pJ. The read's own
seven input changes come to about 0.06 pJ by the typ Liberty, so the window stays from edge to edge,
which is the read cycle of the row, and the deck says what falls outside it.

In the CI run of 8424725, the first with these changes, the slowest read at slow went from 2.22 to
2.28 ns and the costliest read from 2.47 to 2.50 pJ, against the CI run of 0e77b8f, and the
weakest ``bl_diff`` went from 298 mV (sf, sample 33) to 292 mV (sf, sample 25).

7.9 Reset missed from time zero in Icarus
-----------------------------------------

The first reset test drove RST_N low from time zero. In Icarus the kit's flop models never saw
that level, and 86 of the 520 output checks were unknown: every output before the first clock
edge, and to the end the four WDATA outputs of the control whose WE stays low, since its data
registers are never clocked. RST_N now starts unknown and falls at 0.5 ns, as in the model's own
bench. The test then found no unknown output. With the reset of the data registers taken out of
a scratch copy of ``ctrl.sv``, it counted 56 unknown checks, the four WDATA outputs of the
control whose WE stays low.

7.10 Whole-macro decks in short form
------------------------------------

The generator wrote ``rw``, ``walk`` and ``standby`` out whole, 218 to 337 KB each of PWL points,
hold switches and one ``meas`` line per check. Each deck is now 2 to 3 KB. The stimulus of each
cycle list (``NAME.stim``), the start hold that every whole-macro deck shares (``start.hold``) and
the expected values as ``compose`` vectors (``start.vec``, ``NAME.vec``) are generated into
``bench/include/`` by ``make decks``. The start hold is the set of switches of section 8.8, not
``.ic`` lines, since ``.ic`` brings back the operating-point search of section 7.6. The checks are
``while`` loops over cycles, bits and cells in ``bench/control/``, included inside ``.control``.
Three points of the machine's ngspice 45 were tried on small decks before the loops were written:

- A ``.include`` inside ``.control`` is read in with the deck, with ``$ROOT`` in its path
  expanded. signoff also reads the project's includes into the deck that it runs.
- ``$&name`` writes a vector with six significant digits (``1.23457E-09``), so a time passed to
  ``meas`` that way is rounded. Every time that the checks use is a multiple of 0.1 ns below
  1 us, which six digits hold.
- A node name is built with braces, as in ``v(xdut.xarray.xcol{$&column}.xcell{$&row}.q)``.
  Written as ``$&column.xcell``, it is read as a vector named ``column.xcell`` and ngspice prints
  an error.

The deck that signoff ran for ``rw`` and for ``walk`` at typ holds, above ``.control``, the same
lines as in the CI run of 104f5fe, apart from the spacing of the supply line and the stop time
written as ``355n`` for ``355.000n``, and its ``cells.spice`` is the same byte for byte. The runs
below were made with ``signoff sim signoff/zapsen.toml BENCH --corner CORNER -j 1 --out`` a
scratch folder, on the decks of 14a0a72, which later commits leave unchanged. The figures match
that CI run to the printed digit, and the CPU of each run lies within the spread between CI runs of
one deck (section 8.8). The loops themselves cost little: the ``rw`` case of
``tests/deck_measure.test`` took 1.22 s of CPU against 1.00 s with the unrolled deck, three runs
each.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figures, CI run of 104f5fe
     - Figures, short decks
     - CPU (s), CI / short
   * - ``rw`` at typ
     - 128 bits, 1.78134 ns, no error of any kind
     - 128 bits, 1.78134 ns, no error of any kind
     - 836.5 / 841.9
   * - ``walk`` at typ
     - 32 bits, 3.22389 pJ, 389.77 mV
     - 32 bits, 3.22389 pJ, 389.77 mV
     - 264.9 / 250.5
   * - ``standby`` at fast
     - 3.65029 uA, no cell or start error
     - 3.65029 uA, no cell or start error
     - 17.7 / 16.0

7.11 Test patterns at typ
--------------------------

``make patterns`` writes and reads three patterns over all 64 words, through the real decoder, at
typ: the checkerboard (0000 or 1111 by row and mux position), its inverse, and address as data.
Address as data takes A[3:0] and folds A5 and A4 onto D1 and D0, so that two words one address
bit apart never hold the same data. Each pattern is one deck (``bench/patterns_*.sp``) of 130
cycles, with the checks of ``rw``: the start state, every bit read, Q held through writes and idle
cycles, and every cell at the end. The benches are in ``signoff/outside/patterns.toml``, outside
CI. They were run once on 14a0a72 with ``signoff sim signoff/outside/patterns.toml
patterns_checkerboard patterns_inverse patterns_address --corner typ -j 3 --out`` a scratch
folder, which is what ``make patterns`` runs, and summed by ``scripts/pattern_results.tcl``.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Bits right
     - Slowest read (ns)
     - CPU (s)
   * - checkerboard
     - 256 of 256
     - 1.7792
     - 1354
   * - inverse
     - 256 of 256
     - 1.77937
     - 1402
   * - address as data
     - 256 of 256
     - 1.77927
     - 1398

All 768 bits were read right, with no change of Q outside reads and no cell or start error.
A copy of the address-as-data run's deck, stopped at 342 ns, wrote out the read of word 1 (row 0,
mux position 1, Q0 rising) with ``wrdata``, which was plotted with gnuplot (810 s of CPU). CLK
crossed half VDD at 335.10 ns, RSEL_N1 fell at 335.75 ns, WL0 rose at 335.88 ns and SAE_RD at
336.15 ns, when BLB1 stood 359 mV below BL1. The word line fell at 336.29 ns with 390 mV between
the lines, as in ``walk``, and Q0 crossed half VDD at 336.80 ns (1.695 ns by ``meas``). After
firing, BL1 fell from 1.19 to 0.80 V and BLB1 to 0.60 V through the open read mux until RSEL_N1
rose at 336.89 ns, which is the charge drawn by the amplifier's input pair (section 1.5). Both
lines were back at VDD by 337.7 ns, and Q1, which reads 0, did not move.

8. Read path, second cut
========================

The read path was reworked after the first cut (commits 3bee671 to 5513cb8). Figures in this
section come from scratch runs (``signoff sim`` with ``--out`` in a scratch folder) of the commit
named, at the corner named, on the schematics unless the extracted slice is named. The CI figures
are in the README.

8.1 Firing from the chain
-------------------------

SAE returned through the control's NAND2B and inverter, so SAE_RD came 0.19 ns after SAE at typ
and the weakest of 64 cells at sf had 283 to 292 mV at firing. The chain's last stage is now
SAE_RD itself: SAE (the inverted first loaded stage) and the registered read RD meet in a NAND
beside the slices, followed by the SAE_RD driver, 6.0/2.0 um. The control only reads SAE_RD
back for ``done`` and for WLEN. T_SE runs from the replica word line to the tails' enable and is
set by the first stage's load: six access drains and a capacitor that stands for the line's wire.

With the slice's wire loads taken from its extraction (section 8.9), the line and SAE_RD carry
more than the first estimates: SBL and SBLB 12.7 and 13.2 fF against 2 fF, SAE_RD 36 fF against
9 fF, PRE_N 28 fF against 9 fF. ``bl_diff``, which builds its column from the leaves, now carries
those figures as lumped loads. Its weakest of 8 samples at sf fell from 147.8 mV (estimates) to
111.8 mV (extracted loads), both at 5513cb8's parent with the chain's capacitor at 4 fF. The
capacitor was stepped on the weakest of 8 samples at sf: 4 fF gave 111.8 mV, 8 fF 120.0 mV and
11 fF 125.9 mV. At 14 fF the weakest of 64 samples at sf was 121.4 mV (sample 36, values 121.4 to
162.6 mV, mean 140.5 and sigma 8.8 mV), with T_SE 284 to 304 ps, in the CI run of 59df934 (weakest
at any corner 119.4 mV, slow sample 36). The bench's fifteen extra precharge stages, mux loads and
row cells were then merged into equivalent gate loads (section 8.8), which changes the order of
the devices and so the draw of every sample: the weakest at sf became 108.8 mV (sample 52, mean
138.2, sigma 10.5 mV). The weakest of 64 lies about 2.4 sigma below the mean, so the chain was
sized for the mean instead of one draw: at 22 fF the weakest at sf was 123.0 mV (sample 52, values
123.0 to 177.6 mV) with T_SE 313 to 334 ps (scratch runs of the merged bench, 64 samples).
In the CI run of cb71325, whose ``bl_diff`` loads SAE_RD with the other amplifiers' output
precharge at 1.0 um (section 1.6), the weakest of 64 was 125.0 mV at sf and 126.1 mV at slow,
155.4 mV at fs, 166.2 mV at typ and 199.5 mV at fast, sample 52 at every corner (mean 157.0 mV
and sigma 11.4 mV at sf); T_SE was 316 to 338 ps at sf and 413 to 441 ps at slow. With that load
still at 0.5 um (CI run of 7e766ad) the weakest was 123.5 mV at sf. The raised capacitor also
lengthened the write cycle at slow, which lost writes in the CI run of 84cb9b4 (section 3.10).

8.2 Word line ended at firing
-----------------------------

The word line stayed on about 0.4 ns after firing, so BLB reached 0 V in ``bl_diff`` and ``walk``
printed 0.85 V of swing at word line off. ``wlkill`` (NAND of SAE and RD, PMOS 2.0, NMOS 6.0 um in
series) drives WLON to all sixteen word-line drivers. In each driver's NAND3 a 2.6 um kill NMOS on
WLON sits on top of the address stack and a 1.2 um PMOS on WLON pulls the driver's gate up, so the
word line falls two gates after SAE, and the kill device keeps the stack's inner node off the
driver's gate. The replica driver has the same devices, held on, so that its rise still matches.

In ``bl_diff`` the word line falls below a tenth of VDD 161 ps after SAE_RD at typ and 207 ps at sf
(nominal scratch runs of the reworked read path, before the extracted loads), and 180 to 202 ps
after it at sf over 64 samples with the extracted loads (5513cb8's chain). At slow it took 251 ps
(nominal, before the extracted loads), while the slice needs 0.84 ns to
resolve 30 mV at slow, so the latch is not done when the line is cut. It does not need to be: a
line cut off keeps its differential, and ``offset`` measures the amplifier on lines that float
from the start. ``walk`` at typ with the extracted slice printed 328 mV of swing at word line off
(d4b2387), and 390 mV in the CI run of 7e766ad, with the chain's capacitor at 22 fF: short of the
0.5 to 0.7 V that the plan allows and well short of a full discharge. In the CI run of cb71325
the word line fell below a tenth of VDD 135 to 154 ps after firing at typ, 175 to 201 ps at sf and
207 to 240 ps at slow, over the 64 samples of ``bl_diff``.

8.3 Kickback and offset
-----------------------

The plan gives two ways past the kickback bound: the line resupplying the gates before
regeneration, or the pair's charge taken before the differential develops. The first was chosen
because it keeps the CLSA and its stabilizers as they are and adds no standing current: the tail
is split into a 0.3/0.13 um device on SAE, which starts the pair slowly while the line is still
connected, and the 3.0/0.13 um main tail on ``sae_d``, one delay pair later. The delay pair's
devices on the firing edges (MID1N, MID2P) are 0.4 um long, so the small tail runs alone for about
100 ps at typ.

Before resizing, a scratch run of the first-cut amplifier moved one device's threshold at a time
and read the offset shift: the latch NMOS had a sensitivity of 1.89 against 1.33 for the input
pair, so the latch carried the larger share. Estimates from threshold terms alone gave 15.8 mV at
typ and 17.4 mV at fast. The attempts below were scratch runs of the offset deck on the schematic,
stabilized and plain paired on one seed; the base was run on 20 seeds, and the sample count was
not kept beside every later figure. Two steps between a2 and d1 (c1 and c2, the pair and latch
grown in turn) led to d1, and their figures were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Stabilized sigma
   * - base
     - first-cut amplifier, bench as in CI
     - 15.1 mV at typ
   * - a2
     - split tail (0.3 um first tail, 3.0 um main tail)
     - 12.5 mV at typ
   * - d1
     - and pair 6.0/0.4, latch NMOS 6.0/0.5, latch PMOS 2.0/0.2 um
     - 7.0 mV at typ, 10.8 mV at fast
   * - e2
     - and latch PMOS 3.0/0.3 um, for the pull-up of the winning side
     - figure not kept
   * - e4
     - and output inverters skewed low (0.4/1.0 um), minimum delay pair
     - 11.07 mV at fast; share kept through firing 0.65 to 0.86 at fast
   * - f1
     - and the delay pair's firing-edge devices at 0.4 um length (kept)
     - 8.68 mV at fast

On 40 paired samples with f1 (schematic, 302f56e) the stabilized sigma was 6.39 mV at typ, 5.47
at slow, 8.67 at fast, 5.50 at sf and 7.53 at fs, all under the 9.5 mV design target. The share
kept through firing, which ``offset`` prints, was 0.84 to 1.05 at typ and 1.02 to 1.40 at slow,
against about 0.4 in the first cut: the line now resupplies the gates, and at typ and slow goes
on developing while the small tail runs. With the drawn slice's extraction, 4 samples a corner
gave shares of 1.09 to 1.17 at typ, 1.30 to 1.41 at slow and 0.82 to 1.05 at fast (5513cb8's
parent). In the CI run of 7e766ad, with the output precharge at 1.0 um (section 1.6), over 40
samples a corner, the share was 0.97 to 1.21 at typ, 1.20 to 1.44 at slow, 0.74 to 1.01 at fast,
0.99 to 1.20 at sf and 0.99 to 1.29 at fs, and the stabilized sigma was 5.58 (sf) to 7.37 mV
(fast); the sigmas are in the README. In the CI run of 4ce185e, before that change, it was 5.45
to 7.26 mV.

8.4 Paired stretch comparison
-----------------------------

Two unpaired 40-sample sigmas scatter by about 16%, more than the effect that the stretch rows
look for. ``scripts/offset.tcl`` now runs one deck twice with one seed: as committed, and with
``sense_slice_plain`` on the slice instance. Both extracted slices list the same 64 devices in
the same order (compared line by line on the two extractions), so every device draws the same
mismatch in both runs, and the stabilizers, whose gates are on VDD in the twin, differ only in
what they conduct. ``scripts/stretch_ratio.tcl`` gives the ratio of the two sigmas and its
jackknife scatter over the pairs. In the scratch runs of the extracted slices the ratio was 1.001
(4 samples at typ) and 1.032 with a scatter of 0.007 (8 samples, ss at 105 C). So the paired
comparison resolves about 1%, and the stabilizers change the offset by under 3%: they carry
leakage, not the offset.

The twins do not differ only in what the stabilizers conduct. In the stabilized slice each
stabilizer's gate sits on one line and its source on the other, so its gate and junction
capacitances couple the two lines, while in the twin the gates sit on VDD. That coupling, not the
leakage, is the likely cause of ratios above 1. A scratch deck of one 1.0/0.13 um stabilizer at
tt and 27 C, source at 1.2 V and drain at 0.75 V (``op`` with the kit's typ corner, on the
sources of 09885b0), gave 22.8 pA at Vsg = 0, 0.287 nA at 100 mV and 1.04 nA at 150 mV. The same
deck put 150 mV between the gates of two 6.0/0.4 um input devices with their sources at 0 V and
their drains at 0.6 V, as in a fired amplifier, and they differed by 381 uA. The stabilizer's
current is thus about 3e-6 of the pair's difference at the same input.

8.5 Resolution and the losing output
------------------------------------

The larger latch and the slow first tail cost resolution: 30 mV now resolves in 862 ps at slow,
549 ps at typ and 463 ps at fast (schematic, f1), against 350, 177 and 122 ps for the first-cut
amplifier, whose losing output rose to 1.04 V at fast before it fell. The output inverters are
skewed low, so that the losing output stays below 0.19 V. The slice's own rows hold the drawn
slice to 1.0 ns and its losing output below half VDD.

8.6 Read energy
---------------

The costliest read of ``walk`` at typ took 3.10 pJ with the extracted slice (d4b2387), against
2.50 pJ in the first cut (CI run of 8424725). A scratch copy of ``walk`` at typ, run with
``--schematic`` so that the slices stay hierarchical, gave every instance that names VDD its own
0 V source and integrated each over the read cycle (50 to 55 ns). The sources summed to the
supply's 2.99 pJ. A driver's energy is its own and that of charging the nets it drives, so the
split by driver is the split by switched net:

.. list-table::
   :header-rows: 1

   * - Block and largest drivers
     - Energy (pJ)
   * - control, of which: PRE_N driver (inv_8) 0.133, ``active`` flop 0.081, RWLEN driver 0.077,
       WLEN gate 0.057, ``active`` driver 0.054, RSEL_N0 driver 0.051, RD driver 0.048, precharge
       gate 0.047, seven address and write flops 0.037 to 0.045 each
     - 1.08
   * - four slices, of which: amplifiers 0.17 each (output precharge MPO1 0.145, which restores
       O1, INT1, INT2 and the tail after the decision), precharge 0.018 to 0.023 a column
     - 0.98
   * - row decoder, of which: predecoders 0.138 and 0.132, word-line kill 0.130, the selected
       word-line driver 0.065
     - 0.47
   * - chain 0.24, replica 0.16
     - 0.40
   * - output latches
     - 0.07

The bit-line swing fell from 854 to 328 mV and the precharge of the sixteen columns now takes
0.29 pJ. The rest grew: the larger amplifier for the offset, the kill and RD nets, and the chain's
heavier first stage. Control, decoder, replica and chain alone take 1.95 pJ, so no bit-line swing
brings the read to 1.5 pJ without a new control and decoder; the flops and the nets that every
read switches fully (PRE_N, RWLEN, WLEN, the word line and the replica) are the next causes. A
shared footer for the kill was weighed and not built: the stack's inner nodes would then join the
driver's gate when the footer opens, which slows the kill that section 8.2 needs. The row stays
pending with its best figure. The CI runs since gave 3.16 pJ (84cb9b4, chain capacitor at 22 fF),
3.19 pJ (4ce185e, the control's new clear, section 3.10) and 3.22 pJ (7e766ad, the wider output
precharge, section 1.6); the split was not run again.

8.7 Planted faults of the read path
-----------------------------------

- ``read_gate_phase`` drives RD from a buffer of the registered write instead of its inverter. A
  scratch run of the patched copy's ``walk`` at typ (d4b2387) read 0 of 32 bits, with 18 read
  errors and 24 changes of Q outside reads, so ``function_typ`` catches it.
- ``kill_phase`` feeds the word-line kill from RWL instead of SAE. The same scratch run read 32
  of 32 bits with 229 mV of bit-line swing against 328 mV: the line is cut when the replica
  rises, which still leaves enough differential without mismatch. In the CI run of d9a13cc the
  patched copy read 32 of 32 with 233.6 mV against 389.8 mV. It is not caught by
  ``function_typ`` and stays on the pending list. ``bl_diff``, which would see the smaller
  differential, wires its own decoder from the leaves, so the patch of the macro's netlist does
  not reach it.
- The chain's first stage without its bit-line load gave 143 mV at sf against 159 mV (nominal
  scratch runs before the extracted loads), above the 90 mV row, so it would not be caught and
  was not planted.
- ``stabilizer_strap`` (the right stabilizer's drain on INT1) is caught by the slice's LVS.
- ``equalizer_phase`` moves the input equalizer's gate to SAE in the amplifier's schematic. The
  macro runs the extraction of the drawn slice, which the patch does not change, so in the CI run
  of 84cb9b4 the patched copy's ``walk`` read 32 of 32 and the fault was not caught there. (The
  patch had to be made again, since the old one no longer applied to the redrawn schematic, which
  failed it in the CI run of 59df934.) The same patch is a second fault of the slice's
  configuration, where LVS catches it; the macro's entry stays on the pending list.

8.8 CPU of the benches
----------------------

- The whole-macro decks no longer search an operating point (section 7.6): both supplies rise from
  0 V in 1 ns, switches hold every cell and output-latch node at its start level until 1.5 ns,
  RST_N stays low until 2 ns, and each deck checks before the first clock edge that the cells hold
  the start pattern, Q is low, PRE_N is low and no word line rose. The shunts and noopiter are gone
  from those decks.
- ``offset`` searched eight steps over +/-64 mV (0.5 mV) instead of eleven over +/-80 mV, and
  its coupling run lasts 110 ps instead of 3 ns; the share run lasts 2 ns. A trial with 2 ns
  steps stopped 2 of 4 samples at slow with a decision short of 0.8 VDD, so the steps keep 3 ns.
  A pair of runs at typ took 8.1 to 10.1 s (4 samples, extracted slices) against 11.9 to 15.2 s
  with the longer search.
- ``bl_diff`` skips the plain Newton attempt, which failed in every run looked at: a scratch run at
  sf went from 1083 to 880 iterations with the same differential to 1 uV. The fifteen extra
  precharge stages on PRE_N, the three mux loads on RSEL_N0 and the fifteen other cells of the
  word line are now gate loads of kit devices with ``m`` (606 devices down to 476). Run side by
  side on 8 samples at sf, a run took 7.7 to 12.2 s against 9.9 to 16.9 s.
- Each ``offset`` transient now stops at a breakpoint once the outputs are 0.85 VDD apart. It is
  set on their difference, since near the offset both outputs rise together before the latch parts
  them: a breakpoint on either output alone stopped 5 of 8 steps undecided in a scratch sample.
  The same sample gave the same offset to 1 uV with 65 to 86 time points a step instead of 172.
- In the CI run of 59df934 the whole run took 12,036 s of CPU, over the 12,000 s cap: ``rw``
  5,320 s, ``bl_diff`` 3,603 s, ``offset`` 2,142 s, ``walk`` 337 s, ``standby`` 25 s and the faults
  608 s. The two changes above were made after it.
- ``.ci/run`` prints the CPU seconds of every run and fault rerun and their sum
  (``scripts/cpu_total.tcl``).
- In the CI run of 4ce185e the whole run took 8,134 s of CPU: ``rw`` 4,080 s, ``bl_diff``
  1,665 s, ``offset`` 1,463 s, ``walk`` 230 s, ``standby`` 17 s, the three fault reruns 678 s and
  the slice's bench 2 s. ``rw`` took 5,320 s in the CI run of 59df934, 4,663 s in that of 84cb9b4
  and 4,080 s here, with small changes to the circuit between them (the chain's capacitor, the
  control's clear, the ramp); the runs were not compared step by step, so that spread is not
  explained. In the CI run of 7e766ad, with the row at ss and 105 C added (one more ``walk`` run),
  the whole run took 7,924 s: ``rw`` 3,958 s, ``bl_diff`` 1,626 s, ``offset`` 1,274 s, ``walk``
  426 s, ``standby`` 18 s, the faults 620 s and the slice's bench 2 s. In that of cb71325, with
  the same benches, it took 8,641 s (``rw`` 4,316 s), which gives the spread from run to run.
  The sum stays under the cap of 12,000 s by about 3,400 s.

8.9 Drawn slice
---------------

``layout/sense_slice.tcl`` draws both slices in Magic at the 2.6 um column pitch, 10.4 by 34.7 um
(360.9 um2). ``signoff run signoff/sense_slice.toml`` passes DRC, LVS of both, extraction and its
two rows. Its extraction gives, in fF of wire: SBL 12.7, SBLB 13.2, O1 4.8, O2 4.8, INT1 6.5,
INT2 6.4, TAIL 4.4, SAE 8.2, PRE_N 6.3, RSEL_N0 4.3 (``scripts/net_caps.tcl``). Two faults of the
drawing were found by the kit's deck and mended: the 0.4 um firing-edge devices of the delay pair
first shared a poly column with 0.13 um ones and left a notch of 0.07 um between a pad and a
gate end (Gat.b), now filled; and an earlier drawing left 0.215 um beside a wide Metal1 rail
(0.22 um rule), which the project's own measurement found and the kit's deck does not check.

8.10 Supply ramp stopped at fast
--------------------------------

In the CI run of 84cb9b4, ``standby`` at fast stopped at 0.43 ns with "timestep too small" on an
inverter of the control while the supply rose, so the leakage row had no value. The same deck, with
the chain's capacitor at 14 fF, had run in the CI run of 59df934. The supply now rises in four
straight pieces instead of one (``scripts/bench_gen.tcl``), and each corner is a breakpoint where
ngspice restarts with a short step. In scratch copies of that deck, the four-piece ramp ran in 15.7
s and gave 3.693 uA, and a 100 ps step limit over the whole run gave 3.693 uA in 73.8 s; the ramp
was kept. The rows measure from 100 ns (``standby``) or after the first edges (``rw``, ``walk``),
long after the ramp.

8.11 Second seed
----------------

``rw``, ``walk``, ``bl_diff`` and ``offset`` were run once more at their corners with another set
of sample seeds on a copy of 4ce185e: ``signoff sim signoff/zapsen.toml rw walk bl_diff offset
--seed 7 -j 8 --out`` a scratch folder (7,095 s of CPU). ``rw`` and ``walk`` draw no mismatch and
gave that CI run's figures again. After the output precharge was widened (section 1.6),
``bl_diff`` and ``offset`` were run again with ``--seed 7`` on a copy of 7e766ad (2,872 s of CPU);
``rw`` and ``walk`` were not run again with that seed, since they draw no mismatch and CI ran them.
The rows with samples held for this draw too. Figures on 7e766ad:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``bl_diff`` weakest of 64 (mV)
     - offset sigma of 40, stabilized / plain (mV)
     - paired ratio and scatter
   * - typ
     - 173.5
     - 6.10 / 5.98
     - 1.019, 0.006
   * - slow
     - 130.9
     - 5.92 / 5.77
     - 1.026, 0.003
   * - fast
     - 208.8
     - 7.08 / 7.01
     - 1.011, 0.004
   * - sf
     - 130.9
     - 5.34 / 5.26
     - 1.016, 0.007
   * - fs
     - 161.2
     - 7.14 / 6.96
     - 1.026, 0.005

Against the CI run of 7e766ad (weakest 123.5 mV at sf, sigma 5.58 to 7.37 mV, ratio 1.009 to
1.027), the weakest differential is 7 mV higher and the sigmas move by up to 0.29 mV, within the
scatter of 40 samples; the shares kept through firing were 0.77 to 1.52 over the corners.

9. Corners outside CI
=====================

The shortest bench of each block was run at each crossing of the specification's ranges by
``signoff sim`` with ``--out`` in a scratch folder and one core a run: ``walk`` stands for the
macro, ``standby`` for its leakage, ``bl_diff`` (4 samples) for the column, decoder and chain,
``offset`` (8 paired samples) for the amplifier and ``slice`` for the drawn slice alone. The vdd
and temp crossings run on the locked corners with ``--at``; the passives against the transistors
run on the corners of ``signoff/outside/crossings.toml`` and
``signoff/outside/slice_crossings.toml``. The commands were ``signoff sim CONFIG BENCH --corner
CORNER [--at ...] -j 1 [--samples N]``, with CONFIG ``signoff/zapsen.toml``
(``signoff/outside/crossings.toml`` for ss_bcs and ff_wcs) and, for ``slice``,
``signoff/sense_slice.toml`` (``signoff/outside/slice_crossings.toml``).

A first set on a copy of a9d7b15 passed everywhere. After the control's clear (section 3.10) and
the chain's capacitor (section 8.1) changed, a second set on 4ce185e read 20 of 32 bits in ``walk``
at ss, 1.08 V and 105 C (section 1.6); its other ``walk``, ``standby`` and ``bl_diff`` runs passed.
The table holds the third set, run on the sources of 7e766ad (from the working tree, before the
commit), except ``bl_diff``, which is from the second set (the amplifier is only a load on its
lines). Since ``walk`` now has a row at slow and 105 C, its vdd and passive crossings also ran at
105 C: ss at 1.32 V and 105 C read 32 of 32 at 1.81 to 1.90 ns, and ss with bcs passives at 105 C
read 32 of 32 at 2.71 to 2.84 ns.

.. list-table::
   :header-rows: 1

   * - Crossing (corner and override)
     - ``walk``: bits, read time, energy, swing
     - ``standby``
     - ``bl_diff``, weakest of 4
     - ``offset`` sigma of 8, stabilized / plain
     - ``slice``: resolve, loser
   * - ss, 1.08 V, 105 C (``slow --at temp=105``)
     - 32 of 32, 2.75 to 2.88 ns, 2.49 pJ, 315 mV
     - 0.105 uA
     - 146.5 mV
     - 5.96 / 5.72 mV
     - 0.950 ns, 0.049 VDD
   * - ff, 1.08 V, 105 C (``fast --at vdd=1.08``)
     - 32 of 32, 1.75 to 1.83 ns, 2.73 pJ, 338 mV
     - 3.07 uA
     - 167.1 mV
     - 6.31 / 6.14 mV
     - 0.603 ns, 0.078 VDD
   * - ss, 1.32 V, -40 C (``slow --at vdd=1.32``)
     - 32 of 32, 1.59 to 1.68 ns, 3.84 pJ, 415 mV
     - 0.028 uA
     - 200.7 mV
     - 5.03 / 4.93 mV
     - 0.512 ns, 0.027 VDD
   * - ss, bcs passives, 1.08 V, -40 C (``ss_bcs``)
     - 32 of 32, 2.61 to 2.77 ns, 2.41 pJ, 328 mV
     - 0.027 uA
     - 149.8 mV
     - 5.12 / 5.05 mV
     - 0.839 ns, 0.009 VDD
   * - ff, wcs passives, 1.32 V, 105 C (``ff_wcs``)
     - 32 of 32, 1.28 to 1.34 ns, 4.28 pJ, 413 mV
     - 3.65 uA
     - 206.3 mV
     - 7.12 / 7.03 mV
     - 0.458 ns, 0.065 VDD

Every block works at every crossing, and every row with a limit at typ or at all corners holds
there except two that already miss in CI: the standby stretch limit (3 uA) at both ff crossings,
and the read energy (1.5 pJ at typ, printed here at every crossing for reference). The slice's
own 1.0 ns limit holds at ss and 105 C with 50 ps to spare, the least margin of the table. Both
misses stand on the pending list. Of the crossings only ss at 1.08 V and 105 C is a row that CI
runs (``function_slow_hot``); the others are the runs named above.

The model bench (``model``, section 10) was run at the same crossings on the sources of ed25fe5
(``signoff sim CONFIG model --corner CORNER [--at ...] -j 1``). Its figure is the difference in
read access time between the model and the whole macro's two reads, against 10%.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Model (ns)
     - Transistors (ns)
     - Difference
   * - ss, 1.08 V, 105 C
     - 2.756
     - 2.879
     - 4.3%
   * - ff, 1.08 V, 105 C
     - 1.718
     - 1.833
     - 6.2%
   * - ss, 1.32 V, -40 C
     - 1.586
     - 1.674
     - 5.3%
   * - ss, bcs passives
     - 2.618
     - 2.748
     - 4.7%
   * - ff, wcs passives
     - 1.254
     - 1.336
     - 6.1%

10. Model and failure budget
============================

10.1 Reset missed at time zero in the model
-------------------------------------------

The first Icarus run of the model's two reads at typ gave 2.38 ns against 1.78 ns on the
transistors, and Q went unknown after the first read. The bench started RST_N at 0 by its
declaration, which makes no event, so the control's asynchronous reset never acted, its access
flag and enables stayed unknown until the first edge, and the first read found no row. The bench
now raises RST_N at time zero, drops it at 0.5 ns and releases it at 2 ns, and the model gives
1.684 ns.

10.2 Model against the transistors
----------------------------------

The model sums the stages that ``bench/model_path.sp`` measures on the control's netlist, the
decoder, the replica, the chain and the drawn slice, and takes the amplifier's resolution from a
fit of three inputs (30, 100 and 300 mV) in ``bench/model_sense.sp``. At typ it gives 1.684 ns
against 1.778 ns for the slowest of eight Q edges of the whole macro (scratch run of eb92c41).
The path deck's own read, one bit, took 1.711 ns. The model is 4.5 to 6.7% fast at every
corner, because the macro's figure is the slowest of four bits and both edges while the stages are
measured on one bit's rising read. The model's differential at firing, I_cell x t / C_BL from
the word line at half supply, is 410 mV at typ against 319 mV on the path deck's lines, since the
cell current ramps with the word line and falls with the line voltage. The difference moves the
resolution time by 15 ps, because resolution follows the logarithm of the input.

10.3 Failure budget at its floor, and the differential it assumes
-----------------------------------------------------------------

The first cut of ``scripts/budget.tcl`` integrated over the offset's own mean plus or minus 12
sigma and counted the offset's mass beyond as failure. At every corner that mass, 1.8e-33 a
group, was the whole figure: both samples of all five corners printed 1.4212e-32, whatever the
offset sigma. The integral now spans every fitted mean plus or minus 12 sigma (the offset's and
both polarities' differentials), so that it holds the region where the offset meets the weakest
differential; a tcltest case holds two offset sigmas at typical margins to two figures (1e-47.1
and 1e-43.9). Scratch runs on 707128f gave 1.6e-40 to 5.9e-39 at sf and 1.6e-35 to 3.3e-34 at
slow. A second draw (``signoff sim signoff/zapsen.toml budget --samples 2 --seed 7``, on
the sources of 27ee86b) gave 3.4e-32 at worst (slow) and 2.8e-105 at
best (fast), every corner under 1e-6.

The first budget took each cell's differential as I_cell x T_SE / C_BL, with the cell's current
at the line's cell end 60 mV below VDD, T_SE from the replica word line to SAE_RD and C_BL from a
40 uA pull on a column with its mux and amplifier. That gives 336 mV for a mean cell at typ and
218 mV at sf, while ``bl_diff`` reads about 200 and 157 mV at the amplifier's input when it fires:
the word line's rise, the fall of the current with the line and the mux between the line and the
input all take their share. That budget's margin was therefore about 40% too large. The row held
either way, since the same integral with ``bl_diff``'s mean and spread at sf (157 and 11.4 mV)
and an offset sigma of 5.9 mV gives 5e-32. The planted fault is not caught because of it: with
the input pair at 0.6/0.13 um (two fingers of 0.30 um, the smallest that the slice's script
draws) the offset sigma rose to 24.2 to 25.3 mV at typ, and the budget still gave 8.7e-28 to
1.3e-25. The budget now measures the differential at the amplifier's input in its own timing
column (section 10.7), and the fault is still not caught.

10.4 Offset steps that ran to their end
---------------------------------------

A transient of the budget's bisection, read against ``bench/offset.sp``, showed that the offset
deck's breakpoint never acted: it names the node ``apart``, which the deck did not save, so
ngspice warned "v(apart): no such node" at every time point (1,498 lines in each log of the CI
run of 441940b) and every step ran the full 3 ns. The earlier figure of 65 to 86 points a step
came from a scratch deck that saved every node. ``apart`` is now saved, and a tcltest case checks
that the node of each stop condition is. On two samples at typ and slow the offsets are the same
to the printed digit and the CPU of a pair fell from 5.7 to 6.5 s to 4.6 to 5.0 s at typ, and
from 9.4 to 9.9 s to 7.9 to 8.2 s at slow (scratch run of ea656c8 with the fix).

10.5 Precharge release on the sensed pair
-----------------------------------------

The extraction of the drawn slice couples PRE_N to BLB0 with 0.67 fF and to BL0 with 0.12 fF. In
the budget's deck, which releases precharge before each step, every release put 11 to 18 mV on the
pair, the same way in all 40 samples. The offset bench holds precharge off throughout and does
not see it, and ``bl_diff`` carries the slice's wires as lumped loads to ground. The whole-macro
benches run the extraction and read right at every corner, so the step costs margin on one read
polarity and gives it to the other. The routing of PRE_N past BLB0 is not changed yet.

10.6 A failed run without its CPU
---------------------------------

In the CI run of 936cc68 the planted fault ``input_pair`` drew an amplifier whose offset lay
beyond the budget's search of plus or minus 64 mV at fast, sample 2, and ``scripts/budget.tcl``
stopped on the lines read the wrong way across its decision, as it must. The run printed no
``cpu_s``, so the sum of ``.ci/run`` stopped with an error and CI failed although every check had
run. The budget and model commands now print their CPU before they exit on an error. The other
runs of that CI came to 11,286 s.

The CI run of 9f596e5 met the same amplifier at fast, sample 2, of the patched copy: its search
decided low at every step and read 57 mV on that side and nothing on the other. The parser's count
of searches that ended at the range could never be reached, since such a search leaves one side
unread and the crossed-lines check stopped first, with a message that did not say why. The search
now spans plus or minus 128 mV in six steps, at the same 4 mV interval, and a search that never
turns at one end stops the budget with "its offset lies beyond the search". The unpatched design
reads the same offsets to the digit (typ, both samples, scratch run of bfdf1ec), at 83 s a run
against 72 and 74 s in the CI run of 9f596e5;
the patched copy at fast now gives a figure, 2.0e-25 and 8.7e-20 with an offset sigma of 24.9 to
26.2 mV (scratch runs of the budget of bfdf1ec).

10.7 The budget's differential at the amplifier's input
-------------------------------------------------------

The budget now takes each cell's differential from a read in its own deck: the timing column of
``bl_diff``, its cell 5 holding 1 against fifteen cells holding 0, is read once in the first
step, and the differential between SBL and SBLB when SAE_RD crosses half VDD (``dv_fire``) is
scaled by each sampled cell's current over the mean read current: dv = I x dv_fire / mean(I). The
plan's I_cell x T_SE / C_BL is still measured, and its ratio to ``dv_fire`` is printed as
``line_ratio``. The timing cell is one draw of its own, so ``dv_fire`` carries its spread: the
read-1 currents spread by 6.4 to 6.9% of their mean at sf, and the two samples' ``dv_fire``
differ by 10 to 16% at every corner (CI run of ba5d3c9). Read-0 cells take the same scale, which
puts them on the low side: ``bl_diff`` at sf reads 149 to 201 mV for a stored 0 against 145 to
170 mV for a stored 1. The figures below come from scratch runs of the budget of 6898a97
(``signoff sim signoff/zapsen.toml budget --corner CORNER -j 2``, two samples, extracted slice),
and the ``bl_diff`` figures from a scratch run at sf with 8 samples on the same sources.

- First cut: the timing column's supply rose from 0 V in 100 ps and the read started at 250 ps.
  The lines had not settled: the chain pulsed SAE_RD as the supply came up, the word line rose
  110 ps after the replica line (25 to 47 ps in ``bl_diff``), and ``dv_fire`` was 71 and 111 mV at
  sf. A look at SBL, SBLB, the word line and PRE_N showed the lines still moving when the word
  line rose.
- Second cut: the timing column stood at full supply from the operating point, as in ``bl_diff``.
  ``dv_fire`` was 147 and 173 mV, but the deck's operating point failed gmin and source stepping
  and was found by a transient op, the run took 351 to 411 s, and the offsets' mean moved from 0.14
  and -0.34 mV to -1.7 and -6.9 mV, most likely because the amplifiers started from another state.
  That was not looked into further.
- Now: the supply rises as before and the read starts at 1.25 ns, when the lines have settled.
  At sf ``dv_fire`` is 147 and 168 mV (line_ratio 0.67 and 0.77), p_fail 1.3e-35 and 9.0e-35, in
  75 to 76 s a run; at slow 148 and 172 mV (0.66 and 0.76), 5.1e-31 and 7.0e-30, in 84 to 86 s.

With the input pair at 0.6/0.13 um the pair's gate leaves the line, C_BL falls from 50 to 42 fF
at sf, and ``dv_fire`` rises to 181 to 206 mV. The offset sigma is 20.0 to 21.0 mV at sf and
23.6 to 25.6 mV at slow, and p_fail reaches 9.5e-11 at sf and 1.9e-7 at slow (scratch runs of
the patched copy on the same sources). The weakest median differential, 148 to 173 mV, stays 6
to 9 offset sigmas from zero, and the fault is not caught by access_failure: the smaller pair loads
the line less, which takes back part of what its offset costs.

10.8 A stop taken for a failed analysis
---------------------------------------

ngspice goes on after a transient that fails inside a ``.control`` loop, and the loop then reads
what the plot holds. The budget and the shared runner of the offset and model benches
(``scripts/spice_run.tcl``) now read ngspice's notes and stop on a failed analysis: a
``doAnalyses`` line other than a pause, a time step too small, an aborted simulation or an
``Error:`` line. The first version of the check also stopped on "Too many iterations without
convergence" right after "condition met: stop", and the CI run of 6ab2ca0 lost 53 of its 200
offset runs to it (1 at typ, 19 at slow, 33 at fs, none at fast and sf), so the offset rows had no
figure there. That pair ends a transient at its stop: the step after the stop did not converge,
and the decision at the last point is at full swing, as the benches check. The notes of every
offset, budget and model run of that CI run (385 files) hold the pair 477 times and no other
failure. The check now passes the pair and still stops on the same line anywhere else, with
tcltest cases for both. The notes of earlier CI runs were not read: their run folders are gone.

10.9 Sparse solver of the transistor decks
------------------------------------------

Every transistor deck now names KLU as its matrix solver (``.options klu``), as the budget's deck
already did. Run side by side on the deck of ``rw`` at typ, cut to 40 ns, the two solvers took the
same 1,203 time points and 4,544 iterations and left Q0 equal to seven digits, in 62.2 s with KLU
against 72.1 s with SPARSE. Scratch runs of the decks with KLU on the sources of 1768ef9 gave the
figures of the CI run of 1768ef9 to the last printed digit: ``rw`` at slow (128 bits right,
2.79149 ns), ``walk`` at typ (32 bits, 3.22389 pJ, 389.77 mV of swing), ``standby`` at fast
(3.65029 uA), ``bl_diff`` at slow (172.487 and 147.15 mV, 2 samples) and ``model`` at slow
(4.673%). The slice's own bench at slow resolved in 0.838451 ns against 0.838453 ns. ``offset``
at slow (2 samples, with the wider search of section 10.10 as well) gave 2.2394 and -7.88756 mV,
as before. The CPU of those scratch runs is not compared with the CI run, which ran eight benches
at once.

10.10 The input-pair slip on the offset row
-------------------------------------------

The input pair at 0.6/0.13 um is not caught by access_failure (section 10.7), so the same patch
is now also aimed at offset_sigma, the row that measures the figure it moves (fault
``input_pair_offset``). No cheaper row was tried with it. The row at typ alone is a stretch row,
and a fault cannot name it: a scratch run of ``signoff run --only faults`` on the sources of
1768ef9, with the fault on offset_stab_typ, reported that no item went from pass to fail, because
the check judged nothing.

A scratch run of ``offset`` at typ on the patched copy of 1768ef9 (40 samples, seed 1) stopped 3
of its 40 runs at the end of the +/-64 mV search, so the row had no figure. A check that cannot run fails,
but a row without a figure is no catch either. The search now spans +/-128 mV in nine steps at
the same 0.5 mV interval, which holds the patched amplifier: the same run on the sources of
aff540a then measured all 40 samples, with a sigma of 33.6 mV for the stabilized amplifier and 32.7 mV for the plain twin.
With seed 7 the sigmas were 25.0 and 24.3 mV. The budget's own offset sigma for the same patch at
typ, from its lumped lines, was 24.2 and 25.3 mV (fault rerun of the CI run of 1768ef9), and 23.6
and 25.1 mV with a time step of 2 ps in place of 20 ps (scratch run, same sources). The offset bench with seed 7 agrees with
the budget, so the larger figure of seed 1 is taken as that draw's. The two 40-sample sigmas of the
offset bench differ by 1.34 times, more than the 11% scatter of a sample of a normal distribution
makes likely; the cause was not looked into. The search takes one more 3 ns transient in each
run.

In the CI run of aff540a the fault rerun of ``input_pair_offset`` measured all 200 patched runs,
with a stabilized sigma of 27.9 mV at sf and 33.6 to 35.0 mV at the other corners, so the row
failed at every corner, and the fault was caught. The largest offset was -110.7 mV (fast), inside
the +/-128 mV search. Unpatched, the 200 offsets of the stabilized amplifier were those of the CI
run of 1768ef9 to every printed digit, those of the plain twin within 0.00001 mV and the shares
within 0.0001. With KLU, ``rw`` took 3,355 s against 4,045 s in the CI run of ba5d3c9, ``bl_diff``
1,741 s against 1,889 s and ``model`` 236 s against 300 s; ``offset``, with its ninth step, took
1,156 s against 1,138 s. The whole run came to 10,605 s with the new fault rerun (1,242 s).


11. Read energy, third cut
==========================

11.1 Split by driver
--------------------

``make energy`` runs the circuit and stimulus of ``walk`` at typ through
``signoff/outside/energy.toml``, with the slices on their schematics, and gives every instance
of the macro's hand-written levels, and every device of the amplifier, its own 0 V source from
VDD (``scripts/energy.tcl``). Kit cells and the other leaf cells are one driver each. The deck
stops at the end of the costliest read's cycle (50 to 55 ns) and integrates each source over
that cycle, and the script fails unless the sources sum to the supply's own charge within 2%.
A driver's energy is its own and that of the nets it charges.

The first deck ran with KLU, as every transistor deck does, and was ten times slower than
``walk``: 8 ns of it took over 200 s against 21 s without the sources. Without KLU the same 8 ns
took 21.8 s, so the energy deck drops KLU and runs in about two minutes. On the sources of
8b7a6c9 it gave 3.105 pJ, the same as ``walk --schematic`` at typ (3.10541 pJ), with the
control at 1.082 pJ, the decoder 0.471, the chain 0.280, the replica 0.155, each slice 0.263
(its amplifier 0.184) and the output latches 0.065 pJ, as in section 8.6.

11.2 Bit-line charge
--------------------

In that split the precharge of the selected column took 0.0223 pJ in each slice and that of each
idle column 0.0188 pJ, 0.315 pJ for the sixteen, so each column returned 18.6 and 15.7 fC at
1.2 V. The plan's 11 to 12 fC a column counted 199 mV on the selected line at firing and 4 to 5
fC while the word line falls. Three other sources were looked for. The window holds no recovery
of the write before it: the written column of that write (mux position 3) took the same 0.0188
pJ as the two columns that were not written. The amplifier's input precharge and equalizer are on
the amplifier's own supply, so its draw on SBL and SBLB is not in the column's figure. What is
left is the line itself: ``walk --schematic`` at typ read 508 mV between BL0 and BLB0 when WL0
fell, which on the selected line's 35 fF is 17.8 fC, the column's own figure. The word line of
that cut stayed on 137 to 152 ps after firing while the cells went on drawing, so the line swung
two and a half times the differential at firing. The estimate of 11 to 12 fC was low, and the
remedy is the one of section 11.4, the word line falling as the amplifiers fire.

11.3 First attempt: capture and drivers as transistor-level cells
-----------------------------------------------------------------

The control took 1.08 pJ of the read in section 8.6, in its flip-flops, its kit drivers and the
0.37 ns delay cell. The address now sits in six ``addr_latch`` cells (a pass gate, a storage
inverter, a keeper cut while the latch is open, and an output inverter) that close on the rising
edge and open again only while CLK, ACTIVE and SAE are all low (``latch_open``). WE stays in a
kit flip-flop, so RD changes only at the rising edge. ACTIVE, PRE_N, RD and the four read
selects have transistor-level drivers, and the delay cell is gone, since the decode settles
while CLK is low. ``ctrl.sv`` keeps the reset, CE, the access flag and its clear, the WE flop,
the write-select decode and the write data. With the old decoder and replica on ACTIVE, ``walk``
at typ read 32 of 32 bits at 2.757 pJ against 3.224 pJ, the control alone took 0.735 pJ (one
0 V source on the control, same run), and ``rw`` at slow read 128 of 128 at 2.404 ns (scratch
runs on the sources of 718c522). Four failures were met on the way:

- The first ``walk`` at typ read 0 of 32 bits with 26 cell errors. ``ctrl.sv`` had an internal
  one-hot ``column`` beside the ports ``COLUMN0`` and ``COLUMN1``, and ngspice ignores case, so
  the latches' outputs were shorted to the decode gates (the latched bits stood at 0.95 and 0.15
  V). No internal signal now repeats a port's name.
- The first latch held its node with a plain weak keeper (0.3/0.5 um). ``rw`` at slow read 26 of
  128 bits: the storage node rose only to 0.37 V while the latch was open, so RA never followed
  A. The keeper is now cut by OPEN while the latch is open, which removes the ratio at every
  corner.
- With fewer cells the flow's 30% utilisation gave a 42.7 um core, narrower than the platform's
  TopMetal1 straps need (PDN-0185). Utilisation is 15%.
- The resizer stopped (RSZ-3006) on WRITE, which drives 10 gates against the Liberty fanout limit
  of 8, four of them kept cells. ``flow/keep.tcl`` now leaves free the loads of every net with
  more than 8 loads.

11.4 Second attempt: the word line at its own driver
----------------------------------------------------

WLON is now the one enable of the word line (``wlon_driver`` in place of ``wlkill``). It rises
with ACTIVE and is pulled low from the chain's stage before SAE on a read (SAE_EARLY_N) and
from the write tap on a write (WRITE_TAP_N), so the word line is falling as the amplifiers fire.
The predecoders are static NAND2 gates without an enable. The replica word line is driven by a
copy of ``wldrv`` on WLON with its address inputs tied high, without the 40 fF dummy. The chain
holds SAE once it has fired, by a 1.2 um PMOS on ACTIVE in series with its first pull-up, so
the replica's fall with WLON cannot end the read and WLON cannot rise again. The write tap's
first stage is a NAND with the write level, so it is still on reads. With the old control,
``walk`` at typ read 32 of 32 bits at 2.90 pJ with 313 mV of bit-line swing at word line off,
and ``rw`` at slow 128 of 128 at 2.856 ns (scratch runs on the sources of fa3f99e). ``bl_diff``
on the same sources (64 samples each) is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Weakest (mV)
     - Mean, sigma (mV)
     - Word line below 10% after firing (ps)
     - Replica lead, mean and sigma (ps)
   * - sf
     - 123.4
     - 146.9, 10.8
     - 114 to 132
     - 3.3, 8.0
   * - slow
     - 125.4
     - 148.4, 10.9
     - 148 to 168
     - 3.5, 9.9
   * - typ
     - 161.0
     - 183.1, 9.7
     - 94 to 109
     - 3.6, 4.6
   * - fast
     - 184.5
     - 205.7, 9.0
     - 66 to 80
     - 3.6, 3.0
   * - fs
     - 152.3
     - 173.9, 9.4
     - 118 to 137
     - 4.9, 6.0

The word line now falls below a tenth of VDD within 0.2 ns of firing at every corner, against
207 to 238 ps at slow before, and the replica leads it by 3 to 5 ps on average, against 10 to
64 ps. Three failures were met on the way:

- The first WLON driver (1.5 um NMOS stack, 3.0 um read-end PMOS pair, 4.0/3.0 um output) and
  the word-line driver's 1.2 um NMOS left the word line above a tenth of VDD 207 to 215 ps after
  firing at sf (4 samples): the read-end gate switched only when the chain's slow first node was
  near the bottom, and the 1.2 um NMOS took 90 ps to pull the line down. The read-end PMOS is
  7.0 um, the output 6.0/5.0 um and the driver's NMOS 3.0 um (the replica's too), and the
  chain's first-stage wire went from 22 to 3 fF to keep T_SE.
- With the WLON NMOS at 0.4 um in both the word-line driver and the replica's copy, that one
  slow device moved the word line against the replica by 13 ps (sigma) at sf, half of the
  differential's spread, and the weakest of 64 fell to 113 mV. At 0.6 um the replica's lead
  has a sigma of 8 ps and the weakest is 123 mV, for about 6 fF more on WLON.
- One sample in 64 at sf failed every operating-point method and started from a transient with
  its read cell in the wrong state (-147 mV). The node between the write tap's two series
  devices floated on reads. A 0.3 um PMOS on the write level holds it at VDD.

ACTIVE to word line at slow is 434 to 474 ps, over the plan's 0.40 ns, with the access time
still 2.86 ns against 3.5 ns.

11.5 Third attempt: the amplifier and the column precharge
----------------------------------------------------------

Each amplifier took 0.17 to 0.18 pJ of the read, of which its output precharge MPO1 restored O1,
INT1, INT2 and the tail after the decision (0.159 pJ in the split of section 11.1 on the merged
sources). The attempt shrank the latch NMOS from 6.0 to 4.0/0.5 um and the output precharge
from 1.0 to 0.8 um, and the column precharge and equalizer from 1.0 and 0.5 um to 0.4 um, which
still restores a write's full swing within 5 mV 1.66 ns after PRE_N at ss, 1.08 V and -40 C
(1.05 ns with the old devices; scratch deck, extracted slice). PRE_N lost about 18 fF over the
four slices. The pair (6.0/0.4 um) and the latch PMOS (3.0/0.3 um) stayed: at fast, on the
schematic with 16 samples against 8.77 mV for the old sizes, the latch NMOS at 2.0 um gave 11.8
mV, the pair at 3.0 um 11.7 mV, the latch PMOS at 1.5 um 9.50 mV and the latch NMOS at 4.0 um
9.52 mV.

The read pass was first closed after the decision by two series PMOS on each side, gated by SO
and SOB, between the mux node and the pair's gates. Any series device there costs offset, since
the gates take their kickback charge through it: on the schematic at typ (16 paired samples)
the sigma was 7.65 mV without the switches, 8.56 mV with them and 8.64 mV with them held on, and
extracted it rose to 9.04 mV at typ and 11.59 mV at fast and 11.49 mV at fs (40 samples, on the
sources of ce3d514), against the 9.5 mV target and 7.37 mV at fast before. The gates' wiring
also moved behind the switches (8.2 to 8.8 fF). The closing itself saves almost nothing: after
the decision the amplifier draws no current from the lines, and the input precharge restores
SBL and SBLB in any case. The switches were taken out again, and the read pass stays open until
ACTIVE clears, as before.

With the switches out and the other new sizes kept, the extracted offset sigma is 6.19 to 9.12 mV
over the corners (CI run of b7171b8), against 5.58 to 7.37 mV with the old sizes, and 7.91 mV at
fast with ``--seed 7`` against 7.08 mV before. A scratch copy with the latch NMOS back at 6.0 um
gave 8.41 and 7.35 mV at fast on the two seeds, so the narrower latch accounts for about half of
the rise; the waveforms at fast show the pair's gates losing about 0.5 V of common mode to
kickback as INT and the tail fall, so the latch's own mismatch counts for more. Fast and fs now
lie within 0.6 mV of the 9.5 mV target. Two sizings cannot be compared sample by sample: a
change of any width reorders the devices of the extracted slice, so sample k draws other values
in each drawing. With this slice alone, ``walk`` at typ took 3.109 pJ against 3.224 pJ (scratch
run on the sources of e445e5f).

11.6 The three together, and where the floor lies
--------------------------------------------------

With the three attempts merged, ``walk`` at typ read 32 of 32 bits at 2.181 pJ against 3.224 pJ,
with 318 mV of bit-line swing at word line off, and 2.219 pJ at typ and 105 C (scratch run on
the sources of 45184a5, extracted slice). ``make energy`` on the same sources (slices on their
schematics, 2.052 pJ) splits the read as below, beside the plan's budget.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget (pJ)
     - Third cut (pJ)
     - Largest drivers
   * - control
     - 0.45
     - 0.546
     - kit cells 0.242 (access flop 0.078, WE flop 0.036), ACTIVE driver 0.106, PRE_N driver
       0.091, latch opening 0.035, RD driver 0.029, each address latch 0.028 or less
   * - 16 bit-line pairs and their precharge
     - 0.15
     - 0.28
     - 0.021 for the selected column of each slice, 0.016 for each idle one
   * - four amplifiers
     - 0.30
     - 0.67
     - 0.167 each, of which the output precharge MPO1 0.138
   * - decoder and word line
     - 0.25
     - 0.246
     - WLON driver 0.168, the selected word-line driver 0.068
   * - replica word line and chain
     - 0.20
     - 0.248
     - chain 0.174 (with SAE_RD into the four tails), replica 0.074
   * - output latches
     - 0.05
     - 0.065
     -
   * - total
     - 1.40
     - 2.05
     -

The amplifiers are the floor. Each one's output precharge restores O1, INT1 and the tail after
every decision, about 96 fF at 1.2 V, set by the latch NMOS and the input pair, and both are
sized by the offset: the latch NMOS at 4.0 um left 9.12 mV of sigma at fast against the 9.5 mV
target (section 11.5), and at 2.0 um, or the pair at 3.0 um, the schematic gave 11.7 to 11.8 mV
at fast against the 12 mV limit. Even with the other parts at their budgets the read would be
near 1.8 pJ with the amplifiers as they stand. The row stays pending with 2.18 pJ (CI run of
b7171b8), three recorded attempts at its causes and this split. Any further cut needs an
amplifier that does not restore its internal nodes from VDD after each decision, which is a
change of the amplifier
itself, not of its sizes.

11.7 The failure budget's timing cell
-------------------------------------

The budget scaled every cell's differential by the timing read of one cell of its own timing
column, against the mean current of its 256 cells, so the timing cell's own draw entered every
sample's figure: the two samples' differentials differed by 10 to 16% at every corner (CI run of
ba5d3c9), so the verdict of a row near its limit could follow the seed. Each differential is now the timing read scaled by the cell's current against the timing cell's
own current, read at the cells' bias (line 60 mV below VDD, word line high) by a probe deck that
holds the read deck's devices in the same order, so that every device draws the same mismatch.
The probe's sources hold BL and BLB at the bias and word line 5 high against its driver, with
ACTIVE low, and the timing cell's current is the rise of the BLB source's current when the word
line rises, since the precharge, still on, draws the same before and after at the same line
voltage. A first probe that held PRE_N high against its driver took 7,300 iterations for 1.5
ns, against 500, and one that raised ACTIVE stopped on a time step too small when the chain
fired against the held word line. At typ the two samples' mean differentials now differ by 2%
(185.6 and 189.1 mV) where their timing reads differ by 12% (178.7 and 201.2 mV), and the
timing cells carried 51.3 and 56.6 uA against a mean of 53.2 uA (scratch run on the merged
sources).

The budget is now three decks. The read deck holds the timing column, the C_BL column and the
256 cells in one 3 ns transient, the probe deck the same devices, and the offset deck the 40
amplifiers and the six bisection steps. In one deck the cells and the timing column, about half
the devices, rode along through every bisection step. The offset deck copies signoff's header
with the sample's seed plus 7919, so that the amplifiers do not draw what the read deck's first
devices draw: a second ``.option seed`` after the header left every offset as it was (ngspice
warned of two seeds and kept the first draws), while the changed header moved them. A run at typ
took 56 to 61 s of CPU against 80 to 85 s (scratch runs on the sources of 4b4101e and of the
merged sources). The budget prints the cell spread it takes (``spread1_pct``, ``spread0_pct``)
and the timing cell's current (``i_timing_ua``).

11.8 The model's offset sigma
-----------------------------

The model's offset sigma was left at 0. The model bench has no mismatch samples, so it takes the
sigma from device shifts instead (``bench/model_offset.sp``): the amplifier's schematic behind a
real column and mux, bisected as in ``offset``, once as it stands and once with each of the
input device N1, the latch NMOS and the latch PMOS shifted in threshold (20 mV, a source in
series with the gate) or in current factor (10%, the width), each sensitivity times the kit's
sigma for that device, counted twice for the mirror device. On the sources of 3aa256a at typ it
gave 6.51 mV against 6.38 mV from the 40 extracted samples of ``offset`` (CI run of aff540a),
with a mean of -0.06 mV, and the model bench took 67 s of CPU against about 47 s.

11.9 CPU of the sign-off
------------------------

The CI run of aff540a took 10,605 s of CPU, and the plan asks for 9,500 s or less before the
modes are added. The failure budget in three decks (section 11.7) saves about 25 s a run, about
500 s over its ten runs and the ten of its fault rerun, and the new control's fewer devices took
``rw`` at slow from 702 to 639 s (scratch runs on the sources of 8b7a6c9 and 45184a5). Four
other ways were tried on scratch copies and dropped:

- A truncation error tolerance of 14 in place of 7 in the whole-macro decks: ``rw`` at slow took
  625 s against 639 s, with the access time at 2.444 against 2.436 ns, and ``walk`` at typ 195.6
  s against 197.7 s.
- A maximum step of 100 ps in place of 50 ps: ``rw`` at slow took 670 s, more than before.
- The default relative tolerance (1e-3) in ``bl_diff`` in place of 1e-4: a quarter less CPU,
  but every differential of 8 samples at sf rose by 1.6 to 2.3 mV, which flatters the row.
- The share run of ``offset``: a run without it took no less CPU (2.79 s and 3.11 s for one
  twin at typ).

Each ``bl_diff`` run spends about half its CPU outside its two analyses (3.3 s of 6.8 s at sf),
in parsing and setting up the mismatch models twice, since the stored 0 is read after a reset.
Reading both stored values in one parse is the next place to look, about 500 s over the 320 runs;
it changes how the bench sets its cells' state and was not tried.

The CI run of b7171b8 took 10,323 s of CPU against the 9,500 s: ``rw`` 3,363 s, ``bl_diff``
1,733 s, ``offset`` 1,237 s, ``budget`` 627 s, ``walk`` 377 s, ``model`` 306 s and the fault
reruns 2,622 s. Against the CI run of aff540a the budget and its fault rerun saved 526 s, while
``offset`` and its fault rerun took 208 s more on the new slice (not looked into) and ``model`` 70 s more
(its offset runs). A second CI run, of 953eb86, printed the same spec table with 10,807 s of CPU,
so the same work varies by about 5% from run to run. The 9,500 s are not met. A CI run of
424aa90, whose changes after b7171b8 are documents and the bench loads of section 11.12, took
21,987 s on a host with 2.0 GHz cores and 5,570 s of wall time, past the 12,000 s cap: every bench
took 2.0 to 2.5 times its CPU in the run of b7171b8 (``flow`` 95.5 s against 40 s, ``rw`` 6,812 s
against 3,363 s), with nothing else running beside it. The cap is therefore held only on a host
of about the earlier speed.

11.10 Planted slips of the new parts
------------------------------------

- ``kill_phase`` is planted again on the new part: the WLON driver takes the replica word line
  RWL in place of the chain's stage before SAE as the read end of the word line. The patched
  copy's ``walk`` at typ read 10 of 32 bits, with 18 read errors and 4 cells that lost their
  data (scratch run of the patched copy of 6b73dbd), so ``function_typ`` catches it. A first
  version that also moved the replica onto ACTIVE read 32 of 32 and was not kept.
- ``read_gate_phase`` puts an extra stage in ``read_driver``, so that RD follows the write
  register; the patched copy's ``walk`` at typ read 0 of 32 bits (scratch run on the sources of
  718c522).
- ``write_select`` swaps A[0] and A[1] in the write select, which stayed in ``ctrl.sv``;
  ``logic_bench`` counted 440 failures (same sources).
- ``equalizer_phase`` is still not caught in the macro, whose benches run the drawn slice's
  extraction. Run once outside CI on ``bl_diff`` at sf, which builds its column from the
  amplifier's schematic, the patched copy of 8e02a41 gave 60.2 to 82.2 mV over its 64 samples,
  every one below the 90 mV row, so that row catches the slip. The fault keeps its entry on
  ``function_typ`` as a listed miss; the slice's LVS catches it in CI.
- ``input_pair`` on the budget is still not caught. In the fault rerun of the CI run of b7171b8
  the budget's offset sigma rose to 21.0 to 30.0 mV over the corners, and p_fail reached 4.1e-7
  at slow (sample 2) against 1e-6, with the offset sigma at 26.6 to 28.0 mV and the weakest
  median at 153 mV there; the other corners gave 1.2e-10 to 2.7e-16. The smaller pair takes
  charge off the line, so the weakest median, 153 to 242 mV over the corners, stays 5.5 to 8.5
  offset sigmas from zero. A scratch run of the patched copy of 8e02a41 had given the same ten
  figures to every printed digit. The same patch is caught by ``offset_sigma`` (fault
  ``input_pair_offset``: 28.0 to 36.7 mV over the corners in the same CI run).
- In the same CI run, ``kill_phase`` read 10 of 32 bits and ``read_gate_phase`` 0 of 32 in
  their fault reruns of ``walk`` at typ, and ``equalizer_phase`` 32 of 32.

11.11 Crossings and a second seed
---------------------------------

The shortest bench of each changed block ran once on the merged sources of 6b73dbd at the
crossings of the specification's ranges, with ``signoff sim signoff/zapsen.toml BENCH --corner
CORNER --at ... -j 1`` (``signoff/sense_slice.toml`` for ``slice``) and a scratch folder. ``walk``
stands for the control, ``bl_diff`` (4 samples) for the decoder, replica and chain, and
``offset`` (8 paired samples) and ``slice`` for the amplifier.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, 1.08 V, 105 C
     - ff, 1.08 V, 105 C
     - ss, 1.32 V, -40 C
   * - ``walk``
     - 32 of 32 (the row ``function_slow_hot``)
     - 32 of 32, 1.54 to 1.63 ns
     - 32 of 32; also 32 of 32 at ss, 1.32 V, 105 C
   * - ``bl_diff``, weakest of 4
     - 138.1 mV
     - 162.1 mV
     - 184.3 mV
   * - ``offset``, sigma of 8 (stabilized, plain)
     - 5.25, 5.11 mV
     - 5.16, 5.13 mV
     - 4.21, 4.07 mV
   * - ``slice``, resolution and losing output
     - 0.947 ns, 0.025 VDD
     - 0.608 ns, 0.047 VDD
     - 0.508 ns, 0.015 VDD

With ``--seed 7`` on the same sources, ``bl_diff`` gave a weakest of 122.7 mV at sf and 125.0 mV
at slow (64 samples each), and ``offset`` at fast gave 7.91 mV for the stabilized amplifier and
7.79 mV for the plain twin (40 samples, on the sources of e445e5f, whose slice is the merged
one). ``rw`` draws no mismatch, since no row of it has samples, so another seed gives the same run
and was not repeated; its five corners read 128 of 128 bits in the CI run of b7171b8 (1.171 ns
at fast to 2.420 ns at slow).

``make patterns`` on the merged sources of 45184a5 read 768 of 768 bits at typ, with the slowest
read at 1.562 ns, in 1,268, 1,294 and 1,330 s of CPU for the three decks (about 23 minutes side by
side on three cores).

11.12 Bench loads after the slice was shrunk
--------------------------------------------

On reading the change again, ``bl_diff``, ``model_sense`` and ``model_path`` still loaded SAE_RD
with the other amplifiers' output precharge at 1.0 um and PRE_N with the other columns'
precharge at 1.0 and 0.5 um, though their comments say the sizes are the slice's, which are now
0.8 and 0.4 um. The loads now follow the slice. Run again on the mended sources (scratch runs with
``signoff sim ... -j 8``), the weakest differential of 64 samples became 161.9, 125.9, 185.5,
124.2 and 152.9 mV at typ, slow, fast, sf and fs, 0.7 to 1.3 mV below the CI run of b7171b8;
access_failure 1.7e-29 at worst (slow) against 1.3e-29, and the model's agreement 4.0 to 6.7%
against 3.9 to 6.6%. Every row stays met. The README and the datasheet keep the CI figures, which
predate this mend. The model bench's offset sigma now also fails when no device shift moves the
offset, since a deck that ignored its shift would otherwise give a sigma of 0.

The failure budget builds its timing column from ``bl_diff``, so the mend moves the planted input
pair's figures too. Scratch runs of the budget at its ten points on the sources of 424aa90
(``signoff sim signoff/zapsen.toml budget -j 4``, on a clean copy and on one with the input-pair
patch applied and rebuilt) gave access_failure 1.7163e-29 at worst (slow, sample 1), with the spec
table's Worst column naming 6.0456e-53 at typ sample 1, and with the patch 4.6e-7 at worst (slow,
sample 2) against 4.1e-7 in the fault rerun of the CI run of b7171b8, an offset sigma of 21.0 to
30.0 mV, and a weakest median of 152 to 239 mV, 5.5 to 8.4 offset sigmas from zero. The pending
rows carry these figures.
