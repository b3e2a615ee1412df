#!/usr/bin/env python3
"""Standby current of each block of the macro, from a leakage run folder of signoff.

The run's deck is copied with every block's supply terminals fed through
1 mOhm meters of their own (0 V sources there left ngspice's step control
stuck at 2 ns), and ngspice runs it again up to the end of the sleep window. Each meter's mean current is taken over the windows in which the
leakage bench takes the standby current awake and asleep.

    records/standby_split.py RUN_FOLDER OUT_FOLDER > table.md
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stimulus  # noqa: E402

SUPPLIES = {"hc_sram": ("vdd", "vvdd", "vdd_seq", "vvdd_seq", "vdd_array"),
            "hc_io": ("vdd", "vvdd"), "hc_sequencer": ("vdd",), "hc_sleepctl": ("vdd",)}
PATHS = {"hc_sram": "xsram", "hc_io": "xsram.xio", "hc_sequencer": "xsram.xseq", "hc_sleepctl": "xsram.xsleepctl"}
GROUPS = [
    # subcircuit, instance pattern, group
    ("hc_sram", r"xcore$", "array and precharge row"),
    ("hc_sram", r"xbuf_", "control buffers"),
    ("hc_sram", r"xrowdec$", "row decoder and wordline drivers"),
    ("hc_sram", r"xcolsel$", "column select"),
    ("hc_sram", r"xdelay_clk$", "CLK delay cell"),
    ("hc_sram", r"xheader_periphery", "periphery headers"),
    ("hc_sram", r"xheader_seq", "sequencer headers"),
    ("hc_sram", r"xdrive_|xinv_clear$", "header drivers and clear inverter"),
    ("hc_io", r"xmux\d", "column mux wells"),
    ("hc_io", r"xwrite\d", "write drivers"),
    ("hc_io", r"xsense\d", "sense amplifiers"),
    ("hc_io", r"xlatch\d", "output latches"),
    ("hc_sequencer", r"xs_\d", "sequencer: clk8 flops"),
    ("hc_sequencer", r"x\w+DFF", "sequencer: CLK flops"),
    ("hc_sequencer", r"xclk", "sequencer: CLK tree"),
    ("hc_sequencer", r"xhold", "sequencer: hold-fix cells"),
    ("hc_sequencer", r"x", "sequencer: logic and ties"),
    ("hc_sleepctl", r"x", "sleep control"),
]


def group_of(subckt, instance):
    for owner, pattern, group in GROUPS:
        if owner == subckt and re.match(pattern, instance):
            return group
    return None


def key(group, supply):
    return re.sub(r"\W+", "_", group).strip("_") + "__" + supply


def split_deck(text, stop):
    lines = text.splitlines()
    out, meters = [], {}
    current = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            out.append(line)
            continue
        if words and words[0].lower() == ".ends":
            for (subckt, supply, name) in sorted(meters.get(current, {}).values()):
                out.append(f"rm_{name} {supply} {name} 1m")
            current = None
            out.append(line)
            continue
        if current in SUPPLIES and words and words[0].lower().startswith("x") and not words[-1].startswith("c="):
            group = group_of(current, words[0])
            if group is not None:
                for index, word in enumerate(words[1:-1], start=1):
                    if word in SUPPLIES[current]:
                        name = key(group, word)
                        meters.setdefault(current, {})[name] = (current, word, name)
                        words[index] = name
                line = " ".join(words)
        out.append(line)
    text = "\n".join(out) + "\n"

    probes = []
    for subckt, found in meters.items():
        for _, supply, name in found.values():
            probes.append((f"@r.{PATHS[subckt]}.rm_{name}[i]", name))
    awake = (stimulus.AWAKE_END - stimulus.STANDBY_WINDOW, stimulus.AWAKE_END)
    asleep = (stimulus.ASLEEP_END - stimulus.STANDBY_WINDOW, stimulus.ASLEEP_END)
    control = [".control", "save " + " ".join(probe for probe, _ in probes), "run"]
    for index, (probe, name) in enumerate(probes):
        control.append(f"meas tran awake_{index} avg {probe} from={awake[0]:.4e} to={awake[1]:.4e}")
        control.append(f"meas tran asleep_{index} avg {probe} from={asleep[0]:.4e} to={asleep[1]:.4e}")
        control.append(f'echo "METER {name} $&awake_{index} $&asleep_{index}"')
    control.append(".endc")
    text = re.sub(r"(?ms)^\.control.*?^\.endc\s*$", "\n".join(control), text)
    # the bench's own analysis, stopped once the sleep window is over
    text, count = re.subn(r"(?m)^\.tran\s+(\S+)\s+\S+", lambda m: f".tran {m.group(1)} {stop:.4e}", text)
    if count != 1:
        raise ValueError(f"the deck has {count} .tran lines, expected one")
    return text, [name for _, name in probes]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    shutil.rmtree(args.out, ignore_errors=True)
    shutil.copytree(args.run, args.out)
    deck, names = split_deck((args.run / "run.sp").read_text(), stimulus.ASLEEP_END)
    (args.out / "split.sp").write_text(deck)
    # signoff's start-up file, with the kit's compiled models, lies beside its runs
    init = next((folder / "spice" for folder in args.run.resolve().parents
                 if (folder / "spice" / ".spiceinit").is_file()), None)
    if init is None:
        print(f"standby_split: no spice/.spiceinit of signoff above {args.run}", file=sys.stderr)
        return 1
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=args.out, capture_output=True, text=True,
                            env=environment)
    (args.out / "split.log").write_text(result.stdout + result.stderr)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"METER (\S+) (\S+) (\S+)$", line.strip())
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [name for name in names if name not in found]
    if result.returncode != 0 or missing or not names:
        print(f"standby_split: ngspice exit {result.returncode}, no figure for {missing or 'any meter'};"
              f" see {args.out / 'split.log'}", file=sys.stderr)
        return 1
    print("| Block | Supply terminal | Awake, clocks stopped (nA) | Asleep (nA) |")
    print("|---|---|---|---|")
    for name in names:
        group, supply = name.rsplit("__", 1)
        awake, asleep = found[name]
        print(f"| {group.replace('_', ' ')} | {supply} | {awake * 1e9:.1f} | {asleep * 1e9:.1f} |")
    print()
    print("Each supply terminal is named as in the block's own subcircuit: in hc_sram and hc_io, vdd is")
    print("the kept supply pin and vvdd the periphery's switched rail; the sequencer's vdd is vvdd_seq and")
    print("the sleep control's vdd is the kept vdd_seq. A current is counted into the block from that")
    print("terminal, so a negative figure is current that the block returns into its rail, fed through its")
    print("other terminals (the bitlines, held at vdd_array, reach the write drivers and sense amplifiers")
    print("through the column mux). Asleep, the headers' switched terminals carry that returned current")
    print("to ground through the discharge devices.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
