#!/usr/bin/env python3
# ==============================================================================
# side_fit.py    cap_cmim sides and unit gm from a fitted model
# ==============================================================================

import argparse
import math
import re
import sys

import numpy as np
from scipy.optimize import minimize

from cap_sizing import CMIM_AREA_F_PER_UM2, CMIM_FRINGE_F_PER_UM, CMIM_SMALLEST_UM, side_um

NODES = ("a1", "b1", "a2", "b2")
UNITS = 11

# largest rms error of shape from 1/40 to 1.75 times the target that a fit may keep
RMS_LIMIT_DB = 0.1

PER_UNIT = ("gon", "cin_on", "cout_on", "crev_on", "gin_on", "gox_on")
NEEDED = ("gu", "tau", "cfwd", "fref", "ca1", "cb1", "ca2", "cb2", "ga1", "gb1", "ga2", "gb2") + PER_UNIT


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Fitted model
# ------------------------------------------------------------------------------

def read_model(text):
    """Parameters of the .model card that bench model writes (foygm_fit.lib)."""
    if not re.search(r"^\.model\s+\S+\s+foygm_va\s*$", text, re.MULTILINE):
        raise FitError("no .model card of foygm_va")
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("+"):
            continue
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if not match:
            raise FitError(f"unreadable parameter line: {line}")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    return values


def mim(side):
    """Capacitance of a square cap_cmim of this side (um)."""
    return CMIM_AREA_F_PER_UM2 * side * side + 4 * CMIM_FRINGE_F_PER_UM * side


# ------------------------------------------------------------------------------
# Top-code response
# ------------------------------------------------------------------------------
# The node equations of models/foygm.va at code 7, small signal. k scales the
# unit gm and its output conductance together, as a change of rbias does.

def response(frequency, model, loads, k=1.0):
    g = UNITS * model["gu"] * k
    go = UNITS * model["gon"] * k
    cin, cout, crev = (UNITS * model[name] for name in ("cin_on", "cout_on", "crev_on"))
    gin, gox = UNITS * model["gin_on"], UNITS * model["gox_on"]
    lag = g * model["tau"] - model["cfwd"]
    w_ref = 2 * math.pi * model["fref"]

    total = {"a1": loads["a1"] + 3 * cout + 2 * cin, "b1": loads["b1"] + cout + 2 * cin,
             "a2": loads["a2"] + 3 * cout + 2 * cin, "b2": loads["b2"] + cout + cin}
    loss = {"a1": model["ga1"] + 3 * gox + 2 * gin, "b1": model["gb1"] + gox + 2 * gin,
            "a2": model["ga2"] + 3 * gox + 2 * gin, "b2": model["gb2"] + gox + gin}

    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        forward = g - s * lag
        node = {}
        for name in NODES:
            half = 0.5 * total[name]
            series = loss[name] / (w_ref * w_ref * half * half)
            node[name] = s * half + 1 / (series + 1 / (s * half))
        source = 1 / (1 + s * 1e3 * cin)

        matrix = np.zeros((4, 4), complex)
        drive = np.zeros(4, complex)
        matrix[0, 0] = 3 * go + forward + s * crev + node["a1"]
        matrix[0, 1] = forward - s * crev
        drive[0] = forward * source
        matrix[1, 0] = -forward + s * crev
        matrix[1, 1] = go + node["b1"]
        matrix[1, 2] = -s * crev
        matrix[2, 1] = -forward
        matrix[2, 2] = 3 * go + forward + s * crev + node["a2"]
        matrix[2, 3] = forward - s * crev
        matrix[3, 2] = -forward + s * crev
        matrix[3, 3] = go + node["b2"]
        result.append(np.linalg.solve(matrix, drive)[3])
    return np.array(result)


def figures(model, loads, k=1.0):
    """f-3dB (Hz) and peaking (dB) of the top code."""
    frequency = np.logspace(5, 8.3, 2000)
    gain = 20 * np.log10(np.abs(response(frequency, model, loads, k)))
    gain -= gain[0]
    below = np.nonzero(gain < -3)[0]
    if len(below) == 0:
        raise FitError("response never falls 3 dB")
    i = below[0]
    f3db = np.interp(-3, [gain[i], gain[i - 1]], [frequency[i], frequency[i - 1]])
    return f3db, max(0.0, gain.max())


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(model, held_a2, target_hz, scale=None):
    """Loads of a1, b1, b2 and the gm scale k nearest a Butterworth top code at target_hz.

    Node a2 is held. With scale given, k is held there too and only the three
    loads move, so the top code keeps a small error of shape.
    """
    grid = np.linspace(1 / 40, 1.75, 300)
    ideal = -10 * np.log10(1 + grid ** 8)

    def unpack(x):
        k = scale if scale is not None else x[3]
        return {"a1": x[0] * 1e-12, "b1": x[1] * 1e-12, "a2": held_a2, "b2": x[2] * 1e-12}, k

    def error(x):
        if min(x) <= 0:
            return 1e9
        loads, k = unpack(x)
        low = response(np.array([target_hz / 400]), model, loads, k)[0]
        gain = 20 * np.log10(np.abs(response(grid * target_hz, model, loads, k) / low))
        return float(np.mean((gain - ideal) ** 2))

    start = [model["ca1"] * 1e12, model["cb1"] * 1e12, model["cb2"] * 1e12]
    if scale is None:
        start.append(1.0)
    best = minimize(error, start, method="Nelder-Mead",
                    options={"maxiter": 6000, "xatol": 1e-6, "fatol": 1e-14})
    rms = math.sqrt(best.fun)
    if rms > RMS_LIMIT_DB:
        raise FitError(f"no fit near Butterworth: {rms:.3f} dB rms from it")
    loads, k = unpack(best.x)
    return loads, k, rms


def centre(model, loads, target_hz):
    """gm scale that puts the top code of model at target_hz."""
    k = 1.0
    for _ in range(20):
        f3db, _ = figures(model, loads, k)
        if abs(f3db / target_hz - 1) < 1e-5:
            return k
        k *= target_hz / f3db
    raise FitError("the top code does not settle on its target")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("models", nargs="+",
                        help="foygm_fit.lib of bench model: the typical corner, then any corner to shape on")
    parser.add_argument("--sides-um", type=float, nargs=4, required=True, metavar=("A1", "B1", "A2", "B2"),
                        help="cap_cmim sides of those runs")
    parser.add_argument("--a2-um", type=float, required=True, help="side to hold on node A of biquad 2")
    parser.add_argument("--target-mhz", type=float, default=40.0)
    args = parser.parse_args()

    models = []
    for path in args.models:
        with open(path) as handle:
            models.append(read_model(handle.read()))
    if args.a2_um < CMIM_SMALLEST_UM:
        raise FitError(f"{args.a2_um} um is below the smallest cap_cmim of {CMIM_SMALLEST_UM} um")
    if len(models) > 2:
        raise FitError("give the typical corner and at most one corner to shape on")
    typical, shaping = models[0], models[-1]
    target = args.target_mhz * 1e6

    # A node's load less its MIM is the detector, routes and output load,
    # read at the typical corner. The MIM of another corner scales with its
    # spread, read on node B of biquad 2, the largest.
    fixed = {name: typical[f"c{name}"] - mim(side) for name, side in zip(NODES, args.sides_um)}
    spread = (shaping["cb2"] - fixed["b2"]) / mim(args.sides_um[3])

    # shape: Butterworth at the shaping corner with gm as run, about the
    # cutoff that corner has in the run
    held = fixed["a2"] + spread * mim(args.a2_um)
    run_loads = {name: shaping[f"c{name}"] for name in NODES}
    shaping_target = target if len(models) == 1 else figures(shaping, run_loads)[0]
    loads, _, rms = fit(shaping, held, shaping_target, scale=1.0)
    sides = {name: side_um((loads[name] - fixed[name]) / spread) for name in NODES}
    sides["a2"] = args.a2_um

    # centre: the typical top code on target through rbias
    typical_loads = {name: fixed[name] + mim(sides[name]) for name in NODES}
    k = centre(typical, typical_loads, target)

    print("node  side_um")
    for name in NODES:
        print(f"{name:4s}  {sides[name]:7.2f}")
    print(f"shape {rms:.3f} dB rms from Butterworth at {args.models[-1]}")
    print(f"gm scale {k:.4f} for {args.target_mhz:g} MHz at {args.models[0]}, so rbias times {1 / k:.4f}")
    for path, model in zip(args.models, models):
        scale = (model["cb2"] - fixed["b2"]) / mim(args.sides_um[3])
        each = {name: fixed[name] + scale * mim(sides[name]) for name in NODES}
        f3db, peaking = figures(model, each, k)
        print(f"{path}: top code {f3db / 1e6:.2f} MHz, peaking {peaking:.3f} dB")


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError) as error:
        sys.exit(f"side_fit.py: {error}")
