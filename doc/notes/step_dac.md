# Step DAC design notes

The step DAC is a 0.5 uA PMOS cell array whose groups (the fixed 64 cells into D1, the fixed cell into D2, and the steered groups of 1, 2, 4, 8, 16 and 32 cells) each drive the ratio trim's buses BUS1 and BUS2 through a cascode and, for a steered group, two switches. spice/step_dac.tcl types out the netlist, and each group is one mirror and one cascode of the group's total width, with the mirror drains of a group joined. Every figure in this note comes from the schematic.

## A shared drain named like a port
When the groups first became one device each, the shared drain of a group took the group's name in lower case, such as `half`, `q0` and `lead`. SPICE names ignore case, so each of those drains was the port of the same name, a steering line, and the DAC delivered 45.4 uA instead of 64 uA at n = 1 in an operating point of the block with both outputs held at 1.2 V. The chain then gave 15.3 mV for word 0xD5 instead of 0.245 mV, and zero at chord 7.

The fix names each shared drain with a `_drain` suffix, so no internal node can meet a port, and the same operating point gives 64.0 uA again. The chord source's generator names its branch drains the same way, and the ratio trim's internal nodes start with segment_ or remainder_, so none of them meets a port.
