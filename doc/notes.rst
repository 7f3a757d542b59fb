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

2. Control
==========

2.1 Late read selects
---------------------

Yosys merged ``act_d`` into complex gates, so RSEL_N fell 180 ps after WLEN at typical (300 ps at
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
