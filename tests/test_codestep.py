# ==============================================================================
# test_codestep.py    tests of bench codestep on an RC stand-in
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "codestep.sp"
FIXTURE = ROOT / "tests" / "cases" / "codestep_fixture.sp"

# time constants of the stand-in, in ns
TAU = {"nodea1": 100, "nodeb1": 200, "nodea2": 50, "nodeb2": 150, "pads": 80}


def run(folder, tauscale=1, fixture=True):
    shutil.copy(DECK, folder / "codestep.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if fixture:
        text = FIXTURE.read_text().replace(".param tauscale=1", f".param tauscale={tauscale}")
        (folder / "fixture.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "codestep.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def settle_ns(tau, step_volts):
    return tau * math.log(step_volts / 5e-3)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    result, values = run(tmp_path_factory.mktemp("codestep"))
    assert result.returncode == 0, result.stdout + result.stderr
    return values


# known answers

@pytest.mark.parametrize("node", ["nodea1", "nodeb1", "nodea2", "nodeb2"])
def test_one_code_step_settles_after_tau_ln_20(figures, node):
    assert figures[f"settle_ns_{node}_code3to4"] == pytest.approx(settle_ns(TAU[node], 0.1), abs=3)


@pytest.mark.parametrize("label", ["code0to7", "code7to0", "test7to0"])
def test_wide_steps_settle_after_tau_ln_140_either_way(figures, label):
    for node in ["nodea1", "nodeb1", "nodea2", "nodeb2"]:
        assert figures[f"settle_ns_{node}_{label}"] == pytest.approx(settle_ns(TAU[node], 0.7), abs=3)


def test_pads_are_measured_only_on_entering_test_mode(figures):
    assert figures["settle_ns_pads_test7to0"] == pytest.approx(settle_ns(TAU["pads"], 0.5), abs=3)
    assert not any(name.startswith("settle_ns_pads_code") for name in figures)


def test_bias_dips_follow_a_rising_code_and_not_a_falling_one(figures):
    assert figures["vcas_dip_mv_code3to4"] == pytest.approx(100, abs=1)
    assert figures["vbn_dip_mv_code3to4"] == pytest.approx(20, abs=0.5)
    assert figures["vbp_step_mv_code3to4"] == pytest.approx(50, abs=0.5)
    assert figures["vcas_dip_mv_code0to7"] == pytest.approx(700, abs=7)
    assert figures["vcas_dip_mv_code7to0"] == pytest.approx(0, abs=0.1)
    assert figures["vbp_step_mv_code7to0"] == pytest.approx(0, abs=0.1)


# failures

def test_node_still_moving_at_the_end_fails(tmp_path):
    result, values = run(tmp_path, tauscale=20)
    assert result.returncode != 0
    assert "still outside 5 mV" in result.stdout
    assert not any(name.startswith("settle_ns") for name in values)


def test_missing_fixture_fails(tmp_path):
    result, values = run(tmp_path, fixture=False)
    assert result.returncode != 0
    assert not any(name.startswith("settle_ns") for name in values)
