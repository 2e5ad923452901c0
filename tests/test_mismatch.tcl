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

set resistor [::liarra::resistor_mismatch_constants [file join $cases mismatch_resistor.lib] rhigh]
check "resistor constants" {dict get $resistor sheet} 5
check_near "effective width offset" {dict get $resistor offset} 0.04 1e-12
# sheet 5 % / sqrt(0.46 * 20), width 0.01 / (0.46 * sqrt(20)), length 0.01 / (20 * sqrt(0.46))
check_near "resistor sigma, 0.5 by 20 um" {::liarra::resistor_sigma 0.5 20 $resistor} 0.017202 2e-6
check_near "four times the length halves the sheet term" {::liarra::resistor_sigma 0.5 80 $resistor} 0.0086 2e-5
check_error "resistor without its constants" {::liarra::resistor_mismatch_constants [file join $cases mismatch_resistor.lib] rppd} "*no smm_w for rppd*"
check_error "resistor narrower than its edge loss" {::liarra::resistor_sigma 0.03 20 $resistor} "*no area*"
check_error "resistor of no such model" {::liarra::resistor_mismatch_constants [file join $cases mismatch_resistor.lib] rsil} "*no subcircuit rsil*"
