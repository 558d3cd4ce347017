"""Flow report readers"""

import re


class FigureError(Exception):
    pass


VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COMPLETE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
JUDGE_NAMES = ("setup_slack_ns", "hold_slack_ns", "die_area_um2", "core_area_um2",
               "cell_area_um2", "cells")


def route_violations(text):
    """Final violation count of the detailed router, from its log."""
    completions = [match.start() for match in COMPLETE.finditer(text)]
    if not completions:
        raise FigureError("detailed routing did not complete")
    counts = [match for match in VIOLATIONS.finditer(text) if match.start() < completions[-1]]
    if not counts:
        raise FigureError("no violation count ahead of the end of detailed routing")
    return int(counts[-1].group(1))


def judge_figures(text):
    """Slack and area figures printed by judge.tcl."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in JUDGE_NAMES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"unreadable {match.group(1)}: {match.group(2)}") from None
        # OpenSTA gives a huge slack where nothing is constrained
        if value != value or abs(value) > 1e6:
            raise FigureError(f"{match.group(1)} is not a real figure: {match.group(2)}")
        figures[match.group(1)] = value
    missing = [name for name in JUDGE_NAMES if name not in figures]
    if missing:
        raise FigureError("missing " + ", ".join(missing))
    return figures
