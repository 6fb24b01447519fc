# VGA layout

# Read the kit's fixed npn13G2 cell with its own layers
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load vga
puts "vga: kit cells read"

# Paint one rectangle, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Drop a via between two metals at (x, y), with landing pads on both
proc via {n x y} {
    set lower "metal$n"
    set upper "metal[expr {$n + 1}]"
    if {$n == 5} {
        rect $lower [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect $upper [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        rect via5 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    } else {
        rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via$n [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Climb from metal lo to metal hi, each via 0.45 um right of the one below
proc stack {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} {
        via $n [expr {$x + 0.45 * ($n - $lo)}] $y
    }
}

# Place one fixed npn13G2 cell with its emitter at (x, y)
proc npn {name x y} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent $x $y
    identify $name
}

# Place a kit generator cell centred on (x, y)
proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set b [box values]
    move to [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2.0}] [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]
    select clear
}

# Label a port on metal
proc port_label {name index layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make $index
}

# Keep these sizes equal to cells/vga.spice, which LVS compares
set share_length [expr {(1150 - 70) / 260.0}]
set trim_side 2.2

set pitch 5.8
set row_bottom 0.0
set row_top 6.21

# Place the bottom row: share diode, stage, reference diode at the centre, stage
# The reference sits in the middle of the eleven stage emitters so that a gradient
# across the row moves both alike.
npn xd_share 0 $row_bottom
set stage {1 2 3 4 5 7 8 9 10 11 12}
set index 1
foreach column $stage {
    npn xq_bot$index [expr {$column * $pitch}] $row_bottom
    incr index
}
npn xd_main [expr {6 * $pitch}] $row_bottom

# Place the cascode row above the stage, with a gap over the reference
set cascode {2 3 4 5 7 8 9 10}
set index 1
foreach column $cascode {
    npn xq_top$index [expr {$column * $pitch}] $row_top
    incr index
}
puts "vga: HBT rows placed"

# Join the stage bases (vga_base) and collectors (mid) along the bottom row
set left [expr {1 * $pitch}]
set right [expr {12 * $pitch}]
set centre [expr {6 * $pitch}]
rect metal1 [expr {$left - 0.975}] -1.26 [expr {5.5 * $pitch + 0.3}] -1.02
rect metal1 [expr {6.5 * $pitch - 0.3}] -1.26 [expr {$right + 0.975}] -1.02
rect metal1 [expr {$left - 0.925}] 1.01 [expr {5 * $pitch + 0.925}] 1.25
rect metal1 [expr {7 * $pitch - 0.925}] 1.01 [expr {$right + 0.925}] 1.25

# Bridge the two base halves over the reference on metal3
stack [expr {5.5 * $pitch}] -1.14 1 3
stack [expr {6.5 * $pitch - 0.45}] -1.14 1 3
rect metal3 [expr {5.5 * $pitch + 0.2}] -1.39 [expr {6.5 * $pitch - 0.2}] -0.89

# Tie each diode's base to its collector
rect metal1 [expr {$centre + 0.62}] -1.26 [expr {$centre + 0.9}] 1.25
rect metal1 -0.9 -1.26 -0.62 1.25

# Join the emitters of the bottom row to vss on metal2
rect metal2 $left -0.3 $right 0.3

# Contact the substrate rings under the bottom row, between the rows and above the cascode
# The rings of neighbouring cells overlap, so each row's walls form one rail.
set row_left [expr {-3.15}]
set row_right [expr {12 * $pitch + 3.15}]
rect metal1 $row_left -3.13 $row_right -2.63
rect metal1 $row_left 3.08 $row_right 3.58
for {set column 0} {$column <= 12} {incr column} {
    set x [expr {$column * $pitch}]
    rect psc [expr {$x - 2.6}] -3.03 [expr {$x - 0.5}] -2.73
    rect psc [expr {$x + 0.5}] -3.03 [expr {$x + 2.6}] -2.73
    rect psc [expr {$x - 2.6}] 3.18 [expr {$x - 0.5}] 3.48
    rect psc [expr {$x + 0.5}] 3.18 [expr {$x + 2.6}] 3.48
}
rect metal1 [expr {$row_right - 0.5}] -3.13 $row_right 3.58
rect psc [expr {$row_right - 0.4}] -2.5 [expr {$row_right - 0.1}] 2.95
foreach group {{2 5} {7 10}} {
    set x1 [expr {[lindex $group 0] * $pitch - 3.15}]
    set x2 [expr {[lindex $group 1] * $pitch + 3.15}]
    rect metal1 $x1 [expr {$row_top + 3.08}] $x2 [expr {$row_top + 3.58}]
    for {set column [lindex $group 0]} {$column <= [lindex $group 1]} {incr column} {
        set x [expr {$column * $pitch}]
        rect psc [expr {$x - 2.6}] [expr {$row_top + 3.18}] [expr {$x + 2.6}] [expr {$row_top + 3.48}]
    }
}
rect metal1 [expr {10 * $pitch + 3.15}] [expr {$row_top + 3.08}] [expr {11 * $pitch + 0.25}] [expr {$row_top + 3.58}]

# Drop each bottom emitter to the lower rail
foreach column [concat $stage 6] {
    set x [expr {$column * $pitch}]
    rect metal2 [expr {$x - 0.19}] -3.05 [expr {$x + 0.19}] -0.6
    via 1 $x -2.88
}

# Link the three rails on metal2 past the cascode row
set x [expr {11 * $pitch}]
rect metal2 [expr {$x - 0.19}] 3.1 [expr {$x + 0.19}] [expr {$row_top + 3.56}]
via 1 $x 3.33
via 1 $x [expr {$row_top + 3.33}]
puts "vga: bottom row wired"

# Join the cascode bases (top) and collectors (vga_col), and the cascode emitters (mid)
set first [expr {2 * $pitch}]
set last [expr {10 * $pitch}]
rect metal1 [expr {$first - 0.975}] [expr {$row_top - 1.26}] [expr {$row_right + 1.0}] [expr {$row_top - 1.02}]
rect metal1 [expr {$first - 4.5}] [expr {$row_top + 1.01}] [expr {$last + 0.925}] [expr {$row_top + 1.25}]
rect metal2 $first [expr {$row_top - 0.3}] $last [expr {$row_top + 0.3}]

# Drop each cascode emitter onto the stage collectors below
foreach column $cascode {
    set x [expr {$column * $pitch}]
    rect metal2 [expr {$x - 0.19}] 1.01 [expr {$x + 0.19}] [expr {$row_top - 0.6}]
    rect via1 [expr {$x - 0.13}] 1.03 [expr {$x + 0.13}] 1.23
}
puts "vga: cascode row wired"

# Take vga_bias from the reference diode over the cascode gap to the share diode
# The collector strip is only 0.24 um tall here, so the vias sit in it without pads
rect metal2 [expr {$centre - 0.4}] 1.01 [expr {$centre + 0.8}] 1.25
rect via1 [expr {$centre - 0.33}] 1.03 [expr {$centre - 0.07}] 1.23
rect via2 [expr {$centre + 0.27}] 1.03 [expr {$centre + 0.53}] 1.23
rect metal3 [expr {$centre + 0.1}] 0.95 [expr {$centre + 0.7}] 11.3
rect metal3 -4.1 10.9 [expr {$centre + 0.7}] 11.3
rect metal1 -4.1 -1.26 0 -1.02
rect metal1 -4.1 1.01 0 1.25
rect metal1 -4.1 -1.26 -3.7 1.25
via 1 -3.9 1.0
via 2 -3.9 1.0
rect metal3 -4.1 0.8 -3.7 11.8

# Feed vga_bias from iref_vga, bypass it and clamp it in power-down
# Wires meet the resistor and switch terminals on their own metal2, never with a via on a contact.
device rsil xr_feed -3.9 15.0 w 2 l 4 bar 0 guard 0
via 2 -3.9 11.55
rect metal2 -4.1 11.3 -3.7 12.8
rect metal2 -4.83 12.655 -0.75 12.945
device cap_cmim xc_bias 8.0 20.0 w 11.55 l 11.55
rect metal2 -1.25 12.655 -0.75 15.25
stack -1.0 15.0 2 6
rect metal6 -0.5 14.15 8.0 15.85
device sg13_lv_nmos xm_pd -7.0 11.0 w 2 l 0.13 nf 1 viagate 0
select cell xm_pd
sideways
select clear
rect metal2 -6.845 10.85 -3.7 11.35
rect metal1 -7.215 12.115 -6.785 12.6
rect metal1 -7.215 9.4 -6.785 9.885

# Ground the bottom plates and the switch sources on a left rail
rect metal1 -10.0 -3.13 $row_left -2.63
rect metal1 -10.0 -3.13 -9.5 22.0
rect metal1 -9.5 21.5 -2.25 22.0
stack -2.5 21.75 1 5
rect metal5 -1.1 21.3 2.5 22.2
rect metal2 -9.5 10.4 -7.155 10.6
via 1 -9.75 10.5
puts "vga: bias node wired"

# Run the share current through xr_share to the bias_hi pin
set share_y [expr {-($share_length / 2.0 + 0.28)}]
device rppd xr_share -6.0 $share_y w 1 l $share_length bar 0 guard 0
rect metal2 -6.4 -18.91 -5.6 [expr {2 * $share_y}]
rect metal2 -6.4 -0.2 0.0 0.2

# Place the sink below the share diode, drain up to vga_bias and source to the row rail
device sg13_lv_nmos xm_sink -2.71 -5.0 w 0.5 l 2 nf 1 viagate 0
via 1 -3.9 -1.14
rect metal2 -4.05 -5.22 -3.75 -1.14
rect metal2 -1.62 -5.22 0.2 -4.78
rect metal2 -0.2 -5.22 0.2 -2.88
via 1 0.0 -2.88

# Fold the gate divider into three columns between bias_hi and the rail
device rppd xr_gate_top 0.0 [expr {-7.0 - 17.54 / 2.0 - 0.215}] w 0.5 l 17.54 bar 0 guard 0
device rppd xr_gate_bottom1 1.6 [expr {-24.97 + 14.31 / 2.0 + 0.215}] w 0.5 l 14.31 bar 0 guard 0
device rppd xr_gate_bottom2 3.2 [expr {-24.97 + 14.31 / 2.0 + 0.215}] w 0.5 l 14.31 bar 0 guard 0
rect metal2 -6.4 -7.185 0.18 -6.815
rect metal2 -0.18 -25.155 1.78 -24.785
rect metal2 1.42 -10.415 3.38 -10.045
rect metal2 3.02 -25.155 5.99 -24.785
rect metal2 5.61 -25.155 5.99 -3.05

# Tie the sink gate to the divider tap
rect metal1 -2.7 -25.12 -2.4 -5.39
rect metal1 -2.7 -25.12 0.23 -24.83

# Switch the trim capacitor off vga_base at maximum bias
device cap_cmim xc_trim 20.0 -8.0 w $trim_side l $trim_side
via 1 [expr {2.5 * $pitch}] -1.14
rect metal2 [expr {2.5 * $pitch - 0.2}] -8.0 [expr {2.5 * $pitch + 0.2}] -1.14
stack [expr {2.5 * $pitch}] -8.0 2 6
rect metal6 15.0 -8.85 20.0 -7.15
stack 22.5 -8.0 1 5
rect metal5 21.0 -8.4 24.1 -7.6
device sg13_lv_nmos xm_trim 24.5 -8.0 w 4 l 0.13 nf 1 viagate 0
rect metal1 24.285 -5.885 24.715 -5.3
rect metal1 22.25 -8.25 24.245 -7.75
rect metal2 24.655 -8.4 26.0 -7.6
via 1 25.8 -8.0
rect metal1 25.55 -8.25 26.05 -3.0

# Run bias_lo to the trim switch gate on metal3 below the row
set gate_trim [expr {-8.0 - 2.0 - 0.22}]
set gate_bus -19.78
stack 24.5 [expr {$gate_trim - 0.3}] 1 3
rect metal3 9.5 [expr {$gate_bus - 0.25}] 25.15 [expr {$gate_bus + 0.25}]
rect metal3 24.7 [expr {$gate_bus - 0.25}] 25.2 [expr {$gate_trim - 0.05}]
puts "vga: switches wired"

# Bypass the cascode base and feed it from vcc through the ballast
device cap_cmim xc_top 90.0 20.0 w 26 l 26
device rsil xr_top 75.0 20.0 w 1 l 26 bar 0 guard 0
rect metal1 [expr {$row_right + 0.5}] [expr {$row_top - 1.26}] 75.25 [expr {$row_top - 1.02}]
rect metal1 74.75 [expr {$row_top - 1.26}] 75.25 6.8
stack 73.5 [expr {$row_top - 1.14}] 1 6
rect metal6 74.45 4.22 80.0 8.0
stack 80.5 -3.0 1 5
rect metal5 81.0 -3.5 83.0 7.0
rect metal1 $row_right -3.13 81.0 -2.63
puts "vga: cascode base wired"

# Label the ports on metal
port_label vga_base 1 metal3 [expr {6 * $pitch}] -1.14
port_label vga_bias 2 metal3 [expr {3 * $pitch}] 11.1
port_label vga_col 3 metal1 [expr {$first - 4.2}] [expr {$row_top + 1.13}]
rect metal1 74.52 33.1 75.48 33.8
port_label vcc 4 metal1 75.0 33.6
port_label vss 5 metal1 -9.75 0.0
rect metal1 -4.83 17.1 -2.97 17.8
port_label iref_vga 6 metal1 -3.9 17.6
port_label bias_lo 7 metal3 10.0 $gate_bus
port_label bias_hi 8 metal2 -6.0 -18.7
port_label pd_int 9 metal1 -7.0 12.22

# Check the rules Magic knows, then write the layout
select top cell
drc check
drc catchup
puts "vga: Magic DRC count [drc list count total]"
file mkdir build/layout
gds write build/layout/vga.gds

puts "vga: wrote build/layout/vga.gds"
quit -noprompt
