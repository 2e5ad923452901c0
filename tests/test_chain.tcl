source [file join $root tcl chain.tcl]

check "a quarter of a largest step in SPICE units" {
    ::liarra::chain::quarter_step "x\ntran 1u 0.04 0 1u\n.endc"
} "x\ntran 1u 0.04 0 2.5e-7\n.endc"
check "a quarter of a largest step in plain numbers" {
    ::liarra::chain::quarter_step "tran 1e-7 3e-3 0 4e-7"
} "tran 1e-7 3e-3 0 1e-7"
check_error "a deck with no largest step" {::liarra::chain::quarter_step "tran 1u 3m"} "*no tran line*"
