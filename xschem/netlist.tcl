# batch netlist with the ERC messages as errors
# xschem exits with 0 after an error in this script, so every error ends in exit 1.
if {[catch {
    # xschem netlists a missing schematic as an empty circuit
    set schematic [xschem get schname]
    if {![file readable $schematic]} {
        error "cannot read $schematic"
    }

    set netlist [file join $::netlist_dir [xschem get netlist_name]]
    xschem netlist

    # xschem keeps open nets and the like for its GUI window, so we print them here
    set messages [string trim [regsub -all -line {^-+.*$} [xschem get infowindow_text] {}]]
    set file [open $netlist]
    set text [read $file]
    close $file
    if {[string match {*IS MISSING*} $text]} {
        append messages "\nmissing symbol, see $netlist.bad"
    }
    if {$messages ne ""} {
        file rename -force $netlist $netlist.bad
        error $messages
    }
} message]} {
    puts stderr "xschem: $message"
    exit 1
}
