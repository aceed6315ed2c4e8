# Runs every tests/*.test in its own tclsh from the project root. A failing test fails the run
# unless tests/misses.txt lists it; a listed miss that passes fails the run too, so the list stays true.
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

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set failed {}
set broken {}
set total 0
foreach file [lsort [glob tests/$pattern.test]] {
    puts "== $file"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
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
