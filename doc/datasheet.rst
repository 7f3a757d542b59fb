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
just after the rising edge (section 3.3). On that edge the control registers WE and CE and raises
ACTIVE, which releases precharge and raises WLON, the enable of every word-line driver and of the
replica's. The selected word line rises and each selected cell discharges one line of its pair. The
replica word line starts the sense-enable chain, so the chain's delay counts from the word line. On
a read, the chain's stage before SAE pulls WLON low, and its last stage, gated by the registered
read (RD) beside the slices, fires the four amplifiers while the word line falls. The chain holds
SAE until ACTIVE clears. The amplifier that sees the higher line raises one of its outputs, which
sets the output latch, and Q follows. SAE_RD clears the access flag, precharge turns on again once
the replica word line is low, and the address latches open again once CLK is low.

A write uses the chain's write tap, which ends WLON one gate later and returns WDONE. The write
driver pulls one line of the selected column to ground through the NMOS half of the mux, the
amplifiers do not fire, and Q holds. The data registers are clocked on writes alone.

The timing of a read is sketched below, with the figures of the typical corner from the model
bench (section 4).

.. code-block:: text

   CLK     ___/~~~~~~~~~~~~~~~~~~~~~~~~~\___________________/~~~~
   A, WE   ==X=== read address ==========X==== next =========X===
   ACTIVE  _______/~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________
   WLON    ________/~~~~~~~~~~~\_________________________________
   WL      __________/~~~~~~~~~~\________________________________
   RWL     __________/~~~~~~~~~~~\_______________________________
   SAE_RD  ___________________/~~~~~~~~~~~~~~\___________________
   BL/BLB  ~~~~~~~~~~~\_ differential _/~~~~~~~~~~ precharge ~~~~
   Q       ==== old =====================X==== new read data ====
              |<0.30>|<-0.31->|<0.23>|<- 0.50 ->|<0.14>|
              CLK to ACTIVE, ACTIVE to RWL, T_SE, resolution, output:
              1.48 ns in the model, 1.56 ns for the slowest Q edge on
              transistors (typ, CI run of b7171b8)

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
wire. The pins' setup and hold times are not characterised. The address latches close one to two
gate delays after CLK rises (OPEN falls one gate after CLK, OPEN_N two), and the data registers are
clocked through a clock gate, so an address or data input that changes with the rising edge of CLK
is taken from the next access: the word is written to or read from the wrong address, or written
with the wrong data. Keep every input stable from half a period before the rising edge of CLK until
CLK falls, as the benches do.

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

The figures below are from the CI run of b7171b8 on 2026-12-26. "Extracted" marks a whole-macro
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
     - 1.562
     - 2.420
     - 1.171
     - 1.929
     - 2.021
   * - Access time of the model's two reads (ns)
     - model
     - none
     - 1.477
     - 2.313
     - 1.095
     - 1.854
     - 1.909
   * - Access time of the same reads on transistors (ns)
     - extracted
     - none
     - 1.562
     - 2.417
     - 1.172
     - 1.929
     - 2.020
   * - Model against transistors (%)
     - model
     - 10
     - 5.4
     - 4.3
     - 6.6
     - 3.9
     - 5.5
   * - Weakest bit-line differential of 64 samples (mV)
     - schematic
     - 90 min
     - 162.9
     - 126.6
     - 186.8
     - 124.9
     - 153.9
   * - Offset sigma, 40 samples (mV)
     - extracted
     - 12
     - 7.18
     - 6.55
     - 9.12
     - 6.19
     - 8.86
   * - Access-failure probability, worse of 2 samples
     - model
     - 1e-6
     - 3.4e-53
     - 1.3e-29
     - 1.6e-68
     - 1.1e-33
     - 1.8e-39
   * - Checkerboard and inverse, bits right of 128
     - extracted
     - 128 min
     - 128
     - 128
     - 128
     - 128
     - 128

Read energy is stated at typ alone and standby leakage at fast alone, as the specification
states them: the costliest read of ``walk`` takes 2.18 pJ at typ (extracted, limit 1.5 pJ,
missed), and the macro draws 3.13 uA with the clock stopped at fast (extracted, limit 10 uA,
stretch limit 3 uA). Checkerboard and its inverse were read back right (128 of 128 bits) at every
corner, and the three test patterns of ``make patterns`` read 768 of 768 bits at typ with the
slowest read at 1.562 ns (design notes, section 11.11). At the crossing of ss, 1.08 V and 105 C
``walk`` read 32 of 32 bits.

4.2 Model
---------

The model (``model/zapsen_model.sv``) holds the control's RTL and sums the stages of the read
path with the bit-line physics. Its parameters are measured at each corner by the model bench and
are listed below (the CI run of b7171b8 on 2026-12-26, times in ns).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - typ
     - slow
     - fast
     - sf
     - fs
   * - CLK to ACTIVE (control)
     - 0.295
     - 0.473
     - 0.211
     - 0.372
     - 0.377
   * - CLK to WLON (control and WLON driver)
     - 0.448
     - 0.716
     - 0.324
     - 0.567
     - 0.575
   * - WLON to word line (decoder)
     - 0.147
     - 0.241
     - 0.108
     - 0.195
     - 0.187
   * - ACTIVE to RWL (WLON driver and replica word line)
     - 0.305
     - 0.490
     - 0.225
     - 0.394
     - 0.392
   * - RWL to SAE_RD (chain, T_SE)
     - 0.235
     - 0.378
     - 0.169
     - 0.298
     - 0.301
   * - RWL to WDONE (write tap)
     - 0.486
     - 0.872
     - 0.331
     - 0.666
     - 0.609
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
     - 34.3
     - 32.7
     - 34.7
     - 33.7
     - 32.3
   * - amplifier resolution at 1 V input
     - 0.443
     - 0.656
     - 0.327
     - 0.532
     - 0.575
   * - regeneration time constant
     - 0.053
     - 0.079
     - 0.059
     - 0.061
     - 0.077
   * - decision to Q (latch and output)
     - 0.144
     - 0.227
     - 0.103
     - 0.181
     - 0.187
   * - offset mean (mV)
     - 0.06
     - 0.06
     - 0.05
     - 0.06
     - 0.05
   * - offset sigma from device shifts (mV)
     - 7.42
     - 6.71
     - 8.56
     - 6.52
     - 9.53

The offset sigma comes from threshold and current-factor shifts of the amplifier's devices on
its schematic at the corner (design notes, section 11.8), and the model draws each bit's offset
from it with a fixed seed. The transistor reads of the agreement runs have no mismatch. The
offset distribution of the extracted slice enters the failure budget (section 5).

4.3 Control logic
-----------------

The control's logic passes its self-checking bench around the model (576 cycles and 1,671 checks,
directed and a seeded random sequence against a reference memory, no failed check) and its reset
test in Icarus (364 checks, no unknown output). Through the kit's stock OpenROAD flow at the kit's
slow and fast Liberty corners with a 5% derate, it routes with no violation, and its worst slacks
are 0.160 ns (setup) and 0.618 ns (hold) at slow and 0.368 ns (setup) and 0.319 ns (hold) at fast
(CI run of b7171b8). The flow takes the kit-cell part of the control (``rtl/ctrl.sv``); the
address latches and line drivers are transistor cells outside it. The transistor benches simulate
Yosys's own mapping of the same RTL, not the flow's netlist.

5. Read margin
==============

A read fails when an amplifier's offset exceeds the bit-line differential of the weakest cell
that it reads. The weakest of 64 seeded bitcell samples, read in both polarities through the
decoder, replica and chain (``bl_diff``, schematic), is shown below with the macro's
access-failure probability from the failure budget (model) at each corner.

.. image:: read_margin.png
   :width: 640

The budget (``scripts/budget.tcl``) draws its own samples in three decks. The first holds 256
bitcells read in both polarities, the circuit of ``bl_diff`` for one timing read of a stored 1,
and a column for C_BL; the second holds the same devices in the same order, so that they draw the
same mismatch, and reads the timing cell's own current at the cells' bias; the third holds 40
extracted slices bisected side by side on the bit-line differential behind a lumped line each (6
steps over plus or minus 128 mV), on a seed of their own. The budget fits the cell current of
each polarity and takes each cell's differential as the timing read's differential at the
amplifier's input when SAE_RD fires, scaled by the cell's current over the timing cell's, so that
the timing cell's own draw leaves the figure. It then takes the order-statistics bound on the
weakest differential over the 64 cells of a mux group, integrates it against the offset
distribution with its measured mean, and combines the four groups. Each corner runs two samples,
and the worse is shown. In the CI run of b7171b8 the weakest median differential at slow is 129
mV against an offset sigma of 6.3 mV, the cell spread is 6.6 to 6.8% of the mean, and the macro
failure is 1.3e-29. The two samples' mean differentials differ by 0.2 to 2.5% at each corner,
while their timing reads differ by 10 to 16%.

The estimate I_cell x T_SE / C_BL at the line is 1.2 to 1.3 times the timing read's differential
(``line_ratio`` 0.75 to 0.83 over the corners and samples), because the word line's rise, the fall
of the cell current with the line and the mux all take their share. The planted fault of an input
pair at 0.6/0.13 um (offset sigma 21.0 to 30.0 mV) is not caught: the smaller pair takes charge
off the line, the differential rises with it, and the weakest median stays 5.5 to 8.5 offset
sigmas from zero, for 4.1e-7 at worst (slow, sample 2; fault rerun of the CI run of b7171b8). The
offset row catches the same patch (fault ``input_pair_offset``, with an offset sigma of 28.0 to 36.7 mV over the corners in the fault rerun of the CI run of
b7171b8).

The offset of the stabilized amplifier and of its plain twin, both extracted from the drawing, is
shown below for the 40 seeded samples at typ. Its sigma is 6.19 to 9.12 mV over the corners, against
the 12 mV limit (CI run of b7171b8).

.. image:: offset_histogram.png
   :width: 640

6. Stabilizers
==============

Each offset sample runs twice on one seed, with the stabilized slice and with its plain twin, whose
stabilizers keep their place and junctions but have their gates on VDD. The ratio of the two sigmas
and its jackknife scatter over the 40 pairs are listed below (the CI run of b7171b8 on 2026-12-26).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stabilized sigma (mV)
     - Plain sigma (mV)
     - Ratio
     - Scatter
   * - typ
     - 7.18
     - 7.05
     - 1.018
     - 0.004
   * - slow
     - 6.55
     - 6.35
     - 1.032
     - 0.004
   * - fast
     - 9.12
     - 9.01
     - 1.013
     - 0.006
   * - sf
     - 6.19
     - 6.04
     - 1.024
     - 0.003
   * - fs
     - 8.86
     - 8.58
     - 1.033
     - 0.005

The stretch limit asks for a ratio of 0.7 or less. A 1.0/0.13 um stabilizer carries 22.8 pA at
Vsg = 0 and 1.04 nA at 150 mV (tt, 27 C), against hundreds of microamperes of current difference in
the input pair at the same input, so its leakage changes the offset by far less than the 1 to 3%
seen. The twins differ also in the stabilizers' gate and junction coupling between the lines,
which is the likely cause of ratios above 1 (design notes, section 8.4). The stretch row is not
met.

7. Read waveforms
=================

The read of a 1 on bit 0 of the whole macro at typ and at slow is shown below, from the model
bench's transistor read (the CI run of b7171b8 on 2026-12-26, extracted slice). SBL and SBLB are the
amplifier's inputs behind the mux. The word line falls as the amplifiers fire, so the lines stop
moving apart soon after SAE_RD rises, but both go on falling, by about 0.4 V at typ, while the
amplifier's input pair draws its channel charge from them through the open mux, until ACTIVE
clears and the precharge restores them.

.. image:: read_waves.png
   :width: 720

8. Layout
=========

The sense slice is drawn in Magic by ``layout/sense_slice.tcl``: four precharge stages, the
4:1 mux, the amplifier and its output inverters, four bitcell pitches (10.4 um) wide. The input
pair and the stabilizers each form a common-centroid group with dummies at the row ends. Its area
is 343.2 um2. DRC and LVS are clean for the slice and its plain twin, and every whole-macro bench
runs its extraction (capacitance only).

.. image:: sense_slice.png
   :width: 480

9. Pending
==========

The items below are not met, and stand in ``signoff/pending`` with their reasons.

- Read energy: 2.18 pJ at typ against 1.5 pJ (CI run of b7171b8), from 3.22 pJ, after three
  recorded attempts at its causes. The four amplifiers take 0.67 pJ, held by the offset, so the
  read would stay near 1.8 pJ with every other part at its budget (design notes, section 11.6).
- Planted faults not caught: the amplifier's input equalizer on SAE (``equalizer_phase``) is
  caught by the slice's LVS and by ``bl_diff`` at sf outside CI, but not by the macro, which runs
  the drawn slice; and the input pair at minimum size (``input_pair``) is not caught by the
  failure budget, whose weakest median differential stays 5.5 to 8.5 offset sigmas from zero with
  the smaller pair (4.1e-7 at worst, fault rerun of the CI run of b7171b8; 5.5 to 8.4 sigmas and
  4.6e-7 in a scratch run with the bench loads of design notes, section 11.12). The offset row
  catches the same patch (``input_pair_offset``).
- Stretch rows: standby leakage 3.13 uA at fast against 3 uA, and the stabilized-to-plain offset
  ratio 1.013 to 1.033 against 0.7 (CI run of b7171b8).
