* aproscal test case: an RC low-pass under a pulse train, for the step-cap
* tests (tests/unit/SpiceTest.cc, SpiceRunTest.cc). Point 0 runs a
* transient of {{tstop0}} s, point 1 one of {{tstop1}} s, point 2 reads
* point 1's transient again (no analysis of its own). Every transient stops
* after {{step_cap}} accepted time points. With tstop0 10n and tstop1 100n
* the transients take 117 and 1125 points: measure_capped.out is the log at
* step_cap 500, measure_inside_cap.out at 1126 (one above 1125).
V1 in 0 PULSE(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p

.control
stop after {{step_cap}}
tran 0.1n {{tstop0}}
echo "@point 0"
meas tran v0 find v(out) at=2n
destroy all
tran 0.1n {{tstop1}}
echo "@point 1"
meas tran v1 find v(out) at=2n
echo "@point 2"
meas tran v2 find v(out) at=3n
.endc
.end
