# history files
check "history reads every step" {
    lmap step [::liarra::read_history [file join $cases dose_history.txt]] {
        list [dict get $step intervals] [dict get $step temp_c]
    }
} {{3 -40.0} {2 27.5} {1 85.0}}
check_error "a history cut short fails" {
    ::liarra::read_history [file join $cases dose_history_cut.txt]
} "*no end line*"
check_error "a garbled temperature fails" {
    ::liarra::read_history [file join $cases dose_history_garbled.txt]
} "*'2x7' is not a temperature*"
check_error "a part interval fails" {
    ::liarra::read_history [file join $cases dose_history_fraction.txt]
} "*'2.5' is not a whole number*"
check_error "a step after the end line fails" {
    ::liarra::read_history [file join $cases dose_history_after_end.txt]
} "*follows the end line*"
check_error "a history without steps fails" {
    ::liarra::read_history [file join $cases dose_history_empty.txt]
} "*no steps*"
check_error "a missing history fails" {
    ::liarra::read_history [file join $cases dose_history_none.txt]
} "*no such file*"

# expected dose: one interval at the reference temperature is the count to the n
set reference_step [list [dict create intervals 1 temp_c 27.0]]
check_near "dose at n = 4" {::liarra::dose_expected $reference_step 0.175 4 100.0} 1e8 1e-4
check_near "dose at n = 2" {::liarra::dose_expected $reference_step 0.175 2 100.0} 1e4 1e-8
check_near "dose at n = 1" {::liarra::dose_expected $reference_step 0.175 1 100.0} 100 1e-10
check_error "n = 3 fails" {::liarra::dose_expected $reference_step 0.175 3 100.0} "*not 1, 2 or 4*"
check_near "intervals add up" {
    ::liarra::dose_expected [list [dict create intervals 3 temp_c 27.0]] 0.175 2 100.0
} 3e4 1e-8

# a hot step carries more dose than a cold one: 85 C over -40 C at 0.175 eV
# and n = 4 is exp(4 Ea / k (1/233.15 K - 1/358.15 K))
set cold_hot [list [dict create intervals 1 temp_c -40.0] [dict create intervals 1 temp_c 85.0]]
check_near "hot over cold dose" {
    lassign [::liarra::dose_steps_expected $cold_hot 0.175 4 100.0] cold hot
    expr {$hot / $cold}
} 191001.0 1.0

# effective energy of doses of known energy, which is n times the rate's
set steps [::liarra::read_history [file join $cases dose_history.txt]]
check_near "dose energy at n = 4" {
    dict get [::liarra::dose_energy $steps [::liarra::dose_steps_expected $steps 0.175 4 500.0]] ea_ev
} 0.700 1e-9
check_near "dose energy of a doubled rate energy" {
    dict get [::liarra::dose_energy $steps [::liarra::dose_steps_expected $steps 0.35 4 500.0]] ea_ev
} 1.400 1e-9
check_near "dose energy at n = 2" {
    dict get [::liarra::dose_energy $steps [::liarra::dose_steps_expected $steps 0.175 2 500.0]] ea_ev
} 0.350 1e-9
check_error "dose energy with a dose missing fails" {
    ::liarra::dose_energy $steps {1e10 2e12}
} "*3 steps against 2 doses*"
check_error "dose energy with no dose fails" {
    ::liarra::dose_energy $steps {1e10 0 2e12}
} "*not positive*"

# doses from the accumulator, after the discarded interval
set two_steps [list [dict create intervals 2 temp_c 27.0] [dict create intervals 1 temp_c -40.0]]
check "step doses" {
    ::liarra::step_doses $two_steps {{27 100} {27 150} {27 210} {-40 215}}
} {110 5}
check_error "an interval at the wrong temperature fails" {
    ::liarra::step_doses $two_steps {{27 100} {27 150} {-40 210} {-40 215}}
} "*interval 2 ran at -40 C*"
check_error "an interval missing fails" {
    ::liarra::step_doses $two_steps {{27 100} {27 150} {27 210}}
} "*3 intervals recorded, 4 expected*"
check_error "a garbled word fails" {
    ::liarra::step_doses $two_steps {{27 100} {27 150} {27 2x0} {-40 215}}
} "*not a temperature and an accumulator word*"
check_error "a falling accumulator fails" {
    ::liarra::step_doses $two_steps {{27 100} {27 150} {27 140} {-40 215}}
} "*fell at interval 2*"
