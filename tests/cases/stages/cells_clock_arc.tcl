# Cell file with the clock arc of Q alone, for a small nominal and sensitivity stage
requested {sg13g2_dfrbp_1}
cell sg13g2_dfrbp_1 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {
        {pin Q related CLK type rising_edge sense non_unate tables {cell_rise rise_transition cell_fall fall_transition}}
    }
}
scope ci {sg13g2_dfrbp_1}
sample ci sensitivities {sg13g2_dfrbp_1}
noise_transistors sg13g2_dfrbp_1 {XP16}
