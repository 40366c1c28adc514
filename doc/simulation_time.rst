Simulation time
===============

The whole transistor deck (``analog/pll_top.sp`` with every cell, the integral path in d_cosim with
Icarus, ``method=trap`` at 50 steps a cycle of 3.2 GHz) runs at about 25 ms a step on one thread, or
40 s of computer time for each reference cycle. A closed loop that settles from a 200 ps error and
then holds lock needs 100 to 150 reference cycles, which is 70 to 100 minutes a corner. The loop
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

The figures are from the loop bench's printed counts and ngspice's own step counts and elapsed
times, in the clean-clone sign-off run of commit 29ea906 on the 8-core development machine, one
thread per ngspice run. Computer time is the user and system time of each ngspice process, read
from ``/proc`` every 3 s during that run.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Simulated time
     - Steps
     - Time per step
     - Elapsed
     - Computer time
   * - whole deck, open-loop fit
     - typical
     - 39.5 ns
     - 6,568
     - 24 ms
     - 3.1 minutes
     - 3.2 minutes
   * - settling run
     - typical
     - 2.9 us
     - 77,612
     - 12.4 ms
     - 16.1 minutes
     - 15.9 minutes
   * - whole deck, transistor run
     - typical
     - 152 ns
     - 24,582
     - 25.5 ms
     - 11.2 minutes
     - 9.9 minutes
   * - whole deck, open-loop fit
     - slow
     - 39.5 ns
     - 6,556
     - 24 ms
     - 3.1 minutes
     - 3.8 minutes
   * - settling run
     - slow
     - 2.9 us
     - 74,814
     - 13.0 ms
     - 16.3 minutes
     - 14.5 minutes
   * - whole deck, transistor run
     - slow
     - 152 ns
     - 24,550
     - 25.3 ms
     - 10.8 minutes
     - 10.3 minutes
   * - whole deck, open-loop fit
     - fast
     - 39.5 ns
     - 6,598
     - 34 ms
     - 3.8 minutes
     - 4.1 minutes
   * - settling run
     - fast
     - 2.9 us
     - 79,055
     - 12.6 ms
     - 16.6 minutes
     - 14.7 minutes
   * - whole deck, transistor run
     - fast
     - 152 ns
     - 24,710
     - 33.6 ms
     - 14.0 minutes
     - 12.8 minutes

The fit's computer time holds its operating point and, at slow and fast, that of the deck's
halves. Run alone, the loop bench at typical took 10.6 ms a step in the settling run and 18.8 ms in
the transistor run, and 18.8 minutes in all.

The settling run takes about 260 steps a reference cycle against 1,600 for the whole deck, and each
step costs half as much as a whole-deck step, because the DAC, sampler, PFD, bias and kit buffers
hold about three quarters of the devices. The time-step comb of the step run adds about 130 steps to
each of its cycles. Each deck also solves its operating point first, which takes 20 to 90 s, and
the transistor run's is taken while the settling run runs up to its capture.

The settling run carries the model's step run after the loop has settled: 144 cycles after the
loop closes the reference takes a 60 ps phase step and then a frequency step of 8e-4, and 120 more
cycles are compared with the model (``doc/model.rst``). That makes about 290 reference cycles, or
2.9 us. For the model the loop bench measures the pump, the sampler's decision point, the filter
and the DAC around the lock code (``fieldclock.blocks.loop_side``) while the settling and
transistor runs go on. It takes the ring and divider from the fit, so it runs neither the ring nor
the divider decks of the model bench.

Where the whole deck's operating point fails, as at the fast corner, the bench takes the operating
points of its two halves (the oscillator and divider, and the loop side with the bias), which
takes about 1 minute. At fast the bench goes to the halves at once.

Priority
--------

Every ngspice run starts at nice 10 (``fieldclock.spice.NICENESS``), except the loop bench's own,
which run at nice 0. The loop bench's chain of fit, settling run and transistor run is the longest
of the sign-off, and it takes about 6 of the 8 cores when the three corners run. In the sign-off run
of de9b88c every run shared the cores equally with up to 15 others, and the settling run took 30 ms
a step. Six copies of the settling deck side by side each ran as fast as one alone, so the loss was
the share of the cores and not memory or cache. With the priority the block benches fill the cores
that the loop bench leaves, and run at full speed once it has finished. On an idle machine the
priority changes nothing.

Sign-off run
------------

The whole ``.ci/run`` in a clean clone of commit 29ea906 took 43.8 minutes on eight cores
(2,627 s), with an empty HOME, and ended in SIGNOFF OPEN. Set-up and tests took 0.5 minutes, the
spec stage 37.8 minutes and the fault stage 5.5 minutes (3 of 3 faults caught). The table gives
each bench's wall minutes, from its run folder's start to its end with every bench running beside
the others, and its computer minutes, the user and system time of its processes read from
``/proc`` every 3 s. Runs shorter than 3 s are missed, which leaves out the bias bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall, typical / slow / fast
     - Computer, typical / slow / fast
   * - ``loop``
     - 22.0 / 21.1 / 24.3
     - 34.0 / 33.9 / 41.1
   * - ``model``
     - 8.7 / 8.7 / 9.2
     - 7.0 / 7.1 / 9.7
   * - ``divider``
     - 7.0 / 6.9 / 6.0
     - 11.8 / 12.0 / 14.2
   * - ``ring``
     - 4.6 / 3.8 / 6.9
     - 5.4 / 4.6 / 8.5
   * - ``pump``
     - 4.9 / 4.7 / 4.9
     - 8.1 / 8.3 / 8.3
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 23.5 / 53.5 / 24.5
     - 17.6 / 18.2 / 16.8
   * - ``phases``, 30 mismatch samples at typical and one nominal run a corner, sum
     - 28.2 / 0.8 / 0.9
     - 24.4 / 0.7 / 0.8
   * - ``bias``
     - 0.0 / 0.1 / 0.0
     - not read
   * - ``logic`` (no corner)
     - 0.9
     - 1.4

The spec stage used 294 computer minutes of the 302 that its 37.8 minutes on eight cores hold. The
loop benches ended 22 to 24 minutes into it, and the divider bench, whose rows come last in the
sign-off's order, ended it. The slow sampler samples ran while the loop benches held most cores,
so their wall time is twice that of the other corners for the same computer time. The fault stage
reruns the pump bench at every corner under each of the two pump faults (8.1 computer minutes
each) and the logic bench under the accumulator fault.
