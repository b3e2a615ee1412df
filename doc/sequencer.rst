Sequencer
=========

The sequencer (``rtl/hc_sequencer.sv``) turns each 200 MHz cycle into the
macro's control edges. It runs from clk8, a clock at eight times the macro
rate, and issues precharge_b, wl_en, write_en and sense_en on 625 ps steps.
CLK (200 MHz) and clk8 come from one clock generator with their rising edges
aligned at step 0.

Step table
----------

k is the sense step, 2 + sense_step[1:0]. The default pins (00) give k = 2.

=====  ==========  ==========================================  ====================================
Step   Start (ns)  Read                                        Write
=====  ==========  ==========================================  ====================================
0      0.000       inputs captured, precharge off              inputs captured, precharge off
1      0.625       wl_en on                                    wl_en and write_en on
k      1.25 + ...  sense_en on, wl_en off
k + 1              precharge on
4      2.500                                                   wl_en off
5      3.125                                                   write_en off, precharge on
7      4.375       sense_en off
=====  ==========  ==========================================  ====================================

=========  ============  ===========  ==============
sense_step sense_en on   wl_en off    precharge on
=========  ============  ===========  ==============
00         step 2        step 2       step 3
01         step 3        step 3       step 4
10         step 4        step 4       step 5
11         step 5        step 5       step 6
=========  ============  ===========  ==============

write_en comes on at step 1 with the wordline, not at step 0. A write term
that included step 0 would depend on we_q, which changes on the same CLK edge
as the step register, so a read after a write could see a short write_en
pulse while the bitlines float. The write driver still has three steps with
the wordline up.

Ports
-----

===============  ======  =======================================================
Port             Dir     Function
===============  ======  =======================================================
clk              in      CLK, 200 MHz. Clocks the input registers
clk8             in      1.6 GHz step clock
clk_d            in      CLK through the kit delay cell in hc_sram
rst_n            in      asynchronous reset, active low
ce, we           in      command: idle, read or write, captured at CLK's rise
addr[4:0]        in      word address; addr[0] is the column bit
din[7:0]         in      write data
sense_step[1:0]  in      static sense step setting
addr_q, din_q    out     registered address and data, to the decoder and drivers
precharge_b      out     low while precharging
wl_en            out     wordline enable, to hc_rowdec
write_en         out     write driver enable
sense_en         out     sense amplifier and output latch enable
===============  ======  =======================================================

Structure
---------

The step register is four flops on clk8 (s1 to s4). s1 samples clk_d and the
others shift, so with CLK high for four steps and low for four the register
walks the eight Johnson codes (0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001
for steps 0 to 7) locked to CLK, with no feedback and no gate in its loop. It
is aligned four clk8 edges after any start.

clk_d is CLK through a kit delay cell in hc_sram, outside the synthesised
block. Sampled right on a clk8 edge, CLK's rise could be seen at step 0 or
at step 1 by chance, and the RTL in co-simulation and the routed netlist could
run a whole step apart. With the delay, both see it at step 1. The SDC gives
clk_d that input delay, so the flow holds the sampling edge in place.

Every control is a two-input decode of step bits (a range of steps such as
1 to 3 is s1 AND NOT s4), so exactly one of its inputs changes at each clk8
edge and it cannot glitch. The sense_step choice is a static AND-OR of those
decodes, and the command qualifier (ce_q, we_q and running) gates the result.
Nothing but these gates sits between a flop and hc_ctlbuf.

The input registers (ce, we, addr, din) are clocked by CLK itself, so the
processor sees an ordinary synchronous memory: setup before CLK and zero hold
after it. The SDC gives the inputs a minimum input delay of 0 against CLK,
and the macro benches change every input 100 ps after CLK's rise.

Reset
-----

rst_n is synchronised into clk8 by two flops. While the synchronised reset is
low the step register holds 0000 (CLK low, so no false step 7 appears after
release), the input registers hold 0 and the controls are idle: precharge on,
wl_en, write_en and sense_en off. After release, a flop on CLK sets at the
first CLK rise and a second at the next, and commands are taken only from
that second rise. The controls therefore stay idle for one whole CLK period
after rst_n rises.

Where rst_n rises in steps 0 to 5 of a CLK period, the first command is taken
at the second CLK rise after it. Where it rises in step 6 or 7, the
synchroniser releases on or after the next step 0 and the first command is
taken at the third rise. A command issued at the third CLK rise after rst_n
rises is always taken, and one issued earlier is either taken whole or
ignored whole, never in part.

Verification
------------

``benches/sequencer_tb.sv`` is a self-checking Icarus testbench around the
RTL with a reference model of the step table. It covers every sense_step
setting with reads, writes and idle cycles, reset released in each of the
eight steps and at and around a clk8 edge, clk_d delays across its window,
inputs changed 60 ps after CLK, and the reset test, which counts unknown
outputs. The flow script (``flow/sequencer_flow.py``) takes the RTL through
the kit's stock OpenROAD flow and times the routed design at the slow and
fast Liberty with a 5% derate. The pattern bench co-simulates the RTL through
d_cosim, and the access and power benches run the routed netlist as kit cells
at transistor level. ``benches/check_steps.py`` reads both sets of run
folders and checks that every control comes at its step in both views.
