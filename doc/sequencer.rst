Sequencer (not built yet)
=========================

The sequencer turns each 200 MHz cycle into the macro's control edges. It runs
from clk8, a clock at eight times the macro rate, and issues precharge_b,
wl_en, write_en and sense_en on 625 ps steps. Until it exists, the pattern and
access testbenches launch the same edges from PWL sources through kit buffers
(``benches/stimulus.py``), each reaching its macro pin 0.95 ns after its step
edge at every corner, the delay that the sequencer is allowed at the slow
corner.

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

CLK (200 MHz) and clk8 come from one clock generator with their rising edges
aligned at step 0. CLK reaches the sequencer through a kit delay cell in
hc_sram (clk_d, about 0.13 ns fast and 0.3 ns slow), so that both the RTL in
co-simulation and the routed netlist see its rise at step 1 and never on the
clk8 edge itself. The step register is a 4-bit shift register of clk_d
samples on clk8: with CLK high for four steps and low for four it runs
through the eight Johnson codes locked to CLK, with no feedback and no gate
in its loop, and it is aligned four clk8 edges after any start. The controls
are glitch-free decodes of adjacent step bits, and the sense_step choice is a
static AND-OR after the decodes, so nothing but a decode sits between a flop
and hc_ctlbuf. The input registers (ce, we, addr, din) are clocked by CLK
itself, with no generated clock and no clock-gate cell.

Rules it must keep
------------------

These come from the reviews of the plan (see Design review) and hold
for whatever RTL is written.

* Each control must reach its macro pin within 0.95 ns of its step edge at
  the slow Liberty with 5% derate, clock tree included (RV1).
* Step 0 is found from CLK, and the sequencer bench checks step 0 against
  CLK for a reset release in each of the eight steps and at and around a
  clk8 edge (SR1, RV2).
* Every synchronous input is specified with zero hold after CLK. The SDC
  gives CLK and clk8 as related clocks and the inputs a minimum input delay
  of 0 against CLK, and the routed-netlist benches change the inputs one fast
  flop delay after CLK (SR2).
* rst_n is synchronised into clk8 by two flops, and the controls stay idle
  (precharge on, wl_en, write_en and sense_en off) until one whole CLK period
  after its release (DR5, RV4).
* Clock slew at the flops stays under 80 ps at the slow corner (DR3).
* In co-simulation the d_cosim, adc_bridge and dac_bridge delays are 1 ps,
  dac_bridge's high level is vdd, and a kit buffer follows every bridge output
  (DR10).
