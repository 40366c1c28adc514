import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from thermal import ThermalError, restore, schematic_parameters  # noqa: E402

SCHEMATIC = """.subckt ring a b c
xq0a0 a b c vss npn13G2 Nx=1 selft=0 dtemp=3.4  $ unit
xq0b0 b a c vss npn13G2 Nx=1 selft=0 dtemp=3.4
xr0 a vdda vss rsil w=1u l=42u
.ends ring
"""
EXTRACTED = """* ring, extracted
.subckt ring a b c vss
X1 a b c vss npn13g2 nx=1
X2 a vdda vss rsil l=42u w=1u
X3 b a c vss npn13g2 nx=1
.ends ring
"""


def test_restores_every_device():
    text = restore(EXTRACTED, schematic_parameters(SCHEMATIC))
    lines = text.splitlines()
    assert lines[2] == "X1 a b c vss npn13g2 nx=1 selft=0 dtemp=3.4"
    assert lines[4] == "X3 b a c vss npn13g2 nx=1 selft=0 dtemp=3.4"
    assert lines[3] == "X2 a vdda vss rsil l=42u w=1u"


def test_schematic_instances_must_agree():
    with pytest.raises(ThermalError):
        schematic_parameters(SCHEMATIC.replace("dtemp=3.4  $", "dtemp=2.6  $"))


def test_schematic_instance_without_parameters_fails():
    with pytest.raises(ThermalError):
        schematic_parameters(SCHEMATIC.replace(" selft=0 dtemp=3.4  $", "  $"))


@pytest.mark.parametrize("text", ["", "X2 a vdda vss rsil l=42u w=1u\n",
                                  "X1 a b c vss npn13g2 nx=1 selft=1\n"])
def test_missing_device_or_existing_parameter_fails(text):
    with pytest.raises(ThermalError):
        restore(text, {"selft": "0", "dtemp": "3.4"})
