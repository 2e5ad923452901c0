source [file join $root tcl logicbench.tcl]

proc logic_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# logic testbench
check "passed run" {dict get [::liarra::bench_figures [logic_case logic_bench_passed.txt] 0] failures} 0
check "passed run's checks" {dict get [::liarra::bench_figures [logic_case logic_bench_passed.txt] 0] checks} 1725
check "passed run's chain intervals" {dict get [::liarra::bench_figures [logic_case logic_bench_passed.txt] 0] chain_intervals} 61
check "failed run" {dict get [::liarra::bench_figures [logic_case logic_bench_failed.txt] 0] failures} 3
check_error "testbench that crashed" {::liarra::bench_figures [logic_case logic_bench_passed.txt] 1} "*status 1*"
check_error "run cut before its failures" {::liarra::bench_figures [logic_case logic_bench_cut.txt] 0} "*no 'failures' line*"
check_error "garbled failures" {::liarra::bench_figures [logic_case logic_bench_garbled.txt] 0} "*not a whole count*"
check_error "failures printed twice" {::liarra::bench_figures [logic_case logic_bench_twice.txt] 0} "*printed 2 times*"
check_error "chain never ran" {::liarra::bench_figures [logic_case logic_bench_no_chain.txt] 0} "*chain_intervals = 0*"
check_error "more failures than checks" {
    ::liarra::bench_figures "failures = 9\nchecks = 8\ncounted_intervals = 1\ndiscarded_intervals = 1\nchain_intervals = 1" 0
} "*more failures than checks*"

# figures
check "name with a longer neighbour" {::liarra::run_figure "failures_total = 5\nfailures = 2" failures} 2
check "spaces around the value" {::liarra::run_figure "  checks =  17  " checks} 17
check_error "negative figure" {::liarra::run_figure "failures = -1" failures} "*not a whole count*"
check_error "unknown figure" {::liarra::run_figure "failures = x" failures} "*not a whole count*"
check_error "empty output" {::liarra::run_figure "" failures} "*no 'failures' line*"

# reset test
check "reset test passed" {::liarra::reset_figure [logic_case logic_reset_passed.txt] 0} 0
check "unknown outputs, failed exit" {::liarra::reset_figure [logic_case logic_reset_unknown.txt] 1} 93
check_error "reset test that crashed" {::liarra::reset_figure [logic_case logic_reset_passed.txt] 1} "*status 1*"
check_error "reset test cut" {::liarra::reset_figure [logic_case logic_reset_cut.txt] 0} "*no 'unknown_outputs' line*"

# exit status
check "clean exit" {::liarra::child_status {-errorcode NONE}} 0
check "failed exit" {::liarra::child_status {-errorcode {CHILDSTATUS 4242 1}}} 1
check_error "killed" {::liarra::child_status {-errorcode {CHILDKILLED 4242 SIGSEGV {segmentation violation}}}} "*SIGSEGV*"
check_error "missing program" {::liarra::child_status {-errorcode {POSIX ENOENT {no such file or directory}}}} "*did not run*"

# summary line
check "all passed" {::liarra::logic_summary 1725 0 0} "1726 passed, 0 failed"
check "bench failures" {::liarra::logic_summary 1725 3 0} "1723 passed, 3 failed"
check "unknown outputs" {::liarra::logic_summary 1725 0 93} "1725 passed, 1 failed"
check "both failed" {::liarra::logic_summary 1725 3 93} "1722 passed, 4 failed"
