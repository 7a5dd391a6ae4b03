# ------------------------------------------------------------------
# synth_cells.tcl  nand3_1 cell for the synthesis tests
# ------------------------------------------------------------------
# Sourced by synth.test next to liberty_cells.tcl. Returns a list of
# cells in the form ::hedrift::liberty::text takes. Table values are
# made up, shaped like the kit's tt tables.

return {
    {
        name               sky130_fd_sc_hd__nand3_1
        area               5.0048
        leakage {
            {when !A&!B&!C value 0.0000592}
            {when !A&B&C   value 0.000225}
            {when A&!B&C   value 0.000217}
            {when A&B&!C   value 0.000252}
            {when A&B&C    value 0.00818}
        }
        cell_leakage_power 0.00114760278
        pins {
            A {direction input capacitance 0.002058 rise_capacitance 0.002063 fall_capacitance 0.002052}
            B {direction input capacitance 0.00201  rise_capacitance 0.002026 fall_capacitance 0.001994}
            C {direction input capacitance 0.002009 rise_capacitance 0.002019 fall_capacitance 0.001998}
            Y {direction output function "(!A) | (!B) | (!C)" max_capacitance 0.141874 max_transition 1.5}
        }
        timing {
            {
                pin Y related_pin A timing_sense negative_unate
                index_1 {0.01 0.1 0.5}
                index_2 {0.0005 0.01 0.05}
                cell_rise {
                    {0.03012 0.07841 0.2792}
                    {0.04188 0.09265 0.2947}
                    {0.08213 0.1418  0.3521}
                }
                cell_fall {
                    {0.03524 0.07062 0.2136}
                    {0.05311 0.09148 0.2362}
                    {0.1102  0.1637  0.3264}
                }
                rise_transition {
                    {0.02011 0.09354 0.4141}
                    {0.03237 0.09718 0.4153}
                    {0.07962 0.1322  0.4290}
                }
                fall_transition {
                    {0.02402 0.07188 0.2654}
                    {0.04016 0.08127 0.2706}
                    {0.09155 0.1271  0.2998}
                }
                receiver_capacitance1_rise {
                    {0.002 0.0020234 0.0020468}
                    {0.0020402 0.0020636 0.002087}
                    {0.0020804 0.0021038 0.0021272}
                }
                receiver_capacitance2_rise {
                    {0.0022 0.0022257 0.0022515}
                    {0.002165 0.0021908 0.0022165}
                    {0.00213 0.0021558 0.0021815}
                }
                receiver_capacitance1_fall {
                    {0.00152 0.0015378 0.0015556}
                    {0.0015506 0.0015683 0.0015861}
                    {0.0015811 0.0015989 0.0016167}
                }
                receiver_capacitance2_fall {
                    {0.00266 0.0026911 0.0027222}
                    {0.0026177 0.0026488 0.00268}
                    {0.0025754 0.0026065 0.0026377}
                }
            }
            {
                pin Y related_pin B timing_sense negative_unate
                index_1 {0.01 0.1 0.5}
                index_2 {0.0005 0.01 0.05}
                cell_rise {
                    {0.03312 0.08141 0.2822}
                    {0.04488 0.09565 0.2977}
                    {0.08513 0.1448  0.3551}
                }
                cell_fall {
                    {0.03924 0.07462 0.2176}
                    {0.05711 0.09548 0.2402}
                    {0.1142  0.1677  0.3304}
                }
                rise_transition {
                    {0.02111 0.09454 0.4151}
                    {0.03337 0.09818 0.4163}
                    {0.08062 0.1332  0.4300}
                }
                fall_transition {
                    {0.02602 0.07388 0.2674}
                    {0.04216 0.08327 0.2726}
                    {0.09355 0.1291  0.3018}
                }
                receiver_capacitance1_rise {
                    {0.002006 0.0020294 0.0020528}
                    {0.0020462 0.0020696 0.002093}
                    {0.0020864 0.0021098 0.0021332}
                }
                receiver_capacitance2_rise {
                    {0.0022066 0.0022323 0.0022581}
                    {0.0021716 0.0021974 0.0022231}
                    {0.0021366 0.0021624 0.0021881}
                }
                receiver_capacitance1_fall {
                    {0.0015246 0.0015423 0.0015601}
                    {0.0015551 0.0015729 0.0015907}
                    {0.0015857 0.0016034 0.0016212}
                }
                receiver_capacitance2_fall {
                    {0.002668 0.0026991 0.0027302}
                    {0.0026257 0.0026568 0.0026879}
                    {0.0025834 0.0026145 0.0026456}
                }
            }
            {
                pin Y related_pin C timing_sense negative_unate
                index_1 {0.01 0.1 0.5}
                index_2 {0.0005 0.01 0.05}
                cell_rise {
                    {0.03612 0.08441 0.2852}
                    {0.04788 0.09865 0.3007}
                    {0.08813 0.1478  0.3581}
                }
                cell_fall {
                    {0.04324 0.07862 0.2216}
                    {0.06111 0.09948 0.2442}
                    {0.1182  0.1717  0.3344}
                }
                rise_transition {
                    {0.02211 0.09554 0.4161}
                    {0.03437 0.09918 0.4173}
                    {0.08162 0.1342  0.4310}
                }
                fall_transition {
                    {0.02802 0.07588 0.2694}
                    {0.04416 0.08527 0.2746}
                    {0.09555 0.1311  0.3038}
                }
                receiver_capacitance1_rise {
                    {0.002012 0.0020354 0.0020588}
                    {0.0020522 0.0020756 0.002099}
                    {0.0020924 0.0021158 0.0021392}
                }
                receiver_capacitance2_rise {
                    {0.0022132 0.0022389 0.0022647}
                    {0.0021782 0.002204 0.0022297}
                    {0.0021432 0.002169 0.0021947}
                }
                receiver_capacitance1_fall {
                    {0.0015291 0.0015469 0.0015647}
                    {0.0015597 0.0015775 0.0015952}
                    {0.0015902 0.001608 0.0016258}
                }
                receiver_capacitance2_fall {
                    {0.002676 0.0027071 0.0027382}
                    {0.0026337 0.0026648 0.0026959}
                    {0.0025914 0.0026225 0.0026536}
                }
            }
        }
        power {
            {
                pin Y related_pin A
                index_1 {0.01 0.5}
                index_2 {0.0005 0.01 0.05}
                rise_power {
                    {0.005276 0.005783 0.005760}
                    {0.004719 0.005059 0.005443}
                }
                fall_power {
                    {0.000117 0.000379 0.000450}
                    {-0.000564 -0.000159 0.000200}
                }
            }
            {
                pin Y related_pin B
                index_1 {0.01 0.5}
                index_2 {0.0005 0.01 0.05}
                rise_power {
                    {0.005987 0.006110 0.006068}
                    {0.005373 0.005510 0.005769}
                }
                fall_power {
                    {0.000127 0.000389 0.000460}
                    {-0.000554 -0.000149 0.000210}
                }
            }
            {
                pin Y related_pin C
                index_1 {0.01 0.5}
                index_2 {0.0005 0.01 0.05}
                rise_power {
                    {0.006412 0.006530 0.006488}
                    {0.005793 0.005930 0.006189}
                }
                fall_power {
                    {0.000137 0.000399 0.000470}
                    {-0.000544 -0.000139 0.000220}
                }
            }
        }
    }
}
