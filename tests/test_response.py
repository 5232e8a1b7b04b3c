# ==============================================================================
# test_response.py    tests of the response table reader
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import response  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def butterworth_db(frequency, cutoff):
    return -10 * np.log10(1 + (frequency / cutoff) ** 8)


def write(path, frequency, gain):
    np.savetxt(path, np.column_stack((frequency, gain)))


# known answer

def test_gain_at_cutoff_reads_minus_3_db(tmp_path):
    frequency = np.logspace(6, 9, 301)
    write(tmp_path / "r.txt", frequency, butterworth_db(frequency, 40e6))
    read_frequency, gain = response.read_response(tmp_path / "r.txt")
    assert np.interp(40e6, read_frequency, gain) == pytest.approx(-3.01, abs=0.05)
    assert np.interp(20e6, read_frequency, gain) > -0.1


def test_columns_are_not_swapped(tmp_path):
    frequency = np.logspace(6, 9, 301)
    write(tmp_path / "r.txt", frequency, butterworth_db(frequency, 40e6))
    read_frequency, _ = response.read_response(tmp_path / "r.txt")
    assert read_frequency[0] == pytest.approx(1e6)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        response.read_response(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        response.read_response(CASES / "response_garbled.txt")


def test_decreasing_frequency_fails(tmp_path):
    frequency = np.logspace(9, 6, 301)
    write(tmp_path / "r.txt", frequency, butterworth_db(frequency, 40e6))
    with pytest.raises(ValueError):
        response.read_response(tmp_path / "r.txt")


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(FileNotFoundError):
        response.run_folder("tt")
