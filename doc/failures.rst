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

Loose tolerance hid the bandgap's drift
   At the default ``reltol`` the output moved by +/-12 mV between points of a temperature sweep. The
   static deck runs at ``reltol=1e-5``.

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
   The HBT self-heating node went to NaN. The benches run with ``rshunt=1e12`` and a ``.nodeset`` on
   the block pins.

Bands 0 and 1 did not overlap at slow process and -40 C
   The pMOS is nearly off at 0.85 V there, and band 0's fine range fell to 16 % against an 18 % band
   step. The bank LSB went from 37 to 33 fF and the fixed capacitor from 25 to 40 fF, and the overlap
   there is 18.6 %.

Closed loop
-----------

Whole transistor deck too slow for one run
   The whole deck ran at 29 ms a step at typical, so the 100-cycle closed loop with its band sweep
   and code fit would take 110 minutes. The loop needs the two-run form at every corner
   (``doc/simulation_time.rst``). Not mended yet.

Settling run rang with a growing phase error
   With a behavioural oscillator and divider fitted to the transistor ring at typical, and every
   other block as transistors, the phase error swung from +160 ps to -980 ps and +1050 ps and was
   still growing after 56 cycles. At 0.9 ns of error ``ctl`` moved about 1 mV in a cycle, where the
   pump should give tens of millivolts, so only the bang-bang integral path acted and nothing damped
   it. The cause is the pump's start-up: disabling the pump pulls its reference to ground, and
   after ``en`` rises the self-biased cascode loop stays in its zero-current state (``nc`` at
   0.09 V, ``pb`` at 1.49 V), so 1.15 ns pulses leave ``ctl`` unmoved. With ``en`` high at the
   operating point ``ctl`` falls by the expected 60 mV. The pump now has an hv start-up current from
   its cascode reference and enable clamps on the cascode gates, and restarts in 0.3 to 0.4 us. The
   closed loop has not been run again since.

No operating point for the whole open deck
   The open-loop alignment deck failed with every solver setting: the HBT temperature limiter went
   to NaN and the sampler's nodes ran away. A seed taken at the preset band and code converged, but
   the open deck still failed, and a ``uic`` start stopped in the ring on a time step too small.
   Not mended yet.

Spur window longer than the transistor run
   ``measure.spur_dbc`` needs 16 reference periods, so ten cycles on transistors can't give the spur.
   The transistor run must close for at least 17 cycles, or the spur comes from the settling run.

Co-simulation ran silently without its image
   d_cosim went on when its ``.vvp`` file was missing. The loop bench fails when the log reports a
   missing image or a port-count mismatch.

Integral path never left reset in the co-simulation
   Icarus starts the co-simulated inputs at 0 without an edge, so the asynchronous reset never fired.
   ``rst_n`` pulses 1, 0, 1 in the first 5 ps.

DAC at code 0 at the operating point
   d_cosim has no outputs at the operating point, so ``ctl`` started at 0.25 V. XSPICE gates hold the
   preset code until the logic takes over after its reset.

Ring enabled after the operating point started late
   The 6 pF tail-gate mirror charged through the enable gate for about 20 ns. The ring is on at the
   operating point in the loop decks.

PFD one cycle out of step at loop close
   Divided edges that came before the first reference edge left the PFD reporting 9.8 ns of early
   divided clock every cycle. One extra reference pulse before the loop closes sets its state.

Divider
-------

No operating point of the whole divider chain at the slow and fast corners
   The divider bench's operating point failed with every solver setting at both corners, while the
   chain counted right at typical and at 1.71 V and -40 C in runs by hand. Not mended yet.

Miscount at 3.2 GHz in the sign-off run
   The sign-off run at typical found 2 of 12 settings miscounting at 3.2 GHz, while 2.4, 4.0, 4.7 and
   5.0 GHz counted right, and a run by hand of an earlier netlist had found every case right. The
   cause is not found yet.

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
