"""Noise-contributor and discharge-loop measure tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
from amplifier import (MeasureError, contributors, describe, device_name, discharge, read_ascii_raw,  # noqa: E402
                       read_waveform, transistors)

GAIN = 20e-6
MEDIUM_AT = 200e-9
LARGE_AT = 1.2e-6
BASE = 0.31


def raw_text(vectors):
    """A one-point ascii raw file as ngspice writes it."""
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    lines.append(" 0\t" + f"{list(vectors.values())[0]:.6e}")
    lines += [f"\t{value:.6e}" for value in list(vectors.values())[1:]]
    return "\n".join(lines) + "\n"


def summary(input_noise, sink_noise, shot_noise):
    """Noise summary with two kit devices, their parts and one plain resistor."""
    total = math.sqrt(input_noise ** 2 + sink_noise ** 2 + shot_noise ** 2)
    return {
        "v(onoise_total)": total,
        "v(onoise_total_n.xpix.xcsa.xinput.nsg13_lv_nmos)": input_noise,
        "v(onoise_total_n.xpix.xcsa.xinput.nsg13_lv_nmos_idid)": input_noise * 0.8,
        "v(onoise_total_n.xpix.xcsa.xinput.nsg13_lv_nmos_igig)": input_noise * 0.6,
        "v(onoise_total_n.xpix.xcsa.xhalfsink.nsg13_lv_nmos)": sink_noise,
        "v(onoise_total_n.xpix.xcsa.xhalfsink.nsg13_lv_nmos_idid)": sink_noise,
        "v(onoise_total_rshot)": shot_noise,
        "v(onoise_total_rshot_thermal)": shot_noise,
        "i(inoise_total_rshot)": 1e-12,
    }


def pulse_run(undershoot=0.0, tau=100e-9, late_offset=0.0, step=0.5e-9, end=2.2e-6):
    """OUT for a 6,100 e pulse at 200 ns and an 8,800 e pulse at 1.2 us.

    Each pulse rises linearly over 10 ns and then decays with tau. The large
    pulse may dip below the baseline by the given electrons at 300 ns, and
    late_offset (electrons) is added from 600 ns after the large pulse.
    """
    time, out = [], []
    count = int(end / step) + 1
    for index in range(count):
        moment = index * step
        value = BASE
        for start, charge in ((MEDIUM_AT, 6100), (LARGE_AT, 8800)):
            age = moment - start
            if age <= 0:
                continue
            height = charge * GAIN
            value += height * age / 10e-9 if age < 10e-9 else height * math.exp(-(age - 10e-9) / tau)
        if undershoot:
            age = moment - LARGE_AT
            value -= undershoot * GAIN * math.exp(-((age - 300e-9) / 50e-9) ** 2)
        if moment > LARGE_AT + 600e-9:
            value += late_offset * GAIN
        time.append(moment)
        out.append(value)
    return time, out


def test_device_names():
    print("checking instance paths of noise sources")
    assert device_name("n.xpix.xcsa.xinput.nsg13_lv_nmos") == "xpix.xcsa.xinput"
    assert device_name("r.xbias.xvbcncap.r1") == "xbias.xvbcncap"
    assert device_name("rshot") == "rshot"


def test_contributors_known_answer(tmp_path):
    print("checking shares from a known noise summary")
    path = tmp_path / "noise_summary.raw"
    path.write_text(raw_text(summary(3e-3, 2e-3, 1e-3)))
    total, ranked = contributors(read_ascii_raw(path))
    assert total == pytest.approx(math.sqrt(14e-6), rel=1e-5)
    assert [name for name, _ in ranked] == ["xpix.xcsa.xinput", "xpix.xcsa.xhalfsink", "rshot"]
    assert ranked[0][1] == pytest.approx(3e-3, rel=1e-5)
    assert 100 * (ranked[0][1] / total) ** 2 == pytest.approx(100 * 9 / 14, rel=1e-4)


def test_contributors_both_orders(tmp_path):
    print("checking the ranking with the two largest swapped")
    path = tmp_path / "noise_summary.raw"
    path.write_text(raw_text(summary(2e-3, 3e-3, 1e-3)))
    _, ranked = contributors(read_ascii_raw(path))
    assert [name for name, _ in ranked[:2]] == ["xpix.xcsa.xhalfsink", "xpix.xcsa.xinput"]


def test_contributors_missing_or_garbled(tmp_path):
    print("checking that a missing or garbled summary fails")
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(raw_text(summary(3e-3, 2e-3, 1e-3)).replace("2.000000e-03", "two"))
    with pytest.raises(MeasureError):
        read_ascii_raw(garbled)
    vectors = summary(3e-3, 2e-3, 1e-3)
    del vectors["v(onoise_total)"]
    with pytest.raises(MeasureError):
        contributors(vectors)
    vectors = summary(3e-3, 2e-3, 1e-3)
    del vectors["v(onoise_total_n.xpix.xcsa.xhalfsink.nsg13_lv_nmos)"]
    del vectors["v(onoise_total_n.xpix.xcsa.xhalfsink.nsg13_lv_nmos_idid)"]
    with pytest.raises(MeasureError):
        contributors(vectors)


def test_discharge_known_answer():
    print("checking gain, return and residual of a known decay")
    time, out = pulse_run()
    figures = discharge(time, out, MEDIUM_AT, LARGE_AT)
    assert figures["gain_uv_per_e"] == pytest.approx(20, rel=0.01)
    assert figures["rise_ns"] == pytest.approx(8, rel=0.02)
    assert figures["return_half_ns"] == pytest.approx(10 + 100 * math.log(2), rel=0.02)
    assert figures["residual_e"] == pytest.approx(8800 * math.exp(-490 / 100), rel=0.02)
    assert figures["undershoot_e"] == pytest.approx(0, abs=1)


def test_discharge_undershoot_and_sign():
    print("checking an undershoot and a residual below the baseline")
    time, out = pulse_run(undershoot=150, tau=30e-9)
    figures = discharge(time, out, MEDIUM_AT, LARGE_AT)
    assert figures["undershoot_e"] == pytest.approx(150, rel=0.02)
    time, out = pulse_run(tau=30e-9, late_offset=-40)
    figures = discharge(time, out, MEDIUM_AT, LARGE_AT)
    assert figures["residual_e"] == pytest.approx(0, abs=1)
    time, out = pulse_run(tau=1e-9)
    low = [value - (80 * GAIN if moment > LARGE_AT + 400e-9 else 0) for moment, value in zip(time, out)]
    figures = discharge(time, low, MEDIUM_AT, LARGE_AT)
    assert figures["residual_e"] == pytest.approx(80, rel=0.02)
    assert figures["undershoot_e"] == pytest.approx(80, rel=0.02)


def test_discharge_never_returns():
    print("checking that a pulse that never returns fails")
    time, out = pulse_run(tau=1e-3)
    with pytest.raises(MeasureError):
        discharge(time, out, MEDIUM_AT, LARGE_AT)


def test_discharge_missing_or_garbled(tmp_path):
    print("checking that a missing, short or garbled waveform fails")
    with pytest.raises(MeasureError):
        read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "discharge.txt"
    garbled.write_text("time v(xpix.out)\n0 0.3\n1e-9 nan\n2e-9 0.3\n")
    with pytest.raises(MeasureError):
        read_waveform(garbled)
    garbled.write_text("time v(xpix.out)\n0 0.3\n1e-9 0.3 \n2e-9 volts\n")
    with pytest.raises(MeasureError):
        read_waveform(garbled)
    time, out = pulse_run(end=1.5e-6)
    with pytest.raises(MeasureError):
        discharge(time, out, MEDIUM_AT, LARGE_AT)


def test_command_fails_without_data(tmp_path):
    print("checking that the post commands exit non-zero without their files")
    for arguments in (["noise"], ["discharge", "200e-9", "1.2e-6"], ["discharge"]):
        result = subprocess.run([sys.executable, str(SCRIPTS / "amplifier.py"), *arguments],
                                env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
        assert result.returncode != 0


def test_noise_post_prints_shares(tmp_path):
    print("checking the printed shares of the noise post command")
    (tmp_path / "noise_summary.raw").write_text(raw_text(summary(3e-3, 2e-3, 1e-3)))
    result = subprocess.run([sys.executable, str(SCRIPTS / "amplifier.py"), "noise"],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert result.returncode == 0
    assert "share_pct_xpix_xcsa_xinput = 64.29" in result.stdout
    assert "share_pct_rshot = 7.14" in result.stdout


EXTRACTED = """* pixel, extracted by Magic
.subckt pixel IN VREF VDD VSS
X3 xcsa_fold IN VSS VSS sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X8 IN xcsa_halfdiode VSS VSS sg13_lv_nmos w=0.3u l=15u
C0 IN VSS 1f
.ends
.subckt bias IREF VDD VSS
X3 iref iref VSS VSS sg13_lv_nmos w=0.5u l=8u
.ends
"""


def test_extracted_devices_are_described():
    print("checking the description of renumbered devices")
    devices = transistors(EXTRACTED)
    assert describe("xpix.x3", devices) == " (sg13_lv_nmos 8u/0.5u, drain xcsa_fold, gate IN)"
    assert describe("xpix.x8", devices) == " (sg13_lv_nmos 0.3u/15u, drain IN, gate xcsa_halfdiode)"


def test_devices_of_other_cells_and_schematic_paths_are_not_described():
    devices = transistors(EXTRACTED)
    assert describe("xbias.x3", devices) == ""
    assert describe("xpix.xcsa.xinput", devices) == ""
    assert describe("rshot", devices) == ""
    assert transistors("garbled text without a subcircuit") == {}
