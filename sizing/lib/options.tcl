namespace eval options {}

# Value after a -name in an argument list, or the default when the name is absent
proc options::value {arguments name default} {
    set index [lsearch -exact $arguments $name]
    if {$index < 0} {
        return $default
    }
    if {$index + 1 >= [llength $arguments]} {
        error "option $name needs a value"
    }
    return [lindex $arguments [expr {$index + 1}]]
}
