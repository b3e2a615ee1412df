#!/usr/bin/env python3
"""Checks that the co-simulated RTL and the routed sequencer issue every control at the same step.

The pattern bench runs the sequencer's RTL through d_cosim and the access bench
its routed netlist at transistor level. In the run folders of a signoff run we
read each command's control edges, count them in steps from its precharge_b
rise, and hold both against the step table. Step 0 itself is checked too: the
routed controls may lag the co-simulated ones by the sequencer's own delay,
but a lag of a whole step means that one view saw CLK's rise one clk8 edge
later than the other.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.steps import control_edges
from measure.wrdata import read_vectors, require
import stimulus

CONTROLS = ("precharge_b", "wl_en", "write_en", "sense_en")
BENCHES = {"pattern": stimulus.pattern_cycles, "access": stimulus.access_cycles}


def run_steps(vectors, cycles, vdd, sense_step=stimulus.SENSE_STEP):
    """(largest step-0 delay, [problems]) for one run's vectors."""
    t = require(vectors, "time")
    clk = require(vectors, "v(clk)")
    controls = {name: require(vectors, f"v(xsram.{name})") for name in CONTROLS}
    delays, problems = [], []
    for index, cycle in enumerate(cycles):
        after = cycle.start(index) - stimulus.PERIOD / 4
        delay, found = control_edges(t, clk, controls, vdd, after, stimulus.PERIOD, stimulus.STEP)
        delays.append(delay)
        expected = {key: [step] for key, step in stimulus.control_steps(cycle.operation, sense_step).items()}
        if found != expected:
            problems.append(f"cycle {index} ({cycle.operation}): steps {sorted(found.items())}, "
                            f"expected {sorted(expected.items())}")
    return max(delays), problems


def corner_folders(root, bench):
    folders = sorted(folder for folder in (root / bench).glob("*") if folder.is_dir())
    if not folders:
        raise MeasureError(f"{root / bench}: no run folder")
    return folders


def supply_of(folder):
    for line in (folder / "run.sp").read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise MeasureError(f"{folder}: no .param vdd in run.sp")


def main(root):
    delays, problems = {}, []
    for bench, cycles in BENCHES.items():
        for folder in corner_folders(root, bench):
            vectors = read_vectors(folder / f"{bench}.dat")
            delay, found = run_steps(vectors, cycles(), supply_of(folder))
            delays[(bench, folder.name)] = delay
            problems += [f"{bench}/{folder.name}: {problem}" for problem in found]
            print(f"{bench}/{folder.name}: {len(cycles())} commands, step 0 {delay * 1e9:.3f} ns after CLK")
    if ("pattern", "tt") not in delays or ("access", "tt") not in delays:
        raise MeasureError("both views are compared at tt, and one of them has no tt run")
    lag = delays[("access", "tt")] - delays[("pattern", "tt")]
    print(f"routed controls lag the co-simulated ones by {lag * 1e9:.3f} ns at tt")
    if not 0 <= lag < stimulus.STEP:
        problems.append(f"at tt the routed step 0 comes {lag * 1e9:.3f} ns after the co-simulated one, "
                        f"not within one step")
    if problems:
        raise MeasureError("\n".join(problems))
    print("every control of both views at its step")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/hagstone/spec"))
    except (MeasureError, OSError, ValueError) as error:
        print(f"check_steps: {error}", file=sys.stderr)
        sys.exit(1)
