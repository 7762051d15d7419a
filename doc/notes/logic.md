# Register logic and flow

The only logic of the macro is the input register, rtl/olidec_reg.sv. It decodes the word in the law that the LAW pin selects, passes the three trim codes through (the ratio code split into its D1 and D2 shares), and registers every output on the rising clock edge, so that every switch of the chain moves on one edge. LAW is static and taken with the word while LOAD is high. Its asynchronous reset gives A-law word 0xD5, the smallest positive level, which is +1 unit in either law. PD is not an input of the register. The codec may stop CLK during power-down, and the register keeps its word.

## Ports

The analog benches drive the register through ngspice's d_cosim, whose input and output vectors follow this order of declaration, most significant bit first.

| Port | Direction | Line | Function |
|---|---|---|---|
| clk | input | | register clock |
| rst_n | input | | asynchronous reset, low active |
| load | input | | takes the word and the law on the rising clock edge |
| law | input | | 0 for A-law, 1 for ITU-T G.711 mu-law |
| pcm[7:0] | input | | the word as transmitted |
| gain_trim_in[4:0], offset_trim_in[4:0], ratio_trim_in[5:0] | input | | trim codes, two's complement |
| sign | output | SIGN | 1 for a positive level in both laws |
| weight[6:0] | output | K1 to K64 | one-hot chord weight |
| weight_half | output | KH | the half-unit chord weight of mu-law chord 0 |
| step[3:0] | output | Q0 to Q3 | step inside the chord |
| lead | output | LEAD | the 32 leading step cells |
| half | output | HALF | the half cell, always 1 after reset |
| subtract | output | SUB | the mu-law zero subtraction |
| gain_trim[4:0], offset_trim[4:0] | output | GT, OT | trim codes passed through |
| ratio_pos[4:0], ratio_neg[5:0] | output | RTP, RTN | RT for RT >= 0, and -RT for RT < 0 |

## Decode

Each law inverts part of the line code to give D, with chord c = D[6:4] and step q = D[3:0]. One unit is 1/4096 of the 1.0 V full scale, and mu-law uses the A-law's unit, so that both laws share the full scale.

| Line | A-law | Mu-law |
|---|---|---|
| D | PCM XOR 0x55 | PCM[7] and the inverse of PCM[6:0] |
| sign | D[7] | PCM[7] |
| weight | bit 0 for c = 0 and 1, bit c-1 above | none for c = 0, bit c-1 above |
| weight_half | 0 | 1 for c = 0 |
| lead | 1 for c > 0 | 1 |
| subtract | 0 | 1 |
| Level in units | (2q+1) for c = 0, (2q+33) 2^(c-1) above | (2q+33) 2^(c-1) - 16.5, with 2^(-1) = 0.5 |
| Range in units | ±1 to ±4032 | 0 to ±4015.5 |

The mu-law levels are half of the decoder outputs of G.711. Words 0xFF and 0x7F both give zero, 0xFE and 0x7E give +1 and -1 unit, and 0x80 and 0x00 give +4015.5 and -4015.5 units. scripts/alaw.tcl and scripts/mulaw.tcl give the ideal levels of each law for the measurements.

## Benches

The bench `logic` (bench/logic.tcl) runs two Icarus benches around the register and the real-number model with the nominal parameters of tests/cases/model/nominal.params. A third bench, tb/olidec_reg_tb.sv, checks the register's lines alone and runs in the unit tests.

| Bench | What it checks | Figure |
|---|---|---|
| tb/olidec_logic_tb.sv | all 256 words of each law in ascending and in descending order, every word loaded in mu-law and then in A-law with the law changing on every load, sixteen words of both laws held with LOAD low while PCM and LAW change, twelve trim sets with the codes' ends on those words, power-down with the clock running and with the clock stopped, an unknown PD, and reset in the middle of a mu-law sequence, each against the companded ideal within 0.05% of the level plus 0.05 mV | failures |
| tb/olidec_reset_tb.sv | every output of the register, the KH and SUB lines among them, and both outputs of the model after a reset asserted between clock edges, with unknown and toggling inputs, LAW among them, before and during reset | reset_x_outputs |
| tb/olidec_reg_tb.sv | every line of all 256 words in each law and with the law changing on every load, LAW turned over after each load, the reset state, the 64 ratio codes, and a word held with LOAD low | failures |

The power-down checks stop the clock, raise PD, and pulse LOAD with a new word and law while the clock stands. The output must read zero while PD is high and until 0.5 us before the wake delay ends, and then the held word's level without a new load.

The logic bench took 9.4 s and made 1774 checks with no failure, and the reset test found no unknown output (signoff sim of logic). The planted fault tests/faults/even_bit_mask.patch inverts the A-law line code with 0x54 instead of 0x55, which leaves mu-law alone, and the logic bench then counts 874 failures (bench/logic.tcl on a patched copy).

## Flow

The bench `flow` (bench/flow.tcl) runs the kit's stock OpenROAD flow on the register through flow/run.sh, with flow/config.mk and flow/olidec_reg.sdc, in a copy of the flow folder. The flow repairs and reports the slow and the fast corner, and flow/corner_timing.tcl writes each corner's worst paths after extraction, which flow/reports.tcl reads. The constraints take every input and output by the flow's lists of all inputs and outputs, so LAW, KH and SUB need no constraint of their own.

| Constraint | Value |
|---|---|
| Clock | 2.048 MHz (488.28125 ns), 0.5 ns uncertainty |
| Input and output delay | 122 ns at most, a quarter of the period for the logic on each side |
| Least input delay | 1 ns, the inputs taken as launched on the same clock edge |
| Drive and load | sg13g2_buf_1 on each input, 10 fF on each output |
| Derate | 0.95 early and 1.05 late on every delay |

The flow took 1 minute 42 s (signoff sim of flow).

| Figure | Slow corner | Fast corner |
|---|---|---|
| Setup slack | 363.61 ns | 364.87 ns |
| Hold slack | 0.307 ns | 0.176 ns |
| Route violations | 0 | |
| Cells after synthesis | 103, of them 36 flip-flops | |
| Cell area after synthesis | 2438.5 um² | |

HALF is 1 in every state, so synthesis ties it high and the register keeps 36 flip-flops for its 37 output bits. The hold slack follows from the 1 ns least input delay, which the codec's logic that drives the pins must honour.
