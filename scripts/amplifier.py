"""Amplifier noise contributors and discharge-loop figures"""

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_ascii_raw(path):
    """Vectors of a one-point ascii raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.strip().split("\t")[1] for line in lines[start:start + count]]
        values = [token for line in lines[lines.index("Values:") + 1:] for token in line.split()]
        numbers = [float(token) for token in values[1:1 + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is not an ascii raw file: {error}") from error
    if len(numbers) != count:
        raise MeasureError(f"{path} holds {len(numbers)} values for {count} vectors")
    return dict(zip(names, numbers))


def device_name(source):
    """Instance path of a noise source: n.xpix.xcsa.xinput.nsg13_lv_nmos gives xpix.xcsa.xinput."""
    parts = source.split(".")
    if len(parts) == 1:
        return source
    if len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(parts[:-1]) if len(parts) > 1 else parts[0]


def contributors(vectors):
    """Integrated output noise of each device in V rms, largest first, with the total.

    A device's own vector is onoise_total_NAME, and its parts (thermal, flicker,
    gate current and the like) are onoise_total_NAME_PART, so a name that starts
    with another name and an underscore is a part and is left out. The devices
    of one instance add in power.
    """
    prefix = "onoise_total_"
    total = None
    sources = {}
    for name, value in vectors.items():
        bare = name[2:-1] if name.startswith(("v(", "i(")) and name.endswith(")") else name
        if bare == "onoise_total":
            total = value
        elif bare.startswith(prefix):
            sources[bare[len(prefix):]] = value
    if total is None or not total > 0:
        raise MeasureError("no positive onoise_total in the noise summary")
    if not sources:
        raise MeasureError("the noise summary holds no device noise")

    power = {}
    for name in sorted(sources):
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in sources for index in cuts):
            continue
        value = sources[name]
        if math.isnan(value) or value < 0:
            raise MeasureError(f"noise of {name} is {value}")
        device = device_name(name)
        power[device] = power.get(device, 0.0) + value * value

    # check that the parts add up to the total, to catch a clipped summary
    if abs(sum(power.values()) - total ** 2) > 0.02 * total ** 2:
        raise MeasureError(f"device noise adds up to {math.sqrt(sum(power.values())):.4g} V, not {total:.4g} V")

    ranked = sorted(power.items(), key=lambda item: -item[1])
    return total, [(device, math.sqrt(value)) for device, value in ranked]


def transistors(netlist, subcircuit="pixel"):
    """Model, size and nets of each transistor of one subcircuit, by lower-case instance name."""
    found = {}
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            found[keyword] = f"{words[5]} {sizes.get('w', '?')}/{sizes.get('l', '?')}, drain {words[1]}, gate {words[2]}"
    return found


def describe(device, devices, instance="xpix"):
    """What a device of the extracted pixel is, since extraction renumbers the instances."""
    parts = device.lower().split(".")
    if len(parts) == 2 and parts[0] == instance and parts[1] in devices:
        return f" ({devices[parts[1]]})"
    return ""


def noise_post(folder, count=5):
    total, ranked = contributors(read_ascii_raw(Path(folder) / "noise_summary.raw"))
    netlist = Path(folder) / "cells.spice"
    devices = transistors(netlist.read_text(errors="replace")) if netlist.is_file() else {}
    print(f"largest noise contributors at OUT, of {total * 1e6:.1f} uV rms in all")
    for rank, (device, noise) in enumerate(ranked[:count], start=1):
        share = 100 * (noise / total) ** 2
        print(f"contributor {rank}: {device}{describe(device, devices)} {share:.1f} % of the output noise power ({noise * 1e6:.1f} uV rms)")
    for device, noise in ranked[:count]:
        print(f"share_pct_{device.replace('.', '_')} = {100 * (noise / total) ** 2:.2f}")


def read_waveform(path):
    """Time and one signal from wrdata with a single scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}")
    rows = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} lines")
    time, signal = [], []
    for row in rows[1:]:
        try:
            moment, value = float(row[0]), float(row[1])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{path}: garbled row {row}") from error
        if math.isnan(value):
            raise MeasureError(f"{path}: NaN at {moment} s")
        time.append(moment)
        signal.append(value)
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return time, signal


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment} s lies outside the run ({time[0]} to {time[-1]} s)")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    return signal[-1]


def crossing(time, signal, level, start, rising):
    """First time after start at which the signal crosses level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = signal[index - 1], signal[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def discharge(time, signal, medium_at, large_at, medium_e=6100, large_e=8800, settle=500e-9):
    """Gain, rise and return of the medium pulse, undershoot and residual of the large one."""
    if not medium_at + settle < large_at:
        raise MeasureError("the large pulse comes before the medium pulse has returned")
    if time[-1] < large_at + settle:
        raise MeasureError(f"the run ends {(time[-1] - large_at) * 1e9:.0f} ns after the large pulse")

    base = value_at(time, signal, medium_at - 5e-9)
    window = [index for index, moment in enumerate(time) if medium_at <= moment <= medium_at + settle]
    peak = max(signal[index] for index in window)
    height = peak - base
    if not height > 0:
        raise MeasureError("OUT does not rise on the medium pulse")
    gain = height / medium_e

    t10 = crossing(time, signal, base + 0.1 * height, medium_at, rising=True)
    t90 = crossing(time, signal, base + 0.9 * height, medium_at, rising=True)
    peak_time = time[max(window, key=lambda index: signal[index])]
    half = crossing(time, signal, base + 0.5 * height, peak_time, rising=False)
    if t10 is None or t90 is None:
        raise MeasureError("no 10 to 90% edge on the medium pulse")
    if half is None:
        raise MeasureError("OUT never returns below half height after the medium pulse")

    large_base = value_at(time, signal, large_at - 5e-9)
    lowest = min(value for moment, value in zip(time, signal) if moment >= large_at)
    later = value_at(time, signal, large_at + settle)
    return {
        "gain_uv_per_e": gain * 1e6,
        "rise_ns": (t90 - t10) * 1e9,
        "return_half_ns": (half - medium_at) * 1e9,
        "undershoot_e": max(0.0, large_base - lowest) / gain,
        "residual_e": abs(later - large_base) / gain,
        "large_height_e": (max(value for moment, value in zip(time, signal) if moment >= large_at) - large_base) / gain,
    }


def discharge_post(folder, medium_at, large_at):
    time, signal = read_waveform(Path(folder) / "discharge.txt")
    print(f"read {len(time)} points of OUT to {time[-1] * 1e9:.0f} ns")
    for name, value in discharge(time, signal, medium_at, large_at).items():
        print(f"{name} = {value:.4g}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1:2] == ["noise"] and len(argv) == 2:
            noise_post(folder)
        elif argv[1:2] == ["discharge"] and len(argv) == 4:
            discharge_post(folder, float(argv[2]), float(argv[3]))
        else:
            print("usage: amplifier.py noise | discharge MEDIUM_AT LARGE_AT", file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
