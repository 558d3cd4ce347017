"""Noise-edge and trim-picking tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
from trim import (MeasureError, converged_rows, dispersion, equalize, final_dispersion, find_edge,  # noqa: E402
                  linearity, pulse_height)

VDD = 1.2
LSB = 0.0033


def ramp(edge, step=0.00025, span=0.03):
    """A HIT sweep that falls from VDD to 0 within 0.1 mV around the given edge."""
    count = int(2 * span / step) + 1
    vthr = [edge - span + i * step for i in range(count)]
    hit = [VDD * min(1.0, max(0.0, 0.5 - (v - edge) / 0.0001)) for v in vthr]
    return vthr, hit


def pixel(offset):
    return [0.315 + offset - (code - 3.5) * LSB for code in range(8)]


def test_edge_known_answer():
    vthr, hit = ramp(0.31234)
    assert find_edge(vthr, hit, VDD) == pytest.approx(0.31234, abs=1e-6)


def test_edge_interpolates_between_points():
    vthr = [0.300, 0.301, 0.302]
    hit = [1.2, 0.9, 0.0]
    assert find_edge(vthr, hit, VDD) == pytest.approx(0.301 + 0.3 / 0.9 * 0.001)


def test_edge_of_wrong_polarity_fails():
    vthr, hit = ramp(0.31)
    with pytest.raises(MeasureError, match="rises"):
        find_edge(vthr, [VDD - v for v in hit], VDD)


def test_sweep_without_edge_fails():
    vthr, _ = ramp(0.31)
    with pytest.raises(MeasureError, match="0 times"):
        find_edge(vthr, [VDD] * len(vthr), VDD)


def test_two_edges_fail():
    vthr = [0.30, 0.31, 0.32, 0.33, 0.34]
    hit = [1.2, 0.0, 1.2, 1.2, 0.0]
    with pytest.raises(MeasureError):
        find_edge(vthr, hit, VDD)


def test_garbled_sweeps_fail():
    with pytest.raises(MeasureError):
        find_edge([0.3, 0.31], [1.2], VDD)
    with pytest.raises(MeasureError):
        find_edge([0.31, 0.30], [1.2, 0.0], VDD)
    with pytest.raises(MeasureError):
        find_edge([0.30, 0.31], [math.nan, 0.0], VDD)
    with pytest.raises(MeasureError):
        find_edge([], [], VDD)


def test_codes_follow_offsets():
    edges = [pixel(0.0), pixel(+2 * LSB), pixel(-2 * LSB), pixel(+3.4 * LSB), pixel(-9 * LSB)]
    target, codes, trimmed = equalize(edges)
    assert target == pytest.approx(0.315 + (2 - 2 + 3.4 - 9) * LSB / 5)
    offsets = [0.0, 2, -2, 3.4, -9]
    expected = [min(range(8), key=lambda c: abs(0.315 + o * LSB - (c - 3.5) * LSB - target)) for o in offsets]
    assert codes == expected
    # A pixel whose edge sits higher needs a higher code to pull it down
    assert codes[1] > codes[0] > codes[2]
    assert codes[4] == 0


def test_dispersion_in_electrons():
    offsets = [-1.5, -0.5, 0.5, 1.5]
    edges = [pixel(o * 0.002) for o in offsets]
    gain = 19e-6
    result = dispersion(edges, gain)
    untrimmed = math.sqrt(sum((o * 0.002) ** 2 for o in offsets) / 3)
    assert result["untrimmed_rms_e"] == pytest.approx(untrimmed / gain)
    assert result["span_e"] == pytest.approx(7 * LSB / gain)
    assert result["span_over_sigma"] == pytest.approx(7 * LSB / untrimmed)
    assert result["trimmed_rms_e"] < result["untrimmed_rms_e"] / 2
    half = dispersion(edges, 2 * gain)
    assert half["trimmed_rms_e"] == pytest.approx(result["trimmed_rms_e"] / 2)


def test_span_takes_the_smallest_in_either_order():
    narrow = [0.315 - (c - 3.5) * LSB * 0.5 for c in range(8)]
    wide = pixel(0.0)
    spread = [pixel(0.001), pixel(-0.001)]
    first = dispersion([narrow, wide] + spread, 19e-6)
    second = dispersion([wide, narrow] + spread, 19e-6)
    assert first["span_e"] == pytest.approx(3.5 * LSB / 19e-6)
    assert second["span_e"] == pytest.approx(first["span_e"])


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        equalize([])
    with pytest.raises(MeasureError):
        equalize([pixel(0.0)[:7]])
    with pytest.raises(MeasureError):
        dispersion([pixel(0.0), pixel(0.001)], 0.0)
    with pytest.raises(MeasureError):
        dispersion([pixel(0.0)], 19e-6)


def test_final_dispersion_known_answer():
    predicted = [0.3150, 0.3160, 0.3140, 0.3150]
    final = [0.3152, 0.3164, 0.3136, 0.3150]
    gain = 16e-6
    result = final_dispersion(final, predicted, gain)
    final_sigma = math.sqrt(sum((v - 0.31505) ** 2 for v in final) / 3)
    assert result["trimmed_rms_e"] == pytest.approx(final_sigma / gain)
    assert result["predicted_rms_e"] == pytest.approx(math.sqrt(2e-6 / 3) / gain)
    assert result["largest_shift_e"] == pytest.approx(0.0004 / gain)
    assert final_dispersion(final, predicted, 2 * gain)["trimmed_rms_e"] == pytest.approx(final_sigma / gain / 2)


def test_final_dispersion_keeps_the_sign_of_the_largest_shift_in_either_order():
    predicted = [0.315, 0.315, 0.315]
    up_first = final_dispersion([0.3155, 0.3142, 0.315], predicted, 16e-6)
    down_first = final_dispersion([0.3142, 0.3155, 0.315], predicted, 16e-6)
    assert up_first["largest_shift_e"] == pytest.approx(-0.0008 / 16e-6)
    assert down_first["largest_shift_e"] == pytest.approx(up_first["largest_shift_e"])


def test_final_dispersion_bad_inputs_fail():
    with pytest.raises(MeasureError):
        final_dispersion([0.315, 0.316], [0.315], 16e-6)
    with pytest.raises(MeasureError):
        final_dispersion([0.315, math.nan], [0.315, 0.316], 16e-6)
    with pytest.raises(MeasureError):
        final_dispersion([0.315, 0.316], [0.315, 0.316], 0.0)
    with pytest.raises(MeasureError):
        final_dispersion([0.315], [0.315], 16e-6)


def test_pulse_height_known_answer():
    time = [i * 1e-9 for i in range(100)]
    out = [0.315 + (0.116 * (1 - (t - 25.5e-9) / 1e-6) if t > 25.5e-9 else 0) for t in time]
    assert pulse_height(time, out, 20e-9) == pytest.approx(0.116 * (1 - 0.5e-9 / 1e-6), rel=1e-6)


def test_pulse_height_uses_the_level_before_the_pulse():
    time = [0.0, 10e-9, 19e-9, 30e-9, 40e-9]
    out = [0.5, 0.4, 0.315, 0.431, 0.4]
    assert pulse_height(time, out, 20e-9) == pytest.approx(0.116)


def test_pulse_height_bad_records_fail():
    with pytest.raises(MeasureError):
        pulse_height([], [], 20e-9)
    with pytest.raises(MeasureError):
        pulse_height([0.0, 1e-9], [0.3, 0.3], 20e-9)
    with pytest.raises(MeasureError):
        pulse_height([0.0, 30e-9], [0.3, 0.2], 20e-9)
    with pytest.raises(MeasureError):
        pulse_height([0.0, 30e-9], [0.3], 20e-9)


def test_linearity_known_answer():
    edges = [0.330, 0.3267, 0.3234, 0.3201, 0.3168, 0.3135, 0.3102, 0.3069]
    edges[4] -= 0.00066
    lsb, dnl, monotonic = linearity(edges)
    assert lsb == pytest.approx(0.0231 / 7)
    assert dnl[3] == pytest.approx(0.2, abs=1e-9)
    assert dnl[4] == pytest.approx(-0.2, abs=1e-9)
    assert monotonic


def test_linearity_either_direction_is_monotonic():
    rising = [0.3 + 0.0033 * code for code in range(8)]
    lsb, dnl, monotonic = linearity(rising)
    assert lsb == pytest.approx(-0.0033)
    assert max(abs(value) for value in dnl) == pytest.approx(0, abs=1e-9)
    assert monotonic


def test_linearity_catches_a_reversed_step():
    edges = [0.330 - 0.0033 * code for code in range(8)]
    edges[3], edges[4] = edges[4], edges[3]
    lsb, dnl, monotonic = linearity(edges)
    assert not monotonic
    assert min(dnl) == pytest.approx(-2, abs=1e-9)


def test_linearity_bad_inputs_fail():
    with pytest.raises(MeasureError):
        linearity([0.3] * 7)
    with pytest.raises(MeasureError):
        linearity([0.3] * 8)
    with pytest.raises(MeasureError):
        linearity([0.3] * 7 + [math.nan])


def run_trimdac_post(folder, text):
    (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPTS / "trim.py"), "trimdac"], env=environment,
                          capture_output=True, text=True)


def test_trimdac_post_prints_the_rows(tmp_path):
    edges = [330.0 - 3.3 * code for code in range(8)]
    edges[2] += 1.65
    result = run_trimdac_post(tmp_path, "".join(f"edge_mv_{code} = {edge}\n" for code, edge in enumerate(edges)))
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert "dnl_max_lsb = 0.5000" in lines
    assert "monotonic = 1" in lines
    assert "lsb_mv = 3.3000" in lines


def test_trimdac_post_fails_on_missing_or_garbled_edges(tmp_path):
    seven = "".join(f"edge_mv_{code} = {330 - 3.3 * code}\n" for code in range(7))
    assert run_trimdac_post(tmp_path, seven).returncode != 0
    garbled = seven + "edge_mv_7 = nan(x)\n"
    assert run_trimdac_post(tmp_path, garbled).returncode != 0
    result = subprocess.run([sys.executable, str(SCRIPTS / "trim.py"), "trimdac"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "none")), capture_output=True, text=True)
    assert result.returncode != 0


def test_unconverged_row_is_left_out():
    vthr = [0.300 + 0.00025 * row for row in range(8)]
    vthr[3] += 8e-6
    kept = converged_rows(vthr)
    assert 3 not in kept
    assert {0, 1, 5, 6, 7} <= set(kept)


def test_smooth_leakage_bow_is_kept():
    vthr = [0.300 + 0.00025 * row + 1.5e-6 * (row / 60) * (1 - row / 60) * 4 for row in range(61)]
    assert converged_rows(vthr) == list(range(61))


def test_converged_rows_in_either_direction():
    vthr = [0.320 - 0.00025 * row for row in range(6)]
    vthr[2] -= 4e-6
    assert 2 not in converged_rows(vthr)
    assert converged_rows(vthr)[0] == 0 and converged_rows(vthr)[-1] == 5


def test_converged_rows_bad_input_fails():
    with pytest.raises(MeasureError):
        converged_rows([0.3, 0.31])
