# FUGUE
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
FUGUE := bin/fugue
STAGE := $(FUGUE) flows/stage.tcl build/stages.tsv
STAGES := $(FUGUE) flows/stages.tcl build/stages.tsv characterisation=build/lib/stages.tsv \
	signoff/noise.toml=build/signoff/noise/report.json signoff/fugue.toml=build/signoff/fugue/report.json \
	signoff/effort.toml=build/signoff/effort/report.json corner_sample=build/corner_sample/stages_ss_r_125.tsv \
	signoff/corner_sample.toml=build/signoff/corner_sample/report.json

.PHONY: deps lib noise test test-lib shreg8 paths corners check bench release ci ci-tests ci-characterisation ci-abc_read ci-yosys_map ci-noise ci-fugue ci-effort ci-shreg8 ci-corner

deps:
	@bin/deps

# the whole library at TT/R/25, signed off, and its reports
lib noise: deps
	$(FUGUE) flows/six_cells.tcl
	$(FUGUE) flows/check_pending.tcl build/lib/left_out.txt signoff/pending
	$(FUGUE) flows/abc_read.tcl build/lib/fugue_tt_r_25.lib build/lib/fugue_tt_r_25.sample.lib
	$(FUGUE) flows/yosys_map.tcl build/lib/fugue_tt_r_25.lib reports/yosys_map.md make lib
	signoff run signoff/noise-full.toml
	signoff run signoff/fugue-full.toml
	signoff run signoff/effort-full.toml
	cp reports/noise_tt_r_25.md build/noise_before.md
	$(FUGUE) flows/timing_report.tcl --config fugue-full reports/timing_tt_r_25.md make lib
	$(FUGUE) flows/noise_report.tcl --config noise-full --before build/noise_before.md --timing reports/timing_tt_r_25.md \
		reports/noise_tt_r_25.md make lib
	$(FUGUE) flows/effort_report.tcl --config effort-full reports/effort_tt_r_25.md make lib

test: deps
	$(FUGUE) tests/all.tcl

# tests that read the written library, build/lib/fugue_tt_r_25.lib
test-lib: deps
	$(FUGUE) tests/all.tcl -testdir tests/lib

# the shift register's supply noise on the written library
shreg8: deps
	$(FUGUE) flows/shreg8_noise.tcl build/lib/fugue_tt_r_25.lib make shreg8

# every release corner built so far, each seed before the corners it
# seeds, signed off by the release configurations
corners: deps
	$(FUGUE) flows/six_cells.tcl
	$(FUGUE) flows/six_cells.tcl -corner SS -temp 100
	$(FUGUE) flows/six_cells.tcl -corner SS -temp 125 -seed build/lib/fugue_ss_r_100.lib
	$(FUGUE) flows/check_pending.tcl build/lib/left_out.txt build/lib/left_out_ss_r_100.txt build/lib/left_out_ss_r_125.txt signoff/pending
	$(FUGUE) tests/all.tcl -testdir tests/corners
	signoff run signoff/noise-release.toml
	signoff run signoff/fugue-release.toml
	signoff run signoff/effort-release.toml

# timed paths and SDF of the shift register on that library; the report is
# kept whether or not the paths pass, and the flow's result is make's
paths: deps
	rc=0; $(FUGUE) flows/paths_shreg8.tcl build/lib/fugue_tt_r_25.lib make paths || rc=$$?; \
	cp build/shreg8/paths_report.md reports/paths_shreg8.md; exit $$rc

# tests beside the CI sample afresh, then its sign-off, each stage timed
# The stages run side by side as soon as their inputs exist (make -j on the
# ci-* targets), and -k lets the others finish when one fails.
check: deps
	rm -rf build/cache build/lib build/run build/stages.tsv
	$(MAKE) --no-print-directory -k -j ci
	$(STAGES)

ci: ci-tests ci-abc_read ci-yosys_map ci-noise ci-fugue ci-effort ci-shreg8 ci-corner

ci-tests:
	$(STAGE) tests $(FUGUE) tests/all.tcl

ci-characterisation:
	$(STAGE) characterisation $(FUGUE) flows/six_cells.tcl ci
	$(FUGUE) flows/check_pending.tcl build/lib/left_out.txt signoff/pending

ci-abc_read: ci-characterisation
	$(STAGE) abc_read $(FUGUE) flows/abc_read.tcl build/lib/fugue_tt_r_25.lib build/lib/fugue_tt_r_25.sample.lib

ci-yosys_map: ci-characterisation
	$(STAGE) yosys_map $(FUGUE) flows/yosys_map.tcl build/lib/fugue_tt_r_25.lib build/reports/yosys_map.md make check

ci-noise: ci-characterisation
	$(STAGE) signoff/noise.toml signoff run signoff/noise.toml
	$(FUGUE) flows/noise_report.tcl build/reports/noise_tt_r_25.md make check

ci-fugue: ci-characterisation
	$(STAGE) signoff/fugue.toml signoff run signoff/fugue.toml
	$(FUGUE) flows/timing_report.tcl build/reports/timing_tt_r_25.md make check

ci-shreg8: ci-characterisation
	$(STAGE) tests/lib $(FUGUE) tests/all.tcl -testdir tests/lib
	$(STAGE) shreg8 $(FUGUE) flows/shreg8_noise.tcl build/lib/fugue_tt_r_25.lib make check

ci-effort: ci-characterisation
	$(STAGE) signoff/effort.toml signoff run signoff/effort.toml
	$(FUGUE) flows/effort_report.tcl build/reports/effort_tt_r_25.md make check

# DFFHQNx1 at SS 125 C, seeded from the tt_r_25 library just built; in a
# run folder of its own, because signoff's copies of the project must not
# find build/run in use
ci-corner: ci-characterisation
	rm -rf build/corner_sample
	$(STAGE) corner_sample env FUGUE_RUNDIR=build/corner_sample/run $(FUGUE) flows/six_cells.tcl -corner SS -temp 125 \
		-cells DFFHQNx1_ASAP7_75t_R -dir build/corner_sample -only timing -seed build/lib/fugue_tt_r_25.lib
	$(FUGUE) flows/cell_liberty.tcl build/lib/session_tt_r_25.tcl build/corner_sample/fugue_tt_r_25.lib DFFHQNx1_ASAP7_75t_R
	$(FUGUE) flows/check_pending.tcl build/lib/left_out.txt build/corner_sample/left_out_ss_r_125.txt signoff/pending
	$(STAGE) signoff/corner_sample.toml signoff run signoff/corner_sample.toml

# the whole library afresh, signed off with the release bars; no release
# while signoff/pending holds a row
release: deps
	rm -rf build/cache build/lib build/run
	$(FUGUE) flows/six_cells.tcl
	$(FUGUE) flows/six_cells.tcl -corner SS -temp 100
	$(FUGUE) flows/six_cells.tcl -corner SS -temp 125 -seed build/lib/fugue_ss_r_100.lib
	$(FUGUE) flows/check_pending.tcl build/lib/left_out.txt build/lib/left_out_ss_r_100.txt build/lib/left_out_ss_r_125.txt signoff/pending
	$(FUGUE) flows/abc_read.tcl build/lib/fugue_tt_r_25.lib build/lib/fugue_tt_r_25.sample.lib
	$(FUGUE) flows/yosys_map.tcl build/lib/fugue_tt_r_25.lib reports/yosys_map.md make release
	signoff run signoff/noise-release.toml --release
	signoff run signoff/fugue-release.toml --release
	signoff run signoff/effort-release.toml --release
	$(FUGUE) flows/noise_report.tcl --config noise-release reports/noise_tt_r_25.md make release
	$(FUGUE) flows/timing_report.tcl --config fugue-release reports/timing_tt_r_25.md make release
	$(FUGUE) flows/effort_report.tcl --config effort-release reports/effort_tt_r_25.md make release
	$(FUGUE) flows/check_pending.tcl --release signoff/pending

# speed, cold and warm, of the whole library and of the CI sample
bench: deps
	rm -rf build/cache build/run
	$(FUGUE) flows/six_cells.tcl
	cp build/lib/noise_summary.tcl build/bench_cold.tcl
	cp build/lib/timing_summary.tcl build/bench_timing_cold.tcl
	$(FUGUE) flows/six_cells.tcl
	cp build/lib/noise_summary.tcl build/bench_warm.tcl
	cp build/lib/timing_summary.tcl build/bench_timing_warm.tcl
	rm -rf build/cache build/run
	$(FUGUE) flows/six_cells.tcl ci
	cp build/lib/timing_summary.tcl build/bench_timing_ci.tcl
	$(FUGUE) flows/shreg8_noise.tcl build/lib/fugue_tt_r_25.lib make bench
	cp build/shreg8/report.md reports/collapse_shreg8.md
	$(FUGUE) flows/bench_report.tcl build/bench_cold.tcl build/bench_warm.tcl reports/bench_noise.md make bench
	$(FUGUE) flows/bench_report.tcl --timing build/bench_timing_cold.tcl build/bench_timing_warm.tcl build/bench_timing_ci.tcl \
		$$(ls reports/ci_two_cores*.md 2>/dev/null | paste -sd, - | grep . || echo -) reports/bench_timing.md make bench
