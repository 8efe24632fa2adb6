set out_dir build/layout
file mkdir $out_dir
drc off
snap internal
load easvdr_core -silent

# HELPERS

# Magic's internal grid is 5 nm
proc to_grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc area {layer x0 y0 x1 y1} {
    box values [to_grid $x0] [to_grid $y0] [to_grid $x1] [to_grid $y1]
    paint $layer
}

proc square {x y size} {
    set half [expr {$size / 2.0}]
    box values [to_grid [expr {$x - $half}]] [to_grid [expr {$y - $half}]] [to_grid [expr {$x + $half}]] [to_grid [expr {$y + $half}]]
}

proc via1 {x y} {square $x $y 0.26; sky130::via1_draw}
proc via2 {x y} {square $x $y 0.28; sky130::via2_draw}
proc via3 {x y} {square $x $y 0.32; sky130::via3_draw}

# bounding box of some layers in a generated cell, in internal units
proc measure {cell layers {window {}}} {
    load $cell -silent
    if {$window eq {}} {
        box values -1000000 -1000000 1000000 1000000
    } else {
        box values {*}$window
    }
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load easvdr_core -silent
    return $bbox
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# TRACK LOOKUP

proc track_y {channel net} {
    global track_at
    if {![info exists track_at($channel/$net)]} {
        error "no track for $net in channel $channel"
    }
    return $track_at($channel/$net)
}

# m2 riser from a via1 at (x, y) up or down to the net's track
proc riser {channel net x y} {
    set end [track_y $channel $net]
    via1 $x $y
    if {$end > $y} {
        area metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] $end
    } else {
        area metal2 [expr {$x - 0.13}] $end [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    via2 $x $end
}

# TRANSISTORS

array set mos_cells {}

# gate contacts on the channel side of the device
proc mos_cell {model w l nf direction} {
    global mos_cells
    set key "$model $w $l $nf $direction"
    if {![info exists mos_cells($key)]} {
        set up [expr {$direction eq "up"}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc $up botc [expr {!$up}] full_metal 1]
        set diff [measure $cell mvndiff,mvpdiff]
        if {$up} {
            set window [list -1000000 [expr {[lindex $diff 3] + 2}] 1000000 1000000]
        } else {
            set window [list -1000000 -1000000 1000000 [expr {[lindex $diff 1] - 2}]]
        }
        set pads [measure $cell metal1 $window]
        set mos_cells($key) [list $cell $diff $pads]
    }
    return $mos_cells($key)
}

proc transistor {row name model x w l nf drain gate source} {
    global row_diff row_channel row_direction gate_extra
    set direction $row_direction($row)
    set channel $row_channel($row)
    lassign [mos_cell $model $w $l $nf $direction] cell diff pads
    set yb $row_diff($row)
    lassign $diff dx0 dy0 dx1 dy1
    place $cell [expr {[to_grid $x] - $dx0}] [expr {[to_grid $yb] - $dy0}]

    # source and drain stripes alternate from the left
    set width [expr {($dx1 - $dx0) / 200.0}]
    set pitch [expr {($width - 0.29) / $nf}]
    if {$direction eq "up"} {
        set yvia [expr {$yb + ($dy1 - $dy0) / 200.0 - 0.13}]
    } else {
        set yvia [expr {$yb + 0.13}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + 0.145 + $k * $pitch}]
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        riser $channel $net $xs $yvia
    }

    # gate pads joined on m1 out to a column right of the device
    set xg [expr {$x + $width + 0.645}]
    set gy0 [expr {$yb + ([lindex $pads 1] - $dy0) / 200.0}]
    set gy1 [expr {$yb + ([lindex $pads 3] - $dy0) / 200.0}]
    set gx0 [expr {$x + ([lindex $pads 0] - $dx0) / 200.0}]
    set ygate [expr {($gy0 + $gy1) / 2.0}]
    if {[dict exists $gate_extra $row]} {
        if {$direction eq "up"} {
            set gy1 [expr {$gy1 + [dict get $gate_extra $row]}]
        } else {
            set gy0 [expr {$gy0 - [dict get $gate_extra $row]}]
        }
    }
    area metal1 $gx0 $gy0 [expr {$xg + 0.18}] $gy1
    riser $channel $gate $xg $ygate
}

# TAPS AND RINGS

proc tap_strip {kind x0 x1 y} {
    if {$kind eq "n"} {
        set contact mvpsc
        set diff mvpsd
    } else {
        set contact mvnsc
        set diff mvnsd
    }
    area $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    area li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    area $diff [expr {$x0 - 0.12}] [expr {$y - 0.205}] [expr {$x1 + 0.12}] [expr {$y + 0.205}]
    area mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    area metal1 [expr {$x0 - 0.06}] [expr {$y - 0.115}] [expr {$x1 + 0.06}] [expr {$y + 0.115}]
}

proc tap_column {kind x y0 y1} {
    if {$kind eq "n"} {
        set contact mvpsc
        set diff mvpsd
    } else {
        set contact mvnsc
        set diff mvnsd
    }
    area $contact [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    area li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
    area $diff [expr {$x - 0.205}] [expr {$y0 - 0.12}] [expr {$x + 0.205}] [expr {$y1 + 0.12}]
    area mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    area metal1 [expr {$x - 0.115}] [expr {$y0 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.06}]
}

proc ring {kind x0 y0 x1 y1} {
    tap_strip $kind $x0 $x1 $y0
    tap_strip $kind $x0 $x1 $y1
    tap_column $kind $x0 $y0 $y1
    tap_column $kind $x1 $y0 $y1
}

# RESISTORS

array set res_cells {}

proc res_cell {model l} {
    global res_cells
    set key "$model $l"
    if {![info exists res_cells($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model l $l guard 0]
        set bbox [measure $cell metal1,xpolycontact,ppolyres,xpolyres]
        set res_cells($key) [list $cell $bbox]
    }
    return $res_cells($key)
}

# a resistor on its side in a transistor row, its ends at x and x + length
proc flat_resistor {row name model x l first last} {
    global row_diff row_channel
    lassign [res_cell $model $l] cell bbox
    lassign $bbox bx0 by0 bx1 by1
    set y [expr {$row_diff($row) + 0.5}]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [expr {[to_grid $x] - $by0}] [to_grid $y]
    set length [expr {($by1 - $by0) / 200.0}]
    riser $row_channel($row) $first [expr {$x + 1.08}] $y
    riser $row_channel($row) $last [expr {$x + $length - 1.08}] $y
}

# one resistor as series segments, joined alternately at the top and bottom
proc resistor {name model x yb runs first last} {
    set lengths {}
    foreach run $runs {
        lassign $run count length
        lappend lengths {*}[lrepeat $count $length]
    }
    set n [llength $lengths]
    set ends {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [res_cell $model [lindex $lengths $k]] cell bbox
        lassign $bbox bx0 by0 bx1 by1
        set xs [expr {$x + 2.0 * $k}]
        place $cell [expr {[to_grid $xs] - ($bx0 + $bx1) / 2}] [expr {[to_grid $yb] - $by0}]
        set height [expr {($by1 - $by0) / 200.0}]
        lappend ends [list $xs [expr {$yb + 1.08}] [expr {$yb + $height - 1.08}]]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lindex $ends $k] xa bottom_a top_a
        lassign [lindex $ends [expr {$k + 1}]] xb bottom_b top_b
        if {$k % 2 == 0} {
            area metal1 [expr {$xa - 0.125}] [expr {$top_a - 0.15}] [expr {$xb + 0.125}] [expr {$top_a + 0.15}]
        } else {
            area metal1 [expr {$xa - 0.125}] [expr {$bottom_a - 0.15}] [expr {$xb + 0.125}] [expr {$bottom_a + 0.15}]
        }
    }
    lassign [lindex $ends 0] xa bottom_a top_a
    area metal1 [expr {$xa - 0.125}] [expr {$bottom_a - 0.15}] [expr {$xa + 1.18}] [expr {$bottom_a + 0.15}]
    riser resistors $first [expr {$xa + 1.0}] $bottom_a
    lassign [lindex $ends end] xb bottom_b top_b
    if {($n - 1) % 2 == 0} {
        riser resistors $last $xb $top_b
    } else {
        area metal1 [expr {$xb - 0.125}] [expr {$bottom_b - 0.15}] [expr {$xb + 1.18}] [expr {$bottom_b + 0.15}]
        riser resistors $last [expr {$xb + 1.0}] $bottom_b
    }
}

# CAPACITORS

proc capacitor {name x y w l top bottom top_x bottom_x} {
    global cap_channel
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [measure $cell metal3] mx0 my0 mx1 my1
    place $cell [expr {[to_grid $x] - $mx0}] [expr {[to_grid $y] - $my0}]
    set top_y [track_y $cap_channel $top]
    set bottom_y [track_y $cap_channel $bottom]
    area metal4 [expr {$top_x - 0.3}] [expr {$top_y - 0.2}] [expr {$top_x + 0.3}] [expr {$y + 1.0}]
    via3 $top_x $top_y
    area metal4 [expr {$bottom_x - 0.2}] [expr {$bottom_y - 0.2}] [expr {$bottom_x + 0.2}] [expr {$y + 1.0}]
    via3 $bottom_x $bottom_y
}

# TABLES, written by layout/plan.py from spice/
# PLACEMENT AND TRACKS
# Each transistor stands in a row with its fingers vertical. Every source and
# drain stripe and every gate has its own metal2 riser to a metal3 track in a
# channel. An NMOS row faces up into the channel above it and the PMOS row of
# the same block faces down into the same channel, each gate's PMOS over its
# NMOS. Nets that meet in more than one channel are joined by a vertical
# metal4 trunk. The comparators' resistors lie on their side in the NMOS
# rows, the clamp's long resistors stand in a row of their own, and the MIM
# capacitors sit on top, reaching down into the last channel on metal4.
# Units are um.

# ROWS: name kind body channel direction tap_y diff_y top end_x
set rows {
    {power_n n pgnd power_n up 7 8 19.7 64.03}
    {power_p p vout power_p down 48.8 37.8 49.8 88.79}
    {driver_n_n n vss driver_n_n up 59.1 60.1 70.6 175.57}
    {driver_n_p p vdrv driver_n_p down 107.3 96.3 108.3 178.73}
    {driver_p_n n vss driver_p_n up 110.3 111.3 121.8 179.89}
    {driver_p_p p vdrv driver_p_p down 156.1 145.1 157.1 175.94}
    {resistors r  resistors up 159.1 159.6 213.76 206}
    {clamp_n n vss clamp_n up 218.16 219.16 229.66 140.46}
    {clamp_p p vdda clamp_p down 248.76 237.76 249.76 72.7}
    {off_n_n n vss off_n_n up 251.76 252.76 263.26 125.98}
    {off_n_p p vdda off_n_p down 285.16 280.16 286.16 110.58}
    {off_p_n n vss off_p_n up 288.16 289.16 299.66 193.98}
    {off_p_p p vdda off_p_p down 324.76 315.76 325.76 217.62}
    {sense_p p sw_sense sense_p up 329.76 330.76 339.26 14.74}
    {on_p_n_a n vss on_p_n_a up 344.46 345.46 346.96 126.48}
    {on_p_p_a p vdda on_p_p_a down 367.26 358.26 368.26 148.56}
    {on_p_n_b n vss on_p_n_b up 370.26 371.26 381.76 149.52}
    {on_p_p_b p vdda on_p_p_b down 412.06 401.06 413.06 146.02}
    {on_n_n_a n vss on_n_n_a up 415.06 416.06 426.56 129.25}
    {on_n_p_a p vdda on_n_p_a down 446.86 437.86 447.86 130.04}
    {on_n_n_b n vss on_n_n_b up 449.86 450.86 461.36 159.03}
    {on_n_p_b p vdda on_n_p_b down 494.06 483.06 495.06 124.66}
    {capacitors c  capacitors up 497.06 498.06 497.06 8}
}

# TRANSISTORS: row name model x w l nf drain gate source
set transistors {
    {power_n xpower.xmn nfet_g5v0d10v5 8 10 0.5 30 sw gn pgnd}
    {power_n xstartup.xmnd nfet_g5v0d10v5 33.49 10 0.5 4 pgnd pgnd sw}
    {power_n xstartup.xmpd nfet_05v0_nvt 38.44 10 0.9 20 sw sw vout}

    {power_p xpower.xmp pfet_g5v0d10v5 8 10 0.5 100 sw gp vout}

    {driver_n_n xdriver_n.xcontrol.xready_b.xn nfet_g5v0d10v5 8 2 0.5 1 xdriver_n.xcontrol.ready_b ready vss}
    {driver_n_n xdriver_n.xcontrol.xset_b.xna nfet_g5v0d10v5 10.58 2 0.5 1 xdriver_n.xcontrol.set_b on_p vss}
    {driver_n_n xdriver_n.xcontrol.xset_b.xnb nfet_g5v0d10v5 13.16 2 0.5 1 xdriver_n.xcontrol.set_b xdriver_n.xcontrol.ready_b vss}
    {driver_n_n xdriver_n.xcontrol.xset.xn nfet_g5v0d10v5 15.74 2 0.5 1 xdriver_n.xcontrol.set xdriver_n.xcontrol.set_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xcd.xna nfet_g5v0d10v5 18.32 2 0.5 1 xdriver_n.xcontrol.xstop_all.cd_b xdriver_n.xcontrol.ready_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xcd.xnb nfet_g5v0d10v5 20.9 2 0.5 1 xdriver_n.xcontrol.xstop_all.cd_b on_p vss}
    {driver_n_n xdriver_n.xcontrol.xenable.xna nfet_g5v0d10v5 23.48 2 0.5 1 xdriver_n.xcontrol.enable xdriver_n.xcontrol.armed_b vss}
    {driver_n_n xdriver_n.xcontrol.xenable.xnb nfet_g5v0d10v5 26.06 2 0.5 1 xdriver_n.xcontrol.enable xdriver_n.xcontrol.ready_b vss}
    {driver_n_n xdriver_n.xcontrol.xenable.xnc nfet_g5v0d10v5 28.64 2 0.5 1 xdriver_n.xcontrol.enable on_p vss}
    {driver_n_n xdriver_n.xcontrol.xarmed_b.xna nfet_g5v0d10v5 33.59 2 0.5 1 xdriver_n.xcontrol.armed_b xdriver_n.xcontrol.set vss}
    {driver_n_n xdriver_n.xcontrol.xarmed_b.xnb nfet_g5v0d10v5 36.17 2 0.5 1 xdriver_n.xcontrol.armed_b armed_n vss}
    {driver_n_n xdriver_n.xcontrol.xarmed.xna nfet_g5v0d10v5 38.75 2 0.5 1 armed_n on_n vss}
    {driver_n_n xdriver_n.xcontrol.xarmed.xnb nfet_g5v0d10v5 41.33 2 0.5 1 armed_n xdriver_n.xcontrol.armed_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xy.xna nfet_g5v0d10v5 43.91 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.xstop_all.xy.mid}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xy.xnb nfet_g5v0d10v5 46.49 4 0.5 1 xdriver_n.xcontrol.xstop_all.xy.mid xdriver_n.xcontrol.xstop_all.cd_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all_b.xn nfet_g5v0d10v5 49.07 2 0.5 1 xdriver_n.xcontrol.stop_all_b xdriver_n.xcontrol.stop_all vss}
    {driver_n_n xdriver_n.xcontrol.xhold_reset.xna nfet_g5v0d10v5 51.65 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.hold xdriver_n.xcontrol.xhold_reset.mid}
    {driver_n_n xdriver_n.xcontrol.xhold_reset.xnb nfet_g5v0d10v5 54.23 4 0.5 1 xdriver_n.xcontrol.xhold_reset.mid xdriver_n.xcontrol.stop_all_b vss}
    {driver_n_n xdriver_n.xcontrol.xhold.xna nfet_g5v0d10v5 56.81 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.go_b xdriver_n.xcontrol.xhold.mid}
    {driver_n_n xdriver_n.xcontrol.xhold.xnb nfet_g5v0d10v5 59.39 4 0.5 1 xdriver_n.xcontrol.xhold.mid xdriver_n.xcontrol.hold_reset vss}
    {driver_n_n xdriver_n.xcontrol.xgo_b.xna nfet_g5v0d10v5 61.97 4 0.5 1 xdriver_n.xcontrol.go_b request_n xdriver_n.xcontrol.xgo_b.mid}
    {driver_n_n xdriver_n.xcontrol.xgo_b.xnb nfet_g5v0d10v5 64.55 4 0.5 1 xdriver_n.xcontrol.xgo_b.mid xdriver_n.xcontrol.enable vss}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_cond nfet_g5v0d10v5 67.13 10 0.5 1 xdriver_n.drive_b cond_n xdriver_n.xcontrol.xdrive.low}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_crossed nfet_g5v0d10v5 69.71 10 0.5 1 xdriver_n.drive_b xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xdrive.low}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_hold nfet_g5v0d10v5 72.29 10 0.5 1 xdriver_n.xcontrol.xdrive.low xdriver_n.xcontrol.hold vss}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_request nfet_g5v0d10v5 74.87 7.5 0.5 2 xdriver_n.xcontrol.xdrive.low request_n xdriver_n.xcontrol.xdrive.set}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_enable nfet_g5v0d10v5 78.24 7.5 0.5 2 xdriver_n.xcontrol.xdrive.set xdriver_n.xcontrol.enable vss}
    {driver_n_n xdriver_n.xcontrol.xhold_b.xn nfet_g5v0d10v5 83.98 2 0.5 1 xdriver_n.xcontrol.hold_b xdriver_n.xcontrol.hold vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed.xna nfet_g5v0d10v5 86.56 2 0.5 1 xdriver_n.xcontrol.crossed xdriver_n.xcontrol.hold_b vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed.xnb nfet_g5v0d10v5 89.14 2 0.5 1 xdriver_n.xcontrol.crossed xdriver_n.xcontrol.crossed_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xab.xna nfet_g5v0d10v5 91.72 2 0.5 1 xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.stop vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xab.xnb nfet_g5v0d10v5 94.3 2 0.5 1 xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.stop_late vss}
    {driver_n_n xdriver_n.xcontrol.xstop.xn nfet_g5v0d10v5 96.88 2 0.5 1 xdriver_n.xcontrol.stop xdriver_n.xcontrol.stop_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_b.xna nfet_g5v0d10v5 99.46 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.crossed xdriver_n.xcontrol.xstop_b.mid}
    {driver_n_n xdriver_n.xcontrol.xstop_b.xnb nfet_g5v0d10v5 102.04 4 0.5 1 xdriver_n.xcontrol.xstop_b.mid xdriver_n.xcontrol.cond_b vss}
    {driver_n_n xdriver_n.xcontrol.xcond_b.xn nfet_g5v0d10v5 104.62 2 0.5 1 xdriver_n.xcontrol.cond_b cond_n vss}
    {driver_n_n xdriver_n.xcontrol.xlate.xn nfet_g5v0d10v5 107.2 2 0.5 1 xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.late_b vss}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xna nfet_g5v0d10v5 109.78 6 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.timer xdriver_n.xcontrol.xlate_b.mid1}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xnb nfet_g5v0d10v5 112.36 6 0.5 1 xdriver_n.xcontrol.xlate_b.mid1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xlate_b.mid2}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xnc nfet_g5v0d10v5 114.94 6 0.5 1 xdriver_n.xcontrol.xlate_b.mid2 xdriver_n.xcontrol.cond_b vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed_b.xna nfet_g5v0d10v5 117.52 2 0.5 1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.settled vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed_b.xnb nfet_g5v0d10v5 120.1 2 0.5 1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.crossed vss}
    {driver_n_n xdriver_n.xcontrol.xsettled.xinv.xn nfet_g5v0d10v5 122.68 2 0.5 1 xdriver_n.xcontrol.settled xdriver_n.xcontrol.xsettled.slow vss}
    {driver_n_n xdriver_n.xcontrol.xsettled.xn nfet_g5v0d10v5 125.26 0.42 0.8 1 xdriver_n.xcontrol.xsettled.slow cond_n vss}
    {driver_n_n xdriver_n.xcontrol.xsettled.xcap nfet_g5v0d10v5 128.14 4 4 1 vss xdriver_n.xcontrol.xsettled.slow vss}
    {driver_n_n xdriver_n.xcontrol.xoffset.xn nfet_g5v0d10v5 134.22 0.42 2.5 1 xdriver_n.xcontrol.xoffset.slow xdriver_n.xcontrol.crossed vss}
    {driver_n_n xdriver_n.xcontrol.xoffset.xcap nfet_g5v0d10v5 138.8 4 4 1 vss xdriver_n.xcontrol.xoffset.slow vss}
    {driver_n_n xdriver_n.xcontrol.xoffset.xinv.xn nfet_g5v0d10v5 144.88 2 0.5 1 offset_n xdriver_n.xcontrol.xoffset.slow vss}
    {driver_n_n xdriver_n.xcontrol.xtimer.xinv.xn nfet_g5v0d10v5 147.46 2 0.5 1 xdriver_n.xcontrol.timer xdriver_n.xcontrol.xtimer.slow vss}
    {driver_n_n xdriver_n.xcontrol.xtimer.xn nfet_g5v0d10v5 150.04 0.42 1.1 1 xdriver_n.xcontrol.xtimer.slow on_n vss}
    {driver_n_n xdriver_n.xcontrol.xtimer.xcap nfet_g5v0d10v5 153.22 4 4 1 vss xdriver_n.xcontrol.xtimer.slow vss}
    {driver_n_n xdriver_n.xstage1.xn nfet_g5v0d10v5 159.3 2 0.5 1 xdriver_n.stage1 xdriver_n.drive_b vss}
    {driver_n_n xdriver_n.xstate.xn nfet_g5v0d10v5 161.88 2 0.5 1 on_n xdriver_n.gn_b vss}
    {driver_n_n xdriver_n.xstate_b.xn nfet_g5v0d10v5 164.46 2 0.5 1 xdriver_n.gn_b gn vss}
    {driver_n_n xdriver_n.xpull_up_n nfet_g5v0d10v5 167.04 4 0.5 1 xdriver_n.pull_up_b xdriver_n.stage1 vss}
    {driver_n_n xdriver_n.xpull_down_n nfet_g5v0d10v5 169.62 3 0.5 1 xdriver_n.pull_down xdriver_n.stage1 vss}
    {driver_n_n xdriver_n.xfinal_n nfet_g5v0d10v5 172.2 6 0.5 2 gn xdriver_n.pull_down vss}

    {driver_n_p xdriver_n.xcontrol.xready_b.xp pfet_g5v0d10v5 8 4 0.5 1 xdriver_n.xcontrol.ready_b ready vdrv}
    {driver_n_p xdriver_n.xcontrol.xset_b.xpa pfet_g5v0d10v5 10.58 8 0.5 1 xdriver_n.xcontrol.xset_b.mid on_p vdrv}
    {driver_n_p xdriver_n.xcontrol.xset_b.xpb pfet_g5v0d10v5 13.16 8 0.5 1 xdriver_n.xcontrol.set_b xdriver_n.xcontrol.ready_b xdriver_n.xcontrol.xset_b.mid}
    {driver_n_p xdriver_n.xcontrol.xset.xp pfet_g5v0d10v5 15.74 4 0.5 1 xdriver_n.xcontrol.set xdriver_n.xcontrol.set_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.xpa pfet_g5v0d10v5 18.32 8 0.5 1 xdriver_n.xcontrol.xstop_all.xcd.mid xdriver_n.xcontrol.ready_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.xpb pfet_g5v0d10v5 20.9 8 0.5 1 xdriver_n.xcontrol.xstop_all.cd_b on_p xdriver_n.xcontrol.xstop_all.xcd.mid}
    {driver_n_p xdriver_n.xcontrol.xenable.xpa pfet_g5v0d10v5 23.48 6 0.5 2 xdriver_n.xcontrol.xenable.mid1 xdriver_n.xcontrol.armed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xenable.xpb pfet_g5v0d10v5 26.85 6 0.5 2 xdriver_n.xcontrol.xenable.mid2 xdriver_n.xcontrol.ready_b xdriver_n.xcontrol.xenable.mid1}
    {driver_n_p xdriver_n.xcontrol.xenable.xpc pfet_g5v0d10v5 30.22 6 0.5 2 xdriver_n.xcontrol.enable on_p xdriver_n.xcontrol.xenable.mid2}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.xpa pfet_g5v0d10v5 33.59 8 0.5 1 xdriver_n.xcontrol.xarmed_b.mid xdriver_n.xcontrol.set vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.xpb pfet_g5v0d10v5 36.17 8 0.5 1 xdriver_n.xcontrol.armed_b armed_n xdriver_n.xcontrol.xarmed_b.mid}
    {driver_n_p xdriver_n.xcontrol.xarmed.xpa pfet_g5v0d10v5 38.75 8 0.5 1 xdriver_n.xcontrol.xarmed.mid on_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed.xpb pfet_g5v0d10v5 41.33 8 0.5 1 armed_n xdriver_n.xcontrol.armed_b xdriver_n.xcontrol.xarmed.mid}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xy.xpa pfet_g5v0d10v5 43.91 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.ab_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xy.xpb pfet_g5v0d10v5 46.49 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.cd_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all_b.xp pfet_g5v0d10v5 49.07 4 0.5 1 xdriver_n.xcontrol.stop_all_b xdriver_n.xcontrol.stop_all vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_reset.xpa pfet_g5v0d10v5 51.65 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_reset.xpb pfet_g5v0d10v5 54.23 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.stop_all_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold.xpa pfet_g5v0d10v5 56.81 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.go_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold.xpb pfet_g5v0d10v5 59.39 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.hold_reset vdrv}
    {driver_n_p xdriver_n.xcontrol.xgo_b.xpa pfet_g5v0d10v5 61.97 4 0.5 1 xdriver_n.xcontrol.go_b request_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xgo_b.xpb pfet_g5v0d10v5 64.55 4 0.5 1 xdriver_n.xcontrol.go_b xdriver_n.xcontrol.enable vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_cond pfet_g5v0d10v5 67.13 8 0.5 2 xdriver_n.drive_b cond_n xdriver_n.xcontrol.xdrive.stop_mid}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_crossed pfet_g5v0d10v5 70.5 8 0.5 2 xdriver_n.xcontrol.xdrive.stop_mid xdriver_n.xcontrol.crossed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_hold pfet_g5v0d10v5 73.87 8 0.5 2 xdriver_n.drive_b xdriver_n.xcontrol.hold xdriver_n.xcontrol.xdrive.mid}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_request pfet_g5v0d10v5 77.24 8 0.5 2 xdriver_n.xcontrol.xdrive.mid request_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_enable pfet_g5v0d10v5 80.61 8 0.5 2 xdriver_n.xcontrol.xdrive.mid xdriver_n.xcontrol.enable vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_b.xp pfet_g5v0d10v5 83.98 4 0.5 1 xdriver_n.xcontrol.hold_b xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed.xpa pfet_g5v0d10v5 86.56 8 0.5 1 xdriver_n.xcontrol.xcrossed.mid xdriver_n.xcontrol.hold_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed.xpb pfet_g5v0d10v5 89.14 8 0.5 1 xdriver_n.xcontrol.crossed xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xcrossed.mid}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.xpa pfet_g5v0d10v5 91.72 8 0.5 1 xdriver_n.xcontrol.xstop_all.xab.mid xdriver_n.xcontrol.stop vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.xpb pfet_g5v0d10v5 94.3 8 0.5 1 xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.xstop_all.xab.mid}
    {driver_n_p xdriver_n.xcontrol.xstop.xp pfet_g5v0d10v5 96.88 4 0.5 1 xdriver_n.xcontrol.stop xdriver_n.xcontrol.stop_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_b.xpa pfet_g5v0d10v5 99.46 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.crossed vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_b.xpb pfet_g5v0d10v5 102.04 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.cond_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xcond_b.xp pfet_g5v0d10v5 104.62 4 0.5 1 xdriver_n.xcontrol.cond_b cond_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate.xp pfet_g5v0d10v5 107.2 4 0.5 1 xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.late_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpa pfet_g5v0d10v5 109.78 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.timer vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpb pfet_g5v0d10v5 112.36 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.crossed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpc pfet_g5v0d10v5 114.94 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.cond_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.xpa pfet_g5v0d10v5 117.52 8 0.5 1 xdriver_n.xcontrol.xcrossed_b.mid xdriver_n.xcontrol.settled vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.xpb pfet_g5v0d10v5 120.1 8 0.5 1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.crossed xdriver_n.xcontrol.xcrossed_b.mid}
    {driver_n_p xdriver_n.xcontrol.xsettled.xinv.xp pfet_g5v0d10v5 122.68 4 0.5 1 xdriver_n.xcontrol.settled xdriver_n.xcontrol.xsettled.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xsettled.xp pfet_g5v0d10v5 125.26 2 0.5 1 xdriver_n.xcontrol.xsettled.slow cond_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xoffset.xp pfet_g5v0d10v5 134.22 2 0.5 1 xdriver_n.xcontrol.xoffset.slow xdriver_n.xcontrol.crossed vdrv}
    {driver_n_p xdriver_n.xcontrol.xoffset.xinv.xp pfet_g5v0d10v5 144.88 4 0.5 1 offset_n xdriver_n.xcontrol.xoffset.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xtimer.xinv.xp pfet_g5v0d10v5 147.46 4 0.5 1 xdriver_n.xcontrol.timer xdriver_n.xcontrol.xtimer.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xtimer.xp pfet_g5v0d10v5 150.04 2 0.5 1 xdriver_n.xcontrol.xtimer.slow on_n vdrv}
    {driver_n_p xdriver_n.xstage1.xp pfet_g5v0d10v5 159.3 4 0.5 1 xdriver_n.stage1 xdriver_n.drive_b vdrv}
    {driver_n_p xdriver_n.xstate.xp pfet_g5v0d10v5 161.88 4 0.5 1 on_n xdriver_n.gn_b vdrv}
    {driver_n_p xdriver_n.xstate_b.xp pfet_g5v0d10v5 164.46 4 0.5 1 xdriver_n.gn_b gn vdrv}
    {driver_n_p xdriver_n.xpull_up_p pfet_g5v0d10v5 167.04 8 0.5 1 xdriver_n.pull_up_b xdriver_n.stage1 vdrv}
    {driver_n_p xdriver_n.xpull_down_p pfet_g5v0d10v5 169.62 1 0.5 1 xdriver_n.pull_down xdriver_n.stage1 vdrv}
    {driver_n_p xdriver_n.xfinal_p pfet_g5v0d10v5 172.2 10 0.5 6 gn xdriver_n.pull_up_b vdrv}

    {driver_p_n xdriver_p.xcontrol.xready_b.xn nfet_g5v0d10v5 8 2 0.5 1 xdriver_p.xcontrol.ready_b ready vss}
    {driver_p_n xdriver_p.xcontrol.xset_b.xna nfet_g5v0d10v5 10.58 2 0.5 1 xdriver_p.xcontrol.set_b on_n vss}
    {driver_p_n xdriver_p.xcontrol.xset_b.xnb nfet_g5v0d10v5 13.16 2 0.5 1 xdriver_p.xcontrol.set_b xdriver_p.xcontrol.ready_b vss}
    {driver_p_n xdriver_p.xcontrol.xset.xn nfet_g5v0d10v5 15.74 2 0.5 1 xdriver_p.xcontrol.set xdriver_p.xcontrol.set_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xcd.xna nfet_g5v0d10v5 18.32 2 0.5 1 xdriver_p.xcontrol.xstop_all.cd_b xdriver_p.xcontrol.ready_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xcd.xnb nfet_g5v0d10v5 20.9 2 0.5 1 xdriver_p.xcontrol.xstop_all.cd_b on_n vss}
    {driver_p_n xdriver_p.xcontrol.xenable.xna nfet_g5v0d10v5 23.48 2 0.5 1 xdriver_p.xcontrol.enable xdriver_p.xcontrol.armed_b vss}
    {driver_p_n xdriver_p.xcontrol.xenable.xnb nfet_g5v0d10v5 26.06 2 0.5 1 xdriver_p.xcontrol.enable xdriver_p.xcontrol.ready_b vss}
    {driver_p_n xdriver_p.xcontrol.xenable.xnc nfet_g5v0d10v5 28.64 2 0.5 1 xdriver_p.xcontrol.enable on_n vss}
    {driver_p_n xdriver_p.xcontrol.xarmed_b.xna nfet_g5v0d10v5 33.59 2 0.5 1 xdriver_p.xcontrol.armed_b xdriver_p.xcontrol.set vss}
    {driver_p_n xdriver_p.xcontrol.xarmed_b.xnb nfet_g5v0d10v5 36.17 2 0.5 1 xdriver_p.xcontrol.armed_b armed_p vss}
    {driver_p_n xdriver_p.xcontrol.xarmed.xna nfet_g5v0d10v5 38.75 2 0.5 1 armed_p on_p vss}
    {driver_p_n xdriver_p.xcontrol.xarmed.xnb nfet_g5v0d10v5 41.33 2 0.5 1 armed_p xdriver_p.xcontrol.armed_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xy.xna nfet_g5v0d10v5 43.91 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.xstop_all.xy.mid}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xy.xnb nfet_g5v0d10v5 46.49 4 0.5 1 xdriver_p.xcontrol.xstop_all.xy.mid xdriver_p.xcontrol.xstop_all.cd_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all_b.xn nfet_g5v0d10v5 49.07 2 0.5 1 xdriver_p.xcontrol.stop_all_b xdriver_p.xcontrol.stop_all vss}
    {driver_p_n xdriver_p.xcontrol.xhold_reset.xna nfet_g5v0d10v5 51.65 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.hold xdriver_p.xcontrol.xhold_reset.mid}
    {driver_p_n xdriver_p.xcontrol.xhold_reset.xnb nfet_g5v0d10v5 54.23 4 0.5 1 xdriver_p.xcontrol.xhold_reset.mid xdriver_p.xcontrol.stop_all_b vss}
    {driver_p_n xdriver_p.xcontrol.xhold.xna nfet_g5v0d10v5 56.81 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.go_b xdriver_p.xcontrol.xhold.mid}
    {driver_p_n xdriver_p.xcontrol.xhold.xnb nfet_g5v0d10v5 59.39 4 0.5 1 xdriver_p.xcontrol.xhold.mid xdriver_p.xcontrol.hold_reset vss}
    {driver_p_n xdriver_p.xcontrol.xgo_b.xna nfet_g5v0d10v5 61.97 4 0.5 1 xdriver_p.xcontrol.go_b request_p xdriver_p.xcontrol.xgo_b.mid}
    {driver_p_n xdriver_p.xcontrol.xgo_b.xnb nfet_g5v0d10v5 64.55 4 0.5 1 xdriver_p.xcontrol.xgo_b.mid xdriver_p.xcontrol.enable vss}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_cond nfet_g5v0d10v5 67.13 10 0.5 1 xdriver_p.drive_b cond_p xdriver_p.xcontrol.xdrive.low}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_crossed nfet_g5v0d10v5 69.71 10 0.5 1 xdriver_p.drive_b xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xdrive.low}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_hold nfet_g5v0d10v5 72.29 10 0.5 1 xdriver_p.xcontrol.xdrive.low xdriver_p.xcontrol.hold vss}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_request nfet_g5v0d10v5 74.87 7.5 0.5 2 xdriver_p.xcontrol.xdrive.low request_p xdriver_p.xcontrol.xdrive.set}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_enable nfet_g5v0d10v5 78.24 7.5 0.5 2 xdriver_p.xcontrol.xdrive.set xdriver_p.xcontrol.enable vss}
    {driver_p_n xdriver_p.xcontrol.xhold_b.xn nfet_g5v0d10v5 83.98 2 0.5 1 xdriver_p.xcontrol.hold_b xdriver_p.xcontrol.hold vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed.xna nfet_g5v0d10v5 86.56 2 0.5 1 xdriver_p.xcontrol.crossed xdriver_p.xcontrol.hold_b vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed.xnb nfet_g5v0d10v5 89.14 2 0.5 1 xdriver_p.xcontrol.crossed xdriver_p.xcontrol.crossed_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xab.xna nfet_g5v0d10v5 91.72 2 0.5 1 xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.stop vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xab.xnb nfet_g5v0d10v5 94.3 2 0.5 1 xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.stop_late vss}
    {driver_p_n xdriver_p.xcontrol.xstop.xn nfet_g5v0d10v5 96.88 2 0.5 1 xdriver_p.xcontrol.stop xdriver_p.xcontrol.stop_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_b.xna nfet_g5v0d10v5 99.46 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.crossed xdriver_p.xcontrol.xstop_b.mid}
    {driver_p_n xdriver_p.xcontrol.xstop_b.xnb nfet_g5v0d10v5 102.04 4 0.5 1 xdriver_p.xcontrol.xstop_b.mid xdriver_p.xcontrol.cond_b vss}
    {driver_p_n xdriver_p.xcontrol.xcond_b.xn nfet_g5v0d10v5 104.62 2 0.5 1 xdriver_p.xcontrol.cond_b cond_p vss}
    {driver_p_n xdriver_p.xcontrol.xlate.xn nfet_g5v0d10v5 107.2 2 0.5 1 xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.late_b vss}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xna nfet_g5v0d10v5 109.78 6 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.timer xdriver_p.xcontrol.xlate_b.mid1}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xnb nfet_g5v0d10v5 112.36 6 0.5 1 xdriver_p.xcontrol.xlate_b.mid1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xlate_b.mid2}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xnc nfet_g5v0d10v5 114.94 6 0.5 1 xdriver_p.xcontrol.xlate_b.mid2 xdriver_p.xcontrol.cond_b vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed_b.xna nfet_g5v0d10v5 117.52 2 0.5 1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.settled vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed_b.xnb nfet_g5v0d10v5 120.1 2 0.5 1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.crossed vss}
    {driver_p_n xdriver_p.xcontrol.xsettled.xinv.xn nfet_g5v0d10v5 122.68 2 0.5 1 xdriver_p.xcontrol.settled xdriver_p.xcontrol.xsettled.slow vss}
    {driver_p_n xdriver_p.xcontrol.xsettled.xn nfet_g5v0d10v5 125.26 0.42 0.8 1 xdriver_p.xcontrol.xsettled.slow cond_p vss}
    {driver_p_n xdriver_p.xcontrol.xsettled.xcap nfet_g5v0d10v5 128.14 4 4 1 vss xdriver_p.xcontrol.xsettled.slow vss}
    {driver_p_n xdriver_p.xcontrol.xoffset.xn nfet_g5v0d10v5 134.22 0.42 2.5 1 xdriver_p.xcontrol.xoffset.slow xdriver_p.xcontrol.crossed vss}
    {driver_p_n xdriver_p.xcontrol.xoffset.xcap nfet_g5v0d10v5 138.8 4 4 1 vss xdriver_p.xcontrol.xoffset.slow vss}
    {driver_p_n xdriver_p.xcontrol.xoffset.xinv.xn nfet_g5v0d10v5 144.88 2 0.5 1 offset_p xdriver_p.xcontrol.xoffset.slow vss}
    {driver_p_n xdriver_p.xcontrol.xtimer.xinv.xn nfet_g5v0d10v5 147.46 2 0.5 1 xdriver_p.xcontrol.timer xdriver_p.xcontrol.xtimer.slow vss}
    {driver_p_n xdriver_p.xcontrol.xtimer.xn nfet_g5v0d10v5 150.04 0.42 1.1 1 xdriver_p.xcontrol.xtimer.slow on_p vss}
    {driver_p_n xdriver_p.xcontrol.xtimer.xcap nfet_g5v0d10v5 153.22 4 4 1 vss xdriver_p.xcontrol.xtimer.slow vss}
    {driver_p_n xdriver_p.xstate.xn nfet_g5v0d10v5 159.3 2 0.5 1 on_p gp vss}
    {driver_p_n xdriver_p.xpull_up_n nfet_g5v0d10v5 161.88 2 0.5 1 xdriver_p.pull_up_b xdriver_p.drive_b vss}
    {driver_p_n xdriver_p.xpull_down_n nfet_g5v0d10v5 164.46 6 0.5 2 xdriver_p.pull_down xdriver_p.drive_b vss}
    {driver_p_n xdriver_p.xfinal_n nfet_g5v0d10v5 167.83 10 0.5 13 gp xdriver_p.pull_down vss}

    {driver_p_p xdriver_p.xcontrol.xready_b.xp pfet_g5v0d10v5 8 4 0.5 1 xdriver_p.xcontrol.ready_b ready vdrv}
    {driver_p_p xdriver_p.xcontrol.xset_b.xpa pfet_g5v0d10v5 10.58 8 0.5 1 xdriver_p.xcontrol.xset_b.mid on_n vdrv}
    {driver_p_p xdriver_p.xcontrol.xset_b.xpb pfet_g5v0d10v5 13.16 8 0.5 1 xdriver_p.xcontrol.set_b xdriver_p.xcontrol.ready_b xdriver_p.xcontrol.xset_b.mid}
    {driver_p_p xdriver_p.xcontrol.xset.xp pfet_g5v0d10v5 15.74 4 0.5 1 xdriver_p.xcontrol.set xdriver_p.xcontrol.set_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.xpa pfet_g5v0d10v5 18.32 8 0.5 1 xdriver_p.xcontrol.xstop_all.xcd.mid xdriver_p.xcontrol.ready_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.xpb pfet_g5v0d10v5 20.9 8 0.5 1 xdriver_p.xcontrol.xstop_all.cd_b on_n xdriver_p.xcontrol.xstop_all.xcd.mid}
    {driver_p_p xdriver_p.xcontrol.xenable.xpa pfet_g5v0d10v5 23.48 6 0.5 2 xdriver_p.xcontrol.xenable.mid1 xdriver_p.xcontrol.armed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xenable.xpb pfet_g5v0d10v5 26.85 6 0.5 2 xdriver_p.xcontrol.xenable.mid2 xdriver_p.xcontrol.ready_b xdriver_p.xcontrol.xenable.mid1}
    {driver_p_p xdriver_p.xcontrol.xenable.xpc pfet_g5v0d10v5 30.22 6 0.5 2 xdriver_p.xcontrol.enable on_n xdriver_p.xcontrol.xenable.mid2}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.xpa pfet_g5v0d10v5 33.59 8 0.5 1 xdriver_p.xcontrol.xarmed_b.mid xdriver_p.xcontrol.set vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.xpb pfet_g5v0d10v5 36.17 8 0.5 1 xdriver_p.xcontrol.armed_b armed_p xdriver_p.xcontrol.xarmed_b.mid}
    {driver_p_p xdriver_p.xcontrol.xarmed.xpa pfet_g5v0d10v5 38.75 8 0.5 1 xdriver_p.xcontrol.xarmed.mid on_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed.xpb pfet_g5v0d10v5 41.33 8 0.5 1 armed_p xdriver_p.xcontrol.armed_b xdriver_p.xcontrol.xarmed.mid}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xy.xpa pfet_g5v0d10v5 43.91 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.ab_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xy.xpb pfet_g5v0d10v5 46.49 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.cd_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all_b.xp pfet_g5v0d10v5 49.07 4 0.5 1 xdriver_p.xcontrol.stop_all_b xdriver_p.xcontrol.stop_all vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_reset.xpa pfet_g5v0d10v5 51.65 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_reset.xpb pfet_g5v0d10v5 54.23 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.stop_all_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold.xpa pfet_g5v0d10v5 56.81 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.go_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold.xpb pfet_g5v0d10v5 59.39 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.hold_reset vdrv}
    {driver_p_p xdriver_p.xcontrol.xgo_b.xpa pfet_g5v0d10v5 61.97 4 0.5 1 xdriver_p.xcontrol.go_b request_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xgo_b.xpb pfet_g5v0d10v5 64.55 4 0.5 1 xdriver_p.xcontrol.go_b xdriver_p.xcontrol.enable vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_cond pfet_g5v0d10v5 67.13 8 0.5 2 xdriver_p.drive_b cond_p xdriver_p.xcontrol.xdrive.stop_mid}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_crossed pfet_g5v0d10v5 70.5 8 0.5 2 xdriver_p.xcontrol.xdrive.stop_mid xdriver_p.xcontrol.crossed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_hold pfet_g5v0d10v5 73.87 8 0.5 2 xdriver_p.drive_b xdriver_p.xcontrol.hold xdriver_p.xcontrol.xdrive.mid}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_request pfet_g5v0d10v5 77.24 8 0.5 2 xdriver_p.xcontrol.xdrive.mid request_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_enable pfet_g5v0d10v5 80.61 8 0.5 2 xdriver_p.xcontrol.xdrive.mid xdriver_p.xcontrol.enable vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_b.xp pfet_g5v0d10v5 83.98 4 0.5 1 xdriver_p.xcontrol.hold_b xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed.xpa pfet_g5v0d10v5 86.56 8 0.5 1 xdriver_p.xcontrol.xcrossed.mid xdriver_p.xcontrol.hold_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed.xpb pfet_g5v0d10v5 89.14 8 0.5 1 xdriver_p.xcontrol.crossed xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xcrossed.mid}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.xpa pfet_g5v0d10v5 91.72 8 0.5 1 xdriver_p.xcontrol.xstop_all.xab.mid xdriver_p.xcontrol.stop vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.xpb pfet_g5v0d10v5 94.3 8 0.5 1 xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.xstop_all.xab.mid}
    {driver_p_p xdriver_p.xcontrol.xstop.xp pfet_g5v0d10v5 96.88 4 0.5 1 xdriver_p.xcontrol.stop xdriver_p.xcontrol.stop_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_b.xpa pfet_g5v0d10v5 99.46 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.crossed vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_b.xpb pfet_g5v0d10v5 102.04 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.cond_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xcond_b.xp pfet_g5v0d10v5 104.62 4 0.5 1 xdriver_p.xcontrol.cond_b cond_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate.xp pfet_g5v0d10v5 107.2 4 0.5 1 xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.late_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpa pfet_g5v0d10v5 109.78 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.timer vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpb pfet_g5v0d10v5 112.36 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.crossed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpc pfet_g5v0d10v5 114.94 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.cond_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.xpa pfet_g5v0d10v5 117.52 8 0.5 1 xdriver_p.xcontrol.xcrossed_b.mid xdriver_p.xcontrol.settled vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.xpb pfet_g5v0d10v5 120.1 8 0.5 1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.crossed xdriver_p.xcontrol.xcrossed_b.mid}
    {driver_p_p xdriver_p.xcontrol.xsettled.xinv.xp pfet_g5v0d10v5 122.68 4 0.5 1 xdriver_p.xcontrol.settled xdriver_p.xcontrol.xsettled.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xsettled.xp pfet_g5v0d10v5 125.26 2 0.5 1 xdriver_p.xcontrol.xsettled.slow cond_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xoffset.xp pfet_g5v0d10v5 134.22 2 0.5 1 xdriver_p.xcontrol.xoffset.slow xdriver_p.xcontrol.crossed vdrv}
    {driver_p_p xdriver_p.xcontrol.xoffset.xinv.xp pfet_g5v0d10v5 144.88 4 0.5 1 offset_p xdriver_p.xcontrol.xoffset.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xtimer.xinv.xp pfet_g5v0d10v5 147.46 4 0.5 1 xdriver_p.xcontrol.timer xdriver_p.xcontrol.xtimer.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xtimer.xp pfet_g5v0d10v5 150.04 2 0.5 1 xdriver_p.xcontrol.xtimer.slow on_p vdrv}
    {driver_p_p xdriver_p.xstate.xp pfet_g5v0d10v5 159.3 4 0.5 1 on_p gp vdrv}
    {driver_p_p xdriver_p.xpull_up_p pfet_g5v0d10v5 161.88 8 0.5 2 xdriver_p.pull_up_b xdriver_p.drive_b vdrv}
    {driver_p_p xdriver_p.xpull_down_p pfet_g5v0d10v5 165.25 10 0.5 3 xdriver_p.pull_down xdriver_p.drive_b vdrv}
    {driver_p_p xdriver_p.xfinal_p pfet_g5v0d10v5 169.41 10 0.5 6 gp xdriver_p.pull_up_b vdrv}

    {clamp_n xstartup.xshunt nfet_g5v0d10v5 22.08 10 0.5 10 vdda xstartup.shunt_gate vss}
    {clamp_n xstartup.xshunt_ref nfet_g5v0d10v5 31.77 2 0.5 1 xstartup.shunt_gate xstartup.shunt_gate vss}
    {clamp_n xstartup.xcopy nfet_g5v0d10v5 49.3 1 1 1 xstartup.cascode xstartup.sense vss}
    {clamp_n xstartup.xcascode nfet_g5v0d10v5 52.38 1 2 1 xstartup.trip xstartup.string_mid xstartup.cascode}
    {clamp_n xstartup.xdiode nfet_g5v0d10v5 56.46 1 2 1 xstartup.string_mid xstartup.string_mid xstartup.sense}
    {clamp_n dummy_clamp_n0 nfet_g5v0d10v5 72.7 1 1 1 vss vss vss}
    {clamp_n xstartup.xwide_0 nfet_g5v0d10v5 75.78 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_1 nfet_g5v0d10v5 78.86 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_0 nfet_g5v0d10v5 81.94 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_2 nfet_g5v0d10v5 85.02 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_3 nfet_g5v0d10v5 88.1 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_4 nfet_g5v0d10v5 91.18 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_5 nfet_g5v0d10v5 94.26 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_1 nfet_g5v0d10v5 97.34 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_6 nfet_g5v0d10v5 100.42 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_7 nfet_g5v0d10v5 103.5 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_8 nfet_g5v0d10v5 106.58 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_9 nfet_g5v0d10v5 109.66 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_2 nfet_g5v0d10v5 112.74 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_10 nfet_g5v0d10v5 115.82 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_11 nfet_g5v0d10v5 118.9 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_12 nfet_g5v0d10v5 121.98 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_13 nfet_g5v0d10v5 125.06 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_3 nfet_g5v0d10v5 128.14 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_14 nfet_g5v0d10v5 131.22 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_15 nfet_g5v0d10v5 134.3 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n dummy_clamp_n1 nfet_g5v0d10v5 137.38 1 1 1 vss vss vss}

    {clamp_p xstartup.xtop pfet_g5v0d10v5 8 2 12 1 xstartup.string_top xstartup.string_top vdda}
    {clamp_p xstartup.xdrive pfet_g5v0d10v5 34.35 8 0.5 1 xstartup.shunt_gate xstartup.trip vdda}
    {clamp_p xstartup.xlead pfet_g5v0d10v5 36.93 10 5 2 vdda xstartup.sense vdda}
    {clamp_p xstartup.xmirror_out pfet_g5v0d10v5 60.54 1 4 1 xstartup.trip xstartup.mirror vdda}
    {clamp_p xstartup.xmirror_in pfet_g5v0d10v5 66.62 1 4 1 xstartup.mirror xstartup.mirror vdda}

    {off_n_n xoff_n.xclamp nfet_05v0_nvt 41.66 0.42 1 1 vdda xoff_n.y xoff_n.x}
    {off_n_n xoff_n.xsink_t nfet_g5v0d10v5 47.32 10 1 1 xoff_n.y ibp vss}
    {off_n_n xoff_n.xsink_z nfet_g5v0d10v5 52.98 10 1 1 xoff_n.z ibp vss}
    {off_n_n xoff_n.xpark nfet_g5v0d10v5 56.06 1 1 1 xoff_n.x ibp xoff_n.park}
    {off_n_n xoff_n.xswitch_park nfet_g5v0d10v5 59.14 1 0.5 1 xoff_n.park xoff_n.on_b vss}
    {off_n_n xoff_n.xcond_na nfet_g5v0d10v5 61.72 8 0.5 1 cond_n xoff_n.z vss}
    {off_n_n xoff_n.xcond_nb nfet_g5v0d10v5 64.3 1 0.5 1 cond_n xoff_n.on_b vss}
    {off_n_n xoff_n.xlimit nfet_g5v0d10v5 66.88 1 1 1 xoff_n.offset_tail ibp vss}
    {off_n_n xoff_n.xoffset_b_n nfet_g5v0d10v5 69.96 1 0.5 1 xoff_n.offset_b offset_n xoff_n.offset_tail}
    {off_n_n xoff_n.xcap_offset nfet_g5v0d10v5 72.54 1 1 1 vss xoff_n.offset_b vss}
    {off_n_n xoff_n.xon_b_n nfet_g5v0d10v5 78.2 1 0.5 1 xoff_n.on_b on_n vss}
    {off_n_n xoff_n.xcascode nfet_g5v0d10v5 83.36 2 0.5 1 xoff_n.x on_n xoff_n.s}
    {off_n_n dummy_off_n_n0 nfet_g5v0d10v5 110.58 2 1 1 vss vss vss}
    {off_n_n xoff_n.xsense_0 nfet_g5v0d10v5 113.66 2 1 1 xoff_n.s xoff_n.a sw}
    {off_n_n xoff_n.xref nfet_g5v0d10v5 116.74 2 1 1 xoff_n.a xoff_n.a vss}
    {off_n_n xoff_n.xsense_1 nfet_g5v0d10v5 119.82 2 1 1 xoff_n.s xoff_n.a sw}
    {off_n_n dummy_off_n_n1 nfet_g5v0d10v5 122.9 2 1 1 vss vss vss}

    {off_n_p xoff_n.xtia pfet_g5v0d10v5 44.74 4 0.5 1 xoff_n.y xoff_n.x vdda}
    {off_n_p xoff_n.xgain pfet_g5v0d10v5 50.4 4 0.5 1 xoff_n.z xoff_n.y vdda}
    {off_n_p xoff_n.xcond_pa pfet_g5v0d10v5 61.72 4 0.5 1 xoff_n.cond_mid xoff_n.on_b vdda}
    {off_n_p xoff_n.xcond_pb pfet_g5v0d10v5 64.3 4 0.5 1 cond_n xoff_n.z xoff_n.cond_mid}
    {off_n_p xoff_n.xoffset_b_p pfet_g5v0d10v5 69.96 1 0.5 1 xoff_n.offset_b offset_n vdda}
    {off_n_p xoff_n.xswitch_offset pfet_g5v0d10v5 75.62 2 0.5 1 xoff_n.x_offset xoff_n.offset_b vdda}
    {off_n_p xoff_n.xon_b_p pfet_g5v0d10v5 78.2 2 0.5 1 xoff_n.on_b on_n vdda}
    {off_n_p xoff_n.xswitch_x pfet_g5v0d10v5 80.78 2 0.5 1 xoff_n.x_on xoff_n.on_b vdda}
    {off_n_p xoff_n.xsource_offset3 pfet_g5v0d10v5 85.94 0.8 1 1 xoff_n.x ibn xoff_n.x_offset}
    {off_n_p dummy_off_n_p0 pfet_g5v0d10v5 89.02 1 1 1 vdda vdda vdda}
    {off_n_p xoff_n.xsource_x1 pfet_g5v0d10v5 92.1 1 1 1 xoff_n.x ibn xoff_n.x_on}
    {off_n_p xoff_n.xsource_offset1 pfet_g5v0d10v5 95.18 1 1 1 xoff_n.x ibn xoff_n.x_offset}
    {off_n_p xoff_n.xsource_ref pfet_g5v0d10v5 98.26 1 1 1 xoff_n.a ibn vdda}
    {off_n_p xoff_n.xsource_offset2 pfet_g5v0d10v5 101.34 1 1 1 xoff_n.x ibn xoff_n.x_offset}
    {off_n_p xoff_n.xsource_x2 pfet_g5v0d10v5 104.42 1 1 1 xoff_n.x ibn xoff_n.x_on}
    {off_n_p dummy_off_n_p1 pfet_g5v0d10v5 107.5 1 1 1 vdda vdda vdda}

    {off_p_n xoff_p.xclamp nfet_g5v0d10v5 94.66 1 0.5 1 xoff_p.x xoff_p.x xoff_p.y}
    {off_p_n xoff_p.xtia nfet_g5v0d10v5 97.24 4 0.5 1 xoff_p.y xoff_p.x vss}
    {off_p_n xoff_p.xdecouple nfet_g5v0d10v5 99.82 10 10 2 vss ibp vss}
    {off_p_n xoff_p.xsink_ref nfet_g5v0d10v5 122.19 5 1 1 xoff_p.a ibp vss}
    {off_p_n dummy_off_p_n0 nfet_g5v0d10v5 133.01 5 1 1 vss vss vss}
    {off_p_n xoff_p.xsink_x1 nfet_g5v0d10v5 136.09 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n xoff_p.xsink_offset1 nfet_g5v0d10v5 139.17 5 1 1 xoff_p.x xoff_p.m xoff_p.x_offset}
    {off_p_n xoff_p.xsink_x2 nfet_g5v0d10v5 142.25 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n xoff_p.xmirror nfet_g5v0d10v5 145.33 5 1 1 xoff_p.m xoff_p.m vss}
    {off_p_n xoff_p.xsink_x3 nfet_g5v0d10v5 148.41 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n xoff_p.xsink_offset2 nfet_g5v0d10v5 151.49 4 1 1 xoff_p.x xoff_p.m xoff_p.x_offset}
    {off_p_n xoff_p.xsink_x4 nfet_g5v0d10v5 154.57 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n dummy_off_p_n1 nfet_g5v0d10v5 157.65 5 1 1 vss vss vss}
    {off_p_n xoff_p.xswitch_offset nfet_g5v0d10v5 160.73 4 0.5 1 xoff_p.x_offset xoff_p.offset_late vss}
    {off_p_n xoff_p.xcap_delay nfet_g5v0d10v5 163.31 4 1.5 1 vss xoff_p.offset_late vss}
    {off_p_n xoff_p.xswitch_x nfet_g5v0d10v5 166.89 4 0.5 1 xoff_p.x_on on_p vss}
    {off_p_n xoff_p.xon_b_n nfet_g5v0d10v5 172.84 1 0.5 1 xoff_p.on_b on_p vss}
    {off_p_n xoff_p.xoffset_b_n nfet_g5v0d10v5 175.42 1 0.5 1 xoff_p.offset_b offset_p vss}
    {off_p_n xoff_p.xlate_n nfet_g5v0d10v5 178 1 0.5 1 xoff_p.offset_late xoff_p.offset_b vss}
    {off_p_n xoff_p.xswitch_z nfet_g5v0d10v5 180.58 8 0.5 1 xoff_p.z_on on_p vss}
    {off_p_n xoff_p.xgain nfet_g5v0d10v5 183.16 4 0.5 1 xoff_p.z xoff_p.y xoff_p.z_on}
    {off_p_n xoff_p.xcond_nb nfet_g5v0d10v5 185.74 1 0.5 1 cond_p xoff_p.on_b vss}
    {off_p_n xoff_p.xcond_na nfet_g5v0d10v5 188.32 4 0.5 1 cond_p xoff_p.z_b vss}
    {off_p_n xoff_p.xz_b_n nfet_g5v0d10v5 190.9 0.42 1 1 xoff_p.z_b xoff_p.z vss}

    {off_p_p xoff_p.xref pfet_g5v0d10v5 125.27 4 0.5 1 xoff_p.a xoff_p.a vdda}
    {off_p_p xoff_p.xreplica pfet_g5v0d10v5 127.85 4 0.5 1 xoff_p.replica_s xoff_p.a vdda}
    {off_p_p xoff_p.xcascode_replica pfet_g5v0d10v5 130.43 4 0.5 1 xoff_p.m vss xoff_p.replica_s}
    {off_p_p xoff_p.xcascode pfet_g5v0d10v5 169.47 8 0.5 2 xoff_p.x xoff_p.on_b xoff_p.s}
    {off_p_p xoff_p.xon_b_p pfet_g5v0d10v5 172.84 2 0.5 1 xoff_p.on_b on_p vdda}
    {off_p_p xoff_p.xoffset_b_p pfet_g5v0d10v5 175.42 1 0.5 1 xoff_p.offset_b offset_p vdda}
    {off_p_p xoff_p.xlate_p pfet_g5v0d10v5 178 1 0.5 1 xoff_p.offset_late xoff_p.offset_b xoff_p.late_tail}
    {off_p_p xoff_p.xcond_pb pfet_g5v0d10v5 185.74 4 0.5 1 cond_p xoff_p.on_b xoff_p.cond_mid}
    {off_p_p xoff_p.xcond_pa pfet_g5v0d10v5 188.32 4 0.5 1 xoff_p.cond_mid xoff_p.z_b vdda}
    {off_p_p xoff_p.xz_b_p pfet_g5v0d10v5 190.9 2 0.5 1 xoff_p.z_b xoff_p.z vdda}
    {off_p_p xoff_p.xpark_z pfet_g5v0d10v5 193.98 1 0.5 1 xoff_p.z on_p vdda}
    {off_p_p xoff_p.xswitch_park pfet_g5v0d10v5 196.56 2 0.5 1 xoff_p.park on_p vdda}
    {off_p_p xoff_p.xpark pfet_g5v0d10v5 199.14 2 1 1 xoff_p.x ibn xoff_p.park}
    {off_p_p xoff_p.xlate_limit pfet_g5v0d10v5 202.22 1 1 1 xoff_p.late_tail ibn vdda}
    {off_p_p xoff_p.xsource_t1 pfet_g5v0d10v5 205.3 5 1 1 xoff_p.y ibn vdda}
    {off_p_p xoff_p.xsource_t2 pfet_g5v0d10v5 208.38 5 1 1 xoff_p.y ibn vdda}
    {off_p_p xoff_p.xsource_z2 pfet_g5v0d10v5 211.46 5 1 1 xoff_p.z ibn vdda}
    {off_p_p xoff_p.xsource_z1 pfet_g5v0d10v5 214.54 5 1 1 xoff_p.z ibn vdda}

    {sense_p xoff_p.xsense pfet_g5v0d10v5 8 8 0.5 2 xoff_p.s xoff_p.a sw_sense}
    {sense_p xon_p.xswitch_armed pfet_g5v0d10v5 11.37 8 0.5 2 xon_p.late_b xon_p.armed_b sw_sense}

    {on_p_n_a xon_p.xsink_boost nfet_g5v0d10v5 119.82 0.5 2 1 xon_p.boost_ref ibp vss}
    {on_p_n_a xon_p.xrequest_n nfet_g5v0d10v5 123.9 1 0.5 1 request_p xon_p.early_b vss}

    {on_p_p_a xon_p.xdiode_boost pfet_g5v0d10v5 114.66 4 0.5 1 xon_p.boost_ref xon_p.boost_ref vdda}
    {on_p_p_a xon_p.xboost pfet_g5v0d10v5 117.24 4 0.5 1 request_p xon_p.boost_gate vdda}
    {on_p_p_a xon_p.xrequest_p pfet_g5v0d10v5 123.9 8 0.5 1 request_p xon_p.early_b vdda}
    {on_p_p_a xon_p.xkeep_early pfet_g5v0d10v5 126.48 0.42 20 1 xon_p.early_top vss vdda}

    {on_p_n_b xon_p.xdiode_floor nfet_05v0_nvt 8 1 8 1 xon_p.vfloor xon_p.vfloor vss}
    {on_p_n_b xon_p.xsink_level nfet_g5v0d10v5 37.9 7.5 1 1 xon_p.level ibp vss}
    {on_p_n_b dummy_on_p_n0 nfet_05v0_nvt 40.98 5 1 1 vss vss vss}
    {on_p_n_b xon_p.xfollow_0 nfet_05v0_nvt 44.06 10 1 2 vdda xon_p.hold xon_p.level}
    {on_p_n_b xon_p.xsense_0 nfet_05v0_nvt 48.43 10 1 2 xon_p.early_b sw_sense xon_p.level}
    {on_p_n_b xon_p.xfollow_floor_0 nfet_05v0_nvt 52.8 10 1 2 vdda xon_p.vfloor xon_p.level}
    {on_p_n_b xon_p.xfollow_floor_1 nfet_05v0_nvt 57.17 10 1 2 vdda xon_p.vfloor xon_p.level}
    {on_p_n_b xon_p.xsense_1 nfet_05v0_nvt 61.54 10 1 2 xon_p.early_b sw_sense xon_p.level}
    {on_p_n_b xon_p.xfollow_1 nfet_05v0_nvt 65.91 10 1 2 vdda xon_p.hold xon_p.level}
    {on_p_n_b dummy_on_p_n1 nfet_05v0_nvt 70.28 5 1 1 vss vss vss}
    {on_p_n_b xon_p.xreset nfet_g5v0d10v5 75.94 1 0.5 1 xon_p.hold xon_p.ready_b xon_p.vfloor}
    {on_p_n_b xon_p.xmirror_out nfet_g5v0d10v5 78.52 9.6 0.5 5 xon_p.hold xon_p.late_c vss}
    {on_p_n_b xon_p.xclear_ready nfet_g5v0d10v5 84.26 1 0.5 1 xon_p.late_c xon_p.ready_b vss}
    {on_p_n_b xon_p.xmirror_in nfet_g5v0d10v5 86.84 0.42 0.5 1 xon_p.late_c xon_p.late_c vss}
    {on_p_n_b xon_p.xready_b_n nfet_g5v0d10v5 89.42 0.5 0.5 1 xon_p.ready_b ready vss}
    {on_p_n_b xon_p.xsink_replica nfet_g5v0d10v5 97.16 1 1 1 xon_p.late_gate ibp vss}
    {on_p_n_b xon_p.xarmed_late_n nfet_g5v0d10v5 100.24 0.5 0.5 1 xon_p.armed_late xon_p.armed_slow vss}
    {on_p_n_b xon_p.xcap_armed nfet_g5v0d10v5 102.82 2 2 1 vss xon_p.armed_slow vss}
    {on_p_n_b xon_p.xarmed_slow_n nfet_g5v0d10v5 106.9 0.42 2 1 xon_p.armed_slow armed_p vss}
    {on_p_n_b xon_p.xarmed_b_n nfet_g5v0d10v5 110.98 0.5 0.5 1 xon_p.armed_b armed_p vss}
    {on_p_n_b xon_p.xclear_armed nfet_g5v0d10v5 113.56 1 0.5 1 xon_p.late_b xon_p.armed_b vss}
    {on_p_n_b xon_p.xcut_n_ready nfet_g5v0d10v5 125.38 1 0.5 1 xon_p.cut_mid ready vss}
    {on_p_n_b xon_p.xgate_late_n nfet_g5v0d10v5 130.54 0.5 0.5 1 xon_p.gate_late xon_p.gate_off vss}
    {on_p_n_b xon_p.xcut_n_gate nfet_g5v0d10v5 135.7 1 0.5 1 xon_p.cut xon_p.gate_off xon_p.cut_mid}
    {on_p_n_b xon_p.xclear nfet_g5v0d10v5 138.28 1 0.5 1 xon_p.late_d xon_p.gate_on vss}
    {on_p_n_b xon_p.xgate_off_n nfet_g5v0d10v5 140.86 2 0.5 1 xon_p.gate_off xon_p.gate_on vss}
    {on_p_n_b xon_p.xgate_on_n nfet_g5v0d10v5 143.44 0.42 4 1 xon_p.gate_on gp vss}

    {on_p_p_b xon_p.xsource_floor pfet_g5v0d10v5 18.08 1 5 1 xon_p.vfloor ibn vdda}
    {on_p_p_b xon_p.xsource_early pfet_g5v0d10v5 25.16 10 4 1 xon_p.early_top ibn vdda}
    {on_p_p_b xon_p.xbleed pfet_g5v0d10v5 31.24 0.42 2 1 xon_p.hold ibn vdda}
    {on_p_p_b xon_p.xcut pfet_g5v0d10v5 35.32 4 0.5 1 xon_p.early_b xon_p.cut xon_p.early_top}
    {on_p_p_b xon_p.xrestore pfet_g5v0d10v5 73.36 2 0.5 1 xon_p.restore_mid sw_sense vdda}
    {on_p_p_b xon_p.xready_b_p pfet_g5v0d10v5 89.42 1 0.5 1 xon_p.ready_b ready vdda}
    {on_p_p_b xon_p.xrestore_ready pfet_g5v0d10v5 92 2 0.5 1 xon_p.early_b ready xon_p.restore_mid}
    {on_p_p_b xon_p.xrestore_enable pfet_g5v0d10v5 94.58 2 0.5 1 xon_p.early_b xon_p.armed_late xon_p.restore_mid}
    {on_p_p_b xon_p.xarmed_late_p pfet_g5v0d10v5 100.24 1 0.5 1 xon_p.armed_late xon_p.armed_slow vdda}
    {on_p_p_b xon_p.xarmed_slow_p pfet_g5v0d10v5 106.9 1 0.5 1 xon_p.armed_slow armed_p vdda}
    {on_p_p_b xon_p.xarmed_b_p pfet_g5v0d10v5 110.98 1 0.5 1 xon_p.armed_b armed_p vdda}
    {on_p_p_b xon_p.xlate pfet_g5v0d10v5 116.14 1.5 0.5 1 xon_p.late_d xon_p.late_gate xon_p.late_b}
    {on_p_p_b xon_p.xreplica pfet_g5v0d10v5 118.72 0.42 2 1 xon_p.late_gate xon_p.late_gate vdda}
    {on_p_p_b xon_p.xcut_p_ready pfet_g5v0d10v5 122.8 1 0.5 1 xon_p.cut ready vdda}
    {on_p_p_b xon_p.xswitch_gate pfet_g5v0d10v5 127.96 4 0.5 1 xon_p.late_c xon_p.gate_late xon_p.late_d}
    {on_p_p_b xon_p.xgate_late_p pfet_g5v0d10v5 130.54 2 0.5 1 xon_p.gate_late xon_p.gate_off vdda}
    {on_p_p_b xon_p.xcut_p_gate pfet_g5v0d10v5 133.12 1 0.5 1 xon_p.cut xon_p.gate_off vdda}
    {on_p_p_b xon_p.xgate_off_p pfet_g5v0d10v5 140.86 1 0.5 1 xon_p.gate_off xon_p.gate_on vdda}
    {on_p_p_b xon_p.xgate_on_p pfet_g5v0d10v5 143.44 8 0.5 1 xon_p.gate_on gp vdda}

    {on_n_n_a xon_n.xcap_ref nfet_g5v0d10v5 8 10 15 2 vss xon_n.ref vss}
    {on_n_n_a xon_n.xsink_ref nfet_g5v0d10v5 89.61 0.5 1 1 xon_n.ref ibp vss}
    {on_n_n_a xon_n.xkeep_trip nfet_g5v0d10v5 92.69 0.42 20 1 xon_n.trip vdda vss}
    {on_n_n_a xon_n.xtrip_n nfet_g5v0d10v5 114.77 1.25 0.5 1 xon_n.trip ibp vss}
    {on_n_n_a xon_n.xclear_trip nfet_g5v0d10v5 121.51 1 0.5 1 xon_n.trip xon_n.enable_b vss}
    {on_n_n_a xon_n.xtrip_b_n nfet_g5v0d10v5 124.09 4 0.5 1 xon_n.trip_b xon_n.trip vss}
    {on_n_n_a xon_n.xrequest_n nfet_g5v0d10v5 126.67 2 0.5 1 request_n xon_n.trip_b vss}

    {on_n_p_a xon_n.xdiode_ref pfet_g5v0d10v5 40.37 8 0.5 1 xon_n.ref xon_n.ref vdda}
    {on_n_p_a xon_n.xtrip_p pfet_g5v0d10v5 114.77 8 0.5 2 xon_n.trip xon_n.trip_gate xon_n.trip_supply}
    {on_n_p_a xon_n.xsupply_trip pfet_g5v0d10v5 118.14 8 0.5 2 xon_n.trip_supply xon_n.enable_b vdda}
    {on_n_p_a xon_n.xtrip_b_p pfet_g5v0d10v5 124.09 1 0.5 1 xon_n.trip_b xon_n.trip vdda}
    {on_n_p_a xon_n.xrequest_p pfet_g5v0d10v5 126.67 8 0.5 2 request_n xon_n.trip_b vdda}

    {on_n_n_b xbias.xdiode_n nfet_g5v0d10v5 8 10 4 4 ibp ibp vss}
    {on_n_n_b xon_n.xbleed nfet_g5v0d10v5 26.95 2 4 1 xon_n.hold ibp vss}
    {on_n_n_b xon_n.xreplica nfet_05v0_nvt 39.11 0.42 2 1 xon_n.late_line xon_n.late_line vss}
    {on_n_n_b xon_n.xsense nfet_05v0_nvt 56.14 10 1 4 xon_n.early xon_n.hold sw}
    {on_n_n_b xon_n.xlate nfet_05v0_nvt 63.09 10 1 1 xon_n.late_drain xon_n.late_line sw}
    {on_n_n_b xon_n.xprecharge nfet_g5v0d10v5 66.17 1 0.5 1 xon_n.restore sw xon_n.late_drain}
    {on_n_n_b xon_n.xhigh_n nfet_g5v0d10v5 68.75 2 0.5 1 xon_n.high_b sw vss}
    {on_n_n_b xon_n.xgate_low_n nfet_g5v0d10v5 73.91 4 0.5 1 xon_n.gate_low gn vss}
    {on_n_n_b xon_n.xwindow_gate nfet_g5v0d10v5 76.99 2 0.5 1 xon_n.late_mid xon_n.gate_low xon_n.late_drain}
    {on_n_n_b xon_n.xwindow_enable nfet_g5v0d10v5 79.57 2 0.5 1 xon_n.pump xon_n.enable xon_n.late_mid}
    {on_n_n_b xon_n.xenable_n nfet_g5v0d10v5 82.15 0.5 0.5 1 xon_n.enable xon_n.enable_b vss}
    {on_n_n_b xon_n.xenable_b_nb nfet_g5v0d10v5 87.31 1 0.5 1 xon_n.enable_mid ready vss}
    {on_n_n_b xon_n.xenable_b_na nfet_g5v0d10v5 89.89 1 0.5 1 xon_n.enable_b armed_n xon_n.enable_mid}
    {on_n_n_b xon_n.xcap_hold nfet_g5v0d10v5 124.66 10 16 2 vss xon_n.hold vss}

    {on_n_p_b xbias.xdiode_p pfet_g5v0d10v5 8 10 4 4 ibn ibn vdda}
    {on_n_p_b xon_n.xsource_line pfet_g5v0d10v5 33.03 5 4 1 xon_n.late_line ibn vdda}
    {on_n_p_b xon_n.xsupply_early pfet_g5v0d10v5 43.19 2 0.5 1 xon_n.early_supply xon_n.enable_b vdda}
    {on_n_p_b xon_n.xsource_early pfet_g5v0d10v5 45.77 10 4 2 xon_n.early ibn xon_n.early_supply}
    {on_n_p_b xon_n.xhigh_p pfet_g5v0d10v5 68.75 1 0.5 1 xon_n.high_b sw vdda}
    {on_n_p_b xon_n.xrestore pfet_g5v0d10v5 71.33 2 0.5 1 xon_n.early xon_n.high_b xon_n.restore}
    {on_n_p_b xon_n.xgate_low_p pfet_g5v0d10v5 73.91 0.42 1 1 xon_n.gate_low gn vdda}
    {on_n_p_b xon_n.xenable_p pfet_g5v0d10v5 82.15 1 0.5 1 xon_n.enable xon_n.enable_b vdda}
    {on_n_p_b xon_n.xreset pfet_g5v0d10v5 84.73 1 0.5 1 xon_n.hold ready vdda}
    {on_n_p_b xon_n.xenable_b_pb pfet_g5v0d10v5 87.31 1 0.5 1 xon_n.enable_b ready vdda}
    {on_n_p_b xon_n.xenable_b_pa pfet_g5v0d10v5 89.89 1 0.5 1 xon_n.enable_b armed_n vdda}
    {on_n_p_b xon_n.xrestore_armed pfet_g5v0d10v5 92.47 2 0.5 1 xon_n.restore armed_n vdda}
    {on_n_p_b xon_n.xpump_diode pfet_g5v0d10v5 95.05 4 0.5 1 xon_n.pump xon_n.pump vdda}
    {on_n_p_b xon_n.xpump pfet_g5v0d10v5 97.63 8 0.5 4 xon_n.hold xon_n.pump vdda}
    {on_n_p_b xon_n.xkeep_early pfet_g5v0d10v5 102.58 0.42 20 1 xon_n.early vss vdda}
}

# RESISTORS ON THEIR SIDE: row name model x l first_end last_end
set flat_resistors {
    {off_n_n xoff_n.xfeedback res_xhigh_po_0p35 8 27 xoff_n.x xoff_n.y}
    {off_p_n xoff_p.xfeedback res_high_po_0p35 8 80 xoff_p.x xoff_p.y}
    {on_p_n_a xon_p.xres_boost res_high_po_0p35 8 100 xon_p.boost_ref xon_p.boost_gate}
    {on_n_n_a xon_n.xbias_res res_high_po_0p35 42.95 40 xon_n.ref xon_n.trip_gate}
}

# STANDING RESISTORS: name model x y {{count length} ...} first_end last_end
set resistors {
    {xstartup.xstring_res res_high_po_0p35 8 159.6 {{70 50}} xstartup.string_top xstartup.string_mid}
    {xstartup.xdegen res_high_po_0p35 150 159.6 {{26 50} {1 40}} xstartup.degen vss}
}

# CAPACITORS: name x y w l top bottom top_stub_x bottom_stub_x
set capacitors {
    {xon_n.xcouple 8 504.96 7 7 xon_n.early xon_n.trip_gate 11.7 16.6}
    {xon_n.xcap_line 19.86 504.96 10 10 xon_n.late_line vss 25.06 31.46}
    {xoff_n.xcap_a 34.72 504.96 20 20 xoff_n.a vss 44.92 56.32}
    {xon_p.xcap_level 59.58 504.96 30 30 xon_p.level vss 74.78 91.18}
    {xon_p.xcap_floor 94.44 504.96 20 20 xon_p.vfloor vss 104.64 116.04}
    {xon_p.xcap_late 119.3 504.96 11 11 xon_p.late_gate vdda 125 131.9}
    {xon_p.xcap_hold 135.16 504.96 22 22 xon_p.hold vss 146.36 158.76}
    {xoff_p.xcap_a 162.02 504.96 20 20 xoff_p.a vdda 172.22 183.62}
    {xon_p.xcap_boost 186.88 504.96 10 10 xon_p.boost_ref vdda 192.08 198.48}
    {xon_p.xcouple_boost 201.74 504.96 4 4 xon_p.early_b xon_p.boost_gate 203.94 207.34}
}

# TRACKS: channel net y width x0 x1
set tracks {
    {power_n pgnd 21.2 2 4.15 37.935}
    {power_n sw 23.6 2 7.795 63.525}
    {power_n gn 25.6 1.2 32.285 175.1}
    {power_n vout 27.6 2 39.425 61.545}

    {power_p vout 30.2 2 6.65 86.705}
    {power_p sw 32.6 2 7.795 87.495}
    {power_p gp 34.6 1.2 87.585 172.6}

    {driver_n_n vdda 71.3 0.4 1.15 86.3}
    {driver_n_n xdriver_n.xcontrol.stop 71.3 0.4 93.095 97.55}
    {driver_n_n xdriver_n.xcontrol.xstop_b.mid 71.3 0.4 100.045 102.535}
    {driver_n_n xdriver_n.xcontrol.late_b 71.3 0.4 108.575 110.55}
    {driver_n_n xdriver_n.xcontrol.xlate_b.mid2 71.3 0.4 112.945 115.435}
    {driver_n_n xdriver_n.xcontrol.settled 71.3 0.4 118.895 123.3}
    {driver_n_n xdriver_n.xcontrol.xoffset.slow 71.3 0.4 134.015 146.955}
    {driver_n_n xdriver_n.xcontrol.xtimer.slow 71.3 0.4 148.835 158.795}
    {driver_n_n xdriver_n.gn_b 71.3 0.4 163.255 165.05}
    {driver_n_n xdriver_n.pull_down 71.3 0.4 167.2 175.065}
    {driver_n_n vss 72.1 0.4 6.65 173.485}
    {driver_n_n xdriver_n.xcontrol.ready_b 72.9 0.4 7.795 28.135}
    {driver_n_n armed_n 72.9 0.4 37.545 43.05}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xy.mid 72.9 0.4 44.495 46.985}
    {driver_n_n xdriver_n.xcontrol.stop_all_b 72.9 0.4 48.865 56.55}
    {driver_n_n xdriver_n.xcontrol.go_b 72.9 0.4 58.185 62.55}
    {driver_n_n xdriver_n.drive_b 72.9 0.4 66.925 161.375}
    {driver_n_n xdriver_n.pull_up_b 72.9 0.4 166.2 167.535}
    {driver_n_n ready 73.7 0.4 9.375 89.55}
    {driver_n_n xdriver_n.xcontrol.stop_late 73.7 0.4 95.675 107.8}
    {driver_n_n xdriver_n.xcontrol.xlate_b.mid1 73.7 0.4 110.365 112.855}
    {driver_n_n xdriver_n.xcontrol.xsettled.slow 73.7 0.4 124.055 133.715}
    {driver_n_n offset_n 73.7 0.4 144.45 145.55}
    {driver_n_n xdriver_n.stage1 73.7 0.4 159.095 171.695}
    {driver_n_n xdriver_n.xcontrol.set_b 74.5 0.4 10.375 17.815}
    {driver_n_n xdriver_n.xcontrol.enable 74.5 0.4 23.275 81.105}
    {driver_n_n xdriver_n.xcontrol.hold_b 74.5 0.4 83.775 88.635}
    {driver_n_n xdriver_n.xcontrol.stop_b 74.5 0.4 98.255 99.955}
    {driver_n_n xdriver_n.xcontrol.cond_b 74.5 0.4 103.415 117.015}
    {driver_n_n on_p 75.3 0.4 11.955 152.8}
    {driver_n_n xdriver_n.xcontrol.set 76.1 0.4 15.535 35.8}
    {driver_n_n on_n 76.1 0.4 39.95 162.375}
    {driver_n_n xdriver_n.xcontrol.xstop_all.cd_b 76.9 0.4 18.115 48.565}
    {driver_n_n xdriver_n.xcontrol.hold_reset 76.9 0.4 51.445 61.465}
    {driver_n_n request_n 76.9 0.4 63.345 80.3}
    {driver_n_n xdriver_n.xcontrol.crossed 76.9 0.4 86.355 138.295}
    {driver_n_n xdriver_n.xcontrol.armed_b 77.7 0.4 24.855 43.405}
    {driver_n_n xdriver_n.xcontrol.xstop_all.ab_b 77.7 0.4 45.285 94.795}
    {driver_n_n xdriver_n.xcontrol.timer 77.7 0.4 111.155 148.05}
    {driver_n_n xdriver_n.xcontrol.stop_all 78.5 0.4 43.705 51.145}
    {driver_n_n xdriver_n.xcontrol.hold 78.5 0.4 53.025 86.055}
    {driver_n_n xdriver_n.xcontrol.xhold_reset.mid 79.3 0.4 52.235 54.725}
    {driver_n_n xdriver_n.xcontrol.xhold.mid 79.3 0.4 57.395 59.885}
    {driver_n_n xdriver_n.xcontrol.xgo_b.mid 79.3 0.4 62.555 65.045}
    {driver_n_n xdriver_n.xcontrol.xdrive.low 79.3 0.4 67.715 76.945}
    {driver_n_n cond_n 80.1 0.4 68.505 127.635}
    {driver_n_n xdriver_n.xcontrol.crossed_b 80.9 0.4 71.085 120.595}
    {driver_n_n xdriver_n.xcontrol.xdrive.set 81.7 0.4 75.455 80.315}
    {driver_n_n gn 82.9 1.2 165.835 175.1}

    {driver_n_p vdrv 84.3 0.4 6.65 176.645}
    {driver_n_p xdriver_n.xcontrol.ready_b 85.1 0.4 7.795 29.715}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.mid 85.1 0.4 33.385 37.455}
    {driver_n_p on_n 85.1 0.4 39.95 162.375}
    {driver_n_p xdriver_n.pull_up_b 85.1 0.4 166.2 178.225}
    {driver_n_p ready 85.9 0.4 9.375 89.55}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.mid 85.9 0.4 91.515 95.585}
    {driver_n_p xdriver_n.xcontrol.stop_b 85.9 0.4 98.255 102.535}
    {driver_n_p xdriver_n.xcontrol.late_b 85.9 0.4 108.575 115.435}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.mid 85.9 0.4 117.315 121.385}
    {driver_n_p xdriver_n.xcontrol.xsettled.slow 85.9 0.4 124.055 126.05}
    {driver_n_p xdriver_n.xcontrol.xoffset.slow 85.9 0.4 134.015 146.955}
    {driver_n_p xdriver_n.xcontrol.xtimer.slow 85.9 0.4 148.835 150.8}
    {driver_n_p xdriver_n.stage1 85.9 0.4 159.095 171.695}
    {driver_n_p xdriver_n.xcontrol.xset_b.mid 86.7 0.4 10.375 14.445}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.mid 86.7 0.4 18.115 22.185}
    {driver_n_p xdriver_n.xcontrol.armed_b 86.7 0.4 25.645 43.405}
    {driver_n_p xdriver_n.xcontrol.xstop_all.ab_b 86.7 0.4 45.285 94.795}
    {driver_n_p xdriver_n.xcontrol.cond_b 86.7 0.4 103.415 117.015}
    {driver_n_p xdriver_n.xcontrol.settled 86.7 0.4 118.895 123.3}
    {driver_n_p offset_n 86.7 0.4 144.45 145.55}
    {driver_n_p xdriver_n.gn_b 86.7 0.4 163.255 165.05}
    {driver_n_p xdriver_n.pull_down 86.7 0.4 167.2 170.115}
    {driver_n_p on_p 87.5 0.4 11.955 152.8}
    {driver_n_p xdriver_n.xcontrol.set_b 88.3 0.4 12.7 17.815}
    {driver_n_p xdriver_n.xcontrol.xstop_all.cd_b 88.3 0.4 20.45 48.565}
    {driver_n_p xdriver_n.xcontrol.hold_reset 88.3 0.4 51.445 61.465}
    {driver_n_p request_n 88.3 0.4 63.345 80.3}
    {driver_n_p xdriver_n.xcontrol.hold_b 88.3 0.4 83.775 88.635}
    {driver_n_p xdriver_n.xcontrol.stop 88.3 0.4 93.095 97.55}
    {driver_n_p xdriver_n.xcontrol.timer 88.3 0.4 111.155 148.05}
    {driver_n_p xdriver_n.xcontrol.set 89.1 0.4 15.535 35.8}
    {driver_n_p armed_n 89.1 0.4 37.545 43.05}
    {driver_n_p xdriver_n.xcontrol.stop_all_b 89.1 0.4 48.865 56.55}
    {driver_n_p xdriver_n.xcontrol.go_b 89.1 0.4 58.185 65.045}
    {driver_n_p xdriver_n.drive_b 89.1 0.4 66.925 161.375}
    {driver_n_p xdriver_n.xcontrol.xenable.mid1 89.9 0.4 23.275 28.135}
    {driver_n_p xdriver_n.xcontrol.enable 89.9 0.4 30.015 83.475}
    {driver_n_p xdriver_n.xcontrol.xcrossed.mid 89.9 0.4 86.355 90.425}
    {driver_n_p xdriver_n.xcontrol.stop_late 89.9 0.4 95.675 107.8}
    {driver_n_p xdriver_n.xcontrol.xenable.mid2 90.7 0.4 26.645 31.505}
    {driver_n_p xdriver_n.xcontrol.xarmed.mid 90.7 0.4 38.545 42.615}
    {driver_n_p xdriver_n.xcontrol.hold 90.7 0.4 53.025 86.055}
    {driver_n_p xdriver_n.xcontrol.crossed 90.7 0.4 88.935 136.295}
    {driver_n_p xdriver_n.xcontrol.stop_all 91.5 0.4 43.705 51.145}
    {driver_n_p xdriver_n.xcontrol.xdrive.stop_mid 91.5 0.4 67.715 72.575}
    {driver_n_p xdriver_n.xcontrol.xdrive.mid 91.5 0.4 74.455 82.685}
    {driver_n_p cond_n 92.3 0.4 69.2 127.335}
    {driver_n_p xdriver_n.xcontrol.crossed_b 93.1 0.4 72.665 120.595}
    {driver_n_p gn 94.3 1.2 165.835 177.435}

    {driver_p_n vss 122.5 0.4 6.65 178.595}
    {driver_p_n xdriver_p.xcontrol.ready_b 123.3 0.4 7.795 28.135}
    {driver_p_n armed_p 123.3 0.4 37.545 42.05}
    {driver_p_n xdriver_p.xcontrol.stop_all 123.3 0.4 43.705 51.145}
    {driver_p_n xdriver_p.xcontrol.hold 123.3 0.4 53.025 86.055}
    {driver_p_n xdriver_p.xcontrol.stop 123.3 0.4 93.095 97.55}
    {driver_p_n xdriver_p.xcontrol.xstop_b.mid 123.3 0.4 100.045 102.535}
    {driver_p_n xdriver_p.xcontrol.late_b 123.3 0.4 108.575 110.55}
    {driver_p_n xdriver_p.xcontrol.xlate_b.mid2 123.3 0.4 112.945 115.435}
    {driver_p_n xdriver_p.xcontrol.settled 123.3 0.4 118.895 123.3}
    {driver_p_n xdriver_p.xcontrol.xoffset.slow 123.3 0.4 134.015 146.955}
    {driver_p_n xdriver_p.xcontrol.xtimer.slow 123.3 0.4 148.835 158.795}
    {driver_p_n xdriver_p.pull_up_b 123.3 0.4 161.675 164.05}
    {driver_p_n ready 124.1 0.4 9.375 89.55}
    {driver_p_n xdriver_p.xcontrol.stop_late 124.1 0.4 95.675 107.8}
    {driver_p_n xdriver_p.xcontrol.xlate_b.mid1 124.1 0.4 110.365 112.855}
    {driver_p_n xdriver_p.xcontrol.xsettled.slow 124.1 0.4 124.055 133.715}
    {driver_p_n offset_p 124.1 0.4 144.675 177.8}
    {driver_p_n xdriver_p.xcontrol.set_b 124.9 0.4 10.375 17.815}
    {driver_p_n xdriver_p.xcontrol.enable 124.9 0.4 23.275 81.105}
    {driver_p_n xdriver_p.xcontrol.hold_b 124.9 0.4 83.775 88.635}
    {driver_p_n xdriver_p.xcontrol.stop_b 124.9 0.4 98.255 99.955}
    {driver_p_n xdriver_p.xcontrol.cond_b 124.9 0.4 103.415 117.015}
    {driver_p_n xdriver_p.pull_down 124.9 0.4 164.255 179.385}
    {driver_p_n on_n 125.7 0.4 11.955 41.05}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xy.mid 125.7 0.4 44.495 46.985}
    {driver_p_n xdriver_p.xcontrol.stop_all_b 125.7 0.4 48.865 56.55}
    {driver_p_n xdriver_p.xcontrol.go_b 125.7 0.4 58.185 62.55}
    {driver_p_n xdriver_p.drive_b 125.7 0.4 66.925 167.325}
    {driver_p_n xdriver_p.xcontrol.set 126.5 0.4 15.535 35.8}
    {driver_p_n on_p 126.5 0.4 40.125 159.795}
    {driver_p_n xdriver_p.xcontrol.xstop_all.cd_b 127.3 0.4 18.115 48.565}
    {driver_p_n xdriver_p.xcontrol.hold_reset 127.3 0.4 51.445 61.465}
    {driver_p_n request_p 127.3 0.4 63.345 81.3}
    {driver_p_n xdriver_p.xcontrol.crossed 127.3 0.4 86.355 138.295}
    {driver_p_n xdriver_p.xcontrol.armed_b 128.1 0.4 24.855 43.405}
    {driver_p_n xdriver_p.xcontrol.xstop_all.ab_b 128.1 0.4 45.285 94.795}
    {driver_p_n xdriver_p.xcontrol.timer 128.1 0.4 111.155 148.05}
    {driver_p_n xdriver_p.xcontrol.xhold_reset.mid 128.9 0.4 52.235 54.725}
    {driver_p_n xdriver_p.xcontrol.xhold.mid 128.9 0.4 57.395 59.885}
    {driver_p_n xdriver_p.xcontrol.xgo_b.mid 128.9 0.4 62.555 65.045}
    {driver_p_n xdriver_p.xcontrol.xdrive.low 128.9 0.4 67.715 76.945}
    {driver_p_n cond_p 129.7 0.4 68.505 127.635}
    {driver_p_n xdriver_p.xcontrol.crossed_b 130.5 0.4 71.085 120.595}
    {driver_p_n xdriver_p.xcontrol.xdrive.set 131.3 0.4 75.455 80.315}
    {driver_p_n gp 132.5 1.2 160.675 177.805}

    {driver_p_p vdrv 133.9 0.4 6.65 173.855}
    {driver_p_p xdriver_p.xcontrol.ready_b 134.7 0.4 7.795 29.715}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.mid 134.7 0.4 33.385 37.455}
    {driver_p_p on_p 134.7 0.4 40.125 159.795}
    {driver_p_p xdriver_p.pull_up_b 134.7 0.4 161.675 175.435}
    {driver_p_p ready 135.5 0.4 9.375 89.55}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.mid 135.5 0.4 91.515 95.585}
    {driver_p_p xdriver_p.xcontrol.stop_b 135.5 0.4 98.255 102.535}
    {driver_p_p xdriver_p.xcontrol.late_b 135.5 0.4 108.575 115.435}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.mid 135.5 0.4 117.315 121.385}
    {driver_p_p xdriver_p.xcontrol.xsettled.slow 135.5 0.4 124.055 126.05}
    {driver_p_p xdriver_p.xcontrol.xoffset.slow 135.5 0.4 134.015 146.955}
    {driver_p_p xdriver_p.xcontrol.xtimer.slow 135.5 0.4 148.835 150.8}
    {driver_p_p xdriver_p.pull_down 135.5 0.4 165.045 167.325}
    {driver_p_p xdriver_p.xcontrol.xset_b.mid 136.3 0.4 10.375 14.445}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.mid 136.3 0.4 18.115 22.185}
    {driver_p_p xdriver_p.xcontrol.armed_b 136.3 0.4 25.645 43.405}
    {driver_p_p xdriver_p.xcontrol.xstop_all.ab_b 136.3 0.4 45.285 94.795}
    {driver_p_p xdriver_p.xcontrol.cond_b 136.3 0.4 103.415 117.015}
    {driver_p_p xdriver_p.xcontrol.settled 136.3 0.4 118.895 123.3}
    {driver_p_p offset_p 136.3 0.4 144.675 177.8}
    {driver_p_p on_n 137.1 0.4 11.955 41.05}
    {driver_p_p xdriver_p.xcontrol.stop_all 137.1 0.4 43.705 51.145}
    {driver_p_p xdriver_p.xcontrol.hold 137.1 0.4 53.025 86.055}
    {driver_p_p xdriver_p.xcontrol.crossed 137.1 0.4 88.935 136.295}
    {driver_p_p xdriver_p.xcontrol.set_b 137.9 0.4 12.7 17.815}
    {driver_p_p xdriver_p.xcontrol.xstop_all.cd_b 137.9 0.4 20.45 48.565}
    {driver_p_p xdriver_p.xcontrol.hold_reset 137.9 0.4 51.445 61.465}
    {driver_p_p request_p 137.9 0.4 63.345 81.3}
    {driver_p_p xdriver_p.xcontrol.hold_b 137.9 0.4 83.775 88.635}
    {driver_p_p xdriver_p.xcontrol.stop 137.9 0.4 93.095 97.55}
    {driver_p_p xdriver_p.xcontrol.timer 137.9 0.4 111.155 148.05}
    {driver_p_p xdriver_p.xcontrol.set 138.7 0.4 15.535 35.8}
    {driver_p_p armed_p 138.7 0.4 37.545 42.05}
    {driver_p_p xdriver_p.xcontrol.stop_all_b 138.7 0.4 48.865 56.55}
    {driver_p_p xdriver_p.xcontrol.go_b 138.7 0.4 58.185 65.045}
    {driver_p_p xdriver_p.drive_b 138.7 0.4 66.925 168.905}
    {driver_p_p xdriver_p.xcontrol.xenable.mid1 139.5 0.4 23.275 28.135}
    {driver_p_p xdriver_p.xcontrol.enable 139.5 0.4 30.015 83.475}
    {driver_p_p xdriver_p.xcontrol.xcrossed.mid 139.5 0.4 86.355 90.425}
    {driver_p_p xdriver_p.xcontrol.stop_late 139.5 0.4 95.675 107.8}
    {driver_p_p xdriver_p.xcontrol.xenable.mid2 140.3 0.4 26.645 31.505}
    {driver_p_p xdriver_p.xcontrol.xarmed.mid 140.3 0.4 38.545 42.615}
    {driver_p_p xdriver_p.xcontrol.xdrive.stop_mid 140.3 0.4 67.715 72.575}
    {driver_p_p xdriver_p.xcontrol.xdrive.mid 140.3 0.4 74.455 82.685}
    {driver_p_p cond_p 141.1 0.4 69.295 127.55}
    {driver_p_p xdriver_p.xcontrol.crossed_b 141.9 0.4 72.665 120.595}
    {driver_p_p gp 143.1 1.2 160.675 174.645}

    {resistors xstartup.string_top 214.46 0.4 8.45 9.55}
    {resistors xstartup.string_mid 214.46 0.4 59.2 147.35}
    {resistors vss 215.26 0.4 99.45 202.35}
    {resistors xstartup.degen 216.06 0.4 107.45 151.35}

    {clamp_n vss 230.36 0.4 6.65 139.955}
    {clamp_n vdda 231.16 0.4 21.875 86.3}
    {clamp_n xstartup.shunt_gate 231.96 0.4 30.565 34.05}
    {clamp_n xstartup.cascode 231.96 0.4 49.095 55.165}
    {clamp_n xstartup.mirror 231.96 0.4 75.575 134.795}
    {clamp_n xstartup.sense 232.76 0.4 51.175 136.875}
    {clamp_n xstartup.trip 233.56 0.4 51.95 53.05}
    {clamp_n xstartup.string_mid 233.56 0.4 55.255 60.3}
    {clamp_n xstartup.degen 233.56 0.4 76.865 136.085}

    {clamp_p vdda 234.56 0.4 6.65 86.3}
    {clamp_p xstartup.string_top 235.36 0.4 7.795 21.575}
    {clamp_p xstartup.shunt_gate 235.36 0.4 32.95 34.845}
    {clamp_p xstartup.sense 235.36 0.4 48.095 103.3}
    {clamp_p xstartup.trip 236.16 0.4 35.725 61.035}
    {clamp_p xstartup.mirror 236.16 0.4 65.415 101.55}

    {off_n_n vss 263.96 0.4 6.65 125.475}
    {off_n_n xoff_n.x 264.76 0.4 8.73 87.3}
    {off_n_n xoff_n.a 264.76 0.4 115.535 122.395}
    {off_n_n xoff_n.y 265.56 0.4 37.73 47.815}
    {off_n_n ibp 265.56 0.4 49.195 69.455}
    {off_n_n offset_n 265.56 0.4 71.335 145.55}
    {off_n_n on_n 266.36 0.4 39.95 85.435}
    {off_n_n vdda 267.16 0.4 41.455 86.3}
    {off_n_n sw 268.76 2 43.95 121.605}
    {off_n_n xoff_n.z 270.36 0.4 52.775 64.05}
    {off_n_n xoff_n.offset_tail 270.36 0.4 66.675 71.245}
    {off_n_n xoff_n.s 270.36 0.4 83.945 120.315}
    {off_n_n xoff_n.park 271.16 0.4 57.145 59.635}
    {off_n_n cond_n 271.16 0.4 61.515 70.3}
    {off_n_n xoff_n.on_b 271.96 0.4 60.515 78.8}
    {off_n_n xoff_n.offset_b 272.76 0.4 69.755 75.3}

    {off_n_p vdda 273.76 0.4 6.65 110.075}
    {off_n_p on_n 274.56 0.4 39.95 80.275}
    {off_n_p ibn 274.56 0.4 87.815 106.995}
    {off_n_p xoff_n.y 275.36 0.4 44.535 52.475}
    {off_n_p xoff_n.cond_mid 275.36 0.4 61.515 65.585}
    {off_n_p xoff_n.offset_b 275.36 0.4 69.755 77.695}
    {off_n_p xoff_n.x_on 275.36 0.4 80.575 106.205}
    {off_n_p xoff_n.x 276.16 0.4 46.115 104.915}
    {off_n_p xoff_n.z 276.96 0.4 50.195 66.375}
    {off_n_p offset_n 276.96 0.4 71.335 145.55}
    {off_n_p xoff_n.on_b 277.76 0.4 63.095 82.855}
    {off_n_p xoff_n.a 277.76 0.4 98.055 118.05}
    {off_n_p cond_n 278.56 0.4 64.095 70.3}
    {off_n_p xoff_n.x_offset 278.56 0.4 75.415 103.125}

    {off_p_n vss 300.36 0.4 6.65 192.685}
    {off_p_n xoff_p.x 301.16 0.4 8.73 155.065}
    {off_p_n xoff_p.offset_late 301.16 0.4 162.105 178.8}
    {off_p_n xoff_p.z_on 301.16 0.4 180.375 184.445}
    {off_p_n xoff_p.z_b 301.16 0.4 189.695 191.55}
    {off_p_n ibp 301.96 0.4 57.7 124.765}
    {off_p_n cond_p 301.96 0.4 126.45 188.815}
    {off_p_n xoff_p.y 302.76 0.4 90.73 185.55}
    {off_p_n xoff_p.a 303.56 0.4 121.985 128.55}
    {off_p_n xoff_p.x_on 303.56 0.4 137.175 167.385}
    {off_p_n xoff_p.on_b 303.56 0.4 172.635 187.815}
    {off_p_n xoff_p.m 304.36 0.4 137.965 157.145}
    {off_p_n xoff_p.offset_b 304.36 0.4 175.215 180.3}
    {off_p_n xoff_p.z 304.36 0.4 182.955 194.55}
    {off_p_n xoff_p.x_offset 305.16 0.4 140.255 161.225}
    {off_p_n offset_p 305.16 0.4 176.7 177.8}
    {off_p_n on_p 305.96 0.4 151.7 182.655}

    {off_p_p vdda 306.96 0.4 6.65 216.325}
    {off_p_p xoff_p.s 307.76 0.4 9.2 170.755}
    {off_p_p xoff_p.offset_b 307.76 0.4 175.215 180.3}
    {off_p_p xoff_p.y 307.76 0.4 184.45 208.875}
    {off_p_p ibn 308.56 0.4 93.7 217.115}
    {off_p_p vss 309.36 0.4 99.45 132.505}
    {off_p_p xoff_p.x 309.36 0.4 141.95 199.635}
    {off_p_p xoff_p.a 310.16 0.4 125.065 129.925}
    {off_p_p on_p 310.16 0.4 151.7 198.635}
    {off_p_p cond_p 310.96 0.4 126.45 186.235}
    {off_p_p xoff_p.z_b 310.96 0.4 189.695 191.55}
    {off_p_p xoff_p.park 310.96 0.4 196.355 200.925}
    {off_p_p xoff_p.replica_s 311.76 0.4 127.645 131.715}
    {off_p_p xoff_p.on_b 311.76 0.4 171.635 187.815}
    {off_p_p xoff_p.z 311.76 0.4 192.275 215.035}
    {off_p_p xoff_p.m 312.56 0.4 130.225 146.05}
    {off_p_p offset_p 312.56 0.4 176.7 177.8}
    {off_p_p xoff_p.cond_mid 312.56 0.4 186.325 188.815}
    {off_p_p xoff_p.offset_late 313.36 0.4 177.7 178.8}
    {off_p_p xoff_p.late_tail 314.16 0.4 178.585 202.715}

    {sense_p sw_sense 339.96 0.4 6.65 52.55}
    {sense_p xoff_p.s 340.76 0.4 7.795 10.3}
    {sense_p xon_p.armed_b 340.76 0.4 13.535 111.55}
    {sense_p xoff_p.a 341.56 0.4 10.165 128.55}
    {sense_p xon_p.late_b 342.36 0.4 11.165 114.3}

    {on_p_n_a vss 347.66 0.4 6.65 125.185}
    {on_p_n_a xon_p.boost_ref 348.46 0.4 8.73 120.315}
    {on_p_n_a ibp 349.26 0.4 57.7 123.395}
    {on_p_n_a request_p 350.06 0.4 80.2 124.395}
    {on_p_n_a xon_p.early_b 350.86 0.4 91.7 125.975}
    {on_p_n_a xon_p.boost_gate 351.66 0.4 110.73 120.3}

    {on_p_p_a vdda 352.66 0.4 6.65 147.265}
    {on_p_p_a xon_p.early_top 353.46 0.4 35.7 126.975}
    {on_p_p_a request_p 354.26 0.4 80.2 124.395}
    {on_p_p_a xon_p.early_b 355.06 0.4 91.7 125.975}
    {on_p_p_a vss 355.86 0.4 99.45 148.055}
    {on_p_p_a xon_p.boost_ref 356.66 0.4 114.45 116.735}
    {on_p_p_a xon_p.boost_gate 356.66 0.4 118.615 120.3}

    {on_p_n_b vss 382.46 0.4 6.65 148.225}
    {on_p_n_b xon_p.vfloor 383.26 0.4 7.795 77.225}
    {on_p_n_b xon_p.late_c 383.26 0.4 83.055 88.915}
    {on_p_n_b xon_p.late_gate 383.26 0.4 96.955 119.3}
    {on_p_n_b xon_p.cut_mid 383.26 0.4 125.175 136.985}
    {on_p_n_b xon_p.gate_on 383.26 0.4 139.655 143.935}
    {on_p_n_b xon_p.level 384.06 0.4 37.695 67.695}
    {on_p_n_b xon_p.ready_b 384.06 0.4 77.315 90.55}
    {on_p_n_b xon_p.armed_late 384.06 0.4 100.035 101.55}
    {on_p_n_b xon_p.armed_b 384.06 0.4 110.45 115.635}
    {on_p_n_b xon_p.late_d 384.06 0.4 128.45 138.775}
    {on_p_n_b ibp 384.86 0.4 39.775 99.735}
    {on_p_n_b xon_p.armed_slow 384.86 0.4 101.615 107.395}
    {on_p_n_b xon_p.late_b 384.86 0.4 113.2 114.3}
    {on_p_n_b xon_p.gate_late 384.86 0.4 130.2 131.3}
    {on_p_n_b xon_p.cut 384.86 0.4 132.7 136.195}
    {on_p_n_b armed_p 385.66 0.4 40.95 113.055}
    {on_p_n_b xon_p.gate_off 385.66 0.4 131.915 141.355}
    {on_p_n_b vdda 386.46 0.4 43.855 86.3}
    {on_p_n_b ready 386.46 0.4 88.45 127.455}
    {on_p_n_b xon_p.hold 387.26 0.4 47.225 82.175}
    {on_p_n_b xon_p.early_b 388.06 0.4 48.225 92.8}
    {on_p_n_b sw_sense 388.86 0.4 51.45 65.405}
    {on_p_n_b gp 390.06 1.2 148.315 172.6}

    {on_p_p_b vdda 391.46 0.4 6.65 144.725}
    {on_p_p_b xon_p.vfloor 392.26 0.4 17.875 55.8}
    {on_p_p_b xon_p.restore_mid 392.26 0.4 73.155 95.865}
    {on_p_p_b xon_p.armed_slow 392.26 0.4 101.615 107.395}
    {on_p_p_b xon_p.armed_b 392.26 0.4 110.45 111.55}
    {on_p_p_b xon_p.late_b 392.26 0.4 113.2 117.425}
    {on_p_p_b xon_p.gate_late 392.26 0.4 129.335 131.3}
    {on_p_p_b xon_p.gate_on 392.26 0.4 141.95 143.935}
    {on_p_p_b ibn 393.06 0.4 23.955 94.8}
    {on_p_p_b xon_p.late_d 393.06 0.4 115.935 129.55}
    {on_p_p_b xon_p.gate_off 393.06 0.4 131.915 141.355}
    {on_p_p_b xon_p.early_top 393.86 0.4 24.955 36.8}
    {on_p_p_b armed_p 393.86 0.4 40.95 113.055}
    {on_p_p_b xon_p.late_gate 393.86 0.4 117.515 122.295}
    {on_p_p_b xon_p.hold 394.66 0.4 31.035 79.3}
    {on_p_p_b xon_p.late_c 394.66 0.4 86.45 128.455}
    {on_p_p_b xon_p.early_b 395.46 0.4 35.115 95.075}
    {on_p_p_b xon_p.cut 396.26 0.4 36.695 133.8}
    {on_p_p_b sw_sense 397.06 0.4 51.45 75.435}
    {on_p_p_b ready 397.06 0.4 88.45 124.875}
    {on_p_p_b xon_p.ready_b 397.86 0.4 89.215 90.55}
    {on_p_p_b xon_p.armed_late 397.86 0.4 95.955 101.55}
    {on_p_p_b gp 399.06 1.2 144.815 172.6}

    {on_n_n_a vss 427.26 0.4 6.65 127.955}
    {on_n_n_a xon_n.ref 428.06 0.4 39.165 90.105}
    {on_n_n_a xon_n.trip 428.06 0.4 92.485 126.165}
    {on_n_n_a ibp 428.86 0.4 57.7 116.845}
    {on_n_n_a xon_n.trip_b 428.86 0.4 123.885 129.55}
    {on_n_n_a request_n 429.66 0.4 79.2 127.165}
    {on_n_n_a vdda 430.46 0.4 85.2 114.265}
    {on_n_n_a xon_n.trip_gate 431.26 0.4 85.68 87.3}
    {on_n_n_a xon_n.enable_b 431.26 0.4 89.45 123.585}

    {on_n_p_a vdda 432.26 0.4 6.65 127.955}
    {on_n_p_a xon_n.ref 433.06 0.4 40.165 42.445}
    {on_n_p_a request_n 433.06 0.4 79.2 128.745}
    {on_n_p_a xon_n.trip_gate 433.86 0.4 86.2 117.635}
    {on_n_p_a xon_n.trip_b 433.86 0.4 123.885 129.55}
    {on_n_p_a xon_n.enable_b 434.66 0.4 89.45 121.005}
    {on_n_p_a xon_n.trip 435.46 0.4 114.565 126.165}
    {on_n_p_a xon_n.trip_supply 436.26 0.4 115.355 120.215}

    {on_n_n_b vss 462.06 0.4 6.65 157.735}
    {on_n_n_b ibp 462.86 0.4 7.795 58.8}
    {on_n_n_b xon_n.late_drain 462.86 0.4 62.885 78.275}
    {on_n_n_b xon_n.enable 462.86 0.4 80.945 82.8}
    {on_n_n_b xon_n.enable_mid 462.86 0.4 87.105 91.175}
    {on_n_n_b xon_n.hold 463.66 0.4 26.745 158.525}
    {on_n_n_b xon_n.late_line 464.46 0.4 38.7 65.665}
    {on_n_n_b xon_n.high_b 464.46 0.4 68.45 69.55}
    {on_n_n_b xon_n.gate_low 464.46 0.4 73.45 79.065}
    {on_n_n_b xon_n.enable_b 464.46 0.4 83.525 90.55}
    {on_n_n_b armed_n 465.26 0.4 41.95 91.965}
    {on_n_n_b sw 466.86 2 43.95 70.825}
    {on_n_n_b xon_n.early 468.46 0.4 55.935 61.795}
    {on_n_n_b xon_n.restore 468.46 0.4 65.965 72.8}
    {on_n_n_b xon_n.late_mid 468.46 0.4 76.785 80.855}
    {on_n_n_b ready 468.46 0.4 88.45 89.55}
    {on_n_n_b gn 469.66 1.2 75.285 175.1}
    {on_n_n_b xon_n.pump 470.86 0.4 79.365 97.3}

    {on_n_p_b vdda 471.86 0.4 6.65 123.365}
    {on_n_p_b ibn 472.66 0.4 7.795 94.8}
    {on_n_p_b vss 472.66 0.4 99.45 124.155}
    {on_n_p_b xon_n.late_line 473.46 0.4 32.825 39.8}
    {on_n_p_b armed_n 473.46 0.4 41.95 94.545}
    {on_n_p_b xon_n.early_supply 474.26 0.4 42.985 50.555}
    {on_n_p_b xon_n.high_b 474.26 0.4 68.45 73.405}
    {on_n_p_b xon_n.enable 474.26 0.4 81.7 82.8}
    {on_n_p_b xon_n.hold 474.26 0.4 84.525 101.285}
    {on_n_p_b sw 475.86 2 43.95 70.825}
    {on_n_p_b xon_n.enable_b 477.46 0.4 44.565 90.55}
    {on_n_p_b xon_n.pump 477.46 0.4 94.845 102.075}
    {on_n_p_b xon_n.early 478.26 0.4 45.565 103.075}
    {on_n_p_b xon_n.restore 479.06 0.4 71.7 92.965}
    {on_n_p_b xon_n.gate_low 479.86 0.4 73.45 74.55}
    {on_n_p_b ready 479.86 0.4 86.105 89.55}
    {on_n_p_b gn 481.06 1.2 75.785 175.1}

    {capacitors xon_n.early 497.76 0.4 11.35 59.8}
    {capacitors xon_p.hold 497.76 0.4 78.2 146.71}
    {capacitors xon_n.trip_gate 498.56 0.4 16.25 87.3}
    {capacitors xon_p.early_b 498.56 0.4 91.7 204.29}
    {capacitors xon_n.late_line 499.36 0.4 24.71 39.8}
    {capacitors xoff_n.a 499.36 0.4 44.57 118.05}
    {capacitors xoff_p.a 499.36 0.4 127.45 172.57}
    {capacitors vss 500.16 0.4 31.11 159.11}
    {capacitors xon_p.vfloor 500.96 0.4 54.7 104.99}
    {capacitors xon_p.boost_ref 500.96 0.4 114.45 192.43}
    {capacitors xon_p.level 501.76 0.4 56.7 75.13}
    {capacitors vdda 501.76 0.4 85.2 198.83}
    {capacitors xon_p.late_gate 502.56 0.4 118.2 125.35}
    {capacitors xon_p.boost_gate 503.36 0.4 119.2 207.69}
}

# TRUNKS: net x y0 y1 width
set trunks {
    {xstartup.string_top 9 214.46 235.36 0.4}
    {xoff_p.s 9.75 307.76 340.76 0.4}
    {xdriver_n.xcontrol.set_b 13.25 74.5 88.3 0.4}
    {xdriver_p.xcontrol.set_b 13.25 124.9 137.9 0.4}
    {xdriver_n.xcontrol.ready_b 20 72.9 85.1 0.4}
    {xdriver_p.xcontrol.ready_b 20 123.3 134.7 0.4}
    {xdriver_n.xcontrol.xstop_all.cd_b 21 76.9 88.3 0.4}
    {xdriver_p.xcontrol.xstop_all.cd_b 21 127.3 137.9 0.4}
    {xdriver_n.xcontrol.enable 32 74.5 89.9 0.4}
    {xdriver_p.xcontrol.enable 32 124.9 139.5 0.4}
    {xstartup.shunt_gate 33.5 231.96 235.36 0.4}
    {xdriver_n.xcontrol.set 35.25 76.1 89.1 0.4}
    {xdriver_p.xcontrol.set 35.25 126.5 138.7 0.4}
    {xdriver_n.xcontrol.armed_b 36.25 77.7 86.7 0.4}
    {xdriver_p.xcontrol.armed_b 36.25 128.1 136.3 0.4}
    {xon_p.early_top 36.25 353.46 393.86 0.4}
    {xon_n.late_line 39.25 464.46 499.36 0.4}
    {on_n 40.5 76.1 274.56 0.4}
    {armed_p 41.5 123.3 393.86 0.4}
    {xon_n.ref 41.5 428.06 433.06 0.4}
    {armed_n 42.5 72.9 473.46 0.4}
    {sw 44.5 23.6 475.86 0.4}
    {xoff_n.y 45.5 265.56 275.36 0.4}
    {xdriver_n.xcontrol.stop_all 46.75 78.5 91.5 0.4}
    {xdriver_p.xcontrol.stop_all 46.75 123.3 137.1 0.4}
    {vout 48.5 27.6 30.2 0.4}
    {sw_sense 52 339.96 397.06 0.4}
    {xstartup.trip 52.5 233.56 236.16 0.4}
    {xdriver_n.xcontrol.hold_reset 54.5 76.9 88.3 0.4}
    {xdriver_p.xcontrol.hold_reset 54.5 127.3 137.9 0.4}
    {xon_p.vfloor 55.25 383.26 500.96 0.4}
    {xdriver_n.xcontrol.stop_all_b 56 72.9 89.1 0.4}
    {xdriver_p.xcontrol.stop_all_b 56 125.7 138.7 0.4}
    {xon_p.level 57.25 384.06 501.76 0.4}
    {ibp 58.25 265.56 462.86 0.4}
    {xon_n.early 59.25 468.46 497.76 0.4}
    {xdriver_n.xcontrol.hold 59.5 78.5 90.7 0.4}
    {xdriver_p.xcontrol.hold 59.5 123.3 137.1 0.4}
    {xstartup.string_mid 59.75 214.46 233.56 0.4}
    {xdriver_n.xcontrol.go_b 62 72.9 89.1 0.4}
    {xdriver_p.xcontrol.go_b 62 125.7 138.7 0.4}
    {xoff_n.z 63.5 270.36 276.96 0.4}
    {xon_n.high_b 69 464.46 474.26 0.4}
    {cond_n 69.75 80.1 278.56 0.4}
    {xon_n.restore 72.25 468.46 479.06 0.4}
    {xdriver_n.drive_b 74 72.9 89.1 0.4}
    {xon_n.gate_low 74 464.46 479.86 0.4}
    {xoff_n.offset_b 74.75 272.76 275.36 0.4}
    {xdriver_p.drive_b 75.5 125.7 138.7 0.4}
    {xoff_n.on_b 78.25 271.96 277.76 0.4}
    {xon_p.hold 78.75 387.26 497.76 0.4}
    {request_n 79.75 76.9 433.06 0.4}
    {request_p 80.75 127.3 354.26 0.4}
    {xon_n.enable 82.25 462.86 474.26 0.4}
    {vdda 85.75 71.3 501.76 0.4}
    {xoff_n.x 86.75 264.76 276.16 0.4}
    {xon_n.trip_gate 86.75 431.26 498.56 0.4}
    {xon_p.late_c 87 383.26 394.66 0.4}
    {xdriver_n.xcontrol.hold_b 88 74.5 88.3 0.4}
    {xdriver_p.xcontrol.hold_b 88 124.9 137.9 0.4}
    {ready 89 73.7 479.86 0.4}
    {xon_n.enable_b 90 431.26 477.46 0.4}
    {xon_p.ready_b 90 384.06 397.86 0.4}
    {xdriver_n.xcontrol.xstop_all.ab_b 91.75 77.7 86.7 0.4}
    {xdriver_p.xcontrol.xstop_all.ab_b 91.75 128.1 136.3 0.4}
    {xon_p.early_b 92.25 350.86 498.56 0.4}
    {vdrv 92.75 84.3 133.9 0.4}
    {ibn 94.25 274.56 472.66 0.4}
    {xon_n.pump 96.75 470.86 477.46 0.4}
    {xdriver_n.xcontrol.stop 97 71.3 88.3 0.4}
    {xdriver_p.xcontrol.stop 97 123.3 137.9 0.4}
    {xon_n.hold 97.75 463.66 474.26 0.4}
    {xdriver_n.xcontrol.stop_b 99 74.5 85.9 0.4}
    {xdriver_p.xcontrol.stop_b 99 124.9 135.5 0.4}
    {vss 100 72.1 500.16 0.4}
    {xstartup.mirror 101 231.96 236.16 0.4}
    {xon_p.armed_late 101 384.06 397.86 0.4}
    {xdriver_n.xcontrol.crossed 101.25 76.9 90.7 0.4}
    {xdriver_p.xcontrol.crossed 101.25 127.3 137.1 0.4}
    {xstartup.sense 102.75 232.76 235.36 0.4}
    {xdriver_n.xcontrol.cond_b 104.75 74.5 86.7 0.4}
    {xdriver_p.xcontrol.cond_b 104.75 124.9 136.3 0.4}
    {xon_p.armed_slow 106 384.86 392.26 0.4}
    {xdriver_n.xcontrol.stop_late 107.25 73.7 89.9 0.4}
    {xdriver_p.xcontrol.stop_late 107.25 124.1 139.5 0.4}
    {xstartup.degen 108 216.06 233.56 0.4}
    {xdriver_n.xcontrol.late_b 110 71.3 85.9 0.4}
    {xdriver_p.xcontrol.late_b 110 123.3 135.5 0.4}
    {xon_p.armed_b 111 340.76 392.26 0.4}
    {xon_p.late_b 113.75 342.36 392.26 0.4}
    {xdriver_n.xcontrol.crossed_b 114 80.9 93.1 0.4}
    {xdriver_p.xcontrol.crossed_b 114 130.5 141.9 0.4}
    {xon_p.boost_ref 115 348.46 500.96 0.4}
    {xon_n.trip 116.5 428.06 435.46 0.4}
    {xoff_n.a 117.5 264.76 499.36 0.4}
    {xon_p.late_gate 118.75 383.26 502.56 0.4}
    {xon_p.boost_gate 119.75 351.66 503.36 0.4}
    {xdriver_n.xcontrol.settled 122.75 71.3 86.7 0.4}
    {xdriver_p.xcontrol.settled 122.75 123.3 136.3 0.4}
    {xdriver_n.xcontrol.xsettled.slow 125.5 73.7 85.9 0.4}
    {xdriver_p.xcontrol.xsettled.slow 125.5 124.1 135.5 0.4}
    {cond_p 127 129.7 310.96 0.4}
    {xoff_p.a 128 303.56 499.36 0.4}
    {xon_n.trip_b 129 428.86 433.86 0.4}
    {xon_p.late_d 129 384.06 393.06 0.4}
    {xon_p.gate_late 130.75 384.86 392.26 0.4}
    {xon_p.cut 133.25 384.86 396.26 0.4}
    {xon_p.gate_off 137.5 385.66 393.06 0.4}
    {xoff_p.x 142.5 301.16 309.36 0.4}
    {xon_p.gate_on 142.5 383.26 392.26 0.4}
    {xdriver_n.xcontrol.xoffset.slow 144 71.3 85.9 0.4}
    {xdriver_p.xcontrol.xoffset.slow 144 123.3 135.5 0.4}
    {offset_n 145 73.7 276.96 0.4}
    {xoff_p.m 145.5 304.36 312.56 0.4}
    {xdriver_n.xcontrol.timer 147.5 77.7 88.3 0.4}
    {xdriver_p.xcontrol.timer 147.5 128.1 137.9 0.4}
    {xdriver_n.xcontrol.xtimer.slow 150.25 71.3 85.9 0.4}
    {xdriver_p.xcontrol.xtimer.slow 150.25 123.3 135.5 0.4}
    {on_p 152.25 75.3 310.16 0.4}
    {xdriver_p.pull_up_b 163.5 123.3 134.7 0.4}
    {xdriver_n.gn_b 164.5 71.3 86.7 0.4}
    {xdriver_p.pull_down 166.25 124.9 135.5 0.4}
    {xdriver_n.pull_up_b 166.75 72.9 85.1 0.4}
    {xdriver_n.pull_down 167.75 71.3 86.7 0.4}
    {xdriver_n.stage1 168.75 73.7 85.9 0.4}
    {gp 171.25 34.6 399.06 2}
    {gn 173.75 25.6 481.06 2}
    {xoff_p.on_b 175.5 303.56 311.76 0.4}
    {offset_p 177.25 124.1 312.56 0.4}
    {xoff_p.offset_late 178.25 301.16 313.36 0.4}
    {xoff_p.offset_b 179.75 304.36 307.76 0.4}
    {xoff_p.y 185 302.76 307.76 0.4}
    {xoff_p.z_b 191 301.16 310.96 0.4}
    {xoff_p.z 194 304.36 311.76 0.4}
}

set pgnd_ring {4.5 4.5 91.79 51.8}
set guard_ring {1.5 1.5 94.79 54.8}
set guard_channel driver_n_n
set pgnd_channel power_n
set cap_channel capacitors
set gate_extra {power_n 1.2 power_p 1.2}
# END OF TABLES

# DRAW

foreach track $tracks {
    lassign $track channel net y
    set track_at($channel/$net) $y
}
foreach row $rows {
    lassign $row name kind body channel direction tap_y diff_y
    set row_diff($name) $diff_y
    set row_channel($name) $channel
    set row_direction($name) $direction
}

# rows with their taps and wells
foreach row $rows {
    lassign $row name kind body channel direction tap_y diff_y top end_x
    if {$kind eq "r" || $kind eq "c"} {
        continue
    }
    tap_strip $kind 6.7 $end_x $tap_y
    riser $channel $body 7.0 $tap_y
    if {$kind ne "p"} {
        continue
    }
    if {$direction eq "up"} {
        area nwell 5.8 [expr {$tap_y - 1.0}] [expr {$end_x + 1.0}] [expr {$top + 0.8}]
    } else {
        area nwell 5.8 [expr {$diff_y - 0.8}] [expr {$end_x + 1.0}] [expr {$tap_y + 1.0}]
    }
}

foreach device $transistors {
    transistor {*}$device
}

foreach device $flat_resistors {
    flat_resistor {*}$device
}

foreach device $resistors {
    resistor {*}$device
}

foreach device $capacitors {
    capacitor {*}$device
}

# power section: own substrate with a pgnd ring, then the vdda guard ring
lassign $pgnd_ring x0 y0 x1 y1
ring n $x0 $y0 $x1 $y1
area isosub [expr {$x0 - 0.8}] [expr {$y0 - 0.8}] [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
set y [track_y $pgnd_channel pgnd]
via1 $x0 $y
via2 $x0 $y

lassign $guard_ring x0 y0 x1 y1
ring p $x0 $y0 $x1 $y1
area nwell [expr {$x0 - 1.3}] [expr {$y0 - 1.3}] [expr {$x1 + 1.3}] [expr {$y0 + 1.3}]
area nwell [expr {$x0 - 1.3}] [expr {$y1 - 1.3}] [expr {$x1 + 1.3}] [expr {$y1 + 1.3}]
area nwell [expr {$x0 - 1.3}] [expr {$y0 - 1.3}] [expr {$x0 + 1.3}] [expr {$y1 + 1.3}]
area nwell [expr {$x1 - 1.3}] [expr {$y0 - 1.3}] [expr {$x1 + 1.3}] [expr {$y1 + 1.3}]
riser $guard_channel vdda $x0 $y1

# tracks and trunks
foreach track $tracks {
    lassign $track channel net y width x0 x1
    set half [expr {$width / 2.0}]
    area metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}
foreach trunk $trunks {
    lassign $trunk net x y0 y1 width
    set half [expr {$width / 2.0}]
    area metal4 [expr {$x - $half}] [expr {$y0 - 0.2}] [expr {$x + $half}] [expr {$y1 + 0.2}]
    foreach track $tracks {
        lassign $track channel name y height
        if {$name ne $net} {
            continue
        }
        if {$width > 0.4 && $height > 0.4} {
            set reach [expr {$height / 2.0 - 0.15}]
            area via3 [expr {$x - $half + 0.1}] [expr {$y - $reach}] [expr {$x + $half - 0.1}] [expr {$y + $reach}]
        } else {
            via3 $x $y
        }
    }
}

# PORTS

set index 0
foreach port {sw sw_sense vout pgnd vdda vdrv vss ibn ibp ready} {
    foreach track $tracks {
        lassign $track channel net y width x0 x1
        if {$net eq $port} {
            break
        }
    }
    set half [expr {$width / 2.0 - 0.05}]
    box values [to_grid [expr {$x0 + 0.05}]] [to_grid [expr {$y - $half}]] [to_grid [expr {$x0 + 0.35}]] [to_grid [expr {$y + $half}]]
    label $port c metal3
    port make [incr index]
}

# inner nets carry their schematic names, so the extracted netlist can be probed
set ports {sw sw_sense vout pgnd vdda vdrv vss ibn ibp ready}
foreach track $tracks {
    lassign $track channel net y width x0 x1
    if {[lsearch $ports $net] >= 0 || [info exists named($net)]} {
        continue
    }
    set named($net) 1
    set half [expr {$width / 2.0 - 0.05}]
    box values [to_grid [expr {$x0 + 0.05}]] [to_grid [expr {$y - $half}]] [to_grid [expr {$x0 + 0.35}]] [to_grid [expr {$y + $half}]]
    label $net c metal3
}

# OUTPUT

select top cell
gds write $out_dir/easvdr_core.gds

# EXTRACTION
# The flattened copy is extracted, as signoff does, because the generated
# cells' substrate is lost otherwise. Parallel fingers are merged into one
# device, and couplings under 0.5 fF are left out (4% of the capacitance):
# together they bring the switching bench back to the schematic's run time
# from about 2.7 times it.
cellname rename easvdr_core easvdr_core_drawn
flatten easvdr_core
load easvdr_core
cd $out_dir
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.5
ext2spice merge conservative
ext2spice -o easvdr_core.spice
quit -noprompt
