# Cell file with a timing type that Liberty does not have
requested {sg13g2_dfrbp_1}
cell sg13g2_dfrbp_1 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {
        {pin Q related CLK type rising_clock sense non_unate tables {cell_rise}}
    }
}
scope ci {sg13g2_dfrbp_1}
