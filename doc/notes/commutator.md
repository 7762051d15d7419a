# Sign commutator design notes

The commutator is four hv PMOS switches, each with its well tied to its summing-node side, driven by a cross-coupled NOR overlap driver in the AVDD domain. Each NOR takes the other pair's gate back through two slow inverters, so a pair is released only after the other pair's gate has reached AVSS. This note records the failure met while sizing it. Its figures come from the schematic, in the block bench bench/blocks/commutator_tb.sp.

## Fast gate edges kicked the cascode drains

The first driver ended in 4u/2u buffers, and the switch gates swung 3.3 V in about 0.2 ns. The gate-to-drain charge of the turning switch flowed through the on-resistance of the other pair, and the cascode drains jumped by 115 mV up and 80 mV down on each sign change, although no switch was ever off.

The fix ends each gate buffer in a 1u/1u PMOS and a 0.5u/1u NMOS, so the gate edge takes a few nanoseconds. The peak drain excursion drops to 32 mV at every corner, the overlap stays between 1.2 and 1.8 ns, and the time with all switches off stays zero.
