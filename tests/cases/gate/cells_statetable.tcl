# Cell file whose clock-gate statetable has a row with two input codes for three inputs
requested {sg13g2_slgcp_1}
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
            {L H : - : H}
            {L H H : - : H}
            {H - - : - : N}
        }
    }
    outputs {GCLK "CLK * int_GATE"}
    arcs {
        {pin GCLK related CLK type combinational sense positive_unate tables {cell_rise rise_transition cell_fall fall_transition}}
    }
}
scope ci {sg13g2_slgcp_1}
