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
schematic) read 188 nA per bit at sf, far above every other corner (the bench
then divided the vdd pin's current by 512 bits; over the 256 bits that the
array holds it is 376 nA).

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

Output path too slow at the sequencer's real delay
--------------------------------------------------

What failed: with every control reaching its pin 0.95 ns after its step, the
read at ss, -20 C took 2.80 ns on the schematic, and the macro's own part,
from the sense_en pin to dout, was 0.70 ns. Upsizing every gate of the old
output latch and of hc_ctlbuf gained only 75 ps (``signoff sim`` of the
access bench at ss, -20 C, on copies with the netlists edited).

Cause: after the sense amplifier the old latch had five gate stages (a skewed
inverter, a NAND with sense_en, two NANDs of the SR latch for the set path,
and the output inverter) at about 75 ps each, and bigger gates loaded their
drivers as much as they helped. hc_ctlbuf's first stage drove its second
stage at a fanout of six.

Fix: set and reset now pull the latch nodes down through one shared foot
device on sense_en, so the set path has three stages and the reset path four,
and hc_ctlbuf's first stage is four times larger. The macro's part fell from
0.70 ns to 0.45 ns on the schematic at ss, -20 C, and dout still moves only
while sense_en is high.

Bench controls timed from the clock source
------------------------------------------

What failed: the first launch calibration put each control 0.95 ns after the
step edge of the clock source, while read access is measured from CLK after
its kit buffer, which is up to 0.1 ns later at ss. The controls then reached
the macro only 0.86 ns after CLK as the macro saw it.

Cause: the calibration measured the control buffer's delay but not the clock
buffer's.

Fix: each deck measures both buffers at its corner before the main
transient, and the access bench checks that sense_en reached its pin within
20 ps of 0.95 ns after CLK.

Initial conditions lost on the extracted core
---------------------------------------------

What failed: the first leakage run on the extracted core stopped with an
``.ic`` syntax error on v(xsram.xcore.xcell_0_0.q).

Cause: the extracted hc_core is flat, so the storage node of xcell_0_0 is the
net xcell_0_0_q inside it, and the hierarchical name no longer exists.

Fix: the stimulus and the leakage bench name the nets of the extracted core
(xcell_R_C_q, xcell_R_C_qb).

Drawn core: short Activ past a gate, a via past its strap, isolated taps
------------------------------------------------------------------------

What failed: the first drawings of hc_core failed Magic's DRC on Act.c and
M3.c1, and LVS found the pull-ups missing and a pnp device.

Cause: the driver's Activ ran only 0.18 um past its gate where it narrows to
the access width; at column 0 the precharge_b Via2 stuck out past the end of
its Metal3 strap; and the ties were drawn with Magic's ptap and ntap types,
which are isolated-substrate taps (an ntap puts nBuLay over its whole NWell).

Fix: the Activ runs 0.23 um past the gate, the strap runs 0.15 um past each
cell edge, and the ties are drawn as psd/psc and nsd/nsc.

Macro benches too slow on the extracted core
--------------------------------------------

What failed: the first access run on the extracted core took 9 min at tt
single-threaded, and the pattern run 20 min, with other runs beside them.
At that rate the whole CI run would have needed about 290 CPU-minutes,
against about 180.

Cause: the extracted core adds 5218 capacitors to the 1584 devices of the
array, and ngspice's default sparse solver scales poorly with them. The
access bench also spent three of its nine cycles writing words that could
start in their state, and ran with a 20 ps print step, which caps the time
step in quiet stretches.

Fix: every simulation uses KLU (1.75 times faster on the access bench, with
the same figures), the access bench starts its words by ``.ic`` and runs six
cycles with a 50 ps print step. An access run now takes about 2.5 min and a
pattern run about 11 min, and the whole CI run 120 CPU-minutes.

Sequencer: control delay and recovery at the slow corner
--------------------------------------------------------

What failed: the first routed sequencer delivered its controls 1.31 ns after
the clk8 edge at the slow Liberty with 5% derate, against the 0.95 ns that
the read budget allows, and the release of its reset missed recovery by
0.19 ns.

Cause: the flow put a buffer on every output port (0.22 ns), and synthesis
folded the sense_step choice and the command qualifier into three gate levels
after the step flops. The reset was synchronised into clk8, so its release had
to reach 23 flops within one 625 ps step: clock-to-Q, a fan-out buffer and
the recovery time did not fit.

Fix: outputs are not buffered by the flow. The input registers load one
command flop for each command and sense_step setting, so every control is an
AND-OR of those flops and two-input step decodes. A command flop reaches an
output only through a decode that stays low until step 1, 2 or 3, and the SDC
gives those paths that many more steps. The reset is synchronised to CLK,
where it has a whole 5 ns period, and the step register has no reset. The
controls now reach their pins 0.95 ns after the step edge at slow.

Sequencer: shift path and power of the clk8 tree
------------------------------------------------

What failed: with the outputs met, the step register's own shift path
missed setup by 9 ps at slow, and the routed sequencer drew 0.71 mA at tt on
transistors (0.85 mW, against 0.65 mW for the whole macro in the power
budget).

Cause: the timing repair split the load of s[3] with a buffer that then sat
in the shift path to s[4], and clock tree synthesis built two levels of
sg13g2_buf_8 for the four clk8 flops, which switch at 1.6 GHz.

Fix: clock tree synthesis builds a tree for CLK only (sg13g2_buf_4 and
sg13g2_buf_8). clk8 drives the four step flops straight from the clock
generator's buffer, so the output paths keep their slack, no buffer lands
in the shift path, and the sequencer alone draws 0.34 mA at tt.

Co-simulated pattern bench too slow
-----------------------------------

What failed: the first pattern run with the sequencer's RTL co-simulated did
not finish within its 20 minute limit at tt. The typical run had taken 11
minutes with bench-timed controls.

Cause: clk8 reached the co-simulation bridge through a kit buffer, as every
other bench input does. The buffer's 1.6 GHz edges, 16 in every cycle, set
the time step of the whole extracted macro. A 30 ns slice of the run took
231 s this way and 42 s with clk8 held still. clk8 generated digitally
inside the co-simulation was as fast, but Icarus then reported time
reversals whenever ngspice rejected a step, and signoff voids a run on any
error.

Fix: in the pattern bench clk8 loads nothing but the sequencer's input
bridge, so it comes straight from the generator as a sine of amplitude vdd/2,
which crosses the bridge's vdd/2 threshold exactly on every step edge and puts
no breakpoint into the analog solution (105 s for the slice). The access,
power and leakage benches, which run the routed sequencer at transistor
level, still drive clk8 through a kit buffer. A whole pattern run at tt now
takes about 15 minutes.

CI over its time budget with the sequencer
------------------------------------------

What failed: with the routed sequencer in the access, power and leakage
benches and the RTL co-simulated in the pattern bench, the clean-clone CI run
took 38 min 8 s and 211 CPU-minutes (33 min 22 s and 182 in the run before,
with the same netlists), against about 30 minutes and 180.

Cause: the routed sequencer adds about 1,000 transistors and a 1.6 GHz clock
to every access run, which now takes 5 to 6 minutes instead of 2.5, and the
co-simulated pattern runs take 15 to 18 minutes instead of 11.

Fix, in part: the open-tail fault reruns one access run (read_access_tt)
instead of eleven, co-simulation's clk8 comes as a sine straight into its
bridge, and the sequencer's flow runs in about a minute. Not fixed yet: the
trapezoidal method gave the same access figure 12% faster, and has to be run
at every corner before it replaces gear.

Step check misread a command's first cycle at ss
------------------------------------------------

What failed: the first clean-clone CI run with ``benches/check_steps.py``
stopped at that check: in the first command of each access run at ss it found
wl_en rising at step 0.

Cause: the check took step 0 from precharge_b's rise. In a command that
follows an idle cycle, that rise comes from the command flop through the CLK
tree, 0.82 ns after CLK at ss, while in back-to-back commands it comes from
the step decode, 0.46 ns after CLK. Counted from the late rise, wl_en's step
1 edge rounded to step 0.

Fix: step 0 is now taken one step before wl_en's rise, which every command
makes through a step decode alone, and each edge is given the last step edge
at most three quarters of a step before it. The same run folders then passed,
with every control of both views at its step.

Five-cycle access run raised the split
--------------------------------------

What failed: an access run cut from six cycles to five, by dropping the read
of another word between the write of the far word and its measured read,
gave a bitline split of 568.0 mV at ss, -20 C against 501.3 mV from the
six-cycle run, with read access within 0.1% (``signoff sim`` of the access
bench at ss, extracted core, gear in both).

Cause: the measured read then starts right after a write to its own column,
whose slice was driven to the rails a cycle earlier. We did not trace which
node carries the difference over the precharge steps; the run no longer
measures a read that follows a read, which is what the bench is for.

Fix: the read of another word (now word 14, in a row that the loads core
keeps whole) stays between them, so the access run keeps six cycles. It saves
its time by starting the sequencer by .ic instead.

Trapezoidal method moved the split
----------------------------------

What failed: the trapezoidal method, which ran the access bench 22% faster,
gave a split of 627.9 mV at ss, -20 C against 603.6 mV with gear for the same
read (the first read of the far word), with read access within 0.1%.

Cause: at ss the split is taken while the bitline still falls by about
0.5 mV/ps, so a small shift in where the two methods put the sense_en edge
and the bitline moves the figure by several percent.

The same method put the power bench at 0.9298 mW against 0.9177 mW with gear
(tt, same deck), almost all of it in the charge into the clock pins (0.0637
against 0.0561 mW). The bench counts only the current that flows into those
pins, and the small ringing that the trapezoidal method leaves on a current
after each edge is counted on its positive half only.

Fix: the access and power benches stay on gear. The pattern bench, whose
figure is the bits read back, uses the trapezoidal method.

Longer time steps moved the co-simulated steps
----------------------------------------------

What failed: with the pattern bench's largest time step raised from 50 to 200
ps, the step check (``benches/check_steps.py``) found two commands of the
pattern run at ff with a control one step early, in the first full run with
the loads core. Every bit still read back right.

Cause: in co-simulation the sequencer's RTL sees clk8 only when the analog
solver takes a time point after the sine crosses its threshold. With time
points up to 200 ps apart in quiet stretches, the step-1 edge of one read
reached the RTL 0.15 ns late, so wl_en rose 0.15 ns after precharge_b's step
and the check counted the command's steps from the wrong edge.

Fix: the pattern bench keeps the 50 ps step, which bounds that lag as
before. The access and power benches, whose sequencer is the routed netlist
with clk8 through a kit buffer, keep the 200 ps step: there the solver places
its points at every edge, and the step check passed for every access run.

CI brought inside its budget
----------------------------

What failed: the entry "CI over its time budget with the sequencer" above,
38 min 8 s and 211 CPU-minutes against the plan's 25 minutes and 130
CPU-minutes before the later work.

Cause: as written there, and the access runs also spent their first two CLK
cycles on reset, and every macro bench simulated all 256 cells when the
pattern addresses four rows and the access bench three.

Fix: the pattern, access and power benches run on the loads core
(hc_core_loads, rows 0, 7, 8 and 15 whole), the access and power benches start
the routed sequencer by .ic and take steps of up to 200 ps, and the pattern
bench uses the trapezoidal method. The clean-clone CI run then took 17 min 9 s
and 95 CPU-minutes on 8 cores, with every figure at tt and ss as before
(README, "CI time", with each pair of figures).

Standby current three quarters over its budget
----------------------------------------------

What failed: at ff, 1.32 V, 100 C the macro drew 17.4 nA a bit on all three
supply pins in standby (clocks stopped, rst_n low), against the
specification's 10 nA and the 8 nA that we hold it to.

Cause: the standby current of each block, measured on transistors with
``records/standby_split.py`` on the leakage run at ff (each block's supply
terminals through a meter of their own):

=====================================  ==============
Block                                  Standby (nA)
=====================================  ==============
array and precharge row (vdd_array)    1316
control buffers                        497
row decoder and wordline drivers       342
output latches                         272
write drivers                          92
sense amplifiers                       82
column select                          41
sequencer: CLK flops (22)              703
sequencer: CLK tree (5 buf_8)          354
sequencer: hold-fix cells (16)         353
sequencer: logic and ties              224
sequencer: clk8 flops (4)              170
CLK delay cell                         14
=====================================  ==============

The array alone takes 5.1 nA a bit, so everything else had to fit in 0.73
uA. The sequencer's flops alone leak 0.87 uA, so neither resizing the
buffers nor removing the tree and the hold cells could reach it.

Fix: a sleep pin. The periphery and the sequencer run from rails that
thick-oxide headers switch off, while the array and the sleep control keep
their supplies (datasheet, Sleep). Asleep at ff the macro draws about 6.4
nA a bit, with the headers' own off-current about 35 nA in all.
``make standbysplit`` writes the same table for the macro with sleep to
``runs/standby_split.md``.

Switched rail slow to discharge in sleep
----------------------------------------

What failed: the first leakage run with sleep (``signoff sim`` of the
leakage bench at tt) stopped on its settling check. 25 ns into sleep the
periphery's rail was still at 30 mV and the pins' currents were still
falling by a tenth a nanosecond.

Cause: the discharge device of each header was 4.0/0.45 um, about 15 ns
against the rail's 2.7 pF of decoupling, and the junctions that couple the
kept supplies to the falling rail carried its displacement current onto the
pins as it fell.

Fix: the discharge device is 20/0.45 um in four fingers, and the rails are
down within about 10 ns. Every corner's leakage run then settles inside the
sleep window.

Control buffers pulsed while the rail came up
---------------------------------------------

What failed: the wake bench at tt (the sequencer's flops started in a write's
wordline step) saw write_en reach 209 mV and wl_en 310 mV at the control
buffers' outputs while the periphery's rail ramped, 2.3 ns after the wake,
against our own limit of 100 mV.

Cause: hc_ctlbuf is two inverters. As the rail ramps, the second stage's
PMOS turns on before its input, the first stage's output, has risen, so the
output follows the rail up for a few hundred picoseconds. The sequencer's
outputs pulse the same way. A slower header drive (sg13g2_buf_1) made it
worse, 259 mV, and left the sequencer's rail short of 95% a CLK period after
the wake.

Fix: hc_ctlbuf holds its output low through a 3.0/0.13 um NMOS while the
inverse of clear_n, from the kept supply, is high, which is until the second
CLK rise after the wake. The highest control then reaches 57 mV at tt.

The sequencer's rail too weak with one header
---------------------------------------------

What failed: with half the header width on both rails (one hc_header of 200
um on each), the access run at ss, -20 C on a copy of the deck measured 3.05
ns, a 91 mV droop on the sequencer's rail and precharge_b 1.9 ns after CLK.
With twice the decoupling as well it was still 2.63 ns.

Cause: at ss and -20 C the sequencer's gates have little overdrive, and the
clk8 flops and the CLK tree draw their current in short peaks at every edge.

Fix: each rail has two hc_header (800 um), with 2.7 pF of MIM on the
sequencer's rail and 5.4 pF on the periphery's, which also feeds the output
latches and their dout loads. With the output latches still on the kept
supply, the same access run with ideal switches measured 2.488 ns and with
one periphery header 2.508 ns. Once the latches moved to the switched rail,
one periphery header gave 2.573 ns and a 90 mV droop, two headers 2.539 ns,
twice the decoupling 2.550 ns, and both 2.530 ns. The price is area: the four
headers take an estimated 4700 um2, three times the rest of the periphery
(datasheet, Area).

running's gates merged into the output gates
--------------------------------------------

What failed: after the running gates were added to hc_sequencer, the flow's
control delay at slow rose from 0.81 to 0.91 ns, and on transistors at ss,
-20 C precharge_b rose 0.72 ns after CLK and the read access went from 2.43
to 2.51 ns, with the bitline split at sense_en down from 453 to 329 mV.

Cause: the gates are meant to sit after the command flops, which have steps
to spare, and not after the step decodes. The synthesis keeps only some of
them as wires of their own, whatever their keep attribute, and folds running
into the last gate of sense_en and precharge_b. Splitting the gated vector
into single wires changed which ones it kept, but the sequencer bench then
counted a zero-width pulse on precharge_b from the order in which Icarus
evaluated the terms, so that form was dropped.

Fix: none yet. The controls still meet the flow's 0.95 ns at slow, and read
access holds 3.0 ns with 0.49 ns to spare at ss, -20 C. Releasing precharge at
step 1, the next change to the sequencer, takes the command flop off the
step-0 path.

Meters inside the subcircuits stalled ngspice
---------------------------------------------

What failed: the first standby split, with a 0 V source in series with each
block's supply inside hc_sram, hc_io and the routed blocks, stopped with
"timestep too small" at 2.14 ns on the clk8 buffer after 14 minutes.

Cause: not traced. The same deck with the meters removed runs in 4 minutes.

Fix: the meters are 1 mOhm resistors, whose current ngspice reports as
@r...[i]. The split of the leakage run at ff then takes under 2 minutes, and
the awake figures agree with those of the 0 V meters before the stop to the
last printed digit.

The sequencer's power cut short of its aim
------------------------------------------

What failed: the sequencer drew 0.526 mW at tt against the plan's 0.33 mW.
On transistors (each group of cells on a 0 V meter of its own, in a copy of
the power run at tt) the clk8 flops took 0.182 mW, the CLK flops 0.136 mW, the CLK tree
0.110 mW, the hold-fix cells 0.031 mW and the other logic 0.062 mW.

Cause: the flops alone take 0.33 mW, about 10 fJ a clock edge each, and the
four on clk8 see 1.6 GHz.

Fix: the tree is four buf_4 leaves from the pin and the hold cells are the
smallest delay cell (Clock tree in the sequencer's document). The sequencer
then drew 0.467 mW in the power run at tt, on the revision before sleep,
that is before hc_sleepctl and the headers' drivers joined its supply pin. These were tried and not kept:
buf_2 or buf_4 trees that keep the root buffer (negative setup slack, control
delay over 0.95 ns), no tree at all (0.381 mW with an ideal clock input, but
85 ps of clock slew with the bench's buf_8 driving the pin and 13 hold cells
back), buf_8 leaves (0.483 mW), chains of buf_1 as hold cells (same power,
13 more cells), only small flops on clk8 (0.002 mW for 12 ps of control
delay) and the flow's own power recovery, which stops the stock flow at
global route. The smallest wl_en driver that the repair picked once the tree
was lighter made wl_en rise 0.04 ns later at ss, -20 C and cut the split at
sense_en from 498 to 258 mV, so the flow now gives that driver the next size
and keeps it out of the repair. Reaching 0.33 mW needs fewer flops in the
RTL, above all on clk8.

Asleep array current read low while the wordlines crept back
------------------------------------------------------------

What failed: with the output latches on the kept supply and clamps on their
inputs, the leakage bench at ff read 7.17 nA a bit asleep, with vdd_array
at 1.17 uA against 1.32 uA awake. The wordlines sat at -30 mV at the end of
the sleep window and were rising by about 0.1 mV a nanosecond.

Cause: the wordline drivers had no supply in sleep, so each wordline was
held by nothing. The falling rail pulled it below ground through the
driver's PMOS junction, which cut the access devices' leakage, and it would
creep back to ground over microseconds, long after the window. At ss and sf
the array's current was still falling by 6% a nanosecond at the end of the
window and the bench's settling check stopped.

Fix: hc_wldrv holds its wordline at ground through a 0.50/0.13 um NMOS while
the sequencer is cleared, and the sleep window is 10 ns longer. The array's
current asleep is then the true standby value (1.39 uA at ff, above the
awake 1.32 uA, because both columns of each mux pair reach their data line
in sleep). That left 3% of margin to 8 nA a bit with the output latches and
their clamps on the kept supply, 0.36 uA of it, so the output latches moved
to the switched rail and the datasheet declares dout undefined after sleep.

Leakage run stopped at the wake at ff, 27 C
-------------------------------------------

What failed: in the leakage sweep against temperature (``make leakagetemp``)
the run at ff, 1.32 V, 27 C stopped with "timestep too small" at 51.2 ns,
0.2 ns after the CLK rise that wakes the macro, while the sequencer's rail
came up through half the supply and its flops settled. The runs at -20 and
100 C and the five runs of CI at their corners ran through. A 20 ps print
step stopped at the same time.

Cause: not traced beyond the step control. ngspice named the clk8 buffer's
inner node, which does not move then; gear with steps of up to 200 ps met
the rail's 0.5 ns ramp and the flops' power-up within one step.

Fix: the leakage bench takes steps of at most 100 ps. The run at ff, 27 C
then ran through, and at tt, ff and ss the standby figures came within 0.3%
of those with 200 ps (6.5013 against 6.5012 nA a bit at ff, 0.1714 against
0.1709 at tt) and the rails' wake times within 0.02 ns, in the same run time
(195 s at tt, single-threaded). Tried and not kept: the trapezoidal
method ran through but left a ringing of a few nA on the periphery's
current that the bench's settling check refused, and a relative tolerance
of 1e-4 ran through in 361 s against about 200 s.

Write delay tripled with the wordline at step 1
-----------------------------------------------

What failed: once precharge was released at step 1, the write delay bench
with precharge_b, write_en and the wordline through their control buffers
and the row decoder, as in the macro, gave 287 ps at ss against the 150 ps
row (schematic cell and slice, ``signoff sim`` of the writedelay bench). With
the three on one edge at the cell it was 340 ps at ss, and 323 ps over
mismatch at sf against our own 150 ps row.

Cause: the write driver turned on together with the precharge release, and
the wordline came only about 80 ps later at the near end of its row. At the
wordline's rise both bitlines were still near the supply, so the cell had to
be written while the driver, through NMOS pass devices only, was still
pulling its bitline down, and the cell's 0 node dragged the other bitline
down as well. Before, the bitlines floated from step 0 and the old bench
split them 0.5 ns before the wordline.

Fix: a write raises its wordline at step 2, a step after its driver, and
still drops it at step 4. At the wordline's rise the low bitline is then at
3 mV, and the cell flips 104 ps after it at ss, and 103 ps (mean plus three
sigma over 40 samples) at sf. Reads keep their wordline at step 1.

Input setup and hold of the command flops
-----------------------------------------

What failed: with the inputs constrained to the datasheet's 0.5 ns setup
and zero hold, the flow's timing of the routed sequencer missed by 15 to
110 ps on the command flops, each time in a different way as the step table
changed: a path from ce through three gates missed setup at slow, and a
path from we through one gate missed hold at fast and slow. Registering ce
and we as they came met both but made the controls' logic a level deeper,
1.00 ns from clk8 to wl_en at slow against 0.95 ns.

Cause: synthesis chose the gates between the inputs and the command flops
freely, and the window was narrow (about 0.06 ns at fast for hold, 0.41 ns
at slow for setup). Hold repair could not help where ce's slow path and we's
fast path met at the same gate, because any delay there also moved ce's
setup.

Fix: the command decode (ce AND NOT we, ce AND we, and running with each
sense_step setting) is a small block of its own, hc_sequencer_command, kept
apart through synthesis, so both inputs pass exactly two gates. The inputs'
setup slack is then 0.094 ns at slow and their hold slack 0.009 ns at fast,
with the controls at 0.91 ns.

Reads started with the last read's data on the data lines
---------------------------------------------------------

What failed: at ss, -20 C every read that followed a read started with its
data lines apart toward the previous read's data. On bit 7, dl7 was 0.972 V
against dlb7 1.092 V as the far wordline rose (``signoff sim`` of the access
bench on the revision before the step-1 release, extracted core, routed
sequencer).

Cause: sense_en falls at step 7 and the isolation joined the latched nodes,
one of them at ground, to the data lines, 0.3 ns before precharge was
released at step 0, and the precharge devices could not restore them
through the column mux in that time.

Fix: precharge is released at step 1, so the latch nodes have two
precharged steps after sense_en falls. The largest difference between any
bit's data lines as a read's wordline passes 10% of the supply then came to
5.0 mV at ss, -20 C and 3.8 mV at tt in the same bench, against our own
10 mV row, with no change to the sense amplifier. The reset devices that were
the other way out were not needed.

Sense amplifier cut off two gate delays after its tail
------------------------------------------------------

What failed: the isolation devices were switched by a NOR of sense_en and
write_en and an inverter, so they turned off two gate delays after the
tail turned on, and the latch pulled its data line and the selected bitline
toward ground before it was cut off (to 0.19 V at ss, -20 C on bit 7).

Cause: the isolation was driven through gates that the tail was not.

Fix: each data line reaches its latch node through two PMOS in series, one
gated by write_en at the data line and one by sense_en itself, the tail's
own gate, at the latch. Two further changes followed, each found on the
access and saoffset benches. With the data lines cut off on the tail's
edge, the latch took the input pair's mismatch in full: the offset sigma
at ss came to 14.9 mV over the 40 samples of the row (15.7 mV over 120
seeds) against the 15 mV budget, so the pair went from 1.10 to 1.80 um. The
wider pair's larger nodes then started each read 10.0 mV apart at ss,
-20 C, so a 0.50/0.13 um PMOS holds the tail at the supply while sense_en
is low. It is off whenever the tail is on, so it never fights it. Access
bench at ss, -20 C and saoffset at ss, with the sequencer of the step-1
release (before the write's wordline moved to step 2):

========================  ==============  ============  ============
Figure                    Before release  Step 1 alone  New isolation
========================  ==============  ============  ============
Read access, ss, -20 C    2.530 ns        2.482 ns      2.507 ns
Read access, tt           1.997 ns        1.975 ns      1.992 ns
Split at sense_en         372 mV          334 mV        328 mV
Data lines at the start   120 mV (bit 7)  5.0 mV        4.9 mV
sense_en to dout          0.352 ns        0.349 ns      0.371 ns
Lowest data line          0.19 V          0.20 V        0.23 V
Offset sigma, ss          11.0 mV         11.0 mV       12.0 mV
========================  ==============  ============  ============

The latch now sees q - q_b as the tail turns on, 222 mV at ss, -20 C,
against 328 mV on the data lines at sense_en. With the isolation cut at the
tail's edge, the lowest data line is set by the cell, which keeps
discharging its bitline until the wordline falls, and no longer by the
latch. sense_en to dout grew by about 20 ps, most of it from the tail
reset, and power at tt came to 0.842 mW against 0.874 mW.

Standby current through the sense amplifier's tail reset
--------------------------------------------------------

What failed: the first clean-clone run with the new sense amplifier drew
775 nA a bit asleep at ff, 1.32 V, 100 C, 198 uA of it on vdd_array, and the
periphery's switched rail sat at 10 mV instead of 0.01 mV.

Cause: the PMOS that holds the tail at the supply while sense_en is low took
its source from the switched rail. In sleep sense_en is low, so it was on,
and with both isolation devices on too, the precharged bitlines fed the
grounded rail through the column mux, the latch's input pair and that
device.

Fix: its source is on the kept supply, like its n-well. The leakage bench at
ff then gave 6.50 nA a bit asleep (vdd_array 1.343 uA, vdd 0.098 uA), with
the rail back at 0.01 mV.

Planted narrow pair reported as an error
----------------------------------------

What failed: with the input pair at 1.80 um, the planted fault that draws it
at 0.15 um no longer failed sa_offset_budget in the clean-clone run. One of
the 40 samples offset more than the bench's 100 mV search, the post script
refused it as unbracketed, and signoff counts a row without a value as an
error, not as the failure that the fault must cause.

Cause: at 0.15 um the offset sigma came to about 36 mV, so 100 mV was under
three sigma.

Fix: the fault draws the pair at 0.50 um. The saoffset bench at ss then gave
22.5 mV over all 40 samples (-64 to 45 mV), past the 15 mV of the row.

Write delay bench over its CPU time
-----------------------------------

What failed: the write delay bench with the control buffers, the whole row
decoder and the other bit slices as devices took 20.7 CPU-minutes over its
41 runs in the clean-clone run, against 2.8 before.

Cause: about 150 more transistors on 2 ps steps over 13 ns.

Fix: the other precharge cells, bit slices and wordline drivers are kit
devices of the same total gate width on the buffers' outputs, and the
wordline comes through one wordline driver with the decoder's wire. The
write delay at ss came to 103.3 ps against 103.4 ps with every device, in
7 s a run instead of about 30 s.

Typical read access past its stretch row
----------------------------------------

What failed: in the clean-clone run of commit dad9506 read access at tt came
to 2.004 ns against the 2.0 ns stretch row (read_access_typical, which gates
nothing), after 1.997 ns in the revision before the step-1 release. The
binding 3.0 ns row holds with 2.53 ns at ss, -20 C.

Cause: two changes of this revision each cost a little of the read. The
routed sequencer raises wl_en and sense_en later than before, about 0.16 and
0.05 ns at ss, -20 C, because the write's wordline term at step 2 and the
command decode block changed what synthesis built for the controls. And the
sense amplifier's tail reset and isolation in series added about 20 ps from
sense_en to dout.

Fix: none in this revision; the row stays missed and is printed as such. A
write's wordline from a clk8 flop of its own, tried to keep wl_en's logic as
it was, left no time for the flop's input within one step at slow (setup
slack -0.19 ns) and was not kept. Ending sense_en at the precharge step would
let the tail reset go.

Write delay on the drawn macro past its stretch row
---------------------------------------------------

What failed: on the macro with the drawn, extracted core, the write delay at
ss misses the 150 ps stretch row (write_delay, which gates nothing), while
the writedelay bench meets it.

Cause: the writedelay bench puts the schematic cell alone on a wordline
loaded by 9 fF, where the macro's wordline carries 16 cells and its drawn
wiring, so the wordline rises more slowly in the macro.

Fix: none in this revision. The README, the datasheet and the bitcell
document say which wordline their write delay figures are of. The writes
still land, since the wordline stays up for two steps: the pattern bench on
the extracted core reads back 0 wrong bits at every corner.
