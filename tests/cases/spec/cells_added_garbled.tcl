# Cell file whose added slew is not a number
requested {sg13g2_dfrbp_1}
cell sg13g2_dfrbp_1 {
    kind flop clock CLK data D clear RESET_B ff {IQ IQN} next_state D clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {
        {pin D related CLK type setup_rising rule S tables {rise_constraint fall_constraint} added_slews {fall_constraint {1.88x}}}
    }
}
scope ci {sg13g2_dfrbp_1}
