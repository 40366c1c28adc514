#!/usr/bin/env python3
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fieldclock import spice  # noqa: E402
from fieldclock.bias import PINS, loads, ramp_settling, worst  # noqa: E402
from fieldclock.waves import WaveformError  # noqa: E402

RAMP = 5e-6
STOP = 10e-6
BAND = 0.01


def deck(corner):
    vdd, vddl = corner["vdd"], corner["vddl"]
    meters = " ".join(f"i(vam_{pin})" for pin in PINS)
    return f"""* bias start-up from a supply ramp
.include {Path(corner['header']).resolve()}
.include {Path(corner['netlist']).resolve()}
.include {spice.STDCELLS}

.options method=trap
vsup vdda 0 pwl(0 0 {RAMP} {vdd})
vlogic vddl 0 pwl(0 0 {RAMP} {vddl})
ven enin 0 pwl(0 0 {RAMP} {vddl})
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


def main():
    corner = spice.corner()
    if not corner["header"] or not corner["netlist"]:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    begin = time.time()
    spice.run(deck(corner), corner["dir"], "startup")
    wave = spice.read_raw(Path(corner["dir"]) / "startup.raw")
    t = wave["time"]

    settle, vbg = ramp_settling(t, wave["v(xbias.vbg)"], RAMP, BAND)
    pins = {pin: ramp_settling(t, wave[f"i(vam_{pin})"], RAMP, BAND) for pin in PINS}
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"vbg_v = {vbg:.5f}")
    print(f"current_settle_us = {worst({p: s for p, (s, _) in pins.items()})[1] * 1e6:.4f}")
    print(f"ring_ua = {pins['ib_ring0'][1] * 1e6:.3f}")
    print(f"pump_ua = {pins['ib_cp'][1] * 1e6:.3f}", flush=True)
    print(f"bias bench: {time.time() - begin:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, OSError, KeyError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
