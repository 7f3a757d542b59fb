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

The cycle is self-timed from the rising clock edge. A replica word line, loaded like a word line,
starts an inverter chain loaded like a bit-line, and the chain's last stage fires the amplifiers
(SAE_RD) when the bit-line differential is about 120 mV or more for the weakest cell. The same edge
ends the word line. The output latches hold Q until the next read.

The macro contains five blocks:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Contents
   * - Bitcell
     - 6T cell at logic rules, pull-down 0.30/0.13 um, access 0.20/0.13 um, pull-up 0.15/0.13 um
   * - Row decoder
     - two 2-to-4 predecoders with enable, 16 NAND word-line drivers, the word-line kill on SAE
   * - Precharge
     - two precharge PMOS and one equalizer PMOS on every bit-line pair
   * - Column mux and write driver
     - PMOS read half and NMOS write half of the 4:1 mux, one write driver a bit
   * - Sense amplifier
     - stabilized current-latch amplifier, replica word line, sense-enable chain, output latch
   * - Control
     - ``rtl/ctrl.sv``, synthesised to kit standard cells and simulated as transistors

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

On the rising edge of CLK the control registers A, WE and CE and sets its access flag. The flag
releases precharge, enables the row decoder and starts the replica word line. The selected word
line rises and each selected cell discharges one line of its pair. The replica word line starts
the sense-enable chain, so the chain's delay counts from the word line. On a read, the chain's
last stage, gated by the registered read (RD) beside the slices, fires the four amplifiers, and
the same edge ends the word line through the kill gate beside the decoder. The amplifier that
sees the higher line raises one of its outputs, which sets the output latch, and Q follows.
SAE_RD clears the access flag, and precharge turns on again once the replica word line is low.

A write uses the chain's longer tap (WDONE). The write driver pulls one line of the selected
column to ground through the NMOS half of the mux, the amplifiers do not fire, and Q holds. The
data registers are clocked on writes alone.

The timing of a read is sketched below, with the figures of the typical corner from the model
bench (section 4).

.. code-block:: text

   CLK     ___/~~~~~~~~~~~~~~~~~~~~~~~~~\___________________/~~~~
   A, WE   ==X=== read address ==========X==== next =========X===
   WLEN    ________/~~~~~~~~~~~~\________________________________
   WL      __________/~~~~~~~\___________________________________
   RWL     __________/~~~~~~~~~~~~~~~~~~~~~~\____________________
   SAE_RD  ________________/~~~~~~~~~~~~~~~~~~~~~~~\_____________
   BL/BLB  ~~~~~~~~~~~\____ differential ____/~~~ precharge ~~~~~
   Q       ==== old =====================X==== new read data ====
              |<- 0.57 ->|<0.21>|
              |<-- 0.60 -->|<0.19>|<0.26>|<- 0.50 ->|<0.14>|
              CLK to RWLEN, replica, T_SE, resolution, output: 1.78 ns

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
