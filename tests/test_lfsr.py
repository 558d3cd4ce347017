"""Pixel counter decoding tests"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lfsr  # noqa: E402

# Readout words in DOUT order (bit 15 first). The first six follow by hand from
# x^15 + x^14 + 1 starting at all ones; 100 hits was read out of the RTL.
KNOWN = [
    (0, "111111111111111"),
    (1, "111111111111110"),
    (15, "000000000000001"),
    (16, "000000000000010"),
    (29, "100000000000001"),
    (30, "000000000000011"),
    (100, "100110000000010"),
]

VDD = 1.2


def bits(text):
    return [int(character) for character in text]


def write_levels(folder, levels, name="dout_bits.txt"):
    path = folder / name
    path.write_text("* DOUT levels\n" + "".join(f"{level}\n" for level in levels))
    return path


def run_post(folder, *extra, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "lfsr.py"), "post", *extra],
        env=environment, capture_output=True, text=True, cwd=ROOT,
    )


# Known answers
@pytest.mark.parametrize("count, word", KNOWN)
def test_decode_known_words(count, word):
    print(f"decoding {word}, expecting {count}")
    assert lfsr.decode(lfsr.state_from_bits(bits(word))) == count


@pytest.mark.parametrize("count, word", KNOWN)
def test_state_after_known_counts(count, word):
    assert lfsr.state_after(count) == int(word, 2)


def test_reversed_bit_order_reads_another_count():
    word = "000000000000010"
    assert lfsr.decode(lfsr.state_from_bits(bits(word[::-1]))) != 16


def test_sequence_has_full_period():
    assert len(lfsr._count_table()) == lfsr.PERIOD
    assert lfsr.state_after(lfsr.PERIOD) == lfsr.ALL_ONES


# Garbled input
def test_lock_up_state_is_rejected():
    with pytest.raises(lfsr.DecodeError):
        lfsr.decode(0)


@pytest.mark.parametrize("length", [14, 16])
def test_wrong_number_of_bits_is_rejected(length):
    with pytest.raises(lfsr.DecodeError):
        lfsr.state_from_bits([1] * length)


def test_mid_rail_level_is_rejected(tmp_path):
    levels = [VDD] * 15
    levels[7] = VDD / 2
    path = write_levels(tmp_path, levels)
    with pytest.raises(lfsr.DecodeError):
        lfsr.count_from_file(str(path), VDD)


def test_level_above_supply_is_rejected(tmp_path):
    path = write_levels(tmp_path, [2 * VDD] * 15)
    with pytest.raises(lfsr.DecodeError):
        lfsr.count_from_file(str(path), VDD)


def test_text_in_bit_file_is_rejected(tmp_path):
    path = tmp_path / "dout_bits.txt"
    path.write_text("1.2\n" * 14 + "high\n")
    with pytest.raises(lfsr.DecodeError):
        lfsr.count_from_file(str(path), VDD)


def test_levels_decode_at_low_supply(tmp_path):
    low = 1.08
    path = write_levels(tmp_path, [low * int(b) for b in "000000000000010"])
    assert lfsr.count_from_file(str(path), low) == 16


# Post-script entry
def test_post_prints_count(tmp_path):
    write_levels(tmp_path, [VDD * int(b) for b in "000000000000010"])
    result = run_post(tmp_path, "--expect", "16")
    print(result.stdout)
    assert result.returncode == 0
    assert "count = 16" in result.stdout.splitlines()
    assert "count_errors = 0" in result.stdout.splitlines()


def test_post_counts_errors_in_both_directions(tmp_path):
    write_levels(tmp_path, [VDD * int(b) for b in "000000000000010"])
    assert "count_errors = 2" in run_post(tmp_path, "--expect", "14").stdout.splitlines()
    assert "count_errors = 2" in run_post(tmp_path, "--expect", "18").stdout.splitlines()


def test_post_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout


def test_post_fails_on_short_file(tmp_path):
    write_levels(tmp_path, [VDD] * 14)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout


def test_post_fails_on_mid_rail_level(tmp_path):
    levels = [VDD * int(b) for b in "000000000000010"]
    levels[3] = 0.55
    write_levels(tmp_path, levels)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout


def test_post_adds_errors_of_two_frames(tmp_path):
    write_levels(tmp_path, [VDD * int(b) for b in "000000000000010"], "frame1.txt")
    write_levels(tmp_path, [VDD * int(b) for b in "000000000000011"], "frame2.txt")
    result = run_post(tmp_path, "--file", "frame1.txt", "--expect", "16", "--file", "frame2.txt", "--expect", "4")
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert "count_frame1 = 16" in lines
    assert "count_frame2 = 30" in lines
    assert "count_errors = 26" in lines


def test_post_fails_when_a_frame_is_missing(tmp_path):
    write_levels(tmp_path, [VDD * int(b) for b in "000000000000010"], "frame1.txt")
    result = run_post(tmp_path, "--file", "frame1.txt", "--expect", "16", "--file", "frame2.txt", "--expect", "4")
    assert result.returncode != 0
    assert "count_errors" not in result.stdout


def test_post_fails_on_unpaired_expectations(tmp_path):
    write_levels(tmp_path, [VDD * int(b) for b in "000000000000010"], "frame1.txt")
    result = run_post(tmp_path, "--file", "frame1.txt", "--expect", "16", "--expect", "4")
    assert result.returncode != 0
