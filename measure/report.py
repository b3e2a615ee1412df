"""Result lines of the bench post scripts.

    emit(name, value, fmt=".4f")
    fail(message)
    check_conditions(run)
    run_post(bench, measure)
"""

import math
import os
import re
import sys
from pathlib import Path

from measure import MeasureError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*\Z")
DECIMAL = re.compile(r"-?[0-9]+(\.[0-9]+)?\Z")


def emit(name, value, fmt=".4f"):
    """Print "name = value" on stdout, the value a plain decimal number formatted by fmt."""
    if not NAME.match(name):
        raise MeasureError(f"{name!r} is not a result name")
    try:
        finite = math.isfinite(value)
        text = format(value, fmt)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: cannot format {value!r} with {fmt!r} ({error})") from None
    if not finite:
        raise MeasureError(f"{name} is {value}")
    if not DECIMAL.match(text):
        raise MeasureError(f"{name}: format {fmt!r} gives {text!r}, not a plain decimal number")
    print(f"{name} = {text}", flush=True)


def fail(message):
    """Print message on stderr and exit with status 1."""
    print(message, file=sys.stderr, flush=True)
    sys.exit(1)


def check_conditions(run):
    """ngspice only warns when an .ic names a node that is not in the circuit,
    and the node then starts from the operating point. A bench that sets its
    state by .ic must have every line applied, so its log may hold no such warning."""
    log = Path(run) / "run.log"
    text = log.read_text(errors="replace")
    ignored = [line.strip() for line in text.splitlines() if "IC on non-existent node" in line]
    if ignored:
        raise MeasureError(f"{log}: {len(ignored)} .ic lines name no node, the first: {ignored[0]}")


def run_post(bench, measure):
    """Call measure(run, vdd) with signoff's run folder (SIGNOFF_DIR, default ".") and
    supply (SIGNOFF_VDD). A measurement that cannot be made fails the bench."""
    try:
        run = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        measure(run, vdd)
    except (MeasureError, KeyError, OSError, ValueError) as error:
        fail(f"{bench}: {error}")
