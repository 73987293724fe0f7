# ==============================================================================
# geode_comp.tcl -- comparator layout, preamplifier to level-down inverter
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Totals as in circuits/geode_comp.sp: w and l in um, nf fingers of w/nf each.
# The pairs give w and nf for one side; nf must be even (two fingers share a
# drain). The latch and NOR devices are wired as single fingers, so their nf
# stays 1, and each reset shares its instance with a cross device of the same w.
# An output buffer is one instance a side: the first inverter one finger, the
# second two more fingers of the same w.

array set size {
    diode      {w 10   l 1    nf 1}
    tail       {w 100  l 1    nf 10}
    pre_pair   {w 32   l 0.8  nf 4}
    cascode    {w 20   l 0.5  nf 4}
    load       {w 1    l 28}
    gate_res   {w 0.35 l 4}
    gate_cap   {w 13   l 13}
    clock_p    {w 4    l 0.5  nf 1}
    clock_n    {w 2    l 0.5  nf 1}
    switch     {w 4    l 0.5  nf 2}
    tail_reset {w 1    l 0.5  nf 1}
    latch_pair {w 8    l 0.5  nf 4}
    cross_p    {w 2    l 0.5  nf 1}
    cross_n    {w 1    l 0.5  nf 1}
    reset      {w 1    l 0.5  nf 1}
    first_p    {w 2    l 0.5  nf 1}
    first_n    {w 1    l 0.5  nf 1}
    second_p   {w 4    l 0.5  nf 2}
    second_n   {w 2    l 0.5  nf 2}
    nor_p      {w 4    l 0.5  nf 1}
    nor_n      {w 1    l 0.5  nf 1}
    out_p      {w 4    l 0.5  nf 1}
    out_n      {w 2    l 0.5  nf 1}
}

# ------------------------------------------------------------------------------
# Floorplan spacing
# ------------------------------------------------------------------------------

set row_gap   4.0
set well_gap  3.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# centred square or rectangle
proc patch {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

array set wire_width {m1 0.23 m2 0.26 m3 0.3 m4 0.3}

proc hwire {layer y x1 x2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via1 {x y} {
    patch m1 $x $y 0.13 0.16
    patch m2 $x $y 0.16 0.13
    patch m2contact $x $y 0.13 0.13
}

proc via2 {x y} {
    patch m2 $x $y 0.14 0.185
    patch m3 $x $y 0.165 0.165
    patch m3contact $x $y 0.14 0.14
}

proc via3 {x y} {
    patch m3 $x $y 0.16 0.19
    patch m4 $x $y 0.165 0.165
    patch via3 $x $y 0.16 0.16
}

# ------------------------------------------------------------------------------
# Device placement and terminal positions
# ------------------------------------------------------------------------------

set unit   0.005
set placed 0

proc place {name generator xc yc params} {
    global geometry unit
    global placed
    # a cell can't be placed on an exact copy of itself, so each starts apart
    incr placed
    set cell [magic::gencell_makecell sky130::$generator {*}$params]
    box [expr {$placed * 400}]um 2000um [expr {$placed * 400}]um 2000um
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) * $unit}]
    set height [expr {($y2 - $y1) * $unit}]
    set left   [grid [expr {$xc - $width / 2.0}]]
    set bottom [grid [expr {$yc - $height / 2.0}]]
    move to ${left}um ${bottom}um
    select clear
    set geometry($name,bbox) [list $left $bottom \
        [expr {$left + $width}] [expr {$bottom + $height}]]
    set geometry($name,xc) [expr {$left + $width / 2.0}]
    set geometry($name,yc) [expr {$bottom + $height / 2.0}]
    foreach {key value} $params {set geometry($name,$key) $value}
}

proc shift {name dx dy} {
    global geometry
    lassign [bbox $name] x1 y1 x2 y2
    set x1 [grid [expr {$x1 + $dx}]]
    set y1 [grid [expr {$y1 + $dy}]]
    select cell $name
    move to ${x1}um ${y1}um
    select clear
    set geometry($name,bbox) [list $x1 $y1 [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    set geometry($name,xc) [expr {$geometry($name,xc) + $dx}]
    set geometry($name,yc) [expr {$geometry($name,yc) + $dy}]
}

# top edge of a row at y
proc hang {names y} {
    set top -1e9
    foreach name $names {
        lassign [bbox $name] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
    }
    foreach name $names {shift $name 0 [expr {$y - $top}]}
}

# a pair mirrored about the axis, well_gap plus twice extra apart, its top at y
proc mirror_pair {base type w l nf y {extra 0}} {
    global well_gap
    mos ${base}_held $type -50 0 $w $l $nf
    mos ${base}_ref  $type  50 0 $w $l $nf
    set offset [expr {([width_of ${base}_held] + $well_gap) / 2.0 + $extra}]
    shift ${base}_held [expr {50 - $offset}] 0
    shift ${base}_ref  [expr {$offset - 50}] 0
    hang [list ${base}_held ${base}_ref] $y
}

proc lowest {names} {
    set bottom 1e9
    foreach name $names {
        lassign [bbox $name] x1 y1 x2 y2
        set bottom [expr {min($bottom, $y1)}]
    }
    return $bottom
}

# Gate contacts sit on top. A device given both rows has its diffusion centred
# in its box; without the bottom row its source columns can run straight down
# to the guard ring. Terminals are measured from the top of the box.
proc mos {name type xc yc w l nf {bottom 0} {ring_top 0}} {
    global geometry
    set params [list w [expr {double($w) / $nf}] l $l nf $nf topc 1 botc $bottom \
        guard 1 viagl 80 viagr 80 viagt [expr {$ring_top ? 80 : 0}] viagb 100]
    place $name sky130_fd_pr__${type}_g5v0d10v5 $xc $yc $params
    set geometry($name,type) $type
    set geometry($name,pitch) [expr {$l + 0.29}]
    set geometry($name,w) [expr {double($w) / $nf}]
    set geometry($name,ring) [expr {$type eq "pfet" ? 0.475 : 0.325}]
    set geometry($name,above) [expr {$type eq "nfet" ? 1.29 : ($bottom ? 1.485 : 1.49)}]
    set geometry($name,pad) [expr {$type eq "pfet" ? 0.32 : 0.275}]
}

proc geometry_x {name} {
    global geometry
    return $geometry($name,xc)
}

proc bbox {name} {
    global geometry
    return $geometry($name,bbox)
}

proc width_of {name} {
    lassign [bbox $name] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# source or drain column k, 0 to nf
proc col {name k} {
    global geometry
    set nf $geometry($name,nf)
    return [expr {$geometry($name,xc) + ($k - $nf / 2.0) * $geometry($name,pitch)}]
}

# gate finger i, 0 to nf-1
proc finger {name i} {
    global geometry
    set nf $geometry($name,nf)
    return [expr {$geometry($name,xc) + ($i - ($nf - 1) / 2.0) * $geometry($name,pitch)}]
}

proc diff_top {name} {
    global geometry
    return [expr {[lindex [bbox $name] 3] - $geometry($name,above)}]
}

proc diff_bottom {name} {
    global geometry
    return [expr {[diff_top $name] - $geometry($name,w)}]
}

proc diff_middle {name} {
    global geometry
    return [expr {[diff_top $name] - $geometry($name,w) / 2.0}]
}

proc pad_y {name {side top}} {
    global geometry
    if {$side eq "top"} {
        return [expr {[diff_top $name] + $geometry($name,pad)}]
    }
    return [expr {[diff_bottom $name] - $geometry($name,pad)}]
}

# guard ring centre line
proc ring {name side} {
    global geometry
    lassign [bbox $name] x1 y1 x2 y2
    set inset $geometry($name,ring)
    switch $side {
        left   {return [expr {$x1 + $inset}]}
        right  {return [expr {$x2 - $inset}]}
        bottom {return [expr {$y1 + $inset}]}
        top    {return [expr {$y2 - $inset}]}
    }
}

# resistor i of a generator row, its contact at the top or bottom end
proc res_x {name i} {
    global geometry
    set w $geometry($name,w)
    return [expr {[lindex [bbox $name] 0] + 0.83 + $w / 2.0 + $i * ($w + 0.48)}]
}

proc res_y {name end} {
    global geometry
    set bottom [expr {[lindex [bbox $name] 1] + 1.9125}]
    if {$end eq "bottom"} {return $bottom}
    return [expr {$bottom + $geometry($name,l) + 1.995}]
}

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

# columns joined on one m2 strap, carried on to any extra x given
proc strap {name cols y args} {
    set xs $args
    foreach k $cols {
        via1 [col $name $k] $y
        lappend xs [col $name $k]
    }
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# source columns straight down to the guard ring
proc to_ring {name cols} {
    foreach k $cols {
        vwire m1 [col $name $k] [ring $name bottom] [diff_bottom $name]
    }
}

proc gate_bar {name first last} {
    hwire m1 [pad_y $name top] [finger $name $first] [finger $name $last]
}

# gate contact carried on m2, first up by rise, then across to x
proc gate_out {name i x {rise 0} {side top}} {
    set xg [finger $name $i]
    set y [pad_y $name $side]
    via1 $xg $y
    if {$rise != 0} {
        vwire m2 $xg $y [expr {$y + $rise}]
        set y [expr {$y + $rise}]
    }
    hwire m2 $y $xg $x
    return $y
}

proc ring_via {name side y} {
    via1 [ring $name $side] $y
}

# vertical m3 run with a via2 at every y given
proc lane {x args} {
    vwire m3 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args {via2 $x $y}
}

# ring sides of two devices joined on m1 at y
proc bridge {left right y} {
    hwire m1 $y [ring $left right] [ring $right left]
}

proc pin {name layer x y} {
    patch $layer $x $y 0.1 0.1
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

load geode_comp -silent
snap internal

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

proc sized {key} {
    global size
    return [dict values [dict filter $size($key) key w l nf]]
}

if {[dict get $size(reset) w] != [dict get $size(cross_n) w]} {
    error "reset and cross_n share an instance and must have one w"
}
foreach type {p n} {
    if {[dict get $size(second_$type) w] != 2 * [dict get $size(first_$type) w]} {
        error "second_$type is drawn as two fingers of first_$type's w"
    }
}

# bias diode and tail, one finger width for the 10:1 ratio
lassign [sized tail] w l nf
mos tail pfet 0 0 $w $l $nf
lassign [sized diode] w l nf
mos diode pfet -40 0 $w $l $nf
shift diode [expr {[lindex [bbox tail] 0] - $well_gap - [width_of diode] / 2.0 + 40}] 0
hang {tail diode} 0

# preamplifier pair, interdigitated, a dummy finger at each end
lassign [sized pre_pair] w l nf
mos pre_pair pfet 0 0 [expr {2 * $w + 2 * $w / $nf}] $l [expr {2 * $nf + 2}] 1
hang pre_pair [expr {[lowest {tail diode}] - $row_gap}]

# cascodes, each in its own well
lassign [sized cascode] w l nf
mirror_pair casc pfet $w $l $nf [expr {[lowest pre_pair] - $row_gap}]

# loads, side by side
lassign [sized load] w l
place loads sky130_fd_pr__res_high_po_1p41 0 0 \
    [list w $w l $l nx 2 wmin $w wmax $w guard 1 viagl 100 viagr 100 viagt 0 viagb 0]
set geometry(loads,ring) 0.265
hang loads [expr {[lowest {casc_held casc_ref}] - $row_gap}]

# latch tail reset on the axis, its ring tied up to the load ring
lassign [sized tail_reset] w l nf
mos tail_reset nfet 0 0 $w $l $nf 1
hang tail_reset [expr {[lowest loads] - 1.0}]

# latch tail switch
lassign [sized switch] w l nf
mos switch pfet 0 0 $w $l $nf
hang switch [expr {[lowest tail_reset] - $row_gap}]

# latch input pair, interdigitated, a dummy finger at each end
lassign [sized latch_pair] w l nf
mos latch_pair pfet 0 0 [expr {2 * $w + 2 * $w / $nf}] $l [expr {2 * $nf + 2}] 1 1
hang latch_pair [expr {[lowest switch] - $row_gap}]

# cross-coupled pmos, mirrored about the axis
lassign [sized cross_p] w l nf
mirror_pair cross_p pfet $w $l $nf [expr {[lowest latch_pair] - $row_gap}] 1.5

# cross-coupled nmos with the resets: node reset, output reset, cross device
lassign [sized cross_n] w l nf
mirror_pair cross_n nfet [expr {3 * $w}] $l 3 [expr {[lowest {cross_p_held cross_p_ref}] - $row_gap}]

# output buffers, mirrored, the first inverter's finger inside
lassign [sized first_p] w l nf
mirror_pair buf_p pfet [expr {3 * $w}] $l 3 [expr {[lowest {cross_n_held cross_n_ref}] - $row_gap}]

lassign [sized first_n] w l nf
mos buf_n_held nfet -50 0 [expr {3 * $w}] $l 3
mos buf_n_ref  nfet  50 0 [expr {3 * $w}] $l 3
shift buf_n_held [expr {[finger buf_p_held 0] - [finger buf_n_held 0]}] 0
shift buf_n_ref  [expr {[finger buf_p_ref 0] - [finger buf_n_ref 0]}] 0
hang {buf_n_held buf_n_ref} [expr {[lowest {buf_p_held buf_p_ref}] - $row_gap}]

# NOR latch pmos stacks, mirrored, and the level-down inverter on vccd
lassign [sized nor_p] w l nf
mos nor_p_held pfet -50 0 [expr {2 * $w}] $l 2
mos nor_p_ref  pfet  50 0 [expr {2 * $w}] $l 2
set offset [expr {([width_of nor_p_held] + $well_gap) / 2.0}]
shift nor_p_held [expr {50 - $offset}] 0
shift nor_p_ref  [expr {$offset - 50}] 0
lassign [sized out_p] w l nf
mos out_p pfet 40 0 $w $l $nf
# The level-down inverter's gate lane carries decision_bar. It sits far
# enough out that the lane stays beyond the extractor's 8 um side halo round
# the buf_ref lane, as the clock lanes do round the buf_held lane.
shift out_p [expr {[lindex [bbox nor_p_ref] 2] + 6.0 + [width_of out_p] / 2.0 - 40}] 0
# The clock inverter sits well clear of the NOR rows, since clk_bar swings
# the full supply next to decision nodes.
lassign [sized clock_p] w l nf
mos clock_p pfet -40 0 $w $l $nf
shift clock_p [expr {[lindex [bbox nor_p_held] 0] - 7.4 - [lindex [bbox clock_p] 2]}] 0
hang {nor_p_held nor_p_ref out_p clock_p} [expr {[lowest {buf_n_held buf_n_ref}] - $row_gap}]

lassign [sized nor_n] w l nf
mos nor_n_held nfet -50 0 [expr {2 * $w}] $l 2
mos nor_n_ref  nfet  50 0 [expr {2 * $w}] $l 2
shift nor_n_held [expr {[finger nor_p_held 0] - [finger nor_n_held 0]}] 0
shift nor_n_ref  [expr {[finger nor_p_ref 0] - [finger nor_n_ref 0]}] 0
lassign [sized out_n] w l nf
mos out_n nfet 40 0 $w $l $nf
shift out_n [expr {[geometry_x out_p] - 40}] 0
lassign [sized clock_n] w l nf
mos clock_n nfet -40 0 $w $l $nf
shift clock_n [expr {[geometry_x clock_p] + 40}] 0
hang {nor_n_held nor_n_ref out_n clock_n} [expr {[lowest {nor_p_held nor_p_ref out_p clock_p}] - $row_gap}]

# gate line filter on the left, resistor beside the bias rows, capacitor beyond
lassign [sized gate_res] w l
place gate_res sky130_fd_pr__res_high_po_0p35 -60 0 \
    [list w $w l $l guard 1 viagl 100 viagr 100 viagt 0 viagb 0]
set geometry(gate_res,ring) 0.265
shift gate_res [expr {[lindex [bbox diode] 0] - 6 - [width_of gate_res] / 2.0 + 60}] 0
hang gate_res 0
lassign [sized gate_cap] w l
place gate_cap sky130_fd_pr__cap_mim_m3_1 -100 0 [list w $w l $l]
shift gate_cap [expr {[lindex [bbox gate_res] 0] - 4 - [width_of gate_cap] / 2.0 + 100}] 0
hang gate_cap 0

# top plate towards the resistor, bottom plate strap outwards
select cell gate_cap
sideways
select clear

# ------------------------------------------------------------------------------
# Interdigitated pairs
# ------------------------------------------------------------------------------
# Column 0 and the last column hold the dummy fingers with the source. Two
# fingers share each drain; the drains run A B B A and repeat.

proc pair_roles {name} {
    global geometry
    set nf $geometry($name,nf)
    set roles [dict create source {0 1} a_drain {} b_drain {} a_gate {} b_gate {}]
    for {set unit 0} {$unit < ($nf - 2) / 2} {incr unit} {
        set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "a" : "b"}]
        dict lappend roles ${side}_drain [expr {2 + 2 * $unit}]
        dict lappend roles ${side}_gate [expr {1 + 2 * $unit}] [expr {2 + 2 * $unit}]
        dict lappend roles source [expr {3 + 2 * $unit}]
    }
    dict lappend roles source $nf
    return $roles
}

# both gate rows, A on top and B below, each joined on m2 over the span of
# both and carried on to x
proc pair_gates {name roles a_to b_to} {
    set ends {}
    foreach i [concat [dict get $roles a_gate] [dict get $roles b_gate]] {
        lappend ends [finger $name $i]
    }
    set span [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    foreach side {a b} row {top bottom} to [list $a_to $b_to] {
        set y [pad_y $name $row]
        set xs [concat $to $span]
        foreach i [dict get $roles ${side}_gate] {
            via1 [finger $name $i] $y
            lappend xs [finger $name $i]
        }
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# dummy gates tied on m1 to their outer source column
proc pair_dummies_local {name} {
    global geometry
    set last [expr {$geometry($name,nf) - 1}]
    set half [expr {max(0.23, $geometry($name,l) / 2.0 - 0.02)}]
    set x [col $name 0]
    set y [pad_y $name bottom]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {[finger $name 0] + $half}] [expr {$y + 0.115}]
    vwire m1 $x [expr {$y - 0.115}] [expr {[diff_bottom $name] + 0.1}]
    set x [col $name [expr {$last + 1}]]
    set y [pad_y $name top]
    rect m1 [expr {[finger $name $last] - $half}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    vwire m1 $x [expr {[diff_top $name] - 0.1}] [expr {$y + 0.115}]
}

# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------

lassign [bbox diode] diode_left
set x_vdd         [expr {$diode_left - 4.0}]
set x_ib          [expr {$diode_left - 1.5}]
set x_pair_held   [expr {[lindex [bbox casc_held] 0] - 0.6}]
set x_pre_held    [expr {$x_pair_held - 1.0}]
set x_pair_ref    [expr {[lindex [bbox casc_ref] 2] + 0.6}]
set x_pre_ref     [expr {$x_pair_ref + 1.0}]
set x_latch_tail  [expr {max([lindex [bbox latch_pair] 2], [lindex [bbox switch] 2]) + 0.6}]
set x_node_held   [expr {[lindex [bbox latch_pair] 0] - 1.4}]
set x_node_ref    [expr {[lindex [bbox latch_pair] 2] + 1.4}]
set x_out_held   -1.4
set x_out_ref     1.4
set x_buf_held   -2.3
set x_buf_ref     2.3
set x_bar_held   -3.8
set x_bar_ref     3.8
set x_dbar       -0.5
set x_decision    0.5
set x_clock_bar   [expr {[lindex [bbox clock_p] 2] + 0.6}]
set x_ring_clock  [expr {$x_pre_ref + 2.0}]
set x_pre_tail    [expr {[ring pre_pair right] + 0.45}]
set x_clock       [expr {[lindex [bbox clock_p] 0] - 0.6}]
set x_out_bar     [expr {[lindex [bbox out_p] 0] - 0.6}]
set x_dout        [expr {[lindex [bbox out_p] 2] + 0.6}]
set x_vss         [expr {max($x_dout, $x_pre_ref, [lindex [bbox tail] 2]) + 1.5}]

# ------------------------------------------------------------------------------
# Bias and gate line filter
# ------------------------------------------------------------------------------

set last $geometry(tail,nf)
set sources {}
set drains {}
for {set k 0} {$k <= $last} {incr k} {
    if {$k % 2 == 0} {lappend sources $k} else {lappend drains $k}
}
to_ring tail $sources
set y_tail_drain [diff_middle tail]
strap tail $drains $y_tail_drain [expr {-$x_pre_tail}] $x_pre_tail
gate_bar tail 0 [expr {$last - 1}]

# diode connection on m1
to_ring diode {0}
set y_pad [pad_y diode top]
rect m1 [finger diode 0] [expr {$y_pad - 0.115}] [expr {[col diode 1] + 0.115}] [expr {$y_pad + 0.115}]
vwire m1 [col diode 1] [expr {[diff_top diode] - 0.5}] [expr {$y_pad + 0.115}]
bridge diode tail [diff_middle tail]

# bias_gate: tail gates, filter resistor top, capacitor top plate
set y_bias [pad_y tail top]
lassign [bbox gate_cap] cap_left cap_bottom cap_right cap_top
set x_stack [expr {$cap_right + 2.1}]
via1 [finger tail 0] $y_bias
via1 [res_x gate_res 0] $y_bias
hwire m2 $y_bias [finger tail 0] $x_stack
via2 $x_stack $y_bias
hwire m3 $y_bias [expr {$cap_right + 1.6}] $x_stack 0.38
via3 [expr {$cap_right + 1.6}] $y_bias
hwire m4 $y_bias [expr {$cap_right - 1.0}] [expr {$cap_right + 1.6}]

# ib_comp: diode to filter resistor bottom
set y_ib_top [expr {[diff_top diode] - 1.0}]
set y_ib_bottom [res_y gate_res bottom]
via1 [col diode 1] $y_ib_top
hwire m2 $y_ib_top $x_ib [col diode 1]
via1 [res_x gate_res 0] $y_ib_bottom
hwire m2 $y_ib_bottom [res_x gate_res 0] $x_ib
lane $x_ib $y_ib_top $y_ib_bottom
set port(ib_comp) [list m3 $x_ib [expr {($y_ib_top + $y_ib_bottom) / 2.0}]]

# capacitor bottom plate to vdd
set y_cap_vdd [expr {$cap_bottom - 1.5}]
vwire m3 [expr {$cap_right - 2.0}] [expr {$cap_bottom + 0.5}] $y_cap_vdd 0.6
hwire m3 $y_cap_vdd [expr {$cap_right - 2.3}] $x_vdd 0.6
set y_diode_vdd [expr {[diff_bottom diode] + 1.0}]
ring_via diode left $y_diode_vdd
hwire m2 $y_diode_vdd $x_vdd [ring diode left]
via2 $x_vdd $y_diode_vdd

# ------------------------------------------------------------------------------
# Preamplifier pair and cascodes
# ------------------------------------------------------------------------------

set roles [pair_roles pre_pair]
# Each drain strap lies beside its own gate row and spans the same width
# as the other, so the held and ref sides see the same wiring.
set y_pair_held [expr {[diff_top pre_pair] - 1.0}]
set y_pre_tail [diff_middle pre_pair]
set y_pair_ref [expr {[diff_bottom pre_pair] + 1.0}]
set last [expr {$geometry(pre_pair,nf) - 2}]
strap pre_pair [dict get $roles source] $y_pre_tail [expr {-$x_pre_tail}] $x_pre_tail
ring_via pre_pair left $y_pre_tail
ring_via pre_pair right $y_pre_tail
strap pre_pair [dict get $roles a_drain] $y_pair_held $x_pair_held [col pre_pair $last]
strap pre_pair [dict get $roles b_drain] $y_pair_ref $x_pair_ref [col pre_pair 2]
pair_gates pre_pair $roles {} {}
pair_dummies_local pre_pair
set x_held [expr {([finger pre_pair 1] + [finger pre_pair [expr {$geometry(pre_pair,nf) - 2}]]) / 2.0}]
set port(held) [list m2 $x_held [pad_y pre_pair top]]
set port(ref) [list m2 0 [pad_y pre_pair bottom]]

# pre_tail from the tail drains, one lane each side
lane [expr {-$x_pre_tail}] $y_tail_drain $y_pre_tail
lane $x_pre_tail $y_tail_drain $y_pre_tail

# cascodes: sources on the ring, drains carried out to the load lanes
foreach side {held ref} sign {-1 1} {
    set name casc_$side
    lassign [sized cascode] w l nf
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {lappend sources $k} else {lappend drains $k}
    }
    to_ring $name $sources
    set y_drain($side) [expr {[diff_top $name] - 0.8}]
    set y_source($side) [expr {[diff_bottom $name] + 0.8}]
    strap $name $drains $y_drain($side) [set x_pre_$side]
    set ring_side [expr {$sign < 0 ? "left" : "right"}]
    ring_via $name $ring_side $y_source($side)
    hwire m2 $y_source($side) [ring $name $ring_side] [set x_pair_$side]
    gate_bar $name 0 [expr {$nf - 1}]
}
set y_casc_gate [pad_y casc_held top]
via1 [finger casc_held [expr {$geometry(casc_held,nf) - 1}]] $y_casc_gate
via1 [finger casc_ref 0] $y_casc_gate
hwire m2 $y_casc_gate [finger casc_held [expr {$geometry(casc_held,nf) - 1}]] $x_vss
via2 $x_vss $y_casc_gate
lane $x_pair_held $y_pair_held $y_source(held)
lane $x_pair_ref $y_pair_ref $y_source(ref)

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

set y_load_top [res_y loads top]
set y_load_bottom [res_y loads bottom]
via1 [res_x loads 0] $y_load_top
hwire m2 $y_load_top $x_pre_held [res_x loads 0]
via1 [res_x loads 1] $y_load_top
hwire m2 $y_load_top [res_x loads 1] $x_pre_ref
via1 [res_x loads 0] $y_load_bottom
via1 [res_x loads 1] $y_load_bottom
ring_via loads right $y_load_bottom
hwire m2 $y_load_bottom [res_x loads 0] $x_vss
via2 $x_vss $y_load_bottom

# filter resistor guard ring to the load ring
set y_ground [expr {[ring loads top] - 3.5}]
set x_ground [ring gate_res right]
set y_attach [expr {max($y_ground, [ring gate_res bottom] + 0.5)}]
via1 $x_ground $y_attach
vwire m2 $x_ground $y_attach $y_ground
hwire m2 $y_ground $x_ground [ring loads left]
ring_via loads left $y_ground

# ------------------------------------------------------------------------------
# StrongARM latch
# ------------------------------------------------------------------------------

# tail switch
to_ring switch {0 2}
set y_switch [diff_middle switch]
strap switch {1} $y_switch $x_latch_tail
gate_bar switch 0 1
set y_switch_gate [pad_y switch top]
via1 [finger switch 0] $y_switch_gate
hwire m2 $y_switch_gate [expr {-$x_ring_clock}] $x_ring_clock
set y_switch_vdd [expr {[diff_bottom switch] + 0.4}]
ring_via switch left $y_switch_vdd
hwire m2 $y_switch_vdd $x_vdd [ring switch left]
via2 $x_vdd $y_switch_vdd

# Tail reset: source across to the ring, since the bottom gate contact sits
# below it. The drain strap spans the input pair's tail strap, and the gate
# drops onto the switch's clk_bar line.
set y_tail_reset [diff_middle tail_reset]
hwire m1 $y_tail_reset [ring tail_reset left] [col tail_reset 0]
strap tail_reset {1} $y_tail_reset $x_latch_tail [expr {-$x_latch_tail}]
set y_tail_reset_gate [pad_y tail_reset bottom]
via1 [finger tail_reset 0] $y_tail_reset_gate
vwire m2 [finger tail_reset 0] $y_switch_gate $y_tail_reset_gate
vwire locali 0 [ring tail_reset top] [ring loads bottom] 0.3

# input pair, bulk on vdd
set roles [pair_roles latch_pair]
set y_node_held [expr {[diff_top latch_pair] - 0.4}]
set y_latch_tail [diff_middle latch_pair]
set y_node_ref [expr {[diff_bottom latch_pair] + 0.4}]
set last [expr {$geometry(latch_pair,nf) - 2}]
strap latch_pair [dict get $roles source] $y_latch_tail $x_latch_tail [expr {-$x_latch_tail}]
strap latch_pair [dict get $roles a_drain] $y_node_held $x_node_held [col latch_pair $last]
strap latch_pair [dict get $roles b_drain] $y_node_ref $x_node_ref [col latch_pair 2]
pair_gates latch_pair $roles $x_pre_held $x_pre_ref
pair_dummies_local latch_pair
lane $x_latch_tail $y_tail_reset $y_switch $y_latch_tail
lane $x_pre_held $y_drain(held) $y_load_top [pad_y latch_pair top]
lane $x_pre_ref $y_drain(ref) $y_load_top [pad_y latch_pair bottom]

# the pre_held lane runs on as far as pre_ref, so clk_bar sees both alike
vwire m3 $x_pre_held [pad_y latch_pair bottom] [pad_y latch_pair top]

# cross-coupled pmos
set y_upper [expr {[diff_top cross_p_held] - 0.5}]
set y_lower [expr {[diff_bottom cross_p_held] + 0.5}]
strap cross_p_held {0} $y_upper $x_node_held
strap cross_p_held {1} $y_lower $x_out_held
strap cross_p_ref {1} $y_upper $x_node_ref
strap cross_p_ref {0} $y_lower $x_out_ref
set y_cross_p_gate [gate_out cross_p_held 0 $x_out_ref]
set y_cross_p_gate_jog [gate_out cross_p_ref 0 $x_out_held 0.6]

# Wells from the switch down to the cross pair are joined on the axis, so
# no supply wire crosses one node lane and not the other.
set y_cross_vdd [diff_middle cross_p_held]
bridge cross_p_held cross_p_ref $y_cross_vdd
vwire m1 0 [ring latch_pair top] [ring switch bottom]
vwire m1 0 $y_cross_vdd [ring latch_pair bottom]

# cross-coupled nmos with the resets: held side node, output, cross;
# the ref side mirrors it
to_ring cross_n_held {1 3}
to_ring cross_n_ref {0 2}
set y_cross_n [diff_middle cross_n_held]
strap cross_n_held {0} $y_cross_n $x_node_held
strap cross_n_held {2} $y_cross_n $x_out_held
strap cross_n_ref {3} $y_cross_n $x_node_ref
strap cross_n_ref {1} $y_cross_n $x_out_ref
set y_cross_n_gate [gate_out cross_n_held 2 $x_out_ref]
set y_cross_n_gate_jog [gate_out cross_n_ref 0 $x_out_held 0.6]
gate_bar cross_n_held 0 1
gate_bar cross_n_ref 1 2

# clk_bar runs round the latch, the same on both sides
set y_reset [gate_out cross_n_held 0 [expr {-$x_ring_clock}]]
gate_out cross_n_ref 2 $x_ring_clock
set y_clock_jog [expr {[lindex [bbox cross_n_held] 1] - 2.0}]
lane [expr {-$x_ring_clock}] $y_switch_gate $y_reset $y_clock_jog
lane $x_ring_clock $y_switch_gate $y_reset
hwire m2 $y_clock_jog $x_clock_bar [expr {-$x_ring_clock}]
bridge cross_n_held cross_n_ref $y_cross_n
set y_ground_n [ring cross_n_ref bottom]
via1 [expr {[ring cross_n_ref right] - 0.6}] $y_ground_n
hwire m2 $y_ground_n [expr {[ring cross_n_ref right] - 0.6}] $x_vss
via2 $x_vss $y_ground_n

lane $x_node_held $y_node_held $y_upper $y_cross_n
lane $x_node_ref $y_node_ref $y_upper $y_cross_n
set y_node_top [expr {[pad_y latch_pair top] + 0.3}]
vwire m3 $x_node_held $y_node_held $y_node_top
vwire m3 $x_node_ref $y_node_ref $y_node_top

# ------------------------------------------------------------------------------
# Output buffers
# ------------------------------------------------------------------------------

# Columns from the axis out: buf_bar, vdd, buf, vdd. The inner finger is the
# first inverter, the outer two the second. The buf and buf_bar straps pass
# each other, so they take two heights, even in the 1 um nmos fingers.
set y_buf_p [expr {[diff_top buf_p_held] - 0.5}]
set y_bar_p [expr {[diff_bottom buf_p_held] + 0.5}]
set y_buf_n [expr {[diff_middle buf_n_held] + 0.25}]
set y_bar_n [expr {[diff_middle buf_n_held] - 0.25}]
foreach type {p n} {
    set held buf_${type}_held
    set ref buf_${type}_ref
    to_ring $held {0 2}
    to_ring $ref {1 3}
    strap $held {1} [set y_buf_$type] $x_buf_held
    strap $ref {2} [set y_buf_$type] $x_buf_ref
    strap $held {3} [set y_bar_$type] $x_bar_held
    strap $ref {0} [set y_bar_$type] $x_bar_ref
    set y_first_$type [gate_out $held 2 $x_out_held]
    gate_out $ref 0 $x_out_ref
    gate_bar $held 0 1
    gate_bar $ref 1 2
    gate_out $held 0 $x_bar_held
    gate_out $ref 2 $x_bar_ref
}

# Lanes from the axis out: out, buf, buf_bar. buf_bar swings against out,
# so its lane keeps away from the out lane, though not into the clock lanes'
# 8 um side halo.
foreach x [list $x_bar_held $x_bar_ref] {
    lane $x $y_first_p $y_bar_p $y_first_n $y_bar_n
}

# buffer wells and rings
set y_buf_vdd [expr {[diff_bottom buf_p_held] + 0.5}]
bridge buf_p_held buf_p_ref $y_buf_vdd
ring_via buf_p_held left $y_buf_vdd
hwire m2 $y_buf_vdd $x_vdd [ring buf_p_held left]
via2 $x_vdd $y_buf_vdd
bridge buf_n_held buf_n_ref [diff_middle buf_n_held]
set y_ground_buf [ring buf_n_ref bottom]
via1 [expr {[ring buf_n_ref right] - 0.6}] $y_ground_buf
hwire m2 $y_ground_buf [expr {[ring buf_n_ref right] - 0.6}] $x_vss
via2 $x_vss $y_ground_buf

# ------------------------------------------------------------------------------
# NOR latch and level-down inverter
# ------------------------------------------------------------------------------

# pmos stacks: vdd outside, decision outputs inside
to_ring nor_p_held {0}
to_ring nor_p_ref {2}
set y_nor_p [diff_middle nor_p_held]
strap nor_p_held {2} $y_nor_p $x_dbar
strap nor_p_ref {0} $y_nor_p $x_decision
set y_nor_p_inner [gate_out nor_p_held 1 $x_decision]
set y_nor_p_outer [gate_out nor_p_held 0 $x_buf_held 0.6]
set y_nor_p_inner_jog [gate_out nor_p_ref 0 $x_dbar 0.6]
set y_nor_p_outer_jog [gate_out nor_p_ref 1 $x_buf_ref 1.2]
set y_nor_vdd [expr {[diff_bottom nor_p_held] + 0.5}]
bridge nor_p_held nor_p_ref $y_nor_vdd
ring_via nor_p_held left $y_nor_vdd
hwire m2 $y_nor_vdd $x_vdd [ring nor_p_held left]
via2 $x_vdd $y_nor_vdd

# clock inverter
to_ring clock_p {0}
to_ring clock_n {0}
set y_clock_p [diff_middle clock_p]
set y_clock_n [diff_middle clock_n]
strap clock_p {1} $y_clock_p $x_clock_bar
strap clock_n {1} $y_clock_n $x_clock_bar
set y_clock_gate_p [gate_out clock_p 0 $x_clock]
set y_clock_gate_n [gate_out clock_n 0 $x_clock]
lane $x_clock $y_clock_gate_p $y_clock_gate_n
lane $x_clock_bar $y_clock_jog $y_clock_p $y_clock_n
set port(clk) [list m3 $x_clock [expr {($y_clock_gate_p + $y_clock_gate_n) / 2.0}]]
ring_via clock_p left $y_nor_vdd
ring_via clock_p right $y_nor_vdd

# nmos pairs: decision outputs outside, vss in the middle
to_ring nor_n_held {1}
to_ring nor_n_ref {1}
set y_nor_n [diff_middle nor_n_held]
strap nor_n_held {0 2} $y_nor_n $x_dbar
strap nor_n_ref {0 2} $y_nor_n $x_decision
set y_nor_n_inner [gate_out nor_n_held 1 $x_decision]
set y_nor_n_outer [gate_out nor_n_held 0 $x_buf_held 0.6]
set y_nor_n_inner_jog [gate_out nor_n_ref 0 $x_dbar 0.6]
set y_nor_n_outer_jog [gate_out nor_n_ref 1 $x_buf_ref 1.2]

# level-down inverter, pmos well on vccd
to_ring out_p {0}
to_ring out_n {0}
strap out_p {1} [diff_middle out_p] $x_dout
strap out_n {1} [diff_middle out_n] $x_dout
set y_out_p_gate [gate_out out_p 0 $x_out_bar]
set y_out_n_gate [gate_out out_n 0 $x_out_bar]
# decision_bar crosses to the level-down inverter below the NOR rows, where
# no buf lane runs
set y_link [expr {[lowest {nor_n_held nor_n_ref out_n clock_n}] - 1.0}]
hwire m2 $y_link $x_dbar $x_out_bar
lane $x_out_bar $y_out_p_gate $y_link $y_out_n_gate
lane $x_dout [diff_middle out_p] [diff_middle out_n]
set port(dout) [list m3 $x_dout [expr {([diff_middle out_p] + [diff_middle out_n]) / 2.0}]]
set y_vccd [diff_middle out_p]
ring_via out_p right [expr {$y_vccd + 0.6}]
hwire m2 [expr {$y_vccd + 0.6}] [ring out_p right] [expr {$x_dout + 0.8}]
set port(vccd) [list m2 [expr {$x_dout + 0.7}] [expr {$y_vccd + 0.6}]]

bridge clock_n nor_n_held $y_nor_n
bridge nor_n_held nor_n_ref $y_nor_n
bridge nor_n_ref out_n $y_nor_n
set y_ground_nor [ring out_n bottom]
via1 [expr {[ring out_n right] - 0.6}] $y_ground_nor
hwire m2 $y_ground_nor [expr {[ring out_n right] - 0.6}] $x_vss
via2 $x_vss $y_ground_nor

# decision lanes
lane $x_out_held $y_lower $y_cross_p_gate_jog $y_cross_n $y_cross_n_gate_jog $y_first_p $y_first_n
lane $x_out_ref $y_lower $y_cross_p_gate $y_cross_n $y_cross_n_gate $y_first_p $y_first_n
lane $x_buf_held $y_buf_p $y_buf_n $y_nor_p_outer $y_nor_n_outer
lane $x_buf_ref $y_buf_p $y_buf_n $y_nor_p_outer_jog $y_nor_n_outer_jog
lane $x_dbar $y_nor_p $y_nor_p_inner_jog $y_link $y_nor_n $y_nor_n_inner_jog
lane $x_decision $y_nor_p_inner $y_nor_p $y_nor_n_inner $y_nor_n

# ------------------------------------------------------------------------------
# Supply spines
# ------------------------------------------------------------------------------

vwire m3 $x_vdd $y_diode_vdd $y_nor_vdd 0.6
vwire m3 $x_vss $y_casc_gate $y_ground_nor 0.6
set port(vdd) [list m3 $x_vdd $y_cap_vdd]
set port(vss) [list m3 $x_vss $y_load_bottom]

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

foreach name {held ref clk dout ib_comp vdd vccd vss} {
    pin $name {*}$port($name)
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write build/gds/geode_comp.gds
quit -noprompt
