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

Each row has its well or substrate tie along the bottom, its units above, and a channel above them with Metal4 tracks. Each unit terminal rises on a Metal3 stub to its track, and a track spans only its own stubs and its spine. A net's tracks meet on a Metal5 spine, at the block's right side unless the block script sets it elsewhere, and the spines of nets that leave a block drop to the bus channel, where the core's ports are labelled on Metal4 at the core's left edge. The supply tracks of the bus channel are 2 um wide. There is no general router.

A block script may give a row a plan, the order of its first tracks with extra space and AVSS shields, and a block an order of its right-side spines. The core uses them to keep the quad's collectors short and the D2 branch off AVDD.

| Where | Arrangement |
|---|---|
| quad grid | The rows go in pairs. The lower row's collector stubs jog 1.6 um aside and rise through the upper row, so each pair has one track of each collector, 1.5 um from its neighbours, and the pairs take turns at which collector lies lower. The two collector spines stand inside the grid in the gaps beside its centre, mirrored. D1 and D2 lie on either side of TAIL. |
| quad cascodes | The four cascode units of each side stand centred over that side's collector spine, with the replica's stack units mirrored outside them. Both collector tracks of the row share one height. |
| ratio trim | In every row AVDD's track lies lowest under an AVSS shield, then the branch's segment, remainder and diode tracks, then a second shield before the gate or the trim lines. The branch's spines stand apart from the trim lines' spines, and AVDD's spine lies last. |
| step DAC | The mirror, cascode and switch rows put an AVSS shield over AVDD's track, and the outputs' spines stand apart from the step lines'. |
| bus channel | AVSS, the bias nets, EMITTER and TAIL lie nearest the blocks, then BUS1, D1, D2 and BUS2 each between AVSS shields, then CP, CN, SP and SN. AVDD, the logic lines, RET, S and SB lie furthest from the blocks and cross the analog tracks only. |

## Sign-off

signoff/olidec_core.toml is the core's configuration of kind analog. It asks for zero errors in the kit's DRC deck and an LVS match against the block files that `make netlist` joins, and it holds three rows on the core alone.

| Row | Bench | Limit |
|---|---|---|
| core_transfer | bench/core.sp, the extracted core with ideal bias, tail and return currents | error of x against H/64 at most 0.5% at k = 1 and 64 |
| latch_up_ties | layout/rule_check.tcl, the project's own measure of LU.b | 0 N+ parts beyond 20 um of a substrate tie |
| wide_line_space | layout/rule_check.tcl, the wide-line spaces of Metal1 to Metal5 and TopMetal2 | 0 spaces under the rule |

The rule check also compares the top cell's labels with the ports of the netlist that the sign-off extracted, which ties the GDS it measures to the netlist that the other rows simulate. The planted fault tests/faults/quad_base_copied.patch gives Q4's units D1 as base, and LVS must refuse the copy. In the clean-clone run of version 91d4358 the core covered 121,840 um², DRC found no error, LVS matched, core_transfer read 0.170% at tt and 0.197% at slow_cold, both rule counts were zero, and LVS refused the faulty copy.

After the redraw of the collectors and the supply couplings, `signoff run signoff/olidec_core.toml` gave a core of 139,788 um², no DRC error, an LVS match, both rule counts zero and the faulty copy refused. core_transfer first stalled at tt (the last row of the table below). With the fixture's tail sink faded, the same run passed every row.

Every bench of signoff/olidec.toml simulates the extracted core inside the schematic chain. The extraction is capacitance only. scripts/merge_units.tcl merges the extraction's parallel one-finger units back into multi-finger devices, leaves out the dummies and keeps every capacitor, and `make extracted` writes the result that signoff/olidec.toml names as the core's extracted netlist. At tt the levels bench took 51, 47 and 43 s for its three runs with the units one by one, and 11, 15 and 13 s merged, with the same figures to five digits (signoff sim of levels at tt, while writing this note).

## Collector and supply couplings

The quad's minority collector and the D2 branch were redrawn against the extracted core's two findings R26 and R27 of doc/design_review.rst. At the top of chord 1, Q4 carries about 7 nA, and the collector cascode XMCN charges collector_n in weak inversion, so the net's whole capacitance sets the settling after a chord change. At chord 6 step 15, D2 carries 0.5 uA against 63.5 uA in D1, so any current that AVDD couples into the D2 branch moves the quad's split.

The table gives the extracted capacitance from `make extracted`, summed by `tclsh layout/net_capacitance.tcl build/extracted/olidec_core_merged.spice collector_p collector_n`, before the redraw (version b933197) and after it.

| Net | Before | After |
|---|---|---|
| collector_p | 319.6 fF (146 to d1, 85 to AVSS, 25 to CP, 19 to CN, 19 to IQUAD) | 51.8 fF (25.7 to AVSS, 7.6 to TAIL, 7.4 to CP, 4.6 to D1) |
| collector_n | 315.4 fF (143 to d2, 104 to AVSS, 21 to CN, 16.5 to EMITTER, 16 to the replica) | 52.2 fF (25.0 to AVSS, 8.1 to TAIL, 7.4 to CN, 3.6 to D2) |

The couplings that the trace of R27 named read as follows in the same netlists.

| Coupling | Before | After |
|---|---|---|
| AVDD to ratio_remainder_n | 192.3 fF | 22.6 fF |
| AVDD to d2 | 84.6 fF | 12.8 fF |
| AVDD to ratio_segment_n5 | 62.2 fF | 8.0 fF |
| RTN0B to d2 | 80.3 fF | 0.3 fF |
| RTN4B to ratio_segment_n4 | 42.1 fF | 7.2 fF |
| RTN5B to ratio_segment_n5 | 63.3 fF | 13.2 fF |
| AVDD to ratio_remainder_p, d1 | 248.1 fF, 101.4 fF | 28.0 fF, 13.0 fF |
| RET to CN, RET to SN | 78.3 fF, 77.6 fF | 0.2 fF, 0.1 fF |
| S to SP | 85.1 fF | below 0.1 fF |

What stays on the D2 branch lies mostly inside the units: the drains and sources over their own AVDD well, and the switch gates over their sources.

The trim lines sit beside the D2 branch and change with the codes, so the supply rejection bench also ran at tt at the ends of all three codes, with `signoff sim signoff/olidec.toml psrr --corner tt -D psrr_trims="15 15 31"` and `-D psrr_trims="-16 -16 -32"` (GT, OT and RT in that order, the sign-off runs them at zero).

| GT, OT, RT | 1 MHz, half scale, pos and neg | 1 MHz, full scale, pos and neg | 3.4 kHz, half scale, pos and neg | least at 3.4 kHz over three levels |
|---|---|---|---|---|
| 0, 0, 0 (clean-clone run of version ca748ef) | 39.0 dB, 39.4 dB | 34.8 dB, 35.1 dB | 70.4 dB, 70.5 dB | 64.7 dB |
| +15, +15, +31 | 36.6 dB, 40.1 dB | 32.7 dB, 34.9 dB | 70.2 dB, 72.2 dB | 64.9 dB |
| -16, -16, -32 | 41.9 dB, 39.8 dB | 38.1 dB, 36.3 dB | 71.0 dB, 69.3 dB | 64.0 dB |

At the codes' ends the half-scale rows keep at least 36.6 dB at 1 MHz against their 30 dB. The 1 MHz figures move by up to 3.3 dB from the untrimmed run, and the 3.4 kHz figures by under 2 dB.

## Results

Each figure comes from `signoff sim` at one corner with the extracted core in the schematic chain, unless it says schematic (`--schematic`, the core's schematic in the same chain). The recovery figures come from bench/recovery.tcl, which steps from 0x75 (negative, chord 2 step 0) to 0x4A (chord 1 step 15) with 10 us slots. It gives the output's distance from its final level 1 us after the change and a time constant of collector_n fitted to its distances from its final level 0.5 us and 1 us after the change. Its before figures come from a clone of version b933197 with the same bench.

| Figure | Command | Before | After | Schematic core |
|---|---|---|---|---|
| recovery_output_1us_mv | recovery, slow_cold | 0.169 mV | 0.0227 mV | 0.0096 mV |
| recovery_collector_n_tau_us | recovery, slow_cold | 0.741 us | 0.328 us | 0.208 us |
| dnl_max_steps | dnl, slow_cold | | 0.141 steps | 0.114 steps |
| psrr_1m_pos_db, psrr_1m_neg_db | psrr, tt | 34.1 dB, 34.3 dB (doc/design_review.rst) | 39.3 dB, 39.7 dB | 52.5 dB (README) |
| psrr_3k4_pos_db, psrr_3k4_neg_db | psrr, tt | 58.3 dB | 58.1 dB, 58.1 dB | |

In the clean-clone run of version ca748ef, which also holds the tail track of the last row of the failures table, dnl read 0.094 steps at tt, 0.147 at slow_cold and 0.096 at fast_hot, collector_recovery 0.025 mV, and the 1 MHz rows 38.2 to 40.5 dB at half scale over the three corners. collector_n rises 93.8 mV in the step in both views. The worst DNL step is the same step, from 0x75 to 0x4A, in both views (0.104 steps on the schematic core). The DNL sweep holds every word 1 us.

The redraw took two attempts, each measured with the same commands.

| Attempt | collector_n | dnl_max_steps, slow_cold | psrr_1m, tt | recovery at slow_cold |
|---|---|---|---|---|
| 1: collector tracks in every grid channel between AVSS shields at 0.6 um, spines in the grid, cascodes over the spines, shielded bus and ratio rows | 63.6 fF | 0.172 steps | 38.8 dB, 39.2 dB | 0.0268 mV at 1 us, 0.354 us |
| 2: as 1, with the collector tracks in every second channel, 1.5 um from their neighbours, and the step DAC's rows shielded | 52.2 fF | 0.141 steps | 39.3 dB, 39.7 dB | 0.0227 mV, 0.328 us |

Attempt 1 had every analog net of the bus between shields, and its recovery was read on an earlier cut with collector_n at 62.0 fF. Attempt 2 meets dnl_hold_1us. The 1 MHz supply rejection stays 0.3 to 0.7 dB short of the 40 dB stretch goal, with its rows' limit of 30 dB met.

The stretch goal psrr_1m_goal judges full scale too, where the figure is lower. `signoff sim signoff/olidec.toml psrr --corner tt` read 35.0 dB at chord 7 step 15 after the redraw, against 27.8 dB before it. Two runs by hand of that bench's deck psrr_full_pos at tt show that wiring is no longer what limits it. With every one of the core's 1612 extracted capacitors taken out of a copy of the netlist the deck read 38.9 dB, and with the ratio trim's 37 PMOS units given a well on an ideal quiet 3.3 V instead of AVDD it read 38.2 dB. No routing of the core can therefore reach 40 dB at full scale. A third attempt took the ratio trim's wells off AVDD, tried on copies of the extracted netlist before any drawing: with the 37 merged devices of both sides in wells on their own side's bus the deck read 30.1 dB, and with the ideal quiet well above 38.2 dB, so neither was drawn. What remains comes from the drawn units' own junctions, since each one-finger unit has a whole drain and source of its own, and from the D2 branch's small current at full scale, which the review named as a circuit fix (a higher least current in the D2 branch) that would change the architecture.

## Figures that moved with the redraw

Between the clean-clone runs of versions 91d4358 and ca748ef, three figures moved by more than the others. The mismatch rows changed their sample set: the redrawn core's extraction lists the quad's 64 npn13G2 under other instance names and in another order (X1498 onwards against X1462 onwards for the first of them), and the kit draws each instance's area error by instance, so the same seeds give other dice. Over the 20 samples the ratio error's spread read 4.2% sigma and RT -14 to +10 in a run of `signoff sim signoff/olidec.toml trim --corner tt` on the old core during this work, against 6.0% sigma and RT -24 to +23 in the run of ca748ef, and endpoint_error_mismatch moved from 0.600 to 0.545 and offset from 0.52 to 0.48 mV between the two clean-clone runs, all within their limits. hbt_vce's worst figure rose from 0.905 V at fast_hot to 0.924 V at slow_cold, in the short chain sequence. Its cause was not traced. pd_stress_vbe at fast_hot fell from 0.195 V to 0.0013 V, as the failures table below gives.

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
| dnl missed its limit at every corner (0.54 to 0.65 steps, from chord 1 step 15 to step 14 in the negative sign) | with the extracted core a word at the lowest chords settles more slowly, so the 1 us slot after a chord change read chord 1 step 15 0.17 mV short at tt | the DNL sweep held a word that changes the chord or the sign for 3 us, and dnl then read 0.339 steps at slow_cold, until the redraw below removed the cause |

| The settling after a chord change at the lowest chords was slower than on the schematic (R26), and dnl read about 0.5 steps at slow_cold with 1 us holds | collector_n carried 315 fF, mostly from a Metal4 track in every grid channel 0.3 um from D2's and a Metal5 spine beside D2's, which the cascode charges at 7 nA | the collector wiring of the section above, down to 52 fF, and dnl read 0.141 steps |
| dnl_hold_1us still missed at 0.172 steps (slow_cold) after the first redraw | collector_n still carried 63.6 fF, 39 fF of it to AVSS from its eight tracks, their shields and its spine | the grid rows share collector tracks in pairs, 1.5 um from their neighbours |
| The 1 MHz supply rejection fell to 34.1 dB (R27) | AVDD's track lay beside the divider's nodes in every ratio row, the trim lines' tracks and spines beside D2's, and in the bus channel RET beside CN and SN and S beside SP | AVSS shields in the ratio and step rows, spine orders and the bus channel's order of the section above |
| pd_stress_vbe read -15 mV at fast_hot in the first clean-clone run after the redraw (0.195 V before it), with Q4 reverse biased 1.5 us after PD falls at word 0xAA | on waking, D1 charges with 127 h and D2 with 1 h, the tail follows D1 through Q3, and the redraw had drawn TAIL between D1 and D2, 108 fF from D1, so the tail rose ahead of D2 | TAIL lies beside EMITTER and away from the bases, and D1 and D2 lie side by side (82 fF), which gave +1.3 mV at fast_hot, 0.133 V at tt and 0.168 V at slow_cold in `signoff sim signoff/olidec.toml power_down`; dnl at slow_cold moved from 0.141 to 0.147 steps with it |
| core_transfer stalled at tt after the redraw ('timestep too small' in the quad at k = 64, 0.3 or 1.9 us into the power-up) | the fixture's ideal tail pulled TAIL to -0.74 V while AVDD was at 0.64 V, so the collector-substrate junctions conducted, and the extracted capacitance decided where the HBTs stalled | the tail sink of bench/core_fixture.inc fades within 0.05 V of AVSS, as the return's does, and `signoff run signoff/olidec_core.toml` then passed every row |
