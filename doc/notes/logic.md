# Register logic and flow

The only logic of the macro is the input register, rtl/olidec_reg.sv. It undoes the even-bit inversion, decodes sign, chord and step, passes the three trim codes through (the ratio code split into its D1 and D2 shares), and registers every output on the rising clock edge, so that every switch of the chain moves on one edge. Its asynchronous reset gives word 0xD5, the smallest positive level.

## Benches

The bench `logic` (bench/logic.tcl) runs two Icarus benches around the register and the real-number model with the nominal parameters of tests/cases/model/nominal.params.

| Bench | What it checks | Figure |
|---|---|---|
| tb/olidec_logic_tb.sv | all 256 words in ascending and in descending order, eight words held with LOAD low while PCM changes, twelve trim sets with the codes' ends, and reset in the middle of a sequence, each against the companded ideal within 0.05% of the level plus 0.05 mV | failures |
| tb/olidec_reset_tb.sv | every output of the register and of the model after a reset asserted between clock edges, with unknown and toggling inputs before and during reset | reset_x_outputs |

The planted fault tests/faults/even_bit_mask.patch inverts the line code with 0x54 instead of 0x55, and the logic bench then counts 629 failures.

## Flow

The bench `flow` (bench/flow.tcl) runs the kit's stock OpenROAD flow on the register through flow/run.sh, with flow/config.mk and flow/olidec_reg.sdc, in a copy of the flow folder. The flow repairs and reports the slow and the fast corner, and flow/corner_timing.tcl writes each corner's worst paths after extraction, which flow/reports.tcl reads.

| Constraint | Value |
|---|---|
| Clock | 2.048 MHz (488.28125 ns), 0.5 ns uncertainty |
| Input and output delay | 122 ns at most, a quarter of the period for the logic on each side |
| Least input delay | 1 ns, the inputs taken as launched on the same clock edge |
| Drive and load | sg13g2_buf_1 on each input, 10 fF on each output |
| Derate | 0.95 early and 1.05 late on every delay |

The hold slack of about 0.26 ns follows from the 1 ns least input delay, which the codec's logic that drives the pins must honour.
