Hagstone-cache datasheet
========================

Hagstone-cache is a 256-bit single-port SRAM macro in IHP SG13G2 (sg13_lv
devices) for the scratchpad of a small processor. It holds 32 words of 8 bits
in a 16 by 16 array of thin-cell (type 4) 6T bitcells with a 2:1 column mux,
and runs at 200 MHz from one supply of 1.08 to 1.32 V over -20 to 100 C. A
synchronous sequencer inside the macro times each 5 ns cycle in eight 625 ps
steps of clk8, a clock at eight times the macro rate, and two static pins
choose the step at which the sense amplifiers fire. The specification's first
line says 512 bits, but its arrangement of 16 by 16 cells holds 256, and every
figure per bit in this datasheet is over those 256 bits.

The processor sees an ordinary synchronous memory. It presents a command,
an address and data before CLK rises, holds them for zero time after it, and
reads dout in the same cycle, 1.7 to 2.5 ns after CLK depending on the
corner.

Pins
----

=================  ======  ===========================================================
Pin                Dir     Function
=================  ======  ===========================================================
clk                in      CLK, 200 MHz, 50% duty. Commands are captured at its rise
clk8               in      step clock, 1.6 GHz, rising edges with CLK's (skew: Timing)
rst_n              in      asynchronous reset, active low
ce                 in      chip enable: 1 for a read or a write, 0 for an idle cycle
we                 in      1 for a write, 0 for a read
a0 to a4           in      word address. a0 selects the column of the 2:1 mux, a4 to a1 the row
din0 to din7       in      write data
sense_step0, 1     in      static sense step setting, held for the whole operation
sleep              in      1 puts the macro to sleep at the next idle cycle, sampled at CLK's rise
dout0 to dout7     out     read data, changes only while the sense amplifiers are enabled
vdd_array          supply  bitcells and the precharge row
vdd                supply  periphery: decoders, wordline drivers, bit slices and control
                           buffers, through two power switches
vdd_seq            supply  sequencer and the CLK delay cell through two power switches,
                           and the sleep control
vss                supply  ground
=================  ======  ===========================================================

vdd_array, vdd and vdd_seq are separate pins so that the current of the
array, the periphery and the sequencer can each be measured on its own. In use
all three are tied to the same supply. The power switches sit inside the
macro, so the pins stay powered in sleep.

Timing
------

Every command is captured at the rise of CLK (step 0). Step n starts n clk8
edges later. A read puts data on dout at the read access time after CLK, and
dout then holds until the next read's sense step. Writes never disturb dout.

CLK and clk8 must come from one clock generator. At the pins, clk8's rising
edge may lead CLK's by at most 121 ps (ss, -20 C) and lag it by at most 186 ps
(ff, -20 C), from ``make clockskew`` (``runs/clock_skew.md``: the sequencer's
side of the macro with its switched rail, ss at 1.08 V and ff at 1.32 V, -20
and 100 C). Outside that window the step register takes an edge of CLK a step
early or late, so the controls leave the step table below and no figure of
the electrical table applies. With clk8 ahead, CLK's fall slips first, and
from about 170 ps at ss its rise as well, which moves every control a step
later. A CLK made by dividing clk8 in a flop lags clk8 by that flop's delay,
and must be kept inside the window.

The step table gives the controls inside the macro. k is the sense step, 2 +
sense_step.

=====  ==========  ===========================================  =================================
Step   Start (ns)  Read                                         Write
=====  ==========  ===========================================  =================================
0      0.000       command captured                             command captured
1      0.625       precharge off, wordline on                   precharge off, write driver on
2      1.250                                                    wordline on
k      0.625 k     sense amplifiers on, wordline off
k + 1              precharge on
4      2.500                                                    wordline off
5      3.125                                                    write driver off, precharge on
7      4.375       sense amplifiers off
=====  ==========  ===========================================  =================================

==========  ===========  =============================================================
sense_step  Sense step   Use
==========  ===========  =============================================================
00          2 (1.25 ns)  default, used for every row of the electrical table
01          3 (1.88 ns)  more split, read access about 0.6 ns longer, over 3 ns at ss
10          4 (2.50 ns)  margin for a weak cell, read access over 3 ns at ss
11          5 (3.13 ns)  characterisation only
==========  ===========  =============================================================

A read at the default setting, with the controls drawn at their step edges
(each reaches the sequencer's pin its delay later: 0.4 ns at tt and 0.65 ns
at ss in the access runs, and at most 0.91 ns at the slow Liberty)::

    CLK          ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾
    clk8         /‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
    step         7   0   1   2   3   4   5   6   7   0
    ce, we, a    ==X==X==============================X==X====
    precharge_b  ________/‾‾‾‾‾‾‾\___________________________
    wl_en        ________/‾‾‾\_______________________________
    sense_en     ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
    dout         ==================X==========================

The inputs may change right after CLK's rise (zero hold) and must be stable
again before the next one. dout changes once, the read access time after CLK,
and holds through any write until the next read.

Setup and hold
--------------

ce, we, a, din and sleep are captured by flops clocked by CLK inside the
macro. They must be stable 0.5 ns before CLK's rise and may change right
after it (zero hold). The sequencer's flow constrains them that way, and its
timing of the routed sequencer and sleep control with a 5% derate gives these
worst slacks over every input (``flow/sequencer_flow.py`` in the clean-clone
CI run named under Electrical characteristics):

==============================  ============  ============
Check                           Slow          Fast
==============================  ============  ============
Setup slack, 0.5 ns before CLK  0.082 ns      0.331 ns
Hold slack, 0 ns after CLK      0.033 ns      0.009 ns
==============================  ============  ============

At slow the setup is set by sleep and ce into the sleep control, so 0.42 ns
is what the inputs need there, and the hold at fast by ce into the
sequencer's read flops.

The kit's own 256 x 8 macro (RM_IHPSG13_1P_256x8_c3, read from its slow
Liberty at 62 ps of transition on the clock and the input) asks for no setup
on its address and data but 0.85 and 0.68 ns of hold after the clock, and
0.45 ns of setup and 0.37 ns of hold on its enables. Here the input flops sit
behind a short clock tree and hold repair, so the processor's own flops can
drive the inputs directly.

Reset
-----

While rst_n is low the macro is idle: precharge on, no wordline, no write,
no sensing, and the registered address and data are 0. rst_n is synchronised
to CLK by two flops. After rst_n rises, the first command is taken at the
third CLK rise, or the fourth when rst_n rises within the flops' recovery
window of a CLK rise. A command issued at an earlier CLK rise is ignored
whole. So a processor must wait three CLK cycles after releasing rst_n
before its first command. CLK and clk8 must run for at least one CLK period
before that command, because the step register is aligned by its last four
samples of CLK.

Stopped clocks
--------------

The clocks may stop at any time, awake or asleep, with no reset, and the
macro keeps its data. When they stop, the controls rest as follows:

=============================  ==============================================
Clocks                         Macro
=============================  ==============================================
CLK held low, clk8 running     idle after the last command: precharge on
CLK held high, clk8 running    held at step 4 of the command in flight
both stopped                   held in the step where they stopped
=============================  ==============================================

Every one of these leaves the bitlines precharged, or a wordline on the
bitlines of its own row, or the wordline down, so no state harms the array.
When the clocks start again, a command that was in flight runs its remaining
steps as if nothing had happened, and dout holds its last read. The clocks
must restart as they run: CLK and clk8 with their rising edges within the
skew given under Timing, and CLK with its 50% duty from its next edge. clk8
may stop only together with CLK, never while CLK keeps running, which the
benches do not cover. To cut the standby current as well, put the macro to
sleep first (see Sleep).

Sleep
-----

sleep is sampled at CLK's rise with the same setup and hold as ce. The macro
goes to sleep at the first CLK rise that samples sleep at 1 with ce at 0,
that is at the start of an idle cycle, so a command in flight always runs
all its steps, and a sleep raised during a stream of commands waits for the
first idle cycle. sleep may therefore rise at any time. Once asleep the macro
ignores ce, we, a and din, and CLK and clk8 may stop and start again freely.

Asleep, the periphery's and the sequencer's rails are switched off by
thick-oxide headers and held at ground. The array keeps its data on
vdd_array and the precharge devices keep the bitlines at vdd_array. The
output latches are switched off too, so dout is undefined from the sleep
until the first read after the wake. rst_n low while asleep wakes the macro
as a reset does.

The first CLK rise that samples sleep at 0 wakes the macro: the switched
rails are within 5% of the supply 2.0 ns (ff) to 4.4 ns (ss) after that
rise (the leakage bench at each corner), and the first command is taken at the
third CLK rise after the wake, as after a reset. The wake-up time is
therefore three CLK cycles, 15 ns at 200 MHz. CLK and clk8 must run through
it, clk8 for at least four of its periods before the first command, because
the step register has no supply in sleep and is aligned again by its last
four samples of CLK.

::

    CLK     __/‾‾\__/‾‾\____________________/‾‾\__/‾‾\__/‾‾\__/‾‾\__
    sleep   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
    ce      ‾‾\_________________________________________/‾‾‾‾‾‾‾‾‾‾
    state     cmd  sleep  (clocks may stop)      wake  -    -   cmd

Supply current
--------------

Each supply pin is measured on its own. At 200 MHz with alternating writes
and reads at tt, 1.2 V, 27 C (the power bench, extracted core, routed
sequencer and sleep control):

==========================  ==========
Pin                         Power
==========================  ==========
vdd_array                   0.090 mW
vdd                         0.221 mW
vdd_seq                     0.466 mW
CLK and clk8 pins           0.059 mW
Total                       0.836 mW
==========================  ==========

Standby is sleep with the clocks stopped (see Sleep). At ff, 1.32 V, 100 C
(the leakage bench, extracted core, routed sequencer and sleep control, a
checkerboard stored), asleep, and awake with the clocks stopped and no
command, which is the standby current without sleep:

==========================  ============  ============  ============  ============
Pin                         Asleep        Per bit       Awake         Per bit
==========================  ============  ============  ============  ============
vdd_array                   1.343 uA      5.25 nA       1.266 uA      4.95 nA
vdd                         0.098 uA      0.38 nA       1.338 uA      5.22 nA
vdd_seq                     0.223 uA      0.87 nA       1.765 uA      6.89 nA
All pins                    1.665 uA      6.50 nA       4.368 uA      17.06 nA
==========================  ============  ============  ============  ============

Asleep, the four headers leak 35 nA in all, the switched rails sit within
0.1 mV of ground, and hc_sleepctl and the header drivers take most of
vdd_seq. vdd_array draws a little more asleep than awake, because in sleep
both columns of each mux pair reach their data line and the write drivers'
pass devices leak from both data lines to the dead rail. The specification's
10 nA a bit is met asleep only: awake with the clocks stopped the macro draws
17.1 nA a bit, so a processor that wants the standby figure must use sleep.
These figures come from the clean-clone run of commit dad9506.

.. include:: datasheet_tables.rst

Plots
-----

The plots are made by ``doc/plots.py`` from the recorded runs named in each
caption (``make butterfly leakagetemp sensestep datasheet-plots``).

.. image:: butterfly.png

Butterfly of the schematic bitcell at 1.08 V, tt and fs, nominal devices. The
read noise margin of the table is the mean minus three sigma over mismatch.

.. image:: read_ss.png

A read of the far cell (word 31, bit 7) at ss, 1.08 V, 100 C, on the
extracted core (the rows that the bench does not address as loads) with the
routed sequencer.

.. image:: sense_step.png

Bitline split at sense_en and read access against the sense step, ss, on the
extracted core (the rows that the bench does not address as loads) with the
routed sequencer (``runs/sense_step.md``).

.. image:: leakage_temperature.png

Standby current of every supply pin per bit against temperature at ff, 1.32
V, extracted core, routed sequencer and sleep control
(``runs/leakage_temperature.md``), asleep and awake with the clocks stopped.
Asleep it stays below 10 nA up to 100 C (6.50 nA); awake, interpolated on the
log scale between the 27 and 100 C points, it crosses 10 nA at about 84 C.

.. image:: hc_core.png

The drawn core (array, precharge row and tap rows).
