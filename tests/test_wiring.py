import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from wiring import WiringError, node_wiring  # noqa: E402

CASE = Path(__file__).parent / "cases" / "wiring_extracted.spice"


def test_known_wiring():
    wiring = node_wiring(CASE.read_text(), ["ph_p0", "ph_n0"])
    assert wiring["ph_p0"] == pytest.approx((10.0, 2.0))
    assert wiring["ph_n0"] == pytest.approx((3.0, 2.5))


def test_either_order_of_the_nets():
    swapped = "Cw0 vss ph_p0 4e-15\nCw1 ph_p0 x 1e-15\n"
    assert node_wiring(swapped, ["ph_p0"])["ph_p0"] == pytest.approx((4.0, 1.0))


def test_device_lines_do_not_count():
    assert node_wiring("X0 ph_p0 vss cap_cmim w=1u l=1u\nCw0 ph_p0 vss 1e-15\n",
                       ["ph_p0"])["ph_p0"] == pytest.approx((1.0, 0.0))


@pytest.mark.parametrize("text", ["", "X0 a b c\n", "Cw0 ph_p0 vss\n", "Cw0 ph_p0 vss one\n"])
def test_missing_or_garbled_fails(text):
    with pytest.raises(WiringError):
        node_wiring(text, ["ph_p0"])
