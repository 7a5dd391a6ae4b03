# ------------------------------------------------------------------
# read_liberty.sta.tcl  OpenSTA read check of one Liberty file
# ------------------------------------------------------------------
# @LIBERTY@ is replaced by the Liberty path as a Tcl word.

read_liberty @LIBERTY@

# cells and pins
foreach cell [get_lib_cells */*] {
    set cellName [get_name $cell]
    puts "cell $cellName"
    foreach pin [get_lib_pins -of_objects $cell] {
        puts "pin $cellName/[get_name $pin] [get_property $pin direction]"
    }
    report_lib_cell $cellName
}
