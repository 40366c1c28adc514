Phase-domain model
==================

The phase-domain model in ``model/`` steps the loop one reference period at a time. Inside a
period the ``ctl`` node is solved exactly between events, the ring phase is integrated over it, and
the divided edges fall where that phase crosses whole divider counts. The integral path is a
cycle-exact replica of ``logic/integral_path.sv``, clocked once per reference edge. Its
parameters are the fields of ``LoopParams`` (``model/params.py``), which the block benches
measure at each corner.

Blocks
------

Ring and divider
~~~~~~~~~~~~~~~~

The ring frequency in band :math:`b` at control voltage :math:`v`, :math:`\Delta T` kelvin above
the corner temperature, is

.. math::

   f = \exp\left(L_b + s\,(v - v_m) + c\,(v - v_m)^2\right)\,(1 + d\,\Delta T)

with :math:`L_b` = ``ln_f_band[b]``, :math:`s` = ``ln_slope``, :math:`c` = ``ln_curve``,
:math:`v_m` = ``ctl_mid`` and :math:`d` = ``drift_per_kelvin``. The gain is negative, so the
ring slows as ``ctl`` rises. The ring phase :math:`\phi` in cycles is the integral of
:math:`f`, taken with twelve-point Gauss-Legendre quadrature on pieces that start at the node's time
constant and double in length. The divider produces a rising edge of ``div_clk``
``divider_delay_s`` after :math:`\phi` reaches ``n`` cycles, and the count starts again from zero.

PFD and charge pump
~~~~~~~~~~~~~~~~~~~

The PFD has a reference flop (``up``) and a divider flop (``dn``). Each is set by its input edge,
its output rises ``pfd_delay_s`` later, and once both outputs are high they stay high for
``reset_s`` and clear. An edge that reaches a flop already set is lost. The pump current
into ``ctl`` is

.. list-table::
   :header-rows: 1

   * - ``up``
     - ``dn``
     - Current into ``ctl``
   * - 1
     - 0
     - ``-pump_down_a``
   * - 0
     - 1
     - ``+pump_up_a``
   * - 1
     - 1
     - ``pump_net_charge_c / reset_s``
   * - 0
     - 0
     - 0

``pll_top`` drives the pump's sink from ``up`` and its source from ``dn``, because the ring's gain
is negative. During the reset overlap the model delivers the net charge per cycle at aligned
edges on the PFD pins, and not the difference of the two currents, so that mismatch and charge
sharing are counted once.

The two outputs do not clear together. The output of the flop that was set later clears early,
the more so the longer the other flop has been set, so the pump runs one-sided for longer than
the skew :math:`\Delta t` between the two edges. The model clears that output early by

.. math::

   x = L \tanh\left(g\,|\Delta t| / L\right)

with :math:`L` = ``pump_up_overrun_s`` and :math:`g` = ``pump_up_overrun_gain`` when the divided
edge comes first, and ``pump_down_overrun_s`` and ``pump_down_overrun_gain`` when the reference
edge does. Near lock the charge per cycle therefore grows as :math:`(1 + g)` times the pump
current for each second of skew, and this is the gain of the proportional path.

The ``model`` bench fits the overrun to the charge per cycle of its fine pump run
(``model_pump.sp`` at the reference period, ``ctl`` held at the lock level). A time-step comb of
PWL corners every 5 ps holds the step at 5 ps from 200 ps before each reference edge to 1.2 ns
after it and around each falling clock edge, and the step may grow to 50 ps between. The comb
moved the sampler's decision point by 0.03 ps and the overrun by 0.05 ps against a 5 ps maximum
step over the whole run, and took 14 % fewer steps, because the circuit itself takes steps below
1 ps in the first nanosecond after each edge. The run holds the sampler's staircase (below), whose skews lie within a few picoseconds
of the decision point, and one cycle at 20, 60 and 150 ps of skew in each sense. The charge at
aligned edges is fitted together with both overruns, ``pump_up_a`` and ``pump_down_a`` are the
scale, and a cycle more than 0.05 fC off the fit fails the bench. The fitted charge at zero skew
is ``pump_net_charge_c``. The pump run that gives the currents and the PFD's timing is not used
for it, because its clock sources are aligned and the ``div_clk`` buffer's load then puts its
divided edge 5.3 ps late at the pins (slow, extracted ring, run of 405741d), so its charge per
cycle (-0.647 fC) holds that much one-sided charge on top of the fitted -0.378 fC. The model bench
at typical on the schematic gives:

.. list-table::
   :header-rows: 1

   * - Edge first
     - :math:`L`
     - :math:`g`
   * - divided (``pump_up_overrun_*``)
     - 21.3 ps
     - 0.30
   * - reference (``pump_down_overrun_*``)
     - 22.3 ps
     - 0.38

Its worst cycle lies 0.023 fC off the fit, which is 0.46 ps of pump time. Near lock the circuit's
charge per second of skew is thus 30 to 38 % above the pump current.

Control node and DAC
~~~~~~~~~~~~~~~~~~~~

``ctl`` is ``r_filter_ohm`` (:math:`R`) to ground in parallel with ``c_filter_f + c_ctl_f``
(:math:`C`). With a constant current :math:`I` the node moves exactly as

.. math::

   v(t) = R I + (v_0 - R I)\,e^{-t / RC}

and each event (an output of the PFD, a new DAC code at the reference edge) starts a new
segment. The DAC current is :math:`(V_o + V_s\,k)/R` for code :math:`k`, with :math:`V_o` =
``dac_offset_v`` and :math:`V_s` = ``dac_step_v``, so the DAC alone settles ``ctl`` at
:math:`V_o + V_s\,k`.

Sampler
~~~~~~~

The sampler compares the divided edge with the reference edge. With the skew :math:`t_{div} -
t_{ref}` its decision is 1 when the skew is less than its threshold, that is, when the divided
clock comes first. A decision of 1 raises the DAC code. The latch tends to repeat its last
decision, so the threshold lies ``sampler_memory_s`` / 2 above ``sampler_offset_s`` after a 1 and
as far below it after a 0. The first decision after ``reset`` has no previous one and is taken at
``sampler_offset_s``. The memory sets how long the tracking limit cycle dwells on each side.

The ``model`` bench measures both thresholds in its fine pump run, which runs beside the pump run
that gives the currents and the PFD's timing. The PFD's ``div`` pin carries the ``div_clk``
buffer as in ``pll_top``. The divided edge steps up through ±4 ps about -7 ps of skew at the
sources, near -3.3 ps at the PFD pins, in 0.5 ps steps and back down. On the way up the sampler
holds a 1 until the skew passes the threshold after a 1, and on the way down it holds a 0 until the
skew falls below the threshold after a 0. A decision is the level of ``bb`` 0.5 ns before the next
reference edge, where the logic reads it, and its skew is read at the PFD pins. A staircase that
leaves a threshold outside is followed by one on that side, four at most, which reach from 33 ps
early to 26 ps late. ``sampler_offset_s`` is the mean of the two thresholds and
``sampler_memory_s`` their difference. At typical on the schematic with ``ctl`` at 0.642 V the fine
run gives -4.55 ps and 1.50 ps, and -0.72 ps and 1.51 ps without the ``div_clk`` buffer (the
pump-parameter function of ``fieldclock/blocks.py`` run alone on commit 31a0a93 with the deck
changed by hand). The run is at the reference period because the decision point moves with the
clock period at the slow corner.

Integral path
~~~~~~~~~~~~~

``model.integral.IntegralPath`` reproduces the accumulator of ``logic/integral_path.sv`` bit for
bit: 10.6 fixed point, a step of 256 >> gear, a gear that rises by one at each sampler reversal
up to 7, rails at 0 and 0xFFC0, and a first-order modulator on the fraction that sets the code
from the accumulator before its update. ``tests/test_model_integral.py`` runs one input sequence
through the RTL in Icarus and through the replica and compares code, gear, rails, thermometer,
binary bits and accumulator at every cycle.

Timing of a cycle
-----------------

At reference edge :math:`k` the logic is clocked with the sampler decision made at edge
:math:`k-1`, because a decision settles after the edge that makes it. The new code then drives
the DAC for the whole period, and the period's simulation returns the decision made at edge
:math:`k+1`. A decision therefore reaches the DAC two reference edges after the phase it
measures.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Call
     - Function
   * - ``model.loop.Loop(params)``
     - the analog loop alone, for a logic testbench
   * - ``loop.reset(band, code, ctl=None, phase_error_s=0.0, previous=None)``
     - presets ``ctl`` (the DAC's settled value when None) and places the divided edge
       ``phase_error_s`` after the next reference edge at the preset frequency, so the pump
       pulse brings a late edge in before it arrives. ``previous`` is the sampler's output
       before that edge, which sets the threshold of its first decision
   * - ``loop.cycle(band, code, pump_enabled, ring_enabled=True, reference_present=True,
       period_s=None)``
     - one reference period (``period_s`` when given), returning ``div_edges`` (seconds after
       this reference edge), ``bb``, ``ctl``, ``frequency_hz`` (mean over the period) and
       ``phase_error_s``
   * - ``loop.kelvin``
     - temperature above the corner's, read at every cycle
   * - ``model.loop.simulate(params, band, code, start_phase_s, cycles, ...)``
     - the closed loop with the integral path, from a restart at gear 0
   * - ``model.runs.lock_time(params)``
     - worst lock time in seconds
   * - ``model.runs.phase_step_response(params, state)``,
       ``model.runs.frequency_step_response(params, state)``
     - phase error per reference cycle after the steps, from a ``LoopState``
   * - ``model.runs.response_error_pct(model, measured)``
     - error between two step responses
   * - ``model.runs.acquisition_start(params, state, ctl, error_s, lead_s)``
     - the state at the first reference edge ``lead_s`` after close, from ``ctl`` and the phase
       error at close
   * - ``model.runs.acquisition_run(params, state, periods)``
     - phase error per reference cycle from that state, one cycle for each period
   * - ``model.runs.drift_tolerance_k(params)``
     - temperature change that lock tolerates
   * - ``python3 -m model PARAMS.json``
     - prints the lock, limit-cycle and drift figures

The phase error is the divided edge minus the nearest reference edge, positive when the divided
clock is late.

Lock time
---------

The loop is locked from the first reference edge after which the phase error stays within
±10 ps of ``sampler_offset_s``, where the sampler's decision changes, to the end of a run of 1000
reference cycles. An edge less than 32 cycles before the end
counts as no lock. The bound is about four times the peak of the tracking limit cycle, and 32 cycles
is the window of the lock detector's sampler balance. The detector in ``pll_ctrl`` declares lock
later, at the end of its next 64-cycle count window, and that delay is not part of the figure.

The lock band is the band whose lock point needs the DAC code nearest 512. Half a band is half
the larger fractional frequency step to a neighbouring band at the lock point's ``ctl``. Each run
starts from that band with the DAC code whose settled ``ctl`` puts the ring half a band above or
below the target, ``ctl`` preset to that value, the accumulator loaded with the code and the gear
at 0. The 36 start phases lie at :math:`(i + 1/2)/36 - 1/2` of a reference period for
:math:`i = 0 \ldots 35`. ``lock_time_us`` is the worst of the 72 runs. A run that has not locked
by its end counts as the run's length, 10 us, and the ``model`` bench prints the number of such runs
as ``unlocked_starts``.

Step responses
--------------

Both steps are applied in one run from a locked state, as the loop bench applies them to its
reference. The state (``LoopState``) holds the band, code, ``ctl``, accumulator, residue and
gear, the logic's last decision, the decision it takes at the first edge, and the phase error of
the divided edge due at that edge. The constants are in
``model/runs.py``, and ``reference_edges(params)`` gives the reference edge times.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - ``PHASE_STEP_S``
     - 60 ps
     - every reference edge from ``PHASE_STEP_EDGE`` on comes this much later
   * - ``PHASE_STEP_EDGE``
     - 8
     - reference edge of the phase step, counted from the start of the run
   * - ``PHASE_WINDOW``
     - 16
     - reference cycles compared after the phase step
   * - ``FREQUENCY_STEP``
     - 8e-4
     - fractional rise of the reference frequency
   * - ``FREQUENCY_STEP_EDGE``
     - 40
     - the first period after this edge is the shorter one
   * - ``FREQUENCY_WINDOW``
     - 80
     - reference cycles compared after the frequency step

Each response is the phase error at each reference edge of its window less the mean phase error
over the ``PHASE_STEP_EDGE`` edges before the phase step, so that a static offset of either run
does not count. The error between a model response :math:`m_k` and a measured one :math:`y_k`
over the same :math:`K` reference edges is

.. math::

   e = 100\,\frac{\sqrt{\sum_k (m_k - y_k)^2}}{\sqrt{\sum_k y_k^2}}\ \%

A response of the right shape at half or twice the size scores 50 % or 100 %. Responses of
unequal length, with a value that is not a number, or with a measured response of zero are refused.

The loop bench starts the model's step run from the settling run's state at the step run's first
edge: the accumulator with its fraction, the modulator residue, the gear and last decision that
the logic traced after the clock before that edge, the code the DAC held, the decision the logic
takes at the edge, and the run's ``ctl`` and phase error there. The model runs on the same ring
and divider law as the settling run (the fitted law in the chosen band, no divider delay, as the
phase oscillator has none). Its PFD, pump, sampler, filter and ``ctl`` node come from the pump,
fine sampler and AC runs of the model bench, taken at the settling run's lock ``ctl``, and its
DAC law runs through the codes four either side of the lock code, which holds the DAC's error
there. Both loops therefore stand at the same point of the limit cycle when the steps come.

The steps are several times the tracking limit cycle, because where the loop stands in that cycle
at the step changes both responses, so that one settling run and one model run can differ with
nothing wrong in either. The model's step runs from the states at 24 consecutive reference edges
of a locked run, with the parameters of the model bench at typical on the schematic, differ as
follows:

.. list-table::
   :header-rows: 1

   * - Steps (model, typical)
     - Phase step, median and 90th percentile of all pairs
     - Frequency step, median and 90th percentile of all pairs
   * - 60 ps, 8e-4
     - 6.2 %, 12.6 %
     - 12.6 %, 25.7 %
   * - 30 ps, 3e-4
     - 12.6 %, 25.3 %
     - 49.8 %, 88.2 %

The frequency step holds the divided edge about 20 ps late until the integral path has moved the
code by about 2.6 LSB. 8e-4 is the largest step after which the error of every start returns
within the lock bound before the end of ``FREQUENCY_WINDOW``. It returns by cycle 51 with the
parameters above, and by cycle 69 with the block parameters measured at slow on the sign-off
netlist and the same overrun and memory. After a step of 9e-4 the slow runs did not all return.

Acquisition
-----------

The lock-time figure is taken in acquisition, at gear 0 and with phase errors of a large part of a
period, while the step responses are compared in tracking. The loop bench therefore also compares
the model with the settling run over the first ``ACQUISITION_CYCLES`` (100) reference cycles after
the loop closes. The settling run holds the divided clock on its grid until close, with the
reference 200 ps ahead of it, and the integral path loaded with the preset code at gear 0.

The model starts at close from the settling run's own state there: the band and code, ``ctl`` at
close, the phase error of the last reference edge before close, and the integral path that the
logic traced after the clock before the first edge (``acquisition_state`` in
``benches/loop.py``). No edge comes before the first reference edge, so
``runs.acquisition_start`` lets ``ctl`` relax towards the DAC's level and moves the divided edge
by the phase the ring gains over that time. ``runs.acquisition_run`` then runs the loop on the
settling run's reference periods, the integral path not yet primed, as the logic is after close.
Both phase errors are compared by ``response_error_pct``, without a baseline, because the settled
offset is a few picoseconds against a response of 170 ps. The lock edge of each run is also
printed, by the lock measure of the lock time (within 10 ps of ``sampler_offset_s`` for 32 cycles
or more of the 100). Edges are counted from the first one after close, edge 0.

The comparison turns on the cycle at which the sampler reverses, at the zero crossing before the
trough and again after it. A charge of 0.27 fC a cycle (27 nA) that the model lacked made its
error fall about 1.2 ps a cycle faster than the settling run's after close at slow, so it
reversed one cycle early (``doc/failures.rst``). The model bench had taken ``pump_net_charge_c``
from its pump run, where the divided edge reaches the PFD pins 5.3 ps late, and the model then
added the one-sided charge of the pins' skew once more. It now takes the fitted charge at zero
skew of the fine run (above).

The figures below are from the loop bench at slow on 405741d, with the model rerun on its saved
waveforms and block runs with the fitted charge, and from the loop bench at typical on 6f58033,
which takes it. Both use the extracted ring and the schematics of the other cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, settling run
     - Typical, model
     - Slow, settling run
     - Slow, model
   * - error at the first edge after close
     - 171.0 ps
     - 172.8 ps
     - 170.2 ps
     - 169.9 ps
   * - trough (edge)
     - -136.6 ps (9)
     - -137.1 ps (9)
     - -173.3 ps (10)
     - -172.6 ps (10)
   * - second peak (edge)
     - 44.0 ps (22)
     - 59.7 ps (22)
     - 53.5 ps (26)
     - 52.1 ps (26)
   * - lock edge after close
     - 474.9 ns
     - 534.9 ns
     - 574.9 ns
     - 564.9 ns
   * - error over 100 cycles (``acquisition_error_pct``)
     - 21.7 %
     -
     - 2.7 %
     -

With the pump run's charge the same runs read 16.8 % at typical and 31.6 % at slow. The step rows
read 5.5 and 10.8 % at typical (bench) and 4.7 and 9.4 % at slow (rerun) with the fitted charge,
against 10.4 and 19.6 % and 10.4 and 21.6 % with the pump run's. The settling run's charge per cycle into ``ctl`` then lies 0.02 fC
from the model's on average over cycles 60 to 100 at typical.

At typical the model follows the settling run within 1.1 ps up to edge 19, and the residue is one
decision. At edge 17 the settling run's error was -4.20 ps after a 1, against the fine run's
threshold of -3.80 ps after a 1, and its sampler decided 0, so its gear rose one cycle before
the model's and its second peak stayed 16 ps lower. The PFD, pump and sampler alone, replayed on
that run's edges to edge 17 with its ``ctl`` waveform and the fine run's 5 ps comb, decided 1 at
the same -4.20 ps, as the model does, so the 0 comes from the settling run's 10 ps comb and not
from the sampler's law.

The loop bench at fast on 6f58033 reads 2.4 % (5.1 % with the pump run's charge on the same run).

Temperature drift
-----------------

From the locked state the temperature is ramped at 1 mK per reference cycle (0.1 K/us), up and
down in separate runs. Each run ends at the first cycle in which the accumulator is at a rail or
the phase error leaves the lock bound, and the figure is the temperature change there. The ramp
is slow enough for the tracking gain, which follows about 3 mK a cycle with the parameters below,
so the figure is the static distance of the lock point from the DAC's ends.
``drift_tolerance_k`` is the smaller of the rise and the fall.

Results
-------

The figures below come from ``python3 -m model`` on two parameter files, which took about 40 s
and 100 s on one core. The test case ``tests/cases/loop_params_fast.json`` holds the ring law
fitted to the schematic ring bench at the fast corner (16 bands at ``ctl`` 0.25 and 0.85 V, and
band 10 at five ``ctl`` values) with every other field at its default. The other is the parameter
file (``loop_params.json``) of the model bench at typical on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Test case
     - Model bench, typical
   * - lock band, code, ``ctl``
     - 10, 574, 0.586 V
     - 4, 509, 0.551 V
   * - half a band
     - 3.70 %
     - 6.49 %
   * - lock time, worst of 72 starts
     - 1.22 us
     - 1.53 us
   * - mean and rms phase error in tracking
     - -0.26 ps, 1.12 ps
     - -0.36 ps, 1.09 ps
   * - drift tolerated, rise and fall
     - 49.1 K, 51.4 K
     - 49.1 K, 64.7 K
   * - phase step response, first cycle
     - -61.9 ps
     - -61.8 ps
   * - frequency step response, peak
     - 26.1 ps
     - 19.4 ps

Limits
------

The model has no noise, and its limit cycle comes from the sampler and the modulator alone. The
pump currents do not vary with ``ctl``, the DAC changes code without a glitch at the reference
edge, the divider delay is fixed, and the sampler has no metastable window. Its memory is a fixed
shift of the threshold, whatever the skew of the decision before. One ``ln_slope`` and
``ln_curve`` serve every band.
