# ==============================================================================
# test_response.py    tests of the response table reader
# ==============================================================================

import shutil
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


# source of the drawn core

def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def schematic_detector(extracted_text, schematic_text):
    """The extracted cells with the detector block taken from the schematic case."""
    start = schematic_text.index("* cmfb_detector")
    block = schematic_text[start:schematic_text.index(".ends cmfb_detector", start)] + ".ends cmfb_detector\n"
    old_start = extracted_text.index("* cmfb_detector")
    old_end = extracted_text.index(".ends cmfb_detector", old_start) + len(".ends cmfb_detector\n")
    return extracted_text[:old_start] + block + extracted_text[old_end:]


def test_extracted_run_is_named_extracted():
    assert response.core_source(CASES / "response_extracted") == "extracted core"


def test_schematic_run_is_named_schematic():
    assert response.core_source(CASES / "response_schematic") == "schematic core"


def test_mixed_run_names_each_cell(tmp_path):
    folder = copy_case(tmp_path, "response_extracted")
    extracted = (CASES / "response_extracted" / "cells.spice").read_text()
    schematic = (CASES / "response_schematic" / "cells.spice").read_text()
    (folder / "cells.spice").write_text(schematic_detector(extracted, schematic))
    assert response.core_source(folder) == "gm_composite extracted, cmfb_detector schematic"


def test_mixed_run_other_way_round(tmp_path):
    folder = copy_case(tmp_path, "response_schematic")
    extracted = (CASES / "response_extracted" / "cells.spice").read_text()
    schematic = (CASES / "response_schematic" / "cells.spice").read_text()
    (folder / "cells.spice").write_text(schematic_detector(schematic, extracted))
    assert response.core_source(folder) == "gm_composite schematic, cmfb_detector extracted"


def test_unlabelled_run_fails():
    with pytest.raises(ValueError, match="expected one labelled definition"):
        response.core_source(CASES / "response_untold")


def test_label_against_devices_fails(tmp_path):
    folder = copy_case(tmp_path, "response_schematic")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("* cmfb_detector", "* cmfb_detector, extracted by Magic"))
    with pytest.raises(ValueError, match="devices say otherwise"):
        response.core_source(folder)


def test_unknown_label_fails(tmp_path):
    folder = copy_case(tmp_path, "response_extracted")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("extracted by Magic", "extracted by KLayout", 1))
    with pytest.raises(ValueError, match="unknown label"):
        response.core_source(folder)


def test_deck_without_cell_netlist_fails(tmp_path):
    folder = copy_case(tmp_path, "response_extracted")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice\n", ""))
    with pytest.raises(ValueError, match="expected one labelled definition"):
        response.core_source(folder)


def test_missing_cell_netlist_fails(tmp_path):
    folder = copy_case(tmp_path, "response_extracted")
    (folder / "cells.spice").unlink()
    with pytest.raises(OSError):
        response.core_source(folder)


def test_log_of_another_deck_fails(tmp_path):
    folder = copy_case(tmp_path, "response_extracted")
    (folder / "run.log").write_text("Circuit: * run at ff_hot, 1.32 v, 85 c\n")
    with pytest.raises(ValueError, match="is not the log"):
        response.core_source(folder)


def test_plot_title_names_the_source(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "foygm" / "spec" / "ac" / "tt"
    shutil.copytree(CASES / "response_schematic", folder)
    frequency = np.logspace(6, 8, 101)
    for code in range(8):
        write(folder / f"response_code{code}.txt", frequency, butterworth_db(frequency, 14.5e6 * (1 + code / 4)))
    titles = []
    import plotting
    monkeypatch.setattr(plotting, "save", lambda figure, *rest: titles.append(figure.axes[0].get_title()))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "argv", ["response.py", "--corner", "tt", "--plot", "plot.png"])
    response.main()
    assert titles == ["foygm response, tt, schematic core"]
