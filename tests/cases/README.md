# Test cases

The files in this folder are written by the project for its own tests. The three Liberty files are copies of `../fixtures/seq_header.lib` that are each broken in one way, and each begins with a comment that names its edit. The deck head and the script are used by tests that run ngspice or build cache keys. The recorded events are written by `record_event.tcl` from ngspice runs of the kit netlist, and each says so on its first line. The events of `lobes.test` come in threes, two neighbouring slews of the kit grid and the bench's unseen slew a third of the way between them in log slew. SDFLx1 and DFFHQNx3 draw VSS currents of both signs, negative first.

| File | Contents | Used by |
| --- | --- | --- |
| `seq_header_no_time_unit.lib` | The fixture with its `time_unit` line removed. | `libread.test` |
| `seq_header_bad_threshold.lib` | The fixture with `input_threshold_pct_rise : 50%;`, which is not a number. | `libread.test` |
| `seq_header_truncated.lib` | The fixture with its last two closing braces (the cell's and the library's) cut. | `libread.test` |
| `fault_head.sp` | A deck head (a resistor on a source, an `op` analysis and the `{points}` field) for hand-written failing points. | `faults.test` |
| `cache_key_point.tcl` | A script that builds the cache key of one DFFHQNx1 noise point. It is sourced, and also run in a copy of the project. | `cache.test` |
| `record_event.tcl` | A script that runs one noise event as the characterisation does and writes its rail currents less leakage, from the ramp's start, with time from the input's 50 % crossing. Run it as `bin/fugue tests/cases/record_event.tcl CELL EVENT SLEW LOAD OUT`. | the event files below |
| `event_d_rise_clk1_qn1_10ps.tsv` | DFFHQNx1 `D_rise_CLK1_QN1` at 10 ps and 0.72 fF, 199 samples, recorded with the trapezoidal rule before the cell took Gear integration, so its VSS current rings. | `peak.test`, `ringing.test` |
| `event_x3_clk_fall_d0_qn0_5ps.tsv` | DFFHQNx3 `CLK_fall_D0_QN0` at 5 ps and 1.44 fF, 411 samples, recorded with the trapezoidal rule. | `peak.test` |
| `event_sdfl_si_fall_clk1_d0_se1_qn1_5ps.tsv` | SDFLx1 `SI_fall_CLK1_D0_SE1_QN1` at 5 ps and 0.72 fF, 377 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_sdfl_si_fall_clk1_d0_se1_qn1_10ps.tsv` | SDFLx1 `SI_fall_CLK1_D0_SE1_QN1` at 10 ps and 0.72 fF, 199 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_sdfl_si_fall_clk1_d0_se1_qn1_6p3ps.tsv` | SDFLx1 `SI_fall_CLK1_D0_SE1_QN1` at 6.29961 ps (the bench's unseen slew between the two above) and 0.72 fF, 303 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_x3_clk_fall_d1_qn0_5ps.tsv` | DFFHQNx3 `CLK_fall_D1_QN0` at 5 ps and 1.44 fF, 411 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_x3_clk_fall_d1_qn0_10ps.tsv` | DFFHQNx3 `CLK_fall_D1_QN0` at 10 ps and 1.44 fF, 217 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_x3_clk_fall_d1_qn0_6p3ps.tsv` | DFFHQNx3 `CLK_fall_D1_QN0` at 6.29961 ps (the bench's unseen slew between the two above) and 1.44 fF, 331 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_d_rise_clk0_qn0_10ps.tsv` | DFFHQNx1 `D_rise_CLK0_QN0` at 10 ps and 0.72 fF, 199 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_d_rise_clk0_qn0_20ps.tsv` | DFFHQNx1 `D_rise_CLK0_QN0` at 20 ps and 0.72 fF, 136 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_d_rise_clk0_qn0_12p6ps.tsv` | DFFHQNx1 `D_rise_CLK0_QN0` at 12.5992 ps (the bench's unseen slew between the two above) and 0.72 fF, 163 samples, recorded with the trapezoidal rule. | `lobes.test` |
| `event_sdfl_se_rise_clk1_d1_si1_qn0_10p71ps.tsv` | SDFLx1 `SE_rise_CLK1_D1_SI1_QN0` at 10.71 ps and 0.72 fF with the trapezoidal rule, 188 samples to the first run's end (271.7 ps). Its VDD current rings from sample to sample at just over 1 % of its peak. | `noise_tail.test` |
| `seq_cell_area_no_semicolon.lib` | The fixture with the `;` after the cell's `area` removed, so a line end closes the attribute. | `libread.test` |
| `seq_cell_area_two_values.lib` | The fixture with `area : 0.2187 0.3;`, two values on one line. | `libread.test` |
| `power_groups.lib` | A made-up toggle flop (`TOGGLE`) in the layout that `fugue::write_liberty` writes: capacitance, leakage by state, input groups with `when` (scalar 0 and 1-D) and output tables related to CLK. Its numbers are chosen for hand checks and come from no simulation. | `power_check.test` |
| `shreg8_rtl.v` | Module `shreg8` (inputs `CLK`, `ENA`, `DIN`, output `DOUT`): eight flops in a chain from `DIN`, each stage inverting, on a clock gated by `ENA`. `DOUT` is the last stage's QN, so the mapped netlist is one ICGx2 and eight DFFHQNx1 with each QN on the next D. | `synth/map.ys`, `yosys_map.test` |
| `map_logic.v` | Module `map_logic` (inputs `CLK`, `CLR`, `EN`, outputs `COUNT[3:0]`, `CARRY`): a four-bit counter with synchronous clear and enable, mapped without clock gating. | `synth/map.ys`, `yosys_map.test` |
| `map_tb.v` | The testbench of both designs against their mapped netlists (`shreg8_mapped`, `map_logic_mapped`) on the kit's Verilog models, with a fixed seed and a fixed number of cycles. | `fugue/map.tcl`, `yosys_map.test` |
| `shreg8.sp` | The shift-register case on the die's rails `VDD_DIE` and `VSS_DIE`: ICGx2 `xicg` gating `CLK` into `GCLK`, eight DFFHQNx1 `xff0` to `xff7` in a chain (nets `qn0` to `qn6`, the last QN is `DOUT`) and 2 fF from `DOUT` to node 0. The deck around it adds the package, the supply and the sources. | `collapse.test`, `schedule.test`, `flows/shreg8_noise.tcl` |
| `shreg8.v` | The gate-level twin of `shreg8.sp`, module `shreg8` (inputs `CLK`, `ENA`, `SE`, `DIN`, output `DOUT`), with the same instance and net names. | `schedule.test`, `collapse.test` |
| `shreg8_stimulus.tcl` | The stimulus of both runs: a 500 ps period, 20 ps slews, 9 enabled cycles before the measured window and 8 in it (two gated), the DIN and ENA levels that each rising edge sees, SE low and each flop's output at time 0. Cycle k starts at k times the period, CLK rises at a quarter of the cycle and falls at three quarters, DIN moves at half the cycle and ENA at five eighths, while CLK is high, so the gate's latch takes a new ENA when CLK falls. | `collapse.test`, `schedule.test`, `flows/shreg8_noise.tcl` |
| `inv2.sp` | INVx1 `xinv0` driving INVx1 `xinv1` (net `mid`) on the die's rails, the second into 1 fF to node 0. | `lib/r1_two_cell.test` |
| `chain2.sp` | Two DFFHQNx1 on `CLK` in a chain, `DIN` into the first, the second's QN on `DOUT` with a 2 fF off-die load. | `schedule.test` |
| `chain2.v` | Module `chain2` (inputs `CLK`, `DIN`, output `DOUT`), the gate-level twin of `chain2.sp` with the same instance and net names. | `schedule.test` |
| `chain2_stimulus.tcl` | The stimulus of `chain2`: five cycles of 500 ps, two of them preamble, `DIN` falling in cycle 1 and rising in cycle 3, the first flop starting with QN low and the second with QN high. | `schedule.test` |
