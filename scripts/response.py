#!/usr/bin/env python3
# ==============================================================================
# response.py    filter response table and plot from the ac bench
# ==============================================================================
"""Reads the response files that bench ac writes in its run folder, prints the
gain at a few frequencies for every code and draws doc/response_CORNER.png."""

import argparse
import glob
import os
import re
import sys

import numpy as np

FREQUENCIES_MHZ = (1, 5, 10, 14.5, 20, 30, 40, 60, 100)
CORE_CELLS = ("gm_composite", "cmfb_detector")
DECK = "run.sp"
LOG = "run.log"


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def run_folder(corner):
    folders = sorted(glob.glob(f"build/signoff/*/spec/ac/{corner}"), key=os.path.getmtime)
    if not folders:
        raise FileNotFoundError(f"no run of bench ac at {corner} under build/signoff")
    return folders[-1]


def read_response(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: expected two columns of frequency and gain")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Source of the drawn core
# ------------------------------------------------------------------------------

def read_text(path):
    with open(path) as handle:
        return handle.read()


def included_netlists(folder):
    """Text of every file that the run's deck includes from its own folder."""
    deck = read_text(os.path.join(folder, DECK))
    title = deck.splitlines()[0].strip() if deck.strip() else ""
    log = read_text(os.path.join(folder, LOG))

    # ngspice prints the deck's title in lower case
    if not title or f"Circuit: {title}".lower() not in log.lower():
        raise ValueError(f"{folder}: {LOG} is not the log of {DECK}")

    texts = []
    for match in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)", deck, re.IGNORECASE | re.MULTILINE):
        path = os.path.normpath(os.path.join(folder, match.group(1)))
        if os.path.dirname(path) == os.path.normpath(folder):
            texts.append(read_text(path))
    return texts


def cell_source(texts, cell):
    """'extracted' or 'schematic' for one cell of the deck's netlists.

    The netlist that signoff writes labels each cell's block, and an extracted
    block holds the layout's own devices (pre_layout=0). Both must agree.
    """
    labels = [match for text in texts
              for match in re.finditer(rf"^\*\s*{cell}\b(.*)$", text, re.MULTILINE)]
    bodies = [match for text in texts
              for match in re.finditer(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", text,
                                       re.IGNORECASE | re.MULTILINE | re.DOTALL)]
    if len(labels) != 1 or len(bodies) != 1:
        raise ValueError(f"{cell}: expected one labelled definition in the run's netlist, "
                         f"found {len(labels)} labels and {len(bodies)} definitions")

    label = labels[0].group(1).strip()
    if label == ", extracted by Magic":
        source = "extracted"
    elif label == "":
        source = "schematic"
    else:
        raise ValueError(f"{cell}: unknown label '{label}' in the run's netlist")

    layout_devices = re.search(r"\bpre_layout\s*=\s*0\b", bodies[0].group(0), re.IGNORECASE) is not None
    if layout_devices != (source == "extracted"):
        raise ValueError(f"{cell}: labelled {source}, but its devices say otherwise")
    return source


def core_source(folder):
    """Words for the plot naming the source of the drawn core in this run."""
    texts = included_netlists(folder)
    sources = {cell: cell_source(texts, cell) for cell in CORE_CELLS}
    if len(set(sources.values())) == 1:
        return f"{sources[CORE_CELLS[0]]} core"
    return ", ".join(f"{cell} {source}" for cell, source in sources.items())


# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default="")
    parser.add_argument("--run", default="make filter", help="name of the run, printed on the plot")
    args = parser.parse_args()
    folder = run_folder(args.corner)
    source = core_source(folder)

    responses = {code: read_response(os.path.join(folder, f"response_code{code}.txt")) for code in range(8)}
    print(f"gain (dB) from {folder}, {source}")
    print("code " + "".join(f"{f:>8g}" for f in FREQUENCIES_MHZ) + "  MHz")
    for code, (frequency, gain) in responses.items():
        print(f"{code:>4} " + "".join(f"{np.interp(f * 1e6, frequency, gain):8.2f}" for f in FREQUENCIES_MHZ))

    if args.plot:
        import plotting
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
        for code, (frequency, gain) in responses.items():
            axes.semilogx(frequency / 1e6, gain, label=f"code {code}")
        axes.set(xlabel="frequency (MHz)", ylabel="gain (dB)", ylim=(-60, 5), xlim=(1, 100),
                 title=f"foygm response, {args.corner}, {source}")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7, ncol=2)
        plotting.save(figure, "scripts/response.py", args.run, args.plot)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"response.py: {error}")
