Design review
=============

The plan of the macro was reviewed before any design work by reviewers who had
no part in it and saw only the requirements and the plan. They worked concrete
cases through it by reading and arithmetic, and every fault that held was fixed
in the plan. The table below keeps each fault with its failing case, its fix
and the test or run that covers it. "Now" means the test exists and runs in CI.
"Recorded" means a run outside CI whose result is committed under ``runs/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Isolation driven by sense_en alone stays on through writes, so a
       written-low data line reaches the output latch; in a read the bitline
       alone trips it before sense_en, so a dead sense amplifier passes.
     - Serious
     - Isolation is off while sense_en or write_en is high (hc_senseamp). The
       output latch is set and reset only through its foot device on
       sense_en (hc_outlatch; before this revision, through NANDs with
       sense_en).
     - Now: the access bench checks that dout holds across the writes that
       follow each measured read and never moves before sense_en, and the
       planted fault ``tests/faults/sa_open_tail.patch`` must fail
       read_access_tt, the one-corner copy of read_access (a fault reruns
       its row at every corner, see RV5). With the extracted core and the
       bench-timed controls it failed read_access at every corner and at
       -20 and 100 C. On the first macro's schematic core it passed at ff,
       where the bitline swung fully before sense_en and the isolation
       devices passed that level onto the latch.
   * - DR2
     - Logic between clk8 flops does not fit a 625 ps step at the slow
       Liberty with 5% derate.
     - Serious
     - Johnson counter, glitch-free decodes after the flops, sense_step mux on
       static pins. As built (after RV3): a shift register of clk_d samples
       with nothing between its flops, and each control an AND-OR of
       two-input step decodes and command flops.
     - Now: sequencer_setup_slack from ``flow/sequencer_flow.py`` at the slow
       and fast Liberty with 5% derate, which also prints the control delay
       from clk8 to each output and the longest flop-to-flop path.
   * - DR3
     - A 312 ps clock phase is at the flops' minimum pulse width when the
       clock slew is 100 ps.
     - Serious
     - Clock slew under 80 ps at slow, pulse-width slack reported.
     - Now: sequencer_pulse_width_slack, and the flow script's clock_slew_ns
       at slow.
   * - DR4
     - Twelve always-clocked flops put the sequencer near 1 mW.
     - Serious
     - Four counter flops on clk8, input registers on the 200 MHz counter bit,
       no clock-gate cells. As built: four step flops on clk8, with no clock
       tree of their own, and the input and command flops on CLK.
     - Now: the power bench runs the routed sequencer at transistor level
       on its own supply pin and prints its power (sequencer_mw) beside the
       array's and the clock pins'.
   * - DR5
     - rst_n released on a clk8 edge violates recovery, and a zero-delay
       reset test cannot show it.
     - Serious
     - Two-flop reset synchroniser, self-correcting counter. As built: the
       synchroniser is on CLK, whose 5 ns period holds the release, and the
       step register has no reset (see RV3). The command flops are cleared
       straight from rst_n, but while running is low their D input equals
       their reset value, so a release near a CLK rise cannot upset them.
     - Now: the sequencer bench releases rst_n in every step, and 5 ps
       before, on and 5 ps after every clk8 edge, and asserts it during a
       write and a read. rst_n is cut from timing in the SDC as an
       asynchronous input, so the flow times no recovery path from it.
   * - DR6
     - Bare NAND2 predecoders are active low, so one access raises nine
       wordlines.
     - Serious
     - hc_predec is NAND2 then inverter, active high, stated at hc_rowdec.
     - Now: the pattern bench counts the wordlines that rise in every access
       and fails unless exactly one does.
   * - DR7
     - A goal reads the first printed value of an unbounded row, so the larger
       split could pass the split-over-offset goal.
     - Serious
     - Each bench behind a goal prints one value a run, the worst it measured.
     - Now: the access bench prints the smaller split and the slower access;
       ``tests/test_measure_waveform.py`` feeds ``worst`` unequal values in
       both orders.
   * - DR8
     - The output latch powers up at random and a failed measure keeps its
       old value, so a read that never moved dout could pass.
     - Moderate
     - Each measured read follows a read of the opposite data, and a missing
       crossing is an error.
     - Now: the access stimulus and ``tests/test_measure_waveform.py`` (a
       waveform that never crosses must raise).
   * - DR9
     - A minimum flop on 70 to 80 fF control nets gives 0.5 to 0.6 ns slews.
     - Moderate
     - Sized buffers on each control net and real loads in the SDC.
     - Now: the SDC loads each control with hc_ctlbuf's input (12.0 fF) and
       the address and data outputs with their decoder and driver inputs,
       and the access bench runs the routed sequencer into hc_ctlbuf at
       every corner.
   * - DR10
     - Co-simulation bridges default to 1 ns delays and a 1.0 V high level.
     - Moderate
     - 1 ps delays, out_high of vdd, a kit buffer after every bridge.
     - Now: the pattern row at every corner with the sequencer's RTL
       co-simulated (``benches/sequencer_cosim.sp``).
   * - DR11
     - Eight words cannot test the row decoder.
     - Moderate
     - No decoder coverage is claimed from the pattern. The full-array march
       covers it.
     - Now: model_march, the march on the sequencer RTL and the model.
       Recorded: ``make march`` on transistors at tt (``runs/march.md``).
   * - DR12
     - CI has little time margin.
     - Moderate
     - Cells start in their 1 state by .ic, the typical pattern run is timed
       first.
     - Now: the README records the single-threaded time of the typical
       pattern run.

Second review
-------------

A second reading of the plan found two faults in the sequencer's timing. Both
held for the plan as written, and both are fixed in the sequencer as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - The sequencer sees only clk8 and an asynchronous reset, so nothing tells
       it which of the eight clk8 edges in a CLK period is step 0. A reset
       released in another step puts step 0 up to 1.25 ns after CLK, and read
       access at ss becomes about 3.45 ns against 3.0 ns (the review's sum of
       the plan's 2.2 ns and 1.25 ns, not a run).
     - Serious
     - CLK becomes a data input sampled by clk8 one step later, and the
       counter starts from its detected rise.
     - Now: the sequencer bench releases rst_n in each of the eight steps
       and checks that precharge_b of the first command rises with CLK.
   * - SR2
     - Inputs launched by the processor's CLK flops change one flop delay
       after CLK, while the macro's input registers capture on a counter bit
       that rises at about the same time, so they can take the next command.
     - Serious
     - Zero hold after CLK is specified for every synchronous input, and the
       SDC gives it as a minimum input delay against the generated capture
       clock.
     - Now: sequencer_hold_slack with that constraint (the input registers
       are clocked by CLK itself), the access and power benches, which
       change every input 100 ps after CLK into the routed netlist, and the
       sequencer bench, which changes them 60 ps after CLK.

Review of the first macro
-------------------------

The first macro on transistors was read again against the specification and
tried as a new user would. Five faults held, and all are fixed in this
revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FR1
     - ``signoff/pending`` left out three parts of the specification: the
       script of our own that measures two of the kit's rules, the type 5
       ultra-thin comparison and the banked 2 kbit macro.
     - Moderate
     - Each was listed under a key with no colon. The rule script is now
       built (``layout/rule_figures.py``), so only ``type5_comparison`` and
       ``banked_2kbit`` stay listed.
     - Now: ``signoff/pending``, printed by every CI run;
       ``tests/test_rule_figures.py`` for the script.
   * - FR2
     - The README said nothing of stability and start-up and did not name
       the technique that sets the design apart.
     - Moderate
     - The README states that there is no feedback amplifier and no
       self-biased block (the sense amplifier is a clocked latch, and the
       cells power up at random, which the benches cover by writing before
       reading), and names the technique: the sense-enable step, set by
       static pins from the split and offset measured with mismatch, on the
       short bitlines of the thin cell.
     - Now: the README, section Design.
   * - FR3
     - ``tests/faults/sa_open_tail.patch`` claimed that the latch never
       resolves. At ff the bitline has swung fully before sense_en and the
       read passes without the tail.
     - Moderate
     - The patch's comment says what happens, and where.
     - Now: the fault ``sense_amp_open_tail`` in ``signoff/hagstone.toml``
       must fail read_access.
   * - FR4
     - The leaf schematics were netlists in xschem's file format, with every
       pin labelled, so none showed its circuit, and labels and size
       comments ran over each other.
     - Moderate
     - Every leaf cell is redrawn as a wired schematic, with supplies at the
       top and bottom, inputs on the left, outputs on the right and the
       cross-coupled pairs drawn crossed. The redraw was checked by
       comparing the sorted device lines and the ``.subckt`` line of every
       netlist before and after.
     - Now: ``make netlists``; the comparison was run once on the redraw
       itself, before any resizing.
   * - FR5
     - ``make test`` in a fresh clone stopped with "No module named pytest",
       because only ``.ci/run`` installed it.
     - Moderate
     - ``make`` and ``make test`` set up ``build/venv`` with numpy, pytest
       and klayout themselves, and put it first on PATH for the post
       scripts. ``.ci/run`` only installs the Debian packages and calls
       ``make test``.
     - Now: ``.ci/run`` in a fresh clone.

Review of the changed plan
--------------------------

The plan was changed after the first macro (the sequencer takes CLK as an
input, the core is drawn and extracted, the model and the datasheet are
defined) and read once more. Eight faults held, and all are fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - The sequencer's own chain at slow (clock tree, clock-to-Q, decode,
       sense_step choice) puts each control at the macro pin 1.0 to 1.26 ns
       after its step edge, not the 0.65 ns that the benches used, so the
       first macro's 2.55 ns at ss, -20 C becomes about 2.9 to 3.2 ns.
     - Serious
     - The sequencer must deliver every control within 0.95 ns, with the
       sense_step choice as a static AND-OR after the decodes. Until the
       routed sequencer existed, the benches launched their controls 0.95 ns
       after each step, and the macro's own read path was shortened (see the
       README).
     - Now: read_access at every corner and at -20 and 100 C on the
       extracted core with the routed sequencer at transistor level, and the
       flow script's control_delay_ns at slow.
   * - RV2
     - CLK sampled exactly on a clk8 edge is seen at step 0 or step 1 by
       chance, so co-simulation and the routed netlist can run a whole step
       apart.
     - Serious
     - CLK reaches the sequencer through a kit delay cell (clk_d) placed in
       hc_sram, outside the synthesised block, and the SDC gives clk_d that
       input delay.
     - Now: the sequencer bench with clk_d at 0.10, 0.22 and 0.35 ns, and
       ``benches/check_steps.py`` after every signoff run, which counts every
       control edge of the co-simulated pattern and of the routed access
       runs in steps and checks that both views issue step 0 within one
       step of each other at tt.
   * - RV3
     - A self-correcting, steerable Johnson counter needs a gate in its
       loop, and 625 ps cannot hold it at slow.
     - Serious
     - The step register is a shift register of clk_d samples, aligned four
       clk8 edges after any start, with no feedback.
     - Now: sequencer_setup_slack, and the sequencer bench, which forces the
       step register to each of its 16 codes in each of the eight steps and
       checks the command that follows.
   * - RV4
     - The first command after reset release is lost for most release steps.
     - Serious
     - The controls stay idle until one whole CLK period after rst_n is
       released, and the datasheet gives the number of cycles before the
       first command.
     - Now: the sequencer bench issues a read and a write at the first
       allowed edge and one edge earlier for each release, and checks that
       the first command comes a whole CLK period or more after rst_n rose.
       The datasheet states the three CLK cycles.
   * - RV5
     - With the extracted core, the routed sequencer, co-simulation and more
       faults, CI on a 2-core machine can pass 120 minutes.
     - Serious
     - The access and pattern runs were timed at tt before anything was
       built on them, each new fault is aimed at LVS, the sequencer bench or
       a one-corner row (sa_offset_budget), and the whole run is kept under
       about 180 CPU-minutes.
     - Now: the README records the single-threaded times and the CI run's
       wall time and CPU minutes. The run of the first routed-sequencer
       revision missed the budget (38 min and 211 CPU-minutes on 8 cores),
       and with the levers of CR3 the clean-clone run took 17 min 9 s and 95
       CPU-minutes (Design failures).
   * - RV6
     - The model put sense_en one step late (27% error at tt).
     - Moderate
     - sense_en at step k, with k = 2 + sense_step.
     - Now: model_error_pct, with the model's read access at tt against the
       access bench's.
   * - RV7
     - The model's control delay cannot come from the RTL, which has no
       delay in Icarus.
     - Moderate
     - t_control comes from the routed sequencer netlist driving hc_ctlbuf
       at transistor level, inside the model bench.
     - Now: model_error_pct. The model bench's control deck runs the routed
       netlist into hc_ctlbuf.
   * - RV8
     - Under a layout fault only nets labelled in the top cell are
       reachable, and the benches set all 256 cells by ``.ic``.
     - Moderate
     - The layout fault is aimed at LVS, and the cell is drawn once as a
       subcell with instances named as in ``spice/hc_core.sp``, so that the
       extracted names (such as xcell_15_15_q) stay reachable.
     - Now: the fault in ``signoff/hc_core.toml`` must fail LVS, and every
       macro bench sets its cells through the extracted names.

Review of the sequencer as built
--------------------------------

The sequencer as built (RTL, SDC, flow configuration, hc_sram and the
co-simulation deck) was read by a reviewer with no part in it, against the
plan's requirements, with static timing of the routed netlist at the slow and
fast Liberty and a short Icarus run of the RTL. Two faults held. The step
decodes, the control timing (0.90 ns at slow with derate), clk_d, zero hold
and reset were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - NR1
     - In an idle cycle after any command, the step decodes move to step 0
       on clk8 before the command flops fall through the CLK tree, so
       precharge_b rises for up to 0.5 ns at slow (a 0.07 to 0.24 ns runt at
       fast), against "outputs glitch-free". With CLK held and clk8 running,
       the last command's flops keep precharge off for good.
     - Moderate
     - None in the logic: the pulse comes while no wordline is up, so the
       bitlines only float precharged, and the suggested fix (a command flag
       that falls at step 7) puts a gate into the step-0 path, which has
       0.05 ns to spare at slow. The pulse and its cause are written in the
       sequencer's document, and the datasheet requires rst_n low before the
       clocks stop.
     - Now: gone with the step-1 precharge release (CR2, RL1). Every
       precharge_b term starts at step 1, and every step decode is closed at
       steps 7 and 0, so an idle cycle moves no control. The sequencer
       bench's idle cycles check that nothing changes in them, and
       ``benches/check_steps.py`` expects no edge in an idle cycle.
   * - NR2
     - The SDC's multicycle paths from the command flops to precharge_b
       also covered the flops' falls, which end the NR1 pulse at step 0 (1.04
       ns at slow after a read at sense step 5), and the hold multipliers,
       given against the 5 ns launch clock, moved the hold checks by whole
       CLK periods.
     - Moderate
     - Rises into precharge_b keep their four steps, falls get the whole
       cycle (the end of the NR1 pulse, with no wordline up), and every hold
       multiplier is given against the capture clock (-end), so the hold
       checks stay at the step-0 edge.
     - Now: sequencer_setup_slack and sequencer_hold_slack from
       ``flow/sequencer_flow.py``. With the step-1 release the precharge_b
       paths from the command flops take the same multicycles as wl_en and
       write_en (setup to step 1, hold at the step-0 edge).

Review of the complete macro
----------------------------

The complete macro was reviewed after both configurations passed sign-off. Its
netlists, decks and CI figures were read, CI was run on a clean clone, and the
leakage bench, one bitcell at ff by ``.op`` and the sequencer RTL in Icarus
with CLK stopped after a read were run as well. "Later" means that the test
belongs to the later design work and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - leakage_per_bit was divided by 512 bits, but the array holds 256 (16 x
       16 cells, 32 words of 8 bits), and the bench counted vdd alone,
       without the sequencer's vdd_seq. At ff, 1.32 V, 100 C, vdd draws 2.64
       uA and vdd_seq 1.82 uA, which is 10.3 nA a bit on vdd alone and 17.4
       nA a bit for the whole macro, against 10 nA. One cell leaks 4.7 nA, so
       the array takes 1.21 uA and the periphery 1.43 uA.
     - Serious
     - Every per-bit figure is divided by 256, and the standby current
       counts every supply pin of the macro. The standby current must come
       down to at most 8 nA a bit (2.05 uA), which is a 74% cut of the
       periphery and sequencer. The expected way is a sleep pin whose header
       devices switch off the periphery and the sequencer while the array
       keeps its supply.
     - Now: the leakage bench (``benches/leakage.sp``, post script
       ``benches/post_leakage.py``) counts every supply pin of the macro
       (vdd_array, vdd and vdd_seq) over 256 bits, first awake with the
       clocks stopped (awake_per_bit_na, the standby current without sleep)
       and then asleep (leakage_per_bit_na, the row), and prints each pin's
       figure. leakage_per_bit holds the specification's 10 nA at every
       corner and our own row leakage_standby holds 8 nA at ff. The same run
       wakes the macro and reads two stored words back (sleep_retention).
       The table of each block's standby current before the fix is in
       Design failures, "Standby current three quarters over its budget",
       and ``make standbysplit`` writes it for the macro with sleep.
   * - CR2
     - After a read, the processor's clock gate holds CLK low while clk8
       keeps running. The step register then rests at step 0 (0000) and the
       read's command flop keeps precharge_b high, so 100 ns after the stop
       Icarus shows precharge_b at 1 and wl_en at 0. The bitlines float and
       droop by about 1 V/us at ff, 100 C, and the first command after CLK
       restarts fires a wordline onto discharged bitlines, which destroys
       the row it reads. The datasheet forbids stopping the clocks with
       rst_n high, yet a processor gates its clocks all the time.
     - Serious
     - Precharge is released at step 1 together with the wordline (RL1), so
       step 0, where a stopped CLK rests, has no control active.
     - Now: the sequencer bench (Icarus) holds CLK low and high with clk8
       running for 20 steps and for 1, 3 and 40 CLK periods after a read at
       each sense_step, a write and an idle cycle, and stops both clocks at
       each of the eight steps of a read and a write, each followed by a
       read and a write against the model. The clockstop bench at ff,
       1.32 V, 100 C (extracted core as loads, routed sequencer) writes and
       reads row 15, holds CLK low for three periods, freezes both clocks at
       step 0 of a read for three periods and reads the row after each
       restart: clockstop_read and clockstop_bitline.
   * - CR3
     - The clean-clone CI run took 32.6 min and 177 CPU-minutes on 8 cores
       (the run recorded under RV5 took 38 min and 211), so a 2-core machine
       needs about 100 of its 120 minutes before the type 5 and 2 kbit
       benches are added. Most of it is the co-simulated pattern runs (15 to
       18 min each) and eleven access runs with the routed sequencer (5 to 6
       min each), and every access run spends its first three CLK cycles on
       reset.
     - Serious
     - Before the later work, CI must take at most 25 min and 130
       CPU-minutes (RL5). Each lever is kept only where it gives the same
       figures at tt and ss (bit errors equal, access within 1%). The levers
       are the reset state set by ``.ic``, fewer cycles, the trapezoidal
       method and the rows that a bench does not address simulated as loads.
     - Now: the routed sequencer's flops and the output latches are started
       by ``.ic`` in the access and power benches, so no CLK cycles go to
       reset, the pattern bench uses the trapezoidal method, and the rows
       that the pattern, access and power benches do not address are
       simulated as loads (hc_core_loads, derived from the extracted core by
       ``benches/core_loads.py`` and checked against each run's own
       extracted core by ``benches/check_extracted.py``). Two levers were
       tried and not kept: five access cycles instead of six and the
       trapezoidal method in the access and power benches both moved a
       figure (Design failures). The before-and-after figures are in the
       README with the wall time and CPU-minutes of the clean-clone CI run.
   * - CR4
     - The datasheet asks for inputs 2.0 ns before CLK only because the SDC
       gives them 3.0 ns of input delay. The flops need far less, and the
       processor loses 40% of its cycle. The kit's 256 x 8 macro needs no
       setup and up to 1.1 ns of hold at slow.
     - Moderate
     - The SDC constrains the inputs with the setup that the datasheet
       promises (at most 0.5 ns before CLK at the slow Liberty with derate)
       and zero hold, and the flow prints both slacks.
     - Now: the SDC gives the inputs 0.5 ns of setup and zero hold, and
       ``flow/sequencer_flow.py`` prints input_setup_slack and
       input_hold_slack at slow and fast for both routed blocks. The
       datasheet's Setup and hold gives them beside the kit's 256 x 8 macro,
       from its slow Liberty.
   * - CR5
     - The sequencer draws 0.53 mW on vdd_seq against the plan's 0.40 mW,
       more than the array and periphery, and the macro's 0.92 mW leaves 8%
       to the 1 mW limit. The routed netlist has five buf_8 in the CLK tree
       for 22 flops at 200 MHz and 16 hold-fix delay cells.
     - Moderate
     - Find on transistors where the sequencer's current goes and cut it to
       at most 0.33 mW, its share of the power budget at tt.
     - Now: the power row and the sequencer's own figure, sequencer_mw, in
       every CI run. The split of the sequencer's power by group of cells on
       transistors and each attempt to cut it are in Design failures, "The
       sequencer's power cut short of its aim". The tree and the hold cells
       were cut; the flops hold the rest up.
   * - CR6
     - Typical read access is 1.97 ns against the 2.0 ns stretch row, a
       1.5% margin. At ss the bitline is split by 484 mV when sense_en rises
       (44 offset sigmas), so a finer sense step could gain a few hundred
       picoseconds.
     - Moderate
     - Left to the later work.
     - Later: none is defined yet, since the finer sense step is not
       designed. The margin itself is read_access_typical in every CI run.

Review of the plan for the later work
-------------------------------------

The plan for the later work (standby and stopped clocks, the type 5
comparison, the banked 2 kbit and the CPU and power budgets) was read against
the specification and the complete macro, by reading and arithmetic, before
any of it was built. Each fault was checked against the RTL, the thin-cell
reference paper and the kit's 256 x 8 datasheet, and the plan was fixed
without easing any requirement.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RL1
     - A fifth step sample that idles the controls does not make a stopped
       CLK safe. With CLK held high for five steps in a read, the controls
       idle, then CLK falls and the register reads step 5, so sense_en fires
       again on precharged bitlines (split about 0 V against an offset sigma
       of 11 mV) and dout takes random bits. With both clocks frozen in step
       0 of a command, precharge is off with no wordline up, the bitlines
       leak away in about 2 us at ff, 100 C, and step 1 writes the row at
       random.
     - Serious
     - Precharge is released at step 1 with the wordline, and the 4-bit step
       register is kept. Every frozen state then leaves precharge on, a
       wordline up on its own row's bitlines, or the wordline down.
     - Now: the sequencer bench's stopped-clock cases (CR2) fail if
       precharge_b is high while the register reads step 0 or sense_en rises
       twice in one command. A copy of the RTL with a fifth sample that
       idles the controls, run once outside CI on the revision before the
       write's wordline moved to step 2, failed them (3000 failed checks,
       sense_en rising twice among them). The clockstop bench
       freezes both clocks at step 0 of a read on transistors. read_access,
       bitline_split, write_delay, write_delay_mismatch and pattern run at
       every corner of their rows with the overlap at step 1. The write's
       wordline moved to step 2 to hold write_delay (Design failures,
       "Write delay tripled with the wordline at step 1").
   * - RL2
     - With vdd_seq switched off in sleep, the sequencer's flops (command,
       write, read_at, s and addr_q) power up at random. A state such as
       write at 1 with s at 1000 raises wl_en and write_en as the rail comes
       up and writes random data into a random word. ngspice powers flops up
       the same way every time, so a bench that wakes and reads back passes
       by luck.
     - Serious
     - Sleep clears the sequencer (its internal reset is rst_n and not
       sleep, released once the rail is up), and the first command is taken
       at the third CLK rise. The precharge devices stay on the kept VDD,
       and so does hc_outlatch, or else the datasheet declares dout
       undefined after sleep.
     - Now: the wake bench (``benches/wake.sp``) starts asleep with the
       routed flops set by ``.ic`` to a write of the far word in its
       wordline step, wakes, and must hold every wordline, precharge_b,
       write_en and sense_en at the macro's control buffers below 100 mV
       until the third CLK rise (wake_controls_idle) and read the far and the
       near word back (wake_read), at every corner. The sequencer bench's
       sleep case holds every flop of hc_sequencer at X from sleep until
       clear_n rises and fails on any control that is not 0 before the third
       CLK rise after the wake.
   * - RL3
     - In the 2 kbit, a read of bank 7 follows a read of bank 0. An output
       select loaded at CLK switches about 0.5 ns after CLK, and dout shows
       bank 7's old latch content at about 0.7 ns, 2 ns early. If that old
       content already equals the new data, read access measures the mux,
       and a dead bank passes.
     - Serious
     - The select register is loaded at the read's sense step, from the
       step decode and the bank bits registered at step 0.
     - Later: a case of the 2 kbit bank pattern that reads bank 7 right
       after a read of bank 0, with bank 7's output latches preset to the
       new data. A dout edge before bank 7's sense_en is an error.
   * - RL4
     - The broadcast addr_q and din_q switch the predecode lines, mux
       selects and write-driver inverters of every unselected bank, about
       90 fF a bank a cycle, or 0.19 mW for seven banks. With about 0.2 mW
       of spine wires and decodes on top, the 2 kbit draws about 1.1 to
       1.25 mW against 1 mW, and a run with the unselected banks as loads
       cannot show it.
     - Serious
     - Each bank's address and data inputs are held while it is unselected,
       so its loads are exact, and the 2 kbit gets its own power budget (at
       most 0.25 mW for spine wires, per-bank decodes, output select and
       held inputs).
     - Later: the 2 kbit power row, and one recorded run with every bank's
       periphery on transistors against the run with loads only.
   * - RL5
     - The trapezoidal method and no reset cycles bring the pattern runs
       from 79 to 90 down to about 60 CPU-minutes and the access runs from
       about 62 to 32, about 155 in all, so they cannot reach 120. A pattern
       over two whole 2 kbit banks would be one serial run of 35 to 69 min,
       which a 2-core CI cannot take.
     - Serious
     - Before the later work, at most 130 CPU-minutes, with the rows that a
       bench does not address simulated as loads. The 2 kbit adds only
       short runs to CI (a few cycles over banks 0 and 7 with reduced
       arrays), its full patterns are recorded runs, and everything together
       stays within 180 CPU-minutes.
     - Now: the levers built for CR3, with the before-and-after figures in
       Design failures and the clean-clone wall time and CPU-minutes in the
       README. Later: the short 2 kbit runs, each timed single-threaded at
       tt before anything is built on it, and the README's clean-clone
       figures once type 5 and the 2 kbit are added.
   * - RL6
     - From the measured 2.43 ns at ss, -20 C, the farthest 2 kbit bank adds
       control wire (0.10 to 0.15 ns), a series bank driver (0.1 ns), a
       heavier output stage (0.05 ns) and a two-level 8:1 mux (0.15 to 0.25
       ns), so its read access comes to 2.75 to 3.0 ns against 3.0 ns.
     - Moderate
     - The bank term sits inside the existing AND-OR with no driver in
       series, the output select has one level, and the 2 kbit read budget
       starts from the measured figure.
     - Later: read access of the farthest bank with a schematic spine, run
       before anything else is built on the 2 kbit.
   * - RL7
     - Eight of today's banks leak 8 x 2.64 uA = 21.1 uA at ff, which is
       10.3 nA a bit before the sequencer is counted, against 10 nA.
     - Moderate
     - The 2 kbit is built from the bank after the standby fix, and sleep
       switches off the periphery of every bank.
     - Later: the 2 kbit leakage row at ff over 2048 bits in the standby
       state, with every bank simulated.
   * - RL8
     - A type 5 cell in straight diffusion strips has one width a strip, so
       a 0.40 um driver and a 0.30 um access cannot share a strip without a
       notch.
     - Moderate
     - The design records its choice (a jog, separate strips strapped in
       Metal1, or other sizes). Other sizes get their own schematic
       (hc_bitcell5) and core netlist, and rnm and writedelay run on the new
       cell.
     - Later: LVS of hc_core5 against its own schematic core
       (``signoff/hc_core5.toml``), and the cell rows on the new cell.
   * - RL9
     - The plan had type 5 a third larger than type 4 with a slightly slower
       write, but the thin-cell reference paper gives 48% larger at 32 nm
       (4.730 against 3.186 um2) and a write 27 to 33% slower. The core's
       split after one step (740 mV of 1080 mV) is near saturation, so a 20%
       change in bitline capacitance moves it only about 10%.
     - Moderate
     - The paper's figures are quoted as they stand, and the cores are
       compared on the time to a 90 mV split and the initial slope.
     - Later: the type 5 table from one CI run of hc_core and hc_core5.
   * - RL10
     - A 2 kbit pattern over banks 0 and 7 never exercises the wiring of
       banks 1 to 6. A swapped control or dout net, or a5 and a6 exchanged,
       passes every 2 kbit row, and the Icarus bench checks only the RTL.
     - Moderate
     - A script writes the 2 kbit top netlist from the same bank count as
       the RTL, and a recorded run writes and reads one word in every bank,
       with each array reduced to its addressed row and column.
     - Later: that recorded run, one word written and read back in each of
       the eight banks.

Review of the leakage landing
-----------------------------

The landing that measured the leakage row honestly was run from a clean
clone, and the waveforms of the access run at ss, -20 C were read at the
sequencer's pins, the buffered sense_en, the data lines of bit 7 and dout7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - sense_en falls at step 7 and the sense amplifier's isolation joins
       its latched nodes, one of them at 0 V, to the data lines about 0.3 ns
       before precharge returns, so every read that follows a read starts
       with dl and dlb 60 to 80 mV apart toward the previous data (1.035
       against 1.098 V at ss, -20 C). It costs about an eighth of the split
       at the default step.
     - Serious
     - The sense amplifier's nodes are restored inside the precharge window:
       the longer precharge that releasing it at step 1 gives, or sense_en
       ended earlier, or reset devices on the precharge signal.
     - Now: the access bench prints dataline_start_mv, the largest
       difference between any bit's data lines as the addressed wordline of
       each read passes 10% of the supply, against our own dataline_start
       row (10 mV) at every corner and at -20 and 100 C. The step-1 release
       alone met it (5.0 mV at ss, -20 C, where the revision before gave
       120 mV on bit 7); the sense amplifier of LR2 keeps it there.
   * - LR2
     - The isolation turns off two gate delays after the tail turns on, so
       the latch pulls its data line and bitline to 0.105 V before it is cut
       off, resolving against about 25 fF instead of its own few femtofarads.
     - Serious
     - The isolation is switched by the same edge as the tail, or ahead of
       it.
     - Now: the isolation device next to each latch node is gated by
       sense_en itself, the tail's own gate, in series with one on write_en.
       The access bench prints sense_to_dout_ns, dataline_low_v,
       latch_split_mv (q - q_b as the tail turns on) and split_time_ns, and
       saoffset drives sense_en with the macro's rise, measured in the
       access run (sense_en_rise_ps). The figures before and after are in
       Design failures, "Sense amplifier cut off two gate delays after its
       tail".
   * - LR3
     - On a fresh clone ``make`` drew the core and stopped: layout/layout.mk
       was included before ``all``, so its first target was the default goal,
       and the netlists and the typical pattern run that the README promises
       never happened.
     - Moderate
     - The Makefile sets the default goal to ``all``, and ``make`` ends by
       printing the pattern's bit_errors.
     - Now: ``tests/test_make_default.py`` reads ``make -n`` and finds the
       typical pattern run, with its figure printed after it, and the
       netlists built before it.

Review of the changed plan for the standby and read-path work
-------------------------------------------------------------

The changed sections of the plan (timing, standby and stopped clocks, power
budget) and the two pieces of work that follow from them were read against
the built RTL and cells, by reading. Releasing precharge at step 1 held in
every case that was worked through.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SP1
     - A sequencer reset of "rst_n and not sleep" is released within a gate
       delay of sleep falling, while vdd_seq still ramps, so the flops settle
       at random (a write with the wordline step decoded) and wl_en and
       write_en can fire before the first CLK rise reloads the command.
     - Serious
     - The clear is held from the kept supply until the rail is good: sleep
       is registered in hc_sleepctl, and its two synchroniser flops hold the
       sequencer cleared until the second CLK rise after the wake, a whole
       CLK period after the headers turn on. running, also kept, gates every
       control until then.
     - Now: the wake bench (wake_controls_idle, wake_read at every corner)
       and the sequencer bench's sleep case, with every flop at X until
       clear_n rises. A copy of hc_sleepctl that released its clear straight
       from rst_n and not sleep gave 653 failures in that case, and a copy of
       hc_sequencer without the running gates 1550.
   * - SP2
     - Asleep, the precharge row holds every bitline at vdd_array, and the
       column mux PMOS and the sense amplifier's isolation PMOS had their
       n-wells on the switched vdd. Once that rail is 0.4 V down their
       junctions forward-bias and the periphery is fed from vdd_array.
     - Serious
     - hc_colmux's n-well is on the kept vdd, and every PMOS of
       hc_senseamp sits in an n-well on its own pin vnw, tied to the kept
       vdd. hc_outlatch is switched off with the rest of the bit slice, and
       the datasheet says that dout is undefined after sleep. (Kept on vdd
       with clamps on its inputs, it left the standby row 3% of margin.)
     - Now: the leakage bench prints vdd_array asleep (array_ua) beside
       vdd_array awake (array_awake_ua), and the switched rails' voltage
       asleep (periphery_rail_mv, sequencer_rail_mv), at every corner.
   * - SP3
     - After the array's 1.316 uA at ff, about 0.73 uA is left for the
       headers, the kept output latches and the sleep logic. A thin-oxide
       header sized for droop at ss, -20 C needs 100 to 200 um a rail and
       leaks 0.6 to 2 uA.
     - Serious
     - Thick-oxide headers (sg13_hv_pmos, 400/0.45 um each, two on each
       switched rail) with MIM decoupling, 5.4 pF on the periphery's rail and
       2.7 pF on the sequencer's.
     - Now: the leakage bench prints each rail's header off-current
       (periphery_header_na, sequencer_header_na) and the access bench the
       droop that each header adds to its rail (periphery_droop_mv,
       sequencer_droop_mv) at every corner, ss, -20 C among them.
   * - SP4
     - A sense amplifier reset on the precharge signal fights the tail from
       precharge's return at step 3 until sense_en falls at step 7, 50 to
       100 uA a bit.
     - Serious
     - A reset only while sense_en is low, or sense_en ended at the
       precharge step; the step-1 precharge release first.
     - Now: no reset on the precharge signal was needed. The step-1 release
       met LR1 alone. The PMOS that holds the tail at the supply acts only
       while sense_en is low, so it never fights the tail. The power row at
       tt and dataline_start (LR1) cover it.
   * - SP5
     - At about 25 fJ a clock edge, the four clk8 flops and the 22 CLK flops
       alone take about 0.27 mW, so the sequencer may end near 0.45 mW and
       the macro near 0.85 mW.
     - Moderate
     - The 0.75 mW aim stays, and where it is not reached the figures say
       what holds it up.
     - Now: the power bench's sequencer_mw and clock_pins_mw in every CI
       run, and the split by group of cells in Design failures, "The
       sequencer's power cut short of its aim".
   * - SP6
     - A wake bench that enters sleep from a running macro cannot then set
       the flops by ``.ic``, which acts only at time zero.
     - Moderate
     - Two runs: the leakage bench enters sleep from a running macro, takes
       the current, wakes and reads back, and the wake bench starts asleep
       with the flops set toward the worst state and wakes.
     - Now: both benches at every corner.
   * - SP7
     - Sleep rising at step 1 of a write clears the command and leaves the
       cell half-written. An isolation cut ahead of the tail changes what
       the split row measures, and the SDC's precharge_b multicycles were
       written for the step-0 term.
     - Moderate
     - Sleep is registered on CLK in the kept domain and taken only at a
       CLK rise that takes no command, and the datasheet says when it may
       rise. The multicycles follow the step-1 release, and the flow prints
       how far precharge_b's release can lag wl_en's rise at the
       sequencer's pins at slow and fast (precharge_lag).
     - Now, for sleep: the sequencer bench's sleep case raises sleep in step
       3 of a read and of a write and with ce high through a stream, and
       every command must finish exactly as the model says. For the
       multicycles: sequencer_setup_slack and sequencer_hold_slack, and
       precharge_lag_slow_ns and precharge_lag_fast_ns from
       ``flow/sequencer_flow.py``. For the isolation: see LR2.
