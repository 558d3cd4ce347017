"""Noise-edge finding and trim-code picking"""

import math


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
