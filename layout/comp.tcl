# Kalvar comparator layout

# Rows from the bottom up, each a table: name, type, total width, length, fingers, drain,
# gate, source, body. A resistor has its ends in the drain and gate columns and lies along
# the row (type r) or across it (type s), and type g leaves a space. Large devices are drawn
# as parallel units and the 2 k and 26 k resistors as two series halves, which LVS merges.
set rows {
    {
    Xmdum1   p 10   0.25 1  tail     tail     tail     tail
    Xmin_ref_a p 50 0.25 5  fold_ref ref      tail     tail
    Xmin_det_a p 50 0.25 5  fold_det v_det    tail     tail
    Xmin_det_b p 50 0.25 5  fold_det v_det    tail     tail
    Xmin_ref_b p 50 0.25 5  fold_ref ref      tail     tail
    Xmdum2   p 10   0.25 1  tail     tail     tail     tail
    Xmtail_a p 80   1    8  tail     tail_p   vdd      vdd
    Xmtail_b p 80   1    8  tail     tail_p   vdd      vdd
    Xmtailp  p 20   1    2  tail_p   tail_p   vdd      vdd
    Xmcasp   p 5    1    2  vcas     tail_p   vdd      vdd
    }
    {
    Xmsinkl_a n 40  0.5  10 fold_ref iref_cmp vss      vss
    Xmcasl   n 60   0.13 6  load_ref vcas     fold_ref vss
    Xmcasr   n 60   0.13 6  load_det vcas     fold_det vss
    Xmsinkr_a n 40  0.5  10 fold_det iref_cmp vss      vss
    Xrvd_a   r 0.5  25   1  vdd_gate vdd_mid  -        -
    }
    {
    Xmsinkl_b n 40  0.5  10 fold_ref iref_cmp vss      vss
    Xrl      r 2    3.85 1  vdd      load_ref -        -
    Xmkc     n 4    0.5  1  anti     tail     vss      vss
    Xrkc     r 2    5.4  1  vdd      anti     -        -
    Xrr      r 2    3.85 1  vdd      load_det -        -
    Xmsinkr_b n 40  0.5  10 fold_det iref_cmp vss      vss
    }
    {
    Xrpa     r 2    5.4  1  vdd      a2       -        -
    Xmpa     n 16   0.13 4  a2       load_ref s2       vss
    Xmptail_a n 36  0.5  9  s2       iref_cmp vss      vss
    Xmptail_b n 36  0.5  9  s2       iref_cmp vss      vss
    Xmpb     n 16   0.13 4  b2       load_det s2       vss
    Xrpb     r 2    5.4  1  vdd      b2       -        -
    }
    {
    Xmstail_a n 24  0.5  6  s3       iref_cmp vss      vss
    Xmsb     n 16   0.13 4  d2       a2       s3       vss
    Xmsa     n 16   0.13 4  o2       b2       s3       vss
    Xmstail_b n 24  0.5  6  s3       iref_cmp vss      vss
    Xrvd_b   r 0.5  25   1  vdd_mid  vdd_drop -        -
    }
    {
    space    g 14   -    -  -        -        -        -
    Xmoff_d2 p 1    0.13 1  d2       pdb_int  vdd      vdd
    Xmsd     p 16   0.15 4  d2       d2       vdd      vdd
    Xmsm     p 16   0.15 4  o2       d2       vdd      vdd
    Xmoff_o2 p 1    0.13 1  o2       pdb_int  vdd      vdd
    Xmtp     p 16   0.13 2  t1       o2       vdd      vdd
    Xmg1p    p 12   0.13 2  cmpb     t1       vdd      vdd
    Xmg2p    p 1    0.13 1  cmpb     ok       vdd      vdd
    Xmop     p 6    0.13 1  cmp      cmpb     vdd      vdd
    Xmselp   p 2    0.13 1  sel_trip cmp      vdd      vdd
    Xmrelp   p 2    0.13 1  sel_rel  sel_trip vdd      vdd
    Xmokbp   p 2    0.13 1  ok       pd_loc   ok_mid   vdd
    Xmokap   p 2    0.13 1  ok_mid   unbiased vdd      vdd
    }
    {
    space    g 44   -    -  -        -        -        -
    Xmfoot   n 16   0.13 2  tia_vss  pdb_int  vss      vss
    Xmtn     n 4    0.13 1  t1       o2       tia_vss  vss
    Xrt_a    s 0.5  3.8  1  rt_mid   o2       -        -
    Xrt_b    s 0.5  3.8  1  rt_mid   t1       -        -
    Xmg1n    n 4    0.13 1  cmpb     t1       gate_mid vss
    Xmg2n    n 16   0.13 2  gate_mid ok       vss      vss
    Xmon     n 3    0.13 1  cmp      cmpb     vss      vss
    Xmseln   n 1    0.13 1  sel_trip cmp      vss      vss
    Xmreln   n 1    0.13 1  sel_rel  sel_trip vss      vss
    Xmstrip  n 6    0.13 1  v_trip   sel_trip ref      vss
    Xmsrel   n 6    0.13 1  v_rel    sel_rel  ref      vss
    Xmokan   n 1    0.13 1  ok       unbiased vss      vss
    Xmokbn   n 1    0.13 1  ok       pd_loc   vss      vss
    }
    {
    Xmenn    n 1    0.13 1  pd_loc   pdb_int  vss      vss
    Xmoff_bias n 4  0.13 1  iref_cmp pd_loc   vss      vss
    Xmoff_kick n 1  0.13 1  tail     pd_loc   vss      vss
    Xmbias   n 4    0.5  1  iref_cmp iref_cmp vss      vss
    Xmtailn  n 8    0.5  2  tail_p   iref_cmp vss      vss
    Xmcasn   n 1    3    1  vcas     vcas     vss      vss
    Xmokn    n 2    0.5  1  unbiased iref_cmp unbiased_low vss
    Xmokv    n 4    0.5  1  unbiased_low vdd_ok vss      vss
    Xmvdn    n 2    0.5  1  vdd_drop iref_cmp vss      vss
    Xmvdk    n 1    0.5  1  vdd_ok   iref_cmp vss      vss
    Xcok     n 8    2    2  vss      unbiased vss      vss
    Xckc     n 10   2.2  1  ref      anti     ref      vss
    Xmenp    p 1    0.13 1  pd_loc   pdb_int  vdd      vdd
    Xmoff_tail p 4  0.13 1  tail_p   pdb_int  vdd      vdd
    Xmoff_ok p 1    0.13 1  unbiased pdb_int  vdd      vdd
    Xmokp    p 1    3.3  1  unbiased vss      vdd      vdd
    Xcref    p 4    2    1  vdd      ref      vdd      vdd
    Xmvdp    p 2    0.5  1  vdd_gate vdd_gate vdd      vdd
    Xmvdm    p 2    0.5  1  vdd_ok   vdd_gate vdd      vdd
    }
}
set ports {v_det v_trip v_rel cmp vdd vss iref_cmp pdb_int}

set gap 1.6
set well_gap 2.0
set pitch_track 0.6

# Start an empty top cell
puts "comp: placing devices"
load comp -silent
drc off
box 0 0 0 0

# Paint a via cut between two metals, 0.2 um square
proc via {type x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    paint $type
}

# Place a generated cell with its lower left corner at x, y
proc place_at {instance x y} {
    select cell $instance
    lassign [box values] llx lly urx ury
    move e [expr {$x - $llx}]um
    move n [expr {$y - $lly}]um
    return [box values]
}

# Rank the nets by how much their capacitance slows the decision
set fast {t1 o2 cmpb cmp d2 a2 b2 load_ref load_det fold_ref fold_det s3 s2 rt_mid tia_vss gate_mid anti ref}
proc rank {net} {
    set rank [lsearch $::fast $net]
    if {$rank < 0} { set rank [expr {$net in {vdd vss} ? 200 : 100}] }
    return $rank
}

# Place one row with its lower edge at y0, and note its terminals. Short-channel
# devices of several fingers are drawn one finger an instance, because their gate
# contacts would sit closer than the Metal1 space.
proc place_row {row y0 upkey downkey} {
    global gap well_gap terminals
    set x 0.0
    set top -1e9
    set wells {}
    set well {}
    foreach {name type width length fingers drain gate source body} $row {
        if {$type eq "g"} {
            set x [expr {$x + $width}]
            continue
        }
        if {$type in {r s}} {
            if {$well ne {}} { lappend wells $well; set well {}; set x [expr {$x + $well_gap}] }
            box ${x}um ${y0}um ${x}um ${y0}um
            magic::gencell sg13g2::rppd $name w $width l $length bar 0 guard 0
            select cell $name
            if {$type eq "r"} { rotate 90 }
            lassign [place_at $name $x $y0] llx lly urx ury
            set cx [expr {($llx + $urx) / 2.0}]
            set cy [expr {($lly + $ury) / 2.0}]
            if {$type eq "r"} {
                lappend terminals [list $upkey $drain [expr {$llx + 0.15}] $cy metal2]
                lappend terminals [list $downkey $gate [expr {$urx - 0.15}] $cy metal2]
            } else {
                lappend terminals [list $upkey $drain $cx [expr {$ury - 0.15}] metal2]
                lappend terminals [list $downkey $gate $cx [expr {$lly + 0.15}] metal2]
            }
            set top [expr {max($top, $ury)}]
            set x [expr {$urx + $gap}]
            continue
        }

        # Start a new well where the PMOS body changes
        if {$type eq "p" && $well ne {} && [lindex $well 0] ne $body} {
            lappend wells $well
            set well {}
            set x [expr {$x + $well_gap}]
        } elseif {$type eq "n" && $well ne {}} {
            lappend wells $well
            set well {}
            set x [expr {$x + $well_gap}]
        }
        set finger [expr {double($width) / $fingers}]

        # Shorten the Metal2 on each strip to a central piece, which cuts the
        # drain to source coupling; narrow fingers keep full strips for Metal2 area
        set cover [expr {$finger < 2 ? 100 : max(25, int(ceil(100.0 / $finger)))}]
        set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set units [expr {$length < 0.2 ? $fingers : 1}]
        set unit_fingers [expr {$fingers / $units}]

        # Put the faster of drain and source on the inner strips, away from the guard ring
        set inner [expr {$unit_fingers % 2 == 0 && [rank $drain] < [rank $source]}]
        for {set u 0} {$u < $units} {incr u} {
            set instance [expr {$units > 1 ? "${name}_$u" : $name}]
            box ${x}um ${y0}um ${x}um ${y0}um
            magic::gencell sg13g2::$device $instance w $finger l $length nf $unit_fingers m 1 \
                guard 1 topc 1 botc 1 viagl 100 viagate 100 viasrc $cover viadrn $cover
            lassign [place_at $instance $x $y0] llx lly urx ury
            set cx [expr {($llx + $urx) / 2.0}]
            set cy [expr {($lly + $ury) / 2.0}]
            set pitch [expr {$length + 0.38}]
            for {set k 0} {$k <= $unit_fingers} {incr k} {
                set xk [expr {$cx + ($k - $unit_fingers / 2.0) * $pitch}]
                lappend terminals [list $upkey [expr {($k + $inner) % 2 ? $source : $drain}] $xk $cy metal4]
            }
            set yg [expr {$cy - $finger / 2.0 - 0.22}]
            for {set k 0} {$k < $unit_fingers} {incr k} {
                set xk [expr {$cx + ($k + 0.5 - $unit_fingers / 2.0) * $pitch}]
                lappend terminals [list $downkey $gate $xk $yg metal2]
                set yk [expr {$cy + $finger / 2.0 + 0.22}]
                box [expr {$xk - 0.1}]um [expr {$yk - 0.145}]um [expr {$xk + 0.1}]um [expr {$yk + 0.575}]um
                paint metal2
            }
            lappend terminals [list $upkey $body [expr {$cx - $unit_fingers / 2.0 * $pitch - 0.51}] $cy metal4]
            if {$type eq "p"} {
                if {$well eq {}} { set well [list $body $llx $urx] } else { lset well 2 $urx }
            }
            set top [expr {max($top, $ury)}]
            set x [expr {$urx + $gap}]
        }
    }
    if {$well ne {}} { lappend wells $well }

    # Merge the PMOS wells of each body net
    foreach well $wells {
        lassign $well body lo hi
        box ${lo}um ${y0}um ${hi}um ${top}um
        paint nwell
    }
    return [list $x $top]
}

# Collect the nets of a channel
proc channel_nets {key} {
    global terminals
    set nets {}
    foreach t $terminals {
        if {[lindex $t 0] eq $key && [lsearch $nets [lindex $t 1]] < 0} { lappend nets [lindex $t 1] }
    }
    return [lsort $nets]
}

# Order a channel's tracks so the fast nets lie next to the row and the supplies
# farthest out, which keeps the fast stubs short and clear of the supply stubs
proc track_order {nets} {
    set ranked {}
    foreach net $nets { lappend ranked [list [rank $net] $net] }
    return [lmap item [lsort -integer -index 0 [lsort -index 1 $ranked]] {lindex $item 1}]
}

# Stack the rows, each with its gate channel below and the rest above
set terminals {}
set track_y [dict create]
set order {}
set base 0.0
set right 0.0
set r 0
foreach row $rows {
    set down_nets {}
    foreach {name type width length fingers drain gate source body} $row {
        if {$type ne "g" && [lsearch $down_nets $gate] < 0} { lappend down_nets $gate }
    }
    set down_nets [lreverse [track_order $down_nets]]
    set i 0
    foreach net $down_nets {
        dict set track_y d$r,$net [expr {$base + $i * $pitch_track}]
        incr i
    }
    set y0 [expr {$base + [llength $down_nets] * $pitch_track + 1.0}]
    lassign [place_row $row $y0 u$r d$r] row_end row_top
    set right [expr {max($right, $row_end)}]
    set i 0
    foreach net [track_order [channel_nets u$r]] {
        dict set track_y u$r,$net [expr {$row_top + 0.8 + $i * $pitch_track}]
        incr i
    }
    set base [expr {$row_top + 0.8 + $i * $pitch_track + 1.0}]
    lappend order d$r u$r
    incr r
}

# Take each terminal to its channel track: gates down on metal2, drains, sources
# and bodies up on metal4 from a via stack, so they pass the upper gate contacts
puts "comp: wiring [llength $terminals] terminals"
set extent [dict create]
set stubs [dict create]
foreach t $terminals {
    lassign $t key net x y layer
    set yt [dict get $track_y $key,$net]
    if {$layer eq "metal4"} {
        via via2 $x $y
        box [expr {$x - 0.1}]um [expr {$y - 0.145}]um [expr {$x + 0.1}]um [expr {$y + 0.145}]um
        paint metal3
        box [expr {$x - 0.1}]um [expr {$y - 0.38}]um [expr {$x + 0.1}]um [expr {$y + 0.38}]um
        paint metal3
        via via3 $x $y
        set contact via3
        dict lappend stubs $key $x
    } else {
        set contact via2
    }
    if {$yt > $y} {
        box [expr {$x - 0.1}]um [expr {$y - 0.145}]um [expr {$x + 0.1}]um [expr {$yt + 0.145}]um
    } else {
        box [expr {$x - 0.1}]um [expr {$yt - 0.145}]um [expr {$x + 0.1}]um [expr {$y + 0.145}]um
    }
    paint $layer
    via $contact $x $yt
    set k $key,$net
    if {[dict exists $extent $k]} {
        lassign [dict get $extent $k] lo hi
        dict set extent $k [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set extent $k [list $x $x]
    }
}

# Join each net's tracks with a metal5 riser near the middle of its terminals.
# Its metal4 landing must clear the metal4 stubs of the same channel. Risers keep
# 2.4 um from the reference's riser, because every swinging net coupled onto ref
# kicks the threshold at the comparator's own edge.
set nets {}
foreach k [dict keys $track_y] { set net [lindex [split $k ,] 1]; if {[lsearch $nets $net] < 0} { lappend nets $net } }
set nets [lsort $nets]
set riser [dict create]
set taken {}
set quiet {ref}
foreach net $nets {
    set keys {}
    set sum 0.0
    foreach key $order {
        if {[dict exists $track_y $key,$net]} {
            lappend keys $key
            lassign [dict get $extent $key,$net] lo hi
            set sum [expr {$sum + $lo + $hi}]
        }
    }
    if {[llength $keys] < 2} { continue }
    set centre [expr {round($sum / (2.0 * [llength $keys]) / 0.05) * 0.05}]
    for {set step 0} {1} {incr step} {
        set xj [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        set clear 1
        foreach {xr other} $taken {
            set space [expr {$net in $quiet || $other in $quiet ? 2.4 : 0.8}]
            if {abs($xj - $xr) < $space} { set clear 0; break }
        }
        foreach key $keys {
            if {!$clear || ![dict exists $stubs $key]} { continue }
            foreach xs [dict get $stubs $key] { if {abs($xj - $xs) < 0.6} { set clear 0; break } }
        }
        if {$clear} { break }
    }
    lappend taken $xj $net
    dict set riser $net $xj
}
foreach net $nets {
    set ys {}
    foreach key $order {
        if {![dict exists $track_y $key,$net]} { continue }
        set yt [dict get $track_y $key,$net]
        lassign [dict get $extent $key,$net] lo hi
        if {[dict exists $riser $net]} {
            set xj [dict get $riser $net]
            set lo [expr {min($lo, $xj)}]
            set hi [expr {max($hi, $xj)}]
            via via3 $xj $yt
            box [expr {$xj - 0.1}]um [expr {$yt - 0.38}]um [expr {$xj + 0.1}]um [expr {$yt + 0.38}]um
            paint metal4
            via via4 $xj $yt
        }
        set hi [expr {max($hi, $lo + 0.4)}]
        box [expr {$lo - 0.3}]um [expr {$yt - 0.1}]um [expr {$hi + 0.3}]um [expr {$yt + 0.1}]um
        paint metal3
        lappend ys $yt
    }
    if {[dict exists $riser $net]} {
        set xj [dict get $riser $net]
        box [expr {$xj - 0.1}]um [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]um \
            [expr {$xj + 0.1}]um [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]um
        paint metal5
    }
}

# Label the ports at the left end of their first track
set index 1
foreach net $ports {
    foreach key $order { if {[dict exists $track_y $key,$net]} { break } }
    set yt [dict get $track_y $key,$net]
    set lo [lindex [dict get $extent $key,$net] 0]
    if {[dict exists $riser $net]} { set lo [expr {min($lo, [dict get $riser $net])}] }
    box [expr {$lo - 0.3}]um [expr {$yt - 0.1}]um [expr {$lo - 0.1}]um [expr {$yt + 0.1}]um
    label $net c metal3
    port make $index
    incr index
}

# Write the GDS
puts "comp: writing build/layout/comp.gds"
file mkdir build/layout
select top cell
gds write build/layout/comp.gds

quit -noprompt
