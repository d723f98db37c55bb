#!/usr/bin/env tclsh
# Collect every check result under build/ into a cell x check table, list the failures, and end
# with "N passed, N failed".  Exit status 1 when anything failed or a check left no result.
#   build/<cell>/check/<check>.txt : per-cell pipeline checks
#   build/lib/check/<check>.txt     : library-wide checks
#   build/damage/<name>/result.txt  : damaged copies (PASS means the damage was caught)
source [file join [file dirname [info script]] cells.tcl]
set b [lindex $argv 0]
set expected [lrange $argv 1 end]   ;# check names each cell must have
# -cells LIST (make test CELL=...): only these cells, no library checks or damaged copies
set only {}
if {[lindex $expected 0] eq "-cells"} { set only [lindex $expected 1]; set expected [lrange $expected 2 end] }
proc read_result {file} {
    set f [open $file]; set line [string trim [gets $f]]; close $f
    if {![regexp {^(PASS|FAIL) ?(.*)$} $line -> s d]} { return [list FAIL "unreadable result: $line"] }
    return [list $s $d]
}
set pass 0; set fail 0; set failures {}
proc count {name status detail} {
    global pass fail failures
    if {$status eq "PASS"} { incr pass } else { incr fail; lappend failures "$name: $detail" }
}
set cells [lsort [lmap d [glob -nocomplain -type d $b/*/check] {file tail [file dirname $d]}]]
set cells [lsearch -all -inline -not -exact $cells lib]
if {[llength $only]} { set cells [lmap c $cells { if {$c in $only} { set c } else continue }] }
set checks $expected
foreach c $cells {
    foreach f [glob -nocomplain $b/$c/check/*.txt] {
        set k [file rootname [file tail $f]]
        if {$k ni $checks} { lappend checks $k }
    }
}
puts "\n## Per-cell checks\n"
puts "| cell | [join $checks { | }] |"
puts "|[string repeat ---| [expr {[llength $checks] + 1}]]"
foreach c $cells {
    set row {}
    foreach k $checks {
        set f $b/$c/check/$k.txt
        if {![file exists $f]} {
            # a check every cell owes is missing: a failure; a cell-specific one: not applicable
            if {$k in $expected} { count "$c $k" FAIL "no result (step did not run or crashed)"; lappend row MISSING } else { lappend row - }
            continue
        }
        lassign [read_result $f] s d
        count "$c $k" $s $d
        lappend row [expr {$s eq "PASS" ? "pass" : "**FAIL**"}]
    }
    puts "| $c | [join $row { | }] |"
}
foreach {title pattern} [list "Library checks" $b/lib/check/*.txt "Damaged copies (pass = damage caught)" $b/damage/*/result.txt] {
    set files [expr {[llength $only] ? {} : [lsort [glob -nocomplain $pattern]]}]
    if {![llength $files]} continue
    puts "\n## $title\n\n| check | result | detail |\n|---|---|---|"
    foreach f $files {
        set name [expr {[string match *damage* $f] ? [file tail [file dirname $f]] : [file rootname [file tail $f]]}]
        lassign [read_result $f] s d
        count $name $s $d
        puts "| $name | [expr {$s eq "PASS" ? "pass" : "**FAIL**"}] | [string range $d 0 100] |"
    }
}
if {[llength $failures]} { puts "\nFailures:"; foreach l $failures { puts "- $l" } }
puts "\n$pass passed, $fail failed"
exit [expr {$fail > 0 || $pass == 0}]
