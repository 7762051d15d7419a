# Sign polarity

## Failure
The first chain, simulated on the schematic by the chain bench at tt, gave -0.245 mV for word 0xD5, the smallest positive level. The quad sinks its signal current out of the cascode drains (k u x/2 flows into CP from outside), while the I/V converter gives a positive Vod for current flowing into INP. With CP steered to the positive summing node, every level came out with the wrong sign.

## Fix
The drawn core connects the commutator's outputs crosswise (CP to the negative summing node when the sign is positive). The blocks are unchanged.
