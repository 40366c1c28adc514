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
``settling_seconds_per_step``, ``fit_seconds_per_step``, ``settling_seconds``) in the clean-clone
sign-off run of commit b01cbe7, on the 8-core development machine with every other bench running
beside it, one thread per ngspice run. The fit run prints no step count.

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
     - 36 ns
     - 
     - 48 ms
     - 
   * - settling run
     - typical
     - 2.1 us
     - 48,205
     - 22 ms
     - 18.0 minutes
   * - whole deck, transistor run
     - typical
     - 230 ns
     - 37,424
     - 44 ms
     - 27.6 minutes
   * - whole deck, open-loop fit
     - slow
     - 36 ns
     - 
     - 41 ms
     - 
   * - settling run
     - slow
     - 2.1 us
     - 45,920
     - 22 ms
     - 17.0 minutes
   * - whole deck, transistor run
     - slow
     - 230 ns
     - 37,368
     - 40 ms
     - 25.1 minutes
   * - whole deck, open-loop fit
     - fast
     - 36 ns
     - 
     - 56 ms
     - 
   * - settling run
     - fast
     - 2.1 us
     - 49,742
     - 21 ms
     - 17.1 minutes
   * - whole deck, transistor run
     - fast
     - 230 ns
     - 37,577
     - 56 ms
     - 35.0 minutes

The settling run takes about 230 steps a reference cycle against 1,600 for the whole deck, and each
step costs half as much as a whole-deck step, because the DAC, sampler, PFD, bias and kit buffers
hold about three quarters of the devices. Each deck also solves its operating point first, which
takes 20 to 90 s.

The settling run carries the model's step run after the loop has settled: 85 cycles after the
loop closes the reference takes a 60 ps phase step and then a frequency step of 8e-4, and 120 more
cycles are compared with the model (``doc/model.rst``). That makes 207 reference cycles, or about
2.1 us.

Where the whole deck's operating point fails, as at the fast corner, the bench takes the operating
points of its two halves (the oscillator and divider, and the loop side with the bias), which
takes about 2 minutes more, after the 6 minutes that the failed operating point costs. Where the
fit run needed the halves, the transistor run goes to them at once. The model comparison measures
the blocks again at the end of the bench, which took 10.5 minutes of ngspice in the model bench at
typical, 7.3 of them in the pump and sampler runs.

Sign-off run
------------

The whole ``.ci/run`` in a clean clone of commit b01cbe7 took 108 minutes on eight cores (6,450 s).
The spec stage took 92 minutes, set by the loop bench at fast (92 minutes, 71 at typical and 67 at
slow), and the fault stage 15 minutes, most of it the model bench on the patched pump. The run
ended in SIGNOFF FAIL because the patched model bench found no operating point in its ctl deck at
fast, so the planted fault on ``lock_time`` could not be judged there (``doc/failures.rst``).
