# ============================================================================
# vco_core.tcl   Armtank VCO core drawn from the kit's generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco_core.tcl
# The core's vertical axis is x = 0. The coil lands on the TopMetal2 pads at
# the top edge, outp on the left and outn on the right.

set out   build/layout
set pitch 2.4
random seed 1

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a cut layer painted as an area also draws both of its metals there
set metals {m1 m2 m3 m4 m5 m6 m7}
set cuts   {via1 via2 via3 via4 via5 via6}

proc stack {x y width height from to} {
    global metals cuts
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    if {$from == $to} {rect [lindex $metals [expr {$from - 1}]] $x1 $y1 $x2 $y2}
}

# horizontal and vertical wires by centre line
proc hwire {layer x1 x2 y width} {
    rect $layer [expr {min($x1,$x2)}] [expr {$y - $width / 2.0}] [expr {max($x1,$x2)}] [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1,$y2)}] [expr {$x + $width / 2.0}] [expr {max($y1,$y2)}]
}

# Place a kit device with its cell origin at (x, y); remember its finger
# pitch, finger count, width and contacted gate side for the helpers below.
proc device {name type x y args} {
    global unit
    set parameters [dict merge {nf 1 topc 1 botc 1} [dict create {*}$args]]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2

    # A PMOS contacted on one side has its well off-centre in its bounding box.
    set shift 0.0
    if {[string match *pmos $type]} {
        if {![dict get $parameters botc]} {set shift -0.065}
        if {![dict get $parameters topc]} {set shift 0.065}
    }
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y + $shift - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
    if {![dict exists $parameters w]} return
    set side both
    if {![dict get $parameters botc]} {set side top}
    if {![dict get $parameters topc]} {set side bottom}
    set unit($name) [list $x $y [dict get $parameters w] [dict get $parameters l] \
                         [dict get $parameters nf] $side]
}

# x of source/drain column k (0 .. nf) of a placed MOS device
proc column {name k} {
    global unit
    lassign $unit($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# y of the gate contact strip on side t (top) or b (bottom)
proc gate_y {name side} {
    global unit
    lassign $unit($name) x y w
    set offset [expr {$w / 2.0 + 0.22}]
    return [expr {$side eq "t" ? $y + $offset : $y - $offset}]
}

# A device contacted on one gate side has its diffusion shifted away from it.
proc diffusion_y {name} {
    global unit
    lassign $unit($name) x y w l nf side
    switch $side {
        top     {return [expr {$y - 0.095}]}
        bottom  {return [expr {$y + 0.095}]}
        default {return $y}
    }
}

proc strip_y {name} {
    global unit
    lassign $unit($name) x y w l nf side
    switch $side {
        top     {return [expr {$y + $w / 2.0 + 0.125}]}
        bottom  {return [expr {$y - $w / 2.0 - 0.125}]}
        default {error "$name is contacted on both gate sides"}
    }
}

# Metal2 column of a device down to a Metal3 strap at height y
proc tap_column {name k y} {
    rect via2 [expr {[column $name $k] - 0.1}] [expr {$y - 0.2}] [expr {[column $name $k] + 0.1}] [expr {$y + 0.2}]
}

# The same for a device drawn without Metal2 on its columns
proc tap_stack {name k y} {
    stack [column $name $k] $y 0.26 0.6 1 3
}

# Gate strip of a device up to Metal3 at x, then a Metal3 stub to y_end
proc gate_stub {name side x y_end} {
    global unit
    set y [gate_y $name $side]
    set nf [lindex $unit($name) 4]
    rect via2 [column $name 0] [expr {$y - 0.145}] [column $name $nf] [expr {$y + 0.145}]
    vwire m3 $x $y $y_end 0.3
}

# Substrate and well ties: a 1 um diffusion strip with its contacts and Metal1
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc ring {kind x1 y1 x2 y2} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + 1.0}]
    tie $kind $x1 [expr {$y2 - 1.0}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + 1.0}] $y2
    tie $kind [expr {$x2 - 1.0}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Metal2 to Metal3 cut at (x, y), and Metal3 to Metal4
proc via2_at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}
proc via3_at {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# horizontal Metal3 track
proc track {y x1 x2} {
    hwire m3 $x1 $x2 $y 0.4
}

# Source or drain column k of a one-side contacted device to the track at y.
# The column leaves on the side away from the gate contact.
proc drop {name k y} {
    set x [column $name $k]
    vwire m2 $x [diffusion_y $name] $y 0.2
    via2_at $x $y
}

# The same on Metal1, for a device drawn without Metal2 on its columns
proc drop1 {name k y} {
    set x [column $name $k]
    vwire m1 $x [diffusion_y $name] $y 0.3
    stack $x $y 0.3 0.5 1 3
}

# Gate strip to the track at y, near x (the device centre unless given). The
# stub sits on a finger, where the strip carries a Metal2 tab.
proc gate_drop {name y {x ""}} {
    global unit
    lassign $unit($name) x0 y0 w l nf
    if {$x eq ""} {set x $x0}
    set pitch [expr {$l + 0.38}]
    set finger [expr {round(($x - $x0) / $pitch + ($nf - 1) / 2.0)}]
    set finger [expr {max(0, min($nf - 1, $finger))}]
    set x [expr {$x0 + ($finger - ($nf - 1) / 2.0) * $pitch}]
    vwire m2 $x [strip_y $name] $y 0.2
    via2_at $x $y
}

# column k counted from the side that faces the axis
proc inner {name k side} {
    global unit
    if {$side > 0} {return $k}
    return [expr {[lindex $unit($name) 4] - $k}]
}

load vco_core
select top cell

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set y_ppair   45.0
set y_npair   78.0
set y_var    112.0
set x_collect 42.0
set x_spine   64.0
set x_edge    80.0
set y_tail    22.0
set y_mirror   6.0
set y_bits   {-54.7 -38.5 -14.0}
set y_inverters {-66.5 -75.5 -84.5}
set y_base  -89.0
set x_cap     36.0
set x_vss    -26.5
set x_vdd     26.5
set x_outp    16.0

# bank unit: MIM plate and switch finger
set unit_w    18.0
set unit_l    14.0
set w_finger  3.86

# ----------------------------------------------------------------------------
# PMOS pair: ABBA common centroid, dummies at both ends, n-well on tail
# ----------------------------------------------------------------------------

# Xmp1 (A) drains outp and takes outn on its gate; Xmp2 (B) the other way.
# The columns carry no Metal2, and the two gate buses of each side are 2 um
# apart, to keep the tank's coupling to tail and between outp and outn low.
set y $y_ppair
set roles [concat X [lrepeat 7 A B B A] X]
set strap_t {-3.6 3.6}
set strap_p -1.2
set strap_n  1.2
set bus_a 6.6
set bus_b 9.4
for {set i 0} {$i < 30} {incr i} {
    set name pp$i
    device $name sg13_lv_pmos [expr {($i - 14.5) * 2.5}] $y w 10 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0
    set role [lindex $roles $i]
    foreach k {0 2} { foreach yt $strap_t { tap_stack $name $k [expr {$y + $yt}] } }
    set x [column $name 1]
    switch $role {
        A { tap_stack $name 1 [expr {$y + $strap_p}]
            gate_stub $name t $x [expr {$y + $bus_a}]; gate_stub $name b $x [expr {$y - $bus_a}] }
        B { tap_stack $name 1 [expr {$y + $strap_n}]
            gate_stub $name t $x [expr {$y + $bus_b}]; gate_stub $name b $x [expr {$y - $bus_b}] }
        X { tap_stack $name 1 [expr {$y + 3.6}]
            gate_stub $name t $x [expr {$y + 3.6}]; gate_stub $name b $x [expr {$y - 3.6}] }
    }
}

# straps over the row, gate buses above and below
foreach yt $strap_t { hwire m3 -39.25 39.25 [expr {$y + $yt}] 0.5 }
hwire m3 37.0 -$x_collect [expr {$y + $strap_p}] 0.5
hwire m3 -37.0 $x_collect [expr {$y + $strap_n}] 0.5
lappend landing(-1) [list 3 [expr {$y + $strap_p}]]
lappend landing(1) [list 3 [expr {$y + $strap_n}]]
foreach side {1 -1} {
    hwire m4 -37.0 $x_collect [expr {$y + $side * $bus_a}] 0.8
    hwire m4 37.0 -$x_collect [expr {$y + $side * $bus_b}] 0.8
    lappend landing(1) [list 4 [expr {$y + $side * $bus_a}]]
    lappend landing(-1) [list 4 [expr {$y + $side * $bus_b}]]
}
foreach i [lsearch -all $roles A] {
    set x [column pp$i 1]
    foreach side {1 -1} { rect via3 [expr {$x - 0.15}] [expr {$y + $side * $bus_a - 0.3}] [expr {$x + 0.15}] [expr {$y + $side * $bus_a + 0.3}] }
}
foreach i [lsearch -all $roles B] {
    set x [column pp$i 1]
    foreach side {1 -1} { rect via3 [expr {$x - 0.15}] [expr {$y + $side * $bus_b - 0.3}] [expr {$x + 0.15}] [expr {$y + $side * $bus_b + 0.3}] }
}

# n-well and its tie ring on tail; the tail straps land on the ring
rect nwell -39.9 [expr {$y - 9.2}] 39.9 [expr {$y + 9.2}]
ring n -39.5 [expr {$y - 8.8}] 39.5 [expr {$y + 8.8}]
foreach yt $strap_t {
    foreach x {-39.0 39.0} { stack $x [expr {$y + $yt}] 0.5 0.5 1 3 }
}


# ----------------------------------------------------------------------------
# NMOS pair: ABBA ABBA, dummies at both ends
# ----------------------------------------------------------------------------

set y $y_npair
set roles {X A B B A A B B A X}
set strap_s {-10.5 0.0 10.5}
set strap_p {-7.0 3.5}
set strap_n {-3.5 7.0}
set bus_a 14.2
set bus_b 17.0
for {set i 0} {$i < 10} {incr i} {
    set name pn$i
    device $name sg13_lv_nmos [expr {($i - 4.5) * 2.4}] $y w 25 l 0.3 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0
    set role [lindex $roles $i]
    foreach k {0 2} { foreach ys $strap_s { tap_stack $name $k [expr {$y + $ys}] } }
    set x [column $name 1]
    switch $role {
        A { foreach yd $strap_p { tap_stack $name 1 [expr {$y + $yd}] }
            gate_stub $name t $x [expr {$y + $bus_a}]; gate_stub $name b $x [expr {$y - $bus_a}] }
        B { foreach yd $strap_n { tap_stack $name 1 [expr {$y + $yd}] }
            gate_stub $name t $x [expr {$y + $bus_b}]; gate_stub $name b $x [expr {$y - $bus_b}] }
        X { foreach ys $strap_s { tap_stack $name 1 [expr {$y + $ys}] }
            gate_stub $name t $x [expr {$y + 10.5}]; gate_stub $name b $x [expr {$y - 10.5}] }
    }
}

foreach ys $strap_s { hwire m3 -13.0 13.0 [expr {$y + $ys}] 0.6 }
foreach yd $strap_p {
    hwire m3 11.0 -$x_collect [expr {$y + $yd}] 0.6
    lappend landing(-1) [list 3 [expr {$y + $yd}]]
}
foreach yd $strap_n {
    hwire m3 -11.0 $x_collect [expr {$y + $yd}] 0.6
    lappend landing(1) [list 3 [expr {$y + $yd}]]
}
foreach side {1 -1} {
    hwire m4 -11.0 $x_collect [expr {$y + $side * $bus_a}] 0.8
    hwire m4 11.0 -$x_collect [expr {$y + $side * $bus_b}] 0.8
    lappend landing(1) [list 4 [expr {$y + $side * $bus_a}]]
    lappend landing(-1) [list 4 [expr {$y + $side * $bus_b}]]
}
foreach i [lsearch -all $roles A] {
    set x [column pn$i 1]
    foreach side {1 -1} { rect via3 [expr {$x - 0.15}] [expr {$y + $side * $bus_a - 0.3}] [expr {$x + 0.15}] [expr {$y + $side * $bus_a + 0.3}] }
}
foreach i [lsearch -all $roles B] {
    set x [column pn$i 1]
    foreach side {1 -1} { rect via3 [expr {$x - 0.15}] [expr {$y + $side * $bus_b - 0.3}] [expr {$x + 0.15}] [expr {$y + $side * $bus_b + 0.3}] }
}

# substrate ring on VSS; the source straps land on it
ring p -13.5 [expr {$y - 14.8}] 13.5 [expr {$y + 14.8}]
foreach ys $strap_s {
    foreach x {-13.0 13.0} { stack $x [expr {$y + $ys}] 0.5 0.5 1 3 }
}

# ----------------------------------------------------------------------------
# Varactor row: four cells, G1 (outp) on the left of each, well on top
# ----------------------------------------------------------------------------

gds readonly true
gds read $out/svaricap.gds
load vco_core

set y_bottom [expr {$y_var - 11.025}]
set y_top    [expr {$y_var + 11.025}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * 14.0}]
    set x0 [expr {$x - 6.035}]
    box ${x0}um ${y_bottom}um ${x0}um ${y_bottom}um
    getcell svaricap 90

    # G1 bar up to the outp bus, G2 bar down to the outn bus
    rect via1 [expr {$x0 + 0.69}] [expr {$y_bottom + 0.65}] [expr {$x0 + 0.89}] [expr {$y_bottom + 21.24}]
    vwire m2 [expr {$x0 + 0.79}] [expr {$y_bottom + 0.65}] [expr {$y_top + 1.2}] 0.2
    rect via2 [expr {$x0 + 0.69}] [expr {$y_top + 0.8}] [expr {$x0 + 0.89}] [expr {$y_top + 1.2}]
    rect via1 [expr {$x0 + 11.18}] [expr {$y_bottom + 0.65}] [expr {$x0 + 11.38}] [expr {$y_bottom + 21.24}]
    vwire m2 [expr {$x0 + 11.28}] [expr {$y_bottom - 1.2}] [expr {$y_bottom + 21.24}] 0.2
    rect via2 [expr {$x0 + 11.18}] [expr {$y_bottom - 1.2}] [expr {$x0 + 11.38}] [expr {$y_bottom - 0.8}]

    # well contact up to the vtune line
    rect m1 [expr {$x0 + 5.55}] [expr {$y_bottom + 21.5}] [expr {$x0 + 6.52}] [expr {$y_bottom + 21.82}]
    rect via1 [expr {$x0 + 5.65}] [expr {$y_bottom + 21.56}] [expr {$x0 + 6.42}] [expr {$y_bottom + 21.76}]
    vwire m2 $x [expr {$y_bottom + 21.56}] [expr {$y_top + 2.4}] 0.4
}
hwire m3 -$x_collect 30.0 [expr {$y_top + 1.0}] 0.6
hwire m3 -30.0 $x_collect [expr {$y_bottom - 1.0}] 0.6
lappend landing(-1) [list 3 [expr {$y_top + 1.0}]]
lappend landing(1) [list 3 [expr {$y_bottom - 1.0}]]
hwire m2 -$x_edge 28.2 [expr {$y_top + 2.2}] 0.4
pin vtune m2 -$x_edge [expr {$y_top + 2.0}] [expr {1.0 - $x_edge}] [expr {$y_top + 2.4}]

# ----------------------------------------------------------------------------
# Tail mirror: PMOS diode, tail and ipre branch in one mirrored row
# ----------------------------------------------------------------------------

# T tail, D diode, I ipre, X dummy; t and I are single fingers. Every finger
# of a device has its mirror image about the axis, and I sits on it. The
# diode drains reach the gate bus on Metal4 over the VDD strap.
set y $y_tail
set roles {X T T T T T T D T T T T T T t I t T T T T T T D T T T T T T X}
set strap_s {-3.6 3.6}
set strap_t {-1.6 1.6}
for {set i 0} {$i < 31} {incr i} {
    set name tp$i
    set role [lindex $roles $i]
    set x [expr {($i - 15) * 2.4}]
    if {$role in {t I}} {
        device $name sg13_lv_pmos $x $y w 10 l 0.3 nf 1 guard 0 conn_gates 1
    } else {
        device $name sg13_lv_pmos $x $y w 10 l 0.3 nf 2 guard 0 conn_gates 1
    }
    switch $role {
        X { foreach k {0 1 2} { foreach ys $strap_s { tap_column $name $k [expr {$y + $ys}] } }
            set x [expr {[column $name 1] - 0.34}]
            foreach side {t b} ys $strap_s {
                set yg [gate_y $name $side]
                rect via2 [expr {$x - 0.3}] [expr {$yg - 0.1}] [expr {$x + 0.3}] [expr {$yg + 0.1}]
                vwire m3 $x $yg [expr {$y - $ys}] 0.4
            } }
        T { foreach k {0 2} { foreach ys $strap_s { tap_column $name $k [expr {$y + $ys}] } }
            foreach yt $strap_t { tap_column $name 1 [expr {$y + $yt}] } }
        D { foreach k {0 2} { foreach ys $strap_s { tap_column $name $k [expr {$y + $ys}] } }
            set x [column $name 1]
            set yg [gate_y $name t]
            tap_column $name 1 [expr {$y + 2.6}]
            via3_at $x [expr {$y + 2.6}]
            vwire m4 $x [expr {$y + 2.6}] $yg 0.4
            via3_at $x $yg
            rect via2 [expr {$x - 0.3}] [expr {$yg - 0.1}] [expr {$x + 0.3}] [expr {$yg + 0.1}] }
        t { set k_tail [expr {$i < 15 ? 1 : 0}]
            foreach ys $strap_s { tap_column $name [expr {1 - $k_tail}] [expr {$y + $ys}] }
            foreach yt $strap_t { tap_column $name $k_tail [expr {$y + $yt}] } }
        I { foreach ys $strap_s { tap_column $name 0 [expr {$y + $ys}] }
            tap_column $name 1 $y }
    }
}

# gate buses over both gate ends; the dummies' gates are on VDD
hwire m2 -34.4 34.4 [gate_y tp0 t] 0.2
hwire m2 -34.4 34.9 [gate_y tp0 b] 0.2

# Enable pull-up on the gate, in the same well. Its drain reaches the gate bus
# on Metal4 past the dummy.
device tpu sg13_lv_pmos 38.6 $y w 1 l 0.13 nf 1 topc 1 botc 0 guard 0
drop tpu 0 [expr {$y - 3.6}]
drop tpu 1 [expr {$y - 2.6}]
gate_drop tpu [expr {$y + 2.6}]
set yg [gate_y tp0 b]
hwire m3 34.6 [column tpu 1] [expr {$y - 2.6}] 0.4
via3_at 34.6 [expr {$y - 2.6}]
vwire m4 34.6 [expr {$y - 2.6}] $yg 0.4
via3_at 34.6 $yg
rect via2 34.3 [expr {$yg - 0.1}] 34.9 [expr {$yg + 0.1}]

foreach ys $strap_s { hwire m3 -39.0 41.0 [expr {$y + $ys}] 1.0 }
foreach yt $strap_t { hwire m3 -37.0 37.0 [expr {$y + $yt}] 1.0 }
hwire m3 -$x_edge [column tp15 1] $y 0.4

# n-well and its tie ring on VDD; the VDD straps land on the ring
rect nwell -39.9 [expr {$y - 9.2}] 41.9 [expr {$y + 9.2}]
ring n -39.5 [expr {$y - 8.8}] 41.5 [expr {$y + 8.8}]
foreach ys $strap_s {
    foreach x {-39.0 41.0} { stack $x [expr {$y + $ys}] 0.5 0.5 1 3 }
}

# tail up to the pair's n-well straps on Metal5
foreach x {-30.0 -18.0 -6.0 6.0 18.0 30.0} {
    foreach yt $strap_t { stack $x [expr {$y + $yt}] 0.5 0.5 3 5 }
    vwire m5 $x [expr {$y - 1.6}] [expr {$y_ppair + 3.6}] 2.0
    foreach yt {-3.6 3.6} { stack $x [expr {$y_ppair + $yt}] 0.5 0.5 3 5 }
}

# ----------------------------------------------------------------------------
# Tail mirror: iref diode and 1:4 pre-mirror, enable switch
# ----------------------------------------------------------------------------

# A diode, B pre-mirror, X dummy
set y $y_mirror
set roles {X B B A B B X}
for {set i 0} {$i < 7} {incr i} {
    set name tn$i
    set role [lindex $roles $i]
    device $name sg13_lv_nmos [expr {($i - 3) * 3.4}] $y w 2 l 1 nf 2 guard 0
    foreach k {0 2} { tap_column $name $k [expr {$y - 0.5}] }
    switch $role {
        X { tap_column $name 1 [expr {$y - 0.5}] }
        B { tap_column $name 1 [expr {$y + 0.5}] }
        A { tap_column $name 1 [expr {$y + 0.5}]
            vwire m3 [column $name 1] [expr {$y + 0.5}] [gate_y $name t] 0.4 }
    }
}
# Gate contacts join on Metal3, since the kit's joined gate strip comes too
# close to the outer columns at this size. The dummies' gates go to VSS.
foreach side {t b} {
    for {set i 0} {$i < 7} {incr i} {
        set yg [gate_y tn$i $side]
        set dummy [expr {[lindex $roles $i] eq "X"}]
        if {$dummy && $side eq "t"} continue
        foreach x [list [expr {[column tn$i 0] + 0.69}] [expr {[column tn$i 1] + 0.69}]] {
            rect via2 [expr {$x - 0.3}] [expr {$yg - 0.1}] [expr {$x + 0.3}] [expr {$yg + 0.1}]
            if {$dummy} { vwire m3 $x $yg [expr {$y - 0.5}] 0.4 }
        }
    }
    hwire m3 -8.3 8.3 [gate_y tn0 $side] 0.4
}
hwire m3 -$x_edge -8.3 [gate_y tn0 t] 0.4

# enable switch between the pre-mirror and the PMOS diode
device tns sg13_lv_nmos 15.0 [expr {$y + 0.095}] w 4 l 0.13 nf 2 topc 1 botc 0 guard 0 conn_gates 1
foreach k {0 2} { drop tns $k [expr {$y + 0.5}] }
drop tns 1 [expr {$y - 2.6}]
set x [expr {[column tp22 2] - 0.34}]
hwire m3 15.0 $x [expr {$y - 2.6}] 0.4
via2_at $x [expr {$y - 2.6}]
vwire m2 $x [expr {$y - 2.6}] [gate_y tp0 b] 0.2
gate_drop tns [expr {$y + 3.0}]

# en from the right edge to both enable devices
track [expr {$y + 3.0}] 14.8 40.2
vwire m4 40.0 [expr {$y + 3.0}] [expr {$y_tail + 2.6}] 0.4
via3_at 40.0 [expr {$y + 3.0}]
via3_at 40.0 [expr {$y_tail + 2.6}]
track [expr {$y_tail + 2.6}] 38.4 $x_edge

track [expr {$y - 0.5}] $x_vss 12.3

# mid passes over the diode on Metal4
track [expr {$y + 0.5}] -7.0 -3.2
track [expr {$y + 0.5}] 3.2 15.7
hwire m4 -3.4 3.4 [expr {$y + 0.5}] 0.4
foreach x {-3.4 3.4} { via3_at $x [expr {$y + 0.5}] }
ring p -13.0 [expr {$y - 4.0}] 19.0 [expr {$y + 4.0}]
stack -12.5 [expr {$y - 0.5}] 0.5 0.5 1 3

# VSS of the NMOS pair down to this row on Metal5
foreach x {-12.0 12.0} {
    stack $x [expr {$y - 0.5}] 0.5 0.5 3 5
    vwire m5 $x [expr {$y - 0.5}] [expr {$y_npair - 10.5}] 2.0
    stack $x [expr {$y_npair - 10.5}] 0.5 0.5 3 5
}

# ----------------------------------------------------------------------------
# rppd along x
# ----------------------------------------------------------------------------

# rppd of width w along x centred on (x, y); its ends are at x +- (l/2 + 0.24)
proc resistor {name l x y {w 0.5}} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# ----------------------------------------------------------------------------
# Cap bank: one row a bit, switch on the axis, outp plates on the left
# ----------------------------------------------------------------------------

# Every device of the right (outn) side has its mirror image on the left;
# column roles are counted from the axis outwards. The switch is split in two
# mirrored halves, so bp and bn get equal junction areas. Its columns carry no
# Metal2 and are contacted over half the finger width, because the coupling
# between the plates of a unit that is off adds to the tank at band 0. Above
# the switch each side holds its plate tie: the NMOS beside the axis, the rppd
# and a via stack that takes the tank node down from the MIM's TopMetal1.
proc bank_bit {bit yb} {
    global x_cap x_vss x_vdd x_outp x_edge strap_rows unit_w unit_l w_finger
    set n [expr {1 << $bit}]
    set y_nmos [expr {$yb - 2.5}]
    set y_tie  [expr {$yb + 3.0}]

    # The switch grows downwards with its fingers, so its gate strip stays
    # clear of the vias on t_b.
    set y_switch [expr {$yb - 1.0 - $w_finger / 2.0}]

    # tracks
    set t_vss   [expr {$yb - 4.6}]
    set t_b     [expr {$yb + 0.1}]
    set t_i     [expr {$yb + 1.1}]
    set t_r     [expr {$yb + 3.6}]
    set t_plate [expr {$yb + 4.6}]
    set t_tank  [expr {$yb + 5.6}]
    set y_stack [expr {$yb + 6.4}]
    set t_switch(-1) [expr {$yb - 3.6}]
    set t_switch(1)  [expr {$yb - 2.6}]

    # x of each device on the right side
    set w_half [expr {0.51 * 8 * $n + 0.3}]
    set x_half [expr {0.3 + $w_half / 2.0}]
    set x_switch [expr {0.3 + $w_half}]
    set x_tie  [expr {$x_switch + 1.3}]
    set w_small [expr {0.51 * $n + 0.3}]
    set w_pair [expr {0.51 * 2 * $n + 0.3}]
    set x_down [expr {$x_tie + 1.3 + $w_small / 2.0}]
    set x_gate [expr {1.5 + $w_pair / 2.0}]
    set x_stub [expr {$x_gate + $w_pair + 0.8}]
    set x_stubs [expr {$x_stub + $w_pair / 2.0 + 2.14}]
    set x_res  [expr {$x_gate + $w_pair / 2.0 + 4.0}]
    set l_res  5.0
    set x_head [expr {$l_res / 2.0 + 0.24}]

    foreach side {-1 1} {
        set s [expr {$side < 0 ? "p" : "n"}]
        set own $t_switch($side)

        # switch half: even columns from the axis on this side's plate
        set name sw$bit$s
        device $name sg13_lv_nmos [expr {$side * $x_half}] $y_switch w $w_finger l 0.13 nf [expr {8 * $n}] \
            topc 1 botc 0 guard 0 conn_gates 1 viasrc 0 viadrn 0 diffcov 50
        for {set k 0} {$k <= 8 * $n} {incr k} {
            set r [inner $name $k $side]
            drop1 $name $k [expr {$r % 2 == 0 ? $own : $t_switch([expr {-$side}])}]
        }
        # gate stubs clear of the tie NMOS and the rppd ends above
        set places [list [expr {($x_gate + $x_stub) / 2.0}] [expr {($x_stub + $x_stubs) / 2.0}]]
        for {set x [expr {$x_stubs + 1.6}]} {$x < $x_switch} {set x [expr {$x + 2.5}]} { lappend places $x }
        foreach x $places {
            if {$x < $x_switch - 0.3} { gate_drop $name $t_b [expr {$side * $x}] }
        }

        # substrate tie between switch and pull-down
        set x1 [expr {$side * ($x_tie - 0.5)}]
        set x2 [expr {$side * ($x_tie + 0.5)}]
        tie p [expr {min($x1,$x2)}] [expr {$yb - 4.9}] [expr {max($x1,$x2)}] [expr {$yb - 1.1}]
        stack [expr {$side * $x_tie}] $t_vss 0.4 0.4 1 3

        # pull-down: plate on even columns from the axis
        set name dn$bit$s
        device $name sg13_lv_nmos [expr {$side * $x_down}] $y_nmos w 1 l 0.13 nf $n \
            topc 1 botc 0 guard 0 conn_gates 1
        for {set k 0} {$k <= $n} {incr k} {
            drop $name $k [expr {[inner $name $k $side] % 2 == 0 ? $own : $t_vss}]
        }
        gate_drop $name $t_b

        # tie NMOS, gate on the bottom: tank on odd columns from the axis
        set name tt$bit$s
        device $name sg13_lv_nmos [expr {$side * $x_gate}] $y_tie w 0.5 l 0.13 nf $n \
            topc 0 botc 1 guard 0 conn_gates 1 viasrc 0 viadrn 0
        for {set k 0} {$k <= $n} {incr k} {
            drop1 $name $k [expr {[inner $name $k $side] % 2 == 0 ? $t_r : $t_tank}]
        }
        gate_drop $name $t_i

        # tie rppd from the NMOS to the plate, width scaled with the units
        set x_mid [expr {$side * $x_res}]
        resistor rt$bit$s $l_res $x_mid [expr {$yb + 4.1}] [expr {0.5 * $n}]
        foreach end {-1 1} y [list $t_r $t_plate] {
            set x [expr {$x_mid + $end * $side * $x_head}]
            vwire m2 $x [expr {$yb + 4.1}] $y 0.4
            via2_at $x $y
        }

        # tank node from the MIM's TopMetal1 down to Metal3
        set x [expr {$side * $x_outp}]
        stack $x $y_stack 1.6 1.6 3 5
        rect via5 [expr {$x - 0.65}] [expr {$y_stack - 0.65}] [expr {$x + 0.65}] [expr {$y_stack + 0.65}]
        set xa [expr {$side * ($x_outp - 1.1)}]
        set xb [expr {$side * ($x_cap - $unit_w / 2.0 + 2.0)}]
        hwire m6 [expr {min($xa,$xb)}] [expr {max($xa,$xb)}] $y_stack 2.2

        # plate, resistor and tank tracks of this side
        track $own [expr {$side * 30.3}] [expr {-$side * $x_switch}]
        track $t_plate [expr {$side * 30.3}] [expr {$x_mid + $side * ($x_head - 0.2)}]
        track $t_r [expr {$side * 0.9}] [expr {$x_mid - $side * ($x_head - 0.2)}]
        track $t_tank [expr {$side * 0.9}] [expr {$side * ($x_outp + 0.2)}]
        vwire m3 [expr {$side * $x_outp}] $t_tank $y_stack 0.4

        # plates: two or four units in a square, bottom plates joined on Metal5
        set x_pitch [expr {$unit_w + 2.0}]
        set columns [expr {min($n, 2)}]
        set rows [expr {$n > 2 ? 2 : 1}]
        for {set row 0} {$row < $rows} {incr row} {
            set y_cap [expr {$rows == 1 ? $yb : $yb + ($row - 0.5) * 16.0}]
            for {set j 0} {$j < $columns} {incr j} {
                device cp$bit$s$row$j cap_cmim [expr {$side * ($x_cap + $x_pitch * $j)}] $y_cap w $unit_w l $unit_l
            }
            set xa [expr {$side * $x_cap}]
            set xb [expr {$side * $x_edge}]
            hwire m6 [expr {min($xa,$xb)}] [expr {max($xa,$xb)}] $y_cap 4.0
            lappend strap_rows($side) $y_cap
            if {$columns == 2} {
                set xa [expr {$side * ($x_cap + $unit_w / 2.0 - 1.0)}]
                set xb [expr {$side * ($x_cap + $x_pitch - $unit_w / 2.0 + 1.0)}]
                rect m5 [expr {min($xa,$xb)}] [expr {$y_cap - 3.0}] [expr {max($xa,$xb)}] [expr {$y_cap + 3.0}]
            }
        }
        if {$rows == 2} {
            for {set j 0} {$j < $columns} {incr j} {
                set xa [expr {$side * ($x_cap + $x_pitch * $j - 3.0)}]
                set xb [expr {$side * ($x_cap + $x_pitch * $j + 3.0)}]
                rect m5 [expr {min($xa,$xb)}] [expr {$yb - 1.0}] [expr {max($xa,$xb)}] [expr {$yb + 1.0}]
            }
        }
        foreach yt [list $own $t_plate] { stack [expr {$side * 30.0}] $yt 0.5 0.5 3 5 }
    }

    # substrate tie on the axis under the switch
    tie p -2.0 [expr {$yb - 6.4}] 2.0 [expr {$yb - 5.4}]
    stack 0.0 [expr {$yb - 5.9}] 0.4 0.4 1 3
    vwire m3 0.0 [expr {$yb - 5.9}] $t_vss 0.4

    # shared tracks and the vertical lines they land on
    set x_b [expr {-22.5 - $bit}]
    set x_i [expr {22.5 + $bit}]
    set x_far [expr {$x_down + $w_small / 2.0 + 0.3}]
    track $t_vss $x_vss $x_far
    track $t_b $x_b $x_far
    track $t_i [expr {-$x_gate - 0.3}] $x_i
    via3_at $x_vss $t_vss
    via3_at $x_b $t_b
    via3_at $x_i $t_i
}

for {set bit 0} {$bit < 3} {incr bit} { bank_bit $bit [lindex $y_bits $bit] }

# ----------------------------------------------------------------------------
# Bit inverters: the tie gates of each bit
# ----------------------------------------------------------------------------

proc inverter {bit y} {
    global x_vss x_vdd
    set t_b   [expr {$y + 1.2}]
    set t_i   [expr {$y - 1.2}]
    set t_vss [expr {$y - 2.2}]
    set t_vdd [expr {$y - 3.2}]
    set x_b   [expr {-22.5 - $bit}]
    set x_i   [expr {22.5 + $bit}]

    device ip$bit sg13_lv_pmos -44.0 $y w 1 l 0.13 nf 1 topc 1 botc 0 guard 0
    drop ip$bit 0 $t_vdd
    drop ip$bit 1 $t_i
    gate_drop ip$bit $t_b
    # At 0.5 um the kit's Metal2 on the columns comes too close to the gate
    # contact, so this one is drawn without it.
    device in$bit sg13_lv_nmos -40.0 $y w 0.5 l 0.13 nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0
    drop1 in$bit 0 $t_i
    drop1 in$bit 1 $t_vss
    gate_drop in$bit $t_b
    rect nwell -48.4 [expr {$y - 4.0}] -42.6 [expr {$y + 5.0}]
    tie n -48.0 [expr {$y - 3.6}] -47.0 [expr {$y + 0.8}]
    stack -47.5 $t_vdd 0.4 0.4 1 3
    tie p -37.0 [expr {$y - 2.7}] -36.0 [expr {$y + 0.7}]
    stack -36.5 $t_vss 0.4 0.4 1 3

    track $t_b -44.3 $x_b
    track $t_i -44.3 [expr {$x_i + 0.2}]
    track $t_vss -40.5 $x_vss
    track $t_vdd -47.5 $x_vdd
    via3_at $x_b $t_b
    via3_at $x_i $t_i
    via3_at $x_vss $t_vss
    via3_at $x_vdd $t_vdd
}

for {set bit 0} {$bit < 3} {incr bit} { inverter $bit [lindex $y_inverters $bit] }

# ----------------------------------------------------------------------------
# Vertical lines: bank code, inverted bits, supplies
# ----------------------------------------------------------------------------

for {set bit 0} {$bit < 3} {incr bit} {
    set yb [lindex $y_bits $bit]
    vwire m4 [expr {-22.5 - $bit}] $y_base [expr {$yb + 0.3}] 0.4
    vwire m4 [expr {22.5 + $bit}] [expr {[lindex $y_inverters $bit] - 1.4}] [expr {$yb + 1.3}] 0.4
}
vwire m4 $x_vss $y_base [expr {$y_mirror - 0.2}] 1.5
vwire m4 $x_vdd $y_base [expr {$y_tail + 3.9}] 1.5
via3_at $x_vss [expr {$y_mirror - 0.5}]
foreach ys {-3.6 3.6} { via3_at $x_vdd [expr {$y_tail + $ys}] }

# ----------------------------------------------------------------------------
# Tank wiring: collectors, TopMetal1 straps, TopMetal2 spines and pads
# ----------------------------------------------------------------------------

# Each collector is a TopMetal1 bar, reached by a via stack only where a
# Metal3 strap or Metal4 bus lands. The spines are TopMetal2 alone and half as
# wide as the pads, because their capacitance to the substrate loads the tank.
set y_spine_bottom [expr {[lindex $y_bits 0] - 7.6}]
set y_core_top     140.0
set x_spine_inner  72.0
foreach side {-1 1} {
    set xc [expr {$side * $x_collect}]
    set ys [lsort -real [concat [lmap item $landing($side) {lindex $item 1}] $y_ppair $y_npair $y_var]]
    rect m6 [expr {$xc - 1.0}] [expr {[lindex $ys 0] - 1.0}] [expr {$xc + 1.0}] [expr {[lindex $ys end] + 1.0}]
    foreach item $landing($side) {
        lassign $item level y
        if {$level == 3} { rect via3 [expr {$xc - 0.8}] [expr {$y - 0.8}] [expr {$xc + 0.8}] [expr {$y + 0.8}] }
        rect via4 [expr {$xc - 0.8}] [expr {$y - 0.8}] [expr {$xc + 0.8}] [expr {$y + 0.8}]
        rect via5 [expr {$xc - 0.65}] [expr {$y - 0.65}] [expr {$xc + 0.65}] [expr {$y + 0.65}]
    }

    # row straps from the collector under the spine
    foreach y [list $y_ppair $y_npair $y_var] {
        hwire m6 [expr {$side * $x_edge}] [expr {$side * ($x_collect - 1.0)}] $y 4.0
        lappend strap_rows($side) $y
    }
    set xs1 [expr {$side * $x_spine_inner}]
    set xs2 [expr {$side * $x_edge}]
    rect m7 [expr {min($xs1,$xs2)}] $y_spine_bottom [expr {max($xs1,$xs2)}] $y_core_top
    foreach y $strap_rows($side) {
        rect via6 [expr {min($xs1,$xs2) + 0.5}] [expr {$y - 1.5}] [expr {max($xs1,$xs2) - 0.5}] [expr {$y + 1.5}]
    }

    # coil pad at the top edge
    set xp [expr {$side * $x_spine}]
    rect m7 [expr {min($xp,$xs2)}] [expr {$y_core_top - 16.0}] [expr {max($xp,$xs2)}] $y_core_top
}
pin outp m7 -$x_edge [expr {$y_core_top - 16.0}] -$x_spine $y_core_top
pin outn m7 $x_spine [expr {$y_core_top - 16.0}] $x_edge $y_core_top

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

for {set bit 0} {$bit < 3} {incr bit} {
    set x [expr {-22.5 - $bit}]
    pin b$bit m4 [expr {$x - 0.2}] $y_base [expr {$x + 0.2}] [expr {$y_base + 1.0}]
}
pin en    m3 [expr {$x_edge - 1.0}] [expr {$y_tail + 2.4}] $x_edge [expr {$y_tail + 2.8}]
pin iref  m3 -$x_edge [expr {[gate_y tn0 t] - 0.2}] [expr {1.0 - $x_edge}] [expr {[gate_y tn0 t] + 0.2}]
pin ipre  m3 -$x_edge [expr {$y_tail - 0.2}] [expr {1.0 - $x_edge}] [expr {$y_tail + 0.2}]
pin VDD   m4 [expr {$x_vdd - 0.75}] $y_base [expr {$x_vdd + 0.75}] [expr {$y_base + 1.0}]
pin VSS   m4 [expr {$x_vss - 0.75}] $y_base [expr {$x_vss + 0.75}] [expr {$y_base + 1.0}]

gds write $out/vco_core.new.gds
quit -noprompt
