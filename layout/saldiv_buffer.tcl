# SIZES
set in_w 36.0             ;# input pair, per side
set in_nf 8               ;# few wide fingers keep the drain wiring short, with about 120 ohm of gate a side
set in_l 0.15
set lim_w 25.2            ;# limiting pair, per side
set lim_nf 6              ;# about 150 ohm of gate a side, which the extraction leaves out
set lim_l 0.15
set in_tail_w 34.0        ;# NB_BUF fingers: 17 input tail, 31 limiting tail, 1 for VB_LIM
set in_tail_nf 17
set lim_tail_w 62.0
set lim_tail_nf 31
set lim_bias_w 2.0
set lim_bias_nf 1
set tail_l 0.25
set in_load_w 2.85
set in_load_l 13.0
set lim_load_w 2.85
set lim_load_l 7.2
set in_bias_w 0.35        ;# 30 kohm from VCM
set in_bias_l 30.0
set gate_bias_w 0.35      ;# limiting gates from VB_LIM
set gate_bias_l 1.4
set ref_w 0.35            ;# VB_LIM from VDD
set ref_l 4.4
set clock_bias_w 0.69     ;# tail gates from VB_TRK and VB_LAT
set clock_bias_l 2.0
set in_cap 22.0           ;# MIM squares
set mid_cap 11.0
set trk_cap 8.0           ;# CKTM and CKTS
set lat_cap 8.0           ;# CKLM and CKLS

# WIRING
set rail_w 2.0            ;# VDD and VSS rails, met1
set tap_w 0.5
set out_w 0.5             ;# drain risers, met3
set in_bus_w 0.5          ;# drain and tail buses over the pairs, met2
set lim_bus_w 0.3
set riser_w 0.5           ;# tail and bias risers, met3
set out_x 1.2             ;# drain risers, under the load pads
set pair_gap 1.2          ;# between the input and limiting rows
set clock_w 0.4           ;# CLK and CLKB buses, met2
set clock_pitch 1.5
set clock_cap_pitch 11.2  ;# tail-gate MIMs, centre to centre
set pin_x {9.69 5.64}     ;# the core's CKT and CKL pins about its axis
set spine_w 0.4           ;# GP and GN spines, met3
set bias_x 24.1           ;# VB_TRK and VB_LAT down the sides, met3
set plate_gap 1.3         ;# MIM bottom plate to unrelated met3

source layout/draw.tcl

# Kit generators draw at the origin, so the buffer is built this far above it and moved down at the end.
set lift 100.0

drc off
units internal
snap internal
cellname rename (UNNAMED) saldiv_buffer
box values 0 0 0 0

# Draws a generator at the origin, mirrors it when asked, and moves it so that
# the centre of the reference layer lands on x, y. Returns the bounding box.
proc put {generator params layer x y {mirror 0}} {
    sky130::${generator}_draw $params
    if {$mirror} {
        box values -25um -25um 25um 25um
        select area
        sideways
        select clear
    }
    centre_on $layer $x $y 25
}

proc resistor {w l nx x y} {
    set params [sky130::sky130_fd_pr__res_high_po_[string map {. p} $w]_defaults]
    dict set params l $l
    dict set params nx $nx
    put sky130_fd_pr__res_high_po_[string map {. p} $w] $params xhrpoly $x $y
}

proc mim {side x y {mirror 0}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    put sky130_fd_pr__cap_mim_m3_1 $params mimcap $x $y $mirror
}

# met1 contact pads of resistor k of an array of nx at pitch w + 0.48 centred on xc,
# as {x0 y0 x1 y1} at the bottom and top ends
proc resistor_pads {w nx xc y0 y1 k} {
    set rx [expr {$xc + ($k - ($nx - 1) / 2.0) * ($w + 0.48)}]
    set half [expr {$w / 2.0 + 0.2}]
    set bottom [measure m1 [expr {$rx - $half}] $y0 [expr {$rx + $half}] [expr {($y0 + $y1) / 2.0}]]
    set top [measure m1 [expr {$rx - $half}] [expr {($y0 + $y1) / 2.0}] [expr {$rx + $half}] $y1]
    return [list $rx $bottom $top]
}

# a dummy resistor's pads tied to its guard ring on li
proc tie_resistor {pads ring_x} {
    foreach pad [lrange $pads 1 2] {
        lassign $pad px0 py0 px1 py1
        if {$ring_x < $px0} {rect li $ring_x $py0 $px0 $py1} else {rect li $px1 $py0 $ring_x $py1}
    }
}

# Centres of measured pads can fall between grid points, where a minimum via
# loses its cut. Computed via centres are put on a 10 nm grid.
proc grid {value} {expr {round($value * 100) / 100.0}}

proc hline {layer x0 x1 y w} {rect $layer [min $x0 $x1] [expr {$y - $w / 2.0}] [max $x0 $x1] [expr {$y + $w / 2.0}]}
proc vline {layer x y0 y1 w} {rect $layer [expr {$x - $w / 2.0}] [min $y0 $y1] [expr {$x + $w / 2.0}] [max $y0 $y1]}

# met1 up to met3
proc up3 {x y} {
    via1 $x $y x
    via2 $x $y
}

# DEVICES
set in_fw [expr {$in_w / $in_nf}]
set lim_fw [expr {$lim_w / $lim_nf}]
set tail_fw [expr {$in_tail_w / $in_tail_nf}]
if {$lim_tail_w / $lim_tail_nf != $tail_fw || $lim_bias_w / $lim_bias_nf != $tail_fw} {
    error "every NB_BUF finger has one width"
}

#      tag  length   finger    head   gate    drain     source
define a    $in_l    $in_fw    top    GP      MIDN      TAIL_IN    ;# M1
define b    $in_l    $in_fw    bottom GN      MIDP      TAIL_IN    ;# M2
define A    $lim_l   $lim_fw   top    LIMP    CLKB      TAIL_LIM   ;# M4
define B    $lim_l   $lim_fw   bottom LIMN    CLK       TAIL_LIM   ;# M5
define T    $tail_l  $tail_fw  top    NB_BUF  TAIL_IN   VSS        ;# M3
define L    $tail_l  $tail_fw  top    NB_BUF  TAIL_LIM  VSS        ;# M6
define V    $tail_l  $tail_fw  top    NB_BUF  VB_LIM    VSS        ;# M7
define d    $in_l    $in_fw    top    VSS     VSS       VSS        ;# input row dummy
define f    $lim_l   $lim_fw   top    VSS     VSS       VSS        ;# limiting row dummy
define e    $tail_l  $tail_fw  top    VSS     VSS       VSS        ;# tail row dummy

# Both pairs in common-centroid order. The input pair's n of 0 mod 4 makes one island,
# the limiting pair's n of 2 mod 4 two.
set in_half [half a b $in_nf]
set lim_half [half A B $lim_nf]
set in_islands [list d "$in_half[string reverse $in_half]" d]
set lim_islands [list f $lim_half [string reverse $lim_half] f]
set tail_islands [list e "[string repeat T $in_tail_nf][string repeat L $lim_tail_nf]" e [string repeat V $lim_bias_nf] e]

# ROW GEOMETRY
# The input pair sits left of the limiting pair, each under its own loads.
set load_hw 7.25          ;# guard ring of four 2.85 um loads, half width
set in_xc [expr {-$pair_gap / 2.0 - [max [expr {[row_width $in_islands] / 2.0}] $load_hw]}]
set lim_xc [expr {$pair_gap / 2.0 + [max [expr {[row_width $lim_islands] / 2.0}] $load_hw]}]
set tail_xc [expr {($in_xc - [row_width $in_islands] / 2.0 + $lim_xc + [row_width $lim_islands] / 2.0) / 2.0}]
set row_x0 [min [expr {$in_xc - [row_width $in_islands] / 2.0}] [expr {$tail_xc - [row_width $tail_islands] / 2.0}]]
set row_x1 [max [expr {$lim_xc + [row_width $lim_islands] / 2.0}] [expr {$tail_xc + [row_width $tail_islands] / 2.0}]]
set x0 [expr {[min $row_x0 [expr {$in_xc - $load_hw}]] - $tap_gap - $tap_w}]
set x1 [expr {[max $row_x1 [expr {$lim_xc + $load_hw}]] + $tap_gap + $tap_w}]

set y_rail $lift
set y_tail [expr {$y_rail + $rail_w + $tap_gap}]
set y_tap1 [expr {$y_tail + $tail_fw + 0.6}]
set y_pair [expr {$y_tap1 + $tap_w + 0.6}]
set y_tap2 [expr {$y_pair + [max $in_fw $lim_fw] + 0.6}]

# TAIL ROW
lassign [row $tail_islands $tail_xc $y_tail] tail_strips tail_fingers tail_isles
set tail_low [expr {$y_tail + $tail_fw / 4.0}]
set tail_high [expr {$y_tail + 3.0 * $tail_fw / 4.0}]
set tail_bus_w [expr {$tail_fw / 2.0 - 0.2}]
foreach strip $tail_strips {
    lassign $strip x net
    if {$net eq "VSS"} {rect m1 [expr {$x - 0.115}] [expr {$y_tail - $tap_gap - 0.1}] [expr {$x + 0.115}] [expr {$y_tail + 0.1}]}
}
set tail_span [lindex $tail_isles 1]
bus $tail_strips TAIL_IN {*}$tail_span $tail_low $tail_bus_w [list $in_xc]
bus $tail_strips TAIL_LIM {*}$tail_span $tail_high $tail_bus_w [list $lim_xc]
set vb_span [lindex $tail_isles 3]

# NB_BUF straps, joined over the dummy on met2
lassign [gate_strap $tail_fingers T {*}$tail_span $y_tail 1] first last strap_y
lassign [gate_strap $tail_fingers V {*}$vb_span $y_tail] vb_first vb_last
via1 $last $strap_y x
via1 $vb_first $strap_y x
hline m2 $last $vb_first $strap_y 0.32
set nb_x [grid [expr {($in_xc + $lim_xc) / 2.0}]]
up3 $nb_x $strap_y
vline m3 $nb_x $y_rail [expr {$strap_y + 0.17}] $riser_w

# VB_LIM leaves on met2 to the right
set vb_strip [lindex [lsearch -index 1 -inline -all $tail_strips VB_LIM] 0 0]
via1 $vb_strip $tail_low
set vb_lim_y $tail_low

# PAIR ROWS
lassign [row $in_islands $in_xc $y_pair] in_strips in_fingers in_isles
lassign [row $lim_islands $lim_xc $y_pair] lim_strips lim_fingers lim_isles
set in_span [lindex $in_isles 1]
set lim_span [list [lindex $lim_isles 1 0] [lindex $lim_isles 2 1]]

# The pairs' strips keep li over their whole length but met1 only under their
# own bus via. Full met1 strips couple each drain to its neighbouring tail
# strips and to the buses that cross them, which costs clock amplitude.
foreach {strips span xc fw width net_low net_high tail} [list \
        $in_strips $in_span $in_xc $in_fw $in_bus_w MIDN MIDP TAIL_IN \
        $lim_strips $lim_span $lim_xc $lim_fw $lim_bus_w CLKB CLK TAIL_LIM] {
    set bus_y($net_low) [expr {$y_pair + $fw / 6.0}]
    set bus_y($tail) [expr {$y_pair + $fw / 2.0}]
    set bus_y($net_high) [expr {$y_pair + 5.0 * $fw / 6.0}]
    lassign $span sx0 sx1
    box values [um [expr {$sx0 - 0.2}]] [um [expr {$y_pair - 0.05}]] [um [expr {$sx1 + 0.2}]] [um [expr {$y_pair + $fw + 0.05}]]
    erase mcon
    erase m1
    foreach strip $strips {
        lassign $strip x net
        if {$x > $sx0 - 0.01 && $x < $sx1 + 0.01} {pad mcon $x $bus_y($net) 0.17 0.17}
    }
    bus $strips $net_low {*}$span $bus_y($net_low) $width [list [expr {$xc - $out_x}]]
    bus $strips $net_high {*}$span $bus_y($net_high) $width [list [expr {$xc + $out_x}]]
    bus $strips $tail {*}$span $bus_y($tail) $width [list $xc]
}

# tail risers from the tail row to the pairs
foreach xc [list $in_xc $lim_xc] bus_yc [list $tail_low $tail_high] net {TAIL_IN TAIL_LIM} {
    via2 $xc $bus_yc 1 1
    via2 $xc $bus_y($net) 1 1
    vline m3 $xc [expr {$bus_yc - 0.17}] [expr {$bus_y($net) + 0.17}] $riser_w
}

# GATES
# Each gate strap leaves on met2 from its outer end: the input pair's to the
# left, the limiting pair's to the right.
lassign [gate_strap $in_fingers a {*}$in_span $y_pair 1] first last gp_y
via1 $first $gp_y x
set gate_x(GP) $first
lassign [gate_strap $in_fingers b {*}$in_span $y_pair 1] first last gn_y
via1 $first $gn_y x
set gate_x(GN) $first
lassign [gate_strap $lim_fingers A {*}$lim_span $y_pair 1] first last limp_y
via1 $last $limp_y x
set gate_x(LIMP) $last
lassign [gate_strap $lim_fingers B {*}$lim_span $y_pair 1] first last limn_y
via1 $last $limn_y x
set gate_x(LIMN) $last

# TAPS
tie_dummies $tail_fingers $y_rail $y_tap1
tie_dummies $in_fingers $y_tap1 [expr {$y_tap2 + $tap_w}]
tie_dummies $lim_fingers $y_tap1 [expr {$y_tap2 + $tap_w}]
tap $x0 $y_rail $x1 [expr {$y_rail + $rail_w}]
tap $x0 $y_tap1 $x1 [expr {$y_tap1 + $tap_w}]
tap $x0 $y_tap2 $x1 [expr {$y_tap2 + $tap_w}]

# LOADS
# dummy, load, load, dummy in one guard ring on the top tap strip, over each pair
set load_top 0
foreach xc [list $in_xc $lim_xc] w [list $in_load_w $lim_load_w] l [list $in_load_l $lim_load_l] side {in lim} {
    lassign [resistor $w $l 4 $xc 0] lx0 ly0 lx1 ly1
    box values [um $lx0] [um $ly0] [um $lx1] [um $ly1]
    select area
    set rise [expr {$y_tap2 + $tap_w / 2.0 - 0.085 - $ly0}]
    move n [um $rise]
    select clear
    set ly0 [expr {$ly0 + $rise}]
    set ly1 [expr {$ly1 + $rise}]
    foreach k {0 1 2 3} {
        set load($side,$k) [resistor_pads $w 4 $xc [expr {$ly0 + 0.5}] [expr {$ly1 - 0.3}] $k]
    }
    tie_resistor $load($side,0) $lx0
    tie_resistor $load($side,3) $lx1
    set load_top [max $load_top $ly1]
}
set y_vdd [expr {$load_top + 0.3}]
foreach side {in lim} {
    foreach k {1 2} {
        lassign [lindex $load($side,$k) 2] px0 py0 px1 py1
        rect m1 $px0 $py1 $px1 $y_vdd
    }
}
tap $x0 $y_rail [expr {$x0 + $tap_w}] $load_top
tap [expr {$x1 - $tap_w}] $y_rail $x1 $load_top

# drain risers through the bottom pads of the loads
foreach side {in lim} xc [list $in_xc $lim_xc] nets {{MIDN MIDP} {CLKB CLK}} {
    foreach k {1 2} net $nets sign {-1 1} {
        lassign [lindex $load($side,$k) 1] px0 py0 px1 py1
        set x [expr {$xc + $sign * $out_x}]
        set pad_y [expr {$py1 - 0.4}]
        via2 $x $bus_y($net)
        via1 $x $pad_y
        via2 $x $pad_y
        set riser_x($net) $x
    }
}

# CLOCK BUSES
# CLK and CLKB run side by side between the inner edges of the outer MIMs, apart
# from any other wire, because their load sets the clock's amplitude.
set y_clk [expr {$y_vdd + $rail_w + 0.6}]
set y_clkb [expr {$y_clk + $clock_pitch}]

# TAIL-GATE MIMS
# CKTM, CKLM, CKLS, CKTS from left to right, mirrored about the axis. Every
# MIM drops a met3 tab from its edge nearer the axis across both clock buses
# and takes a via from its own.
set inner [lindex $pin_x 1]
set outer [lindex $pin_x 0]
set clock_cap [max $trk_cap $lat_cap]
set y_cap [expr {$y_clkb + 0.2 + $plate_gap + 0.2 + $clock_cap / 2.0 + 0.2}]
set clock_x 0
foreach name {CKTM CKLM CKLS CKTS} x [list [expr {-$inner - $clock_cap_pitch}] [expr {-$inner}] $inner [expr {$inner + $clock_cap_pitch}]] \
        side [list $trk_cap $lat_cap $lat_cap $trk_cap] mirror {1 1 0 0} net {CLK CLKB CLK CLKB} {
    mim $side $x $y_cap $mirror
    set tab_x [expr {$x < 0 ? $x + $side / 2.0 - 0.1 : $x - $side / 2.0 + 0.1}]
    set clock_x [max $clock_x [expr {abs($tab_x) + $riser_w / 2.0}]]
    vline m3 $tab_x [expr {$y_clk - $clock_w / 2.0}] [expr {$y_cap - $side / 2.0}] $riser_w
    if {$net eq "CLK"} {via2 $tab_x $y_clk} else {via2 $tab_x $y_clkb}
    set cap_x($name) $x
    set plate($name) [expr {$side / 2.0 - 0.195}]   ;# top plate met4, half width
}
set y_cap_top [expr {$y_cap + $clock_cap / 2.0 + 0.2}]

foreach y [list $y_clk $y_clkb] {
    hline m2 [expr {-$clock_x}] $clock_x $y $clock_w
}

# limiting outputs up to the buses, each riser across both
foreach net {CLKB CLK} {
    set x $riser_x($net)
    vline m3 $x $bus_y($net) [expr {$y_clkb + 0.2}] $out_w
    via2 $x [expr {$net eq "CLK" ? $y_clk : $y_clkb}]
}

# TAIL-GATE RESISTORS
# dummy, CKTM, CKLM, CKLS, CKTS, dummy in one guard ring on the axis above the MIMs
set y_jog [expr {$y_cap_top + 0.6}]
set y_res [expr {$y_jog + 0.75 + 3.91}]
lassign [resistor $clock_bias_w $clock_bias_l 6 0 $y_res] rx0 ry0 rx1 ry1
foreach k {0 1 2 3 4 5} {
    set bias($k) [resistor_pads $clock_bias_w 6 0 [expr {$ry0 + 0.5}] [expr {$ry1 - 0.5}] $k]
}
tie_resistor $bias(0) $rx0
tie_resistor $bias(5) $rx1

# bias ends, VB_TRK to the left and VB_LAT to the right
set y_trk [expr {$y_res - 2.6}]
set y_lat [expr {$y_res - 1.5}]
foreach k {1 4} {via1 [lindex $bias($k) 0] $y_trk}
hline m2 [expr {-$bias_x}] [lindex $bias(4) 0] $y_trk 0.32
lassign [lindex $bias(2) 1] px0 py0 px1 py1
lassign [lindex $bias(3) 1] qx0 qy0 qx1 qy1
rect m1 $px1 [expr {$y_lat - 0.2}] $qx0 [expr {$y_lat + 0.2}]
via1 0 $y_lat
hline m2 0 $bias_x $y_lat 0.32
foreach x [list [expr {-$bias_x}] $bias_x] y [list $y_trk $y_lat] {
    via2 $x $y
    vline m3 $x $y_rail [expr {$y + 0.17}] $riser_w
}

# gate ends to the pins: CKL straight up from its plate, CKT over a jog
set y_top [expr {$ry1 + 0.5}]
foreach name {CKTM CKLM CKLS CKTS} k {1 2 3 4} x [list [expr {-$outer}] [expr {-$inner}] $inner $outer] \
        y [list [expr {$y_res + 2.6}] [expr {$y_res + 1.5}] [expr {$y_res + 1.5}] [expr {$y_res + 2.6}]] {
    set rx [lindex $bias($k) 0]
    via1 $rx $y
    hline m2 $rx $x $y 0.32
    via2 $x $y
    via3 $x $y
    vline m3 $x $y $y_top $riser_w
    set cx $cap_x($name)
    if {$x == $cx} {
        vline m4 $x $y_cap [expr {$y + 0.17}] $riser_w
    } else {
        set jx [expr {$cx < 0 ? $cx + $plate($name) - 0.3 : $cx - $plate($name) + 0.3}]
        vline m4 $jx $y_cap [expr {$y_jog + $riser_w / 2.0}] $riser_w
        hline m4 [expr {$jx + ($cx < 0 ? -1 : 1) * $riser_w / 2.0}] $x $y_jog $riser_w
        vline m4 $x [expr {$y_jog - $riser_w / 2.0}] [expr {$y + 0.17}] $riser_w
    }
    set pin($name) $x
}

# INPUT COUPLING
# R3 (GP) and R4 (GN) left of the rows, the MIMs beyond them on the GP and GN spines.
set r34_x [expr {-$bias_x - 2.3}]
lassign [resistor $in_bias_w $in_bias_l 2 $r34_x [expr {$y_rail + 18.5}]] ix0 iy0 ix1 iy1
set in_bias(GP) [resistor_pads $in_bias_w 2 $r34_x [expr {$iy0 + 0.5}] [expr {$iy1 - 0.5}] 0]
set in_bias(GN) [resistor_pads $in_bias_w 2 $r34_x [expr {$iy0 + 0.5}] [expr {$iy1 - 0.5}] 1]
set spine(GP) [expr {$ix0 - 0.3}]
set spine(GN) [expr {$spine(GP) - 0.8}]

# VCM at the bottom ends
lassign [lindex $in_bias(GP) 1] px0 py0 px1 py1
lassign [lindex $in_bias(GN) 1] qx0 qy0 qx1 qy1
set vcm_y [grid [expr {($py0 + $py1) / 2.0}]]
rect m1 $px0 [expr {$vcm_y - 0.2}] $qx1 [expr {$vcm_y + 0.2}]
up3 $r34_x $vcm_y
vline m3 $r34_x $y_rail [expr {$vcm_y + 0.17}] $riser_w

set in_cap_x [expr {$spine(GN) - $spine_w / 2.0 - $plate_gap - $in_cap / 2.0 - 0.2}]
set in_plate [expr {$in_cap / 2.0 - 0.195}]
set cap_y(GN) [expr {$y_rail + $in_cap / 2.0 + 0.2}]
set cap_y(GP) [expr {$cap_y(GN) + $in_cap + 0.4 + $plate_gap}]
foreach net {GP GN} {
    mim $in_cap $in_cap_x $cap_y($net) 1
    hline m4 [expr {$in_cap_x + $in_plate - 0.5}] $spine($net) $cap_y($net) 1.0
    via3 $spine($net) $cap_y($net)
}

# A gate's met3 spine takes its bias resistor's top end and its gate line on
# met2. Returns the height of the resistor's tap.
proc spine_taps {resistor net y offset} {
    lassign [lindex $resistor 2] px0 py0 px1 py1
    set ty [grid [expr {($py0 + $py1) / 2.0 + $offset}]]
    via1 [lindex $resistor 0] $ty
    hline m2 [lindex $resistor 0] $::spine($net) $ty 0.32
    via2 $::spine($net) $ty
    hline m2 $::gate_x($net) $::spine($net) $y 0.32
    via2 $::spine($net) $y
    if {abs($y - $ty) < 1.0} {vline m2 $::spine($net) $y $ty 0.38}
    return $ty
}

# spines down to the gate lines, with the resistors' top ends on met2
foreach net {GP GN} y [list $gp_y $gn_y] offset {0.5 -0.5} {
    set ty [spine_taps $in_bias($net) $net $y $offset]
    vline m3 $spine($net) [expr {$y - 0.17}] [max $ty $cap_y($net)] $spine_w
}

# INTERSTAGE COUPLING
# C10 (MIDN to LIMN) under C9 (MIDP to LIMP), mirrored so that the bottom
# plate's met4 strip faces the input stage's lines. C10 sits low, beside the
# pair rows, to keep the input stage's outputs short.
set mid_cap_x [expr {$bias_x + $riser_w / 2.0 + $plate_gap + $mid_cap / 2.0 + 1.66}]
set mid_plate [expr {$mid_cap / 2.0 - 0.195}]
set cap_y(LIMN) [expr {$y_rail + $mid_cap / 2.0 + 0.2}]
set cap_y(LIMP) [expr {$cap_y(LIMN) + $mid_cap + 0.4 + $plate_gap}]
set strip_x [expr {$mid_cap_x - $mid_cap / 2.0 - 0.9}]
set spine(LIMP) [expr {$mid_cap_x + $mid_cap / 2.0 + 0.2 + $plate_gap + $spine_w / 2.0}]
set spine(LIMN) [expr {$spine(LIMP) + 0.8}]
set mid_y(MIDN) $bus_y(MIDN)
set mid_y(MIDP) $cap_y(LIMP)
foreach net {LIMN LIMP} mid {MIDN MIDP} {
    mim $mid_cap $mid_cap_x $cap_y($net) 1
    via3 $riser_x($mid) $mid_y($mid)
    hline m4 $riser_x($mid) $strip_x $mid_y($mid) $riser_w
    hline m4 [expr {$mid_cap_x + $mid_plate - 0.5}] $spine($net) $cap_y($net) 1.0
    via3 $spine($net) $cap_y($net)
}

# input stage outputs, both risers up to the upper line
foreach net {MIDN MIDP} {
    vline m3 $riser_x($net) $bus_y($net) [expr {$cap_y(LIMP) + 0.2}] $out_w
}

# R9 (LIMP) and R10 (LIMN) right of the MIMs, VB_LIM at their bottom ends
set r910_x [expr {$spine(LIMN) + 1.0 + 1.42}]
lassign [resistor $gate_bias_w $gate_bias_l 2 $r910_x [expr {$y_rail + 4.0}]] gx0 gy0 gx1 gy1
set gate_bias(LIMP) [resistor_pads $gate_bias_w 2 $r910_x [expr {$gy0 + 0.5}] [expr {$gy1 - 0.5}] 0]
set gate_bias(LIMN) [resistor_pads $gate_bias_w 2 $r910_x [expr {$gy0 + 0.5}] [expr {$gy1 - 0.5}] 1]
lassign [lindex $gate_bias(LIMP) 1] px0 py0 px1 py1
lassign [lindex $gate_bias(LIMN) 1] qx0 qy0 qx1 qy1
rect m1 $px1 [expr {$vb_lim_y - 0.2}] $qx0 [expr {$vb_lim_y + 0.2}]
via1 $r910_x $vb_lim_y

foreach net {LIMP LIMN} y [list $limp_y $limn_y] offset {-0.5 0.5} {
    set ty [spine_taps $gate_bias($net) $net $y $offset]
    vline m3 $spine($net) [expr {[min $y $ty $cap_y($net)] - 0.2}] [expr {[max $y $ty $cap_y($net)] + 0.2}] $spine_w
}

# R15 from VDD to VB_LIM, its top end on the VDD rail
set ref_x [expr {$gx1 + 0.6 + 1.0}]
set ref_hl [expr {($ref_l + 5.82) / 2.0}]
lassign [resistor $ref_w $ref_l 1 $ref_x [expr {$y_vdd - 0.3 - $ref_hl}]] fx0 fy0 fx1 fy1
set ref [resistor_pads $ref_w 1 $ref_x [expr {$fy0 + 0.5}] [expr {$fy1 - 0.5}] 0]
lassign [lindex $ref 2] px0 py0 px1 py1
rect m1 $px0 $py1 $px1 $y_vdd
lassign [lindex $ref 1] px0 py0 px1 py1
set ref_y [grid [expr {($py0 + $py1) / 2.0}]]
via1 $ref_x $ref_y
hline m2 $vb_strip [expr {$ref_x + 0.16}] $vb_lim_y 0.32
vline m2 $ref_x $vb_lim_y $ref_y 0.32

# RAILS
set vdd_x1 [expr {$fx1}]
rect m1 $x0 $y_vdd $vdd_x1 [expr {$y_vdd + $rail_w}]

# PORTS
set ports {}
lappend ports VDD m1 $x0 $y_vdd [expr {$x0 + $rail_w}] [expr {$y_vdd + $rail_w}]
lappend ports VSS m1 $x0 $y_rail [expr {$x0 + $rail_w}] [expr {$y_rail + $rail_w}]
set edge [expr {$in_cap_x - $in_cap / 2.0 - 1.66}]
lappend ports VINP m3 $edge [expr {$cap_y(GP) - $in_cap / 2.0 - 0.2}] [expr {$edge + 0.5}] [expr {$cap_y(GP) - $in_cap / 2.0 + 0.8}]
lappend ports VINN m3 $edge [expr {$cap_y(GN) + $in_cap / 2.0 - 0.8}] [expr {$edge + 0.5}] [expr {$cap_y(GN) + $in_cap / 2.0 + 0.2}]
foreach {name x} [list VCM $r34_x NB_BUF $nb_x VB_TRK [expr {-$bias_x}] VB_LAT $bias_x] {
    lappend ports $name m3 [expr {$x - $riser_w / 2.0}] $y_rail [expr {$x + $riser_w / 2.0}] [expr {$y_rail + 0.5}]
}
foreach name {CKTM CKLM CKLS CKTS} {
    lappend ports $name m3 [expr {$pin($name) - $riser_w / 2.0}] [expr {$y_top - 0.5}] [expr {$pin($name) + $riser_w / 2.0}] $y_top
}
foreach {name layer px0 py0 px1 py1} $ports {
    box values [um $px0] [um $py0] [um $px1] [um $py1]
    label $name c $layer
    port make
}

# OUTPUT
property FIXED_BBOX ""
box values [um [expr {$edge - 1}]] [um [expr {$y_rail - 1}]] [um [expr {$vdd_x1 + 1}]] [um [expr {$y_top + 1}]]
select area
move s [um $lift]
select clear
file mkdir build/layout
gds write build/layout/saldiv_buffer.gds
quit -noprompt
