# ==============================================================================
# test_side_fit.py    tests of the side and gm fit
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import cap_sizing  # noqa: E402
import side_fit  # noqa: E402

GU = 70e-6
G = side_fit.UNITS * GU
W0 = 2 * math.pi * 40e6
Q1, Q2 = cap_sizing.Q_SECTIONS


def lossless(**loads):
    model = {name: 0.0 for name in side_fit.NEEDED}
    model.update(gu=GU, fref=40e6)
    model.update(loads)
    return model


def card(model):
    return ".model foygm_fit foygm_va\n" + "".join(f"+ {name}={value:.10g}\n" for name, value in model.items())


# known answers

def test_ideal_cascade_has_no_peaking_and_its_target():
    model = lossless()
    loads = {"a1": Q1 * G / W0, "b1": G / (Q1 * W0), "a2": Q2 * G / W0, "b2": G / (Q2 * W0)}
    f3db, peaking = side_fit.figures(model, loads)
    assert f3db == pytest.approx(40e6, rel=2e-3)
    assert peaking < 1e-3


def test_fit_recovers_the_ideal_loads():
    model = lossless(ca1=3e-12, cb1=2e-12, cb2=5e-12)
    loads, k, rms = side_fit.fit(model, Q2 * G / W0, 40e6)
    assert rms < 1e-3
    assert k == pytest.approx(1.0, rel=5e-3)
    assert loads["a1"] == pytest.approx(Q1 * G / W0, rel=5e-3)
    assert loads["b1"] == pytest.approx(G / (Q1 * W0), rel=5e-3)
    assert loads["b2"] == pytest.approx(G / (Q2 * W0), rel=5e-3)


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_held_node_sets_the_gm_scale(scale):
    # with node A2 held at scale times its ideal load, gm must follow it
    model = lossless(ca1=3e-12, cb1=2e-12, cb2=5e-12)
    loads, k, _ = side_fit.fit(model, scale * Q2 * G / W0, 40e6)
    assert k == pytest.approx(scale, rel=5e-3)
    assert loads["b2"] == pytest.approx(scale * G / (Q2 * W0), rel=5e-3)


def test_held_gm_keeps_its_scale_and_a_shape_error():
    # node A2 5 % heavy with gm held: biquad 1 takes up the difference
    model = lossless(ca1=3e-12, cb1=2e-12, cb2=5e-12)
    loads, k, rms = side_fit.fit(model, 1.05 * Q2 * G / W0, 40e6, scale=1.0)
    assert k == 1.0
    assert 1e-3 < rms < side_fit.RMS_LIMIT_DB
    f3db, peaking = side_fit.figures(model, loads)
    assert f3db == pytest.approx(40e6, rel=0.01)


def test_node_far_too_heavy_fails():
    model = lossless(ca1=3e-12, cb1=2e-12, cb2=5e-12)
    with pytest.raises(side_fit.FitError, match="Butterworth"):
        side_fit.fit(model, 2.0 * Q2 * G / W0, 40e6, scale=1.0)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_centre_finds_the_gm_of_the_target(scale):
    model = lossless()
    loads = {"a1": Q1 * G / W0, "b1": G / (Q1 * W0), "a2": Q2 * G / W0, "b2": G / (Q2 * W0)}
    heavier = {name: scale * value for name, value in loads.items()}
    assert side_fit.centre(model, heavier, 40e6) == pytest.approx(scale, rel=2e-3)


def test_mim_matches_the_side_of_cap_sizing():
    assert cap_sizing.side_um(side_fit.mim(23.4)) == pytest.approx(23.4, rel=1e-9)


# unreadable input

def test_reads_its_own_card():
    model = lossless(ca1=3e-12)
    assert side_fit.read_model(card(model))["ca1"] == pytest.approx(3e-12)


def test_garbled_line_fails():
    text = card(lossless()).replace("+ tau=0", "+ tau=zero")
    with pytest.raises(side_fit.FitError, match="unreadable"):
        side_fit.read_model(text)


def test_missing_parameter_fails():
    model = lossless()
    del model["gon"]
    with pytest.raises(side_fit.FitError, match="gon"):
        side_fit.read_model(card(model))


def test_other_model_fails():
    with pytest.raises(side_fit.FitError, match="foygm_va"):
        side_fit.read_model(card(lossless()).replace("foygm_va", "nokit_va"))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "side_fit.py"), str(tmp_path / "none.lib"),
                             "--sides-um", "40", "30", "8", "55", "--a2-um", "8"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "side_fit.py" in result.stderr
