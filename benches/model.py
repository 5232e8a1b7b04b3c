#!/usr/bin/env python3
# ==============================================================================
# model.py    Verilog-A model fitted and checked against the transistors
# ==============================================================================

import os
import re
import subprocess
import sys

import numpy as np

import model_fit as fit
from bench_netlist import BenchError, check_netlist, environment, strip_includes
from model_fit import FitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCE = os.path.join(ROOT, "models", "foygm.va")
MODEL = os.path.join(ROOT, "build", "models", "foygm.osdi")

CODES = range(8)
NODES = ("a1", "b1", "a2", "b2")
# Three points, because ac lin 2 returned only the first.
FREQUENCIES = (1e6, 20.5e6, 40e6)
LOW, HIGH = 0, 2
AC_SWEEP = f"ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
TRANSFER_CODES = (0, 7)
TRANSFER_SWEEP = 0.2        # V on each input, so the differential sweep is twice this
TRANSFER_SPAN = 0.3         # V differential fitted by the tanh
VLIN_SPREAD = 0.05          # units are identical, so vlin must agree at both codes
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|"
                     r"simulation\(s\) aborted|unable to open|undefined parameter|no such command|"
                     r"too (few|many) parameters", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element(line):
    """Name, nodes, model and parameters of an X or C line."""
    words = line.split()
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if name[0].upper() == "X":
        if len(plain) < 2:
            raise BenchError(f"instance {name} has no model")
        return name, plain[:-1], plain[-1], parameters
    if name[0].upper() == "C":
        if len(plain) != 3:
            raise BenchError(f"capacitor {name} is not two nodes and a value")
        return name, plain[:2], None, {"c": plain[2]}
    return name, plain, None, parameters


def subcircuit(text, cell):
    """Ports, default parameters and element lines of one .subckt."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, defaults, body
                body.append(inner)
            raise BenchError(f"{cell}: no .ends")
    raise BenchError(f"subcircuit {cell} not found")


def top_lines(text):
    """Element lines outside any .subckt."""
    depth = 0
    result = []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and not word.startswith("."):
            result.append(line)
    return result


def substitute(line, parameters):
    def value(match):
        if match.group(1) not in parameters:
            raise BenchError(f"parameter {match.group(1)} has no value in: {line}")
        return parameters[match.group(1)]
    return re.sub(r"\{(\w+)\}", value, line)


def renamed(line, mapping, prefix):
    """The element with its nodes renamed into the load deck."""
    name, nodes, model, parameters = element(line)
    new_nodes = [mapping.get(node, f"{prefix}_{node}") for node in nodes]
    words = [f"X{prefix}_{name}" if model else f"C{prefix}_{name}", *new_nodes]
    if model:
        words.append(model)
        words += [f"{key}={value}" for key, value in parameters.items()]
    else:
        words.append(parameters["c"])
    return " ".join(words)


def sections(top_text):
    """The two biquad instances in signal order, with their MIM sides."""
    ports, _, body = subcircuit(top_text, "foygm")
    biquads = [element(line) for line in body if line[0].upper() == "X" and element(line)[2] == "biquad"]
    if len(biquads) != 2:
        raise BenchError(f"foygm: expected two biquads, found {len(biquads)}")
    first = [bq for bq in biquads if bq[1][:2] == ports[:2]]
    if len(first) != 1:
        raise BenchError("foygm: no biquad takes the filter input")
    second = [bq for bq in biquads if bq[1][:2] == first[0][1][2:4]]
    if len(second) != 1:
        raise BenchError("foygm: no biquad takes the first section's output")
    for name, _, _, parameters in (first[0], second[0]):
        if "wa" not in parameters or "wb" not in parameters:
            raise BenchError(f"foygm: {name} does not set wa and wb")
    return first[0], second[0]


def load_elements(biquad_text, top_text, fixture_text):
    """Every element on the four integrating nodes besides the composites.

    The lines come from the biquad, top and fixture netlists with their nodes
    renamed to the load deck's a1p, a1n, b1p ... b2n. Other nets keep a name
    of their own, except the bias, supply and the filter's control pins.
    """
    _, defaults, body = subcircuit(biquad_text, "biquad")
    section = sections(top_text)
    lines = []
    for index, (_, _, _, parameters) in enumerate(section, start=1):
        values = dict(defaults, **parameters)
        mapping = {"ap": f"a{index}p", "an": f"a{index}n", "outp": f"b{index}p", "outn": f"b{index}n",
                   "vbn": "vbn", "vdd": "vdd", "vss": "0"}
        count = 0
        for line in body:
            _, inner_nodes, model, _ = element(line)
            if model == "gm_composite" or not set(inner_nodes) & {"ap", "an", "outp", "outn"}:
                continue
            lines.append(renamed(substitute(line, values), mapping, f"bq{index}"))
            count += 1
        if count == 0:
            raise BenchError("biquad: no load found on its nodes")

    ports, _, body = subcircuit(top_text, "foygm")
    first, second = section
    mapping = {first[1][2]: "b1p", first[1][3]: "b1n", second[1][2]: "b2p", second[1][3]: "b2n",
               "vbn": "vbn", "vdd": "vdd", "vss": "0"}
    tied = set()
    found = {"test_mux": 0, "code_driver": 0}
    for line in body:
        _, nodes, model, _ = element(line)
        if model == "biquad":
            continue
        # The mux controls come from the code driver with its pins low, the
        # filter's normal mode.
        if not (set(nodes) & set(mapping) - {"vbn", "vdd", "vss"}) and model != "code_driver":
            continue
        if model in found:
            found[model] += 1
        lines.append(renamed(line, mapping, "top"))
        tied |= {node for node in nodes if node in ports and node not in mapping}
    if found["test_mux"] != 1 or found["code_driver"] != 1:
        raise BenchError(f"foygm: expected one test mux and one code driver on the nodes, found {found}")
    lines += [f"Vtie_{node} top_{node} 0 0" for node in sorted(tied)]

    # output load of the fixture on the filter outputs
    fixture = [element(line) for line in top_lines(fixture_text)]
    duts = [item for item in fixture if item[2] == "foygm"]
    if len(duts) != 1:
        raise BenchError("fixture: foygm not instantiated once")
    out_nets = {duts[0][1][ports.index(second[1][2])]: "b2p", duts[0][1][ports.index(second[1][3])]: "b2n"}
    loads = [item for item in fixture if item[0][0].upper() == "C" and set(item[1]) & set(out_nets)]
    if len(loads) != 2:
        raise BenchError(f"fixture: expected one output load per side, found {len(loads)}")
    for name, nodes, _, parameters in loads:
        if "0" not in nodes:
            raise BenchError(f"fixture: output load {name} is not to ground")
        lines.append(f"Cfix_{name} {out_nets[[n for n in nodes if n != '0'][0]]} 0 {parameters['c']}")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def read(path):
    with open(path) as handle:
        return handle.read()


def bias_lines():
    return [
        f".include {os.path.join(ROOT, 'benches', 'rbias.sp')}",
        ".option method=gear reltol=1e-4",
        "Vdd    vdd    0      {vdd}",
        "Rbias  rbias  0      {rext}",
        "XBIAS  rbias vbn vbp vcas vcm ibuf vdd 0 bias",
        "Vibuf  vdd    ibuf   0",
    ]


def state_lines(state_name):
    return [f"let b0 = high * ({state_name} % 2)",
            f"let b1 = high * (floor({state_name} / 2) % 2)",
            f"let b2 = high * floor({state_name} / 4)",
            "alter vs1 dc = $&b0", "alter vs1b dc = high - b0",
            "alter vs2 dc = $&b1", "alter vs2b dc = high - b1",
            "alter vs4 dc = $&b2", "alter vs4b dc = high - b2"]


# The outputs sit at the common mode that their own detector and servo set, as
# on a filter node, and 1 mF holds them for ac. The sources in series read the
# composite's own current. The inputs sit at the same common mode, and inn
# follows inp in opposition. For the dc sweep the hold resistors drop to 1 mohm
# onto that common mode.
#
# At ff_hot the eight composites of the filter leak more into vbp than this one
# does, and the filter nodes sit about 10 mV lower, so there the model's f-3dB
# reads up to 0.9 % below the transistors'.

def composite_deck(header, netlist):
    lines = ["* foygm model: composite two-port and transfer",
             f".include {header}", f".include {netlist}", *bias_lines(),
             "",
             "XDUT   inp inn dop don vbn vbp vcas vcmfb s1 s1b s2 s2b s4 s4b vdd 0 gm_composite",
             "XDET   outp outn vdet vbn vdd 0 cmfb_detector",
             "XSRV   vdet vcm vcmfb vbn vdd 0 cmfb_servo",
             "Vop    dop    outp   dc 0",
             "Von    don    outn   dc 0",
             "Chp    outp   xop    1m",
             "Chn    outn   xon    1m",
             "Vxp    xop    0      dc 0 ac 0",
             "Vxn    xon    0      dc 0 ac 0 180",
             "Rhp    outp   hold   1e12",
             "Rhn    outn   hold   1e12",
             "Vhold  hold   0      dc 0",
             "Ecp    cmi    cmh    outp 0 0.5",
             "Ecn    cmh    0      outn 0 0.5",
             "Vip    inp    cmi    dc 0 ac 0",
             "Emir   inm    cmi    inp cmi -1",
             "Vin    inn    inm    dc 0",
             "Vs1    s1     0      0", "Vs1b   s1b    0      {vdd}",
             "Vs2    s2     0      0", "Vs2b   s2b    0      {vdd}",
             "Vs4    s4     0      0", "Vs4b   s4b    0      {vdd}",
             "",
             ".control",
             "optran 1 1 1 0 10u 0",
             "op",
             "let high = v(vdd)",
             "let vcmv = v(vcm)",
             'echo "vcm_v = $&vcmv"',
             'set highv = "$&high"',
             "setplot const",
             "let high = $highv"]
    for state in fit.STATES:
        lines += [f"let state = {state}", *state_lines("state"),
                  "alter @vip[acmag] = 0.5", "alter @vxp[acmag] = 0", "alter @vxn[acmag] = 0",
                  AC_SWEEP,
                  "let y21 = i(vop) - i(von)", "let y11 = -(i(vip) - i(vin))",
                  "let y21r = real(y21)", "let y21i = imag(y21)", "let y11r = real(y11)", "let y11i = imag(y11)",
                  f"wrdata input_{state}.txt y11r y11i y21r y21i",
                  "destroy",
                  "alter @vip[acmag] = 0", "alter @vxp[acmag] = 0.5", "alter @vxn[acmag] = 0.5",
                  AC_SWEEP,
                  "let y22 = -(i(vop) - i(von))", "let y12 = -(i(vip) - i(vin))",
                  "let y22r = real(y22)", "let y22i = imag(y22)", "let y12r = real(y12)", "let y12i = imag(y12)",
                  f"wrdata output_{state}.txt y12r y12i y22r y22i",
                  "destroy"]
    lines += ["alter @vxp[acmag] = 0", "alter @vxn[acmag] = 0"]
    for code in TRANSFER_CODES:
        lines += [f"let state = {code}", *state_lines("state"),
                  "op",
                  "let cmo = (v(outp) + v(outn)) / 2",
                  f'echo "output_cm_code{code} = $&cmo"',
                  "alter vhold dc = $&cmo",
                  "alter @rhp[resistance] = 1e-3", "alter @rhn[resistance] = 1e-3",
                  f"dc vip {-TRANSFER_SWEEP:g} {TRANSFER_SWEEP:g} 0.005",
                  "let vd = v(inp) - v(inn)", "let idiff = i(vop) - i(von)",
                  f"wrdata transfer_{code}.txt vd idiff",
                  "destroy",
                  "alter @rhp[resistance] = 1e12", "alter @rhn[resistance] = 1e12"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def loads_deck(header, netlist, elements):
    lines = ["* foygm model: node loads per side",
             f".include {header}", f".include {netlist}", *bias_lines(),
             "* drives are taken about a copy of vcm, so no bench current loads the bias",
             "Ecm    cm     0      vcm 0 1", ""]
    for node in NODES:
        lines += [f"V{node}p {node}p cm dc 0 ac 0", f"V{node}n {node}n cm dc 0 ac 0 180"]
    lines += ["", *elements, "",
              ".control",
              "optran 1 1 1 0 10u 0",
              "op"]
    for node in NODES:
        lines += [f"alter @v{node}p[acmag] = 0.5", f"alter @v{node}n[acmag] = 0.5",
                  AC_SWEEP,
                  f"let y = -(i(v{node}p) - i(v{node}n))",
                  "let yr = real(y)", "let yi = imag(y)",
                  f"wrdata load_{node}.txt yr yi",
                  "destroy",
                  f"alter @v{node}p[acmag] = 0", f"alter @v{node}n[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def ac_body():
    """The ac bench's own sources, options and control, for the same f-3dB."""
    lines = read(os.path.join(ROOT, "benches", "ac.sp")).splitlines()
    body = [line for line in lines[1:] if not line.lstrip().lower().startswith(".include")]
    if not any("f3db_mhz_code" in line for line in body):
        raise BenchError("ac.sp no longer prints f3db_mhz_code")
    return "\n".join(body)


def filter_deck(header, netlist):
    biquad = strip_includes(read(os.path.join(ROOT, "circuit", "biquad.sp")))
    top = strip_includes(read(os.path.join(ROOT, "circuit", "foygm.sp")))
    fixture = strip_includes(read(os.path.join(ROOT, "benches", "fixture.sp")))
    return "\n".join(["* foygm model: transistor filter at every code",
                      f".include {header}", f".include {netlist}", biquad, top,
                      f".include {os.path.join(ROOT, 'benches', 'rbias.sp')}",
                      fixture, ac_body()])


MODEL_PARAMETERS = ("gu", "nfix", "n1", "n2", "n4", "gon", "goff", "cin_on", "cin_off", "cout_on", "cout_off",
                    "crev_on", "crev_off", "gin_on", "gin_off", "gox_on", "gox_off", "tau", "cfwd", "vlin",
                    "ca1", "cb1", "ca2", "cb2", "ga1", "gb1", "ga2", "gb2", "fref", "vcm0")


def model_card(parameters):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"model parameters missing: {', '.join(missing)}")
    words = [f"{name}={parameters[name]:.10g}" for name in MODEL_PARAMETERS]
    return ".model foygm_fit foygm_va\n" + "\n".join(f"+ {word}" for word in words)


def model_fixture():
    """The fixture with the Verilog-A filter in place of the transistors."""
    fixture = strip_includes(read(os.path.join(ROOT, "benches", "fixture.sp")))
    fixture, count = re.subn(r"^X(\w+)(\s.*\s)foygm\s*$", r"N\1\2foygm_fit", fixture, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("fixture: foygm not instantiated once")
    return "\n".join([fixture, f".include {os.path.join(ROOT, 'benches', 'rbias.sp')}"])


def model_deck(header, osdi, card):
    return "\n".join(["* foygm model: Verilog-A filter at every code",
                      ".control", f"pre_osdi {osdi}", ".endc",
                      f".include {header}", f".include {card}",
                      model_fixture(), ac_body()])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, deck):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck + "\n")
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = read(log_path)
    failure = FAILURE.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0]
        raise BenchError(f"{name}: simulation failed: {line.strip()}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    return text


def cutoffs(text):
    names = [f"f3db_mhz_code{code}" for code in CODES]
    values = fit.read_figures(text, names)
    return [values[name] for name in names]


def composite_parameters(folder):
    admittances = {}
    frequency = None
    for state in fit.STATES:
        scale, (y11, y21) = fit.read_complex(os.path.join(folder, f"input_{state}.txt"), 2, len(FREQUENCIES))
        scale_out, (y12, y22) = fit.read_complex(os.path.join(folder, f"output_{state}.txt"), 2, len(FREQUENCIES))
        if not (np.allclose(scale, FREQUENCIES) and np.allclose(scale_out, FREQUENCIES)):
            raise BenchError(f"state {state}: unexpected frequencies {scale}")
        frequency = scale
        admittances[state] = (y11, y12, y21, y22)
    parameters = fit.fit_composite(frequency, admittances, LOW, HIGH)

    linear = []
    for code in TRANSFER_CODES:
        _, (voltage, current) = fit.read_wrdata(os.path.join(folder, f"transfer_{code}.txt"), 2)
        vlin, _ = fit.fit_vlin(voltage, current, TRANSFER_SPAN)
        linear.append(vlin)
    if max(linear) / min(linear) - 1 > VLIN_SPREAD:
        raise BenchError(f"vlin differs between codes {TRANSFER_CODES}: {linear}")
    parameters["vlin"] = float(np.mean(linear))
    return parameters


def node_loads(folder):
    loads = {}
    for node in NODES:
        scale, (admittance,) = fit.read_complex(os.path.join(folder, f"load_{node}.txt"), 1, len(FREQUENCIES))
        loads[f"c{node}"] = fit.side_capacitance(scale[HIGH], admittance[HIGH])
        loads[f"g{node}"] = fit.f_squared_conductance(scale, admittance, LOW, HIGH)
    return loads


def compiled_model(osdi=MODEL, source=MODEL_SOURCE):
    """The model that make model compiled, which must be newer than its source."""
    name = os.path.relpath(osdi, ROOT)
    if not os.path.isfile(osdi):
        raise BenchError(f"{name} is missing, so run make model")
    if not os.path.isfile(source):
        raise BenchError(f"{os.path.relpath(source, ROOT)} is missing")
    if os.path.getmtime(osdi) < os.path.getmtime(source):
        raise BenchError(f"{name} is older than {os.path.relpath(source, ROOT)}, so run make model")
    return osdi


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

FIGURES = (
    ("gu_us", "gu", 1e6), ("n1", "n1", 1), ("n2", "n2", 1), ("n4", "n4", 1),
    ("gon_ns", "gon", 1e9), ("goff_ns", "goff", 1e9),
    ("cin_on_ff", "cin_on", 1e15), ("cin_off_ff", "cin_off", 1e15),
    ("cout_on_ff", "cout_on", 1e15), ("cout_off_ff", "cout_off", 1e15),
    ("crev_on_ff", "crev_on", 1e15), ("crev_off_ff", "crev_off", 1e15),
    ("gin_on_ns", "gin_on", 1e9), ("gin_off_ns", "gin_off", 1e9),
    ("gox_on_ns", "gox_on", 1e9), ("gox_off_ns", "gox_off", 1e9),
    ("tau_ps", "tau", 1e12), ("cfwd_ff", "cfwd", 1e15), ("vlin_mv", "vlin", 1e3),
    ("ca1_ff", "ca1", 1e15), ("cb1_ff", "cb1", 1e15), ("ca2_ff", "ca2", 1e15), ("cb2_ff", "cb2", 1e15),
    ("ga1_ns", "ga1", 1e9), ("gb1_ns", "gb1", 1e9), ("ga2_ns", "ga2", 1e9), ("gb2_ns", "gb2", 1e9),
    ("vcm0_v", "vcm0", 1),
)


def main():
    folder, header, netlist = environment()
    check_netlist(netlist)
    osdi = compiled_model()

    # blocks at this corner
    elements = load_elements(read(os.path.join(ROOT, "circuit", "biquad.sp")),
                             read(os.path.join(ROOT, "circuit", "foygm.sp")),
                             read(os.path.join(ROOT, "benches", "fixture.sp")))
    composite_folder = os.path.join(folder, "composite")
    text = simulate(composite_folder, "composite", composite_deck(header, netlist))
    parameters = composite_parameters(composite_folder)
    parameters["vcm0"] = fit.read_figures(text, ["vcm_v"])["vcm_v"]
    loads_folder = os.path.join(folder, "loads")
    simulate(loads_folder, "loads", loads_deck(header, netlist, elements))
    parameters.update(node_loads(loads_folder))
    parameters["nfix"] = fit.FIXED_UNITS
    parameters["fref"] = FREQUENCIES[HIGH]

    # model and transistors at every code
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    card = os.path.join(model_folder, "foygm_fit.lib")
    with open(card, "w") as handle:
        handle.write(model_card(parameters) + "\n")
    model = cutoffs(simulate(model_folder, "model", model_deck(header, osdi, card)))
    transistors = cutoffs(simulate(os.path.join(folder, "filter"), "filter", filter_deck(header, netlist)))

    for error in fit.agreement_errors(model, transistors):
        print(f"f3db_error_pct = {error:.3f}")
    for error in fit.code_ratio_errors(model):
        print(f"model_ratio_error_pct = {error:.3f}")
    for code in CODES:
        print(f"f3db_model_mhz = {model[code]:.4f}")
        print(f"f3db_transistor_mhz = {transistors[code]:.4f}")
    for figure, name, scale in FIGURES:
        print(f"{figure} = {parameters[name] * scale:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError) as error:
        sys.exit(f"model.py: {error}")
