# Resistors and capacitor

# The ratio trim's 180 um gate resistor is drawn as three bars in series.
draw::block_begin passives $next_x 0
draw::row {
    {step_reference {R1 step_gate R2 ISTEP}}
    {emitter_sink {R1 EMITTER R2 AVSS}}
    {ratio_gate {R1 IRATIO R2 ratio_gate_a}}
    {ratio_gate {R1 ratio_gate_a R2 ratio_gate_b}}
    {ratio_gate {R1 ratio_gate_b R2 AVSS}}
    {ratio_hold {C1 IRATIO C2 AVSS}}
} AVSS
set next_x [draw::block_end {AVDD AVSS step_gate ISTEP EMITTER IRATIO}]
