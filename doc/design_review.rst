Design review
=============

The slice plan was reviewed before design work began, independently of its writing. Each finding
below names a failing case, its severity, the fix taken into the plan, and the test or run that
covers it now. Findings R1 to R9 come from the first review and S1 to S4 from a second reading of
the plan. The results column gives what the named run printed in the CI run of the drawn core
(the README's results table), except the handoff figures, which come from ``make handoff`` at
typical on the extracted core, outside CI; a run that has not been made yet is marked so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and result
   * - R1
     - End-fire S11 at fast_hot. The TIA input impedance at 10 MHz is mostly inductive, and with
       the four-phase factor 2/pi^2 and the harmonic shunt the port reads about -6.6 dB.
     - serious
     - The input impedance is budgeted as a complex number. Its real part comes from the switch,
       so Rsw is about 30 to 40 ohm (W = 32 um, 48 um since R12) and the OTA's unity-gain
       frequency about 300 MHz.
     - notch bench, figure notch.s11_db at typical, slow_cold and fast_hot; -18.2, -20.0 and -13.5 dB at typical, slow_cold and fast_hot (limit -8 dB), with the 48 um switches of R12
   * - R2
     - The model's mixer written as 0.90 of the port voltage reads 6 to 9 dB low.
     - moderate
     - The mixer is 0.90 of the open-circuit amplitude behind 4(Rs + Rsw).
     - model test against the hand value (tests/test_model_bench.py, an ideal TIA with RF of
       1 kohm and Rsw of 27.5 ohm gives 20 log(1.8 RF / (Rs + Rsw)) = 27.3 dB within 0.01 dB);
       model bench, row model_gain_error: 0.61, 0.05 and 0.21 dB at typical, slow_cold and
       fast_hot (limit 1 dB), model fitted to block runs on the extracted core
   * - R3
     - Wake-up at slow_cold latches the TIA with outputs and BF at VDDA when the hold opens as
       the OTA turns on.
     - serious
     - The OTAs are on from bias_en with the hold closed, cm_en opens it 12 clocks later, the
       CMFB sets the output PMOS current and a constant NMOS sink at each output lets it pull
       the outputs down.
     - tiastart bench, outputs and BF started at either rail with the hold already open, LO
       static and running, and with the OTAs enabled under the hold (see C3), one slice and two
       joined; 0.32, 0.40 and 0.25 us at typical, slow_cold and fast_hot (limit 0.8 us)
   * - R4
     - Two joined slices with both OTAs on fight over their offset difference.
     - moderate
     - Exactly one OTA_EN is high in a joined group, with a break-before-make hand-off.
     - sequencer bench (OTA_EN changes in every phase); two-slice case of the tiastart bench;
       the model stops with an error when two joined slices have OTA_EN high (model bench at
       every corner and tests/test_model_bench.py), and its hand-off of three clocks leaves
       the joined end-fire gain unchanged
   * - R5
     - Wake-up reference taken with the LO running sees common-mode kicks larger than the band.
     - moderate
     - The wakeup bench keeps the LO static and averages over a clock period.
     - wakeup bench; 1.56 to 1.56 us over the corners (limit 2 us)
   * - R6
     - PD clearing the OTA_EN synchroniser makes its first clocks read as a change.
     - moderate
     - The OTA_EN synchroniser is not cleared by PD, and a change only extends the wait.
     - sequencer bench, PD release with OTA_EN high and low; no failures
   * - R7
     - A nominal ripple run reads near zero and proves nothing.
     - moderate
     - Ripple is also judged over five fixed-seed mismatch samples.
     - ripple bench, rows supply_ripple and supply_ripple_mismatch; the nominal slice reads under
       1 uV at every corner, and over mismatch the row is open (see R11)
   * - R8
     - Power-down at fast_hot with CLK running: the clock path switches and costs 1.2 to 2 uA.
     - serious
     - CLK is gated with PD at the pin.
     - powerdown bench at fast_hot, CLK running, LO low, sequencer as kit-cell transistors;
       2.72 uA at fast_hot (limit 5 uA)
   * - R9
     - The CI run time was under-counted.
     - serious
     - LO static in the wakeup bench, the sequencer as RTL in the slice benches, five mismatch
       samples, CPU time measured per bench.
     - CPU time table in the run-time document; with the model bench, the flow and the model's
       fault the whole of .ci/run took 24.0 minutes on 8 cores with 151 CPU minutes of ngspice,
       and 88.6 minutes held to 2 cores with the earlier, costlier model fault (targets 30
       minutes and two hours)
   * - S1
     - A slice that wakes or sleeps ties the shared BF nodes of the slice that serves them to
       VCM through its hold switches.
     - serious
     - The hold closes only while the slice's own OTA is on (bias_en and its accepted OTA_EN)
       and cm_en is low; in power-down and with OTA_EN low the switches are open.
     - sequencer bench (hold never high with OTA_EN low or PD high); no failures; the handoff bench (make handoff, typical) reads a change of -0.00014 dB in the serving slice's output while the other slice wakes
   * - S2
     - With outputs and BF at VDDA the input pair is off and a CMFB that only turns the output
       PMOS off cannot pull the outputs down.
     - serious
     - A constant NMOS sink at each OTA output, independent of the first stage; tiastart starts
       with the hold already released.
     - tiastart bench; as R3
   * - S3
     - The powerdown bench with the sequencer as RTL misses its leakage and the clock gate.
     - moderate
     - The powerdown bench runs the sequencer's synthesised netlist as kit-cell transistors,
       clock gate included.
     - powerdown bench; 2.72 uA at fast_hot; in the first cut a separate run of the sequencer's gate netlist alone drew 0.53 uA there with CLK running
   * - S4
     - After an OTA_EN change READY can rise with the hold still closed.
     - moderate
     - After the last change cm_en stays low for 12 clocks and READY follows 16 clocks after
       cm_en, as at wake-up.
     - sequencer bench (OTA_EN changes in every phase); no failures; in the handoff bench the new slice's output common mode at READY lies within 0.04 mV of its final value

Review of the changes
---------------------

The changes to the plan (the sequencer's hold and OTA_EN rules, the OTA's output sinks and
resistive hold, the bench conventions and the open ripple row) were reviewed by reading and short
Icarus runs, independently of their design. No ngspice run was part of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and result
   * - C1
     - PD high from time zero, no edge, leaves every sequencer output unknown until release.
     - moderate
     - Flops clear on always_comb's copy of pd, run at time zero.
     - sequencer bench (RTL), pd high from declaration: no failures in CI of 70e8cee
   * - C2
     - A slice with OTA_EN low raises READY while its outputs float, so READY does not mean that
       the output common mode has settled.
     - minor
     - The port table now says that an idle slice's READY means its bias has settled.
     - none needed
   * - C3
     - The enable edge of a joined slice, the case of R3, was covered at typical only.
     - moderate
     - The tiastart bench adds two runs that enable the OTAs with the hold closed and open it
       12 clocks later, outputs and BF at either rail, one slice and two joined, at every corner.
     - tiastart bench at slow_cold: the four edge cases have settled by the release (0 us),
       and the row reads 0.29 us from the plain cases
   * - C4
     - An OTA_EN pulse shorter than a clock that straddles an edge turns the OTA on for one clock.
     - minor
     - None: the pin must hold its level for at least three clocks around a hand-off, so such
       a pulse is outside the port's contract.
     - sequencer bench (one-edge pulse case, expected behaviour)
   * - C5
     - The first ripple analysis accounted for at most half of the measured ripple.
     - moderate
     - The design notes now say so and name the runs that separate the paths.
     - the separating runs were made (R11); the row is open in the pending list

Review of the first cut
-----------------------

The first cut was reviewed after it worked at every corner on the schematic, from its netlists,
its waveforms and runs made outside CI, and the resulting changes to the plan were read by a
reviewer who had no part in them. The results column names the run that gives each figure.
Figures from the steer, endfire1g, coreac and ripple benches after the fixes come from
the extracted core, with its transistor fingers merged, unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and result
   * - R10
     - The notch does not survive an offset between the elements' LOs. With element 2's LO
       90 degrees late at 500 MHz the depth is 10.8 dB and the peak state's S11 -8.9 dB at
       typical, because each mixer drives half its RF current into the common mode of a pair
       and 10 pF across the pair leaves that common mode at about 300 ohm.
     - serious
     - Six 5 pF cmim units from each BF node to ground (30 pF a node) in place of the
       capacitance across the pair, sized at 400 MHz against noise, area and the stability of
       two joined slices.
     - steer bench (rows steered_depth, steered_s11, 400 MHz, every corner) and steer500 bench
       (typical). The failing case, run from a copy of the steer500 deck with the first cut's
       network: 10.8 dB and -8.9 dB at 90 degrees, 14.6 dB at 45 degrees. After the fix, on the
       extracted core: the results table of the README; over five mismatch samples at typical
       24.8 to 25.2 dB at 90 degrees (crossed-corner table).
   * - R11
     - Supply ripple over mismatch was open, and did not follow the output offset alone; it
       grows with the LO frequency.
     - serious
     - The ripple bench runs at 1 GHz. The paths were separated on the worst sample at 0.4,
       0.5 and 1 GHz (design notes): the ripple comes through VDDD on the LO buffers (23 uV
       with the buffers on a supply without ripple, 683 uV with it), turned into a differential
       output by mismatch between the buffers' chains (635 uV when only the buffers draw, 15 uV
       when only the switches draw, about 105 uV when only the OTAs, network and bias draw).
       The buffers' first stages at five and three times their first size brought the worst
       sample from 568 to 311 uV; larger first stages, a gap between phases, the CMFB at four
       times its area and the switches as four instances did not help. The fix at the cause,
       an LO buffer supply that does not carry the ripple, changes the architecture and is not
       made yet.
     - ripple bench, rows supply_ripple and supply_ripple_mismatch; five samples at typical on
       the extracted core, 123 to 311 uV; the row stays open in the pending list. Every figure
       of this row was read with chgtol 1e-12 and is not the circuit's (R24); the converged
       figures are under R16
   * - R12
     - End-fire S11 at 1 GHz and slow_cold read -8.6 dB (108 + j10 ohm).
     - moderate
     - The switches' resistance at slow_cold sets the real part. The switches are 48 um in place
       of 32 um, with the LO buffers' last two stages 1.5 times their first size, and the
       mixer and core drawn again. Kept as project row endfire_s11_1g at every corner.
     - endfire1g bench on the extracted core: -8.7 dB at slow_cold before, -20.3 dB after (with
       the LO buffers' larger first stages of R11); -19.5, -20.3 and -14.0 dB at typical,
       slow_cold and fast_hot in the CI run
   * - R13
     - The startup bench's operating point converged only through the transient fallback.
     - moderate
     - The bench had the OTAs enabled with the bias off, a state that the sequencer never
       makes; ota_on now follows the enable. In power-down the OTA's tail, CMFB tail, bias line
       and outputs, and the nodes between the bias block's enable switches and mirrors, now have
       a path to ground.
     - startup bench; the operating point converges without gmin or source stepping at every
       corner
   * - R14
     - Joined slices load the serving TIA with every slice's BF capacitance, and no bench
       measured the joined loop.
     - serious
     - The capacitance across the pair is gone (R10). The stability bench gains a second TIA
       that serves two joined slices (the idle slice's mixers, network and off OTA on the
       nodes), both loops, every corner. The largest joined group is two slices.
     - stability bench, rows ota_stability_dm and ota_stability_cm: joined differential margin
       59.6 degrees at typical and 53.9 at slow_cold (schematic). The tiastart bench's joined
       cases take the new network.
   * - R15
     - A differential-only model cannot see the coupling of the elements through the pair's
       common mode.
     - serious
     - The model carries each pair's common-mode impedance at the RF frequency.
     - model bench, project row model_steered_depth (model against transistors, element 2's LO
       90 degrees late at 400 MHz): model 25.4, 27.2 and 24.2 dB against 25.1, 26.0 and 23.4 dB
       at typical, slow_cold and fast_hot, errors 0.31, 1.19 and 0.85 dB (limit 2 dB)

Review of the drawn core and the model
--------------------------------------

The drawn core, the model and the flow were reviewed after they landed, from a clean-clone CI
run's netlists, waveforms and report and from runs outside CI at conditions and seeds that CI
never uses. A reviewer with no part in the plan's changes then read them (R19 to R23), and a
last set of runs at tighter simulator options showed that the LO benches' options were not
converged (R24). The results column names the run that gives each figure, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and result
   * - R16
     - Supply ripple over mismatch at slow_cold and fast_hot, which the row never sampled: 111
       to 3910 uV on unseen seeds with the benches' options, 15 to 165 uV with ngspice's own.
     - serious
     - The row draws five samples at every corner. Half the limit, 100 uV, is the design's
       target on every sample, reached first by sizing the LO chains for matching with the
       converged bench and, if that does not reach it, by the LO supply of R19 to R23.
     - ripple bench with ngspice's own tolerances on the row's samples (design notes, "Supply
       ripple over mismatch"), first with the schematic LO buffers: typical sample 1 57.7 uV,
       slow_cold 51.1 to 169.0 uV, fast_hot 11.4 to 69.7 uV. With the drawn LO path: typical
       43.3 to 154.2 uV, slow_cold 55.3 to 203.1 uV, fast_hot 50.2 to 95.8 uV; slow_cold sample 1
       is over the limit and six samples over the 100 uV target. CI cannot hold those runs;
       the row is missed and stays in the pending list with its figure, and neither the
       resizing nor the LO supply has been judged.
   * - R17
     - Steering at 135 degrees reads 24.4 dB at typical and 400 MHz, where the model predicts
       28.4 dB.
     - moderate
     - The steer bench takes 135 degrees (and 115, R26). The cause was not the common mode: the
       model held the pairs' difference at zero away from baseband, and with offset LOs the
       elements couple through it at RF + LO and 3 LO - RF, where the BF capacitance is a few
       ohms. The model now solves the mixers over the LO harmonics with both the pairs'
       differential and common-mode admittances (design notes, "Steered notch at 135
       degrees").
     - model bench, row model_steered_depth, in the clean-clone CI run of commit 6dd0734
       (drawn LO path): largest error over 90 and 135 degrees 0.19, 0.29 and 0.20 dB at
       typical, slow_cold and fast_hot (limit 2 dB); at 135 degrees the model reads 24.38,
       26.23 and 23.19 dB against the transistors' 24.31, 26.14 and 23.11 dB
   * - R18
     - CI took 45 minutes on 8 cores in one run; on 2 cores it would pass two hours.
     - serious
     - Run time is budgeted by running LO. Every LO bench's windows open 50 ns after the LO
       starts or the tone flips, and the CPU time of each bench at every corner is tabled.
     - CPU table (doc/runtime.rst): the clean-clone CI run of commit 6dd0734 took 81 minutes on
       8 cores and 504 CPU minutes of ngspice, over the 30-minute aim; converged ripple runs
       would add about 520 CPU minutes
   * - R19
     - An LO supply at a fixed 1.06 V leaves 60 mV across its pass device at the ripple
       bench's trough at slow_cold, where it needs 80 mV.
     - serious
     - vlo at most 1.04 V at slow_cold less the reference's spread, and the rejection held at
       the trough.
     - LO supply not built (R16)
   * - R20
     - No ripple-free reference exists in the slice, and a filter left floating in power-down
       repeats R13.
     - serious
     - A precharged RC filter of VDDD, discharged in power-down, or an npn13G2 bandgap with its
       own start-up.
     - LO supply not built (R16)
   * - R21
     - 30 dB of rejection leaves no margin at the lower vlo.
     - serious
     - At least 40 dB at every corner, the target set from a run with the buffers on an ideal
       1.04 V source carrying 0.6 mV of ripple.
     - LO supply not built (R16); the diagnostic run was not made
   * - R22
     - The ripple row at every corner needs eighteen runs of about 1 us of 1 GHz LO.
     - serious
     - The LO supply's rejection comes from ac runs, the other benches' LO time is cut, and no
       row, corner or sample is dropped.
     - CPU table; the eighteen converged ripple runs do not fit CI (pending list)
   * - R23
     - Tian's method sees no load with the LO static, so a regulator loop can read 70 degrees
       there and have almost no margin with the LO running.
     - serious
     - Margin with the LO static and a transient in which the LO starts, with bounds on the
       droop and ringing of vlo.
     - LO supply not built (R16)
   * - R24
     - The LO benches' chgtol of 1e-12 took the charge check off the LO buffers' nodes, and
       the ripple figure read ten times too high (310.9 against 58.3 uV on CI's worst sample).
     - serious
     - Every LO bench takes its options from a convergence run on its worst case, within a
       stated bound, and the ripple conclusions are rerun.
     - convergence runs in the design notes ("Truncation tolerance with XSPICE devices"):
       notch, slice, power, steer, steer500, endfire1g, model and tiastart hold within their
       bounds with trtol 7 and chgtol at its default; the ripple bench needs ngspice's own
       tolerances (trtol 1), which CI cannot hold (R22)

Review of the drawn LO path and the harmonic model
--------------------------------------------------

The drawn LO path and the model's harmonic solve (R17) were read by a reviewer with no part in
them, by hand calculation, a separate time-step simulation of the switched network and a
rebuild of the layout and the model, without ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run, and result
   * - R25
     - The steered S11 read port 1 alone, and with element 2's LO late port 1 is the better
       port: the model reads port 2 at -10.9 dB against -17.6 dB for port 1 at 114 degrees,
       fast_hot, 400 MHz.
     - moderate
     - The steering runs sense both ports, and steer.s11_db and steer500.s11_db take the
       worse; the model prints the worse port too.
     - steer bench in the clean-clone CI run of commit 6dd0734: the worse port reads -13.2,
       -19.4 and -11.4 dB at typical, slow_cold and fast_hot (port 2 at typical and fast_hot,
       where port 1 reads -20.0 and -18.8 dB at 115 degrees), and steer500 -13.8 dB; limit
       -8 dB
   * - R26
     - The shallowest lag lies near 115 degrees, which no row held: the model reads 22.2 dB
       at fast_hot there against 23.2 dB at 90 and 135 degrees, and the transistors 23.5 dB
       at 120 degrees against 24.3 dB at 135 (typical).
     - moderate
     - The steer and steer500 benches run 45, 90, 115 and 135 degrees. The model's row keeps
       90 and 135 degrees.
     - the same CI run: 115 degrees is the shallowest lag at every corner, 23.3, 25.3 and
       22.3 dB at typical, slow_cold and fast_hot against 24.3, 26.1 and 23.1 dB at 135
       degrees, and 25.0 dB at 500 MHz, typical (limit 20 dB)
   * - R27
     - The test of the model's path through the pairs' difference could not catch a factor of
       2: doubling or halving the differential admittance kept its figure inside the test's
       window of 25 to 50 dB.
     - minor
     - A test holds the model at 45, 90 and 135 degrees within 0.1 dB of a time-step
       simulation of a network with both paths, where 45 and 135 degrees differ by 5.8 dB.
     - tests/test_model_bench.py, test_model_both_paths_against_time_steps: passes
   * - R28
     - The loduty bench paired the two elements' edges by their order in the window, so a
       2 ps skew across the window's start read -998 ps.
     - minor
     - Each difference is taken within half an LO period.
     - tests/test_figures.py, test_loduty_skew_across_the_window_edge: passes
   * - R29
     - The documents still described the earlier model, two lags and the earlier fault
       figures.
     - moderate
     - The datasheet's model section, the design notes and this table were brought up to the
       harmonic model and the four lags.
     - this change's documents
   * - R30
     - Each LO buffer's ground joins the mixer's ground riser and returns along the TIAs'
       8 um ground wire to the core's one VSS pin: by hand, 2.5 mA raises the Q TIA's ground
       taps 11.7 to 12.9 mV and the I TIA's 0.2 to 8.5 mV above the pin, with the LO's current
       pulses on the same wire. The extraction holds capacitance only, so no bench sees it.
     - minor
     - None yet. The drop is common to both sides of each TIA and reaches the differential
       output only through mismatch; the ground plan is settled when the slice is assembled
       as one macro, with a VSS pin of the buffers' own on the core's top edge.
     - not simulated; the core is extracted with capacitance only
   * - R31
     - Supply ripple over mismatch is missed on converged figures: slow_cold sample 1 reads 203.1 uV (I) with ngspice's own tolerances, and 23.5 uV with the LO buffers on a quiet source, so nine tenths of it comes through VDDD on the LO chains.
     - serious
     - The LO supply (xschem/lo_supply.sch) with a bandgap reference (xschem/bandgap.sch) is designed to feed the LO buffers from vlo. It is not yet in the slice, because its loop's 1 MHz rejection and its simulation cost are still open (R33, R34).
     - make lo-supply (sweeps/lo_supply.toml); supply_ripple_mismatch stays pending
   * - R32
     - With the full ripple on the LO chains the ripple bench's options read 460.5 uV where converged options read 203.1 uV; the error follows the ripple left on the chains.
     - serious
     - tools/ripple_convergence.py compares the bench's options with ngspice's own tolerances on each corner's worst sample, at 0.4, 0.5 and 1 GHz, and fails past 25 uV.
     - make ripple-convergence: not run yet, since the LO supply does not yet feed the chains; tests/test_ripple_convergence.py passes
   * - R33
     - 20 dB of rejection on the LO chains reads 34 uV on the worst sample; the plan asks at least 26 dB at every corner, at the static point and at the trough.
     - moderate
     - Not met yet. The first cut reads 22.4 dB under the running 1 GHz load at typical, and 18.5 to 23.0 dB in ac runs with a 4.4 mA load; the reference is 35 dB down, so the loop is short. Its pass device also leaks 6.3 uA in power-down at fast_hot.
     - ripple bench's nominal run at typical with the LO supply in the slice, outside CI (design notes, "LO supply")
   * - R34
     - CI took 81 minutes on 8 cores and 504 ngspice CPU minutes before the LO supply.
     - serious
     - With the LO supply in the slice the LO-running benches took about 25 to 60% more CPU time (slice 297 against 185 s, ripple 850 against about 650 s at typical), which would take CI past 90 minutes, so the LO supply is held out of the slice until its cost is cut.
     - design notes, "LO supply"; this tree's clean-clone CI run
   * - R35
     - The datasheet's LO-range curve plots the notch depth of a nominal slice, and its curves predate the drawn LO path.
     - moderate
     - Not done yet; the curves are remade once the LO supply feeds the buffers.
     - none yet
   * - R36
     - The ripple bench's outputs carry the supply ripple as common mode, which no document states.
     - moderate
     - The ripple bench prints the output common-mode ripple (ripple.common_mode_mv), the larger of I and Q at 1 MHz.
     - ripple bench in CI; tests/test_figures.py, test_ripple_common_mode_takes_the_larger
   * - R37
     - Rejection read from ac runs with the LO static sees a pass device carrying microamps and reads far above the running figure.
     - serious
     - The rejection is read as vlo's 1 MHz amplitude over VDDD's in the ripple bench's nominal runs, which is how the 22.4 dB of R33 was read.
     - ripple bench with the LO supply in the slice, outside CI
   * - R38
     - On an ideal 1.04 V source the slow_cold end-fire gain falls to 23.4 dB and S11 to -12.2 dB against 25.3 and -20.7 dB on VDDD.
     - serious
     - A reference that follows VDDD cannot restore the switch at slow_cold without leaving fast_hot 4.4 dB worse in S11; with vlo fixed near 1.03 V the switches grow to 96 um with the last buffer stage twice its size.
     - endfire1g copies at 1.02 and 1.03 V: 25.39 dB and -22.64 dB at slow_cold, -13.39 dB at fast_hot (design notes, "Reference of the LO supply"); the drawn 96 um core passed DRC, LVS and extraction outside this tree
   * - R39
     - An RC reference precharged at a random phase of the ripple starts up to 1.75% off and drifts through the ripple window.
     - serious
     - The reference is a bandgap with its own start-up (the RC reference of the first cut drifted 2.4 to 3.2 mV/us).
     - losupply bench, start after a 10 us supply ramp: 353 ns at slow_cold
   * - R40
     - The pass device cannot sink, so vlo rises when the LO stops and an LO restart starts from an off pass device.
     - moderate
     - A bleed of about 200 uA, cut in power-down.
     - losupply bench: vlo back within 1% 25 to 32 ns after the LO stops, overshoot ratio under 0.05
   * - R41
     - The bound on CI's ripple options was measured with ideal sources, not with the regulator as built.
     - moderate
     - The comparison is a make target, to be rerun whenever the LO path or its supply changes.
     - make ripple-convergence: not run yet
