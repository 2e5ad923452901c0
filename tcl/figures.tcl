namespace eval ::liarra {}

# magnitude of the logic's count less the edges the deck counted
proc ::liarra::count_error {logic_count deck_edges} {
    if {![string is entier -strict $logic_count] || ![string is entier -strict $deck_edges]} {
        error "count error: not whole counts ($logic_count, $deck_edges)"
    }
    if {$deck_edges <= 0} {
        error "count error: the deck counted no CCO edge"
    }
    expr {abs($logic_count - $deck_edges)}
}

# the step the accumulator should take for an interval's count
proc ::liarra::expected_step {count coarse power} {
    if {$power ni {1 2 4}} {
        error "expected step: power $power is not 1, 2 or 4"
    }
    if {$coarse < 0 || $coarse > 3} {
        error "expected step: coarse $coarse is outside 0 to 3"
    }
    expr {min(($count >> (3 - $coarse)) ** $power, 2 ** 76 - 1)}
}

# magnitude of the accumulator step less the shifted count raised to n
proc ::liarra::word_error {acc_before acc_after count coarse power} {
    foreach value [list $acc_before $acc_after $count] {
        if {![string is entier -strict $value]} {
            error "word error: '$value' is not a whole number"
        }
    }
    if {$acc_after == $acc_before} {
        error "word error: the accumulator took no step"
    }
    expr {abs(($acc_after - $acc_before) - [::liarra::expected_step $count $coarse $power])}
}
