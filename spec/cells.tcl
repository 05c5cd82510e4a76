# Cells, pins and arcs

# Every cell the request names; each is confirmed against the kit's cell list
requested {
    sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1
    sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1
}

# Flip-flop with active-low clear and both outputs
# The rising hold of D splits the last interval of its axis at 1.8852 ns: on the slow
# statistical corner of sg13g2_dfrbp_1 (ci corner check at bec995d) the table read
# -0.06120 ns at 1.8852 and 0.42288 ns where a direct run gave -0.06582 ns, 4.62 ps off
# against 3.29 ps.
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
        {pin D related CLK type hold_rising rule S tables {rise_constraint fall_constraint} added_slews {rise_constraint {1.8852}}}
        {pin RESET_B related CLK type recovery_rising rule S tables {rise_constraint}}
        {pin RESET_B related CLK type removal_rising rule K tables {rise_constraint}}
        {pin CLK related CLK type min_pulse_width rule S tables {rise_constraint fall_constraint}}
        {pin RESET_B related RESET_B type min_pulse_width rule S tables {fall_constraint}}
    }
}

cell sg13g2_dfrbp_1 $flop_with_clear
cell sg13g2_dfrbp_2 $flop_with_clear

# Scan flip-flop with active-low clear, Q only
# added_slews splits the last interval of a constraint axis (1.263 to 2.5074 ns) at its
# centre for the tables whose curve bends there: at 1.8852 ns on both axes the main job
# at a65126f missed the unseen-point bound on the recovery of RESET_B here by 30.27 ps
# against 19.58 ps, and on sg13g2_sdfbbp_1 the recovery of SET_B by 22.18 ps against
# 11.50 ps and the falling setup of SCE by 12.13 ps against 11.46 ps. Every other table
# met it on the shared axis.
cell sg13g2_sdfrbpq_1 {
    kind flop
    clock CLK
    data D
    clear RESET_B
    scan_in SCD
    scan_enable SCE
    ff {IQ IQN}
    next_state "(SCD*SCE)+(D*!SCE)"
    clear_function !RESET_B
    outputs {Q IQ}
    arcs {
        {pin Q related CLK type rising_edge sense non_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin Q related RESET_B type clear sense positive_unate tables {cell_fall fall_transition}}
        {pin D related CLK type setup_rising rule S when !SCE sdf_cond "SCE == 1'b0" tables {rise_constraint fall_constraint}}
        {pin D related CLK type hold_rising rule S when !SCE sdf_cond "SCE == 1'b0" tables {rise_constraint fall_constraint}}
        {pin SCD related CLK type setup_rising rule S when SCE sdf_cond "SCE == 1'b1" tables {rise_constraint fall_constraint}}
        {pin SCD related CLK type hold_rising rule S when SCE sdf_cond "SCE == 1'b1" tables {rise_constraint fall_constraint}}
        {pin SCE related CLK type setup_rising rule S tables {rise_constraint fall_constraint}}
        {pin SCE related CLK type hold_rising rule S tables {rise_constraint fall_constraint}}
        {pin RESET_B related CLK type recovery_rising rule S tables {rise_constraint} added_slews {1.8852}}
        {pin RESET_B related CLK type removal_rising rule K tables {rise_constraint}}
        {pin CLK related CLK type min_pulse_width rule S tables {rise_constraint fall_constraint}}
        {pin RESET_B related RESET_B type min_pulse_width rule S tables {fall_constraint}}
    }
}

# Scan flip-flop with active-low set and clear and both outputs
cell sg13g2_sdfbbp_1 {
    kind flop
    clock CLK
    data D
    clear RESET_B
    preset SET_B
    scan_in SCD
    scan_enable SCE
    ff {IQ IQN}
    next_state "(SCD*SCE)+(D*!SCE)"
    clear_function !RESET_B
    preset_function !SET_B
    outputs {Q IQ Q_N IQN}
    arcs {
        {pin Q related CLK type rising_edge sense non_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin Q_N related CLK type rising_edge sense non_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin Q related RESET_B type clear sense positive_unate tables {cell_fall fall_transition}}
        {pin Q_N related RESET_B type preset sense negative_unate tables {cell_rise rise_transition}}
        {pin Q related SET_B type preset sense negative_unate tables {cell_rise rise_transition}}
        {pin Q_N related SET_B type clear sense positive_unate tables {cell_fall fall_transition}}
        {pin D related CLK type setup_rising rule S when !SCE sdf_cond "SCE == 1'b0" tables {rise_constraint fall_constraint}}
        {pin D related CLK type hold_rising rule S when !SCE sdf_cond "SCE == 1'b0" tables {rise_constraint fall_constraint}}
        {pin SCD related CLK type setup_rising rule S when SCE sdf_cond "SCE == 1'b1" tables {rise_constraint fall_constraint}}
        {pin SCD related CLK type hold_rising rule S when SCE sdf_cond "SCE == 1'b1" tables {rise_constraint fall_constraint}}
        {pin SCE related CLK type setup_rising rule S tables {rise_constraint fall_constraint} added_slews {fall_constraint {1.8852}}}
        {pin SCE related CLK type hold_rising rule S tables {rise_constraint fall_constraint}}
        {pin RESET_B related CLK type recovery_rising rule S tables {rise_constraint}}
        {pin RESET_B related CLK type removal_rising rule K tables {rise_constraint}}
        {pin SET_B related CLK type recovery_rising rule S tables {rise_constraint} added_slews {1.8852}}
        {pin SET_B related CLK type removal_rising rule K tables {rise_constraint}}
        {pin CLK related CLK type min_pulse_width rule S tables {rise_constraint fall_constraint}}
        {pin RESET_B related RESET_B type min_pulse_width rule S tables {fall_constraint}}
        {pin SET_B related SET_B type min_pulse_width rule S tables {fall_constraint}}
    }
}

# Latch, transparent while GATE_N is low, with active-low clear
# Releasing RESET_B with the gate open and D high lets Q rise, the preset arc on RESET_B.
cell sg13g2_dllrq_1 {
    kind latch
    enable GATE_N
    data D
    clear RESET_B
    latch {IQ IQN}
    enable_function !GATE_N
    clear_function !RESET_B
    outputs {Q IQ}
    arcs {
        {pin Q related D type combinational sense positive_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin Q related GATE_N type falling_edge sense non_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin Q related RESET_B type clear sense positive_unate tables {cell_fall fall_transition}}
        {pin Q related RESET_B type preset sense positive_unate tables {cell_rise rise_transition}}
        {pin D related GATE_N type setup_rising rule S tables {rise_constraint fall_constraint}}
        {pin D related GATE_N type hold_rising rule K tables {rise_constraint fall_constraint}}
        {pin RESET_B related GATE_N type recovery_rising rule S tables {rise_constraint}}
        {pin RESET_B related GATE_N type removal_rising rule K tables {rise_constraint}}
        {pin GATE_N related GATE_N type min_pulse_width rule S tables {fall_constraint}}
        {pin RESET_B related RESET_B type min_pulse_width rule S tables {fall_constraint}}
    }
}

# Clock gate: a latch open while CLK is low holds GATE or SCE, and GCLK is CLK and the latch
cell sg13g2_slgcp_1 {
    kind gate
    clock CLK
    enable GATE
    test SCE
    internal int_GATE
    statetable {
        inputs {CLK GATE SCE}
        rows {
            {L L L : - : L}
            {L L H : - : H}
            {L H L : - : H}
            {L H H : - : H}
            {H - - : - : N}
        }
    }
    outputs {GCLK "CLK * int_GATE"}
    arcs {
        {pin GCLK related CLK type combinational sense positive_unate tables {cell_rise rise_transition cell_fall fall_transition}}
        {pin GATE related CLK type setup_rising rule {rise_constraint S fall_constraint K} tables {rise_constraint fall_constraint}}
        {pin GATE related CLK type hold_rising rule {rise_constraint K fall_constraint S} tables {rise_constraint fall_constraint}}
        {pin SCE related CLK type setup_rising rule {rise_constraint S fall_constraint K} tables {rise_constraint fall_constraint}}
        {pin SCE related CLK type hold_rising rule {rise_constraint K fall_constraint S} tables {rise_constraint fall_constraint}}
        {pin CLK related CLK type min_pulse_width rule S tables {rise_constraint fall_constraint}}
    }
}

# Scopes: ci is built and signed off in CI, full by the main job
scope ci {sg13g2_dfrbp_1 sg13g2_slgcp_1}
scope full {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1}

# Statistical samples: the cells of each scope that a statistical stage runs on
# The ci sample is a fixed list, the same on every machine; the main job takes every cell.
sample ci sensitivities {sg13g2_dfrbp_1}
sample full sensitivities {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1}
# A cell's statistical corners take their directions from its own sensitivities
sample ci corners {sg13g2_dfrbp_1}
sample full corners {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1}
# A cell's Monte Carlo samples start from its own slopes.
sample ci montecarlo {sg13g2_dfrbp_1}
sample full montecarlo {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1}
# Noise transistors: each is run again at a share of the maximum step (noise_step_share
# in spec/criteria.tcl), and the spread of its slopes between the two steps is the noise
# of a slope (spec/criteria.tcl, noise_factor). They are taken from the output stage and
# the slave latch, which move CLK to Q by tenths of a ps to ps, and from the data input,
# which moves the setup. On the rising transition of CLK to Q of sg13g2_dfrbp_1 (a trial
# on the ci build before the shift of two sigmas) the slopes of XN0, XN9, XN12, XN14,
# XN15 and XP16 at the nine slope-grid points differed by 0.072 ps in root mean square
# between the 50 ps and the 10 ps step. The PMOS gated by RESET_B, which are off throughout, showed slopes of 0.010
# to 0.082 ps in root mean square by point; being off, they leave the waveform and its
# time steps untouched, so they understate the noise of the transistors that move it.
noise_transistors sg13g2_dfrbp_1 {XN0 XN9 XP16}
noise_transistors sg13g2_dfrbp_2 {XN0 XN9 XP16}
# The other cells take their data input and their output stage
noise_transistors sg13g2_sdfrbpq_1 {XN1 XN20 XP20}
noise_transistors sg13g2_sdfbbp_1 {XN6 XN23 XP23}
noise_transistors sg13g2_dllrq_1 {XN2 XN9 XP9}
noise_transistors sg13g2_slgcp_1 {XN3 XN10 XP10}
# The statistical set: the tables of a cell that go through the sensitivity, corner and
# Monte Carlo stages of the scope; a cell without a set takes every table. The ci set is
# CLK to Q of Q, both edges, delay and transition, and the rising and falling setup of D,
# which write every kind of sigma table and keep CI within 60 minutes on 2 cores. The
# hold tables and every other table go through the statistical stages in the main job.
sigma_tables ci sg13g2_dfrbp_1 {
    Q|CLK|rising_edge|cell_rise Q|CLK|rising_edge|rise_transition
    Q|CLK|rising_edge|cell_fall Q|CLK|rising_edge|fall_transition
    D|CLK|setup_rising|rise_constraint D|CLK|setup_rising|fall_constraint
}
