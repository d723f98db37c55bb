# Library helpers for tclsh scripts: cell names, folders, sizes read from the .mag.
set cq_root [file normalize [file join [file dirname [info script]] ..]]
source $cq_root/tech/template.tcl

proc cq::libcell {cell} { return "${cq::lib}__$cell" }
proc cq::cell_dir {cell} {
    set dir $::cq_root/cells/$cell
    if {![file isdirectory $dir]} {
        puts stderr "error: no cell '$cell': $dir does not exist (cells are folders under cells/)"
        exit 2
    }
    return $dir
}
proc cq::cells {} { lsort [lmap d [glob -type d $::cq_root/cells/*] {file tail $d}] }
# kind, inputs, outputs of a cell, from cells/<cell>/cell.tcl
proc cq::cell_info {cell} {
    set f [cq::cell_dir $cell]/cell.tcl
    if {![file exists $f]} { puts stderr "error: $f missing: it states the cell's kind, inputs and outputs"; exit 2 }
    set i [interp create -safe]
    $i invokehidden source $f
    set info [dict create]
    foreach v {kind inputs outputs} { dict set info $v [$i eval set $v] }
    dict set info complements {}
    # optional: complements {A_N A ...} (complement input -> its true input, driven inverted)
    foreach v {complements} { if {[$i eval info exists $v]} { dict set info $v [$i eval set $v] } }
    interp delete $i
    return $info
}
# FIXED_BBOX of a .mag file, in the file's internal units, and the file's scale (um per unit)
proc cq::mag_bbox {mag} {
    set f [open $mag]; set text [read $f]; close $f
    set scale 0.01
    if {[regexp {magscale\s+1\s+2} $text]} { set scale 0.005 }
    if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x0 y0 x1 y1]} {
        puts stderr "error: $mag has no FIXED_BBOX property"; exit 2
    }
    return [list $x0 $y0 $x1 $y1 $scale]
}
proc cq::cell_width {mag} {
    lassign [cq::mag_bbox $mag] x0 y0 x1 y1 scale
    return [expr {($x1 - $x0) * $scale}]
}
