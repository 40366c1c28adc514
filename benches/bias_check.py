#!/usr/bin/env python3
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fieldclock import spice  # noqa: E402
from fieldclock.bias import (PINS, RPPD_PINS, RSIL_PINS, drop_time, loads,  # noqa: E402
                             settle_time, worst)
from fieldclock.waves import WaveformError  # noqa: E402

SETTLE = 0.01
OFF = 0.05
STEP = 0.05
COMPLIANCE_SUPPLY = 1.71
PIN_VOLTS = np.arange(0.4, 1.001, 0.1)
TEMPS = list(range(-40, 126, 15))
CROSSINGS = {"slow_cold": ("slow", -40, 1.71, 1.14), "fast_hot": ("fast", 125, 1.71, 1.14)}

# transient schedule (s)
RAMP = 5e-6
EN_LOW, EN_HIGH, SUPPLY_STEP, STOP = 40e-6, 60e-6, 80e-6, 100e-6
MARGIN = 0.1e-6


def header_value(text, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not match:
        raise spice.SimulationError(f"header sets no {name}")
    return float(match.group(1))


def common(header, netlist):
    return f"""* bias check
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {spice.STDCELLS}
"""


def static_deck(header, netlist, vdd, vddl):
    pins = " ".join(PINS)
    meters = " ".join(f"i(vam_{p})" for p in PINS)
    copy_pins = " ".join(f"{p}_c" for p in PINS)
    copy_meters = "\n".join(f"vam_{p}_c {p}_c pin 0" for p in PINS)

    # a fresh op at each pin voltage and temperature, because a dc sweep continued
    # from the op lands on a false solution with vbg 2 to 3 % high at slow_cold and fast
    control = []
    for index, volts in enumerate(PIN_VOLTS):
        control += [f"alter vpin dc={volts:.2f}", "op"]
        control += [f"let pin_{index}_{p} = i(vam_{p}_c)" for p in PINS]
        control += [f"print {' '.join(f'pin_{index}_{p}' for p in PINS)}"]
    for index, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", "op",
                    f"let vbg_{index} = v(xbias.vbg)",
                    f"let ring_{index} = i(vam_ib_ring0)",
                    f"let pump_{index} = i(vam_ib_cp)",
                    f"print vbg_{index} ring_{index} pump_{index}"]
    control = "\n".join(control)

    return common(header, netlist) + f"""
* the bandgap loop leaves vbg several mV off at the default tolerance
.options reltol=1e-5 vntol=1e-8

vsup vdda 0 {vdd}
vlogic vddl 0 {vddl}
ven enin 0 {vddl}
xdrive en enin vddl 0 sg13g2_buf_1
xbias en {pins} vdda 0 bias
{loads()}

* compliance copy at the lowest supply
vsup2 vdda2 0 {COMPLIANCE_SUPPLY}
xbias2 en {copy_pins} vdda2 0 bias
vpin pin 0 0.7
{copy_meters}

.control
op
write on.raw v(xbias.vbg) i(vsup) {meters}
{control}
.endc
.end
"""


def transient_deck(header, netlist, vdd, vddl):
    pins = " ".join(PINS)
    meters = " ".join(f"i(vam_{p})" for p in PINS)
    edge = 0.1e-6
    return common(header, netlist) + f"""
.options method=trap
vsup vdda 0 pwl(0 0 {RAMP} {vdd} {SUPPLY_STEP} {vdd} {SUPPLY_STEP + 10e-9} {vdd + STEP})
vlogic vddl 0 pwl(0 0 {RAMP} {vddl})
ven enin 0 pwl(0 0 {RAMP} {vddl} {EN_LOW} {vddl} {EN_LOW + edge} 0 {EN_HIGH} 0 {EN_HIGH + edge} {vddl})
xdrive en enin vddl 0 sg13g2_buf_1
xbias en {pins} vdda 0 bias
{loads()}

* copy started from a latched guess: vbg and the v-to-i nodes near the rail, gates low
vsup3 vdda3 0 {vdd}
xbias3 en {" ".join(["load3"] * len(PINS))} vdda3 0 bias
xm3 load3 load3 0 0 sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
.ic v(xbias3.vbg)={vdd - 0.1} v(xbias3.bt)={vdd - 0.1} v(xbias3.gbg)=0.3
+ v(xbias3.nrs)={vdd - 0.1} v(xbias3.grs)=0.3 v(xbias3.npp)={vdd - 0.1} v(xbias3.gpp)=0.3

.control
tran 20n {STOP}
write startup.raw v(xbias3.vbg) v(xbias.vbg) v(en) i(vsup) {meters}
.endc
.end
"""


def printed_series(printed, name, count):
    try:
        return np.array([printed[f"{name}_{i}"] for i in range(count)])
    except KeyError as missing:
        raise spice.SimulationError(f"deck printed no {missing}") from None


def check_corner(header, netlist, folder):
    header_text = Path(header).read_text()
    vdd = header_value(header_text, "vdd")
    vddl = header_value(header_text, "vddl")
    folder = Path(folder)
    started = time.time()

    # each run in a folder of its own, since every run writes the .spiceinit of its folder
    with ThreadPoolExecutor(max_workers=2) as pool:
        static = pool.submit(spice.run, static_deck(header, netlist, vdd, vddl),
                             folder / "static", "static")
        startup = pool.submit(spice.run, transient_deck(header, netlist, vdd, vddl),
                              folder / "startup", "startup")
        static_log = static.result()
        startup.result()
    seconds = time.time() - started

    # operating point
    found = {}
    on = spice.read_raw(folder / "static" / "on.raw")
    currents = {p: on[f"i(vam_{p})"][0] for p in PINS}
    for pin in PINS:
        found[f"i_{pin}_ua"] = currents[pin] * 1e6
    found["vbg_v"] = on["v(xbias.vbg)"][0]
    supply = -on["i(vsup)"][0]
    found["supply_ua"] = supply * 1e6
    found["overhead_ua"] = (supply - sum(currents.values())) * 1e6
    found["power_mw"] = supply * vdd * 1e3

    # compliance and temperature
    printed = spice.figures(static_log)
    for group, pins in (("rsil", RSIL_PINS), ("rppd", RPPD_PINS)):
        swept = np.array([printed.get(f"pin_{i}_{p}", np.nan)
                          for i in range(len(PIN_VOLTS)) for p in pins])
        if not np.all(np.isfinite(swept)):
            raise spice.SimulationError("compliance run printed too few currents")
        found[f"compliance_{group}_min_ua"] = swept.min() * 1e6
        found[f"compliance_{group}_max_ua"] = swept.max() * 1e6
    vbg = printed_series(printed, "vbg", len(TEMPS))
    ring = printed_series(printed, "ring", len(TEMPS))
    pump = printed_series(printed, "pump", len(TEMPS))
    found["vbg_drift_mv"] = (vbg.max() - vbg.min()) * 1e3
    found["vbg_tc_ppm"] = (vbg.max() - vbg.min()) / vbg.mean() / (TEMPS[-1] - TEMPS[0]) * 1e6
    found["i_rsil_m40_ua"] = ring[0] * 1e6
    found["i_rsil_125_ua"] = ring[-1] * 1e6
    found["i_rppd_m40_ua"] = pump[0] * 1e6
    found["i_rppd_125_ua"] = pump[-1] * 1e6

    # start-up, enable and supply step
    wave = spice.read_raw(folder / "startup" / "startup.raw")
    t = wave["time"]
    start, enable, disable, step, peak, shift = {}, {}, {}, {}, {}, {}
    for pin in PINS:
        current = wave[f"i(vam_{pin})"]
        on_value = np.interp(EN_LOW - MARGIN, t, current)
        start[pin] = settle_time(t, current, 0.0, EN_LOW - MARGIN, on_value, SETTLE)
        disable[pin] = drop_time(t, current, EN_LOW, EN_HIGH - MARGIN, on_value, OFF)
        enabled = np.interp(SUPPLY_STEP - MARGIN, t, current)
        enable[pin] = settle_time(t, current, EN_HIGH, SUPPLY_STEP - MARGIN, enabled, SETTLE)
        if abs(enabled - currents[pin]) > SETTLE * currents[pin]:
            raise spice.SimulationError(f"{pin} settles away from its operating point")
        stepped = np.interp(STOP - MARGIN, t, current)
        step[pin] = settle_time(t, current, SUPPLY_STEP, STOP - MARGIN, stepped, SETTLE)
        peak[pin] = np.max(np.abs(current[t >= SUPPLY_STEP] - enabled)) / enabled
        shift[pin] = abs(stepped - enabled) / enabled

    # en low, read as a mean over the end of its window because the pins drain slowly
    late = (t >= EN_HIGH - 5e-6) & (t <= EN_HIGH - MARGIN)
    found["off_current_max_na"] = max(abs(np.mean(wave[f"i(vam_{p})"][late])) for p in PINS) * 1e9
    found["off_supply_na"] = -np.mean(wave["i(vsup)"][late]) * 1e9
    found["latch_escape_us"] = settle_time(t, wave["v(xbias3.vbg)"], 0.0, EN_LOW - MARGIN,
                                           found["vbg_v"], SETTLE) * 1e6
    for name, values in (("startup_us", start), ("enable_us", enable), ("disable_us", disable),
                         ("step_settle_us", step)):
        found[name] = worst(values)[1] * 1e6
    found["step_peak_pct"] = worst(peak)[1] * 100
    found["step_shift_pct"] = worst(shift)[1] * 100
    found["run_s"] = seconds
    return found


def corner_runs(names):
    """Header and folder of each corner or crossing run by hand."""
    base = spice.ROOT / "build/work/bias/check"
    runs = []
    for name in names:
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        header = spice.corner_header(folder / "corner.hdr", CROSSINGS.get(name, [name])[0])
        if name in CROSSINGS:
            _, temp, vdd, vddl = CROSSINGS[name]
            text = re.sub(r"^\.temp .*$", f".temp {temp}", header.read_text(), flags=re.M)
            text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
            text = re.sub(r"^\.param vddl=.*$", f".param vddl={vddl}", text, flags=re.M)
            header.write_text(f"* {name}\n" + text)
        runs.append((name, str(header), folder))
    return runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=["typical", "slow", "fast", *CROSSINGS],
                        action="append")
    args = parser.parse_args()
    env = spice.corner()
    netlist = env["netlist"] or str(spice.ROOT / "analog/bias.sp")
    if env["header"]:
        runs = [(env["name"], env["header"], env["dir"])]
    else:
        runs = corner_runs(args.corner or ["typical", "slow", "fast"])

    try:
        for name, header, folder in runs:
            found = check_corner(header, netlist, folder)
            if len(runs) > 1:
                print(f"# {name}")
            for key, value in found.items():
                print(f"{key} = {value:.6g}")
    except (spice.SimulationError, WaveformError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
