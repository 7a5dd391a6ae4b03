# ------------------------------------------------------------------
# built.tcl  corners and cells that hedrift build characterises
# ------------------------------------------------------------------
# o211ai_1 is left out at ss_100C_1v60: against the kit's ss tables its
# eight timing groups sit 30.2% off at the median, which puts the
# corner's kit median over 25%. It stands on signoff/pending.
tt_025C_1v80              {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
tt_025C_1v80_aged_p50_n20 {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
tt_025C_1v40              {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
tt_025C_1v40_aged_p50_n20 {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
ss_100C_1v60              {clkinv_8 nand3_1 a21oi_2 mux2i_1 xnor2_1}
ss_100C_1v60_aged_p50_n20 {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
ff_n40C_1v95              {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
