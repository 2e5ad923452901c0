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

# rows of the locked limits, then the project's own rows, with their figures
# and the words that the table shows for them
set names {}
set figures [dict create]
set abouts [dict create]
foreach file {signoff/liarra.limits.toml signoff/liarra.toml} {
    foreach part [lrange [split [string map {"[[spec]]" \x01} [slurp $file]] \x01] 1 end] {
        set part [lindex [split [string map {"\n\[" \x02} $part] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $part -> name]
            || ![regexp -line {^figure\s*=\s*"([^"]+)"} $part -> figure]
            || ![regexp -line {^about\s*=\s*"([^"]+)"} $part -> about]} {
            error "a row of $file has no name, figure or about"
        }
        lappend names $name
        dict set figures $name $figure
        dict set abouts $about $name
    }
}

# each row's values by place; the samples of one row and corner count as one place
set places [dict create]
foreach line [lrange [split [string trim [slurp $run/spec/values.csv]] "\n"] 1 end] {
    lassign [csv_fields $line] row where value unit netlist
    regsub { sample [0-9]+$} $where "" where
    dict lappend places $row $where $value
}

# the configuration's testbenches with their cells, and the drawn cells
proc toml_tables {text kind} {
    set tables {}
    foreach part [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        set part [lindex [split [string map {"\n\[" \x02} $part] \x02] 0]
        set table [dict create]
        foreach {-> key value} [regexp -all -inline -line {^(\w+)\s*=\s*(.*?)\s*$} $part] {
            dict set table $key [string map {\" "" , " " \[ "" \] ""} $value]
        }
        lappend tables $table
    }
    return $tables
}
set configuration [slurp signoff/liarra.toml]
set drawn {}
foreach cell [toml_tables $configuration cell] {
    if {[dict exists $cell extracted] || [dict exists $cell layout]} {
        lappend drawn [dict get $cell name]
    }
}
regexp -line {^cells\s*=\s*\[(.*)\]} $configuration -> library_cells
set library_cells [string map {\" "" , " "} $library_cells]
set bench_cells [dict create]
foreach bench [toml_tables $configuration bench] {
    if {[dict exists $bench cell]} {
        dict set bench_cells [dict get $bench name] [dict get $bench cell]
    } elseif {[dict exists $bench deck]} {
        # a deck simulates the library cells that it instantiates and the
        # leaf netlists that it includes itself
        set deck [slurp [dict get $bench deck]]
        foreach {-> level} [regexp -all -inline {\$ROOT/(spice/\w+\.spice)} $deck] {
            append deck [slurp $level]
        }
        set cells {}
        foreach cell $library_cells {
            if {[regexp "\\m$cell\\M" $deck]} {
                lappend cells $cell
            }
        }
        foreach {-> leaf} [regexp -all -inline {build/netlist/(\w+)\.spice} $deck] {
            if {$leaf ni $cells} {
                lappend cells $leaf
            }
        }
        dict set bench_cells [dict get $bench name] $cells
    } else {
        dict set bench_cells [dict get $bench name] {}
    }
}

# A row's source is what its testbench says it measured (a model, an
# estimate, the RTL) and the netlists of the cells that it simulated.
proc row_source {run figure} {
    global bench_cells drawn
    lassign [split $figure .] bench name
    set said ""
    foreach log [lsort [glob -nocomplain $run/spec/$bench/*/command.log $run/spec/$bench/*/run.log]] {
        set text [slurp $log]
        if {[regexp -line "^source of $name: (.*)\$" $text -> said] || [regexp -line {^source: (.*)$} $text -> said]} {
            break
        }
    }
    set schematic {}
    set extracted {}
    if {[dict exists $bench_cells $bench]} {
        foreach cell [dict get $bench_cells $bench] {
            if {$cell in $drawn} {
                lappend extracted $cell
            } else {
                lappend schematic $cell
            }
        }
    }
    set parts {}
    if {[llength $schematic]} {
        lappend parts "schematic [join $schematic {, }]"
    }
    if {[llength $extracted]} {
        lappend parts "extracted [join $extracted {, }]"
    }
    set netlists [join $parts " with "]
    if {$said ne "" && $netlists ne ""} {
        return "$said ($netlists)"
    }
    if {$said eq "" && $netlists eq ""} {
        error "no source for $figure: its testbench said none and simulated no cell"
    }
    return "$said$netlists"
}
set sources [dict create]
foreach name $names {
    if {[dict exists $places $name]} {
        dict set sources $name [row_source $run [dict get $figures $name]]
    }
}

set rows [dict create]
foreach line [split [slurp $run/spec/table.md] "\n"] {
    if {[regexp {^\|\s*(Row|---)} $line] || ![string match |* $line]} {
        continue
    }
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {![dict exists $abouts [lindex $cells 0]]} {
        error "the table's row '[lindex $cells 0]' is in neither configuration"
    }
    dict set rows [dict get $abouts [lindex $cells 0]] $cells
}
foreach name $names {
    if {![dict exists $rows $name]} {
        error "the table has no row $name"
    }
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
    foreach name $names {
        lassign [dict get $rows $name] about limit worst unit where least greatest status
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
    foreach name $names {
        lassign [dict get $rows $name] about limit worst unit where least greatest status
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
