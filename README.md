# hagstone-cache

Hagstone-cache is a 512-bit single-port SRAM macro in IHP SG13G2 for the
scratchpad of a small processor. The array is 16 rows by 16 columns of
thin-cell (type 4) 6T bitcells, and a 2:1 column mux gives 32 words of 8 bits.
It runs at 200 MHz from one supply of 1.08 to 1.32 V over -20 to 100 C. Each
200 MHz cycle is timed in 625 ps steps of a clock at eight times the macro
rate, and every margin is measured on transistors over corners and mismatch.

This revision is the first cut on transistors: every block exists as a
schematic or a SPICE subcircuit, the whole macro writes and reads its pattern
at every corner, and every row of the specification that has a circuit behind
it has its testbench. The controls are still timed by the testbenches, because
the sequencer is not built yet.

```
 bench controls ─► hc_ctlbuf x4 ─ precharge_b, wl_en, write_en, sense_en
 (kit buffers,         │
  0.65 ns after        ▼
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
| hc_bitcell | xschem | 6T cell, driver 0.60/0.13, access 0.40/0.13, pull-up 0.30/0.13 (6:4:3) |
| hc_precharge | xschem | two PMOS to VDD and an equaliser on precharge_b |
| hc_colmux | xschem | transmission gates, one pair for each bitline pair |
| hc_writedrv | xschem | inverters and NMOS pass devices on write_en |
| hc_senseamp | xschem | latch type, NMOS tail on sense_en, PMOS isolation off while sense_en or write_en is high |
| hc_outlatch | xschem | SR latch set and reset through NANDs with sense_en, output inverter |
| hc_predec | xschem | 2:4 predecoder, NAND2 then inverter, active-high lines |
| hc_wldrv | xschem | NAND3 of two predecode lines and wl_en, then the wordline inverter |
| hc_colsel | xschem | mux select drivers from a0 |
| hc_ctlbuf | xschem | two-stage buffer at each control input |
| hc_core | SPICE, typed out by `spice/gen_core.py` | the array and its precharge row |
| hc_rowdec, hc_io, hc_sram | SPICE | decoder, eight bit slices, the macro |

Leaf cells are in `cells/`, each device with the reason for its size beside
it. Schematics carry junction areas, and the upper levels carry estimated wire
loads (the kit's `cparasitic`), each with its reason.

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

On a machine of the `chip` kind (xschem, ngspice 45, signoff and the IHP
SG13G2 kit under `PDK_ROOT`), two commands do everything:

```
make        # netlists every cell and runs the typical pattern testbench
make test   # measurement tests (pytest) and the whole signoff run
```

`.ci/run` installs the Python packages (numpy, pytest) and the Debian
packages it needs, then calls `make test`.

| Run | Time | Where it was measured |
|---|---|---|
| pattern at tt, single-threaded | 10 min 6 s | `signoff sim signoff/hagstone.toml pattern --corner tt`, one ngspice thread, other runs beside it on an 8-core machine |
| spec check of the whole signoff run | 15 min 39 s | `signoff run`, 8 cores |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the xschem set-up |
| `spice/` | upper levels, and `gen_core.py` with the hc_core it writes |
| `benches/` | ngspice testbenches, their post scripts, and `stimulus.py` with the stimulus files it writes |
| `measure/` | Python measurements: vectors, crossings, butterfly read noise margin, pattern read-back |
| `tests/` | pytest tests of the measurements and stimulus, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, the sequencer's description |
