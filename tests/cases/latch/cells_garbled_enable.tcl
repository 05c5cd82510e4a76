# Latch entry whose enable function lost a parenthesis
requested {sg13g2_dllrq_1}
cell sg13g2_dllrq_1 {
    kind latch enable GATE_N data D clear RESET_B latch {IQ IQN}
    enable_function "!(GATE_N" clear_function !RESET_B
    outputs {Q IQ}
    arcs {
        {pin Q related D type combinational sense positive_unate tables {cell_rise rise_transition cell_fall fall_transition}}
    }
}
scope ci {sg13g2_dllrq_1}
