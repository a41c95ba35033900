proc log_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line ne ""} { lappend lines $line }
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    return $lines
}

# TESTBENCH LOG
# A case line is 'PASS name', 'FAIL name: reason' or either with a note in brackets after the name,
# so the name ends at the first space or colon. The last line is 'N passed, N failed'.
proc testbench_summary {path} {
    set lines [log_lines $path]

    set summary [lindex $lines end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $summary -> passed failed]} {
        error "the last line of $path is not 'N passed, N failed': $summary"
    }

    set passed_cases {}
    set failed_cases {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^(PASS|FAIL)\M} $line -> verdict]} {
            if {![regexp {^(?:PASS|FAIL)\s+([^\s:]+)} $line -> name]} {
                error "$path has a case line without a name: $line"
            }
            if {$verdict eq "PASS"} { lappend passed_cases $name } else { lappend failed_cases $name }
        }
    }
    if {[llength $failed_cases] != $failed} {
        error "the summary of $path counts $failed failures but [llength $failed_cases] FAIL lines were printed"
    }
    if {[llength $passed_cases] != $passed} {
        error "the summary of $path counts $passed passes but [llength $passed_cases] PASS lines were printed"
    }
    return [dict create passed $passed failed $failed passed_cases $passed_cases failed_cases $failed_cases]
}

# RESET TEST LOG
# Lines of the reset test begin with TRIAL, UNKNOWN, MISSED or STATE, and the last line is its
# summary. Lines of other origin (the simulator, the array model) are passed over.
proc reset_summary {path} {
    set lines [log_lines $path]

    set summary [lindex $lines end]
    set pattern {^reset test: (\d+) trials, (\d+) targets missed, (\d+) of (\d+) states reached, (\d+) unknown outputs$}
    if {![regexp $pattern $summary -> trials targets_missed reached states unknown]} {
        error "the last line of $path is not the reset test's summary: $summary"
    }

    set trial_lines 0
    set unknown_sum 0
    set unknown_lines 0
    set missed_lines 0
    set reset_states {}
    set missed_states {}
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^(TRIAL|UNKNOWN|MISSED|STATE)\M} $line -> kind]} continue
        switch -- $kind {
            TRIAL {
                if {![regexp {^TRIAL (\S+) (\S+) (\d+)$} $line -> trial state count]} {
                    error "$path has a garbled trial line: $line"
                }
                incr trial_lines
                incr unknown_sum $count
            }
            UNKNOWN {
                if {![regexp {^UNKNOWN \S+: \S+ is [xXzZ] at } $line]} {
                    error "$path has a garbled unknown-output line: $line"
                }
                incr unknown_lines
            }
            MISSED {
                if {![regexp {^MISSED \S+: .+$} $line]} {
                    error "$path has a garbled missed-target line: $line"
                }
                incr missed_lines
            }
            STATE {
                if {[regexp {^STATE (\S+) reset (\d+)$} $line -> state count] && $count > 0} {
                    dict set reset_states $state $count
                } elseif {[regexp {^STATE (\S+) missed$} $line -> state]} {
                    lappend missed_states $state
                } else {
                    error "$path has a garbled state line: $line"
                }
            }
        }
    }

    if {$trial_lines != $trials} {
        error "the summary of $path counts $trials trials but $trial_lines TRIAL lines were printed"
    }
    if {$unknown_sum != $unknown} {
        error "the summary of $path counts $unknown unknown outputs but its trials add up to $unknown_sum"
    }
    if {$unknown_lines != $unknown} {
        error "the summary of $path counts $unknown unknown outputs but $unknown_lines UNKNOWN lines were printed"
    }
    if {$missed_lines != $targets_missed} {
        error "the summary of $path counts $targets_missed missed targets but $missed_lines MISSED lines were printed"
    }
    if {[dict size $reset_states] != $reached} {
        error "the summary of $path counts $reached states reached but [dict size $reset_states] were listed"
    }
    if {$reached + [llength $missed_states] > $states} {
        error "$path lists more states than its summary's $states"
    }
    return [dict create trials $trials targets_missed $targets_missed reached $reached states $states \
        unknown $unknown reset_states $reset_states missed_states $missed_states]
}
