Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that the design
now carries.

Bias
----

Bandgap amplifier latched at the slow corner and -40 C
   A DC sweep found a second operating point with the bandgap output at 1.57 V, the amplifier's input
   pair in triode and its tail fed from the core gate. The tail is now set by an rhigh resistor, and
   ``benches/bias_check.py`` starts from a forced latched state and checks that the cell escapes.

Amplifier loads widened for headroom
   Wider loads added 13 mV of offset at the bandgap output and raised its drift to 8.9 mV. The loads
   went back to the core's current density.

Start-up pull-down too strong
   ngspice stopped with a time step too small in the core npn on the enable edge at the slow corner.
   The pull-down is now a weak 0.5/4 um device.

No operating point at the fast corner
   With npn diodes on the outputs the HBT self-heating node went to NaN. The subcircuit now carries
   ``.nodeset`` lines, and the operating point converges at every corner.

DC sweeps landed on a false state
   Sweeps continued from one operating point converged at the cold corners to a bandgap voltage 2 to
   3 % high. The bench now takes a fresh operating point at every pin voltage and temperature, and
   other benches read this cell from operating points or transients.

Bandgap settles 0.7 us after a supply ramp at slow
   With ``vdda`` and ``en`` ramped together over 5 us, ``vbg`` is 0.909 V at the ramp's end at slow
   and comes within 1 % of its final value 0.71 us later, set by the amplifier's 1 MHz loop with
   its 1.9 pF compensation. It is within 1 % by the ramp's end at typical and fast. The sequencer
   waits 200 reference cycles (2 us) after ``en_bias``, and ``bias_startup`` holds the settling to
   half of that. With the weaker start-up sense (below) the settling at slow is 0.045 us.

Loose tolerance hid the bandgap's drift
   At the default ``reltol`` the output moved by +/-12 mV between points of a temperature sweep. The
   static deck runs at ``reltol=1e-5``.

Start-up released below the working range at -40 C
   At the fast corner an op-only copy of the pump testbench with the PFD of c943794 found no
   operating point (2d4c0ed, schematic). Newton ran to NaN in the PFD, both gmin steppings and
   source stepping failed, and the transient op stopped with a time step too small in ``xq1``. The
   bias cell alone converges by Newton, but with Newton skipped its dynamic gmin stepping stalled at
   54 nS, also with ideal sources on ``en`` and the output pins. It passed at -20 and 27 C. With a
   50 to 100 nS shunt on every node the cell rested at a ``vbg`` of 0.58 to 0.60 V, with ``qa`` at
   0.55 to 0.58 V, the amplifier's tail off and ``gbg`` at 1.19 V held only by leakage, because the
   2/0.45 um start-up sense ``xmsd`` let go of the pull at 0.56 V while the npn needs 0.78 V at
   -40 C. A core nodeset at the -40 C voltages, no nodeset, and stronger start-up or level-shift
   pull-ups left the stall in place. The sense is now 0.3/4 um, so the pull holds until ``vbg``
   passes about 0.87, 0.85 and 0.78 V at fast, typical and slow, and ``su`` rests at 77, 71 and 59 mV
   with ``xmsk`` off. The cell then passes gmin stepping at every corner, and the pump testbench
   with that PFD converges through dynamic gmin stepping at fast and slow without the transient op
   (7c6b958, schematic). ``benches/bias_check.py``, whose static deck at fast ended in the same
   failed transient op in ``xq1`` with the earlier sense, now runs at every corner and crossing. The
   output currents moved by less than 0.1 % wherever both cells converged, ``vbg`` by less than
   0.02 %, and the settling after the supply ramp at slow fell from 0.705 to 0.045 us (``bias``
   bench).

   The weak sense is not in the cell. In the clean-clone sign-off run of ae22b4b, with it, the
   pump start-up from ``vss`` and the matched PFD and sampler, the ring bench at typical stopped
   63 ps into a band run with a time step too small in ``xq1``, and the loop bench's fit run at
   typical found no operating point for its loop half, the transient op stopping in ``xq1``. The
   bias cell, the pump, the PFD and the sampler went back to their earlier sizes for the run of
   f9891f0. A start-up that holds at -40 C and leaves every deck's transient at typical alone is
   still to be found.

Start-up sense on the core current, fifth attempt
   The start-up read a copy of the core current instead of ``vbg`` (96c9a6b). ``xmsc``, a 1/2 um
   copy of the core pMOS, fed the diode ``xmsn``, and ``xmsd`` at eight times ``xmsn`` took ``su``
   down once the copy passed 27 to 73 nA. At the working point the copy carries 0.32 to 0.63 uA at
   the three corners and at -40 and 125 C, and ``su`` rested at 4 to 11 mV with ``xmsk`` off, so a
   state in which the core carries almost no current kept the pull on ``gbg`` whatever ``vbg`` the
   npn needs. The bias cell alone, with its pins on resistors, then converged by Newton, by gmin
   stepping alone and by source stepping alone at the three corners, at -40 and 125 C with typical,
   slow and fast models, and at both supplies at fast and slow (op-only decks, schematic), where
   with the 2/0.45 um sense gmin stepping alone fails at fast. ``benches/bias_check.py``, whose
   static deck at fast ends in a failed transient op with the present cell, ran at every corner and
   crossing. In operating points found by Newton ``vbg`` and the output pins moved by less than 1
   uV, and the bias bench's settling after the supply ramp at slow fell from 0.705 to 0.135 us.

   At fast the loop bench's band runs and its DAC deck then converged through dynamic gmin stepping,
   where on 405741d they need source stepping and the transient op, and the fit run's loop half
   converged through source stepping, where it needs the transient op. An op-only copy of the idac
   bench's deck at ``ctl`` 0.55 V converged through dynamic gmin stepping, where the bench on
   405741d fails even its transient op there. At typical the ring bench (extracted ring) ran its
   first nine band points on both ``ctl`` ends, each op through dynamic gmin stepping, and the loop
   bench's fit run took the whole deck's op through dynamic gmin stepping and ran its transient to
   the end (the ring extracted, the other cells schematic). The pump bench met every row at the
   three corners, its op by Newton at typical and through dynamic gmin stepping at fast and slow
   (net charge -0.37, 0.03 and 0.35 fC at fast, -0.36, -0.29 and 0.04 fC at typical and 0.61, -0.25
   and -0.01 fC at slow, restart 101.2, 102.5 and 104.1 %, schematic).

   Two decks went the other way, and the sense is not in the cell. The loop bench's transistor run
   at typical failed dynamic gmin and source stepping for its whole deck's op, and in an op-only
   copy of that deck the transient op stopped in a ring npn after 5 minutes, where the same copy
   with the present cell converges through dynamic gmin stepping in 33 s. Op-only copies of the
   model bench's pump deck at fast needed the transient op at all ten ``ctl`` levels tried from 0.25
   to 0.85 V, where the present cells converge through source stepping at 0.25 and 0.5469 V and need
   it at 0.5578 and 0.85 V. With the 1/2 um copy and a 4/2 um ``xmsd`` the transistor run at typical
   failed the same way. With the ``vbg`` sense of the present cell in series with the current sense,
   that op converged through dynamic gmin stepping in 38 s, but an op-only copy of the fit run's
   loop half at fast went back to the transient op. The pump's start-up ``xhns`` gated from ``vss``
   as in the fourth attempt (f59aad7) brought seven of the ten pump-deck levels through source
   stepping, but the fit run's loop half at fast then failed every step, its transient op stopping
   in ``xq1``, in the bench and in an op-only copy.

   In the ctl deck at fast and 0.5916 V on f59aad7, which needed the transient op with and without
   the pump's guess, dynamic gmin stepping converged in 2 to 3 s with the PFD's outputs replaced by
   ideal levels, with the PFD left in but not connected to the pump, or without the pump. Holding
   ``pa``, ``na``, ``nu`` and ``pu`` at ``dump`` through 10 Mohm, or taking the nodesets off the
   PFD's outputs, left the failure in place, and the transient op's result has the PFD in reset. A
   supply sweep of the bias cell alone at fast has a fold at ``vdda`` near 0.37 V, where ``vbg``
   jumps from 0.17 to 0.39 V and the up and down sweeps differ over 0.186 to 0.2 of the supply (0.19
   to 0.228 with the present sense), which source stepping has to jump. Which decks converge follows
   the whole deck's path through the solver rather than the bias cell's own state, and the benches
   keep their retries.

Core states at low supply that source stepping had to jump
   Below about 0.6 V of ``vdda`` at -40 C the cell's hv devices carry picoamps, so ``vbg`` and
   ``bt`` were set by leakage and the node shunts. In a supply sweep of the cell alone at fast (its
   pins on diodes, ``en`` scaled with the supply as source stepping does) the core had an off state
   with ``vbg`` near 0.2 V and an on state with ``vbg`` at the supply from 0.50 to 0.59 V, and the
   up sweep jumped by 0.29 V at 0.59 V (0.26 V at 0.49 V at typical, 0.12 V at 0.22 V at slow).
   Removing the start-up pull-down or its sense left the fold in place. Equal bleeds of 1, 10 and
   100 Mohm from ``vbg`` and ``bt`` to ``vss`` kept a fold or moved it up the supply (with 1 Mohm a
   false state held ``vbg`` at 0.55 V up to 1.7 V of supply). Equal ideal currents into both nodes removed it at
   1 nA and above and not at 0.1 nA, as did 100 Mohm to ``vdda`` and not 1 Gohm. hv pMOS pull-ups
   gated from ``x`` (0.15/20 um carries 5 to 26 pA at 0.45 to 0.5 V there) or mirrored from a
   1 Mohm leg left the fold. lv pMOS copies of a diode fed through 1 Mohm of rhigh
   remove it at all three corners. At 1/10 of the leg the bias bench's start-up missed its row
   (2.60 us at typical, 1.32 us at slow), because the copies hold ``vbg`` at the npn's ``Vbe``
   near 0.62 V, where the start-up sense lets go, at 1/107 it read 0.29, 0 and 0.87 us at fast,
   typical and slow, and at 1/533 the fold came back at typical. The sixth attempt used 1/267 (0.15/20
   um copies of a 4/2 um diode, 4 to 12 nA into each node at the working point, 1.2 to 1.4 uA in
   the leg, also while disabled).

   With the pull-ups (6642bf3, schematic) op-only copies of the model bench's pump deck converge
   without the transient op at all ten ``ctl`` levels from 0.25 to 0.85 V at the three corners,
   at fast through source stepping or dynamic gmin stepping where the cell of 5455e71 needs the
   transient op at seven of them. Op-only copies of the model bench's ctl deck at fast and code 656
   converge through source stepping at all ten levels, with and without the pump's guess, where
   5455e71 needs the transient op at five and eight. The pump bench meets every row at the three
   corners without the transient op (net charge -0.37, 0.03 and 0.35 fC at fast, -0.36, -0.29 and
   0.04 fC at typical, 0.61, -0.25 and -0.01 fC at slow, restart 101.2, 102.5 and 104.1 %), the
   bias bench reads ``vbg`` within 0.03 mV of 5455e71 and start-up times of 0, 0 and 0.765 us
   (0.705 us at slow before), and the ring bench at typical (extracted ring) meets its rows. The
   model bench at fast took its pump, sampler, ctl and divider decks without the transient op (lock
   time 1.04 us), and an op-only copy of the loop bench's whole deck at typical (extracted ring)
   converges through dynamic gmin stepping in 21 s, as with 5455e71. ``benches/bias_check.py`` at
   fast runs to the end (``vbg`` 1.04344 V, drift 1.22 mV, latch escape 5.21 us), where with
   5455e71 its static deck fails its transient op in ``xq1``, and the disabled cell now draws
   1.43 uA. An
   op-only copy of the fit run's loop half converges through source stepping at fast with ``ctl``
   presets centred on 0.55 and 0.75 V (5455e71 fails every step at 0.55 V), and at slow through
   dynamic gmin stepping. With presets centred on 0.35 V at fast, and at typical, the loop half still
   failed, its transient op in ``xq1``, until the counter's output ``div``, left floating in that
   half, was held at ``vss`` through 1 Mohm (``benches/loop.py``); then both converge through source
   stepping. The hold alone with the cells of 5455e71 fails there. Decks without node shunts, the
   loop bench's DAC deck and two of the idac bench's decks at fast, still reach their op through
   the transient op, as on 5455e71, and the bias cell alone in such a deck with Newton skipped
   fails dynamic gmin stepping with the pull-ups where it passes without. The benches keep their
   retries until a whole sign-off run shows them unneeded.

   The pull-ups are not in the cell. In the clean-clone sign-off run of 1143e72, with them and the
   earlier DAC, the loop bench at typical found no operating point for its fit run: the whole
   deck failed, and so did its loop half, the transient op stopping in ``xq1``, where an op-only
   copy of the whole deck on 5455e71's other cells had converged through dynamic gmin stepping in
   21 s. The run was stopped there, and the cell went back to its earlier form.

Bias not back after a reset with the supplies up
   With ``en`` low and ``vdda`` up, ``vbg`` decayed through ``xr2a`` into ``xq1`` and was held
   near the npn's ``Vbe``, 0.55 to 0.70 V at fast, where the start-up sense ``xmsd`` is on. When
   ``en`` rose, ``su`` stayed low, ``xmsk`` never pulled ``gbg``, and the core came back on
   leakage. At fast ``vbg`` was back within 1 % 9.48, 5.85, 3.80, 2.29 and 0.76 us after lows of
   0.1, 0.3, 1, 3 and 20 us (``bias`` bench, ed3db7f, schematic), where the sequencer enables the
   ring 2 us after ``en_bias``. The supply-ramp bench never met this state, because it starts
   from 0 V. In the logic bench's ``reset_after_lock`` cases at fast, with the ring's tails held
   off for those returns, the first search window counted a dead ring as too slow, the search
   ended on band 2 or 8 after lows of 0.1 to 1 us, and the loop did not lock at N = 24, 28 or 32,
   with ``cal_fail`` and ``lost`` both clear. ``xmk5`` and ``xmk6`` (1/0.45 um, gates on ``x``)
   now hold ``vbg`` and ``bt`` at ``vss`` while ``en`` is low, so every enable starts the core
   from zero through the start-up, as a supply ramp does. The worst return of ``vbg`` is then
   0.85, 1.60 and 0.33 us at typical, slow and fast, and of every output current 1.10, 1.64 and
   0.85 us, and the fifteen reset cases lock on the band found before the reset. At slow the
   time is the amplifier's 1 MHz loop settling from the start-up's release near 0.63 V.

   With the clamps two decks lost an operating point that they had found before. The loop bench's
   whole deck at typical failed dynamic and true gmin stepping and source stepping, and its
   transient op stopped in ``xq1`` after 12 minutes, where an op-only copy with the cell of
   ed3db7f converged through dynamic gmin stepping in 61 s. The pump bench at fast failed the
   same way. The same clamps placed earlier in the netlist converged the loop deck and not the
   pump's, and clamps whose gates were held at ``vss`` by a resistor and pulsed from ``en_h``
   through a capacitor failed the pump deck as well, so the failure followed the solver's path
   and not the clamps' state. Both benches now take their operating point as their transient's
   own, with the cell's internal nodes held by ``.ic`` at the cell's own op (the cell alone at
   ``reltol=1e-6`` with the deck's ``rshunt``), and the loop bench's seeding decks with the ring
   pulled off its balanced point, as its oscillator half was before. In op-only copies the pump
   deck at fast then converged through dynamic gmin stepping in 3 s and the loop deck at typical
   through source stepping in 167 s. The settling deck at fast, which had failed its own op and
   started from the fit run's, converges through dynamic gmin stepping.

   The new start moved the loop bench's fit run at slow by at most 0.07 % in frequency, and the
   ``model_frequency_step`` row, 12.0 % at slow in the run of a515a9c, read 27.3 % there (efda399),
   over its 20 %. The model and settling run each turn on single bang-bang decisions after the
   step; the row went back on the pending list.

Control logic
-------------

Asynchronous reset never fired in the reset test
   ``rst_n`` was declared at 0, which gives Icarus no falling edge. The bench drives ``rst_n`` from X
   to 0.

Icarus ``$isunknown`` on a concatenation
   Icarus reports every concatenation as unknown. The benches gather the outputs into one vector
   before the check.

Register writes lost just after reset
   A write within two cycles of ``rst_n`` rising is dropped by the reset synchroniser. The bench waits
   three cycles, and ``logic/registers.md`` states the rule.

Hold-in-bypass check could not see a jump
   The DAC register held the lock code, so a jump was invisible. The case now presets a different
   code, and a deliberately broken design fails it.

Tracking gain not reached when checked
   Lock is declared near the fourth gear, and the tracking gear comes later. The check runs 400
   cycles after lock.

Lock lost on leaving hold
   In the model testbench the ring drifted by 0.5 % while hold was set. On release the accumulator
   resumed at the tracking gain, 8 LSB took 256 cycles, and the sampler-run limit set ``lost``.
   Leaving hold now restarts the gear (design review finding 20).

Model testbench ran no test
   The cocotb runner replaces ``PYTHONPATH`` with its own path, so the test module was not found and
   ``vvp`` exited 0 with no test run. The runner puts ``logic/tb`` on its path, and the result reader
   refuses a run with no case or without its log and results file.

False failure in the reference-gap case
   The held ``dn`` drives ``ctl`` to 1.1 V during the four divided-clock cycles before the monitor
   turns the pump off, and ``ctl`` needs about ten more periods to settle. The free-running check now
   starts 40 periods into the gap.

Phase-domain model
------------------

Early divided edge dropped at reset
   A divided edge placed before the first reference edge lost its pump pulse, so the first correction
   was one-sided. The reset replays the early edge from its own time.

Lock refused with a sampler offset
   Lock was judged about zero phase error, so a sampler offset above about 7 ps never counted as lock
   although the loop settles on the offset. Lock is judged about ``sampler_offset_s``.

Modulus lowered in the middle of a count
   A count already past the new N gave a negative phase step. An edge is now produced at once.

Step error blind to a factor of two
   Normalised to the measured peak, a model response half the size of the measured one scored only
   18 %. The error is normalised to the RMS of the measured response, so half or twice the size scores
   50 or 100 %.

Sampler decision point off by 1.3 ps in the model bench
   A 20 ps maximum step moved the decision point, and an 8 ps coarse grid put a point on the
   turnover. The fine sweep runs at 5 ps steps on a 4 ns clock period, within 0.05 ps of a 2 ps run,
   with a 4 ps coarse grid and a 4 ps fine window. It has since moved to the reference period
   (``doc/model.rst``).

Model bench decks without an operating point
   At -40 C the bandgap needs the 10 Gohm node shunt, as in the divider deck. The ``ctl`` AC deck holds
   ``ctl`` with its AC source at the lock level, with the pump disabled and the bandgap started from
   the DAC deck's operating point. The same bandgap guess broke the pump deck at fast, which starts
   without it. That deck's op at -40 C still converges at some ``ctl`` levels and not at others, and
   fails at the lock level, so the model has no fast-corner figure.

Divider delay not settled at slow
   The two divided edges before 15 ns differed by 50 ps. The bench reads two later edges, which must
   agree within 5 ps.

Ring and phase buffers
----------------------

Fine loads at twice the minimum length did not tune
   With 0.8 um pMOS loads band 0 tuned by 1 % and band 7 was not monotonic in ``ctl``. A triode
   channel's charge grows with its overdrive, so the node capacitance rose with the conductance
   (28 fF/mS at 0.8 um against 5.4 fF/mS at 0.4 um). The loads are at 0.4 um, and their flicker
   noise goes into the jitter estimate.

Bare ring ran at 9 GHz in band 0
   Wire loads alone left band 0 far above the target. Each node now carries a fixed 40 fF MIM, the
   pairs are Nx = 3 and the bank switches are larger.

Tail mirror too close to the tail node
   A 22.5/1 um mirror had 0.4 V of saturation voltage under the tail node. It is 90/2 um, with 0.31 V
   under a 0.68 V tail node at 1.71 V and -40 C.

Initial-condition kick broke the operating point
   An ``.ic`` on the ring nodes stopped the transient's operating point once the bias cell was in.
   The bench starts the ring through two 5 fF MIM capacitors driven by kit inverters.

No operating point in the cold and hot crossings
   The HBT self-heating node went to NaN. The benches ran with ``rshunt=1e12`` and a ``.nodeset`` on
   the block pins, and the HBTs now have no thermal node (see the closed loop).

Bands 0 and 1 did not overlap at slow process and -40 C
   The pMOS is nearly off at 0.85 V there, and band 0's fine range fell to 16 % against an 18 % band
   step. The bank LSB went from 37 to 33 fF and the fixed capacitor from 25 to 40 fF, and the overlap
   there is 18.6 %.

Balanced prescaler clocks at the operating point
   With the ring at its balanced point ``ck[1]`` and ``ck[3]`` are balanced too, and the prescaler's
   latches have no well-posed state, so gmin and source stepping fail at slow and fast. The phases
   bench pulls ``ck_p[1]`` and ``ck_p[3]`` down through 3 um kit nMOS during the op and releases them
   with the start-up kick, with identical off devices on every pin. The loop bench's whole deck meets
   the same failure (Closed loop).

Kick on one stage skewed the phases
   Start-up caps on stage 0 alone added 0.18 degrees of quadrature error. The kick goes to all eight
   ring nodes.

Quadrature and duty under mismatch
   Over 30 samples at typical the largest spacing error was 3.6 degrees mean and 1.3 degrees sigma,
   and the duty cycle reached 46.8 % at mean less 3 sigma. Three sizings were tried first: the buffer
   pair as one Nx = 2 device (4.0 and 2.9 degrees on two seeds), as two Nx = 1 devices (3.6 degrees
   mean over 30 samples, now in the cell), and as four Nx = 1 devices with the ring pairs as three
   (2.3, 1.4 and 1.8 degrees on three seeds, band 0 7 % slower). Runs with mismatch on one group at a
   time (``doc/mismatch.rst``) then put the whole spread on the HBT pairs' Vbe offset, 7.6 degrees at
   3 sigma from the ring pairs alone and 4.7 degrees from the buffer pairs, with 0.5 degrees from
   their capacitance. Four Nx = 1 units in the ring pairs cut the ring's part to 2.7 degrees for
   3.2 % of band 0, which the fixed MIM bought back. Four in the buffers would cut theirs to 2.7
   degrees but cost 6.9 % of band 0, more than the extracted ring's top at slow (3.61 against the
   3.45 GHz margin) can give, so the buffers keep two units. With four-unit ring pairs on the
   extracted ring the duty rows are met (47.5 and 52.5 % at 3 sigma) and the spacing reads 6.5
   degrees at 3 sigma against 3 degrees. About eight units a side in both pairs would reach it. A
   circuit less sensitive to the pairs' offset, such as a larger swing or emitter degeneration, was
   not tried.

Follower pull-up pumped up the off bank node
   An nMOS follower from ``vddl`` with its gate on the bank bit's complement was tried as the pull-up
   of the off bank switches, to sit their drains a threshold below ``vddl``. It can only source
   current, so it clamps the node's low point, and the swing pumps the node up until its peak sits
   near the clamp level plus the whole swing. In a one-bit deck at fast with a 0.22 V sine for 3 us,
   the MSB node's peak climbed from 1.16 to 1.26 V and was still rising. The ring bench's 6 to 9 ns
   windows would have shown only the start. The pMOS pull-ups stay, at 1.40 V largest stress against
   the 1.65 V limit.

Deck edited under a running bench
   ``benches/ring.py`` reads ``benches/ring.sp`` again for each of its runs, so a bench that started
   before an edit ran its later points on the new deck. Figures that compare two decks are taken
   from separate exports of each commit.

Ring bench past its time limit at fast
   With the prescaler loads and the extracted ring the ring bench takes about 20 minutes alone at
   fast. In the sign-off run of cd381ff its ngspice runs, which start at nice 10, shared the cores
   with the three loop benches and had not finished the band runs when the default 30-minute limit
   stopped them, so the ring rows were not measured at fast. The bench now has 60 minutes.

Ring layout
-----------

Pair units placed twice in a row
   The row order string already held the four units, and repeating it by half the unit count put
   eight units in a row over the next stage (CntB.g2, CntB.h1). One unit is placed per letter of the
   order.

Tail fingers overlapping
   The step to the next chunk of a tail was taken from the end of its source bar, not from the
   device's width, which put 612 contacts over gates (Cnt.j). The step is now the fingers' pitch plus
   a 0.9 um gap.

MIMs too close
   Stacked MIMs 1.5 um apart left 0.3 um between their Metal5 plates, where wide Metal5 needs 0.6 um
   (M5.f). The MIM pitch is the capacitor's length plus 1.9 um.

TopMetal1 spine notches
   A TopVia1 landing wider than the TopMetal1 spine, placed close to the fixed MIM, left notches
   under 1.64 um and TopMetal1 within 0.6 um of the MIM (TM1.b, MIM.e). The spine is as wide as the
   landing (2.1 um), and the landing sits 2.3 um above that MIM.

ntap inside thick-gate oxide
   The ntap of the fine loads' well needs 0.62 um of NWell and 0.27 um of ThickGateOx around its
   active area (NW.e1, TGO.a). Both boxes were widened.

pSD gap between pull-ups
   Pull-ups at a 4.2 um pitch left a 0.30 um gap in pSD, under the 0.31 um rule (pSD.b). One pSD box
   covers the row.

Metal4 columns too close
   Columns 0.5 um apart with 0.4 um via landings broke the 0.21 um Metal4 spacing (M4.b). Columns are
   at least 0.61 um apart, and the 0.8 um supply columns sit on a 1.3 um pitch.

lv pMOS source and drain shorted
   The kit's lv pMOS PCell draws each Metal1 stripe twice. The script split stripes into sources and
   drains by alternation, so each bar took both kinds, and every lv pMOS had its source on its drain
   (24 M1.b errors on the 4 um drivers as well). Each stripe is now taken once for each x.

vddl shorted to vss
   The three ptaps of every node load sat on the ``vddl`` Metal3 rail, so ``vddl`` reached the
   substrate through 24 taps and LVS found the two ports shorted. The ptaps sit on the ``vss`` rail.

Stage 0 units with open collectors
   The ``ph_p0`` Metal4 column stopped at the inner collector track of the upper unit row, and LVS
   counted nine devices where the schematic has eight. The column reaches the outer track.

Logic pMOS far from a well tie
   The only ntap sat at the far end of the logic row's pMOS well (LU.a, 20 um). An ntap tied to
   ``vddl`` was added at the well's start.

Via3 spacing at the logic row's ptap
   The ptap's via stack sat 0.3 um from the first nMOS source stack (V3.b). The ptap shares the
   source's Metal4 column and via.

Partner coupling doubled the node wiring
   Collector and base tracks ran the whole 43 um half-width 0.3 um from the partner's track, which
   gave 26 to 30 fF from each p node to its n node out of about 60 fF of wiring, and the coupling
   counts about twice on a differential node. The tracks run only from their column to their own
   units, with the outer ones 1.1 um from the inner ones, which leaves 3.7 to 5.2 fF of coupling.

Extracted ring short of the top at slow
   With the 40 fF fixed MIM of the schematic, the extracted ring reached 3.27 GHz at slow against
   the 3.45 GHz margin row. The four-unit pairs and 36 fF of measured wiring on each node, against
   the 25 fF estimate, slowed band 0. The fixed MIM went to 20 fF.

Systematic spacing error from unequal node wiring
   On the extracted ring the nominal spacing error reads up to 1.86 degrees at slow against 0.15 on
   the schematic. The p nodes of stages 0 to 2 carry about 5 fF less wiring than the other five
   nodes, partly because each n output runs 22 um further to the cell's edge. The error stays
   within the 3 degree row but adds to the mismatch spread. Equal output runs and node columns are
   the next layout change.

Merged fingers took one mismatch draw
   The extraction gives every finger its own instance (355 kit devices, of which 32 HBTs in eight
   groups of four on the same nets). Merging each group alike in model, nets and parameters into
   one instance with ``m`` gave the same currents to 1e-14 A in a nominal deck. In the clean-clone
   sign-off run of ab7e0ee it cut the ring bench at typical and slow from 24.5 and 23.8 wall
   minutes (run of f2ad1ee) to 18.8 and 17.4, with every ring frequency within 0.1 MHz. Under
   mismatch, though, the kit draws the npn13G2 emitter area once an instance (``qarea``, 10 %
   sigma), so a merged group of four moved as one device where four fingers average four draws.
   The quadrature rows under mismatch read 8.02 and -8.68 degrees at 3 sigma in that run against
   5.95 and -6.89 in the run of f2ad1ee. The fingers stay separate instances.

Merged devices in runs without mismatch stopped the ring's start-up at typical
   A later try merged parallel devices only where the corner's header takes no ``_mismatch``
   section of the kit: the npn13G2 units of each switching device, and the MOS fingers of each
   bank and tail switch with their junction areas and perimeters summed by net, 307 kit devices
   in the extracted ring against 106. One ring point at typical (band 3, ``ctl`` 0.55 V) ran in
   20.2 s against 39.6 s at 3.7724910 against 3.7724903 GHz, and the ring and model benches at
   fast and the loop bench at slow (``signoff sim``) kept their rows' verdicts, with the ring
   bench's figures the same to the printed digit but one. In the clean-clone sign-off run of
   8e5da30, though, the ring bench at typical stopped at the first point of its slow-``ctl`` band
   job with a time step too small at 76 ps, on the bias cell's ``trs`` node, during the start-up
   kick. The same node stopped the ring bench with a 20-period window at typical, and the cell's
   npn ``xq1`` 11 of 30 phases samples with a 30-step search period: the bias cell's start-up in
   the ring decks sits near a numerical edge that a small change of the matrix or the time step
   tips over. ``trs``, the tail of the reference amplifier's pair ``xmr1``/``xmr2``, carries only
   its devices' capacitance: a copy of the failing job with 5 fF from ``trs`` to ``vss`` added to the bias
   cell ran all 16 points, where the copy without it stopped at the same step. The merge is not
   used until that start-up holds with a margin in the cell itself.

Closed loop
-----------

Fit extrapolated to the lock point at typical
   On the extracted ring the band search's band at typical runs at 3.34 GHz at mid ``ctl``, so the
   loop locks at 0.644 V. The whole-deck fit measured the ring at 0.47, 0.54 and 0.62 V, and the
   fitted law put the open transistor run 0.16 % slow at the lock point. The divided edge then
   drifted by 10 ps a cycle, every error in the first eight cycles had one sign, and the check that
   ``ctl`` moves against the error failed (``locked`` 0 in the sign-off run of ee25a5b). The fit's
   presets are now 0.1 V apart about the ``ctl`` that the band's frequency points to through the
   ring's relative gain (``fit_controls`` in ``benches/loop.py``).

Thermal nodes of the extracted HBTs
   Extraction keeps only ``Nx`` on each ``npn13G2``, so the extracted ring ran with the kit's
   thermal nodes. The whole loop deck and its halves found no operating point at slow in the run of
   ee25a5b. The extracted netlist now carries the schematic's ``selft=0`` and ``dtemp``
   (``doc/self_heating.rst``).

Spur window not found at slow
   In the sign-off run of cd381ff the settling run at slow locked (static phase 0.03 ps, tracking
   gear in the steady window), but the 16-cycle mean of its phase error wandered by up to 8 ps
   before the phase step, so it never stayed within the 2 ps of the static phase that the spur
   window asks for, and the spur row was not measured at slow. The replay of that run's waveform and
   logic trace showed the cause in the DAC, not in the gear schedule: the loop sat at code 527.4 to
   528.4, where the first-order modulator toggles the binary carry from 527 to 528 (five bits), and
   the phase error stayed flat at -6.5 ps while the accumulator rose through half a code, then rose
   by 10 ps over the next half. The pump alone is linear there (0.059 fC/ps from -16 to +16 ps at
   ctl 0.554 V, a pump and PFD transient at slow), and the DAC's static steps are even (DNL under
   0.05 LSB, ``benches/idac.py`` at slow). A transient of the DAC alone at slow, ctl held at
   0.554 V and the code bits driven by the modulator's pattern through kit buffers (a deck run
   outside the project's benches), gave 45.452 uA at code 527, 45.497 uA at 528 and 45.359 uA with
   the two alternating every cycle: each toggle cost 1.16 fC, 2.4 LSB-cycles, so the averaged DAC
   output fell as the fraction rose towards one half and the integral path's gain changed sign. An
   ammeter on every steering switch put 0.46 fC of the loss in the always-on offset path and
   0.55 fC in the eight on segments, units that did not switch at all: the reference cascode
   ``xnpk`` had its gate on ``vlog``, the rail of the switch inverters, which sagged by up to 27 mV
   at each code change, so the reference current and ``pb`` moved every unit. The cascode gate now
   has its own rail ``vcas``, a copy of the ``vlog`` generator that nothing else loads (2 uA).
   In the same transient the loss fell to 0.13 fC a toggle, the binary units' own cascode nodes:
   45.453, 45.458, 45.464, 45.482 and 45.500 uA at fractions 0, 1/4, 1/2, 3/4 and 1, monotonic.
   At ctl 0.75 V the same carry still loses 0.45 fC a toggle (45.450 uA at 527 against 45.428 uA
   alternating, 45.319 uA before the change), because the switches' shared node swings further
   between the dump at ``vss`` and ``ctl``; that carry is monotonic only below about 0.7 V until the
   dump side is held at ``ctl``, which is the DAC's next change. With the quiet cascode rail the loop
   bench at slow (``benches/loop.py`` run alone on the extracted ring at 98792ee, outside the
   sign-off) locked at code 527.6 with a static phase of 0.94 ps, found 38 periods within 2 ps and
   read a spur of -64.4 dBc; its model frequency step read 7.9 % and phase step 4.8 %. In the
   clean-clone sign-off run of 9655bb4 the settling run at slow locked at code 527.5 with a static
   phase of 0.08 ps, found 71 periods within 2 ps and read -65.0 dBc, with the model's frequency and
   phase steps at 17.7 and 6.8 %. The solo run's header and cells were not kept, so why its figures
   differ from the sign-off run's was not traced.

Whole transistor deck too slow for one run
   The whole deck ran at 29 ms a step at typical, so the 100-cycle closed loop with its band sweep
   and code fit would take 110 minutes. The loop bench now takes the two-run form at every corner: a
   settling run with a phase-domain oscillator and divider, and the whole deck for 18 reference
   cycles started in lock (``doc/simulation_time.rst``).

Settling run rang with a growing phase error
   With a behavioural oscillator and divider fitted to the transistor ring at typical, and every
   other block as transistors, the phase error swung from +160 ps to -980 ps and +1050 ps and was
   still growing after 56 cycles. The pump was dead after ``en`` rose, because its self-biased
   cascode loop stayed in its zero-current state. The pump now has an hv start-up current from its
   cascode reference and enable clamps on the cascode gates.

Pump restart of 0.3 us at loop close
   With the start-up current the pump still needs about 0.3 us after ``en`` rises to reach its full
   current, and until then its dump node sits near 1.2 V instead of following ``ctl``. Closing the
   loop with the pump's enable gave the transistor run a proportional gain of 4.5 % of the phase
   error a cycle against 30 % designed, and the charge shared from the dump node pushed ``ctl`` up by
   10 mV. The loop benches hold ``cp_en`` high from the operating point, so the pump is running when
   the loop closes. The restart itself is not mended, and it lengthens acquisition after the band
   search (``signoff/pending``: ``pump_restart``).

No operating point for the whole deck
   The npn13G2 thermal node sent Newton to NaN in the temperature limiter, and the bench then spent
   its whole 30 minutes retrying solver settings. Every HBT now runs without its thermal node and
   carries its own temperature rise (``doc/self_heating.rst``). With ``rshunt=1e10`` the whole deck's
   operating point converges at typical in 40 to 90 s.

No operating point for the whole deck at the fast corner
   At typical the whole deck converges through gmin or source stepping, and at slow it needs a
   starting guess on the ring, buffer and bias pins. At fast no setting found it: the guess,
   ``rshunt`` from 1e8 to 1e10, ``klu``, ``gmin=1e-10``, 100 gmin and source steps, the ring held
   off, and a first op at 27 C all ended in the transient op with a time step too small in the
   ring's first HBT, after 5 to 8 minutes each. The bench now takes the operating points of the
   deck's two halves there (below).

Whole deck's operating point lost at the settled state
   At typical the transistor run's op failed in a clean run where the same bench had converged a
   run earlier, because the settled ``ctl`` differed by 7 uV. The transistor run now takes the fit
   run's operating point, the same deck at another ``ctl`` and code, as its starting guess, and
   converges through dynamic gmin stepping in 37 s.

Settling deck lost the operating point that a plain op found
   The settling deck's transient operating point failed in the bandgap's npn while ``op`` on the
   same deck converged. Every loop deck now takes the operating point of a seeding run first and
   starts its transient from that solution as ``.ic``, and the bias cell's operating point from the
   DAC deck is the starting guess. The seeding run is a 2 ps transient whose own op holds the bias
   cell's internal nodes at the cell's own op (``Bias not back after a reset with the supplies
   up``).

Phase-domain oscillator broke the operating point
   Newton's trial values of ``ctl`` overflowed the exponential frequency law, and the phase node
   had no DC path, so ``0 * inf`` filled the matrix with NaN. The law clamps ``ctl`` to the fitted
   span, the phase node has 1 Mohm to ground, and its gate uses ``min`` and ``max`` (the B-source has
   no ``limit``).

Bandgap needs 1 us to start from a supply ramp
   A power-up start with ramped supplies left the bias off for the whole of a 400 ns run, and it
   reached 1.0 V at 1.0 us at typical. The loop decks therefore start from their operating point,
   not from a supply ramp.

Reference edge late at the PFD
   The bench reference reaches the PFD through a kit OR gate and the reference buffer, about 140 ps
   after its source edge, so a run aligned on the source started 108 ps early instead of 30 ps late.
   The transistor deck measures the first bench edge at the PFD and moves the source before the
   loop closes.

Integral path restarted in acquisition in the transistor run
   Loading the settled code left the accumulator at gear 0, and 4 LSB steps swung the phase error
   from -108 to +136 ps within 18 cycles. Before the loop closes the transistor deck gives the
   integral path twelve clocks with an alternating sign and the code held, which walks it to the
   tracking gear. The transistor run now holds the settling run's own gear and accumulator instead,
   and the twelve clocks remain in the deck without effect on that state.

Spur window longer than the transistor run
   ``measure.spur_dbc`` needs a window of more than 16 reference periods to resolve the 100 MHz
   sidebands. The transistor run closed for 18 cycles and the spur was taken over the last 17. The
   spur row now comes from the settling run, and the transistor run's ten-period spectrum is a
   cross-check.

Co-simulation ran silently without its image
   d_cosim went on when its ``.vvp`` file was missing. The loop bench fails when the log reports a
   missing image or a port-count mismatch.

Integral path never left reset in the co-simulation
   Icarus starts the co-simulated inputs at 0 without an edge, so the asynchronous reset never fired.
   ``rst_n`` pulses 1, 0, 1 in the first 5 ps.

DAC code unknown at the operating point
   d_cosim has no outputs at the operating point. ``ctl`` is held by a preset switch, an hv nMOS from
   a bench source, until the logic drives the preset code and the loop closes.

Ring enabled after the operating point started late
   The 6 pF tail-gate mirror charged through the enable gate for about 20 ns. The ring is on at the
   operating point in the loop decks.

PFD one cycle out of step at loop close
   Divided edges that came before the first reference edge left the PFD reporting 9.8 ns of early
   divided clock every cycle. The PFD now never sees an unpaired edge: the settling run's reference
   runs from the first grid edge, and the transistor run's reference is the divided clock through
   two kit buffers until the bench clock takes over.

No operating point of the whole deck at the fast corner
   Every solver setting failed, also at 27 C with fast models. Each half of the deck converged alone:
   the ring with its buffers and the divider, and the loop side with the bias. The ring and the
   divider together failed because the ring's balanced point leaves the prescalers' clocks balanced.
   The loop side failed because of the pump cell's nodesets. Where the whole deck's op fails, the
   bench now takes the ops of the two halves, the oscillator half with 2 kohm on ``ck_n[1]`` and
   ``ck_n[3]``, and starts the transient from the assembled node voltages as ``.ic``. An op with
   every node held by ``.ic`` leaves only the devices' internal nodes to Newton and converges. A
   ``uic`` start from the same values failed at once, because the internal nodes start at 0 V.

Operating points that depend on small changes
   A 6.8 um k driver in the sampler left the settling deck without an operating point at slow and
   fast, and the pump's starting guess, which the whole deck needs at typical, fails the loop half at
   fast. The sampler keeps its 5 um driver, and the halves get no guess on the pump.

Loop half without an operating point at the fast corner's settled state
   At fast the transistor run's loop half failed in the bandgap's npn, while the fit run's loop half
   converged. Two things differed, and each failed the op alone: ``ctl`` preset at the settled 0.59 V
   instead of the fit's 0.45 V, and the fit run's whole state as ``.nodeset`` on every node instead of
   the guess on the bias cell and pins. The transistor run's preset now starts at 0.45 V and steps to
   the settled ``ctl`` 1 ns into the run, 23 ns before the loop closes, and the halves take the fit
   run's own guess. Where the fit run needed the halves, the transistor run goes to them at once and
   saves the 6 minutes that the whole deck's op takes to fail. The halves do not go first at every
   corner, because at typical the fit run's loop half fails after 3 minutes in the same npn where
   the whole deck converges in 30 s.

Ctl deck without an operating point under the weak-pump fault
   With the pump's output mirrors at one finger, the model bench's ctl deck found no operating point
   at fast, so the planted fault on ``lock_time`` could not be judged there in the sign-off run of
   b01cbe7. The pump's starting guess in that deck is what the good pump needs at fast and what stops
   the weak one. The deck now takes the guess from its include and is run again without it where
   the op fails. With that, ``signoff sim signoff/pll.toml model --corner fast`` on a copy with the
   fault patch reads a lock time of 5.44 us, and 1.07 us on the good netlist, as in the sign-off run.

Pump and ctl decks without an operating point at fast, again
   In the sign-off run of aa68ff1 the loop bench at fast stopped in the pump deck at the lock
   ``ctl`` of 0.5578 V, and under the weak-pump fault the model bench's ctl deck failed with both
   forms at all three of its levels (0.5469 to 0.5569 V). The disabled pump leaves ``xcp.pa``, the
   node between the enable switch ``xhpa`` and the source cascode, held only by the 10 Gohm node
   shunts (0.07 V at fast). At -40 C Newton, gmin and source stepping then converged at some
   ``ctl`` levels and not at others a few mV away: the pump deck at 0.5528, 0.558 and 0.5628 V and
   not at 0.5578 or 0.5 V. Without the sampler the pump deck converged, and so did the ctl deck
   without the pump. In a converged op of the pump deck the sampler's output latch sat at its
   balanced point, both sides at 0.60 V, although the cell's nodeset asks for one state. A ``.nodeset`` on the floating nodes mended one level and broke others, and
   ``rshunt`` of 1e8 or 1e9 only changed which levels failed. ngspice's last resort, an operating
   point from a transient at the sources' DC levels, failed with its default 100 ns step and
   converged at all nine levels from 0.3 to 0.85 V with a 1 ns step (``optran 1 1 1 1n 10u 0``).
   The pump run's charge per cycle from that start agreed with a converged op's within 0.002 fC
   from the second cycle, and the run reads from the third. In the ctl deck the running ring made
   that transient slow, so the ring's loads on ``ctl`` now have a deck of their own
   (``benches/model_ctl_ring.sp``) at the same level, and the two admittances add, since ``vctl``
   holds ``ctl``. At fast and 0.5469 V the split gave 443.45 fF on ``ctl`` beside the filter against
   443.44 fF from the whole deck, with the filter's R and C the same, and at typical and slow the
   split model bench (run alone on the code of 95239b2) read 445.207 and 412.136 fF, as the whole deck did
   in the sign-off run of 9655bb4. The pump is unchanged: the
   floating node is the enable switch's drain while the pump is off, and ``pump_restart`` measures
   the enable. A small switch that holds ``xcp.pa`` while the pump is off was tried later and did
   not steady the op (``Idle holds in the pump``, below). In the clean-clone sign-off run of 9655bb4 the loop bench at fast locked (spur
   -72.7 dBc, static phase 0.90 ps), its pump deck converging through the transient op, and under
   the weak-pump fault the model bench read a lock time of 6.73 us at fast and 10 us (no lock in the
   run) at slow and typical, so the fault is caught at every corner.

Fit run's op form lost
   The fit run kept the form of its start (whole deck or halves) in a name that its ctl windows
   then reused, so ``fit_op_halves`` always read 0 and the transistor run at fast tried the whole
   deck's op first, 6 minutes lost in the sign-off run of b01cbe7. The form has its own name now.

Model started out of lock in the step comparison
   The model took the settling run's ``ctl`` and code, but its ring law from the ring deck sits about
   0.25 % apart from the whole deck's fit at the same ``ctl``, so it left lock at once and the
   comparison read 189 to 900 %. The model then took the steps from its own locked state, which
   gave 35 and 37 % at typical and 25 and 123 % at slow, and now runs on the settling run's fitted
   law from its traced state (below).

Step run started before the lock window
   With the step run 60 cycles after the loop closed, the slow settling run had only 27 cycles
   within 21 ps before the phase step, against the 32 that lock needs, so it read as not locked
   although it had settled. The step run started 85 cycles after the loop closed, and now starts
   144 cycles after it.

Settling deck without an operating point at typical
   In one sign-off run the settling deck's op failed in the bandgap's npn at typical with the bias
   guess, without it and with the pump's guess, while the same deck converged with another band and
   ``ctl``. Where the settling deck's own op fails, it now starts from the fit run's op of the whole
   deck as ``.ic``, renamed to the settling deck's nodes, without the ring's and the divider's.

Transistor run held away from its lock point
   The transistor run loaded the rounded settled code with the accumulator's fraction cleared and
   started 30 ps off the settled phase. In its 18 cycles the tracking gear moved the code by at most
   0.56 LSB, about 6 ps of proportional-path phase, so its last cycles held the rounding and the
   fitted law's error. At slow the static phase read 13.7 ps where the settling run read -1.1 ps.
   The transistor run now starts from the settling run's state at its 90th cycle after close: the
   logic is compiled with the accumulator, modulator residue, gear and last decision, which it holds
   until the loop closes, the DAC keeps that cycle's code, ``ctl`` is preset to the settling run's
   level and the reference comes that run's phase error after the divided edge. ``loop_logic``
   traces the integral path's state at every clock into ``logic_state.txt``, and the settling deck
   writes its waveforms so far and goes on, so the transistor run starts while the settling run
   still runs. Static phase comes from 32 cycles of the settling run at the tracking gear.

Correction sign read after it had died away
   The sign test compared ``ctl`` before close with ``ctl`` in the last period, when the 30 ps had
   decayed to well under 1 ps, so it saw the preset against the settled level, and its code test
   could fail a correct loop by one modulator step. The sign now comes from the first eight pump
   pulses after close. ``ctl`` is read 30 ps before the first rise of ``up`` or ``dn`` and 30 ps
   after the later fall, and the slope of these steps against the phase errors must be negative.
   A constant charge, such as the pump's mismatch, falls into the fit's intercept. The errors must
   also stay within the 20 ps lock bound.

Spur taken inside the close transient
   The spur window opened at close, while the pump still removed the forced 30 ps and the preset
   switch had just opened. The spur now comes from the settling run's ``ctl`` through the fitted law,
   over whole reference periods from the edge at which the error's 16-cycle mean has come within
   2 ps of the static phase to the phase step. The plain error dithers by 2 to 3 ps at the tracking
   gear, so a bound on each cycle's error never let the window open. The transistor run's ring
   spectrum over its last 10 periods is printed beside it.

First bench edge kicked the loop before close
   The transistor deck measures the first bench reference edge at the PFD and moves the later ones
   by that delay, so the first edge itself came about 150 ps late (-154 ps at typical, -121 ps at
   fast), and its pump pulse and sampler decision disturbed the start by about 6 ps. The fit run now
   gates off the divided clock's reference after its last window and sends one bench edge, whose
   delay to the PFD the transistor run takes out of its first edge.

Model steps taken during acquisition
   At slow the settling run took the phase and frequency steps 85 cycles after close, at gear 6,
   while its integral path still removed a frequency error, and the model rows read 23.3 and 48.6 %.
   The settling runs reach the tracking gear 77 cycles after close at fast and 102 at slow. The
   step run now starts 144 cycles after close, after 32 cycles at the tracking gear, which the bench
   checks. The phase-step row is met at every corner since, and the frequency-step row is not
   (``signoff/pending``).

Divided edge moved by the time step
   With the step run taken after the tracking gear, the slow corner still missed the phase-step row
   (23.6 %), because the settling run's error at the step edge read -77.7 ps for a 60 ps step and the
   model's -61.1 ps. The phase oscillator's divided edge came 16 ps early against its own phase node
   at that edge. The edge is a steep function of the phase, and where it falls away from a reference
   edge, which holds a PWL corner, a 77 ps time step jumped across it. A test deck of the oscillator
   alone moved its edge by up to 24 ps with a corner 100 ps away, and not at all with the corner on
   the edge. The step run now carries a PWL source with corners every 10 ps within 150 ps of each of
   its reference edges, which bounds the time step wherever its divided edges fall, for about 130
   more steps a cycle there. The slow corner then read 8.3 % on the phase step with the comb over the
   whole run, and 12.0 % in the sign-off run of de9b88c with the comb over the step run. Tighter ``reltol``
   also cured it in the test deck, but for the whole run, and ngspice does not take a new ``reltol``
   after ``resume``.

Model and settling run at different points of the limit cycle
   With the model started from its own locked state, where the bang-bang limit cycle stood at the
   steps differed between the model and the settling run, and the frequency step read 22.1, 28.5 and
   28.4 % in the sign-off run of de9b88c. Replayed on that run's saved waveforms and logic trace,
   the model started from the settling run's traced state with the ring deck's law left lock at once,
   because that law runs about 0.25 % from the whole deck's fit. With the fitted law it drifted 0.5 ps
   a cycle before the steps, because the DAC law through codes 256 and 768 sits 0.27 mV (half an
   LSB) above the DAC's output at the lock code. The model now runs on the settling run's own law
   and a DAC law through the codes four either side of the lock code, and starts from the traced
   state (attempt 4 on the frequency step). The replay then read 5.1, 7.3 and 7.9 % on the phase
   step and 22.3, 10.4 and 50.4 % on the frequency step at typical, slow and fast. The frequency
   step is chaotic in small changes: at typical a 37 uV move of the DAC offset took it from 8.0 to
   22.3 %, and a 20 % change of the pump current or dropping the sampler's memory moved it by 10 to
   30 points at each corner. At fast the model's response peaks at 17.7 ps against 23.4 ps, and no
   single parameter closed that gap while keeping the phase step.

Divided edge moved by the time step in acquisition
   The first comparison of the model with the settling run's acquisition read 24.3 % in the typical
   loop bench run of 7eb76ec. The model followed the run's phase node within a few picoseconds,
   but the divided edges that led the reference by 50 to 130 ps came up to 34 ps early against
   that node, under a time step of 96 ps with no PWL corner near them. The pump pulses followed
   the early edges, about 0.5 to 0.8 fC more charge each, so against the phase node alone the
   model still read 22.9 %. A second comb, with corners every 10 ps within 300 ps of each of the
   first 100 reference edges after close, now bounds the step there. The typical run of ebc99b5
   then read 5.8 %, with the model unchanged, and took 24,192 more steps (31 %) and 99 s more in
   its settling run. The step rows start from a later state of the same run, which moved with it:
   the phase step read 10.7 % against 8.5 % and the frequency step 26.7 % against 23.3 %.

Model's first reversal one cycle early at slow
   The loop bench at slow on the code of ebc99b5 read 38.1 % on the acquisition, against 5.8 % at
   typical. The model's error fell about 0.5 ps a cycle faster than the settling run's over the
   first four edges after close and stood at -0.4 ps at edge 4, where the run's stood at +1.7 ps.
   The sampler's threshold after a 0 lies at 0.47 ps there, so the model reversed one cycle early,
   its code stopped 4 LSB higher and its trough reached -133.1 ps against -167.5 ps. ``ctl`` in the
   model sat up to 0.1 mV below the run's over those cycles, which is the size of the gap, and a
   DAC offset 90 uV higher brought the model to 2.3 %. A delay of the DAC's current step after the
   code changes, which the model takes at the reference edge, would give that sign while the code
   falls by 4 LSB a cycle. Replayed on the saved runs with the old code's current held for 0.5 or
   1 ns after each edge, the model read 5.2 and 5.3 % at slow but 22.7 and 23.1 % at typical, so
   that delay alone does not explain both corners, and it has not been measured on the DAC.

   The RTL's integral path and the model's replica agree code for code, gear for gear and bit for
   bit from close on (``tests/test_model_integral.py`` replays the settling run's logic at close).
   The cause lay in the pump's charge at aligned edges. In the loop bench at slow on 405741d
   (extracted ring), which read 31.6 % again, the settling run's charge per cycle into ``ctl``,
   taken from its ``ctl`` waveform with the model's filter and DAC law, lay 0.17 to 0.49 fC above
   the model's pump charge at the run's own skew in each of the first 26 cycles after close, and
   0.32 fC above it on average over cycles 60 to 100, whatever the skew and its sign. The PFD,
   pump and sampler alone, replayed on the run's edges with ``ctl`` driven by the run's own
   waveform, read 0.20 to 0.30 fC above the model from the eighth cycle on, and the DAC alone on
   the run's codes and ``ctl`` read between -0.32 and +0.18 fC from its static law, so the
   pump's term was short. The model took ``pump_net_charge_c`` (-0.647 fC) from the model
   bench's pump run, whose sources are aligned but whose divided edge reaches the PFD pins 5.3 ps
   late through the ``div_clk`` buffer's load, and then added the one-sided charge of the skew
   at the pins once more. The fine run's own fit gives -0.378 fC at zero skew on the pins, within
   0.013 fC of its every cycle, and the model bench now takes that. On the saved run the model
   then reads 2.7 % in acquisition (trough -172.6 ps at edge 10 against -173.3 ps), 4.7 % on the
   phase step (10.4 % before) and 9.4 % on the frequency step (21.6 % before).

A stop condition fired again after resume
   ngspice's ``stop when`` stays armed after ``resume``, so a deck that writes its waveforms at the
   capture and resumes stops again at the next time point. The settling deck deletes the condition
   before it resumes.

Loop locked 3 to 4 ps away from the sampler's decision point
   In the sign-off run of 9655bb4 the sampler bench's nominal offset read -4.00, -3.60 and -1.65 ps
   at typical, slow and fast and the settling run's static phase -1.05, 0.08 and 0.90 ps, although
   the integral path holds the loop where the sampler's decisions balance. Both read the edges at
   the PFD's ``ref`` and ``div`` pins at half of ``vddl``. The settling deck's phase-domain
   oscillator drove ``div`` without the ``div_clk`` buffer that ``pll_top`` hangs on it beside the
   PFD, so its edge rose in 29 ps (10 to 90 %) instead of 37 ps, and the slower edge takes longer
   from its mid-level crossing through the PFD's input inverters. Without that buffer the sampler
   bench read -0.20, 1.75 and 1.11 ps, 3.9, 5.3 and 2.7 ps later, and 0.03 ps at typical with the
   loop's reference drive and oscillator edge as well. The source impedance and edge shape in front
   of the kit buffers moved it by 0.1 ps. The settling deck now carries the buffer, and its static
   phase at typical moved from -0.78 to -5.17 ps. The model bench's pump deck lacked it too, and
   its fine run moved from -0.72 to -4.55 ps. The sampler bench feeds both kit buffers through
   100 ohm like the loop decks' reference, and a test compares the cells on ``ref`` and ``div`` in
   the benches with those in ``pll_top``.

Retries that stay in the benches
   These retries are kept, each because the deck's operating point depends on the corner or the
   design in a way not mended yet. The root of the loop decks' ones is the bias cell's bandgap npn
   at -40 C, whose op depends on the starting guess. Holding the pump's idle nodes made none of
   them unneeded (``Idle holds in the pump``).

   - Loop bench: the whole deck's op, or else the ops of its two halves (typical and slow converge
     whole, fast goes to the halves at once because its whole op fails after 6 minutes).
   - Loop bench: the settling deck's own op, or else the fit run's op renamed to its nodes (the
     settling deck's op failed at typical in some runs).
   - Model bench: the ctl deck with the pump's starting guess, or else without it (at fast both
     start at once, because the good pump needs the guess there and a weak pump fails with it).
   - Model and loop bench: the pump deck's op without a guess, or else from the bias cell's op of
     the DAC deck (at fast either form fails at some ``ctl`` levels), and in each form the
     transient operating point with a 1 ns step where Newton, gmin and source stepping fail.
   - Model and loop bench: the ctl deck at the lock ``ctl``, or else 5 mV below or above it (at
     fast both forms failed at 0.5916 V and converged at 0.5866 and 0.5966 V, with R, C and the
     node's capacitance the same within 0.2 %). Its loop side also takes the transient operating
     point with a 1 ns step, and a level where the ring's own deck fails counts as failed.
   - Phases bench: further source-stepping settings where the op or a time step fails.
   - Pump bench: a second maximum time step where a transient stops with a time step too small at
     a PWL breakpoint.

Divider
-------

No operating point of the whole divider chain at the slow and fast corners
   The bench failed while the HBT thermal node was in. Without it the chain converges at every
   corner and at both crossings, and at slow process and -40 C the bandgap npn also needs
   ``rshunt=1e10``. The bench takes one operating point a run and stops with an error when it fails.
   A nodeset on every node, taken from a separate operating point, stopped the transient at 95 ps in
   the bias, so it was removed.

Miscount at 3.2 GHz in the sign-off run
   Every divided period was right to within 0.03 input cycles. At 3.2 GHz at typical the divided
   edge trails its clocking edge by almost exactly two input periods, and the modulus pattern moves
   the ``cml_to_cmos`` delay by 35 ps, so the edge fell on either side of an input edge. Counting
   input edges between divided edges then gave N + 1 and N - 1 in turn, and the failing cases changed
   with the time step. The bench now reads each period in input cycles from interpolated edge times,
   and a period counts as right only within 0.25 cycles of its count. The modulus reaches the
   prescaler at least 163 ps ahead of its sampling edge at 5 GHz at the slow corner, so there is no
   race.

Offset resistor in the prescaler's input pair
   A resistor between the input emitters gave 40 mV of offset so that a balanced input converged at
   -40 C, and it skewed the prescaler's clock. It is removed. Nodesets on one valid latch state make
   the operating point converge at every corner with a balanced input.

PFD, pump and sampler
---------------------

PFD flop slow on the clock edge
   With the clock device at the bottom of the stack its falling source pulled the floating node from
   1.2 to 0.8 V. The clock device sits next to the output node.

PFD reset loop settled mid-rail
   A two-sided keeper let the operating point settle half-way round the reset loop. The keeper is on
   the high side only, and the cells carry nodesets.

Net pump charge of -2 to -3 fC from output skew
   Each PFD output pair was an inverter and a pass gate, and the pass gate moved 20 to 60 ps early, so
   the dump switch opened before the ``ctl`` switch closed. Cross-coupled keepers align the outputs,
   with the up pair overlapping high and the down pair overlapping low.

Dump follower could not hold the dump node
   A five-transistor amplifier sank only its tail current, so the dump node rose to ``vdda`` and the
   off switch conducted, and a two-stage Miller version rang. The follower is a current-mirror
   amplifier for +/-75 uA with a cascoded output.

Source to sink ratio drifted 7 to 12 % over corners
   The sink's cascode gate came from a pMOS diode bias that moved with the corner. The pMOS
   reference's nMOS copies the sink's cascode and drain voltage, set by 2 uA into an rppd resistor.

Positive charge at ``ctl`` = 0.25 V
   The sink loses current at low headroom, and part of its overlap current came from the dump node. A
   1.6:1 input pair holds the dump node 20 to 30 mV below ``ctl``, which centres the charge. The
   offset reaches 30.5 mV at slow and 0.85 V, on its limit.

Time step too small at a PWL breakpoint
   A transient stopped at a breakpoint with a 2 ps maximum step and ran with 1.9 or 2.1 ps. The
   benches retry with the next step on that error alone.

Sampler first cut
   A resistive mid-rail reference never gave a 0, so the sense amplifier compares a differential copy
   of ``dn``. A reset from the inverted reference never armed the replica, so it gets a short pulse
   after the falling edge. The sampler's load on the reference skewed it by 9 to 12 ps against the
   divided clock, so both take the reference through one small inverter with a dummy on the divided
   clock. The replica was 23 ps fast and now copies the whole ``dn`` output stage with its loads.

A 1.35 V drain-source voltage at the fast corner
   A pMOS current source saw 1.35 V. It is cascoded.

Pump restarted about 0.3 us after enable
   The enable clamps starved the bias, the cascode gates and the dump follower, and the self-biased
   cascode restarted slowly, so the first cycles after ``cp_en`` rose carried no source current. The
   pump now keeps its bias and follower alive and steers both currents into the dump node while
   disabled.

Output cascodes switched by their gates
   Pulling the output cascode gates to their sources while disabled moved ``pc`` and ``nc`` by about
   0.12 V at enable, and ``nc`` recovers through about 80 kohm, so the first cycle carried 92 %.
   The cascode gates stay on ``pc`` and ``nc``, and switches below them pick between the steering pair
   and a copy of the cascode into the dump node.

Slow disable and a break-before-make source path
   A weak hv pMOS load took about 10 ns to raise ``enb``, and pulses during the change put 6.5 fC into
   ``ctl``. The dump-path switch followed ``en`` directly, so the swap moved ``pc`` by 0.17 V and the
   first up pulse was 5 % large. The weak stage drives one small inverter, full-swing hv inverters
   drive the switches, the dump-path switch takes ``ene`` one stage later, and ``pc`` carries 1 pF.

Pump nodesets broke the fast corner
   The pump cell's own nodesets held Newton away from the operating point of every larger deck at
   -40 C, and without them the pump bench lost its fast corner. The cell carries no nodeset, and each
   bench sets its own starting guess.

Weak-pump fault without an operating point at fast
   With the planted fault of one finger in each output mirror judged by the pump bench's current
   rows, the bench found no operating point at fast, so the sign-off could not judge the fault
   there. The fault is judged by the model's lock time again, because one circuit fault must move
   a row of the model, and the bench keeps the fix. The bench's guess put the
   dump switches' inner nodes ``pu`` and ``nu`` at 0.55 V below ``vdda`` and 0.15 V. The good
   pump's op at typical puts them at 1.32 V and 0.14 V through its dump switches, and the weak
   pump's op at fast could not start from the guess. Without those two guesses the faulted bench
   converges at every corner (5.0 to 6.4 uA), and the good pump's figures are unchanged to the
   last printed digit.

Sampler bench too slow for mismatch samples
   A 2 ps maximum step over whole 10 ns cycles, with a fresh operating point at every trial, took
   about 10 minutes a sample. The bench runs one operating point and one transient, steers the
   divided edge at pauses, and runs with ``reltol=1e-4 trtol=1``, which gave the same decisions as
   ``reltol=1e-5``.

Sampler search closed short of its resolution at the pins
   At slow, seed 12 stopped the bench in the sign-off run of f9891f0. Its threshold after a 0 was
   bracketed to 0.77 ps at the PFD pins, where the bench asks for 0.75 ps, so the bench fell back to
   one threshold for both states, which the cycles bracketed only to 2.6 ps. The deck had closed
   that bracket at 0.5 ps in the skew that it commands, but the buffers' delay wanders by up to
   0.4 ps from cycle to cycle. The deck now measures the skew at the pins after every cycle, keeps
   its brackets in that skew and steers by the difference that it measured in the cycle before.
   At fast, seed 4's search crossed to the other state at the bracket's own end, landed on the
   other side of it and repeated that skew for ten cycles; the crossing now aims one resolution
   beyond the bracket.

Open nodes of the load-balancing inverters
   The outputs of the PFD's and the sampler's dummy inverters connect only to drains, and Newton from
   zero ran to NaN there. The cells carry nodesets on them.

Sampler threshold memory and dropped decisions
   The threshold after a 1 sits 1 to 2 ps above the one after a 0, so both are bisected and averaged.
   Near the point the latch set ``bb`` and dropped it about 3 ns later, so ``bb`` is read just before
   the next reference edge, as the logic reads it.

Doubled sampler stages raised the spread
   Doubling the replica flop and the k and d stages raised the offset sigma from 6.4 to 8.1 ps,
   because the small front inverters drove twice the load. The change was reverted. A 6.8 um k
   driver then centred the decision point within 3 ps, but the loop bench's settling deck lost its
   operating point at slow and fast with it, so the driver is back at 5 um.

Sampler offset spread under mismatch
   At typical the spread comes about equally from the PFD's divider path and the sampler's ten
   0.6/0.4 um front devices. Widening the front inverters, the PFD's input inverter and its dummy is
   the next step and is not made.

Sampler offset spread from minimum-size devices
   Under mismatch the sampler offset read -24.3/+13.9 ps (mean -/+ 3 sigma, 30 samples) at typical
   and missed the row at slow. A linear budget from 1-sigma shifts of each device's threshold,
   mobility, width and length in a one-edge testbench, which reproduces the 30 samples within
   0.5 ps, put 2.7 ps sigma on each of the 0.4 um input inverters of the PFD's divider input and the
   sampler's reference input, 2.3 ps on the PFD's fd inverter and 1.4 to 2.3 ps on the
   minimum-length pMOS that raise qd and dn, where the kit's 2 nm length spread dominates. With the
   input inverters, flop output inverters, output pre-drivers and sampler fronts 2 to 4 times wider
   and the pMOS on the rising edges of the divider path, its replica and the sampler's first stages
   0.2 um long, the row read -11.9/+11.5 ps at typical, -17.3/+15.8 ps at slow and -5.7/+10.9 ps at
   fast, with nominal offsets within 3 ps (attempt 1). The pump testbench then needed the sampler's
   input inverter on ``ref`` to balance the PFD's wider copy of it on ``div``. With that sampler the
   loop bench's fit run found no operating point for the loop half at fast, reported at the
   bandgap npn with NaN in the sampler's nodes, while the new PFD with the old sampler converged.
   Moving the sampler's nodesets to the state the op reaches and putting back any one group of its
   devices did not help. The PFD and the sampler keep their earlier sizes until the loop decks'
   operating point no longer depends on the starting guess.

Operating points at -40 C held by the transient fallback
   With the earlier cells the fit run's loop half at fast reaches its op only through ngspice's
   last fallback, the transient op: Newton, both gmin steppings and source stepping fail, and the
   transient op starts from the state that source stepping left. Whether that last step lands
   depends on small changes anywhere in the deck (attempt 2 on the matched sampler). With the
   matched PFD and sampler it stops with a time step too small in the bias cell's npn after 100 s.
   Newton fails even with the converged solution of the earlier deck as a nodeset on all 425 nodes,
   and converges at once with the pump removed, or with the pump's dump-sink path (``xhnu``,
   ``xnse``) removed. With the pump enabled, its nodes ``nu`` and ``pu`` sit between an off switch
   and a conducting device and are held only by leakage and the 10 Gohm shunt. The pump bench at
   fast fails its op with the matched PFD too, and with the earlier PFD once the sampler's input
   inverter is added on ``ref``, unless its drain-only output carries a nodeset.

Idle holds in the pump
   Three minimum hv nMOS switches held the pump's idle nodes at ``dump``, where the cascode above
   each carries no current: ``pa`` while the pump was disabled, ``nu`` and ``pu`` while it was
   enabled. On the code of 12d3073 the pump bench (schematic) met every row with them at typical
   and slow (net charge -0.36, -0.29 and 0.04 fC and 0.61, -0.25 and -0.01 fC, restart 102.5 and
   104.2 %, off charge -0.35 and 0.31 fC), but at fast its op failed at every step, the transient
   op included, in the bias cell's npn ``xq1``, where the pump without holds converges through
   gmin stepping. A fourth switch on ``na`` brought the fast op back, but the off charge read
   -1.14 fC at fast and -0.82 fC at typical, because ``xnsc`` then conducts from ``ctl`` into the
   held node during the disabled pump's pulses. Holding ``pa`` and ``na`` at the cascodes'
   drains instead, or with 5 um long switches, failed the fast op again. The loop half of the
   loop bench's fit run at fast, which converges through the transient op without holds, failed
   in the same npn with the three holds, with the earlier and with the matched PFD and sampler.

   In op-only decks at fast, plain Newton from the starting guess runs to NaN even in the PFD
   with its kit buffers alone, so every deck here needs gmin or source stepping. With an ideal
   50 uA source in place of the bias cell, the pump, PFD and sampler converge through source
   stepping with or without the holds, and every failed transient op of a deck with the bias
   cell stopped in ``xq1``. Which step lands depends on the whole deck and its bias cell at
   -40 C, not on the pump's idle nodes. The pump keeps no hold, and the benches keep their
   retries (``Retries that stay in the benches``).

Matched PFD and sampler at fast, third attempt
   On the code of 12d3073 with the PFD and sampler of attempt 1 (schematic), the pump bench at
   fast converged through source stepping with the sampler's input inverter on ``ref`` and met
   every row (net charge -0.37, 0.12 and 0.19 fC at ``ctl`` 0.25, 0.55 and 0.85 V, restart
   101.3 %, off charge -0.50 fC), and the sampler bench read a nominal offset of 2.98 ps at fast
   and -17.3/+15.8, -11.9/+11.5 and -5.7/+10.9 ps (mean -/+ 3 sigma, 30 samples) at slow,
   typical and fast, as in attempt 1. The loop bench's fit run at fast again found no op for its
   loop half: every step failed, the transient op in the bias cell's npn ``xq1``, 5 minutes into
   the bench. The model bench at fast finished (lock time 1.1 us, sampler decision point 5.2 ps),
   its pump and sampler decks reaching their op through the transient op and its ctl decks
   through source stepping. The PFD and sampler keep their earlier sizes.

   With the bias cell's start-up mended (``Start-up released below the working range at -40 C``)
   the pump testbench with the matched PFD converges through dynamic gmin stepping at fast and
   slow, and its charge rows then read -1.29 fC at fast (low ``ctl``) and -1.51 and -1.31 fC at slow
   (mid and high ``ctl``), without the sampler's input inverter on ``ref`` (7c6b958, schematic). The
   loop bench was not run on the matched cells.

Pump start-up that waited for the bias at -40 C
   With the matched PFD and sampler (c15d91c, schematic) an op-only copy of the loop bench's fit run
   at fast failed its loop half at every step, the transient op in the bias cell's npn ``xq1``,
   while the oscillator half passed dynamic gmin stepping in 8 s. Taking out the sampler, or the
   pump, brought the loop half through dynamic gmin stepping in 3 and 6 s, and with only the
   sampler's four input devices on ``ref`` it failed again. Holding ``div``, the pump's ``nu`` and
   ``pu`` at ``dump``, the sampler's latch node ``h`` or its replica node ``b``, loading the unused
   bias outputs, or dropping the deck's nodesets left the failure in place. With the bias cell
   feeding a dummy and ideal 50 uA on ``ib_cp`` and ``ib_dac`` the deck converged through source
   stepping. The pump's start-up device ``xhns`` took its gate from ``pc``, whose current comes from
   ``ibias``, so the pump's bias loop could leave its zero-current state only once the bandgap was
   up, and the solver's path through both start-ups at -40 C broke on any small change in the deck.
   ``xhns`` is now a 0.15/20 um hv pMOS with its gate on ``vss``, which gives ``nc`` about 0.2 uA of
   its own and raises it by 14 mV at the fast operating point. The loop half at fast then converges
   through dynamic gmin stepping in 11 s and the oscillator half in 8 s, without the transient op
   (op-only copies on c41e31f, schematic). On c41e31f the pump bench at fast meets every row (net
   charge -0.56, 0.10 and 0.18 fC at low, mid and high ``ctl``, restart 101.3 %, off charge -0.70
   fC), and the bias bench meets its rows at fast and slow (``vbg`` 1.0434 and 1.0498 V, schematic).
   The loop bench's fit run at fast took both halves through dynamic gmin stepping. With the pump
   start-up, the weak bias start-up sense and the matched PFD and sampler together, the pump bench
   meets every row at typical and slow as well (net charge -0.51, -0.26 and -0.07 fC and 0.75,
   -0.14 and 0.03 fC, restart 102.7 and 104.1 %, schematic), and on ae22b4b's cells the loop
   bench's fit run at fast took its DAC deck and both halves through dynamic gmin stepping. The
   start-up from ``vss`` went out again with the weak bias sense (``Start-up released below the
   working range at -40 C``), because the two were only run together.

DAC
---

Dump at vss lost charge at every carry
   Every segment steered its unit to ``vss`` when its bit was low, so its switch node ``x`` sat one
   switch ``vsg`` above ground (about 0.45 V) while dumping and just above ``ctl`` while steering to
   ``ctl``. Above ``ctl`` 0.45 V each segment that entered ``ctl`` first charged ``x`` by the
   difference from its own unit current, so each toggle of the integral path's first-order
   modulator lost charge into ``ctl`` (``Spur window not found at slow`` above). The dynamic case of
   ``benches/idac.py`` drives the modulator's pattern at fractions 0, 1/4, 1/2, 3/4 and 1 through
   the carries 511/512, 527/528 and 639/640 with ``ctl`` held at 0.25, 0.55 and 0.85 V, and reads
   the smallest rise of the averaged current over a quarter of a code, in LSB per code
   (``dac_carry_step``, at least 0.5). With the dump at ``vss`` it read -4.99 at typical (639/640,
   ``ctl`` 0.85 V), -6.19 at slow (639.25) and -4.51 at fast (511.25; the fast deck at 0.55 V found
   no operating point), and -0.64 to -0.69 at 0.55 V at typical and slow: the average fell by up to
   2.5 LSB from fraction 0 to 1/2.

   In a first attempt the dump switches steered into ``dmp``, held at ``ctl`` by a copy of the pump's
   dump follower inside the DAC at twice the pump's width and current (``analog/idac.sp``), so ``x`` sits within a
   few mV of the same level in both states. The pump's own follower would have needed a new port on
   ``charge_pump`` and ``pll_top``, and its 75 uA reach would have had to take the DAC's dump (up to
   50 uA at code 0) on top of the pump's own 50 uA. ``dmp`` sits 41 to 47 mV above ``ctl`` at code 0
   and ``ctl`` 0.25 V and 19 to 27 mV below it at code 1023 and 0.85 V, within 18 mV of it at codes
   527 and 639 (operating points with the bias cell at the three corners); it holds ``dmp`` with
   50 uA more than code 0 dumps. The ports of ``idac`` are unchanged. The DC law is unchanged
   (``ctl`` 0.2513 to 0.8541 V at typical, 0.2477 to 0.8415 V at slow), and the DAC's supply rose
   from 150 to 405 uW at typical with the follower's 20 uA tail and its 8-times outputs.

   The figure then read -0.25 at typical, -0.21 at slow and -0.25 at fast, all at ``ctl`` 0.85 V
   on the carries 511 and 639, and 0.50 to 0.95 at 0.55 V and below; the row is pending
   (``signoff/pending``). What is left is not the dump side: with ``dmp`` driven by an ideal
   source, or ``vlog`` by an ideal supply, the average at 511/512, fraction 1/2, ``ctl`` 0.85 V
   moved by under 0.1 nA of its 28 nA shortfall. The shortfall is a charge within 0.6 ns of each edge (0.22 fC as
   the code rises to 512 and 0.46 fC as it falls back), which scales with the ``ctl`` switches'
   channel charge: with every steering switch at the minimum 0.15 um width it fell to 18 nA. A
   switch turns on with charge drawn through ``ctl``, and turns off into ``x`` while the dump
   switch, which the bit itself drives, is already on, so that part leaves through ``dmp``. Drive
   that takes the dump switch on only after the ``ctl`` switch is off is the next step; a stronger
   pull-up in the switch inverters (0.3 um to 2 um) changed the shortfall by under 2 nA.

   The transient of the bench needed a charge tolerance under the default 10 fC (``chgtol=1e-18``)
   and ``reltol=1e-5``: with the defaults the averages moved by up to 8 nA, 0.6 LSB per code in the
   figure, from one step setting to another. A jump between carries kicks ``pb``, which recovers in
   about 90 ns, so each carry runs as its own transient from the operating point at its code. At fast the bias cell's operating
   point reaches ngspice's transient op in some decks with either dump (the static sweep and, with
   the dump at ``vss``, the held decks too), where the bandgap's npn stops the transient op at 0.55 V
   with the old DAC; the bench now starts every deck from the bias cell's own operating point.

   With this follower, the loop bench's fit run at fast found the loop half's operating point only
   through the transient op, and its DAC deck needed the transient op too, on the cells of 60a3f67
   with the pump start-up and the matched PFD and sampler. With the DAC dumping into ``vss`` again
   the same decks converged through dynamic gmin stepping. The follower's bias loop started from
   ``ibias`` alone.

   A second attempt kept the follower and switched every segment break-before-make in both
   directions, with four skewed inverters a segment, so the ``ctl`` switch is off before the dump
   switch turns on. The figure read 0.767 at typical (639.25, ``ctl`` 0.25 V), 0.451 at slow
   (639.00, 0.55 V) and 0.635 at fast (511.75, 0.85 V) on the schematic. The complement's 0.4 um
   pull-up balances the two edges at typical, and slow still loses a little at each toggle. The
   loop bench with it at slow and 88 C, one band off the search, locked at code 971 and ``ctl``
   0.798 V with a spur of -72.5 dBc over 42 periods and the code within 970 to 972, read from the
   settling run's waveforms. The bench then stopped in the model's block runs, where the ``ctl``
   admittance's conductance varied by 5.4 % between 25 and 40 MHz against a 5 % bound, most
   likely from the follower's input pair on ``ctl``. Neither netlist was kept.

   The third attempt rebuilt both. The follower's bias comes from a pMOS diode on a 111 kohm
   ``rppd`` divider, so it has no zero-current state and does not wait for ``ibias``, and its
   cascode gate sits a third of the way down the divider. An ``rhigh`` divider of the same ratio
   sent 11 of 12 operating points at fast to the transient op, where ideal resistors took 2. Each
   segment's ``ctl`` switch gate comes from a skewed inverter of the bit (0.8 um pull-up, 0.15/0.5
   um pull-down), and its dump switch gate from an inverter of the bit's inverse with a 0.15/0.4 um
   pull-down, so each switch turns on only after the other is off. The complement's pull-up and
   its pull-down length set the balance, and no length tried holds both ends. With a 0.4 um
   pull-up slow read 0.31 at 511.5 and ``ctl`` 0.85 V, against 0.89 at 0.8 um. With the 0.8 um
   pull-up and 0.4 um pull-downs on both gates the bench read 0.728 at slow (639.00, 0.25 V), but
   the carry decks at fast read 0.311 (511.5, 0.85 V). A 0.6 um complement pull-down brought fast
   to 0.788 (527.5, 0.85 V) and the bench at slow to 0.349 (639.25, 0.55 V). At 0.5 um, the cell's
   length, the bench read 0.542 at slow (639.25, 0.55 V) and one carry deck 0.61 at fast (511.5,
   0.85 V), with no margin left at slow. A longer dump gate
   pull-down works the other way (0.6 um read 0.0 at fast and 0.85 V). All figures are from the
   schematic with the bias cell.

   The DC law is that of the first attempt (``ctl`` 0.2477 to 0.8415 V at slow, 0.2619 to 0.8899 V
   at fast). The DAC's own nodeset, at typical levels of ``pb``, ``pc``, ``vlog`` and ``vcas``, is
   gone. With the dump at ``vss`` it sent code 0 at fast to the transient op, and without it
   dynamic gmin stepping converged.

   At fast the decks still reach their operating point through the transient op, and at slow
   5 of the 61 operating points of the static sweep did. In the idac bench at fast the three carry
   decks took it, 5 of the 6 end-code points and 33 of the sweep's, and the sweep's failed at codes
   257, 321 and 1022 in the bandgap's npn (``xbias.xq1``), so the bench gives no value there.
   Held-deck operating points at fast took the transient op at 9 of 12 codes and levels, against
   1 of 12 for the old DAC without its nodeset, and guesses on the follower's nodes or on
   ``ibias`` took 5 and 8. The follower adds about 0.6 uS to the spread of the ``ctl``
   conductance from 1 to 40 MHz at fast (code 600, ``ctl`` 0.55 V, the DAC with the bias cell): 1.4 uS against 0.8 uS with the
   dump at ``vss``. The model bench's ``ctl`` check and the loop bench have not been run on it.
   The third attempt is not in the cell, because its decks at fast lean on the transient op more
   than the dump at ``vss`` does, and slow holds no margin.

   A fourth design drives both switches of every segment, of equal
   size, between the same two gate levels, a new rail ``von`` and ``vlog``. The switch that is on
   is then a saturated follower of its gate, so ``x`` sits at ``von`` plus its ``vsg`` whether the
   unit goes to ``ctl`` or to ``vss``. ``von`` takes 6 uA of ``ibias`` through a pMOS and an nMOS
   diode in weak inversion (0.615, 0.557 and 0.612 V at typical, slow and fast), which puts the
   thermometer segments' ``x`` at 1.11, 1.05 and 1.09 V, about 0.2 V above the top of ``ctl``. The
   cascode gate was lowered to leave the units 0.37 V and the cascodes 0.27 V at slow, and the
   reference was trimmed by 1 % for the units' lower ``vds``, so the DC law is unchanged (0.2513
   to 0.8549 V at typical). Each gate has a pMOS pull-up to ``vlog`` and a pMOS pull-down to
   ``von``, from the bit and its inverse. An nMOS pull-down from the bit has only about 0.5 V of
   drive above ``von``, and in a first try it left the dump gates short of ``von`` with both
   switches off. The gates draw about 3 uA from ``vlog`` at a carry, which sagged the 2 uA rail by
   80 mV for about 60 ns, so the rail now runs at 20 uA. The bench then read 0.796 at typical
   (511.5, ``ctl`` 0.25 V), 0.797 at slow (639.0, 0.85 V) and 0.823 at fast (511.5, 0.25 V) on the
   schematic with the bias cell (dddfc98), and the DAC's supply rose from 150 to 207 uW at
   typical. With the cell's nodeset at the new rail levels one operating point at fast, the
   end-code deck's first, took the transient op, against two for the earlier cell. Without the
   nodeset 28 of the sweep's 61 operating points at fast did. With the bias cell's pull-ups (Bias,
   above) that operating point failed outright, and the bench's decks now carry the 10 Gohm node
   shunts of the loop and model decks in place of 1 Tohm. No deck of the bench then takes the
   transient op at any corner, and it reads 0.823 at typical, 0.822 at slow and 0.846 at fast,
   with DNL within 0.051 LSB (schematic, ``signoff sim signoff/pll.toml idac`` on 5cbe5a5). What is left is a charge of up to
   about 0.1 fC a toggle, gained at ``ctl`` 0.25 V, where the bit's edge reaches the dump gate
   about 40 ps before its inverse reaches the ``ctl`` gate, and lost at 0.85 V, where ``x`` moves
   by 10 to 18 mV as the ``ctl`` switch's drain falls from ``x`` to ``x`` less ``ctl``. Longer
   switches (0.5 um) and nMOS pull-downs beside the pMOS ones both made the figure worse (0.25
   and 0.17 at slow).

   The fourth design is not in the cell. With it and the bias cell's pull-ups the loop bench at
   fast (``signoff sim signoff/pll.toml loop --corner fast``, 70e8a19 with this DAC) ran its fit,
   but the transistor run's loop half found no operating point, every step failing and the
   transient op stopping in the bandgap npn ``xq1``. An op-only copy of that deck failed the same
   way without the DAC's nodeset and with 1 Gohm node shunts, and converged through source
   stepping in 15 s with the earlier DAC. Without the pull-ups the fit run's loop half at fast
   failed the same way with this DAC. The cell is kept on its own branch (dddfc98) until the loop
   half at fast converges with it.

Carry run without a netlist in the sign-off run
   In the clean-clone sign-off run of e3454c0 the DAC bench at typical stopped: the carry run at
   ``ctl`` 0.25 V and carry 511 read its nodesets on nodes that did not exist and ngspice found an
   incomplete or empty netlist, while the same deck had run by hand. The bench ran six decks at
   once in one folder, and every ngspice run first writes its folder's ``.spiceinit``, which loads
   the kit's OSDI models, so one run read that file while another rewrote it and started without
   the PSP models. Each run of the DAC bench, of the bias bench and of the bias check now has a
   folder of its own, and ``fieldclock.spice.write_spiceinit`` writes the file under another name
   and renames it over the old one, so that no run can read it cut short.

Random jitter
-------------

Charge kicks stopped the ring
   A pulse width of 0 in ngspice lasts the whole run, so the first kick was a 1 mA step that collapsed
   the oscillation. The kicks have a 1 fs width.

Kick fit residual of 51 ps
   Start-up crossings were inside the fit, and the period drifts as the bank's bottom plates settle.
   The fit starts four periods before the first kick and carries a drift term, and its residual is
   0.03 ps.

No operating point in the ctl noise deck
   The deck failed with the ring at its balanced point, with the PFD in place and with the pump enabled
   from the start, and ``.noise`` always starts cold. The deck runs in three parts (DAC law, pump added
   from ``.ic`` and settled, noise run from ``.nodeset``), with the PFD outputs held by kit buffers. It
   still fails at the fast corner.

Quasi-static ISF misjudges tail noise
   The ISF's prediction of the frequency change for a 20 uA tail step was off by 2 times at slow and
   3.6 times at typical. The low-frequency ring term is scaled by the ring's own response to that step.
