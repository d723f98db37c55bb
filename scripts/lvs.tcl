#!/usr/bin/env tclsh
# netgen LVS of an extracted netlist against the hand CDL; netgen exits 0 on mismatch,
# so the verdict is read from its report.
# usage: lvs.tcl LAYOUT_SPICE SCHEMATIC_CDL SUBCKT REPORT RESULT
source [file join [file dirname [info script]] cells.tcl]
lassign $argv layout cdl subckt report result
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach f [list $layout $cdl] {
    if {![file exists $f]} { puts stderr "error: $f missing"; exit 2 }
}
catch {exec netgen -batch lvs "$layout $subckt" "$cdl $subckt" $setup $report >@ stdout 2>@ stderr}
set f [open $report]; set text [read $f]; close $f
set problems {}
# A cell without devices (tap, fill) has nothing for netgen to match: it must then be
# device-free in both netlists, and its pins must still agree.
proc devices {file} {
    set f [open $file]; set n [regexp -all -line {^\s*[XxMm]\S*\s} [read $f]]; close $f
    return $n
}
if {[devices $cdl] == 0} {
    if {[devices $layout] != 0} { lappend problems "layout has [devices $layout] devices, schematic none" }
} elseif {![regexp {Final result: Circuits match uniquely\.} $text]} { lappend problems "circuits do not match uniquely" }
if {[regexp -nocase {property errors} $text]} { lappend problems "property errors" }
if {[regexp {Cell pin lists for .* altered to match|pin.*mismatch|Pin mismatch} $text]} { lappend problems "pin mismatch" }
if {![regexp {Cell pin lists are equivalent\.} $text]} { lappend problems "pin lists not equivalent" }
set status [expr {[llength $problems] ? "FAIL" : "PASS"}]
set f [open $result w]; puts $f "$status [expr {$status eq "PASS" ? ([devices $cdl] ? "unique match" : "no devices, pins agree") : [join $problems {, }]}]"; close $f
