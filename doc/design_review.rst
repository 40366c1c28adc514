Design review
=============

The plan was reviewed against the specification before any block was designed, by reading and
arithmetic. A second reading of the plan added findings 12 to 15, and a review of the first closed
loop, which read every netlist, the benches and a sign-off run, added findings 16 to 19, the
model testbench of the logic found finding 20, and the loop at the fast corner finding 21. A review
of the loop at every corner, which read the netlists, the loop and model benches and the sign-off
run of 652fef5, added findings 22 to 28, and a review of the drawn ring in the loop, which read the
netlists, benches, model and raw waveforms of the sign-off run of 12d3073, added findings 29 to 34.
Each finding below is a concrete
failing case of the plan as it stood, with the fix that the design carries and the test or run that
covers it. A test that belongs to a part not built yet is listed in ``signoff/pending`` under the key
given here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The search kept a trial bit when the ring was too slow, but a set bit adds capacitance. At
       typical and N = 32 band 8 counts about 188 of 256, every bit is kept and the search ends on band
       15 with ``cal_fail``.
     - high
     - The bank sense is fixed (band 15 slowest) and a trial bit is kept when the count is above 256.
     - ``logic/tb/pll_ctrl_tb.sv`` search cases; start-up cases of the model testbench
       (``logic/tb/test_pll_ctrl_model.py``) at N = 24 to 32 and every corner
   * - 2
     - A threshold search leaves up to a whole band step of error, but mid-code reaches only half of it.
       At the slow corner and N = 26 the search ends on band 0, the DAC rails and the loop never locks.
     - high
     - A fifth window counts the chosen band's slower neighbour and keeps the count nearer 256.
     - ``logic/tb/pll_ctrl_tb.sv`` sweep over N and ring scale; start-up cases of the model
       testbench
   * - 3
     - A sampler that reads the level of ``div_clk`` has the right sign only inside its high or low
       time, and in acquisition the accumulator runs to the wrong rail.
     - high
     - ``bb_sampler`` reads the PFD's ``dn`` at the reference edge, delayed by a replica of the PFD
       flop's clock-to-output delay.
     - ``loop`` bench, locked at every corner from a 200 ps start error; model lock-time run over 36
       start phases (``model`` bench)
   * - 4
     - With the dump node fixed at 0.55 V the steering switches share 7 to 10 fC a cycle with ``ctl``
       at the slow corner, and the spur reaches -30 dBc.
     - high
     - The dump node follows ``ctl`` through a pMOS-input unity-gain amplifier, and pump and DAC sit on
       ``vdda``. The spur is budgeted from the net charge per cycle (1 fC).
     - ``pump`` bench rows ``pump_charge_low``, ``_mid``, ``_high`` at every corner; ``loop`` bench
       row ``reference_spur`` at every corner
   * - 5
     - The static phase goal counted the sampler's systematic offset twice, and with delays 1.4 times
       longer at the slow corner it reached about 27 ps.
     - high
     - The replica delay cancels the systematic offset, the budget is made at the slow corner, and the
       sampler's mismatch row runs at every corner.
     - ``sampler`` bench (pending: ``sampler_offset``); ``loop`` static phase
   * - 6
     - A stopped reference leaves ``dn`` high and the pump drives ``ctl`` without a break. With the
       pump's senses swapped for the negative ring gain, ``ctl`` rises and the ring slows to the
       bottom of its band, while logic clocked by the reference never sets ``lost``.
     - high
     - A reference monitor clocked by ``div_clk`` turns the pump off and sets ``lost`` after four
       divided-clock cycles without a reference edge, and freezes the accumulator.
     - ``logic/tb/pll_ctrl_tb.sv`` stopped-reference case; reference-gap cases of the model
       testbench
   * - 7
     - Saturating the accumulator at 0xFFFF lets the modulator carry to code 1024, which truncates to 0
       and drops ``ctl`` by 0.43 V.
     - medium
     - The accumulator saturates at 0 and at 1023.0 (0xFFC0).
     - ``logic/tb/integral_path_tb.sv`` rail cases
   * - 8
     - A stacked HBT latch with an emitter-follower clock shift starves its tail at 1.71 V and -40 C.
     - medium
     - The prescaler's clock pair is switched by lv nMOS and the modulus is gated on one level.
     - ``divider`` rows ``divider_count`` and ``divider_top`` at every corner, and runs outside CI at
       slow process, 1.71 V and -40 C and at fast process, 1.71 V and 125 C (every count right to
       5 GHz)
   * - 9
     - At fixed ``ctl`` the ring slows 0.3 % per kelvin, so an off-centre lock point tolerates little
       drift.
     - medium
     - None in the circuit, because band search is the only calibration. The fifth window keeps the
       lock point near mid-code, the datasheet states the drift that lock tolerates, and a register bit
       restarts the search on loss of lock.
     - Model run over a temperature ramp (``model`` bench, datasheet); logic case of loss of lock
   * - 10
     - A lock detector waiting for a 256-cycle count stretches the transistor run to 30 to 52 minutes a
       corner.
     - medium
     - Lock is declared from 32 balanced sampler cycles, a 64-cycle count and an accumulator clear of
       its rails. The time per step is measured at each corner before the run is fixed.
     - ``doc/simulation_time.rst``; the ``loop`` bench's ``minutes``
   * - 11
     - A top target of 5.6 GHz left too little margin for extraction at the slow corner.
     - medium
     - The typical target is 6.2 GHz with estimated wire loads, and the ring must reach 3.45 GHz at
       the slow corner and 2.25 GHz at the fast corner. Since the ring is drawn, both rows judge the
       extracted ring. Its wiring (32 to 39 fF a node against the 25 fF estimate) and the four-unit
       pairs were bought back with a 20 fF fixed MIM in place of 40 fF and a bank 6.5 % larger.
     - ``ring`` bench rows ``ring_margin_slow`` and ``ring_margin_fast`` on the extracted ring;
       ``signoff/ring.toml`` rows ``range_low`` and ``range_high``
   * - 12
     - A fast part near 10 C (RC 0.73 of typical) rejects band 8 at 3.19 GHz and then tries band 4 at
       about 4.5 GHz. A divider tested only to 4 GHz may drop edges there, the count looks slow and the
       search ends in a wrong band.
     - high
     - The divider is designed and tested to 4.7 GHz in both moduli at every corner.
     - ``divider`` rows ``divider_count`` and ``divider_top``; ``search_band8`` case of the model
       testbench
   * - 13
     - Dropping from the acquisition gain to the tracking gain in one step leaves 120 to 180 ps of phase
       error that takes 3.8 to 5.8 us to remove at 1/32 LSB a cycle.
     - high
     - The integral path halves its gain at each sampler sign reversal until it reaches the tracking
       gain.
     - ``logic/tb/integral_path_tb.sv`` gear-shift case; lock time defined on the phase error
       (``model`` bench, ``doc/model.rst``)
   * - 14
     - While hold is set only the proportional path corrects drift, the sampler gives one sign
       continuously, and the run criterion sets ``lost`` and restarts the search.
     - high
     - The sampler-run criterion is ignored while hold is set. The count and the reference monitor stay
       active.
     - ``logic/tb/pll_ctrl_tb.sv`` hold-with-drift case; ``hold`` case of the model testbench
   * - 15
     - Hold in bypass took the DAC code from its register, so ``ctl`` jumped by about 0.17 V.
     - medium
     - Hold always freezes the accumulator. The open-loop test mode has its own register bit, which
       selects the DAC register.
     - ``logic/tb/integral_path_tb.sv`` hold and open-loop cases
   * - 16
     - The whole deck found no operating point: the npn13G2 thermal node sent Newton to NaN, gmin and
       source stepping failed, and the loop bench spent its 30 minutes on retries at every corner.
       The divider bench failed the same way at slow and fast.
     - high
     - Every HBT runs without its thermal node and carries a fixed rise, its dissipation at typical
       times the kit's thermal resistance (``doc/self_heating.rst``, 0.03 to 0.16 % on the ring's
       frequency). Each loop deck starts from its own operating point, and a failed one stops the
       bench at once.
     - ``loop`` bench at every corner, ``doc/self_heating.rst``
   * - 17
     - At 29.4 ms a step the closed transistor loop needs 80 to 110 minutes a corner.
     - high
     - Two-run form at every corner. The settling run replaces the ring and divider by one
       phase-domain block fitted in the whole deck at the corner, and the whole deck then runs ten
       closed cycles from the settling run's state (finding 22).
     - ``loop`` bench, ``doc/simulation_time.rst``
   * - 18
     - At typical 2 of 12 divider settings read as miscounting at 3.2 GHz, the operating point, while
       4.0 to 5.0 GHz counted right, and the bench found no operating point at slow and fast.
     - high
     - The divider divides exactly. The bench counted input edges between divided edges, and at
       3.2 GHz the divided edge falls within 10 ps of an input edge, so a period read N + 1 and its
       neighbour N - 1. Periods are now read in input cycles from interpolated edges, within 0.25
       cycles. The prescaler's offset resistor is removed, and the bench runs at 50 steps a cycle.
     - ``divider`` rows ``divider_count`` and ``divider_top`` at every corner
   * - 19
     - The benches were Python programs that assembled their decks from strings, so a designer could
       not read or rerun a bench as a deck.
     - medium
     - The loop, ring and divider benches keep their circuit, sources and analysis in decks under
       ``benches/`` that run with ``ngspice -b`` beside a small written include, the pump and
       sampler benches too.
     - ``benches/*.sp``
   * - 20
     - Released from hold after the ring had drifted by 0.5 % (about 11 LSB), the accumulator resumed
       at the tracking gain of 1/32 LSB a cycle. The sampler then gave one sign for 256 cycles and set
       ``lost``, and with the relock bit a new search started.
     - high
     - Leaving hold restarts the integral path's gear, so the acquisition gain takes up the drift and
       halves at each reversal as after a search.
     - ``hold`` case of the model testbench
   * - 21
     - At the fast corner the whole deck found no operating point with any solver setting. With the
       ring at its balanced point the prescalers' clocks are balanced too and their latches have no
       well-posed state, and the pump cell's nodesets held Newton away from the loop side's solution.
     - high
     - The pump cell carries no nodeset. Where the whole deck's op fails, it is assembled from the ops
       of its two halves, the oscillator half with ``ck[1]`` and ``ck[3]`` held 110 mV apart, and the
       transient starts from it as ``.ic``. The halves of the transistor run start with ``ctl`` at the
       fit's first preset and step it to the settled level 1 ns in.
     - ``loop`` bench at every corner (``fit_op_halves``, ``transistor_op_halves``)
   * - 22
     - The transistor run loaded the rounded code with the fraction cleared and started 30 ps off.
       In 18 cycles the tracking gear moved at most 0.56 LSB (about 10 ps of phase a LSB), so at slow
       it settled at 13.8 ps, the fitted law's error held by the proportional path, and
       ``static_phase_loop`` read 13.7 ps.
     - high
     - The transistor run starts from the settling run's whole integral state, ``ctl`` and phase
       error. ``static_phase_loop`` is the settling run's mean error over 32 cycles at the tracking
       gear, whose PFD, pump, sampler, DAC and filter are transistors. The transistor run's own mean
       error is printed beside it.
     - ``loop`` bench at every corner (``settling_static_phase_ps``, ``settling_steady``,
       ``transistor_mean_error_ps``); ``tests/test_loop_logic.py`` for the held state
   * - 23
     - ``sign_ok`` compared ``ctl`` before close with the last period, after the correction had died
       away, and its code test could fail a correct loop by one modulator LSB.
     - medium
     - The sign is the slope of the ``ctl`` steps across the first eight pump pulses against their
       phase errors, which must be negative, with the errors held within the lock bound.
     - ``tests/test_two_run.py`` with pulse trains of both signs and swapped ``up`` and ``dn``;
       ``loop`` bench ``transistor_sign_ok``
   * - 24
     - The spur window opened at close, while the pump still removed the forced error.
     - medium
     - The spur comes from the settling run's ``ctl`` through the fitted law over whole periods from
       the edge where the error's 16-cycle mean is within 2 ps of the static phase, at least 16
       periods. The transistor run's ring spectrum is printed as a cross-check.
     - ``tests/test_measure.py`` known FM sidebands from Bessel functions, both sides; ``loop``
       bench ``reference_spur``
   * - 25
     - The sampler offset under mismatch reached -34.2/+23.1 ps (3 sigma, 30 samples) at slow from
       minimum-size devices in the replica and PFD paths, so the static phase goal read 47.9 ps
       against 20.
     - high
     - Not fixed yet. A budget of 1-sigma shifts per device found the input inverters, the fd
       inverter and the minimum-length rising-edge pMOS. Sized for matching from it the row was met
       at every corner, but with that sampler the loop half's operating point fails at fast, so the
       cell keeps its earlier sizes until the loop decks' operating point is made robust. A second
       attempt traced that op to the pump's idle dump nodes, which hold the op at -40 C to
       ngspice's transient fallback (``doc/failures.rst``).
     - ``sampler`` bench, 30 samples at every corner (pending: ``sampler_offset``)
   * - 26
     - At slow the settling run took the model's steps at gear 6 while its integral path still
       removed a frequency error, and the model rows read 23.3 and 48.6 %.
     - medium
     - The step run starts 144 cycles after close, after 32 cycles at the tracking gear, which the
       bench checks (``settling_steady``). The model starts from the settling run's traced state at
       the step run's first edge and runs on its fitted law, with the DAC law through the codes
       four either side of the lock code.
     - ``loop`` bench rows ``model_phase_step`` and ``model_frequency_step`` at every corner;
       ``tests/test_loop_bench.py`` state from a synthetic trace, and a model started from a moved
       state against itself
   * - 27
     - Nothing in the sign-off held the bias cell's start-up, and the larger decks' operating points
       depend on their starting guess at -40 C.
     - medium
     - The ``bias`` bench ramps ``vdda`` and ``en`` over 5 us with every pin on its block's diode
       load. ``bias_startup`` holds the settling within 1 % to 1 us, half the sequencer's 2 us
       wait, and ``bias_vbg`` holds ``vbg`` to 1.0 to 1.1 V. Each retry that stays for an operating
       point is listed in ``doc/failures.rst``.
     - ``bias`` bench rows ``bias_startup`` and ``bias_vbg`` at every corner;
       ``tests/test_bias.py``
   * - 28
     - The clean-clone sign-off run took 78 of CI's 120 minutes, 56 of them the loop bench at fast
       and 22 the model bench rerun under the planted pump fault, before the drawn ring and the
       logic flow are added.
     - medium
     - The loop bench runs its settling and transistor runs side by side (the transistor run starts
       from a state that the settling run writes while it goes on), takes the transistor op while
       the settling run runs and goes to the deck's halves at once at fast. Every other ngspice run
       starts at nice 10, so the loop bench's runs, the longest chain, keep their cores. The loop
       bench measures only the pump, sampler, filter and DAC at its lock point. The model bench
       runs its block decks side by side, with the fine sampler run beside the pump run, so its
       rerun under the planted weak-pump fault takes about 6 minutes a corner.
     - ``doc/simulation_time.rst`` from the clean-clone run; ``tests/test_spice_run.py``
   * - 29
     - Every DAC segment dumped its unit to ``vss``, so its switch node swung by about ``ctl`` at
       every toggle. At ``ctl`` 0.75 V the 527/528 carry lost 0.45 fC a toggle against 0.49 fC for
       one LSB held a cycle, so the averaged output fell as the fraction rose and the integral gain
       reversed over half a code.
     - high
     - Not fixed yet. The row ``dac_carry_step`` holds the smallest averaged step through the
       modulator's carries to half an LSB a code. Three designs held the dump at ``ctl`` with a
       follower (best 0.767/0.451/0.635 at typical/slow/fast) and sent the fast decks to the
       transient op. A fourth drives both switches of every segment between one low rail ``von``
       and ``vlog``, so ``x`` stays at ``von`` plus the switch's ``vsg`` on either side, and meets
       the row at every corner (0.823/0.822/0.846, schematic), but with it the loop bench's
       transistor deck at fast finds no operating point, so the DAC still dumps into ``vss``
       (``doc/failures.rst``, DAC).
     - ``idac`` bench at every corner, carries 511/512, 527/528 and 639/640 at ``ctl`` 0.25, 0.55
       and 0.85 V (pending: ``dac_carry_step``); ``tests/test_idac_bench.py``
   * - 30
     - The pump's ``pa``, ``nu`` and ``pu`` are held only by leakage and 10 Gohm shunts in some
       states, and at -40 C decks with the pump reached their operating point only through
       ngspice's transient fallback. The PFD and sampler sized for matching met the sampler offset
       at every corner and were put back for that alone.
     - high
     - Holds on the three nodes lost the fast pump bench's op in the bandgap npn, so they were not
       kept. Two start-ups were the cause. The bias cell's start-up sense let go at ``vbg`` 0.56 V
       while the npn needs 0.78 V at -40 C, and the pump's start-up device took its gate from
       ``pc``, which carries current only once ``ibias`` does. With a weak sense and the pump's
       start-up gated from ``vss`` the pump bench and both halves of the loop bench's fit run at
       fast converged through gmin stepping with the PFD and sampler sized for matching, but the
       ring and loop benches at typical then stopped in the bandgap npn. A start-up that senses a
       copy of the core current converged the bias cell alone by Newton at every corner and
       crossing and the fast loop half by source stepping, but the typical transistor deck then
       found no op. A fold in the bandgap core below about 0.6 V of ``vdda`` at -40 C, which
       source stepping had to jump, was found next: lv pMOS pull-ups of 4 to 12 nA into ``vbg``
       and ``bt`` removed it, and every deck that holds the pump converged without the transient
       op at the three corners, but in the sign-off run the loop bench's fit at typical then found
       no op. Not fixed yet: the cells keep their earlier sizes and the benches keep their
       retries.
     - ``pump``, ``bias`` and ``loop`` benches at every corner; ``sampler`` bench, 30 samples at
       every corner (pending: ``sampler_offset``)
   * - 31
     - The sampler bench's nominal offset (-4.00/-3.60/-1.65 ps) and the loop's static phase
       (-1.05/0.08/0.90 ps) named different decision points.
     - medium
     - Both were read at the PFD's ``ref`` and ``div`` pins already. The settling deck drove
       ``div`` without the ``div_clk`` buffer that ``pll_top`` hangs on that net, so its edge was
       faster. The settling deck and the model's pump deck now carry it, and the sampler bench
       drives both kit buffers through 100 ohm.
     - ``tests/test_pfd_inputs.py`` (the cells on ``ref`` and ``div`` in every bench against
       ``pll_top``); ``loop`` and ``sampler`` benches at every corner
   * - 32
     - The lock-time row is a model figure in acquisition, but the model was compared with the
       transistors only in tracking, 144 cycles after close.
     - medium
     - The loop bench runs the model from the settling run's own state at close in gear 0 and
       compares the first 100 cycles, held to 20 % by ``model_acquisition``. At slow the model's
       error fell about 0.5 ps a cycle faster over the first edges, because its charge at aligned
       edges came from a pump run whose divided edge reached the PFD pins 5.3 ps late. The model
       now takes the charge at zero skew on the pins from the fine run's fit, and slow reads
       2.7 %, but typical reads 21.7 %, from one sampler decision of the settling run at edge 17
       (``doc/model.rst``).
     - ``loop`` bench at every corner (8.4, 4.0 and 10.6 % at efda399);
       ``tests/test_model_runs.py``, ``tests/test_loop_bench.py``
   * - 33
     - The jitter estimate read 6.82 ps at slow with a tail calibration scale and 9.25 ps without
       it, and the bias noise was added in power although it reaches the tails and the DAC with
       opposite signs.
     - high
     - Not fixed yet. The excess is to be split by device from ``.noise`` at on and off bias
       points, and the bias path's correlated transfer measured in one transient.
     - model bench jitter at slow (pending: ``jitter``)
   * - 34
     - The quadrature rows under mismatch (6.47/-6.41 deg at 3 sigma) were called out of reach from
       the unit count alone. A larger swing and equal output runs were not tried, and each n output
       runs 22 um further than its p output, which gives 1.1/-1.3 deg nominal at typical.
     - high
     - Not fixed yet. Equal output runs, a sizing with the ring tails raised 1.3 to 1.5 times and
       30 samples at typical and slow on the extracted ring are the next attempt.
     - ``phases`` bench on the extracted ring (pending: ``quadrature_max_mismatch``,
       ``quadrature_min_mismatch``)
   * - 35
     - A reset with the supplies up left ``vbg`` near ``Vbe``, the start-up idle, and the bias
       back 9.5 us later at fast, after the search began.
     - high
     - ``vbg`` and ``bt`` held at ``vss`` while disabled.
     - ``bias_reset_return``, ``bias_reset_currents``; logic ``reset_after_lock``
