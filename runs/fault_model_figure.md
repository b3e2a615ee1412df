# Planted fault: sense amplifier input pair at minimum width

`tests/faults/sa_narrow_pair.patch` draws the latch's input pair (MNLL and
MNLR in `cells/hc_senseamp.sch`) at 0.15 um instead of 1.10 um. We applied it
with `patch -p1` to a copy of the project, ran `make netlists` there, and ran
the same commands in the copy and in an unpatched tree:

```
signoff sim signoff/hagstone.toml saoffset --corner ss --samples 40 -j 1
signoff sim signoff/hagstone.toml model --corner tt
signoff sim signoff/hagstone.toml model --corner ss
```

Both model runs took t_control from the same routed sequencer netlist
(`build/sequencer/hc_sequencer_routed.sp` as built at the time), and both
offset figures use fixed seeds, so the two columns differ only by the patch.

| Figure | Run | Netlist | Without | With the patch |
|---|---|---|---|---|
| saoffset.offset_mv, sigma of 40 samples | saoffset, ss | schematic | 11.04 mV | 28.53 mV |
| model.offset_sigma_mv, 12 seeds | model, tt | schematic slice | 11.36 mV | 34.85 mV |
| model.offset_sigma_mv, 12 seeds | model, ss | schematic slice | 11.11 mV | 34.71 mV |
| model.t_sense_ns_25mv | model, tt | schematic slice | 0.120 ns | 0.251 ns |
| model.t_sense_ns_100mv | model, tt | schematic slice | 0.092 ns | 0.174 ns |
| model.t_sense_ns_100mv | model, ss | schematic slice | 0.144 ns | 0.269 ns |
| model.read_access_ns (sense_en at step 2) | model, tt | model, parameters from the extracted core and schematic periphery | 1.911 ns | 1.912 ns |
| model.read_access_ns (sense_en at step 2) | model, ss | model, parameters from the extracted core and schematic periphery | 2.372 ns | 2.416 ns |
| model.march_failures | model, tt and ss | model | 0 | 0 |

The offset sigma rises by a factor of 2.6 to 3.1, close to the square root
of the pair's area ratio (2.7). The model's read access hardly moves at tt,
because the split at sense_en there (1086 mV in the model) is close to the
full supply, where t_sense is nearly zero. At ss the model's split is 526 mV
(551 mV with the patch) and the slower latch adds 44 ps. The six-sigma bound
(208 mV with the patch) still lies below the split, so no read of the model
fails.

The specification's row sa_offset_sigma has no limit, so it cannot fail with
this patch. The pair was sized for a 15 mV offset budget (the note beside
MNLL in the schematic), so the fault is entered in `signoff/hagstone.toml` as
sense_amp_narrow_pair against our own row sa_offset_budget (at most 15 mV at
ss, sigma of 40 samples), which it fails at 28.53 mV and which the unpatched
design meets at 11.04 mV. In the clean-clone CI run of this revision the
fault check passed: the patched copy failed sa_offset_budget.
