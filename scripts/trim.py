"""Noise-edge finding and trim-code picking"""

import math
import os
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def find_edge(vthr, hit, vdd):
    """VTHR at which HIT falls through VDD/2 as the threshold rises."""
    if len(vthr) != len(hit) or len(vthr) < 2:
        raise MeasureError(f"sweep has {len(vthr)} thresholds and {len(hit)} HIT values")
    if any(b <= a for a, b in zip(vthr, vthr[1:])):
        raise MeasureError("threshold sweep is not rising")
    if any(math.isnan(v) for v in hit):
        raise MeasureError("HIT holds NaN")

    half = vdd / 2
    falling = [i for i in range(len(hit) - 1) if hit[i] >= half > hit[i + 1]]
    rising = [i for i in range(len(hit) - 1) if hit[i] < half <= hit[i + 1]]
    if rising:
        raise MeasureError(f"HIT rises with the threshold at {vthr[rising[0]]:.5f} V")
    if len(falling) != 1:
        raise MeasureError(f"HIT falls {len(falling)} times in the sweep, not once")

    i = falling[0]
    share = (hit[i] - half) / (hit[i] - hit[i + 1])
    return vthr[i] + share * (vthr[i + 1] - vthr[i])


def converged_rows(vthr, tolerance=0.01):
    """Rows of a threshold sweep to keep, leaving out points that did not converge.

    VTHR reaches the array through its source resistance and draws only gate
    leakage, so at a converged point it lies on the smooth sweep. A point that
    ngspice failed to converge comes back with current in that resistance, and
    stands off the mean of its neighbours by more than a share of the step.
    """
    if len(vthr) < 3:
        raise MeasureError(f"a sweep of {len(vthr)} points")
    kept = [0]
    for row in range(1, len(vthr) - 1):
        step = abs(vthr[row + 1] - vthr[row - 1]) / 2
        if abs(vthr[row] - (vthr[row - 1] + vthr[row + 1]) / 2) <= tolerance * step:
            kept.append(row)
    kept.append(len(vthr) - 1)
    return kept


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    centre = mean(values)
    return math.sqrt(sum((v - centre) ** 2 for v in values) / (len(values) - 1))


def equalize(edges):
    """Pick each pixel's code from its edges at codes 0 to 7.

    edges[pixel][code] in volts. The target is the mean edge at mid scale
    (codes 3 and 4), and each pixel takes the code whose edge is nearest it.
    """
    if not edges or any(len(row) != 8 for row in edges):
        raise MeasureError("every pixel needs an edge at each of the 8 codes")
    target = mean([(row[3] + row[4]) / 2 for row in edges])
    codes = [min(range(8), key=lambda code: abs(row[code] - target)) for row in edges]
    trimmed = [row[code] for row, code in zip(edges, codes)]
    return target, codes, trimmed


def dispersion(edges, gain_v_per_e):
    """Untrimmed and trimmed dispersion in electrons, and the smallest span over the untrimmed sigma."""
    if not gain_v_per_e > 0:
        raise MeasureError(f"gain {gain_v_per_e} is not positive")
    target, codes, trimmed = equalize(edges)
    untrimmed_v = sigma([row[3] for row in edges])
    trimmed_v = sigma(trimmed)
    span_v = min(abs(row[0] - row[7]) for row in edges)
    return {
        "target_v": target,
        "codes": codes,
        "untrimmed_rms_e": untrimmed_v / gain_v_per_e,
        "trimmed_rms_e": trimmed_v / gain_v_per_e,
        "span_e": span_v / gain_v_per_e,
        "span_over_sigma": span_v / untrimmed_v if untrimmed_v > 0 else math.inf,
    }


def final_dispersion(final_edges, predicted_edges, gain_v_per_e):
    """Trimmed dispersion read from a sweep with every pixel at its own code.

    final_edges and predicted_edges hold one edge a pixel in volts, the second
    taken from the per-code sweeps at the picked code. Gives both dispersions
    in electrons and the largest shift of a pixel's edge between the two.
    """
    if not gain_v_per_e > 0:
        raise MeasureError(f"gain {gain_v_per_e} is not positive")
    if len(final_edges) != len(predicted_edges):
        raise MeasureError(f"{len(final_edges)} final edges for {len(predicted_edges)} pixels")
    if any(math.isnan(edge) for edge in list(final_edges) + list(predicted_edges)):
        raise MeasureError("an edge is NaN")
    shifts = [final - predicted for final, predicted in zip(final_edges, predicted_edges)]
    return {
        "trimmed_rms_e": sigma(final_edges) / gain_v_per_e,
        "predicted_rms_e": sigma(predicted_edges) / gain_v_per_e,
        "largest_shift_e": max(shifts, key=abs) / gain_v_per_e,
    }


def pulse_height(time, out, start_s):
    """Peak of a pulse above the level just before it starts."""
    if len(time) != len(out) or not time:
        raise MeasureError(f"{len(time)} times for {len(out)} values")
    before = [i for i, t in enumerate(time) if t < start_s]
    if not before or before[-1] == len(time) - 1:
        raise MeasureError(f"the record does not span the pulse at {start_s} s")
    baseline = out[before[-1]]
    height = max(out[before[-1]:]) - baseline
    if not height > 0:
        raise MeasureError("the output does not rise after the pulse")
    return height


def linearity(edges):
    """End-point LSB, DNL of each code step, and whether every step moves the edge the same way."""
    if len(edges) != 8 or any(math.isnan(edge) for edge in edges):
        raise MeasureError(f"linearity needs 8 edges, got {edges}")
    steps = [edges[code] - edges[code + 1] for code in range(7)]
    lsb = (edges[0] - edges[7]) / 7
    if lsb == 0:
        raise MeasureError("code 0 and code 7 give the same edge")
    dnl = [step / lsb - 1 for step in steps]
    monotonic = all(step > 0 for step in steps) or all(step < 0 for step in steps)
    return lsb, dnl, monotonic


def printed_values(text, name):
    """Values printed as 'name_K = number', by K."""
    values = {}
    for key, value in re.findall(rf"(?m)^\s*{re.escape(name)}_(\d+)\s*=\s*(\S+)\s*$", text):
        try:
            values[int(key)] = float(value)
        except ValueError as error:
            raise MeasureError(f"{name}_{key} = {value} is not a number") from error
    return values


def trimdac_post(folder):
    """Read the 8 noise edges that the trim DAC deck printed and give its linearity."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"no {log}")
    edges = printed_values(log.read_text(errors="replace"), "edge_mv")
    if sorted(edges) != list(range(8)):
        raise MeasureError(f"edges printed for codes {sorted(edges)}, not 0 to 7")
    lsb, dnl, monotonic = linearity([edges[code] for code in range(8)])
    for code, value in enumerate(dnl):
        print(f"step {code} to {code + 1}: DNL {value:+.3f} LSB")
    print(f"lsb_mv = {lsb:.4f}")
    print(f"dnl_max_lsb = {max(abs(value) for value in dnl):.4f}")
    print(f"monotonic = {int(monotonic)}")


def main(argv):
    if argv[1:2] != ["trimdac"]:
        print("usage: trim.py trimdac", file=sys.stderr)
        return 2
    try:
        trimdac_post(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
