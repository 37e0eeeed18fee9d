package require tcltest 2.5
namespace import -force ::tcltest::*

set tables [file join $root build gmid]
set cases [file join $root tests cases gmid]
set gmid_scratch [file join [temporaryDirectory] gmid]
set limits [file join $root signoff sar10.limits.toml]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc tt_lookup {device quantity args} {
    ::aquas::gmid::lookup $::tables $device tt $quantity {*}$args
}

# Direct decks at tt, one device each at l = 0.5, both 2 um wide. VDS is 0.6 V
# and VSB 0.4 V, and the gate steps from weak (0.31 V) to strong inversion
# (0.81 V). The nfet source sits 0.4 V above the grounded bulk, and the pfet
# bulk 0.4 V above a source at the supply, unlike the sweep.
set direct_decks {
nfet_01v8_lvt {* nfet_01v8_lvt at tt against the gm/ID tables
.lib LIBRARY tt
.temp 27
.option gmin=1e-15
vsource s 0 dc 0.4
vdrain supply 0 dc 1.0
vmeasure supply d dc 0
vgate g 0 dc 0.71 ac 1
xn d g s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
hsense out 0 vmeasure 1
* off current at l = 0.35 and VDS = 1.2
voff doff 0 dc 1.2
xoff doff 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let weak_id = i(vmeasure)
let weak_gm = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
let off_id = -i(voff)
print weak_id weak_gm off_id
alter vgate dc=1.21
op
let strong_id = i(vmeasure)
let strong_gm = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
print strong_id strong_gm
let strong_gds = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gds]
print strong_gds
ac lin 1 1e6 1e6
let strong_cgg = -imag(i(vgate)) / (2 * pi * 1e6)
print strong_cgg
alter vgate ac=0
alter vdrain ac=1
ac lin 1 1e6 1e6
let strong_cgd = imag(i(vgate)) / (2 * pi * 1e6)
let strong_cdd = imag(i(vmeasure)) / (2 * pi * 1e6)
print strong_cgd strong_cdd
alter vdrain ac=0
alter vsource ac=1
ac lin 1 1e6 1e6
let strong_cgs = imag(i(vgate)) / (2 * pi * 1e6)
print strong_cgs
alter vsource ac=0
alter vgate ac=1
noise v(out) vgate lin 2 1e8 1e9
* noise leaves the integrated plot current, and the spectrum is the one before it
setplot previous
let noise_low = onoise_spectrum[0]
let noise_high = onoise_spectrum[1]
print noise_low noise_high
.endc
.end
}
pfet_01v8_lvt {* pfet_01v8_lvt at tt against the gm/ID tables
.lib LIBRARY tt
.temp 27
.option gmin=1e-15
vsource s 0 dc 1.2
vbulk b 0 dc 1.6
vdrain supply 0 dc 0.6
vmeasure d supply dc 0
vgate g 0 dc 1.04 ac 1
xp d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let weak_id = i(vmeasure)
let weak_gm = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
print weak_id weak_gm
alter vgate dc=0.39
op
let strong_id = i(vmeasure)
let strong_gm = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
print strong_id strong_gm
ac lin 1 1e6 1e6
let strong_cgg = -imag(i(vgate)) / (2 * pi * 1e6)
print strong_cgg
.endc
.end
}
}

# Both decks run once, on the first case that needs them. A failed run is kept
# and reported by every later case, so ngspice is never started twice.
proc direct {} {
    global direct_result
    if {![info exists direct_result]} {
        set code [catch {
            set library [::aquas::ngspice::library]
            set decks [dict map {name text} $::direct_decks {string map [list LIBRARY $library] $text}]
            set figures [dict create]
            dict for {name log} [::aquas::ngspice::batch $decks [file join $::gmid_scratch direct] 2] {
                foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
                    dict set figures $name $key $value
                }
            }
            set figures
        } result]
        set direct_result [list $code $result]
    }
    lassign $direct_result code result
    if {$code} {
        error $result
    }
    return $result
}

# id_w and gm_id of the table against the direct deck, within 10 % and 5 %
proc against_direct {device level vgs vsb} {
    set figures [dict get [direct] $device]
    set id [dict get $figures ${level}_id]
    set at [list -l 0.5 -w 2 -vgs $vgs -vds 0.6 -vsb $vsb]
    list [near [tt_lookup $device id_w {*}$at] [expr {$id / 2.0}] 0.1] \
        [near [tt_lookup $device gm_id {*}$at] [expr {[dict get $figures ${level}_gm] / $id}] 0.05]
}

# Direct simulation
test gmid-direct-nfet-weak {nfet in weak inversion matches the direct deck} -body {
    against_direct nfet_01v8_lvt weak 0.31 0.4
} -result {1 1}

test gmid-direct-nfet-strong {nfet in strong inversion matches the direct deck} -body {
    against_direct nfet_01v8_lvt strong 0.81 0.4
} -result {1 1}

test gmid-direct-pfet-weak {pfet in weak inversion matches the direct deck} -body {
    against_direct pfet_01v8_lvt weak 0.16 0.4
} -result {1 1}

test gmid-direct-pfet-strong {pfet in strong inversion matches the direct deck} -body {
    against_direct pfet_01v8_lvt strong 0.81 0.4
} -result {1 1}

test gmid-direct-bulk-tied {the comparison catches a bulk tied to the source} -body {
    lmap {device level vgs} {nfet_01v8_lvt weak 0.31 nfet_01v8_lvt strong 0.81
        pfet_01v8_lvt weak 0.16 pfet_01v8_lvt strong 0.81} {against_direct $device $level $vgs 0}
} -result {{0 0} {0 0} {0 0} {0 0}}

test gmid-direct-cgg {cgg matches the gate current of the direct AC analysis} -body {
    lmap device {nfet_01v8_lvt pfet_01v8_lvt} {
        near [tt_lookup $device cgg_w -l 0.5 -w 2 -vgs 0.81 -vds 0.6 -vsb 0.4] \
            [expr {[dict get [direct] $device strong_cgg] / 2.0}] 0.05
    }
} -result {1 1}

# A drain, gate or source swapped in the sweep moves one of these by far more
# than 10 %: cgs is about six times cgd in saturation.
test gmid-direct-terminals {gds, cgd, cdd and cgs of the nfet match the direct deck} -body {
    set figures [dict get [direct] nfet_01v8_lvt]
    set at {-l 0.5 -w 2 -vgs 0.81 -vds 0.6 -vsb 0.4}
    lmap {quantity key} {gds_w strong_gds cgd_w strong_cgd cdd_w strong_cdd cgs_w strong_cgs} {
        near [tt_lookup nfet_01v8_lvt $quantity {*}$at] [expr {[dict get $figures $key] / 2.0}] 0.1
    }
} -result {1 1 1 1}

test gmid-ft-hand {ft is gm / (2 pi cgg) of the looked-up figures} -body {
    set at {-l 0.5 -w 2 -vgs 0.81 -vds 0.6 -vsb 0.4}
    set gm [expr {[tt_lookup nfet_01v8_lvt gm_id {*}$at] * [tt_lookup nfet_01v8_lvt id_w {*}$at]}]
    near [tt_lookup nfet_01v8_lvt ft {*}$at] [expr {$gm / (2 * acos(-1) * [tt_lookup nfet_01v8_lvt cgg_w {*}$at])}] 0.02
} -result 1

# The spectra are in V/sqrt(Hz) of 1 V/A. A 1/f flicker part drops out of
# (f2 S2 - f1 S1) / (f2 - f1), which leaves the thermal density.
test gmid-direct-gamma {gamma matches a direct noise analysis in strong inversion} -body {
    set figures [dict get [direct] nfet_01v8_lvt]
    set low [expr {[dict get $figures noise_low] ** 2}]
    set high [expr {[dict get $figures noise_high] ** 2}]
    set thermal [expr {(1e9 * $high - 1e8 * $low) / (1e9 - 1e8)}]
    set gamma [expr {$thermal / (4 * 1.380649e-23 * 300.15 * [dict get $figures strong_gm])}]
    near [tt_lookup nfet_01v8_lvt gamma -l 0.5 -w 2 -vgs 0.81 -vds 0.6 -vsb 0.4] $gamma 0.1
} -result 1

test gmid-direct-ioff {the off current at l = 0.35 and VDS = 1.2 V matches the direct deck} -body {
    set off [expr {[dict get [direct] nfet_01v8_lvt off_id] / 2.0}]
    set at {-l 0.35 -w 2 -vgs 0 -vds 1.2 -vsb 0}
    list [near [tt_lookup nfet_01v8_lvt ioff_w {*}$at] $off 0.1] [near [tt_lookup nfet_01v8_lvt id_w {*}$at] $off 0.1]
} -result {1 1}

# Finger widths. A direct deck at tt holds each device at L = 0.35 um, VGS
# 0.55 V, VDS 0.6 V and VSB 0, once at the least table width and once at the
# 1.47 um of the comparator's input pair, which the lookup interpolates in 1/W
# between the 1 and 2 um tables. Each device is measured as the sweep
# measures it, with its own drain and gate sources and the gate driven in AC.
set width_points {0.42 1.47}

proc width_deck {} {
    set diffusion $::aquas::sizes::diffusion_length
    set lines [list "* nfet_01v8_lvt and pfet_01v8_lvt at [join $::width_points { and }] um against the gm/ID tables" \
        ".lib [::aquas::ngspice::library] tt" ".temp 27" ".option gmin=1e-15" \
        "vdn dn 0 dc 0.6" "vgn gn 0 dc 0.55 ac 1" "vdp dp 0 dc -0.6" "vgp gp 0 dc -0.55 ac 1"]
    set op {}
    set ac {}
    foreach {tag device sign} {n nfet_01v8_lvt 1 p pfet_01v8_lvt -1} {
        foreach width $::width_points {
            set name $tag[string map {. {}} $width]
            set area [format %.4g [expr {$width * $diffusion}]]
            set perimeter [format %.4g [expr {2 * ($width + $diffusion)}]]
            lappend lines "vd$name d$name d$tag dc 0" "vg$name g$name g$tag dc 0" \
                "x$name d$name g$name 0 0 sky130_fd_pr__$device w=$width l=0.35 nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
            lappend op "let id_$name = [expr {-$sign}] * i(vd$name)" "print id_$name"
            lappend ac "let gm_$name = -real(i(vd$name))" "let cgg_$name = -imag(i(vg$name)) / (2 * pi * 1e6)" \
                "print gm_$name cgg_$name"
        }
    }
    return [join [concat $lines {.control "set num_threads=1" op} $op {"ac lin 1 1e6 1e6"} $ac {.endc .end ""}] \n]
}

# The deck runs once, like the decks above
proc width_direct {} {
    global width_result
    if {![info exists width_result]} {
        set code [catch {
            set log [dict get [::aquas::ngspice::batch [dict create widths [width_deck]] \
                [file join $::gmid_scratch widths] 1] widths]
            set figures [dict create]
            foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
                dict set figures $key $value
            }
            set figures
        } result]
        set width_result [list $code $result]
    }
    lassign $width_result code result
    if {$code} {
        error $result
    }
    return $result
}

# id_w, gm_id and cgg_w of the tables against the direct deck, within 2 %
proc against_width {device width} {
    set figures [width_direct]
    set name [string index $device 0][string map {. {}} $width]
    set id [dict get $figures id_$name]
    set at [list -l 0.35 -w $width -vgs 0.55 -vds 0.6 -vsb 0]
    list [near [tt_lookup $device id_w {*}$at] [expr {$id / $width}] 0.02] \
        [near [tt_lookup $device gm_id {*}$at] [expr {[dict get $figures gm_$name] / $id}] 0.02] \
        [near [tt_lookup $device cgg_w {*}$at] [expr {[dict get $figures cgg_$name] / $width}] 0.02]
}

test gmid-width-least {both devices at the least table width, 0.42 um, match the direct deck} -body {
    lmap device {nfet_01v8_lvt pfet_01v8_lvt} {against_width $device 0.42}
} -result {{1 1 1} {1 1 1}}

test gmid-width-between {both devices at 1.47 um, between two table widths, match the direct deck} -body {
    lmap device {nfet_01v8_lvt pfet_01v8_lvt} {against_width $device 1.47}
} -result {{1 1 1} {1 1 1}}

# Table edges
foreach {name options message} {
    vds {-l 0.5 -w 2 -vgs 0.5 -vds 1.201} {gmid: vds 1.201 is outside the table (0.025 to 1.2)}
    vgs {-l 0.5 -w 2 -vgs -0.001} {gmid: vgs -0.001 is outside the table (0 to 1.2)}
    vsb {-l 0.5 -w 2 -vgs 0.5 -vsb -0.001} {gmid: vsb -0.001 is outside the table (0 to 1.2)}
    short {-l 0.34 -w 2 -vgs 0.5} {gmid: l 0.34 is outside the table (0.35 to 2)}
    long {-l 2.01 -w 2 -vgs 0.5} {gmid: l 2.01 is outside the table (0.35 to 2)}
    narrow {-l 0.5 -w 0.419 -vgs 0.5} {gmid: w 0.419 is outside the tables of nfet_01v8_lvt at tt (0.42 to 5 um)}
    wide {-l 0.5 -w 5.01 -vgs 0.5} {gmid: w 5.01 is outside the tables of nfet_01v8_lvt at tt (0.42 to 5 um)}
    no-width {-l 0.5 -vgs 0.5} {gmid: the finger width -w is missing}
    gm-id-high {-l 0.5 -w 2 -gm_id 40} {gmid: gm_id 40 is above the greatest gm/ID of the table (* at vds 0.6, vsb 0)}
    gm-id-low {-l 0.5 -w 2 -gm_id 0.5} {gmid: gm_id 0.5 is below the least gm/ID of the table (* at vds 0.6, vsb 0)}
} {
    test gmid-outside-$name "a query just outside the table fails ($name)" -body {
        tt_lookup nfet_01v8_lvt id_w {*}$options
    } -returnCodes error -match glob -result $message
}

test gmid-inside-edges {queries on the last points of the table pass} -body {
    list [expr {[tt_lookup nfet_01v8_lvt id_w -l 2 -w 5 -vgs 1.2 -vds 1.2] > 0}] \
        [expr {[tt_lookup nfet_01v8_lvt id_w -l 0.35 -w 0.42 -vgs 0 -vds 0.025 -vsb 1.2] > 0}]
} -result {1 1}

# Missing and garbled tables
test gmid-missing-folder {a folder without a table of the device fails} -body {
    ::aquas::gmid::lookup $cases nfet_01v8_lvt tt id_w -l 0.5 -w 2 -vgs 0.5
} -returnCodes error -result "gmid: no table of nfet_01v8_lvt at tt in $cases"

test gmid-missing-empty {an empty folder fails} -setup {
    file mkdir [file join $gmid_scratch empty]
} -body {
    ::aquas::gmid::lookup [file join $gmid_scratch empty] nfet_01v8_lvt tt id_w -l 0.5 -w 2 -vgs 0.5
} -returnCodes error -result "gmid: no table of nfet_01v8_lvt at tt in [file join $gmid_scratch empty]"

test gmid-missing-path {a folder that does not exist fails} -body {
    ::aquas::gmid::lookup [file join $gmid_scratch absent] nfet_01v8_lvt tt id_w -l 0.5 -w 2 -vgs 0.5
} -returnCodes error -result "gmid: no table of nfet_01v8_lvt at tt in [file join $gmid_scratch absent]"

# The whole set is checked, so a lookup that needs none of the missing
# tables fails as well
test gmid-missing-width {a set of tables that lacks one width at one length fails} -setup {
    set partial [file join $gmid_scratch partial]
    file mkdir $partial
    foreach file [glob -directory $tables nfet_01v8_lvt_*_tt.tsv] {
        file copy -force $file $partial
    }
    file delete [::aquas::gmid::path $partial nfet_01v8_lvt 0.5 1 tt]
} -body {
    ::aquas::gmid::lookup $partial nfet_01v8_lvt tt id_w -l 0.35 -w 2 -vgs 0.5
} -cleanup {
    file delete -force $partial
} -returnCodes error -result "gmid: the tables of nfet_01v8_lvt at tt in [file join $gmid_scratch partial] lack width 1 um at length 0.5 um"

test gmid-missing-file {loading a table file that does not exist fails} -body {
    ::aquas::gmid::load [file join $cases absent_1_tt.tsv]
} -returnCodes error -result "gm/ID table [file join $cases absent_1_tt.tsv] cannot be read"

foreach {name message} {
    word {word_1_tt.tsv:16: cannot read 'fast'}
    field {short_1_tt.tsv:16: 14 fields where the table has 15}
    grid {offgrid_1_tt.tsv: row 7 is not on the grid (vgs 0, vds 1, vsb 0.5)}
    columns {nocolumns_1_tt.tsv:10: the table has no column line 'vgs vds vsb *'}
    header {novdd_1_tt.tsv: the header has no vdd}
} {
    test gmid-garbled-$name "a garbled table fails ($name)" -body {
        ::aquas::gmid::load [file join $cases [lindex [split $message :] 0]]
    } -returnCodes error -match glob -result "gmid: [file join $cases $message]"
}

# Hand-checked fixtures. At l = 1 and w = 2 id_w is (1 + 2 vgs + 4 vds +
# 8 vsb + 16 vgs vds vsb) uA/um, which trilinear interpolation gives exactly,
# and at l = 2 it is half of that. At w = 1 id_w is twice that at w = 2.
# gm_id falls from 20 at vgs 0 to 4 (vds 0.5) or 6 (vds 1) at vgs 1.
test gmid-fixture-load {the small table reads back with its axes} -body {
    set table [::aquas::gmid::load [file join $cases gmid_tiny_1_2_tt.tsv]]
    list [dict get $table vgs] [dict get $table vds] [dict get $table vsb] [llength [dict get $table rows]]
} -result {{0 1} {0.5 1} {0 0.5} 8}

test gmid-fixture-trilinear {id_w between the grid points: 1 + 0.5 + 3 + 1 + 0.375 uA/um} -body {
    near [::aquas::gmid::lookup $cases gmid_tiny tt id_w -l 1 -w 2 -vgs 0.25 -vds 0.75 -vsb 0.125] 5.875e-6 1e-9
} -result 1

# 1/w = 0.75 lies halfway between the tables, where a straight line in w
# would give 1.667 times in place of 1.5
test gmid-fixture-width {id_w at w = 4/3 is 1.5 times that at w = 2} -body {
    near [::aquas::gmid::lookup $cases gmid_tiny tt id_w -l 1 -w [expr {4.0 / 3}] -vgs 0.25 -vds 0.75 -vsb 0.125] \
        8.8125e-6 1e-9
} -result 1

test gmid-fixture-length {id_w at l = 1.25 is 0.875 times that at l = 1} -body {
    near [::aquas::gmid::lookup $cases gmid_tiny tt id_w -l 1.25 -w 2 -vgs 0.25 -vds 0.75 -vsb 0.125] 5.140625e-6 1e-9
} -result 1

# gm_id 12 lies at vgs 0.5 for vds 0.5 and at 4/7 for vds 1, so 0.5357 halfway.
# At vds 0.5 and vsb 0 id_w is 4 uA/um there.
test gmid-fixture-peak-first {gm/ID inversion with the peak at the first VGS point} -body {
    list [near [::aquas::gmid::lookup $cases gmid_tiny tt vgs -l 1 -w 2 -gm_id 12.0 -vds 0.75 -vsb 0.25] 0.5357143 1e-6] \
        [near [::aquas::gmid::lookup $cases gmid_tiny tt id_w -l 1 -w 2 -gm_id 12.0] 4e-6 1e-9]
} -result {1 1}

test gmid-fixture-whole-number {a gm/ID written without a decimal point gives the same VGS} -body {
    near [::aquas::gmid::lookup $cases gmid_tiny tt vgs -l 1 -w 2 -gm_id 12 -vds 0.75 -vsb 0.25] 0.5357143 1e-6
} -result 1

# gm_id runs 6.5, 2.5, 24.5, 4.5 over vgs 0, 0.25, 0.5, 1. The 5 on the
# falling part before the peak is not the answer, the one at 0.9875 is.
test gmid-fixture-peak-later {gm/ID inversion starts at a peak after the first VGS point} -body {
    set table [::aquas::gmid::load [file join $cases gmid_hump_1_2_tt.tsv]]
    list [near [::aquas::gmid::value $table vgs gm_id 5 0.5 0] 0.9875 1e-9] \
        [near [::aquas::gmid::value $table vgs gm_id 24.5 1 0.5] 0.5 1e-9]
} -result {1 1}

test gmid-fixture-single-length {a device with one table is looked up at its length and width} -body {
    near [::aquas::gmid::lookup $cases gmid_hump tt id_w -l 1 -w 2 -vgs 0.5] 2e-6 1e-9
} -result 1

# Kit and devices
test gmid-nokit-device {a device the kit does not have fails} -body {
    ::aquas::gmid::polarity nokit
} -returnCodes error -result {gmid: the kit sky130 has no device 'nokit'}

test gmid-nokit-build {a sweep of a device the kit does not have fails before it runs} -body {
    ::aquas::gmid::build $limits nokit {} [file join $gmid_scratch nokit] 1 tests/gmid.test {lappend ::reported}
} -returnCodes error -result {gmid: the kit sky130 has no device 'nokit'}

test gmid-nokit-limits {a limits file of an unknown kit fails} -body {
    file mkdir $gmid_scratch
    set copy [file join $gmid_scratch nokit.limits.toml]
    set channel [open $copy w]
    puts -nonewline $channel [string map {{kit = "sky130"} {kit = "nokit"}} [join [::aquas::file_lines $limits limits] \n]]
    close $channel
    ::aquas::gmid::build $copy nfet_01v8_lvt {} [file join $gmid_scratch nokit] 1 tests/gmid.test {lappend ::reported}
} -returnCodes error -result {gmid: kit 'nokit' has no model library that the sizer knows (sky130)}

test gmid-command-nokit {the command line names a device the kit does not have} -body {
    catch {exec tclsh [file join $root bin aquas] gmid $limits -devices nokit -o [file join $gmid_scratch nokit]} message
    set message
} -result {aquas gmid: the kit sky130 has no device 'nokit'}

test gmid-command-lookup {the command line looks a figure up in a folder of tables} -body {
    exec tclsh [file join $root bin aquas] lookup gmid_tiny tt id_w -l 1 -w 2 -vgs 0.25 -vds 0.75 -vsb 0.125 -tables $cases
} -result 5.875e-06

# Cache
# A stale table would be swept again for minutes, so the case lists stale
# tables and fails before it calls the build.
test gmid-cache-fresh {a build on fresh tables sweeps nothing} -body {
    set devices {nfet_01v8_lvt pfet_01v8_lvt}
    set models [::aquas::gmid::models_stamp [::aquas::ngspice::library]]
    set stale {}
    dict for {name corner} [::aquas::corners::table_cases [::aquas::corners::read $limits]] {
        foreach device $devices {
            foreach length [::aquas::gmid::lengths {} $device] {
                foreach width [dict get $::aquas::gmid::widths $device] {
                    set file [::aquas::gmid::path $tables $device $length $width $name]
                    set stamp [::aquas::gmid::stamp $device $length $width $name $corner $models]
                    if {[::aquas::gmid::file_stamp $file] ne $stamp} {
                        lappend stale [file tail $file]
                    }
                }
            }
        }
    }
    if {[llength $stale] > 0} {
        return "stale or missing: $stale"
    }
    set ::reported {}
    ::aquas::gmid::build $limits $devices {} $tables 1 tests/gmid.test {lappend ::reported}
    set ::reported
} -result {{gmid: 245 tables, 245 up to date, 0 runs to sweep}}

# Each table is a device of its own in the deck, so longer lists of lengths
# and widths leave the tables it already had valid.
test gmid-stamp {the stamp follows the temperature, the length, the width and the models} -setup {
    set saved [list $::aquas::gmid::lengths $::aquas::gmid::widths]
} -body {
    set corner {process tt vdd 1.2 temp 27}
    set stamp {::aquas::gmid::stamp nfet_01v8_lvt 0.35 2 tt}
    set base [{*}$stamp $corner 1234]
    set hot [{*}$stamp [dict replace $corner temp 85] 1234]
    set other [::aquas::gmid::stamp nfet_01v8_lvt 0.5 2 tt $corner 1234]
    set narrow [::aquas::gmid::stamp nfet_01v8_lvt 0.35 1 tt $corner 1234]
    set models [{*}$stamp $corner 1235]
    dict set ::aquas::gmid::lengths nfet_01v8_lvt {0.35 0.5 1 2 4}
    dict set ::aquas::gmid::widths nfet_01v8_lvt {0.42 0.55 1 2 3 5}
    list [expr {$hot ne $base}] [expr {$other ne $base}] [expr {$narrow ne $base}] [expr {$models ne $base}] \
        [expr {[{*}$stamp $corner 1234] eq $base}]
} -cleanup {
    lassign $saved ::aquas::gmid::lengths ::aquas::gmid::widths
} -result {1 1 1 1 1}

# Raw reader. ngspice writes the files from an RC divider (1 k, 1 k, 1 nF),
# so v(out) is 0.5 / (1 + j 0.31416) at 100 kHz. The garbled copy has a word
# in place of the operating point of v(out).
proc rc_raw {name} {
    global rc_folder
    if {![info exists rc_folder]} {
        set deck [join [::aquas::file_lines [file join $::cases rc.spice] "rc deck"] \n]
        ::aquas::ngspice::batch [dict create rc $deck] [file join $::gmid_scratch raw] 1
        set rc_folder [file join $::gmid_scratch raw rc]
        set lines [::aquas::file_lines [file join $rc_folder rc.raw] "raw file"]
        set channel [open [file join $rc_folder rc_garbled.raw] w]
        puts -nonewline $channel [join [lreplace $lines 13 13 "\tgarbled"] \n]
        close $channel
    }
    return [file join $rc_folder $name]
}

test gmid-raw-read {a raw file with one point a plot reads back} -body {
    lassign [::aquas::ngspice::raw [rc_raw rc.raw]] op ac
    lassign [lindex [dict get [lindex $ac 1] v(out)] 0] real imaginary
    list [lindex $op 0] [dict get [lindex $op 1] i(v1)] [lindex $ac 0] [near $real 0.455085 1e-5] \
        [near $imaginary -0.142969 1e-5]
} -result {{Operating Point} -5.000000000000000e-04 {AC Analysis} 1 1}

test gmid-raw-points {a raw file with four frequencies reads back} -body {
    set ac [lindex [::aquas::ngspice::raw [rc_raw rc_points.raw]] 0 1]
    lmap point [dict get $ac frequency] {format %.3g [lindex $point 0]}
} -result {1e+03 1e+04 1e+05 1e+06}

test gmid-raw-garbled {a value that is not a number fails with its line} -body {
    ::aquas::ngspice::raw [rc_raw rc_garbled.raw]
} -returnCodes error -result "[file join $gmid_scratch raw rc rc_garbled.raw]:14: cannot read value 'garbled' of v(out)"

test gmid-raw-missing {a raw file that does not exist fails} -body {
    ::aquas::ngspice::raw [file join $cases absent.raw]
} -returnCodes error -result "raw file [file join $cases absent.raw] cannot be read"

file delete -force $gmid_scratch
cleanupTests
