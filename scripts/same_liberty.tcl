#!/usr/bin/env tclsh
# Is a regenerated Liberty the committed one?  Token by token; numbers are normalised to 4
# significant digits first (ngspice's last digits may differ between machines).
# usage: same_liberty.tcl COMMITTED FRESH RESULT
lassign $argv committed fresh result
proc tokens {file} {
    set f [open $file]; set t [read $f]; close $f
    set t [regsub {/\*.*?\*/} $t ""]
    lmap w [regexp -all -inline {[^\s,;"(){}\\]+} $t] {
        expr {[string is double -strict $w] ? [format %.4g $w] : $w}
    }
}
set out [open $result w]
if {![file exists $committed]} { puts $out "FAIL $committed missing: run make liberty and commit"; close $out; exit }
if {![file exists $fresh]} { puts $out "FAIL the generator wrote no $fresh"; close $out; exit }
set a [tokens $committed]; set b [tokens $fresh]
set diff -1
for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
    if {[lindex $a $i] ne [lindex $b $i]} { set diff $i; break }
}
if {$diff < 0} {
    puts $out "PASS [file tail $committed] equals a fresh generation ([llength $a] tokens, numbers at 4 digits)"
} else {
    puts $out "FAIL [file tail $committed] differs at token $diff: '[lindex $a $diff]' vs '[lindex $b $diff]' (run make liberty and commit)"
}
close $out
