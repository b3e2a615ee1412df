Design failures
===============

Each failure met while building the macro, with its cause and its fix.

Pattern testbench far over its CPU budget
-----------------------------------------

What failed: a first transient of the bare schematic array (256 cells and the
precharge row) with a 5 ps print step ran 50 ns in 4 min 45 s single-threaded. At that
rate the 240 ns pattern would have taken over 20 minutes, against the
12-minute budget.

Cause: ngspice takes the print step as its largest time step, so a 5 ps step
forced some 10,000 solution points for 50 ns, most of them where nothing moves.

Fix: the macro benches use a 50 ps (pattern) or 20 ps (access, power) print
step and leave the step near edges to ngspice's own truncation-error control.
The whole typical pattern run then takes about 10 minutes.

Output latches metastable in standby
------------------------------------

What failed: the first leakage run (``signoff sim`` of the leakage bench on the
schematic) read 188 nA per bit at sf, far above every other corner.

Cause: nothing sets hc_outlatch before the first read, and its two NAND gates
are symmetric, so the operating point put both latch nodes at about 0.55 V.
Each of the eight latches then drew about 12 uA until it fell one way some
2.5 ns later.

Fix: every stimulus sets the output latches to 0 by .ic, as it sets the cells
(``benches/stimulus.py``). In silicon the latch falls one way at power-up, and
the leakage row is about a written macro.

Sense setting misread at the slow corner
----------------------------------------

What failed: the access bench reported sense_step 3 at ss although the
stimulus launched sense_en at step 2.

Cause: the setting was worked out from sense_en inside the macro, which at ss
arrives more than half a step after its launch through the kit buffer and
hc_ctlbuf.

Fix: the setting is read from the bench source, ahead of the buffers.

Planted open tail reported as an error, not a failure
-----------------------------------------------------

What failed: with the sense amplifier's tail cut, the access post script
stopped with an error on the wrong read data, so read_access had no value and
the planted fault did not count as caught.

Cause: a read that returns no data or wrong data was treated as a measurement
that could not be made, rather than as a read that failed.

Fix: the post script logs each such read and reports read_access_ns as one
whole cycle (5 ns), which fails every limit. A garbled or missing vector file
is still an error.
