* aproscal test case: a resistor divider for the runner's resume test
* (tests/unit/SpiceRunTest.cc). One named value, v(mid), after an
* operating point; {{r2}} changes the deck's text.

.param r2={{r2}}
V1 top 0 1.8
R1 top mid 1k
R2 mid 0 {r2}

.control
op
echo "@point 0"
let vmid = v(mid)
print vmid
.endc
.end
