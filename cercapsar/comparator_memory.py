# ==============================================================================
# comparator_memory.py    threshold after either decision, and late in a conversion
# ==============================================================================

import os
import re
import sys
from pathlib import Path

from model import blocks
from model.sar import ModelError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench/comparator_offset.sp"
PARAMS = re.compile(r"^\.param\s+vx=\S+\s+vneg=\S+\s+decision=\S+\s+sampling=\S+\s*$", re.MULTILINE)
DECISION = re.compile(r"^let decision = \d+\s*$", re.MULTILINE)

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# The offset bench searches the threshold at the decision named, after
# decisions on vneg. In a conversion the last decision comes 11.5 periods
# after autozero ends; in the bench decision 12 comes 11.75 periods after.

CASES = {
    "after_low":  (-0.02, 2),
    "after_high": (0.02, 2),
    "late":       (-0.02, 12),
}


def case_deck(text, vneg, decision):
    """The offset deck with its previous residue and decision period set."""
    if len(PARAMS.findall(text)) != 1 or len(DECISION.findall(text)) != 1:
        raise ModelError("the offset bench no longer holds one .param vx vneg decision "
                         "sampling line and one 'let decision' line")
    text = PARAMS.sub(f".param vx=0 vneg={vneg:g} decision={decision} sampling=1", text)
    return DECISION.sub(f"let decision = {decision}", text)


def figures(offsets):
    """Threshold shifts against the threshold after a low decision, in mV."""
    for name in CASES:
        if name not in offsets:
            raise ModelError(f"no offset for case {name}")
    base = offsets["after_low"]
    return {
        "offset_after_low_mv":  base * 1e3,
        "offset_after_high_mv": offsets["after_high"] * 1e3,
        "offset_late_mv":       offsets["late"] * 1e3,
        "memory_mv":            (offsets["after_high"] - base) * 1e3,
        "hold_mv":              (offsets["late"] - base) * 1e3,
    }


def bench(environment):
    folder, header, netlist = blocks.run_paths(environment)
    folder = Path(folder)
    text = blocks.compose(BENCH, header, netlist)

    offsets = {}
    for name, (vneg, decision) in CASES.items():
        found = blocks.simulate(case_deck(text, vneg, decision), folder, name)
        offsets[name] = blocks.need(found, "offset_mv", name) * 1e-3
    return figures(offsets)


def main():
    return blocks.report("comparator_memory", lambda: bench(os.environ))


if __name__ == "__main__":
    sys.exit(main())
