import pytest

from fieldclock.spice import corner_header, typical_header


def test_typical_matches_typical_header(tmp_path):
    made = corner_header(tmp_path / "typical.hdr", "typical").read_text()
    assert made == typical_header(tmp_path / "reference.hdr").read_text()


@pytest.mark.parametrize("name, sections, temp, vdd, vddl", [
    ("slow", ["mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"], "125", "1.71", "1.14"),
    ("fast", ["mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"], "-40", "1.89", "1.26"),
])
def test_slow_and_fast_sections(tmp_path, name, sections, temp, vdd, vddl):
    lines = corner_header(tmp_path / f"{name}.hdr", name).read_text().splitlines()
    assert [line.split()[-1] for line in lines if line.startswith(".lib")] == [
        sections[0]] + sections
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines
    assert f".param vddl={vddl}" in lines


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        corner_header(tmp_path / "x.hdr", "nocorner")
