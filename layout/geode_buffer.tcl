# ==============================================================================
# geode_buffer.tcl -- layout of the level-shifting source-follower buffer
# ==============================================================================

drc off
load geode_buffer
select top cell

# ------------------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ------------------------------------------------------------------------------

proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc cut {via lower upper grow x0 y0 x1 y1} {
    rect $lower [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $upper [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $via $x0 $y0 $x1 $y1
}

proc mcon {x0 y0 x1 y1} {cut mcon li m1 0.06 $x0 $y0 $x1 $y1}
proc via1 {x0 y0 x1 y1} {cut via1 m1 m2 0.05 $x0 $y0 $x1 $y1}
proc via2 {x0 y0 x1 y1} {cut via2 m2 m3 0.05 $x0 $y0 $x1 $y1}
proc via3 {x0 y0 x1 y1} {cut via3 m3 m4 0.06 $x0 $y0 $x1 $y1}

proc pin {name index layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Devices from the kit generators, origin at the device centre
# ------------------------------------------------------------------------------

set devices [dict create]

proc place {name generator x y args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    select top cell
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# fets: w per finger, guard ring metal on the sides listed (n s e w)
proc fet {name kind x y w l nf sides} {
    global devices
    set gen [expr {$kind eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
    place $name $gen $x $y w $w l $l nf $nf
    set pitch [expr {$l + 0.29}]
    set gate [expr {$kind eq "p" ? 0.205 : 0.16}]
    set ring [expr {$kind eq "p" ? 1.01 : 0.965}]
    set gx [expr {$nf * $pitch / 2.0 + 0.67}]
    set gy [expr {$w / 2.0 + $ring}]
    dict set devices $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        gate $gate gx $gx gy $gy]

    # The generator's own ring vias collide at the corners, so the ring gets
    # its mcon and m1 here.
    foreach side $sides {
        switch $side {
            n {lassign [list -$gx $gy $gx $gy] x0 y0 x1 y1}
            s {lassign [list -$gx -$gy $gx -$gy] x0 y0 x1 y1}
            e {lassign [list $gx -$gy $gx $gy] x0 y0 x1 y1}
            w {lassign [list -$gx -$gy -$gx $gy] x0 y0 x1 y1}
        }
        set x0 [expr {$x + $x0}]
        set x1 [expr {$x + $x1}]
        set y0 [expr {$y + $y0}]
        set y1 [expr {$y + $y1}]
        if {$side in {n s}} {
            mcon [expr {$x0 + 0.4}] [expr {$y0 - 0.085}] [expr {$x1 - 0.4}] [expr {$y1 + 0.085}]
        } else {
            mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.4}] [expr {$x1 + 0.085}] [expr {$y1 - 0.4}]
        }
        rect m1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    }
}

proc dev {name key} {global devices; return [dict get $devices $name $key]}

proc column {name k} {
    return [expr {[dev $name x] + ($k - [dev $name nf] / 2.0) * [dev $name pitch]}]
}

# via1 on every column of one parity, joined by an m2 strap between y0 and y1
proc strap {name parity y0 y1 {left ""} {right ""}} {
    set yc [dev $name y]
    set first ""
    for {set k $parity} {$k <= [dev $name nf]} {incr k 2} {
        set xc [column $name $k]
        if {$first eq ""} {set first $xc}
        set last $xc
        via1 [expr {$xc - 0.13}] [expr {$yc + $y0}] [expr {$xc + 0.13}] [expr {$yc + $y1}]
    }
    if {$left eq ""} {set left [expr {$first - 0.2}]}
    if {$right eq ""} {set right [expr {$last + 0.2}]}
    rect m2 $left [expr {$yc + $y0 - 0.05}] $right [expr {$yc + $y1 + 0.05}]
}

# m1 over the gate contacts on the north (1) or south (-1) side
proc gatebar {name side} {
    set yc [dev $name y]
    set inner [expr {[dev $name w] / 2.0 + [dev $name gate]}]
    set x0 [expr {[column $name 0] + 0.165}]
    set x1 [expr {[column $name [dev $name nf]] - 0.165}]
    set y0 [expr {$yc + $side * $inner}]
    set y1 [expr {$yc + $side * ($inner + 0.23)}]
    rect m1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
    return [list $x0 $x1 [expr {max($y0, $y1)}] [expr {min($y0, $y1)}]]
}

# gate tied to the drain of a one-finger device, column 0
proc diode {name} {
    set yc [dev $name y]
    set top [expr {[dev $name w] / 2.0}]
    set xd [column $name 0]
    gatebar $name 1
    rect m1 [expr {$xd - 0.115}] [expr {$yc + $top - 0.3}] [expr {$xd + 0.115}] \
        [expr {$yc + $top + [dev $name gate] + 0.23}]
    rect m1 [expr {$xd - 0.115}] [expr {$yc + $top + [dev $name gate]}] \
        [expr {[column $name 1] - 0.165}] [expr {$yc + $top + [dev $name gate] + 0.23}]
}

# via1 on a vertical guard-ring side
proc ringvia {name side y0 y1} {
    set xr [expr {[dev $name x] + $side * [dev $name gx]}]
    via1 [expr {$xr - 0.13}] [expr {[dev $name y] + $y0}] [expr {$xr + 0.13}] [expr {[dev $name y] + $y1}]
}

# ------------------------------------------------------------------------------
# Followers, sink and current sources, w per finger
# ------------------------------------------------------------------------------

# PMOS follower in its own n-well, tied to pfollow through the guard ring.
# It grows to the west to keep its well 4.5 um clear of the deep n-well.
fet XMPF p -2.58 0 9 1 12 {n e w}
# cascode above it, then the 50-finger source
fet XMPCC p 0 17 12 1 6 {n e w}
fet XMPCS p 18 30.5 5 1 50 {s e w}

# NMOS follower over deep n-well, the p-well tied to fe through the guard ring
fet XMNF n 25 0 10 1 16 {s e w}
set dnw_x [expr {[dev XMNF gx] + 1.9}]
set dnw_y [expr {[dev XMNF gy] + 1.9}]
box values [grid [expr {25 - $dnw_x}]]um [grid -$dnw_y]um [grid [expr {25 + $dnw_x}]]um [grid $dnw_y]um
sky130::mvdeep_nwell_draw
set dnw_tap [grid [expr {25 + $dnw_x + 0.03}]]
mcon [expr {$dnw_tap - 0.085}] [expr {0.6 - $dnw_y}] [expr {$dnw_tap + 0.085}] [expr {$dnw_y - 0.6}]

# sink cascode and sink beside it
fet XMNK n 44.4 0 10 0.5 8 {s e w}
set sink_x [expr {44.4 + [dev XMNK gx] + 1.5 + 37 * 1.29 / 2.0 + 0.67}]
fet XMNS n $sink_x 0 10 1 37 {s e w}
set sink_left  [expr {$sink_x - [dev XMNS gx]}]
set sink_right [expr {$sink_x + [dev XMNS gx]}]

# ------------------------------------------------------------------------------
# pfollow: XMPF source and well, XMPCC drain, XMNF gate
# ------------------------------------------------------------------------------

# Straps and plates stay narrow and off the gates, since every um2 of m2
# over pcas, ndrain or pmid loads pfollow.
strap XMPF 1 2.9 4.2
strap XMPCC 1 -5.7 -4.4 "" 4.2
rect m2 2.5 2.85 4.2 12.65
via1 2.6 [expr {[dev XMPF gy] - 0.13}] 4.1 [expr {[dev XMPF gy] + 0.13}]
rect m2 2.5 6.9 20 7.9
lassign [gatebar XMNF 1] x0 x1 y1 y0
rect m1 $x0 $y0 $x1 6.2
rect m1 $x0 $y0 20 8.0
via1 15.5 6.95 19.6 7.85

# ------------------------------------------------------------------------------
# fe: XMNF source and p-well, XMNK drain
# ------------------------------------------------------------------------------

strap XMNF 1 -1.6 -0.3 13.7 [expr {[column XMNK 7] + 0.2}]
strap XMNK 1 -1.6 -0.3
ringvia XMNF -1 -1.5 -0.4
ringvia XMNF 1 -1.5 -0.4

# ------------------------------------------------------------------------------
# nmid: XMNK source, XMNS drain
# ------------------------------------------------------------------------------

strap XMNK 0 3.4 4.7 "" [expr {[column XMNS 37] + 0.2}]
strap XMNS 1 0.3 4.7 [expr {[column XMNK 8] - 0.2}]

# ------------------------------------------------------------------------------
# pmid: XMPCS drain, XMPCC source
# ------------------------------------------------------------------------------

strap XMPCC 0 0.3 5.7
strap XMPCS 1 -2.2 -0.25
rect m2 -4.07 17.25 4.07 30.3

# ------------------------------------------------------------------------------
# vdd: XMPCS source, wells, deep n-well ring, m3 rail
# ------------------------------------------------------------------------------

strap XMPCS 0 0.25 2.2 [expr {[dev XMPCS x] - [dev XMPCS gx] - 0.2}] [expr {[dev XMPCS x] + [dev XMPCS gx] + 0.2}]
ringvia XMPCS -1 0.35 2.1
ringvia XMPCS 1 0.35 2.1
via2 -13 31.0 49 32.45
rect m3 -15 29.6 51 37

# deep n-well ring up to the vdd plate over XMPCS
via1 [expr {$dnw_tap - 0.13}] 5.0 [expr {$dnw_tap + 0.13}] 7.0
rect m2 [expr {$dnw_tap - 0.45}] 4.95 [expr {$dnw_tap + 0.45}] 24.45
via2 [expr {$dnw_tap - 0.3}] 23.6 [expr {$dnw_tap + 0.3}] 24.4
rect m3 [expr {$dnw_tap - 0.6}] 23.5 [expr {$dnw_tap + 0.6}] 30

# XMPCC well joined to XMPCS well in m1
rect m1 4.0 [expr {[dev XMPCC y] + [dev XMPCC gy]}] 4.4 [expr {[dev XMPCS y] - [dev XMPCS gy]}]

rect m3 -17 33.8 106.5 37

# ------------------------------------------------------------------------------
# ndrain: XMNF drain, drop resistor and its capacitor to vdd
# ------------------------------------------------------------------------------

# kept off pfollow's bus and gate plate, which it would load
strap XMNF 0 0.3 1.6
via2 16 0.45 34 1.45
rect m3 16 0.25 51.6 1.65
rect m3 49.9 0.3 51.6 16

place XCDROP sky130_fd_pr__cap_mim_m3_1 65 20.5 w 22 l 22
via3 49.9 11.0 51.4 15.5
rect m4 49.8 10.4 56 15.6
rect m3 53.07 31 76.93 34

place XRDROP sky130_fd_pr__res_high_po_2p85 82 24 w 2.85 l 25.6 guard 0
via2 50.2 9.6 51.3 10.4
rect m2 50.1 9.35 83.2 10.65
via1 81 9.4 83 10.6
via1 80.9 37.1 83.1 38.6
via2 80.9 37.1 83.1 38.6
rect m3 80.5 33.8 83.5 39

# ------------------------------------------------------------------------------
# vss: XMPF drain, XMNS source, rings, m2 rail, m3 spine on the left
# ------------------------------------------------------------------------------

strap XMPF 0 -4.2 -0.3 -14
rect m2 -14 -12 -12 -0.25

strap XMNS 0 -4.7 -0.3 [expr {$sink_left - 0.2}] [expr {$sink_right + 0.2}]
ringvia XMNS -1 -4.6 -0.4
ringvia XMNS 1 -4.6 -0.4
foreach xs [list [expr {44.4 - 1}] [expr {$sink_left + 1}] [expr {$sink_right - 3}]] {
    rect m1 $xs -12 [expr {$xs + 2}] -5.8
    via1 [expr {$xs + 0.2}] -11.8 [expr {$xs + 1.8}] -10.2
}

rect m2 -22 -12 189.5 -10
rect m3 -22 -12 -19 150
via2 -21.8 -11.8 -19.2 -10.2

# ------------------------------------------------------------------------------
# probe: XMPF gate out of the bottom edge
# ------------------------------------------------------------------------------

lassign [gatebar XMPF -1] x0 x1 y1 y0
rect m1 $x0 -6.5 $x1 $y1
rect m1 -1 -14 1 -6.5

# ------------------------------------------------------------------------------
# pcas: XMPCC gate to the m2 line on the left
# ------------------------------------------------------------------------------

lassign [gatebar XMPCC -1] x0 x1 y1 y0
rect m1 $x0 8.9 1.8 $y1
rect m1 -16.6 8.9 $x0 9.5
via1 -17 8.9 -16 9.5
rect m2 -17.05 8.85 -15.95 114.45

# ------------------------------------------------------------------------------
# ncas: XMNK gate up to m4, which runs to the top-left capacitor
# ------------------------------------------------------------------------------

lassign [gatebar XMNK 1] x0 x1 y1 y0
rect m1 $x0 $y0 $x1 8.0
via1 43.9 6.5 44.9 7.9
via2 43.9 6.5 44.9 7.9
via3 43.9 6.5 44.9 7.9
rect m4 43.8 6.4 44.8 61.5
rect m4 40.5 60.5 44.8 61.5

# ------------------------------------------------------------------------------
# Bias row: mirrors and cascode-gate diodes
# ------------------------------------------------------------------------------

fet XMND n -12 44 10 1 1 {s}
fet XMNP n -6 44 10 1 1 {s}
fet XMNB n -1 39.5 1 0.8 1 {s}
fet XMPD p 5 44 5 1 1 {s}
fet XMPM p 11 44 5 1 1 {s}
fet XMPN p 17 44 5 1 1 {s}
fet XMPB p 23 44 1 1.5 1 {s}

# tracks in m3, stubs in m2
set track(nref)     {52.0 52.8}
set track(pcas_ref) {53.6 54.4}
set track(ib_buf)   {55.2 56.0}
set track(pgate)    {56.8 57.6}
set track(ngate)    {58.4 59.2}
set track(ncas_ref) {60.0 60.8}

proc track {net x0 x1} {
    global track
    lassign $track($net) y0 y1
    rect m3 $x0 $y0 $x1 $y1
}

# m2 stub from (x, y) to a track, via2 on the track
proc stub {net x y} {
    global track
    lassign $track($net) y0 y1
    rect m2 [expr {$x - 0.2}] [expr {min($y, $y0) - 0.05}] [expr {$x + 0.2}] [expr {max($y, $y1) + 0.05}]
    via2 [expr {$x - 0.15}] [expr {$y0 + 0.2}] [expr {$x + 0.15}] [expr {$y1 - 0.2}]
}

# drain of column 0 up to its track
proc drain_up {name net} {
    set xd [column $name 0]
    set top [expr {[dev $name y] + [dev $name w] / 2.0}]
    via1 [expr {$xd - 0.13}] [expr {$top - 0.7}] [expr {$xd + 0.13}] [expr {$top - 0.1}]
    stub $net $xd [expr {$top - 0.7}]
}

# gate plate above the ring, out to x1, via1 and a stub at its east end
proc gate_up {name net x1} {
    lassign [gatebar $name 1] x0 xb y1 y0
    set top [expr {[dev $name y] + [dev $name gy] + 1.2}]
    rect m1 $x0 $y0 $xb $top
    rect m1 $x0 [expr {$top - 0.9}] $x1 $top
    via1 [expr {$x1 - 0.5}] [expr {$top - 0.8}] [expr {$x1 - 0.1}] [expr {$top - 0.1}]
    stub $net [expr {$x1 - 0.3}] [expr {$top - 0.8}]
}

# diode plate up to its track
proc diode_up {name net} {
    diode $name
    set x0 [expr {[column $name 0] - 0.115}]
    set x1 [expr {[column $name 1] - 0.165}]
    set y0 [expr {[dev $name y] + [dev $name w] / 2.0 + [dev $name gate]}]
    set top [expr {[dev $name y] + [dev $name gy] + 1.2}]
    rect m1 $x0 $y0 $x1 $top
    via1 [expr {$x0 + 0.1}] [expr {$top - 0.8}] [expr {$x1 - 0.1}] [expr {$top - 0.1}]
    stub $net [expr {($x0 + $x1) / 2.0}] [expr {$top - 0.8}]
}

diode_up XMND nref
drain_up XMNP pcas_ref
gate_up XMNP ngate -4.2
diode_up XMNB ncas_ref
diode_up XMPD ib_buf
drain_up XMPM nref
gate_up XMPM pgate 13.2
drain_up XMPN ncas_ref
gate_up XMPN pgate 19.2
diode_up XMPB pcas_ref

# PMOS sources and rings down to the vdd rail
foreach name {XMPD XMPM XMPN XMPB} {
    set xs [column $name 1]
    set bottom [expr {[dev $name y] - [dev $name w] / 2.0}]
    set ring [expr {[dev $name y] - [dev $name gy]}]
    via1 [expr {$xs - 0.13}] [expr {$bottom + 0.1}] [expr {$xs + 0.13}] [expr {$bottom + 0.5}]
    rect m2 [expr {$xs - 0.2}] 35.8 [expr {$xs + 0.2}] [expr {$bottom + 0.55}]
    via1 [expr {$xs - 0.13}] [expr {$ring - 0.13}] [expr {$xs + 0.13}] [expr {$ring + 0.13}]
    via2 [expr {$xs - 0.15}] 36.0 [expr {$xs + 0.15}] 36.8
}

# NMOS sources and rings to the vss spine in m1
foreach name {XMND XMNP XMNB} {
    set xs [column $name 1]
    set bottom [expr {[dev $name y] - [dev $name w] / 2.0}]
    set ring [expr {[dev $name y] - [dev $name gy]}]
    via1 [expr {$xs - 0.13}] [expr {$bottom + 0.05}] [expr {$xs + 0.13}] [expr {$bottom + 0.45}]
    via1 [expr {$xs - 0.13}] [expr {$ring - 0.13}] [expr {$xs + 0.13}] [expr {$ring + 0.13}]
    rect m2 [expr {$xs - 0.2}] [expr {$ring - 0.18}] [expr {$xs + 0.2}] [expr {$bottom + 0.5}]
}
set ring [expr {44 - [dev XMND gy]}]
rect m1 -21.6 [expr {$ring - 0.145}] [expr {-1 + [dev XMNB gx]}] [expr {$ring + 0.145}]
rect m1 -21.6 [expr {$ring - 0.6}] -19.4 [expr {$ring + 0.6}]
via1 -21.5 [expr {$ring - 0.5}] -19.5 [expr {$ring + 0.5}]
via2 -21.5 [expr {$ring - 0.5}] -19.5 [expr {$ring + 0.5}]

# ------------------------------------------------------------------------------
# Gate-line filter resistors
# ------------------------------------------------------------------------------

set res_y 85
foreach {name x} {XRP 29 XRN 32 XRC 35 XRNC 38} {
    place $name sky130_fd_pr__res_high_po_0p35 $x $res_y w 0.35 l 50 guard 0
    set res($name) $x
}

proc res_end {name side} {
    global res res_y
    set x $res($name)
    set yc [expr {$res_y + $side * 26.0}]
    rect m1 [expr {$x - 0.2}] [expr {$yc - 0.8}] [expr {$x + 0.2}] [expr {$yc + 0.8}]
    via1 [expr {$x - 0.15}] [expr {$yc - 0.7}] [expr {$x + 0.15}] [expr {$yc + 0.7}]
    return [list $x [expr {$yc - 0.7}] [expr {$yc + 0.7}]]
}

foreach {name net} {XRN nref XRC pcas_ref XRP ib_buf XRNC ncas_ref} {
    lassign [res_end $name -1] x y0 y1
    stub $net $x [expr {$net eq "ncas_ref" ? $y0 : $y1}]
}

track nref     [expr {[column XMND 0] - 0.4}] 32.4
track pcas_ref [expr {[column XMNP 0] - 0.4}] 35.4
track ib_buf   -14 29.4
track pgate    12.5 101.55
track ngate    -4.9 98.55
track ncas_ref [expr {[column XMNB 0] - 0.4}] 38.4

# filtered tracks above the resistors
set upper(pcas)  {113.6 114.4}
set upper(ngate) {115.2 116.0}
set upper(pgate) {116.8 117.6}
foreach {name net x1} {XRC pcas 44.0 XRN ngate 98.55 XRP pgate 101.55} {
    lassign [res_end $name 1] x y0 y1
    lassign $upper($net) t0 t1
    rect m2 [expr {$x - 0.2}] [expr {$y0 - 0.05}] [expr {$x + 0.2}] [expr {$t1 + 0.05}]
    via2 [expr {$x - 0.15}] [expr {$t0 + 0.2}] [expr {$x + 0.15}] [expr {$t1 - 0.2}]
    set left [expr {$net eq "pcas" ? -17.05 : $x - 0.2}]
    rect m3 $left $t0 $x1 $t1
}
via2 -16.8 113.8 -16.2 114.2

# XRNC top into the ncas m4 line
lassign [res_end XRNC 1] x y0 y1
via2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
via3 [expr {$x - 0.2}] [expr {$y0 + 0.1}] [expr {$x + 0.2}] [expr {$y1 - 0.1}]
rect m4 [expr {$x - 0.3}] [expr {$y0 + 0.1}] 41.5 [expr {$y1 - 0.1}]

# ------------------------------------------------------------------------------
# Lines down to the devices
# ------------------------------------------------------------------------------

# pgate into XMPCS
lassign [gatebar XMPCS 1] x0 x1 y1 y0
rect m1 $x0 $y0 $x1 35.3
via1 47.7 34.5 48.3 35.1
rect m2 47.6 34.45 48.4 [expr {[lindex $track(pgate) 1] + 0.05}]
via2 47.7 [expr {[lindex $track(pgate) 0] + 0.2}] 48.3 [expr {[lindex $track(pgate) 1] - 0.2}]

# pgate line on the east side
rect m2 100.5 [lindex $track(pgate) 0] 101.5 [lindex $upper(pgate) 1]
via2 100.65 [expr {[lindex $track(pgate) 0] + 0.2}] 101.35 [expr {[lindex $track(pgate) 1] - 0.2}]
via2 100.65 [expr {[lindex $upper(pgate) 0] + 0.2}] 101.35 [expr {[lindex $upper(pgate) 1] - 0.2}]

# ngate line from XMNS gate
lassign [gatebar XMNS 1] x0 x1 y1 y0
rect m1 $x0 $y0 $x1 8.0
rect m1 $x0 6.3 98.6 8.0
via1 97.6 6.5 98.4 7.8
rect m2 97.5 6.4 98.5 [lindex $upper(ngate) 1]
via2 97.65 [expr {[lindex $track(ngate) 0] + 0.2}] 98.35 [expr {[lindex $track(ngate) 1] - 0.2}]
via2 97.65 [expr {[lindex $upper(ngate) 0] + 0.2}] 98.35 [expr {[lindex $upper(ngate) 1] - 0.2}]

# ------------------------------------------------------------------------------
# MIM filter capacitors, arrays of the kit cell
# ------------------------------------------------------------------------------

# unit pitch of the kit cell's arrays, contact column included
proc pitch_x {unit} {return [expr {$unit + 3.06}]}
proc pitch_y {unit} {return [expr {$unit + 1.6}]}

# top plates of each column joined by an m4 bar above the array
proc topbar {xc yc unit nx ny x_end} {
    set pitch_x [pitch_x $unit]
    set top [expr {$yc + $ny * [pitch_y $unit] / 2.0}]
    set stubs {}
    for {set i 0} {$i < $nx} {incr i} {
        set xs [expr {$xc + ($i - ($nx - 1) / 2.0) * $pitch_x - 0.73}]
        rect m4 [expr {$xs - 0.26}] [expr {$top - 0.2}] [expr {$xs + 0.26}] [expr {$top + 1.2}]
        lappend stubs $xs
    }
    rect m4 [expr {min($x_end, [lindex $stubs 0] - 0.26)}] [expr {$top + 0.4}] \
        [expr {max($x_end, [lindex $stubs end] + 0.26)}] [expr {$top + 1.2}]
    return [expr {$top + 0.8}]
}

# bottom plates of an array merged in m3
proc bottomfill {xc yc unit nx ny} {
    set hx [expr {($nx * [pitch_x $unit] - 1.2) / 2.0}]
    set hy [expr {($ny * [pitch_y $unit] - 1.2) / 2.0}]
    rect m3 [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
    return [list [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]]
}

# XCC, pcas to vdd
place XCC sky130_fd_pr__cap_mim_m3_1 70 88 w 22.5 l 22.5 nx 2 ny 2
bottomfill 70 88 22.5 2 2
set yb [topbar 70 88 22.5 2 2 43.0]
via3 43.1 [expr {$yb - 0.35}] 43.9 [expr {$yb + 0.35}]
rect m3 43.0 [expr {$yb - 0.4}] 44.0 [lindex $upper(pcas) 1]
rect m2 69.5 35.8 71.5 63.4
via2 69.6 36.0 71.4 36.8
via2 69.6 62.6 71.4 63.2
rect m3 69.4 62.4 71.6 65

# XCP, pgate to vdd
place XCP sky130_fd_pr__cap_mim_m3_1 129 90 w 22.5 l 22.5 nx 2 ny 2
lassign [bottomfill 129 90 22.5 2 2] bx0 by0 bx1 by1
set yb [topbar 129 90 22.5 2 2 100.5]
via3 100.6 [expr {$yb - 0.35}] 101.4 [expr {$yb + 0.35}]
via2 100.65 [expr {$yb - 0.3}] 101.35 [expr {$yb + 0.3}]
rect m2 100.5 [lindex $upper(pgate) 0] 101.5 [expr {$yb + 0.4}]
rect m3 104.5 33.8 106.5 [expr {$by0 + 1}]

# XCN, ngate to vss
set unit 23.335
set xcn_x [expr {150 + 1.5 * [pitch_x $unit]}]
place XCN sky130_fd_pr__cap_mim_m3_1 $xcn_x 25 w $unit l $unit nx 6 ny 3
lassign [bottomfill $xcn_x 25 $unit 6 3] bx0 by0 bx1 by1
rect m3 $bx0 -13.5 $bx1 $by0
rect m2 $bx0 -13.5 $bx1 -10
via2 [expr {$bx0 + 0.5}] -13.3 [expr {$bx1 - 0.5}] -12.3
set yb [topbar $xcn_x 25 $unit 6 3 97.5]
via3 97.6 [expr {$yb - 0.35}] 98.4 [expr {$yb + 0.35}]
via2 97.65 [expr {$yb - 0.3}] 98.35 [expr {$yb + 0.3}]

# XCNC, ncas to vss, top left
place XCNC sky130_fd_pr__cap_mim_m3_1 8 144 w 22.5 l 22.5 nx 2 ny 2
lassign [bottomfill 8 144 22.5 2 2] bx0 by0 bx1 by1
rect m3 -22 [expr {$by0 + 2}] $bx0 [expr {$by0 + 10}]
set yb [topbar 8 144 22.5 2 2 41.5]
rect m4 40.5 60.5 41.5 [expr {$yb + 0.4}]

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

pin probe  1 m1 -1 -14 1 -13
pin fe     2 m2 38 -1.6 40 -0.3
pin ib_buf 3 m3 -14 [lindex $track(ib_buf) 0] -13 [lindex $track(ib_buf) 1]
pin vdd    4 m3 -16 34 -14 36.8
pin vss    5 m2 -20 -12 -18 -10

# ------------------------------------------------------------------------------
# Stream out
# ------------------------------------------------------------------------------

select top cell
gds write build/gds/geode_buffer.gds
quit -noprompt
