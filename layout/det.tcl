# Kalvar detector layout

# Lower row, left to right: logic, sinks and base switches, tap mux and the ladder array.
# Guarded devices sit among the narrow logic ones, which have no tie of their own.
# MOS: m name type width length fingers drain gate source body
# rppd: r name width length top bottom (series units are drawn as separate segments)
# g: gap for the select and control risers
set lower {
    m Xmdpd   n 1 0.13 1 iref_det pd_int vss vss
    m Xmfbn   n 0.5 0.13 1 force_b force_en vss vss
    m Xms0n   n 0.5 0.13 1 sel0b sel0 vss vss
    m Xms1n   n 0.5 0.13 1 sel1b sel1 vss vss
    m Xms2n   n 0.5 0.13 1 sel2b sel2 vss vss
    m Xmsoff  n 1 0.13 1 sink_gate force_en vss vss
    m Xms3n   n 0.5 0.13 1 sel3b sel3 vss vss
    m Xmpdbn  n 1 0.13 1 pd_b pd_int vss vss
    m Xme1n1  n 0.5 0.13 1 en0 sel0b vss vss
    m Xme1n2  n 0.5 0.13 1 en0 force_b vss vss
    m Xme0n1  n 0.5 0.13 1 en0b sel0 vss vss
    m Xme0n2  n 0.5 0.13 1 en0b force_b vss vss
    g
    m Xmpass  n 1 0.13 1 sink_gate force_b iref_det vss
    m Xmdiode n 20 1 5 iref_det iref_det vss vss
    m Xmsense n 20 1 5 v_det sink_gate vss vss
    m Xmrep   n 28.8 1 7 rep_e iref_det vss vss
    m Xmrefn  n 32 1 8 ref_p iref_det vss vss
    m Xmforce n 1 0.13 1 m3 force_en v_det vss
    m Xmsfeedn n 1 0.13 1 vb_ref force_b sense_feed vss
    m Xmrfeedn n 1 0.13 1 vb_ref vdd rep_feed vss
    m Xmspd   n 1 0.13 1 sense_pull pd_int vss vss
    m Xmsforce n 1 0.13 1 sense_pull force_en vss vss
    m Xmrpd   n 1 0.13 1 rep_pull pd_int vss vss
    r Xrref   1 7.2 ref_e vss
    m Xmx80 n 1 0.13 1 m2_0 sel3b m3 vss
    m Xmx81 n 1 0.13 1 m2_1 sel3 m3 vss
    m Xmx40 n 1 0.13 1 m1_0 sel2b m2_0 vss
    m Xmx41 n 1 0.13 1 m1_1 sel2 m2_0 vss
    m Xmx42 n 1 0.13 1 m1_2 sel2b m2_1 vss
    m Xmx43 n 1 0.13 1 m1_3 sel2 m2_1 vss
    m Xmx20 n 1 0.13 1 m0_0 sel1b m1_0 vss
    m Xmx21 n 1 0.13 1 m0_1 sel1 m1_0 vss
    m Xmx22 n 1 0.13 1 m0_2 sel1b m1_1 vss
    m Xmx23 n 1 0.13 1 m0_3 sel1 m1_1 vss
    m Xmx24 n 1 0.13 1 m0_4 sel1b m1_2 vss
    m Xmx25 n 1 0.13 1 m0_5 sel1 m1_2 vss
    m Xmx26 n 1 0.13 1 m0_6 sel1b m1_3 vss
    m Xmx27 n 1 0.13 1 m0_7 sel1 m1_3 vss
    m Xmx00 n 1 0.13 1 t0 en0b m0_0 vss
    m Xmx01 n 1 0.13 1 t1 en0 m0_0 vss
    m Xmx02 n 1 0.13 1 t2 en0b m0_1 vss
    m Xmx03 n 1 0.13 1 t3 en0 m0_1 vss
    m Xmx04 n 1 0.13 1 t4 en0b m0_2 vss
    m Xmx05 n 1 0.13 1 t5 en0 m0_2 vss
    m Xmx06 n 1 0.13 1 t6 en0b m0_3 vss
    m Xmx07 n 1 0.13 1 t7 en0 m0_3 vss
}

# Ladder array: segment name, length, lower-tap net, upper-tap net.
# Xrl00 is drawn as five series units so the array keeps one height.
set ladder {
    Xrl00_0 8.406 rep_e lad_1
    Xrl00_1 8.406 lad_1 lad_2
    Xrl00_2 8.406 lad_2 lad_3
    Xrl00_3 8.406 lad_3 lad_4
    Xrl00_4 8.406 lad_4 t0
    Xrl01 3.48 t0 t1
    Xrl02 3.7 t1 t2
    Xrl03 3.96 t2 t3
    Xrl04 4.26 t3 t4
    Xrl05 4.58 t4 t5
    Xrl06 2.28 t5 v_rel
    Xrl07 2.37 v_rel t6
    Xrl08 5.29 t6 t7
    Xrl09 2.65 t7 v_trip
    Xrl10 2.75 v_trip t8
    Xrl11 5.95 t8 t9
    Xrl12 6.6 t9 t10
    Xrl13 6.94 t10 t11
    Xrl14 7.41 t11 t12
    Xrl15 7.9 t12 t13
    Xrl16 8.43 t13 t14
    Xrl17 8.98 t14 t15
}
set ladder_dummy 4.0

# After the array: upper test mux and the ladder top resistor in six units
set lower_tail {
    m Xmx08 n 1 0.13 1 t8 en0b m0_4 vss
    m Xmx09 n 1 0.13 1 t9 en0 m0_4 vss
    m Xmx10 n 1 0.13 1 t10 en0b m0_5 vss
    m Xmx11 n 1 0.13 1 t11 en0 m0_5 vss
    m Xmx12 n 1 0.13 1 t12 en0b m0_6 vss
    m Xmx13 n 1 0.13 1 t13 en0 m0_6 vss
    m Xmx14 n 1 0.13 1 t14 en0b m0_7 vss
    m Xmx15 n 1 0.13 1 t15 en0 m0_7 vss
    r Xrl18_0 1 10 t15 top_1
    r Xrl18_1 1 10 top_2 top_1
    r Xrl18_2 1 10 top_2 top_3
    r Xrl18_3 1 10 top_4 top_3
    r Xrl18_4 1 10 top_4 top_5
    r Xrl18_5 1 10 iref_lad top_5
}

# Upper row: PMOS, the replica base network, then the followers in common centroid
# (sense in the middle, replica four a side) between the reference diodes. The sense
# followers sit together with their base network, because every femtofarad on sense_b
# divides the coupled RF; each base net stays in the channel under the row.
# npn: q name collector base emitter; cap_cmim: c name width length top bottom,
# or C with the top plate taken down and the bottom plate up
set upper {
    m Xmfbp   p 1 0.13 1 force_b force_en vdd vdd
    m Xms0p   p 1 0.13 1 sel0b sel0 vdd vdd
    m Xms1p   p 1 0.13 1 sel1b sel1 vdd vdd
    m Xms2p   p 1 0.13 1 sel2b sel2 vdd vdd
    m Xms3p   p 1 0.13 1 sel3b sel3 vdd vdd
    m Xmpdbp  p 4 0.13 1 pd_b pd_int vdd vdd
    m Xme1p1  p 2 0.13 1 en0_mid sel0b vdd vdd
    m Xme1p2  p 2 0.13 1 en0 force_b en0_mid vdd
    m Xme0p1  p 2 0.13 1 en0b_mid sel0 vdd vdd
    m Xme0p2  p 2 0.13 1 en0b force_b en0b_mid vdd
    g
    m Xmsfeed p 1 0.13 1 vb_ref force_en sense_feed vdd
    m Xmrfeed p 1 0.13 1 vb_ref vss rep_feed vdd
    m Xmrefp  p 32 0.5 8 ref_p ref_p vdd vdd
    m Xmrefo  p 32 0.5 8 vb_ref ref_p vdd vdd
    c Xcref 14 14 vb_ref pd_b
    c Xcrpull 3.6 3.6 rep_pull vss
    c Xchr 10 10 rep_e vss
    r Xrrfeed_0 0.5 9.7 rep_mid rep_feed
    r Xrrfeed_1 0.5 9.7 rep_mid rep_b
    r Xrrpull 0.5 9.6 rep_pull rep_b
    C Xcrepb 5 5 rep_b vss
    q Xqref1 vb_ref vb_ref ref_e
    q Xqref2 vb_ref vb_ref ref_e
    q Xqr1 vcc rep_b rep_e
    q Xqr2 vcc rep_b rep_e
    q Xqr3 vcc rep_b rep_e
    q Xqr4 vcc rep_b rep_e
    c Xccouple 5.44 5.44 rf_out sense_b
    q Xqs1 vcc sense_b v_det
    q Xqs2 vcc sense_b v_det
    q Xqs3 vcc sense_b v_det
    q Xqs4 vcc sense_b v_det
    q Xqs5 vcc sense_b v_det
    q Xqs6 vcc sense_b v_det
    q Xqs7 vcc sense_b v_det
    q Xqs8 vcc sense_b v_det
    r Xrspull 0.5 9.6 sense_pull sense_b
    r Xrsfeed_1 0.5 9.7 sense_mid sense_b
    r Xrsfeed_0 0.5 9.7 sense_mid sense_feed
    q Xqr5 vcc rep_b rep_e
    q Xqr6 vcc rep_b rep_e
    q Xqr7 vcc rep_b rep_e
    q Xqr8 vcc rep_b rep_e
    q Xqref3 vb_ref vb_ref ref_e
    q Xqref4 vb_ref vb_ref ref_e
    c Xchs 10 10 v_det vss
    c Xcspull 3.6 3.6 sense_pull vss
    c Xctrip 14 14 v_trip rep_e
    c Xcrel 14 14 v_rel rep_e
}
set ports {rf_out v_det v_trip v_rel vcc vdd vss iref_det iref_lad pd_int force_en sel0 sel1 sel2 sel3}
set labels {rep_e}

# Select and control nets, kept apart from the detector, ladder and mux nodes
set digital {sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b en0 en0b en0_mid en0b_mid
    force_en force_b pd_b pd_int}

set gap 1.6
set pitch_track 0.8
set npn_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Start an empty top cell and load the kit's fixed npn13G2
puts "det: placing devices"
gds readonly true
gds read $npn_gds
load det -silent
drc off
box 0 0 0 0

# Record a shape of a row, painted once the rows have their heights
proc shape {row layer x1 y1 x2 y2} {
    lappend ::shapes [list $row $layer $x1 $y1 $x2 $y2]
}
proc via_shape {row type x y} {
    shape $row $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc terminal {row key net x y layer} {
    lappend ::terminals [list $row $key $net $x $y $layer]
}
proc bounds {row llx lly urx ury} {
    global extent_row
    lassign $extent_row($row) bottom top
    set extent_row($row) [list [expr {min($bottom, $lly)}] [expr {max($top, $ury)}]]
    lappend ::cells($row) [list $llx $urx]
}

# Join sense_b inside the upper row on a Metal5 bus at the height of the npn base
# stubs, which also runs into the bottom plate of Xccouple.
# A channel track here added about 16 fF, which divides the RF coupled into the bases.
set bus_net sense_b
set bus_height 1.33
set bus_span {}
proc bus_tap {row x y} {
    lappend ::bus_span $x
    if {$y eq {}} { return }
    foreach type {via2 via3 via4} { via_shape $row $type $x $y }
    shape $row metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    shape $row metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    shape $row metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

# Place one MOS, one finger an instance when short, with its terminals
proc place_mos {row x y0 up down name type width length fingers drain gate source body} {
    global gap
    set finger [expr {double($width) / $fingers}]
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set units [expr {$length < 0.2 ? $fingers : 1}]
    set unit_fingers [expr {$fingers / $units}]
    for {set u 0} {$u < $units} {incr u} {
        set instance [expr {$units > 1 ? "${name}_$u" : $name}]
        box ${x}um ${y0}um ${x}um ${y0}um
        set narrow [expr {$finger < 0.8}]
        if {$narrow} {
            magic::gencell sg13g2::$device $instance w $finger l $length nf 1 m 1 \
                guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 100
        } else {
            magic::gencell sg13g2::$device $instance w $finger l $length nf $unit_fingers m 1 \
                guard 1 topc 1 botc 1 viagl 100 viagate 100
        }
        select cell $instance
        lassign [box values] llx lly urx ury
        set cx [expr {($llx + $urx) / 2.0}]
        set cy [expr {($lly + $ury) / 2.0}]
        set pitch [expr {$length + 0.38}]
        if {$narrow} {
            # A 0.5 um finger leaves no room for Metal2 between its gate and drain
            # contacts, so the drain and source leave sideways on Metal1
            foreach side {-1 1} net [list $drain $source] {
                set inner [expr {$cx + $side * ($pitch / 2.0 - 0.15)}]
                set xv [expr {$cx + $side * 0.9}]
                shape $row metal1 [expr {min($inner, $xv + 0.2 * $side)}] [expr {$cy - 0.15}] \
                    [expr {max($inner, $xv + 0.2 * $side)}] [expr {$cy + 0.15}]
                via_shape $row via1 $xv $cy
                shape $row metal2 [expr {$xv - 0.2}] [expr {$cy - 0.25}] [expr {$xv + 0.2}] [expr {$cy + 0.25}]
                terminal $row $up $net $xv $cy metal4
            }
            set llx [expr {min($llx, $cx - 1.2)}]
            set urx [expr {max($urx, $cx + 1.2)}]
        } else {
            for {set k 0} {$k <= $unit_fingers} {incr k} {
                set xk [expr {$cx + ($k - $unit_fingers / 2.0) * $pitch}]
                terminal $row $up [expr {$k % 2 ? $source : $drain}] $xk $cy metal4
            }
        }
        set yg [expr {$cy - $finger / 2.0 - 0.22}]
        for {set k 0} {$k < $unit_fingers} {incr k} {
            set xk [expr {$cx + ($k + 0.5 - $unit_fingers / 2.0) * $pitch}]
            terminal $row $down $gate $xk $yg metal2
            set yk [expr {$cy + $finger / 2.0 + 0.22}]
            shape $row metal2 [expr {$xk - 0.1}] [expr {$yk - 0.145}] [expr {$xk + 0.1}] [expr {$yk + 0.575}]
        }
        if {!$narrow} {
            terminal $row $up $body [expr {$cx - $unit_fingers / 2.0 * $pitch - 0.51}] $cy metal4
        }
        bounds $row $llx $lly $urx [expr {$ury + 0.6}]
        if {$type eq "p"} { lappend ::pmos [list $llx $lly $urx $ury] }
        lappend ::instances($row) $instance
        set x [expr {$urx + $gap}]
    }
    return $x
}

# Place one upright rppd segment, top terminal up and bottom terminal down
proc place_res {row x y0 up down name width length top bottom} {
    global gap
    box ${x}um ${y0}um ${x}um ${y0}um
    magic::gencell sg13g2::rppd $name w $width l $length bar 0 guard 0
    select cell $name
    lassign [box values] llx lly urx ury
    move e [expr {$x - $llx}]um
    move n [expr {$y0 - $lly}]um
    lassign [box values] llx lly urx ury
    set cx [expr {($llx + $urx) / 2.0}]
    set cy [expr {($lly + $ury) / 2.0}]
    terminal $row $up $top $cx [expr {$cy + $length / 2.0 + 0.24}] metal2
    set yb [expr {$cy - $length / 2.0 - 0.24}]
    if {$bottom eq $::bus_net} {
        bus_tap $row $cx $yb
        shape $row metal5 [expr {$cx - 0.15}] [expr {$yb - 0.2}] [expr {$cx + 0.15}] [expr {$y0 + $::bus_height}]
    } else {
        terminal $row $down $bottom $cx $yb metal2
    }
    bounds $row $llx $lly $urx $ury
    lappend ::instances($row) $name
    return [expr {$urx + $gap}]
}

# Place one kit npn13G2: collector and emitter up, base down.
# The collector and base leave their Metal1 bars through short stubs and Via1.
proc place_npn {row x y0 up down name collector base emitter} {
    global gap
    set ox [expr {$x + 3.35}]
    set oy [expr {$y0 + 3.33}]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell npn13G2 child 0 0
    identify $name
    shape $row metal1 [expr {$ox - 0.65}] [expr {$oy + 1.05}] [expr {$ox - 0.35}] [expr {$oy + 1.95}]
    via_shape $row via1 [expr {$ox - 0.5}] [expr {$oy + 1.8}]
    shape $row metal2 [expr {$ox - 0.65}] [expr {$oy + 1.65}] [expr {$ox - 0.35}] [expr {$oy + 2.55}]
    terminal $row $up $collector [expr {$ox - 0.5}] [expr {$oy + 2.4}] metal4
    terminal $row $up $emitter [expr {$ox + 0.5}] $oy metal4
    shape $row metal1 [expr {$ox - 0.15}] [expr {$oy - 2.15}] [expr {$ox + 0.15}] [expr {$oy - 1.05}]
    via_shape $row via1 $ox [expr {$oy - 2.0}]
    shape $row metal2 [expr {$ox - 0.15}] [expr {$oy - 2.15}] [expr {$ox + 0.15}] [expr {$oy - 1.85}]
    if {$base eq $::bus_net} {
        bus_tap $row $ox [expr {$oy - 2.0}]
    } else {
        terminal $row $down $base $ox [expr {$oy - 2.0}] metal2
    }
    bounds $row $x $y0 [expr {$ox + 3.35}] [expr {$oy + 3.78}]
    lappend ::instances($row) $name
    return [expr {$ox + 3.35 + $gap}]
}

# Place one cap_cmim: bottom plate down through a Metal5 stub, top plate up
# through TopMetal1, TopVia1 and a Metal5 pad beside the plate; flipped, the other way
proc place_cap {row x y0 up down flip name width length top bottom} {
    global gap
    set y1 [expr {$y0 + ($flip ? 1.8 : 1.2)}]
    box ${x}um ${y1}um ${x}um ${y1}um
    magic::gencell sg13g2::cap_cmim $name w $width l $length
    select cell $name
    lassign [box values] llx lly urx ury
    move e [expr {$x - $llx}]um
    move n [expr {$y1 - $lly}]um
    lassign [box values] llx lly urx ury
    set cx [expr {($llx + $urx) / 2.0}]
    set cy [expr {($lly + $ury) / 2.0}]
    if {$flip} {
        set plate_key $up
        set plate_edge $ury
        set top_key $down
        set top_edge $lly
        set sign -1
    } else {
        set plate_key $down
        set plate_edge $lly
        set top_key $up
        set top_edge $ury
        set sign 1
    }
    if {$bottom eq $::bus_net} {
        bus_tap $row $cx {}
    } else {
        shape $row metal5 [expr {$cx - 0.3}] $plate_edge [expr {$cx + 0.3}] [expr {$plate_edge - $sign * 1.0}]
        terminal $row $plate_key $bottom $cx [expr {$plate_edge - $sign * 0.6}] metal5
    }
    set yv [expr {$top_edge + $sign * 0.85}]
    shape $row metal6 [expr {$cx - 0.82}] $cy [expr {$cx + 0.82}] [expr {$top_edge + $sign * 1.6}]
    shape $row via5 [expr {$cx - 0.31}] [expr {$yv - 0.31}] [expr {$cx + 0.31}] [expr {$yv + 0.31}]
    shape $row metal5 [expr {$cx - 0.41}] [expr {$yv - 0.41}] [expr {$cx + 1.3}] [expr {$yv + 0.41}]
    if {$top eq $::bus_net} {
        bus_tap $row $cx {}
    } else {
        terminal $row $top_key $top [expr {$cx + 1.0}] $yv metal5
    }
    bounds $row $llx $y0 $urx [expr {$flip ? $ury + 1.0 : $ury + 1.6}]
    if {$top in $::digital || $bottom in $::digital} { lappend ::driven_plates $llx $urx }
    lappend ::instances($row) $name
    return [expr {$urx + $gap}]
}

# Leave a gap after the logic for the select and control risers alone, so that they
# cross the row among logic devices and not beside a tap or mux node. The upper gap
# starts past the lower one, because risers of both rows run through the middle channel.
set corridor_slots 16
set corridor_margin 2.0
proc place_corridor {row x} {
    global corridor_slots corridor_margin
    foreach other [array names ::corridor] {
        if {$other eq $row || $::corridor($other) eq {}} { continue }
        set x [expr {max($x, [lindex $::corridor($other) end] + 1.5 - $corridor_margin)}]
    }
    for {set i 0} {$i < $corridor_slots} {incr i} {
        lappend ::corridor($row) [expr {$x + $corridor_margin + $i * 0.6}]
    }
    return [expr {$x + 2 * $corridor_margin + ($corridor_slots - 1) * 0.6}]
}

# Place a row list from x, noting the gaps between devices; npn cells 0.6 um apart
proc place_row {list row x y0 up down} {
    foreach item $list {
        set kind [lindex $item 0]
        if {$kind eq "q" && $::previous eq "q"} { set x [expr {$x - 1.0}] }
        set ::previous $kind
        set args [lrange $item 1 end]
        switch $kind {
            m { set x [place_mos $row $x $y0 $up $down {*}$args] }
            r { set x [place_res $row $x $y0 $up $down {*}$args] }
            q { set x [place_npn $row $x $y0 $up $down {*}$args] }
            c { set x [place_cap $row $x $y0 $up $down 0 {*}$args] }
            C { set x [place_cap $row $x $y0 $up $down 1 {*}$args] }
            g { set x [place_corridor $row $x] }
        }
    }
    return $x
}
proc split_list {flat} {
    set items {}
    set item {}
    foreach word $flat {
        if {$word in {m r q c C g} && [llength $item] > 0} { lappend items $item; set item {} }
        lappend item $word
    }
    if {[llength $item] > 0} { lappend items $item }
    return $items
}

# Place the lower row: devices, ladder array with a dummy at each end, tail
set previous {}
set shapes {}
set terminals {}
set pmos {}
set driven_plates {}
array set extent_row {lower {1e9 -1e9} upper {1e9 -1e9}}
array set cells {lower {} upper {}}
array set corridor {lower {} upper {}}
set x [place_row [split_list $lower] lower 0 0 n_up n_down]
set x [expr {$x + 1.0}]
set x [place_res lower $x 0 n_up n_down Xdummy_left 4 $ladder_dummy vss vss]
set flip 0
foreach {name length low high} $ladder {
    if {$flip} {
        set x [place_res lower $x 0 n_up n_down $name 4 $length $high $low]
    } else {
        set x [place_res lower $x 0 n_up n_down $name 4 $length $low $high]
    }
    set flip [expr {!$flip}]
}
set x [place_res lower $x 0 n_up n_down Xdummy_right 4 $ladder_dummy vss vss]
set lower_end [place_row [split_list $lower_tail] lower [expr {$x + 1.0}] 0 n_up n_down]

# Place the upper row at a trial height; it moves up once the channels are counted.
# The PMOS well ends 2 um short of the first capacitor and the npn rings.
set upper_items [split_list $upper]
set pmos_count 0
foreach item $upper_items { if {[lindex $item 0] eq "m"} { incr pmos_count } }
set x 0
set placed 0
foreach item $upper_items {
    set x [place_row [list $item] upper $x 0 p_up p_down]
    incr placed
    if {$placed == $pmos_count} { set x [expr {$x + 2.0}] }
}
set upper_end $x

# Draw the sense_b bus along its taps
set bus_left [tcl::mathfunc::min {*}$bus_span]
set bus_right [tcl::mathfunc::max {*}$bus_span]
shape upper metal5 [expr {$bus_left - 0.15}] [expr {$bus_height - 0.15}] [expr {$bus_right + 0.15}] [expr {$bus_height + 0.15}]
puts "det: lower row [format %.1f $lower_end] um, upper row [format %.1f $upper_end] um"

# Collect each net's extent in each channel
proc widen {key net x} {
    global extent
    if {[dict exists $extent $key,$net]} {
        lassign [dict get $extent $key,$net] lo hi
        dict set extent $key,$net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set extent $key,$net [list $x $x]
    }
}
set extent [dict create]
set nets {}
foreach t $terminals {
    lassign $t row key net x y layer
    widen $key $net $x
    if {$net ni $nets} { lappend nets $net }
}
set nets [lsort $nets]

# Riser slots: two in each gap between devices of a row
proc row_slots {row} {
    set spans [lsort -real -index 0 $::cells($row)]
    set slots {}
    for {set i 1} {$i < [llength $spans]} {incr i} {
        set left [lindex $spans $i-1 1]
        set right [lindex $spans $i 0]
        if {$right - $left < 1.2} { continue }
        set inside 0
        foreach slot $::corridor($row) { if {$slot > $left && $slot < $right} { set inside 1 } }
        if {$inside} { continue }
        set centre [expr {($left + $right) / 2.0}]
        lappend slots [expr {$centre - 0.3}] [expr {$centre + 0.3}]
    }
    return $slots
}
set lower_slots [row_slots lower]
set upper_slots [row_slots upper]

# Keep lower slots clear of the capacitor stubs that drop into the middle channel, and
# analog risers clear of a plate that a logic net drives
set used {}
foreach t $terminals {
    lassign $t row key net x y layer
    if {$key eq "p_down" && $layer eq "metal5"} { lappend used [list $x analog] }
}
foreach edge $driven_plates { lappend used [list $edge digital] }
set spare [expr {max($lower_end, $upper_end) + 1.0}]

# Pick the free slot nearest a centre, for select and control nets in the corridor
# first. No analog riser shares a gap with one of them.
proc take_slot {slots corridor centre class} {
    global used spare
    set best {}
    set choices [expr {$class eq "digital" ? [list $corridor $slots] : [list $slots]}]
    foreach group $choices {
        foreach slot $group {
            set free 1
            foreach u $used {
                lassign $u x other
                set reach [expr {$other eq $class ? 0.55 : 1.5}]
                if {abs($x - $slot) < $reach} { set free 0; break }
            }
            if {!$free} { continue }
            if {$best eq {} || abs($slot - $centre) < abs($best - $centre)} { set best $slot }
        }
        if {$best ne {}} { break }
    }
    if {$best eq {}} {
        set best $spare
        set spare [expr {$spare + 0.8}]
    }
    lappend used [list $best $class]
    return $best
}
proc class_of {net} {
    expr {$net in $::digital ? "digital" : "analog"}
}
proc leftmost {net keys} {
    set lows {}
    foreach key $keys {
        if {[dict exists $::extent $key,$net]} { lappend lows [lindex [dict get $::extent $key,$net] 0] }
    }
    return [tcl::mathfunc::min {*}$lows]
}
proc centre_of {net keys} {
    set sum 0.0
    set count 0
    foreach key $keys {
        if {[dict exists $::extent $key,$net]} {
            lassign [dict get $::extent $key,$net] lo hi
            set sum [expr {$sum + $lo + $hi}]
            incr count 2
        }
    }
    return [expr {$count ? $sum / $count : 0.0}]
}

# Join the channels of each net: riser A in a lower gap joins the channels below the
# upper row, riser B in an upper gap joins the middle channel to the one above.
# A select or control riser goes nearest the net's left end, next to the logic.
set risers {}
foreach net $nets {
    set has {}
    foreach key {n_down n_up p_down p_up} {
        if {[dict exists $extent $key,$net]} { lappend has $key }
    }
    set below [lmap key $has { expr {$key eq "p_up" ? [continue] : $key} }]
    if {"p_up" in $has && ("n_down" in $has || "n_up" in $has) && "p_down" ni $has} {
        lappend below p_down
    }
    if {[llength $below] >= 2} {
        set class [class_of $net]
        set centre [expr {$class eq "digital" ? [leftmost $net $below] : [centre_of $net $below]}]
        set xa [take_slot $lower_slots $corridor(lower) $centre $class]
        foreach key $below { widen $key $net $xa }
        lappend risers [list $net $xa $below]
    }
    if {"p_up" in $has && [llength $below] >= 1} {
        set class [class_of $net]
        set centre [expr {$class eq "digital" ? [leftmost $net {p_down p_up}] : [centre_of $net {p_down p_up}]}]
        set xb [take_slot $upper_slots $corridor(upper) $centre $class]
        widen p_down $net $xb
        widen p_up $net $xb
        lappend risers [list $net $xb {p_down p_up}]
    }
}

# Pack each channel's tracks, sharing a track between nets that do not overlap.
# The base nets go first, next to the row, with the tracks either side left empty
# along them, because their wiring divides the RF coupled into sense_b.
# The select and control nets go last, beyond a vss track along the whole channel,
# so that no step of theirs couples into the detector, ladder or mux nodes.
set quiet {sense_b rep_b}
set shield vss
proc place_tracks {key spans start} {
    global track quiet occupied
    set count $start
    foreach span $spans {
        lassign $span net lo hi
        set hi [expr {max($hi, $lo + 0.4)}]
        set margin [expr {$net in $quiet ? 3.0 : 0.6}]
        set lo [expr {$lo - $margin}]
        set hi [expr {$hi + $margin}]
        set neighbours [expr {$net in $quiet ? {-1 0 1} : {0}}]
        for {set i $start} {1} {incr i} {
            set free 1
            foreach d $neighbours {
                set j [expr {$i + $d}]
                if {$j < 0 || ![dict exists $occupied $j]} { continue }
                foreach taken [dict get $occupied $j] {
                    lassign $taken a b
                    if {$lo < $b && $a < $hi} { set free 0 }
                }
            }
            if {$free} { break }
        }
        foreach d $neighbours {
            set j [expr {$i + $d}]
            if {$j >= 0} { dict lappend occupied $j [list $lo $hi] }
        }
        dict set track $key,$net $i
        set count [expr {max($count, $i + 1)}]
    }
    return $count
}
proc pack {key} {
    global extent track quiet shield occupied
    set first {}
    set rest {}
    set control {}
    set left 1e9
    set right -1e9
    dict for {k span} $extent {
        lassign [split $k ,] channel net
        if {$channel ne $key} { continue }
        set left [expr {min($left, [lindex $span 0])}]
        set right [expr {max($right, [lindex $span 1])}]
        if {$net in $quiet} {
            lappend first [list $net {*}$span]
        } elseif {[class_of $net] eq "digital"} {
            lappend control [list $net {*}$span]
        } elseif {$net ne $shield} {
            lappend rest [list $net {*}$span]
        }
    }
    set occupied {}
    set shielded [expr {$control ne {} && [dict exists $extent $key,$shield]}]
    if {!$shielded && [dict exists $extent $key,$shield]} {
        lappend rest [list $shield {*}[dict get $extent $key,$shield]]
    }
    set analog [concat [lsort -index 0 $first] [lsort -real -index 1 $rest]]
    if {!$shielded} {
        return [place_tracks $key [concat $analog [lsort -real -index 1 $control]] 0]
    }

    # Run the shield past both ends of the channel, one track clear of a base net
    set count [place_tracks $key $analog 0]
    foreach net $quiet {
        if {[dict exists $track $key,$net] && [dict get $track $key,$net] == $count - 1} { incr count }
    }
    dict set extent $key,$shield [list [expr {$left - 1.0}] [expr {$right + 1.0}]]
    dict set track $key,$shield $count
    return [place_tracks $key [lsort -real -index 1 $control] [expr {$count + 1}]]
}
set track [dict create]
foreach key {n_down n_up p_down p_up} { set count($key) [pack $key] }
puts "det: tracks n_down $count(n_down), n_up $count(n_up), p_down $count(p_down), p_up $count(p_up)"

# Set the channel heights, first tracks next to their rows, and lift the upper row
lassign $extent_row(lower) lower_bottom lower_top
lassign $extent_row(upper) upper_bottom upper_top
set base(n_down) [expr {$lower_bottom - 0.8}]
set step(n_down) -$pitch_track
set base(n_up) [expr {$lower_top + 0.8}]
set step(n_up) $pitch_track
set base(p_down) [expr {$base(n_up) + ($count(n_up) + $count(p_down) - 1) * $pitch_track + 0.4}]
set step(p_down) -$pitch_track
set lift [expr {$base(p_down) + $pitch_track + 0.6 - $upper_bottom}]
set base(p_up) [expr {$upper_top + $lift + 0.8}]
set step(p_up) $pitch_track
proc track_y {key net} {
    expr {$::base($key) + [dict get $::track $key,$net] * $::step($key)}
}
foreach name $instances(upper) {
    select cell $name
    move n ${lift}um
}
set moved {}
foreach t $terminals {
    lassign $t row key net x y layer
    if {$row eq "upper"} { set y [expr {$y + $lift}] }
    lappend moved [list $row $key $net $x $y $layer]
}
set terminals $moved

# Paint the recorded shapes and the PMOS well
puts "det: painting [llength $shapes] shapes"
foreach s $shapes {
    lassign $s row layer x1 y1 x2 y2
    if {$row eq "upper"} { set y1 [expr {$y1 + $lift}]; set y2 [expr {$y2 + $lift}] }
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
set well_left 1e9
set well_right -1e9
set well_bottom 1e9
set well_top -1e9
foreach p $pmos {
    lassign $p llx lly urx ury
    set well_left [expr {min($well_left, $llx)}]
    set well_right [expr {max($well_right, $urx)}]
    set well_bottom [expr {min($well_bottom, $lly + $lift)}]
    set well_top [expr {max($well_top, $ury + $lift)}]
}
box ${well_left}um ${well_bottom}um ${well_right}um ${well_top}um
paint nwell

# Paint a via cut between two metals, 0.2 um square
proc via {type x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    paint $type
}
proc vertical {layer x y1 y2} {
    box [expr {$x - 0.1}]um [expr {min($y1, $y2) - 0.145}]um [expr {$x + 0.1}]um [expr {max($y1, $y2) + 0.145}]um
    paint $layer
}

# Take each terminal to its track: gates, bases and resistor heads on Metal2,
# MOS and npn outputs on Metal4 from a via stack, capacitor plates on Metal4 from Via4
puts "det: wiring [llength $terminals] terminals"
foreach t $terminals {
    lassign $t row key net x y layer
    set yt [track_y $key $net]
    switch $layer {
        metal2 {
            vertical metal2 $x $y $yt
            via via2 $x $yt
        }
        metal4 {
            via via2 $x $y
            box [expr {$x - 0.1}]um [expr {$y - 0.38}]um [expr {$x + 0.1}]um [expr {$y + 0.38}]um
            paint metal3
            via via3 $x $y
            vertical metal4 $x $y $yt
            via via3 $x $yt
        }
        metal5 {
            via via4 $x $y
            vertical metal4 $x $y $yt
            via via3 $x $yt
        }
    }
}

# Draw the tracks on Metal3 and the risers on Metal4
dict for {k span} $extent {
    lassign [split $k ,] key net
    lassign $span lo hi
    set hi [expr {max($hi, $lo + 0.4)}]
    set yt [track_y $key $net]
    box [expr {$lo - 0.3}]um [expr {$yt - 0.1}]um [expr {$hi + 0.3}]um [expr {$yt + 0.1}]um
    paint metal3
}
foreach r $risers {
    lassign $r net xr keys
    set ys [lmap key $keys { track_y $key $net }]
    foreach yt $ys { via via3 $xr $yt }
    vertical metal4 $xr [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Label the ports, and the probed inner nets, at the left end of a track
set index 1
foreach net [concat $ports $labels] {
    set key {}
    foreach k {p_up p_down n_up n_down} { if {[dict exists $extent $k,$net]} { set key $k; break } }
    if {$key eq {}} { puts "det: no track for $net"; continue }
    set yt [track_y $key $net]
    set lo [lindex [dict get $extent $key,$net] 0]
    box [expr {$lo - 0.3}]um [expr {$yt - 0.1}]um [expr {$lo - 0.1}]um [expr {$yt + 0.1}]um
    label $net c metal3
    if {$net in $ports} {
        port make $index
        incr index
    }
}

set y [expr {$bus_height + $lift}]
box [expr {$bus_left - 0.1}]um [expr {$y - 0.1}]um [expr {$bus_left + 0.1}]um [expr {$y + 0.1}]um
label sense_b c metal5

# Write the GDS
puts "det: writing build/layout/det.gds"
file mkdir build/layout
select top cell
puts "det: bounding box [box values]"
gds write build/layout/det.gds

quit -noprompt
