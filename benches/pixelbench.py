"""Deck pieces shared by the command benches"""

import os
import re
import subprocess
from pathlib import Path

ELECTRON = 1.602176634e-19
PULSE_S = 2e-9
VREF = 0.30


class BenchError(Exception):
    pass


def pulse_amps(electrons):
    """Current of a 2 ns sensor pulse that carries this charge."""
    return electrons * ELECTRON / PULSE_S


def code_levels(code, vdd):
    return [vdd * (code >> bit & 1) for bit in range(3)]


def surroundings(vdd, vthr=VREF, code=0):
    """Supplies, bias cell, global voltages and controls, each through its source impedance."""
    t0, t1, t2 = code_levels(code, vdd)
    return [
        "* supplies, bias cell on its own supply",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "iref vddb iref 2u",
        "rref vddb iref 10meg",
        "xbias iref vbin vbcn vbcp vbfb vbd vbds vddb 0 bias",
        "",
        "* global voltages",
        f"vrefs vref_src 0 {VREF}",
        "rvref vref_src vref 10k",
        f"vthrs vthr_src 0 {vthr}",
        "rvthr vthr_src vthr 10k",
        "vtph vtph_src 0 0.6",
        "rtph vtph_src vtph 10k",
        "vtpl vtpl_src 0 0.6",
        "rtpl vtpl_src vtpl 10k",
        "",
        "* trim code and test pulse controls",
        f"vt0 t0_src 0 {t0}",
        "rt0 t0_src t0 1k",
        f"vt1 t1_src 0 {t1}",
        "rt1 t1_src t1 1k",
        f"vt2 t2_src 0 {t2}",
        "rt2 t2_src t2 1k",
        "vtp tp_src 0 0",
        "rtp tp_src tp 1k",
        "vten ten_src 0 0",
        "rten ten_src ten 1k",
        "",
    ]


def pixel(name, node_in, hit, code_nodes=("t0", "t1", "t2")):
    t0, t1, t2 = code_nodes
    return f"{name} {node_in} vref vthr vtph vtpl tp ten {t0} {t1} {t2} {hit} vbin vbcn vbcp vbfb vbd vbds vdd 0 pixel"


def run_ngspice(folder, deck_name, text):
    """Run one deck in batch mode; any ngspice error fails the bench."""
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck_name}: {errors[0] if errors else 'exit ' + str(run.returncode)}")
    return output


def printed(output, name):
    """The value printed as 'name = number'; a missing or unparsed one fails."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise BenchError(f"{name} = {found[-1]} is not a number") from error


def environment():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
