"""Pixel model measurement tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
from lfsr import state_after  # noqa: E402
from pixelmodel import (MeasureError, PARAMETERS, code_errors, model_edge, occupancy_edge,  # noqa: E402
                        pulse_figures, read_parameters, read_walks, trip_shifts, write_parameters)


def straight_pulse(base=0.3, height=0.12, start=200e-9, ramp=17e-9, rate=0.6e6, step=0.1e-9, stop=900e-9):
    """A pulse that rises linearly over the ramp and falls at a constant rate."""
    time, out = [], []
    for index in range(int(stop / step) + 1):
        moment = index * step
        if moment < start:
            level = 0.0
        elif moment < start + ramp:
            level = height * (moment - start) / ramp
        else:
            level = max(0.0, height - rate * (moment - start - ramp))
        time.append(moment)
        out.append(base + level)
    return time, out


# Amplifier pulse figures
def test_pulse_figures_known_answer():
    time, out = straight_pulse()
    figures = pulse_figures(time, out, 200e-9, 6100)
    assert figures["gain_v_per_e"] == pytest.approx(0.12 / 6100, rel=1e-3)
    assert figures["rise_s"] == pytest.approx(0.8 * 17e-9, rel=1e-2)
    assert figures["discharge_v_per_s"] == pytest.approx(0.6e6, rel=1e-2)
    assert figures["return_half_s"] == pytest.approx(17e-9 + 0.06 / 0.6e6, rel=1e-2)


def test_pulse_that_never_returns_fails():
    time, out = straight_pulse(rate=1e3)
    with pytest.raises(MeasureError, match="fall back"):
        pulse_figures(time, out, 200e-9, 6100)


def test_pulse_without_charge_fails():
    time, out = straight_pulse()
    with pytest.raises(MeasureError):
        pulse_figures(time, out, 200e-9, 0)


# Occupancy crossing of a downward walk
def test_occupancy_edge_interpolates_between_steps():
    assert occupancy_edge([0.310, 0.309, 0.308], [100, 400, 624]) == pytest.approx(0.3085, abs=1e-9)


def test_occupancy_edge_takes_the_step_nearer_half():
    assert occupancy_edge([0.310, 0.309, 0.308], [100, 500, 900]) == pytest.approx(0.309 - 0.001 * 12 / 400, abs=1e-9)


def test_occupancy_edge_is_the_first_crossing():
    assert occupancy_edge([0.4, 0.3, 0.2, 0.1], [0, 1024, 400, 1024]) == pytest.approx(0.35, abs=1e-9)


def test_walk_that_starts_below_the_edge_fails():
    with pytest.raises(MeasureError, match="starts"):
        occupancy_edge([0.310, 0.309], [700, 1000])


def test_walk_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never reaches"):
        occupancy_edge([0.310, 0.309, 0.308], [0, 0, 0])


def test_rising_walk_fails():
    with pytest.raises(MeasureError, match="lower"):
        occupancy_edge([0.308, 0.309, 0.310], [100, 400, 624])


def test_count_beyond_the_window_fails():
    with pytest.raises(MeasureError, match="outside"):
        occupancy_edge([0.310, 0.309], [100, 1100])


# Agreement between model and transistor edges
def test_errors_carry_their_sign_and_scale():
    model = [0.300 + 2e-5 * 10] + [0.300] * 7
    transistor = [0.300] * 8
    errors, worst = code_errors(model, transistor, 2e-5)
    assert errors[0] == pytest.approx(10.0)
    assert worst == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    gaps = [5.0, -30.0, 12.0, 0.0, 0.0, 0.0, 0.0, 29.0][::order]
    model = [0.3 + gap * 2e-5 for gap in gaps]
    errors, worst = code_errors(model, [0.3] * 8, 2e-5)
    assert worst == pytest.approx(30.0)
    assert errors == pytest.approx(gaps)


def test_errors_need_eight_codes():
    with pytest.raises(MeasureError):
        code_errors([0.3] * 7, [0.3] * 8, 2e-5)


def test_errors_need_a_positive_gain():
    with pytest.raises(MeasureError):
        code_errors([0.3] * 8, [0.3] * 8, -2e-5)


def test_errors_reject_nan():
    with pytest.raises(MeasureError):
        code_errors([float("nan")] + [0.3] * 7, [0.3] * 8, 2e-5)


# Discriminator offset and trim shifts from block edges
def test_trip_shifts_known_answer():
    edges = [0.3233 - 0.0035 * code for code in range(8)]
    offset, shifts = trip_shifts(0.312, edges)
    assert offset == pytest.approx(-0.0113)
    assert shifts == pytest.approx([0.0035 * code for code in range(8)])


def test_model_edge_undoes_the_shifts():
    edges = [0.3233 - 0.0035 * code for code in range(8)]
    offset, shifts = trip_shifts(0.312, edges)
    parameters = {"baseline_v": 0.312, "offset_v": offset, **{f"trim_shift_c{c}_v": shifts[c] for c in range(1, 8)}}
    assert [model_edge(parameters, code) for code in range(8)] == pytest.approx(edges)


# Parameter file
def test_known_file_reads_back():
    parameters = read_parameters(CASES / "known.params")
    assert parameters["baseline_v"] == pytest.approx(0.31)
    assert parameters["trim_shift_c5_v"] == pytest.approx(0.0175)
    assert sorted(parameters) == sorted(PARAMETERS)


def test_written_file_reads_back(tmp_path):
    parameters = read_parameters(CASES / "known.params")
    write_parameters(tmp_path / "out.params", parameters, ["written by a test"])
    assert read_parameters(tmp_path / "out.params") == pytest.approx(parameters)


@pytest.mark.parametrize("case, message", [
    ("garbled_value", "not a number"),
    ("extra_field", "not 'name value'"),
    ("missing_code", "trim_shift_c5_v"),
    ("repeated", "twice"),
    ("unknown_name", "unknown"),
    ("absent", "no parameter file"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_parameters(CASES / f"{case}.params")


def test_incomplete_parameters_are_not_written(tmp_path):
    with pytest.raises(MeasureError, match="enc_e"):
        write_parameters(tmp_path / "out.params", {"gain_v_per_e": 2e-5}, [])


# Walk lines of the testbench
def readout(count):
    return format(state_after(count), "015b")


def test_walk_lines_decode_to_counts():
    text = "\n".join([
        "code 3: walking from 0.31 V",
        f"walk code 3 vthr 0.3100000 dout {readout(12)}",
        f"walk code 3 vthr 0.3090000 dout {readout(700)}",
    ])
    assert read_walks(text) == {3: ([0.31, 0.309], [12, 700])}


def test_garbled_walk_line_fails():
    with pytest.raises(MeasureError, match="garbled"):
        read_walks("walk code 3 vthr 0.31 dout 0101")


def test_all_zero_readout_fails():
    with pytest.raises(MeasureError):
        read_walks("walk code 3 vthr 0.31 dout " + "0" * 15)


# The model itself, through pixel_logic in Icarus
def run_walk(tmp_path, parameters, *arguments):
    design = tmp_path / "walk.vvp"
    sources = [ROOT / "rtl" / "pixel_model.sv", ROOT / "rtl" / "pixel_logic.sv", ROOT / "tb" / "model_walk_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", "model_walk_tb", "-o", str(design), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(design), f"+params={parameters}", f"+plan={CASES / 'walk_plan.txt'}", *arguments],
                          capture_output=True, text=True)


def test_model_walk_finds_its_own_edges(tmp_path):
    parameters = read_parameters(CASES / "known.params")
    run = run_walk(tmp_path, CASES / "known.params")
    print(run.stdout)
    assert run.returncode == 0
    walks = read_walks(run.stdout)
    sigma = parameters["enc_e"] * parameters["gain_v_per_e"]
    for code in (0, 5):
        assert occupancy_edge(*walks[code]) == pytest.approx(model_edge(parameters, code), abs=0.15 * sigma)


def test_dead_pixel_never_fires(tmp_path):
    walks = read_walks(run_walk(tmp_path, CASES / "known.params", "+mismatch=1.0").stdout)
    assert set(walks[0][1]) == {0}


def test_noisy_pixel_always_fires(tmp_path):
    walks = read_walks(run_walk(tmp_path, CASES / "known.params", "+mismatch=-1.0").stdout)
    assert set(walks[5][1]) == {1024}


@pytest.mark.parametrize("case", ["garbled_value", "missing_code", "absent"])
def test_model_refuses_a_bad_file(tmp_path, case):
    run = run_walk(tmp_path, CASES / f"{case}.params")
    assert run.returncode != 0
    assert "walk code" not in run.stdout
