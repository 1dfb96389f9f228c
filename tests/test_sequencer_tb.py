import importlib.util
import os
import shutil
import subprocess
import sys
from fractions import Fraction

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("sequencer_tb", os.path.join(ROOT, "bench", "sequencer_tb.py"))
sequencer_tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sequencer_tb)

LSB = 1 / 1024


def signed_digit_code(vin, vcm=Fraction(9, 10), vref=Fraction(1, 2)):
    """Ten ideal 1.5-bit decisions on the exact residue, summed as the converter does."""
    residue = Fraction(vin) - vcm
    total = 0
    for index in range(1, 11):
        if residue > vref / 4:
            digit = 1
        elif residue > -vref / 4:
            digit = 0
        else:
            digit = -1
        total += digit * 2 ** (10 - index)
        residue = 2 * residue - digit * vref
    return min(max((total + 1024) // 2, 0), 1023)


# IDEAL TRANSFER

def test_known_codes():
    assert sequencer_tb.ideal_code(0.9) == 512
    assert sequencer_tb.ideal_code(0.65) == 256
    assert sequencer_tb.ideal_code(1.15) == 768
    assert sequencer_tb.ideal_code(0.4) == 0
    assert sequencer_tb.ideal_code(1.4) == 1023


def test_edges_lie_a_quarter_lsb_below_the_usual_ones():
    assert sequencer_tb.ideal_code(0.4 + 0.74 * LSB) == 0
    assert sequencer_tb.ideal_code(0.4 + 0.76 * LSB) == 1
    assert sequencer_tb.ideal_code(0.9 - 0.26 * LSB) == 511
    assert sequencer_tb.ideal_code(0.9 - 0.24 * LSB) == 512


def test_inputs_beyond_the_range_are_clipped():
    assert sequencer_tb.ideal_code(0.4 - 3 * LSB) == 0
    assert sequencer_tb.ideal_code(0.0) == 0
    assert sequencer_tb.ideal_code(1.4 + 3 * LSB) == 1023
    assert sequencer_tb.ideal_code(1.8) == 1023


def test_reference_and_common_level_enter_with_their_own_sign():
    assert sequencer_tb.ideal_code(0.5, vcm=0.5, vref=0.25) == 512
    assert sequencer_tb.ideal_code(0.625, vcm=0.5, vref=0.25) == 768
    assert sequencer_tb.ideal_code(0.375, vcm=0.5, vref=0.25) == 256


def test_closed_form_matches_the_signed_digit_conversion():
    for step in range(-40, 4 * 1024 + 40):
        position = Fraction(step, 4) + Fraction(1, 8)
        vin = Fraction(2, 5) + position * Fraction(1, 1024)
        assert sequencer_tb.ideal_code(float(vin)) == signed_digit_code(vin), float(vin)


def test_closed_form_matches_close_to_every_edge():
    for code in range(1, 1024):
        edge = Fraction(2, 5) + (code - Fraction(1, 4)) * Fraction(1, 1024)
        for offset in (Fraction(-1, 1000), Fraction(1, 1000)):
            vin = edge + offset * Fraction(1, 1024)
            assert signed_digit_code(vin) == sequencer_tb.ideal_code(float(vin))


# STIMULUS

def test_stimulus_covers_every_code_at_both_edges():
    entries = sequencer_tb.stimulus()
    assert len(entries) >= 2 * 1024 + 200
    counts = {}
    for vin, code in entries:
        counts[code] = counts.get(code, 0) + 1
    assert all(counts.get(code, 0) >= 2 for code in range(1024))


def test_stimulus_reaches_beyond_both_ends():
    inputs = [vin for vin, _ in sequencer_tb.stimulus()]
    assert min(inputs) < 0.4 - 10 * LSB
    assert max(inputs) > 1.4 + 10 * LSB


def test_stimulus_keeps_its_margin_and_codes():
    for vin, code in sequencer_tb.stimulus():
        distance = sequencer_tb.edge_distance_lsb(vin)
        assert distance is None or distance >= sequencer_tb.EDGE_MARGIN_LSB * 0.999
        assert code == signed_digit_code(Fraction(vin))


def test_stimulus_is_fixed_by_its_seed():
    assert sequencer_tb.stimulus() == sequencer_tb.stimulus()
    assert sequencer_tb.stimulus(seed=1) != sequencer_tb.stimulus(seed=2)


def test_stimulus_file_reads_back(tmp_path):
    entries = sequencer_tb.stimulus()[:20]
    path = tmp_path / "stimulus.txt"
    sequencer_tb.write_stimulus(path, entries)
    lines = path.read_text().splitlines()
    assert len(lines) == 20
    for line, (vin, code) in zip(lines, entries):
        value, expected = line.split()
        assert float(value) == pytest.approx(vin, abs=1e-11)
        assert int(expected) == code


# BENCH OUTPUT

GOOD_OUTPUT = """15 of 15 output bits unknown before the reset, 0 after it
unknown_outputs = 0
FAIL at 12.000 us: CODE 3 for VIN 0.403 V, expected 2
2256 codes checked over 2256 entries
failures = 1
checks = 74178
"""


def test_figures_are_read():
    assert sequencer_tb.parse_figures(GOOD_OUTPUT) == {"unknown_outputs": 0, "failures": 1, "checks": 74178}


def test_missing_figure_fails():
    text = GOOD_OUTPUT.replace("checks = 74178\n", "")
    with pytest.raises(sequencer_tb.BenchError, match="checks"):
        sequencer_tb.parse_figures(text)
    with pytest.raises(sequencer_tb.BenchError):
        sequencer_tb.parse_figures("")


def test_garbled_figure_fails():
    for value in ("x", "-1", "3.5", ""):
        text = GOOD_OUTPUT.replace("failures = 1", f"failures = {value}")
        with pytest.raises(sequencer_tb.BenchError):
            sequencer_tb.parse_figures(text)


def test_repeated_figure_fails():
    with pytest.raises(sequencer_tb.BenchError, match="twice"):
        sequencer_tb.parse_figures(GOOD_OUTPUT + "failures = 0\n")


# PLANTED FAULTS
# Each run simulates a copy of the project, so a patch never touches the working tree.

SEQUENCER_FAULTS = ["sequencer_one_flop_sync.patch", "sequencer_weight_off.patch"]


def run_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    for folder in ("rtl", "model", "bench"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", os.path.join(ROOT, "tests", "faults", patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    simulated = subprocess.run([sys.executable, str(copy / "bench" / "sequencer_tb.py")],
                               capture_output=True, text=True,
                               env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")))
    assert simulated.returncode == 0, simulated.stderr
    return sequencer_tb.parse_figures(simulated.stdout), simulated.stdout


def test_clean_sequencer_passes(tmp_path):
    figures, output = run_copy(tmp_path)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert "first codes 14 to 14 rising edges" in output


@pytest.mark.parametrize("patch", SEQUENCER_FAULTS)
def test_planted_fault_is_caught(tmp_path, patch):
    with open(os.path.join(ROOT, "tests", "faults", patch)) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    figures, _ = run_copy(tmp_path, patch)
    assert figures["failures"] > 0


def test_one_flop_synchroniser_fails_on_release_timing(tmp_path):
    _, output = run_copy(tmp_path, "sequencer_one_flop_sync.patch")
    assert "first code on rising edge 13 after the release, expected 14" in output
    assert "first code 26 CLK edges after a release with CLK high, expected 28" in output
    assert "first code 25 CLK edges after a release with CLK low, expected 27" in output
    assert "FIRST after mode 100 and 6 sampling clocks, expected 7" in output
