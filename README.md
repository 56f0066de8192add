# FUGUE

FUGUE is a cell characteriser written in Tcl 8.6.  It drives ngspice 45 in
batch mode with decks filled from SPICE templates, on the ASAP7 kit of this
machine, and writes models that OpenSTA, Yosys and ngspice read.  Built so
far: the supply-noise macromodel of each switching event (after the thesis
"Substrate Noise Analysis and Techniques for Mitigation in Mixed-Signal RF
Systems", chapters 6 and 7) for DFFHQNx1 and DFFHQNx3 at TT, RVT, 25 C,
written as Liberty CCS-power groups and played back in ngspice against the
kit's transistor netlist.  Everything not built yet stands on
`signoff/pending`, one row each.

## Commands

    make lib      # the main job: the noise model at TT/R/25, characterised,
                  # written (build/lib/fugue_noise_tt_r_25.lib), signed off,
                  # and its report (reports/noise_tt_r_25.md)
    make check    # every test, then the CI sample characterised afresh and
                  # `signoff run signoff/noise.toml`, whole

`make test` runs the tests alone; `make bench` times the characterisation
cold and warm (reports/bench_noise.md).  Each target first checks what it
uses and installs the missing Debian packages (`bin/deps`), and exits
non-zero when any point or check failed.

## The session

    package require fugue            ;# bin/fugue is tclsh with fugue/ on auto_path
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R}
    fugue::char_noise -grid kit
    fugue::write_noise build/lib/fugue_noise_tt_r_25.lib

`flows/six_cells.tcl` holds this session; the parts not built yet are
commented in it and listed on `signoff/pending`.  `-jobs N` (or
`fugue::jobs N`) sets the workers, one ngspice process and one thread each;
the default is the machine's core count.

## Sign-off

The project needs `signoff`, the machine's sign-off command: `make lib` and
`make check` run `signoff run signoff/noise.toml` whole on what they have
just built.  Only a last line `SIGNOFF PASS` is signed off.  The
specification's part of the configuration is the locked
`signoff/noise.limits.toml` (and `signoff/fugue.limits.toml` for the timing
Liberty, not built yet).  FUGUE never writes `signoff/pending`; CI fails when
the set of events the build left out differs from its `left_out:` rows, or
when an accuracy gate stands on it.

## Needs

tclsh 8.6 and tcllib (installed by `bin/deps` where missing), ngspice 45
with OSDI, the ASAP7 kit under `$PDK_ROOT` (models, `bsimcmg.osdi`, cell
netlists) and its OpenROAD-flow-scripts platform under `$FLOW_HOME` (kit
NLDM Liberty for the header and index grids, LEF for areas), and `signoff`.

## Layout

    fugue/       the package, one file per part (kit, libread, catalogue,
                 netlist, deck, ngspice, cache, interp, noise, libwrite,
                 report, pending)
    templates/   SPICE deck templates, one per measurement kind
    flows/       the user's session and the small scripts make runs
    benches/     the command signoff's [[bench]] runs (noise_unseen)
    signoff/     noise.toml, the locked *.limits.toml, pending
    tests/       tcltest files (all.tcl), cases/ (inputs the project
                 writes), fixtures/ (inputs from elsewhere), faults/
    reports/     committed short reports; each names the run that made it
    docs/        review.md: each design-review finding and what covers it
    doc/         design_review.rst: the second review's cases
