# ==============================================================================
# test_bench_netlist.py    tests of the command benches' netlist checks
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench_netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "bench_netlist_cells.spice"


def without(text, cell):
    return re.sub(rf"^\.subckt\s+{cell}\s.*?^\.ends.*?$", "", text, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)


# leaf cells

def test_netlist_with_every_leaf_cell_passes():
    bench_netlist.check_netlist(CELLS)


@pytest.mark.parametrize("cell", bench_netlist.LEAF_CELLS)
def test_netlist_lacking_a_leaf_cell_fails(tmp_path, cell):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(without(CELLS.read_text(), cell))
    with pytest.raises(bench_netlist.BenchError, match=f"netlist lacks {cell}$"):
        bench_netlist.check_netlist(netlist)


def test_longer_name_is_not_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace(".subckt bias ", ".subckt bias_copy "))
    with pytest.raises(bench_netlist.BenchError, match="lacks bias$"):
        bench_netlist.check_netlist(netlist)


def test_own_cell_list(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(without(CELLS.read_text(), "test_buffer"))
    bench_netlist.check_netlist(netlist, cells=("gm_composite", "bias"))
    with pytest.raises(bench_netlist.BenchError, match="lacks test_buffer"):
        bench_netlist.check_netlist(netlist, cells=("test_buffer", "bias"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench_netlist.BenchError, match="cannot read"):
        bench_netlist.check_netlist(tmp_path / "absent.spice")


# environment

def set_environment(monkeypatch, tmp_path):
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.sp"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_environment_in_order(monkeypatch, tmp_path):
    values = set_environment(monkeypatch, tmp_path)
    folder, header, netlist = bench_netlist.environment()
    assert (folder, header, netlist) == (values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"])


@pytest.mark.parametrize("name", bench_netlist.ENVIRONMENT)
def test_missing_variable_fails(monkeypatch, tmp_path, name):
    set_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(bench_netlist.BenchError, match=f"^{name} not set$"):
        bench_netlist.environment()


def test_empty_variable_fails(monkeypatch, tmp_path):
    set_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    with pytest.raises(bench_netlist.BenchError, match="SIGNOFF_NETLIST"):
        bench_netlist.environment()


# includes

def test_includes_are_stripped():
    text = "\n".join(["* deck", ".include header.sp", "  .INCLUDE cells.spice",
                      ".lib models.lib mos_tt", "* .include kept as a comment", "R1 a b 1k"])
    assert bench_netlist.strip_includes(text).splitlines() == [
        "* deck", ".lib models.lib mos_tt", "* .include kept as a comment", "R1 a b 1k"]


def test_text_without_includes_is_unchanged():
    text = CELLS.read_text().rstrip("\n")
    assert bench_netlist.strip_includes(text) == text
