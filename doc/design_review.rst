Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a concrete case worked by hand, and its
figures are hand estimates from the plan, not simulations. Each is covered by a bench or test of the project, whose
figures stand in the README's results table. The first seven come from the first review of the plan
and the last from a second review.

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
     - A third trim of the D1 to D2 current ratio, solved from chord 7's first and last steps. It is not built
       yet and stands in the pending list.
     - Project row ``endpoint_error_mismatch`` over 20 mismatch samples of ``trim``.
