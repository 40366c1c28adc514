#!/usr/bin/env python3
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.bias import PINS, loads, ramp_settling, return_time, worst  # noqa: E402
from fieldclock.waves import WaveformError  # noqa: E402

RAMP = 5e-6
STOP = 10e-6
BAND = 0.01

# en_bias low with the supplies up, as a reset of pll_ctrl drives it
RESET_LOWS = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 20e-6)
DROP = 10e-6
EDGE = 1e-9
WINDOW = 10e-6


def header_lines(corner):
    return f""".include {Path(corner['header']).resolve()}
.include {Path(corner['netlist']).resolve()}
.include {spice.STDCELLS}

.options method=trap
vsup vdda 0 pwl(0 0 {RAMP} {corner['vdd']})
vlogic vddl 0 pwl(0 0 {RAMP} {corner['vddl']})"""


def deck(corner):
    meters = " ".join(f"i(vam_{pin})" for pin in PINS)
    return f"""* bias start-up from a supply ramp
{header_lines(corner)}
ven enin 0 pwl(0 0 {RAMP} {corner['vddl']})
xdrive en enin vddl 0 sg13g2_buf_1
xbias en {" ".join(PINS)} vdda 0 bias
{loads()}

* start from the op at zero supply, because uic puts 0.6 V on vbg in the first step at fast
.control
tran 10n {STOP}
write startup.raw v(xbias.vbg) {meters}
.endc
.end
"""


def reset_deck(corner):
    vddl = corner["vddl"]
    cells, saves = [], []
    for index, low in enumerate(RESET_LOWS):
        tag = f"_{index}"
        rise = DROP + EDGE + low
        cells += [f"ven{tag} enin{tag} 0 pwl(0 0 {RAMP} {vddl} {DROP} {vddl} {DROP + EDGE} 0 "
                  f"{rise} 0 {rise + EDGE} {vddl})",
                  f"xdrive{tag} en{tag} enin{tag} vddl 0 sg13g2_buf_1",
                  f"xbias{tag} en{tag} {' '.join(pin + tag for pin in PINS)} vdda 0 bias",
                  loads(tag), ""]
        saves += [f"v(xbias{tag}.vbg)"] + [f"i(vam_{pin}{tag})" for pin in PINS]
    return f"""* bias return after en low with the supplies up
{header_lines(corner)}

{chr(10).join(cells)}
.control
tran 10n {DROP + max(RESET_LOWS) + EDGE + WINDOW}
write reset.raw {" ".join(saves)}
.endc
.end
"""


def reset_returns(wave):
    """Return of vbg and of the slowest output current after each en low, in seconds.

    Each entry holds the low, both returns and whether vbg came back within the window.
    """
    t = wave["time"]
    table = []
    for index, low in enumerate(RESET_LOWS):
        tag = f"_{index}"
        rise = DROP + EDGE + low
        stop = rise + WINDOW
        vbg = wave[f"v(xbias{tag}.vbg)"]
        before = float(vbg[t <= DROP][-1])
        vbg_return, back = return_time(t, vbg, rise, stop, before, BAND)
        currents = {}
        for pin in PINS:
            current = wave[f"i(vam_{pin}{tag})"]
            pin_before = float(current[t <= DROP][-1])
            currents[pin], pin_back = return_time(t, current, rise, stop, pin_before, BAND)
            back &= pin_back
        at_rise = float(vbg[t <= rise][-1])
        state = f"back within 1 % after {vbg_return * 1e6:.3f} us" if back else \
            f"not back within 1 % in {WINDOW * 1e6:.0f} us"
        print(f"en low {low * 1e6:g} us: vbg {at_rise:.3f} V at the rise, {state}", file=sys.stderr)
        table.append({"low_s": low, "vbg_return_s": vbg_return,
                      "current_return_s": worst(currents)[1], "back": back})
    return table


def write_returns(path, corner, table):
    rows = [{key: round(value, 12) if isinstance(value, float) else value
             for key, value in row.items()} for row in table]
    record = {"generator": "make bias-return (benches/bias.py, reset deck)",
              "corner": corner["name"], "view": "schematic", "window_s": WINDOW, "returns": rows}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    begin = time.time()
    # each run in a folder of its own, since every run writes the .spiceinit of its folder
    folder = Path(corner["dir"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(spice.run, deck(corner), folder / "startup", "startup"),
                pool.submit(spice.run, reset_deck(corner), folder / "reset", "reset")]
        for run in runs:
            run.result()
    wave = spice.read_raw(folder / "startup" / "startup.raw")
    t = wave["time"]

    settle, vbg = ramp_settling(t, wave["v(xbias.vbg)"], RAMP, BAND)
    pins = {pin: ramp_settling(t, wave[f"i(vam_{pin})"], RAMP, BAND) for pin in PINS}
    table = reset_returns(spice.read_raw(folder / "reset" / "reset.raw"))
    if os.environ.get("BIAS_RETURN_OUT"):
        write_returns(os.environ["BIAS_RETURN_OUT"], corner, table)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"vbg_v = {vbg:.5f}")
    print(f"current_settle_us = {worst({p: s for p, (s, _) in pins.items()})[1] * 1e6:.4f}")
    print(f"ring_ua = {pins['ib_ring0'][1] * 1e6:.3f}")
    print(f"pump_ua = {pins['ib_cp'][1] * 1e6:.3f}")
    print(f"reset_return_us = {max(row['vbg_return_s'] for row in table) * 1e6:.4f}")
    print(f"reset_current_return_us = {max(row['current_return_s'] for row in table) * 1e6:.4f}",
          flush=True)
    print(f"bias bench: {time.time() - begin:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
