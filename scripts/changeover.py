"""Clock changeover sweep record"""

import re
import subprocess
import sys
from pathlib import Path

TRIAL = re.compile(r"^TRIAL (?P<sweep>rise|fall) (?P<offset>-?\d+) (?P<sent>\d+) (?P<count>-?\d+) "
                   r"(?P<word>[01xz]{15}) (?P<marker>[01xz]{15}) (?P<verdict>pass|MISS)$")
CHECK = re.compile(r"^CHECK (?P<name>reset|load) (?P<outputs>[01xz]{5}) (?P<verdict>pass|MISS)$")
SUMMARY = re.compile(r"^(?P<passed>\d+) passed, (?P<failed>\d+) failed$")
SWEEPS = ("rise", "fall")
CHECKS = {"reset": "Configuration right after RESET_N", "load": "Configuration after loading zeros"}


class ChangeoverError(Exception):
    pass


def parse_log(text):
    """Trials, checks and the closing count of one testbench run."""
    trials = []
    checks = {}
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("TRIAL"):
            match = TRIAL.match(line)
            if not match:
                raise ChangeoverError(f"unreadable trial: {line}")
            trials.append({"sweep": match["sweep"], "offset_ps": int(match["offset"]),
                           "sent": int(match["sent"]), "count": int(match["count"]),
                           "good": match["verdict"] == "pass"})
        elif line.startswith("CHECK"):
            match = CHECK.match(line)
            if not match:
                raise ChangeoverError(f"unreadable check: {line}")
            checks[match["name"]] = (match["outputs"], match["verdict"] == "pass")
        elif SUMMARY.match(line):
            summary = SUMMARY.match(line)
    if summary is None:
        raise ChangeoverError("the testbench did not finish")
    for name in CHECKS:
        if name not in checks:
            raise ChangeoverError(f"no {name} check")
    for sweep in SWEEPS:
        if not any(trial["sweep"] == sweep for trial in trials):
            raise ChangeoverError(f"no trials across the {sweep} edge")
    failed = sum(not trial["good"] for trial in trials) + sum(not good for _, good in checks.values())
    if int(summary["failed"]) != failed or int(summary["passed"]) != len(trials) + len(checks) - failed:
        raise ChangeoverError("the closing count disagrees with the trials")
    return trials, checks


def runs(trials):
    """Consecutive trials of one sweep that read the same count."""
    grouped = []
    for trial in trials:
        last = grouped[-1] if grouped else None
        if last and last["sweep"] == trial["sweep"] and last["count"] == trial["count"] \
                and last["sent"] == trial["sent"] and last["good"] == trial["good"]:
            last["last_ps"] = trial["offset_ps"]
            last["trials"] += 1
        else:
            grouped.append(dict(trial, first_ps=trial["offset_ps"], last_ps=trial["offset_ps"], trials=1))
    return grouped


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def commit():
    """The checked-out commit, marked when the tracked files differ from it."""
    root = Path(__file__).resolve().parent.parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise ChangeoverError("git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def record(logs, made_on=None):
    """The document's lines, and the number of misses, for logs given as {corner: text}."""
    results = {corner: parse_log(text) for corner, text in logs.items()}
    misses = 0
    lines = [
        "Clock changeover sweep",
        "======================",
        "",
        "The sweep checks the changeover of pixel_logic from counting to readout on its routed "
        "gate-level netlist. The netlist is the final Verilog of the stock OpenROAD flow "
        "(``make flow``), simulated in Icarus Verilog with the standard-cell models of the "
        "ihp-sg13g2 platform. Cell and wire delays are annotated from SDF that OpenSTA writes from "
        "the routed design and its extracted parasitics, once with the slow and once with the fast "
        "Liberty corner. Icarus does not run the models' timing checks, so a setup or hold "
        "violation shows only through the value that a flip-flop or latch takes.",
        "",
        "You run it with ``make clock-changeover``, which rebuilds the flow's netlist when the RTL or "
        "the flow configuration has changed and rewrites this document. The testbench is "
        "``tb/clock_changeover_tb.sv``." + (f" The results below were made on commit {made_on}." if made_on else ""),
        "",
        "Procedure",
        "---------",
        "",
        "The configuration outputs are read right after a reset, when they must be all zeros. "
        "A configuration of zeros is then loaded through the chain. Every trial counts five hits, "
        "and a sixth HIT pulse, 20 ns wide, starts 20 ns into a high phase of CLK. SHUTTER rises in "
        "the same high phase, as the pixel's rule asks, at an offset from the rising edge of that "
        "pulse in the first sweep and from its falling edge in the second. The offset is the time "
        "of the SHUTTER edge less that of the HIT edge, and runs from -1.5 ns to +1.5 ns in steps "
        "of 20 ps. The chain is then read on 15 rising edges of CLK while a marker word is shifted "
        "in, and the marker is read back on 15 more edges, which shows a lost or an extra shift. "
        "No reset is given between trials, because the readout leaves the chain at all ones.",
        "",
        "A trial passes when the decoded count equals the hits sent ahead of the SHUTTER edge. "
        "Within 0.5 ns of coincidence, one count more is also accepted, and across the rising edge "
        "the swept hit may fall on either side. An unknown bit, a word outside the counter's "
        "sequence or a marker that does not come back is a miss.",
        "",
        "Results",
        "-------",
        "",
    ]
    for corner, (trials, checks) in results.items():
        lines += [f"{corner.capitalize()} corner", "~" * (len(corner) + 7), ""]
        rows = []
        for name, title in CHECKS.items():
            outputs, good = checks[name]
            rows.append([title, outputs, "pass" if good else "miss"])
            misses += not good
        lines += rst_table(["Check", "TEN MASK T2 T1 T0", "Result"], rows) + [""]
        rows = []
        for run in runs(trials):
            first, last = run["first_ps"], run["last_ps"]
            span = f"{first}" if first == last else f"{first} to {last}"
            count = "unknown" if run["count"] < 0 else run["count"]
            verdict = "pass" if run["good"] else "miss"
            rows.append([run["sweep"], span, run["trials"], run["sent"], count, verdict])
            misses += 0 if run["good"] else run["trials"]
        lines += rst_table(["HIT edge", "Offset (ps)", "Trials", "Hits sent", "Count read", "Result"], rows)
        lines.append("")
        missed = sum(not trial["good"] for trial in trials)
        lines.append(f"{len(trials)} trials at the {corner} corner, {missed} missed.")
        lines.append("")
    return lines, misses


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        print("usage: changeover.py OUTPUT CORNER LOG [CORNER LOG ...]", file=sys.stderr)
        return 2
    logs = {}
    try:
        for corner, path in zip(argv[2::2], argv[3::2]):
            logs[corner] = Path(path).read_text()
        lines, misses = record(logs, commit())
    except (OSError, ChangeoverError) as error:
        print(f"changeover: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text("\n".join(lines).rstrip() + "\n")
    print(f"changeover: wrote {argv[1]}, {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
