# sizes: finger width (um), length (um), fingers
array set size {
    MS  {6 0.9 4}
    MC  {7.8 1 2}
    M1  {4 1 13}
    M4  {4 1 6}
    M2  {10 1 400}
    M3  {10 1 36}
    M2C {10 4 15}
    M3C {0.5 4 1}
    MT  {10 20 2}
    MP1 {4 10 2}
    MP2 {4 10 18}
}

# devices: size, gate, drain, source
array set device {
    MS1 {MS VG1 S1 VDD}          MS2 {MS VG2 S2 VDD}
    MC1 {MC VCAS ID1 S1}         MC2 {MC VCAS ID2 S2}
    M1A {M1 ID1 ID1 m1_1}        M4A {M4 ID2 ID2 m4_1}
    M1B {M1 ID1 m1_1 m1_2}       M4B {M4 ID2 m4_1 m4_2}
    M1C {M1 ID1 m1_2 m1_3}       M4C {M4 ID2 m4_2 m4_3}
    M1D {M1 ID1 m1_3 VSS}        M4D {M4 ID2 m4_3 VSS}
    M2  {M2 ID1 C X}             M3  {M3 ID2 M3D X}
    M2C {M2C VDD VDD C}          M3C {M3C VDD OD M3D}
    MT1 {MT ITAIL ITAIL VSS}     MT2 {MT ITAIL X VSS}
    MP1 {MP1 OD OD VDD}          MP2 {MP2 OD IOUT VDD}
}

# diffusion, gate, contact, tap, tap contact, well, tap width, off net
array set kind {
    nmos   {hvndiff hvnfet hvndc hvpsd hvpsc {} 0.6 VSS}
    pmos   {hvpdiff hvpfet hvpdc hvnsd hvnsc nwell 1.0 VDD}
    lvpmos {pdiff pfet pdc nsd nsc nwell 1.0 VDD}
}

# trunks, left to right, the ports first
set ports {VG1 VG2 VCAS ITAIL IOUT VDD VSS}
set nets [concat $ports {ID1 ID2 S1 S2 X C M3D OD m1_1 m1_2 m1_3 m4_1 m4_2 m4_3}]
set pitch 0.9
set trunk_pitch 0.9
set gap 0.42
set left [expr {[llength $nets] * $trunk_pitch + 2.0}]

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc trunk_x {net} {
    expr {1.0 + [lsearch -exact $::nets $net] * $::trunk_pitch}
}

proc finger_size {name} {
    lassign $::size([lindex $::device($name) 0]) w l
    list $w $l
}

# patterns

# a and b alternating as a b b a, common-centroid for an even count each
proc centroid {a b count} {
    set list {}
    for {set index 0} {$index < 2 * $count} {incr index} {
        lappend list [lindex [list $a $b $b $a] [expr {$index % 4}]]
    }
    return $list
}

# a and b in finger pairs as a a b b b b a a, so that the run ends on their
# shared source; common-centroid for four fingers each
proc paired {a b count} {
    if {$count % 2} {error "$a and $b: pairs of fingers need an even count"}
    concat {*}[lmap name [centroid $a $b [expr {$count / 2}]] {list $name $name}]
}

# a and b as islands a b b a, each with half the fingers
proc apart {a b count} {
    if {$count % 2} {error "$a and $b: two islands each need an even count"}
    join [lmap name [centroid $a $b 2] {lrepeat [expr {$count / 2}] $name}] " | "
}

# cut points that split count items into parts, mirror-symmetric
proc cuts {count parts} {
    set half {}
    for {set k 0} {$k < ($parts + 1) / 2} {incr k} {
        lappend half [expr {int(floor(($k + 0.5) * $count / double($parts) + 0.5))}]
    }
    set list $half
    for {set k [expr {$parts / 2 - 1}]} {$k >= 0} {incr k -1} {
        lappend list [expr {$count - [lindex $half $k]}]
    }
    return $list
}

# count_b tokens b spread evenly among count_a tokens a
proc spread {a count_a b count_b} {
    set list {}
    set done 0
    foreach cut [cuts $count_a $count_b] {
        for {} {$done < $cut} {incr done} {lappend list $a}
        lappend list $b
    }
    for {} {$done < $count_a} {incr done} {lappend list $a}
    return $list
}

# count split into parts of near-equal size, mirror-symmetric
proc shares {count parts} {
    set bounds {}
    for {set r 0} {$r <= $parts} {incr r} {
        set cut [expr {int(floor(min($r, $parts - $r) * $count / double($parts) + 0.5))}]
        lappend bounds [expr {2 * $r <= $parts ? $cut : $count - $cut}]
    }
    lmap low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {expr {$high - $low}}
}

# rows of fingers with b spread among a in each row
proc interleave {a count_a b count_b rows} {
    lmap share_a [shares $count_a $rows] share_b [shares $count_b $rows] {
        concat {*}[spread $a $share_a $b $share_b]
    }
}

# device rows

# fingers to islands of shared diffusion, each finger as {name left right};
# a bar starts a new island
proc plan {fingers off} {
    set islands {}
    set island {}
    set edge ""
    foreach name $fingers next [lrange $fingers 1 end] {
        if {$name eq "|"} {
            set edge ""
            continue
        }
        lassign $::device($name) - - drain source
        if {$edge eq $drain} {
            set pair [list $drain $source]
        } elseif {$edge eq $source} {
            set pair [list $source $drain]
        } else {
            if {$island ne ""} {lappend islands $island}
            set island {}
            set pair [list $source $drain]
            if {$next ni {"" |}} {
                set shared [lrange $::device($next) 2 3]
                if {$source in $shared && $drain ni $shared} {set pair [list $drain $source]}
            }
        }
        lappend island [list $name {*}$pair]
        set edge [lindex $pair 1]
    }
    lappend islands $island
    lmap island $islands {
        list [dummy [lindex $island 0 1] $off [lindex $island 0 0]] {*}$island \
            [dummy [lindex $island end 2] $off [lindex $island end 0]]
    }
}

# end gate of an island, sized as its neighbour. An island that ends on a
# signal net gets a dummy with both sides on that net, so it has no V_DS and
# adds no leakage path to a rail
proc dummy {net off neighbour} {
    set gate [expr {$net in {VDD VSS} ? $net : $off}]
    list dummy:$gate:$neighbour $net $net
}

proc island_width {island} {
    set width 0.68
    foreach finger $island {
        set width [expr {$width + [lindex [finger_size [lindex [split [lindex $finger 0] :] end]] 1] + 0.38}]
    }
    expr {$width - 0.38}
}

proc span {islands} {
    set width [expr {-$::gap}]
    foreach island $islands {set width [expr {$width + [island_width $island] + $::gap}]}
    return $width
}

# one island at x with its diffusion from bottom; collects its terminals
proc island {type x bottom island} {
    upvar 1 straps straps gates gates
    lassign $::kind($type) diff fet contact
    set w [lindex [finger_size [lindex [split [lindex $island 0 0] :] end]] 0]
    set top [expr {$bottom + $w}]
    set end [expr {$x + [island_width $island]}]
    rect $diff $x $bottom $end $top
    set strip [expr {$x + 0.15}]
    lappend straps [list [lindex $island 0 1] $strip $top]
    set gate [expr {$x + 0.34}]
    foreach finger $island {
        lassign $finger name left right
        set parts [split $name :]
        lassign [finger_size [lindex $parts end]] fw l
        if {$fw != $w} {error "[lindex $parts end]: finger width $fw in an island of $w"}
        set net [expr {[llength $parts] > 1 ? [lindex $parts 1] : [lindex $::device($name) 1]}]
        set center [expr {$gate + $l / 2.0}]
        set head [expr {min($l - 0.14, 0.6) / 2.0}]
        rect $fet $gate $bottom [expr {$gate + $l}] $top
        rect poly $gate [expr {$bottom - 0.18}] [expr {$gate + $l}] $bottom
        rect poly $gate $top [expr {$gate + $l}] [expr {$top + 0.37}]
        rect pc [expr {$center - $head}] [expr {$top + 0.14}] [expr {$center + $head}] [expr {$top + 0.3}]
        lappend gates [list $net $center $head $top]
        set gate [expr {$gate + $l + 0.38}]
        lappend straps [list $right [expr {$gate - 0.19}] $top]
    }
    foreach strap [lrange $straps end-[llength $island] end] {
        set cx [lindex $strap 1]
        rect $contact [expr {$cx - 0.08}] [expr {$bottom + 0.07}] [expr {$cx + 0.08}] [expr {$top - 0.07}]
    }
}

proc unique {list} {
    set seen {}
    foreach item $list {if {$item ni $seen} {lappend seen $item}}
    return $seen
}

proc bus {net y x2} {
    rect metal2 [expr {[trunk_x $net] - 0.3}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    lappend ::buses($net) $y
}

# one row of segments {x islands}, its source and drain buses below, gate buses
# above; returns the row's top
proc row {type y segments} {
    set straps {}
    set gates {}
    set sd {}
    set gn {}
    set right 0
    foreach segment $segments {
        foreach island [lindex $segment 1] {
            foreach finger $island {
                lappend sd [lindex $finger 1] [lindex $finger 2]
                set parts [split [lindex $finger 0] :]
                lappend gn [expr {[llength $parts] > 1 ? [lindex $parts 1] : [lindex $::device([lindex $parts 0]) 1]}]
            }
        }
    }
    set sd [unique $sd]
    set gn [unique $gn]
    set bottom [expr {$y + [llength $sd] * $::pitch + 0.6}]
    foreach segment $segments {
        set x [lindex $segment 0]
        foreach island [lindex $segment 1] {
            island $type $x $bottom $island
            set x [expr {$x + [island_width $island] + $::gap}]
        }
        set right [expr {max($right, $x - $::gap)}]
    }
    set high [::tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 3}]]
    set x2 [expr {$right + 0.3}]
    foreach strap $straps {
        lassign $strap net cx top
        set by [expr {$y + 0.2 + [lsearch -exact $sd $net] * $::pitch}]
        rect metal1 [expr {$cx - 0.15}] [expr {$by - 0.2}] [expr {$cx + 0.15}] [expr {$top - 0.07}]
        via via1 $cx $by
    }
    set first [expr {$high + 0.97 + 0.2}]
    foreach gate $gates {
        lassign $gate net cx head top
        set by [expr {$first + [lsearch -exact $gn $net] * $::pitch}]
        rect metal1 [expr {$cx - $head}] [expr {$top + 0.09}] [expr {$cx + $head}] [expr {$by + 0.2}]
        via via1 $cx $by
    }
    foreach net $sd {bus $net [expr {$y + 0.2 + [lsearch -exact $sd $net] * $::pitch}] $x2}
    foreach net $gn {bus $net [expr {$first + [lsearch -exact $gn $net] * $::pitch}] $x2}
    set ::right [expr {max($::right, $x2)}]
    expr {$first + ([llength $gn] - 1) * $::pitch + 0.2}
}

# guard ring with a rung between rows, tied where its net's buses cross the
# left side
proc ring {type x1 y1 x2 y2 rungs} {
    lassign $::kind($type) - - - tap tapc well width net
    set inset 0.07
    set bars [list [list $x1 $y1 $x2 [expr {$y1 + $width}]] [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach rung $rungs {lappend bars [list $x1 $rung $x2 [expr {$rung + $width}]]}
    foreach bar $bars {
        lassign $bar a b c d
        rect $tap $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach bar $bars {
        lassign $bar a b c d
        rect $tapc [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
    if {$well ne ""} {rect $well [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]}
    foreach by $::buses($net) {
        if {$by > $y1 && $by < $y2} {via via1 [expr {$x1 + $width / 2.0}] $by}
    }
}

# rows of one well inside one ring; returns the ring's top
proc block {type y rows} {
    set width [lindex $::kind($type) 6]
    set ::right 0
    set rungs {}
    set next [expr {$y + $width + 0.8}]
    foreach segments $rows {
        set top [row $type $next $segments]
        lappend rungs [expr {$top + 0.8}]
        set next [expr {$top + 1.6 + $width}]
    }
    set top [expr {[lindex $rungs end] + $width}]
    ring $type $::left $y [expr {$::right + 0.8 + $width}] $top [lrange $rungs 0 end-1]
    return $top
}

# placement

file delete -force liarra_core.mag
load liarra_core
drc off
set x0 [expr {$left + 2.0}]

# divider loop: M3 pairs spread among M2 pairs over four rows, sharing X
set rows {}
foreach fingers [interleave {M2 M2} [expr {[lindex $size(M2) 2] / 2}] {M3 M3} [expr {[lindex $size(M3) 2] / 2}] 4] {
    lappend rows [list [list $x0 [plan $fingers VSS]]]
}

# M1 and M4 stacks in a two-row common centroid
set column [expr {max([span [plan [lrepeat [lindex $size(M1) 2] M1A] VSS]], \
    [span [plan [lrepeat [lindex $size(M4) 2] M4A] VSS]]) + 2.0}]
foreach names {{M1A M4A M4B M1B} {M4C M1C M1D M4D}} {
    set segments {}
    set start $x0
    foreach name $names {
        set islands [plan [lrepeat [lindex $size([lindex $device($name) 0]) 2] $name] VSS]
        lappend segments [list [expr {$start + ($column - [span $islands]) / 2.0}] $islands]
        set start [expr {$start + $column}]
    }
    lappend rows $segments
}

# tail mirror, cascodes
set segments {}
set x $x0
foreach fingers [list [centroid MT1 MT2 [lindex $size(MT) 2]] \
        [lrepeat [lindex $size(M3C) 2] M3C] [lrepeat [lindex $size(M2C) 2] M2C]] {
    set islands [plan $fingers VSS]
    lappend segments [list $x $islands]
    set x [expr {$x + [span $islands] + 2.0}]
}
lappend rows $segments
set y [block nmos 0 $rows]

# output mirror, MP1's pair among MP2's, then the sensor cascodes
set rows {}
foreach fingers [interleave {MP2 MP2} [expr {[lindex $size(MP2) 2] / 2}] {MP1 MP1} [expr {[lindex $size(MP1) 2] / 2}] 5] {
    lappend rows [list [list $x0 [plan $fingers VDD]]]
}
lappend rows [list [list $x0 [plan [apart MC1 MC2 [lindex $size(MC) 2]] VDD]]]
set y [block pmos [expr {$y + 3.0}] $rows]

# sensor pair
set y [block lvpmos [expr {$y + 3.0}] [list [list [list $x0 [plan [paired MS1 MS2 [lindex $size(MS) 2]] VDD]]]]]

# trunks, with the labels at their top ends
set index 0
foreach net $nets {
    set ys [lsort -real $buses($net)]
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach by $ys {via via2 $x $by}
    box [um [expr {$x - 0.2}]] [um [expr {[lindex $ys end] - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {[lindex $ys end] + 0.2}]]
    label $net c metal3
    if {[incr index] <= [llength $ports]} {port make $index}
}

select top cell
puts "liarra_core: [box size] um"
gds write liarra_core.gds
quit -noprompt
