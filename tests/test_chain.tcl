source [file join $root tcl chain.tcl]

check "a quarter of a largest step in SPICE units" {
    ::liarra::chain::quarter_step "x\ntran 1u 0.04 0 1u\n.endc"
} "x\ntran 1u 0.04 0 2.5e-7\n.endc"
check "a quarter of a largest step in plain numbers" {
    ::liarra::chain::quarter_step "tran 1e-7 3e-3 0 4e-7"
} "tran 1e-7 3e-3 0 1e-7"
check_error "a deck with no largest step" {::liarra::chain::quarter_step "tran 1u 3m"} "*no tran line*"

check "the product's interval when cold" {::liarra::chain::interval_cycles -40} 1311
check "about 200 counts at 27 C" {::liarra::chain::interval_cycles 27} 219
check "about 200 counts at 85 C" {::liarra::chain::interval_cycles 85} 74
check "about 200 counts at a measured 144 kHz" {::liarra::chain::interval_cycles 85 144e3} 46
check "the product's interval when cold whatever the rate" {::liarra::chain::interval_cycles -40 144e3} 1311
check_error "a rate of zero sizes no interval" {::liarra::chain::interval_cycles 27 0} "*not positive*"

set changes {}
::liarra::chain::change changes 0 clk_sys 0 rst_n 0 tick 0 nsel1 0 nsel0 0 coarse1 1 coarse0 0 follow 0
::liarra::chain::change changes 0 clk_sys 1
::liarra::chain::change changes 1e-6 follow 1
::liarra::chain::change changes 1.5e-5 clk_sys 0 rst_n 1
close [file tempfile path stimulus]
::liarra::chain::stimulus $path $changes
set channel [open $path r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
file delete $path
check "one stimulus line a time, changes at the same time merged" {lrange $lines 1 end} \
    [list "0.000000000e+00 1s 0s 0s 0s 0s 1s 0s 0s" "1.000000000e-06 1s 0s 0s 0s 0s 1s 0s 1s" \
        "1.500000000e-05 0s 1s 0s 0s 0s 1s 0s 1s"]
