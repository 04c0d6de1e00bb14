# SIZES
set trk_w 12.0            ;# tracking pair, per side
set trk_nf 4
set trk_l 0.15
set lat_w 10.0            ;# narrower than the tracking pair
set lat_nf 4
set lat_l 0.15
set tail_trk_w 16.0       ;# 8 fingers of the bias unit
set tail_trk_nf 8
set tail_trk_l 0.25       ;# long against DIBL
set tail_lat_w 14.0       ;# smaller, below the tracking tail
set tail_lat_nf 7
set tail_lat_l 0.25
set load_w 2.85           ;# loads, about 1 kohm, set by hold
set load_l 7.25

# WIRING
set rail_w 2.0            ;# VDD and VSS rails, met1
set tap_w 0.5             ;# substrate tap strips
set out_w 0.8             ;# output risers, met3, room for 2 x 2 via2
set riser_w 0.5           ;# tail and clock risers, met3
set in_w 0.4              ;# input risers, met3
set track_w 0.34          ;# I and Q tracks and their VSS shields, met4, just wider than a via3
set track_gap 0.3
set out_x 1.2             ;# output risers, under the R1 and R2 pads

# the shared drawing procedures, from the project's root
source layout/draw.tcl

# The generators draw at the origin. The core is built above it and moved down at the end.
set lift 40.0

drc off
units internal
snap internal
cellname rename (UNNAMED) saldiv_core
box values 0 0 0 0

# DEVICES
set trk_fw [expr {$trk_w / $trk_nf}]
set lat_fw [expr {$lat_w / $lat_nf}]
set tail_fw [expr {$tail_trk_w / $tail_trk_nf}]
if {$tail_lat_w / $tail_lat_nf != $tail_fw} {error "both tails share one diffusion and one finger width"}

#      tag  length       finger    head   gate drain    source
define a    $trk_l       $trk_fw   top    DP   QN       TAIL_TRK   ;# M1
define b    $trk_l       $trk_fw   bottom DN   QP       TAIL_TRK   ;# M2
define A    $lat_l       $lat_fw   top    QP   QN       TAIL_LAT   ;# M3
define B    $lat_l       $lat_fw   bottom QN   QP       TAIL_LAT   ;# M4
define T    $tail_trk_l  $tail_fw  top    CKT  TAIL_TRK VSS        ;# M5
define L    $tail_lat_l  $tail_fw  top    CKL  TAIL_LAT VSS        ;# M6
define d    $lat_l       $lat_fw   top    VSS  VSS      VSS        ;# pair row dummy
define e    $tail_trk_l  $tail_fw  top    VSS  VSS      VSS        ;# tail row dummy

# The latch pair is split about the tracking pair, and both pairs share one centroid.
set trk_half [half a b $trk_nf]
set lat_half [half A B $lat_nf]
if {$trk_nf % 4 == 0} {
    set trk_islands [list "$trk_half[string reverse $trk_half]"]
} else {
    set trk_islands [list $trk_half [string reverse $trk_half]]
}
set pair_islands [list d $lat_half d {*}$trk_islands d [string reverse $lat_half] d]
set tail_islands [list e "[string repeat T $tail_trk_nf][string repeat L $tail_lat_nf]" e]

# COLUMN GEOMETRY
# One latch is a column: VSS rail, tails, pairs, loads, VDD rail. The master
# is drawn left of the core axis at x = 0 and mirrored for the slave.
set pair_w [max $trk_fw $lat_fw]
set bus_w [expr {[min $trk_fw $lat_fw] / 3.0 - 0.2}]
set load_pitch [expr {$load_w + 0.48}]   ;# the generator's resistor spacing
set in_x $load_pitch                      ;# input risers, between the load pads
set load_params [sky130::sky130_fd_pr__res_high_po_[string map {. p} $load_w]_defaults]
dict set load_params l $load_l
dict set load_params nx 4

set row_hw [expr {[max [row_width $pair_islands] [row_width $tail_islands]] / 2.0 + $tap_gap}]
set load_hw [expr {2 * $load_pitch + 0.59}]   ;# outer edge of the guard ring
set col_hw [expr {[max $row_hw [expr {$load_hw + $tap_gap}]] + $tap_w}]
set xc [expr {$tap_w / 2.0 - $col_hw}]
set x0 [expr {$xc - $col_hw}]
set x1 [expr {$xc + $col_hw}]

set y_rail $lift
set y_tail [expr {$y_rail + $rail_w + $tap_gap}]
set y_tap1 [expr {$y_tail + $tail_fw + 0.6}]
set y_pair [expr {$y_tap1 + $tap_w + 0.6}]
set y_tap2 [expr {$y_pair + $pair_w + 0.6}]

# TAIL ROW
lassign [row $tail_islands $xc $y_tail] tail_strips tail_fingers tail_isles
set tail_low [expr {$y_tail + $tail_fw / 4.0}]
set tail_high [expr {$y_tail + 3.0 * $tail_fw / 4.0}]
set tail_bus_w [expr {$tail_fw / 2.0 - 0.2}]

# PAIR ROW
lassign [row $pair_islands $xc $y_pair] pair_strips pair_fingers pair_isles
set lat_left [lindex $pair_isles 1]
set lat_right [lindex $pair_isles end-1]
set trk_span [list [lindex $pair_isles 3 0] [lindex $pair_isles end-3 1]]
set lat_riser_x [list [expr {([lindex $lat_left 0] + [lindex $lat_left 1]) / 2.0}] \
                      [expr {([lindex $lat_right 0] + [lindex $lat_right 1]) / 2.0}]]

# tail sources down to the rail, tail drains up to two buses
foreach strip $tail_strips {
    lassign $strip x net
    if {$net eq "VSS"} {rect m1 [expr {$x - 0.115}] [expr {$y_tail - $tap_gap - 0.1}] [expr {$x + 0.115}] [expr {$y_tail + 0.1}]}
}
set tail_span [lindex $tail_isles 1]
bus $tail_strips TAIL_TRK {*}$tail_span $tail_low $tail_bus_w [list $xc]
bus $tail_strips TAIL_LAT {*}$tail_span $tail_high $tail_bus_w $lat_riser_x

set bus_y [list [expr {$y_pair + [min $trk_fw $lat_fw] / 6.0}] \
                [expr {$y_pair + [min $trk_fw $lat_fw] / 2.0}] \
                [expr {$y_pair + 5.0 * [min $trk_fw $lat_fw] / 6.0}]]
lassign $bus_y qn_y tail_y qp_y

# GATES
# Clocks leave through met3 risers from the middle of each tail strap.
foreach tag {T L} {
    lassign [gate_strap $tail_fingers $tag $x0 $x1 $y_tail] first last ys
    set ck_x([field $tag gate]) [centre $tail_fingers $tag]
    via1 $ck_x([field $tag gate]) $ys x
    via2 $ck_x([field $tag gate]) $ys
    rect m3 [expr {$ck_x([field $tag gate]) - $riser_w / 2.0}] $y_rail \
        [expr {$ck_x([field $tag gate]) + $riser_w / 2.0}] [expr {$ys + 0.17}]
}

# The latch pair's straps join the bus of the opposite drain at the outer end of each half.
array set reach {QN {} QP {}}
foreach isle [list $lat_left $lat_right] side {0 1} {
    foreach tag {A B} net {QP QN} bus_yc [list $qp_y $qn_y] {
        lassign [gate_strap $pair_fingers $tag {*}$isle $y_pair] first last ys
        set jx [expr {$side ? $last : $first}]
        via1 $jx $ys x
        rect m2 [expr {$jx - 0.16}] [min $ys $bus_yc] [expr {$jx + 0.16}] [max $ys $bus_yc]
        lappend reach($net) $jx
    }
}

bus $pair_strips QN $x0 $x1 $qn_y $bus_w [concat [expr {$xc - $out_x}] $reach(QN)]
bus $pair_strips QP $x0 $x1 $qp_y $bus_w [concat [expr {$xc + $out_x}] $reach(QP)]
bus $pair_strips TAIL_TRK {*}$trk_span $tail_y $bus_w [list $xc]
bus $pair_strips TAIL_LAT {*}$lat_left $tail_y $bus_w [list [lindex $lat_riser_x 0]]
bus $pair_strips TAIL_LAT {*}$lat_right $tail_y $bus_w [list [lindex $lat_riser_x 1]]

# Both tracking straps run the width of the pair and jog on met2 to their
# own risers, which gives DP and DN equal wire.
lassign [gate_strap $pair_fingers a {*}$trk_span $y_pair 1] first last dp_y
via1 $first $dp_y x
rect m2 [min $first [expr {$xc - $in_x}]] [expr {$dp_y - 0.19}] [max $first [expr {$xc - $in_x}]] [expr {$dp_y + 0.19}]
via2 [expr {$xc - $in_x}] $dp_y
lassign [gate_strap $pair_fingers b {*}$trk_span $y_pair 1] first last dn_y
via1 $last $dn_y x
rect m2 [min $last [expr {$xc + $in_x}]] [expr {$dn_y - 0.19}] [max $last [expr {$xc + $in_x}]] [expr {$dn_y + 0.19}]
via2 [expr {$xc + $in_x}] $dn_y

# TAPS
set y_top_row [expr {$y_tap2 + $tap_w}]
tie_dummies $tail_fingers $y_rail $y_tap1
tie_dummies $pair_fingers $y_tap1 $y_top_row
tap $x0 $y_rail $x1 [expr {$y_rail + $rail_w}]
tap $x0 $y_tap1 $x1 [expr {$y_tap1 + $tap_w}]
tap $x0 $y_tap2 $x1 $y_top_row

# LOADS
# dummy, R1 (QN), R2 (QP), dummy, in one guard ring that sits on the top tap strip
lassign [place sky130_fd_pr__res_high_po_[string map {. p} $load_w] $load_params xhrpoly $xc 0] lx0 ly0 lx1 ly1
box values [um $lx0] [um $ly0] [um $lx1] [um $ly1]
select area
set rise [expr {$y_tap2 + $tap_w / 2.0 - 0.085 - $ly0}]
move n [um $rise]
select clear
set ly0 [expr {$ly0 + $rise}]
set ly1 [expr {$ly1 + $rise}]
foreach k {0 1 2 3} {
    set rx [expr {$xc + ($k - 1.5) * $load_pitch}]
    set load_pad($k,bottom) [measure m1 [expr {$rx - 1.6}] [expr {$ly0 + 0.5}] [expr {$rx + 1.6}] [expr {($ly0 + $ly1) / 2.0}]]
    set load_pad($k,top) [measure m1 [expr {$rx - 1.6}] [expr {($ly0 + $ly1) / 2.0}] [expr {$rx + 1.6}] [expr {$ly1 - 0.3}]]
}

set y_vdd [expr {$ly1 + 0.3}]
foreach k {1 2} {
    lassign $load_pad($k,top) px0 py0 px1 py1
    rect m1 $px0 $py1 $px1 $y_vdd
}
foreach k {0 3} {
    foreach end {bottom top} {
        lassign $load_pad($k,$end) px0 py0 px1 py1
        if {$k == 0} {
            rect li $lx0 $py0 $px0 $py1
        } else {
            rect li $px1 $py0 $lx1 $py1
        }
    }
}

tap $x0 $y_rail [expr {$x0 + $tap_w}] $ly1
tap [expr {$x1 - $tap_w}] $y_rail $x1 $ly1
rect m1 $x0 $y_vdd $x1 [expr {$y_vdd + $rail_w}]

# RISERS
# Every riser spans the whole bundle of I and Q tracks.
set y [expr {$qn_y - 0.17}]
foreach net {VSS IN VSS IP VSS QP VSS QN VSS} {
    lappend tracks [list $net [expr {$y + $track_w / 2.0}]]
    set y [expr {$y + $track_w + $track_gap}]
}
set bundle_y1 [expr {$y - $track_gap}]

lassign $load_pad(1,bottom) px0 py0 px1 py1
set pad_y [expr {$py1 - 0.4}]
foreach x [list [expr {$xc - $out_x}] [expr {$xc + $out_x}]] bus_yc [list $qn_y $qp_y] {
    via2 $x $bus_yc 2 1
    via2 $x $pad_y 2 2
    pad m2 $x $pad_y 0.78 0.78
    pad via1 $x $pad_y 0.58 0.58
    rect m3 [expr {$x - $out_w / 2.0}] [expr {$qn_y - 0.17}] [expr {$x + $out_w / 2.0}] [max $bundle_y1 [expr {$pad_y + 0.2}]]
}

foreach x [list [expr {$xc - $in_x}] [expr {$xc + $in_x}]] {
    rect m3 [expr {$x - $in_w / 2.0}] [expr {$dn_y - 0.17}] [expr {$x + $in_w / 2.0}] $bundle_y1
}

# Tail risers run past both output buses and both gate straps to give QP and
# QN the same tail wire.
foreach x [concat $xc $lat_riser_x] bus_yc [list $tail_low $tail_high $tail_high] {
    via2 $x $bus_yc 2 1
    via2 $x $tail_y 2 1
    rect m3 [expr {$x - $riser_w / 2.0}] [expr {$bus_yc - 0.17}] [expr {$x + $riser_w / 2.0}] [expr {$y_pair + $pair_w + [lindex $strap 1] + 0.1}]
}

# SLAVE
box values [um [expr {$x0 - 1}]] [um [expr {$y_rail - 1}]] [um [expr {$x1 + 1}]] [um [expr {$y_vdd + $rail_w + 1}]]
select area
lassign [lmap value [select bbox] {expr {$value * 0.005}}] mx0 my0 mx1 my1
copy e [um 100]
sideways
lassign [lmap value [select bbox] {expr {$value * 0.005}}] sx0 sy0 sx1 sy1
move e [um [expr {-$mx1 - $sx0}]]
select clear

# I AND Q TRACKS
# Both latches reach every track through risers of equal span. IP and QP,
# and IN and QN, then carry the same wire and see the same neighbours.
set riser_net(master) [list [expr {$xc - $out_x}] IN [expr {$xc + $out_x}] IP [expr {$xc - $in_x}] QN [expr {$xc + $in_x}] QP]
set riser_net(slave) [list [expr {-$xc + $out_x}] QN [expr {-$xc - $out_x}] QP [expr {-$xc + $in_x}] IP [expr {-$xc - $in_x}] IN]
set track_x [expr {-$xc + $in_x + 0.5}]
foreach track $tracks {
    lassign $track net yc
    rect m4 [expr {-$track_x}] [expr {$yc - $track_w / 2.0}] $track_x [expr {$yc + $track_w / 2.0}]
    if {$net eq "VSS"} {
        via1 0 $yc x
        via2 0 $yc
        via3 0 $yc
        pad m3 0 $yc 0.5 0.5
        continue
    }
    foreach latch {master slave} {
        foreach {x n} $riser_net($latch) {
            if {$n eq $net} {via3 $x $yc}
        }
    }
    set track_y($net) $yc
}

# PORTS
set ports {}
lappend ports VDD m1 $x0 $y_vdd [expr {$x0 + $rail_w}] [expr {$y_vdd + $rail_w}]
lappend ports VSS m1 $x0 $y_rail [expr {$x0 + $rail_w}] [expr {$y_rail + $rail_w}]
foreach {name net sign} {CKTM CKT 1 CKLM CKL 1 CKTS CKT -1 CKLS CKL -1} {
    set x [expr {$sign * $ck_x($net)}]
    lappend ports $name m3 [expr {$x - $riser_w / 2.0}] $y_rail [expr {$x + $riser_w / 2.0}] [expr {$y_rail + 0.5}]
}
foreach net {IP IN QP QN} {
    lappend ports $net m4 [expr {-$track_x}] [expr {$track_y($net) - 0.17}] [expr {0.5 - $track_x}] [expr {$track_y($net) + 0.17}]
}
foreach {name layer px0 py0 px1 py1} $ports {
    box values [um $px0] [um $py0] [um $px1] [um $py1]
    label $name c $layer
    port make
}

# OUTPUT
# The guard ring generator leaves its own boundary on the cell.
property FIXED_BBOX ""
box values [um [expr {$x0 - 1}]] [um [expr {$y_rail - 1}]] [um [expr {-$x0 + 1}]] [um [expr {$y_vdd + $rail_w + 1}]]
select area
move s [um $lift]
select clear
file mkdir build/layout
gds write build/layout/saldiv_core.gds
quit -noprompt
