Random jitter estimate
======================

The random jitter figure is an estimate from the schematic and the phase-domain model. ngspice
has no periodic noise analysis and its devices are silent in transient, so no run of the loop
shows random jitter. Three decks instead measure the ring's sensitivity to charge and the noise
densities of its sources at the corner's 3.2 GHz setting, and ``model/jitter.py`` carries them
through the loop and integrates the result from 10 kHz to 50 MHz. The jitter of a noiseless
transient run is never reported as random jitter.

Measurements
------------

``measure_noise(corner, folder)`` in ``benches/jitter.py`` runs the three decks at one corner and
returns the densities in the form that ``jitter_rms_ps(params, noise)`` reads. It first finds the
3.2 GHz setting on the ring bench's deck, by bisection over the bands at ``ctl`` = 0.55 V and a
secant step on ``ctl``, unless the caller passes the band and ``ctl``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Result
   * - ``benches/jitter_isf.sp``
     - ring, bias and the four phase buffers with their pin loads, ``ctl`` through the filter
       resistor's value
     - phase step per kicked charge at 24 phases of the cycle
   * - ``benches/jitter_node.sp``
     - the same, with ``ctl`` from a source and stage 0's inputs held at 12 bias points of the
       cycle
     - noise current density at ``ph_p0`` at each bias point, 1 kHz to 20 GHz
   * - ``benches/jitter_ctl.sp``
     - loop filter, DAC at the lock code, pump enabled with its inputs at the PFD's idle levels,
       bias, and the ring biased as the load on ``ctl``
     - noise voltage density on ``ctl``, 1 kHz to 1 GHz, with the share of each block

The ISF deck drives 3 fC triangular current pulses of 6 ps base into ``ph_p0``. A pulse comes
every 5 1/24 cycles, so the 24 kicks walk once through the cycle in one transient of 132 cycles at
100 steps a cycle. Every crossing of ``ph_p0 - ph_n0`` outside 1.5 cycles after a kick is fitted
with one period, a slow drift of the period, a falling-edge offset and one time offset between
each pair of kicks. The change of offset at a kick gives its phase step, and the kick's time after
the last rising crossing gives its phase. The kick is an ideal current source because a kit
inverter through a capacitor spreads its charge over about a tenth of the cycle. The same deck at
200 steps a cycle with 32 kicks 6 cycles apart gave the same ISF at slow, within 1 % in its rms
and within 2 % of its peak at any phase.

The node deck takes stage 0's input voltages at the 12 bias points from a clean cycle of the ISF
run and holds ``ph_p3`` and ``ph_n3`` there. ``.noise`` is referred to a zero-current source on
``ph_p0``, so its input-referred density is the noise current at that node. ``ctl`` comes from
an ideal source here, because its own noise is taken on the ``ctl`` deck.

The ``ctl`` deck runs three times. The first run sets the DAC code from the DAC law of two
operating points. The second adds the pump (``benches/jitter_ctl_pump.inc``), starts from the
first run's node voltages and settles for 2 us. The third turns the ring on, takes the settled
voltages as ``.nodeset`` and runs ``.noise`` with the default solver. Three parts of that deck
differ from the loop, each because its operating point was not found otherwise. The ring is off
in the first two runs. Kit buffers hold the pump's steering inputs at the PFD's idle levels in
place of the PFD, whose dynamic flops have no unique DC state. The pump enters only once the DAC
holds ``ctl``. At typical the ``ctl`` density was the same with the PFD in place, in an earlier
run that converged.

Combination
-----------

Per node, the ISF samples :math:`h(x) = \Delta\phi / \Delta q = \Gamma(x) / q_{max}` are fitted
with a dc term and four harmonics. The white density :math:`\overline{i_w^2}` is the node density
at the oscillation frequency, and the excess over it at low frequency is
:math:`\overline{i_e^2}(f)`. With :math:`x_k` the bias points and :math:`N = 8` nodes, the ring's
free-running phase noise is

.. math::

   \mathcal{L}_{ring}(f) = \frac{N \,\overline{h^2(x_k)\, i_w^2(x_k)}
   + \left(N\, \overline{h(x_k)\, i_e(x_k, f)}\right)^2}{8 \pi^2 f^2}

The white part adds in power over the nodes, as in the per-node form
:math:`\Gamma_{rms}^2 \overline{i_n^2} / (8 \pi^2 q_{max}^2 f^2)`, with the cyclostationary
weighting of the bias points. The excess flows only while the node's side of the pair conducts,
so it is noise of the tail current from the tail mirror and the bias cell, which all four tails
share. It therefore adds in amplitude over the nodes through the dc part of the weighted ISF.

At offsets far below the oscillation, tail noise acts as a slow change of the tail current, and
the ring's own response to such a change is simulated directly. ``measure_noise`` adds 20 uA to
the ring's 200 uA reference, once in a 36-cycle run of the ISF deck without kicks and once at
each bias point of the node deck. The ISF deck gives the frequency change, and the node deck
gives the change of current into ``ph_p0`` over the cycle, from which the weighted ISF predicts
the same change as :math:`N \overline{h\, \Delta i} / 2\pi`. The excess term is scaled by the
ratio of the two (``tail_calibration``), which must lie between 0.1 and 10, so the estimate
follows the ring where the quasi-static weighting and the ring disagree. The estimate without
this scaling is printed beside it as ``jitter_isf_only_ps``.

The ``ctl`` noise gives :math:`S_\phi = K_{vco}^2 S_v / f^2`. The DAC's first-order sigma-delta
leaves :math:`I_{lsb}^2 / 12` of white error over the reference rate, shaped by
:math:`|1 - z^{-1}|^2`. The bang-bang decision leaves :math:`1 - 2/\pi` of its power as white
noise, which the accumulator integrates at the tracking step of 1/32 LSB. Both are currents into
the filter impedance :math:`Z(s) = R / (1 + s R C)` and reach the ring like ``ctl`` noise. The
reference buffer, PFD and divider are not simulated. They are carried as a flat in-band floor of
-105 dBc/Hz (``reference_floor_dbc_hz``), which is the 1 ps allowance of the architecture's
budget.

The loop gain is

.. math::

   G(s) = \frac{K_{vco}\, Z(s)}{N s}\left(I_{cp} + \frac{I_{lsb}\, g\, \sqrt{2/\pi}}{\sigma_t\, s}\right)

with :math:`I_{cp}`, :math:`R`, :math:`C`, :math:`N` and the DAC step from ``LoopParams``,
:math:`K_{vco}` from its ``ln_slope``, and the tracking step :math:`g` from
``tracking_step_lsb``. The bang-bang path is linearised at the rms timing error
:math:`\sigma_t` that it sees, which is taken as the jitter estimate itself, so the estimate is
iterated until the two agree. Ring, ``ctl`` and quantisation noise are shaped by
:math:`|1/(1+G)|^2` and the reference floor by :math:`|G/(1+G)|^2`. The sum of the single-sided
:math:`S_\phi` is integrated from 10 kHz to 50 MHz on a logarithmic grid, and the rms phase is
divided by :math:`2 \pi \cdot 3.2` GHz.

Results
-------

Schematic with estimated wire loads and the model, ``python3 benches/jitter.py CORNER
build/jitter/CORNER`` at each corner, which runs ``measure_noise`` with the corner headers of
``fieldclock.spice`` and evaluates the model with the defaults of ``LoopParams`` (50 uA, 12 kOhm,
0.66 pF, N = 32) and the Kvco of its own search. The ``model`` bench does not call
``measure_noise`` yet, so no figure here uses the loop fitted from the block benches. Each run
took the minutes in the last row on one thread, with other simulations sharing the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - band, ctl (V)
     - 4, 0.551
     - 0, 0.579
   * - oscillation frequency in the ISF run, GHz
     - 3.201
     - 3.199
   * - Kvco, MHz/V
     - -1761
     - -1476
   * - proportional bandwidth, MHz
     - 5.25
     - 4.41
   * - ISF rms and dc, rad/fC
     - 0.0071, 0.00045
     - 0.0095, 0.00037
   * - white node noise, pA/rtHz
     - 9.8 to 16.7
     - 9.3 to 15.1
   * - ctl noise at 100 kHz and 1 MHz, nV/rtHz
     - 512, 254
     - 646, 245
   * - DAC code
     - 509
     - 571
   * - ring, ps
     - 1.76
     - 3.48
   * - ctl node, ps
     - 5.47
     - 5.70
   * - sigma-delta and bang-bang, ps
     - 0.89
     - 0.86
   * - reference side (allowance), ps
     - 1.22
     - 1.12
   * - **random jitter, ps rms (limit 8 at slow)**
     - **5.94**
     - **6.82**
   * - without the tail scaling, ps rms
     - 5.83
     - 9.25
   * - ring's own change for the 20 uA reference step, MHz
     - +16.6
     - +63.1
   * - the same change predicted by the weighted ISF, MHz
     - +4.6
     - +128.7
   * - measure_noise time, minutes
     - 4.1
     - 3.6

At fast the ``ctl`` deck's noise run finds no operating point, so there is no figure there. A
test of the same deck at fast converged once with ``ctl`` 20 uV away from the setting that then
failed in the full run, which puts that operating point on a knife edge. The row of the
specification is judged at slow only.

At slow the estimate is 6.8 ps rms against the specification's limit of 8 ps, and it misses the
5 ps stretch. The largest term is ``ctl`` noise, and most of it is low-frequency noise of the bias
cell. Since ``ctl`` is the DAC's whole current times 12 kOhm, the bias cell gives 0.60 uV/rtHz at
100 kHz on ``ctl``, against 0.24 uV/rtHz from the DAC's own sources and 17 nV/rtHz from the
filter resistor. Without the bias cell's share the ``ctl`` term is 3.5 ps and the total 5.0 ps.
The same noise reaches the four ring tails through their shared mirror. With only the white node
noise left, the ring term is 1.9 ps. The closed loop peaks near 500 kHz, where the bang-bang
path's linear gain at this jitter puts its zero close to the 4.4 MHz proportional bandwidth
(``doc/plots/phase_noise_slow.png``, made by ``make phase-noise``).

.. image:: plots/phase_noise_slow.png

Limits of the estimate
----------------------

The weighted ISF and the ring's own step disagree by a factor of 2 at slow, where the ISF is
high, and of 3.6 at typical, where it is low, so the quasi-static weighting alone is not a
reliable measure of tail noise in this ring. The white part of the ring term does not rest on
that weighting. Noise of the bias cell reaches the tails and the DAC from the same core with
opposite effects on frequency, and the estimate adds the two in power. The reference side is an
allowance and not a simulation. Substrate and supply noise are not included.
