Sequencer
=========

The sequencer (``rtl/hc_sequencer.sv``) turns each 200 MHz cycle into the
macro's control edges. It runs from clk8, a clock at eight times the macro
rate, and issues precharge_b, wl_en, write_en and sense_en on 625 ps steps.
CLK (200 MHz) and clk8 come from one clock generator with their rising edges
aligned at step 0, within the skew that the datasheet gives under Timing. It
sits on a rail that is switched off in sleep, so the reset synchroniser and
the sleep register are a block of their own, hc_sleepctl
(``rtl/hc_sleepctl.sv``), on the kept supply.

Step table
----------

k is the sense step, 2 + sense_step[1:0]. The default pins (00) give k = 2.

=====  ==========  ==========================================  ====================================
Step   Start (ns)  Read                                        Write
=====  ==========  ==========================================  ====================================
0      0.000       inputs captured                             inputs captured
1      0.625       precharge off, wl_en on                     precharge off, write_en on
2      1.250                                                   wl_en on
k      1.25 + ...  sense_en on, wl_en off
k + 1              precharge on
4      2.500                                                   wl_en off
5      3.125                                                   write_en off, precharge on
7      4.375       sense_en off
=====  ==========  ==========================================  ====================================

==========  ============  ===========  ==============
sense_step  sense_en on   wl_en off    precharge on
==========  ============  ===========  ==============
00          step 2        step 2       step 3
01          step 3        step 3       step 4
10          step 4        step 4       step 5
11          step 5        step 5       step 6
==========  ============  ===========  ==============

No control is active at step 0. Precharge is released at step 1 together
with a read's wordline, and the row decoder's two extra gates keep the
release ahead of the wordline's rise (at ss, -20 C the far wordline rises
about 0.45 ns after precharge_b reaches its pin, in the access run). A write
turns its driver on at step 1 but its wordline only at step 2, so the driver
has a whole step to pull one bitline down once precharge lets go. With the
wordline at step 1 as well, the cell of the writedelay bench (one cell and 9
fF on its wordline) flipped 287 ps after its wordline at ss instead of 104 ps
(Design failures). A term that reached into step 0 would depend on the
command flops, which change on the same CLK edge as the step register, and
step 0 is also where the register rests when CLK stops, so nothing may be on
there.

Ports
-----

===============  ======  =======================================================
Port             Dir     Function
===============  ======  =======================================================
clk              in      CLK, 200 MHz. Clocks the input registers
clk8             in      1.6 GHz step clock
clk_d            in      CLK through the kit delay cell in hc_sram
clear_n          in      from hc_sleepctl: clears every CLK flop, active low
running          in      from hc_sleepctl: lets commands in and the controls move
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

hc_sleepctl has these ports:

===============  ======  =======================================================
Port             Dir     Function
===============  ======  =======================================================
clk              in      CLK, clocks its three flops
rst_n            in      the macro's asynchronous reset, active low
sleep            in      the macro's sleep pin, sampled at CLK's rise
ce               in      chip enable, so that sleep is taken only in an idle cycle
asleep           out     the sleep register: turns the headers off
clear_n          out     first synchroniser flop, to the sequencer's clear_n
running          out     second synchroniser flop, to the sequencer's running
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
clk_d that input delay, so the flow holds the sampling edge in place. clk8
drives the four step flops with no clock tree of its own (the flow builds a
tree for CLK only), because a tree switching at 1.6 GHz drew about a third of
the sequencer's power.

The input registers (ce, we, addr, din) are clocked by CLK itself, so the
processor sees an ordinary synchronous memory: setup before CLK and zero hold
after it. Besides addr_q and din_q they load five command flops, each the
whole cycle's answer to one question: a write, and a read at each of the
four sense steps. ce and we reach them through exactly two gates. The first
decodes the command (ce AND NOT we, ce AND we) in a small block of its own,
hc_sequencer_command, which synthesis keeps apart, and the second takes
running and the static sense_step pins, decoded in the same block. With one
gate the inputs missed hold at fast against the CLK tree, and with the three
that synthesis chose when left free they missed the 0.5 ns setup at slow.
Every control is then an AND-OR
of these flops and two-input step decodes (a range of steps such as 1 to 3
is s1 AND NOT s4), so one gate level sits between a flop and the sense_step
choice, and nothing but these gates between a flop and hc_ctlbuf. Exactly
one input of a decode changes at each clk8 edge, so the decodes cannot
glitch.

A command flop is loaded at step 0 but reaches an output only through a
decode that stays low until step 1 (precharge_b, wl_en, write_en) or step 2
(sense_en). The SDC gives those paths that many more clk8 periods for setup,
with their hold checks left at the step-0 edge. Because every decode is closed
at steps 7 and 0, the flops change while nothing looks at them, and an
idle cycle after a command moves no control at all.

Stopped clocks
--------------

A processor stops its memory's clock whenever it has nothing to do, so the
sequencer must be safe in whatever state the clocks stop, without a reset.
The step register holds the last four samples of clk_d, so the state it rests
in follows from the clock that stopped:

=============================  ===========  ==============================================
Clocks                         Rests at     Controls
=============================  ===========  ==============================================
CLK held low, clk8 running     step 0       none active: precharge on, no wordline
CLK held high, clk8 running    step 4       each as it was at step 4
both stopped                   their step   each as it was in that step
=============================  ===========  ==============================================

Held at step 4, a read at the default setting has its wordline down and its
sense amplifiers on, a read at sense step 5 has its wordline up on the
bitlines of its own row, and a write keeps writing. None of these harms the
array, and when CLK falls the register walks on from step 5 exactly as if
nothing had happened: sense_en rises once per command whatever the stop. A
fifth step sample that idled the controls would look safer but is not: after
CLK held high it would restart at step 5 and fire sense_en on precharged
bitlines. Both clocks stopped at step 0 of a command leave precharge on, and
the command runs its steps when they start again.

With precharge released at step 0, as in earlier revisions, CLK held low
after a read left the read's command flop holding precharge off for good, so
the bitlines floated and leaked (about 1 V/us at ff, 100 C), and the first
command after the restart fired its wordline onto discharged bitlines. The
step-1 release removed that, and with it the short precharge-off pulse that
every idle cycle after a command used to make at step 0.

Reset, sleep and wake
---------------------

The reset synchroniser lives in hc_sleepctl. Its two flops (clear_n, then
running) are cleared while rst_n is low or the macro is asleep. clear_n
clears the sequencer's input registers and command flops, and running gates
the command flops' D inputs and, after the flops, every control. The step
register has no reset. It holds the last four samples of clk_d, so it is
aligned four clk8 edges after the clocks start, and no command can be taken
before that. We first synchronised the reset into clk8 and reset the step
register with it, but the release then had to reach 23 flops within one 625
ps step, which failed recovery at the slow Liberty (see Design failures).

After rst_n rises, clear_n sets at the next CLK rise and running at the one
after, and the command flops take commands from the CLK rise after that, the
third. Where rst_n rises within the flops' recovery window of a CLK rise,
that rise may not count, and the first command is taken at the fourth. The
controls are therefore idle for at least one whole CLK period after rst_n
rises, and a command issued earlier is ignored whole, never in part. clear_n
is released just after a CLK rise while running is still low, so the command
flops load 0 at that rise whether or not they see the release.

The sleep register asleep is loaded at every CLK rise with sleep AND (asleep
OR NOT ce). Sleep is therefore taken only at a CLK rise that takes no
command, at step 0 of an idle cycle, when the previous command has run all
its steps, and a sleep that rises during a stream of commands waits for the
first idle cycle. Once asleep, the macro ignores ce. asleep clears the
synchroniser at once, which clears the sequencer, and turns off the headers
of the sequencer's and the periphery's rails. The first CLK rise that samples
sleep low wakes the macro: asleep falls, the headers turn on, and the
synchroniser counts two CLK rises as after a reset, so the first command is
taken at the third CLK rise after the wake. The switched rails settle within
about 2 ns of the wake (the leakage bench at ff), a whole CLK period before
clear_n lets the flops go.

While the rail comes up the sequencer's flops have no defined state. clear_n
holds them at 0 from the kept supply, and running, also from the kept supply,
holds every control at 0 until the second CLK rise after the wake, so even a
flop that powered up at 1 and escaped the clear would move nothing. The
running gates sit after the command flops and not after the step decodes,
where the paths have no time to spare, but the synthesis merges some of them
into the output gates, which costs the controls about 0.1 ns at slow (Design
failures). In the macro the control buffers (hc_ctlbuf) and the wordline drivers
(hc_wldrv) are also held low by the inverse of clear_n, because the control
buffers' second stages pull up before their first stages do while the rail
ramps, and because a wordline left to float in sleep is pulled below ground
by the falling rail and then creeps back.

Clock tree
----------

CLK reaches the 18 CLK flops through four sg13g2_buf_4 leaves driven straight
from the pin: the flow's hook removes the root buffer that CTS places in front
of them. The tree of five sg13g2_buf_8 in two levels that the flow built
before drew 0.11 mW at tt on transistors, and its insertion delay brought in
16 hold-fix cells of 0.25 ns. Hold repair may now use only the smallest delay
cell (sg13g2_dlygate4sd1_1). hc_sleepctl's three flops take a tree of three
sg13g2_buf_1, all that CTS will build for them.

Verification
------------

``benches/sequencer_tb.sv`` is a self-checking Icarus testbench around the
RTL with a reference model of the step table. It covers every sense_step
setting with reads, writes and idle cycles, reset released in each of the
eight steps and at and around a clk8 edge, clk_d delays across its window,
inputs changed 60 ps after CLK, the step register forced to each of its 16
codes in each step, and the reset test, which counts unknown outputs. Its
sleep case takes sleep after every kind of command and with ce high, holds
every flop of the sequencer at X from the entry until clear_n rises, wakes in
each of the eight steps, with the clocks stopped during sleep and with rst_n
pulled low in sleep, and checks that every control is 0 until the third CLK
rise after the wake and follows the model after it. Its stopped-clock cases
hold CLK low and high with clk8 running for 20 steps and for one, three and
forty CLK periods after a read at each sense_step setting, a write and an
idle cycle, and stop both clocks together after each of the eight steps of
a read at each setting and of a write. The model then follows the step
register's resting code, and the bench checks that precharge_b is never high
while the register reads step 0, that every control is 0 while CLK is held
low and holds its step-4 value while CLK is held high, that nothing moves
while both clocks are stopped, and that sense_en rises once in each read.
Every restart is followed by a read, a write and an idle cycle. The flow script (``flow/sequencer_flow.py``) takes both blocks through
the kit's stock OpenROAD flow and times each routed design at the slow and
fast Liberty with a 5% derate, and prints the inputs' setup and hold slacks
and how far precharge_b's release can lag wl_en's rise at the pins. signoff's
sequencerflow bench times the route that ``make sequencer`` built again and
fails unless it came from this revision's sources and is the netlist that the
benches simulate. The pattern bench co-simulates the RTL through
d_cosim, with hc_sleepctl as its routed netlist, and the access, power,
leakage and wake benches run both routed netlists as kit cells at transistor
level (``flow/routed_spice.py`` turns the flow's
netlist and its extracted wire capacitance into a SPICE subcircuit). ``benches/check_steps.py`` reads both sets of run
folders and checks that every control comes at its step in both views.
