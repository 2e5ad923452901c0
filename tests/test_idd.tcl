set terms [dict create idd_analog_ua 1.0 logic_leak_ua 0.25 logic_sys_fc 4000 logic_cco_fc 200 \
    logic_burst_fc 6000 cco_hz 26000 sys_hz 32768 interval_cycles 1311 burst_cycles 49]

# 1262 idle and 49 burst cycles, 0.7935 CCO periods a cycle, over 40.0085 ms
check_near "supply current of a known interval" {dict get [::liarra::idd_combine $terms] idd_ua} 1.388721 1e-5
check_near "logic's share" {dict get [::liarra::idd_combine $terms] logic_ua} 0.388721 1e-5
check_near "idle cycle with its CCO edges" {dict get [::liarra::idd_combine $terms] logic_idle_fc} 4158.69 0.01
check "CCO edges of the interval" {dict get [::liarra::idd_combine $terms] cco_edges} 1040
check_near "no burst" {dict get [::liarra::idd_combine [dict replace $terms burst_cycles 0]] idd_ua} 1.386269 1e-5
check_near "twice the idle cycle charge" {dict get [::liarra::idd_combine [dict replace $terms logic_sys_fc 8000]] idd_ua} 1.514900 1e-5

check_error "missing leakage" {::liarra::idd_combine [dict remove $terms logic_leak_ua]} "*no logic_leak_ua*"
check_error "missing CCO rate" {::liarra::idd_combine [dict remove $terms cco_hz]} "*no cco_hz*"
check_error "garbled charge" {::liarra::idd_combine [dict replace $terms logic_burst_fc 6.0.0]} "*not a number*"
check_error "charge read as nan" {::liarra::idd_combine [dict replace $terms logic_cco_fc nan]} "*not a number*"
check_error "negative charge" {::liarra::idd_combine [dict replace $terms logic_sys_fc -40]} "*not a number of at least 0*"
check_error "stopped CCO" {::liarra::idd_combine [dict replace $terms cco_hz 0]} "*cco_hz is 0*"
check_error "burst longer than the interval" {::liarra::idd_combine [dict replace $terms burst_cycles 2000]} "*burst of 2000*"

set log "idd_analog_ua = 1.02\ncco_hz = 2.6e+04\nlogic_cco_fc = garbled\n"
check "figures from a log" {::liarra::log_figures $log {idd_analog_ua cco_hz}} {idd_analog_ua 1.02 cco_hz 26000.0}
check_error "figure missing from a log" {::liarra::log_figures $log {logic_leak_ua}} "*no figure logic_leak_ua*"
check_error "garbled figure in a log" {::liarra::log_figures $log {logic_cco_fc}} "*not a number*"
