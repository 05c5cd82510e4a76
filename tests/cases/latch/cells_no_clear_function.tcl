# Latch entry without its clear function
requested {sg13g2_dllrq_1}
cell sg13g2_dllrq_1 {
    kind latch enable GATE_N data D clear RESET_B latch {IQ IQN} enable_function !GATE_N
    outputs {Q IQ}
    arcs {}
}
scope ci {sg13g2_dllrq_1}
