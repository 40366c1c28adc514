Simulation time
===============

The whole transistor deck (``analog/pll_top.sp`` with every cell, the integral path in d_cosim with
Icarus, 50 steps a cycle of 3.2 GHz, ``method=trap``) was timed on a 20-reference-cycle slice by
``benches/step_time.py``. The figures were taken on the 8-core development machine while other
simulations ran beside it, one thread per ngspice run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps in 200 ns
     - Time per step
     - Projected loop run
   * - typical
     - 32,472
     - 29.4 ms
     - 97 minutes for the 100-cycle closed loop, 110 minutes with the band sweep and code fit
   * - slow
     - not measured
     - not measured
     - the operating point of the whole deck did not converge at 125 C
   * - fast
     - not measured
     - not measured
     - not run

Almost all of the time is device evaluation (matrix load time was 96 % of the analysis time on an
operating point), so the KLU solver gains little. A 4 ns slice ran 25 % faster with ``klu``.

The typical corner therefore passes 30 minutes, and every corner needs the two-run form: a settling
run with a behavioural oscillator and divider fitted at the corner, and ten reference cycles on
transistors alone started in lock. The settling run with the behavioural oscillator still runs at
50 steps a cycle and took 9.8 ms a step (110,869 steps, 18 minutes for 580 ns at typical), because
the transistor pump, DAC, PFD, sampler, bias and kit buffers remain. A settling run whose
oscillator and divider are a phase integrator with no 3.2 GHz waveform can take steps an order of
magnitude longer.
