namespace eval acdeck {
    # Kit library and section of each model an extracted or schematic netlist may name, at tt
    variable libraries {
        sg13_lv_nmos {cornerMOSlv.lib mos_tt}
        sg13_lv_pmos {cornerMOSlv.lib mos_tt}
        cap_cmim {cornerCAP.lib cap_typ}
        rppd {cornerRES.lib res_typ}
    }
}

# Port order of a subcircuit and the kit libraries its instances need. Ports match without
# regard to case; those in optional may be there or not.
proc acdeck::netlist {path cell ports optional what} {
    variable libraries
    if {![file readable $path]} {
        error "$path: $what netlist is missing"
    }
    set channel [open $path r]
    set text [regsub -all {\n\+} [read $channel] { }]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> order]} {
        error "$path: no .subckt $cell in the $what netlist"
    }
    set order [regexp -all -inline {\S+} $order]
    set spare [string toupper $optional]
    set required [lmap port [string toupper $order] {expr {$port in $spare ? [continue] : $port}}]
    if {[lsort $required] ne [lsort [string toupper $ports]]} {
        error "$path: $cell has ports '$order', not $ports"
    }
    set needed {}
    set devices 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} continue
        incr devices
        set model [lindex [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*] end]
        if {![dict exists $libraries $model]} {
            error "$path: no kit library is known for '$model'"
        }
        if {[dict get $libraries $model] ni $needed} {
            lappend needed [dict get $libraries $model]
        }
    }
    return [list $order $needed $devices]
}

# Writes the deck into its own folder with the kit's .spiceinit and runs ngspice on one thread
proc acdeck::simulate {folder name text} {
    global env
    set init [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "$init is missing"
    }
    file mkdir $folder
    file copy -force $init $folder
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $folder $name.log]
    set start [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $name.sp >& $name.log} message]
    cd $start
    if {$status} {
        if {[file readable $log]} {
            set channel [open $log r]
            set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
            close $channel
            set message [join [lmap line [lrange $lines end-2 end] {string trim $line}] "; "]
        }
        error "ngspice failed on [file join $folder $name.sp]: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return [list $log $output]
}

# Positive values of the lines 'TAG KEY VALUE' in an ngspice log, one for each key
proc acdeck::parse {path output tag keys} {
    set result [dict create]
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "$path:$number: simulator error '[string trim $line]'"
        }
        if {![regexp "^$tag\\M" $line]} continue
        if {![regexp "^$tag\\s+(\\S+)\\s+(\\S+)\\s*\$" $line -> key value] || $key ni $keys
                || ![string is double -strict $value] || $value <= 0} {
            error "$path:$number: garbled result '$line'"
        }
        if {[dict exists $result $key]} {
            error "$path:$number: a second result for $key"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$path: no result for $key"
        }
    }
    return $result
}
