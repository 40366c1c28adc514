import math
from pathlib import Path

import numpy as np
import pytest

from fieldclock.budget import (SPACINGS, BudgetError, cells_netlist, cell_text, hbt_split,
                               keep_mismatch, logical_lines, parse_instance, resize_pairs, rth,
                               spacing_sigma, split_residue, statistics)

CASES = Path(__file__).resolve().parent / "cases" / "phases_budget"
CELLS = ("ring", "phase_buffer", "bias")
KIT = ("npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rsil",
       "rppd", "cap_cmim")


def instances(text):
    """Name to (device, parameters) of every subcircuit call, with repeated names listed."""
    found = {}
    for line in logical_lines(text):
        if line.lower().startswith("x"):
            name, _, device, params = parse_instance(line)
            found.setdefault(name, []).append((device, params))
    return found


def mm_ok(params):
    return [value for key, value in params if key.lower() == "mm_ok"]


def mismatch_on(text):
    """Names of kit devices that keep their mismatch, one entry for each instance."""
    on = []
    for name, calls in instances(text).items():
        for device, params in calls:
            values = mm_ok(params)
            assert len(values) <= 1, f"{name} carries mm_ok twice"
            if device in KIT and values != ["0"]:
                on.append(name)
    return sorted(on)


# groups

def test_ring_pairs_keep_mismatch_and_nothing_else():
    text = cells_netlist("ring_pairs", CELLS, CASES)
    assert mismatch_on(text) == ["xq0a", "xq0b"]


def test_buffer_pairs_are_not_the_ring_pairs():
    text = cells_netlist("buffer_pairs", CELLS, CASES)
    assert mismatch_on(text) == ["xqa0", "xqa1", "xqb0", "xqb1"]


def test_tails_take_both_cells_references():
    text = cells_netlist("tails", CELLS, CASES)
    assert mismatch_on(text) == ["xmref", "xmref", "xmt", "xmt0"]


def test_a_group_device_already_off_stays_as_written():
    # xr0n is written with mm_ok=1, xms0p0 with mm_ok=0
    loads = cells_netlist("loads", CELLS, CASES)
    assert mismatch_on(loads) == ["xr0n", "xr0p", "xra", "xrb"]
    bank = cells_netlist("bank", CELLS, CASES)
    assert mismatch_on(bank) == ["xcb0p0", "xcf0p", "xmu0p0"]
    assert mm_ok(instances(bank)["xr0n"][0][1]) == ["0"]


def test_only_kit_devices_get_mm_ok():
    text = cells_netlist("fine_loads", CELLS, CASES)
    calls = instances(text)
    assert mismatch_on(text) == ["xmp0p"]
    assert mm_ok(calls["xcw0p"][0][1]) == []
    assert mm_ok(calls["xinv"][0][1]) == []
    assert mm_ok(calls["xmo"][0][1]) == ["0"]
    assert mm_ok(calls["xr1"][0][1]) == ["0"]


def test_a_continued_line_is_joined_and_keeps_its_parameters():
    text = cells_netlist("ring_pairs", CELLS, CASES)
    device, params = instances(text)["xmt0"][0]
    assert device == "sg13_lv_nmos"
    assert ("ng", "15") in params and mm_ok(params) == ["0"]
    assert not any(line.startswith("+") for line in text.splitlines())


def test_an_unknown_group_fails():
    with pytest.raises(BudgetError, match="unknown mismatch group"):
        cells_netlist("ring_tails", CELLS, CASES)
    with pytest.raises(BudgetError):
        keep_mismatch(cell_text("ring", CASES), "")


def test_a_missing_cell_fails():
    with pytest.raises(BudgetError, match="no netlist"):
        cells_netlist("ring_pairs", CELLS + ("cml_to_cmos",), CASES)


def test_a_file_without_its_cell_fails():
    with pytest.raises(BudgetError, match="does not define"):
        cell_text("misnamed", CASES)


def test_a_group_with_no_device_in_the_cells_fails():
    with pytest.raises(BudgetError, match="matches no device"):
        cells_netlist("fine_loads", ("phase_buffer", "bias"), CASES)


def test_nominal_netlist_is_left_as_written():
    text = cells_netlist(None, CELLS, CASES)
    for cell in CELLS:
        assert cell_text(cell, CASES) in text


# pair units

def test_ring_pairs_as_four_units_share_the_dissipation():
    text = resize_pairs(cell_text("ring", CASES), "ring", r"xq\d[ab]\d*", 4, 1)
    calls = instances(text)
    units = sorted(name for name in calls if name.startswith("xq"))
    assert units == [f"xq0{side}{k}" for side in "ab" for k in range(4)]
    # 2.6 K at Nx = 3 is 0.617 mW; a quarter of it at Nx = 1 (11.35 kK/W) is 1.75 K
    device, params = calls["xq0a2"][0]
    values = dict(params)
    assert values["Nx"] == "1" and values["selft"] == "0"
    assert float(values["dtemp"]) == pytest.approx(1.75, abs=0.01)
    line = next(line for line in text.splitlines() if line.startswith("xq0b3"))
    assert line.split()[1:4] == ["ph_p0", "ph_n0", "tail0"]


def test_buffer_units_merge_and_split():
    one = instances(resize_pairs(cell_text("phase_buffer", CASES), "phase_buffer",
                                 r"xq[ab]\d*", 1, 2))
    assert sorted(name for name in one if name.startswith("xq")) == ["xqa0", "xqb0"]
    assert float(dict(one["xqa0"][0][1])["dtemp"]) == pytest.approx(4.50, abs=0.01)
    four = instances(resize_pairs(cell_text("phase_buffer", CASES), "phase_buffer",
                                  r"xq[ab]\d*", 4, 1))
    assert len([name for name in four if name.startswith("xq")]) == 8
    assert float(dict(four["xqb3"][0][1])["dtemp"]) == pytest.approx(2.10, abs=0.01)


def test_thermal_resistance_follows_the_kit_law():
    assert rth(4) == pytest.approx(3260)
    assert rth(1) / rth(4) == pytest.approx(4 ** 0.9)


def test_resizing_needs_dtemp_and_a_match():
    text = cell_text("ring", CASES).replace(" dtemp=2.6  $ pair", "")
    with pytest.raises(BudgetError, match="dtemp"):
        resize_pairs(text, "ring", r"xq\d[ab]\d*", 2, 2)
    with pytest.raises(BudgetError, match="matches"):
        resize_pairs(cell_text("ring", CASES), "ring", r"xqz\d", 2, 2)


# statistics

def test_statistics_known_answer_and_failed_samples():
    results = [{"spacing_max_deg": value} for value in (1.0, 2.0, 3.0, 4.0)] + [{}]
    figure = statistics(results, ("spacing_max_deg",))["spacing_max_deg"]
    sigma = math.sqrt(5 / 3)
    assert figure["n"] == 4
    assert figure["mean"] == pytest.approx(2.5)
    assert figure["sigma"] == pytest.approx(sigma)
    assert figure["high"] == pytest.approx(2.5 + 3 * sigma)
    assert figure["low"] == pytest.approx(2.5 - 3 * sigma)


def test_statistics_refuse_too_few_or_garbled_samples():
    with pytest.raises(BudgetError, match="at least 2"):
        statistics([{"duty_min_pct": 48.0}], ("duty_min_pct",))
    with pytest.raises(BudgetError, match="not finite"):
        statistics([{"duty_min_pct": 48.0}, {"duty_min_pct": float("nan")}], ("duty_min_pct",))


def test_spacing_sigma_pools_the_eight_spacings():
    rng = np.random.default_rng(3)
    results = [dict(zip(SPACINGS, 2.0 * rng.standard_normal(8) + np.arange(8)))
               for _ in range(400)]
    assert spacing_sigma(results) == pytest.approx(2.0, rel=0.06)
    with pytest.raises(BudgetError):
        spacing_sigma(results[:1])


def test_split_residue_is_zero_when_the_parts_add():
    nominal = dict(zip(SPACINGS, [0.1] * 8))
    whole = {1: dict(zip(SPACINGS, [2.1] * 8)), 2: dict(zip(SPACINGS, [-1.9] * 8))}
    offset = {1: dict(zip(SPACINGS, [1.6] * 8)), 2: dict(zip(SPACINGS, [-0.9] * 8))}
    capacitance = {1: dict(zip(SPACINGS, [0.6] * 8)), 2: dict(zip(SPACINGS, [-0.9] * 8))}
    assert split_residue(offset, capacitance, whole, nominal)["rms_deg"] == pytest.approx(0)
    capacitance[2] = dict(zip(SPACINGS, [-0.4] * 8))
    residue = split_residue(offset, capacitance, whole, nominal)
    assert residue["samples"] == 2
    assert residue["rms_deg"] == pytest.approx(math.sqrt(0.125))
    with pytest.raises(BudgetError):
        split_residue(offset, {3: capacitance[2]}, whole, nominal)


# hbt card split

def test_offset_split_scales_currents_and_resistances_only():
    text = hbt_split((CASES / "hbt_card.lib").read_text(), ("offset",))
    lines = text.splitlines()
    assert "+ is = '(1.0e-15*(Nx*0.25))*qa'" in lines
    assert "+ re = '(2.0*(4/Nx))/qa'" in lines
    assert "+ cje = '1.0e-15*(Nx*0.25)'" in lines
    assert "+ tf = '1.0e-15*(Nx*0.25)'" in lines
    assert any(line.startswith("Qnpn13G2 ") and line.endswith("area=1") for line in lines)
    assert "area=qarea" in text.split(".subckt npn13G2l")[1]


def test_capacitance_split_leaves_the_currents():
    text = hbt_split((CASES / "hbt_card.lib").read_text(), ("capacitance",))
    assert "+ cjc = '(1.0e-15*(Nx*0.25))*qa'" in text.splitlines()
    assert "+ qco = '(1.0e-15*(Nx*0.25))*qa'" in text.splitlines()
    assert "+ is = '1.0e-15*(Nx*0.25)'" in text.splitlines()


def test_split_card_draws_once_in_a_shell():
    text = hbt_split((CASES / "hbt_card.lib").read_text(), ("offset", "capacitance"))
    shell = text.split(".ends npn13G2\n")[0].split(".subckt npn13G2 ")[1]
    device = text.split(".subckt npn13G2_split ")[1].split(".ends npn13G2_split")[0]
    assert shell.count("agauss") == 1 and "qa={qarea}" in shell
    assert "Nx={Nx}" in shell and "dtemp={dtemp}" in shell
    assert "agauss" not in device and "mm_ok" not in device
    assert device.splitlines()[0].endswith("qa=1")


def test_split_refuses_unknown_parts_and_other_cards():
    card = (CASES / "hbt_card.lib").read_text()
    with pytest.raises(BudgetError, match="parts"):
        hbt_split(card, ("current",))
    with pytest.raises(BudgetError, match="no npn13G2"):
        hbt_split(card.replace("npn13G2 c b e bn", "npn13G2x c b e bn"), ("offset",))
    with pytest.raises(BudgetError, match="missing"):
        hbt_split(card.replace("+ ikf =", "+ ikk ="), ("offset",))
