Design review
=============

The plan of the macro was reviewed before any design work by reviewers who had
no part in it and saw only the requirements and the plan. They worked concrete
cases through it by reading and arithmetic, and every fault that held was fixed
in the plan. The table below keeps each fault with its failing case, its fix
and the test or run that covers it. "Now" means the test exists and runs in CI
today. "Later" means the part that the test needs is not built yet, and the
item stands in ``signoff/pending`` until it is.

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
       output latch sets and resets only through NANDs with sense_en
       (hc_outlatch).
     - Now: the access bench checks that dout holds across the writes that
       follow each measured read and never moves before sense_en, and the
       planted fault ``tests/faults/sa_open_tail.patch`` must fail
       read_access. Note that the fault fails read_access at tt, ss, sf and
       fs but not at ff. There the bitline swings fully before sense_en at
       step 2, and the isolation devices pass that low level straight onto
       the latch, which then needs no tail to hold it.
   * - DR2
     - Logic between clk8 flops does not fit a 625 ps step at the slow
       Liberty with 5% derate.
     - Serious
     - Johnson counter, glitch-free decodes after the flops, sense_step mux on
       static pins.
     - Later: sequencer_setup_slack from the flow.
   * - DR3
     - A 312 ps clock phase is at the flops' minimum pulse width when the
       clock slew is 100 ps.
     - Serious
     - Clock slew under 80 ps at slow, pulse-width slack reported.
     - Later: sequencer_pulse_width_slack.
   * - DR4
     - Twelve always-clocked flops put the sequencer near 1 mW.
     - Serious
     - Four counter flops on clk8, input registers on the 200 MHz counter bit,
       no clock-gate cells.
     - Later: the power bench with the sequencer's routed netlist prints its
       supply current as its own figure.
   * - DR5
     - rst_n released on a clk8 edge violates recovery, and a zero-delay
       reset test cannot show it.
     - Serious
     - Two-flop reset synchroniser, self-correcting counter.
     - Later: sequencer bench cases around the recovery window, recovery and
       removal slack from the flow.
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
     - Now in part: the benches drive each control through a kit buffer into
       hc_ctlbuf at about 0.65 ns after its step, and read_access runs at
       every corner. Later: the sequencer's own buffers and SDC.
   * - DR10
     - Co-simulation bridges default to 1 ns delays and a 1.0 V high level.
     - Moderate
     - 1 ps delays, out_high of vdd, a kit buffer after every bridge.
     - Later: the pattern row with the co-simulated sequencer.
   * - DR11
     - Eight words cannot test the row decoder.
     - Moderate
     - No decoder coverage is claimed from the pattern. The full-array march
       covers it.
     - Later: the march on the model in CI and on transistors at tt.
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
hold for the plan as written. The sequencer is not built yet, so both rules are
written into its description (``doc/sequencer.rst``) and both cases stand in
``signoff/pending``.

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
     - Later: a sequencer bench case for a reset release in each of the
       eight steps, checking step 0 against CLK.
   * - SR2
     - Inputs launched by the processor's CLK flops change one flop delay
       after CLK, while the macro's input registers capture on a counter bit
       that rises at about the same time, so they can take the next command.
     - Serious
     - Zero hold after CLK is specified for every synchronous input, and the
       SDC gives it as a minimum input delay against the generated capture
       clock.
     - Later: sequencer_hold_slack with that constraint, and routed-netlist
       benches that change inputs one fast flop delay after CLK.
