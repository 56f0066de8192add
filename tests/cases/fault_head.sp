* FUGUE test deck head for tests/faults.test: a resistor on a source, an
* operating point (ngspice -b needs an analysis in the control block), and
* the points field that fugue::ngspice::run fills with each point's block.
r1 a 0 1k
v1 a 0 1
.control
op
{points}
.endc
.end
