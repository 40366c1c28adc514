Simulation time
===============

The whole transistor deck (``analog/pll_top.sp`` with every cell, the integral path in d_cosim with
Icarus, ``method=trap`` at 50 steps a cycle of 3.2 GHz) runs at about 30 ms a step on one thread, or
48 s of computer time for each reference cycle. A closed loop that settles from a 200 ps error and
then holds lock needs 100 to 150 reference cycles, which is 80 to 120 minutes a corner. The loop
bench therefore takes the two-run form at every corner.

Two-run form
------------

The settling run keeps the PFD, charge pump, sampler, DAC, loop filter, bias and the logic's kit
buffers as transistors, with the integral path in d_cosim. The ring and divider are replaced by one
phase-domain block (``benches/behavioural/phase_oscillator.sp``). It integrates the phase of the
divided clock from ``ctl`` and emits only the divided clock, so no GHz waveform sets the time step.
Its law of frequency against ``ctl`` is fitted at the corner, in the chosen band, from the whole
transistor deck run open loop at three ``ctl`` presets, and the same run checks the divided count
and measures the delay of a bench reference edge to the PFD. The ring cell itself stays in the deck,
held off, as the load on ``ctl``.

The settling run writes its waveforms and the integral path's state at its 90th cycle after close
and goes on. The transistor run, the whole deck, starts from that state: the logic holds the
accumulator, residue, gear and last decision until the loop closes, the DAC holds that cycle's code,
``ctl`` is preset to the settling run's level and the bench reference comes that run's phase error
after the divided edge. Its operating point is taken while the settling run runs up to the capture.
It runs 24 ns open, hands the reference over in about 2.5 periods and runs ten closed cycles. It
must count 32 ring cycles in every divided period and move ``ctl`` against the error at its first
eight pump pulses. ``locked`` is 1 only when the settling run locks and the transistor run passes
both checks. Static phase and spur come from the settling run, power from the transistor run.

Time per step
-------------

Each figure is from the loop bench's own printed counts (``transistor_seconds_per_step``,
``transistor_steps``, ``settling_seconds_per_step``, ``settling_seconds``, ``fit_seconds_per_step``)
in the clean-clone sign-off run of commit de9b88c, on the 8-core development machine with every
other bench running beside it, one thread per ngspice run. Those runs shared the cores with up to
14 other ngspice runs, so each step took about 1.6 times as long as in a run of the bench alone.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Simulated time
     - Steps
     - Time per step
     - Computer time
   * - whole deck, open-loop fit
     - typical
     - 39.5 ns
     - about 6,000
     - 38 ms
     - about 4 minutes
   * - settling run
     - typical
     - 3.0 us
     - 77,612
     - 30 ms
     - 39.1 minutes
   * - whole deck, transistor run
     - typical
     - 152 ns
     - 24,582
     - 62 ms
     - 25.3 minutes
   * - whole deck, open-loop fit
     - slow
     - 39.5 ns
     - about 6,000
     - 31 ms
     - about 3 minutes
   * - settling run
     - slow
     - 3.0 us
     - 74,814
     - 29 ms
     - 35.6 minutes
   * - whole deck, transistor run
     - slow
     - 152 ns
     - 24,550
     - 62 ms
     - 25.3 minutes
   * - whole deck, open-loop fit
     - fast
     - 39.5 ns
     - about 6,000
     - 51 ms
     - about 5 minutes
   * - settling run
     - fast
     - 3.0 us
     - 79,055
     - 29 ms
     - 38.3 minutes
   * - whole deck, transistor run
     - fast
     - 152 ns
     - 24,710
     - 82 ms
     - 33.7 minutes

The settling run takes about 260 steps a reference cycle against 1,600 for the whole deck, and each
step costs half as much as a whole-deck step, because the DAC, sampler, PFD, bias and kit buffers
hold about three quarters of the devices. The time-step comb of the step run adds about 130 steps to
each of its cycles. Each deck also solves its operating point first, which takes 20 to 90 s, and
the transistor run's is taken while the settling run runs up to its capture.

The settling run carries the model's step run after the loop has settled: 144 cycles after the
loop closes the reference takes a 60 ps phase step and then a frequency step of 8e-4, and 120 more
cycles are compared with the model (``doc/model.rst``). That makes about 290 reference cycles, or
2.9 us.

Where the whole deck's operating point fails, as at the fast corner, the bench takes the operating
points of its two halves (the oscillator and divider, and the loop side with the bias), which
takes about 1 minute. At fast the bench goes to the halves at once. The model comparison measures
the blocks again while the settling and transistor runs go on, at most four ngspice runs at a time.

Sign-off run
------------

The whole ``.ci/run`` in a clean clone of commit de9b88c took 81 minutes on eight cores (4,847 s),
with an empty HOME. The spec stage took 61 minutes and the fault stage 19 minutes. The run ended in
SIGNOFF FAIL because the pending list still held the phase-step row, which the run met at every
corner, and the list was mended after it. Wall minutes of each bench in that run, from its run
folder's start to its end, with every bench running beside the others:

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - ``loop``
     - 50.6
     - 44.1
     - 52.7
   * - ``model``
     - 12.2
     - 12.3
     - 12.7
   * - ``divider``
     - 9.0
     - 8.8
     - 10.5
   * - ``ring``
     - 6.1
     - 5.7
     - 8.8
   * - ``pump``
     - 5.2
     - 5.6
     - 5.0
   * - ``phases``, one nominal run
     - 3.5 at most
     - 2.5
     - 3.0
   * - ``phases``, 30 mismatch samples, sum of their runs
     - 70.5
     -
     -
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 32.9
     - 30.8
     - 56.2
   * - ``bias``
     - 0.1
     - 0.1
     - 0.0
   * - ``logic`` (no corner)
     - 2.1
     -
     -

Up to 15 ngspice runs shared the eight cores for most of the spec stage, so the stage is set by the
computer time of all benches together rather than by the loop bench alone, which ran 28 to 35
minutes at slow beside two or three other runs. The fault stage reruns the model bench at every corner
under the weak pump, and that bench's time is set by its pump run and first fine sampler run, which
must follow one another. The 60 minutes that the spec stage and the fault stage together are meant
to take are not reached yet.
