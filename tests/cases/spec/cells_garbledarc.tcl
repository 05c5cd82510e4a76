# Cell file with an arc that is not a list of keys and values
requested {sg13g2_dfrbp_1}
cell sg13g2_dfrbp_1 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {
        {pin D related CLK type}
    }
}
scope ci {sg13g2_dfrbp_1}
