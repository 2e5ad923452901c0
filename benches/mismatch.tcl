set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liarra.tcl]
source [file join $root tcl chain.tcl]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# subcircuits of the netlist, each a list of its instance lines
proc subcircuits {file} {
    set channel [open $file r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set cells [dict create]
    set name {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set name [string tolower $name]
            dict set cells $name {}
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set name {}
        } elseif {$name ne "" && [regexp -nocase {^\s*x} $line]} {
            dict lappend cells $name [string trim $line]
        }
    }
    return $cells
}

proc device {line} {
    if {![regexp -nocase {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$} \
            $line -> name drain gate source bulk model parameters]} {
        return {}
    }
    dict merge [dict create name [string tolower $name] drain [string tolower $drain] \
        gate [string tolower $gate] model [string tolower $model] line $line] [size_um $parameters $line]
}

# width and length of an instance line's parameters, in um
proc size_um {parameters line} {
    if {![regexp -nocase {(?:^|\s)w\s*=\s*(\S+)} $parameters -> width] ||
        ![regexp -nocase {(?:^|\s)l\s*=\s*(\S+)} $parameters -> length]} {
        error "a device without w or l: $line"
    }
    dict create width [expr {[::liarra::spice_number $width] * 1e6}] \
        length [expr {[::liarra::spice_number $length] * 1e6}]
}

proc resistor {line} {
    if {![regexp -nocase {^(\S+)\s+\S+\s+\S+\s+\S+\s+rhigh\s+(.*)$} $line -> name parameters]} {
        return {}
    }
    dict merge [dict create name [string tolower $name] model rhigh gate {} line $line] \
        [size_um $parameters $line]
}

# every device below an instance, with its path for @ vectors
proc devices_below {cells cell path} {
    set found {}
    foreach line [dict get $cells $cell] {
        set fields [device $line]
        if {$fields eq ""} {
            set fields [resistor $line]
        }
        if {$fields ne ""} {
            lappend found [dict merge $fields [dict create path "$path.[dict get $fields name]" cell $cell]]
            continue
        }
        set words [lsearch -all -inline -not -regexp [regexp -inline -all {\S+} $line] {=}]
        set child [string tolower [lindex $words end]]
        if {[dict exists $cells $child]} {
            lappend found {*}[devices_below $cells $child "$path.[string tolower [lindex $words 0]]"]
        }
    }
    return $found
}

# device groups of the table; the core's devices go by their gate net,
# because an extracted core renames its devices
proc mismatch_group {name cell gate} {
    if {$cell eq "liarra_cco"} {
        return cco
    }
    if {$cell eq "liarra_ladder"} {
        switch -regexp -- $name {
            {^xr} { return rhigh }
            {^xm(ts|pt|po)$} { return tail }
            default { return ladder }
        }
    }
    switch -regexp -- $gate {
        {(^|_)(vg[12]|vcas)$} { return sensor }
        {(^|_)(id[12]|vdd)$} { return loop }
        {(^|_)itail$} { return tail }
        {(^|_)od$} { return output }
        default { error "no group for $name in $cell, gate $gate" }
    }
}

set cells [subcircuits $env(SIGNOFF_NETLIST)]
set devices [concat [devices_below $cells liarra_ladder xladder] [devices_below $cells liarra_core xcore]]

# the ring's input mirror, copied from its cell with the starving devices'
# drains held at half the supply, because a ring at rest carries no rate
set stub ""
set ring {}
foreach line [dict get $cells liarra_cco] {
    set fields [device $line]
    if {$fields eq "" || [dict get $fields gate] ni {iin vbp}} {
        continue
    }
    set drain [dict get $fields drain]
    set name [dict get $fields name]
    if {[regexp {^[np]s\d+$} $drain]} {
        append stub "vprobe_$name mid $drain 0\n"
        lappend ring "1 / abs(vprobe_$name#branch)"
    } elseif {$drain ni {iin vbp}} {
        continue
    }
    set words [regexp -inline -all {\S+} $line]
    set nodes [string map -nocase {iin iout vbp cco_vbp vdd vdd vss 0} [lrange $words 1 4]]
    append stub "[lindex $words 0] $nodes [lrange $words 5 end]\n"
    lappend devices [dict merge $fields [dict create path $name cell liarra_cco]]
}
if {[llength $ring] < 2} {
    error "no starving devices found in liarra_cco"
}
set rate "0 - ln([join $ring { + }])"

set probes ""
set perturbations ""
# a resistor's m scales its conductance as mult scales a transistor's current
foreach entry $devices {
    if {[dict get $entry model] eq "rhigh"} {
        set vector "@n.[dict get $entry path].nr1"
        set factor m
    } else {
        set vector "@n.[dict get $entry path].n[dict get $entry model]"
        set factor mult
        append probes "echo \"device [dict get $entry path] \$&$vector\[gm\] \$&$vector\[ids\]\"\n"
    }
    append perturbations [string map [list @vector $vector @path [dict get $entry path] @rate $rate @factor $factor] {
let base = @vector[@factor]
let raised = base * 1.01
set base_mult = $&base
alter @vector[@factor] = $&raised
op
let rate = @rate
echo "perturbed @path $&rate"
alter @vector[@factor] = $base_mult
}]
}

set deck [string map [list @header [::liarra::chain::header $env(SIGNOFF_TEMP) $vdd] @netlist $env(SIGNOFF_NETLIST) \
    @root $root @stub $stub @rate $rate @probes $probes @perturbations $perturbations] {* liarra rate sensitivity to each device's current factor
@header
.include @netlist
.include @root/spice/liarra_core.spice
.include @root/benches/drive.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=3 fine=6
xladder iref coarse1 coarse0 fine3 fine2 fine1 fine0 vg1 vg2 vcas itail vdd 0 liarra_ladder
xcore vg1 vg2 vcas itail iout vdd 0 liarra_core
vmid mid 0 {vdd / 2}
@stub
.control
set num_threads=1
op
@probes
let rate = @rate
echo "perturbed none $&rate"
@perturbations
.endc
.end
}]
set output [::liarra::chain::run mismatch $deck]

# sensitivity, gm/Id and share of each device that carries current
set base {}
set figures [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^perturbed (\S+) (\S+)$} $line -> path rate]} {
        dict set figures $path rate $rate
    } elseif {[regexp {^device (\S+) (\S+) (\S+)$} $line -> path gm current]} {
        dict set figures $path gm $gm
        dict set figures $path current $current
    }
}
if {![dict exists $figures none rate]} {
    error "the unperturbed run printed no rate"
}
set base [dict get $figures none rate]

set library_folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set groups [dict create]
puts [format "%-28s %-13s %9s %8s %8s %8s %7s" device model area_um2 svt_mv gm_id sens share_pct]
set resistor_constants [::liarra::resistor_mismatch_constants [file join $library_folder resistors_mod_mismatch.lib] rhigh]
foreach entry $devices {
    set path [dict get $entry path]
    set model [dict get $entry model]
    set keys [expr {$model eq "rhigh" ? {rate} : {rate gm current}}]
    foreach key $keys {
        if {![dict exists $figures $path $key]} {
            error "no $key printed for $path"
        }
    }
    set sensitivity [expr {([dict get $figures $path rate] - $base) / log(1.01)}]
    if {abs($sensitivity) < 0.02} {
        continue
    }
    set area [expr {[dict get $entry width] * [dict get $entry length]}]
    if {$model eq "rhigh"} {
        set sigma [::liarra::resistor_sigma [dict get $entry width] [dict get $entry length] $resistor_constants]
        set share [expr {100.0 * abs($sensitivity) * $sigma}]
        puts [format "%-28s %-13s %9.1f %8s %8s %+8.3f %7.2f" $path $model $area - - $sensitivity $share]
    } else {
        set library [file join $library_folder [expr {[string match *_hv_* $model] ? "sg13g2_moshv_mismatch.lib" : "sg13g2_moslv_mismatch.lib"}]]
        set constants [::liarra::mismatch_constants $library $model]
        set gm_over_id [expr {[dict get $figures $path gm] / [dict get $figures $path current]}]
        set share [::liarra::mismatch_share $sensitivity $gm_over_id [dict get $entry width] [dict get $entry length] $constants]
        puts [format "%-28s %-13s %9.1f %8.3f %8.1f %+8.3f %7.2f" $path $model $area \
            [expr {1e3 * [dict get $constants threshold] / sqrt($area)}] [expr {abs($gm_over_id)}] $sensitivity $share]
    }
    dict lappend groups [mismatch_group [dict get $entry name] [dict get $entry cell] [dict get $entry gate]] $share
}

set shares {}
dict for {group values} $groups {
    set total [::liarra::quadrature $values]
    lappend shares $total
    puts [format "%s_pct = %.3f" $group $total]
}
puts "source: estimate from each device's sensitivity"
puts [format "sigma_pct = %.3f" [::liarra::quadrature $shares]]
