# Power-down

The static pin PD powers the analog chain down. PD is not registered, because the codec may stop CLK, and the register keeps its word and trim codes, since DVDD stays on. A level shifter on AVDD turns PD into PD_H and PD_L, and the power control block (doc/notes/power_control.md) makes two pairs of lines from them. EARLY follows PD at once in both directions. LATE rises with PD and falls 3.0 to 4.6 us after it. Every mirror is cut at its gate by an hv switch, NMOS gates to AVSS and PMOS gates to AVDD, and IREF still flows into the chord source's input diode, so the codec turns its reference off with the same signal.

## Switches

| Block | Node | Switch | Line | What it does |
|---|---|---|---|---|
| chord source | out_cascode | pass from IREF, pull-down | EARLY | cuts the reference copy into the bias block |
| chord source | fix_cascode | pass from IREF, pull-down | LATE | cuts the trimmed reference, the fixed part and the gain trim cells |
| chord source | upper_pgate | PMOS to AVDD | EARLY | cuts the upper cascode line of the trimmed reference and of the copy into IBOUT, which wakes with EARLY through out_cascode |
| chord source | sum_gate | PMOS to AVDD | LATE | cuts the sum diode, its copy and the switch rail's source, the filtered copy gate following through its resistor |
| chord source | unit_gate | NMOS to AVSS | LATE | cuts every chord branch, the half units and the subtraction |
| chord source | rail_gate | NMOS to AVSS | LATE | turns the switch rail's follower off |
| chord source | RET | PMOS to AVDD | LATE | cuts the return mirror in the core |
| chord source | TAIL to EMITTER | NMOS | EARLY | holds the quad's tail at the emitter node |
| bias | pmos_gate, ISTEP | PMOS to AVDD | EARLY | cuts every PMOS copy and the step DAC at its gate |
| bias | nmos_gate | NMOS to AVSS | EARLY | cuts the step DAC's NMOS copy |
| bias | IQUAD | NMOS to AVSS | LATE | takes the quad's cascode gates to AVSS |
| I/V converter | IBIAS, pbias, cmfb_gate, trim_ref | to AVSS or AVDD | EARLY | cuts every mirror of the amplifier |
| I/V converter | first_p, first_n | NMOS to AVSS | EARLY | holds the output devices off |
| I/V converter | OUTP, OUTN | transmission gate to VOCM | EARLY | holds the outputs at VOCM, so that the next stage sees no step |

On PD falling the step DAC, the bias and the converter wake with EARLY, and the emitter node and the quad's bases come up within about 2 us. The cascode gates and the chord current follow with LATE, whose edges the power control slows to about 300 ns. The wake-up time is then set by the unit mirror's gate, whose 265 units of 10u by 10u the trimmed reference charges over about 8 us after the filtered copy gate has come down from AVDD.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| The first chain bench after the change stopped at its first time point with a singular matrix at the emitter node | the benches probed v(xdut.xcore.emitter), a node that no longer existed once EMITTER became a port of the core, and ngspice made a floating node for the probe | every probe of EMITTER and CN names the analog top's net (xdut.emitter, xdut.cn) |
| The power-down bench stalled as LATE fell, in Q3 | with the tail switch on LATE, the step DAC brought the bases and the emitter node up while the tail was still held at the emitter node, so the pair mirrored the diodes into collectors whose cascodes were still cut, and both devices saturated | the tail switch opens with EARLY, so the tail follows the bases through the pair until the chord current arrives, and no reverse VBE can form while the bases rise |
| The bench still stalled in the pair at the edges of PD and LATE, at reltol 1e-4 and with a fifth of the largest step too | the kit's npn13G2 self-heating stalls where a device passes through zero current, as the pair does in power-down, and with the converter's outputs held until LATE the released converter's step reached the floating collectors | the bench runs its npn13G2 with selft=0 (doc/notes/benches.md), and the converter's output gates open with EARLY, which left a glitch of at most 4.6 mV in the early window at slow_cold |
| It still stalled at tt just as LATE began to fall | a nanosecond edge on the late switches' gates kicked the collectors and the tail, which float at almost no current until the chord source wakes | LATE and LATEB pass through an RC of about 150 ns in the power control (doc/notes/power_control.md), and the bench takes a largest step of 20 ns |
| The stability and supply rejection benches stopped on their time limits at fast_hot | the chain's operating point there needs source stepping, and with the PD level shifter undecided at low source values, the chain powered down and up again along the way | the power control asserts power-down only while PD is high and PDB low |
| The converter alone needed the transient fallback for its operating point at slow_cold, in the transimpedance bench and the model's block run | its starting guess, taken at fast_hot levels, lay up to 0.35 V off at slow_cold, and the power-down switches tipped the stepping that had covered for it | bench/iv_nodeset.inc takes the converter's own levels at tt, and the operating point converges directly at tt and fast_hot and by gmin stepping at slow_cold |

The plan had the tail switch open with the chord source. The circuit showed that holding the tail there after the bases rise saturates the pair, so the switch opens with the step DAC instead, and the cascode gates and the chord current still wait for LATE. While LATE is high the pair's collectors float, and their base-collector junctions lift them to about 0.6 V below the bases, with no current but the collectors' charge.

## Results

The bench power_down (bench/power_down.tcl) ramps AVDD over 5 us with PD high, so that the chain starts from the discharged state that a long power-down ends in, drops PD at 30 us, and raises it again at 60 us, at the largest positive word 0xAA. An operating point cannot stand in for the long power-down, because ngspice meets NaN in the npn13G2 self-heating at zero current there. The figures below come from `signoff sim signoff/olidec.toml power_down` at each corner, on the schematic chain with the extracted core, before the chord source's upper cascode line was added. With it the same runs read wake-up times of 14.67 us at tt, 16.81 us at slow_cold and 12.83 us at fast_hot, and every row of the table was still met (doc/notes/chord_source.md). The redraw of the core (doc/notes/layout.md) then took the smallest VBE to 0.133 V at tt, 0.168 V at slow_cold and 0.0013 V at fast_hot, where Q4's base lags the tail for about 0.5 us after PD falls at word 0xAA. The row holds, with that small margin at fast_hot.

| Figure | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| AVDD current in power-down, without the IREF pin | pd_current, pd_current_hot | 1 uA, 10 uA at fast_hot | 4.0 nA | 2.8 nA | 25.9 nA |
| wake-up time to 0.5% of full scale | wake_time | 20 us | 14.3 us | 16.4 us | 12.5 us |
| largest VCE after the supply ramp | pd_stress_vce | 1.2 V | 0.890 V | 0.890 V | 0.900 V |
| smallest VBE after the supply ramp | pd_stress_vbe | 0 V | 0.294 V | 0.386 V | 0.195 V |
| largest differential output in power-down | | | 0.080 mV | 0.089 mV | 0.071 mV |
