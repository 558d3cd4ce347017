#!/usr/bin/env python3
"""Logic bench: trim engine testbench and reset test"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = "model/typical.params"
TIME_LIMIT_S = 600

# Testbench top, its sources, and the figure that it prints
BENCHES = [
    ("trim_engine_tb",
     ["rtl/trim_engine.sv", "rtl/pixel_logic.sv", "rtl/pixel_model.sv", "tb/trim_engine_tb.sv"],
     "bench_failures", [f"+params={PARAMETERS}"]),
    ("reset_tb",
     ["rtl/trim_engine.sv", "rtl/pixel_logic.sv", "tb/reset_tb.sv"],
     "reset_unknown_outputs", []),
]


class BenchError(Exception):
    pass


def printed_count(text, name):
    """The one count printed as 'name = N'."""
    lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
    if not lines:
        raise BenchError(f"{name} is not printed")
    if len(lines) > 1:
        raise BenchError(f"{name} is printed {len(lines)} times")
    if not re.fullmatch(r"\d+", lines[0]):
        raise BenchError(f"{name} = {lines[0]} is not a count")
    return int(lines[0])


def run(command, log, limit_s):
    """Run a tool from the project root, keep its output in log, and give that output."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=limit_s)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or ""
        log.write_text(partial.decode(errors="replace") if isinstance(partial, bytes) else partial)
        raise BenchError(f"{' '.join(command)} ran past {limit_s} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log.name}")
    return result.stdout


def run_bench(top, sources, figure, arguments, folder):
    iverilog = os.environ.get("IVERILOG", "iverilog")
    vvp = os.environ.get("VVP", "vvp")
    for source in sources + [PARAMETERS] * bool(arguments):
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")

    # Compile
    image = folder / f"{top}.vvp"
    print(f"compiling {top}", flush=True)
    run([iverilog, "-g2012", "-s", top, "-o", str(image)] + sources, folder / f"{top}.compile.log", 120)

    # Simulate
    print(f"running {top}", flush=True)
    started = time.monotonic()
    output = run([vvp, "-n", str(image)] + arguments, folder / f"{top}.log", TIME_LIMIT_S)
    seconds = time.monotonic() - started
    if "$finish called" not in output:
        raise BenchError(f"{top} stopped before $finish")
    count = printed_count(output, figure)
    print(f"{top} took {seconds:.1f} s", flush=True)
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for top, sources, figure, arguments in BENCHES:
        try:
            count = run_bench(top, sources, figure, arguments, folder)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{figure} = {count}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
