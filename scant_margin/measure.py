"""Measures read from ngspice output."""
from __future__ import annotations

import math
import re

from .errors import MeasureError

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)",
                   re.MULTILINE)
_FAILED = re.compile(r"meas\w*\s+\w+\s+(\w+)\b.*failed", re.IGNORECASE)


def read_measures(output: str, names, optional=()) -> dict:
    """Values of the named measures; a missing, failed, repeated or non-finite one is an error.

    An optional measure is returned only where it triggered; printed twice or non-finite, it is an error.
    """
    failed = {m.lower() for m in _FAILED.findall(output)}
    wanted = {n.lower() for n in list(names) + list(optional)}
    found: dict[str, float] = {}
    for name, value in _LINE.findall(output):
        key = name.lower()
        if key in wanted and key in found:
            raise MeasureError(f"E401 measure '{name}' is printed twice")
        found[key] = float(value)
    out = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise MeasureError(f"E402 measure '{name}' failed (did not trigger)")
        if key not in found:
            raise MeasureError(f"E403 measure '{name}' is missing from the ngspice output")
        if not math.isfinite(found[key]):
            raise MeasureError(f"E404 measure '{name}' is not finite")
        out[name] = found[key]
    for name in optional:
        key = name.lower()
        if key in found and key not in failed:
            if not math.isfinite(found[key]):
                raise MeasureError(f"E404 measure '{name}' is not finite")
            out[name] = found[key]
    return out
