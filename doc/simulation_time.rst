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
and measures the delay of a bench reference edge to the PFD. The ring's fine-tuning gates load
``ctl`` as one capacitor, the value that the ring's ``ctl`` deck (``benches/model_ctl_ring.sp``)
measures by AC analysis from 1 to 50 MHz at the chosen band and the preset ``ctl``, which is the
ring's part of the model's ``ctl`` capacitance too. The extracted ring held off in its place cost
more than the transistors around it: added to an op-only copy of the model bench's pump deck (PFD,
pump, sampler and bias at fast, 40 ns), it raised the transient's device evaluation time from
5.0 to 11.5 s for the same 2,032 time points. With the capacitor the settling run took 101,735
steps in 832 s at typical and 101,948 steps in 833 s at fast (8.2 ms a step, commit 9e5ad5d,
``signoff sim signoff/pll.toml loop --corner CORNER``, the extracted ring, beside four to six other
ngspice jobs), against 19.4 to 19.7 ms a step with the held-off extracted ring in the sign-off run
of cd381ff. The ring's load read 0.378 pF at typical and 0.398 pF at fast.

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
times, in the clean-clone sign-off run of commit e5b3d71 on the 8-core development machine, one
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
     - 29 ms
     - 3.7 minutes
     - 3.8 minutes
   * - settling run
     - typical
     - 2.9 us
     - 77,612
     - 14.4 ms
     - 18.8 minutes
     - 19.3 minutes
   * - whole deck, transistor run
     - typical
     - 152 ns
     - 24,582
     - 28.6 ms
     - 12.6 minutes
     - 11.1 minutes
   * - whole deck, open-loop fit
     - slow
     - 39.5 ns
     - 6,556
     - 29 ms
     - 3.7 minutes
     - 4.5 minutes
   * - settling run
     - slow
     - 2.9 us
     - 74,814
     - 15.1 ms
     - 18.9 minutes
     - 17.0 minutes
   * - whole deck, transistor run
     - slow
     - 152 ns
     - 24,550
     - 28.3 ms
     - 12.1 minutes
     - 11.5 minutes
   * - whole deck, open-loop fit
     - fast
     - 39.5 ns
     - 6,598
     - 41 ms
     - 4.6 minutes
     - 5.1 minutes
   * - settling run
     - fast
     - 2.9 us
     - 79,055
     - 15.0 ms
     - 19.8 minutes
     - 17.8 minutes
   * - whole deck, transistor run
     - fast
     - 152 ns
     - 24,710
     - 37.5 ms
     - 15.5 minutes
     - 14.4 minutes

The fit's computer time holds its operating point and, at slow and fast, that of the deck's
halves. Run alone, the loop bench at typical took 10.6 ms a step in the settling run and 18.8 ms in
the transistor run, and 18.8 minutes in all. The longest single simulation of the sign-off is the
settling run at fast, 19.8 minutes.

The settling run takes about 260 steps a reference cycle against 1,600 for the whole deck, and each
step costs half as much as a whole-deck step, because the DAC, sampler, PFD, bias and kit buffers
hold about three quarters of the devices. The time-step comb of the step run adds about 130 steps to
each of its cycles. A wider comb over the first 100 cycles after close, which the model's
acquisition is compared with, added 24,192 steps and 99 s to the typical settling run of ebc99b5
against that of 7eb76ec. Each deck also solves its operating point first, which takes 20 to 90 s, and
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

Model bench
-----------

The spec stage keeps the eight cores busy, so its length follows the computer time of all its
runs, while the fault stage follows the longest chain of the benches that it runs again, the model
bench under the weak-pump fault among them. The model bench's chain was the ring's band search,
four ring runs one after another, and then the sampler's fine run, 41 reference cycles with a 5 ps
time-step comb in one ngspice job. The band search now asks three bands a round, so 16 bands take
two rounds (six ring runs in place of four), and the two legs of each fine sweep and the pump's
overrun cycles run as three jobs side by side, each after its own two lead cycles. At typical
(``signoff sim signoff/pll.toml model --corner typical``) the bench took 323 s on commit 0670777
against 480 s on 5455e71. Both runs shared the machine with other benches' jobs, with a load
average near 5 during the second, so the times compare only roughly. The figures kept the same
sampler decision point (-4.5488 ps) and memory (1.5005 ps), a charge at aligned edges of
-0.3283 against -0.3280 fC and the same lock time (1.62 us, schematic with the extracted ring). The loop bench keeps its band search a bisection, since its chain ends well
before the spec stage does.

Ring bench
----------

The ring bench runs each end of ``ctl`` as one ngspice job through every band from band 0, so
every point runs slower than the one before it. The first point of a job runs 6 ns at 2,500 steps.
Every later point takes its window and time step from the period that the deck measured over four
cycles in the second half of the point before: 24 of those periods at 50 steps each, 1,200 steps,
which holds at least 16 of its own periods where a band is less than 1.5 times slower than the
last. The sweep through the chosen band runs the same way from its lowest ``ctl``. Run alone at
fast on the extracted ring (commit 8864537, beside four other benches' runs), the band runs took
between 1,213 and 1,221 steps a point against 2,514, the bench 11.0 minutes wall and 16.8 computer
minutes. The range ends matched the sign-off run of 9655bb4 to 0.1 MHz (``f_low`` 2.1581 GHz,
``f_high`` 9.5008 GHz) and the stress to 1 mV (1.395 V). The overlap read 50.81 % against 50.5 %,
and the 3.2 GHz setting band 11 at 0.5537 V and -1646 MHz/V against 0.552 V and -1634 MHz/V.

Sampler bench
-------------

A mismatch sample of the sampler bench is one transient of 10 ns cycles. A cycle takes about 400
steps, nearly all of them at the clocks' rising and falling edges, and about 2 s of computer time,
while the lead-in cycle takes as long as any other and the operating point, started from the
cells' typical state with the clocks low, converges in 10 to 25 Newton iterations, so the bench's
time follows its number of cycles. The deck bisects the bracket of the threshold after a 1 and that of the threshold
after a 0 in turn, from a span of 64 ps. Each decision now also bounds the other state's threshold
to within 5 ps, because the two lie 1 to 2 ps apart, and the brackets hold the skew measured at the
PFD pins, so the deck closes them where the bench reads them (``doc/failures.rst``). A bracket is
closed below 0.66 ps at the pins, under the bench's limit of 0.75 ps, where it was closed below
0.55 ps of commanded skew before.

The table compares ``signoff sim signoff/pll.toml sampler --corner CORNER -j 1`` over seeds 1 to
30 on commit 405741d and on commit 932af8d (schematic with estimated wire loads), one ngspice run at
a time on the development machine beside other benches' runs. Cycles are those that the bench
prints, the lead-in included, steps are the points of the raw files, and computer time is the user
time of the whole command.

.. list-table::
   :header-rows: 1

   * - Corner, commit
     - Seeds with a figure
     - Cycles a sample
     - Steps, all seeds
     - Computer minutes
     - Offset, mean -/+ 3 sigma
   * - typical, 405741d
     - 30
     - 16.6
     - 206,988
     - 18.3
     - -24.33, +13.86 ps
   * - typical, 932af8d
     - 30
     - 14.6
     - 183,522
     - 17.5
     - -24.41, +13.92 ps
   * - slow, 405741d
     - 29 (seed 12 stopped)
     - 16.5
     - 199,325
     - 19.0
     - -34.56, +23.47 ps
   * - slow, 932af8d
     - 30
     - 14.7
     - 178,668
     - 17.3
     - -34.00, +23.07 ps
   * - fast, 405741d, seeds 1 to 18
     - 18
     - 16.6
     - 125,971
     - 11.3 (sum of the samples)
     - -17.92, +13.71 ps
   * - fast, 932af8d, seeds 1 to 18
     - 18
     - 14.3
     - 109,639
     - 10.2 (sum of the samples)
     - -17.61, +13.40 ps

The run of 405741d at fast was stopped after 18 seeds, and its computer time is the sum of the
times that the samples print. No seed's offset moved by more than 0.34 ps (seed 3 at slow), and the
mean over the seeds moved by at most 0.01 ps, except at fast seed 4, which read 5.48 ps before and
4.78 ps now. Before, its search repeated one skew for its last ten cycles and the bench took one
threshold for both states, and now it finds both, 1.17 ps apart. The threshold shift after a 1
moved by up to 0.78 ps, about the width of the two brackets that it is taken from. Seed 12 at
slow, which stopped before, reads -2.99 ps and joins the slow row.

The steps fell by 10 to 13 %. The computer time fell by 4 to 10 %, less than the steps, because the
same deck ran at 5.3 to 5.8 ms a step from one run to the next with the load of the machine. Over
the three corners the cut saves about 5 of the sampler's 55 computer minutes, which is under one
minute of the spec stage on eight cores.

Sign-off run
------------

The clean-clone sign-off run of commit 8e5da30 (``.ci/run`` with an empty HOME on the same
machine, 2026-12-25) tried two changes that are not kept. Its nominal runs took signoff's netlist
with parallel devices merged (``doc/failures.rst``, Merged devices in runs without mismatch
stopped the ring's start-up at typical), and every ngspice run took a slot file of as many as
the machine has cores, with the loop bench's runs on priority slots of their own. The spec stage
took 50.5 minutes (3,027 s) against 51.5 and ended in ERROR, because the ring bench at typical
stopped at its start-up. The ring benches at slow and fast took 7.8 and 10.1 computer minutes
against 13.9 and 17.9, but the loop benches took 44.5, 44.9 and 54.6 against 43.3, 42.2 and 52.1, and
the phases samples 48.8 against 38.8, so the spec stage's computer time fell only from 392 to
about 380 minutes, and the slots did not show the saving they were for.

The clean-clone sign-off run of commit e3454c0 (the benches of d48a984, whose CI run was
stopped at 7,200 s in its fault stage; ``.ci/run`` with an empty HOME on the 8-core development
machine of 2026-12-25) ended green in 66.5 minutes: set-up and tests 2 minutes, the spec stage
51.5 minutes (3,089 s, ``signoff/pll.toml`` OPEN with 37 of 46 items), the fault stage 12.6
minutes (757 s, 3 of 3 faults caught) and SIGNOFF PASS on ``signoff/ring.toml`` (98 s in its spec
stage). The spec stage used 392 computer minutes, 95 % of its eight cores. The same benches took
91.3 minutes of spec stage on the development machine of ab7e0ee's run, 1.77 times as long, and
the CI run of d48a984 had passed its spec stage and not ended its fault stage after 120 minutes,
which puts that machine at 1.8 to 2.3 times this one. In that run the DAC bench at typical
stopped on a carry run without the PSP models (``doc/failures.rst``, Carry run without a netlist
in the sign-off run); the row that the bench gives, ``dac_carry_step``, is on the pending list,
so the verdict stayed OPEN.

.. list-table::
   :header-rows: 1

   * - Bench (run of e3454c0)
     - Computer minutes, typical / slow / fast
     - Wall minutes, typical / slow / fast
   * - ``loop``
     - 43.3 / 42.2 / 52.1
     - 30.1 / 28.0 / 34.2
   * - ``model``
     - 14.5 / 14.4 / 21.9
     - 11.1 / 13.7 / 15.8
   * - ``ring``
     - 14.0 / 13.9 / 17.9
     - 12.5 / 12.2 / 16.9
   * - ``divider``
     - 9.6 / 9.8 / 13.4
     - 6.8 / 6.8 / 7.5
   * - ``idac``
     - 6.6 (stopped) / 8.1 / 9.6
     - 5.2 / 5.1 / 4.9
   * - ``pump``
     - 3.4 / 3.5 / 3.5
     - 8.3 / 8.4 / 8.4
   * - ``sampler``, 30 mismatch samples
     - 16.7 / 15.9 / 14.9
     - 13.0 / 12.4 / 4.8 (first start to last end)
   * - ``phases``, one nominal run a corner, and 30 mismatch samples at typical
     - 1.1 / 1.1 / 1.4; 38.8
     - 1.2 / 1.1 / 1.5; 8.1
   * - ``bias``
     - 0.4 / 0.4 / 0.4
     - 0.9 / 1.0 / 1.5

Computer time is the user and system time of every ngspice process, read from ``/proc`` every 3 s;
wall time runs from a bench's first ngspice start to its last end. The loop benches ended 28 to 34
minutes into the spec stage, the model benches started at 34 and the divider bench at fast ended
it at 51. In the fault stage the model bench took 5.4, 5.8 and 6.0 minutes at typical, slow and
fast, the third after the first two. The longest single simulation was the loop bench's
transistor run at fast, 18.4 minutes from its start to its end (16.6 computer minutes), and the
settling runs took 17.3 to 17.4 minutes.

The clean-clone sign-off run of commit ab7e0ee (``.ci/run`` with an empty HOME on the 8-core
development machine, one thread per ngspice run) took 113.1 minutes (6,784 s) up to the end of
``signoff/pll.toml``: set-up and tests 2 minutes, the spec stage 91.3 minutes (5,475 s) and the
fault stage 20.3 minutes (1,216 s, 3 of 3 faults caught). It ended in SIGNOFF FAIL, so the Makefile
did not start ``signoff/ring.toml``, which took 3.5 minutes in the run of f2ad1ee. The spec stage's
only failure outside the pending list was the pending row of ``model_frequency_step``, which that
run met at every corner (10.5, 18.2 and 8.5 %) with the ring's fingers merged, and which reads
27.3 % at slow with them apart. The merge is undone (``doc/failures.rst``, Merged fingers took one
mismatch draw), so the later commits run the benches of that run with the ring of f2ad1ee.

Against the run of f2ad1ee the phases bench runs a third fewer steps, the divider's counting runs
take 20 steps an input cycle in place of 50, the DAC bench runs each carry on its own, the sampler's
operating point converges without stepping, and the model bench runs every ring point of its law
and every run of a stage side by side. Computer time, the user and system time of every ngspice
process read from ``/proc`` every 3 s, came to 699 minutes in the spec stage, 96 % of its eight
cores.

.. list-table::
   :header-rows: 1

   * - Bench (run of ab7e0ee)
     - Wall minutes, typical / slow / fast
     - Computer minutes, typical / slow / fast
   * - ``loop``
     - 53.0 / 51.1 / 58.5
     - 83.6 / 79.9 / 95.5
   * - ``model``
     - 17.8 / 19.2 / 23.8
     - 22.6 / 22.5 / 33.9
   * - ``ring`` (fingers merged)
     - 18.8 / 17.4 / 28.7
     - 20.1 / 18.3 / 31.6
   * - ``divider``
     - 14.6 / 14.7 / 13.8
     - 17.7 / 17.7 / 23.6
   * - ``idac``
     - 8.8 / 8.4 / 8.8
     - 15.6 / 14.8 / 17.5
   * - ``pump``
     - 14.7 / 14.0 / 13.9
     - 6.4 / 6.2 / 6.3
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 50.9 / 117.0 / 39.3
     - 34.0 / 35.2 / 30.1
   * - ``phases``, 30 mismatch samples at typical, sum, and one nominal run a corner
     - 64.1; 2.2 / 1.9 / 2.4
     - 54.4; 2.1 / 1.8 / 2.3
   * - ``bias``
     - 1.5 / 1.1 / 1.2
     - 0.9 / 0.7 / 0.8
   * - ``logic`` (no corner)
     - 3.5
     - 2.9

The model benches started 61 minutes into the spec stage, against 73 in the run of f2ad1ee, and
the divider bench at fast, started at 77 minutes, ended it alone with three runs at a time. The
divider bench now runs its six runs at once, which took 7.1 minutes at fast with the same
figures (``signoff sim signoff/pll.toml divider --corner fast``, alone), and the DAC bench six of
its eleven. In the fault stage the model bench under the weak-pump fault took 552, 567 and 656 s
at typical, slow and fast, two at a time, since signoff gives each of the three faults two of the
eight cores.

The clean-clone sign-off run of commit f2ad1ee (``.ci/run`` with an empty HOME on the 8-core
development machine, one thread per ngspice run) ended green but took 144.3 minutes in all
(8,660 s), over CI's 120: set-up and tests 2 minutes, the spec stage 111.9 minutes (6,715 s,
``signoff/pll.toml`` OPEN with 37 of 46 items), the fault stage 27.3 minutes (1,640 s, 3 of 3
faults caught) and SIGNOFF PASS on ``signoff/ring.toml`` (213 s in its spec stage). Its figures
are those of the ``signoff sim`` runs of efda399 to the last digit where both printed them. The
table gives each bench's wall minutes from its run folder's start to its end, with every bench
running beside the others; computer time was not sampled. The spec stage is set by its computer
time: the model benches started 73 minutes into it, the pump and divider benches 75 to 87 and the
DAC benches 92 to 97.

.. list-table::
   :header-rows: 1

   * - Bench (run of f2ad1ee), wall minutes
     - typical / slow / fast
   * - ``loop``
     - 55.9 / 53.7 / 65.1
   * - ``model``
     - 25.1 / 23.4 / 33.3
   * - ``ring``
     - 24.5 / 23.8 / 34.3
   * - ``divider``
     - 22.6 / 22.4 / 24.0
   * - ``idac``
     - 18.1 / 17.5 / 15.1
   * - ``pump``
     - 11.9 / 12.2 / 12.5
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 55.4 / 117.8 / 36.9
   * - ``phases``, 30 mismatch samples at typical, sum, and one nominal run a corner
     - 123.2; 4.0 / 3.8 / 4.8
   * - ``bias`` (supply-ramp and reset decks)
     - 1.5 / 1.5 / 1.7
   * - ``logic`` (78 cases, no corner)
     - 3.1

Against the run of a515a9c (75.8 minutes) the loop benches took 1.6 to 1.7 times as long, and the
settling run at typical took 2,065 s (101,617 steps at 20.3 ms) against 1,197 s then. The bias
bench's reset deck and the logic bench's 15 reset cases add under 5 computer minutes. A run within
CI's 120 minutes on this machine needs about a quarter less computer time in the spec stage.

The CI run of commit efda399 did not finish within its 120 minutes: its spec stage took 115
minutes (6,894 s), where the same benches took 59 in the run of a515a9c, and the model bench at
fast did not finish within its 30 (it has 60 since). On the development machine of that day the
same code ran one bench and corner at a time with ``signoff sim``, one thread per ngspice run:

.. list-table::
   :header-rows: 1

   * - Bench and corner (efda399), beside
     - Wall
   * - ``loop`` at slow, beside the ``model`` bench at fast for its first 17 minutes
     - 52.3 minutes (``run_s`` 3,138 s); settling run 1,965 s of ngspice's elapsed time for 86,761
       steps and 14,132 rejected ones (19.5 ms a step); transistor run 1,466 s for 24,550 steps
   * - ``model`` at fast, beside the ``loop`` bench at slow
     - 16.9 minutes (``run_s`` 1,013 s)
   * - ``bias`` at slow (supply-ramp and reset decks side by side), beside one loop bench
     - 47 s
   * - ``logic`` (78 cases, no corner), beside nothing
     - 2.9 minutes

The settling run at slow took 1,965 s nearly alone, against 1,236 s beside the whole spec stage in
the run of a515a9c. Copies of the settling deck at slow with the bias cell of efda399 and of
b07b1d5, from the same operating point, ran their first 390 ns in 388 and 393 s beside each other,
so the bias cell's two clamps do not set its pace.

The clean-clone sign-off run of commit a515a9c (``.ci/run`` with an empty HOME on the 8-core
development machine) took 75.8 minutes in all (4,546 s) and ended green, with 59.0 minutes in its
spec stage (3,538 s, ``signoff/pll.toml`` OPEN with 34 of 44 items), 14.3 minutes in its fault
stage (860 s, 3 of 3 faults caught) and SIGNOFF PASS on ``signoff/ring.toml``. Against the run of
a5ae7d6 the settling runs carry the ring's load as a capacitor and the model bench runs its
sampler legs and band search side by side. The loop benches printed 32.0, 32.1 and 40.8 minutes at
typical, slow and fast (``run_s``), against 38.5, 41.9 and 44.3, and the settling runs took 1,197 s
at typical and 1,236 s at slow. The spec stage is still set by its computer time: the model
benches started 41 minutes into it and the DAC benches 51 minutes, each when eight earlier bench
runs had ended, and the DAC benches ended it.

An earlier clean-clone run of commit 1143e72, with the bias cell's pull-ups (``doc/failures.rst``,
Bias), was stopped 29 minutes into its spec stage, when the loop bench at typical had failed to
find its fit run's operating point.

The clean-clone sign-off run of commit a5ae7d6 (``.ci/run`` with an empty HOME on the 8-core
development machine) took 83.1 minutes in all (4,985 s) and ended green, with 60.1 minutes in its
spec stage (3,603 s, ``signoff/pll.toml`` OPEN with 34 of 44 items), 20.7 in its fault stage (3 of
3 faults caught) and SIGNOFF PASS on ``signoff/ring.toml``. The loop benches printed 38.5, 41.9 and
44.3 minutes at typical, slow and fast (``run_s``), and the longest single simulation was the
settling run at slow, 31.3 minutes (1,878 s of ngspice's elapsed time).

The clean-clone sign-off run of commit c81cc52 (``.ci/run`` with an empty HOME on the 8-core
development machine) ran its spec stage whole in 54.2 minutes (3,249 s) and was then stopped in
its fault stage. Its spec stage ended in ERROR rather than OPEN, because that commit had taken the
``model_frequency_step`` row off ``signoff/pending`` once the row was met, and ``signoff`` reports
an error for the lock's ``out_of_reach`` record of that row, which it reads as a file name. The row
went back on the list with a reason that starts with ``tool:``. The table gives the run times that
the benches printed themselves (``run_s``), in wall minutes with every bench running beside the
others.

.. list-table::
   :header-rows: 1

   * - Bench (run of c81cc52), wall minutes
     - typical / slow / fast
   * - ``loop``
     - 33.8 / 36.0 / 39.0
   * - ``model``
     - 13.7 / 12.6 / 15.5
   * - ``ring``
     - 11.0 / 10.5 / 15.1
   * - ``phases``, one nominal run a corner
     - 8.0 / 7.9 / 8.9

The clean-clone sign-off run of commit f9891f0 (``.ci/run`` with an empty HOME on the 8-core
development machine) took 95.4 minutes in all (5,725 s) and ended green, with 72.4 minutes in its spec stage, 20.0 in its fault stage (3 of 3 faults caught) and SIGNOFF PASS on `signoff/ring.toml`. The
loop bench's settling run carries a time-step comb over its first 100 cycles after close for the
acquisition row, which adds about 31 % to its steps, and the ``idac`` bench is new. The table gives
each bench's wall minutes from its run folder's start to its end, with every bench running beside
the others; computer time was not sampled.

.. list-table::
   :header-rows: 1

   * - Bench (run of f9891f0), wall minutes
     - typical / slow / fast
   * - ``loop``
     - 40.3 / 43.8 / 46.6
   * - ``ring``
     - 19.1 / 18.5 / 31.3
   * - ``model``
     - 15.5 / 14.8 / 18.5
   * - ``divider``
     - 9.7 / 9.3 / 10.3
   * - ``idac``
     - 8.8 / 8.4 / 4.7 (stopped without an operating point at ``ctl`` 0.55 V)
   * - ``pump``
     - 5.4 / 5.6 / 5.1
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 43.3 / 91.7 / 37.9
   * - ``phases``, 30 mismatch samples at typical, sum, and one nominal run a corner
     - 55.2; 2.2 / 2.0 / 2.4
   * - ``logic`` (no corner)
     - 1.1


The clean-clone sign-off run of commit 9655bb4 (``.ci/run`` with an empty HOME on the 8-core
development machine) took 88.7 minutes (5,324 s) and ended green: ``signoff/pll.toml`` in SIGNOFF
OPEN, with every failed row on the pending list and 3 of 3 faults caught, and ``signoff/ring.toml``
in SIGNOFF PASS. Set-up and tests took 0.6 minutes, the spec stage 69.6 minutes (4,175 s), the
fault stage 17.1 minutes (1,028 s) and ``signoff/ring.toml`` about 1.5 minutes. That is over the 75
minutes that the extracted ring in the loop is given. The same settling run at typical, the same
deck with the same figures to the last digit, took 16.0 ms a step in the run of aa68ff1 and 23.1 ms
in this one, so the machine ran about 40 % slower; the run of aa68ff1 took 85.6 minutes with the
loop bench at fast stopped early. The cut that is left to make is in computer time, since the spec
stage keeps all eight cores busy until the model benches start: the ring bench's band runs take
2,500 steps a point whatever the corner, which is 36 to 49 measured cycles at fast where 8 are
needed, and the loop benches' three chains take about half of all computer time.

.. list-table::
   :header-rows: 1

   * - Bench (run of 9655bb4), wall minutes
     - typical / slow / fast
   * - ``loop``
     - 37.5 / 37.4 / 44.0
   * - ``ring``
     - 39.8 / 36.6 / 47.2
   * - ``model``
     - 12.0 / 11.7 / 14.4
   * - ``divider``
     - 7.7 / 7.7 / 6.7
   * - ``pump``
     - 5.3 / 5.3 / 5.5
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 73.8 / 33.0 / 23.4
   * - ``phases``, 30 mismatch samples at typical, sum, and one nominal run a corner
     - 64.6; 2.1 / 2.0 / 2.4
   * - ``model`` under the weak-pump fault
     - 7.3 / 7.0 / 10.1

The walls run from each run folder's start to its end with every bench running beside the others;
computer time was not sampled in this run. The sign-off starts the benches in the order of the rows
that use them, eight at a time, so the model benches started 54 minutes into the spec stage, after
the sampler and phases samples, and ended it. Splitting the model's ctl deck into the loop side
and the ring (``doc/failures.rst``) took its ctl runs at fast from 420 s to 113 s of ngspice time.

The clean-clone sign-off run of commit cd381ff simulated the extracted ring. Its settling runs
took 19.4 to 19.7 ms a step (77,662 steps, 25.5 minutes at typical, and 25.6 minutes at fast, the
longest single simulation of that run), its open-loop fits 33 to 47 ms and its transistor runs 32
to 47 ms, against 14 to 15, 29 to 41 and 28 to 38 ms in the run of e5b3d71 described above. The
extracted ring holds 355 devices, every MOS finger its own, and 642 wiring capacitors, and the ring
bench now loads ``ck[1]`` and ``ck[3]`` with the prescalers.

.. list-table::
   :header-rows: 1

   * - Bench (run of cd381ff)
     - Wall, typical / slow / fast
     - Computer, typical / slow / fast
   * - ``loop``
     - 35.6 / 32.3 / 39.6
     - 54.1 / 50.7 / 61.3
   * - ``ring``
     - 28.3 / 17.0 / stopped at 30
     - 22.8 / 19.5 / 27.6
   * - ``model``
     - 12.1 / 11.7 / 17.2
     - 10.7 / 10.2 / 24.8
   * - ``divider``
     - 7.6 / 7.9 / 7.4
     - 13.3 / 13.5 / 15.1
   * - ``pump``
     - 4.5 / 5.1 / 5.2
     - 3.1 / 3.1 / 3.3
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 35.1 / 55.8 / 24.8
     - 20.3 / 21.9 / 20.9
   * - ``phases``, 30 mismatch samples at typical and one nominal run a corner, sum
     - 55.8 / 1.8 / 2.0
     - 50.7 / 1.6 / 1.8
   * - ``logic`` (no corner)
     - 1.0
     - 0.8

The whole ``.ci/run`` took 80.3 minutes (4,816 s) on eight cores with an empty HOME and ended in
SIGNOFF FAIL (``doc/failures.rst``). The spec stage took 61.4 minutes (3,686 s) and the fault stage
18.2 minutes (1,092 s, 3 of 3 faults caught), of which the model bench's rerun under the weak-pump
fault took 36.5 computer minutes over the three corners. Because ``signoff/pll.toml`` failed, the
Makefile stopped before ``signoff/ring.toml``. The ring bench at fast, whose ngspice runs start at
nice 10, had not finished its band runs beside the three loop benches when the default 30-minute
limit stopped it. It now has 60 minutes. ``signoff run signoff/ring.toml`` (DRC, LVS, extraction,
the range bench at three corners and the layout fault) takes 2.1 minutes alone.

The whole ``.ci/run`` in a clean clone of commit e5b3d71 took 54.1 minutes on eight cores
(3,245 s), with an empty HOME, and ended in SIGNOFF OPEN. Set-up and tests took 0.6 minutes, the
spec stage 41.5 minutes and the fault stage 12.0 minutes (3 of 3 faults caught). The same code
without the model bench's rerun under the weak-pump fault (commit 29ea906, whose fault was judged
by the pump bench) took 43.8 minutes, with the spec stage at 37.8 minutes, and its block runs
took about 15 % less time per step on the same machine. The table gives each bench's wall minutes
in the run of e5b3d71, from its run folder's start to its end with every bench running beside the
others, and its computer minutes, the user and system time of its processes read from ``/proc``
every 3 s. Runs shorter than 3 s are missed, which leaves out the bias bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall, typical / slow / fast
     - Computer, typical / slow / fast
   * - ``loop``
     - 26.2 / 24.7 / 28.7
     - 39.6 / 38.8 / 47.6
   * - ``model``
     - 9.3 / 9.2 / 9.4
     - 7.3 / 7.5 / 10.2
   * - ``divider``
     - 7.1 / 7.1 / 5.6
     - 12.3 / 12.4 / 13.1
   * - ``ring``
     - 5.1 / 4.3 / 8.3
     - 6.1 / 5.1 / 10.1
   * - ``pump``
     - 5.0 / 5.0 / 5.1
     - 3.0 / 3.1 / 3.1
   * - ``sampler``, 30 mismatch samples, sum of their runs
     - 29.5 / 54.0 / 31.9
     - 22.4 / 20.3 / 18.9
   * - ``phases``, 30 mismatch samples at typical and one nominal run a corner, sum
     - 29.8 / 0.9 / 1.0
     - 25.3 / 0.7 / 0.8
   * - ``bias``
     - 0.0 / 0.0 / 0.0
     - not read
   * - ``logic`` (no corner)
     - 1.0
     - 0.8

The spec stage used 308 computer minutes of the 332 that its 41.5 minutes on eight cores hold. The
loop benches ended 25 to 29 minutes into it, and the divider bench, whose rows come last in the
sign-off's order, ended it. The slow sampler samples ran while the loop benches held most cores,
so their wall time is nearly twice that of the other corners for the same computer time. The fault
stage reruns the model bench at every corner under the weak-pump fault (21.8 computer minutes, the
lock-time row must move), the pump bench at every corner under the source-finger fault (7.9) and
the logic bench under the accumulator fault (0.6).
