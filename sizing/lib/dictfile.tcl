namespace eval dictfile {}

# Reads a plain Tcl dict file; leading and whole-line comments are dropped.
proc dictfile::read {path} {
    if {![file readable $path]} {
        error "$path: file is missing or unreadable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body} message]} {
        error "$path: not a Tcl dict ($message)"
    }
    if {[dict size $body] == 0} {
        error "$path: no entries"
    }
    return $body
}

proc dictfile::number {path data key} {
    if {![dict exists $data {*}$key]} {
        error "$path: key '[join $key .]' is missing"
    }
    set value [dict get $data {*}$key]
    if {![string is double -strict $value]} {
        error "$path: key '[join $key .]' is not a number: '$value'"
    }
    return $value
}

proc dictfile::numbers {path data key {length {}}} {
    if {![dict exists $data {*}$key]} {
        error "$path: key '[join $key .]' is missing"
    }
    set values [dict get $data {*}$key]
    if {[catch {llength $values} count] || $count == 0} {
        error "$path: key '[join $key .]' is not a list of numbers"
    }
    if {$length ne {} && $count != $length} {
        error "$path: key '[join $key .]' has $count values, $length expected"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$path: key '[join $key .]' holds a value that is not a number: '$value'"
        }
    }
    return $values
}
