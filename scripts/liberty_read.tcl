# Reading the library's own Liberty files (as scripts/liberty.tcl writes them).
namespace eval lib {}
# (Tcl regexps: the first quantifier decides greediness for the whole expression, so each starts non-greedy)
# timing groups: cell -> list of {outpin relpin sense table index1 index2 values}
proc lib::tables {text} {
    set res {}
    foreach {- cell body} [regexp -all -inline {cell \((\S+?)\) \{(.*?)\n  \}} $text] {
        foreach {- pin pbody} [regexp -all -inline {\n    pin \((\S+?)\) \{(.*?)\n    \}} $body] {
            foreach {- rel sense tbody} [regexp -all -inline {timing \(\) \{\s*?related_pin : "(\S+?)";\s*timing_sense : (\S+?);(.*?)\n      \}} $pbody] {
                foreach {- tab i1 i2 vals} [regexp -all -inline {(cell_rise|cell_fall) \(cq_5x5\) \{\s*?index_1 \("([^"]*?)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);} $tbody] {
                    set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] {split [string map {\" "" " " ""} $r] ,}]
                    lappend res [list $cell $pin $rel $sense $tab [split [string map {" " ""} $i1] ,] [split [string map {" " ""} $i2] ,] $rows]
                }
            }
        }
    }
    return $res
}

# cell -> dict of area, leakage (nW), pin capacitances (pF)
proc lib::cells {text} {
    set res [dict create]
    foreach {- cell body} [regexp -all -inline {cell \((\S+?)\) \{(.*?)\n  \}} $text] {
        set d [dict create]
        regexp {area : ([0-9.eE+-]+);} $body -> area; dict set d area $area
        if {[regexp {cell_leakage_power : ([0-9.eE+-]+);} $body -> lk]} { dict set d leakage $lk }
        foreach {- pin pbody} [regexp -all -inline {\n    pin \((\S+?)\) \{(.*?)\n    \}} $body] {
            if {[regexp {direction : input;\s*capacitance : ([0-9.eE+-]+);} $pbody -> c]} { dict set d cap,$pin $c }
        }
        dict set res $cell $d
    }
    return $res
}
# bilinear interpolation of a table at (slew, load)
proc lib::at {i1 i2 rows slew load} {
    set bracket {{xs x} {
        for {set k 0} {$k < [llength $xs] - 2} {incr k} { if {$x <= [lindex $xs [expr {$k+1}]]} break }
        list $k [expr {($x - [lindex $xs $k]) / ([lindex $xs [expr {$k+1}]] - [lindex $xs $k])}]
    }}
    lassign [apply $bracket $i1 $slew] i fi
    lassign [apply $bracket $i2 $load] j fj
    set v00 [lindex $rows $i $j]; set v01 [lindex $rows $i [expr {$j+1}]]
    set v10 [lindex $rows [expr {$i+1}] $j]; set v11 [lindex $rows [expr {$i+1}] [expr {$j+1}]]
    expr {(1-$fi)*(1-$fj)*$v00 + (1-$fi)*$fj*$v01 + $fi*(1-$fj)*$v10 + $fi*$fj*$v11}
}
