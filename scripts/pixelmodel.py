"""Pixel model parameters, occupancy walks and agreement"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from amplifier import MeasureError, crossing, value_at  # noqa: E402
from lfsr import DecodeError, decode, state_from_bits  # noqa: E402

WINDOW = 1024
PARAMETERS = [
    "gain_v_per_e",
    "baseline_v",
    "rise_s",
    "discharge_v_per_s",
    "offset_v",
    *[f"trim_shift_c{code}_v" for code in range(1, 8)],
    "delay_s",
    "pulse_offset_v",
    "enc_e",
]


def pulse_figures(time, out, start_s, electrons):
    """Gain, 10 to 90% rise, straight-line discharge rate and half-height return of one pulse.

    The discharge rate is the slope of the fall from 80% to 20% of the height,
    where the discharge pair is steered fully and the fall is a straight line.
    """
    if not electrons > 0:
        raise MeasureError(f"charge {electrons} e is not positive")
    base = value_at(time, out, start_s - 5e-9)
    window = [index for index, moment in enumerate(time) if moment >= start_s]
    if not window:
        raise MeasureError(f"the record ends before the pulse at {start_s} s")
    top = max(window, key=lambda index: out[index])
    height = out[top] - base
    if not height > 0:
        raise MeasureError("the output does not rise on the pulse")

    t10 = crossing(time, out, base + 0.1 * height, start_s, rising=True)
    t90 = crossing(time, out, base + 0.9 * height, start_s, rising=True)
    t80 = crossing(time, out, base + 0.8 * height, time[top], rising=False)
    t20 = crossing(time, out, base + 0.2 * height, time[top], rising=False)
    half = crossing(time, out, base + 0.5 * height, time[top], rising=False)
    if None in (t10, t90):
        raise MeasureError("no 10 to 90% edge on the pulse")
    if None in (t80, t20, half):
        raise MeasureError("the output does not fall back to 20% of the pulse")
    return {
        "gain_v_per_e": height / electrons,
        "rise_s": t90 - t10,
        "discharge_v_per_s": 0.6 * height / (t20 - t80),
        "return_half_s": half - start_s,
    }


def occupancy_edge(vthr, counts, window=WINDOW):
    """Threshold at which the occupancy of a downward walk first reaches half the window.

    vthr falls step by step and counts holds the cycles with HIT high in each
    window. The crossing is interpolated between the two steps around it.
    """
    if len(vthr) != len(counts) or len(vthr) < 2:
        raise MeasureError(f"a walk of {len(vthr)} thresholds and {len(counts)} counts")
    if any(later >= earlier for earlier, later in zip(vthr, vthr[1:])):
        raise MeasureError("the walk does not lower the threshold at every step")
    if any(not 0 <= count <= window for count in counts):
        raise MeasureError(f"a count lies outside 0 to {window}")
    half = window / 2
    if counts[0] >= half:
        raise MeasureError(f"the walk starts at {vthr[0]:.5f} V with {counts[0]} of {window} cycles high, below the edge")
    for index in range(1, len(counts)):
        before, after = counts[index - 1], counts[index]
        if before < half <= after:
            share = (half - before) / (after - before)
            return vthr[index - 1] + share * (vthr[index] - vthr[index - 1])
    raise MeasureError(f"the occupancy never reaches {half:g} of {window} down to {vthr[-1]:.5f} V")


def code_errors(model_edges, transistor_edges, gain_v_per_e):
    """Model edge less transistor edge at each code in electrons, and the largest in size."""
    if not gain_v_per_e > 0:
        raise MeasureError(f"gain {gain_v_per_e} is not positive")
    if len(model_edges) != 8 or len(transistor_edges) != 8:
        raise MeasureError(f"{len(model_edges)} model edges and {len(transistor_edges)} transistor edges, not 8 of each")
    if any(math.isnan(edge) for edge in list(model_edges) + list(transistor_edges)):
        raise MeasureError("an edge is NaN")
    errors = [(model - transistor) / gain_v_per_e for model, transistor in zip(model_edges, transistor_edges)]
    return errors, max(abs(error) for error in errors)


def trip_shifts(baseline_v, edges):
    """Discriminator offset at code 0 and each code's shift from it, from the block's noise edges.

    The discriminator fires when its input exceeds VTHR + offset + shift, so
    with its input held at the baseline, the noise edge at a code lies at
    baseline - offset - shift.
    """
    if len(edges) != 8:
        raise MeasureError(f"{len(edges)} block edges, not 8")
    offset = baseline_v - edges[0]
    return offset, [edges[0] - edge for edge in edges]


def model_edge(parameters, code):
    """Noise edge that the model's own parameters predict at one code."""
    shift = parameters[f"trim_shift_c{code}_v"] if code else 0.0
    return parameters["baseline_v"] - parameters["offset_v"] - shift


def write_parameters(path, parameters, title_lines):
    """Parameter file of the model: a comment header, then 'name value' in SI units."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in title_lines]
    lines += [f"{name} {parameters[name]:.6e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file as the model does; a missing, unknown, repeated or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no parameter file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path.name} line {number} is not 'name value': {line.strip()}")
        name, text = words
        if name not in PARAMETERS:
            raise MeasureError(f"{path.name} line {number} names an unknown parameter {name}")
        if name in found:
            raise MeasureError(f"{path.name} gives {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {name} is {text}")
        found[name] = value
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path.name} does not give {', '.join(missing)}")
    return found


WALK_LINE = re.compile(r"^walk code (\d) vthr (\S+) dout ([01]{15})$")


def read_walks(text):
    """Thresholds and decoded counts of each code's walk, from the testbench's 'walk' lines."""
    walks = {}
    for line in text.splitlines():
        if not line.startswith("walk "):
            continue
        match = WALK_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"garbled walk line: {line.strip()}")
        code, vthr, bits = int(match.group(1)), float(match.group(2)), match.group(3)
        try:
            count = decode(state_from_bits([int(bit) for bit in bits]))
        except DecodeError as error:
            raise MeasureError(f"code {code} at {vthr} V: {error}") from error
        levels, counts = walks.setdefault(code, ([], []))
        levels.append(vthr)
        counts.append(count)
    return walks
