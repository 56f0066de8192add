# Review table

One row per finding of the plan's design review ("Design review of the
FUGUE plan"), naming the test or run that covers it.  Parts not built yet
say so; each of them also stands on `signoff/pending`.  Tests are tcltest
cases under `tests/` (`make test`); "the CI run" is `make check`, which
characterises the sample afresh and runs `signoff run signoff/noise.toml`
whole.

| finding | what it asks | covered by | state |
|---|---|---|---|
| O1 | one constraint criterion per cell kind, each with a passing and a failing simulated run | nothing yet: constraints come with the timing Liberty | not built (`unbuilt:char_timing`, `unbuilt:cell/...`) |
| O2 | Icarus at zero delay only for which edges occur; times and slews from OpenSTA | nothing yet: the collapse is not built | not built (`unbuilt:collapse/shreg8`) |
| O3 | INVx1 and NAND2xp33 in the library so ABC has two combinational classes | nothing yet | not built (`unbuilt:cell/INVx1_ASAP7_75t_R`, `unbuilt:cell/NAND2xp33_ASAP7_75t_R`, `unbuilt:yosys_map`) |
| O4 | the noise waveform starts at the ramp's start, not at the 50 % crossing; the direct run is integrated over its whole transient | `tests/refine.test` window-starts-at-ramp (the window starts 0.625 slew before the crossing and keeps the charge); the bench `noise_unseen` integrates each transistor run from time 0 to its end less leakage (the CI run) | built |
| O5 | shreg8 preamble with known data, same initial state in both runs | nothing yet | not built (`unbuilt:collapse/shreg8`) |
| L1 | a failed point is a hard error; FUGUE never writes pending; CI compares the left-out set; benches print the count judged and fail on an unjudged event | `tests/faults.test` (faults-run-error-line, -nan-value, -failed-measure, -missing-key, -unparsed-line, -undefined-vector, -nonzero-exit: each raises, names the point and the log line, caches nothing; faults-run-names-only-the-failing-point); `tests/pending.test` (left-out set against pending both ways, accuracy gates refused, garbled input fails); the bench exits 1 when a catalogue event is neither in the Liberty nor a `left_out:` row (`tests/bench_unseen.test`, bench-unjudged-event-fails); `make check` runs `flows/check_pending.tcl` | built |
| L2 | compare keys and settings survive a change | nothing yet | not built (`unbuilt:compare`) |
| L3 | latch and ICG constraints need their own criteria | nothing yet | not built (`unbuilt:cell/DLLx1_ASAP7_75t_R` and the other latch and ICG rows) |
| L4 | the locked noise specification is run | `signoff/noise.toml` includes the locked `signoff/noise.limits.toml` and has the `noise_unseen` bench; the CI run runs it whole | built |
| L5 | refinement repeats on every new interval to the limit, then leaves the part out and lists it; the noise grid refines too | `tests/refine.test` (grow-limit-just-past, grow-limit-reached, loop-refines-until-pass, loop-left-out-at-limit) for the noise grids; the timing part waits for the timing Liberty | noise built; timing not built |
| B1 | constraint searches within the budget | nothing yet | not built (`unbuilt:char_timing`) |
| B2 | one transient per point serves delay, slew, energy and rail currents; centres only | the noise stage simulates each (event, slew, load) once and its centres once (`fugue/noise.tcl`); sharing with the timing stage waits for it | noise built; timing not built |
| B3 | events counted from the catalogue; switching events on the kit grid, non-switching on slews; a named unseen set of seven points | `tests/catalogue.test` (catalogue-event-count-DFFHQNx1_ASAP7_75t_R and -DFFHQNx3_ASAP7_75t_R: 2 x 2 x 2 x 2 = 16 events per flop, derived in the test from the pins and states, 2 of them switch QN); the bench's unseen set (six diagonal third-points and one last-interval point); counts in `reports/noise_tt_r_25.md` | built |
| B4 | each file hashed once by sha256sum; include lines replaced by digests; relative includes so a copy hits the same keys | `tests/cache.test` (cache-key-same-in-project-copy, cache-key-model-card-changed) | built |
| B5 | storage nodes start from the catalogue's state, never a free operating point; a run at reltol 1e-4 | `tests/noise_sim.test` (noise-sim-b5-reltol-converges-same-qvss: one DFFHQNx1 switching point at reltol 1e-4 converges and its Q_VSS is within 1 % of the default run's) | built, with one change: the state is held by `.ic` for the initial solution rather than started with `uic` (below) |

## The initial state: `.ic` held, not `uic`

The plan starts storage nodes by `.ic` with `uic`.  With this OSDI
BSIM-CMG build a `uic` start is not quiet: a DFFHQNx1 transient (CLK low,
D high, QN high, every catalogued net set by `.ic`, `tran 1p 20n 0 20p
uic`, a deck run outside the flow on 2026-12-22 while this part was built) drew about
10 uA from VDD, still 6.5 uA after 20 ns, and an INVx1-sized inverter
about 50 nA; the same DFFHQNx1 state started from the held `.ic` draws
0.27 nA (its leakage in `reports/noise_tt_r_25.md`).  That current would
enter every event's charge and every leakage figure.  FUGUE therefore gives every node of every
catalogued net, and the outputs, its level by `.ic` without `uic`: ngspice
holds them there while it solves the initial point, then releases them.
This is still not a free operating point (the state is imposed, and each
state is checked: `fugue::noise::states` fails when a net is not at its
level), and it converges at reltol 1e-4 (B5's test).
