Self-heating of the HBTs
========================

Every ``npn13G2`` in ``analog/`` is instantiated with ``selft=0`` and a fixed ``dtemp``. The kit's
thermal node is therefore off in the schematics, and each device instead runs at a constant rise
above the corner temperature. The rise is the device's dissipation at the typical corner times the model's thermal
resistance, ``rth = 3260 (4/Nx)^0.9`` K/W.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Dissipation at typical
     - ``rth``
     - ``dtemp``
   * - ``ring``
     - ``Nx=1``, four a side
     - 0.30 mW
     - 11.3 kK/W
     - 3.4 K
   * - ``phase_buffer``
     - ``Nx=1``, two a side
     - 0.37 mW
     - 11.3 kK/W
     - 4.2 K
   * - ``prescaler``
     - ``Nx=1``
     - 0.08 to 0.27 mW
     - 11.3 kK/W
     - 0.9 to 3.0 K
   * - ``cml_to_cmos``
     - ``Nx=1``
     - 0.09 mW
     - 11.3 kK/W
     - 1.0 K
   * - ``bias``
     - ``Nx=1`` and ``Nx=8``
     - a few microwatts
     - 11.3 and 1.7 kK/W
     - 0

The drawn ring is simulated from its extraction, whose ``npn13G2`` instances carry only ``Nx``.
With the kit's default ``selft=1`` on its 32 devices, the whole loop deck found no operating point
at slow in the sign-off run of commit ee25a5b (ngspice stopped on a ring unit's VBIC instance).
``make extracted`` therefore adds the schematic's ``selft=0`` and ``dtemp`` to every extracted
HBT (``layout/thermal.py``, which refuses a schematic whose units disagree), and both sign-off
configurations simulate that netlist through their ``extracted`` key. At slow the range moved from
0.735 to 3.611 GHz with the thermal nodes to 0.734 to 3.603 GHz without them. The comparison below
was made on the schematic ring with ``Nx=3`` pairs, before the ring was drawn.

Reason
------

With the thermal node in place, Newton iterations on the larger decks drove the node to NaN, ngspice
reported "The temperature limiting function received NaN", and the deck found no operating point.
The divider deck at the fast corner is one case. It converged once the node was removed. A fixed
rise keeps the static part of the heating without the extra unknown. The model's thermal time
constant (``rth`` times ``cth``) is about 5 ns for both device sizes, many ring cycles, so the
heating in steady oscillation carries little ripple and a constant rise is a fair model of it.

Comparison with the thermal node
--------------------------------

The ring was simulated with ``benches/ring.sp`` (through ``simulate`` in ``benches/ring.py``, with
the headers of ``fieldclock.spice.corner_header``) at each corner, schematic with estimated wire
loads, once with the cells as committed and once with a copy of ``ring`` and ``phase_buffer`` in
which ``selft=0 dtemp=...`` was removed from every HBT (the kit's default ``selft=1``). The bias
cell was the same in both runs. The 3.2 GHz setting is the band and ``ctl`` that the ring bench
(``signoff sim signoff/pll.toml ring``) found at that corner. Every run found its operating point,
so the NaN failure did not appear on this bench, and the committed cells reproduced the ring
bench's figures exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - ``ctl`` (V)
     - Fixed rise (GHz)
     - Thermal node (GHz)
     - Difference
   * - typical
     - 0
     - 0.25
     - 6.1551
     - 6.1541
     - -0.015 %
   * - typical
     - 0
     - 0.85
     - 4.8651
     - 4.8648
     - -0.007 %
   * - typical
     - 15
     - 0.25
     - 1.7002
     - 1.6990
     - -0.074 %
   * - typical
     - 15
     - 0.85
     - 1.2189
     - 1.2181
     - -0.066 %
   * - typical
     - 4
     - 0.552
     - 3.1999
     - 3.1990
     - -0.027 %
   * - slow
     - 0
     - 0.25
     - 3.6881
     - 3.6910
     - +0.079 %
   * - slow
     - 0
     - 0.85
     - 2.9017
     - 2.9039
     - +0.077 %
   * - slow
     - 15
     - 0.25
     - 1.0126
     - 1.0124
     - -0.019 %
   * - slow
     - 15
     - 0.85
     - 0.7223
     - 0.7221
     - -0.021 %
   * - slow
     - 0
     - 0.5821
     - 3.1964
     - 3.1989
     - +0.079 %
   * - fast
     - 0
     - 0.25
     - 9.9870
     - 9.9725
     - -0.145 %
   * - fast
     - 0
     - 0.85
     - 7.9859
     - 7.9771
     - -0.111 %
   * - fast
     - 15
     - 0.25
     - 2.8256
     - 2.8212
     - -0.156 %
   * - fast
     - 15
     - 0.85
     - 2.0716
     - 2.0693
     - -0.114 %
   * - fast
     - 10
     - 0.5858
     - 3.1995
     - 3.1956
     - -0.124 %

Ring power at the 3.2 GHz setting differed by about 0.01 % in every pair. The frequency differs
by at most 0.16 %, small against the 10 % band overlap and the fine range of each band.

Corners
-------

The ``dtemp`` values hold the typical dissipation at every corner, while the real rise follows the
corner's dissipation. The dissipation below was read at the operating point of the ring bench.

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - Dissipation
     - Rise from ``rth``
     - Fixed ``dtemp``
   * - ``ring``
     - slow
     - 0.361 mW
     - 1.5 K
     - 2.6 K
   * - ``ring``
     - typical
     - 0.605 mW
     - 2.6 K
     - 2.6 K
   * - ``ring``
     - fast
     - 0.948 mW
     - 4.0 K
     - 2.6 K
   * - ``phase_buffer``
     - slow
     - 0.436 mW
     - 2.7 K
     - 4.4 K
   * - ``phase_buffer``
     - typical
     - 0.726 mW
     - 4.4 K
     - 4.4 K
   * - ``phase_buffer``
     - fast
     - 1.129 mW
     - 6.9 K
     - 4.4 K

The fixed rise is 1.1 K too high for the ring at the slow corner and 1.4 K too low at the fast
corner, and 1.7 K too high and 2.5 K too low for the buffers. The comparison above follows these
errors at band 0, where the fixed rise reads 0.08 % slow at the slow corner and 0.15 % fast at the
fast corner. Both errors fall on the safe side of the project margins. At the slow corner the top of
the range is 3.6881 GHz with the fixed rise and 3.6910 GHz with the thermal node, against at least
3.45 GHz. At the fast corner the bottom is 2.0716 GHz with the fixed rise and 2.0693 GHz with the
thermal node, against at most 2.25 GHz.
