# Cell file whose sensitivity sample names a cell that its scope does not build
requested {sg13g2_dfrbp_1 sg13g2_dfrbp_2}
cell sg13g2_dfrbp_1 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {}
}
cell sg13g2_dfrbp_2 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {}
}
scope ci {sg13g2_dfrbp_1}
sample ci sensitivities {sg13g2_dfrbp_2}
