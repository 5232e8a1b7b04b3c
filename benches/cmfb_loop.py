#!/usr/bin/env python3
# ==============================================================================
# cmfb_loop.py    common-mode loop gain and settled error
# ==============================================================================

import os
import re
import subprocess
import sys

import numpy as np

from bench_netlist import BenchError, check_netlist, environment, strip_includes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CODES = (0, 7)
LOOPS = (
    ("bq1", "a"),
    ("bq1", "b"),
    ("bq2", "a"),
    ("bq2", "b"),
)
NODES = {
    ("bq1", "a"): ("xdut.xbq1.ap", "xdut.xbq1.an"),
    ("bq1", "b"): ("xdut.midp", "xdut.midn"),
    ("bq2", "a"): ("xdut.xbq2.ap", "xdut.xbq2.an"),
    ("bq2", "b"): ("outp", "outn"),
}
SWEEP = "dec 40 10k 1g"
FAILURE_PATTERNS = ("timestep too small", "checkvalid", "no convergence", "stepping failed", "operating point failed",
                    "transient op", "error")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(vx_voltage_run, iv_current_run):
    """Loop gain from the two injections at one break.

    The probe source runs from the driven side x to the driving side y, with
    v(x) - v(y) = 1 in the voltage run, and the unit current source feeds x in
    the current run. vx_voltage_run is v(x) of the voltage run and
    iv_current_run the probe source current (x to y) of the current run.
    """
    vx = np.asarray(vx_voltage_run, dtype=complex)
    iv = np.asarray(iv_current_run, dtype=complex)
    if vx.shape != iv.shape or vx.ndim != 1 or vx.size < 2:
        raise BenchError("injection records differ in length or are too short")
    if not (np.all(np.isfinite(vx)) and np.all(np.isfinite(iv))):
        raise BenchError("non-finite values in the injection records")
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -(vx - 1) / vx
        current_ratio = iv / (1 - iv)
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise BenchError("loop gain is not finite at some frequency")
    return gain


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin, the worst over every crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise BenchError("frequency and gain records differ in length or are too short")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("frequencies must be positive and increasing")
    if gain[0].real <= 0:
        raise BenchError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, so the feedback is not negative")

    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))

    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if crossings.size == 0:
        raise BenchError("loop gain never crosses unity")

    results = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180 + np.degrees(angle), np.exp(log_f)))
    margin, unity = min(results)
    return margin, unity


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def probed_biquad(text):
    """Insert a probe pair between each servo and its composites."""
    text = strip_includes(text)
    for node in ("a", "b"):
        pattern = re.compile(rf"^(XSRV{node.upper()}\s+\S+\s+\S+\s+)vcmfb{node}(\s)", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(rf"\1vcmfb{node}_srv\2", text)
        if count != 1:
            raise BenchError(f"biquad: servo of node {node.upper()} not found exactly once")
        probe = (
            f"VPR{node.upper()}  vcmfb{node} vcmfb{node}_srv dc 0 ac 0\n"
            f"IPR{node.upper()}  0 vcmfb{node} dc 0 ac 0\n"
        )
        text, count = re.subn(r"^\.ends", probe + ".ends", text, flags=re.IGNORECASE | re.MULTILINE)
        if count != 1:
            raise BenchError("biquad: .ends not found exactly once")
    return text


def probed_top(text):
    text = strip_includes(text)
    if not re.search(r"^\.subckt\s+foygm\s", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("foygm: subcircuit not found")
    return ".include biquad_probed.sp\n" + text


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def probe_names(biquad, node):
    return f"v.xdut.x{biquad}.vpr{node}", f"i.xdut.x{biquad}.ipr{node}", f"xdut.x{biquad}.vcmfb{node}"


def control_block():
    lines = [".control", "op", "let high = v(vdd)", 'set highv = "$&high"', "setplot const", "let high = $highv"]
    for code in CODES:
        for bit in range(3):
            lines += [f"let level = high * {(code >> bit) & 1}",
                      f"alter @vc{bit}[pwl] = [ 0 $&level 1 $&level ]"]
        lines += ["op", "let cm_ref = v(vcm)", 'echo "vcm_code' + str(code) + ' = $&cm_ref"']
        for (biquad, node), (plus, minus) in NODES.items():
            lines += [f"let cm = (v({plus}) + v({minus})) / 2",
                      f'echo "cm_{biquad}{node}_code{code} = $&cm"']
        for biquad, node in LOOPS:
            source, current, driven = probe_names(biquad, node)
            for run, (voltage, injected) in (("v", (1, 0)), ("i", (0, 1))):
                lines += [f"alter @{source}[acmag] = {voltage}",
                          f"alter @{current}[acmag] = {injected}",
                          f"ac {SWEEP}",
                          f"let vr = real(v({driven}))",
                          f"let vi = imag(v({driven}))",
                          f"let ir = real(i({source}))",
                          f"let ii = imag(i({source}))",
                          f"wrdata loop_{biquad}{node}_code{code}_{run}.txt vr vi ir ii",
                          "destroy"]
            lines += [f"alter @{source}[acmag] = 0", f"alter @{current}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def write_deck(folder, header, netlist):
    with open(os.path.join(ROOT, "circuit", "biquad.sp")) as handle:
        biquad = probed_biquad(handle.read())
    with open(os.path.join(ROOT, "circuit", "foygm.sp")) as handle:
        top = probed_top(handle.read())
    with open(os.path.join(ROOT, "benches", "fixture.sp")) as handle:
        fixture = strip_includes(handle.read())
    rbias = os.path.join(ROOT, "benches", "rbias.sp")

    with open(os.path.join(folder, "biquad_probed.sp"), "w") as handle:
        handle.write(biquad + "\n")
    with open(os.path.join(folder, "foygm_probed.sp"), "w") as handle:
        handle.write(top + "\n")

    deck = "\n".join([
        "* foygm cmfb_loop: common-mode loop gain by double injection",
        f".include {header}",
        f".include {netlist}",
        ".include foygm_probed.sp",
        f".include {rbias}",
        fixture,
        "Vsp    srcp   vcm    dc 0",
        "Vsn    srcn   vcm    dc 0",
        ".option method=gear reltol=1e-4 klu",
        control_block(),
    ])
    path = os.path.join(folder, "cmfb_loop.sp")
    with open(path, "w") as handle:
        handle.write(deck + "\n")
    return path


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_injection(path):
    """Frequency, v(x) and probe current from one wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{os.path.basename(path)}: cannot read ({error})") from None
    if data.shape[1] != 8 or data.shape[0] < 2:
        raise BenchError(f"{os.path.basename(path)}: expected eight columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{os.path.basename(path)}: non-finite values")
    frequency = data[:, 0]
    if not all(np.array_equal(frequency, data[:, column]) for column in (2, 4, 6)):
        raise BenchError(f"{os.path.basename(path)}: frequency columns differ")
    return frequency, data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]


def loop_figures(folder, biquad, node, code):
    stem = os.path.join(folder, f"loop_{biquad}{node}_code{code}")
    frequency, vx, _ = read_injection(stem + "_v.txt")
    frequency_i, _, iv = read_injection(stem + "_i.txt")
    if not np.array_equal(frequency, frequency_i):
        raise BenchError(f"{os.path.basename(stem)}: the two runs have different frequencies")
    return phase_margin(frequency, loop_gain(vx, iv))


def parse_log(text):
    for line in text.splitlines():
        lowered = line.lower()
        if any(pattern in lowered for pattern in FAILURE_PATTERNS):
            raise BenchError(f"simulation failed: {line.strip()}")

    # KLU warns of a singular matrix when a Newton pass meets a zero pivot,
    # and ngspice then reorders or steps gmin. Only a failed operating point
    # or analysis, which the patterns above catch, is a failure.
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable value for {match.group(1)}: {match.group(2)}") from None
    return values


def common_mode_errors(values):
    errors = []
    for code in CODES:
        reference = values.get(f"vcm_code{code}")
        if reference is None:
            raise BenchError(f"vcm at code {code} missing from the log")
        for biquad, node in NODES:
            key = f"cm_{biquad}{node}_code{code}"
            if key not in values:
                raise BenchError(f"{key} missing from the log")
            errors.append(1000 * (values[key] - reference))
    return errors


def main():
    folder, header, netlist = environment()
    check_netlist(netlist)

    deck = write_deck(folder, header, netlist)
    log_path = os.path.join(folder, "cmfb_loop.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        values = parse_log(handle.read())
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")

    for error in common_mode_errors(values):
        print(f"cm_error_mv = {error:.2f}")
    for code in CODES:
        for biquad, node in LOOPS:
            margin, unity = loop_figures(folder, biquad, node, code)
            print(f"phase_margin_deg = {margin:.2f}")
            print(f"unity_mhz = {unity / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"cmfb_loop.py: {error}")
