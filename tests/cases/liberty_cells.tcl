# ------------------------------------------------------------------
# liberty_cells.tcl  two small cells for the Liberty writer tests
# ------------------------------------------------------------------
# Sourced by liberty.test. The returned dict holds a header, a corner
# and two cells in the forms ::hedrift::liberty::text takes. Table
# values are made up, shaped like the kit's tt tables.

return {
    header {
        delay_model                   table_lookup
        time_unit                     1ns
        voltage_unit                  1V
        current_unit                  1mA
        leakage_power_unit            1nW
        pulling_resistance_unit       1kohm
        capacitive_load_unit          {1.0000000000 pf}
        input_threshold_pct_fall      50.000000000
        input_threshold_pct_rise      50.000000000
        output_threshold_pct_fall     50.000000000
        output_threshold_pct_rise     50.000000000
        slew_lower_threshold_pct_fall 20.000000000
        slew_lower_threshold_pct_rise 20.000000000
        slew_upper_threshold_pct_fall 80.000000000
        slew_upper_threshold_pct_rise 80.000000000
        slew_derate_from_library      1.0000000000
    }
    corner {
        name    tt_025C_1v80
        process tt
        vdd     1.8
        temp    25
    }
    cells {
        {
            name               sky130_fd_sc_hd__clkinv_8
            area               16.2656
            leakage            {{when A value 0.0094544} {when !A value 0.00433}}
            cell_leakage_power 0.006892235
            pins {
                A {direction input capacitance 0.020211 rise_capacitance 0.021581 fall_capacitance 0.01884}
                Y {direction output function "(!A)" max_capacitance 0.2 max_transition 1.499877}
            }
            timing {
                {
                    pin Y related_pin A timing_sense negative_unate
                    index_1 {0.01 0.1 0.5}
                    index_2 {0.0005 0.01 0.05 0.2}
                    cell_rise {
                        {0.01850266 0.027094 0.05920214 0.1748093}
                        {0.02743466 0.03938356 0.07683714 0.2021143}
                        {0.06458273 0.08260114 0.1297178 0.2724756}
                    }
                    cell_fall {
                        {0.01951696 0.027703 0.0591211 0.1733402}
                        {0.02485021 0.03555442 0.0709816 0.1924532}
                        {0.04664126 0.0618976 0.1045721 0.2391542}
                    }
                    rise_transition {
                        {0.01025466 0.021083 0.06464307 0.2255941}
                        {0.01435616 0.02686328 0.07309607 0.2388821}
                        {0.03131019 0.04685207 0.09791639 0.2724428}
                    }
                    fall_transition {
                        {0.009386057 0.019804 0.06163607 0.2161071}
                        {0.01306456 0.02516128 0.06966607 0.2289721}
                        {0.02813859 0.04327007 0.09260639 0.2606528}
                    }
                }
            }
            power {
                {
                    pin Y related_pin A
                    index_1 {0.01 0.5}
                    index_2 {0.001 0.01 0.1}
                    rise_power {
                        {0.0631112 0.077603 0.222521}
                        {0.0778602 0.092352 0.23727}
                    }
                    fall_power {
                        {-0.0244367 -0.038906 -0.183599}
                        {-0.0111577 -0.025627 -0.17032}
                    }
                }
            }
        }
        {
            name               sky130_fd_sc_hd__xnor2_1
            area               8.7584
            leakage {
                {when !A&B  value 0.0025566}
                {when !A&!B value 0.0004804}
                {when A&B   value 0.0029874}
                {when A&!B  value 0.0022371}
            }
            cell_leakage_power 0.002065353
            pins {
                A {direction input capacitance 0.004508 rise_capacitance 0.004677 fall_capacitance 0.004339}
                B {direction input capacitance 0.004562 rise_capacitance 0.004653 fall_capacitance 0.004471}
                Y {direction output function "(!(A^B))" max_capacitance 0.03 max_transition 1.489298}
            }
            timing {
                {
                    pin Y related_pin A timing_sense negative_unate
                    when "!B" sdf_cond "B == 1'b0"
                    index_1 {0.01 0.05 0.2 0.8}
                    index_2 {0.0005 0.005 0.03}
                    cell_rise {
                        {0.04668132 0.07788132 0.2462312}
                        {0.0535305 0.08652342 0.258674}
                        {0.0776055 0.1138418 0.2928679}
                        {0.1709055 0.2136287 0.4064058}
                    }
                    cell_fall {
                        {0.04048482 0.05985432 0.1624792}
                        {0.045806 0.06696842 0.173394}
                        {0.064151 0.08855683 0.2018579}
                        {0.134531 0.1654237 0.2924758}
                    }
                    rise_transition {
                        {0.03710821 0.08541521 0.3504651}
                        {0.044865 0.09436728 0.361951}
                        {0.07288 0.1245446 0.3967119}
                        {0.18294 0.2389291 0.5202639}
                    }
                    fall_transition {
                        {0.02365271 0.05255121 0.2097761}
                        {0.0298135 0.05990728 0.219666}
                        {0.0518435 0.08409956 0.2484419}
                        {0.1379635 0.1745441 0.3480539}
                    }
                }
                {
                    pin Y related_pin A timing_sense positive_unate
                    when "B" sdf_cond "B == 1'b1"
                    index_1 {0.01 0.05 0.2 0.8}
                    index_2 {0.0005 0.005 0.03}
                    cell_rise {
                        {0.04968132 0.08088132 0.2492312}
                        {0.0565305 0.08952342 0.261674}
                        {0.0806055 0.1168418 0.2958679}
                        {0.1739055 0.2166287 0.4094058}
                    }
                    cell_fall {
                        {0.04348482 0.06285432 0.1654792}
                        {0.048806 0.06996842 0.176394}
                        {0.067151 0.09155683 0.2048579}
                        {0.137531 0.1684237 0.2954758}
                    }
                    rise_transition {
                        {0.04010821 0.08841521 0.3534651}
                        {0.047865 0.09736728 0.364951}
                        {0.07588 0.1275446 0.3997119}
                        {0.18594 0.2419291 0.5232639}
                    }
                    fall_transition {
                        {0.02665271 0.05555121 0.2127761}
                        {0.0328135 0.06290728 0.222666}
                        {0.0548435 0.08709956 0.2514419}
                        {0.1409635 0.1775441 0.3510539}
                    }
                }
                {
                    pin Y related_pin B timing_sense negative_unate
                    when "!A" sdf_cond "A == 1'b0"
                    index_1 {0.01 0.05 0.2 0.8}
                    index_2 {0.0005 0.005 0.03}
                    cell_rise {
                        {0.05268132 0.08388132 0.2522312}
                        {0.0595305 0.09252342 0.264674}
                        {0.0836055 0.1198418 0.2988679}
                        {0.1769055 0.2196287 0.4124058}
                    }
                    cell_fall {
                        {0.04648482 0.06585432 0.1684792}
                        {0.051806 0.07296842 0.179394}
                        {0.070151 0.09455683 0.2078579}
                        {0.140531 0.1714237 0.2984758}
                    }
                    rise_transition {
                        {0.04310821 0.09141521 0.3564651}
                        {0.050865 0.1003673 0.367951}
                        {0.07888 0.1305446 0.4027119}
                        {0.18894 0.2449291 0.5262639}
                    }
                    fall_transition {
                        {0.02965271 0.05855121 0.2157761}
                        {0.0358135 0.06590728 0.225666}
                        {0.0578435 0.09009956 0.2544419}
                        {0.1439635 0.1805441 0.3540539}
                    }
                }
                {
                    pin Y related_pin B timing_sense positive_unate
                    when "A" sdf_cond "A == 1'b1"
                    index_1 {0.01 0.05 0.2 0.8}
                    index_2 {0.0005 0.005 0.03}
                    cell_rise {
                        {0.05568132 0.08688132 0.2552312}
                        {0.0625305 0.09552342 0.267674}
                        {0.0866055 0.1228418 0.3018679}
                        {0.1799055 0.2226287 0.4154058}
                    }
                    cell_fall {
                        {0.04948482 0.06885432 0.1714792}
                        {0.054806 0.07596842 0.182394}
                        {0.073151 0.09755683 0.2108579}
                        {0.143531 0.1744237 0.3014758}
                    }
                    rise_transition {
                        {0.04610821 0.09441521 0.3594651}
                        {0.053865 0.1033673 0.370951}
                        {0.08188 0.1335446 0.4057119}
                        {0.19194 0.2479291 0.5292639}
                    }
                    fall_transition {
                        {0.03265271 0.06155121 0.2187761}
                        {0.0388135 0.06890728 0.228666}
                        {0.0608435 0.09309956 0.2574419}
                        {0.1469635 0.1835441 0.3570539}
                    }
                }
            }
            power {
                {
                    pin Y related_pin A
                    index_1 {0.01 0.2 0.8}
                    index_2 {0.0005 0.005 0.03}
                    rise_power {
                        {0.00991715 0.0104225 0.01323}
                        {0.01107615 0.0115815 0.014389}
                        {0.01473615 0.0152415 0.018049}
                    }
                    fall_power {
                        {0.0088024 0.009256 0.011776}
                        {0.0097904 0.010244 0.012764}
                        {0.0129104 0.013364 0.015884}
                    }
                }
                {
                    pin Y related_pin B
                    index_1 {0.01 0.2 0.8}
                    index_2 {0.0005 0.005 0.03}
                    rise_power {
                        {0.01081715 0.0113225 0.01413}
                        {0.01197615 0.0124815 0.015289}
                        {0.01563615 0.0161415 0.018949}
                    }
                    fall_power {
                        {0.0097024 0.010156 0.012676}
                        {0.0106904 0.011144 0.013664}
                        {0.0138104 0.014264 0.016784}
                    }
                }
            }
        }
    }
}
