"""Longer records of the pixel model: parameters, count rate and threshold scan"""

import argparse
import csv
import math
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from lfsr import DecodeError, decode, state_from_bits  # noqa: E402
from pixelmodel import MeasureError, model_edge, occupancy_edge, read_parameters, write_parameters  # noqa: E402
from trim import dispersion, final_dispersion, mean, sigma  # noqa: E402

MODEL_SOURCES = [ROOT / "rtl" / "pixel_model.sv", ROOT / "rtl" / "pixel_logic.sv"]
CHARGE_E = 6100
ELECTRON = 1.602176634e-19
COUNT_CODE = 3
RATES_HZ = [1e5, 2e5, 5e5, 1e6, 2e6, 3e6, 5e6, 7e6, 1e7]
PHOTONS = 2000
ARRIVAL_SEED = 1
PIXELS = 64
# The uniformity row's dispersion before trim at tt, extracted pixel, in the two
# CI samples of the sign-off run, and the mean of the two, rounded
UNTRIMMED_SAMPLES_E = (181.4, 151.9)
UNTRIMMED_SIGMA_E = float(round(sum(UNTRIMMED_SAMPLES_E) / len(UNTRIMMED_SAMPLES_E)))
OFFSET_SEED = 1
WALK_SIGMAS = 4


def commit():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        return "an unknown commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def simulate(top, testbench, folder, arguments):
    """Compile one model testbench with pixel_logic and run it; a failed run or a missing end line fails."""
    design = (folder / f"{top}.vvp").resolve()
    sources = [*MODEL_SOURCES, ROOT / "tb" / testbench]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", str(design), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(design), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not re.search(r"(?m)^all \w+ finished$", run.stdout):
        raise MeasureError(f"{top} failed, see {folder / (top + '.log')}")
    return run.stdout


def count_of(bits):
    try:
        return decode(state_from_bits([int(bit) for bit in bits]))
    except DecodeError as error:
        raise MeasureError(str(error)) from error


# Count rate
FRAME_LINE = re.compile(r"^frame rate (\S+) photons (\d+) elapsed_ns (\S+) dout ([01]{15})$")


def read_frames(text):
    """Set rate, photons sent, time over which they arrived and decoded count of each frame."""
    frames = []
    for line in text.splitlines():
        if not line.startswith("frame "):
            continue
        match = FRAME_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"garbled frame line: {line.strip()}")
        elapsed = float(match.group(3)) * 1e-9
        if not elapsed > 0:
            raise MeasureError(f"frame at {match.group(1)} Hz lasted {elapsed} s")
        frames.append((float(match.group(1)), int(match.group(2)), elapsed, count_of(match.group(4))))
    if not frames:
        raise MeasureError("the testbench wrote no frame")
    return frames


def rate_rows(frames):
    return [{
        "set_mcps": rate / 1e6,
        "true_mcps": photons / elapsed / 1e6,
        "counted_mcps": count / elapsed / 1e6,
        "photons": photons,
        "counts": count,
        "counted_pct": 100.0 * count / photons,
    } for rate, photons, elapsed, count in frames]


def count_rate(parameters_path, folder, document):
    parameters = read_parameters(parameters_path)
    height = CHARGE_E * parameters["gain_v_per_e"]
    vthr = model_edge(parameters, COUNT_CODE) + height / 2
    (folder / "rates.txt").write_text("".join(f"{rate:.6e} {PHOTONS}\n" for rate in RATES_HZ))
    print(f"counting {PHOTONS} photons at each of {len(RATES_HZ)} rates, VTHR {vthr * 1e3:.2f} mV", flush=True)
    output = simulate("model_count_tb", "model_count_tb.sv", folder, [
        f"+params={parameters_path.resolve()}", "+plan=rates.txt", f"+vthr={vthr:.6f}",
        f"+code={COUNT_CODE}", f"+seed={ARRIVAL_SEED}"])
    rows = rate_rows(read_frames(output))
    if len(rows) != len(RATES_HZ):
        raise MeasureError(f"{len(rows)} frames for {len(RATES_HZ)} rates")

    with open(folder / "count_rate.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['true_mcps']:.3f} Mcps sent, {row['counted_mcps']:.3f} Mcps counted ({row['counted_pct']:.1f} %)")

    discharge_na = parameters["discharge_v_per_s"] * ELECTRON / parameters["gain_v_per_e"] * 1e9
    limit_mcps = discharge_na * 1e-9 / (CHARGE_E * ELECTRON) / 1e6
    table = "\n".join(
        f"   * - {row['true_mcps']:.3f}\n     - {row['counted_mcps']:.3f}\n     - {row['counted_pct']:.1f}" for row in rows)
    document.write_text(f"""\
.. Generated by make count-rate (scripts/modelruns.py); do not edit.

Count rate of the pixel model
=============================

These figures come from the pixel model, not from transistors. The model runs with the typical parameters in ``model/typical.params`` through the real ``pixel_logic`` in its counting mode (``tb/model_count_tb.sv``), on commit {commit()}. Photons of {CHARGE_E:,} e arrive at random with exponential gaps from seed {ARRIVAL_SEED}, {PHOTONS:,} photons for each set rate. A pulse is {height * 1e3:.1f} mV high, and the threshold is at half that height above the model's noise edge at code {COUNT_CODE}, so VTHR is {vthr * 1e3:.2f} mV. The true rate is the number of photons over the time in which they arrived, and the counted rate is the decoded count over the same time. The counter is read through SHUTTER and DOUT after each frame.

.. list-table::
   :header-rows: 1

   * - True rate (Mcps)
     - Counted rate (Mcps)
     - Counted (%)
{table}

The amplifier returns at a constant discharge rate ({parameters['discharge_v_per_s'] * 1e-6:.3f} V/us), so a photon that arrives while the output is still above the threshold is lost, and a loss extends the time above the threshold. The pixel is paralysable, and its dead time grows with rate because the output does not reach its baseline between photons. That rate times the feedback capacitance (the electron charge over the gain) is a discharge current of {discharge_na:.2f} nA, which photons of {CHARGE_E:,} e reach at {limit_mcps:.1f} Mcps. Above it the output climbs, HIT stays high and the counted rate falls towards zero. The model has no output swing limit, which matters only in that region. The rate from the 80% to the 20% point of a {CHARGE_E:,} e pulse is taken as the model's only discharge rate, and the transistors may remove a pile-up faster.

To repeat the run, type ``make count-rate``. It writes ``build/count_rate/count_rate.csv`` for plots.
""")


# Threshold scan
SCAN_LINE = re.compile(r"^scan (\d+) vthr (\S+) pixel (\d+) dout ([01]{15})$")


def read_scans(text, pixels):
    """Thresholds and decoded counts of every pixel in each walk of the array."""
    scans = {}
    for line in text.splitlines():
        if not line.startswith("scan "):
            continue
        match = SCAN_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"garbled scan line: {line.strip()}")
        walk, vthr, pixel = int(match.group(1)), float(match.group(2)), int(match.group(3))
        if not 0 <= pixel < pixels:
            raise MeasureError(f"pixel {pixel} is outside the array of {pixels}")
        levels, counts = scans.setdefault(walk, {}).setdefault(pixel, ([], []))
        levels.append(vthr)
        counts.append(count_of(match.group(4)))
    return scans


def walk_line(edges, sigma_v, codes):
    start = max(edges) + WALK_SIGMAS * sigma_v
    stop = min(edges) - WALK_SIGMAS * sigma_v
    steps = math.ceil((start - stop) / sigma_v) + 1
    return f"{start:.7f} {sigma_v:.7e} {steps} " + " ".join(map(str, codes))


def threshold_scan(parameters_path, folder, document):
    parameters = read_parameters(parameters_path)
    gain = parameters["gain_v_per_e"]
    sigma_v = parameters["enc_e"] * gain
    # Scale the drawn offsets to exactly the untrimmed sigma, because 64 draws alone scatter it by about 9%
    draw = random.Random(OFFSET_SEED)
    drawn = [draw.gauss(0.0, 1.0) for _ in range(PIXELS)]
    offsets = [(value - mean(drawn)) / sigma(drawn) * UNTRIMMED_SIGMA_E * gain for value in drawn]
    (folder / "offsets.txt").write_text("".join(f"{offset:.7e}\n" for offset in offsets))

    def expected(code):
        return [model_edge(parameters, code) - offset for offset in offsets]

    # walk every code with the whole array at that code
    (folder / "codes.txt").write_text("".join(walk_line(expected(code), sigma_v, [code] * PIXELS) + "\n" for code in range(8)))
    print(f"walking {PIXELS} model pixels at each of the 8 codes", flush=True)
    output = simulate("model_array_tb", "model_array_tb.sv", folder, [
        f"+params={parameters_path.resolve()}", "+offsets=offsets.txt", "+plan=codes.txt"])
    scans = read_scans(output, PIXELS)
    if sorted(scans) != list(range(8)):
        raise MeasureError(f"walks {sorted(scans)} came back, not 0 to 7")
    edges = [[occupancy_edge(*scans[code][pixel]) for code in range(8)] for pixel in range(PIXELS)]
    result = dispersion(edges, gain)
    predicted = [row[code] for row, code in zip(edges, result["codes"])]

    # walk again with every pixel at its picked code
    (folder / "final.txt").write_text(walk_line(predicted, sigma_v, result["codes"]) + "\n")
    print("walking the array at its picked codes", flush=True)
    output = simulate("model_array_tb", "model_array_tb.sv", folder, [
        f"+params={parameters_path.resolve()}", "+offsets=offsets.txt", "+plan=final.txt"])
    final_scans = read_scans(output, PIXELS)
    final = [occupancy_edge(*final_scans[0][pixel]) for pixel in range(PIXELS)]
    trimmed = final_dispersion(final, predicted, gain)

    # write the edges and the occupancy curves for plots
    with open(folder / "edges.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pixel", "offset_e", *[f"edge_c{code}_mv" for code in range(8)], "code", "final_edge_mv"])
        for pixel in range(PIXELS):
            writer.writerow([pixel, f"{offsets[pixel] / gain:.1f}", *[f"{edge * 1e3:.4f}" for edge in edges[pixel]],
                             result["codes"][pixel], f"{final[pixel] * 1e3:.4f}"])
    for name, walk in (("before", scans[3]), ("after", final_scans[0])):
        with open(folder / f"occupancy_{name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pixel", "vthr_mv", "occupancy"])
            for pixel in range(PIXELS):
                for vthr, count in zip(*walk[pixel]):
                    writer.writerow([pixel, f"{vthr * 1e3:.4f}", count])

    drawn_e = sigma(offsets) / gain
    lsb_e = mean([(row[0] - row[7]) / 7 for row in edges]) / gain
    histogram = [result["codes"].count(code) for code in range(8)]
    figures = [
        ("Offsets given to the pixels, sigma (e)", f"{drawn_e:.1f}"),
        ("Dispersion before trim, code 3 (e rms)", f"{result['untrimmed_rms_e']:.1f}"),
        ("Dispersion after trim, final walk (e rms)", f"{trimmed['trimmed_rms_e']:.1f}"),
        ("Dispersion after trim, predicted from the code walks (e rms)", f"{trimmed['predicted_rms_e']:.1f}"),
        ("Largest shift between prediction and final walk (e)", f"{trimmed['largest_shift_e']:.1f}"),
        ("Trim LSB (e)", f"{lsb_e:.1f}"),
        ("Span over untrimmed sigma", f"{result['span_over_sigma']:.2f}"),
        ("Codes picked, 0 to 7", " ".join(map(str, histogram))),
    ]
    for name, value in figures:
        print(f"{name}: {value}")
    table = "\n".join(f"   * - {name}\n     - {value}" for name, value in figures)
    document.write_text(f"""\
.. Generated by make threshold-scan (scripts/modelruns.py); do not edit.

Threshold scan of a model array
===============================

These figures come from the pixel model, not from transistors. An array of {PIXELS} model pixels, each with its own ``pixel_logic``, shares VTHR, CLK, SHUTTER, EQUALIZE and LOAD (``tb/model_array_tb.sv``) and runs with the typical parameters in ``model/typical.params`` on commit {commit()}. Every pixel gets its own threshold offset, drawn from a normal distribution with seed {OFFSET_SEED} and scaled so that the 64 offsets have a mean of zero and a sigma of exactly {UNTRIMMED_SIGMA_E:.0f} e. That sigma is the mean of the dispersion before trim that the uniformity row reports at tt on the extracted pixel in CI's two samples ({UNTRIMMED_SAMPLES_E[0]} and {UNTRIMMED_SAMPLES_E[1]} e). Each model pixel draws its own noise from its own seed.

The scan follows the noise-floor equalization. The array is loaded with one code at a time, and VTHR walks down in steps of one noise sigma ({sigma_v * 1e3:.2f} mV) from four sigma above the highest expected edge to four sigma below the lowest. At each step every pixel counts its occupancy over 1,024 CLK cycles in equalization mode, and is read through SHUTTER and DOUT. A pixel's edge is where its occupancy crosses 512, interpolated between steps. The target is the mean edge at mid scale (codes 3 and 4), and each pixel takes the code whose edge is nearest it. The array is then loaded with the picked codes and walked once more, and the dispersion after trim comes from that final walk.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
{table}

The residual after trim is set by the quantization of the trim LSB (LSB over the square root of 12 is {lsb_e / math.sqrt(12):.0f} e) and by the statistical error of a 1,024-cycle occupancy count. The model has one trim step table for every pixel, so trim DAC mismatch, which the transistor array does carry, is not in these figures.

To repeat the run, type ``make threshold-scan``. It writes ``build/threshold_scan/edges.csv`` (every pixel's edge at each code, its code and its final edge) and ``occupancy_before.csv`` and ``occupancy_after.csv`` (the occupancy curves at code 3 and at the picked codes) for plots.
""")


# Parameter file from a model bench run
def parameters_from_run(run_folder, output):
    log = run_folder / "command.log"
    if not log.is_file():
        raise MeasureError(f"no {log}: the model bench did not run")
    found = re.findall(r"(?m)^threshold_error_e = (\S+)$", log.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log} holds no threshold_error_e: the model bench did not finish")
    parameters = read_parameters(run_folder / "model.params")
    write_parameters(output, parameters, [
        f"Generated by make model-parameters from the model bench at tt (signoff sim) on commit {commit()}; do not edit.",
        "Amplifier figures from the extracted pixel, discriminator and trim DAC from their schematics.",
        f"The same run put the model within {found[-1]} e of the extracted pixel's noise edges.",
    ])
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Longer records of the pixel model.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("count-rate", "threshold-scan"):
        command = commands.add_parser(name)
        command.add_argument("parameters", type=Path)
        command.add_argument("folder", type=Path)
        command.add_argument("document", type=Path)
    command = commands.add_parser("parameters")
    command.add_argument("run", type=Path)
    command.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "parameters":
            parameters_from_run(arguments.run, arguments.output)
        else:
            arguments.folder.mkdir(parents=True, exist_ok=True)
            run = count_rate if arguments.command == "count-rate" else threshold_scan
            run(arguments.parameters, arguments.folder, arguments.document)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
