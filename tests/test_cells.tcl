source [file join $root tcl cells.tcl]

# Two slots a step over four steps. The inverter leaks 40 pA with A low and
# 60 pA with A high, its input then drawing 20 pA; the nand2 leaks 30, 50,
# 70 and 45 pA for AB = 00, 01, 11 and 10, its inputs drawing 10 and 15 pA
# when high. The tie cell leaks 50 pA.
set table [::liarra::cell_table [file join $cases cells_known.txt] 1.2 5e-15]
check "cell types" {lsort [dict keys $table]} {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_tiehi}
check "inputs in pin order" {dict get $table sg13g2_nand2_1 inputs} {A B}
check "output pin" {dict get $table sg13g2_inv_1 output} Y
check_near "inverter leakage with its gate current" {dict get $table sg13g2_inv_1 leak_a} 60e-12 1e-16
check_near "nand2 leakage over its four states" {dict get $table sg13g2_nand2_1 leak_a} 61.25e-12 1e-16
check_near "inverter input capacitance" {dict get $table sg13g2_inv_1 cap_f A} [expr {3.1e-15 / 1.2}] 1e-20
check_near "nand2 input B capacitance" {dict get $table sg13g2_nand2_1 cap_f B} [expr {3.1e-15 / 1.2}] 1e-20

# internal charges with the load and the leakage taken out
check_near "inverter rise, mean of two" {::liarra::cell_arc $table sg13g2_inv_1 A rise 1} -0.7e-15 1e-20
check_near "inverter fall charging the load" {::liarra::cell_arc $table sg13g2_inv_1 A fall 1} 2.0e-15 1e-20
check_near "nand2 rise with the output held" {::liarra::cell_arc $table sg13g2_nand2_1 B rise 0} -1.4e-15 1e-20
check_near "nand2 fall raising the output" {::liarra::cell_arc $table sg13g2_nand2_1 B fall 1} 5.0e-15 1e-20
check_near "nand2 fall with the output held" {::liarra::cell_arc $table sg13g2_nand2_1 A fall 0} 2.3e-15 1e-20
check "nand2 arc counts" {dict get $table sg13g2_nand2_1 arc_counts} {{A fall 0} 1 {A rise 1} 2 {B fall 1} 1 {B rise 0} 2}
check "tie cell has no arcs" {dict size [dict get $table sg13g2_tiehi arcs]} 0
check_near "tie cell leakage" {dict get $table sg13g2_tiehi leak_a} 50e-12 1e-16

check_error "arc that never occurred" {::liarra::cell_arc $table sg13g2_nand2_1 A fall 1} "*sg13g2_nand2_1*A fall 1*"
check_error "cell type not characterized" {::liarra::cell_arc $table sg13g2_nor2_1 A rise 1} "*no cell type sg13g2_nor2_1*"

# malformed files
check_error "missing cell file" {::liarra::cell_table [file join $cases no_such_cells.txt] 1.2 5e-15} "*no such file*"
check_error "cell file cut inside a step" {::liarra::cell_table [file join $cases cells_cut.txt] 1.2 5e-15} "*not whole steps*"
check_error "cell charge read as nan" {::liarra::cell_table [file join $cases cells_garbled.txt] 1.2 5e-15} "*not a number*"
check_error "two sources in one slot" {::liarra::cell_table [file join $cases cells_two_edges.txt] 1.2 5e-15} "*s0 and s1 switched together in slot 2*"
check_error "cell without its supply" {::liarra::cell_table [file join $cases cells_no_supply.txt] 1.2 5e-15} "*sg13g2_nand2_1 has no supply*"
check_error "cell without an input column" {::liarra::cell_table [file join $cases cells_no_pin.txt] 1.2 5e-15} "*sg13g2_nand2_1 changed in slot 3*"
check_error "garbled supply voltage" {::liarra::cell_table [file join $cases cells_known.txt] 1.2V 5e-15} "*vdd*not a positive number*"
check_error "supply unlike the file's" {::liarra::cell_table [file join $cases cells_known.txt] 1.32 5e-15} "*neither rail of 1.32 V*"

# fillers and decaps: leakage alone, a decap's 20 pA and a filler's nothing
set fill_table [::liarra::cell_table [file join $cases cells_fill.txt] 1.2 5e-15]
check "filler has no pins" {list [dict get $fill_table sg13g2_fill_1 inputs] [dict get $fill_table sg13g2_fill_1 output]} {{} {}}
check_near "filler leaks nothing" {dict get $fill_table sg13g2_fill_1 leak_a} 0 1e-18
check_near "decap leakage" {dict get $fill_table sg13g2_decap_4 leak_a} 20e-12 1e-16
check_near "inverter unchanged beside them" {dict get $fill_table sg13g2_inv_1 leak_a} 60e-12 1e-16
check_error "cell with inputs and no output" {::liarra::cell_table [file join $cases cells_no_output.txt] 1.2 5e-15} \
    "*sg13g2_inv_1 has no output column*"
