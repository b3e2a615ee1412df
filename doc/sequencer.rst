Sequencer (not built yet)
=========================

The sequencer turns each 200 MHz cycle into the macro's control edges. It runs
from clk8, a clock at eight times the macro rate, and issues precharge_b,
wl_en, write_en and sense_en on 625 ps steps. Until it exists, the pattern and
access testbenches launch the same edges from PWL sources through kit buffers
(``benches/stimulus.py``), about 0.65 ns after each step edge.

Step table
----------

=====  ==========  ==========================================  ====================================
Step   Start (ns)  Read                                        Write
=====  ==========  ==========================================  ====================================
0      0.000       inputs captured, precharge off              inputs captured, precharge off,
                                                               write_en on
1      0.625       wl_en on                                    wl_en on
2      1.250       sense_en on (default setting), wl_en off
3      1.875       precharge on
4      2.500                                                   wl_en off
5      3.125                                                   write_en off, precharge on
7      4.375       sense_en off
=====  ==========  ==========================================  ====================================

sense_step[1:0] moves sense_en, and wl_en off with it, to step 2, 3, 4 or 5,
and precharge follows one step later.

Structure
---------

The counter is a 4-bit Johnson counter on clk8 whose feedback comes from a
flop's inverted output, so no gate sits between clk8 flops. The outputs are
glitch-free decodes of adjacent counter bits, and the sense_step choice is a
mux after the flops on static pins. The input registers are clocked by the
counter bit that rises at step 0, a 200 MHz generated clock, because the kit's
clock-gate cells are not used.

Rules it must keep
------------------

These come from the reviews of the plan (``doc/design_review.rst``) and hold
for whatever RTL is written.

* Step 0 must be found from CLK itself. CLK is brought in as a data input that
  clk8 samples one step after each CLK edge, and the counter is started from
  the detected rise. A reset release in any of the eight steps must then give
  the same alignment, and the sequencer bench checks step 0 against CLK for a
  release in each step (SR1).
* Every synchronous input (ce, we, addr, din) is specified with zero hold
  after CLK. The SDC constrains it as a minimum input delay against the
  generated capture clock, and the routed-netlist benches change the inputs one
  fast flop delay after CLK (SR2).
* rst_n is synchronised into clk8 by two flops, and the counter corrects
  itself from any state (DR5).
* Clock slew at the flops stays under 80 ps at the slow corner (DR3).
* In co-simulation the d_cosim, adc_bridge and dac_bridge delays are 1 ps,
  dac_bridge's high level is vdd, and a kit buffer follows every bridge output
  (DR10).
