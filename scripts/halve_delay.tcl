#!/usr/bin/env tclsh
# Damage for the Liberty re-simulation check: halve one delay value in a copy of a Liberty file.
# usage: halve_delay.tcl IN OUT "LIBCELL PIN RELATED TABLE I J"
lassign $argv in out pick
lassign $pick cell pin rel tab i j
set f [open $in]; set t [read $f]; close $f
# locate the cell, then its output pin, then the arc's table (first of each after the previous)
set c [string first "cell ($cell)" $t]
set p [string first "\n    pin ($pin)" $t $c]
set r [string first "related_pin : \"$rel\"" $t $p]
set tb [string first "$tab (cq_5x5)" $t $r]
set v [string first "values (" $t $tb]
set e [string first ");" $t $v]
if {$c < 0 || $p < 0 || $r < 0 || $tb < 0} { puts stderr "error: $pick not found in $in"; exit 2 }
set body [string range $t [expr {$v + 8}] [expr {$e - 1}]]
set rows [regexp -all -inline {"[^"]*"} $body]
set row [split [string trim [lindex $rows $i] \"] ,]
set old [string trim [lindex $row $j]]
lset row $j " [format %.5g [expr {$old / 2.0}]]"
set new [string map [list [lindex $rows $i] "\"[string trimleft [join $row ,]]\""] $body]
set t "[string range $t 0 [expr {$v + 7}]]$new[string range $t $e end]"
set f [open $out w]; puts -nonewline $f $t; close $f
puts "halved $cell $rel->$pin $tab \[$i,$j\]: $old -> [expr {$old / 2.0}]"
