# SIZES
set pair_w 6.0            ;# XM1, XM2, per side
set pair_nf 3
set pair_l 0.15
set cross_w 3.0           ;# XMX1, XMX2
set cross_nf 1
set cross_l 0.15
set tail_w 28.0           ;# XMT
set tail_nf 14
set tail_l 1.0
set tailx_w 6.0           ;# XMTX, same finger as XMT
set tailx_nf 3
set tailx_l 1.0
set load_w 2.0            ;# XRL1, XRL2
set load_l 8.7
set switch_w 0.42         ;# XMTU, XMIP, XMIN, XMEA, XMEF
set switch_l 0.15
set header_w 192.0        ;# XMH, half of it beside each driver
set header_nf 48
set header_l 0.15
set mim_w 12.0            ;# XCCP, XCCN
set mim_l 12.0
set feedback_w 0.69       ;# XRFP, XRFN
set feedback_l 14.0
set first_p_w 24.0        ;# XMP1
set first_p_nf 6
set first_n_w 16.0        ;# XMN1
set first_n_nf 4
set foot_w 24.0           ;# XME
set foot_nf 6
set first_l 0.15
set driver_p_w 22.5       ;# XMPD
set driver_p_nf 5
set driver_n_w 10.0       ;# XMND
set driver_n_nf 2
set driver_l 0.15

# WIRING
set rail_w 2.0            ;# VDD rails at the top and bottom edges, met1
set axis_w 1.6            ;# VSS rail on the cell's axis, met1 over a tap
set tap_w 0.5
set strap_w 0.8           ;# VDD strap joining both rails at the left edge, met2 and met3
set riser_w 0.4           ;# met3 risers
set out_w 0.6             ;# LOP and LON risers, met3
set track_w 0.34          ;# INP, INN and their VSS shields, met4, on the core's tracks
set track_pitch 0.64
set line_w 0.3            ;# DP, DN, EN and ENB lines, met4
set line_gap 1.5          ;# DP and DN lines from the axis

# the shared drawing procedures, from the project's root
source layout/draw.tcl

# The generators draw at the origin. The cell is built well away from it,
# with its axis at y = axis_y, and moved to the origin at the end.
set left_x 40.0
set axis_y 80.0

drc off
units internal
snap internal
cellname rename (UNNAMED) saldiv_c2c
box values 0 0 0 0

proc hbar {layer x0 x1 yc width} {rect $layer [min $x0 $x1] [expr {$yc - $width / 2.0}] [max $x0 $x1] [expr {$yc + $width / 2.0}]}
proc vbar {layer xc y0 y1 width} {rect $layer [expr {$xc - $width / 2.0}] [min $y0 $y1] [expr {$xc + $width / 2.0}] [max $y0 $y1]}
proc stack {x y} {via1 $x $y x; via2 $x $y}

# DEVICES
set pair_fw [expr {$pair_w / $pair_nf}]
set cross_fw [expr {$cross_w / $cross_nf}]
set tail_fw [expr {$tail_w / $tail_nf}]
if {$tailx_w / $tailx_nf != $tail_fw} {error "both tails share one finger width"}
set header_fw [expr {$header_w / $header_nf}]
set first_p_fw [expr {$first_p_w / $first_p_nf}]
set first_n_fw [expr {$first_n_w / $first_n_nf}]
set foot_fw [expr {$foot_w / $foot_nf}]
set driver_p_fw [expr {$driver_p_w / $driver_p_nf}]
set driver_n_fw [expr {$driver_n_w / $driver_n_nf}]

#      tag  length     finger        head   gate    drain  source
define A    $pair_l    $pair_fw      top    INP     DN     TAIL         ;# XM1
define B    $pair_l    $pair_fw      bottom INN     DP     TAIL         ;# XM2
define X    $cross_l   $cross_fw     top    DP      DN     TAILX        ;# XMX1
define Y    $cross_l   $cross_fw     bottom DN      DP     TAILX        ;# XMX2
define T    $tail_l    $tail_fw      top    NB_C2C  TAIL   VSS          ;# XMT
define S    $tailx_l   $tail_fw      top    NB_C2C  TAILX  VSS          ;# XMTX
define d    $pair_l    $pair_fw      top    VSS     VSS    VSS          ;# pair row dummy
define c    $cross_l   $cross_fw     top    VSS     VSS    VSS          ;# cross row dummy
define e    $tail_l    $tail_fw      top    VSS     VSS    VSS          ;# tail row dummy
define U    $switch_l  $switch_w     top    EN      TAIL   VDD  pfet    ;# XMTU
define I    $switch_l  $switch_w     top    EN      ENB    VDD  pfet    ;# XMIP
define M    $switch_l  $switch_w     bottom EN      ENB    VSS          ;# XMIN
# one polarity, drawn for LOP and mirrored for LON
define E    $first_l   $foot_fw      top    EN      VSS    FP           ;# XME
define N    $first_l   $first_n_fw   top    GP      AP     FP           ;# XMN1
define D    $driver_l  $driver_n_fw  top    AP      LOP    VSS          ;# XMND
define F    $switch_l  $switch_w     bottom EN      FP     VDD  pfet    ;# XMEF
define G    $first_l   $first_p_fw   bottom GP      AP     VDD  pfet    ;# XMP1
define H    $header_l  $header_fw    bottom ENB     VDD    VDRV pfet    ;# XMH
define P    $driver_l  $driver_p_fw  bottom AP      LOP    VDRV pfet    ;# XMPD
define Q    $switch_l  $switch_w     bottom EN      AP     VDD  pfet    ;# XMEA

# An odd finger count has no exact common centroid in one row. The two
# islands are mirror images with A and B swapped, so their centroids lie
# 0.03 um apart.
if {$pair_nf != 3} {error "the pair's islands are drawn for 3 fingers a side"}
set pair_islands [list d ABB AAB d]
set cross_islands [list c [string repeat XY $cross_nf] c]
set tail_islands [list e [string repeat T $tail_nf] [string repeat S $tailx_nf] e]
if {$header_nf % 2} {error "the header is split evenly between both polarities"}
set header_half [expr {$header_nf / 2}]

# CML ROWS
# The pair, tail and cross rows stand side by side, centred on the axis, so
# DP and DN leave on buses at equal distance above and below it.
set pair_x0 [expr {$left_x + $strap_w + 0.6}]
set pair_xc [expr {$pair_x0 + [row_width $pair_islands] / 2.0}]
set tail_x0 [expr {$pair_x0 + [row_width $pair_islands] + 0.5}]
set tail_xc [expr {$tail_x0 + [row_width $tail_islands] / 2.0}]
set cross_x0 [expr {$tail_x0 + [row_width $tail_islands] + 0.5}]
set cross_xc [expr {$cross_x0 + [row_width $cross_islands] / 2.0}]
set cml_x1 [expr {$cross_x0 + [row_width $cross_islands] + $tap_gap}]

set cml_tap [expr {$cross_fw / 2.0 + 0.8}]   ;# tap strips above and below the rows
set bus_w [expr {$pair_fw / 3.0 - 0.2}]
set dn_y [expr {$axis_y - $pair_fw / 3.0}]
set dp_y [expr {$axis_y + $pair_fw / 3.0}]
set dn_line_y [expr {$axis_y - $line_gap}]
set dp_line_y [expr {$axis_y + $line_gap}]

lassign [row $pair_islands $pair_xc [expr {$axis_y - $pair_fw / 2.0}]] pair_strips pair_fingers
lassign [row $tail_islands $tail_xc [expr {$axis_y - $tail_fw / 2.0}]] tail_strips tail_fingers tail_isles
lassign [row $cross_islands $cross_xc [expr {$axis_y - $cross_fw / 2.0}]] cross_strips cross_fingers
set cml_strips [concat $pair_strips $tail_strips $cross_strips]

# LOADS
# dummy, XRL1 (DN), XRL2 (DP), dummy, in one guard ring that sits on the upper tap strip.
# The kit has no generator for a 2 um width. The 1.41 um one draws any width,
# and the extraction names the result the plain res_high_po of the schematic.
set load_pitch [expr {$load_w + 0.48}]
set load_params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set load_params w $load_w
dict set load_params l $load_l
dict set load_params nx 4
set load_xc $tail_xc
lassign [place sky130_fd_pr__res_high_po_1p41 $load_params xhrpoly $load_xc 0] lx0 ly0 lx1 ly1
box values [um $lx0] [um $ly0] [um $lx1] [um $ly1]
select area
set rise [expr {$axis_y + $cml_tap + $tap_w / 2.0 - 0.085 - $ly0}]
move n [um $rise]
select clear
set ly0 [expr {$ly0 + $rise}]
set ly1 [expr {$ly1 + $rise}]
foreach k {0 1 2 3} {
    set rx [expr {$load_xc + ($k - 1.5) * $load_pitch}]
    set load_pad($k,bottom) [measure m1 [expr {$rx - 1.2}] [expr {$ly0 + 0.5}] [expr {$rx + 1.2}] [expr {($ly0 + $ly1) / 2.0}]]
    set load_pad($k,top) [measure m1 [expr {$rx - 1.2}] [expr {($ly0 + $ly1) / 2.0}] [expr {$rx + 1.2}] [expr {$ly1 - 0.3}]]
}

# The half height is set by the loads. Every other row fits inside it.
set half [expr {$ly1 + 0.3 + $rail_w - $axis_y}]
set top_y [expr {$axis_y + $half}]
set bottom_y [expr {$axis_y - $half}]

# CHAIN GEOMETRY
# One polarity fills the upper half right of the CML rows: its MIM, then the
# header, the first stage and the driver. The lower half is its mirror image.
set mim_x0 [expr {$cml_x1 + $tap_w + 0.5}]
set n_y [expr {$axis_y + $axis_w / 2.0 + $tap_gap}]
set p_y [expr {$top_y - $rail_w - $tap_gap - max($driver_p_fw, $first_p_fw, $header_fw)}]
set p_strap [expr {$p_y - 0.31}]
set d_strap [expr {$n_y + $driver_n_fw + 0.31}]

# MIM with its bottom plate (DP) on met3. The generator's met4 contact to the
# bottom plate is removed, because the top plate (GP) leaves on met4 past it.
set mim_params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set mim_params w $mim_w
dict set mim_params l $mim_l
set mim_y0 [expr {$axis_y + $line_gap - 0.1}]
place sky130_fd_pr__cap_mim_m3_1 $mim_params m3 0 0
lassign [measure m3 -8 -8 8 8] mx0 my0 mx1 my1
box values -8um -8um 8um 8um
select area
move e [um [expr {$mim_x0 - $mx0}]]
move n [um [expr {$mim_y0 - $my0}]]
select clear
set mim_x1 [expr {$mim_x0 + $mx1 - $mx0}]
set mim_y1 [expr {$mim_y0 + $my1 - $my0}]
lassign [measure mimcc $mim_x0 $mim_y0 $mim_x1 $mim_y1] cx0 cy0 cx1 cy1
box values [um [expr {$cx1 + 0.3}]] [um $mim_y0] [um [expr {$mim_x1 + 0.1}]] [um $mim_y1]
erase m4
erase via3
lassign [measure m4 $mim_x0 $mim_y0 $mim_x1 $mim_y1] tx0 ty0 tx1 ty1

# CHAIN ROWS
# PMOS from the left: half of the header, XMEF and XMEA on one VDD strip,
# XMP1 and the driver XMPD at the right edge. The NMOS row has the foot XME,
# XMN1 under XMP1 and XMND under XMPD, so AP stays within the first stage and
# the driver. Neighbouring fingers of two gates with heads on one side are
# kept in separate islands, because their heads would sit 0.15 um apart.
set h_islands [list [string repeat H $header_half]]
set park_islands [list FQ]
set g_islands [list [string repeat G $first_p_nf]]
set pd_islands [list [string repeat P $driver_p_nf]]
set e_islands [list [string repeat E $foot_nf]]
set n_islands [list [string repeat N $first_n_nf]]
set nd_islands [list [string repeat D $driver_n_nf]]

set h_xc [expr {$mim_x1 + 1.2 + [row_width $h_islands] / 2.0}]
set park_xc [expr {$h_xc + [row_width $h_islands] / 2.0 + $diff_gap + 0.3 + [row_width $park_islands] / 2.0}]
set gp_x [expr {$park_xc + [row_width $park_islands] / 2.0 + $diff_gap + 0.3 + [row_width $g_islands] / 2.0}]
set ap_x [expr {$gp_x + [row_width $g_islands] / 2.0 + $diff_gap + [row_width $pd_islands] / 2.0}]
set e_xc [expr {$gp_x - [row_width $n_islands] / 2.0 - $diff_gap - [row_width $e_islands] / 2.0}]
set en_x [expr {$e_xc - [row_width $e_islands] / 2.0 - 0.6}]

lassign [row $h_islands $h_xc $p_y] h_strips h_fingers
lassign [row $park_islands $park_xc $p_y] park_strips park_fingers
lassign [row $g_islands $gp_x $p_y] g_strips g_fingers
lassign [row $pd_islands $ap_x $p_y] pd_strips pd_fingers
foreach fingers [list $h_fingers $park_fingers $g_fingers $pd_fingers] {pfet_heads $fingers $p_y}
set p_strips [concat $h_strips $park_strips $g_strips $pd_strips]
set p_fingers [concat $h_fingers $park_fingers $g_fingers $pd_fingers]

lassign [row $e_islands $e_xc $n_y] e_strips e_fingers
lassign [row $n_islands $gp_x $n_y] first_n_strips first_n_fingers
lassign [row $nd_islands $ap_x $n_y] driver_n_strips driver_n_fingers
set n_strips [concat $e_strips $first_n_strips $driver_n_strips]
set n_fingers [concat $e_fingers $first_n_fingers $driver_n_fingers]

set lop_x [expr {$ap_x + [row_width $pd_islands] / 2.0 + 0.8}]
set right_x [expr {$lop_x + $out_w / 2.0}]
set chain_x1 $right_x

# FEEDBACK RESISTOR
# It lies along x between the rows, its AP end on the driver's gate jumper
# and its GP end under the header, where GP passes overhead on met4. The
# extra wire is then on GP, behind the MIM, rather than on AP.
set feedback_params [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set feedback_params l $feedback_l
dict set feedback_params guard 0
set rf_y [expr {($d_strap + $p_strap) / 2.0}]
set rf_x [expr {$ap_x + 40}]
place_turned sky130_fd_pr__res_high_po_0p69 $feedback_params xhrpoly $rf_x $rf_y
lassign [measure m1 [expr {$rf_x - 12}] [expr {$rf_y - 0.5}] $rf_x [expr {$rf_y + 0.5}]] gx0 gy0 gx1 gy1
lassign [measure m1 $rf_x [expr {$rf_y - 0.5}] [expr {$rf_x + 12}] [expr {$rf_y + 0.5}]] ax0 ay0 ax1 ay1
set shift [expr {$ap_x - ($ax0 + $ax1) / 2.0}]
box values [um [expr {$gx0 - 1}]] [um [expr {$rf_y - 1}]] [um [expr {$ax1 + 1}]] [um [expr {$rf_y + 1}]]
select area
move e [um $shift]
select clear
set rf_gp_x [expr {($gx0 + $gx1) / 2.0 + $shift}]
if {$rf_gp_x - 1.2 < $mim_x1} {error "the feedback resistor reaches the MIM"}

# CHAIN GATES
# GP and AP each join their NMOS and PMOS straps with one met1 jumper.
foreach tag {E N D} {set strap_n($tag) [gate_strap $n_fingers $tag $mim_x1 $chain_x1 $n_y]}
foreach tag {G H P} {set strap_p($tag) [gate_strap $p_fingers $tag $mim_x1 $chain_x1 $p_y]}
set strap_p(F) [gate_strap $park_fingers F $mim_x1 $chain_x1 $p_y 1]
vbar m1 $gp_x [lindex $strap_n(N) 2] [lindex $strap_p(G) 2] 0.3
vbar m1 $ap_x [lindex $strap_n(D) 2] [lindex $strap_p(P) 2] 0.3
set park_x [expr {[lindex $strap_p(F) 0] + [pitch F] / 2.0}]
vbar m1 $park_x [lindex $strap_n(E) 2] [lindex $strap_p(F) 2] 0.3

# EN leaves the foot's strap to the left, on a riser that spans the half.
hbar m1 $en_x [lindex $strap_n(E) 0] [lindex $strap_n(E) 2] 0.3
stack $en_x [lindex $strap_n(E) 2]
vbar m3 $en_x $axis_y $top_y $riser_w

# GP from the MIM's top plate, on met4 above the resistor
set gp_y [expr {$rf_y + 1.2}]
hbar m4 [expr {$tx1 - 1.0}] [expr {$gp_x + 0.17}] $gp_y 0.4
foreach x [list $rf_gp_x $gp_x] {
    via3 $x $gp_y
    stack $x $gp_y
    pad m3 $x $gp_y 0.5 0.5
}
vbar m1 $rf_gp_x $rf_y $gp_y 0.3

# CHAIN BUSES
set nb 0.6
set pb 0.8
set fp_y [expr {$n_y + $first_n_fw / 6.0}]
set ap_n_y [expr {$n_y + 5.0 * $first_n_fw / 6.0}]
set lop_n_y [expr {$n_y + $first_n_fw / 2.0 - 0.1}]
set vdrv_y [expr {$p_y + 1.0}]
set lop_p_y [expr {$p_y + $header_fw / 2.0}]
set ap_p_y [expr {$p_y + 5.0 * $header_fw / 6.0}]
set park_y [expr {$p_y + $switch_w / 2.0}]
set fp_x [lindex $park_strips 0 0]
set park_ap_x [lindex $park_strips 2 0]
set link_x [expr {$gp_x + [pitch G] * 2}]
set climb_x [expr {$ap_x - [pitch D] / 2.0}]

bus $n_strips FP $mim_x1 $chain_x1 $fp_y $nb [list $fp_x]
bus $n_strips AP $mim_x1 $chain_x1 $ap_n_y $nb [list $climb_x $link_x]
bus $n_strips LOP $mim_x1 $chain_x1 $lop_n_y $nb [list $lop_x]
# VDRV is narrow and lifted here, to pass the park devices' vias
bus $p_strips VDRV $mim_x1 $chain_x1 $vdrv_y 0.4
bus $p_strips LOP $mim_x1 $chain_x1 $lop_p_y $pb [list $lop_x]
bus $p_strips AP $mim_x1 $chain_x1 $ap_p_y $pb [list $park_ap_x $link_x]

# AP: the NMOS bus climbs to the driver's strap, XMEA rises on met3 to the
# PMOS bus, and one riser joins both buses.
vbar m2 $climb_x $ap_n_y [lindex $strap_n(D) 2] 0.32
via1 $climb_x [lindex $strap_n(D) 2] x
stack $park_ap_x $park_y
via2 $park_ap_x $ap_p_y
vbar m3 $park_ap_x $park_y $ap_p_y $riser_w
via2 $link_x $ap_n_y
via2 $link_x $ap_p_y
vbar m3 $link_x $ap_n_y $ap_p_y $riser_w

# FP from the foot up to XMEF
stack $fp_x $park_y
via2 $fp_x $fp_y
vbar m3 $fp_x $fp_y $park_y $riser_w

# VDRV to the mirror half, and ENB along the half from the header's strap
# Both risers stand between the resistor's GP end and the EN riser.
set vdrv_x [lindex [lsearch -all -inline -index 1 $h_strips VDRV] end-7 0]
set enb_x [lindex $h_fingers end-4 0]
foreach x [list $vdrv_x $enb_x] {
    if {abs($x - $rf_gp_x) < 0.8 || abs($x - $en_x) < 0.8 || abs($vdrv_x - $enb_x) < 0.6} {error "risers in the header collide"}
}
via2 $vdrv_x $vdrv_y
vbar m3 $vdrv_x $axis_y $vdrv_y $riser_w
stack $enb_x [lindex $strap_p(H) 2]
vbar m3 $enb_x $axis_y $top_y $riser_w

# LOP
vbar m3 $lop_x $lop_n_y $lop_p_y $out_w
via2 $lop_x $lop_n_y
via2 $lop_x $lop_p_y

# CHAIN RAILS
foreach strip $n_strips {
    lassign $strip x net
    if {$net eq "VSS"} {vbar m1 $x [expr {$axis_y + 0.2}] [expr {$n_y + 0.1}] 0.23}
}
foreach strip $p_strips {
    lassign $strip x net
    if {$net eq "VDD"} {vbar m1 $x [expr {$p_y + 0.2}] [expr {$top_y - $rail_w + 0.1}] 0.23}
}
set well_x0 [expr {$h_xc - [row_width $h_islands] / 2.0 - 0.6}]
rect nwell $well_x0 [expr {$p_strap - 0.4}] [expr {$right_x - 0.02}] [expr {$top_y - 0.02}]
ntap $well_x0 [expr {$top_y - $rail_w + 0.2}] [expr {$right_x - 0.2}] [expr {$top_y - 0.2}]
rect m1 $left_x [expr {$top_y - $rail_w}] $right_x $top_y

# LOWER HALF
# The upper half of the chain is copied upside down about the axis. Nets
# that cross the axis (EN, ENB, VDRV) meet there on their risers.
box values [um $mim_x0] [um $axis_y] [um $right_x] [um $top_y]
select area
copy s [um 100]
upsidedown
lassign [lmap value [select bbox] {expr {$value * 0.005}}] sx0 sy0 sx1 sy1
move e [um [expr {$mim_x0 - $sx0}]]
move n [um [expr {$bottom_y - $sy0}]]
select clear

# AXIS RAIL
tap $cml_x1 [expr {$axis_y - $cml_tap - $tap_w}] [expr {$cml_x1 + $tap_w}] [expr {$axis_y + $cml_tap + $tap_w}]
tap $cml_x1 [expr {$axis_y - $axis_w / 2.0}] $right_x [expr {$axis_y + $axis_w / 2.0}]

# CML BUSES
# DP and DN cross the tail row and reach the MIMs' bottom plates on met4,
# 3 um apart and away from the tail's strips and bus.
set pair_x1 [expr {$pair_x0 + [row_width $pair_islands]}]
set pair_join_x [expr {$pair_x1 + 0.25}]
set cross_join_x [expr {$cross_x0 + [row_width $cross_islands] - 0.4}]
set plate_x [expr {$mim_x0 - 0.4}]
foreach net {DN DP} y [list $dn_y $dp_y] line_y [list $dn_line_y $dp_line_y] {
    bus $cml_strips $net $pair_x0 $pair_x1 $y $bus_w [list $pair_join_x]
    bus $cml_strips $net $cross_x0 $cml_x1 $y $bus_w [list [expr {$cross_x0 + 0.3}] $cross_join_x]
    foreach x [list $pair_join_x $cross_join_x] {
        via2 $x $y
        vbar m3 $x $y $line_y $riser_w
        via3 $x $line_y
    }
    hbar m4 $pair_join_x $plate_x $line_y $line_w
    via3 $plate_x $line_y
    hbar m3 $plate_x [expr {$mim_x0 + 0.5}] $line_y $riser_w
}
set tail_span [lindex $tail_isles 1]
set tailx_span [lindex $tail_isles 2]
bus $cml_strips TAIL $pair_x0 [lindex $tail_span 1] $axis_y $bus_w
bus $cml_strips TAILX [lindex $tailx_span 0] $cml_x1 $axis_y $bus_w

# CML GATES
lassign [gate_strap $pair_fingers A $pair_x0 $cml_x1 [expr {$axis_y - $pair_fw / 2.0}]] a_first a_last inp_y
lassign [gate_strap $pair_fingers B $pair_x0 $cml_x1 [expr {$axis_y - $pair_fw / 2.0}]] b_first b_last inn_y
set inp_x $a_first
set inn_x $b_last
foreach tag {X Y} bus_yc [list $dp_y $dn_y] {
    lassign [gate_strap $cross_fingers $tag $cross_x0 $cml_x1 [expr {$axis_y - $cross_fw / 2.0}]] first last ys
    via1 $first $ys x
    vbar m2 $first $ys $bus_yc 0.32
}
set t_strap [gate_strap $tail_fingers T {*}$tail_span [expr {$axis_y - $tail_fw / 2.0}]]
set s_strap [gate_strap $tail_fingers S {*}$tailx_span [expr {$axis_y - $tail_fw / 2.0}]]
hbar m1 [lindex $t_strap 1] [lindex $s_strap 0] [lindex $t_strap 2] 0.3
set nb_x [expr {([lindex $t_strap 1] + [lindex $s_strap 0]) / 2.0}]
stack $nb_x [lindex $t_strap 2]
vbar m3 $nb_x $bottom_y [lindex $t_strap 2] $riser_w

# CML TAPS
foreach strip $tail_strips {
    lassign $strip x net
    if {$net eq "VSS"} {vbar m1 $x [expr {$axis_y - $cml_tap - 0.1}] [expr {$axis_y - $tail_fw / 2.0 + 0.1}] 0.23}
}
set tap_y0 [expr {$axis_y - $cml_tap - $tap_w}]
set tap_y1 [expr {$axis_y + $cml_tap + $tap_w}]
tie_dummies [concat $pair_fingers $tail_fingers $cross_fingers] $tap_y0 $tap_y1
tap $pair_x0 $tap_y0 $cml_x1 [expr {$tap_y0 + $tap_w}]
tap $pair_x0 [expr {$tap_y1 - $tap_w}] $cml_x1 $tap_y1

# LOAD WIRING
set load_top [expr {$top_y - $rail_w}]
foreach k {1 2} {
    lassign $load_pad($k,top) px0 py0 px1 py1
    rect m1 $px0 $py1 $px1 [expr {$load_top + 0.1}]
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
# Both load risers run down to the DN line, so DP and DN carry the same met3.
foreach k {1 2} bus_yc [list $dn_line_y $dp_line_y] {
    lassign $load_pad($k,bottom) px0 py0 px1 py1
    set x [expr {($px0 + $px1) / 2.0}]
    set pad_y [expr {$py1 - 0.4}]
    via1 $x $pad_y
    via2 $x $pad_y
    via3 $x $bus_yc
    vbar m3 $x [expr {$dn_line_y - 0.19}] [expr {$pad_y + 0.17}] $riser_w
}

# INPUT TRACKS
# INP and INN continue the core's met4 tracks, with VSS shields between and
# below. Both risers span the same height.
set inp_track [expr {$top_y - $track_pitch}]
set inn_track [expr {$inp_track - 2 * $track_pitch}]
set shield_x [expr {$left_x + $strap_w + 0.6}]
set track_x1 [expr {max($inp_x, $inn_x) + 0.4}]
stack $inp_x $inp_y
stack $inn_x $inn_y
foreach x [list $inp_x $inn_x] {vbar m3 $x [expr {$inn_y - 0.17}] [expr {$inp_track + 0.17}] $riser_w}
foreach {net y} [list INP $inp_track VSS [expr {$inp_track - $track_pitch}] INN $inn_track VSS [expr {$inn_track - $track_pitch}]] {
    hbar m4 $left_x $track_x1 $y $track_w
    switch $net {
        INP {via3 $inp_x $y}
        INN {via3 $inn_x $y}
        VSS {via3 $shield_x $y}
    }
}
stack $shield_x [expr {$tap_y1 - $tap_w / 2.0}]
vbar m3 $shield_x [expr {$tap_y1 - $tap_w / 2.0 - 0.17}] [expr {$inp_track - $track_pitch + 0.17}] $riser_w

# ENABLE
# XMTU and XMIP sit on the lower VDD rail, XMIN on the lower tap strip.
set switch_p_y [expr {$bottom_y + $rail_w + $tap_gap}]
set switch_n_y [expr {$tap_y0 - $tap_gap - $switch_w}]
set tail_link_x [lindex $tail_fingers 4 0]
set switch_xc [expr {$tail_link_x + [pitch U] / 2.0}]
lassign [row [list UI] $switch_xc $switch_p_y] switch_p_strips switch_p_fingers
pfet_heads $switch_p_fingers $switch_p_y
set enb_cml_x [lindex $switch_p_strips 2 0]
lassign [row [list M] [expr {$enb_cml_x + [pitch M] / 2.0}] $switch_n_y] switch_n_strips switch_n_fingers
set tail_link_x [lindex $switch_p_strips 0 0]
set en_cml_x [expr {$enb_cml_x + 1.2}]

lassign [gate_strap $switch_p_fingers U $pair_x0 $cml_x1 $switch_p_y 1] first last up_y
hbar m1 $first $en_cml_x $up_y 0.3
lassign [gate_strap $switch_n_fingers M $pair_x0 $cml_x1 $switch_n_y] first last down_y
hbar m1 $first $en_cml_x $down_y 0.3
stack $en_cml_x $up_y
stack $en_cml_x $down_y
vbar m3 $en_cml_x $bottom_y $down_y $riser_w

set switch_p_mid [expr {$switch_p_y + $switch_w / 2.0}]
set switch_n_mid [expr {$switch_n_y + $switch_w / 2.0}]
stack $tail_link_x $switch_p_mid
via2 $tail_link_x $axis_y
vbar m3 $tail_link_x $switch_p_mid $axis_y $riser_w
stack $enb_cml_x $switch_p_mid
stack $enb_cml_x $switch_n_mid
vbar m3 $enb_cml_x $switch_p_mid $switch_n_mid $riser_w
vbar m1 [lindex $switch_n_strips 1 0] $switch_n_mid [expr {$tap_y0 + 0.1}] 0.23
vbar m1 [lindex $switch_p_strips 1 0] $switch_p_mid [expr {$bottom_y + $rail_w - 0.1}] 0.23

# EN and ENB cross the lower half to the chain's risers on met4, below the
# MIM, so they do not load DN.
set en_line_y [expr {2 * $axis_y - $mim_y1 - 0.8}]
set enb_line_y [expr {$en_line_y - 0.7}]
foreach {x0 x1 y} [list $en_cml_x $en_x $en_line_y $enb_cml_x $enb_x $enb_line_y] {
    hbar m4 $x0 $x1 $y $line_w
    via3 $x0 $y
    via3 $x1 $y
}

set switch_well_x0 [expr {$switch_xc - 1.5}]
set switch_well_x1 [expr {$switch_xc + 1.5}]
rect nwell $switch_well_x0 [expr {$bottom_y + 0.02}] $switch_well_x1 [expr {$switch_p_y + $switch_w + 0.5}]
ntap $switch_well_x0 [expr {$bottom_y + 0.2}] $switch_well_x1 [expr {$bottom_y + $rail_w - 0.2}]
rect m1 $left_x $bottom_y $mim_x0 [expr {$bottom_y + $rail_w}]

# VDD STRAP
vbar m2 [expr {$left_x + $strap_w / 2.0}] $bottom_y $top_y $strap_w
vbar m3 [expr {$left_x + $strap_w / 2.0}] $bottom_y $top_y $strap_w
foreach y [list [expr {$bottom_y + $rail_w / 2.0}] [expr {$top_y - $rail_w / 2.0}]] {
    via1 [expr {$left_x + $strap_w / 2.0}] $y
    via2 [expr {$left_x + $strap_w / 2.0}] $y
}

# PORTS
set ports {}
lappend ports VDD m1 $left_x [expr {$top_y - $rail_w}] [expr {$left_x + $rail_w}] $top_y
lappend ports VSS m1 [expr {$right_x - $axis_w}] [expr {$axis_y - $axis_w / 2.0}] $right_x [expr {$axis_y + $axis_w / 2.0}]
lappend ports EN m3 [expr {$en_cml_x - $riser_w / 2.0}] $bottom_y [expr {$en_cml_x + $riser_w / 2.0}] [expr {$bottom_y + 0.5}]
lappend ports NB_C2C m3 [expr {$nb_x - $riser_w / 2.0}] $bottom_y [expr {$nb_x + $riser_w / 2.0}] [expr {$bottom_y + 0.5}]
lappend ports INP m4 $left_x [expr {$inp_track - $track_w / 2.0}] [expr {$left_x + 0.5}] [expr {$inp_track + $track_w / 2.0}]
lappend ports INN m4 $left_x [expr {$inn_track - $track_w / 2.0}] [expr {$left_x + 0.5}] [expr {$inn_track + $track_w / 2.0}]
set lon_y [expr {2 * $axis_y - $lop_n_y}]
lappend ports LOP m3 [expr {$lop_x - $out_w / 2.0}] $lop_n_y [expr {$lop_x + $out_w / 2.0}] [expr {$lop_n_y + 0.5}]
lappend ports LON m3 [expr {$lop_x - $out_w / 2.0}] [expr {$lon_y - 0.5}] [expr {$lop_x + $out_w / 2.0}] $lon_y
foreach {name layer px0 py0 px1 py1} $ports {
    box values [um $px0] [um $py0] [um $px1] [um $py1]
    label $name c $layer
    port make
}

# OUTPUT
property FIXED_BBOX ""
box values [um [expr {$left_x - 1}]] [um [expr {$bottom_y - 1}]] [um [expr {$right_x + 1}]] [um [expr {$top_y + 1}]]
select area
move w [um $left_x]
move s [um $bottom_y]
select clear
file mkdir build/layout
gds write build/layout/saldiv_c2c.gds
quit -noprompt
