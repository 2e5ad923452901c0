set mode [lindex $argv 0]

if {$mode eq "pins"} {
    # blackboxes in the kit's SPICE pin order
    set spice [lindex $argv 1]
    set stubs build/logic/sg13g2_stdcell_pins.v
    set outputs {X Y Q Q_N Z GCLK L_HI L_LO SH}

    set in [open $spice]
    set out [open $stubs w]
    while {[gets $in line] >= 0} {
        if {![regexp -nocase {^\.subckt\s+(sg13g2_\w+)\s+(.*)$} $line -> cell pins]} {
            continue
        }
        puts $out "(* blackbox *)"
        puts $out "module $cell ([join $pins {, }]);"
        foreach pin $pins {
            if {$pin in {VDD VSS}} {
                puts $out "  inout $pin;"
            } elseif {$pin in $outputs} {
                puts $out "  output $pin;"
            } else {
                puts $out "  input $pin;"
            }
        }
        puts $out "endmodule\n"
    }
    close $in
    close $out
    yosys read_verilog -lib $stubs
} elseif {$mode eq "power"} {
    # VDD and VSS of every instance tied to 1 and 0
    set top [lindex $argv 1]
    yosys cd $top
    set cells [yosys tee -q -s result.string select -list t:sg13g2_*]
    foreach cell [split [string trim $cells] "\n"] {
        set name [lindex [split $cell /] end]
        yosys connect -port $name VDD 1'b1
        yosys connect -port $name VSS 1'b0
    }
    yosys cd ..
} else {
    error "stdcell_spice.tcl: mode pins or power"
}
