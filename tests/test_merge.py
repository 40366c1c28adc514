"""Merging of parallel devices for runs without mismatch (fieldclock.spice)."""
import pytest

from fieldclock import spice

RING = """* extracted
.subckt cell a b c vss
X1 a b c vss npn13g2 nx=1 selft=0 dtemp=3.4
X2 a b c vss npn13g2 nx=1 selft=0 dtemp=3.4
X3 a b c vss npn13g2 nx=1 selft=0 dtemp=3.4
X4 a b c vss npn13g2 nx=1 selft=0 dtemp=2.0
X5 a b vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=10u w=5u l=0.13u pre_layout=0
X6 vss b a vss sg13_lv_nmos ad=2p pd=6u as=4p ps=12u w=5u l=0.13u pre_layout=0
X7 a b vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=10u w=6u l=0.13u pre_layout=0
C1 a vss 1f
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_hbt_units_merge_into_the_first_with_their_count():
    merged = lines(spice.merge_parallel_devices(RING))
    hbts = [line for line in merged if "npn13g2" in line]
    assert hbts == ["X1 a b c vss npn13g2 nx=1 selft=0 dtemp=3.4 m=3",
                    "X4 a b c vss npn13g2 nx=1 selft=0 dtemp=2.0"]


def test_mos_fingers_drawn_both_ways_merge_with_junctions_by_net():
    merged = [line for line in lines(spice.merge_parallel_devices(RING)) if "mos" in line]
    assert len(merged) == 2
    first = merged[0].split()
    assert first[:6] == ["X5", "a", "b", "vss", "vss", "sg13_lv_nmos"]
    values = {key: spice.spice_number(value) for key, value in params(merged[0]).items()
              if key in ("ad", "pd", "as", "ps", "m")}
    # drain a: 1p and 4u from X5, 4p and 12u from X6 (whose source is a); source vss the rest
    assert values == pytest.approx({"ad": 2.5e-12, "pd": 8e-6, "as": 2.5e-12, "ps": 8e-6,
                                    "m": 2})
    assert merged[1].startswith("X7 ") and "m=" not in merged[1]


def test_devices_in_other_subcircuits_stay_apart():
    text = RING + RING.replace(".subckt cell", ".subckt other")
    merged = lines(spice.merge_parallel_devices(text))
    assert sum("m=3" in line for line in merged) == 2


def test_other_lines_are_kept_as_they_are():
    merged = spice.merge_parallel_devices(RING)
    assert "C1 a vss 1f" in merged and ".subckt cell a b c vss" in merged


def test_spice_numbers():
    assert spice.spice_number("0.95p") == pytest.approx(0.95e-12)
    assert spice.spice_number("5.38u") == pytest.approx(5.38e-6)
    assert spice.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        spice.spice_number("1.2x")


def test_nominal_runs_take_the_merged_copy_and_mismatch_runs_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".lib models/cornerHBT.lib hbt_typ\n")
    mismatch = tmp_path / "mismatch.spice"
    mismatch.write_text(".lib models/cornerHBT.lib hbt_typ_mismatch\n")
    merged = spice.nominal_netlist(str(netlist), str(nominal), tmp_path)
    assert merged != str(netlist) and "m=3" in (tmp_path / "cells_merged.spice").read_text()
    assert spice.nominal_netlist(str(netlist), str(mismatch), tmp_path) == str(netlist)
    assert spice.nominal_netlist(None, str(nominal), tmp_path) is None


def test_a_missing_header_or_netlist_is_handed_back_for_the_bench_to_fail_on(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    absent = str(tmp_path / "absent.spice")
    assert spice.nominal_netlist(str(netlist), absent, tmp_path) == str(netlist)
    assert spice.nominal_netlist(absent, str(netlist), tmp_path) == absent
    assert not (tmp_path / "cells_merged.spice").exists()
