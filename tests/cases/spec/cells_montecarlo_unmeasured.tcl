# Cell file whose Monte Carlo sample names a cell without sensitivities
requested {sg13g2_dfrbp_1}
cell sg13g2_dfrbp_1 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {}
}
scope ci {sg13g2_dfrbp_1}
sample ci montecarlo {sg13g2_dfrbp_1}
