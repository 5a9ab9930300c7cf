# ============================================================================
# run_folder.py        captions of plots drawn from a run folder
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def netlists(folder):
    """Which cells ran extracted, from the comments that signoff writes
    above each cell in cells.spice."""
    text = (folder / "cells.spice").read_text()
    cells = re.findall(r"^\* (pwcdc_\w+)(, extracted)?", text, re.MULTILINE)
    extracted = [name for name, flag in cells if flag]
    schematic = [name for name, flag in cells if not flag]
    parts = []
    if extracted:
        parts.append(" and ".join(extracted) + " extracted")
    if schematic:
        parts.append(" and ".join(schematic) + " schematic")
    return ", ".join(parts)


def shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
