* FUGUE test deck head
r1 a 0 1k
v1 a 0 1
.control
op
{points}
.endc
.end
