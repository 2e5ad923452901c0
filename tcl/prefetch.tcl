# one chain rate deck into the memo: tclsh tcl/prefetch.tcl TEMP VDD CODE COARSE
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]

lassign $argv temp vdd code coarse
puts "[format %.6g [::liarra::chain::frequency $temp $vdd $code $coarse]] Hz at $temp C, $vdd V, code $code, coarse $coarse"
