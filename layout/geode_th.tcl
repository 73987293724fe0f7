# ==============================================================================
# geode_th.tcl -- track-and-hold layout from the kit's generators
# ==============================================================================

units internal
drc off
cellname create geode_th
load geode_th

# ------------------------------------------------------------------------------
# Drawing helpers, all coordinates in microns
# ------------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# contact of a given size centred on x y, with both metals grown by a margin
proc cut {type lower upper size margin x y} {
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $margin}]
    rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $type  [expr {$x - $half}]  [expr {$y - $half}]  [expr {$x + $half}]  [expr {$y + $half}]
}

proc via1 {x y} { cut via1 metal1 metal2 0.26 0.03 $x $y }
proc via2 {x y} { cut via2 metal2 metal3 0.28 0.045 $x $y }
proc via3 {x y} { cut via3 metal3 metal4 0.32 0.04 $x $y }

# Place a generated device with its origin on x y. The generator puts the
# abutment box's lower left on the cursor, and origin gives where the device
# origin sits inside that box (the box centre unless stated).
proc device {name type x y parameters {origin {}}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$parameters
    select cell $name
    set abutment [instance list abutment]
    if {$origin eq {}} {
        set ox [expr {([lindex $abutment 2] - [lindex $abutment 0]) / 2}]
        set oy [expr {([lindex $abutment 3] - [lindex $abutment 1]) / 2}]
    } else {
        set ox [grid [lindex $origin 0]]
        set oy [grid [lindex $origin 1]]
    }
    set bounds [box values]
    move to [expr {[lindex $bounds 0] + [grid $x] - $ox}] \
            [expr {[lindex $bounds 1] + [grid $y] - $oy}]
    select clear
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# NMOS gates contact at the top only and PMOS gates at the bottom only, so
# the gate bars face each other across the gap. Each guard ring carries metal1
# on its sides and on its rail side.
set nmos_style {l 0.5 topc 1 botc 0 viagl 100 viagr 100 viagb 80 viagt 0}
set pmos_style {l 0.5 topc 0 botc 1 viagl 100 viagr 100 viagb 0 viagt 80}
set hold_style {l 0.5 topc 1 botc 0 viagl 100 viagr 100 viagb 0 viagt 0}

# guard ring half heights and the diffusion's shift from the ring centre
proc nring {w} { return [expr {$w / 2.0 + 0.955}] }
proc pring {w} { return [expr {$w / 2.0 + 0.98}] }
set nshift -0.155
set pshift 0.18

# Column centres and rails. Each PMOS sits a fixed gap above its own NMOS,
# so gate and drain lines stay short, and a strap takes its ring up to vdd.
set column(inv1) 4.0
set column(inv2) 10.0
set column(inv3) 16.0
set column(inv4) 22.0
set column(pass) 28.0
set left   0.0
set right  30.5
set vss_y  0.0
set vdd_y  27.87
set gap    3.0
set bar_y  4.0

# finger width of each stage, two fingers each
set inverters {
    inv1 XINV1N 0.5  XINV1P 1.25
    inv2 XINV2N 1.5  XINV2P 3.75
    inv3 XINV3N 6    XINV3P 15
    inv4 XINV4N 3    XINV4P 7.5
}

foreach {stage nname nw pname pw} $inverters {
    set x $column($stage)
    set ncentre [expr {$vss_y + [nring $nw]}]
    set pcentre [expr {$vss_y + 2 * [nring $nw] + $gap + [pring $pw]}]
    device $nname nfet_g5v0d10v5 $x $ncentre [concat w $nw nf 2 $nmos_style]
    device $pname pfet_g5v0d10v5 $x $pcentre [concat w $pw nf 2 $pmos_style]
    set nbottom($stage) [expr {$ncentre + $nshift - $nw / 2.0}]
    set ntop($stage)    [expr {$ncentre + $nshift + $nw / 2.0}]
    set pbottom($stage) [expr {$pcentre + $pshift - $pw / 2.0}]
    set ptop($stage)    [expr {$pcentre + $pshift + $pw / 2.0}]
    set pring($stage)   [expr {$pcentre + [pring $pw]}]
    set gate_y($stage)  [expr {$vss_y + 2 * [nring $nw] + $gap / 2.0}]
}

# pass gate, one finger each, stacked like the inverters
set passn_w 0.55
set passp_w 1.375
set passn_y [expr {$vss_y + [nring $passn_w]}]
set passp_y [expr {$vss_y + 2 * [nring $passn_w] + $gap + 1.67}]
device XPASSN nfet_g5v0d10v5 $column(pass) $passn_y [concat w $passn_w nf 1 $nmos_style]
device XPASSP pfet_g5v0d10v5 $column(pass) $passp_y [concat w $passp_w nf 1 $pmos_style]
set pring(pass) [expr {$passp_y + 1.67}]

# switch beside its dummy, both under their drivers
set hold_w  12
set hold_y  -8.3
device XSWITCH nfet_g5v0d10v5 $column(inv3) $hold_y [concat w $hold_w nf 2 $hold_style]
device XDUMMY  nfet_g5v0d10v5 $column(inv4) $hold_y [concat w $hold_w nf 1 $hold_style]
set hold_top    [expr {$hold_y + $nshift + $hold_w / 2.0}]
set hold_bottom [expr {$hold_y + $nshift - $hold_w / 2.0}]
set hold_ring   [nring $hold_w]

# hold capacitor under the pair, top plate centred on the held stack
set held_x [expr {($column(inv3) + $column(inv4)) / 2.0}]
set held_y [expr {$hold_y - $hold_ring - 0.6}]
set cap_x  [expr {$held_x + 0.73}]
set cap_y  [expr {$held_y - 5.6}]
device XHOLD cap_mim_m3_1 $cap_x $cap_y {w 7.2 l 7.2} {4.53 3.8}

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

rect metal1 $left [expr {$vss_y - 0.5}] $right [expr {$vss_y + 0.26}]
rect metal1 $left [expr {$vdd_y - 0.26}] $right [expr {$vdd_y + 0.5}]

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------

# PMOS rings up to vdd, strapped across the whole ring top
foreach {stage half} {inv1 1.575 inv2 1.575 inv3 1.575 inv4 1.575 pass 1.18} {
    set x $column($stage)
    rect metal1 [expr {$x - $half}] [expr {$pring($stage) - 0.26}] [expr {$x + $half}] $vdd_y
}

foreach {stage nname nw pname pw} $inverters {
    set x $column($stage)

    # sources to the rings
    foreach side {-0.79 0.79} {
        set sx [expr {$x + $side}]
        rect metal1 [expr {$sx - 0.115}] [expr {$vss_y + 0.03}] [expr {$sx + 0.115}] [expr {$nbottom($stage) + 0.1}]
        rect metal1 [expr {$sx - 0.115}] [expr {$ptop($stage) - 0.1}] [expr {$sx + 0.115}] [expr {$pring($stage) - 0.03}]
    }

    # Gate bars joined across the gap, beside the drain line rather than
    # under it to keep the two apart.
    rect metal1 [expr {$x - 0.625}] [expr {$ntop($stage) + 0.16}] [expr {$x + 0.625}] [expr {$ntop($stage) + 0.39}]
    rect metal1 [expr {$x - 0.625}] [expr {$pbottom($stage) - 0.435}] [expr {$x + 0.625}] [expr {$pbottom($stage) - 0.205}]
    rect metal1 [expr {$x - 0.625}] [expr {$ntop($stage) + 0.16}] [expr {$x - 0.325}] [expr {$pbottom($stage) - 0.205}]

    # drains joined on metal2
    via1 $x [expr {$nbottom($stage) + 0.25}]
    via1 $x [expr {$ptop($stage) - 0.25}]
    rect metal2 [expr {$x - 0.2}] [expr {$nbottom($stage) + 0.09}] [expr {$x + 0.2}] [expr {$ptop($stage) - 0.09}]
}

# Stage inputs: each gate runs sideways to a via in the gap beside it, where
# the previous stage's drain line arrives on metal2.
foreach {stage toward} {inv1 -3 inv2 -3 inv3 -3 inv4 3} {
    set x $column($stage)
    set y $gate_y($stage)
    set tap [expr {$x + $toward}]
    rect metal1 [expr {min($x - 0.475, $tap) - 0.15}] [expr {$y - 0.15}] [expr {max($x - 0.475, $tap) + 0.15}] [expr {$y + 0.15}]
    via1 $tap $y
}
foreach {stage next} {inv1 inv2 inv2 inv3} {
    set x $column($stage)
    set y $gate_y($next)
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 3.2}] [expr {$y + 0.2}]
}
set y $gate_y(inv1)
rect metal2 $left [expr {$y - 0.2}] [expr {$column(inv1) - 2.8}] [expr {$y + 0.2}]

# strobe_bar over to the pass gate on metal3
set bar_end [expr {$column(pass) + 0.395}]
via2 $column(inv1) $bar_y
via2 $bar_end $bar_y
rect metal3 [expr {$column(inv1) - 0.185}] [expr {$bar_y - 0.185}] [expr {$bar_end + 0.185}] [expr {$bar_y + 0.185}]

# ------------------------------------------------------------------------------
# Pass gate
# ------------------------------------------------------------------------------

set x $column(pass)
set passn_middle [expr {$passn_y + $nshift}]
set passn_top    [expr {$passn_middle + $passn_w / 2.0}]
set passp_middle [expr {$passp_y + $pshift}]
set passp_bottom [expr {$passp_middle - $passp_w / 2.0}]

# pass_out on the left stripes, strobe_bar on the right
foreach side {-0.395 0.395} {
    set sx [expr {$x + $side}]
    via1 $sx $passn_middle
    via1 $sx $passp_middle
    rect metal2 [expr {$sx - 0.2}] [expr {$passn_middle - 0.16}] [expr {$sx + 0.2}] [expr {$passp_middle + 0.16}]
}
set y $gate_y(inv4)
rect metal2 [expr {$column(inv4) + 2.8}] [expr {$y - 0.2}] [expr {$x - 0.195}] [expr {$y + 0.2}]

# The NMOS gate turns right and up to vdd, the PMOS gate left and down to
# vss, so the two never cross on metal1.
set turn_n [expr {$passn_top + 1.5}]
set turn_p [expr {$passp_bottom - 1.6}]
rect metal1 [expr {$x - 0.15}] [expr {$passn_top + 0.16}] [expr {$x + 0.15}] [expr {$turn_n + 0.15}]
rect metal1 [expr {$x - 0.15}] [expr {$turn_n - 0.15}] [expr {$x + 2.35}] [expr {$turn_n + 0.15}]
rect metal1 [expr {$x + 2.05}] [expr {$turn_n - 0.15}] [expr {$x + 2.35}] $vdd_y
rect metal1 [expr {$x - 0.15}] [expr {$turn_p - 0.15}] [expr {$x + 0.15}] [expr {$passp_bottom - 0.205}]
rect metal1 [expr {$x - 1.95}] [expr {$turn_p - 0.15}] [expr {$x + 0.15}] [expr {$turn_p + 0.15}]
rect metal1 [expr {$x - 1.95}] $vss_y [expr {$x - 1.65}] [expr {$turn_p + 0.15}]

# ------------------------------------------------------------------------------
# Switch and dummy
# ------------------------------------------------------------------------------

# Both gate wires drop straight from their driver's NMOS drain to a via just
# above the device ring, so their lengths and widths are equal.
set gate_via_y [expr {$hold_y + $hold_ring + 0.36}]
foreach {stage span} {inv3 0.625 inv4 0.23} {
    set x $column($stage)
    rect metal2 [expr {$x - 0.2}] [expr {$gate_via_y - 0.16}] [expr {$x + 0.2}] [expr {$nbottom($stage) + 0.25}]
    via1 $x $gate_via_y
    rect metal1 [expr {$x - $span}] [expr {$hold_top + 0.16}] [expr {$x + $span}] [expr {$hold_top + 0.39}]
    rect metal1 [expr {$x - 0.15}] [expr {$hold_top + 0.16}] [expr {$x + 0.15}] [expr {$gate_via_y}]
}

# ring sides up to the vss rail
foreach {stage inner outer} {inv3 1.345 1.575 inv4 0.95 1.18} {
    set x $column($stage)
    foreach sign {-1 1} {
        set a [expr {$x + $sign * $inner}]
        set b [expr {$x + $sign * $outer}]
        rect metal1 [expr {min($a, $b)}] [expr {$hold_y + $hold_ring - 0.3}] [expr {max($a, $b)}] [expr {$vss_y}]
    }
}

# fe onto both outer stripes of the switch
set x $column(inv3)
set fe_y $hold_y
via1 [expr {$x - 0.79}] $fe_y
via1 [expr {$x + 0.79}] $fe_y
set fe_left [expr {$x - 5.0}]
rect metal2 $fe_left [expr {$fe_y - 0.2}] [expr {$x + 0.95}] [expr {$fe_y + 0.2}]

# held: switch middle stripe and both dummy stripes down to one bar
set held_top [expr {$held_y + 0.2}]
rect metal1 [expr {$x - 0.115}] [expr {$hold_bottom + 0.1}] [expr {$x + 0.115}] $held_top
foreach side {-0.395 0.395} {
    set sx [expr {$column(inv4) + $side}]
    rect metal1 [expr {$sx - 0.115}] [expr {$hold_bottom + 0.1}] [expr {$sx + 0.115}] $held_top
}
rect metal1 [expr {$x - 0.115}] [expr {$held_y - 0.2}] [expr {$column(inv4) + 0.51}] $held_top

# held stack to the top plate on metal4
via1 $held_x $held_y
via2 $held_x $held_y
via3 $held_x $held_y
rect metal3 [expr {$held_x - 0.25}] [expr {$held_y - 0.25}] [expr {$held_x + 0.25}] [expr {$held_y + 0.25}]
rect metal4 [expr {$held_x - 0.3}] [expr {$cap_y + 3.0}] [expr {$held_x + 0.3}] [expr {$held_y + 0.2}]

# bottom plate to vss through the dummy's right ring side
set plate_x [expr {$column(inv4) + 1.065}]
rect metal1 [expr {$plate_x - 0.115}] [expr {$held_y}] [expr {$plate_x + 0.115}] [expr {$hold_y - $hold_ring + 0.4}]
via1 $plate_x $held_y
via2 $plate_x $held_y
rect metal3 [expr {$plate_x - 0.2}] [expr {$cap_y + 3.0}] [expr {$plate_x + 0.2}] [expr {$held_y + 0.185}]

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

set index 1
foreach {name layer x1 y1 x2 y2} [list \
    fe     metal2 $fe_left [expr {$fe_y - 0.2}] [expr {$fe_left + 0.4}] [expr {$fe_y + 0.2}] \
    held   metal1 [expr {$held_x - 0.6}] [expr {$held_y - 0.2}] [expr {$held_x - 0.3}] [expr {$held_y + 0.2}] \
    strobe metal2 $left [expr {$gate_y(inv1) - 0.2}] [expr {$left + 0.4}] [expr {$gate_y(inv1) + 0.2}] \
    vdd    metal1 $left [expr {$vdd_y - 0.26}] [expr {$left + 0.5}] [expr {$vdd_y + 0.5}] \
    vss    metal1 $left [expr {$vss_y - 0.5}] [expr {$left + 0.5}] [expr {$vss_y + 0.26}]] {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select clear
gds write build/gds/geode_th.gds
quit -noprompt
