# hagstone-cache

Hagstone-cache is a 512-bit single-port SRAM macro in IHP SG13G2 for the
scratchpad of a small processor. The array is 16 rows by 16 columns of
thin-cell (type 4) 6T bitcells, and a 2:1 column mux gives 32 words of 8 bits.
It runs at 200 MHz from one supply of 1.08 to 1.32 V over -20 to 100 C. Each
200 MHz cycle is timed in 625 ps steps of a clock at eight times the macro
rate, and every margin is measured on transistors over corners and mismatch.

This revision has the core drawn in Magic and extracted: every macro bench
simulates the extracted array and precharge row, with the periphery still as
schematics with estimated wire loads. The controls are still timed by the
testbenches, because the sequencer is not built yet, and each reaches its
macro pin 0.95 ns after its step edge at every corner, the delay that the
sequencer is allowed at the slow corner.

```
 bench controls ─► hc_ctlbuf x4 ─ precharge_b, wl_en, write_en, sense_en
 (kit buffers,         │
  0.95 ns after        ▼
  each step)    a[4:1] ─► hc_rowdec ── wl[15:0] ──► ┌──────────────────────────────┐
                          (2 x hc_predec,           │ hc_core: 16 x 16 hc_bitcell  │
                           16 x hc_wldrv)           │ + hc_precharge row           │
                a0 ─────► hc_colsel ── sel ──┐      └──────────────┬───────────────┘
                                             ▼               bl/blb[15:0]
                din[7:0] ─► 8 x [ hc_colmux ─ dl/dlb ─ hc_writedrv, hc_senseamp ─ hc_outlatch ] ─► dout[7:0]
                                  └──────────────────── hc_io ───────────────────────┘
```

## Blocks

| Block | Kind | Contents |
|---|---|---|
| hc_bitcell | xschem | 6T cell, driver 0.40/0.13, access 0.30/0.13, pull-up 0.30/0.13, resized from the 6:4:3 start (`doc/cell.rst`) |
| hc_precharge | xschem | two PMOS to VDD and an equaliser on precharge_b |
| hc_colmux | xschem | transmission gates, one pair for each bitline pair |
| hc_writedrv | xschem | inverters and NMOS pass devices on write_en |
| hc_senseamp | xschem | latch type, NMOS tail on sense_en, PMOS isolation off while sense_en or write_en is high |
| hc_outlatch | xschem | skewed inverters, then a latch whose nodes are pulled down through one foot device on sense_en, output inverter |
| hc_predec | xschem | 2:4 predecoder, NAND2 then inverter, active-high lines |
| hc_wldrv | xschem | NAND3 of two predecode lines and wl_en, then the wordline inverter |
| hc_colsel | xschem | mux select drivers from a0 |
| hc_ctlbuf | xschem | two-stage buffer at each control input, about 10 fF on its pin |
| hc_core | Magic Tcl, `layout/hc_core.tcl`; SPICE reference typed out by `spice/gen_core.py` | the array, its precharge row and two tap rows, drawn and extracted |
| hc_rowdec, hc_io, hc_sram | SPICE | decoder, eight bit slices, the macro |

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

The read path is: CLK, then sense_en at its pin 0.95 ns after step 2, then
hc_ctlbuf, the sense amplifier, the output latch and dout. The output latch
can only move while sense_en is high, because both of its pull-downs go
through one foot device on sense_en, and the sense amplifier's isolation is
off while sense_en or write_en is high, so neither bitline droop before
sensing nor a write can reach dout.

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

All figures below come from the schematic netlists with estimated wire loads,
in the full `signoff run signoff/hagstone.toml` of this revision, with the
controls timed by the testbenches (sense_step 2). None comes from an extracted
layout or from the model, since neither exists yet.

| Row | Limit | Result | Where |
|---|---|---|---|
| Pattern, bits wrong out of 128 | 0 | 0 | every corner |
| Read access, clock to dout | 3.0 ns | 2.55 ns | ss, -20 C (2.09 to 2.55 ns over all corners and both temperatures) |
| Read access at typical (stretch) | 2.0 ns | 2.27 ns, missed | tt |
| Bitline split at sense_en | six offset sigmas | 632 mV | ss |
| Sense amplifier offset sigma | | 10.7 mV | ss, 40 samples |
| Split over offset sigma (goal) | 6 | 59 | ss |
| Read noise margin, mean minus 3 sigma | 60 mV | 143 mV | fs, 1.08 V, 40 samples |
| Write delay (stretch) | 150 ps | 90 ps | ss |
| Leakage per bit | 10 nA | 4.9 nA | ff, 1.32 V, 100 C |
| Power, alternating read and write | 1 mW | 0.26 mW, macro alone | tt |

The power figure leaves out the sequencer, which is not built yet, so the
power row stays open in `signoff/pending`. The typical stretch row for read
access is missed because the testbenches launch every control 0.65 ns after
its step at every corner, the slow-corner figure of the plan.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine kind
(`signoff help`). It runs every testbench at the corners and mismatch samples
that the specification's rows name and judges the figures. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. While parts of the
specification are still missing, the run ends in `SIGNOFF OPEN` and
`signoff/pending` lists every open item with its reason.

## Building and testing

On a machine of the `chip` kind (xschem, ngspice 45, Magic, Netgen, KLayout,
signoff and the IHP SG13G2 kit under `PDK_ROOT`), two commands do everything:

```
make        # netlists every cell, draws the core and runs the typical pattern testbench
make test   # unit tests, the rule figures and the whole signoff run of both configurations
```

Both set up `build/venv` (numpy, pytest and klayout from PyPI) on first use
and put it first on PATH, so the post scripts that signoff starts as `python3`
find numpy. `.ci/run` installs the Debian packages it needs, checks the
machine's tools, and calls `make test`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | runs `layout/hc_core.tcl` in Magic and writes `build/layout/` |
| `make rules` | the LU.b and wide-line figures of the drawn core |
| `make pictures` | `doc/hc_core.png` and `doc/hc_bitcell.png` from the GDS |
| `make crossings` | each block's shortest bench at the crossings, written to `runs/crossings.md` (outside CI) |

RUN_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the xschem set-up |
| `spice/` | upper levels, and `gen_core.py` with the hc_core it writes |
| `benches/` | ngspice testbenches, their post scripts, `stimulus.py` with the stimulus files it writes, the crossings configuration and the check that the extracted core ran |
| `measure/` | Python measurements: vectors, crossings, butterfly read noise margin, pattern read-back |
| `layout/` | `hc_core.tcl` (Magic), the rule-figure script and the layout plot script |
| `tests/` | pytest tests of the measurements, stimulus and scripts, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two signoff configurations (the macro, the drawn core), the locked limits and the pending list |
| `runs/` | recorded runs outside CI (the crossings) |
| `doc/` | bitcell, design review, design failures, the sequencer's description, layout pictures |
