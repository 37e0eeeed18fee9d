# Writes one record for the make_records.tcl generators under tests/cases: the
# header line, the generator's "made by" line from the global made, then the rows,
# into the global folder out (the generator's own folder unless it was given one).
proc write {name header rows} {
    global out made
    set channel [open [file join $out $name] w]
    puts $channel $header
    puts $channel $made
    puts $channel [join $rows \n]
    close $channel
}
