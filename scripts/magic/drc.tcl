# Magic DRC in style drc(full) on a layout (a cell or a placement of cells).
# CQ_MAG: layout; CQ_OUT: result file "PASS|FAIL <count> <first rules>".
source [file join [file dirname [info script]] common.tcl]
cq::open_mag [cq::arg CQ_MAG]
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
set whys {}
foreach {why boxes} [drc listall why] { lappend whys "[llength $boxes]x $why" }
cq::result [cq::arg CQ_OUT] [expr {$count == 0 ? "PASS" : "FAIL"}] "$count errors [join [lrange $whys 0 2] {; }]"
quit -noprompt
