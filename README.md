# hagstone-cache

Hagstone-cache is a 256-bit single-port SRAM macro in IHP SG13G2 for the
scratchpad of a small processor. The array is 16 rows by 16 columns of
thin-cell (type 4) 6T bitcells, and a 2:1 column mux gives 32 words of 8 bits.
The specification's first line says 512 bits, but the arrangement it gives
holds 256, so every figure per bit in this project is divided by 256.
It runs at 200 MHz from one supply of 1.08 to 1.32 V over -20 to 100 C. Each
200 MHz cycle is timed in 625 ps steps of a clock at eight times the macro
rate, and every margin is measured on transistors over corners and mismatch.

The macro is complete in this revision: the core is drawn in Magic and
extracted, the periphery is schematics with estimated wire loads, and the
sequencer is SystemVerilog (`rtl/hc_sequencer.sv`) taken through the kit's
stock OpenROAD flow. The pattern bench co-simulates the sequencer's RTL in
Icarus through d_cosim, and the access, power, leakage and wake benches run
its routed netlist as kit cells at transistor level. A sleep pin switches the
periphery and the sequencer off through thick-oxide headers while the array
keeps its data, which brings the standby current to 6.5 nA a bit at ff. A real-number model of the
macro (`rtl/hc_sram_model.sv`) takes its parameters from block runs at each
corner and carries the full-array march and the sense_step sweep in CI. The
datasheet is `doc/datasheet.rst`.

```
 CLK ─► dlygate ─ clk_d ─┐
 clk8, rst_n ───────────►│ hc_sequencer      │─ precharge_b, wl_en, ─► hc_ctlbuf x4
 ce, we, a[4:0], ───────►│ (SystemVerilog,   │  write_en, sense_en        │
 din[7:0], sense_step ──►│  routed)          │─ addr_q, din_q ─┐          ▼
                                                              │  a[4:1] ─► hc_rowdec ── wl[15:0] ──► ┌──────────────────────────────┐
                                                              │           (2 x hc_predec,            │ hc_core: 16 x 16 hc_bitcell  │
                                                              │            16 x hc_wldrv)            │ + hc_precharge row           │
                                                              │  a0 ─────► hc_colsel ── sel ──┐      └──────────────┬───────────────┘
                                                              │                               ▼               bl/blb[15:0]
                                                              └► din ─► 8 x [ hc_colmux ─ dl/dlb ─ hc_writedrv, hc_senseamp ─ hc_outlatch ] ─► dout[7:0]
```

## Blocks

| Block | Kind | Contents |
|---|---|---|
| hc_bitcell | xschem | 6T cell, driver 0.40/0.13, access 0.30/0.13, pull-up 0.30/0.13, resized from the 6:4:3 start (`doc/cell.rst`) |
| hc_precharge | xschem | two PMOS to VDD and an equaliser on precharge_b |
| hc_colmux | xschem | transmission gates, one pair for each bitline pair |
| hc_writedrv | xschem | inverters and NMOS pass devices on write_en |
| hc_senseamp | xschem | latch type, input pair 1.80/0.13, NMOS tail on sense_en, each data line to its latch node through two PMOS in series, one off with sense_en itself and one off with write_en, and a PMOS that holds the tail at the supply while sense_en is low; every PMOS in an n-well on its own pin, kept powered in sleep |
| hc_outlatch | xschem | skewed inverters, then a latch whose nodes are pulled down through one foot device on sense_en, output inverter |
| hc_predec | xschem | 2:4 predecoder, NAND2 then inverter, active-high lines |
| hc_wldrv | xschem | NAND3 of two predecode lines and wl_en, then the wordline inverter; an NMOS holds the wordline low while the sequencer is cleared |
| hc_colsel | xschem | mux select drivers from a0 |
| hc_ctlbuf | xschem | two-stage buffer at each control input, about 10 fF on its pin; an NMOS holds the output low while the sequencer is cleared |
| hc_header | xschem | power switch: a thick-oxide PMOS header, 400/0.45 um, and a discharge NMOS that grounds the switched rail in sleep |
| hc_core | Magic Tcl, `layout/hc_core.tcl`; SPICE reference typed out by `spice/gen_core.py` | the array, its precharge row and two tap rows, drawn and extracted |
| hc_rowdec, hc_io, hc_sram | SPICE | decoder, eight bit slices, the macro with the CLK delay cell, the sequencer, the sleep control, four headers and the MIM decoupling of the two switched rails |
| hc_sequencer | SystemVerilog, `rtl/hc_sequencer.sv`; flow in `flow/` | the 625 ps step sequencer (`doc/sequencer.rst`), on a switched rail, routed by the kit's stock OpenROAD flow |
| hc_sleepctl | SystemVerilog, `rtl/hc_sleepctl.sv`; flow in `flow/` | the sleep register and the reset synchroniser, on the kept supply, routed by the same flow |
| hc_sram_model | SystemVerilog, `rtl/hc_sram_model.sv` | real-number model of the macro behind the sequencer |

Leaf cells are in `cells/`, each device with the reason for its size beside
it. Schematics carry junction areas, and the upper levels other than the core
carry estimated wire loads (the kit's `cparasitic`), each with its reason. The
core's netlist in `spice/hc_core.sp` is the reference for LVS only, so it has
no wire loads.

## Design

The technique that sets this macro apart is the sense-enable step. sense_en
is issued on one of four 625 ps steps, chosen by two static pins
(sense_step), and the setting is picked from the bitline split and the sense
amplifier's offset that we measure on transistors with mismatch, not from a
fixed split assumed by a compiler's Liberty. The thin (type 4) cell keeps the
bitlines short (about 7 fF of extracted wiring for 16 rows), so the split
grows quickly and the default setting (sense_en at step 2) is far from the
six-sigma bound.

There is no feedback amplifier and no self-biased block in the macro, so there
is no loop whose stability or start-up must be shown. The sense amplifier is a
clocked latch that resolves from the split on each read, and the bitcells
power up at random, which the benches cover by writing a cell (or setting it
by `.ic`) before they read it.

The read path is: CLK, the sequencer's step register and decode, sense_en at
the sequencer's pin after step 2, hc_ctlbuf, the sense amplifier, the output
latch and dout. The output latch can only move while sense_en is high,
because both of its pull-downs go through one foot device on sense_en, and
the sense amplifier's isolation is off while sense_en or write_en is high, so
neither bitline droop before sensing nor a write can reach dout. The
isolation device next to each latch node is gated by sense_en itself, the
tail's own gate, so the data lines are cut off on the edge that starts the
latch and the latch resolves against its own nodes, not against a data line
and a bitline. Precharge is released at step 1, with a read's wordline, so
the sense amplifier's nodes have two precharged steps after sense_en falls
at step 7, and every read starts with its data lines within a few millivolts
(the dataline_start row). A write raises its wordline a step after its
driver, at step 2, so the driver has pulled one bitline down before the cell
is opened.

The sequencer (`doc/sequencer.rst`) takes its step from a shift register of
CLK samples on clk8, with CLK delayed by a kit delay cell so that its rise is
never sampled on a clk8 edge, and builds each control from two-input step
decodes and command flops loaded at CLK. The processor sees a plain
synchronous memory with 0.5 ns of setup before CLK and zero hold after it,
and may stop the clocks at any time (datasheet, Stopped clocks). After reset the first command is
taken at the third CLK rise.

### Sleep

The array and the sleep control (hc_sleepctl) keep their supplies; the
periphery and the sequencer run from two switched rails, vvdd and vvdd_seq,
each behind two thick-oxide headers (sg13_hv_pmos 400/0.45 um) and held at
ground in sleep by a discharge device. Thick oxide is what makes it work: a
header leaks about 9 nA at ff, 100 C, where a thin-oxide one of the same
resistance leaks about 0.2 uA. Sleep is registered at a CLK rise that takes
no command, so it never cuts a command short, and the first CLK rise that
samples it low wakes the macro. hc_sleepctl then holds the sequencer cleared
for two CLK rises while the rails come up, and the first command is taken at
the third. The n-wells of every PMOS whose diffusion reaches a bitline or a
data line (hc_colmux, hc_senseamp) stay on the kept supply, the control
buffers and wordline drivers are held low from the kept supply while the
sequencer is cleared, and the output latches switch off with the rest, so
dout is undefined after sleep (datasheet, Sleep).

## Layout

`layout/hc_core.tcl` draws the core in Magic: hc_bitcell once as a subcell,
placed 256 times as xcell_R_C, with a precharge row (hc_precharge, symmetric
about each column) and a tap row at each end. The cell is 3.40 um along the
wordline and 1.20 um along the bitline. Bitlines and VDD run on Metal2 along
the column, the wordline on Metal3 and ground on Metal1. The precharge row
sits beside row 0, at the sense amplifiers' end, and the wordlines leave at
the column 0 edge, towards the row decoder. So xcell_15_15, the cell of word
31 (row 15, odd column) on bit 7, is the farthest from both the wordline
driver and the sense amplifier, and the access bench reads that word.

![hc_core](doc/hc_core.png)

| Figure | Value | Source |
|---|---|---|
| Bitcell | 3.40 x 1.20 um, 4.08 um2 | `layout/hc_core.tcl` |
| hc_core (array, precharge row, tap rows) | 1371.2 um2 | hc_core.area_um2, `signoff run signoff/hc_core.toml` |
| Largest distance from N+ outside a well to a substrate tie (LU.b, 20 um) | 10.00 um | `make rules` (`layout/rule_figures.py`) |
| Smallest space beside a wide Metal2 line (0.24 um) | 0.72 um | `make rules` |
| Other wide-line classes (Metal1, Metal3 to Metal5, over 10 um, TopMetal2) | no line of the class | `make rules` |

The rule figures are reported figures of our own for the datasheet, measured
by a short KLayout script on the core's GDS; DRC itself is the kit's deck,
run by signoff.

## Results

The figures below come from the full `make test` of this revision (commit
dad9506, whose circuits, benches and logic are those of this revision; the
step check that followed it failed there and was corrected after it) on a
clean clone (`.ci/run`, 8 cores), which ended in `SIGNOFF PASS` for the drawn core
and for the macro. The macro
benches ran on the extracted core (array and precharge row from
`layout/hc_core.tcl`, checked by `benches/check_extracted.py` in every run
folder; the pattern, access, power and wake benches on the loads core derived
from it, described under CI time below) with the periphery and the power
switches as schematics and the sequencer as its routed netlist of kit cells
(access, power, leakage, wake) or as its RTL co-simulated (pattern), beside
the routed hc_sleepctl. signoff's table calls
these "schematic" because part of the netlist is. The cell rows ran on the
schematic cell, and the model rows on the real-number model with its
parameters from block runs at the same corner. The datasheet
(`doc/datasheet.rst`) lists every row at every corner.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Pattern, bits wrong out of 128 | 0 | 0 | every corner | extracted core (loads core), sequencer RTL |
| Read access, clock to dout | 3.0 ns | 2.53 ns | ss, -20 C (1.75 to 2.53 ns over all corners and both temperatures) | extracted core (loads core), routed sequencer |
| Read access at typical (stretch) | 2.0 ns | 2.004 ns, missed by 4 ps | tt | extracted core (loads core), routed sequencer |
| Bitline split at sense_en | six offset sigmas | 217 mV | ss | extracted core (loads core), routed sequencer |
| Sense amplifier offset sigma | 15 mV (our own row, the plan's budget) | 12.0 mV | ss, 40 samples | schematic |
| Split over offset sigma (goal) | 6 | 18.1 | ss | |
| Data lines apart at a read's start (our own row) | 10 mV | 7.3 mV | ss, 100 C (3.2 to 7.3 mV over all corners and both temperatures) | extracted core (loads core), routed sequencer |
| Read noise margin, mean minus 3 sigma | 60 mV | 137 mV | fs, 1.08 V, 40 samples | schematic cell |
| Write delay (stretch) | 150 ps | 103 ps | ss | schematic cell on a wordline loaded by one cell and 9 fF, and the slice, controls through their buffers and a wordline driver |
| Write delay over mismatch, mean plus 3 sigma (our own row) | 150 ps | 102 ps | sf, 1.08 V, -20 C, 40 samples | schematic cell on a wordline loaded by one cell and 9 fF, as above |
| Leakage per bit asleep, every supply pin over 256 bits | 10 nA | 6.50 nA | ff, 1.32 V, 100 C (0.04 to 6.50 nA over the corners) | extracted core, routed sequencer and sleep control |
| The same, our own standby row | 8 nA | 6.50 nA | ff | extracted core, routed sequencer and sleep control |
| Two stored words read back after sleep and the wake (our own row) | 0 bits | 0 | every corner | extracted core, routed sequencer and sleep control |
| Highest control before the third CLK rise after a wake from the worst flop state (our own row) | 100 mV | 19 mV | ff (12 to 19 mV over the corners) | extracted core (loads core), routed sequencer and sleep control |
| Far word read back after that wake (our own row) | 0 bits | 0 | every corner | extracted core (loads core), routed sequencer and sleep control |
| Row 15 read back after CLK held low three periods and after both clocks frozen at step 0 of a read (our own row) | 0 bits | 0 | ff, 1.32 V, 100 C | extracted core (loads core), routed sequencer and sleep control |
| Lowest bitline while the clocks are stopped, from two steps into each stop | | 1.320 V | ff | as above |
| Power, alternating read and write, sequencer included | 1 mW | 0.836 mW | tt | extracted core (loads core), routed sequencer |
| Model read access | | 1.97 ns | tt | model |
| Model error against transistors (goal) | 15% | 1.6% | tt | |
| Full-array march on the model (our own row) | 0 | 0 of 160 reads failed | tt | model and sequencer RTL |
| Sequencer bench, failed checks; unknown outputs after reset | 0; 0 | 0; 0 | | sequencer and sleep control RTL in Icarus |
| Setup, hold and pulse-width slack of the sequencer and the sleep control, slow and fast Liberty with 5% derate, inputs 0.5 ns before CLK and 0 ns after it | 0 ns | 0.038, 0.009 and 0.056 ns | | routed sequencer and sleep control |
| Route violations of both blocks | 0 | 0 | | routed sequencer and sleep control |
| Far-cell split after one step, core alone (our own row, `signoff/hc_core.toml`) | 90 mV | 709 mV | ss | extracted core |

The write delay rows are of the schematic cell on a wordline loaded by one
cell and 9 fF (the writedelay bench), where the macro's wordline carries 16
cells and its drawn wiring. On the macro with the drawn, extracted core, the
write delay at ss misses the 150 ps stretch row.

The power row splits as 0.09 mW on the array's pin (vdd_array), 0.22 mW on
the periphery's (vdd), 0.47 mW on the sequencer's (vdd_seq, with the sleep
control and the header drivers) and 0.06 mW for the charge that the clock
generator puts into the CLK and clk8 pins. The sequencer's own part came down
from 0.53 to 0.48 mW with a lighter CLK tree and smaller hold cells, and to
0.47 mW with two command flops fewer. The 0.33 mW of the plan is out of reach
of the flow: its flops alone took 0.33 mW on transistors (Design failures,
"The sequencer's power cut short of its aim"), so the macro ends at 0.84 mW
against the 0.75 mW aim.

The read moved with the step-1 precharge release and the new isolation.
At ss, -20 C the data lines start each read 6.3 mV apart (120 mV on bit 7
before), sense_en to dout takes 0.38 ns, the lowest data line during sensing
is 0.40 V (0.19 V before), and the latch sees q - q_b = 122 mV as its tail
turns on, against 223 mV on the data lines at sense_en and 72 mV for six
offset sigmas. The data lines reach a split of six sigmas 0.16 ns after the
far wordline rises and sense_en comes 0.33 ns after it, so a finer sense step
would have about 0.16 ns of room there; the sense step is not changed in this
revision. The split is smaller than before (217
against 377 mV at ss) because the routed sequencer now raises wl_en about
0.16 ns later at step 1 than it did, and read access at tt rose from 1.997
to 2.004 ns, 4 ps over the stretch row (Design failures, "Typical read
access past its stretch row").

Asleep at ff, 1.32 V, 100 C the macro draws 1.343 uA on vdd_array, 0.098 uA
on vdd and 0.223 uA on vdd_seq, 6.50 nA a bit against 10 nA (and 8 nA, our
own row). Awake with the clocks stopped, the standby current without sleep,
it draws 17.1 nA a bit (1.266, 1.338 and 1.765 uA). The array draws more
asleep than awake, because both columns of each mux pair then reach their
data line. The headers' own off-current is 17 nA on each rail, the switched
rails sit at 0.01 and 0.02 mV asleep, and they are back within 5% of the
supply 2.0 ns (ff) to 4.4 ns (ss) after the wake. At ss, -20 C the headers
add 48 and 41 mV of droop to the periphery's and the sequencer's rails in the
access run.

The sequencer's flow prints 0.91 ns from clk8 to the latest control at the
slow Liberty with derate (budget 0.95 ns), 0.34 ns on the step register's
shift path, 66 ps of clock slew at the flops (limit 80 ps), input setup
slacks of 0.082 ns (slow) and 0.331 ns (fast) against 0.5 ns before CLK, input
hold slacks of 0.033 and 0.009 ns against 0 ns after it, precharge_b's release
at most 18 ps (slow) and 3 ps (fast) behind wl_en's rise at the pins, and 1.32 mW from
the typical Liberty, which counts internal power far above what its
transistors draw.

Four planted faults are caught: the open sense-amplifier tail
(`tests/faults/sa_open_tail.patch`) fails read_access_tt, the narrow
sense-amplifier pair (`tests/faults/sa_narrow_pair.patch`) fails
sa_offset_budget with 22.5 mV (in an earlier revision, with the pair at
1.10 um and the fault at its narrowest, it moved the model's offset sigma
from 11.4 to 34.9 mV, `runs/fault_model_figure.md`), the sense_en decode slip
(`tests/faults/sequencer_sense_decode.patch`) fails the sequencer bench, and
the missing bitline via (`tests/faults/bitcell_bitline_via.patch`) fails LVS
of the drawn core. `benches/check_steps.py` found every control of the 48
co-simulated pattern commands at every corner and of the routed access runs at
its step, with the routed step 0 0.35 ns behind the co-simulated one at tt
(checked on the run folders of commit dad9506 after the step check was
corrected, and again by the clean-clone run named under CI time).

Recorded runs outside CI were made on earlier revisions and were not run
again for this one, whose step table (precharge released at step 1, a
write's wordline at step 2) and sense amplifier differ: the full-array march
on transistors at tt, which found no failure (`runs/march.md`, 288 march
cycles in nine chunks, recorded before its scripts moved from `benches/` to
`records/`, so it names them in `benches/`), leakage against temperature at
ff in `runs/leakage_temperature.md`, the standby split by block at ff
(`runs/standby_split.md`) and the crossings (`runs/crossings.md`, ss cold,
ff hot at 1.08 V, passives against transistors, with the sleep rows, every
row met, commit 18ee41d). The sense_step sweep at ss in `runs/sense_step.md`
was made again with the circuits of commit dad9506 (read access 2.50, 3.11,
3.81 and 4.40 ns at sense steps 2 to 5 at 100 C, so only the default step
meets 3.0 ns at ss), and the datasheet's read and sense-step plots come from
that sweep. The skew allowed between CLK and clk8 at the pins was recorded
on this revision (`make clockskew`, `runs/clock_skew.md`, the sequencer's
side of the macro with its switched rail at ss and ff), and the datasheet
gives the window under Timing.

### Read path at the sequencer's delay

Before the sequencer was built, the benches launched every control 0.95 ns
after its step, the sequencer's budget at slow. With the controls at 0.95 ns the macro's own part of the read (sense_en pin
to dout) set the margin. We shortened it from 0.70 ns to 0.45 ns at ss,
-20 C (schematic core, `signoff sim` of the access bench on copies with the
netlists changed):

| Change | Sense_en pin to dout, ss, -20 C |
|---|---|
| First cut: NAND-qualified SR latch, hc_ctlbuf 1.0/0.5 then 6/3 | 0.70 ns |
| Every gate of the old latch upsized, hc_ctlbuf 2.0/1.0 then 12/6 | 0.62 ns |
| New output latch, set and reset pulled down through separate sense_en devices, same hc_ctlbuf | 0.57 ns |
| One shared foot device, keeper skewed (PMOS 0.6 and 1.6), hc_ctlbuf 4.0/2.0 then 20/10 | 0.45 ns |

With the final read path, read_access was run first on the schematic at
every corner and at -20 and 100 C (`signoff sim signoff/hagstone.toml access
--schematic` on a copy whose stimulus names the schematic's storage nodes):
2.36 to 2.65 ns, worst at ss, -20 C, with the core's schematic carrying no
wiring. The extracted core then gave 2.36 to 2.66 ns in the full run.

The design runs in the table used the schematic core without wiring and timed the
controls from the clock source rather than from CLK after its buffer, about
0.09 ns earlier than the benches of this revision, so they compare the
changes with each other. The Results table holds the figures that count. dout still changes only while sense_en is high, and the access bench
checks that it holds across the write that follows each measured read.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine kind
(`signoff help`). It runs every testbench at the corners and mismatch samples
that the specification's rows name and judges the figures. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. While parts of the
specification are still missing, the run ends in `SIGNOFF OPEN` and
`signoff/pending` lists every open item with its reason.

There are two configurations. `signoff/hc_core.toml` (kind analog) holds the
drawn core alone: the kit's DRC, LVS against `spice/hc_core.sp`, the
extraction, one row of our own on the far cell and the planted layout fault.
`signoff/hagstone.toml` (kind models) holds every row of the specification on
the whole macro, with the extracted core in place of the schematic one, the
sequencer's Icarus bench and flow, the model bench, our own rows and three
planted faults. Every row of it is met. The later work of the specification
(the type 5 comparison and the banked 2 kbit macro) is not built, and both
stand in `signoff/pending`, under keys of our own. After both runs,
`benches/check_extracted.py` checks that every macro bench simulated the
extracted core, or for the pattern, access, power and wake benches the loads
core derived from it, and `benches/check_steps.py`
that the co-simulated RTL (pattern) and the routed sequencer (access) issue
every control at its step.

## Building and testing

On a machine of the `chip` kind (xschem, ngspice 45 with its Icarus shim,
Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD with the OpenROAD
flow scripts under `FLOW_HOME`, signoff and the IHP SG13G2 kit under
`PDK_ROOT`), two commands do everything:

```
make        # netlists every cell, draws the core and runs the typical pattern testbench
make test   # unit tests, the rule figures, the sequencer's flow and the whole signoff run of both configurations
```

Both set up `build/venv` (numpy, pytest, klayout and matplotlib from PyPI) on
first use and put it first on PATH, so the post scripts that signoff starts
as `python3` find numpy. `.ci/run` installs the Debian packages it needs,
checks the machine's tools, and calls `make test`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | runs `layout/hc_core.tcl` in Magic and writes `build/layout/` |
| `make build/extracted/hc_core_loads.spice` | extracts the core and derives its loads core (`benches/core_loads.py`); every target that runs the macro benches makes it first |
| `make sequencer` | the sequencer and the sleep control through the stock OpenROAD flow (`flow/sequencer_flow.py`), and their routed netlists as SPICE in `build/sequencer/`; signoff's sequencerflow bench times this route again and checks that the benches simulate it |
| `make rules` | the LU.b and wide-line figures of the drawn core |
| `make pictures` | `doc/hc_core.png` and `doc/hc_bitcell.png` from the GDS |
| `make crossings` | each block's shortest bench at the crossings, written to `runs/crossings.md` (outside CI) |
| `make march` | the full-array march on transistors at tt, written to `runs/march.md` (outside CI) |
| `make sensestep`, `make leakagetemp` | the sense_step sweep at ss and leakage against temperature at ff, written to `runs/` (outside CI) |
| `make standbysplit` | the standby current of each block at ff, awake and asleep, written to `runs/standby_split.md` (outside CI) |
| `make clockskew` | how far clk8's rising edge may lead or lag CLK's at the pins, at ss and ff, written to `runs/clock_skew.md` (outside CI) |
| `make butterfly datasheet-plots` | the butterfly runs and the datasheet's plots in `doc/` |
| `make datasheet-tables RUN="..."` | the datasheet's electrical and area tables (`doc/datasheet_tables.rst`) from the last `make test` |

Run times, each measured once on the 8-core machine. Each ngspice run is
single-threaded, and the bench runs were timed with others beside them:

| Run | Time | Where it was measured |
|---|---|---|
| access at tt, 27 C, loads core, routed sequencer started by .ic | 2 min 30 s | `signoff sim signoff/hagstone.toml access --corner tt --at temp=27 -j 1`, beside the pattern and power runs below and a sense_step sweep |
| pattern at tt, loads core, co-simulated sequencer RTL, trapezoidal method | 7 min 3 s | `signoff sim signoff/hagstone.toml pattern --corner tt -j 1`, beside the same runs |
| power at tt, loads core, routed sequencer started by .ic | 3 min 21 s | `signoff sim signoff/hagstone.toml power --corner tt -j 1`, beside the same runs |
| leakage at tt: awake, sleep entry, asleep, wake and two reads; whole extracted core, routed sequencer and sleep control | 3 min 15 s | `signoff sim signoff/hagstone.toml leakage --corner tt -j 1`, alone on the machine |
| wake at tt: starts asleep from the worst flop state, one read; loads core, routed sequencer and sleep control | 1 min 35 s | `signoff sim signoff/hagstone.toml wake --corner tt -j 1`, alone on the machine |
| clockstop at tt: a write and a read, CLK held low for three periods, both clocks frozen for three periods, two reads; loads core, routed sequencer and sleep control | 3 min 17 s (3 min 18 s at ff) | `/usr/bin/time signoff sim signoff/hagstone.toml clockstop --corner tt`, beside other runs |
| model bench at one corner | 3 min 2 s | `signoff sim signoff/hagstone.toml model --corner tt`, in an earlier revision with the same model |
| sequencer bench; sequencer flow with its timing; the timing alone | 1.5 s; 1 min 20 s on 2 cores; 0.8 s | `python3 benches/sequencer.py`; `make sequencer`; `python3 flow/sequencer_flow.py --timing-only`, each in this revision |
| hc_core: DRC, LVS, extraction, core row and layout fault | 1 min | `signoff run signoff/hc_core.toml` |
| whole CI (`.ci/run` on a clean clone, 8 cores) | 21 min 30 s wall, 125.4 CPU-minutes (user and system); 22 min 19 s and 128.9 CPU-minutes in a run of commit dad9506 | `/usr/bin/time -v .ci/run` with HOME empty, commit 391b5cd |
| `make march` | 27 min 31 s wall on 8 cores | nine chunks of 32 or 33 cycles, about 11 min each single-threaded, in an earlier revision whose march decks were the same |
| `make sensestep` | 4 min 36 s wall, 17 CPU-minutes | eight access runs at ss, `-j 4` |
| `make clockskew` | 35 min 15 s wall, 124 CPU-minutes | four runs at ss and ff, `-j 4`, each 28 to 35 min single-threaded (three sweeps of 16 to 25 CLK cycles), in this revision |

### CI time

The specification asks for CI within about 30 minutes, and the plan keeps it
at most 25 minutes and 130 CPU-minutes on 8 cores before the later work, so
that a 2-core machine still ends well inside 120 minutes. The previous
revision took 38 min 8 s and 211 CPU-minutes (Design failures, "CI over its
time budget with the sequencer"). Four changes bring it inside, and each was
kept only where the figures at tt and ss stayed the same:

- The pattern, access and power benches run on hc_core_loads, which
  `benches/core_loads.py` derives from the extracted core: the rows that a
  bench does not address (all but rows 0, 7, 8 and 15) keep their access
  devices and all of their extracted wiring, while their latch devices are
  dropped and their storage nodes tied to the rails as a stored 1, the state
  that the benches give them. `benches/check_extracted.py` holds the loads
  core of every run against the one derived from that run's own extracted
  core. On the same access deck at ss, -20 C (an earlier five-cycle version
  of it), the whole core and the loads core gave the same read access and
  split to the last printed digit, and the loads core ran 1.5 times faster. The power bench's words moved to
  those rows.
- The access and power benches start the routed sequencer's flops by .ic in
  the state that reset leaves, so no CLK cycles go to reset and the first
  command is taken at the first CLK rise. A post script fails if ngspice
  ignored any .ic line.
- The access and power benches let ngspice take steps of up to 200 ps where
  nothing moves.
- The pattern bench uses the trapezoidal method.

Three more were tried and not kept (Design failures): five access cycles
instead of six, the trapezoidal method in the access and power benches, and
200 ps steps in the co-simulated pattern bench.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| access, tt, 27 C | read access; split | 1.9677 ns; 1071.0 mV | 1.9677 ns; 1070.6 mV |
| access, ss, -20 C | read access; split | 2.4344 ns; 501.3 mV | 2.4355 ns; 498.1 mV |
| access, ss, 100 C | read access; split | 2.4162 ns; 483.6 mV | 2.4144 ns; 478.0 mV |
| access, tt, ff, sf and fs at -20 and 100 C | read access | 1.710 to 2.200 ns | within 0.2% of each |
| pattern, every corner | bits read back wrong | 0 | 0 |
| power, tt | power | 0.9215 mW | 0.9177 mW |
| access at tt, one run | time | 7 min 45 s | 2 min 30 s |
| pattern at tt, one run | time | 15 min 43 s | 7 min 3 s |
| power at tt, one run | time | 8 min 48 s | 3 min 21 s |
| whole CI, clean clone, 8 cores | wall; CPU | 38 min 8 s; 211 CPU-minutes | 17 min 9 s; 95 CPU-minutes |

The "before" figures of access at tt and ss come from `signoff sim` of the
access bench on a checkout of the previous revision, and the others from its
clean-clone CI run (the datasheet tables of that revision); the "after"
figures from the clean-clone CI run of this revision. The split at ss, 100 C
is 1.2% smaller. The read between the far word's write and its measured read
is now of a word in row 7 instead of row 1, and we did not trace the
difference further. On a 2-core machine the run needs about 55 minutes: 95
CPU-minutes over two cores, and the serial steps (netlists, layout, the flow
and the extraction) on top.

Sleep and wake are paid for inside the same budget. The leakage bench now
enters sleep from a running macro, takes the current awake and asleep, wakes
and reads two stored words back at every corner (the retention row needs
every corner), and the wake bench runs at every corner too. The first
clean-clone run with them (commit 201388f) took 23 min 18 s and 135.4
CPU-minutes, over the 130. Two changes of the leakage bench brought the run
of commit 7f79b99 to 21 min 24 s and 125.4 CPU-minutes: clk8 starts four
steps before the first read after the wake instead of at the wake (the step
register has no supply in sleep and needs only its last four samples), and
the print step is 50 ps instead of 20 ps, which gave the same figures at ff
and ss. The wake bench keeps clk8 running from its first CLK rise, so a wake
with both clocks running is still simulated there. The leakage bench's steps
were then cut from 200 to 100 ps (Design failures, "Leakage run stopped at
the wake at ff, 27 C"), in the same run time, and the clean-clone run of
commit 18ee41d took 20 min 6 s and 116.1 CPU-minutes. The two runs differ by
9 CPU-minutes on the same machine with nothing else running, so the budget
is read with about that much spread. In the run of 18ee41d the five pattern
runs took 7.7 to 8.2 min each, the twelve access runs (ten corners and
temperatures and two rows' own) 2.2 to 3.0 min, power 3.3 min, the five
leakage runs 2.9 to 3.4 min and the five wake runs 1.2 to 1.4 min, all
beside each other on 8 cores. A 2-core machine would need about 65 to 70
minutes.


The stopped clocks, the clean read start and the inputs' setup were paid for
in the same budget. The clockstop bench adds one run at ff (3.3 CPU-minutes),
signoff's sequencerflow bench now times the route that `make sequencer`
built instead of running the flow a second time (about 1.7 CPU-minutes
less), and the write delay bench, which now drives its controls through
their buffers and a wordline driver, was kept at about 7 s a run by giving
the other slices and wordline drivers as kit devices of the same gate width
(Design failures, "Write delay bench over its CPU time"). The clean-clone
run of commit dad9506 took 22 min 19 s and 128.9 CPU-minutes, the five
pattern runs 45.5 of them and the twelve access runs 32.0, both about a
tenth above the same runs of the revision before. The clean-clone run of
commit 391b5cd, whose circuits, benches and logic are those of this revision
and whose figures are the same to the last digit, took 21 min 30 s and 125.4
CPU-minutes (`/usr/bin/time -v .ci/run` with HOME empty), with the pattern
runs at 42.1 and the access runs at 30.7 CPU-minutes. Runs of one revision
on this machine have spread over about 10 CPU-minutes, so the budget has
little room left. The clean-clone run of commit bbc54b8, which changes
documents, a recorded run and unit tests but no bench of CI, took 33 min 34 s
and 190.4 CPU-minutes with every figure the same to the last digit (its
datasheet tables come out as committed). In that session the wake bench at
tt took 134 s alone on the machine against the 1 min 35 s of the run-time
table, so the machine ran about 40% slower, and the budget is read from the
run of 391b5cd.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the xschem set-up |
| `spice/` | upper levels, and `gen_core.py` with the hc_core it writes |
| `rtl/` | the sequencer and the real-number model, in SystemVerilog |
| `flow/` | the sequencer's flow: ORFS configuration, SDC, the flow script and the routed-netlist converter |
| `benches/` | ngspice testbenches and their post scripts, `stimulus.py` with the stimulus files it writes, `core_loads.py`, the sequencer's Icarus bench and co-simulation wrapper, the model bench, and the checks that read the run folders |
| `records/` | the scripts, make fragments and signoff configurations of the recorded runs outside CI: the march on transistors, the crossings and the sweep tables, which write `runs/` |
| `measure/` | Python measurements: vectors, crossings, butterfly read noise margin, pattern read-back, control steps, model parameters |
| `layout/` | `hc_core.tcl` (Magic), the rule-figure script and the layout plot script |
| `tests/` | pytest tests of the measurements, stimulus and scripts, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two signoff configurations (the macro, the drawn core), the locked limits and the pending list |
| `runs/` | recorded runs outside CI: crossings, march, sense_step sweep, leakage against temperature, the standby split by block, the model fault's record |
| `doc/` | datasheet, sequencer, bitcell, design review, design failures, plots and layout pictures |
