# Standby current of each block

Written by `make standbysplit` (records/standby_split.py on the leakage run at ff, 1.32 V, 100 C;
extracted core, schematic periphery and power switches, routed sequencer and sleep control).

| Block | Supply terminal | Awake, clocks stopped (nA) | Asleep (nA) |
|---|---|---|---|
| column mux wells | vdd | -0.0 | -0.0 |
| write drivers | vvdd | 92.4 | -54.4 |
| sense amplifiers | vvdd | 81.5 | -97.0 |
| sense amplifiers | vdd | 0.2 | 7.1 |
| output latches | vvdd | 271.9 | 4.2 |
| header drivers and clear inverter | vdd_seq | 41.5 | 30.6 |
| sequencer headers | vdd_seq | 1454.5 | 17.9 |
| sequencer headers | vvdd_seq | -1453.1 | 337.0 |
| header drivers and clear inverter | vdd | 33.8 | 21.6 |
| periphery headers | vdd | 1326.8 | 17.9 |
| periphery headers | vvdd | -1325.4 | 222.4 |
| CLK delay cell | vvdd_seq | 13.8 | -4.1 |
| control buffers | vvdd | 497.0 | -36.2 |
| column select | vvdd | 40.9 | -9.7 |
| row decoder and wordline drivers | vvdd | 341.7 | -27.8 |
| array and precharge row | vdd_array | 1315.8 | 1394.4 |
| sequencer logic and ties | vdd | 223.5 | -87.0 |
| sequencer CLK flops | vdd | 675.2 | -130.1 |
| sequencer CLK tree | vdd | 135.4 | -35.7 |
| sequencer hold fix cells | vdd | 244.9 | -23.8 |
| sequencer clk8 flops | vdd | 160.5 | -54.4 |
| sleep control | vdd | 203.8 | 174.9 |

Each supply terminal is named as in the block's own subcircuit: in hc_sram and hc_io, vdd is
the kept supply pin and vvdd the periphery's switched rail; the sequencer's vdd is vvdd_seq and
the sleep control's vdd is the kept vdd_seq. A current is counted into the block from that
terminal, so a negative figure is current that the block returns into its rail, fed through its
other terminals (the bitlines, held at vdd_array, reach the write drivers and sense amplifiers
through the column mux). Asleep, the headers' switched terminals carry that returned current
to ground through the discharge devices.
