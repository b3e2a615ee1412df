#!/usr/bin/env python3
"""Checks that the co-simulated RTL and the routed sequencer issue every control at the same step.

The pattern bench runs the sequencer's RTL through d_cosim and the access bench
its routed netlist at transistor level. In the run folders of a signoff run we
read each cycle's control edges and count them in steps, step 0 being the
step of CLK's rise and step 1 the one in which precharge_b rises,
and hold them against the step table. An idle cycle must move nothing.

Step 0 itself is checked too. It trails CLK by the sequencer's own delay,
which is the same for every command of a run, so a command whose step 0 comes
a quarter step away from the others saw CLK one clk8 edge early or late. The
routed view may lag the co-simulated one by the gates of the netlist, but a
lag of a whole step means that one view saw CLK's rise one clk8 edge later
than the other.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.steps import control_edges
from measure.wrdata import read_vectors, require
import stimulus

CONTROLS = ("precharge_b", "wl_en", "write_en", "sense_en")
BENCHES = {"pattern": stimulus.pattern_cycles, "access": stimulus.access_cycles}


SPREAD = 0.25   # of a step: how far apart the step-0 delays of one run may lie


def run_steps(vectors, cycles, vdd, sense_step=stimulus.SENSE_STEP):
    """(largest step-0 delay, [problems]) for one run's vectors."""
    t = require(vectors, "time")
    clk = require(vectors, "v(clk)")
    controls = {name: require(vectors, f"v(xsram.{name})") for name in CONTROLS}
    commands = [index for index, cycle in enumerate(cycles) if cycle.operation != "idle"]
    if not commands:
        raise MeasureError("no command in the run, so step 0 cannot be found")

    def check(index, delay=None):
        cycle = cycles[index]
        after = cycle.start(index) - stimulus.PERIOD / 4
        delay, found = control_edges(t, clk, controls, vdd, after, stimulus.PERIOD, stimulus.STEP, delay)
        expected = {key: [step] for key, step in stimulus.control_steps(cycle.operation, sense_step).items()}
        if found != expected:
            problems.append(f"cycle {index} ({cycle.operation}): steps {sorted(found.items())}, "
                            f"expected {sorted(expected.items())}")
        return delay

    problems = []
    delays = [check(index) for index in commands]
    if max(delays) - min(delays) > SPREAD * stimulus.STEP:
        early, late = commands[int(np.argmin(delays))], commands[int(np.argmax(delays))]
        problems.append(f"step 0 comes {min(delays) * 1e9:.3f} ns after CLK in cycle {early} and "
                        f"{max(delays) * 1e9:.3f} ns in cycle {late}, more than {SPREAD} of a step apart")
    # an idle cycle's step 0 trails CLK as the commands' does
    typical = float(np.median(delays))
    for index, cycle in enumerate(cycles):
        if cycle.operation == "idle":
            check(index, typical)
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
