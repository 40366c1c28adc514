Quadrature and duty mismatch budget
===================================

The quadrature spacing and duty rows are judged on the phases bench (``benches/phases.py``): the
ring, the bias, the four phase buffers with their 50 fF pins and the prescaler loads on ``ck[1]``
and ``ck[3]``, at the 3.2 GHz setting that each sample finds for itself. The sign-off takes the
mean -/+ 3 sigma of the largest and smallest spacing error and of the lowest and highest duty cycle
over 30 mismatch samples at typical. The limits are the specification's +/-3 degrees and 47 to
53 %. The spread is broken down below by device group, by the number of unit HBTs in the ring
and buffer pairs, and into the HBT pairs' offset and capacitance.

Every figure here up to the design section is from the schematic of e5b3d71 with estimated wire
loads, at typical (tt, 1.8 V and 1.2 V, 27 C), with seeds 1 to 20. Sigma is the sample sigma (n - 1), as the sign-off takes it.

Method
------

``make phases-budget`` runs ``benches/phases_budget.py``. It runs the unchanged phases bench once a
sample, each in its own folder under ``build/phases_budget/SET/seed_NN``, four at a time. Each
folder gets a header in the sign-off's form (the kit's ``_mismatch`` sections and
``.option seed=N``) and its own cells netlist, which is ``ring``, ``phase_buffer``, ``prescaler``,
``cml_to_cmos`` and ``bias`` from ``analog/`` with ``mm_ok=0`` added to every kit device outside the
group under study. A nominal run of a set uses the kit's sections without mismatch and the cells as
written, and gives the band 0 and band 15 frequencies at ``ctl`` 0.55 V that the bench prints.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices that keep their mismatch
   * - ``ring_pairs``
     - ``ring`` switching pairs (``xq0a`` to ``xq3b``)
   * - ``buffer_pairs``
     - ``phase_buffer`` switching pairs (``xqa*``, ``xqb*``), in all four buffers
   * - ``tails``
     - ``ring`` reference ``xmref`` and tails ``xmt0`` to ``xmt3``, ``phase_buffer`` ``xmref`` and ``xmt``
   * - ``loads``
     - rsil loads of ``ring`` (``xr*``) and ``phase_buffer`` (``xra``, ``xrb``)
   * - ``fine_loads``
     - ``ring`` hv pMOS fine loads ``xmp*``
   * - ``bank``
     - ``ring`` cap_cmim (fixed ``xcf*`` and bank ``xcb*``), bank switches ``xms*`` and pull-ups ``xmu*``

The ``bias``, ``prescaler`` and ``cml_to_cmos`` cells and the ring's enable and bank-bit drivers
belong to no group and run without mismatch in every set. The bench's own devices keep the kit's
mismatch in every run. They are the cap_cmim pin loads (1 % / sqrt(area in um^2), so 0.17 % of
50 fF), the kick capacitors, the pull-down nMOS, which are off once the ring runs, and kit
inverters that drive full-rail levels.

For the unit study the pair instances of one cell are rewritten in the run folder as parallel
``npn13G2`` units with ``selft=0``. Each unit's ``dtemp`` is its share of the side's dissipation
times ``rth = 3260 (4/Nx)^0.9`` K/W, with the dissipation read back from the cell's own ``dtemp`` and
``Nx``. The ``analog/`` files are never changed.

For the split, ``qarea`` of the kit's HBT card is moved at run time from the instance area into the
model card of a copy under ``build/phases_budget/models``. The offset copy scales the transport and
base currents and knee currents with it and divides the resistances by it, and the capacitance copy
scales the junction and overlap capacitances and the epi charge. Whatever is not scaled stays at
area 1, so the two copies together are the kit's area factor. Before the split runs the script
checks that a copy with both parts gives exactly the kit's currents and 5 GHz admittances on three
devices at seeds 1 and 2, ``mm_ok=0`` included.

Kit behaviour
-------------

``mm_ok=0`` gives the nominal device for ``npn13G2``, ``sg13_lv_nmos``, ``sg13_lv_pmos``,
``sg13_hv_pmos`` and ``cap_cmim``, checked at three seeds against the kit's sections without
mismatch. For ``rsil`` it does not: the card passes ``gauss(1, 1, 0)`` as the number of standard
deviations, so every resistor with ``mm_ok=0`` sits one sigma of its own mismatch away from
nominal (0.27 % on a 1 x 4 um resistor). The shift is the same for every resistor of one size and
is not mismatch.

ngspice draws an ``agauss`` parameter afresh wherever it is referenced, so ``qarea`` referenced in
several model parameters gives each parameter its own draw. The split copies therefore draw
``qarea`` once in an ``npn13G2`` shell and hand it to the device subcircuit. That subcircuit must
not declare ``mm_ok`` itself, because the handed-over draw is evaluated where its default of 1
would override the caller's 0.

Groups
------

Mismatch on one group, seeds 1 to 20. The last row is the sign-off run of e5b3d71 with every
device's mismatch on, seeds 1 to 30 (``signoff run signoff/pll.toml``). The single-spacing sigma
is the sigma of one of the eight spacing errors, pooled over the eight.

.. list-table::
   :header-rows: 1

   * - Group
     - Largest spacing, mean / sigma, deg
     - Mean + 3 sigma, deg
     - Smallest spacing, mean / sigma, deg
     - Mean - 3 sigma, deg
     - Lowest duty, mean / sigma, %
     - Mean - 3 sigma, %
     - Highest duty, mean + 3 sigma, %
     - Single spacing sigma, deg
   * - ``ring_pairs``
     - 3.27 / 1.43
     - 7.57
     - -3.17 / 1.35
     - -7.20
     - 48.68 / 0.52
     - 47.12
     - 52.88
     - 2.42
   * - ``buffer_pairs``
     - 2.26 / 0.81
     - 4.68
     - -2.23 / 0.88
     - -4.87
     - 49.05 / 0.42
     - 47.80
     - 52.20
     - 1.67
   * - ``fine_loads``
     - 0.38 / 0.18
     - 0.91
     - -0.34 / 0.16
     - -0.84
     - 49.87 / 0.06
     - 49.68
     - 50.32
     - 0.26
   * - ``loads``
     - 0.20 / 0.07
     - 0.41
     - -0.22 / 0.06
     - -0.40
     - 49.92 / 0.02
     - 49.86
     - 50.14
     - 0.14
   * - ``tails``
     - 0.06 / 0.02
     - 0.12
     - -0.06 / 0.02
     - -0.12
     - 50.00 / 0.00
     - 50.00
     - 50.00
     - 0.02
   * - ``bank``
     - 0.06 / 0.01
     - 0.10
     - -0.06 / 0.01
     - -0.10
     - 50.00 / 0.00
     - 50.00
     - 50.00
     - 0.02
   * - every device (sign-off)
     - 3.61 / 1.32
     - 7.58
     - -3.58 / 1.26
     - -7.35
     - 48.51 / 0.56
     - 46.84
     - 53.16
     - 2.63

The HBT pairs carry the spread. The ring pairs alone reach the sign-off's 7.6 degrees and the
buffer pairs 4.7 degrees. Everything else together adds about 0.3 degrees of single-spacing sigma,
most of it from the fine loads. The nominal spacing error is 0.05 degrees, so the mean of the
largest spacing comes from the spread, being the largest of eight draws. In every set with HBT mismatch the
mean + 3 sigma of the largest spacing is 2.6 to 3.3 times the single-spacing sigma, so the +/-3
degree row asks for a single-spacing sigma near 1 degree in total.

Pair units
----------

Mismatch on the resized pair only, seeds 1 to 20. Today's sizes are the group runs above. The
band frequencies are nominal runs at ``ctl`` 0.55 V, and the change is against the cells of e5b3d71
(5.308 and 1.433 GHz).

.. list-table::
   :header-rows: 1

   * - Pair side
     - Emitter area (Nx)
     - Largest spacing, mean / sigma, deg
     - Mean + 3 sigma, deg
     - Mean - 3 sigma of smallest, deg
     - Lowest duty, mean - 3 sigma, %
     - Single spacing sigma, deg
     - Band 0, GHz
     - Band 15, GHz
   * - ring, 1 x Nx=3 (e5b3d71)
     - 3
     - 3.27 / 1.43
     - 7.57
     - -7.20
     - 47.12
     - 2.42
     - 5.308
     - 1.433
   * - ring, 1 x Nx=4
     - 4
     - 3.10 / 1.35
     - 7.15
     - -6.79
     - 47.28
     - 2.28
     - 5.176 (-2.5 %)
     - 1.429 (-0.3 %)
   * - ring, 2 x Nx=2
     - 4
     - 1.76 / 0.71
     - 3.89
     - -3.77
     - 48.40
     - 1.23
     - 5.157 (-2.8 %)
     - 1.428 (-0.3 %)
   * - ring, 4 x Nx=1
     - 4
     - 1.16 / 0.50
     - 2.66
     - -2.73
     - 48.92
     - 0.85
     - 5.138 (-3.2 %)
     - 1.427 (-0.4 %)
   * - buffer, 1 x Nx=2
     - 2
     - 3.53 / 0.94
     - 6.34
     - -6.37
     - 46.62
     - 2.44
     - 5.310 (0.0 %)
     - 1.433 (0.0 %)
   * - buffer, 2 x Nx=1 (e5b3d71, kept)
     - 2
     - 2.26 / 0.81
     - 4.68
     - -4.87
     - 47.80
     - 1.67
     - 5.308
     - 1.433
   * - buffer, 4 x Nx=1
     - 4
     - 1.18 / 0.51
     - 2.70
     - -2.66
     - 48.95
     - 0.81
     - 4.941 (-6.9 %)
     - 1.395 (-2.6 %)

At one device a side a larger ``Nx`` buys nothing, as the kit's single area factor per instance
predicts. Independent units average the factor. From one unit a side to four the single-spacing
sigma falls by 2.7 in the ring, and from two to four by 2.1 in the buffer, more than the square
root of the unit count, though a sigma from 20 samples is itself uncertain by about 16 %. In the ring the units cost
little speed, because the extra collector and base capacitance is small against the node's bank,
fine load and wire. In the buffer the units hang directly on the ring nodes as input capacitance,
and four units a side slow band 0 by 6.9 %.

Offset and capacitance
----------------------

Mismatch on the ring pairs at the size of e5b3d71 (1 x Nx=3), with ``qarea`` applied to one part of the
model card only, seeds 1 to 20.

.. list-table::
   :header-rows: 1

   * - Ring pairs, 1 x Nx=3
     - Largest spacing, mean / sigma, deg
     - Mean + 3 sigma, deg
     - Mean - 3 sigma of smallest, deg
     - Lowest duty, mean - 3 sigma, %
     - Single spacing sigma, deg
   * - whole area factor
     - 3.27 / 1.43
     - 7.57
     - -7.20
     - 47.12
     - 2.42
   * - offset (currents and resistances)
     - 3.30 / 1.48
     - 7.75
     - -7.42
     - 47.07
     - 2.48
   * - capacitance
     - 0.23 / 0.08
     - 0.47
     - -0.43
     - 49.94
     - 0.17

The split runs draw the same area factors as the whole run of the same seed. Sample by sample, the
offset run plus the capacitance run less the nominal run matches the whole run within 0.025 degrees
rms over the eight spacings, so the two parts add linearly. The same split for the ring and the
buffer pairs at four units of ``Nx=1`` was not run, to keep the runs within their time budget.

The offset carries the whole of the ring pairs' spread, and the capacitance adds 0.17 degrees of
single-spacing sigma, which is lost in quadrature. A 10 % area factor moves a device's ``Vbe`` by
2.5 mV at a fixed current, and the capacitance change that it brings is a small part of a node
that the bank, the fine load and the wiring dominate.

Reading
-------

Taking the groups as independent, their single-spacing sigmas add in quadrature, and the largest
spacing's mean + 3 sigma is about 3.1 times the total. The lowest duty's mean - 3 sigma lies about
5.5 of its own sigmas below 50 %. For the sizes of e5b3d71 this gives 2.96 degrees, 9.2 degrees and 46.3 %
against the sign-off's measured 2.63 degrees, 7.58 degrees and 46.84 %, so the estimates below lean
to the pessimistic side. They are estimates from the tables above and were not run.

.. list-table::
   :header-rows: 1

   * - Ring pairs
     - Buffer pairs
     - Single spacing sigma, deg
     - Largest spacing, mean + 3 sigma, deg
     - Lowest duty, mean - 3 sigma, %
     - Band 0 at typical
   * - 1 x Nx=3
     - 2 x Nx=1
     - 2.96
     - 9.2
     - 46.3
     - 5.308 GHz
   * - 4 x Nx=1
     - 2 x Nx=1
     - 1.90
     - 5.9
     - 47.4
     - -3.2 %
   * - 4 x Nx=1
     - 4 x Nx=1
     - 1.21
     - 3.8
     - 48.4
     - about -10 % (sum of the two)
   * - 8 x Nx=1
     - 8 x Nx=1
     - 0.88
     - 2.7
     - 48.8
     - not run

The duty row comes within 47 to 53 % with the ring pairs as four units of ``Nx=1`` and the present
buffers, at 3.2 % of band 0, but with little margin. Both pairs as four units give about 48.4 %
at the low end, with margin. The +/-3 degree spacing row is not reached by four units in both
pairs, which leave about 3.8 degrees. It would take about eight units a side in both the ring and
the buffers, and the buffers' units load the ring nodes directly. Four buffer units already cost
6.9 % of band 0, and together with the ring's units about 10 %. The slow corner's highest frequency
(3.69 GHz) stands 6.5 % above the 3.45 GHz schematic margin, so if band 0 loses the same fraction at
slow and at ``ctl`` 0.25 V, which was not run, the ring's four units fit and the buffers' do not.
Because the spread is offset and not capacitance, a circuit that makes the delay less sensitive to
the pairs' ``Vbe`` offset, such as a larger swing or emitter degeneration, acts on the same term
without adding units. Neither was run here.

Design
------

The ring pairs are four ``Nx=1`` units a side in the drawn ring, which cuts the ring's part of the
spread by about 2.8 for 3.2 % of band 0. The fixed MIM on each node went from 40 to 20 fF, which
paid for the units and for the extracted wiring. The buffer pairs keep two units. Four would cost
6.9 % of band 0, and the extracted ring's top at slow stands only 4.7 % above its 3.45 GHz margin
(3.61 GHz) with the fixed MIM already halved.

On the extracted ring, 30 samples at typical in the clean-clone sign-off run of commit cd381ff gave
the figures below. The duty rows are met. The spacing rows are not, in line with the estimate above.

.. list-table::
   :header-rows: 1

   * - Figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - largest spacing error, deg
     - 3.16
     - 1.10
     - -0.15
     - 6.47
   * - smallest spacing error, deg
     - -3.21
     - 1.07
     - -6.41
     - -0.01
   * - lowest duty, %
     - 48.93
     - 0.47
     - 47.51
     - 50.35
   * - highest duty, %
     - 51.07
     - 0.47
     - 49.65
     - 52.49

Runs
----

The figures come from commit 2b19657, whose cells are those of e5b3d71, run by
``python3 benches/phases_budget.py groups units split --out build/phases_budget`` with four bench
runs at a time (``make phases-budget`` runs the same three parts). The runs were stopped after the
ring pairs' split, and the tables were read back with ``--no-run``, which reuses every folder that
holds a result.

.. list-table::
   :header-rows: 1

   * - Part
     - Bench runs
     - Failed
   * - groups, seeds 1 to 20, and the nominal run
     - 121
     - 0
   * - units, seeds 1 to 20, and a nominal run each
     - 105
     - 0
   * - split, ring pairs at 1 x Nx=3, seeds 1 to 20 a part
     - 40
     - 0

The 266 runs took 70.8 minutes of wall time and 281 minutes of run time, 63 s a run. In 31 runs the
bench's first operating-point setting failed and a later one succeeded, as it does in the sign-off.
