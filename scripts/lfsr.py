#!/usr/bin/env python3
"""Pixel counter decoding"""

import argparse
import os
import sys

BITS = 15
ALL_ONES = (1 << BITS) - 1
PERIOD = ALL_ONES

# A level within this fraction of the supply from a rail reads as that rail
RAIL_MARGIN = 0.1


class DecodeError(Exception):
    pass


def step(state):
    """Advance one count; bit n of the counter is bit n - 1 of the integer."""
    feedback = ((state >> 14) ^ (state >> 13)) & 1
    return ((state << 1) & ALL_ONES) | feedback


def state_after(count):
    state = ALL_ONES
    for _ in range(count % PERIOD):
        state = step(state)
    return state


_counts = None


def _count_table():
    global _counts
    if _counts is None:
        _counts = {}
        state = ALL_ONES
        for count in range(PERIOD):
            _counts[state] = count
            state = step(state)
    return _counts


def decode(state):
    """Number of counts from all ones that reach this state."""
    if not 0 <= state <= ALL_ONES:
        raise DecodeError(f"state {state:#x} does not fit in {BITS} bits")
    if state == 0:
        raise DecodeError("all zeros is the lock-up state and is never counted into")
    return _count_table()[state]


def state_from_bits(bits):
    """Bits in readout order: bit 15 leaves DOUT first, bit 1 last."""
    if len(bits) != BITS:
        raise DecodeError(f"{len(bits)} bits read, expected {BITS}")
    state = 0
    for bit in bits:
        if bit not in (0, 1):
            raise DecodeError(f"bit value {bit!r} is not 0 or 1")
        state = (state << 1) | bit
    return state


def bits_from_levels(levels, vdd):
    bits = []
    for index, level in enumerate(levels):
        if level <= RAIL_MARGIN * vdd and level >= -RAIL_MARGIN * vdd:
            bits.append(0)
        elif level >= (1 - RAIL_MARGIN) * vdd and level <= (1 + RAIL_MARGIN) * vdd:
            bits.append(1)
        else:
            raise DecodeError(f"bit {index + 1} reads {level:g} V, not at a rail of 0 or {vdd:g} V")
    return bits


def read_levels(path):
    """One voltage a line; lines starting with '*' or '#' are comments."""
    if not os.path.isfile(path):
        raise DecodeError(f"no bit file {path}")
    levels = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            try:
                levels.append(float(text))
            except ValueError:
                raise DecodeError(f"{path}:{number}: {text!r} is not a voltage") from None
    return levels


def count_from_file(path, vdd):
    levels = read_levels(path)
    if len(levels) != BITS:
        raise DecodeError(f"{path} holds {len(levels)} levels, expected {BITS}")
    return decode(state_from_bits(bits_from_levels(levels, vdd)))


def run_post(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    files = arguments.file or ["dout_bits.txt"]
    expects = arguments.expect or []
    if expects and len(expects) != len(files):
        raise DecodeError(f"{len(files)} bit files for {len(expects)} expected counts")
    vdd = arguments.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            raise DecodeError("no supply given: set SIGNOFF_VDD or pass --vdd")
        vdd = float(os.environ["SIGNOFF_VDD"])

    errors = 0
    for frame, name in enumerate(files, 1):
        path = os.path.join(folder, name)
        print(f"decoding DOUT levels in {path} at VDD {vdd:g} V")
        count = count_from_file(path, vdd)
        print(f"count = {count}" if len(files) == 1 else f"count_frame{frame} = {count}")
        if expects:
            errors += abs(count - expects[frame - 1])
    if expects:
        print(f"count_errors = {errors}")


def run_decode(arguments):
    text = arguments.bits.replace("_", "")
    if any(character not in "01" for character in text):
        raise DecodeError(f"{arguments.bits!r} is not a string of 0 and 1")
    print(f"count = {decode(state_from_bits([int(c) for c in text]))}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode the pixel counter read out on DOUT.")
    commands = parser.add_subparsers(dest="command", required=True)

    post = commands.add_parser("post", help="decode the bit file that a bench wrote in $SIGNOFF_DIR")
    post.add_argument("--file", action="append", help="bit file of one frame, in order (default dout_bits.txt)")
    post.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    post.add_argument("--expect", type=int, action="append", help="hits sent in each frame, to print count_errors")
    post.set_defaults(run=run_post)

    single = commands.add_parser("decode", help="decode 15 bits given in readout order")
    single.add_argument("bits")
    single.set_defaults(run=run_decode)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except DecodeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
