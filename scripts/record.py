"""Crossing and mismatch record tables"""

import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>\S+=.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>.+) at (?P<corner>\w+)$")
PRINTED = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")

CROSSING_FIGURES = {
    "csa": ["gain_6100_uv_per_e", "rise_ns", "return_half_ns", "residual_e", "vout_minus_vref"],
    "disc": ["offset_mv", "lsb_mv", "delay_ns", "tail_headroom_v", "total_current_ua"],
    "injector": ["charge_error_pct", "disabled_response_e"],
    "trimdac": ["lsb_mv", "dnl_max_lsb", "monotonic"],
    "noise": ["enc_e", "gain_uv_per_e", "rise_ns"],
    "stability": ["phase_margin_deg", "unity_gain_mhz"],
    "range": ["low_errors", "high_errors", "low_margin_sigma", "tail_headroom_mv"],
    "discharge": ["undershoot_e", "residual_e", "return_half_ns"],
}

MISMATCH_FIGURES = ["untrimmed_rms_e", "trimmed_rms_e", "trimmed_predicted_rms_e", "span_over_sigma", "lsb_e"]


class RecordError(Exception):
    pass


def parse_sim_log(text, bench):
    """Figures and row verdicts that one signoff sim run printed for one bench at one corner."""
    figures = None
    rows = []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE_LINE.match(line)
        if match and match["bench"] == bench:
            if figures is not None:
                raise RecordError(f"{bench} printed figures twice")
            figures = {}
            for item in match["figures"].split(", "):
                name, equals, value = item.partition("=")
                if not equals or not name:
                    raise RecordError(f"cannot read '{item}' in the {bench} figures")
                figures[name] = value
            continue
        match = ROW_LINE.match(line)
        if match:
            rows.append((match["row"], match["status"], match["value"]))
    return figures, rows


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def crossings(folder, corners, benches=CROSSING_FIGURES):
    """One table a bench: the bench's main figures and its rows at each crossing."""
    folder = Path(folder)
    lines = []
    for bench in benches:
        names = CROSSING_FIGURES[bench]
        table = []
        for corner in corners:
            log = folder / f"{bench}.{corner}.log"
            if not log.is_file():
                raise RecordError(f"no log {log.name}")
            text = log.read_text(errors="replace")
            figures, rows = parse_sim_log(text, bench)
            if figures is None:
                table.append([corner, *["" for _ in names], f"run failed: {last_line(text)}"])
                continue
            verdicts = "; ".join(f"{row} {status} ({value})" for row, status, value in rows) or "no row"
            table.append([corner, *[figures.get(name, "not printed") for name in names], verdicts])
        print(f"{bench}: {len(table)} crossings read", file=sys.stderr)
        lines += [bench, "-" * len(bench), "", *rst_table(["Corner", *names, "Rows"], table)]
    return lines


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match["name"]] = match["value"]
    return figures


def mismatch(folder, corners=()):
    """One row a sample: dispersion before and after trim and the trim span."""
    folder = Path(folder)
    runs = []
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.match(run.name)
        if match:
            runs.append((match["corner"], int(match["sample"]), run))
    if not runs:
        raise RecordError(f"no sample folders in {folder}")
    table = []
    for corner in corners:
        if corner not in {run[0] for run in runs}:
            table.append([corner, "", *["" for _ in MISMATCH_FIGURES], "no sample ran"])
    for corner, sample, run in sorted(runs, key=lambda item: (item[0], item[1])):
        # a command bench's output is command.log, a deck's run.log
        logs = [run / name for name in ("command.log", "run.log") if (run / name).is_file()]
        text = logs[0].read_text(errors="replace") if logs else ""
        figures = printed_figures(text)
        if "trimmed_rms_e" not in figures:
            table.append([corner, str(sample), *["" for _ in MISMATCH_FIGURES], f"run failed: {last_line(text)}"])
            continue
        table.append([corner, str(sample), *[figures.get(name, "not printed") for name in MISMATCH_FIGURES], ""])
    print(f"{len(table)} samples read", file=sys.stderr)
    return rst_table(["Corner", "Sample", *MISMATCH_FIGURES, "Note"], table)


def main(argv):
    try:
        if len(argv) >= 4 and argv[1] == "crossings":
            lines = crossings(argv[2], argv[3:])
        elif len(argv) >= 3 and argv[1] == "mismatch":
            lines = mismatch(argv[2], argv[3:])
        else:
            print("usage: record.py crossings FOLDER CORNER... | record.py mismatch FOLDER [CORNER...]", file=sys.stderr)
            return 2
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
