# Cells, pins and arcs

# Every cell the request names; each is confirmed against the kit's cell list
requested {
    sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1
    sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1
}

# Flip-flop with active-low clear and both outputs
set flop_with_clear {
    kind flop
    clock CLK
    data D
    clear RESET_B
    ff {IQ IQN}
    next_state D
    clear_function !RESET_B
    outputs {Q IQ Q_N IQN}
    arcs {
        {pin Q related CLK type rising_edge sense non_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin Q_N related CLK type rising_edge sense non_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin Q related RESET_B type clear sense positive_unate tables {cell_fall fall_transition}}
        {pin Q_N related RESET_B type preset sense negative_unate tables {cell_rise rise_transition}}
        {pin D related CLK type setup_rising rule S tables {rise_constraint fall_constraint}}
        {pin D related CLK type hold_rising rule S tables {rise_constraint fall_constraint}}
        {pin RESET_B related CLK type recovery_rising rule S tables {rise_constraint}}
        {pin RESET_B related CLK type removal_rising rule K tables {rise_constraint}}
        {pin CLK related CLK type min_pulse_width rule S tables {rise_constraint fall_constraint}}
        {pin RESET_B related RESET_B type min_pulse_width rule S tables {fall_constraint}}
    }
}

cell sg13g2_dfrbp_1 $flop_with_clear
cell sg13g2_dfrbp_2 $flop_with_clear

# Scopes: ci is built and signed off in CI, full by the main job
scope ci {sg13g2_dfrbp_1}
scope full {sg13g2_dfrbp_1 sg13g2_dfrbp_2}
