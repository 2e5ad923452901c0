set hv [dict create threshold 0.007 beta 0.005]

# 1 mV on 49 um2 at 25 /V is 2.5% of current, 0.71% of beta
check_near "threshold and beta in quadrature" {::liarra::mismatch_share 1 25 7 7 $hv} [expr {hypot(2.5, 0.0714286)}] 1e-5
check_near "sensitivity scales the share" {::liarra::mismatch_share -2 25 7 7 $hv} [expr {2 * hypot(2.5, 0.0714286)}] 1e-5
check_near "four times the area halves it" {::liarra::mismatch_share 1 25 14 14 $hv} [expr {hypot(2.5, 0.0714286) / 2}] 1e-5
check_error "a device with no area" {::liarra::mismatch_share 1 25 0 7 $hv} "*no area*"
check_error "a garbled gm over id" {::liarra::mismatch_share 1 2x5 7 7 $hv} "*not a number*"
check_near "three, four make five" {::liarra::quadrature {3 -4}} 5.0 1e-12
check_error "nothing to add" {::liarra::quadrature {}} "*no values*"

set library [file join $cases mismatch_constants.lib]
check "constants from the library" {::liarra::mismatch_constants $library sg13_hv_nmos} {threshold 0.007 beta 0.005}
check_error "a model the library lacks" {::liarra::mismatch_constants $library sg13_lv_pmos} "*no sg13g2_lv_pmos_delvto_mm*"
