# Drawing helpers shared by the cell generators, in Magic internal units (5 nm)
namespace eval ::aquas::layout {
    namespace export rule rect
    variable cells {}

    # Wiring rules of SKY130 with some margin, in internal units
    variable rules {
        m1_stub      46
        via1         52
        via1_pad     64
        m1_gap       30
        via2         56
        via3         64
        via3_pad     100
        track        60
        track_pitch  92
        track_gap    60
        track_end    40
        track_clear  70
        spine        68
        spine_pitch  140
        spine_end    40
        spine_min    150
        spine_margin 120
        bar          100
        bar_gap      60
        tap          58
        tap_contact  34
        tap_inset    40
        tap_clear    64
        tap_diff     90
        well_margin  40
    }
}

proc ::aquas::layout::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc ::aquas::layout::internal {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc ::aquas::layout::tag {value} {
    return [string map {. p} [format %g $value]]
}

proc ::aquas::layout::rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc ::aquas::layout::layer_bbox {layers} {
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    return $bbox
}

# One generated transistor cell per model and size, with its terminals measured
# from the drawn contacts, so that the wiring follows the kit generator exactly.
proc ::aquas::layout::device {prefix model w l fingers} {
    variable cells
    set key [list $model $w $l $fingers]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }

    set polarity [dict get $::aquas::sizes::models $model polarity]
    set gencell sky130_fd_pr__$model
    set params [dict merge [sky130::${gencell}_defaults] \
        [dict create w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0 \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]]
    set params [sky130::${gencell}_check $params]
    set generated [magic::gencell_makecell sky130::$gencell {*}$params]
    set name [format "%s_%s_w%s_l%s_nf%d" $prefix $model [tag $w] [tag $l] $fingers]
    cellname rename $generated $name

    load $name
    set diff [layer_bbox ${polarity}diff]
    set contacts [layer_bbox ${polarity}diffc]
    set gates [layer_bbox polycont]
    set metal [layer_bbox metal1]

    set size [internal [dict get $::sky130::ruleset contact_size]]
    lassign $contacts cx0 cy0 cx1 cy1
    set span [expr {$cx1 - $cx0 - $size}]
    if {$span % $fingers != 0} {
        error "device $name: contacts are not evenly spaced"
    }
    set pitch [expr {$span / $fingers}]
    set terminals {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend terminals [expr {$cx0 + $size / 2 + $j * $pitch}]
    }
    set fingers_x {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend fingers_x [expr {([lindex $terminals $k] + [lindex $terminals $k+1]) / 2}]
    }

    set entry [dict create name $name polarity $polarity diff $diff \
        terminals $terminals fingers $fingers_x \
        contact_y [expr {($cy0 + $cy1) / 2}] \
        gate_y [expr {([lindex $gates 1] + [lindex $gates 3]) / 2}] \
        top [lindex $metal 3]]
    dict set cells $key $entry
    return $entry
}

# Horizontal substrate or well tap with its metal1 strap
proc ::aquas::layout::tap_strip {polarity x0 x1 y0} {
    set height [rule tap]
    set contact [rule tap_contact]
    set inset [rule tap_inset]
    set yc [expr {$y0 + $height / 2}]
    set cy0 [expr {$yc - $contact / 2}]
    set cy1 [expr {$yc + $contact / 2}]
    if {$polarity eq "n"} {
        set diffusion psd
        set cut psc
    } else {
        set diffusion nsd
        set cut nsc
    }
    rect $diffusion $x0 $y0 $x1 [expr {$y0 + $height}]
    rect li [expr {$x0 + $inset - 16}] $cy0 [expr {$x1 - $inset + 16}] $cy1
    rect m1 $x0 $y0 $x1 [expr {$y0 + $height}]
    rect $cut [expr {$x0 + $inset}] $cy0 [expr {$x1 - $inset}] $cy1
    rect mcon [expr {$x0 + $inset}] $cy0 [expr {$x1 - $inset}] $cy1
}

proc ::aquas::layout::via1 {x y} {
    set half [expr {[rule via1] / 2}]
    set pad [expr {[rule via1_pad] / 2}]
    rect m1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::aquas::layout::via2 {x y} {
    set half [expr {[rule via2] / 2}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal3 to metal4, with pads of both
proc ::aquas::layout::via3 {x y} {
    set half [expr {[rule via3] / 2}]
    set pad [expr {[rule via3_pad] / 2}]
    rect m3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::aquas::layout::stub {x y0 y1} {
    set half [expr {[rule m1_stub] / 2}]
    rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc ::aquas::layout::pin {name layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    label $name c $layer
    port make
}
