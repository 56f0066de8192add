Design review
=============

The plan was reviewed before any design work, again after its sections 5
to 8, 11 and 12 changed, and a fourth time after sections 3, 5, 6, 9, 10 and
12 changed. Each row below is one failing case that a review showed, with
its severity, the fix (or the reason for none) and the test or run that
covers it. Rows O1 to B5 come from the first round, S1 to S4 from the
second, R1 to R5 from the third, C1 to C5 from the fourth, D1 to D4
from a review of the written library as its readers take it (ABC, Yosys and
OpenSTA on the sample and the whole library), E1 from a run on four
cores, F1 to F6 from a review of the eight-cell library's noise model,
energy and constraint tests, G1 to G5 from the fifth round (corners,
timed paths, SDF and the budget), H1 to H3 from a review of main at
7e9aa39 (capacitance ranges, the 2-core budget and the reports), K1
and K2 from the collapse of the shift register's noise model, and K3
and K4 from its timed paths and SDF, K5 from the SS corners, and M1 and M2 from
the flops' constraints and SDFLx1's events after a clocked history. A part that is
not built yet names its row of ``signoff/pending``. Tests are tcltest cases
under ``tests/`` (run by ``make test``); "the CI run" is ``make check``, which
characterises the CI sample afresh and runs ``signoff run`` of
``signoff/noise.toml``, ``signoff/fugue.toml`` and ``signoff/effort.toml``,
each whole.

Severity is high where the case would ship a wrong model or let a failing
gate pass, medium where it costs time or blocks a later part, and low
where it misleads a reader and changes no model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - O1
     - DLLx1 setup: D passes through the open latch before CLK rises, so no
       CLK->Q edge follows and every point fails the flop criterion. ICGx2
       disable gives no GCLK pulse to time. A flop hold test that reads only
       the first crossing passes a late flip-back.
     - high
     - One constraint criterion per cell kind, given by the catalogue, each
       with a passing and a failing simulated run.
     - ``tests/constraint_sim.test`` simulates a passing and a failing run
       of each kind: flop setup, hold and pulse width (DFFHQNx1); latch setup,
       hold and open pulse (DLLx1); clock-gate enabling and disabling setup,
       hold and the high and low pulse (ICGx2); scan-flop setup and hold on
       D, SE and SI and its pulse width (SDFLx1). The criteria read the
       output at the window's end and its largest excursion after it settled,
       not the first crossing (``tests/search.test``
       search-criterion-late-flip-back, -delay-limit, -glitch-limit,
       -keep-limit, -pulse-limit). Signoff's arcs check of setup, hold and
       pulse width in the CI run.
   * - O2
     - An SDF-annotated Icarus run gives wrong event times: OpenSTA's default
       SDF has an empty typ, COND lines are rejected, and vvp still exits 0.
     - high
     - Icarus at zero delay only finds which edges occur. Times and slews
       come from OpenSTA arrivals. An x or an error line fails the schedule.
       One GCLK and one QN edge are timed against the transistor run.
     - ``tests/schedule.test``; ``flows/shreg8_noise.tcl`` in the CI run.
       On the library of ``.ci/run`` at 5d5df5e the QN edge passes and the
       GCLK rise misses by 2.78 ps against 2 ps
       (``miss:shreg8/time/GCLK_rise``).
   * - O3
     - ``abc`` stops with "Library with only 1 cell classes cannot be used"
       when INVx1 is the only combinational cell.
     - high
     - NAND2xp33 joins INVx1 in the library, characterised and signed off.
     - INVx1 and NAND2xp33 are in ``build/lib/fugue_tt_r_25.lib`` and signed
       off by ``signoff/fugue.toml`` in the CI run, with BUFx2 (C4, D2); the
       map runs in the CI run (``flows/yosys_map.tcl``).
   * - O4
     - D rising at 320 ps slew with CLK high: 48 % of Q_VSS flows before the
       50 % crossing, and a proof that integrates the same window cannot see
       the loss.
     - high
     - The waveform starts at the ramp's start (0.625 slew before the
       crossing). The transistor run of the proof is integrated over its
       whole transient less leakage.
     - ``tests/refine.test`` window-starts-at-ramp; the bench
       ``noise_unseen`` in the CI run.
   * - O5
     - shreg8 has no reset: Icarus shows x on flops not yet filled while
       ngspice picks real states, so events go missing from the model.
     - high
     - A 9-cycle preamble with known data, the same initial state in both
       runs (``.ic`` in the transistor run, ``$deposit`` in Icarus), the RMS
       window after the preamble. An x on any instance pin fails.
     - ``tests/collapse.test`` collapse-initial-states, collapse-ic;
       ``tests/schedule.test``; ``flows/shreg8_noise.tcl`` in the CI run.
   * - L1
     - ngspice fails on every DFFHQNx3 point, the cell is put on pending,
       signoff ends OPEN with exit 0, and an empty bench prints a worst of 0.
     - high
     - A failed point is a hard error. A constraint run is first run once
       more at half its time step, and a second failure stops the session.
       FUGUE never writes pending. CI fails when the left-out set differs
       from pending. A bench prints the count it judged and exits 1 on an
       event neither judged nor listed.
     - ``tests/faults.test`` (faults-run-error-line, -nan-value,
       -failed-measure, -missing-key, -unparsed-line, -undefined-vector,
       -nonzero-exit, -names-only-the-failing-point, faults-retry-takes-
       second-run, -fails-too, -only-failed); ``tests/pending.test``;
       ``tests/bench_unseen.test`` bench-unjudged-event-fails;
       ``flows/check_pending.tcl`` in the CI run.
   * - L2
     - ``{flavour L}`` renames every cell so no compare key matches;
       refinement under SS adds other rows; a baseline at another VDD reads
       as drift.
     - medium
     - The baseline records the whole state and every index. Compare reruns
       at the baseline's points with refinement off, matches names without
       the flavour suffix, and fails on an unmatched key.
     - Not built (``unbuilt:compare``, ``unbuilt:baseline``).
   * - L3
     - Latch and clock-gate constraints cannot pass the flop criterion (O1
       seen from the failure rule).
     - high
     - As O1.
     - As O1.
   * - L4
     - The lock holds noise.limits.toml, but CI ran only fugue.toml.
     - high
     - ``signoff/noise.toml`` includes the locked file and has the
       ``noise_unseen`` bench. CI runs it whole.
     - The CI run.
   * - L5
     - After one round of refinement the new 160-240 ps and 240-320 ps
       intervals are never checked, and the noise grid never gains points
       before an event is dropped.
     - medium
     - Refinement repeats on every new interval up to 13 points per axis,
       then leaves the part out and lists it. The noise grid refines the same
       way.
     - Noise: ``tests/refine.test`` (grow-limit-just-past,
       grow-limit-reached, loop-refines-until-pass, loop-left-out-at-limit).
       Timing: ``tests/nldm.test`` (nldm-centre-curved-misses,
       nldm-centre-just-inside) with the same midpoint and limit rule; the
       refined grids of INVx1 and NAND2xp33 in ``reports/timing_tt_r_25.md``.
   * - B1
     - 48 constraint tables of 49 points at about 9 bisection runs a point
       take 53 minutes on 2 cores.
     - medium
     - Secant search seeded by the neighbour, both constrained edges in one
       transient, relaxed delays from the delay runs, a named CI subset if
       2-core CI still passes 55 minutes.
     - ``tests/search.test`` (search-table-mean-trials,
       search-trial-limit, search-widen-limit); runs per constraint point in
       ``reports/bench_timing.md``. The whole library's estimate passes 55
       minutes on 2 cores there, so CI takes the named subset (DFFHQNx1,
       DLLx1, ICGx2, SDFLx1, INVx1, NAND2xp33) and ``make release`` builds
       and signs off the whole library. The subset's own estimate, about 70
       minutes, passed the margin then. The measured 2-core CI is H2's.
   * - B2
     - A 13x13 lattice per side state for the between-point check costs
       4,700 runs against 1,200 budgeted.
     - medium
     - Grid-cell centres only, and one transient per point for delay, slew,
       energy and rail currents.
     - ``tests/nldm.test`` nldm-noise-shares-transients (char_noise after
       char_timing runs none of INVx1's switching points again); stage runs
       in ``reports/bench_timing.md``.
   * - B3
     - SDFLx1 alone has 64 noise events, and the plan's unseen set was 38
       points per event.
     - medium
     - Events counted from the catalogue, non-switching events on slews only,
       an unseen set of seven points per event.
     - ``tests/catalogue.test`` catalogue-event-count-DFFHQNx1_ASAP7_75t_R
       and -DFFHQNx3_ASAP7_75t_R (16 events each) and
       catalogue-state-counts (12 per latch, 36 for ICGx2, 128 for SDFLx1);
       the bench ``noise_unseen``; counts in ``reports/noise_tt_r_25.md``.
   * - B4
     - Pure-Tcl sha256 of bsimcmg.osdi takes 1.3 s a point, and an absolute
       include path changes the key in signoff's project copy.
     - medium
     - Each file hashed once per session by sha256sum, include lines
       replaced by digests, includes by relative paths.
     - ``tests/cache.test`` (cache-key-same-in-project-copy,
       cache-key-model-card-changed).
   * - B5
     - A DFFHQNx1 deck's operating point fails at reltol 1e-4.
     - medium
     - Storage nodes start from the catalogue's state by ``.ic``, held for
       the initial solution (not ``uic``, see below).
     - ``tests/noise_sim.test`` noise-sim-b5-reltol-converges-same-qvss.
   * - S1
     - No sign-off row held collapse RMS, timed paths or the effort error, so
       their benches could print any figure and still pass.
     - high
     - The lock now holds ``effort.limits.toml`` (effort_error,
       arcs_judged) and ``collapse.limits.toml`` (rms_vdd, rms_vss,
       events_placed). The timed-path rows arrive with their part.
     - Not built (``unbuilt:char_effort``, ``unbuilt:collapse/shreg8``,
       ``unbuilt:timed_paths``).
   * - S2
     - On-die signal currents (GCLK into eight CLK pins) close through
       node 0, outside the package.
     - withdrawn
     - Withdrawn by R1: the return rule cannot be built, and each bondwire
       already carries its own rail's sum. The two-cell case of R1 bears
       this out for the charge: each bondwire's charge agrees within 1 %.
     - ``tests/lib/r1_two_cell.test`` r1-two-cell-charge.
   * - S3
     - The unseen noise points steered refinement and omission, so the
       event_charge row could not fail; the centre runs were counted as
       unseen.
     - high
     - Only the centre runs steer refinement and omission. The bench judges
       points that characterisation never simulates and refuses any that
       coincide with a grid value or a midpoint.
     - ``tests/bench_unseen.test`` (unseen-not-simulated-grid-just-inside,
       -midpoint, -just-past, unseen-kit-grid-clear); the CI run.
   * - S4
     - Writing the event energy on both the clock pin and the output counts
       the clock's part twice, and data pins get no table.
     - replaced
     - Replaced by R2, whose rule follows the kit's own convention.
     - None (see R2).
   * - R1
     - ICGx2's CLK charge (1.53 fC an edge) is already inside its rail
       currents; drawing both currents from p to n puts Q_VDD + Q_VSS on
       each bondwire.
     - high
     - Every instance keeps the single-event wiring (I_VDD from p to node 0,
       I_VSS from node 0 to n), each rail summed on its own. A two-cell case
       (INVx1 into INVx1) compares each bondwire's charge and each rail's
       RMS bounce. The charges agree (0.995 and 0.991) and so does the
       bounce between the die's rails (0.985), but each rail's RMS against
       its supply is 1.35 times the transistor run's
       (``miss:collapse/r1_two_cell_rms``). That bounce is the common mode
       of the rails, L di/dt of the current that the model returns through
       node 0 with no capacitance from the die to node 0. In shreg8 the
       per-instance model's bondwire charges agree within 0.8 % and its RMS
       is 2.3 times the transistor run's, from the same cause
       (``flows/shreg8_noise.tcl`` on the library of ``.ci/run`` at
       5d5df5e).
     - ``tests/lib/r1_two_cell.test`` and ``flows/shreg8_noise.tcl``, both
       in the CI run after the characterisation.
   * - R2
     - DFFHQNx1 at 10 ps and 1.44 fF: subtracting the clock's non-switching
       energy leaves QN's table at half the 0.99 fJ drawn, a ratio of 2
       where signoff allows 1.35.
     - high
     - The event is written whole on the output's table; input pins' tables
       carry ``when`` conditions for the non-switching states, with 0 where
       the output switches.
     - ``tests/power_check.test`` (power-energy-qn-rise, -qn-fall,
       -swapped-edge, power-cycle); signoff's energy items in the CI run.
   * - R3
     - (g h + p) tau is the same line whatever tau is, so a tau taken from
       the FO1 delay still passes effort_error.
     - high
     - tau checked by (d(h=8) - d(h=2)) / 6 from two direct INVx1 runs,
       within 5 %; a test feeds it the FO1 delay and must fail. The two
       runs take a quarter of the time step, so they are simulations of
       their own and not the fit's runs read back from the cache.
     - ``tests/effort.test``: effort-tau-fo1 (10.9 ps against a slope of
       2.34 ps fails), effort-tau-high, effort-tau-low; the ratio of the
       last ``make lib`` is in ``reports/effort_tt_r_25.md``.
   * - R4
     - With nom_* copied from the kit's FF header, a session at FF 125 C
       writes 0 C and 0.77 V.
     - high
     - nom_voltage, nom_temperature and operating_conditions come from the
       session's -vdd and -temp. The kit median is judged only where the
       kit's tables share them, and other corners say ``unlike_kit``.
     - ``tests/nldm.test`` (nldm-header-session-temperature at FF 125 C,
       nldm-header-session-vdd). Other corners: not built
       (``unbuilt:corner/ff``, ``unbuilt:corner/ss``,
       ``unbuilt:temp/-40..125``).
   * - R5
     - With compare, effort, collapse and timed paths, the CI sample takes
       about 58 minutes on 2 cores.
     - medium
     - The CI compare runs on INVx1 and NAND2xp33 only, and the named CI
       subset takes over once measured stage times pass 55 minutes.
     - The named CI subset: ``flows/six_cells.tcl ci``, whose CPU time
       ``reports/bench_timing.md`` gives. The CI compare: not built
       (``unbuilt:compare``).
   * - C1
     - CI on 2 cores does not fit the parts still to come: halving the CI
       sample's 6,677 CPU s of constraint runs leaves 5,044 CPU s, the noise
       bench's fault simulates its 1,414 transistor runs again because their
       cache lies in the folder signoff empties, and the tests characterise
       again from fresh caches; about 8,600 CPU s, 72 minutes, in all.
     - medium
     - Constraint searches at under half the CPU per point (two trials of
       any two open points of a cell to a transient, side states searched
       for their worst, seeds on lines through the points before), the
       benches' transistor runs in the project's cache, one test cache per
       run, every stage of ``make check`` timed, and the budget set from a
       measured 2-core ``.ci/run``. With SDFLx1's constraint tables that run
       took 44.7 minutes, so they left the CI sample for ``make lib`` and
       ``make release``.
     - ``taskset -c 0,1 .ci/run`` from a clean clone with an empty HOME,
       each run's stage report kept in git at its commit: green in 2,193 s
       (36.5 minutes) at 11b9e73, 2,683 s at a59a820 with SDFLx1's
       constraint tables, 3,674 s (61.2 minutes) at 634685b on a host where
       the same searches took 1.7 to 1.8 times the CPU, 4,946 s (82.4
       minutes) at d597d46 beside other runs, and 2,835 s (47.3 minutes) at
       d1376f0 with every cell on Gear integration. The latest is H2's. The
       constraint searches of aad3317 and of 1d99a08 run side by side on one
       host, whole library cold: 6.23 and 1.97 CPU s per point, a ratio of
       0.316 (the bench report at d2653e9).
       ``make bench`` at 11b9e73: 0.95 CPU s per constraint point against
       3.07 s at aad3317 (the bench report at 11b9e73); constraint entries
       moved by a median of 0.038 ps and at most 0.316 ps
       (``reports/constraint_shift.md``). ``tests/stages.test``,
       ``tests/constraint_shift.test``, ``tests/search.test``
       search-side-worst-both-orders, ``tests/constraint_sim.test``
       constraint-sim-window-flop, -latch, -gate and
       constraint-sim-late-resolution.
   * - C2
     - A baseline is saved, SDFLx1 then takes Gear integration, and a reltol
       compare prints the method's shift as reltol drift.
     - high
     - The baseline stores each point's cache key; compare first rebuilds
       the state without the change and refuses on any mismatch, naming
       what differs.
     - Not built (``unbuilt:baseline``, ``unbuilt:compare``).
   * - C3
     - SDFLx1 SI_fall_CLK1_D0_SE1_QN1's VSS lobes are +28.9 and -27.4 uA,
       so a 6 % change of the stored peak prints a drift of 56 uA.
     - medium
     - The greatest and the least sample, with their times, are separate
       keys of the baseline.
     - Not built (``unbuilt:baseline``, ``unbuilt:compare``).
   * - C4
     - The CI cell list contradicted itself, and without a buffer ABC
       refuses the library.
     - medium
     - One cell list in the plan's budget section; BUFx2 joins it and
       NOR2xp33 does not.
     - ``synth/map.ys`` on the CI sample's library in the CI run
       (``flows/yosys_map.tcl``, ``tests/yosys_map.test``, map-run-tiny).
   * - C5
     - ``compare tt_r -change {corner SS}`` at 0.7 V and 25 C gives
       DFFHQNx1 figures that lie in no written library (the kit's SS tables
       are at 0.63 V and 100 C).
     - medium
     - A corner change takes that corner's nominal voltage unless -vdd was
       given and keeps the temperature unless changed; the report prints
       the operating point; ``compare NAME -with OTHER`` compares two saved
       baselines with no simulation.
     - Not built (``unbuilt:compare``, ``unbuilt:corner/ss``).
   * - D1
     - ``yosys-abc -c "read_lib -v lib/fugue_tt_r_25.sample.lib"`` ends in a
       segmentation fault, so Yosys's ``abc -liberty`` fails on every
       written library. ABC takes a table's sizes from its template, and
       the templates carried no index. With indexes added, ABC stops on an
       assertion, because INVx1's rise tables had 11 load points and its
       fall tables 10.
     - high
     - One template per table shape with its index values, named by its
       shape (``delay_template_7x7``), and the writer refuses a table that
       disagrees with its template. The rise and fall edges of one timing
       group share one index, so a centre miss of either edge grows both and
       their new points are simulated.
     - ``tests/liberty_readers.test``: readers-template-per-shape,
       readers-template-disagrees, readers-abc-reads, readers-abc-crash,
       readers-refine-shared-index; ``flows/abc_read.tcl`` on the written
       library and the sample in the CI run.
   * - D2
     - ABC refuses INVx1 with NAND2xp33 ("only 2 cell classes"), and with
       NOR2xp33 added and no buffer its mapper crashes.
     - high
     - BUFx2 is characterised and signed off like INVx1 and NAND2xp33, in
       the CI sample and in every configuration (C4).
     - The CI run: ``signoff/fugue.toml`` and ``signoff/noise.toml`` judge
       BUFx2, and ``flows/abc_read.tcl`` finds three cell classes.
   * - D3
     - With 100 fF on an output OpenSTA flags the kit's library (max slew,
       max capacitance) and nothing on FUGUE's, which had no
       max_capacitance, max_transition or default_max_transition.
     - medium
     - max_capacitance on each output is the largest load of its tables,
       max_transition on each input the largest slew of a table indexed by
       it, and default_max_transition the largest of those. The timing
       report lists them per pin.
     - ``tests/liberty_readers.test``: readers-limits-written,
       readers-sta-flags-just-past (OpenSTA flags 4.01 fF and 80.1 ps
       against limits of 4 fF and 80 ps, and not 3.99 fF and 79.9 ps).
   * - D4
     - Without rise_capacitance_range and fall_capacitance_range OpenSTA's
       min analysis has no lower capacitance. On the same mapped shift
       register the worst hold path arrived 8.9 % later with FUGUE's
       library than with the kit's (86.2 against 79.2 ps).
     - medium
     - Each input carries both ranges, the least and greatest charge over
       swing of the pin's events at the smallest grid point.
     - ``tests/liberty_readers.test``: readers-cap-one-event,
       readers-cap-both-orders, readers-cap-missing-edge,
       readers-cap-garbled, readers-limits-written. The hold path has not
       been timed again (``unbuilt:timed_paths``).
   * - E1
     - Found while timing constraint searches on four cores: a result hung
       on the worker count. Four workers put ICGx2's states
       CLK1_ENA0_SE1_GCLK1 and CLK1_ENA1_SE1_GCLK1 into one ngspice
       process; the second state's operating point then failed its first
       Newton solve, and gmin stepping found the other latch state
       (GCLK 0 V), so characterisation stopped. At 1, 2, 3 and 5 to 8
       workers it ran.
     - high
     - The operating-point decks (AC of each quiescent state) run each state
       in an ngspice process of its own (a job's ``alone`` key). ICGx2's
       run results at 1 to 8 workers were then the same byte for byte.
     - ``tests/op_order.test``: op-order-shared-process, op-order-alone,
       op-order-icg-four-workers (fails without the change),
       op-order-icg-same-figures.

   * - F1
     - SDFLx1's D energy in !CLK * !SE * !SI * !QN (5 ps, 0.72 fF) was
       0.049 fJ in FUGUE's table and 0.304 fJ in signoff's run. The D rise
       agreed (-0.055 fJ each). The D fall did not, because the scan mux's
       pull-up stack (nets 16 and 14) floats while CLK is low with D high.
       Signoff's run reaches the state through a clock-high phase that
       leaves the stack at 0.157 V, and the D fall then draws 0.514 fC from
       VDD. FUGUE started from the operating point, a leakage balance at
       0.67 V that the stack is still far from 3 us after the clock edge,
       and drew 0.138 to 0.149 fC. Tighter tolerances in signoff's deck
       moved nothing. The pending row had called it a tool fault that grew
       by 0.2 fJ per ns of window, which is 1000 times the measured
       0.0002 fJ per ns.
     - high
     - The catalogue names such nets as ``dynamic``, with the states in
       which they float. Events from those states start them at the level
       that a run of the clock's edge from the other phase leaves
       (``templates/preset.sp``), and everywhere else nothing changes. The
       rise plus fall is now 0.304 fJ (Gear), 0.307 fJ (trapezoidal) and
       0.304 fJ with the window doubled. The kit's table for its
       !CLK * !SE * !SI group sums to 0.011 fJ and is printed beside them,
       not compared. SE's item in !CLK * !D * SI * QN moved from 1.06 to
       1.28 of signoff's figure (0.610 against 0.476 fJ), within its 1.35,
       because signoff raises SE after the clock edge and the rule holds
       SE through the clock-high phase.
     - ``tests/sdfl_leak.test``: sdfl-preset-from-clock-phase,
       sdfl-preset-driven-state, sdfl-stack-stays-low,
       sdfl-d-energy-second-simulations and the three failing-input cases;
       ``signoff/fugue-full.toml`` in ``make lib`` at 76b716f (D 0.3043
       against 0.3041 fJ, pass) and ``signoff/fugue.toml`` in the CI run.
   * - F2
     - With ngspice's trapezoidal rule the rail currents of every one of the
       nine cells alternated in sign from one time step to the next after an
       edge. The ringing scan found 529 of 1068 rails ringing, for up to
       3709 samples at 5 to 96 nA. This biased the kept extremes, the peak
       figures and the charge, and only ICGx2 ran with Gear. Comments inside
       catalogue entries were also being read as keys and values.
     - high
     - Every catalogue entry takes ``method=gear`` with its measured
       reason. ``fugue::noise::process`` refuses a rail current that
       alternates in sign over more than 8 consecutive samples above
       max(1e-4 of its peak, 1 nA). The longest run under Gear is 3, and
       also 3 at a tenth of the share and floor. A catalogue entry whose
       words do not pair up is refused.
     - ``tests/ringing.test``; the ringing scan (``flows/ringing_scan.tcl``,
       Integration ringing scan report), where no rail rings with the
       catalogue's methods.
   * - F3
     - A rail current that swings both ways was blended with only its
       heavier lobe aligned. For SDFLx1 SI_fall_CLK1_D0_SE1_QN1 (VSS,
       6.3 ps) the transistor gave +28.9 and -27.4 uA and the model +22.2
       and -29.5 uA. For DFFHQNx3 CLK_fall_D1_QN0 it gave -14.4 uA where the
       transistor gave -25.7 uA. A lobe that falls as 1/slew was
       interpolated linearly in slew.
     - high
     - The blend maps each waveform's time piecewise between its landmarks
       (the ramp's ends and both extremes). Amplitudes take weights
       bilinear in 1/slew and load, and times and charge weights bilinear
       in slew and load. One common stretch of the intervals of each sign
       keeps the charge exactly the bilinear sum, and a stretch over 50 %
       fails. Figures that still miss stand on
       ``miss:noise/peak_current``.
     - ``tests/lobes.test`` (recorded SDFLx1, DFFHQNx3 and DFFHQNx1 cases,
       the DFFHQNx1 12.6 ps case a listed miss); ``flows/noise_event_peaks.tcl``;
       the noise bench in ``make lib``.
   * - F4
     - R_VDD from the supply step was 2.0 times the AC figure for INVx1 in
       A1_Y0 (94035 against 47054 ohm). Neither method measured a series R.
       The AC figure at 1 GHz was Re(1/Y), which holds the leakage
       conductance (2.125 nS, g_m + g_ds of the off pull-up) as
       G/(2 pi f C_D)^2. The step counted the leakage's rise after the step
       as charge. R_VSS had the same fault in every state and no second
       simulation.
     - high
     - The AC sweep takes off the conductance that is flat between 316 MHz
       and 1 GHz. The step runs on each rail with a smooth 2 ps ramp, Gear
       and fine time steps, and the settled leakage change is taken off.
       Over 80 states of the nine cells the worst step-to-AC ratios are
       0.951 (R_VDD), 1.019 (R_VSS) and 1.009 (C_D). The noise report
       carries the hand calculation on INVx1.
     - ``tests/supply_rc.test``; ``tests/cd_step.test``;
       ``flows/supply_rc.tcl`` on the nine cells.
   * - F5
     - A random draw of unseen points stopped the noise bench at SDFLx1
       SE_rise_CLK1_D1_SI1_QN0 (10.71 ps, 0.72 fF). With the trapezoidal
       rule its VDD current flipped sign at every time step at 0.50 to
       0.56 uA, 0.92 to 1.04 times its settling threshold, so the sample
       test failed at every tail length the reruns tried. The ringing
       carried no charge. A tail still over the threshold but decaying
       steadily was also rerun rather than counted.
     - medium
     - The cell runs with Gear (F2), and the point settles 18 ps after its
       50 % crossing. Settling reads the mean current of each time step. A
       rail still over its threshold is kept where its last three tenths
       have one sign and each carries at most 0.8 of the charge of the one
       before. The rest of the tail's charge, at most a quarter of the
       point's bound, is then added with a closing segment. Any other tail
       is rerun, and then fails with its figures.
     - ``tests/noise_tail.test``; ``flows/noise_draw.tcl`` (three unseen
       points per event, seed 52817) on the library of ``make lib`` at
       76b716f judged 696 of 696 points, with charge_ratio_worst 0.115 and
       38 of 1392 rail rows over 1 in peak_ratio and 44 in extremes_ratio
       (the first draw, at 1e4e47f, stopped; it gave 59 and 116 of 1378).
   * - F6
     - ``tests/constraint_sim.test`` simulated only DLLx1 of the latches,
       so DHLx1's path (transparent while CLK is high, closed by the
       falling clock) had no simulated pass or fail run.
     - high
     - DHLx1 gets pass and fail runs of D setup_falling (30 and -10 ps), D
       hold_falling (30 and -20 ps) and the CLK high pulse with D low and
       high (60 and 10 ps). Each value lies on its side of DHLx1's own
       measured boundary, by at least 7.75 ps.
     - ``tests/constraint_sim.test``: constraint-sim-latch-high-setup-pass,
       -setup-fail, -hold-pass, -hold-fail, -pulse-pass, -pulse-fail.
   * - G1
     - ss_r_125 built alone starts its constraint searches cold, and built
       after ss_r_100 it is seeded. The two libraries differ by up to the
       search's 0.25 ps, more than the 0.1 ps that a rerun with no change
       must hold, so ``compare -with`` prints drift that no change made.
     - high
     - Each release configuration names the corner that seeds each corner
       (ss_r_100 cold, ss_r_125 and ss_r_m40 from ss_r_100, the CI sample
       from tt_r_25). ``make`` builds the seed first, a missing seed
       library is an error, and the seed's digest goes into the library's
       header and the baseline.
     - ``tests/seed.test`` seed-order-independent (one seeded table alike
       after a cold solve of another and without it), seed-missing-file and
       the garbled seeds; ``make corners`` builds ss_r_100 before ss_r_125
       seeded from it, and the library names the seed's file and sha256.
       The baseline does not exist yet (``unbuilt:baseline``).
   * - G2
     - ICGx2's GCLK falls on CLK's falling edge. Timed from CLK's rising
       crossing, its arrival holds half a period (500 ps), so a 20 % error
       of its 25 ps delay reads as 1 %. Each path end also occurs on many
       cycles with other side states.
     - high
     - Every path end is timed from the CLK edge that launches it, and
       OpenSTA's arrival has that edge's time taken off. OpenSTA's max
       arrival is paired with the latest transistor arrival of that end and
       edge over the measured cycles, and the min with the earliest.
     - ``tests/paths.test`` paths-launch-edge, paths-launch-time,
       paths-gclk-fall-launch (a GCLK fall 20 % off fails, though from
       CLK's rise it reads 1.82 %) and paths-pair-cycles (three cycles in
       both orders); ``make paths`` (``reports/paths_shreg8.md``). The
       timed paths' sign-off is not in the CI run (K3,
       ``unbuilt:timed_paths``).
   * - G3
     - write_sdf gives ``(IOPATH CLK QN (min::max) (min::max))``, and a
       check of the max rise alone passes a writer that swapped min and
       max.
     - high
     - The hand interpolation checks all four values of one IOPATH entry
       (rise and fall, min and max, each at the slew and load of OpenSTA's
       delay calculation) within 0.1 ps.
     - ``tests/paths.test`` paths-iopath-hand, paths-iopath-swapped (a
       swapped min and max, and a swapped rise and fall, each fail) and
       paths-sta-chain2 (OpenSTA's own SDF of chain2 on the committed
       sample Liberty); ``make paths`` checks xff0 of shreg8 within
       0.0004 ps.
   * - G4
     - The CI corner sample was counted at 200 CPU s for delay tables only,
       but INVx1 alone took 398 delay, centre and refinement runs at TT, and
       such a library leaves the cross-corner seeding out of every CI run.
     - medium
     - The corner sample is DFFHQNx1 alone at ss_r_125, whole, its
       constraint searches seeded from the tt_r_25 tables that CI has just
       built, counted at 400 CPU s.
     - Stage corner_sample of the CI run (``flows/six_cells.tcl -corner SS
       -temp 125 -cells DFFHQNx1_ASAP7_75t_R -only timing -seed
       build/lib/fugue_tt_r_25.lib``) and ``signoff run
       signoff/corner_sample.toml``; a local run at 5ff965b took 330 CPU s
       and signed off.
   * - G5
     - Three whole SS corners with their bench and sign-off take about two
       hours of runs before any rerun (``make lib`` at TT takes 1,950 s on
       6 cores).
     - medium
     - The SS issue builds ss_r_100 and ss_r_125 with the bench and the CI
       sample, and ss_r_m40 goes with the FF corners.
     - ``flows/six_cells.tcl -corner SS -temp 100`` took 6,064 CPU s and
       ``-temp 125`` seeded from it 5,844 CPU s, both from an empty SS
       result cache with the clocked constraint start at 31be738;
       ss_r_m40 stays on signoff/pending.
   * - H1
     - rise_capacitance_range and fall_capacitance_range had two equal ends
       wherever a pin edge has one event (INVx1/A, BUFx2/A and the CLK pins
       of every flop and latch), because each event's charge over swing was
       taken at the smallest grid point only. A probe that mapped a design
       onto the library and timed it in OpenSTA found hold arrivals 6.8 %
       (median) and 8.6 % (worst) later than on the kit's library, and
       within 2.9 % (median) with the kit's ranges put in. Taking every grid
       point of the whole-transient charge would not have repaired it: that
       charge is the gate's change of state, 0.6151 fF at both ends of INVx1
       A's rise range.
     - high
     - The input charge is measured over the input ramp, the charge that
       the driver delivers while its edge lasts, in the same transients as
       the delays. The range takes the least and the greatest over every
       point of the whole index of each switching event's arc and every
       slew of the events that leave the outputs still, and the pin's value
       is the greatest. The timing report lists each end with its event,
       slew and load. In ``make lib`` at f1322a9 every range is 20 % to 44 %
       wide, INVx1 A rise spans 0.4485 to 0.6148 fF (the kit's 0.4528 to
       0.6199 fF), and signoff's capacitance check passes on every pin.
     - ``tests/power_check.test`` power-cap-range-second-sim: INVx1 A's
       rise and fall range ends from own decks at the points where they
       were taken, ratios 0.9998, 1.0000, 0.9994 and 0.9999 (limit 2 %), and
       power-cap-whole-run-flat, the same decks' whole-run charge at both
       ends (0.6151 fF each, within 2 %).
       ``tests/liberty_readers.test`` readers-cap-* (both orders, ties, a
       missing or garbled charge, a wrong sign, every point of the index),
       ``tests/report_timing.test`` report-timing-limits,
       -range-disagrees, -range-no-points. ``make lib`` at f1322a9:
       signoff/fugue-full.toml, noise-full.toml and effort-full.toml
       SIGNOFF PASS.
   * - H2
     - CI on 2 cores took 43.9 minutes at 7e9aa39 (2,632 s, 4,472 CPU s),
       over the 38 that leave room for the shift register, the collapse,
       compare, the timed paths and the corner sample (about 2,070 CPU s).
       The tests and the serial sign-off steps kept one core of two idle,
       each fault's build rebuilt the whole CI sample from the cache (170 s
       and 117 s), and each worker's ngspice deck kept every plot of its
       points, so a run near the end of a long deck cost more CPU than one
       at its start.
     - medium
     - ``make check`` runs its stages with ``make -k -j``: the tests beside
       the characterisation, and ABC, Yosys and the three sign-off runs
       side by side once the library is written. The session is saved
       beside the library, and the noise fault's build writes the Liberty
       again from it while the effort fault's build fits again from the
       cache, so neither rebuilds the sample. Each point's plots are
       destroyed when it ends. The delay transient's window and step are
       unchanged.
     - ``.ci/run`` at 20accc1 under ``taskset -c 0,1`` from a clean clone
       with an empty HOME, the other six cores idle: green in 2,050 s (34.2
       minutes, 3,815 CPU s, ``reports/ci_two_cores.md``). The same CI
       sample built cold at 6 workers before and after the plots were
       destroyed (``make bench`` at b0c05ad and ``flows/six_cells.tcl ci``
       at d55ca43): Liberty, sample Liberty, effort table and left-out set
       byte for byte equal, delay arcs 1,504 and 1,241 CPU s, passive
       events 450 and 352, noise events 323 and 275. The faults' checks took
       61 s and 29 s in that CI run. ``tests/stages.test`` (overlapping
       stages, either order, a garbled start or end), ``tests/session.test``
       (round trip, refusals, the planted patches change the rebuilt
       files), ``tests/faults.test`` faults-run-points-isolated,
       ``tests/lock.test`` lock-test-file-own-folder.
   * - H3
     - ``reports/`` held five 2-core stage reports, one per commit
       measured, and the README and the bench report named their files, so
       a reader could not tell which run a budget figure came from.
     - low
     - ``reports/`` keeps one file per kind of report from its latest run.
       ``reports/ci_two_cores.md`` names its commit and how it was run, the
       older ones are in git, and the README and the bench report name the
       run behind each figure they quote.
     - ``reports/ci_two_cores.md`` and ``reports/bench_timing.md`` at
       20accc1.

   * - K1
     - The collapsed model of shreg8 (the thesis's equations 7.1 to 7.6,
       section 6's wiring) puts each rail's RMS bounce against its supply
       at 12.857 and 12.847 mV against the transistor run's 5.473 and
       5.476 mV, 134.9 and 134.6 % over signoff/collapse.limits.toml's
       10 %. The bounce between the die's rails agrees (4.911 against
       4.958 mV) and so do the bondwires' charges; the rails' mean is 12.616
       against 4.881 mV. With no capacitance from the die to node 0, the
       rails' mean is L di/dt of the current that the model returns through
       node 0: each internal net's charge leaves by its driver's I_VDD and
       comes back by its receivers' input charge, alike in charge, not in
       shape, since the receivers' comes from the straight ramps of
       characterisation with a step at each corner.
     - high
     - None yet: the collapse is built and printed; its sign-off
       (signoff/collapse.toml, the bench collapse_shreg8 and the fault
       collapse_series) is on the branch collapse-signoff and out of the
       CI run, and ``unbuilt:collapse/shreg8`` gives signoff's own figures.
       A model that meets the row needs each internal net's charge kept on
       the die and the primary inputs' charge through their pin
       capacitance, which section 6's wiring does not give.
     - ``flows/shreg8_noise.tcl`` (stage shreg8 of the CI run),
       ``reports/collapse_shreg8.md``, ``signoff run
       signoff/collapse.toml`` on the branch collapse-signoff;
       ``tests/collapse.test`` collapse-combine-* for the equations.
   * - K2
     - The fault collapse_series (the rail resistances added in series)
       moves the collapsed model's VDD bounce from 12.857 to 12.608 mV,
       because the resistances carry only the bounce between the rails
       (4.911 to 0.426 mV), a small part of each rail's.
     - medium
     - The entry stands on the branch with signoff/collapse.toml; signoff
       says that rms_vdd fails without the fault too, so it catches
       nothing until the model passes (``unbuilt:fault/collapse_series``).
       The design is not weakened to catch it.
     - ``signoff run signoff/collapse.toml`` on the branch
       collapse-signoff (its faults check).

   * - K3
     - OpenSTA on FUGUE's Liberty puts GCLK's rise, max arrival, at
       24.53 ps from CLK's rise against the latest transistor arrival at
       ideal rails, 22.12 ps: 10.90 % against the 10 % of
       signoff/paths.limits.toml. The max analysis loads GCLK with the
       eight CLK pins at the upper end of DFFHQNx1's rise_capacitance_range
       (0.469596 fF, taken at 160 ps and 46.08 fF), 3.757 fF, where the
       transistor run loads it like the lower end (0.33801 fF at 5 ps,
       2.704 fF); ICGx2's cell_rise agrees with a direct run at both loads
       within 0.06 ps. The kit's Liberty reads 9.80 %, with a range of
       the same span and a table 0.31 ps below a direct run.
     - high
     - None yet. The range is the one section 5 asks for (every point of
       every event of the pin's edge); a bound on whole paths that holds
       with it needs the clock pins' capacitance at the slews they see,
       which NLDM's range does not carry. signoff/paths.toml and its
       bench stand on the branch paths-signoff and out of the CI run
       (``unbuilt:timed_paths``, with signoff's own figure, 10.8983 %).
     - ``make paths`` (``reports/paths_shreg8.md``), ``signoff run
       signoff/paths.toml`` on the branch paths-signoff.
   * - K4
     - OpenSTA's write_sdf writes ICGx2's combinational_rise arc as one
       delay list, ``(IOPATH CLK GCLK (22.258::24.531))``, which SDF
       applies to both edges, so a session that reads the SDF back moves
       GCLK's fall by 0.608 ps (max) and 0.338 ps (min).
     - medium
     - None in FUGUE: section 5 writes the clock gate's arcs as
       combinational_rise and combinational_fall, and the writer is
       OpenSTA's. ``miss:sdf/shreg8/readback`` gives the figures; the
       kit's clock gate, one combinational group with both tables, is
       written with both.
     - ``make paths``; ``tests/paths.test`` paths-sta-chain2 reads back
       within 0.0005 ps where every arc has both edges.

   * - K5
     - The transient of an event ran a fixed window sized for TT (200 ps
       and 30 ps a fF past the ramp). At SS 100 C NAND2xp33's output, A
       falling at 23 fF, had not reached 90 % when it ended and the
       transition measure failed; at TT the same edge ended inside the
       window but its rise_power at the largest loads was cut short, up
       to 6 % low.
     - high
     - An output edge's transient runs at least the kit's delay plus
       transition of its arc past the input ramp; the kit's tables size
       the window only. 12 of 1421 grid points of the TT sample's
       switching events get a longer one, and the committed sample Liberty
       was written again.
     - ``tests/noise_tail.test`` tail-window-slow-corner and
       tail-window-tt-kept; signoff's rebuilt check of
       ``lib/fugue_tt_r_25.sample.lib`` in the CI run.
   * - M1
     - Constraint trials started from DC; DFFHQNx1 setup at 226.3/226.3 ps
       was 3.3 ps optimistic.
     - high
     - Each point also starts from a clocked history; the worse is kept.
     - ``tests/lib/flop_history.test``.
   * - M2
     - SDFLx1 events started from states no clock edge reaches; SE's quiet
       rise drew 4.9 times the bound.
     - high
     - Every state starts from the storing edge and input moves that reach it.
     - ``tests/lib/sdfl_history.test``.
   * - M3
     - SDFLx1 NMOS stack nodes outside PM_* subcircuits started at DC; D's
       quiet rise drew 1.04 of the bound.
     - medium
     - Such device nodes are free nets, read after the history.
     - ``tests/lib/sdfl_history.test``.

Notes
-----

The state is held by ``.ic`` and not started with ``uic``. With this OSDI
BSIM-CMG build a ``uic`` start draws a supply current that is not physical.
A DFFHQNx1 transient (CLK low, D high, QN high, every catalogued net set by
``.ic``, ``tran 1p 20n 0 20p uic``) drew about 10 uA from VDD and still
6.5 uA after 20 ns, against 0.27 nA from the held start. That current would
enter every event's charge and every leakage figure. The state is still
imposed and checked (``fugue::noise::states`` fails when a net is not at its
level), and it converges at reltol 1e-4 (B5).

Each flop has 16 noise events rather than the plan's 8, because each edge
direction of CLK and D is counted in each state of the other input and the
stored value.
