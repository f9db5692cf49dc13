# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vpp_pump.tcl
# run from the project root; writes build/layout only

# final driver sizes (total width, fingers, length)
set driver_pmos_w 240
set driver_pmos_nf 24
set driver_pmos_l 0.15
set driver_nmos_w 120
set driver_nmos_nf 12
set driver_nmos_l 0.15

# holding pair of each driver (total width, fingers)
set hold_pmos_w 8
set hold_pmos_nf 2
set hold_nmos_w 4
set hold_nmos_nf 1

# switch and selector sizes, equal to xschem/vpp_pump.sch
set switch_nmos {w 10 l 0.5 nf 10}
set switch_pmos {w 10 l 0.5 nf 20}
set selector {w 10 l 0.5 nf 2}
set deep_selector {w 10 l 0.5 nf 1}

# flying capacitor: 5 columns of 6 units, 30 x 28 um each
set cap_units {w 30 l 28 nx 5 ny 6}

set out build/layout
file mkdir $out/cells
set scratch [file normalize $out/cells]
path search [concat [path search] $scratch]

load vpp_pump -silent
units internal
snap internal
box values 0 0 0 0

proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [i $xa] [i $ya] [i $xb] [i $yb]
    paint $layer
}

# the same shape and its mirror image about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# vias are painted last, so that no later metal is drawn over a cut
set vias {}
proc cut {layer x1 y1 x2 y2} {
    global vias
    lappend vias [list $layer $x1 $y1 $x2 $y2]
}

# via stack between metal levels lo and hi, centred on (x, y), both halves when mirrored
set via_size {1 0.3 2 0.4 3 0.4 4 1.3}
set via_layer {1 via1 2 via2 3 via3 4 via4}
set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
proc stack {x y lo hi {mirrored 0} {w 0} {h 0}} {
    global via_size via_layer metal
    set xs [list $x]
    if {$mirrored} { lappend xs [expr {-$x}] }
    foreach xc $xs {
        for {set m $lo} {$m <= $hi} {incr m} {
            set pad 0
            foreach k [list [expr {$m - 1}] $m] {
                if {$k >= $lo && $k < $hi} {
                    set s [dict get $via_size $k]
                    set margin [expr {$k == 4 ? 0.2 : 0.1}]
                    set pad [expr {max($pad, $s + 2 * $margin)}]
                }
            }
            set pw [expr {max($pad, $w)}]; set ph [expr {max($pad, $h)}]
            rect [dict get $metal $m] [expr {$xc - $pw / 2}] [expr {$y - $ph / 2}] [expr {$xc + $pw / 2}] [expr {$y + $ph / 2}]
        }
        for {set k $lo} {$k < $hi} {incr k} {
            set s [dict get $via_size $k]
            set margin [expr {$k == 4 ? 0.2 : 0.1}]
            set cw [expr {max($s, $w - 2 * $margin)}]; set ch [expr {max($s, $h - 2 * $margin)}]
            cut [dict get $via_layer $k] [expr {$xc - $cw / 2}] [expr {$y - $ch / 2}] [expr {$xc + $cw / 2}] [expr {$y + $ch / 2}]
        }
    }
}

# kit device: generate, save and read back its shapes (internal units, centred on the origin)
proc device {name args} {
    global scratch
    set cell [magic::gencell_makecell sky130::$name {*}$args]
    load $cell -silent
    save $scratch/$cell
    load vpp_pump -silent
    units internal
    set shapes [dict create]
    set layer ""
    set file [open $scratch/$cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list $a $b $c $d]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set shapes bbox [list $a $b $c $d]
        }
    }
    close $file
    return [list $cell $shapes]
}

proc layers {shapes names} {
    set all {}
    foreach n $names { if {[dict exists $shapes $n]} { lappend all {*}[dict get $shapes $n] } }
    return $all
}

# place a device with its origin at (x, y); mirrored on the right half
proc place {dev name x y {flip 0}} {
    set cell [lindex $dev 0]
    box values [i $x] [i $y] [i $x] [i $y]
    if {$flip} {
        getcell $cell h child 0 0 parent [i $x] [i $y]
    } else {
        getcell $cell child 0 0 parent [i $x] [i $y]
    }
    identify $name
}

# wiring of one MOS placed at (x0, y0) on the left half; the right half is its mirror.
# Contact columns alternate between an upper and a lower metal 2 strap; gates are
# joined on metal 1 and brought out left of the guard ring, the body right of it.
proc mos {dev x0 y0 {even_up 1}} {
    set s [lindex $dev 1]
    set um 0.005
    set columns {}
    foreach r [layers $s {ndiffc pdiffc mvndiffc mvpdiffc}] {
        lappend columns [expr {($x0 + ([lindex $r 0] + [lindex $r 2]) * $um / 2)}]
        set ctop [expr {[lindex $r 3] * $um}]
    }
    set columns [lsort -real $columns]
    set bbox [dict get $s bbox]
    set left [expr {$x0 + [lindex $bbox 0] * $um}]
    set right [expr {$x0 + [lindex $bbox 2] * $um}]
    set bottom [expr {$y0 + [lindex $bbox 1] * $um}]
    set top [expr {$y0 + [lindex $bbox 3] * $um}]

    # straps; on short fingers they move inward so that every via 1 keeps 0.26 um. A smaller
    # via 1 still connects in Magic's extraction of the .mag, but the GDS gets no cut.
    set inner [expr {min(0.8, $ctop - 1.2)}]
    set upper [list [expr {$y0 + $inner}] [expr {$y0 + $ctop - 0.7}]]
    set lower [list [expr {$y0 - $ctop + 0.7}] [expr {$y0 - $inner}]]
    set first [lindex $columns 0]; set last [lindex $columns end]
    foreach band [list $upper $lower] {
        pair metal2 [expr {$first - 0.3}] [lindex $band 0] [expr {$last + 0.3}] [lindex $band 1]
    }
    set k 0
    foreach cx $columns {
        set band [expr {($k % 2 == 0) == $even_up ? $upper : $lower}]
        set ya [lindex $band 0]; set yb [lindex $band 1]
        pair metal1 [expr {$cx - 0.13}] [expr {$ya + 0.05}] [expr {$cx + 0.13}] [expr {$yb - 0.05}]
        cut via1 [expr {$cx - 0.13}] [expr {$ya + 0.1}] [expr {$cx + 0.13}] [expr {$yb - 0.1}]
        cut via1 [expr {-$cx + 0.13}] [expr {$ya + 0.1}] [expr {-$cx - 0.13}] [expr {$yb - 0.1}]
        incr k
    }

    # gate bars over the poly contacts, joined left of the ring
    set gx [expr {$left - 0.9}]
    set ys {}
    foreach side {1 -1} {
        set pads {}
        foreach r [layers $s polycont] {
            if {[lindex $r 1] * $side > 0} { lappend pads $r }
        }
        if {[llength $pads] == 0} { continue }
        set xa 1e9; set xb -1e9
        foreach r $pads {
            set xa [expr {min($xa, [lindex $r 0])}]; set xb [expr {max($xb, [lindex $r 2])}]
            set ya [lindex $r 1]; set yb [lindex $r 3]
        }
        set ya [expr {$y0 + $ya * $um - 0.03}]; set yb [expr {$y0 + $yb * $um + 0.03}]
        pair metal1 [expr {$gx - 0.3}] $ya [expr {$x0 + $xb * $um + 0.06}] $yb
        lappend ys [expr {($ya + $yb) / 2}]
    }
    set gy [lindex $ys 0]
    if {[llength $ys] > 1} {
        pair metal1 [expr {$gx - 0.3}] [lindex $ys 1] [expr {$gx + 0.3}] [lindex $ys 0]
    }
    stack $gx $gy 1 2 1

    # body from the top side of the guard ring, brought out right of it
    set ring {}
    foreach r [layers $s {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}] {
        if {$ring == "" || [lindex $r 1] > [lindex $ring 1]} { set ring $r }
    }
    set by [expr {$y0 + ([lindex $ring 1] + [lindex $ring 3]) * $um / 2}]
    set bx [expr {$right + 0.9}]
    pair metal1 [expr {$x0 + [lindex $ring 0] * $um}] [expr {$by - 0.16}] [expr {$bx + 0.3}] [expr {$by + 0.16}]
    stack $bx $by 1 2 1

    return [dict create columns $columns upper $upper lower $lower \
        left $left right $right bottom $bottom top $top gate [list $gx $gy] body [list $bx $by]]
}

# metal 3 riser from a strap (via 2) or a metal 2 pad up to a metal 4 track (via 3)
proc riser {x y0 y1 {w 0.8} {mirrored 1}} {
    rect metal3 [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
    if {$mirrored} { rect metal3 [expr {-$x + $w / 2}] $y0 [expr {-$x - $w / 2}] $y1 }
    stack $x $y0 2 3 $mirrored $w
    stack $x $y1 3 4 $mirrored $w
}

# centre x of evenly spaced risers over a device, alternating between the two straps
proc taps {m count} {
    set columns [dict get $m columns]
    set xa [lindex $columns 0]; set xb [lindex $columns end]
    if {$count <= 2} {
        return [list [expr {$xa - 0.2}] [expr {$xb + 0.2}]]
    }
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {$xa + 0.3 + ($xb - $xa - 0.6) * $k / ($count - 1)}]
    }
    return $list
}

# half width of a device's own bounding box, um
proc half {dev} {
    return [expr {[lindex [dict get [lindex $dev 1] bbox] 2] * 0.005}]
}

# tap ring centred on the rectangle (xa, ya, xb, yb): diffusion, local interconnect and
# metal 1 run through the corners, the contacts stop 0.3 um short of them as in the kit's
# own guard rings, so that no two contact arrays meet at a corner
proc ring {diff contact xa ya xb yb} {
    foreach layer [list $diff li metal1] w {0.145 0.085 0.115} {
        rect $layer [expr {$xa - $w}] [expr {$ya - $w}] [expr {$xb + $w}] [expr {$ya + $w}]
        rect $layer [expr {$xa - $w}] [expr {$yb - $w}] [expr {$xb + $w}] [expr {$yb + $w}]
        rect $layer [expr {$xa - $w}] [expr {$ya - $w}] [expr {$xa + $w}] [expr {$yb + $w}]
        rect $layer [expr {$xb - $w}] [expr {$ya - $w}] [expr {$xb + $w}] [expr {$yb + $w}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$ya + 0.085}]
        rect $layer [expr {$xa + 0.3}] [expr {$yb - 0.085}] [expr {$xb - 0.3}] [expr {$yb + 0.085}]
        rect $layer [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xa + 0.085}] [expr {$yb - 0.3}]
        rect $layer [expr {$xb - 0.085}] [expr {$ya + 0.3}] [expr {$xb + 0.085}] [expr {$yb - 0.3}]
    }
}

# devices
set dpn [expr {$driver_pmos_w / $driver_pmos_nf}]
set dnn [expr {$driver_nmos_w / $driver_nmos_nf}]
set dev_dp [device sky130_fd_pr__pfet_01v8 w $dpn l $driver_pmos_l nf $driver_pmos_nf guard 1 viagt 100]
set dev_dn [device sky130_fd_pr__nfet_01v8 w $dnn l $driver_nmos_l nf $driver_nmos_nf guard 1 viagt 100]
set dev_hp [device sky130_fd_pr__pfet_01v8 w [expr {$hold_pmos_w / $hold_pmos_nf}] l 0.15 nf $hold_pmos_nf guard 1 viagt 100]
set dev_hn [device sky130_fd_pr__nfet_01v8 w [expr {$hold_nmos_w / $hold_nmos_nf}] l 0.15 nf $hold_nmos_nf guard 1 viagt 100]
set dev_sn [device sky130_fd_pr__nfet_g5v0d10v5 {*}$switch_nmos guard 1 viagt 100]
set dev_sp [device sky130_fd_pr__pfet_g5v0d10v5 {*}$switch_pmos guard 1 viagt 100]
set dev_wn [device sky130_fd_pr__nfet_g5v0d10v5 {*}$selector guard 1 viagt 100]
set dev_wp [device sky130_fd_pr__pfet_g5v0d10v5 {*}$selector guard 1 viagt 100]
set dev_dw [device sky130_fd_pr__pfet_g5v0d10v5 {*}$deep_selector guard 1 viagt 100]
set dev_cap [device sky130_fd_pr__cap_mim_m3_1 {*}$cap_units]

# floorplan, um: flying capacitors of stage 2 outside those of stage 1
set cap_half_w [expr {[lindex [dict get [lindex $dev_cap 1] bbox] 2] * 0.005}]
set cap_half_h [expr {[lindex [dict get [lindex $dev_cap 1] bbox] 3] * 0.005}]
set cap_gap 20.0
set cap_y [expr {62.0 + $cap_half_h}]
set cap_x(1) [expr {-($cap_gap / 2 + $cap_half_w)}]
set cap_x(2) [expr {$cap_x(1) - 2 * $cap_half_w - $cap_gap}]

# the array's bottom plates reach past its bounding box; the rails beside it keep the
# MIM spacings (capm.2b, capm.11) from this outer metal 3 edge
set cap_reach 0
foreach r [dict get [lindex $dev_cap 1] metal3] {
    set cap_reach [expr {max($cap_reach, abs([lindex $r 0]) * 0.005, abs([lindex $r 2]) * 0.005)}]
}
set edge [expr {-$cap_x(2) + $cap_reach + 10.0}]

# rails and clock tracks of the driver row
set vss_rail {0 6}
set vdd_rail {25 31}
set phase_track(phi1p) -5
set phase_track(phi2p) -11
set phase_track(phi1n) -17
set phase_track(phi2n) -23
rect metal2 -$edge [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
foreach net {phi1p phi2p phi1n phi2n} {
    set y $phase_track($net)
    rect metal2 -$edge [expr {$y - 1}] $edge [expr {$y + 1}]
}

# grounded shields between the phase tracks, tied to the vss rail past the track ends. Without
# them each track couples about 18 fF to its neighbours, and an edge of one phase kicked a held
# split gate 10 mV past its rail at ff.
set shield_x [expr {$edge + 2.0}]
rect metal2 -$shield_x [lindex $vss_rail 0] $shield_x [lindex $vss_rail 1]
foreach y {-8 -14 -20} {
    rect metal2 -$shield_x [expr {$y - 0.5}] $shield_x [expr {$y + 0.5}]
}
pair metal2 [expr {$edge + 1.0}] -20.5 $shield_x [lindex $vss_rail 1]

# final drivers, each under its own capacitor: phi1 drives d1a and d2b, phi2 drives d1b and d2a
set driver_n_y 16.0
set driver_p_y 41.0
set bottom_plate [expr {$cap_y - $cap_half_h}]
set cap_shapes [lindex $dev_cap 1]
set cap_m3_bottom [expr {$cap_y + [lindex [lsort -integer -index 1 [dict get $cap_shapes metal3]] 0 1] * 0.005}]
foreach stage {1 2} {
    set x $cap_x($stage)
    set left_phase [expr {$stage == 1 ? "phi1" : "phi2"}]
    set right_phase [expr {$stage == 1 ? "phi2" : "phi1"}]
    place $dev_dn xMdn${stage}a $x $driver_n_y
    place $dev_dn xMdn${stage}b [expr {-$x}] $driver_n_y 1
    place $dev_dp xMdp${stage}a $x $driver_p_y
    place $dev_dp xMdp${stage}b [expr {-$x}] $driver_p_y 1
    set mn [mos $dev_dn $x $driver_n_y 0]
    set mp [mos $dev_dp $x $driver_p_y 0]

    # sources and bodies to the rails
    set cn [dict get $mn columns]; set cp [dict get $mp columns]
    pair metal2 [expr {[lindex $cn 0] - 0.3}] [lindex $vss_rail 1] [expr {[lindex $cn end] + 0.3}] [lindex [dict get $mn lower] 0]
    pair metal2 [expr {[lindex $cp 0] - 0.3}] [lindex $vdd_rail 1] [expr {[lindex $cp end] + 0.3}] [lindex [dict get $mp lower] 0]
    set b [dict get $mn body]
    pair metal2 [expr {[lindex $b 0] - 0.25}] [lindex $vss_rail 1] [expr {[lindex $b 0] + 0.25}] [lindex $b 1]
    set b [dict get $mp body]
    pair metal2 [expr {[lindex $b 0] - 0.25}] [lindex $vdd_rail 1] [expr {[lindex $b 0] + 0.25}] [lindex $b 1]

    # output: both drains on one wide riser into the bottom plate
    set dw 5.0
    pair metal3 [expr {$x - $dw / 2}] [lindex [dict get $mn upper] 0] [expr {$x + $dw / 2}] [expr {$bottom_plate + 0.1}]
    foreach half [list $mn $mp] {
        set band [dict get $half upper]
        stack $x [expr {([lindex $band 0] + [lindex $band 1]) / 2}] 2 3 1 $dw [expr {[lindex $band 1] - [lindex $band 0]}]
    }

    # gates down to the clock tracks
    foreach half [list $mn $mp] polarity {n p} {
        set g [dict get $half gate]
        set ty $phase_track(${left_phase}${polarity})
        set tyb $phase_track(${right_phase}${polarity})
        rect metal3 [expr {[lindex $g 0] - 0.4}] $ty [expr {[lindex $g 0] + 0.4}] [lindex $g 1]
        rect metal3 [expr {-[lindex $g 0] - 0.4}] $tyb [expr {-[lindex $g 0] + 0.4}] [lindex $g 1]
        stack [lindex $g 0] [lindex $g 1] 2 3 1 0.8
        stack [lindex $g 0] $ty 2 3 0 0.8
        stack [expr {-[lindex $g 0]}] $tyb 2 3 0 0.8
    }

    # holding pair right of the driver, the pmos gated by the nmos phase and the nmos by the
    # pmos phase; each drain has its own riser into the bottom-plate bar
    set hold_x(p) [expr {$x + 14.0}]
    set hold_x(n) [expr {$x + 20.0}]
    foreach kind {p n} dev [list $dev_hp $dev_hn] y [list $driver_p_y $driver_n_y] \
            rail [list $vdd_rail $vss_rail] gate_phase {n p} {
        set hx $hold_x($kind)
        place $dev xMh${kind}${stage}a $hx $y
        place $dev xMh${kind}${stage}b [expr {-$hx}] $y 1
        set m [mos $dev $hx $y 0]
        set c [dict get $m columns]
        pair metal2 [expr {[lindex $c 0] - 0.3}] [lindex $rail 1] [expr {[lindex $c end] + 0.3}] [lindex [dict get $m lower] 0]
        set b [dict get $m body]
        pair metal2 [expr {[lindex $b 0] - 0.25}] [lindex $rail 1] [expr {[lindex $b 0] + 0.25}] [lindex $b 1]

        set band [dict get $m upper]
        set drain_x [lindex $c 1]
        stack $drain_x [expr {([lindex $band 0] + [lindex $band 1]) / 2}] 2 3 1 1.0 [expr {[lindex $band 1] - [lindex $band 0]}]
        pair metal3 [expr {$drain_x - 0.5}] [lindex $band 0] [expr {$drain_x + 0.5}] [expr {$cap_m3_bottom - 2.0}]

        set g [dict get $m gate]
        set ty $phase_track(${left_phase}${gate_phase})
        set tyb $phase_track(${right_phase}${gate_phase})
        rect metal3 [expr {[lindex $g 0] - 0.4}] $ty [expr {[lindex $g 0] + 0.4}] [lindex $g 1]
        rect metal3 [expr {-[lindex $g 0] - 0.4}] $tyb [expr {-[lindex $g 0] + 0.4}] [lindex $g 1]
        stack [lindex $g 0] [lindex $g 1] 2 3 1 0.8
        stack [lindex $g 0] $ty 2 3 0 0.8
        stack [expr {-[lindex $g 0]}] $tyb 2 3 0 0.8
    }
}

# flying capacitors: bottom plates joined on metal 3 under the array, top plates on metal 4 over it.
# The generator brings both plates of each column out on metal 4; the bottom-plate straps sit on via 3.
set plate_top [expr {$cap_y + $cap_half_h}]
set top_stubs {}
foreach r [dict get $cap_shapes metal4] {
    if {[lindex $r 3] * 0.005 < $cap_half_h - 0.01 || [lindex $r 2] - [lindex $r 0] > 400} { continue }
    set bottom_plate_strap 0
    foreach v [dict get $cap_shapes via3] {
        if {[lindex $v 0] >= [lindex $r 0] && [lindex $v 2] <= [lindex $r 2]} { set bottom_plate_strap 1 }
    }
    if {!$bottom_plate_strap} { lappend top_stubs $r }
}
foreach stage {1 2} {
    set x $cap_x($stage)
    place $dev_cap xCf${stage}a $x $cap_y
    place $dev_cap xCf${stage}b [expr {-$x}] $cap_y 1
    pair metal3 [expr {$x - $cap_half_w}] [expr {$cap_m3_bottom - 4.0}] [expr {$x + $cap_half_w}] [expr {$cap_m3_bottom + 0.1}]
    foreach r $top_stubs {
        pair metal4 [expr {$x + [lindex $r 0] * 0.005}] [expr {$plate_top - 0.1}] [expr {$x + [lindex $r 2] * 0.005}] [expr {$plate_top + 1.2}]
    }
    pair metal4 [expr {$x - $cap_half_w}] [expr {$plate_top + 1.0}] [expr {$x + $cap_half_w}] [expr {$plate_top + 4.0}]
    set top_bar($stage) [expr {$plate_top + 2.5}]
}

# switch stages: one deep n-well holding a p-well each side of a central n-well strip,
# and each pmos switch with its selectors in an n-well of its own outside the deep n-well
set track_pitch 3.0
set track_w 1.5
set stage_y(1) [expr {$plate_top + 30.0}]
set stage_y(2) [expr {$stage_y(1) + 62.0}]
set stage_in(1) vdd;   set stage_out(1) vmid
set stage_in(2) vmid;  set stage_out(2) vpp

# tracks of a stage, bottom to top; node_a is the node of the half it lies in, node_b the other
set tracks {wells nwells in out node_a node_b}
proc tk {stage name} {
    global tracks stage_y track_pitch
    return [expr {$stage_y($stage) + 15.0 + [lsearch $tracks $name] * $track_pitch}]
}
proc track {stage name xa xb {mirrored 1}} {
    global track_w
    set y [tk $stage $name]
    if {$mirrored} {
        pair metal4 $xa [expr {$y - $track_w / 2}] $xb [expr {$y + $track_w / 2}]
    } else {
        rect metal4 $xa [expr {$y - $track_w / 2}] $xb [expr {$y + $track_w / 2}]
    }
}

# row positions, left half, outward from the centre strip; 4 um between guard rings
# leaves room for one device's gate riser and its neighbour's body riser
set strip 6.5
set gap 4.0
set x [expr {-$strip - 3.5 - 1.0}]
foreach name {wn1 wn2 sn} dev [list $dev_wn $dev_wn $dev_sn] {
    set pos($name) [expr {$x - [half $dev]}]
    set x [expr {$x - 2 * [half $dev] - $gap}]
}
set pw_out [expr {$pos(sn) - [half $dev_sn] - 1.3}]
set dnw_x [expr {-$pw_out + 3.0 + 1.5}]
set nw_in [expr {$dnw_x + 4.5 + 1.0}]
set x [expr {-$nw_in - 2.5}]
foreach name {wp1 wp2 sp} dev [list $dev_wp $dev_wp $dev_sp] {
    set pos($name) [expr {$x - [half $dev]}]
    set x [expr {$x - 2 * [half $dev] - $gap}]
}
set nw_out [expr {-$pos(sp) + [half $dev_sp] + 2.5}]
set pos(dw) -3.2
set reach [expr {$nw_out + 6.0}]
set vss_x [expr {$edge - 7.0}]

# drawn wells of one stage, for the parasitic devices of xschem/vpp_pump_wells.sch
set pw_w [expr {$dnw_x - 1.5 - $strip}]
set nw_w [expr {$nw_out - $nw_in}]
puts [format "wells: deep n-well %.1f x 22.0 um (%.0f um2, perimeter %.0f um), p-well %.1f x 19.0 um (%.0f um2, %.0f um), n-well %.1f x 19.0 um (%.0f um2, %.0f um)" \
    [expr {2 * $dnw_x}] [expr {44.0 * $dnw_x}] [expr {4 * $dnw_x + 44.0}] \
    $pw_w [expr {19.0 * $pw_w}] [expr {2 * $pw_w + 38.0}] \
    $nw_w [expr {19.0 * $nw_w}] [expr {2 * $nw_w + 38.0}]]

foreach stage {1 2} {
    set y $stage_y($stage)

    # wells: pwell first, then the n-well ring and strip over its edges
    set dnw_y 11.0
    rect pwell [expr {-$dnw_x + 1.5}] [expr {$y - $dnw_y + 1.5}] [expr {$dnw_x - 1.5}] [expr {$y + $dnw_y - 1.5}]
    rect dnwell -$dnw_x [expr {$y - $dnw_y}] $dnw_x [expr {$y + $dnw_y}]
    set xo [expr {$dnw_x + 1.5}]; set xi [expr {$dnw_x - 1.5}]
    set yo [expr {$dnw_y + 1.5}]; set yi [expr {$dnw_y - 1.5}]
    rect nwell -$xo [expr {$y - $yo}] $xo [expr {$y - $yi}]
    rect nwell -$xo [expr {$y + $yi}] $xo [expr {$y + $yo}]
    pair nwell -$xo [expr {$y - $yo}] -$xi [expr {$y + $yo}]
    rect nwell -$strip [expr {$y - $yi}] $strip [expr {$y + $yi}]
    pair nwell -$nw_out [expr {$y - 9.5}] -$nw_in [expr {$y + 9.5}]

    # n-taps along the deep n-well's ring, tied to its track at the centre
    ring mvnsubdiff mvnsubdiffcont -$dnw_x [expr {$y - $dnw_y}] $dnw_x [expr {$y + $dnw_y}]
    stack 0 [expr {$y + $dnw_y}] 1 3 0 0.6
    rect metal3 -0.3 [expr {$y + $dnw_y}] 0.3 [tk $stage wells]
    stack 0 [tk $stage wells] 3 4 0 0.6

    # substrate guard ring around the stage, tied to vss
    set guard_x [expr {$nw_out + 3.0}]
    set guard_y [expr {$y - 16.0}]
    ring psubdiff psubdiffcont -$guard_x $guard_y $guard_x [expr {$y + 16.0}]
    stack -60.0 $guard_y 1 4 1 0.6
    pair metal4 -$vss_x [expr {$guard_y - 0.75}] -59.4 [expr {$guard_y + 0.75}]
    stack -$vss_x $guard_y 3 4 1 3.0

    set mos_of(wn1) [mos $dev_wn $pos(wn1) $y]
    set mos_of(wn2) [mos $dev_wn $pos(wn2) $y]
    set mos_of(sn) [mos $dev_sn $pos(sn) $y]
    set mos_of(wp1) [mos $dev_wp $pos(wp1) $y]
    set mos_of(wp2) [mos $dev_wp $pos(wp2) $y]
    set mos_of(sp) [mos $dev_sp $pos(sp) $y]
    set mos_of(dw) [mos $dev_dw $pos(dw) $y]
    foreach name {wn1 wn2 sn wp1 wp2 sp} inst {Mnw%s1 Mnw%s2 Mn%s Mpw%s1 Mpw%s2 Mp%s} \
            dev [list $dev_wn $dev_wn $dev_sn $dev_wp $dev_wp $dev_sp] {
        place $dev x[format $inst ${stage}a] $pos($name) $y
        place $dev x[format $inst ${stage}b] [expr {-$pos($name)}] $y 1
    }
    place $dev_dw xMdw${stage}1 $pos(dw) $y
    place $dev_dw xMdw${stage}2 [expr {-$pos(dw)}] $y 1

    # terminals to tracks: a is the upper strap (even columns), b the lower, g the gate, w the body
    set hookups {
        sn  {a node_a b in g node_b w wells} 5
        wn1 {a wells b node_a g in w wells} 2
        wn2 {a wells b in g node_a w wells} 2
        sp  {a out b node_a g node_b w nwells} 9
        wp1 {a nwells b node_a g out w nwells} 2
        wp2 {a nwells b out g node_a w nwells} 2
        dw  {a wells b in g out w wells} 2
        dw2 {a wells b out g in w wells} 2
    }
    foreach {name map count} $hookups {
        # the two deep n-well selectors differ, so they are drawn one at a time
        set side [expr {$name == "dw" ? -1 : ($name == "dw2" ? 1 : 0)}]
        set d $mos_of([expr {$name == "dw2" ? "dw" : $name}])
        set mirrored [expr {$side == 0}]
        set flip [expr {$side == 1 ? -1 : 1}]
        set rw [expr {$count > 2 ? 1.0 : 0.6}]
        set k 0
        foreach xr [taps $d $count] {
            set strap [expr {$k % 2 == 0 ? "a" : "b"}]
            set band [dict get $d [expr {$strap == "a" ? "upper" : "lower"}]]
            riser [expr {$flip * $xr}] [expr {([lindex $band 0] + [lindex $band 1]) / 2}] [tk $stage [dict get $map $strap]] $rw $mirrored
            incr k
        }
        foreach pin {g w} key {gate body} {
            set p [dict get $d $key]
            riser [expr {$flip * [lindex $p 0]}] [lindex $p 1] [tk $stage [dict get $map $pin]] 0.6 $mirrored
        }
    }

    # tracks; the deep n-well shares the wells track between the two p-wells
    track $stage wells [expr {-$dnw_x + 2.0}] -8.0
    track $stage wells -$strip $strip 0
    track $stage nwells -$nw_out -$nw_in
    track $stage in -$reach $reach 0
    track $stage out -$reach $reach 0
    track $stage node_a [expr {$cap_x($stage) - 2.0}] -4.0
    track $stage node_b [expr {-$nw_out + 1.0}] -8.0

    # the nodes cross at the centre, the left one over the top on metal 5
    set t_a [tk $stage node_a]
    set t_b [tk $stage node_b]
    stack -5.0 $t_a 4 5
    stack 9.0 $t_b 4 5
    rect metal5 -5.85 [expr {$t_a - 0.85}] 9.85 [expr {$t_a + 0.85}]
    rect metal5 8.15 [expr {$t_a - 0.85}] 9.85 [expr {$t_b + 0.85}]
    rect metal4 -0.75 [expr {$t_a - $track_w / 2}] 4.0 [expr {$t_a + $track_w / 2}]
    rect metal4 -0.75 $t_a 0.75 $t_b
    rect metal4 -8.0 [expr {$t_b - $track_w / 2}] 0.75 [expr {$t_b + $track_w / 2}]

    # flying node feeders from the top plates, metal 5
    set fx $cap_x($stage)
    pair metal5 [expr {$fx - 1.5}] $top_bar($stage) [expr {$fx + 1.5}] $t_a
    stack $fx $top_bar($stage) 4 5 1 3.0
    stack $fx $t_a 4 5 1 3.0
}

# vss and vdd up both sides of the array, vmid from stage 1 to stage 2, vpp to the top
pair metal3 [expr {-$vss_x - 1.5}] [lindex $vss_rail 0] [expr {-$vss_x + 1.5}] [expr {$stage_y(2) - 16.0}]
stack -$vss_x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}] 2 3 1 3.0 5.0
set side_x [expr {$edge - 3.0}]
pair metal3 [expr {-$side_x - 1.5}] [lindex $vdd_rail 0] [expr {-$side_x + 1.5}] [tk 1 in]
stack -$side_x [expr {[lindex $vdd_rail 0] + 3.0}] 2 3 1 3.0 5.0
stack -$side_x [tk 1 in] 3 4 1 3.0
rect metal4 -$side_x [expr {[tk 1 in] - $track_w / 2}] $side_x [expr {[tk 1 in] + $track_w / 2}]
set link_x [expr {$reach - 2.0}]
pair metal3 [expr {-$link_x - 1.0}] [tk 1 out] [expr {-$link_x + 1.0}] [tk 2 in]
stack -$link_x [tk 1 out] 3 4 1 2.0
stack -$link_x [tk 2 in] 3 4 1 2.0
set vpp_y [expr {[tk 2 node_b] + 8.0}]
pair metal3 [expr {-$link_x - 1.0}] [tk 2 out] [expr {-$link_x + 1.0}] $vpp_y
stack -$link_x [tk 2 out] 3 4 1 2.0
stack -$link_x $vpp_y 3 5 1 2.0
rect metal5 -$edge [expr {$vpp_y - 3.0}] $edge [expr {$vpp_y + 5.0}]

# port labels in the schematic's order, and the driver outputs by name for the benches
set ports {vdd vss phi1p phi1n phi2p phi2n vpp s1a s1b s2a s2b vmid nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2}
proc tag {name layer x y} {
    global ports
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
    set index [lsearch $ports $name]
    if {$index >= 0} {
        select area label
        port make [expr {$index + 1}]
        select clear
    }
}
tag vss metal2 [expr {-$edge + 2.0}] [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}]
tag vdd metal2 [expr {-$edge + 2.0}] [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2}]
foreach net {phi1p phi1n phi2p phi2n} { tag $net metal2 [expr {-$edge + 2.0}] $phase_track($net) }
tag vpp metal5 0 $vpp_y
tag vmid metal4 [expr {-$reach + 1.0}] [tk 1 out]
foreach stage {1 2} {
    tag d${stage}a metal3 $cap_x($stage) [expr {$cap_m3_bottom - 6.0}]
    tag d${stage}b metal3 [expr {-$cap_x($stage)}] [expr {$cap_m3_bottom - 6.0}]
    tag s${stage}a metal4 -30.0 [tk $stage node_a]
    tag s${stage}b metal4 30.0 [tk $stage node_a]
    tag nw${stage}a metal4 [expr {-($nw_in + $nw_out) / 2}] [tk $stage nwells]
    tag nw${stage}b metal4 [expr {($nw_in + $nw_out) / 2}] [tk $stage nwells]
    tag pw${stage}a metal4 -20.0 [tk $stage wells]
    tag pw${stage}b metal4 20.0 [tk $stage wells]
    tag dnw${stage} metal4 0 [tk $stage wells]
}

# flush vias
foreach v $vias { rect {*}$v }

select top cell
puts "vpp_pump bbox [box values]"
gds write [file normalize $out/vpp_pump.gds]

# flat extraction, capacitance only, for layout/merge_fingers.py; extracted cell by cell,
# the switches in the deep n-wells come out as no device at all
cd $out
save vpp_pump
flatten vpp_pump_flat
load vpp_pump_flat
extract no resistance
extract all
ext2spice hierarchy off
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o vpp_pump.flat.spice
quit -noprompt
