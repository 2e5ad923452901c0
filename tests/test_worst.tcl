check "largest of two, rising" {::liarra::worst_max {0.154 0.196}} 0.196
check "largest of two, falling" {::liarra::worst_max {0.196 0.154}} 0.196
check "largest of negatives" {::liarra::worst_max {-3 -1 -2}} -1
check "smallest of two, rising" {::liarra::worst_min {99 172}} 99
check "smallest of two, falling" {::liarra::worst_min {172 99}} 99
check_near "farthest below the target" {::liarra::worst_distance {0.150 0.180} 0.175} 0.025 1e-12
check_near "farthest above the target" {::liarra::worst_distance {0.180 0.150} 0.175} 0.025 1e-12
check_near "farthest above, other order" {::liarra::worst_distance {0.170 0.200} 0.175} 0.025 1e-12
check_error "no values to pick from" {::liarra::worst_max {}} "*no values*"
check_error "a garbled value" {::liarra::worst_min {1 2,5}} "*not a number*"
