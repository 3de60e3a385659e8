"""Wilrot deck reading."""

import re
from pathlib import Path

# ngspice log lines that mean a run failed
ERROR = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small")


class DeckError(Exception):
    """A deck can't be read: the reason says why."""


def deck_text(path, seen=()):
    """The deck with its .include files of the project read in (the kit's come from the header)."""
    out = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            other = (Path(path).parent / match[1]).resolve()
            if other in seen:
                raise DeckError(f"{other} includes itself")
            out.append(deck_text(other, (*seen, other)))
        elif line.strip().lower() != ".end":
            out.append(line)
    return "\n".join(out)
