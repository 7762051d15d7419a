Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first chain. R1 to R7 and S1 are concrete
cases worked by hand from the plan, and their figures are hand estimates. R8 to R15 come from a review of the first
chain, which ran its sign-off on a clean clone, fitted its mismatch samples and looked at its waveforms. R16 to R20
come from a review of the three-trim plan, and R21 to R25 from a review of the changed plan as built. R26 and R27
are faults that the first sign-off with the extracted core found, and a later trace by simulation named their causes.
R28 to R32 come from a review of the plan's modes (mu-law decoding and power-down) and of the drawn macro, and R33
to R40 from a review of the modes as built. Each fixed finding is covered by a bench or test of the project, whose
figures stand in the README's results table. R33 to R35 and R37 to R40 are open, have no test yet, and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - At tt, chord 7 step 15, a single stage loaded by R_f has a gain of only gm R_f, so the summing nodes stand
       25 to 48 mV apart and the output is 2.5 to 9% low.
     - Misses function_tt and endpoint_error.
     - Two-stage I/V converter (folded cascode, then a Miller common-source stage per side), loop gain at least
       2000.
     - Bench ``transimpedance`` (row ``transimpedance``), the I/V converter alone at every corner,
       then ``chain_tt`` and ``trim``.
   * - R2
     - At slow_cold, +4032 to -4032, each output must supply about 76 uA at the edge, and a 300 uA folded cascode
       gives 50 uA.
     - Erodes settling margin.
     - The output stage carries at least 90 uA per side.
     - Bench ``settle`` prints settle_fall_us, settle_rise_us, drain_excursion_v and vbc_max_v at every corner.
   * - R3
     - At slow_cold, chord 7, the quad tail sits at 0 V when V_E is on AVSS, and the tail mirror needs 0.45 V.
     - Blocks function.
     - V_E is held near 0.5 V by an rppd sink of the constant 128 h.
     - Bench ``levels`` prints V_E, the tail, both collectors and both cascodes' VDS at chord 0 step 0 and chord 7
       step 15 (row ``tail_headroom``); ``chain`` gives hbt_vce.
   * - R4
     - A 10 MOhm reference source returned to AVDD moves IREF by 1%/V, 46.2 dB against the 46 dB row.
     - Leaves 0.2 dB of margin and erodes endpoint_error.
     - IREF asks for at least 1 GOhm to AVDD, and the benches return their 1 GOhm to AVDD.
     - Bench ``psrr`` at every corner with the reference returned to AVDD; ``trim`` at 3.0 and 3.6 V after a
       3.3 V trim.
   * - R5
     - At slow_cold with DVDD at 1.08 V, a single level shifter's outputs cross near mid-rail, so all four
       commutator switches are off for several nanoseconds and a cascode drain falls onto Q3's collector.
     - Erodes settling margin, overdrives the quad.
     - An AVDD-domain overlap driver turns the incoming pair on before the outgoing pair turns off.
     - Bench ``settle`` prints drain_excursion_v and vbc_max_v; block bench ``bench/blocks/commutator_tb.sp``.
   * - R6
     - A part read with its leads swapped gives g = -1.02 and GT = -248, which a clamping solver turns into -16.
     - Ships a wrong trim.
     - The solver never clamps, and stops on a missing or unreadable reading, a gain that is not positive, a code
       outside -16 to +15 and a residual above 2 mV.
     - ``tests/test_trim.tcl`` (``make unit``).
   * - R7
     - A register clocked at 50 MHz through d_cosim multiplies the chain benches' run time.
     - Erodes CI time.
     - The benches clock the register at 2.048 MHz.
     - The run times of ``chain_tt`` and ``chain`` in the CI log.
   * - S1
     - With 16 devices a position, the quad's ratio error has a sigma of 5%, which at chord 7 step 0 is 3.5% of
       the level against 1.7%, and the rise from chord 6 step 15 to chord 7 step 0 has a sigma of about 74 units
       against a step of 32. Gain and offset trim cannot remove it, and the binding rows run without mismatch.
     - Puts about two dice in three outside endpoint_error.
     - A third trim of the D1 to D2 current ratio, solved from chord 7's first and last steps (R13).
     - Project row ``endpoint_error_mismatch`` over 20 mismatch samples of ``trim``.
   * - R8
     - A clean-clone sign-off on 8 cores took 60 minutes and 310 CPU-minutes, and chain_tt and dnl stopped at their
       40 and 30 minute limits.
     - Blocks every landing.
     - Each group of parallel units simulated as one multi-finger device, reltol 5e-4 with a retry at 1e-4, a switch
       rail that does not dip so words hold 1.0 to 2 us, three clocks a word in the chain sequences, ``make`` on
       the short sequence, and ``signoff run -j`` at the machine's core count. doc/notes/run_time.md gives each lever.
     - The CI log's time of every bench, and a green clean-clone run.
   * - R9
     - GNU timeout put ngspice in a process group of its own, so a bench stopped by signoff left its simulator
       running for half an hour.
     - Turns one time-out into several.
     - ``timeout --foreground``, which keeps ngspice in the bench's process group.
     - ``tests/test_stop.tcl`` stops a bench's group and checks that its simulator ran in it and is gone.
   * - R10
     - stab and transimpedance took their AC and operating-point figures around states that converged only by
       fallbacks.
     - The figures may not describe the circuit.
     - stab starts each operating point from a power-up transient's node voltages and fails when its output lies
       more than 1 mV from the powered-up level, as psrr does. transimpedance seeds the converter with a nodeset and
       prints no figure when an operating point's output common mode lies 50 mV from VOCM. bench::attempt fails any
       operating point that converged only by the transient fallback.
     - Benches ``stab``, ``psrr`` and ``transimpedance`` at every corner.
   * - R11
     - stab loaded the summing nodes with a 0.3 pF and 10 MOhm stand-in instead of the commutator, the cascode drains
       and the return cascodes.
     - The margin was unproven on the real loop.
     - stab breaks the converter's loops inside the whole chain at chord 0 step 0 and chord 7 step 15 in both signs,
       and each row takes the least margin of the four. transimpedance keeps its stand-in, which leaves out the
       switches' and drains' code-dependent impedance, as its row says.
     - Bench ``stab`` (rows ``stability_dm`` and ``stability_cm``).
   * - R12
     - At every chord change an idle branch's steer node at 2.1 V shared its charge with the tail, which jumped to
       2.15 V, reverse biased the pair by 0.84 V and glitched the output by 80 mV.
     - Reverse base-emitter stress, glitches, slow chord changes.
     - The chord switches swing to a follower rail one switch VGS above 0.65 V, so idle steer nodes sit within
       0.15 V of the tail (doc/notes/chord_source.md).
     - Project rows ``tail_peak`` and ``hbt_vbe_min`` of bench ``chain`` at every corner.
   * - R13
     - Over 20 mismatch samples the quad's area ratio error ran from -10.9% to +8.3%, which put 18 samples outside the
       endpoint limit after gain and offset trim.
     - Two dice in three missed the endpoint limit.
     - The ratio trim: a PMOS divider of 192 units between each step-DAC output and its diode sends a share of
       (64 + n) h or (64 - n) h into V_E, set by RT[5:0] through the register. Its code is solved from the quotient
       of chord 7's first and last steps, each the difference of the two signs.
     - Project row ``endpoint_error_mismatch``, ``tests/test_ratio.tcl``, block bench
       ``bench/blocks/ratio_trim_tb.sp``.
   * - R14
     - After the ratio error, each chord's gain error spread like a 1 uA unit of 2 to 3% sigma.
     - A sample missed even with an ideal ratio trim.
     - The unit grew from 10u/2u to 10u/10u, 0.78% sigma in a 100-seed Monte Carlo whose deck is not kept, keeping the tail's headroom.
     - Project row ``endpoint_error_mismatch`` and stretch row ``endpoint_error_1pct`` over 20 samples, row
       ``tail_headroom``.
   * - R15
     - ``make unit`` failed CI on any failing case, which invites deleting a failing case.
     - Invites swapping a case for one that passes.
     - tests/known_misses.txt lists known misses (none today), which print and do not fail. Any other failing case
       fails the run.
     - The runner's self-test on tests/cases/runner/, with a listed and an unlisted failing case.
   * - R16
     - The plan's sum with a halved unit spread gave 1.33 of the limit at slow_cold chord 6 step 0.
     - Missed endpoint_error_mismatch by the plan's own sum.
     - The unit spread came to 0.78% sigma (R14), and the ratio trim's half step to 0.26% of ratio, 0.11 of the limit
       at chord 7 step 0.
     - Project row ``endpoint_error_mismatch`` and stretch row ``endpoint_error_1pct``.
   * - R17
     - A D2 share of eps/(1 + eps) instead of -eps leaves 1.5% of ratio at eps = -10.9%.
     - Missed the endpoint limit on half the dice.
     - The solver gives round((eps/(1 + eps)) 192) for positive eps and -round(-eps 192) for negative eps.
     - ``tests/test_ratio.tcl``: eps = -10.9% gives code -21 (a 10.9% D2 share) and +8.3% gives +15.
   * - R18
     - A share taken to AVSS moves the emitter node and drops the tail to 0.41 V at slow_cold.
     - Missed tail_headroom.
     - Every share goes into V_E, so the sink carries 128 h at every code.
     - Bench ``levels`` at RT = 0, +31 and -32 prints the tail, the emitter shift and the buses' headroom.
   * - R19
     - Five bits cannot reach three sigma with a half step of 0.2 of the limit.
     - Erodes margin or yield.
     - RT has 6 bits with a step of 1/192, covering shares up to 16.1% of D1 and 16.7% of D2.
     - The solver's range cases and the 20-sample trim run.
   * - R20
     - A separate zero-trim read pass would add a 32 us run to every trim sample.
     - Erodes CI time.
     - The six words are read once with every trim at zero, and the four gain-and-offset readings are corrected for
       the ratio code's computed effect.
     - The trim bench's time in the CI log.
   * - R21
     - With a temperature-flat reference, the rppd R_f would move the gain by 1.09% from 27 C to 85 C and put chord 7
       step 0 of an unlucky die at 1.06 of the limit after a 27 C trim.
     - Would miss endpoint_error at the hot corner.
     - None needed. IREF is a bandgap voltage across a kit rppd (the IREF port's definition, and the fixture's), so
       the output follows R_f over the reference resistor and the resistors' drift cancels.
     - Bench ``trim`` at slow_cold and fast_hot, trimmed at 27 C and 3.3 V (row ``endpoint_error``).
   * - R22
     - With a 92 kOhm rppd gate fed by a constant or GT-trimmed current, the ratio trim's buses would sit 0.76 V below
       AVDD at slow_cold, or 0.68 V at GT = +15.
     - Would erode the step DAC cells' headroom.
     - None needed. IRATIO is an untrimmed copy of IREF, which follows 1/R, so the divider gate stays near 0.92 V at
       every corner and code.
     - Bench ``levels`` prints bus_vsd_min_v at RT = 0, +31 and -32 (0.83 V at slow_cold).
   * - R23
     - A proxy netlist ran 0.93 to 2.0 s per simulated microsecond on one core, which puts the DNL sweeps and the
       20-sample trim at 39 to 83 CPU-minutes before parasitics.
     - Erodes CI time.
     - The measured sign-off stays under 30 minutes on 8 cores and 150 CPU-minutes (R8). The DNL hold stays 1.0 us,
       because a 0.6 us hold leaves a lag that changes where the step size changes at a chord boundary.
     - The CI log's time of every bench.
   * - R24
     - A chord-dependent offset after the commutator would leave half the difference of the chord 0 and chord 7
       offsets at code zero after the four-reading fit.
     - Would miss the offset row.
     - None needed. The return feeds both cascode drains ahead of the commutator, so the summing nodes carry no
       chord-dependent common-mode current, and every error ahead of the commutator flips with the sign.
     - Row ``offset`` over 20 mismatch samples (0.62 mV at worst, half a trim step included).
   * - R25
     - The divider's 0.5u/1u units spread 1.6 to 2.3% in a segment's share, about 0.23% of ratio at RT = -19, which
       the solver never reads back.
     - Misses the stretch row endpoint_error_1pct (18 of 20 samples).
     - A trial with four times the divider's unit area (1u/2u) left 18 of 20 samples and a worst of 0.807 of the
       limit, so the divider was not the cause, and its units stay 0.5u/1u. The two samples that missed were 0.8
       to 0.9% low at chord 7 step 15, the very endpoint that sets the gain, after GT = -1 and -4. Code 0 to -1
       swaps the gain trim's 16-step cell for the other four, and those cells and their mirror were 2 um long. They
       are now 6 um long at the same W/L, and the same 20 samples all keep every endpoint within 1% plus 1 mV,
       with a worst of 0.70 of the endpoint limit.
     - Stretch row ``endpoint_error_1pct`` and row ``endpoint_error_mismatch`` over 20 samples of ``trim``.
   * - R26
     - With the extracted core inside the chain, the DNL sweep read 0.54 to 0.65 steps at the three corners, worst
       from chord 1 step 15 to step 14 in the negative sign. A trace at slow_cold, from 0x75 to 0x4A, found the slow
       node: the minority collector, collector_n, whose extracted 315 fF its weak-inversion cascode charges at
       about 7 nA, with a time constant of 1.06 us against 0.22 us on the schematic core.
     - Missed dnl.
     - The core was redrawn (doc/notes/layout.md). The collector spines stand inside the quad's grid with the
       cascodes over them, each pair of grid rows shares one collector track 1.5 um from its neighbours, and both
       collectors are drawn alike, so collector_n fell from 315 to 52 fF and collector_p from 320 to 52 fF. The DNL
       sweeps hold every word 1 us again, a chord or sign change included (mu-law chord 0 keeps 2 us until its
       decode changes). With 1 us holds the old core read 0.646 steps at slow_cold, and the redrawn core 0.147 there and 0.094 at tt in the clean-clone run of version ca748ef. Its recovery from 0x75 to 0x4A at slow_cold reads 0.025 mV 1 us after the change, against 0.169 mV before the redraw.
     - Rows ``dnl``, ``mulaw_dnl`` and ``dnl_hold_1us`` (at most 0.15 step) at every corner, and row
       ``collector_recovery`` of bench ``recovery`` at slow_cold (the output 1 us after 0x75 to 0x4A).
   * - R27
     - With the extracted core, the supply rejection at 1 MHz fell from 52.5 to about 34 dB in both signs. A trace at
       tt found nine couplings: AVDD and the static RTN lines, at AVDD when RT is zero, into the D2 side of the ratio
       trim and d2, and RET and S into CN, SN and SP. At fast_hot the 3.4 kHz figure comes from impact ionization
       in the trimmed reference's NMOS cascodes XCFIX and XCTRIM4, which stand 2.4 to 2.6 V, and chord 7 step 15
       gives 41.8 dB there, below the 46 dB of the half-scale row.
     - Erodes the 30 dB margin, and full scale misses the level of the 3.4 kHz row.
     - The redraw puts AVSS shields between AVDD's tracks and the ratio divider's and step DAC's branch nodes,
       orders the spines and the bus channel so that AVDD, the trim lines, RET and S lie away from D1, D2, CN, SN
       and SP, and shields D1, D2 and both buses in the channel. AVDD to the D2 side's remainder fell from 192 to
       23 fF, RTN0B to d2 from 80 to 0.3 fF, RET to CN and SN from 78 to 0.2 fF and below, and S to SP from 85
       to under 0.1 fF. The chord source's reference gained an upper NMOS cascode under the sum diode and over
       the copy into IBOUT, biased from IREF, which holds every lower cascode near 1.1 V, so their impact
       ionization fell from 19.4 nA to 0.03 pA at fast_hot (doc/notes/chord_source.md). The psrr bench reads
       code zero and full scale as well as half scale. In the clean-clone run of version ca748ef the half-scale
       rows read at least 66.8 dB at 3.4 kHz and 38.2 dB at 1 MHz. At 1 MHz full scale reads 33.9 to 35.8 dB,
       under the 40 dB stretch goal, after two layout attempts and a third on the ratio trim's wells, and a copy
       of the netlist with every extracted capacitor of the core removed still read 38.9 dB at tt, so the goal
       stands in signoff/pending for a circuit change (doc/notes/layout.md).
     - Rows ``psrr_1m_pos``, ``psrr_1m_neg``, ``psrr_3k4_pos`` and ``psrr_3k4_neg`` at half scale, and stretch rows
       ``psrr_3k4_goal`` and ``psrr_1m_goal`` over the three levels and both signs, at every corner on the extracted
       core. Figures ``sum_avalanche_na`` and ``sum_avalanche_slope_na_per_v`` of ``chord_source_block``. Row
       ``supply_noise`` for a switching supply, at every corner.
   * - R28
     - Once the whole macro is the drawn leaf, a merge that joined a position's 16 npn13G2 into one would raise the
       quad's ratio error from 5% to about 20% sigma, and a third of the dice would need an RT code outside its range.
     - The trim could not finish on many dice.
     - The merge never joins an npn13G2, and ``make extracted`` now passes ``-npn 64`` to scripts/merge_units.tcl,
       which fails unless exactly 64 working npn13G2 stand separately, each of one emitter (nx and m of 1).
     - ``tests/test_merge.tcl``: the expected count passes, one more fails, m=2 and nx=2 fail, a garbled count
       fails. ``make extracted`` in every CI run.
   * - R29
     - In power-down with the mirrors cut, the emitter node falls to AVSS and the bases follow through D1 and D2, while
       a floating tail holds near 0.6 V on leakage, so Q3 and Q4 reach -0.2 to -0.3 V of VBE at fast_hot.
     - Fails pd_stress.
     - An hv NMOS switch joins the tail to the emitter node in power-down, the cascode gates go to AVSS, and the
       step DAC wakes before the cascode gates and the chord source. The tail switch opens with the step DAC, not
       with the chord source as first planned, because a tail held at the emitter node after the bases rise made
       the pair a mirror of the diodes into cut cascodes (doc/notes/power_down.md).
     - Rows ``pd_stress_vce`` and ``pd_stress_vbe`` of bench ``power_down``, over power-down, PD falling and PD
       rising at every corner.
   * - R30
     - The mu-law zero words 0xFF and 0x7F decode to ±16.5 (e_h - e_s) units, so the half-unit tail and the
       subtraction must agree within 1.5%, which devices of another geometry in weak inversion miss.
     - Fails mulaw_dnl.
     - The subtraction is two fingers of the half unit's width in series, from the same gain-trimmed unit gate,
       within 0.35% of 33/64 of the half-unit tail at every corner and crossing (doc/notes/mulaw.md). The mu-law
       DNL bench prints the zero gap as its own figure.
     - Rows ``mulaw_dnl`` and ``mulaw_zero_gap`` at every corner; figure ``subtract_error_pct`` of
       ``chord_source_block``.
   * - R31
     - A branch of the chord source moves 3.3% per mV of source drop at -20 C, and the extraction is capacitance only,
       so drops in the unit grid's source straps after the 27 C trim are invisible to every bench.
     - Would erode endpoint_error at the temperature corners, unseen.
     - Open. The chord source is not drawn yet, and its layout script is to print the largest strap drop between the
       reference and any branch as the row chord_strap_drop of its own configuration.
     - Row ``chord_strap_drop``, listed in signoff/pending with the drawn chord source.
   * - R32
     - Taking the A-law rule s = D[7] after inverting every bit gives word 0x80, the largest positive mu-law level,
       as -0.980 V.
     - Mirrors every mu-law level.
     - The sign is W[7] in both laws, and mu-law inverts the other seven bits.
     - ``tests/test_mulaw.tcl`` (0x80 to +4015.5 units, 0x00 to -4015.5, 0xFF and 0x7F to 0, 0xFE to +1),
       tb/olidec_reg_tb.sv and the logic bench over every word in both laws, and row ``mulaw_function``.
   * - R33
     - Mu-law chord 0 decoded as k = 0.5 with the step code 2q + 33 and the 16.5-unit subtraction: over 20
       mismatch samples the zero gap and the chord 0 to 1 boundary pass 0.5 step on 6 and 4 of them.
     - The zero gap and the boundary fail on some dice.
     - Open. The plan gives chord 0 the step code 2q with HALF, LEAD and SUB off, which is not built yet.
     - None yet. Stretch rows mulaw_zero_gap_mismatch and boundary_dnl_mismatch come with the change, listed in
       signoff/pending.
   * - R34
     - On waking, both outputs rise to 2.50 V for about 120 ns while the differential output moves 3.3 mV.
     - A 0.85 V common-mode step into the next stage, which no row measures.
     - Open.
     - None yet. Row pd_cm_excursion comes with the fix, listed in signoff/pending.
   * - R35
     - pd_current is taken only after a cold supply ramp, with the chain never awake.
     - A gap in the bench.
     - Open.
     - None yet. pd_current is to judge the current after a wake and a new power-down as well, listed in
       signoff/pending.
   * - R37
     - Decoding the mu-law zero words through K1 with S = q lets the return mirror's split enter the gap as 64 d.
     - Would widen the zero gap.
     - The plan keeps chord 0 at k = 0.5 with S = 2q (R33), not built yet.
     - None yet, as R33.
   * - R38
     - A subtraction within 0.5% sigma of K1 cannot be reached while K1 itself spreads 0.78%.
     - An unreachable target.
     - Open. The plan sets no mismatch target on the subtraction, and it and the half unit are to lie within 1.5%
       of their ratios to K1 at every corner and crossing.
     - None yet. The block bench prints half_unit_error_pct and subtract_error_pct today, against half the unit and
       33/64 of the half unit, and stretch row boundary_dnl_mismatch comes with R33.
   * - R39
     - rtl/olidec_reg.sv writes HALF high on every clock, so once HALF is loaded with the word, 0xFF and 0x7F would
       read 2 steps apart.
     - mulaw_dnl and the zero gap, once chord 0's decode changes.
     - Open, with R33's decode: HALF, LEAD and SUB are to be loaded with the word and HALF to reset to 1.
     - None yet. The register's bench is to check every line three clocks after LOAD in both laws.
   * - R40
     - The plan said the outputs leave VOCM only after the common-mode loop has settled, while the output gates
       open with EARLY.
     - A plan that no run supports.
     - Open, with R34.
     - None yet, as R34.
   * - R36
     - A clean clone's .ci/run of version 865520b on 8 cores took 28.2 minutes and 160 CPU-minutes, against 30
       minutes and 150 CPU-minutes. The two DNL sweeps took 1210 and 1218 CPU-seconds with 3 us holds, and stab
       854, most of it in source stepping at fast_hot.
     - Over the CPU budget, and a machine of 2 cores would need about 80 minutes.
     - The DNL sweeps hold 1 us after R26's fix. The fast_hot operating point was traced to the bcs HBT parameters
       at 85 C in the quad's lowest-current npn13G2 (doc/notes/benches.md). No deck option made Newton's
       iteration converge there, so the decks skip it and step the sources at once, and the supply rejection
       decks read their state from a probe of the AC analysis instead of a second operating point. An endpoint
       sweep holds a word 1.2 us after a step of 16 mV or less.
     - The run's wall and CPU time in the README, 24.0 minutes and 142.6 CPU-minutes for version ca748ef and 20.6
       minutes and 123.3 CPU-minutes for 9efb53b, with each bench's time in doc/notes/run_time.md.
