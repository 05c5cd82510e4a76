# Cell file whose scope names a cell without an entry
requested {sg13g2_dfrbp_1}
cell sg13g2_dfrbp_1 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {}
}
scope ci {sg13g2_dfrbp_1 sg13g2_dfrbp_2}
