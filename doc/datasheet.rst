fieldclock datasheet
====================

fieldclock multiplies a 100 MHz reference by N = 4P + S (24 to 32) and delivers 2.4 to 3.2 GHz in
100 MHz steps as eight CML phases 45 degrees apart. Every figure here is from the schematic with
estimated wire loads, from the sign-off run named beside it. The closed loop does not lock on
transistors yet, so no loop figure is given.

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

Schematic with estimated wire loads, ``signoff sim signoff/pll.toml ring`` at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - lowest frequency (band 15, ``ctl`` 0.85 V), GHz
     - 1.218
     - 0.722
     - 2.069
   * - highest frequency (band 0, ``ctl`` 0.25 V), GHz
     - 6.154
     - 3.691
     - 9.973
   * - smallest band overlap, % of the narrower band
     - 41.3
     - 40.6
     - 43.2
   * - band and ``ctl`` for 3.2 GHz
     - 4, 0.552 V
     - 0, 0.584 V
     - 10, 0.584 V
   * - oscillator gain near 3.2 GHz, MHz/V
     - -1674
     - -1405
     - -1728
   * - ring and buffer power, mW
     - 11.2 and 14.7
     - 7.2 and 9.4
     - 17.2 and 22.7

At slow process and -40 C the ring spans 1.183 to 5.985 GHz with an 18.6 % overlap, and at fast
process, 125 C and 1.71 V it spans 1.204 to 5.590 GHz, from the same bench with ``--at``.

The phase buffers sit at a common mode of ``vdda`` - 0.2 V with 0.41 V single-ended swing and a
20 to 80 % differential rise of 34 ps at typical and 3.2 GHz.
