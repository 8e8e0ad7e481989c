package provide logic 1.0

namespace eval logic {
    namespace export number lowest drc_violations
}

# the value in the one line of text that matches "LABEL VALUE" or "LABEL = VALUE"
proc logic::number {text label} {
    set values {}
    foreach line [split $text \n] {
        if {[string match "$label *" [string trim $line]]} {
            set rest [string trim [string range [string trim $line] [string length $label] end]]
            regsub {^=\s*} $rest {} rest
            lappend values $rest
        }
    }
    if {[llength $values] == 0} {
        error "logic: no line of $label"
    }
    if {[llength $values] > 1} {
        error "logic: $label printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "logic: $label is not a number: $value"
    }
    return $value
}

proc logic::lowest {values} {
    if {[llength $values] == 0} {
        error "logic: no values"
    }
    set low {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "logic: not a number: $value"
        }
        if {$low eq {} || $value < $low} {
            set low $value
        }
    }
    return $low
}

# the detailed router's report holds one "violation type" block a violation and is empty when clean
proc logic::drc_violations {path} {
    if {![file readable $path]} {
        error "logic: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne {}} {
        error "logic: $path holds no violation blocks but is not empty"
    }
    return $count
}
