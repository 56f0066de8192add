Second review of the FUGUE plan
===============================

Cases found by reading the plan ("FUGUE architecture") and the locked
specification, without simulation.  Each entry says, in this project's
words, what the case is, whether it held for the plan, and where it stands.

1. No sign-off row holds collapse RMS, timed paths or logical effort
--------------------------------------------------------------------

Held for the plan.  The locked ``fugue.limits.toml`` has corners and limits
but no ``[[spec]]`` row, and ``noise.limits.toml`` has only the charge rows,
so the collapse, timed-path and effort benches could print any figure and
the run still end SIGNOFF PASS.

Status: not built yet, and listed.  None of the three parts exists.  The
rule is written into their rows of ``signoff/pending``: each comes with a
binding ``[[spec]]`` row in ``signoff/fugue.toml`` at the plan's bound
(collapse RMS of each rail within 10 %, worst timed path within 10 %, effort
error within its 5 % or 2 ps), each with a minimum judged count; the row
``unbuilt:spec_rows/fugue.limits`` records that the locked file holds none.

2. The collapsed model returns on-die signal currents through the bondwires
--------------------------------------------------------------------------

Held for the plan.  In the plan's topology every macromodel draws I_VDD to
the reference node and injects I_VSS from it.  Where one cell drives
another on the die (GCLK into eight CLK pins), the driver's load current and
the receivers' input currents then close through node 0, outside the
package, and cancel only if their waveforms match; the residue crosses both
bondwires and shows as a bounce far above the real one.

Status: not built yet, and listed (``unbuilt:collapse/shreg8``, whose row
carries the rule: in the collapse, a current that flows between two
instances on the die is drawn between the on-die rails, p to n; only pins
driven from outside the die return to node 0).

3. The unseen noise points chose the model, so their row could not fail
----------------------------------------------------------------------

Held for the plan.  The plan refined an event's grid where it missed at its
unseen points and left it out when it still missed, judged again at the
same points; so every event written had already passed there and the
``event_charge`` row was met by construction.  The plan also counted the
section 5 centre runs as unseen, though characterisation simulated them.

Status: fixed in the design that was built.  Only the centre runs steer
refinement and omission: the centre of every grid cell for switching
events, and the midpoint of every slew interval for non-switching events
(``fugue/noise.tcl``, ``characterise``).  The bench ``noise_unseen`` judges
the six diagonal third-points of the kit grid's log intervals and one point
at two thirds of the last interval, which characterisation never simulates;
a miss there fails ``event_charge`` and so CI (no accuracy row may stand on
``signoff/pending``; ``flows/check_pending.tcl``).  The case stays as a
check in the bench: it fails when an unseen coordinate equals a value of
the written grid or the midpoint of two adjacent ones (tests/bench_unseen.test:
unseen-not-simulated-grid-just-inside, -midpoint, -just-past, and
unseen-kit-grid-clear).

4. Liberty power counts clock energy twice and omits data-pin energy
--------------------------------------------------------------------

Held for the plan.  Writing the whole event energy both on the CLK pin
(non-switching) and on the output (switching) makes OpenSTA add the clock
pin's part twice for an edge that switches the output, and data, scan and
enable pins got no table although their edges switch internal nodes.

Status: not built yet, and listed (``unbuilt:char_timing``, whose row
carries the rule: the output tables exclude the clock pin's non-switching
energy for the same edge, data, scan and enable pins get internal_power
from their non-switching events, and one cycle's summed energy is tested
against SPICE).
