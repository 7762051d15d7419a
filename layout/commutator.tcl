# Sign commutator

# Switches
# Each pair of switches has its own well, tied to the summing node that
# the schematic gives as its body. The commutator's SP side is the core's
# SN, since the quad draws its signal out of the drains.
draw::block_begin commutator $next_x 0
draw::row {
    {commutator_switch {D CP G com_gate_straight S SN}}
    {commutator_switch {D CN G com_gate_cross S SN}}
} SN
draw::row {
    {commutator_switch {D CN G com_gate_straight S SP}}
    {commutator_switch {D CP G com_gate_cross S SP}}
} SP

# Overlap driver
draw::row {
    {logic_p4 {D com_nor_straight_top G S S AVDD}}
    {logic_p4 {D com_nor_straight G com_feedback_cross S com_nor_straight_top}}
    {logic_p4 {D com_nor_cross_top G SB S AVDD}}
    {logic_p4 {D com_nor_cross G com_feedback_straight S com_nor_cross_top}}
    {logic_p2 {D com_buffer_straight G com_nor_straight S AVDD}}
    {logic_p2 {D com_buffer_cross G com_nor_cross S AVDD}}
    {logic_p1 {D com_gate_straight G com_buffer_straight S AVDD}}
    {logic_p1 {D com_gate_cross G com_buffer_cross S AVDD}}
    {logic_p1 {D com_delay_straight G com_gate_straight S AVDD}}
    {logic_p1 {D com_feedback_straight G com_delay_straight S AVDD}}
    {logic_p1 {D com_delay_cross G com_gate_cross S AVDD}}
    {logic_p1 {D com_feedback_cross G com_delay_cross S AVDD}}
} AVDD
draw::row {
    {logic_n1 {D com_nor_straight G S S AVSS}}
    {logic_n1 {D com_nor_straight G com_feedback_cross S AVSS}}
    {logic_n1 {D com_nor_cross G SB S AVSS}}
    {logic_n1 {D com_nor_cross G com_feedback_straight S AVSS}}
    {logic_n1 {D com_buffer_straight G com_nor_straight S AVSS}}
    {logic_n1 {D com_buffer_cross G com_nor_cross S AVSS}}
    {logic_n05 {D com_gate_straight G com_buffer_straight S AVSS}}
    {logic_n05 {D com_gate_cross G com_buffer_cross S AVSS}}
    {logic_n05 {D com_delay_straight G com_gate_straight S AVSS}}
    {logic_n05 {D com_feedback_straight G com_delay_straight S AVSS}}
    {logic_n05 {D com_delay_cross G com_gate_cross S AVSS}}
    {logic_n05 {D com_feedback_cross G com_delay_cross S AVSS}}
} AVSS
set next_x [draw::block_end {AVDD AVSS CP CN SP SN S SB}]
