# Olidec

Olidec is an A-law decoding DAC hard macro for the receive path of a voice-band PCM codec on IHP SG13G2. It takes an 8-bit A-law word and gives a fully differential output of 1.0 V peak full scale, from a 3.0 to 3.6 V analog supply that it shares with the codec's DSP. Gain and offset are trimmed once at test through two 5-bit pins.

The decoder multiplies two currents. A step DAC sets the position inside a chord as a modulation index x = n/64, a chord source sets the chord's weight as a binary-weighted tail current k u, and a Gilbert gain cell of npn13G2 devices forms their product k u x. One 6-bit step DAC therefore serves every chord, and the companding law lives in current ratios rather than in a large resistor array. A commutator applies the sign and a two-stage fully differential I/V converter makes the voltage.

```
 PCM[7:0] ─► olidec_reg ─► level shifters ─┬─► step DAC ──(64±n) h──► Gilbert quad ─► commutator ─► I/V converter ─► OUTP/OUTN
 CLK LOAD     (even-bit                    │                          ▲   │ return     ▲ sign        ▲ offset trim
 RST_N         inversion,                  └─► chord source ── k u ───┘   └────────────┘             │ R_f = 15.625 kOhm
               decode)                         ▲ gain trim                                           VOCM
 IREF ───────────────────────────────────────► chord source ─► bias ─► step DAC, quad cascodes, I/V converter
```

## Results

Every figure below comes from the schematic (kit devices, estimated wire loads), simulated by `signoff sim signoff/olidec.toml BENCH --corner tt` at the typical corner. The figures of the other corners and the mismatch runs are those that `signoff run` prints in CI; rows that are not met stand in `signoff/pending` with their figures.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
RESULTS_TABLE

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.2 V ±10% | logic supply of the register and the level-shifter inputs |
| CLK, RST_N, LOAD | input | DVDD logic | register clock, asynchronous reset (to the smallest positive level, word 0xD5), load strobe |
| PCM[7:0] | input | DVDD logic | A-law word as transmitted, taken on the rising CLK edge while LOAD is high |
| GT[4:0], OT[4:0] | input | DVDD logic, static | gain trim (1 + 0.008 GT) and offset trim (OT mV), two's complement |
| IREF | input | 10 uA into the pin | reference, a bandgap voltage across an rppd, from a source of at least 1 GOhm to AVDD |
| VOCM | input | 1.65 V | output common-mode reference |
| OUTP, OUTN | output | VOCM ± 0.5 V | differential output, for a load of 2 pF per pin |

The analog top `olidec_dac` (spice/olidec_dac.spice) takes the register's decoded lines (SIGN, K1 to K64, Q0 to Q3, LEAD, HALF, GT0 to GT4, OT0 to OT4). The register is rtl/olidec_reg.sv.

## Trim

Run the trim at 27 C and 3.3 V with both trim codes at zero. Read the output at the smallest and the largest code of each sign (words 0xD5, 0x55, 0xAA and 0x2A), then call `trim::solve` in scripts/trim.tcl with the four readings. It fits the readings to a gain and an offset by least squares and returns GT and OT. It stops with an error instead of returning a code when a reading is missing or not a number, when the gain is not positive (output leads swapped), when a code falls outside -16 to +15, or when a reading lies more than 2 mV off the fit.

## Building and testing

You need the tools of this machine's image: ngspice 45 with its XSPICE code models and ivlng, Icarus Verilog, tclsh 8.6, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | simulates the chain at the typical corner and prints each word's level against its companded ideal |
| `make unit` | runs the Tcl unit tests of the A-law levels, the measurements and the trim solver |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the project uses and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the levels olidec_core and olidec_dac |
| rtl/ | the input register |
| bench/ | ngspice decks and Tcl benches, and bench/blocks/ for the block benches |
| scripts/ | A-law levels, endpoint and DNL measurement, trim procedure |
| signoff/ | configuration, the copied limits file, the open items |
| tests/ | unit tests |
| doc/ | design review table and design notes |
