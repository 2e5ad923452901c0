check "count one low" {::liarra::count_error 3599 3600} 1
check "count one high" {::liarra::count_error 3601 3600} 1
check "clock that never reaches the logic" {::liarra::count_error 0 3600} 3600
check_error "no CCO edge in the deck" {::liarra::count_error 0 0} "*no CCO edge*"
check_error "count that is not whole" {::liarra::count_error 12.5 12} "*not whole*"

check "exact fourth power" {::liarra::word_error 7 [expr {7 + 3600 ** 4}] 3600 3 4} 0
check "square in place of fourth power" {::liarra::word_error 0 [expr {3600 ** 2}] 3600 3 4} [expr {3600 ** 4 - 3600 ** 2}]
check "one step too many" {::liarra::word_error 0 [expr {3600 ** 4 + 1}] 3600 3 4} 1
check "coarse 0 shifts by three" {::liarra::word_error 0 [expr {450 ** 2}] 3600 0 2} 0
check "coarse 1 shifts by two" {::liarra::word_error 0 900 3600 1 1} 0
check "the largest step fits the 76-bit accumulator" {::liarra::expected_step 65535 3 4} [expr {65535 ** 4}]
check_error "stuck accumulator" {::liarra::word_error 12 12 3600 3 4} "*no step*"
check_error "power of three" {::liarra::word_error 0 27 3 3 3} "*not 1, 2 or 4*"
check_error "unknown accumulator" {::liarra::word_error 0 x 3600 3 4} "*not a whole number*"
