# Crossings

Each block's shortest bench, run once at the crossings of the specification's
supply, temperature and passives ranges, outside CI. Written by
`python3 records/crossings.py` from `signoff sim records/crossings.toml rnm writedelay saoffset access leakage wake --samples 0 --out build/crossings`
(`make crossings`). The core is the extracted layout (in the access bench
with the rows it does not address as loads), the periphery its schematic,
and the access, leakage and wake benches run the sequencer's routed netlist.
The passives corners move the kit's resistor and capacitor models,
which carry the periphery's estimated wire loads; the core's extracted
capacitors are one set at every corner.

| Corner | Process | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_hot_low | ff | 1.08 | 100 | bcs |
| ss_low_c | ss | 1.08 | 100 | bcs |
| ff_high_c | ff | 1.32 | 100 | wcs |

## Every figure

| Row | Corner | Value | Limit | Unit | Netlist |
|---|---|---|---|---|---|
| read_noise_margin | ss_cold vdd=1.08 | 243.7 | at least 60 | mV | schematic |
| read_noise_margin | ff_hot_low vdd=1.08 | 184.8 | at least 60 | mV | schematic |
| read_noise_margin | ss_low_c vdd=1.08 | 220.7 | at least 60 | mV | schematic |
| read_noise_margin | ff_high_c vdd=1.08 | 184.8 | at least 60 | mV | schematic |
| write_delay | ss_cold | 88.4 | at most 150 | ps | schematic |
| write_delay | ff_hot_low | 55.5 | at most 150 | ps | schematic |
| write_delay | ss_low_c | 87.7 | at most 150 | ps | schematic |
| write_delay | ff_high_c | 39.7 | at most 150 | ps | schematic |
| sa_offset | ss_cold | 0.1 | -15 to 15 | mV | schematic |
| sa_offset | ff_hot_low | -0.1 | -15 to 15 | mV | schematic |
| sa_offset | ss_low_c | -0.1 | -15 to 15 | mV | schematic |
| sa_offset | ff_high_c | -0.1 | -15 to 15 | mV | schematic |
| read_access | ss_cold | 2.53 | at most 3 | ns | schematic |
| read_access | ff_hot_low | 1.993 | at most 3 | ns | schematic |
| read_access | ss_low_c | 2.481 | at most 3 | ns | schematic |
| read_access | ff_high_c | 1.764 | at most 3 | ns | schematic |
| bitline_split | ss_cold | 372 | at least 90 | mV | schematic |
| bitline_split | ff_hot_low | 876 | at least 90 | mV | schematic |
| bitline_split | ss_low_c | 383.2 | at least 90 | mV | schematic |
| bitline_split | ff_high_c | 1205 | at least 90 | mV | schematic |
| leakage_per_bit | ss_cold | 0.1099 | at most 10 | nA | schematic |
| leakage_per_bit | ff_hot_low | 5.534 | at most 10 | nA | schematic |
| leakage_per_bit | ss_low_c | 0.2857 | at most 10 | nA | schematic |
| leakage_per_bit | ff_high_c | 6.508 | at most 10 | nA | schematic |
| sleep_retention | ss_cold | 0 | at most 0 | bits | schematic |
| sleep_retention | ff_hot_low | 0 | at most 0 | bits | schematic |
| sleep_retention | ss_low_c | 0 | at most 0 | bits | schematic |
| sleep_retention | ff_high_c | 0 | at most 0 | bits | schematic |
| wake_controls_idle | ss_cold | 13.1 | at most 100 | mV | schematic |
| wake_controls_idle | ff_hot_low | 37.5 | at most 100 | mV | schematic |
| wake_controls_idle | ss_low_c | 16.3 | at most 100 | mV | schematic |
| wake_controls_idle | ff_high_c | 53.4 | at most 100 | mV | schematic |
| wake_read | ss_cold | 0 | at most 0 | bits | schematic |
| wake_read | ff_hot_low | 0 | at most 0 | bits | schematic |
| wake_read | ss_low_c | 0 | at most 0 | bits | schematic |
| wake_read | ff_high_c | 0 | at most 0 | bits | schematic |

## Each row at its worst crossing, as signoff judged it

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Butterfly read noise margin at 1.08 V, nominal sample | at least 60 | 184.8 | mV | ff_hot_low vdd=1.08 | 184.8 | 243.7 | met on the schematic |
| Write delay, wordline to node crossing, mean of both transitions | at most 150 | 88.4 | ps | ss_cold | 39.7 | 88.4 | met on the schematic |
| Sense amplifier input offset of the nominal sample, within the 15 mV budget | at least -15, at most 15 | 0.1 | mV | ss_cold | -0.1 | 0.1 | met on the schematic |
| Read access at 200 MHz, clock to latched data, extracted core | at most 3 | 2.5298 | ns | ss_cold | 1.7645 | 2.5298 | met on the schematic |
| Split at the sense amplifier inputs when sense_en rises, at least six times the 15 mV offset budget | at least 90 | 372 | mV | ss_cold | 372 | 1205.1 | met on the schematic |
| Macro standby current asleep, every supply pin over its 256 bits | at most 10 | 6.5075 | nA | ff_high_c | 0.1099 | 6.5075 | met on the schematic |
| Bits wrong in two stored words read back after sleep and the wake | at most 0 | 0 | bits | ss_cold | 0 | 0 | met on the schematic |
| Highest control before the third CLK rise after a wake from the worst flop state | at most 100 | 53.4 | mV | ff_high_c | 13.1 | 53.4 | met on the schematic |
| Bits wrong in the far word after that wake | at most 0 | 0 | bits | ss_cold | 0 | 0 | met on the schematic |
