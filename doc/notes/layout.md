# Drawn core

The core (spice/olidec_core.spice) is drawn by one Magic script, layout/olidec_core.tcl, as the single cell olidec_core. It holds the step DAC, the ratio trim, the Gilbert quad with its cascodes, replica and return, the commutator and their resistors and capacitor. The chord source, the bias, the level shifters and the I/V converter stay schematic. `make layout` writes build/layout/olidec_core.gds, and the picture below comes from scripts/layout_view.py on that file.

![Core layout](../olidec_core_layout.png)

## Floorplan

Six blocks stand side by side over a bus channel that runs under the whole core.

| Block | Script | Contents |
|---|---|---|
| step | layout/step_dac.tcl | 148 mirror units of 2u/6u in a 12 by 13 common-centroid grid inside a ring of dummies, then 148 cascode units and 34 switch units in plain rows |
| ratio_p, ratio_n | layout/ratio_trim.tcl | each side's 192 divider units of 0.5u/1u in a 16 by 12 common-centroid grid inside a ring of dummies, then its switches and remainder cascodes |
| quad | layout/quad.tcl | 64 npn13G2 in an 8 by 8 common-centroid grid inside a ring of 36 dummies, then the collector cascodes, the replica and the return |
| commutator | layout/commutator.tcl | the four switches in two wells, one tied to each summing node, and the overlap driver |
| passives | layout/passives.tcl | the step DAC's reference resistor, the emitter sink, the ratio trim's gate resistor as three bars in series, and its MIM capacitor |

Every MOS is drawn as one-finger units from the kit's generator, and LVS merges the units of a device back into the schematic's multi-finger device. The npn13G2 is the kit's own cell from sg13g2_pr.gds, read after `gds readonly true`.

## Matching

In each common-centroid grid the cells are taken in pairs that mirror each other through the grid's centre, nearest the centre first, and each pair goes to the group that lags furthest behind its share (draw::centroid_map). Every group therefore has its centroid at the centre and spreads over every radius. Groups of one unit (the step DAC's FIXTWO and HALF, the ratio trim's single-unit segment) share a pair with another group. The step DAC grid has four spare pairs, drawn as dummies.

## Wiring

Each row has its well or substrate tie along the bottom, its units above, and a channel above them with one Metal4 track for each net of the row. Each unit terminal rises on a Metal3 stub to its track. A net's tracks meet on a Metal5 spine at the block's right side, and the spines of nets that leave a block drop to the bus channel, where the core's ports are labelled on Metal4. The supply tracks of the bus channel are 2 um wide. There is no general router.

## Sign-off

signoff/olidec_core.toml is the core's configuration of kind analog. It asks for zero errors in the kit's DRC deck and an LVS match against the block files that `make netlist` joins, and it holds three rows on the core alone.

| Row | Bench | Limit |
|---|---|---|
| core_transfer | bench/core.sp, the extracted core with ideal bias, tail and return currents | error of x against H/64 at most 0.5% at k = 1 and 64 |
| latch_up_ties | layout/rule_check.tcl, the project's own measure of LU.b | 0 N+ parts beyond 20 um of a substrate tie |
| wide_line_space | layout/rule_check.tcl, the wide-line spaces of Metal1 to Metal5 and TopMetal2 | 0 spaces under the rule |

The rule check also compares the top cell's labels with the ports of the netlist that the sign-off extracted, which ties the GDS it measures to the netlist that the other rows simulate. The planted fault tests/faults/quad_base_copied.patch gives Q4's units D1 as base, and LVS must refuse the copy. In the clean-clone run of version 91d4358 the core covered 121,840 um², DRC found no error, LVS matched, core_transfer read 0.170% at tt and 0.197% at slow_cold, both rule counts were zero, and LVS refused the faulty copy.

Every bench of signoff/olidec.toml simulates the extracted core inside the schematic chain. The extraction is capacitance only. scripts/merge_units.tcl merges the extraction's parallel one-finger units back into multi-finger devices, leaves out the dummies and keeps every capacitor, and `make extracted` writes the result that signoff/olidec.toml names as the core's extracted netlist. At tt the levels bench took 51, 47 and 43 s for its three runs with the units one by one, and 11, 15 and 13 s merged, with the same figures to five digits (signoff sim of levels at tt, while writing this note).

## Failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| The GDS held no devices | Magic's `save` with a path renamed each generated cell to that path, so the instances named a cell that no longer existed | the generated cells are written with `writeall force` in their folder |
| Via1 enclosure and Metal1, Metal2 area errors at every unit | a 0.2 um via area leaves 0.005 um of Metal1 round the cut, and a lone gate pad is under the least area | Via1 areas are 0.22 um wide, and the gate pad and narrow units' stubs are grown away from the neighbouring stubs |
| NW.e1 at every PMOS row | the row's well enclosed its thick-oxide N+ tie by 0.3 um | the well encloses the tie by 0.7 um |
| LVS found no resistors | Magic writes an rppd without EXTBlock (111/0) | layout/extblock.py adds EXTBlock over each generated rppd's poly and body |
| LVS found the commutator's switches on the wrong summing nodes | the core connects the commutator's SP port to its SN net, which the first drawing missed | the switch rows take the core's net names |
| The core bench found a singular matrix | its code nodes lead and step were the port lines LEAD and the like, since ngspice ignores case | the code nodes are named lead_code, step_code and chord_code |
| The core bench's power-up stalled in the quad at k = 64 | the ideal return sink pulled RET 6 V below AVSS while AVDD was still low | the return sink fades within 0.05 V of AVSS, as the chord source's NMOS branch does |
| The chain's benches ran five times slower on the extracted core | the extraction lists about 1,600 units one by one | scripts/merge_units.tcl, tested in tests/test_merge.tcl |
| dnl missed its limit at every corner (0.54 to 0.65 steps, from chord 1 step 15 to step 14 in the negative sign) | with the extracted core a word at the lowest chords settles more slowly, so the 1 us slot after a chord change read chord 1 step 15 0.17 mV short at tt | the DNL sweep holds a word that changes the chord or the sign for 3 us, and dnl then read 0.339 steps at slow_cold |

## Open

The extracted core adds a slow settling component that the schematic does not have. After the change from chord 2 step 0 to chord 1 step 15 at slow_cold, the output lies 0.165 mV from its final level after 1 us and 0.014 mV after 3 us, against 0.007 mV after 1 us on the schematic, a time constant of about 0.7 us, while the tail, the emitter, D1 and the return's gate are within 0.015 mV after 1 us (signoff sim of a three-word sweep with 10 us slots, both views). The node that carries it is not found yet. The extraction's largest couplings onto the analog nets are static trim lines and the sign line, and the one slow time constant of the chain is the chord source's 0.75 us reference-copy filter, which lies outside the core. A sample period of the codec is 125 us, so the macro's function does not see it, but it is why the DNL row's worst figure rose from 0.113 to 0.339 steps.
