# ==============================================================================
# test_cap_sizing.py    tests of the lossy capacitor sizing
# ==============================================================================

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import cap_sizing  # noqa: E402

G = 770e-6
W0 = 2 * math.pi * 40e6


# known answers

def test_lossless_totals_match_the_ideal_biquads():
    # Ca = G Q / w0 and Cb = G / (Q w0): 4.00 and 2.35 pF, 1.66 and 5.66 pF
    high = cap_sizing.node_capacitances(G, 1e9, W0, cap_sizing.Q_SECTIONS[0])
    low = cap_sizing.node_capacitances(G, 1e9, W0, cap_sizing.Q_SECTIONS[1])
    assert high[0] == pytest.approx(4.00e-12, rel=0.01)
    assert high[1] == pytest.approx(2.345e-12, rel=0.01)
    assert low[0] == pytest.approx(1.658e-12, rel=0.01)
    assert low[1] == pytest.approx(5.66e-12, rel=0.01)


@pytest.mark.parametrize("gain", [21, 40, 95])
def test_lossy_totals_give_w0_and_q(gain):
    q = cap_sizing.Q_SECTIONS[0]
    c_a, c_b = cap_sizing.node_capacitances(G, gain, W0, q)
    # denominator a s^2 + b s + c of the lossy biquad
    go = G / gain
    a = c_a * c_b
    b = c_a * go + c_b * (G + 3 * go)
    c = G * G + (G + 3 * go) * go
    assert math.sqrt(c / a) == pytest.approx(W0, rel=1e-9)
    assert math.sqrt(c * a) / b == pytest.approx(q, rel=1e-9)


def test_dc_gain_follows_the_unit_gain():
    gain = 21.0
    c_a, c_b = cap_sizing.node_capacitances(G, gain, W0, 1.0)
    h0 = abs(cap_sizing.biquad_response(1e-3j, G, gain, c_a, c_b))
    assert h0 == pytest.approx(1 / (1 + 1 / gain + 3 / gain ** 2), rel=1e-9)


def test_cascade_is_butterworth_at_its_target():
    gain = 25.0
    stages = [cap_sizing.node_capacitances(G, gain, W0, q) for q in cap_sizing.Q_SECTIONS]

    def magnitude(f):
        s = 2j * math.pi * f
        h = 1
        for c_a, c_b in stages:
            h *= cap_sizing.biquad_response(s, G, gain, c_a, c_b)
        return abs(h)

    dc = magnitude(1.0)
    assert 20 * math.log10(magnitude(40e6) / dc) == pytest.approx(-3.01, abs=0.05)
    assert 20 * math.log10(magnitude(80e6) / dc) == pytest.approx(-24.1, abs=0.2)
    assert 20 * math.log10(magnitude(20e6) / dc) > -0.05


def test_loss_asks_for_a_larger_ratio():
    # go damps both nodes, so Ca / Cb must grow to hold Q
    ideal = cap_sizing.node_capacitances(G, 1e9, W0, cap_sizing.Q_SECTIONS[0])
    lossy = cap_sizing.node_capacitances(G, 21, W0, cap_sizing.Q_SECTIONS[0])
    assert lossy[0] / lossy[1] > 1.05 * ideal[0] / ideal[1]


def test_side_of_a_known_square():
    # 30 um side: 1.5 fF/um2 x 900 + 40 aF/um x 120
    assert cap_sizing.side_um(1.3548e-12) == pytest.approx(30.0, abs=0.01)


def test_parasitics_count_outputs_and_inputs_per_node():
    node_a, node_b = cap_sizing.parasitics(cin=1, cout=10, detector=100, wire=1000, next_input=0, load=0)
    assert node_a == 3 * 10 + 2 * 1 + 100 + 1000
    assert node_b == 10 + 1 + 100 + 1000


# garbled input

def test_negative_room_fails():
    with pytest.raises(ValueError):
        cap_sizing.side_um(-1e-15)


def test_unreachable_q_fails():
    with pytest.raises(ValueError):
        cap_sizing.node_capacitances(G, 1.5, W0, 1.3)


def test_missing_argument_fails():
    result = subprocess.run([sys.executable, str(SCRIPTS / "cap_sizing.py"), "--g-us", "770"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_prints_four_sides():
    result = subprocess.run([sys.executable, str(SCRIPTS / "cap_sizing.py"), "--g-us", "770", "--gain", "30",
                             "--target-mhz", "40", "--cin-ff", "120", "--cout-ff", "250"],
                            capture_output=True, text=True, check=True)
    rows = [line for line in result.stdout.splitlines()[1:] if line.strip()]
    assert len(rows) == 4
