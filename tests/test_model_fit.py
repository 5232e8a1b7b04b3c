# ==============================================================================
# test_model_fit.py    tests of the model fit and its bench
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_fit as fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = np.array(model.FREQUENCIES)

KNOWN = {
    "gu": 68e-6, "n1": 1.0, "n2": 2.0, "n4": 4.0,
    "gon": 1.0e-6, "goff": 0.05e-6,
    "cin_on": 42e-15, "cin_off": 41e-15,
    "cout_on": 27e-15, "cout_off": 25e-15,
    "crev_on": 0.9e-15, "crev_off": 0.1e-15,
    "gin_on": 52e-9, "gin_off": 50e-9,
    "gox_on": 13e-9, "gox_off": 1e-9,
    "tau": 12e-12, "cfwd": 1.7e-15,
}


def two_port(parameters, state, frequency=FREQUENCIES):
    """y11, y12, y21, y22 of a composite of the model's form."""
    on = fit.units_on(parameters, state)
    off = fit.units_total(parameters) - on
    omega = 2 * math.pi * frequency
    growth = (frequency / frequency[-1]) ** 2

    def per_unit(name):
        return on * parameters[f"{name}_on"] + off * parameters[f"{name}_off"]

    g = on * parameters["gu"]
    y11 = 1j * omega * per_unit("cin") + per_unit("gin") * growth
    y12 = -1j * omega * per_unit("crev")
    y21 = g - 1j * omega * (g * parameters["tau"] - parameters["cfwd"])
    y22 = on * parameters["gon"] + off * parameters["goff"] + 1j * omega * per_unit("cout") + per_unit("gox") * growth
    return y11, y12, y21, y22


def admittances(parameters):
    return {state: two_port(parameters, state) for state in fit.STATES}


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def test_groups_known_answer():
    conductance = {state: 68e-6 * fit.units_on(KNOWN, state) for state in fit.STATES}
    groups = fit.fit_groups(conductance)
    assert groups["gu"] == pytest.approx(68e-6, rel=1e-9)
    assert (groups["n1"], groups["n2"], groups["n4"]) == pytest.approx((1, 2, 4), abs=1e-9)


def test_groups_find_a_unit_on_the_wrong_select():
    slipped = dict(KNOWN, n1=2.0, n2=1.0)
    conductance = {state: 68e-6 * fit.units_on(slipped, state) for state in fit.STATES}
    groups = fit.fit_groups(conductance)
    assert (groups["n1"], groups["n2"], groups["n4"]) == pytest.approx((2, 1, 4), abs=1e-9)


def test_groups_that_do_not_add_up_fail():
    conductance = {0: 272e-6, 1: 340e-6, 2: 408e-6, 4: 544e-6, 7: 900e-6}
    with pytest.raises(fit.FitError, match="not a sum"):
        fit.fit_groups(conductance)


def test_groups_need_every_state_and_a_positive_g():
    conductance = {state: 68e-6 * fit.units_on(KNOWN, state) for state in fit.STATES}
    with pytest.raises(fit.FitError, match="missing"):
        fit.fit_groups({state: value for state, value in conductance.items() if state != 4})
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_groups({state: -value for state, value in conductance.items()})


# ------------------------------------------------------------------------------
# Composite two-port
# ------------------------------------------------------------------------------

def test_composite_known_answer():
    found = fit.fit_composite(FREQUENCIES, admittances(KNOWN), model.LOW, model.HIGH)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-24), name


def test_composite_lead_gives_a_negative_delay():
    lead = dict(KNOWN, tau=-5e-12)
    found = fit.fit_composite(FREQUENCIES, admittances(lead), model.LOW, model.HIGH)
    assert found["tau"] == pytest.approx(-5e-12, rel=1e-6)


def test_composite_reverse_capacitance_sign():
    found = fit.fit_composite(FREQUENCIES, admittances(dict(KNOWN, crev_on=2e-15)), model.LOW, model.HIGH)
    assert found["crev_on"] == pytest.approx(2e-15, rel=1e-6)


def test_composite_with_a_quantity_off_the_line_fails():
    data = admittances(KNOWN)
    y11, y12, y21, y22 = data[2]
    data[2] = (y11 + 1j * y11.imag * 0.2, y12, y21, y22)
    with pytest.raises(fit.FitError, match="cin does not follow"):
        fit.fit_composite(FREQUENCIES, data, model.LOW, model.HIGH)


def test_composite_missing_state_fails():
    data = admittances(KNOWN)
    del data[7]
    with pytest.raises(fit.FitError, match="missing"):
        fit.fit_composite(FREQUENCIES, data, model.LOW, model.HIGH)


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

VOLTAGE = np.linspace(-0.4, 0.4, 161)


@pytest.mark.parametrize("vlin", [0.2, 0.33, 0.6])
def test_vlin_known_answer(vlin):
    current = 744e-6 * vlin * np.tanh(VOLTAGE / vlin) + 2e-8
    found, slope = fit.fit_vlin(VOLTAGE, current, 0.3)
    assert found == pytest.approx(vlin, rel=1e-3)
    assert slope == pytest.approx(744e-6, rel=1e-3)


def test_vlin_does_not_follow_the_size_of_g():
    current = 744e-6 * 0.33 * np.tanh(VOLTAGE / 0.33)
    assert fit.fit_vlin(VOLTAGE, current / 2, 0.3)[0] == pytest.approx(0.33, rel=1e-3)


def test_vlin_swapped_sign_fails():
    current = -744e-6 * 0.33 * np.tanh(VOLTAGE / 0.33)
    with pytest.raises(fit.FitError, match="swapped"):
        fit.fit_vlin(VOLTAGE, current, 0.3)


def test_vlin_short_sweep_fails():
    current = 744e-6 * 0.33 * np.tanh(VOLTAGE / 0.33)
    with pytest.raises(fit.FitError, match="cover"):
        fit.fit_vlin(VOLTAGE, current, 0.5)


# ------------------------------------------------------------------------------
# Nodes and figures
# ------------------------------------------------------------------------------

def test_side_capacitance_and_loss():
    capacitance, conductance = 2.2e-12, 16e-9
    admittance = 1j * 2 * math.pi * FREQUENCIES * capacitance + conductance * (FREQUENCIES / FREQUENCIES[-1]) ** 2
    assert fit.side_capacitance(FREQUENCIES[-1], admittance[-1]) == pytest.approx(capacitance, rel=1e-9)
    assert fit.f_squared_conductance(FREQUENCIES, admittance, 0, 2) == pytest.approx(conductance, rel=1e-9)


def test_inductive_load_fails():
    with pytest.raises(fit.FitError, match="not a capacitance"):
        fit.side_capacitance(40e6, 1e-6 - 1e-4j)


def test_code_ratio_errors():
    exact = [40e6 * (4 + code) / 11 for code in range(8)]
    assert fit.code_ratio_errors(exact) == pytest.approx([0] * 7, abs=1e-9)
    high = list(exact)
    high[0] *= 1.02
    assert fit.code_ratio_errors(high)[0] == pytest.approx(2.0, rel=1e-9)
    slipped = list(exact)
    slipped[1], slipped[2] = exact[2], exact[1]
    errors = fit.code_ratio_errors(slipped)
    assert errors[1] == pytest.approx(20.0, rel=1e-9)
    assert errors[2] == pytest.approx(-100 / 6, rel=1e-9)


def test_agreement_in_both_orders():
    assert fit.agreement_errors([40.4e6], [40e6]) == pytest.approx([1.0])
    assert fit.agreement_errors([40e6], [40.4e6]) == pytest.approx([100 * (40 / 40.4 - 1)])
    with pytest.raises(fit.FitError):
        fit.agreement_errors([40e6, 14.5e6], [40e6])
    with pytest.raises(fit.FitError):
        fit.agreement_errors([0.0], [40e6])


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def write_pairs(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


def write_run(folder, parameters, vlin=0.33):
    for state, (y11, y12, y21, y22) in admittances(parameters).items():
        write_pairs(folder / f"input_{state}.txt", FREQUENCIES, y11.real, y11.imag, y21.real, y21.imag)
        write_pairs(folder / f"output_{state}.txt", FREQUENCIES, y12.real, y12.imag, y22.real, y22.imag)
    voltage = np.linspace(-0.4, 0.4, 81)
    for code in model.TRANSFER_CODES:
        g = parameters["gu"] * fit.units_on(parameters, code)
        write_pairs(folder / f"transfer_{code}.txt", voltage, voltage, g * vlin * np.tanh(voltage / vlin))


def test_run_files_known_answer(tmp_path):
    write_run(tmp_path, KNOWN)
    found = model.composite_parameters(str(tmp_path))
    assert found["gu"] == pytest.approx(KNOWN["gu"], rel=1e-6)
    assert found["tau"] == pytest.approx(KNOWN["tau"], rel=1e-4)
    assert found["cout_on"] == pytest.approx(KNOWN["cout_on"], rel=1e-6)
    assert found["vlin"] == pytest.approx(0.33, rel=1e-3)


def test_run_files_with_columns_swapped_are_caught(tmp_path):
    write_run(tmp_path, KNOWN)
    y11, y12, y21, y22 = two_port(KNOWN, 7)
    write_pairs(tmp_path / "input_7.txt", FREQUENCIES, y21.real, y21.imag, y11.real, y11.imag)
    with pytest.raises(fit.FitError):
        model.composite_parameters(str(tmp_path))


def test_missing_run_file_fails(tmp_path):
    write_run(tmp_path, KNOWN)
    (tmp_path / "output_4.txt").unlink()
    with pytest.raises(fit.FitError, match="cannot read"):
        model.composite_parameters(str(tmp_path))


def test_garbled_run_file_fails(tmp_path):
    write_run(tmp_path, KNOWN)
    (tmp_path / "transfer_7.txt").write_text((CASES / "model_transfer_garbled.txt").read_text())
    with pytest.raises(fit.FitError):
        model.composite_parameters(str(tmp_path))


def test_wrong_frequencies_fail(tmp_path):
    write_run(tmp_path, KNOWN)
    y11, y12, y21, y22 = two_port(KNOWN, 0)
    write_pairs(tmp_path / "input_0.txt", FREQUENCIES * 2, y11.real, y11.imag, y21.real, y21.imag)
    with pytest.raises(model.BenchError, match="frequencies"):
        model.composite_parameters(str(tmp_path))


def test_figures_must_all_be_there_once():
    text = "f3db_mhz_code0 = 14.49\nf3db_mhz_code1 = 18.11\n"
    assert fit.read_figures(text, ["f3db_mhz_code0"]) == {"f3db_mhz_code0": 14.49}
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_figures(text, ["f3db_mhz_code0", "f3db_mhz_code7"])
    with pytest.raises(fit.FitError, match="twice"):
        fit.read_figures(text + "f3db_mhz_code0 = 14.50\n", ["f3db_mhz_code0"])
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_figures("f3db_mhz_code0 = 14.4a\n", ["f3db_mhz_code0"])


# ------------------------------------------------------------------------------
# Node loads read from the netlists
# ------------------------------------------------------------------------------

def netlists():
    return [(ROOT / path).read_text() for path in ("circuit/biquad.sp", "circuit/foygm.sp", "benches/fixture.sp")]


def test_loads_take_the_mim_sides_from_the_netlist():
    biquad, top, fixture = netlists()
    first, second = model.sections(top)
    lines = model.load_elements(biquad, top, fixture)
    for index, (_, _, _, parameters) in enumerate((first, second), start=1):
        mim = [line for line in lines if line.startswith(f"Xbq{index}_") and "cap_cmim" in line]
        assert len(mim) == 4
        for node, side in ((f"a{index}", parameters["wa"]), (f"b{index}", parameters["wb"])):
            on_node = [line for line in mim if f" {node}p " in line or f" {node}n " in line]
            assert len(on_node) == 2
            assert all(f"w={side}" in line and f"l={side}" in line for line in on_node)


def test_loads_hold_detector_mux_wires_and_output_load():
    lines = model.load_elements(*netlists())
    assert sum("cmfb_detector" in line for line in lines) == 4
    assert sum("test_mux" in line for line in lines) == 1
    assert not any("gm_composite" in line or "cmfb_servo" in line for line in lines)
    assert sum(line.startswith("Cfix_") for line in lines) == 2
    wires = [line for line in lines if "cparasitic" in line]
    assert len(wires) == 12
    assert all(" 0 cparasitic" in line for line in wires)


def test_loads_follow_a_new_mim_side():
    biquad, top, fixture = netlists()
    changed = top.replace("wa=7.0u", "wa=9.5u")
    lines = model.load_elements(biquad, changed, fixture)
    assert sum("w=9.5u" in line for line in lines) == 2


def test_netlist_without_mim_sides_fails():
    biquad, top, fixture = netlists()
    with pytest.raises(model.BenchError, match="wa and wb"):
        model.load_elements(biquad, top.replace("wa=7.0u", ""), fixture)


def test_sections_in_signal_order():
    _, top, _ = netlists()
    first, second = model.sections(top)
    assert first[1][:2] == ["inp", "inn"]
    assert second[1][:2] == first[1][2:4]


# ------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------

def model_files(tmp_path, osdi_age, source_age):
    osdi, source = tmp_path / "foygm.osdi", tmp_path / "foygm.va"
    osdi.write_bytes(b"\x7fELF")
    source.write_text("module foygm_va; endmodule\n")
    now = 1.7e9
    os.utime(osdi, (now - osdi_age, now - osdi_age))
    os.utime(source, (now - source_age, now - source_age))
    return str(osdi), str(source)


def test_model_newer_than_source_is_used(tmp_path):
    osdi, source = model_files(tmp_path, osdi_age=10, source_age=100)
    assert model.compiled_model(osdi, source) == osdi


def test_model_older_than_source_fails(tmp_path):
    osdi, source = model_files(tmp_path, osdi_age=100, source_age=10)
    with pytest.raises(model.BenchError, match="older than .*make model"):
        model.compiled_model(osdi, source)


def test_missing_model_fails(tmp_path):
    osdi, source = model_files(tmp_path, osdi_age=10, source_age=100)
    os.remove(osdi)
    with pytest.raises(model.BenchError, match="missing, so run make model"):
        model.compiled_model(osdi, source)


def test_missing_model_source_fails(tmp_path):
    osdi, source = model_files(tmp_path, osdi_age=10, source_age=100)
    os.remove(source)
    with pytest.raises(model.BenchError, match="foygm.va is missing"):
        model.compiled_model(osdi, source)


def test_bench_uses_the_model_of_make_model():
    assert model.MODEL == str(ROOT / "build" / "models" / "foygm.osdi")
    assert model.MODEL_SOURCE == str(ROOT / "models" / "foygm.va")
