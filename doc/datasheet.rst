fieldclock datasheet
====================

fieldclock multiplies a 100 MHz reference by N = 4P + S (24 to 32) and delivers 2.4 to 3.2 GHz in
100 MHz steps as eight CML phases 45 degrees apart. The ring is simulated from its extracted layout
(capacitance only) and every other block from its schematic with estimated wire loads. Each figure
names the run that made it, and figures from runs before the ring was drawn say so.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - 100 MHz reference, 1.2 V CMOS
   * - ``ck_p[3:0]``, ``ck_n[3:0]``
     - out
     - CML phases at 0, 45, 90 and 135 degrees and their complements, each pin for 50 fF
   * - ``band[3:0]``, ``therm[14:0]``, ``bin[5:0]``, ``p[3:0]``, ``s[1:0]``, ``cp_en``,
       ``en_bias``, ``en_ring``
     - in
     - from ``pll_ctrl``, 1.2 V CMOS
   * - ``div_clk``, ``bb``
     - out
     - divided clock and sampler decision, to ``pll_ctrl``
   * - ``vdda``, ``vddl``, ``vddd``, ``vss``
     - supply
     - 1.8 V CML and analog, 1.2 V PFD and sampler, 1.2 V counters and logic

The register map of ``pll_ctrl`` is in ``logic/registers.md``.

Operation
---------

After reset the sequencer enables the bias, waits 200 reference cycles, enables the ring and the
divider and searches the band from the MSB down with the DAC at mid-code. Band 0 is the fastest and
band 15 the slowest. A fifth window compares the chosen band with its slower neighbour. The loop then
closes at the acquisition gain of 4 LSB a cycle, and the integral path halves its gain at each
sampler sign reversal until it reaches 1/32 LSB a cycle. Hold freezes the accumulator in every mode.
The open-loop test bit drives the DAC from its register.

The oscillator's gain is negative: a higher ``ctl`` reduces the conductance of the pMOS fine loads
and slows the ring. ``pll_top`` therefore drives the pump's sinking side from the PFD's ``up``, and
a sampler decision of 1 (divided clock first) raises the DAC code.

Measured figures
----------------

Extracted ring, the ring bench of ``signoff/pll.toml`` at each corner in the clean-clone sign-off
run of commit 9655bb4, whose typical and slow figures are those of the run of cd381ff to the last
digit. The schematic column gives the run of acc8dd7 (one ``Nx=3`` device a side, 40 fF
fixed MIM and 25 fF wire estimates).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - schematic (acc8dd7), typical / slow / fast
   * - lowest frequency (band 15, ``ctl`` 0.85 V), GHz
     - 1.255
     - 0.734
     - 2.158
     - 1.218 / 0.722 / 2.069
   * - highest frequency (band 0, ``ctl`` 0.25 V), GHz
     - 5.965
     - 3.603
     - 9.501
     - 6.154 / 3.691 / 9.973
   * - smallest band overlap, % of the narrower band
     - 48.6
     - 46.9
     - 50.5
     - 41.3 / 40.6 / 43.2
   * - band and ``ctl`` for 3.2 GHz
     - 4, 0.638 V
     - 0, 0.548 V
     - 11, 0.552 V
     - 4 / 0 / 10
   * - oscillator gain near 3.2 GHz, MHz/V
     - -1587
     - -1423
     - -1634
     - -1674 / -1405 / -1728
   * - ring and buffer power, mW
     - 11.2 and 14.7
     - 7.2 and 9.4
     - 17.2 and 22.7
     - 11.2 and 14.7 / 7.2 and 9.4 / 17.2 and 22.7

The loop is designed from the measured gain. The proportional bandwidth Icp R Kvco / (2 pi N), with
50 uA into 12 kohm and N = 32, is 4.7, 4.2 and 4.9 MHz at typical, slow and fast from the loop
bench's own fit of the whole deck at its lock point (-1655, -1408 and -1626 MHz/V, run of cd381ff),
against 5.0, 4.2 and 5.2 MHz on the schematic. The extraction moved the gain towards the 4 MHz
design value, so the pump current and the filter resistor are unchanged.

The following paragraphs are from runs on the schematic before the ring was drawn.

At slow process and -40 C the ring spans 1.183 to 5.985 GHz with an 18.6 % overlap, and at fast
process, 125 C and 1.71 V it spans 1.204 to 5.590 GHz, from the same bench with ``--at``.

The phase buffers sit at a common mode of ``vdda`` - 0.2 V with 0.41 V single-ended swing and a
20 to 80 % differential rise of 34 ps at typical and 3.2 GHz.

The ring bench loads ``ck[1]`` with the prescaler and its converter and ``ck[3]`` with the dummy
prescaler, as ``pll_top`` does. The modulus input is held low by a kit buffer, and ``ck_p1`` and
``ck_p3`` are pulled down until the start-up kick so that the prescaler latches find their
operating point. Against the 15 fF capacitors that stood in for these loads before, the range
figures moved by less than 0.1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 15 fF
     - slow, prescalers
     - fast, 15 fF
     - fast, prescalers
   * - lowest frequency, GHz
     - 0.7221
     - 0.7221
     - 2.0714
     - 2.0712
   * - highest frequency, GHz
     - 3.6866
     - 3.6839
     - 9.9838
     - 9.9762
   * - smallest band overlap, %
     - 40.61
     - 40.60
     - 43.36
     - 43.35

The 15 fF columns are from commit acc8dd7 and the prescaler columns from commit c21d00e, each
``signoff sim signoff/pll.toml ring --corner fast`` or ``--corner slow`` (schematic with
estimated wire loads). Typical was not rerun with the prescaler loads.

Voltage stress in the ring
--------------------------

Every sg13_lv device in the ring must stay within the kit's thin-oxide limit of 1.65 V, which the
SG13G2 Process Specification gives for NMOS and PMOS (sections 2.1 and 2.2, process control
parameters). The kit's lv MOS model parameters are stated up to 1.5 V drain to source, which
every device here also meets. The ring bench takes the largest absolute drain-gate, gate-source
and drain-source voltage of each device over the whole transient of every band and ``ctl`` point
it runs, and reports the largest as ``lv_stress_max_v``. The device list is read from the ring
netlist in use, so an extracted ring is measured the same way as long as its inner nets keep the
schematic's names.

The off bank switches carry the largest stress. Their pull-ups hold the switch drains at
``vddl``, and the node swing couples onto them through the MIM, so the drain sits up to 0.14 V
above ``vddl`` at fast. The figures below are from commit c21d00e,
``signoff sim signoff/pll.toml ring --corner fast``, on the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Device group
     - Vdg, V
     - Vgs, V
     - Vds, V
     - Rating, V
   * - bank switches (``xms*``)
     - 1.399
     - 1.260
     - 1.399
     - 1.65
   * - bank pull-ups (``xmu*``)
     - 1.399
     - 1.262
     - 1.289
     - 1.65
   * - bank drivers (``xmdrv*``)
     - 1.262
     - 1.260
     - 1.262
     - 1.65
   * - enable inverter (``xmen_n``, ``xmen_p``)
     - 1.260
     - 1.260
     - 1.260
     - 1.65
   * - tail gate switches (``xmpass_n``, ``xmpass_p``, ``xmoff``)
     - 0.643
     - 0.643
     - 0.643
     - 1.65
   * - tail reference (``xmref``)
     - 0.000
     - 0.642
     - 0.642
     - 1.65
   * - tails (``xmt*``)
     - 0.314
     - 0.643
     - 0.956
     - 1.65

At slow the largest figure is 1.285 V (``vddl`` 1.14 V). On the extracted ring the largest figure is
1.395 V at fast, 1.341 V at typical and 1.281 V at slow (sign-off run of 9655bb4), on a bank pull-up at typical and a bank switch at slow. The row
``ring_lv_stress`` holds ``lv_stress_max_v`` to 1.65 V at fast. The bench holds ``en`` high and
takes a fresh operating point at every point, so band changes and the enable edge are not covered.

Ring layout
-----------

The ring is the one drawn block. ``layout/ring.py`` places the kit's own cells (``npn13G2`` from the
kit's cell library, and the ``rsil``, ``cap_cmim``, ``sg13_lv_nmos``, ``sg13_lv_pmos`` and
``sg13_hv_pmos`` PCells with their taps) and draws every wire as an explicit shape. ``make layout``
writes ``build/layout/ring.gds``, and ``make layout-plot`` draws ``doc/plots/ring_layout.png``.

.. image:: plots/ring_layout.png
   :width: 240

The cell is 105.0 by 238.5 um (25,045 um\ :sup:`2`). The four stages sit in a 2 by 2 ring, stages 0
and 1 below and stages 3 and 2 above, with the node loads (rsil, fine load, fixed MIM and bank)
outside the pairs. Each side of a pair is four ``Nx=1`` units in ABBA order. The vertical links run
on Metal4 and the four horizontal links on Metal5 are each 46 um long, so both polarities of the
crossed feedback see the same wiring. The tail mirror sits in two rows between the stages, ordered
so that each tail's centroid lies near the middle. The supplies, bias and bank lines come up the
left edge, and each phase leaves on Metal5 at the right edge.

The extraction (capacitance only, Magic through ``signoff extract signoff/ring.toml ring``) gives
the wiring capacitance of each ring node below, from ``make wiring`` at commit a5cf71b. It replaces
the 25 fF estimate of the schematic. The three p nodes of stages 0 to 2 carry about 5 fF less than
the rest, partly because each n output runs 22 um further to the edge.

.. list-table::
   :header-rows: 1

   * - Node
     - to ``vss``, fF
     - to other nets, fF
     - total, fF
   * - ``ph_p0`` / ``ph_n0``
     - 13.8 / 15.8
     - 19.0 / 22.0
     - 32.8 / 37.7
   * - ``ph_p1`` / ``ph_n1``
     - 13.6 / 15.2
     - 18.3 / 22.5
     - 31.9 / 37.6
   * - ``ph_p2`` / ``ph_n2``
     - 13.4 / 16.0
     - 19.2 / 21.7
     - 32.7 / 37.7
   * - ``ph_p3`` / ``ph_n3``
     - 14.8 / 16.7
     - 22.9 / 21.9
     - 37.7 / 38.6

The fixed MIM on each node went from 40 to 20 fF and the bank grew by 6.5 % to hold both ring
margins on the extracted ring. The table gives the ends of the range from the range bench of
``signoff/ring.toml`` (band 15 at ``ctl`` 0.85 V, band 0 at 0.25 V), on the extracted ring in
``signoff run signoff/ring.toml`` at commit ad86773 and on the bare schematic of the same devices
(``signoff sim ... --schematic`` at commit 93eac3d), with the phase buffers, prescalers and bias as
schematic loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - extracted, GHz
     - bare schematic, GHz
     - extracted / bare at the top
   * - typical
     - 1.255 to 5.965
     - 1.244 to 8.057
     - 0.74
   * - slow
     - 0.734 to 3.603
     - 0.735 to 4.776
     - 0.75
   * - fast
     - 2.158 to 9.501
     - 2.122 to 13.133
     - 0.72

The bottom of the range, where the bank dominates each node, moves by less than 2 % with the
extraction, and the top by a quarter. ``signoff run signoff/ring.toml`` at ad86773 ended in SIGNOFF
PASS: zero errors in the kit's KLayout deck, an LVS match against ``analog/ring.sp`` (Magic and
netgen), the range rows at every corner on the extracted ring, and the uncrossed-feedback layout
fault caught by LVS. Antenna and density
rules are not run on this cell.

Phase spacing and duty cycle
----------------------------

On the extracted ring (sign-off run of cd381ff) the nominal spacing error is 1.10 and -1.30
degrees at typical, 1.62 and -1.86 at slow and 0.93 and -0.91 at fast, and the duty cycle stays
within 49.9 to 50.1 %. Against the schematic's 0.02 to 0.15 degrees, this is the wiring's own
imbalance: ``ph_p0``, ``ph_p1`` and ``ph_p2`` carry about 5 fF less than the other five nodes
(Ring layout). Under mismatch, 30 samples at typical give 3.16 and -3.21 degrees mean with 1.10
and 1.07 degrees sigma, and the duty cycle 47.5 and 52.5 % at 3 sigma (``doc/mismatch.rst``). The
rest of this section is from the schematic before the ring was drawn.

The phases bench runs the ring, the bias, the four buffers with their 50 fF pins, the prescaler
and its converter on ``ck[1]`` and the dummy prescaler on ``ck[3]`` at the 3.2 GHz setting that
it finds at the corner. The quadrature spacing is the time from each of the eight phases to the
one 90 degrees later, less 90 degrees, and the duty cycle is the high time of each pin against its
complement, both averaged over 12 cycles at 140 steps a cycle. The nominal figures are from
``signoff sim signoff/pll.toml phases`` at each corner (schematic with estimated wire loads). The
mismatch figures are from the same deck run with the kit's mismatch sections, seeds 1 to 30 at
typical and 1 to 15 at slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - quadrature spacing error, largest and smallest, deg
     - 0.055, -0.055
     - 0.142, -0.147
     - 0.022, -0.022
   * - duty cycle, lowest and highest, %
     - 49.999, 50.001
     - 49.995, 50.005
     - 50.000, 50.000
   * - under mismatch, largest spacing error, mean and sigma, deg
     - 3.61, 1.32
     - 4.05, 1.05
     - 3.21, 0.81
   * - under mismatch, lowest duty cycle, mean and sigma, %
     - 48.51, 0.56
     - 48.28, 0.50
     - 48.67, 0.40

The prescaler loads delay ``ck[1]`` and ``ck[3]`` by about 1 degree against ``ck[0]`` and
``ck[2]``, which leaves the quadrature spacing within 0.15 degrees because both quadrature sets are
loaded alike. Under mismatch the spacing rows are not met at any corner, and the duty rows are not
met at typical and slow. The spread comes from the kit's HBT mismatch, which gives every device its
own emitter-area spread whatever its size, and the ring and buffer pairs add about equally. At
slow, 2 of 15 samples found no operating point.

Bang-bang sampler
-----------------

The sampler bench drives the PFD and the sampler as ``pll_top`` does. The reference buffer
(``sg13g2_buf_2``) carries the PFD and the sampler, and a ``sg13g2_buf_2`` like the counter's output
carries the PFD and the ``div_clk`` buffer. Both buffers are fed through 100 ohm, the pump is the
PFD's load and ``bb`` sits on its kit buffer. In a single transient the bench moves the
divided-clock edge from cycle to cycle onto the decision point, separately after a 1 and after a 0,
and reports the mean of the two thresholds. The offset is the divided-clock edge minus the
reference edge at the PFD's ``ref`` and ``div`` pins, both rising through half of ``vddl``, so a
positive offset means the loop locks with the divided clock late. Nominal figures are from
``signoff sim signoff/pll.toml sampler --samples 0`` at each corner on commit 31a0a93, and the
mismatch figures from seeds 1 to 30 of the same deck in the clean-clone sign-off run of c81cc52
(schematic with estimated wire loads), whose search keeps its brackets in the skew measured at the
pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - nominal offset, ps
     - -4.05
     - -3.56
     - -1.62
   * - offset under mismatch, mean -/+ 3 sigma of 30 seeds, ps
     - -24.4, +13.9
     - -34.0, +23.1
     - -15.1, +10.6
   * - reference edge to ``bb``, clear decision, ps
     - 758
     - 1084
     - 512

The threshold after a 1 lies 1 to 2 ps above the threshold after a 0. Near the decision point
``bb`` can take up to 2.1 ns to settle at slow, and ``pll_ctrl`` reads it at the next reference
edge. A budget of 1-sigma shifts of each device's threshold, mobility, width and length in a
one-edge testbench, which reproduces the 30 mismatch samples within 0.5 ps, puts most of the
spread on the 0.6/0.4 um input inverters of the PFD's divider input and the sampler's reference
input (2.7 ps sigma each), on the PFD's fd inverter (2.3 ps) and on the minimum-length pMOS that
raise the divider path's flop output and ``dn`` (1.4 to 2.3 ps), where the kit's absolute 2 nm
length spread dominates. Sized for matching from that budget, with those devices 2 to 4 times wider
and the rising-edge pMOS 0.2 um long in the PFD, the replica and the sampler's first stages, the row
read -11.9/+11.5 ps at typical, -17.3/+15.8 ps at slow and -5.7/+10.9 ps at fast (30 seeds each).
With that sampler the loop bench's fit run found no operating point for the loop half at fast, so
the cell keeps its earlier sizes and the row stays open (``doc/failures.rst``).

Divider
-------

Schematic with estimated wire loads, ``signoff sim signoff/pll.toml divider`` at each corner. The
bench drives the prescaler like the ``ck[1]`` buffer, through 300 ohm, and runs every P and S at
2.4, 3.2, 4.0, 4.7 and 5.0 GHz. A divided period is right when it lies within 0.25 input cycles of
4P + S.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - wrong cases up to 4.7 GHz, of 12
     - 0
     - 0
     - 0
   * - highest input frequency with every case right, GHz
     - 5.0
     - 5.0
     - 5.0
   * - prescaler, converter and counter power at 3.2 GHz, mW
     - 7.27
     - 4.62
     - 11.28
   * - prescaler input capacitance, fF
     - 6.5
     - 7.3
     - 6.0

Outside CI the same bench counted every case right to 5 GHz at slow process, 1.71 V and -40 C, and
at fast process, 1.71 V and 125 C.

Closed loop
-----------

The loop bench closes the PLL at N = 32 in the two-run form of ``doc/simulation_time.rst``. The
settling run starts from the band and DAC code that the ring fit predicts, with ``ctl`` preset and a
200 ps phase error. Its static phase is the mean error over the 32 cycles before the model's step
run, which starts 144 cycles after close, and the bench checks that the integral path sits at its
tracking gear there. The reference spur is taken from the settling run's ``ctl`` through the fitted
oscillator law, over whole reference periods from the edge where the error's 16-cycle mean has
come within 2 ps of the static phase to the phase step, at least 16 periods. The transistor run
starts from the settling run's whole integral state, ``ctl`` and phase error at its 90th cycle
after close and runs ten closed cycles. It shows the count of 32 ring cycles in every divided
period and the correction's sign, which is the slope of the ``ctl`` steps across its first eight
pump pulses against their phase errors. Its ring spectrum gives a cross-check of the spur, and its
supplies give the power (schematic with estimated wire loads).

The figures below come from the loop bench in the clean-clone sign-off run of commit 9655bb4
(``.ci/run``), extracted ring and schematic other blocks. At fast the whole deck's operating point
fails, so the fit and transistor runs start from the operating points of the deck's two halves
(``doc/failures.rst``). The run of cd381ff, before the DAC's reference cascode had its own rail, is
in brackets where it differs.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - band
     - 4
     - 0
     - 11
   * - settling run: settled after, us
     - 0.36 (0.37)
     - 0.41 (0.43)
     - 0.37
   * - static phase, settling run over 32 cycles at the tracking gear, ps
     - -1.05 (-0.71)
     - 0.08 (0.03)
     - 0.90 (1.06)
   * - reference spur, settling run's ``ctl`` through the fitted law, dBc (periods)
     - -66.9 (103)
     - -65.0 (71), (not measured)
     - -72.7 (94)
   * - transistor run: start gear and start error, ps
     - 7, -0.4
     - 6, -1.0
     - 7, 0.6
   * - transistor run: ring cycles in every divided period
     - 31.9994 to 32.0010
     - 31.9993 to 32.0031
     - 31.9995 to 32.0006
   * - transistor run: slope of the first eight ``ctl`` steps against the error, mV/ps
     - -0.097
     - -0.061
     - -0.105
   * - transistor run: first, last and mean phase error, ps
     - -3.5, 3.9, -0.1
     - 1.1, 10.4, 4.6
     - -4.2, 1.2, -1.5
   * - transistor run: ring spectrum spur over 10 periods, dBc
     - -55.6
     - -58.1
     - -56.6
   * - power of all supplies, buffers loaded, mW
     - 41.3
     - 26.5
     - 63.5
   * - model against settling run, phase step and frequency step, %
     - 8.5, 23.3 (15.5, 31.7)
     - 6.8, 17.7 (5.2, 51.2)
     - 4.1, 10.0 (3.8, 10.1)
   * - peak response of the settling run and of the model, phase step, ps
     - 57.4, 58.1
     - 59.9, 59.7
     - 59.6, 60.3
   * - peak response of the settling run and of the model, frequency step, ps
     - 24.4, 22.0
     - 27.0, 25.5
     - 23.3, 21.8

In the run of cd381ff the spur at slow was not measured, because the settling run's 16-cycle mean
error never stayed within 2 ps of its static phase before the step: the DAC lost charge at each
carry of its first-order modulator, and the integral gain changed sign there (``doc/failures.rst``).
The rest of this section describes the schematic run of e5b3d71, whose figures were 7.0, 7.2 and
8.0 % on the phase step and 19.5, 10.4 and 50.9 % on the frequency step.

The reference spur row is taken from ``ctl`` through the fitted law, which leaves out what moves
the ring other than ``ctl``. The ring's own spectrum in the transistor run reads 13 to 20 dB higher,
over 10 periods right after close. Both are well under the -35 dBc limit. At slow the transistor
run's error settles near 11 ps, the fitted law's frequency error held by the proportional path, and
its static phase is therefore taken from the settling run. The step run takes a 60 ps phase step and
a frequency step of 8e-4 from 144 cycles after close. The model starts it from the settling run's
state at its first edge and runs on the settling run's fitted law (``doc/model.rst``). The
phase-step row is met at every corner with 12 points of margin. The frequency-step row is met at
typical and slow and missed at fast, where the model's response peaks 6 ps below the settling
run's. Small changes of the model's parameters move that comparison by 10 to 30 points, because
the bang-bang loop's response after the step depends on each decision.

With the bias cell of efda399 the loop bench's decks take their operating point with the cell held
at its own op (``doc/failures.rst``, Bias). ``signoff sim signoff/pll.toml loop --corner CORNER``
of that commit read a static phase of -5.04, -2.94 and -2.45 ps, a spur of -70.5, -71.3 and
-72.8 dBc, 41.3, 26.5 and 63.6 mW, and 8.9, 3.7 and 3.4 % on the phase step, 10.4, 27.3 and 7.5 %
on the frequency step and 8.4, 4.0 and 10.6 % over the first 100 cycles after close at typical,
slow and fast (schematic around the extracted ring). At slow the fit run's law moved by at most
0.07 % in frequency from ``ctl`` 0.50 to 0.60 V against the fit of b07b1d5, and the frequency step
went from 12.0 % (clean-clone run of a515a9c) to 27.3 %, over the row's 20 %.

The bias cell starts from a supply ramp. In the ``bias`` testbench ``vdda``, ``vddl`` and
``en_bias`` rise together from 0 over 5 us with every output pin on a diode load like its block's.
``vbg`` is within 1 % of its final value by the ramp's end at typical and fast, and 0.68 us after it
at slow, against the ``bias_startup`` row's 1 us, half the sequencer's 200-cycle wait. ``vbg`` is
1.046, 1.050 and 1.043 V at typical, slow and fast (schematic, ``signoff sim signoff/pll.toml bias
--corner CORNER`` at commit efda399; 0.71 us at slow in the sign-off run of e5b3d71, before
``xmk5`` and ``xmk6``).

While ``en_bias`` is low, ``xmk5`` and ``xmk6`` hold the core's inputs ``vbg`` and ``bt`` at
``vss``, so every enable starts the core from zero through the start-up pull, as a supply ramp
does. A reset of ``pll_ctrl`` with the supplies up therefore ends with the same start whatever its
length. In the ``bias`` testbench ``en_bias`` falls 5 us after the ramp and rises again after 0.1,
0.3, 1, 3 and 20 us. The table gives the longest time over those five from the rise of
``en_bias`` until ``vbg``, and until every output current, stays within 1 % of its value before
the reset (schematic, ``signoff sim signoff/pll.toml bias --corner CORNER`` at commit efda399,
whose cell this revision keeps). The sequencer
enables the ring 2 us after ``en_bias``, which the rows ``bias_reset_return`` and
``bias_reset_currents`` hold.

.. list-table::
   :header-rows: 1

   * - Return after ``en_bias`` rises, us
     - typical
     - slow
     - fast
   * - ``vbg`` within 1 %
     - 0.85
     - 1.60
     - 0.33
   * - every output current within 1 %
     - 1.10
     - 1.64
     - 0.85

In a copy of the reset deck run by hand with lows of 10 to 200 ns, pulses of ``en_bias`` shorter
than about 50 ns at fast and 100 ns at slow ended before the level shifter's weak pull-up had
raised ``x``, and the cell stayed up through them. Every longer low returned within the times
above.

Outside CI the same bench ran by hand at the crossings, with the fast or slow header's temperature,
supplies or resistor, capacitor and HBT corners changed. The longest returns of ``vbg`` and of every
output current were 0.82 and 1.72 us at slow process, -40 C and 1.71 V, 0.95 and 0.98 us at fast
process, 125 C and 1.71 V, 1.23 and 1.27 us at slow process with fast passives and HBTs at 125 C,
0.65 and 1.27 us at slow process with fast passives and HBTs at -40 C, 0.47 and 1.17 us at fast
process with slow passives and HBTs at -40 C and 1.89 V, and 1.26 and 1.30 us at fast process with
slow passives and HBTs at 125 C and 1.71 V (schematic).

Static phase error
------------------

The static phase is the divided-clock edge minus the reference edge at the PFD's ``ref`` and
``div`` pins, each taken where it rises through half of ``vddl``. The sampler bench and the loop
bench's settling run both read it there, and both load those pins as ``pll_top`` does: ``ref`` with
the PFD and the sampler behind the reference buffer, and ``div`` with the PFD and the ``div_clk``
buffer behind a ``sg13g2_buf_2`` like the counter's output. The integral path holds the loop where
the sampler's decisions balance, so the settling run's static phase is the sampler's decision point
plus the mean that the bang-bang limit cycle adds to it. The model bench's fine sampler run reads
the same pins with the same loads (``doc/model.rst``).

The static phase goal adds the magnitude of the loop's static phase at its worst corner to the
magnitude of the sampler row, the worse of the mean plus and minus 3 sigma of 30 mismatch samples.
The nominal decision point is part of both figures, so the goal counts it twice and lies above the
static phase of the worst sample by about its magnitude.

.. list-table::
   :header-rows: 1

   * - Figure, typical corner
     - ps
   * - sampler bench, nominal offset
     - -4.05
   * - sampler bench without the ``div_clk`` buffer on ``div``
     - -0.20
   * - settling run, static phase over 32 cycles at the tracking gear
     - -5.17
   * - settling run without the ``div_clk`` buffer on ``div``
     - -0.78

The sampler figures are from ``signoff sim signoff/pll.toml sampler --corner typical`` on commit
31a0a93 and the same deck with the buffer removed (schematic with estimated wire loads). The
settling runs were made by hand from the loop bench's own band search, DAC law, whole-deck fit and
settling run, with one fit for both decks, on the deck of 31a0a93 and on that of 12d3073 (extracted
ring, schematic other blocks). They give the limit cycle's share as -1.1 and -0.6 ps. The
transistor run and the model comparison were not run with them, and slow and fast were not rerun.
The closed-loop table above predates the buffer, and the same hand run without it read -0.78 ps
where the sign-off run of 9655bb4 read -1.05 ps.

Phase-domain model, lock time and drift
---------------------------------------

The phase-domain model (``doc/model.rst``) takes its parameters from block runs at each corner,
made by the ``model`` bench on the schematic with estimated wire loads. The band nearest 3.2 GHz at
``ctl`` = 0.55 V is found by bisection. Its law comes from ``ctl`` = 0.40, 0.55 and 0.70 V, and its
drift from the same setting 10 K warmer. Pump currents, reset pulse and PFD delay are read from
lock-like and 2 ns one-sided pulses with ``ctl`` held at the lock level. The sampler's decision
point and memory, the pump overrun and the net charge per cycle at zero skew on the PFD pins come
from a fine sweep of the divided edge about the decision point with nominal devices, run beside
the pump run. The DAC law comes from the operating points at codes 256
and 768. R, C and the other ``ctl`` capacitance come from AC runs from 1 to 50 MHz with ``ctl`` held, one of
the loop side and one of the ring's loads, whose admittances add, and the divider delay from ``ck[1]`` to the divided edge at 3.2 GHz.

The figures below are from ``python3 -m model model/corners/CORNER.json``, whose parameters
``make model-params`` measured at each corner. The loop is locked once the divided edge stays
within 10 ps of the sampler's decision point, and the lock time is the worst of 36 start phases and
both signs of half a band of frequency error. The drift is the temperature ramp after lock, at 1 mK
a cycle, at which the DAC reaches a rail or the phase error leaves that bound.

.. list-table::
   :header-rows: 1

   * - Model run
     - typical
     - slow
   * - lock band, code and ``ctl``
     - 4, 509, 0.551 V
     - 0, 573, 0.580 V
   * - half a band, %
     - 6.5
     - 7.0
   * - lock time, worst of 72 starts, us
     - 1.72
     - 2.04
   * - limit cycle in tracking, rms, ps
     - 0.90
     - 0.85
   * - heating and cooling tolerated after lock, K
     - 49.1, 64.6
     - 58.1, 49.7

These model runs predate the pump overrun and sampler memory and have no fast column. The model
bench in the sign-off run of commit b01cbe7, with both measured, gave a lock time (worst of 72
starts, every start locked) of 1.53 us at typical, 1.93 us at slow and 1.07 us at fast.

Charge pump
-----------

While ``cp_en`` is low the pump keeps its bias, its cascode gates and the dump follower running.
Switches below the output cascodes send the source and sink currents through a second pair of
cascodes into the dump node, so ``ctl`` receives only the charge that the steering switches couple
in. When ``cp_en`` rises, both currents return to the steering pairs within about 1 ns, and the first
reference cycle carries its full charge. The pump bench raises ``cp_en`` 1.5 ns after a reference
edge and compares the first cycle, at 0.5 ns of phase error and ``ctl`` 0.25 V, with the same cycle
after three lock-like cycles. The figures come from ``signoff sim signoff/pll.toml pump`` on the
schematic, with the bias cell and the PFD as transistors.

.. list-table::
   :header-rows: 1

   * - Pump bench, schematic
     - typical
     - slow
     - fast
   * - net charge per cycle at ``ctl`` 0.25 / 0.55 / 0.85 V, fC
     - -0.36 / -0.29 / 0.04
     - 0.61 / -0.25 / -0.01
     - -0.37 / 0.03 / 0.35
   * - source / sink current at ``ctl`` 0.55 V, uA
     - 50.1 / 51.6
     - 44.3 / 44.7
     - 56.3 / 58.1
   * - lowest / highest current at the three ``ctl`` levels, uA (37.5 to 62.5)
     - 49.9 / 51.6
     - 42.4 / 44.7
     - 56.2 / 58.1
   * - first cycle after ``cp_en`` rises, source / sink, %
     - 102.5 / 98.3
     - 104.1 / 96.2
     - 101.2 / 99.3
   * - charge into ``ctl`` per cycle, disabled, PFD running, fC
     - -0.36
     - 0.30
     - -0.46
   * - pump supply at ``ctl`` 0.55 V, enabled / disabled, uW
     - 194 / 188
     - 163 / 150
     - 230 / 227

The proportional bandwidth is 4 MHz at 50 uA, and the current rows hold the pump within a quarter of
that either way at every corner. With the PFD idle, the disabled pump leaks well under 1 nA into ``ctl``, and the simulated figures
lie at the simulator's 1 pA tolerance. The disabled pump draws its full supply current. The loop
bench still holds ``cp_en`` high from the operating point.

Random jitter
-------------

Random jitter from 10 kHz to 50 MHz is an estimate from the schematic and the phase-domain model,
not a simulation of the running loop (``doc/jitter.rst``). With the default loop parameters it is
6.8 ps rms at slow, against the limit of 8 ps, and 5.9 ps at typical, from
``python3 benches/jitter.py CORNER build/jitter/CORNER``. The largest term is low-frequency noise of
the bias cell, which reaches ``ctl`` through the DAC's full-scale current and the ring through its
tail mirror. The reference buffer, PFD and divider are carried as a 1 ps allowance.



Control logic
-------------

The control logic is checked by two Icarus testbenches and by a cocotb testbench that closes the
logic's loops around the phase-domain model (``logic/tb/test_pll_ctrl_model.py``). In the cocotb
testbench ``pll_ctrl`` is the top level. At each reference edge the band, DAC code, ``cp_en``,
``en_ring`` and divider setting are read and the model's loop is advanced by one period. The model's
divided edges drive ``div_clk``, and its sampler decision reaches ``bb`` 50 ps after the next
reference edge, so the logic takes it one edge later, as it does from the transistor sampler.
Register accesses change on the falling reference edge. The ring law comes from the band table
stated in the testbench for each corner. The cases are start-up at N = 24 to 32 at every corner,
calibration failure with a ring too slow and too fast, a 1 us reference gap with and without the
relock bit, hold against a 0.5 % ring step, bypass with hold and open loop, the registers, and band 8
just below 3.2 GHz on a fast part.

In ``signoff sim signoff/pll.toml logic`` every one of the 35 cocotb cases passed, with the 241 and
175 checks of the Icarus testbenches. Every start-up case locked 70 to 71 cycles after the loop
closed, with the phase error within 3.6 ps. Leaving hold restarts the integral path's gear, because
a ring that drifted by more than about 8 LSB while held would otherwise set ``lost``.
