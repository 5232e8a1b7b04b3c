#!/usr/bin/env python3
# ==============================================================================
# cap_sizing.py    cap_cmim sides from the lossy node equations
# ==============================================================================

import argparse
import math
import sys

# fourth-order Butterworth, high-Q section first
Q_SECTIONS = (1 / (2 * math.cos(3 * math.pi / 8)), 1 / (2 * math.cos(math.pi / 8)))

# cap_cmim of the kit: area and fringe terms of cmim_core, typical
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_FRINGE_F_PER_UM = 40e-18
CMIM_SMALLEST_UM = 7.0


def node_capacitances(g, gain, w0, q):
    """Totals per side of node A and node B for one biquad.

    Node A carries the outputs of three composites and node B one, each with
    go = G / A, so the biquad is G^2 / ((s Ca + G + 3 go)(s Cb + go) + G^2).
    """
    if g <= 0 or gain <= 0 or w0 <= 0 or q <= 0:
        raise ValueError("G, A, w0 and Q must be positive")
    go = g / gain
    g_a = g + 3 * go
    p = g * g + g_a * go
    b = p / (w0 * q)
    discriminant = b * b - 4 * go * p * g_a / w0 ** 2
    if discriminant < 0:
        raise ValueError(f"no capacitors reach Q = {q:.3f} at A = {gain:g}")
    c_a = (b - math.sqrt(discriminant)) / (2 * go)
    c_b = p / (w0 ** 2 * c_a)
    return c_a, c_b


def biquad_response(s, g, gain, c_a, c_b):
    go = g / gain
    return g * g / ((s * c_a + g + 3 * go) * (s * c_b + go) + g * g)


def side_um(capacitance):
    """Side of the square cap_cmim with this capacitance."""
    if capacitance <= 0:
        raise ValueError(f"no room for a capacitor: {capacitance * 1e15:.0f} fF")
    a, b = CMIM_AREA_F_PER_UM2, 4 * CMIM_FRINGE_F_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def parasitics(cin, cout, detector, wire, next_input, load):
    """Per-side parasitic capacitance of node A and node B of one biquad.

    Node A holds three composite outputs and two inputs (damping and forward),
    node B one output and one input (feedback), and each node a detector and
    its wire. Node B also drives the next input and the output load.
    """
    node_a = 3 * cout + 2 * cin + detector + wire
    node_b = cout + cin + detector + wire + next_input + load
    return node_a, node_b


def size(g, gain, target_hz, cin, cout, detector, wire, middle_load, output_load):
    w0 = 2 * math.pi * target_hz
    loads = (cin + middle_load, output_load)
    result = []
    for q, next_load in zip(Q_SECTIONS, loads):
        total_a, total_b = node_capacitances(g, gain, w0, q)
        node_a, node_b = parasitics(cin, cout, detector, wire, 0, next_load)
        mim_a, mim_b = total_a - node_a, total_b - node_b
        result.append({"total_a": total_a, "total_b": total_b, "mim_a": mim_a, "mim_b": mim_b,
                       "side_a": side_um(mim_a), "side_b": side_um(mim_b)})
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--g-us", type=float, required=True, help="composite G at code 7")
    parser.add_argument("--gain", type=float, required=True, help="unit gain A = G / go")
    parser.add_argument("--target-mhz", type=float, required=True)
    parser.add_argument("--cin-ff", type=float, required=True, help="composite input, per side")
    parser.add_argument("--cout-ff", type=float, required=True, help="composite output, per side")
    parser.add_argument("--detector-ff", type=float, default=0.0)
    parser.add_argument("--wire-ff", type=float, default=0.0)
    parser.add_argument("--middle-ff", type=float, default=0.0, help="route and mux on node B of biquad 1")
    parser.add_argument("--output-ff", type=float, default=0.0, help="route, mux and load on the output")
    args = parser.parse_args()

    femto = 1e-15
    sections = size(args.g_us * 1e-6, args.gain, args.target_mhz * 1e6, args.cin_ff * femto,
                    args.cout_ff * femto, args.detector_ff * femto, args.wire_ff * femto,
                    args.middle_ff * femto, args.output_ff * femto)
    print("biquad  node  total_fF  mim_fF  side_um")
    for number, section in enumerate(sections, 1):
        for node in ("a", "b"):
            side = section[f"side_{node}"]
            flag = "  smallest square" if side < CMIM_SMALLEST_UM else ""
            print(f"{number:6d}  {node.upper():4s}  {section[f'total_{node}'] / femto:8.0f}  "
                  f"{section[f'mim_{node}'] / femto:6.0f}  {side:7.2f}{flag}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"cap_sizing.py: {error}")
