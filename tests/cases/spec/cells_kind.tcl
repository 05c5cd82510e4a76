# Cell file with a kind that has no recipes
requested {sg13g2_dllrq_1}
cell sg13g2_dllrq_1 {
    kind mux clock GATE_N data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ}
    arcs {}
}
scope ci {sg13g2_dllrq_1}
