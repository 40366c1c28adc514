# fieldclock

fieldclock is a 2.4 to 3.2 GHz quadrature clock PLL on IHP SG13G2, delivered as hard IP to the PHY
of a wide stacked-memory interface. A 100 MHz reference is multiplied by N = 4P + S (24 to 32). The
loop is a hybrid: a charge pump into a resistor shunted by a small MIM capacitor is the proportional
path, and a bang-bang sampler, a SystemVerilog accumulator and a segmented current DAC are the
integral path, so the loop filter holds no large capacitor. Both paths meet at `ctl`, which drives
the gates of thick-oxide pMOS triode loads in a four-stage npn13G2 CML ring. A 4-bit MIM bank on
every ring node sets the band, chosen by a binary band search at start-up, and four CML buffers give
eight phases 45 degrees apart.

```
 ref_clk ─► buffer ─┬─► pfd ──(up,dn swapped: ring gain < 0)──► charge_pump ──┐
                    │    │ dn                                                ▼
                    └─► bb_sampler ─► pll_ctrl ─► idac ──────────────────► ctl ─► loop_filter
                                        │ band[3:0]                          │
                                        └──────────────────────────► ring ◄──┘
                                                                      │ ph[3:0]
 div_clk ◄── counter ◄── cml_to_cmos ◄── prescaler ◄── ck[1] ◄── phase_buffer x4 ─► ck_p/ck_n[3:0]
          (to pfd and pll_ctrl)    mc ──►                ck[3] ─► dummy prescaler
```

| Block | File | Supply |
|---|---|---|
| CML ring, bank, fine loads | `analog/ring.sp` | vdda 1.8 V |
| phase buffer | `analog/phase_buffer.sp` | vdda |
| 4/5 prescaler | `analog/prescaler.sp` | vdda, vddd |
| CML to CMOS | `analog/cml_to_cmos.sp` | vdda, vddd |
| program and swallow counters | `analog/counter.sp` | vddd 1.2 V |
| PFD | `analog/pfd.sp` | vddl 1.2 V |
| charge pump with dump follower | `analog/charge_pump.sp` | vdda |
| bang-bang sampler | `analog/bb_sampler.sp` | vddl |
| current DAC | `analog/idac.sp` | vdda |
| loop filter | `analog/loop_filter.sp` | none |
| bandgap and references | `analog/bias.sp` | vdda |
| top level | `analog/pll_top.sp` | all |
| control logic | `logic/pll_ctrl.sv`, `logic/integral_path.sv` | vddd |

## Results

The table gives the figures of `signoff run signoff/pll.toml`, run whole by `.ci/run` in clean
clones on 2026-12-23, with the ring simulated from its extracted layout and every other block from
its schematic with estimated wire loads. The closed-loop and model rows come from the run of
a515a9c, whose settling run loads `ctl` with the ring's measured capacitance, and the block rows
from the run of c81cc52, whose cells a515a9c keeps (`doc/simulation_time.rst`). Rows that it did not print keep the
figures of the run of 9655bb4 and say so. The bias cell of commit efda399 holds `vbg` and `bt` at
`vss` while `en_bias` is low; the closed-loop, model-comparison, bias and logic rows marked efda399
come from `signoff sim signoff/pll.toml BENCH --corner CORNER` of that commit, one bench and corner
at a time, with the same extracted ring. Every row that fails
stands in `signoff/pending` with its reason. `signoff/ring.toml` judges the drawn ring alone
(`doc/datasheet.rst`, Ring layout).

| Row | Limit | typical | slow | fast |
|---|---|---|---|---|
| lowest ring frequency (band 15, `ctl` 0.85 V) | at most 2.4 GHz | 1.253 | 0.733 | 2.158 |
| highest ring frequency (band 0, `ctl` 0.25 V) | at least 3.2 GHz | 5.965 | 3.603 | 9.501 |
| smallest band overlap | at least 10 % | 48.7 | 47.0 | 50.8 |
| net pump charge a cycle at `ctl` 0.25 / 0.55 / 0.85 V | +/-1 fC | -0.36 / -0.29 / 0.04 | 0.61 / -0.25 / -0.01 | -0.37 / 0.03 / 0.35 |
| pump current, lowest and highest over `ctl` | 37.5 to 62.5 uA | 49.9, 51.6 | 42.4, 44.7 | 56.2, 58.1 |
| first pump cycle after `cp_en` rises | 95 to 105 % | 102.5 | 104.1 | 101.2 |
| quadrature spacing error, largest and smallest | +/-3 deg | 1.10, -1.30 | 1.62, -1.86 | 0.93, -0.91 |
| duty cycle, lowest and highest | 47 to 53 % | 49.9, 50.1 | 49.9, 50.1 | 50.0, 50.0 |
| quadrature spacing error under mismatch, worst 3 sigma of 30 samples | +/-3 deg | 6.47, -6.41 | | |
| duty cycle under mismatch, mean -/+ 3 sigma of 30 samples (run of 9655bb4) | 47 to 53 % | 47.5, 52.5 | | |
| closed loop on transistors locked (two-run form) | 1 | 1 | 1 | 1 |
| static phase error in steady lock at the PFD pins (settling run, efda399) | +/-20 ps | -5.04 | -2.94 | -2.45 |
| reference spur (settling run's `ctl` through the fitted law, efda399) | at most -35 dBc | -70.5 | -71.3 | -72.8 |
| power, buffers loaded (efda399) | at most 50 mW at typical | 41.3 | 26.5 | 63.6 |
| model against settling run, phase step (efda399) | at most 20 % | 8.9 | 3.7 | 3.4 |
| model against settling run, frequency step (efda399) | at most 20 % | 10.4 | 27.3 | 7.5 |
| model against settling run, first 100 cycles after close (efda399) | at most 20 % | 8.4 | 4.0 | 10.6 |
| lock time from half a band, model | at most 5 us | 1.62 | 1.74 | 1.04 |
| divider counts wrong to 5 GHz, every P and S | 0 | 0 | 0 | 0 |
| sampler offset under mismatch, mean -/+ 3 sigma of 30 samples | +/-20 ps | -24.4, 13.9 | -34.0, 23.1 | -15.1, 10.6 |
| bias start-up after a 5 us supply ramp, within 1 % (efda399) | at most 1 us | 0 | 0.68 | 0 |
| `vbg` back within 1 % after `en_bias` low for 0.1 to 20 us (efda399) | at most 2 us | 0.85 | 1.60 | 0.33 |
| every bias output current back within 1 %, same resets (efda399) | at most 2 us | 1.10 | 1.64 | 0.85 |
| bandgap voltage | 1.0 to 1.1 V | 1.046 | 1.050 | 1.043 |
| logic bench failures, cases, unknown outputs (efda399) | 0, at least 6, 0 | 0, 78, 0 | | |

The quadrature rows under mismatch miss because of the kit's HBT Vbe spread in the ring and
buffer pairs (`doc/mismatch.rst`), the sampler offset row because the PFD and sampler keep their
earlier input devices (`doc/failures.rst`), the model's frequency-step row at slow because one
bang-bang response against another turns on single decisions, which a 0.07 % change of the fitted
ring law moved from 12.0 to 27.3 % (`doc/datasheet.rst`, Closed loop), and the DAC's
carry row because the DAC still dumps into `vss` (a design that meets the row on its own bench
leaves the loop's transistor deck at fast without an operating point). The jitter row and the
logic flow rows have no bench in the sign-off yet.

## Use

A fresh machine needs the chip tool set (ngspice 45, Icarus Verilog, Yosys, Verilator, KLayout,
Magic and netgen), the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the machine
and judges every figure. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

Set up and run the main job, the typical lock run with its lock-transient plot
(`doc/plots/lock_typical.png`):

    make setup lock

The loop bench takes about 23 to 27 minutes a corner alone (`signoff sim`, typical and fast) and
28 to 34 in the clean-clone sign-off run of e3454c0, with up to six ngspice runs at once. The plot
shows the settling run and the transistor run side by side, with the loop's closing time marked.

Run the tests (unit tests, logic benches, and `signoff run` on every configuration in `signoff/`:
`signoff/pll.toml` for every block and the loop, `signoff/ring.toml` for the drawn ring's DRC, LVS
and range):

    make setup test

Other targets: `make layout` (the ring's GDS into `build/layout/`, which every sign-off and bench
target makes first), `make wiring` (the extracted wiring capacitance of each ring node), `make
layout-plot` (`doc/plots/ring_layout.png`), `make ring`, `make pump`, `make divider` (one block bench at `CORNER`, default
typical), `make tables` (gm/ID and delay tables of the kit's devices at typical, into
`build/tables/`), `make model-params` (the model's parameters of every corner with all 16 bands,
into `model/corners/`, which the logic's model testbench reads), `make phase-noise` (the random
jitter estimate at slow and its plot `doc/plots/phase_noise_slow.png`) and `make phases-budget`
(the phases bench at typical with mismatch on one group of devices at a time, about 95 minutes on
four cores, into `build/phases_budget/`).

## Documents

- `doc/datasheet.rst`: ports, operation and measured figures.
- `doc/design_review.rst`: the review of the plan, each finding with its fix and test.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/simulation_time.rst`: the two-run form of the loop bench and its time per step.
- `doc/self_heating.rst`: HBTs without their thermal node, and what that changes.
- `doc/model.rst`: the phase-domain model's equations, lock time, step responses and drift.
- `doc/jitter.rst`: the random jitter estimate from simulated sensitivities and device noise.
- `doc/mismatch.rst`: the quadrature and duty spread under mismatch by device group and pair size.
- `layout/ring.py`: the ring's layout script.
- `logic/registers.md`: the register map.
