"""Threshold uniformity after noise-floor equalization"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from trim import MeasureError, dispersion, find_edge, pulse_height  # noqa: E402

PIXELS = 32
ELECTRON = 1.602176634e-19
CHARGE_E = 6100
PULSE_S = 2e-9
PULSE_START_S = 20e-9
WINDOW_V = 0.030
COARSE_STEP_V = 0.002
FINE_STEP_V = 0.00025
VREF = 0.30


def deck(header, netlist, vdd):
    pulse_a = CHARGE_E * ELECTRON / PULSE_S
    lines = [
        "raitune threshold uniformity array",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, bias cell on its own supply",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iref vddb iref 2u",
        "rref vddb iref 10meg",
        "xbias iref vbin vbcn vbcp vbfb vbd vbds vddb 0 bias",
        "",
        "* global voltages through their source impedances",
        f"vrefs vref_src 0 {VREF}",
        "rvref vref_src vref 10k",
        f"vthrs vthr_src 0 {VREF}",
        "rvthr vthr_src vthr 10k",
        "vtph vtph_src 0 0.6",
        "rtph vtph_src vtph 10k",
        "vtpl vtpl_src 0 0.6",
        "rtpl vtpl_src vtpl 10k",
        "",
        "* trim code and test pulse controls",
        "vt0 t0_src 0 0",
        "rt0 t0_src t0 1k",
        "vt1 t1_src 0 0",
        "rt1 t1_src t1 1k",
        "vt2 t2_src 0 0",
        "rt2 t2_src t2 1k",
        "vtp tp_src 0 0",
        "rtp tp_src tp 1k",
        "vten ten_src 0 0",
        "rten ten_src ten 1k",
        "",
    ]
    for k in range(PIXELS):
        lines += [
            f"* pixel {k}",
            f"csensor{k} in{k} 0 100f",
            f"ileak{k} in{k} 0 1n",
            f"ipulse{k} in{k} 0 pulse(0 {pulse_a:.6e} {PULSE_START_S} 0.1n 0.1n 1.9n 1)",
            f"xpix{k} in{k} vref vthr vtph vtpl tp ten t0 t1 t2 hit{k} "
            "vbin vbcn vbcp vbfb vbd vbds vdd 0 pixel",
        ]
    hits = " ".join(f"v(hit{k})" for k in range(PIXELS))
    outs = " ".join(f"v(xpix{k}.out)" for k in range(PIXELS))
    average = "(" + " + ".join(f"v(hit{k})" for k in range(PIXELS)) + f") / {PIXELS}"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "",
        "* measure the gain on every pixel",
        f"save {outs}",
        "tran 0.2n 300n",
        f"wrdata gain.txt {outs}",
        "destroy all",
        "",
        "* sweep the threshold at each code",
        f"save v(vthr) {hits}",
    ]
    for code in range(8):
        levels = [vdd * (code >> bit & 1) for bit in range(3)]
        lines += [
            f"alter vt0 dc = {levels[0]}",
            f"alter vt1 dc = {levels[1]}",
            f"alter vt2 dc = {levels[2]}",
            f"dc vthrs {VREF - 0.08} {VREF + 0.14} {COARSE_STEP_V}",
            f"let average = {average}",
            f"meas dc centre when average = {vdd / 2} fall = 1",
            f"let low = centre - {WINDOW_V}",
            f"let high = centre + {WINDOW_V}",
            f"dc vthrs $&low $&high {FINE_STEP_V}",
            f"wrdata edges{code} v(vthr) {hits}",
        ]
    lines += [
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path):
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path.name} holds {len(rows)} lines")
    names, data = rows[0], rows[1:]
    try:
        columns = list(zip(*[[float(value) for value in row] for row in data]))
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from error
    if len(columns) != len(names):
        raise MeasureError(f"{path.name}: {len(names)} names for {len(columns)} columns")
    return dict(zip(names, columns))


def gains(table):
    """Pulse height over charge for each pixel, in volts per electron."""
    time = table[next(iter(table))]
    return [pulse_height(time, table[f"v(xpix{k}.out)"], PULSE_START_S) / CHARGE_E for k in range(PIXELS)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "uniformity.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))

    print(f"running the {PIXELS}-pixel array at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    run = subprocess.run(["ngspice", "-b", "uniformity.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "uniformity.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        print("ngspice failed; see uniformity.log", file=sys.stderr)
        return 1

    try:
        pixel_gains = gains(read_table(folder / "gain.txt"))
        mean_gain = sum(pixel_gains) / PIXELS
        edges = [[0.0] * 8 for _ in range(PIXELS)]
        for code in range(8):
            table = read_table(folder / f"edges{code}")
            for k in range(PIXELS):
                edges[k][code] = find_edge(table["v(vthr)"], table[f"v(hit{k})"], vdd)
        result = dispersion(edges, mean_gain)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1

    lsb_v = sum(abs(row[0] - row[7]) for row in edges) / PIXELS / 7
    histogram = [result["codes"].count(code) for code in range(8)]
    print(f"gain_uv_per_e = {mean_gain * 1e6:.3f}")
    print(f"lsb_e = {lsb_v / mean_gain:.1f}")
    print(f"target_mv = {result['target_v'] * 1e3:.2f}")
    print(f"untrimmed_rms_e = {result['untrimmed_rms_e']:.1f}")
    print(f"trimmed_rms_e = {result['trimmed_rms_e']:.1f}")
    print(f"span_over_sigma = {result['span_over_sigma']:.2f}")
    print("codes picked (0 to 7): " + " ".join(map(str, histogram)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
