"""Result lines of the bench post scripts.

    emit(name, value, fmt=".4f")
    fail(message)
"""

import math
import re
import sys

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
