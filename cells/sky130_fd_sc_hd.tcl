# ------------------------------------------------------------------
# sky130_fd_sc_hd.tcl  cells, arcs, side states and ring ties
# ------------------------------------------------------------------
# Each group is one Liberty timing group in one side state. Where
# several states sensitise a pin, each has its own group, whose when
# and sdf_cond fix every side input of that state; the cell loader
# checks them against the state.

clkinv_8 {
    name     sky130_fd_sc_hd__clkinv_8
    inputs   {A}
    output   Y
    function "(!A)"
    groups {
        {id A related A sense negative_unate state {}}
    }
    ring {input A ties {}}
}

nand3_1 {
    name     sky130_fd_sc_hd__nand3_1
    inputs   {A B C}
    output   Y
    function "(!A) | (!B) | (!C)"
    groups {
        {id A related A sense negative_unate state {B 1 C 1}}
        {id B related B sense negative_unate state {A 1 C 1}}
        {id C related C sense negative_unate state {A 1 B 1}}
    }
    ring {input A ties {B 1 C 1}}
}

a21oi_2 {
    name     sky130_fd_sc_hd__a21oi_2
    inputs   {A1 A2 B1}
    output   Y
    function "(!A1 & !B1) | (!A2 & !B1)"
    groups {
        {id A1 related A1 sense negative_unate state {A2 1 B1 0}}
        {id A2 related A2 sense negative_unate state {A1 1 B1 0}}
        {id B1_A1_0_A2_0 related B1 sense negative_unate when "!A1&!A2" sdf_cond "A1 == 1'b0 && A2 == 1'b0" state {A1 0 A2 0}}
        {id B1_A1_0_A2_1 related B1 sense negative_unate when "!A1&A2" sdf_cond "A1 == 1'b0 && A2 == 1'b1" state {A1 0 A2 1}}
        {id B1_A1_1_A2_0 related B1 sense negative_unate when "A1&!A2" sdf_cond "A1 == 1'b1 && A2 == 1'b0" state {A1 1 A2 0}}
    }
    ring {input A1 ties {A2 1 B1 0}}
}

o211ai_1 {
    name     sky130_fd_sc_hd__o211ai_1
    inputs   {A1 A2 B1 C1}
    output   Y
    function "(!A1 & !A2) | (!B1) | (!C1)"
    groups {
        {id A1 related A1 sense negative_unate state {A2 0 B1 1 C1 1}}
        {id A2 related A2 sense negative_unate state {A1 0 B1 1 C1 1}}
        {id B1_A1_0_A2_1_C1_1 related B1 sense negative_unate when "!A1&A2&C1" sdf_cond "A1 == 1'b0 && A2 == 1'b1 && C1 == 1'b1" state {A1 0 A2 1 C1 1}}
        {id B1_A1_1_A2_0_C1_1 related B1 sense negative_unate when "A1&!A2&C1" sdf_cond "A1 == 1'b1 && A2 == 1'b0 && C1 == 1'b1" state {A1 1 A2 0 C1 1}}
        {id B1_A1_1_A2_1_C1_1 related B1 sense negative_unate when "A1&A2&C1" sdf_cond "A1 == 1'b1 && A2 == 1'b1 && C1 == 1'b1" state {A1 1 A2 1 C1 1}}
        {id C1_A1_0_A2_1_B1_1 related C1 sense negative_unate when "!A1&A2&B1" sdf_cond "A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1" state {A1 0 A2 1 B1 1}}
        {id C1_A1_1_A2_0_B1_1 related C1 sense negative_unate when "A1&!A2&B1" sdf_cond "A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1" state {A1 1 A2 0 B1 1}}
        {id C1_A1_1_A2_1_B1_1 related C1 sense negative_unate when "A1&A2&B1" sdf_cond "A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b1" state {A1 1 A2 1 B1 1}}
    }
    ring {input A1 ties {A2 0 B1 1 C1 1}}
}

mux2i_1 {
    name     sky130_fd_sc_hd__mux2i_1
    inputs   {A0 A1 S}
    output   Y
    function "(!A0 & !S) | (!A1 & S)"
    groups {
        {id A0_A1_0_S_0 related A0 sense negative_unate when "!A1&!S" sdf_cond "A1 == 1'b0 && S == 1'b0" state {A1 0 S 0}}
        {id A0_A1_1_S_0 related A0 sense negative_unate when "A1&!S" sdf_cond "A1 == 1'b1 && S == 1'b0" state {A1 1 S 0}}
        {id A1_A0_0_S_1 related A1 sense negative_unate when "!A0&S" sdf_cond "A0 == 1'b0 && S == 1'b1" state {A0 0 S 1}}
        {id A1_A0_1_S_1 related A1 sense negative_unate when "A0&S" sdf_cond "A0 == 1'b1 && S == 1'b1" state {A0 1 S 1}}
        {id S_A0 related S sense positive_unate when "A0&!A1" sdf_cond "A0 == 1'b1 && A1 == 1'b0" state {A0 1 A1 0}}
        {id S_A1 related S sense negative_unate when "!A0&A1" sdf_cond "A0 == 1'b0 && A1 == 1'b1" state {A0 0 A1 1}}
    }
    ring {input A0 ties {S 0 A1 0}}
}

xnor2_1 {
    name     sky130_fd_sc_hd__xnor2_1
    inputs   {A B}
    output   Y
    function "(!A & !B) | (A & B)"
    groups {
        {id A_B0 related A sense negative_unate when "!B" sdf_cond "B == 1'b0" state {B 0}}
        {id A_B1 related A sense positive_unate when "B"  sdf_cond "B == 1'b1" state {B 1}}
        {id B_A0 related B sense negative_unate when "!A" sdf_cond "A == 1'b0" state {A 0}}
        {id B_A1 related B sense positive_unate when "A"  sdf_cond "A == 1'b1" state {A 1}}
    }
    ring {input A ties {B 0}}
}
