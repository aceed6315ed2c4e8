# Runs every tests/*.test in its own tclsh from the project root, two files at a time (-jobs N for
# another count). A failing test fails the run unless tests/misses.txt lists it; a listed miss that
# passes fails the run too, so the list stays true.
# usage: tclsh tests/all.tcl ?-jobs N? ?pattern?
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set misses {}
set channel [open tests/misses.txt r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        puts "tests/misses.txt: unreadable line '$line'"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

set jobs 2
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "tests/all.tcl: -jobs needs a whole number of at least 1, not '$jobs'"
        exit 1
    }
}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set files [lsort [glob tests/$pattern.test]]

# sizing.test sizes the design several times and takes the longest, so it starts first. A file
# that runs signoff extract writes build/extracted, so no two such files run at once.
set queue [concat [lsearch -all -inline -exact $files tests/sizing.test] [lsearch -all -inline -not -exact $files tests/sizing.test]]
foreach file $files {
    set channel [open $file r]
    set extracts($file) [string match "*signoff extract*" [read $channel]]
    close $channel
}
set running {}

proc extracting {} {
    foreach busy [dict values $::running] {
        if {$::extracts($busy)} {
            return 1
        }
    }
    return 0
}

proc fill {} {
    global queue running jobs extracts outputs
    foreach file $queue {
        if {[dict size $running] >= $jobs} break
        if {$extracts($file) && [extracting]} continue
        set channel [open |[list [info nameofexecutable] $file 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list drain $channel]
        dict set running $channel $file
        set outputs($file) {}
        set queue [lsearch -all -inline -not -exact $queue $file]
    }
    if {[dict size $running] == 0} {
        set ::finished 1
    }
}

# A file's exit status is not read: its tcltest summary and FAILED lines are
proc drain {channel} {
    global running outputs
    set file [dict get $running $channel]
    append outputs($file) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    dict unset running $channel
    fill
}

fill
vwait finished

set failed {}
set broken {}
set total 0
foreach file $files {
    puts "== $file"
    set output [string trimright $outputs($file) \n]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output -> count]} {
        lappend broken $file
        continue
    }
    incr total $count
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        lappend failed $name
    }
}

# tcltest names a failed test on two lines, at its start and at its end
set failed [lsort -unique $failed]
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
set stale {}
dict for {name reason} $misses {
    if {$name ni $failed && $pattern eq "*"} {
        lappend stale $name
    }
}

puts "tests: $total run, [llength $failed] failed, [llength $unlisted] not listed as misses"
foreach file $broken { puts "FAIL $file ended without a tcltest summary" }
foreach name $unlisted { puts "FAIL $name" }
foreach name $stale { puts "FAIL $name is listed in tests/misses.txt but did not fail" }
exit [expr {[llength $broken] + [llength $unlisted] + [llength $stale] > 0}]
