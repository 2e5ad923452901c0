# Writes the table of results from the last whole signoff run into the
# README (worst of each row) or into an .rst file (each row at each corner):
# tclsh doc/results.tcl [build/signoff/liarra] [README.md | doc/datasheet.rst]
set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/liarra"}]
set readme [expr {[llength $argv] > 1 ? [lindex $argv 1] : "README.md"}]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a line of values.csv, whose quoted fields may hold commas
proc csv_fields {line} {
    set fields {}
    foreach {-> quoted plain} [regexp -all -inline {(?:^|,)(?:"([^"]*)"|([^,]*))} $line] {
        lappend fields [expr {$quoted ne "" ? $quoted : $plain}]
    }
    return $fields
}

# row names in the order of the limits file, which is the table's order
set names {}
foreach {-> name} [regexp -all -inline {\[\[spec\]\]\s*\nname\s*=\s*"([^"]+)"} [slurp signoff/liarra.limits.toml]] {
    lappend names $name
}

# the netlist each value came from, and each row's values by place; the
# samples of one row and corner count as one place
set sources [dict create]
set places [dict create]
foreach line [lrange [split [string trim [slurp $run/spec/values.csv]] "\n"] 1 end] {
    lassign [csv_fields $line] row where value unit netlist
    dict set sources $row [dict get {schematic schematic extracted "extracted layout" model model configured RTL} $netlist]
    regsub { sample [0-9]+$} $where "" where
    dict lappend places $row $where $value
}

# signoff names the netlists that a testbench simulated, so the rows whose
# figure comes from the model, the logic's RTL or the routed logic say so
foreach {row source} {
    dose_ea model
    model_agreement "model and schematic"
    logic_bench "RTL with the model"
    logic_reset RTL
    flow_route "routed logic"
    flow_setup "routed logic"
    flow_hold "routed logic"
} {
    if {[dict exists $sources $row]} {
        dict set sources $row $source
    }
}

set rows {}
foreach line [split [slurp $run/spec/table.md] "\n"] {
    if {[regexp {^\|\s*(Row|---)} $line] || ![string match |* $line]} {
        continue
    }
    lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
}
if {[llength $rows] != [llength $names]} {
    error "the table has [llength $rows] rows and the limits file [llength $names]"
}

set report [slurp $run/report.json]
regexp {"verdict":\s*"([A-Z]+)"} $report -> verdict
regexp {"version":\s*"([^"]+)"} $report -> version
set when [clock format [file mtime $run/report.json] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set commit [string trim [exec git rev-parse --short HEAD]]

set heading "Figures of the signoff run of $when on commit $commit (signoff $version, verdict $verdict), written by doc/results.tcl."
if {[file extension $readme] eq ".rst"} {
    set table "\n$heading\n\n.. list-table::\n   :header-rows: 1\n\n"
    foreach cell {Row Limit Value Unit Where Source} {
        append table "   [expr {$cell eq "Row" ? "*" : " "}] - $cell\n"
    }
    foreach name $names row $rows {
        lassign $row about limit worst unit where least greatest status
        set source [expr {[dict exists $sources $name] ? [dict get $sources $name] : "none"}]
        if {![dict exists $places $name]} {
            append table "   * - $name\n     - $limit\n     - not measured\n     - $unit\n     - \n     - none\n"
            continue
        }
        set values [dict get $places $name]
        foreach place [lsort -unique [dict keys $values]] {
            set found {}
            foreach {key value} $values {
                if {$key eq $place} {
                    lappend found [format %.5g $value]
                }
            }
            set shown [lindex $found 0]
            if {[llength $found] > 1} {
                set shown "[llength $found] samples, [::tcl::mathfunc::min {*}$found] to [::tcl::mathfunc::max {*}$found]"
            }
            append table "   * - $name\n     - $limit\n     - $shown\n     - $unit\n     - $place\n     - $source\n"
        }
    }
    append table "\n"
    set begin ".. results: begin"
    set end ".. results: end"
} else {
    set table "$heading\n\n"
    append table "| Row | Limit | Worst | Unit | Where | Source | Status |\n|---|---|---|---|---|---|---|\n"
    foreach name $names row $rows {
        lassign $row about limit worst unit where least greatest status
        set source [expr {[dict exists $sources $name] ? [dict get $sources $name] : "none"}]
        append table "| $name | $limit | $worst | $unit | $where | $source | $status |\n"
    }
    set begin "<!-- results: begin -->"
    set end "<!-- results: end -->"
}

set text [slurp $readme]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "$readme has no results markers"
}
set channel [open $readme w]
puts -nonewline $channel "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table[string range $text $last end]"
close $channel
