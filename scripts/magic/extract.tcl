# Extract a cell.  CQ_MODE lvs: devices and connectivity only; pex: R and C.
# CQ_MAG: layout; CQ_OUT: SPICE file.  Runs in its own process: DRC in the same
# process before extraction has been seen to drop devices.
source [file join [file dirname [info script]] common.tcl]
set out [file normalize [cq::arg CQ_OUT]]
set work [file dirname $out]
cd $work
cq::open_mag [file normalize [cq::arg CQ_MAG]]
set mode [cq::arg CQ_MODE]
if {$mode eq "pex"} {
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    extresist tolerance 1
    extresist all
} else {
    extract all
    ext2spice lvs
}
ext2spice -o $out
quit -noprompt
