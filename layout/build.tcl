# Magic batch entry: draws the cell named by CELL from the sizes file SIZES and writes CELL.gds
set root [file normalize [file join [file dirname [info script]] ..]]

proc build_cell {root} {
    if {![info exists ::env(CELL)]} {
        error "build: CELL is not set"
    }
    set cell $::env(CELL)
    set sizes_path [file join $root sizes sar10.tcl]
    if {[info exists ::env(SIZES)] && $::env(SIZES) ne ""} {
        set sizes_path [file join $root $::env(SIZES)]
    }
    set generator [file join $root layout $cell.tcl]
    if {![file exists $generator]} {
        error "build: no layout generator for cell '$cell'"
    }
    file delete $cell.gds

    foreach file {sizes comparator bootstrap_switch cdac} {
        source [file join $root aquas $file.tcl]
    }
    source [file join $root layout devices.tcl]
    source $generator
    units internal
    set sizes [::aquas::sizes::read $sizes_path]
    lassign [::aquas::layout::${cell}::draw $sizes $cell] width height
    puts [format "build: %s is %.3f um by %.3f um" $cell [expr {$width * 0.005}] [expr {$height * 0.005}]]

    select top cell
    gds write $cell.gds
}

if {[catch {build_cell $root} message]} {
    puts stderr "build: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
