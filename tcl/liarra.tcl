set dir [file dirname [file normalize [info script]]]
foreach part {worst arrhenius trim waves figures mismatch idd leakage activity settling noise flow dose model} {
    source [file join $dir $part.tcl]
}
unset dir part
