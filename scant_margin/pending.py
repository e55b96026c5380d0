"""The pending list of unmet figures and unbuilt parts."""
from __future__ import annotations

import fnmatch
import re
from pathlib import Path

from .errors import ConfigError

# Signoff's checks that carry accuracy gates in kind models, and the project's own gate names. No row of
# the pending list may cover an accuracy gate (kit median, held-out points, timed paths).
GATE_CHECKS = ("arcs", "reference", "held-out", "check-constraints", "paths")
_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def read_rows(path: Path) -> list[tuple[str, str]]:
    """(key, reason) of every row; '#' starts a comment line. A row without a reason is an error."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ConfigError(f"E130 pending list {path} cannot be read: {exc}") from exc
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match:
            raise ConfigError(f"E131 {path}:{n}: row '{line.strip()}' has no reason")
        key, reason = match.groups()
        if key.count(":") < 1:
            raise ConfigError(f"E132 {path}:{n}: key '{key}' is not NAME:CHECK[:ITEM]")
        rows.append((key, reason))
    return rows


# Items of signoff's arcs check that judge no delay or slew table: roughly compared figures, not gates.
NOT_GATE_ITEMS = ("leakage", "capacitance", "energy")


def covers_gate(key: str) -> bool:
    """Whether a row's key covers an accuracy gate (a wildcard check covers every check). An arcs
    item covers one unless it names a leakage, capacitance or energy figure (CELL/CORNER/KIND/...)."""
    parts = key.split(":")
    check = parts[1]
    if not any(fnmatch.fnmatchcase(gate, check) for gate in GATE_CHECKS):
        return False
    if check == "arcs" and len(parts) > 2:
        fields = parts[2].split("/")
        return not (len(fields) > 2 and fields[2] in NOT_GATE_ITEMS)
    return True


def gate_rows(rows) -> list[str]:
    return [key for key, _ in rows if covers_gate(key)]
