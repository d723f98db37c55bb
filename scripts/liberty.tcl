#!/usr/bin/env tclsh
# Liberty generator: every arc of every cell at one corner in ONE ngspice session, from the
# extracted (R+C) netlists; writes lib/sky130_cq_mv__<corner>.lib (committed).
# usage: liberty.tcl CORNER OUT.lib WORKDIR CELL...
#   Tables: 5 input slews x 5 loads; delay 50 %-50 %, transitions 20-80 %; internal energy per edge
#   (supply energy minus the load's C V^2 on a rising output); input capacitance by charge
#   integration; leakage per input state.  Quaternary inputs: arcs are measured for a step between
#   the two adjacent levels that cross the cell's decision, delay from the step's midpoint.
# The committed file is replaced only when the whole corner succeeded.
source [file join [file dirname [info script]] cells.tcl]
lassign $argv corner out work
set cells [lrange $argv 3 end]
if {$corner ni $cq::corners} { puts stderr "error: unknown corner '$corner' (known: $cq::corners)"; exit 2 }
set slews {0.05 0.1 0.2 0.5 1.0}          ;# ns, 20-80 %
set loads {0.002 0.005 0.01 0.02 0.05}    ;# pF
set vdd $cq::vdd
file mkdir $work
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc fmt {v} { format %.5g $v }

# ---- what to measure: functions, arcs, states ---------------------------------------------------
# build folder of the extracted netlists (CQ_BUILD), and the ngspice to run (CQ_NGSPICE), for tests
set build [expr {[info exists env(CQ_BUILD)] ? $env(CQ_BUILD) : "$cq_root/build"}]
set ngspice [expr {[info exists env(CQ_NGSPICE)] ? $env(CQ_NGSPICE) : "ngspice"}]
foreach cell $cells {
    set pex $build/$cell/cell.pex.spice
    if {![file exists $pex]} { puts stderr "error: $pex missing: no extracted netlist for $cell (make build/$cell/cell.pex.spice)"; exit 2 }
    set info [cq::cell_info $cell]
    set kind($cell) [dict get $info kind]
    set comps($cell) [dict get $info complements]
    set ins($cell) [lmap p [dict get $info inputs] {expr {[dict exists $comps($cell) $p] ? [continue] : $p}}]
    set outs($cell) [dict get $info outputs]
    set settle($cell) [dict get $info settle]     ;# ns between an edge and the next
    set radix($cell) [expr {$kind($cell) eq "quaternary" ? 4 : 2}]
    set ports($cell) [cq::subckt_ports $pex [cq::libcell $cell]]
    set n [llength $ins($cell)]
    set codes {}
    for {set c 0} {$c < $radix($cell) ** $n} {incr c} { lappend codes $c }
    set table($cell) {}
    if {$kind($cell) in {logic quaternary tie}} {
        set table($cell) [cq::run_model $cell $ins($cell) $comps($cell) $radix($cell) $codes $work/$cell]
    }
    # arcs: for each input, output and adjacent pair of input values that flips the output
    set arcs($cell) {}
    foreach o $outs($cell) {
        set oi [lsearch $outs($cell) $o]
        for {set i 0} {$i < $n} {incr i} {
            set found {}
            foreach c $codes {
                set d [cq::digit $c $i $n $radix($cell)]
                if {$d == $radix($cell) - 1} continue
                set c2 [expr {$c + $radix($cell) ** ($n - 1 - $i)}]
                set y1 [lindex $table($cell) $c $oi]; set y2 [lindex $table($cell) $c2 $oi]
                if {$y1 ne $y2} { lappend found [list $c $c2 [expr {$y2 eq "1" ? "positive_unate" : "negative_unate"}]] }
            }
            if {![llength $found]} continue
            set senses [lsort -unique [lmap f $found {lindex $f 2}]]
            set sense [expr {[llength $senses] > 1 ? "non_unate" : [lindex $senses 0]}]
            # measure the first sensitising pair (for non-unate cells such as xor: one of each)
            foreach s $senses {
                set f [lsearch -inline -index 2 $found $s]
                lappend arcs($cell) [list $o [lindex $ins($cell) $i] $i {*}[lrange $f 0 1] $sense $s]
            }
        }
    }
}

# ---- the deck: one instance per (arc, slew, load), per input pin (capacitance), per state ------
# One circuit per cell, all sourced by one control script: one ngspice session per corner, while
# each transient stays small (one circuit of every instance of every cell needed > 10 GB).
set control "* sky130_cq_mv characterisation at $corner: one session, one circuit per cell\n.control\n"
set k 0; set mk 0
proc level {cell code i} {
    global radix ins vdd
    expr {[cq::digit $code $i [llength $ins($cell)] $radix($cell)] * $vdd / ($radix($cell) - 1)}
}
# instance k of cell: inputs from a list of {pin pwl-or-dc}, its own supply source VP$k
proc instance {cell k drives outload} {
    global deck ports comps
    append deck "VP$k vp$k 0 $::vdd\n"
    set nodes {}
    foreach p $ports($cell) {
        switch -- $p {
            VPWR { lappend nodes vp$k } VPB { lappend nodes vp$k } VGND - VNB { lappend nodes VGND }
            default { lappend nodes ${p}_$k }
        }
    }
    append deck "X$k [join $nodes { }] [cq::libcell $cell]\n"
    lappend ::saves i(VP$k)
    foreach {p src} $drives {
        append deck "V${p}_$k ${p}_$k 0 $src\n"
        lappend ::saves v(${p}_$k) i(V${p}_$k)
        dict for {pn pt} $comps($cell) { if {$pt eq $p} { append deck "E${pn}_$k ${pn}_$k 0 vp$k ${p}_$k 1\n" } }
    }
    foreach o $outload { append deck "C${o}_$k ${o}_$k 0 $::cload\n"; lappend ::saves v(${o}_$k) }
}
set t0 0.5
foreach cell $cells {
    set n [llength $ins($cell)]
    set deck "* $cell at $corner\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner\n"
    # KLU and a tight truncation-error control: as accurate as 20 ps fixed steps (within 2.5 %),
    # several times faster on the larger cells
    append deck ".include [file normalize $build/$cell/cell.pex.spice]\n.temp $cq::temperature\n.option noinit klu reltol=1e-4 trtol=1\nVGND VGND 0 0\n"
    set meas {}; set saves {}; set tstop 0
    # one instance per (input step, load): its input steps through every slew in turn, a rising
    # and a falling edge each, and every output that step moves is measured on it (instances cost
    # memory and time in ngspice; a longer stimulus costs little)
    set groups [dict create]
    foreach arc $arcs($cell) {
        lassign $arc o pin i c1 c2 sense s
        dict lappend groups [list $pin $i $c1 $c2] $arc
    }
    dict for {key group} $groups {
        lassign $key pin i c1 c2
        set npos [llength [lsearch -all -index 6 $group positive_unate]]
        set lo [level $cell $c1 $i]; set hi [level $cell $c2 $i]; set mid [expr {($lo + $hi) / 2}]
        foreach load $loads {
            set ::cload ${load}p
            set pwl "0 $lo"; set t $t0
            foreach slew $slews {
                set ramp [expr {$slew / 0.6}]; set window [expr {$ramp + $settle($cell)}]
                set edges {}
                foreach ie {rise fall} from [list $lo $hi] to [list $hi $lo] {
                    append pwl " ${t}n $from [expr {$t + $ramp}]n $to"
                    lappend edges $ie $t
                    set t [expr {$t + $window}]
                }
                foreach arc $group {
                    lassign $arc o - - - - sense s
                    # input rising edge gives output rise (positive) or fall (negative), and back
                    set e1 [expr {$s eq "positive_unate" ? "rise" : "fall"}]; set e2 [expr {$e1 eq "rise" ? "fall" : "rise"}]
                    foreach edge [list $e1 $e2] {ie ts} $edges {
                        set lo20 [expr {0.2*$vdd}]; set hi80 [expr {0.8*$vdd}]
                        lappend meas "meas tran d${edge}_$mk trig v(${pin}_$k) val=$mid $ie=1 td=${ts}n targ v(${o}_$k) val=[expr {$vdd/2}] $edge=1 td=${ts}n"
                        if {$edge eq "rise"} {
                            lappend meas "meas tran t${edge}_$mk trig v(${o}_$k) val=$lo20 rise=1 td=${ts}n targ v(${o}_$k) val=$hi80 rise=1 td=${ts}n"
                        } else {
                            lappend meas "meas tran t${edge}_$mk trig v(${o}_$k) val=$hi80 fall=1 td=${ts}n targ v(${o}_$k) val=$lo20 fall=1 td=${ts}n"
                        }
                        # supply energy is the whole cell's: shared by the outputs this step moves
                        lappend meas "meas tran q${edge}_$mk integ i(VP$k) from=${ts}n to=[expr {$ts + $window}]n"
                    }
                    lappend point($cell,$o,$pin,$s) [list $slew $load $mk $c1 $c2 $window [llength $group] $npos]
                    incr mk
                }
            }
            set tstop [expr {max($tstop, $t)}]
            set drives {}
            for {set j 0} {$j < $n} {incr j} {
                set p [lindex $ins($cell) $j]
                lappend drives $p [expr {$j == $i ? "PWL($pwl)" : [level $cell $c1 $j]}]
            }
            instance $cell $k $drives $outs($cell)
            incr k
        }
    }
    # input capacitance: charge into each input on a 0.1 ns edge, other inputs at state 0
    foreach pin $ins($cell) {
        set i [lsearch $ins($cell) $pin]
        set top [expr {$radix($cell) == 4 ? $vdd : $vdd}]
        set drives {}
        for {set j 0} {$j < $n} {incr j} {
            set p [lindex $ins($cell) $j]
            if {$j == $i} { lappend drives $p "PWL(0 0 ${t0}n 0 [expr {$t0+0.1/0.6}]n $top)" } else { lappend drives $p 0 }
        }
        set ::cload 0.002p
        instance $cell $k $drives $outs($cell)
        lappend meas "meas tran qin_$k integ i(V${pin}_$k) from=${t0}n to=[expr {$t0 + $settle($cell)}]n"
        set capk($cell,$pin) $k
        incr k
    }
    # leakage in every input state (quaternary: every level combination)
    for {set c 0} {$c < $radix($cell) ** $n} {incr c} {
        set drives {}
        for {set j 0} {$j < $n} {incr j} { lappend drives [lindex $ins($cell) $j] [level $cell $c $j] }
        set ::cload 0.002p
        instance $cell $k $drives $outs($cell)
        lappend meas "meas tran leak_$k avg i(VP$k) from=TLEAK0 to=TLEAK1"
        set leakk($cell,$c) $k
        incr k
    }
    # leakage averaged over the last settle/8 of a quiet tail; print step (and largest time step)
    # settle/20: 0.2 ns for a 4 ns window (the truncation-error control sets the real steps)
    set tstop [expr {$tstop + $settle($cell) / 4.0}]
    set meas [lmap m $meas {string map [list TLEAK0 [expr {$tstop - $settle($cell) / 8.0}]n TLEAK1 ${tstop}n] $m}]
    append deck ".save [join $saves { }]\n.end\n"
    spit $work/$cell.cir $deck
    append control "source $cell.cir\ntran [expr {$settle($cell) / 20.0}]n ${tstop}n\n[join $meas \n]\nremcirc\n"
}
append control ".endc\n.end\n"
spit $work/char_$corner.spice $control
file copy -force $::env(PDK_ROOT)/sky130A/libs.tech/combined/spinit $work/.spiceinit
puts "liberty  $corner: [llength $cells] cells, $k instances, one ngspice session"
set cwd [pwd]; cd $work
file delete char_$corner.log
set status [catch {exec $ngspice -b char_$corner.spice > char_$corner.log 2>@1}]
cd $cwd
set m [dict create]
if {![file exists $work/char_$corner.log]} { puts stderr "error: ngspice ($ngspice) did not run at $corner; $out left untouched"; exit 1 }
foreach line [split [slurp $work/char_$corner.log] \n] {
    if {[regexp {^\s*(\S+)\s*=\s*([-+0-9.eE]+)} $line -> key v]} { dict set m [string tolower $key] $v }
}
if {![dict size $m]} { puts stderr "error: ngspice failed at $corner (see $work/char_$corner.log); $out left untouched"; exit 1 }
proc get {key} {
    global m work corner out
    if {![dict exists $m $key]} { puts stderr "error: measurement $key missing at $corner (see $work/char_$corner.log); $out left untouched"; exit 1 }
    return [dict get $m $key]
}

# ---- write the Liberty ------------------------------------------------------------------------------
proc sop {cell oi} {
    # sum of products of the true inputs from the model's truth table (binary cells)
    global table ins
    set terms {}
    set n [llength $ins($cell)]
    for {set c 0} {$c < [llength $table($cell)]} {incr c} {
        if {[lindex $table($cell) $c $oi] ne "1"} continue
        set lits {}
        for {set j 0} {$j < $n} {incr j} {
            set p [lindex $ins($cell) $j]
            lappend lits [expr {[cq::digit $c $j $n 2] ? $p : "!$p"}]
        }
        lappend terms "([join $lits &])"
    }
    if {![llength $terms]} { return 0 }
    if {[llength $terms] == [llength $table($cell)]} { return 1 }
    return [join $terms |]
}
proc table2d {name values} {
    global slews loads
    set rows {}
    foreach slew $slews { lappend rows "\"[join [lmap load $loads {fmt [dict get $values $slew,$load]}] {, }]\"" }
    return "        $name (cq_5x5) {\n          index_1 (\"[join $slews {, }]\");\n          index_2 (\"[join $loads {, }]\");\n          values ([join $rows ", \\\n                  "]);\n        }\n"
}
set L "/* sky130_cq_mv at $corner, $vdd V, $cq::temperature C. Generated by scripts/liberty.tcl from the extracted (R+C)\n"
append L "   layouts; do not edit.  Delay thresholds 50 %, slew thresholds 20-80 %.  Quaternary input pins\n"
append L "   (comparators and what is built from them) are timed for a one-level step across the cell's\n"
append L "   decision, from the step's midpoint; Liberty itself knows two levels only (docs/liberty.md). */\n"
append L "library (${cq::lib}__$corner) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
append L "  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n"
append L "  nom_process : 1;\n  nom_voltage : $vdd;\n  nom_temperature : $cq::temperature;\n"
append L "  operating_conditions ($corner) { process : 1; voltage : $vdd; temperature : $cq::temperature; }\n  default_operating_conditions : $corner;\n"
append L "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
append L "  slew_lower_threshold_pct_rise : 20;\n  slew_upper_threshold_pct_rise : 80;\n  slew_lower_threshold_pct_fall : 20;\n  slew_upper_threshold_pct_fall : 80;\n  slew_derate_from_library : 1;\n"
append L "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n  default_inout_pin_cap : 0;\n  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n  default_leakage_power_density : 0;\n"
append L "  voltage_map (VPWR, $vdd);\n  voltage_map (VGND, 0);\n  voltage_map (VPB, $vdd);\n  voltage_map (VNB, 0);\n"
append L "  lu_table_template (cq_5x5) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
append L "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  }\n"
append L "  power_lut_template (cq_5x5) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
append L "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  }\n"
foreach cell [lsort $cells] {
    set n [llength $ins($cell)]
    set w [cq::cell_width $cq_root/cells/$cell/[cq::libcell $cell].mag]
    append L "  cell ([cq::libcell $cell]) {\n    area : [fmt [expr {$w * $cq::row_height}]];\n"
    switch $kind($cell) {
        tap { append L "    is_physical : true;\n    dont_touch : true;\n" }
        fill { append L "    is_filler_cell : true;\n    dont_touch : true;\n" }
    }
    set pgs [expr {$kind($cell) eq "tap" ? {VPWR VGND} : {VPWR VGND VPB VNB}}]
    foreach pg $pgs {
        set type [dict get {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} $pg]
        append L "    pg_pin ($pg) { voltage_name : $pg; pg_type : $type;[expr {$pg in {VPB VNB} ? " physical_connection : device_layer;" : ""}] }\n"
    }
    # leakage
    set total 0.0; set nstates 0
    if {[info exists leakk($cell,0)]} {
        for {set c 0} {$c < $radix($cell) ** $n} {incr c} {
            set p [expr {-[get leak_$leakk($cell,$c)] * $vdd * 1e9}]
            set total [expr {$total + $p}]; incr nstates
            if {$radix($cell) == 2 && $n > 0} {
                set lits {}
                for {set j 0} {$j < $n} {incr j} { set q [lindex $ins($cell) $j]; lappend lits [expr {[cq::digit $c $j $n 2] ? $q : "!$q"}] }
                append L "    leakage_power () { when : \"[join $lits &]\"; value : [fmt $p]; related_pg_pin : VPWR; }\n"
            }
        }
        append L "    cell_leakage_power : [fmt [expr {$total / $nstates}]];\n"
    }
    foreach p [concat $ins($cell) [dict keys $comps($cell)]] {
        set c 0.0
        if {[info exists capk($cell,$p)]} { set c [expr {abs([get qin_$capk($cell,$p)]) / $vdd * 1e12}] }
        append L "    pin ($p) {\n      direction : input;\n      capacitance : [fmt $c];\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n    }\n"
    }
    set oi 0
    foreach o $outs($cell) {
        append L "    pin ($o) {\n      direction : output;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
        if {$radix($cell) == 2} { append L "      function : \"[sop $cell $oi]\";\n" }
        foreach arc $arcs($cell) {
            lassign $arc ao pin i c1 c2 sense s
            if {$ao ne $o} continue
            set e1 [expr {$s eq "positive_unate" ? "rise" : "fall"}]
            set vals [dict create]
            foreach pt $point($cell,$o,$pin,$s) {
                lassign $pt slew load k c1 c2 window shared npos
                foreach edge {rise fall} {
                    dict set vals d$edge,$slew,$load [get d${edge}_$k]
                    dict set vals t$edge,$slew,$load [get t${edge}_$k]
                    # supply energy, minus the load's C V^2 on a rising output and the static power of the
                    # state the edge ends in over the window: what remains is the cell's internal energy
                    set after [expr {($edge eq $e1) ? $c2 : $c1}]
                    # one input step moves `shared` outputs; those rising charge their loads
                    set rising [expr {($edge eq $e1) ? $npos : $shared - $npos}]
                    set e [expr {(-[get q${edge}_$k] * $vdd + [get leak_$leakk($cell,$after)] * $vdd * $window * 1e-9
                                  - $rising * $load * 1e-12 * $vdd * $vdd) / $shared}]
                    dict set vals e$edge,$slew,$load [expr {$e * 1e12}]
                }
            }
            set sub {}
            foreach edge {rise fall} { foreach {q x} [list d cell_$edge t ${edge}_transition] {
                set t [dict create]
                foreach slew $slews { foreach load $loads { dict set t $slew,$load [expr {[dict get $vals $q$edge,$slew,$load] * 1e9}] } }
                append sub [table2d $x $t]
            } }
            append L "      timing () {\n        related_pin : \"$pin\";\n        timing_sense : $s;\n$sub      }\n"
            set pw {}
            foreach edge {rise fall} {
                set t [dict create]
                foreach slew $slews { foreach load $loads { dict set t $slew,$load [dict get $vals e$edge,$slew,$load] } }
                append pw [table2d ${edge}_power $t]
            }
            append L "      internal_power () {\n        related_pin : \"$pin\";\n        related_pg_pin : VPWR;\n$pw      }\n"
        }
        if {$kind($cell) eq "tie"} { append L "      function : \"[lindex $table($cell) 0 $oi]\";\n" }
        append L "    }\n"
        incr oi
    }
    append L "  }\n"
    puts "liberty  $corner [format %-10s $cell] [llength $arcs($cell)] arcs"
}
append L "}\n"
spit $out.tmp $L
file rename -force $out.tmp $out
puts "liberty  $out"
