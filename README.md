# FUGUE

FUGUE is a cell characteriser written in Tcl 8.6. It drives ngspice 45 in
batch mode with decks filled from SPICE templates, on the ASAP7 kit of this
machine, and writes models that OpenSTA, Yosys and ngspice read. Built so far
is one Liberty at TT, RVT and 25 C for the flops DFFHQNx1 and DFFHQNx3, the
latches DLLx1 and DHLx1, the clock gate ICGx2, the scan flop SDFLx1, and
INVx1, BUFx2 and NAND2xp33. It holds the NLDM timing (delay, slew, setup, hold and minimum
pulse width tables, pin capacitance, leakage and internal power) and the
supply-noise macromodel of each switching event, after the thesis "Substrate
Noise Analysis and Techniques for Mitigation in Mixed-Signal RF Systems"
(chapters 6 and 7), written as CCS-power groups and played back in ngspice
against the kit's transistor netlist. Beside the Liberty, a table gives the
logical effort (g and p) of each clocked arc. Everything not built yet stands on
`signoff/pending`, one row each.

## Commands

    make lib      # the whole library at TT/R/25: characterised, written to
                  # build/lib/fugue_tt_r_25.lib, signed off by
                  # signoff/noise-full.toml, signoff/fugue-full.toml and
                  # signoff/effort-full.toml, and reported in
                  # reports/timing_tt_r_25.md, reports/noise_tt_r_25.md,
                  # reports/effort_tt_r_25.md and reports/yosys_map.md
    make check    # every test beside the CI sample characterised afresh,
                  # then, side by side, its read by ABC, its map by Yosys
                  # and `signoff run` of signoff/noise.toml,
                  # signoff/fugue.toml and signoff/effort.toml, each whole,
                  # the tests of tests/lib and the shift register's case on
                  # the sample (what CI runs), and a table of each stage's
                  # wall and CPU seconds
    make corners  # the whole library at TT 25, SS 100 C and SS 125 C (seeded
                  # from SS 100 C), read across corners by OpenSTA and signed
                  # off by signoff/fugue-release.toml, noise-release.toml and
                  # effort-release.toml
    make release  # the release corners afresh, signed off with --release, their
                  # reports rewritten; it fails while signoff/pending holds a row
    make test     # the tests alone
    make test-lib # the tests that read build/lib/fugue_tt_r_25.lib
    make shreg8   # the shift register's supply noise on that library
    make bench    # characterisation speed, cold and warm
                  # (reports/bench_timing.md, reports/bench_noise.md)

The CI sample is one cell of each kind and the combinational cells that ABC
needs: DFFHQNx1, DLLx1, ICGx2, SDFLx1, INVx1, BUFx2 and NAND2xp33
(`flows/six_cells.tcl ci`), without SDFLx1's setup, hold and pulse-width
tables, which are about half of the sample's constraint searches. Those
tables, and DFFHQNx3 and DHLx1 whole, are characterised and signed off by
`make lib` and `make release` only, while SDFLx1's delay, power and noise
stay in CI. Grids are never made coarser than the kit's. CI must end within
38 minutes on 2 cores, which leaves room in the plan's 60 for the parts
still to come. `.ci/run` at 4723fbe, with the corner sample, took 41.5
minutes (2,491 s wall, 4,673 CPU s) under `taskset -c 0,1`, past that
target (`miss:budget/ci_two_cores`), with its stage times in
`reports/ci_two_cores.md`; the machine's other cores ran signoff for its
first 17 minutes. At 92f41aa, before the corner sample, it took 37.4
minutes, at b0ffc5e, the first with the shift register's case, 39.3 minutes,
and at 20accc1, before the case, 34.2 minutes. In `make bench` at b0c05ad a
constraint point took 1.52 CPU s, against 3.07 s at aad3317
(`reports/bench_timing.md`).

Each target first checks what it uses and installs the missing Debian
packages (`bin/deps`, as root where apt-get is there), and exits non-zero when
any point or check failed.

## The session

    package require fugue
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R
                  ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R
                  NAND2xp33_ASAP7_75t_R}
    fugue::char_timing
    fugue::char_noise -grid kit
    fugue::char_effort -ref INVx1_ASAP7_75t_R
    fugue::write_liberty build/lib/fugue_tt_r_25.lib

`flows/six_cells.tcl` holds this session. The parts not built yet are
commented in it and listed on `signoff/pending`. At its end the session is
saved with `fugue::save_session build/lib/session_tt_r_25.tcl -libraries
{FILE OPTIONS ...}`, which holds the kit, the cells, the timing, noise and
effort contexts and the libraries written, so that a later process can
write them again without a simulation (see Sign-off). `bin/fugue` is tclsh
with the project's `fugue/` on the package path: with no argument it gives
you an interactive shell, and `bin/fugue FILE ARGS` runs a flow, a bench or
a test.

`fugue::kit` resolves the model card, the OSDI device model, the cell
netlist, the kit Liberty and the LEF for the corner (TT, FF, SS) and the
flavour (R, L, SL). `-vdd` defaults to the kit header's nom_voltage. A kit,
corner, flavour, cell or file that is not there is an error that names it.
From the kit Liberty FUGUE reads only the header (units, thresholds, slew
derate), each cell's pins, functions, ff, latch and statetable groups, and
the index grids of its tables, never a table's values. Its own catalogue
(`fugue/catalogue.tcl`) gives each cell's kind, logic, arcs and the levels of
its internal nets in every state, and is checked against the kit's groups
when the cell is loaded.

Every event starts from its state held by `.ic` on the catalogued nets, and
the other nodes take their operating point. A node that floats in a state
is the exception, because its operating point is a leakage balance that
takes microseconds to reach, and in a clocked design the last edges set its
level instead. Every flop, latch and clock gate has such nodes, the stack
nodes of its clocked inverters. The constraint searches start them from a
clocked history (see Timing tables), and so do the events of a cell whose
catalogue entry says `event_start history`, which SDFLx1's does. Each state
of such a cell is reached as a running chip reaches it. CLK is held high,
and its fall stores the state's value. Where the state's inputs would store
another, the fewest of D, SE and SI that change it are held at their other
level through the edge. In a state with CLK high, CLK then rises, and last
the held inputs move to the state's levels, each edge 200 ps after the one
before, at the kit's first clock slew. Every net that the catalogue gives
no level is read 200 ps after the last edge, and started there by `.ic`
where that lies more than 10 mV from its level in the held start. Those
nets are the kit netlist's PM_* parasitic subcircuits and the device nodes
that no such subcircuit holds (SDFLx1's noxref_15, noxref_17 and
noxref_21). An `.ic`
on a net that the state drives can leave the operating point's matrix
singular (SDFLx1 at ss_r_125 with nets 14 and 16 both 1 mV under VDD across
the off M18).

SDFLx1's scan-mux pull-up stack (nets 16 and 14) floats while CLK is low
with D high and SE low, or with SE and SI high. With D high and SE low it
sits at 0.163 V after CLK's fall and at 0.140 V 100 ns later, where the
operating point puts it at 0.670 V (`tests/sdfl_leak.test`). In
!CLK * D * !SE * SI * QN, which CLK's fall reaches only with D low and D's
rise after it, D's fall at 56.6 ps draws 0.102 fC from VDD in a direct
run of that history and 0.083 fC in the written model, where the level
of CLK's fall alone gave 0.469 fC (`tests/lib/sdfl_history.test` on the TT
library that `flows/six_cells.tcl` writes). The scan mux's NMOS stack
nodes noxref_15 and noxref_17 float in !CLK * !D * !SE * SI * QN, where CLK's fall
leaves them at 0.51 V and the operating point puts them at 0.018 V. From
there D's rise at 56.6 ps draws 0.286 fC from VSS in a direct run and 0.287
fC in the written model, and SE's rise at 7.07 ps 0.908 against 0.910 fC
(the same test). Signoff's own runs of rise plus
fall energy on that library agree. D's in !CLK * !SE * !SI * !QN gives
0.3042 fJ against FUGUE's 0.306 fJ, and SE's in !CLK * !D * SI * QN, which
signoff reaches with SE rising after the clock edge, 0.4759 fJ against
0.4712 fJ, where FUGUE's table gave 0.610 fJ before (`signoff run
signoff/fugue-full.toml`).

Simulator options that a netlist needs are given by the catalogue, and every
deck of the cell carries them. Every cell runs with Gear integration
(`method=gear`), because with ngspice's default trapezoidal rule the rail
currents of each of the nine cells alternate in sign from one time step to
the next after an edge, for hundreds of steps at a few to tens of nA (ICGx2
at about 350 nA after ENA rises while CLK is high, never settling to
leakage), which biases the kept extremes and the charge. SDFLx1 also runs at
`abstol=1e-11`, because at the default 1 pA its time step collapses even
with every input held.

Every characterisation run is checked for this ringing: a rail current less
leakage, at ngspice's own time points, that alternates in sign over more
than 8 consecutive samples above max(1e-4 of its peak, 1 nA) fails the run
with its figures. `bin/fugue flows/ringing_scan.tcl OUT COMMAND...` runs
every event of the nine cells at the ends of its grid with each cell's
method and with the trapezoidal rule and writes the runs that ring; the
Integration ringing scan report gives its figures and the margins of the
limits.

Under Gear an event run can stop with a time step too small (BUFx2's
A_fall_Y1 at 5 ps and 2.88 fF stalls at 140 ps). Such a run is run once more
at half the maximum step, as a constraint search is, and fails only when
the retry fails too (`tests/stall_retry.test`).

## Timing tables

Every input edge is a straight ramp whose 10-90 % time is the index slew.
Delays are measured from 50 % of the input to 50 % of the output, slews from
10 % to 90 %. The thresholds and units come from the kit header as read. The
library has no normalized_driver_waveform, so readers assume the same ramp. nom_voltage, nom_temperature and operating_conditions are the
session's `-vdd` and `-temp`, never the kit header's.

One transient per (event, slew, load) gives the delay, the slew, the supply
energy, the charge into the input and both rail currents, and the noise model
reuses the same runs. A table that `when` does not condition holds the
slowest side state at each point.

| group | method |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | the kit's index grid of the arc, refined as below |
| setup and hold, rising or falling, on every data, scan and enable pin | a secant search on the pin's arrival against CLK, bracketed to 0.25 ps, on the kit's tables |
| min_pulse_width on CLK | the same search on the width of the CLK pulses that the kit tables (a latch's open pulse only) |
| rise_capacitance_range, fall_capacitance_range | the least and the greatest charge into the pin over the input ramp, divided by VDD, at every point of the pin's events |
| capacitance, rise_capacitance, fall_capacitance | the greatest of the same figures |
| max_capacitance on each output | the largest load of its tables |
| max_transition on each input, default_max_transition | the largest slew of a table indexed by the pin, and the largest of those |
| leakage_power, cell_leakage_power | VDD times the supply current of each state's DC operating point; the cell's figure is the mean |
| internal_power | supply energy of an event less leakage, less C x VDD^2 where the output rises |

The capacitance points are the whole index of each switching event's arc
and every slew at the smallest load of the events that leave the outputs
still. The charge is taken over the input ramp alone, because that is what
the driver delivers while its edge lasts. Over the whole transient the
charge into a gate is set by its start and end states and hardly moves
with slew or load, while over the ramp the Miller charge of a slow output
is left out, so the least value comes at the fastest slew and the largest
load. The timing report lists each range end with the event, slew and load
where it was taken.

An event that switches the output is written whole on the output's table
(rise_power or fall_power, related to the input). An input pin's tables
carry `when` conditions: a table over slew for the states in which its edge
leaves the output still, and 0 for the states in which it switches the
output, so each event is counted once.

`fugue::char_timing -constraints 0` leaves the constraint searches out,
which the tests of the other tables use to stay short, and
`-skip_constraints {CELL ...}` leaves out those cells' constraint tables
only.

Each constraint run is judged by the criterion of the cell's kind. The
relaxed delays are the slowest side state's at the kit's smallest load,
taken from the delay runs.

| kind, table | the run passes when |
|---|---|
| flop (DFFHQNx1, SDFLx1), setup, hold, pulse width | the output takes the captured value, CLK to output is at most 110 % of relaxed, and the output still holds at the window's end with no glitch past 10 % of VDD |
| latch, setup on D | D reaches Q through the open latch within 110 % of the transparent D to Q delay, and Q keeps it after the closing edge |
| latch, hold on D | Q keeps the stored value, with no excursion past 10 % of VDD |
| latch, pulse width | Q takes D through the open pulse within 110 % of the opening edge's delay, and keeps it |
| clock gate, enabling setup, disabling hold | a GCLK pulse with CLK to GCLK at most 110 % of relaxed, kept at full height to the window's end |
| clock gate, disabling setup, enabling hold | GCLK stays below 10 % of VDD |
| clock gate, high pulse | GCLK rises to within 10 % of VDD and falls back |
| clock gate, low pulse | the enable is stored, and the next rising CLK gives a GCLK pulse within 110 % |

The unconditioned table holds the worst over the side states in which the
pin can change what is stored (SE's edge only where D and SI differ, ENA's
only with SE low).

Every point is also searched from two start states, and the table holds the
worse. The held start is the state held by `.ic` on the catalogued nets,
with the other nodes at their operating point. The clocked start is the
state that a running clock leaves. The clock is held at the level before
the storing edge (a flop's capturing edge, a latch's closing one), and that
edge stores the opposite of the value that the trial stores. Where the
trial's inputs would store the same value, the constrained pin (for a
pulse width, the fewest inputs that do it) is held at its other level
through the edge. Where the trial starts at the clock's other level, the
clock then moves back, and last the held pins move to the trial's levels.
The edges have the smallest slew of the cell's tables and lie 200 ps apart,
end to start. Every net that the catalogue gives no level is read 200 ps
after the last edge, and the clocked trials start it there by `.ic`, 1 mV
inside a rail where it sits at one. A history that leaves a catalogued net
or the output more than 10 % of VDD off its level stops the session. In
DFFHQNx1, after a pulse that stores QN high and D's rise, net 13 (between
M16 and M17) sits at 0.826 V, where the operating point puts it at 0.670
V. A hold of D's fall at 320/320 ps and 43 ps then gives CLK to QN 107.96
ps from the clocked start, 107.95 ps in one transient that runs the history
and the trial, and 106.38 ps from the held start
(`tests/lib/flop_history.test`). The clocked start is searched first, and
the held start takes a single trial at its value, as another side state
does.

Each table point is seeded from its solved neighbours: inside the table on
the plane through the three points before it, and on the first row or column
on the line through the two points before it, in slew units. The side states
of a table are searched for their worst only. At each point the side state
that gave the worst at the point before is searched first, and every other
one takes a single trial at that value; a pass there ends its search,
because its own boundary lies no higher, and a fail starts its own search
upward.

You can start the searches of a corner from a library that FUGUE wrote at
another corner, for example `fugue::char_timing -seed
build/lib/fugue_tt_r_25.lib`. Each point's first trial is then the seed's
value at the point's slews, times the ratio of this corner's relaxed
clock-to-output delay to the seed's cell_rise or cell_fall of the same arc,
both taken at the point's clock slew and the kit's smallest load. The arc
is the one that the run times. Where a run times no arc from the clock (a
kept output, a clock gate's high pulse, a latch's setup through the open
latch), the slower of the clock's two arcs at this corner is used. A seed
table indexed unlike the searched one is interpolated at the point and
extrapolated linearly past its ends. From the first trial on, the search
brackets and refines as a cold one does, so a seed is never taken as an
answer and every value is confirmed to 0.25 ps.

The seed is read and checked before any run. A seed file that is missing,
cannot be read, or lacks a table that the searches need is an error naming
the file and, where it applies, the line. The written library names the
seed and its sha256 in a header comment, and a saved session keeps both.

A constraint transient holds two instances of the cell, each with a trial of
its own, so any two open trials of one cell that take the same time step
share a run. The time step is a tenth of the faster ramp (0.2 to 2 ps). The
window runs 200 ps, or four relaxed delays where a delay is timed, past the
last clock edge, because a storage node left near its balance can take that
long to fall either way. In ICGx2 with ENA falling 36.6 ps before a 5 ps CLK
edge, GCLK crosses 50 % 66 ps after the edge's end (`tests/constraint_sim.test`,
constraint-sim-late-resolution). After a data edge later than the clock,
which meets a closed stage, the window runs two of the cell's delays (its
slowest relaxed delay at the smallest slew), at least 50 ps.

Inputs held still have no ramp corner inside the window, and the deck
carries `rshunt=1e15`, because a stack node that every device leaves
floating in SDFLx1 stalled Newton at the start of some runs. A constraint
run that fails is run once more at half its time step, and a second failure
stops the session, because SDFLx1's netlist now and then reaches a time
point where Newton converges at no step at all and a finer step passes it.

After a delay table is simulated, the centre of every grid cell is simulated
in every side state. Where bilinear interpolation misses a centre by more
than half of 5 % or 2 ps, the interval's midpoints join the index, and the
check repeats on the new intervals up to 13 points per axis. A cell whose arc
still misses is left out of the library and listed under signoff's key
`fugue:liberty:CELL/tt_r_25/present` with its measured error. The rise and
fall tables of one timing group share one index, so a miss of either edge
adds the midpoint to both and the other edge's new points are simulated too.

## The library for its readers

ABC takes a table's sizes from its template, so the library holds one
template per table shape with its index values, named by its shape
(`delay_template_7x7`, `power_template_9x11`), and every table still carries
its own index. `flows/abc_read.tcl` has `yosys-abc` read the written library
and the sample and fails unless ABC exits 0 and lists every cell, the
combinational ones in its classes and the others as skipped. ABC also needs
a buffer and three cell classes, which BUFx2, INVx1 and NAND2xp33 give.

`synth/map.ys` maps two designs onto the library just built with `synth`,
`clockgate -liberty`, `dfflibmap -liberty` and `abc -liberty`:
`tests/cases/shreg8_rtl.v` (eight inverting stages on a clock gated by ENA,
which becomes one ICGx2 and eight DFFHQNx1) and `tests/cases/map_logic.v`
(a four-bit counter, which needs INVx1 and NAND2xp33). `flows/yosys_map.tcl`
runs it and fails on a Yosys error or warning, an unmapped cell or a cell
that is not in the library. ABC prints "The network is combinational" after
its `scorr` step, because Yosys passes it only the logic between the flops,
and the step accepts that warning there only. Yosys runs ABC through a small
wrapper that the step writes (`build/map/abc`), because with `yosys-abc`
itself Yosys keeps one ABC process for several runs and waits for a prompt
that this ABC build does not flush, which hung one CI run. Icarus then runs
each mapped netlist beside its RTL on the kit's own Verilog models, read from
`$FLOW_HOME`, for 200 compared cycles after a preamble that fills the
register, and fails on any mismatch or unknown output. The step writes
`build/reports/yosys_map.md` in `make check` and `reports/yosys_map.md` in
`make lib`.

## The noise model

Each event is an input edge in one state of the other inputs and the stored
value, whether or not the output switches. The counts come from the
catalogue: each DFFHQN flop has 16 events (2 switch QN), each latch 12 (4
switch Q), ICGx2 36 (7 switch GCLK), SDFLx1 128 (8 switch QN), INVx1 and
BUFx2 2 each, and NAND2xp33 8. An open latch holds its data, so the states in which it would
not are left out. Switching events are simulated at every (slew, load) of the
kit grid of their arc, and the others at every slew with the grid's smallest
load. The input is a straight ramp whose 10-90 % time is the index slew.

| figure | definition |
|---|---|
| I_VDD(t) | current out of the ideal VDD source into the cell's VDD pin, less the state's leakage |
| I_VSS(t) | current out of the VSS pin into the ideal VSS source, less the state's leakage |
| Q_VDD, Q_VSS | integrals of I_VDD and I_VSS over the event window |
| R_VDD, R_VSS, C_D | series resistance of each rail's capacitance and the VDD pin's capacitance, from an AC sweep of each quiescent state at 1 GHz, with the rail's flat conductance taken off |

The window starts with the input ramp (0.625 slew before its 50 % crossing)
and runs to the transient's end. A rail has settled when the mean current of
every time step in the run's last tenth is within max(1 % of its peak,
200 nA) of leakage. Step means are judged rather than samples, because the
trapezoidal rule's ringing alternates in sign from one sample to the next
and carries no charge. A rail that has not settled is kept only where its
tail decays steadily: the charges of the run's last three tenths have one
sign, each is at most 0.8 of the one before, and the tail continued at the
slower ratio leaves at most a quarter of the point's charge bound past the
end. That charge is added to Q_VDD or Q_VSS, and the waveform ends with a
segment to zero that carries it. Any other point is run again with its tail
doubled, at most twice, and then fails with its mean currents, ratio and
charge.
Each waveform is reduced to 24 points. The greatest and the least sample and
their neighbours are kept as simulated, the other points take the
least-squares fit of the waveform with its charge kept exactly, and more
points (at most 64) are placed where a fitted point would pass an extreme.
Between grid points the waveforms are blended on a common time axis. Each
grid waveform is mapped piecewise linearly between its landmarks, and in
units of its 10-90 % charge width before the first landmark and after the
last. The landmarks are the input ramp's start and end and the waveform's
greatest and least sample. The lesser lobe is a landmark only where it
reaches 5 % of the peak in every blended waveform and comes in the same
order, and a ramp end is dropped where it lies before an extreme in one
waveform and after it in another. At equal mapped times the currents are
blended with weights bilinear in 1/slew and load, because a current that
follows the input ramp falls as 1/slew, and the times with weights bilinear
in slew and load. Each anchored extreme is therefore the 1/slew-weighted sum
of the grid extremes. The blended intervals of one sign are then stretched
and those of the other shrunk by one common fraction, so the charge is
exactly the bilinear interpolation of the grid charges. A blend that needs
more than 50 % fails. To see the bench's peak figures for a few events
without a library, run `bin/fugue flows/noise_event_peaks.tcl CELL EVENT ...`,
which simulates each event's kit grid and the bench's unseen points and
judges the model of the grid waveforms there.

After each grid is simulated, the centre of every grid cell is simulated
too. Where the interpolated charge misses the centre run by more than half of
5 % or 0.1 fC, the interval's midpoints join the grid, up to 13 points per
axis. An event that still misses is left out of the written model and listed
by the build.

In the Liberty, a pg_current into the cell's pin is positive, so the VSS
currents are written negated. ASAP7 ties each transistor body to its rail, so
bulk current is part of I_VDD and I_VSS. The played-back model of one event
is VDD, R_VDD, node p, C_D from p to n, n, R_VSS, VSS, with I_VDD drawn from p
to node 0 and I_VSS driven from node 0 into n.

To set a noise report beside an earlier one, for example after a change of
method, give the earlier report and this run's timing report:
`bin/fugue flows/noise_report.tcl --config noise-full --before OLD.md --timing
reports/timing_tt_r_25.md reports/noise_tt_r_25.md make lib`. The report
then holds a section with both runs' worst charge error, peak_ratio_worst,
extremes_ratio_worst and median peak error, and the timing report's kit
median and worst signoff arc error.

A supply pin of a held cell looks like its capacitance behind a series
resistance, in parallel with a conductance: the leakage's own (an off
device's subthreshold current rises with its rail while its gate is held)
and that of floating stack nodes above their MHz poles. The conductance is
not part of the playback model, so the AC sweep takes off the real part of
the admittance that is flat between 316 MHz and 1 GHz before R_VDD, R_VSS
and C_D are formed. Left in, it would read as a series R of
G / (2 pi f C)^2, which is tens of kilohms where a rail sees only an off
device's overlap capacitance (the VDD pin of INVx1 with its input high).

Each state's R and C are simulated a second time by a 10 mV step on each
rail in turn, whose charge over 10 mV is C and whose charge-weighted mean
time after the ramp's middle, over C, is R (the Elmore resistance, the
low-frequency limit of the same series R). The leakage change after the step
is taken off, and the 2 ps ramp and the 10 ps after it are integrated with
steps of 200 fs, or 20 fs where R C is under 1 ps. A figure on which the two runs
differ by more than 10 % is listed in the noise report. On INVx1 both are
also checked against a hand calculation from the devices at the operating
point (R_on = 1/g_ds, C_gs, C_gd and C_jd), the extracted capacitors and the
load, which the noise report shows next to both runs.

## Logical effort

`fugue::char_effort -ref INVx1_ASAP7_75t_R` fits each arc edge of the
clocked cells and of the reference inverter as d / tau = g h + p, and
writes the fits to `build/lib/effort_tt_r_25.tsv` (cell, arc, related pin,
output edge, g, p, tau, C_in, slew, effort range, fit residual). h is
C_load / C_in of the related pin, with C_in the capacitance of FUGUE's own
Liberty, and d is the delay of the slowest side state, as in the delay
tables. The arcs are the clock-to-output arcs of the flops, the clock gate's
CLK to GCLK, each latch's opening edge and its D to Q through the open latch.

tau and p_inv come from the reference inverter, g = 1 by definition, with d
the mean of its rise and fall delays. Every effort run takes the FO4 slew as
its input slew: the input slew whose output slew at h = 4 lies within
0.05 ps of it, found by a fixed-point search of at most 10 steps. The fit
takes h in {1, 2, 4, 8, 16}. An arc edge whose fit misses its own runs at
those efforts and at h = 5 and 10 by more than 5 % or 2 ps is left out of
the table and listed as `left_out:effort/CELL/ARC/EDGE`.

Three figures are checked by a second simulation. Because (g h + p) tau is
the same line for any tau, tau is compared with (d(h=8) - d(h=2)) / 6 from
two inverter runs at a quarter of the time step, within 5 %. The FO4 delay,
the FO4 slew and p_inv are compared with the same runs, within 5 %. For one
arc edge of each kind, the fitted slope g tau / C_in is compared with the
slope of the cell's own delay table at the FO4 slew between the two grid
loads that hold h = 4, within 10 %. A slope that misses is listed as
`miss:effort/slope/CELL/ARC/EDGE` with its ratio. The fitted line is least
squares over a 16:1 range, so an arc whose delay bends with load (the flops'
clock-to-QN) can miss the local slope there while its fit holds at every
effort. `reports/effort_tt_r_25.md` gives the figures of the last `make lib`.

The bench `benches/effort_unseen.tcl` runs each written arc edge at h in
{3, 6, 12}, which the fit never saw, and prints `error_ratio_worst` (the
worst |d_fit - d_direct| / max(5 % d_direct, 2 ps)) and `arcs_judged`. It
gives no value when an arc edge of a listed cell is neither in the table nor
listed as left out.

## Block supply noise

The shift register `tests/cases/shreg8.sp` is the block on which the noise
models are played together: ICGx2 gating CLK into GCLK and eight DFFHQNx1 in
a chain, on the die's rails `VDD_DIE` and `VSS_DIE`, with 2 fF from its last
QN to ground. Its gate-level twin `tests/cases/shreg8.v` has the same
instance and net names. Run it on the written library with

    make shreg8        # bin/fugue flows/shreg8_noise.tcl

which calls `fugue::collapse tests/cases/shreg8.sp -out
build/shreg8/shreg8_noise.sp`. That writes the collapsed model there as one
subcircuit (ports the die's VDD and VSS rails, node 0 its reference), and
beside it the schedule (`events.tsv`), the per-instance deck, a plot of the
runs' rail bounce (`bounce.png`, from gnuplot) and `report.md`; `make bench`
copies the report to `reports/collapse_shreg8.md`.

Every run of the case sits behind the same package: each rail's bondwire
of 3 ohm and 2 nH in series from the ideal supply to the die, and 1 pF
between the die's rails. The stimulus (`tests/cases/shreg8_stimulus.tcl`)
clocks 9 enabled cycles of 500 ps with known data before the measured
window and 8 in it, two of them gated, so that every flop switches in the
window. Both runs start from the same state, the transistor run by `.ic` on
every storage node and Icarus by `$deposit` on each flop's output.

The events come from two tools. Icarus runs the twin at zero delay on the
kit's Verilog models only to find which edges reach which instance in which
state, and an x on any instance pin fails. OpenSTA on FUGUE's Liberty gives
each edge's time (the arrival for its launching clock edge), its slew and
each output's load. Each edge is matched to the cell's catalogue event, and
an edge with no written event fails with its instance, pin, edge and
state. One GCLK and one QN edge are timed against the transistor run,
within 5 % of their arrival or 2 ps.

The per-instance model places each instance's own macromodel, read back from
the Liberty, at its events' times, slews and loads, with its leakage by state
and its R_VDD, R_VSS and C_D from its state at the window's start. Each
instance keeps the wiring of characterisation (I_VDD from p to node 0, I_VSS
from node 0 to n), and each rail is summed on its own. The collapsed model follows the thesis (section 7.2.1, equations 7.1 to
7.6): each rail's currents summed over every placed event of every instance
on one time axis, R_VDD and R_VSS of the instances in parallel, their C_D
summed, with the same wiring. The transistor netlist and the collapsed model
are each run with the added decoupling and without it. The report prints
each rail's RMS bounce against its ideal supply over the window, the bounce
between the die's rails and the rails' mean, each bondwire's charge and the
runs' CPU times, for the transistor run, the per-instance model and the
collapsed model.

The collapse is not signed off. On the CI sample (flows/shreg8_noise.tcl at
ab94f26, `reports/collapse_shreg8.md`), the bounce between the die's rails
agrees within 1 %, but each rail's RMS against its supply is 2.35 times the
transistor run's, far past the 10 % of signoff/collapse.limits.toml. The
excess is the rails' common mode, as `unbuilt:collapse/shreg8` in
signoff/pending says with its figures, so signoff/collapse.toml is not in
`make check`.

The tests that read the written library are under `tests/lib` (`make
test-lib`), among them the two-cell case of the on-die return, INVx1 into
INVx1 behind the package (`tests/cases/inv2.sp`). `make check` runs them and
the case on the CI sample once the sample is written (stages `tests/lib`
and `shreg8`).

## Timed paths and SDF

    make paths         # bin/fugue flows/paths_shreg8.tcl, reports/paths_shreg8.md

`fugue::paths tests/cases/shreg8.sp` times the shift register with OpenSTA
(`sta/paths.tcl`) on the written library, with a propagated clock so that
each flop's clock runs through the clock gate, each input's transition from
the stimulus file that the transistor runs take their ramps from, and the
off-die 2 fF on DOUT. Its path ends are GCLK and each flop's QN, both
edges (18). Each is timed from the 50 % crossing of the CLK edge that
launches it (rise for GCLK's rise and every QN, fall for GCLK's fall), so
OpenSTA's arrival has that edge's time in the clock's waveform taken off.
The reference is the same netlist as transistors at ideal rails, one
ngspice run over the measured cycles with a `.measure` per crossing;
OpenSTA's max arrival is paired with the latest transistor arrival of that
end and edge, its min with the earliest. The run behind the package and the
kit's Liberty on the same netlist are printed beside.

OpenSTA writes `build/shreg8/shreg8.sdf` from the same session, and a fresh
session reads it back; one flop's four IOPATH values (rise and fall, min
and max) are checked against FUGUE's tables interpolated at the slew and load
of OpenSTA's delay calculation. FUGUE writes no SPEF, since nothing is
extracted.

The timed paths are not signed off. GCLK's rise, max arrival, is 10.90 %
from the transistor run (`make paths` at 9b6f457 on the whole TT library), past
the 10 % of signoff/paths.limits.toml, because OpenSTA's max analysis takes
the clock pins' capacitance at the upper end of their range; signoff/paths.toml
is not in `make check`, and `unbuilt:timed_paths` in signoff/pending gives
the cause with its figures. The read-back moves GCLK's fall by up to
0.608 ps (`miss:sdf/shreg8/readback`).

## Corners

A library at another corner is the same session with another kit corner
and temperature:

    bin/fugue flows/six_cells.tcl -corner SS -temp 100
    bin/fugue flows/six_cells.tcl -corner SS -temp 125 -seed build/lib/fugue_ss_r_100.lib

With no `-vdd` the supply is the kit's nominal voltage of that corner (0.63 V
at SS). Each run writes `build/lib/fugue_CORNER.lib` with its own header,
`effort_CORNER.tsv`, its saved session and left-out set, named by corner as
`ss_r_100`. A negative temperature is spelled with m (`ss_r_m40`) and a
fraction with p (`tt_r_25p5`). The seed corner is named on the command line
and never taken from what the session solved before. An output edge's
transient runs at least the kit's delay plus transition of that arc past the
input ramp, because the fixed window sized for TT ends too early at SS for a
weak output at a large load.

The release configurations hold tt_r_25, ss_r_100 and ss_r_125, each with its
own library. ss_r_125 says `unlike_kit`, because the kit's SS tables are at
100 C, and its tables are still simulated again by signoff's arcs check. The
benches read each corner's files through `{corner}` in their paths, which
they take from `$SIGNOFF_CORNER`. `tests/corners` reads the three libraries
in one OpenSTA session. CI runs a corner sample, DFFHQNx1 alone at SS 125 C
seeded from the TT library it has just built, signed off by
`signoff/corner_sample.toml`. `reports/corners.md` compares the corners and
the seeded searches with cold ones.

## Sign-off

The project needs `signoff`, the machine's sign-off command. `make check`
runs `signoff run` of `signoff/noise.toml`, `signoff/fugue.toml` and
`signoff/effort.toml` whole on the CI sample it has just built, and `make
lib` and `make release` run `signoff/noise-full.toml`,
`signoff/fugue-full.toml` and `signoff/effort-full.toml` on the whole
library. The effort configurations list the clocked cells and INVx1. Only a last line `SIGNOFF PASS` is signed off. An item that signoff
cannot judge stands on `signoff/pending` with a reason that starts with
`tool:`, and its configuration then ends `SIGNOFF OPEN`. The timing
configurations have OpenSTA and Yosys read the library, simulate its tables
again, and compare the committed sample
`lib/fugue_tt_r_25.sample.lib` (INVx1, BUFx2, NAND2xp33 and DFFHQNx1, without
noise groups) with
the one just built. The specification's
part of each configuration is a locked `signoff/*.limits.toml`, copied as it
is. The bench `benches/noise_unseen.tcl` plays the model back at points that
the characterisation never simulated and prints these figures:

| figure | meaning | judged by |
|---|---|---|
| charge_ratio_worst | worst \|Q_model - Q_transistor\| / max(5 % \|Q_transistor\|, 0.1 fC) | event_charge, at most 1 |
| events_judged | events played back | events_judged, at least 1 |
| peak_ratio_worst | worst error of the sample of largest magnitude, of max(5 %, 1 uA) | the project, not signoff |
| extremes_ratio_worst | the same for the greatest and the least current apart | the project, not signoff |

The faults check of each noise and effort configuration plants one
deliberate bug of `tests/faults` in a copy of the project and builds it
there. In the CI configurations the build remakes only what the patch
changes, from the session that `flows/six_cells.tcl` saved, so the patched
writer runs for real on the same characterised data.

| fault | patches | build | must fail |
|---|---|---|---|
| `vss_sign.patch` | the Liberty writer's VSS sign | `bin/fugue flows/write_liberty.tcl`, every library of the saved session written again | `spec:event_charge` |
| `effort_swap_gp.patch` | the effort table writer | `bin/fugue flows/char_effort.tcl`, `fugue::char_effort` run again on the saved timing context with its delays from the result cache | `spec:effort_error` |

Both flows read `build/lib/session_tt_r_25.tcl`, or the state given as
their argument. They stop and write nothing when the state is missing, cut
short or changed since it was saved (its second line holds the SHA-256
digest and length of the rest), and when the kit resolves to other files
than the saved session's. The `-full` configurations still build the whole
library again with `flows/six_cells.tcl`.

## Open items

`signoff/pending` holds one row per open item, a key and its reason. FUGUE
never writes it.

| key | meaning |
|---|---|
| `unbuilt:PART` | a cell, corner, fault or part of the specification not built yet |
| `left_out:noise/CELL/EVENT` | an event the build left out, with its measured error |
| `left_out:effort/CELL/ARC/EDGE` | an arc edge whose effort fit the build left out, with its measured error |
| `miss:effort/slope/CELL/ARC/EDGE` | an effort slope that misses its delay table, with the measured ratio |
| `fugue:liberty:CELL/tt_r_25/present` | a cell whose timing the build left out, with its measured error |
| `miss:PART` | a figure of the project's own that misses its bound, with the measured worst |

CI fails when the `left_out`, `miss:effort/slope` and `fugue:liberty` rows
differ from what the builds left out together (`build/lib/left_out.txt` and
the corner sample's `build/corner_sample/left_out_ss_r_125.txt`; `make
corners` checks the three release corners' sets), and when an accuracy gate
of signoff stands on the list.

## Running

`-jobs N` (or `fugue::jobs N`, or `FUGUE_JOBS`) sets the workers, one ngspice
process and one thread each. The default is the machine's core count. Each
worker runs in its own folder under `build/run`, and a stage of more than 50
points prints a progress line at every tenth of its points, with the cache
hits, the ngspice runs and the CPU seconds so far.

A worker runs its share of a stage's points as one ngspice deck, and each
point's plots are destroyed when the point ends. ngspice keeps every plot of
a deck otherwise, and the later runs of a long deck then cost more CPU.

`make check` runs its stages side by side with `make -j`, each as soon as
its inputs exist, so that both cores of a small CI machine stay busy.

| stage | starts after |
|---|---|
| tests | nothing |
| characterisation (`flows/six_cells.tcl ci`, then the pending check) | nothing |
| abc_read, yosys_map | characterisation |
| signoff/noise.toml, signoff/fugue.toml, signoff/effort.toml, each followed by its report | characterisation |

make goes on with the other stages when one fails (`-k`), and `make check`
exits non-zero when any stage failed. Each stage runs through
`flows/stage.tcl`, which tags every line of its output with the stage's
name (`[tests] ...`) and adds a row to `build/stages.tsv` with the stage's
wall and CPU seconds (its own and its children's), its exit status, and its
start and end. At its end `flows/stages.tcl` prints the stages in the order
they started, each with its span from the first start. The total wall is
the last end less the first start, and the total CPU is the sum of the
stages'. Under the characterisation come its own stages and, under each
signoff configuration, its checks with their seconds from signoff's
`report.json` (the faults check among them). `.ci/run` prints the same
table again after `make check`, also when it failed.

One FUGUE process at a time owns a run folder. A second process on the same
folder stops at once with a message that names the folder and the owner's
process id, and writes nothing. A lock whose owner has ended is taken over.
Because the tests run beside the characterisation, which owns `build/run`,
every test file takes a run folder of its own under the suite's temporary
folder.

Results are cached per point in `build/cache`. The key is the digest of the
filled deck with each included file replaced by its own digest, together with
`.spiceinit` and the ngspice version, so a change of model card, option,
corner, temperature or netlist misses, and a copy of the project hits the
same keys. Nothing but the printed values and the waveform rows is stored.

| variable | default | use |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the ASAP7 models, `bsimcmg.osdi` and cell netlists |
| `FLOW_HOME` | `/opt/orfs/flow` | the kit NLDM Liberty and LEF of the asap7 platform |
| `FUGUE_JOBS` | core count | workers |
| `FUGUE_RUNDIR` | `build/run` | run folders (a bench sets its own) |
| `FUGUE_CACHEDIR` | `build/cache` | result cache (the tests set their own) |

A bench run by signoff keeps its run folders in signoff's folder but its
results in the project's cache, so that the copy of the project in which
signoff plants a fault finds the bench's transistor runs there.

## Tests

`make test` runs every `tests/*.test` file, each in its own tclsh, and prints
a summary with its CPU and wall time. To run one file, or some of its tests,
pass tcltest's options:

    bin/fugue tests/all.tcl -file interp.test -match interp-*

The simulating tests run the kit's netlist in ngspice with 2 workers. They
share one result cache, which `tests/all.tcl` makes empty at the start of
each run, so a point that two files need is simulated once. A file that
counts cache hits, or must see its points simulated, takes an empty cache of
its own. A test that runs a whole session (`tests/session.test`) runs it
in a copy of the code in a temporary folder, so that the tests never write
the project's `build/lib`. The Liberty tests need `sta`, `yosys`,
`yosys-abc`, `iverilog` and `vvp` on the path and fail without them.

## Needs

tclsh 8.6 and tcllib, coreutils, gzip, make and git (installed by
`bin/deps` where missing), ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT`, its OpenROAD-flow-scripts platform under `$FLOW_HOME`, OpenSTA
(`sta`), Yosys with `yosys-abc`, Icarus Verilog, gnuplot (`gnuplot-nox`, installed by `bin/deps` where missing) and `signoff`.

## Layout

| folder | contents |
|---|---|
| `fugue/` | the package, one file per part (kit, libread, catalogue, netlist, deck, ngspice, cache, interp, ringing, noise, nldm, search, libwrite, report, pending, map, session, collapse, schedule) |
| `sta/` | OpenSTA scripts that FUGUE sources |
| `synth/` | the Yosys script that maps the test designs onto the written library |
| `templates/` | SPICE deck templates, one per measurement kind |
| `flows/` | the user's session and the small scripts that make runs |
| `benches/` | the commands that signoff's benches run |
| `signoff/` | `noise.toml`, `fugue.toml` and `effort.toml` (the CI sample), `noise-full.toml`, `fugue-full.toml` and `effort-full.toml` (the whole library), the locked `*.limits.toml` and `pending` |
| `lib/` | the committed Liberty sample, generated by `flows/six_cells.tcl` |
| `tests/` | tcltest files, `cases/` (inputs the project writes), `fixtures/` (inputs from elsewhere), `faults/` (planted bugs) |
| `reports/` | committed short reports, each naming the run that made it |
| `doc/` | `design_review.rst`, the design review table |
