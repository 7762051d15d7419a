* Stop test deck
* An RC driven by a fast pulse with a 1 ps step, so the run lasts far longer than the test.
V1 in 0 pulse(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1p 10m 0 1p
.endc
.end
