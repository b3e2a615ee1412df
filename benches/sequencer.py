#!/usr/bin/env python3
"""sequencer: builds and runs the self-checking Icarus testbench of hc_sequencer."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/hc_sleepctl.sv", ROOT / "rtl/hc_sequencer.sv", ROOT / "benches/sequencer_tb.sv"]
FIGURES = ("sequencer.failures", "sequencer.unknown_outputs")
TIMEOUT = 300


class BenchError(Exception):
    pass


def figures(log):
    """The two figures of a run's log, each on one line, and nothing after them."""
    found = {}
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for line in lines:
        name = next((name for name in FIGURES if line.startswith(name)), None)
        if name is None:
            continue
        match = re.fullmatch(re.escape(name) + r" = (\d+)", line)
        if not match:
            raise BenchError(f"unparsable line: {line}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} in the log, so the run did not reach its end")
    if not all(line.startswith(FIGURES) for line in lines[-len(FIGURES):]):
        raise BenchError("the log goes on after the figures")
    return found


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_tb.vvp"
    steps = [["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(image), *map(str, SOURCES)],
             ["vvp", "-n", str(image)]]
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]}: {error}")
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer_tb")
    try:
        log = run(folder)
        print("\n".join(line for line in log.splitlines() if not line.startswith(FIGURES)))
        values = figures(log)
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
    # signoff reads each figure under the bench's name, so the prefix is dropped
    for name in FIGURES:
        print(f"{name.split('.')[1]} = {values[name]}")
