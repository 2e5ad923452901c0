namespace eval ::liarra::chain {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable temps {-40 0 27 85}
    variable repeated 0
}

# the signoff header with this run's temperature and supply
proc ::liarra::chain::header {temp vdd} {
    set channel [open $::env(SIGNOFF_HEADER) r]
    set lines [split [read $channel] "\n"]
    close $channel
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
        }
        lappend out $line
    }
    join $out "\n"
}

# run one deck in the signoff folder; fails on any ngspice error
proc ::liarra::chain::run {name text} {
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck -o $log 2>@1} problem]
    cd $here
    set output ""
    if {[file readable $log]} {
        set channel [open $log r]
        set output [read $channel]
        close $channel
    }
    if {$failed} {
        regexp -line {^.*(?:[Ee]rror|too small).*$} $output problem
        error "ngspice $name failed: $problem"
    }
    foreach pattern {{[Ee]rror} {[Ff]atal} {aborted} {[Tt]imestep too small} {no such vector}} {
        if {[regexp -line "^.*$pattern.*$" $output line]} {
            error "ngspice $name: $line"
        }
    }
    return $output
}

# a testbench deck of benches/ with the setup include that it reads; a
# second run of one deck takes a run name, under which its deck, setup and
# log are kept apart
proc ::liarra::chain::run_bench {name setup {run ""}} {
    variable root
    if {$run eq ""} {
        set run $name
    }
    set channel [open [file join $::env(SIGNOFF_DIR) ${run}_setup.spice] w]
    puts $channel $setup
    close $channel
    set text [::liarra::read_text [file join $root benches $name.sp] deck]
    if {$run ne $name} {
        set include ".include ${name}_setup.spice\n"
        set first [string first $include $text]
        if {$first < 0 || $first != [string last $include $text]} {
            error "deck $name.sp does not include ${name}_setup.spice once"
        }
        set text [string map [list $include ".include ${run}_setup.spice\n"] $text]
    }
    set start [clock milliseconds]
    set output [run $run $text]
    puts [format "%s_wall_s = %.0f" $run [expr {([clock milliseconds] - $start) / 1e3}]]
    return $output
}

# the analog chain's average current a few CCO periods after it settles,
# with the logic's first gate on CLKOUT
proc ::liarra::chain::idd_analog {temp vdd code coarse} {
    variable root
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set periods 4
    set stop [expr {1e-6 + ($periods + 6) / (0.6 * [expected_hz $temp])}]
    set output [run_bench idd_analog [join [list \
        [header $temp $vdd] \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice liarra_analog.spice]" \
        ".include [file join $root benches drive.spice]" \
        ".include $stdcells" \
        ".param code=$code coarse=$coarse periods=$periods tstop=$stop"] "\n"]]
    ::liarra::log_figures $output {idd_analog_ua cco_hz cco_rise_ns cco_fall_ns first_gate_fc}
}

# ngspice can stop with a collapsing time step at the onset of a fast edge;
# the run is made once more with a quarter of the largest step, and counted
proc ::liarra::chain::retry_small_steps {name text} {
    variable repeated
    if {[catch {run $name $text} problem]} {
        if {![string match "*imestep too small*" $problem]} {
            error $problem
        }
        # ngspice's own words stay in the retry log, because the testbench's
        # output is read for simulator errors and this run was replaced
        set channel [open [file join $::env(SIGNOFF_DIR) retries.log] a]
        puts $channel "$name: $problem"
        close $channel
        incr repeated
        puts "$name repeated with a quarter of the largest time step, see retries.log"
        run $name [quarter_step $text]
    }
}

proc ::liarra::chain::quarter_step {text} {
    if {![regexp -line {^(tran \S+ \S+ 0 )(\S+)$} $text line head largest]} {
        error "the deck has no tran line with a largest step"
    }
    string map [list $line "$head[expr {[::liarra::spice_number $largest] / 4.0}]"] $text
}

# analog chain with its drive, started by EN at 1 us
proc ::liarra::chain::deck {title temp vdd code coarse body {ladder_coarse {coarse1 coarse0}} {enable {0 0 1u 0 1.01u {vdd}}}} {
    variable root
    string map [list @title $title @header [header $temp $vdd] @netlist $::env(SIGNOFF_NETLIST) \
        @root $root @code $code @coarse $coarse @body $body @ladder_coarse $ladder_coarse @enable $enable] {* @title
@header
.include @netlist
.include @root/spice/liarra_analog.spice
.include @root/benches/drive.spice

vsupply vdd 0 {vdd}
xdrive iref coarse1 coarse0 fine3 fine2 fine1 fine0 vdd 0 liarra_drive coarse=@coarse fine=@code
ven en_source 0 pwl(@enable)
ren en_source en 10k
xanalog iref @ladder_coarse fine3 fine2 fine1 fine0 en clkout vdd 0 liarra_analog
@body
.end
}
}

# expected rate near the design's energy, for sizing the run
proc ::liarra::chain::expected_hz {temp} {
    expr {30e3 * exp(-0.175 / 8.617333262e-5 * (1.0 / ($temp + 273.15) - 1.0 / 300.15))}
}

# CCO frequency of the chain, in a run sized by an expected rate, the
# design's unless given; runs longer while too few edges are seen
proc ::liarra::chain::frequency {temp vdd code {coarse 3} {expected ""}} {
    if {$expected eq ""} {
        set expected [expected_hz $temp]
    }
    set periods 6
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set stop [expr {1e-6 + ($periods + 3) / $expected}]
        set step [expr {0.01 / $expected / 4}]
        set name [format "rate_t%g_v%g_c%d_k%d" $temp $vdd $code $coarse]
        set body [string map [list @stop $stop @step $step @name $name] {
.control
set num_threads=1
save v(clkout)
tran @step @stop 0 @step
set wr_singlescale
set wr_vecnames
wrdata @name.txt v(clkout)
.endc}]
        retry_small_steps $name [deck "chain rate" $temp $vdd $code $coarse $body]
        set wave [::liarra::read_wrdata [file join $::env(SIGNOFF_DIR) $name.txt] $stop]
        set edges [::liarra::rising_edges [dict get $wave time] [dict get $wave v(clkout)] \
            [expr {0.3 * $vdd}] [expr {0.7 * $vdd}]]
        if {[llength $edges] >= 6} {
            return [::liarra::edge_frequency $edges 2]
        }
        set periods [expr {$periods * 4}]
    }
    error "chain at $temp C, $vdd V, code $code: [llength $edges] edges in $stop s"
}

# rates at the fit's temperatures, one rate deck after another, and their
# fit; expected rates at those temperatures may size the runs
proc ::liarra::chain::energy {vdd code {coarse 3} {expected {}}} {
    variable temps
    set rates {}
    foreach temp $temps index [range [llength $temps]] {
        lappend rates [frequency $temp $vdd $code $coarse [lindex $expected $index]]
    }
    dict replace [::liarra::arrhenius_fit $temps $rates] rates $rates
}

# I_OUT of the core between the ladder and the ring's input diode, at the
# fit's temperatures and at each code from first to last, from one run of
# benches/trim.sp. A configuration whose netlist holds the core alone names
# the ladder's netlist among the includes
proc ::liarra::chain::trim_currents {vdd {includes {}} {run trim} {first 0} {last 15}} {
    variable root
    variable temps
    set setup [list [header 27 $vdd] ".include $::env(SIGNOFF_NETLIST)"]
    foreach include $includes {
        lappend setup ".include $include"
    }
    lappend setup ".include [file join $root benches drive.spice]" ".param code=6 coarse=3" \
        ".csparam first_code=$first" ".csparam last_code=$last"
    set codes {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend codes $code
    }
    ::liarra::trim_currents [run_bench trim [join $setup "\n"] $run] $temps $codes
}

# the product's trim: the fine code at 1.2 V and COARSE = 3 whose fitted
# I_OUT energy lies nearest 0.175 eV
proc ::liarra::chain::trim {{includes {}}} {
    variable temps
    set trim [::liarra::trim_nearest $temps [trim_currents 1.2 $includes] 0.175]
    puts "dc_trim_code = [dict get $trim code]"
    puts [format "dc_trim_ea_ev = %.5f" [dict get $trim ea_ev]]
    return $trim
}

# the code given to signoff with --at code=N, or else the trimmed one
proc ::liarra::chain::part_code {{includes {}}} {
    if {[info exists ::env(SIGNOFF_CODE)]} {
        set code [expr {int($::env(SIGNOFF_CODE))}]
        puts "fine code given: $code"
        return $code
    }
    dict get [trim $includes] code
}

# the first release's trim, a search on chain rate decks for the code whose
# fitted rate energy lies nearest 0.175 eV; it runs outside CI, to compare
proc ::liarra::chain::rate_trim {{coarse 3}} {
    ::liarra::trim_search [list apply {{coarse code} {
        dict get [::liarra::chain::energy 1.2 $code $coarse] ea_ev
    }} $coarse] 0.175
}

# whole circuit: the analog chain, its first logic gate and the logic in
# d_cosim, over one interval for each power in the list
namespace eval ::liarra::chain {
    variable sys_period [expr {1.0 / 32768}]
    variable discarded_cycles 6
}

# the product's 40 ms interval below 0 C, where the count row is judged, and
# about 200 counts above at the design's expected rate or a given one, which
# keeps a warm run within its time limit
proc ::liarra::chain::interval_cycles {temp {rate {}}} {
    if {$temp < 0} {
        return 1311
    }
    if {$rate eq ""} {
        set rate [expected_hz $temp]
    }
    if {![string is double -strict $rate] || $rate <= 0} {
        error "interval cycles: rate '$rate' is not positive"
    }
    expr {int(ceil(200.0 / $rate / $::liarra::chain::sys_period))}
}

proc ::liarra::chain::change {changes_name time args} {
    upvar 1 $changes_name changes
    set key [format %.12g $time]
    if {[dict exists $changes $key]} {
        set args [dict merge [dict get $changes $key] $args]
    }
    dict set changes $key $args
}

# the bench's digital pins as d_source states, one line for each change
proc ::liarra::chain::stimulus {path changes} {
    set times [lsort -real -unique [dict keys $changes]]
    set state [dict create]
    set channel [open $path w]
    puts $channel "* time clk_sys rst_n tick nsel1 nsel0 coarse1 coarse0 follow"
    foreach time $times {
        set state [dict merge $state [dict get $changes $time]]
        set line [format %.9e $time]
        foreach pin {clk_sys rst_n tick nsel1 nsel0 coarse1 coarse0 follow} {
            append line " [dict get $state $pin]s"
        }
        puts $channel $line
    }
    close $channel
}

# an interval is a whole number of clk_sys cycles; 1311 is the product's 40 ms
proc ::liarra::chain::intervals {name temp vdd code coarse powers {interval_cycles 1311} {largest 1e-6}} {
    variable root
    variable sys_period

    # ticks in the low half of clk_sys, an interval of whole cycles apart; the
    # first comes six expected CCO periods after reset, so that the ring runs
    # and the counter's reset has left its synchroniser. The logic discards the
    # interval that the first tick opens, so that one is kept short
    set release [expr {2.25 * $sys_period}]
    set lead [expr {0.75 + max(12, ceil(2.25 + 6.0 / ([expected_hz $temp] * $sys_period)))}]
    set ticks [list [expr {$lead * $sys_period}]]
    for {set index 0} {$index <= [llength $powers]} {incr index} {
        lappend ticks [expr {($lead + $::liarra::chain::discarded_cycles + $index * $interval_cycles) * $sys_period}]
    }
    set stop [expr {[lindex $ticks end] + 72 * $sys_period}]

    # the ring stops four cycles after the last tick, once the count's window
    # has closed, because the burst needs clk_sys alone
    set ring_stop [expr {[lindex $ticks end] + 4 * $sys_period}]
    set enable [format "0 0 1u 0 1.01u {vdd} %.9g {vdd} %.9g 0" $ring_stop [expr {$ring_stop + 10e-9}]]

    # the pins reach the logic as digital states, so they set no analog breakpoints
    set changes [dict create]
    change changes 0 clk_sys 0 rst_n 0 tick 0 nsel1 0 nsel0 0 \
        coarse1 [expr {($coarse >> 1) & 1}] coarse0 [expr {$coarse & 1}] follow 0
    change changes 1e-6 follow 1
    for {set cycle 0} {$cycle * $sys_period < $stop} {incr cycle} {
        change changes [expr {$cycle * $sys_period}] clk_sys 1
        change changes [expr {($cycle + 0.5) * $sys_period}] clk_sys 0
    }
    change changes $release rst_n 1
    foreach tick $ticks {
        change changes $tick tick 1
        change changes [expr {$tick + 4 * $sys_period}] tick 0
    }

    # nsel is taken at the tick that opens its interval, so it changes ten
    # cycles before that tick
    foreach power $powers tick [lrange $ticks 1 end-1] {
        set select [dict get {1 1 2 2 4 3} $power]
        change changes [expr {$tick - 10 * $sys_period}] \
            nsel1 [expr {($select >> 1) & 1}] nsel0 [expr {$select & 1}]
    }
    stimulus [file join $::env(SIGNOFF_DIR) $name.stim] $changes

    set low [expr {0.3 * $vdd}]
    set high [expr {0.7 * $vdd}]

    # d_cosim lists a vector from its top bit down; eprvcd takes at most 93
    # signals, so the low 40 accumulator bits go to a file of their own
    set outputs {coarse_out1 coarse_out0 overrun saturated}
    for {set bit 15} {$bit >= 0} {incr bit -1} { lappend outputs count$bit }
    for {set bit 75} {$bit >= 0} {incr bit -1} { lappend outputs acc$bit }

    set body [string map [list @root $root @stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
        @threshold [expr {0.5 * $vdd}] @largest $largest @outputs [join $outputs] @high_outputs [join [lrange $outputs 0 end-40]] \
        @low_outputs [join [lrange $outputs end-39 end]] @stop $stop @name $name \
        @vdd $vdd @initial1 [expr {($coarse >> 1) & 1}] @initial0 [expr {$coarse & 1}]] {
.include @stdcells
.model liarra_logic_model d_cosim simulation="@root/build/logic/liarra_logic_cosim.so"
.model bench_pins d_source input_file="@name.stim"
.model clock_adc adc_bridge in_low=@threshold in_high=@threshold

* the logic's first gate loads CLKOUT
xclock_gate clk_cco clkout vdd 0 sg13g2_buf_1

apins [d_clk_sys d_rst_n d_tick d_nsel1 d_nsel0 d_coarse1 d_coarse0 d_follow] bench_pins
abridge [clk_cco] [d_clk_cco] clock_adc
alogic [d_coarse1 d_coarse0 d_nsel1 d_nsel0 d_rst_n d_tick d_clk_sys d_clk_cco] [@outputs] liarra_logic_model

* the logic's registered setting drives the ladder through a standard-cell
* buffer. d_cosim holds its outputs at 0 through the operating point and runs
* the logic first on its first time step, so a latch holds the bench's
* setting, which coarse_out equals during reset, until d_follow rises at 1 us
.model coarse1_hold d_dlatch ic=@initial1
.model coarse0_hold d_dlatch ic=@initial0
.model coarse_dac dac_bridge out_low=0 out_high=@vdd t_rise=1n t_fall=1n
ahold1 coarse_out1 d_follow NULL NULL coarse_held1 NULL coarse1_hold
ahold0 coarse_out0 d_follow NULL NULL coarse_held0 NULL coarse0_hold
acoarse1 [coarse_held1] [coarse_out1_analog] coarse_dac
acoarse0 [coarse_held0] [coarse_out0_analog] coarse_dac
xcoarse_buffer1 ladder_coarse1 coarse_out1_analog vdd 0 sg13g2_buf_1
xcoarse_buffer0 ladder_coarse0 coarse_out0_analog vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(clkout)
tran 1u @stop 0 @largest
set wr_singlescale
set wr_vecnames
wrdata @name.txt v(clkout)
eprvcd d_clk_sys d_tick @high_outputs > @name.vcd
eprvcd d_clk_sys @low_outputs > @name.low.vcd
.endc}]

    retry_small_steps $name [deck "whole circuit" $temp $vdd $code $coarse $body {ladder_coarse1 ladder_coarse0} $enable]
    set folder $::env(SIGNOFF_DIR)
    set wave [::liarra::read_wrdata [file join $folder $name.txt] $stop]
    set edges [::liarra::rising_edges [dict get $wave time] [dict get $wave v(clkout)] $low $high]
    set changes [dict merge [::liarra::read_vcd [file join $folder $name.vcd]] \
        [::liarra::read_vcd [file join $folder $name.low.vcd]]]
    set results [analyse $changes $edges $ticks $powers $coarse $interval_cycles]
    set periods [::liarra::window_periods $edges [dict get [lindex $results 0] from] [dict get [lindex $results end] to]]
    dict create intervals $results periods $periods
}

# the ring's period at the start of the counted intervals and at their end;
# a ring still settling there fails the run before any figure
proc ::liarra::chain::print_periods {periods} {
    set start_us [expr {[dict get $periods start] * 1e6}]
    set end_us [expr {[dict get $periods end] * 1e6}]
    set change [dict get $periods change_pct]
    puts [format "ring period %.4f us at the start of the counted intervals, %.4f us at their end" $start_us $end_us]
    if {$change > 1} {
        error [format "the ring's period moved %.2f%% over the counted intervals, more than 1%%" $change]
    }
    puts [format "period_start_us = %.4f" $start_us]
    puts [format "period_end_us = %.4f" $end_us]
    puts [format "period_change_pct = %.3f" $change]
}

# value of a bus of one-bit signals NAME0, NAME1, ... at a time
proc ::liarra::chain::bus_value {changes name width time} {
    set value 0
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set level [::liarra::vcd_value_at $changes $name$bit $time]
        if {$level eq "x"} {
            error "$name$bit is unknown at $time s"
        }
        set value [expr {($value << 1) | $level}]
    }
    return $value
}

proc ::liarra::chain::rising_times {changes name} {
    set times {}
    set previous {}
    foreach {time level} [dict get $changes $name] {
        if {$previous eq "0" && $level eq "1"} {
            lappend times $time
        }
        set previous $level
    }
    return $times
}

# each interval's count, the deck's CCO edges in the same window, and the step
proc ::liarra::chain::analyse {changes edges ticks powers coarse interval_cycles} {
    set sys_edges [rising_times $changes d_clk_sys]

    # the first count update after the discarded interval fixes the logic's
    # latency after its tick
    set first_change {}
    for {set bit 0} {$bit < 16} {incr bit} {
        foreach {time level} [dict get $changes count$bit] {
            if {$time > [lindex $ticks 2] && ($first_change eq "" || $time < $first_change)} {
                set first_change $time
            }
        }
    }
    if {$first_change eq ""} {
        error "the logic's count never changed after the interval closed"
    }
    set update_index -1
    foreach time $sys_edges {
        if {$time > $first_change} {
            break
        }
        incr update_index
    }

    set results {}
    foreach power $powers index [::liarra::chain::range [llength $powers]] {
        set update [expr {$update_index + $index * $interval_cycles}]
        set window_end [expr {$update - 2}]
        set window_start [expr {$window_end - $interval_cycles}]
        if {$window_start < 0 || $update + 66 >= [llength $sys_edges]} {
            error "interval [expr {$index + 1}] runs outside the simulated clk_sys edges"
        }
        set update_time [lindex $sys_edges $update]
        set count [bus_value $changes count 16 [expr {$update_time + 0.5 * $::liarra::chain::sys_period}]]
        set deck_edges [::liarra::edges_between $edges [lindex $sys_edges $window_start] [lindex $sys_edges $window_end]]
        set acc_before [bus_value $changes acc 76 [lindex $sys_edges [expr {$update - 1}]]]
        set acc_after [bus_value $changes acc 76 [lindex $sys_edges [expr {$update + 66}]]]
        set window [expr {[lindex $sys_edges $window_end] - [lindex $sys_edges $window_start]}]
        lappend results [dict create power $power count $count edges $deck_edges \
            from [lindex $sys_edges $window_start] to [lindex $sys_edges $window_end] \
            acc_before $acc_before acc_after $acc_after \
            count_error [::liarra::count_error $count $deck_edges] \
            word_error [::liarra::word_error $acc_before $acc_after $count $coarse $power] \
            freq_khz [expr {$deck_edges / $window / 1e3}]]
    }
    return $results
}

proc ::liarra::chain::range {count} {
    set numbers {}
    for {set index 0} {$index < $count} {incr index} {
        lappend numbers $index
    }
    return $numbers
}
