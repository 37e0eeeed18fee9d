namespace eval ::aquas::gmid {
    # Lengths of the tables of each device. No pMOS of the converter is
    # longer than 1 um, so its longer table is left out to save sweep time.
    variable lengths {nfet_01v8_lvt {0.35 0.5 1 2} pfet_01v8_lvt {0.35 0.5 1}}

    # Finger widths of the tables of each device. The kit's LVT models are
    # binned in width (nMOS bins 0.42 to 1, 1 to 3, 3 to 5 and 5 to 7 um, pMOS
    # 0.42 to 0.55, 0.55 to 1, 1 to 3, 3 to 5 and 5 to 7 um), so a narrow
    # device is not a scaled wide one and every lookup is made at the
    # device's own width. No device is sized between 2 and 5 um today, where
    # the 3 um bin edge puts the interpolation 3 % to 4 % off. The pMOS is
    # swept at 0.56 um: at 0.55 um and a length of 1 um or more the kit picks
    # its narrow bin at the top edge, which stops ngspice at ff with "Fatal:
    # Pclm = -0.00701244 is not positive".
    variable widths {nfet_01v8_lvt {0.42 0.55 1 2 5} pfet_01v8_lvt {0.42 0.56 1 2 5}}

    # width of the datasheet plots
    variable plot_width 2

    variable vgs_step 0.025
    # The supply of the corner ends both axes
    variable vds_axis {0.025 0.1 0.2 0.4 0.6 0.8 1.0}
    variable vsb_axis {0 0.2 0.4 0.6 0.8 1.0}

    # Frequency of the small-signal capacitances and of the channel noise
    variable frequency 1e6

    # gmin sits across every junction and would add 1 pA a volt to the off current
    variable gmin 1e-15

    variable columns {vgs vds vsb id_w gm_id gm_gds gds_w cgg_w cgs_w cgd_w cdd_w ft gamma sth_w ioff_w}
    variable format 2
    variable tables
    variable listings
}

# Polarity of a device that the kit has and the sizer uses
proc ::aquas::gmid::polarity {device {kit sky130}} {
    set library [::aquas::ngspice::library $kit]
    set found 0
    foreach path [glob -nocomplain -directory [file join [file dirname $library] continuous] *.spice] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[regexp -line "^\\.subckt\\s+sky130_fd_pr__[string map {. \\.} $device]\\s" $text]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "gmid: the kit $kit has no device '$device'"
    }
    if {![dict exists $::aquas::sizes::models $device]} {
        error "gmid: device '$device' is not one the sizer uses ([dict keys $::aquas::sizes::models])"
    }
    return [dict get $::aquas::sizes::models $device polarity]
}

# +1 for an nFET, -1 for a pFET. The kit was checked once by polarity.
proc ::aquas::gmid::sign {device} {
    if {![dict exists $::aquas::sizes::models $device]} {
        error "gmid: device '$device' is not one the sizer uses ([dict keys $::aquas::sizes::models])"
    }
    return [expr {[dict get $::aquas::sizes::models $device polarity] eq "n" ? 1 : -1}]
}

# Axes of one corner: the supply ends VGS, VDS and VSB
proc ::aquas::gmid::axes {vdd} {
    variable vgs_step
    variable vds_axis
    variable vsb_axis
    set vgs {}
    for {set k 0} {$k * $vgs_step < $vdd - 1e-9} {incr k} {
        lappend vgs [format %.4g [expr {$k * $vgs_step}]]
    }
    lappend vgs $vdd
    set result [list vgs $vgs]
    foreach {name axis} [list vds $vds_axis vsb $vsb_axis] {
        set values {}
        foreach value $axis {
            if {$value < $vdd - 1e-9} {
                lappend values $value
            }
        }
        lappend values $vdd
        lappend result $name $values
    }
    return $result
}

# One deck sweeps every length and width of a device at one case. Each pair
# of VDS and VSB is a slice, in which all VGS points of all geometries are
# separate devices with their own gate and drain sources, biased at once by
# the shared sources. Every plot is written whole to sweep.raw, because
# looking a vector up by name costs ngspice more than the analyses. KLU
# solves the slice's thousand devices in about half the time of the default
# solver, but ngspice 45 runs no noise analysis with it, so the deck turns it
# off for the noise analysis alone.
proc ::aquas::gmid::deck {device corner geometries library} {
    variable frequency
    variable gmin
    set sign [sign $device]
    set vdd [dict get $corner vdd]
    set axes [axes $vdd]
    set diffusion $::aquas::sizes::diffusion_length

    set lines [list "* gm/ID sweep of $device at [dict get $corner process], $vdd V, [dict get $corner temp] C" \
        ".lib $library [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".option klu gmin=$gmin" \
        "vdrain drain 0 dc 0 ac 0" \
        "vsource source 0 dc 0 ac 0" \
        "vgate gate 0 dc 0 ac 0" \
        "vbulk bulk 0 dc 0"]
    set index 0
    foreach geometry $geometries {
        lassign $geometry length width
        incr index
        set area [format %.4g [expr {$width * $diffusion}]]
        set perimeter [format %.4g [expr {2 * ($width + $diffusion)}]]
        set k 0
        foreach vgs [dict get $axes vgs] {
            set tag ${index}_$k
            lappend lines \
                "vd$tag d$tag drain dc 0" \
                "vg$tag g$tag gate dc [expr {$sign * $vgs}]" \
                "x$tag d$tag g$tag source bulk sky130_fd_pr__$device w=$width l=$length nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
            incr k
        }
    }
    # The current of vdrain is the sum of every drain current, so each
    # device's drain noise reaches out with a transfer of 1 V/A. A
    # behavioural source summing the drains costs more than the analyses.
    lappend lines "hnoise out 0 vdrain 1" \
        ".control" "set num_threads=1" "set filetype=ascii" "set appendwrite"

    set slices [expr {[llength [dict get $axes vds]] * [llength [dict get $axes vsb]]}]
    set slice 0
    foreach vds [dict get $axes vds] {
        foreach vsb [dict get $axes vsb] {
            incr slice
            lappend lines \
                "alter vdrain dc=[expr {$sign * $vds}]" \
                "alter vbulk dc=[expr {-$sign * $vsb}]" \
                "op" "write sweep.raw" \
                "option sparse" "noise v(out) vgate lin 1 $frequency $frequency 1" "option klu" "write sweep.raw"
            foreach drive {vgate vdrain vsource} {
                lappend lines "alter $drive ac=1" "ac lin 1 $frequency $frequency" "write sweep.raw" "alter $drive ac=0"
            }
            lappend lines "destroy all"
            if {$slice * 4 % $slices < 4} {
                lappend lines "echo progress: slice $slice of $slices"
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Rows of every geometry from the plots of one deck, as {length width} ->
# rows in the order of the columns. Each slice has five plots: the operating
# point, the noise and the AC analyses with the gate, the drain and the
# source driven.
proc ::aquas::gmid::parse {plots device corner geometries} {
    set sign [sign $device]
    set omega [expr {2 * acos(-1) * $::aquas::gmid::frequency}]
    set kt4 [expr {4 * $::aquas::noise::boltzmann * ([dict get $corner temp] + 273.15)}]
    set axes [axes [dict get $corner vdd]]
    set points [llength [dict get $axes vgs]]
    set kinds {{Operating Point} {Noise Spectral Density Curves} {AC Analysis} {AC Analysis} {AC Analysis}}
    set expected [expr {5 * [llength [dict get $axes vds]] * [llength [dict get $axes vsb]]}]
    if {[llength $plots] != $expected} {
        error "gmid: $device [dict get $corner process]: [llength $plots] plots where the sweep makes $expected"
    }

    set rows [dict create]
    set first 0
    foreach vds [dict get $axes vds] {
        foreach vsb [dict get $axes vsb] {
            set slice [lrange $plots $first [expr {$first + 4}]]
            incr first 5
            foreach plot $slice kind $kinds {
                if {[lindex $plot 0] ne $kind} {
                    error "gmid: $device [dict get $corner process] vds $vds vsb $vsb: found plot '[lindex $plot 0]' where '$kind' belongs"
                }
            }
            lassign [lmap plot $slice {lindex $plot 1}] op noise gate drain source

            set index 0
            foreach geometry $geometries {
                lassign $geometry length width
                incr index
                set off ""
                for {set k 0} {$k < $points} {incr k} {
                    set vgs [lindex [dict get $axes vgs] $k]
                    set what "$device [dict get $corner process] l $length w $width vds $vds vsb $vsb vgs $vgs"
                    set read [list ::aquas::gmid::figure $what]

                    # ngspice's branch current flows into the first node of the source, out of the device
                    set id [expr {-$sign * [{*}$read $op i(vd${index}_$k)]}]
                    set gm [expr {-[lindex [{*}$read $gate i(vd${index}_$k)] 0]}]
                    set gds [expr {-[lindex [{*}$read $drain i(vd${index}_$k)] 0]}]
                    set cgg [expr {-[lindex [{*}$read $gate i(vg${index}_$k)] 1] / $omega}]
                    set cgd [expr {[lindex [{*}$read $drain i(vg${index}_$k)] 1] / $omega}]
                    set cdd [expr {-[lindex [{*}$read $drain i(vd${index}_$k)] 1] / $omega}]
                    set cgs [expr {[lindex [{*}$read $source i(vg${index}_$k)] 1] / $omega}]
                    set density [{*}$read $noise onoise.[instance $device $index $k].id]
                    # Near VGS = 0 junction leakage and GIDL can set the drain current,
                    # so gm and gds may have either sign there
                    foreach {label value} [list "drain current" $id cgg $cgg] {
                        if {$value <= 0} {
                            error "gmid: $what: $label $value is not positive"
                        }
                    }
                    if {$k == 0} {
                        set off [expr {$id / $width}]
                    }
                    set sid [expr {$density * $density}]
                    dict lappend rows $geometry [list $vgs $vds $vsb [expr {$id / $width}] [expr {$gm / $id}] \
                        [expr {$gm / $gds}] [expr {$gds / $width}] [expr {$cgg / $width}] \
                        [expr {$cgs / $width}] [expr {$cgd / $width}] [expr {$cdd / $width}] \
                        [expr {$gm / (2 * acos(-1) * $cgg)}] [expr {$sid / ($kt4 * $gm)}] \
                        [expr {$sid / $width}] $off]
                }
            }
        }
    }
    return $rows
}

# One value of a plot, or an error that names the point
proc ::aquas::gmid::figure {what vectors name} {
    if {![dict exists $vectors $name]} {
        error "gmid: $what: the sweep has no '$name'"
    }
    return [lindex [dict get $vectors $name] 0]
}

# Instance of the k-th VGS point of the index-th length
proc ::aquas::gmid::instance {device index k} {
    return "m.x${index}_$k.msky130_fd_pr__$device"
}

# Table file of a device, length, finger width and case
proc ::aquas::gmid::path {folder device length width corner} {
    return [file join $folder "${device}_[format %g $length]_[format %g $width]_$corner.tsv"]
}

# Checksum of the kit's model library and of every model file it includes
proc ::aquas::gmid::models_stamp {library} {
    set crc 0
    foreach path [list $library {*}[lsort [glob -directory [file join [file dirname $library] continuous] *.spice]]] {
        set channel [open $path rb]
        set crc [zlib crc32 [read $channel] $crc]
        close $channel
    }
    return $crc
}

# Stamp of one table: the sweep, the corner and the models. A table whose
# stamp differs is swept again.
proc ::aquas::gmid::stamp {device length width name corner models} {
    variable format
    variable vgs_step
    variable vds_axis
    variable vsb_axis
    variable frequency
    variable gmin
    variable columns
    set sweep [list $format $device [format %g $length] [format %g $width] $name $corner $vgs_step $vds_axis $vsb_axis \
        $frequency $gmin $columns $::aquas::sizes::diffusion_length $models]
    return [format %08x [zlib crc32 $sweep]]
}

proc ::aquas::gmid::write_table {path header rows} {
    variable columns
    set lines [list "# Generated by [dict get $header command]; do not edit."]
    foreach key {device length corner process vdd temp width stamp} {
        lappend lines "# $key [dict get $header $key]"
    }
    lappend lines [join $columns \t]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.6g $value}] \t]
    }
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# Stamp in the header of a table file, or "" when it has none
proc ::aquas::gmid::file_stamp {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set head [read $channel 2000]
    close $channel
    if {[regexp -line {^# stamp (\S+)$} $head -> stamp]} {
        return $stamp
    }
    return ""
}

proc ::aquas::gmid::lengths {extra device} {
    variable lengths
    set lmin [dict get $::aquas::sizes::models $device lmin]
    if {![dict exists $lengths $device]} {
        error "gmid: no table lengths for device '$device'"
    }
    set all {}
    foreach length [concat [dict get $lengths $device] $extra] {
        if {![string is double -strict $length] || $length < $lmin - 1e-9} {
            error "gmid: length '$length' of $device is not a number of at least $lmin um"
        }
        lappend all [format %g $length]
    }
    return [lsort -real -unique $all]
}

# Sweeps every table that is missing or stale and returns the table files.
# Tables in the folder that the sweep no longer makes are removed.
proc ::aquas::gmid::build {limits devices extra folder jobs command {report puts}} {
    variable widths
    set kit [::aquas::corners::kit $limits]
    if {[catch {::aquas::ngspice::library $kit} library]} {
        error "gmid: $library"
    }
    set corners [::aquas::corners::table_cases [::aquas::corners::read $limits]]
    foreach device $devices {
        polarity $device $kit
    }
    set models [models_stamp $library]
    set folder [file normalize $folder]
    file mkdir $folder

    set decks [dict create]
    set wanted {}
    set stale [dict create]
    foreach device $devices {
        dict for {name corner} $corners {
            foreach length [lengths $extra $device] {
                foreach width [dict get $widths $device] {
                    set file [path $folder $device $length $width $name]
                    lappend wanted $file
                    if {[file_stamp $file] ne [stamp $device $length $width $name $corner $models]} {
                        set run ${device}_$name
                        if {![dict exists $stale $run]} {
                            dict set stale $run [dict create device $device corner $name geometries {}]
                        }
                        dict with stale $run {
                            lappend geometries [list $length $width]
                        }
                    }
                }
            }
        }
    }
    set fresh [llength $wanted]
    dict for {run part} $stale {
        file delete -force [file join $folder runs $run]
        dict set decks $run [deck [dict get $part device] [dict get $corners [dict get $part corner]] \
            [dict get $part geometries] $library]
        incr fresh -[llength [dict get $part geometries]]
    }
    {*}$report "gmid: [llength $wanted] tables, $fresh up to date, [dict size $decks] runs to sweep"

    if {[dict size $decks] > 0} {
        ::aquas::ngspice::batch $decks [file join $folder runs] $jobs \
            [list apply {{report name text} {{*}$report "gmid: $name $text"}} $report]
    }
    dict for {run part} $stale {
        set device [dict get $part device]
        set name [dict get $part corner]
        set corner [dict get $corners $name]
        set geometries [dict get $part geometries]
        set raw [file join $folder runs $run sweep.raw]
        set rows [parse [::aquas::ngspice::raw $raw] $device $corner $geometries]
        file delete $raw
        foreach geometry $geometries {
            lassign $geometry length width
            set header [dict create command $command device $device length $length corner $name \
                process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp] \
                width $width stamp [stamp $device $length $width $name $corner $models]]
            write_table [path $folder $device $length $width $name] $header [dict get $rows $geometry]
        }
    }
    foreach file [glob -nocomplain -directory $folder *.tsv] {
        if {$file ni $wanted} {
            file delete $file
        }
    }
    return $wanted
}

# A table file as a dict: header, axes vgs, vds and vsb, and the rows in
# order of vds, vsb and vgs. Every row is checked against the grid.
proc ::aquas::gmid::load {path} {
    variable columns
    set lines [::aquas::file_lines $path "gm/ID table"]
    set header [dict create]
    set number 0
    set rows {}
    foreach line $lines {
        incr number
        if {[string match "# Generated*" $line] || $line eq ""} continue
        if {[regexp {^# (\S+) (\S+)$} $line -> key value]} {
            dict set header $key $value
            continue
        }
        if {[string match #* $line]} {
            error "gmid: $path:$number: cannot read header line '$line'"
        }
        if {$line eq [join $columns \t]} {
            dict set header columns $number
            continue
        }
        if {![dict exists $header columns]} {
            error "gmid: $path:$number: the table has no column line '[join $columns]'"
        }
        set row [split $line \t]
        if {[llength $row] != [llength $columns]} {
            error "gmid: $path:$number: [llength $row] fields where the table has [llength $columns]"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "gmid: $path:$number: cannot read '$value'"
            }
        }
        lappend rows $row
    }
    foreach key {device length corner vdd width columns} {
        if {![dict exists $header $key]} {
            error "gmid: $path: the header has no $key"
        }
    }

    # axes from the first rows, then every row against them
    set vgs {}
    foreach row $rows {
        if {[llength $vgs] > 0 && [lindex $row 0] <= [lindex $vgs end]} break
        lappend vgs [lindex $row 0]
    }
    set vsb {}
    for {set r 0} {$r < [llength $rows]} {incr r [llength $vgs]} {
        set value [lindex $rows $r 2]
        if {[llength $vsb] > 0 && $value <= [lindex $vsb end]} break
        lappend vsb $value
    }
    set vds {}
    for {set r 0} {$r < [llength $rows]} {incr r [expr {[llength $vgs] * [llength $vsb]}]} {
        lappend vds [lindex $rows $r 1]
    }
    if {[llength $vgs] < 2 || [llength $vds] < 2 || [llength $vsb] < 2} {
        error "gmid: $path: a table needs at least two points on each axis"
    }
    set expected [expr {[llength $vgs] * [llength $vds] * [llength $vsb]}]
    if {[llength $rows] != $expected} {
        error "gmid: $path: [llength $rows] rows where the grid has $expected"
    }
    set r 0
    foreach d $vds {
        foreach b $vsb {
            foreach g $vgs {
                if {[lrange [lindex $rows $r] 0 2] != [list $g $d $b]} {
                    error "gmid: $path: row [expr {$r + 1}] is not on the grid (vgs $g, vds $d, vsb $b)"
                }
                incr r
            }
        }
    }
    return [dict create header $header vgs $vgs vds $vds vsb $vsb rows $rows]
}

# A loaded table, read again only when its file changes
proc ::aquas::gmid::table {path} {
    variable tables
    if {![file exists $path]} {
        error "gmid: no table $path"
    }
    set key [list [file mtime $path] [file size $path] [file_stamp $path]]
    if {![info exists tables($path)] || [lindex $tables($path) 0] ne $key} {
        set tables($path) [list $key [load $path]]
    }
    return [lindex $tables($path) 1]
}

# Position of a value on an axis as {lower upper fraction}
proc ::aquas::gmid::bracket {axis value name} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "gmid: $name $value is outside the table ($first to $last)"
    }
    if {[llength $axis] == 1} {
        return {0 0 0.0}
    }
    for {set k 0} {$k < [llength $axis] - 2 && $value > [lindex $axis $k+1]} {incr k} {}
    set low [lindex $axis $k]
    set high [lindex $axis $k+1]
    set fraction [expr {min(1.0, max(0.0, ($value - $low) / double($high - $low)))}]
    return [list $k [expr {$k + 1}] $fraction]
}

# A column of a table along VGS at one grid point of VDS and VSB
proc ::aquas::gmid::column {table column d b} {
    set count [llength [dict get $table vgs]]
    set first [expr {($d * [llength [dict get $table vsb]] + $b) * $count}]
    return [lmap row [lrange [dict get $table rows] $first [expr {$first + $count - 1}]] {lindex $row $column}]
}

proc ::aquas::gmid::along {values fraction k} {
    return [expr {[lindex $values $k] + $fraction * ([lindex $values $k+1] - [lindex $values $k])}]
}

# VGS at which gm/ID falls to a value, on the side of its peak towards strong
# inversion, at one grid point of VDS and VSB
proc ::aquas::gmid::vgs_at {table target d b} {
    set vgs [dict get $table vgs]
    set ratio [column $table [lsearch [set ::aquas::gmid::columns] gm_id] $d $b]
    set peak 0
    for {set k 1} {$k < [llength $ratio]} {incr k} {
        if {[lindex $ratio $k] > [lindex $ratio $peak]} {
            set peak $k
        }
    }
    set where "at vds [lindex [dict get $table vds] $d], vsb [lindex [dict get $table vsb] $b]"
    if {$target > [lindex $ratio $peak] + 1e-9} {
        error "gmid: gm_id $target is above the greatest gm/ID of the table ([format %.4g [lindex $ratio $peak]] $where)"
    }
    for {set k $peak} {$k < [llength $ratio] - 1} {incr k} {
        set upper [lindex $ratio $k]
        set lower [lindex $ratio $k+1]
        if {$target <= $upper && $target >= $lower && $upper > $lower} {
            set fraction [expr {($upper - $target) / double($upper - $lower)}]
            return [along $vgs $fraction $k]
        }
    }
    if {abs($target - [lindex $ratio end]) <= 1e-9} {
        return [lindex $vgs end]
    }
    error "gmid: gm_id $target is below the least gm/ID of the table ([format %.4g [lindex $ratio end]] $where)"
}

# One quantity of one table at a VGS or a gm/ID, interpolated in VDS and VSB
proc ::aquas::gmid::value {table quantity by at vds vsb} {
    variable columns
    lassign [bracket [dict get $table vds] $vds vds] d0 d1 fd
    lassign [bracket [dict get $table vsb] $vsb vsb] b0 b1 fb
    if {$by eq "vgs"} {
        lassign [bracket [dict get $table vgs] $at vgs] k0 k1 fg
    }
    set column [lsearch $columns $quantity]
    set total 0.0
    foreach d [list $d0 $d1] wd [list [expr {1 - $fd}] $fd] {
        foreach b [list $b0 $b1] wb [list [expr {1 - $fb}] $fb] {
            if {$wd * $wb == 0} continue
            if {$by eq "gm_id"} {
                set vgs [vgs_at $table $at $d $b]
                if {$quantity eq "vgs"} {
                    set total [expr {$total + $wd * $wb * $vgs}]
                    continue
                }
                lassign [bracket [dict get $table vgs] $vgs vgs] k0 k1 fg
            } elseif {$quantity eq "vgs"} {
                set total [expr {$total + $wd * $wb * $at}]
                continue
            }
            set values [column $table $column $d $b]
            set total [expr {$total + $wd * $wb * [along $values $fg $k0]}]
        }
    }
    return $total
}

# Tables of a device at a case as {lengths widths files}, files keyed by
# {length width}. Every length must have every width. The listing is read
# again only when the folder changes.
proc ::aquas::gmid::tables_of {folder device corner} {
    variable listings
    set key [list $folder $device $corner]
    set stamp [expr {[file isdirectory $folder] ? [file mtime $folder] : ""}]
    if {[info exists listings($key)] && [lindex $listings($key) 0] eq $stamp} {
        return [lindex $listings($key) 1]
    }
    set files [dict create]
    set pattern "^[string map {. \\.} $device]_(\[^_\]+)_(\[^_\]+)_[string map {. \\.} $corner]\\.tsv\$"
    foreach file [glob -nocomplain -directory $folder "${device}_*_$corner.tsv"] {
        if {[regexp $pattern [file tail $file] -> length width]
                && [string is double -strict $length] && [string is double -strict $width]} {
            dict set files [list [format %g $length] [format %g $width]] $file
        }
    }
    if {[dict size $files] == 0} {
        error "gmid: no table of $device at $corner in $folder"
    }
    set lengths [lsort -real -unique [lmap geometry [dict keys $files] {lindex $geometry 0}]]
    set widths [lsort -real -unique [lmap geometry [dict keys $files] {lindex $geometry 1}]]
    foreach length $lengths {
        foreach width $widths {
            if {![dict exists $files [list $length $width]]} {
                error "gmid: the tables of $device at $corner in $folder lack width [format %g $width] um\
                    at length [format %g $length] um"
            }
        }
    }
    set listings($key) [list $stamp [list $lengths $widths $files]]
    return [list $lengths $widths $files]
}

# A quantity of a device at a case, in the manner of the gm/ID starter kit:
#   lookup build/gmid nfet_01v8_lvt tt ft -l 0.35 -w 1.47 -gm_id 15 -vds 0.6
# The width is the finger width. Lengths between two tables are
# interpolated linearly, and widths linearly in 1/W, because the per-width
# figures of a device differ from a wide one by its edges. VDS defaults to
# half the supply and VSB to 0.
proc ::aquas::gmid::lookup {folder device corner quantity args} {
    variable columns
    if {$quantity ni [concat vgs [lrange $columns 3 end]]} {
        error "gmid: no quantity '$quantity' (vgs [lrange $columns 3 end])"
    }
    if {[llength $args] % 2} {
        error "gmid: options come in pairs: $args"
    }
    set options [dict create]
    foreach {name value} $args {
        if {$name ni {-l -w -vds -vsb -vgs -gm_id}} {
            error "gmid: unknown option '$name' (-l -w -vds -vsb -vgs -gm_id)"
        }
        if {![string is double -strict $value]} {
            error "gmid: $name '$value' is not a number"
        }
        dict set options [string range $name 1 end] $value
    }
    foreach {key what} {l "the length -l" w "the finger width -w"} {
        if {![dict exists $options $key]} {
            error "gmid: $what is missing"
        }
    }
    set inputs [lmap name {vgs gm_id} {expr {[dict exists $options $name] ? $name : [continue]}}]
    if {[llength $inputs] != 1} {
        error "gmid: give exactly one of -vgs and -gm_id"
    }
    set by [lindex $inputs 0]

    lassign [tables_of $folder $device $corner] lengths widths files
    lassign [bracket $lengths [dict get $options l] l] l0 l1 fl
    set width [dict get $options w]
    if {$width < [lindex $widths 0] - 1e-9 || $width > [lindex $widths end] + 1e-9} {
        error "gmid: w $width is outside the tables of $device at $corner\
            ([format %g [lindex $widths 0]] to [format %g [lindex $widths end]] um)"
    }
    set inverse [lreverse [lmap value $widths {expr {1.0 / $value}}]]
    lassign [bracket $inverse [expr {1.0 / $width}] w] w0 w1 fw
    set last [expr {[llength $widths] - 1}]

    set total 0.0
    foreach l [list $l0 $l1] lweight [list [expr {1 - $fl}] $fl] {
        if {$lweight == 0} continue
        foreach w [list $w0 $w1] wweight [list [expr {1 - $fw}] $fw] {
            if {$wweight == 0} continue
            set length [lindex $lengths $l]
            set table_width [lindex $widths [expr {$last - $w}]]
            set file [dict get $files [list $length $table_width]]
            set table [table $file]
            foreach {key value} [list device $device length $length width $table_width corner $corner] {
                set held [dict get $table header $key]
                if {$key in {length width} ? $held != $value : $held ne $value} {
                    error "gmid: $file holds $key $held, not $value"
                }
            }
            set vds [expr {[dict exists $options vds] ? [dict get $options vds] : [dict get $table header vdd] / 2.0}]
            set vsb [expr {[dict exists $options vsb] ? [dict get $options vsb] : 0.0}]
            set total [expr {$total + $lweight * $wweight * [value $table $quantity $by [dict get $options $by] $vds $vsb]}]
        }
    }
    return $total
}

# Figures of every table at gm/ID = 15, VDS at half the supply and VSB = 0,
# and the off current at VGS = 0 and VDS at the supply
proc ::aquas::gmid::summary {folder devices corners extra} {
    variable widths
    set lines [list [format "%-14s %-6s %5s %5s %7s %9s %8s %7s %6s %9s %10s" \
        device corner l_um w_um vgs_V id_uA/um ft_GHz gm/gds gamma cgg_fF/um ioff_pA/um]]
    foreach device $devices {
        dict for {corner values} $corners {
            set vdd [dict get $values vdd]
            foreach length [lengths $extra $device] {
                foreach width [dict get $widths $device] {
                    set at [list -l $length -w $width -gm_id 15 -vds [expr {$vdd / 2.0}] -vsb 0]
                    set get [list ::aquas::gmid::lookup $folder $device $corner]
                    lappend lines [format "%-14s %-6s %5s %5s %7.3f %9.3f %8.2f %7.1f %6.2f %9.3f %10.3g" \
                        $device $corner $length $width [{*}$get vgs {*}$at] [expr {1e6 * [{*}$get id_w {*}$at]}] \
                        [expr {1e-9 * [{*}$get ft {*}$at]}] [{*}$get gm_gds {*}$at] [{*}$get gamma {*}$at] \
                        [expr {1e15 * [{*}$get cgg_w {*}$at]}] \
                        [expr {1e12 * [{*}$get ioff_w -l $length -w $width -vgs 0 -vds $vdd -vsb 0]}]]
                }
            }
        }
    }
    return [join $lines \n]
}

# Curves for the datasheet plots: one file a device and corner, one block a
# length, at the plot width, VDS at half the supply and VSB = 0
proc ::aquas::gmid::plot_data {folder devices corners extra} {
    variable plot_width
    file mkdir [file join $folder plot]
    foreach device $devices {
        dict for {corner values} $corners {
            set lines [list "# vgs gm_id id_w ft of $device at $corner"]
            foreach length [lengths $extra $device] {
                lappend lines "\"l = $length um\""
                set table [table [path $folder $device $length $plot_width $corner]]
                foreach vgs [dict get $table vgs] {
                    set at [list -l $length -w $plot_width -vgs $vgs -vds [expr {[dict get $values vdd] / 2.0}] -vsb 0]
                    set row [list $vgs]
                    foreach quantity {gm_id id_w ft} {
                        lappend row [format %.6g [lookup $folder $device $corner $quantity {*}$at]]
                    }
                    lappend lines [join $row \t]
                }
                lappend lines "" ""
            }
            set channel [open [file join $folder plot ${device}_$corner.dat] w]
            puts -nonewline $channel [join $lines \n]
            close $channel
        }
    }
}
