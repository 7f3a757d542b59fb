.. ------------------------------------------------------------------
.. datasheet.rst  Zapsen 64x4 SRAM macro datasheet
.. ------------------------------------------------------------------

===================================
Zapsen 64 x 4 SRAM macro, datasheet
===================================

1. Design
=========

Zapsen is a synchronous single-port SRAM of 64 words by 4 bits on IHP SG13G2, built from sg13_lv
devices for supplies of 1.08 to 1.32 V and temperatures of -40 to 105 C. The array holds 16 rows
of 16 six-transistor cells. Each data bit owns four adjacent columns and one sense slice, in which
a 4:1 column mux selects the column to be read or written.

Each slice is read by a current-latch sense amplifier that carries two sg13_lv PMOS stabilizers in
the PMOS-BB form of "Leakage Current Based Stabilization Scheme for Robust Sense-Amplifier Design
for Yield Enhancement in Nano-scale SRAM" (Mukhopadhyay, Raychowdhury, Mahmoodi, Roy), Section 3.2.
The stabilizer on the left has its gate on BL, its source on BLB and its drain on the drain of
input device N1, and the right one is its mirror image.

The cycle is self-timed from the rising clock edge. A replica word line, driven like a word line
from the word lines' own enable (WLON), starts an inverter chain loaded like a bit-line, and the
chain's last stage fires the amplifiers (SAE_RD) when the bit-line differential is about 120 mV
or more for the weakest cell. The chain's stage before SAE pulls WLON low, so the word line is
falling as the amplifiers fire. The output latches hold Q until the next read.

The macro contains five blocks:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Contents
   * - Bitcell
     - 6T cell at logic rules, pull-down 0.30/0.13 um, access 0.20/0.13 um, pull-up 0.15/0.13 um
   * - Row decoder
     - two static 2-to-4 predecoders, 16 NAND3 word-line drivers, and the WLON driver that starts
       and ends every word line
   * - Precharge
     - two precharge PMOS and one equalizer PMOS on every bit-line pair
   * - Column mux and write driver
     - PMOS read half and NMOS write half of the 4:1 mux, one write driver a bit
   * - Sense amplifier
     - stabilized current-latch amplifier, replica word line, sense-enable chain, output latch
   * - Control
     - six transistor address latches and transistor drivers for ACTIVE, PRE_N, RD and the read
       selects; the access flag, write mode, write selects and write data in ``rtl/ctrl.sv``,
       synthesised to kit standard cells and simulated as transistors

The sense slice (four precharge stages, the mux, the amplifier and its output inverters) is drawn
in Magic and extracted. Every whole-macro bench runs its extraction, and the rest of the macro
runs on its schematics with estimated wire loads.

2. Pins
=======

The pins are listed below. Inputs are sampled on the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock, an access starts on the rising edge
   * - CE
     - in
     - access enable, low leaves the macro idle with precharge on
   * - WE
     - in
     - write when high, read when low
   * - A[5:0]
     - in
     - address, A[5:2] row, A[1:0] mux position
   * - D[3:0]
     - in
     - write data
   * - Q[3:0]
     - out
     - read data, held until the next read
   * - RST_N
     - in
     - asynchronous reset of the control, low at power-up
   * - VDD, VSS
     - supply
     - single supply

Word w is stored in row w[5:2], and bit b sits in column 4b + w[1:0].

3. Operation
============

3.1 Read and write cycles
-------------------------

The address is held in latches that are open while CLK is low and no access runs, and that close
on the rising edge. On that edge the control registers WE and CE and raises ACTIVE, which releases
precharge and raises WLON, the enable of every word-line driver and of the replica's. The
selected word line rises and each selected cell discharges one line of its pair. The replica word
line starts the sense-enable chain, so the chain's delay counts from the word line. On a read, the
chain's stage before SAE pulls WLON low, and its last stage, gated by the registered read (RD)
beside the slices, fires the four amplifiers while the word line falls. The chain holds SAE
until ACTIVE clears. The amplifier that sees the higher line raises one of its outputs, which sets
the output latch, and Q follows. SAE_RD clears the access flag, precharge turns on again once the
replica word line is low, and the address latches open again once CLK is low.

A write uses the chain's write tap, which ends WLON one gate later and returns WDONE. The write
driver pulls one line of the selected column to ground through the NMOS half of the mux, the
amplifiers do not fire, and Q holds. The data registers are clocked on writes alone.

The timing of a read is sketched below, with the figures of the typical corner from the model
bench (section 4).

.. code-block:: text

   CLK     ___/~~~~~~~~~~~~~~~~~~~~~~~~~\___________________/~~~~
   A, WE   ==X=== read address ==========X==== next =========X===
   WLON    ________/~~~~~~~~~~\__________________________________
   WL      __________/~~~~~~~\___________________________________
   RWL     __________/~~~~~~~~~~~~~~~~~~~~~~\____________________
   SAE_RD  ________________/~~~~~~~~~~~~~~~~~~~~~~~\_____________
   BL/BLB  ~~~~~~~~~~~\____ differential ____/~~~ precharge ~~~~~
   Q       ==== old =====================X==== new read data ====
              |<- 0.57 ->|<0.21>|
              |<-- 0.60 -->|<0.19>|<0.26>|<- 0.50 ->|<0.14>|
              CLK to RWLEN, replica, T_SE, resolution, output: 1.69 ns in the
              model, 1.78 ns for the slowest Q edge on transistors

3.2 Idle, reset and power-up
----------------------------

With CE low the access flag stays clear, precharge stays on and no word line rises. Q holds its
last read. With RST_N low the control's registers are cleared, precharge is on and no word line
rises, so RST_N must be low while the supply comes up. The cells and output latches power up in
any state, and a word must be written before it is read.

3.3 Timing
----------

The benches clock the macro at 5 ns (200 MHz, 50% duty). Inputs change half a period before the
rising edge through kit buffers with 50 ps edges, and each Q drives a kit buffer and 10 fF of
wire. Setup and hold times of the pins are those of the control's registers and are not
characterised separately.

4. Electrical characteristics
=============================

4.1 Results by corner
---------------------

The corners are listed below. Slow is cold for headroom, fast is hot for leakage, and sf and fs
stress the write and the read stability of the cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - typ
     - tt
     - 1.20
     - 27
     - typ
   * - slow
     - ss
     - 1.08
     - -40
     - wcs
   * - fast
     - ff
     - 1.32
     - 105
     - bcs
   * - sf
     - sf
     - 1.08
     - -40
     - typ
   * - fs
     - fs
     - 1.08
     - 105
     - typ

The figures below are from the CI run of ba5d3c9 on 2026-12-25. "Extracted" marks a whole-macro
run with the drawn slice's extraction and the rest of the macro on its schematics, "schematic" a
run of leaf schematics, and "model" the real-number model with parameters from transistor runs at
the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9 9

   * - Figure
     - Source
     - Limit
     - typ
     - slow
     - fast
     - sf
     - fs
   * - Access time, clock to Q, slowest read of ``rw`` (ns)
     - extracted
     - 3.5
     - 1.781
     - 2.791
     - 1.319
     - 2.224
     - 2.309
   * - Access time of the model's two reads (ns)
     - model
     - none
     - 1.684
     - 2.663
     - 1.233
     - 2.118
     - 2.172
   * - Access time of the same reads on transistors (ns)
     - extracted
     - none
     - 1.778
     - 2.793
     - 1.322
     - 2.219
     - 2.310
   * - Model against transistors (%)
     - model
     - 10
     - 5.3
     - 4.7
     - 6.7
     - 4.5
     - 6.0
   * - Weakest bit-line differential of 64 samples (mV)
     - schematic
     - 90 min
     - 166.2
     - 126.1
     - 199.5
     - 125.0
     - 155.4
   * - Offset sigma, 40 samples (mV)
     - extracted
     - 12
     - 6.38
     - 6.17
     - 7.37
     - 5.58
     - 7.36
   * - Access-failure probability, worse of 2 samples
     - model
     - 1e-6
     - 1.0e-58
     - 7.0e-30
     - 1.3e-89
     - 9.0e-35
     - 3.6e-50
   * - Checkerboard and inverse, bits right of 128
     - extracted
     - 128 min
     - 128
     - 128
     - 128
     - 128
     - 128

Read energy is stated at typ alone and standby leakage at fast alone, as the specification
states them: the costliest read of ``walk`` takes 3.22 pJ at typ (extracted, limit 1.5 pJ,
missed), and the macro draws 3.65 uA with the clock stopped at fast (extracted, limit 10 uA,
stretch limit 3 uA). Checkerboard and its inverse were read back right (128 of 128 bits) at every
corner, and the three test patterns of ``make patterns`` read 768 of 768 bits at typ with the
slowest read at 1.779 ns (design notes, section 7.11). At the crossing of ss, 1.08 V and 105 C
``walk`` read 32 of 32 bits.

4.2 Model
---------

The model (``model/zapsen_model.sv``) holds the control's RTL and sums the stages of the read
path with the bit-line physics. Its parameters are measured at each corner by the model bench and
are listed below (the CI run of ba5d3c9 on 2026-12-25, times in ns).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - typ
     - slow
     - fast
     - sf
     - fs
   * - CLK to RWLEN (control netlist)
     - 0.597
     - 0.955
     - 0.433
     - 0.763
     - 0.762
   * - CLK to WLEN (control netlist)
     - 0.567
     - 0.913
     - 0.406
     - 0.718
     - 0.732
   * - WLEN to word line (decoder)
     - 0.208
     - 0.353
     - 0.140
     - 0.276
     - 0.261
   * - RWLEN to RWL (replica word line)
     - 0.186
     - 0.303
     - 0.131
     - 0.238
     - 0.238
   * - RWL to SAE_RD (chain, T_SE)
     - 0.260
     - 0.422
     - 0.184
     - 0.324
     - 0.335
   * - RWL to WDONE (write tap)
     - 0.571
     - 1.010
     - 0.385
     - 0.761
     - 0.715
   * - cell read current, holding 0 (uA)
     - 53.7
     - 29.0
     - 76.2
     - 33.3
     - 40.8
   * - cell read current, holding 1 (uA)
     - 53.7
     - 29.0
     - 76.2
     - 33.3
     - 40.8
   * - C_BL, selected line with mux and amplifier (fF)
     - 35.1
     - 33.6
     - 35.6
     - 34.6
     - 33.2
   * - amplifier resolution at 1 V input
     - 0.451
     - 0.673
     - 0.339
     - 0.542
     - 0.588
   * - regeneration time constant
     - 0.054
     - 0.078
     - 0.055
     - 0.062
     - 0.076
   * - decision to Q (latch and output)
     - 0.142
     - 0.230
     - 0.100
     - 0.181
     - 0.184

Offsets are not drawn in the agreement runs, whose transistor reads have no mismatch either. The
offset distribution enters the failure budget (section 5).

4.3 Control logic
-----------------

The control passes its self-checking bench around the model (576 cycles, directed and a seeded
random sequence against a reference memory, no failed check) and its reset test in Icarus (no
unknown output). Through the kit's stock OpenROAD flow at the kit's slow and fast Liberty corners
with a 5% derate, it routes with no violation, and its worst slacks are 0.123 ns (setup) and 0.248
ns (hold) at slow and 0.346 ns (setup) and 0.101 ns (hold) at fast. The transistor benches simulate
Yosys's own mapping of the same RTL, not the flow's netlist.

5. Read margin
==============

A read fails when an amplifier's offset exceeds the bit-line differential of the weakest cell
that it reads. The weakest of 64 seeded bitcell samples, read in both polarities through the
decoder, replica and chain (``bl_diff``, schematic), is shown below with the macro's
access-failure probability from the failure budget (model) at each corner.

.. image:: read_margin.png
   :width: 640

The budget (``scripts/budget.tcl``) draws its own samples in one deck: 256 bitcells read in both
polarities, 40 extracted slices bisected side by side on the bit-line differential behind a lumped
line each (6 steps over plus or minus 128 mV), the circuit of ``bl_diff`` for one timing read of a
stored 1, and a column for C_BL. It fits the cell current of each polarity and takes each cell's
differential as the timing read's differential at the amplifier's input when SAE_RD fires, scaled by
the cell's current over the mean. It then takes the order-statistics bound on the weakest
differential over the 64 cells of a mux group, integrates it against the offset distribution with
its measured mean, and combines the four groups. Each corner runs two samples, and the worse is
shown. In the CI run of ba5d3c9 the weakest median differential at slow is 122 mV against an offset
sigma of 6.5 mV, and the macro failure is 7.0e-30.

In the same run the plan's I_cell x T_SE / C_BL at the line is 1.3 to 1.5 times the timing read's
differential (``line_ratio`` 0.66 to 0.77 over the corners and samples), because the word line's
rise, the fall of the cell current with the line and the mux all take their share. The timing cell
is one draw, so each sample's figure carries its spread: the two samples' timing reads differ by 10
to 16% at every corner. The planted fault of an input pair at 0.6/0.13 um (offset sigma 20 to 27 mV)
is not caught: the smaller pair takes 7 to 8 fF off the line, the differential rises with it, and
the weakest median stays 5.8 to 11 offset sigmas from zero, for 1.9e-7 at worst (slow; fault rerun
of the same CI run; design notes, sections 10.6 and 10.7). The offset row catches the same patch,
with an offset sigma of 27.9 to 35.0 mV over the corners (fault rerun of the CI run of aff540a;
design notes, section 10.10).

The offset of the stabilized amplifier and of its plain twin, both extracted from the drawing, is
shown below for the 40 seeded samples at typ. Its sigma is 5.58 to 7.37 mV over the corners, against
the 12 mV limit.

.. image:: offset_histogram.png
   :width: 640

6. Stabilizers
==============

Each offset sample runs twice on one seed, with the stabilized slice and with its plain twin, whose
stabilizers keep their place and junctions but have their gates on VDD. The ratio of the two sigmas
and its jackknife scatter over the 40 pairs are listed below (the CI run of ba5d3c9 on 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stabilized sigma (mV)
     - Plain sigma (mV)
     - Ratio
     - Scatter
   * - typ
     - 6.38
     - 6.28
     - 1.016
     - 0.005
   * - slow
     - 6.17
     - 6.03
     - 1.023
     - 0.003
   * - fast
     - 7.37
     - 7.31
     - 1.009
     - 0.005
   * - sf
     - 5.58
     - 5.49
     - 1.017
     - 0.007
   * - fs
     - 7.36
     - 7.17
     - 1.027
     - 0.005

The stretch limit asks for a ratio of 0.7 or less. The stabilizers' subthreshold current adds at
most about 0.6 uS per um of differential conductance against about 0.5 mS for the input pair, so
they change the offset by about 2% in this process, and the stretch row is not met.

7. Read waveforms
=================

The read of a 1 on bit 0 of the whole macro at typ and at slow is shown below, from the model
bench's transistor read (the CI run of ba5d3c9 on 2026-12-25, extracted slice). SBL and SBLB are the
amplifier's inputs behind the mux. After firing, the amplifier's input pair draws its channel charge
from the lines through the open mux until the read select rises.

.. image:: read_waves.png
   :width: 720

8. Layout
=========

The sense slice is drawn in Magic by ``layout/sense_slice.tcl``: four precharge stages, the
4:1 mux, the amplifier and its output inverters, four bitcell pitches (10.4 um) wide. The input
pair and the stabilizers each form a common-centroid group with dummies at the row ends. Its area
is 360.88 um2. DRC and LVS are clean for the slice and its plain twin, and every whole-macro bench
runs its extraction (capacitance only).

.. image:: sense_slice.png
   :width: 480

9. Pending
==========

The items below are not met, and stand in ``signoff/pending`` with their reasons.

- Read energy: 3.22 pJ at typ against 1.5 pJ. Control, decoder, replica and chain alone take
  1.95 pJ (design notes, section 8.6). No attempt aimed at the energy alone is recorded yet.
- Planted faults not caught: the word-line kill on RWL (``kill_phase``) and the amplifier's
  input equalizer on SAE (``equalizer_phase``, caught by the slice's LVS but not by the macro,
  which runs the drawn slice) cost margin and not function, and the input pair at minimum size
  (``input_pair``) is not caught by the failure budget, whose weakest differential stays 5.8 to 11
  offset sigmas from zero with the smaller pair. The offset row catches the same patch
  (``input_pair_offset``, 27.9 to 35.0 mV in the fault rerun of the CI run of aff540a).
- Stretch rows: standby leakage 3.65 uA at fast against 3 uA, and the stabilized-to-plain offset
  ratio 1.009 to 1.027 against 0.7.
