# ------------------------------------------------------------------
# built.tcl  corners and cells that hedrift build characterises
# ------------------------------------------------------------------
tt_025C_1v80              {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
tt_025C_1v80_aged_p50_n20 {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
tt_025C_1v40              {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
tt_025C_1v40_aged_p50_n20 {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
ss_100C_1v60              {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
ss_100C_1v60_aged_p50_n20 {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
ff_n40C_1v95              {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
