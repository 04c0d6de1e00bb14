# Drawing procedures that the layout scripts share: rectangles and vias by
# their centres in um, kit devices placed by a reference layer, substrate
# taps, and rows of interleaved fingers for common-centroid pairs. Each script
# sources this file after its named sizes and draws its own cell.

# RULES
set diff_gap 0.28         ;# diffusion to diffusion
set tap_gap 0.3           ;# diffusion to tap
set strip_ext 0.145       ;# diffusion beyond a contact strip centre
set short_l 0.185         ;# gates shorter than this need a wider finger pitch
set head_poly {0.11 0.44} ;# gate contact head, beyond the diffusion edge
set head_li {0.19 0.36}
set strap {0.16 0.46}     ;# gate strap, met1

# DRAWING HELPERS
proc um {value} {format %.3fum $value}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

proc via1 {x y {along y}} {
    pad m1 $x $y {*}[expr {$along eq "y" ? {0.26 0.32} : {0.32 0.26}}]
    pad m2 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y {nx 1} {ny 1}} {
    set wx [expr {0.4 * $nx - 0.12}]
    set wy [expr {0.4 * $ny - 0.12}]
    pad m2 $x $y [expr {$wx + 0.1}] [expr {$wy + 0.1}]
    pad m3 $x $y [expr {$wx + 0.06}] [expr {$wy + 0.06}]
    pad via2 $x $y $wx $wy
}
proc via3 {x y} {pad m3 $x $y 0.38 0.38; pad m4 $x $y 0.34 0.34; pad via3 $x $y 0.32 0.32}

# bounding box in um of one layer within a window
proc measure {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select area $layer
    set bbox [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $bbox
}

# Moves what lies within window um of the origin so that the centre of the
# reference layer lands on x, y. Returns the final bounding box.
proc centre_on {layer x y {window 8}} {
    lassign [measure $layer -$window -$window $window $window] x0 y0 x1 y1
    box values -${window}um -${window}um ${window}um ${window}um
    select area
    move e [um [expr {$x - ($x0 + $x1) / 2.0}]]
    move n [um [expr {$y - ($y0 + $y1) / 2.0}]]
    set bbox [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $bbox
}

# Draws with a kit generator at the origin and centres it on x, y.
proc place {generator params layer x y} {
    sky130::${generator}_draw $params
    centre_on $layer $x $y
}

proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
}

proc min {args} {tcl::mathfunc::min {*}$args}
proc max {args} {tcl::mathfunc::max {*}$args}

# ROWS OF FINGERS
# A row is a list of islands of shared diffusion, one tag a finger. The device
# table gives each tag its length, finger width, gate side and nets.
# A finger is an nfet_01v8 unless its kind says pfet.
proc define {tag l w head gate drain source {kind nfet}} {set ::device($tag) [list $l $w $head $gate $drain $source $kind]}
proc field {tag name} {lindex $::device($tag) [lsearch {l w head gate drain source kind} $name]}
# Below short_l a gate contact head would sit 0.2 um from the neighbouring
# gate, so the contact strips move out to a pitch of 0.48 um.
proc strip_offset {tag} {expr {[field $tag l] < $::short_l ? 0.165 : 0.145}}
proc pitch {tag} {expr {[field $tag l] + 2 * [strip_offset $tag]}}

# Strips alternate source and drain along an island. An odd first run puts a
# drain at the island's ends, otherwise a source.
proc strips {island} {
    set tags [split $island ""]
    set run 1
    while {$run < [llength $tags] && [lindex $tags $run] eq [lindex $tags 0]} {incr run}
    set nets {}
    for {set k 0} {$k <= [llength $tags]} {incr k} {
        set left [lindex $tags [max 0 [expr {$k - 1}]]]
        set right [lindex $tags [min $k [expr {[llength $tags] - 1}]]]
        set kind [expr {($k + $run) % 2 ? "drain" : "source"}]
        if {[field $left $kind] ne [field $right $kind]} {
            error "$island puts $left and $right on one $kind strip"
        }
        lappend nets [field $left $kind]
    }
    return $nets
}

proc row_width {islands} {
    set width [expr {-$::diff_gap}]
    foreach island $islands {
        set pitch [pitch [string index $island 0]]
        set width [expr {$width + [string length $island] * $pitch + 2 * $::strip_ext + $::diff_gap}]
    }
    return $width
}

# y span of a head feature beyond the top or bottom diffusion edge
proc head_span {offsets head y w} {
    lassign $offsets near far
    if {$head eq "top"} {
        return [list [expr {$y + $w + $near}] [expr {$y + $w + $far}]]
    }
    return [list [expr {$y - $far}] [expr {$y - $near}]]
}

# Draws a row centred on xc with its diffusion bottom at y. Returns the strips
# {x net}, the fingers {x tag} and the islands {first_strip last_strip}.
proc row {islands xc y} {
    set x [expr {$xc - [row_width $islands] / 2.0 + $::strip_ext}]
    set strip_list {}
    set finger_list {}
    set island_list {}
    foreach island $islands {
        set pitch [pitch [string index $island 0]]
        lappend island_list [list $x [expr {$x + [string length $island] * $pitch}]]
        set gates {}
        foreach net [strips $island] tag [split $island ""] {
            lappend strip_list [list $x $net]
            if {$tag eq ""} break
            set gx [expr {$x + $pitch / 2.0}]
            set w [field $tag w]
            set kind [field $tag kind]
            set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
            dict set params w $w
            dict set params l [field $tag l]
            dict set params guard 0
            dict set params gate_to_diffcont [strip_offset $tag]
            dict set params topc [expr {[field $tag head] eq "top"}]
            dict set params botc [expr {[field $tag head] eq "bottom"}]
            place sky130_fd_pr__${kind}_01v8 $params [string index $kind 0]diff $gx [expr {$y + $w / 2.0}]
            lappend finger_list [list $gx $tag]
            lappend gates [list $gx [field $tag head] $w [field $tag gate]]
            set x [expr {$x + $pitch}]
        }
        # Heads of neighbouring fingers of one gate are closer than the poly
        # and li spacing and are merged into one bar.
        foreach this [lrange $gates 0 end-1] next [lrange $gates 1 end] {
            lassign $this x0 head w gate
            lassign $next x1 next_head next_w next_gate
            if {$head ne $next_head || $gate ne $next_gate} continue
            foreach {layer offsets} [list poly $::head_poly li $::head_li] {
                lassign [head_span $offsets $head $y $w] y0 y1
                rect $layer [expr {$x0 - 0.165}] $y0 [expr {$x1 + 0.165}] $y1
            }
        }
        set x [expr {$x + 2 * $::strip_ext + $::diff_gap}]
    }
    return [list $strip_list $finger_list $island_list]
}

# met1 strap over the heads of one tag within x0..x1, or over every finger
# there when whole is set. Returns its ends and height.
proc gate_strap {fingers tag x0 x1 y {whole 0}} {
    set xs {}
    foreach finger $fingers {
        lassign $finger gx t
        if {($whole || $t eq $tag) && $gx > $x0 - 0.01 && $gx < $x1 + 0.01} {lappend xs $gx}
    }
    lassign [head_span $::strap [field $tag head] $y [field $tag w]] y0 y1
    rect m1 [expr {[min {*}$xs] - 0.145}] $y0 [expr {[max {*}$xs] + 0.145}] $y1
    return [list [min {*}$xs] [max {*}$xs] [expr {($y0 + $y1) / 2.0}]]
}

# Strips of one net within x0..x1 drop a via onto a met2 bus centred at yc,
# which also reaches out to the x values in reach.
proc bus {strip_list net x0 x1 yc width {reach {}}} {
    set xs $reach
    foreach strip $strip_list {
        lassign $strip x n
        if {$n eq $net && $x > $x0 - 0.01 && $x < $x1 + 0.01} {
            via1 $x $yc
            lappend xs $x
        }
    }
    rect m2 [expr {[min {*}$xs] - 0.19}] [expr {$yc - $width / 2.0}] \
        [expr {[max {*}$xs] + 0.19}] [expr {$yc + $width / 2.0}]
}

# Dummies are tied to VSS over the whole row height.
proc tie_dummies {fingers y0 y1} {
    foreach finger $fingers {
        lassign $finger gx tag
        if {[field $tag gate] ne "VSS"} continue
        set half [expr {[field $tag l] / 2.0 + [strip_offset $tag] + 0.115}]
        rect m1 [expr {$gx - $half}] $y0 [expr {$gx + $half}] $y1
    }
}

proc centre {fingers tag} {
    set xs {}
    foreach finger $fingers {
        lassign $finger gx t
        if {$t eq $tag} {lappend xs $gx}
    }
    expr {([min {*}$xs] + [max {*}$xs]) / 2.0}
}

# COMMON-CENTROID ORDERS
# Left half of a pair of n fingers a side, for an order that reads the same
# from both ends. Runs of two share a drain. An n of 2 mod 4 needs single
# fingers at the ends, and its two halves are then kept apart to give both
# drains the same diffusion.
proc half {a b n} {
    if {$n % 4 == 0} {return [string repeat "$a$a$b$b" [expr {$n / 4}]]}
    if {$n % 4 == 2} {return "$a[string repeat "$b$b$a$a" [expr {($n - 2) / 4}]]$b"}
    error "a common-centroid pair needs an even finger count, not $n"
}

# PMOS WELLS AND TURNED DEVICES
# n-tap strip with its own nwell, for the body of a pfet row
proc ntap {x0 y0 x1 y1} {
    rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
    rect nsd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect nsc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
}

# As place, with the device turned a quarter clockwise, so that a long
# resistor lies along x.
proc place_turned {generator params layer x y} {
    sky130::${generator}_draw $params
    box values -12um -12um 12um 12um
    select area
    clockwise 90 -origin
    centre_on $layer $x $y 12
}

# The pfet generator draws its gate heads 0.045 um further out than the
# nfet's, past the bars that row merges them with. This widens the bars of
# neighbouring pfet fingers of one gate to cover them.
set pfet_head_poly {0.155 0.485}
set pfet_head_li {0.235 0.405}
proc pfet_heads {fingers y} {
    foreach this [lrange $fingers 0 end-1] next [lrange $fingers 1 end] {
        lassign $this x0 tag
        lassign $next x1 next_tag
        if {[field $tag kind] ne "pfet" || [field $next_tag kind] ne "pfet"} continue
        if {[field $tag head] ne [field $next_tag head] || [field $tag gate] ne [field $next_tag gate]} continue
        if {$x1 - $x0 > [pitch $tag] + 0.01} continue
        foreach {layer offsets} [list poly $::pfet_head_poly li $::pfet_head_li] {
            lassign [head_span $offsets [field $tag head] $y [field $tag w]] y0 y1
            rect $layer [expr {$x0 - 0.165}] $y0 [expr {$x1 + 0.165}] $y1
        }
    }
}
