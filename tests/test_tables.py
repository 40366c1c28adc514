from pathlib import Path

import pytest

from fieldclock.tables import TableError, lookup, read_table, write_table

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "tables"
GARBLED = CASES / "tables_garbled"


def test_vgs_at_current_density_interpolates_in_log():
    # halfway between 1e-7 and 1e-6 A/um on a log scale is 0.7 V, a linear scale gives 0.65 V
    assert lookup("sg13_lv_nmos", "vgs", {"id_w": 10 ** -6.5}, GOOD) == pytest.approx(0.7)


def test_number_is_taken_on_the_vgs_axis():
    assert lookup("sg13_lv_nmos", "gm_id", 0.5, GOOD) == pytest.approx(21.5)


def test_double_crossing_takes_the_strong_inversion_side():
    # gm/ID = 20 is passed near 0.18 V and again near 0.54 V
    assert lookup("sg13_lv_nmos", "vgs", {"gm_id": 20}, GOOD) == pytest.approx(0.4 + 0.2 * 5 / 7)


def test_row_order_does_not_change_the_crossing(tmp_path):
    meta, columns = read_table(GOOD / "sg13_lv_nmos_l0.13.csv")
    write_table(tmp_path / "sg13_lv_nmos_l0.13.csv", meta,
                {name: values[::-1] for name, values in columns.items()})
    assert lookup("sg13_lv_nmos", "vgs", {"gm_id": 20}, tmp_path) == pytest.approx(0.4 + 0.2 * 5 / 7)
    assert lookup("sg13_lv_nmos", "vgs", {"id_w": 10 ** -6.5}, tmp_path) == pytest.approx(0.7)


def test_length_selects_its_own_file():
    assert lookup("sg13_lv_nmos", "gm_id", {"l": 0.26, "vgs": 0.5}, GOOD) == pytest.approx(20)
    assert lookup("sg13_lv_nmos", "gm_id", {"vgs": 0.5}, GOOD) == pytest.approx(21.5)


def test_npn_and_passives():
    assert lookup("npn13G2", "vbe", 10 ** -3.5, GOOD) == pytest.approx(0.85)
    assert lookup("rsil", "ohm_per_square", folder=GOOD) == pytest.approx(6.9)
    assert lookup("cap_cmim", "f_per_um2", folder=GOOD) == pytest.approx(1.5e-15)


@pytest.mark.parametrize("device, quantity, at", [
    ("sg13_lv_nmos", "gm_id", 0.5),
    ("npn13G2", "vbe", 1e-4),
    ("rsil", "ohm_per_square", None),
])
def test_garbled_table_fails(device, quantity, at):
    with pytest.raises(TableError):
        lookup(device, quantity, at, GARBLED)


@pytest.mark.parametrize("device, quantity, at", [
    ("sg13_lv_nmos", "vgs", {"id_w": 1e-3}),
    ("sg13_lv_nmos", "gm_id", {"l": 0.5, "vgs": 0.5}),
    ("sg13_hv_pmos", "gm_id", 0.5),
    ("sg13_lv_nmos", "no_such_column", 0.5),
    ("nokit_nmos", "gm_id", 0.5),
    ("rppd", "f_per_um2", None),
])
def test_missing_entry_fails(device, quantity, at):
    with pytest.raises(TableError):
        lookup(device, quantity, at, GOOD)
