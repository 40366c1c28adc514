from pathlib import Path

import pytest

from fieldclock.spice import net_pins

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "analog" / "pll_top.sp").read_text()

# each deck's own driver of the divided clock, which the loads leave out
DIVIDER = {"pll_top": ("counter", 8), "sampler": ("sg13g2_buf_2", 0),
           "loop_settling": ("phase_oscillator", 2), "model_pump": ("sg13g2_buf_2", 0)}
DECKS = {"sampler": ROOT / "benches" / "sampler.sp",
         "loop_settling": ROOT / "benches" / "loop_settling.sp",
         "model_pump": ROOT / "benches" / "model_pump.sp"}

KNOWN = """known deck
* xcomment a b cell
xa a b vdd 0 sg13g2_buf_1 ; xb a a cell
xb b a
+ vdd 0 pfd
xc q a vdd 0 sub f={1 / period} n={4 * (8 * p3 + p0)} g=2
.subckt sub x y vdd vss
xd a x vdd vss sg13g2_inv_1
.ends sub
"""


def loads(text, net, deck, subckt=None):
    pins = net_pins(text, net, subckt)
    if net == "div":
        pins.remove(DIVIDER[deck])
    return pins


def test_known_pins():
    assert net_pins(KNOWN, "a") == [("pfd", 1), ("sg13g2_buf_1", 0), ("sub", 1)]
    assert net_pins(KNOWN, "b") == [("pfd", 0), ("sg13g2_buf_1", 1)]
    assert net_pins(KNOWN, "a", "sub") == [("sg13g2_inv_1", 0)]
    assert net_pins(KNOWN, "q") == [("sub", 0)]


@pytest.mark.parametrize("net, subckt", [("nowhere", None), ("x", None), ("a", "other")])
def test_missing_net_or_subckt_fails(net, subckt):
    with pytest.raises(ValueError):
        net_pins(KNOWN, net, subckt)


@pytest.mark.parametrize("text", ["xa a\n", "+ a b\nxa a b c cell\n", ".subckt\n"])
def test_garbled_deck_fails(text):
    with pytest.raises(ValueError):
        net_pins(text, "a")


def test_divided_clock_is_driven_like_the_counter_output():
    counter = net_pins((ROOT / "analog" / "counter.sp").read_text(), "div_clk", "counter")
    oscillator = net_pins((ROOT / "benches" / "behavioural" / "phase_oscillator.sp").read_text(),
                          "div", "phase_oscillator")
    sampler = [pin for pin in net_pins(DECKS["sampler"].read_text(), "div")
               if pin[0].startswith("sg13g2_buf_2")]
    assert counter == oscillator == sampler == [("sg13g2_buf_2", 0)]


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("net", ["ref", "div"])
def test_pfd_inputs_carry_the_loads_of_pll_top(deck, net):
    assert loads(DECKS[deck].read_text(), net, deck) == loads(TOP, net, "pll_top", "pll_top")


def test_swapped_pfd_inputs_are_seen():
    text = DECKS["sampler"].read_text().replace("xpfd ref div ", "xpfd div ref ")
    assert loads(text, "div", "sampler") != loads(TOP, "div", "pll_top", "pll_top")


def test_missing_divider_load_is_seen():
    text = DECKS["sampler"].read_text().replace("xldiv div_clk div ", "xldiv div_clk div_open ")
    assert loads(text, "div", "sampler") != loads(TOP, "div", "pll_top", "pll_top")
