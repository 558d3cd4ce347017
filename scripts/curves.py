"""Datasheet curves"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import MeasureError, printed_values  # noqa: E402
from uniformity import read_table, sweep_edges  # noqa: E402

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PULSES = {1400: 200e-9, 6100: 2.2e-6, 8000: 4.2e-6}
WIDTH_IN = 5.0
HEIGHT_IN = 3.2


def printed(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"no {name} printed")
    return float(found[-1])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


# Amplifier pulses
def pulses(folder, out):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner in CORNERS:
        table = read_table(folder / corner / "pulses.txt")
        time, level = table["time"], table["v(xpix.out)"]
        baseline = next(v for t, v in zip(time, level) if t >= 190e-9)
        for electrons, start in PULSES.items():
            points = [(t - start, v) for t, v in zip(time, level) if start - 50e-9 <= t <= start + 800e-9]
            axis.plot([t * 1e9 for t, _ in points], [(v - baseline) * 1e3 for _, v in points], color=COLOURS[corner],
                      linewidth=1, label=corner if electrons == 6100 else None)
    axis.set_xlabel("time after the charge (ns)")
    axis.set_ylabel("OUT above baseline (mV)")
    axis.set_title("Amplifier pulses, 1,400, 6,100 and 8,000 e")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, out / "pulses.png")


# Noise edges before and after trim
def noise_edges(folder, out, sample):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(WIDTH_IN * 1.4, HEIGHT_IN), sharey=True)
    for axis, (corner, vdd) in zip(axes, CORNERS.items()):
        run = folder / f"{corner}_sample_{sample}"
        gain = printed((run / "command.log").read_text(errors="replace"), "gain_uv_per_e") * 1e-6
        before = sweep_edges(read_table(run / "edges3"), vdd, "code 3")
        after = sweep_edges(read_table(run / "final"), vdd, "final")
        pixels = range(len(before))
        for edges, colour, label in [(before, "grey", "code 3"), (after, COLOURS[corner], "trimmed")]:
            centre = sum(edges) / len(edges)
            axis.plot(pixels, [(edge - centre) / gain for edge in edges], "o", markersize=3, color=colour, label=label)
        axis.set_title(corner)
        axis.set_xlabel("pixel")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("noise edge from the mean (e)")
    axes[0].legend()
    save(figure, out / "noise_edges.png")


# Trim transfer
def trim_transfer(folder, out):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner in CORNERS:
        edges = printed_values((folder / corner / "run.log").read_text(errors="replace"), "edge_mv")
        if sorted(edges) != list(range(8)):
            raise MeasureError(f"{corner}: edges printed for codes {sorted(edges)}")
        axis.plot(range(8), [edges[code] - edges[0] for code in range(8)], "o-", color=COLOURS[corner], label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("noise edge from code 0 (mV)")
    axis.set_title("Trim transfer")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, out / "trim_transfer.png")


# Count rate from the model
def count_rate(path, out):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    true_rate = [float(row["true_mcps"]) for row in rows]
    counted = [float(row["counted_mcps"]) for row in rows]
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axis.loglog(true_rate, true_rate, "--", color="grey", linewidth=1, label="every photon counted")
    axis.loglog(true_rate, counted, "o-", color="tab:blue", label="model")
    axis.set_xlabel("photon rate (Mcps a pixel)")
    axis.set_ylabel("count rate (Mcps)")
    axis.set_title("Count rate, 6,100 e, threshold at half height")
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "count_rate.png")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", type=Path, required=True, help="spec folder of a signoff run")
    parser.add_argument("--pulses", type=Path, required=True, help="pulses folder of a signoff sim run")
    parser.add_argument("--count-rate", type=Path, required=True, help="CSV of the model's count-rate run")
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("doc/curves"))
    args = parser.parse_args(argv[1:])
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        pulses(args.pulses, args.out)
        noise_edges(args.signoff / "uniformity", args.out, args.sample)
        trim_transfer(args.signoff / "trimdac", args.out)
        count_rate(args.count_rate, args.out)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
