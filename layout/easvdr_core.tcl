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

# m2 riser from a via1 at (x, y) up to the net's track
proc riser {channel net x y} {
    set top [track_y $channel $net]
    via1 $x $y
    area metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] $top
    via2 $x $top
}

# TRANSISTORS

array set mos_cells {}

proc mos_cell {model w l nf} {
    global mos_cells
    set key "$model $w $l $nf"
    if {![info exists mos_cells($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]
        set diff [measure $cell mvndiff,mvpdiff]
        set top [lindex $diff 3]
        set pads [measure $cell metal1 [list -1000000 [expr {$top + 2}] 1000000 1000000]]
        set mos_cells($key) [list $cell $diff $pads]
    }
    return $mos_cells($key)
}

proc transistor {row name model x w l nf drain gate source} {
    global row_diff gate_extra
    lassign [mos_cell $model $w $l $nf] cell diff pads
    set yb $row_diff($row)
    lassign $diff dx0 dy0 dx1 dy1
    place $cell [expr {[to_grid $x] - $dx0}] [expr {[to_grid $yb] - $dy0}]

    # source and drain stripes alternate from the left
    set width [expr {($dx1 - $dx0) / 200.0}]
    set pitch [expr {($width - 0.29) / $nf}]
    set ytop [expr {$yb + ($dy1 - $dy0) / 200.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + 0.145 + $k * $pitch}]
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        riser $row $net $xs [expr {$ytop - 0.13}]
    }

    # gate pads joined on m1 out to a column right of the device
    set xg [expr {$x + $width + 0.645}]
    set gy0 [expr {$yb + ([lindex $pads 1] - $dy0) / 200.0}]
    set gy1 [expr {$yb + ([lindex $pads 3] - $dy0) / 200.0}]
    set gx0 [expr {$x + ([lindex $pads 0] - $dx0) / 200.0}]
    set ygate [expr {($gy0 + $gy1) / 2.0}]
    if {[dict exists $gate_extra $row]} {
        set gy1 [expr {$gy1 + [dict get $gate_extra $row]}]
    }
    area metal1 $gx0 $gy0 [expr {$xg + 0.18}] $gy1
    riser $row $gate $xg $ygate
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
    global row_diff
    lassign [res_cell $model $l] cell bbox
    lassign $bbox bx0 by0 bx1 by1
    set y [expr {$row_diff($row) + 0.5}]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [expr {[to_grid $x] - $by0}] [to_grid $y]
    set length [expr {($by1 - $by0) / 200.0}]
    riser $row $first [expr {$x + 1.08}] $y
    riser $row $last [expr {$x + $length - 1.08}] $y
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

# PLACEMENT AND TRACKS
# Each transistor stands in a row with its fingers vertical. Every source and
# drain stripe and every gate has its own metal2 riser up to a metal3 track in
# the channel above its row. Nets that meet in more than one channel are
# joined by a vertical metal4 trunk. The comparators' resistors lie on their
# side in the transistor rows, the clamp's long resistors stand in a row of
# their own, and the MIM capacitors sit on top, reaching down into the last
# channel on metal4. Units are um.

# ROWS: name kind body tap_y diff_y top end_x
set rows {
    {power_n n pgnd 7 8 19.7 64.03}
    {power_p p vout 30.5 31.5 43.2 88.79}
    {driver_n_n n vss 58.9 59.9 70.4 172.23}
    {driver_n_p p vdrv 84.4 85.4 95.9 157.59}
    {driver_p_n n vss 109.9 110.9 121.4 176.55}
    {driver_p_p p vdrv 135.4 136.4 146.9 154.8}
    {resistors r  160.9 161.4 215.56 206}
    {clamp_n n vss 219.96 220.96 231.46 99.27}
    {clamp_p p vdda 238.26 239.26 249.76 49.19}
    {off_n_n n vss 254.96 255.96 266.46 87.94}
    {off_p_n n vss 278.06 279.06 289.56 174.13}
    {off_n_p+off_p_p p vdda 297.96 298.96 307.46 89.61}
    {sense_p p sw_sense 318.26 319.26 327.76 14.74}
    {on_p_n n vss 332.96 333.96 344.46 94.24}
    {on_p_p p vdda 356.06 357.06 367.56 80.57}
    {on_n_n_a n vss 379.96 380.96 391.46 80.01}
    {on_n_n_b n vss 400.66 401.66 412.16 144.65}
    {on_n_p p vdda 428.56 429.56 440.06 112}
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
    {driver_n_n xdriver_n.xcontrol.xarmed.xna nfet_g5v0d10v5 18.32 2 0.5 1 armed_n on_n vss}
    {driver_n_n xdriver_n.xcontrol.xarmed.xnb nfet_g5v0d10v5 20.9 2 0.5 1 armed_n xdriver_n.xcontrol.armed_b vss}
    {driver_n_n xdriver_n.xcontrol.xarmed_b.xna nfet_g5v0d10v5 23.48 2 0.5 1 xdriver_n.xcontrol.armed_b xdriver_n.xcontrol.set vss}
    {driver_n_n xdriver_n.xcontrol.xarmed_b.xnb nfet_g5v0d10v5 26.06 2 0.5 1 xdriver_n.xcontrol.armed_b armed_n vss}
    {driver_n_n xdriver_n.xcontrol.xenable.xna nfet_g5v0d10v5 28.64 2 0.5 1 xdriver_n.xcontrol.enable xdriver_n.xcontrol.armed_b vss}
    {driver_n_n xdriver_n.xcontrol.xenable.xnb nfet_g5v0d10v5 31.22 2 0.5 1 xdriver_n.xcontrol.enable xdriver_n.xcontrol.ready_b vss}
    {driver_n_n xdriver_n.xcontrol.xenable.xnc nfet_g5v0d10v5 33.8 2 0.5 1 xdriver_n.xcontrol.enable on_p vss}
    {driver_n_n xdriver_n.xcontrol.xgo_b.xna nfet_g5v0d10v5 36.38 4 0.5 1 xdriver_n.xcontrol.go_b request_n xdriver_n.xcontrol.xgo_b.mid}
    {driver_n_n xdriver_n.xcontrol.xgo_b.xnb nfet_g5v0d10v5 38.96 4 0.5 1 xdriver_n.xcontrol.xgo_b.mid xdriver_n.xcontrol.enable vss}
    {driver_n_n xdriver_n.xcontrol.xhold.xna nfet_g5v0d10v5 41.54 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.go_b xdriver_n.xcontrol.xhold.mid}
    {driver_n_n xdriver_n.xcontrol.xhold.xnb nfet_g5v0d10v5 44.12 4 0.5 1 xdriver_n.xcontrol.xhold.mid xdriver_n.xcontrol.hold_reset vss}
    {driver_n_n xdriver_n.xcontrol.xhold_reset.xna nfet_g5v0d10v5 46.7 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.hold xdriver_n.xcontrol.xhold_reset.mid}
    {driver_n_n xdriver_n.xcontrol.xhold_reset.xnb nfet_g5v0d10v5 49.28 4 0.5 1 xdriver_n.xcontrol.xhold_reset.mid xdriver_n.xcontrol.stop_all_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xab.xna nfet_g5v0d10v5 51.86 2 0.5 1 xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.stop vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xab.xnb nfet_g5v0d10v5 54.44 2 0.5 1 xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.stop_late vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xcd.xna nfet_g5v0d10v5 57.02 2 0.5 1 xdriver_n.xcontrol.xstop_all.cd_b xdriver_n.xcontrol.ready_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xcd.xnb nfet_g5v0d10v5 59.6 2 0.5 1 xdriver_n.xcontrol.xstop_all.cd_b on_p vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xy.xna nfet_g5v0d10v5 62.18 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.xstop_all.xy.mid}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xy.xnb nfet_g5v0d10v5 64.76 4 0.5 1 xdriver_n.xcontrol.xstop_all.xy.mid xdriver_n.xcontrol.xstop_all.cd_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop_all_b.xn nfet_g5v0d10v5 67.34 2 0.5 1 xdriver_n.xcontrol.stop_all_b xdriver_n.xcontrol.stop_all vss}
    {driver_n_n xdriver_n.xcontrol.xhold_b.xn nfet_g5v0d10v5 69.92 2 0.5 1 xdriver_n.xcontrol.hold_b xdriver_n.xcontrol.hold vss}
    {driver_n_n xdriver_n.xcontrol.xsettled.xn nfet_g5v0d10v5 72.5 0.42 0.8 1 xdriver_n.xcontrol.xsettled.slow cond_n vss}
    {driver_n_n xdriver_n.xcontrol.xsettled.xcap nfet_g5v0d10v5 75.38 4 4 1 vss xdriver_n.xcontrol.xsettled.slow vss}
    {driver_n_n xdriver_n.xcontrol.xsettled.xinv.xn nfet_g5v0d10v5 81.46 2 0.5 1 xdriver_n.xcontrol.settled xdriver_n.xcontrol.xsettled.slow vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed.xna nfet_g5v0d10v5 84.04 2 0.5 1 xdriver_n.xcontrol.crossed xdriver_n.xcontrol.hold_b vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed.xnb nfet_g5v0d10v5 86.62 2 0.5 1 xdriver_n.xcontrol.crossed xdriver_n.xcontrol.crossed_b vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed_b.xna nfet_g5v0d10v5 89.2 2 0.5 1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.settled vss}
    {driver_n_n xdriver_n.xcontrol.xcrossed_b.xnb nfet_g5v0d10v5 91.78 2 0.5 1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.crossed vss}
    {driver_n_n xdriver_n.xcontrol.xoffset.xn nfet_g5v0d10v5 94.36 0.42 2.5 1 xdriver_n.xcontrol.xoffset.slow xdriver_n.xcontrol.crossed vss}
    {driver_n_n xdriver_n.xcontrol.xoffset.xcap nfet_g5v0d10v5 98.94 4 4 1 vss xdriver_n.xcontrol.xoffset.slow vss}
    {driver_n_n xdriver_n.xcontrol.xoffset.xinv.xn nfet_g5v0d10v5 105.02 2 0.5 1 offset_n xdriver_n.xcontrol.xoffset.slow vss}
    {driver_n_n xdriver_n.xcontrol.xcond_b.xn nfet_g5v0d10v5 107.6 2 0.5 1 xdriver_n.xcontrol.cond_b cond_n vss}
    {driver_n_n xdriver_n.xcontrol.xstop_b.xna nfet_g5v0d10v5 110.18 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.crossed xdriver_n.xcontrol.xstop_b.mid}
    {driver_n_n xdriver_n.xcontrol.xstop_b.xnb nfet_g5v0d10v5 112.76 4 0.5 1 xdriver_n.xcontrol.xstop_b.mid xdriver_n.xcontrol.cond_b vss}
    {driver_n_n xdriver_n.xcontrol.xstop.xn nfet_g5v0d10v5 115.34 2 0.5 1 xdriver_n.xcontrol.stop xdriver_n.xcontrol.stop_b vss}
    {driver_n_n xdriver_n.xcontrol.xtimer.xn nfet_g5v0d10v5 117.92 0.42 2.5 1 xdriver_n.xcontrol.xtimer.slow xdriver_n.xcontrol.hold vss}
    {driver_n_n xdriver_n.xcontrol.xtimer.xcap nfet_g5v0d10v5 122.5 4 4 1 vss xdriver_n.xcontrol.xtimer.slow vss}
    {driver_n_n xdriver_n.xcontrol.xtimer.xinv.xn nfet_g5v0d10v5 128.58 2 0.5 1 xdriver_n.xcontrol.timer xdriver_n.xcontrol.xtimer.slow vss}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xna nfet_g5v0d10v5 131.16 6 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.timer xdriver_n.xcontrol.xlate_b.mid1}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xnb nfet_g5v0d10v5 133.74 6 0.5 1 xdriver_n.xcontrol.xlate_b.mid1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xlate_b.mid2}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xnc nfet_g5v0d10v5 136.32 6 0.5 1 xdriver_n.xcontrol.xlate_b.mid2 xdriver_n.xcontrol.cond_b vss}
    {driver_n_n xdriver_n.xcontrol.xlate.xn nfet_g5v0d10v5 138.9 2 0.5 1 xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.late_b vss}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_cond nfet_g5v0d10v5 141.48 10 0.5 1 xdriver_n.drive_b cond_n xdriver_n.xcontrol.xdrive.low}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_crossed nfet_g5v0d10v5 144.06 10 0.5 1 xdriver_n.drive_b xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xdrive.low}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_hold nfet_g5v0d10v5 146.64 10 0.5 1 xdriver_n.xcontrol.xdrive.low xdriver_n.xcontrol.hold vss}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_request nfet_g5v0d10v5 149.22 7.5 0.5 2 xdriver_n.xcontrol.xdrive.low request_n xdriver_n.xcontrol.xdrive.set}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_enable nfet_g5v0d10v5 152.59 7.5 0.5 2 xdriver_n.xcontrol.xdrive.set xdriver_n.xcontrol.enable vss}
    {driver_n_n xdriver_n.xstage1.xn nfet_g5v0d10v5 155.96 2 0.5 1 xdriver_n.stage1 xdriver_n.drive_b vss}
    {driver_n_n xdriver_n.xpull_up_n nfet_g5v0d10v5 158.54 4 0.5 1 xdriver_n.pull_up_b xdriver_n.stage1 vss}
    {driver_n_n xdriver_n.xpull_down_n nfet_g5v0d10v5 161.12 3 0.5 1 xdriver_n.pull_down xdriver_n.stage1 vss}
    {driver_n_n xdriver_n.xfinal_n nfet_g5v0d10v5 163.7 6 0.5 2 gn xdriver_n.pull_down vss}
    {driver_n_n xdriver_n.xstate_b.xn nfet_g5v0d10v5 167.07 2 0.5 1 xdriver_n.gn_b gn vss}
    {driver_n_n xdriver_n.xstate.xn nfet_g5v0d10v5 169.65 2 0.5 1 on_n xdriver_n.gn_b vss}

    {driver_n_p xdriver_n.xcontrol.xready_b.xp pfet_g5v0d10v5 8 4 0.5 1 xdriver_n.xcontrol.ready_b ready vdrv}
    {driver_n_p xdriver_n.xcontrol.xset_b.xpa pfet_g5v0d10v5 10.58 8 0.5 1 xdriver_n.xcontrol.xset_b.mid on_p vdrv}
    {driver_n_p xdriver_n.xcontrol.xset_b.xpb pfet_g5v0d10v5 13.16 8 0.5 1 xdriver_n.xcontrol.set_b xdriver_n.xcontrol.ready_b xdriver_n.xcontrol.xset_b.mid}
    {driver_n_p xdriver_n.xcontrol.xset.xp pfet_g5v0d10v5 15.74 4 0.5 1 xdriver_n.xcontrol.set xdriver_n.xcontrol.set_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed.xpa pfet_g5v0d10v5 18.32 8 0.5 1 xdriver_n.xcontrol.xarmed.mid on_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed.xpb pfet_g5v0d10v5 20.9 8 0.5 1 armed_n xdriver_n.xcontrol.armed_b xdriver_n.xcontrol.xarmed.mid}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.xpa pfet_g5v0d10v5 23.48 8 0.5 1 xdriver_n.xcontrol.xarmed_b.mid xdriver_n.xcontrol.set vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.xpb pfet_g5v0d10v5 26.06 8 0.5 1 xdriver_n.xcontrol.armed_b armed_n xdriver_n.xcontrol.xarmed_b.mid}
    {driver_n_p xdriver_n.xcontrol.xenable.xpa pfet_g5v0d10v5 28.64 6 0.5 2 xdriver_n.xcontrol.xenable.mid1 xdriver_n.xcontrol.armed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xenable.xpb pfet_g5v0d10v5 32.01 6 0.5 2 xdriver_n.xcontrol.xenable.mid2 xdriver_n.xcontrol.ready_b xdriver_n.xcontrol.xenable.mid1}
    {driver_n_p xdriver_n.xcontrol.xenable.xpc pfet_g5v0d10v5 35.38 6 0.5 2 xdriver_n.xcontrol.enable on_p xdriver_n.xcontrol.xenable.mid2}
    {driver_n_p xdriver_n.xcontrol.xgo_b.xpa pfet_g5v0d10v5 38.75 4 0.5 1 xdriver_n.xcontrol.go_b request_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xgo_b.xpb pfet_g5v0d10v5 41.33 4 0.5 1 xdriver_n.xcontrol.go_b xdriver_n.xcontrol.enable vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold.xpa pfet_g5v0d10v5 43.91 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.go_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold.xpb pfet_g5v0d10v5 46.49 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.hold_reset vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_reset.xpa pfet_g5v0d10v5 49.07 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_reset.xpb pfet_g5v0d10v5 51.65 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.stop_all_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.xpa pfet_g5v0d10v5 54.23 8 0.5 1 xdriver_n.xcontrol.xstop_all.xab.mid xdriver_n.xcontrol.stop vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.xpb pfet_g5v0d10v5 56.81 8 0.5 1 xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.xstop_all.xab.mid}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.xpa pfet_g5v0d10v5 59.39 8 0.5 1 xdriver_n.xcontrol.xstop_all.xcd.mid xdriver_n.xcontrol.ready_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.xpb pfet_g5v0d10v5 61.97 8 0.5 1 xdriver_n.xcontrol.xstop_all.cd_b on_p xdriver_n.xcontrol.xstop_all.xcd.mid}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xy.xpa pfet_g5v0d10v5 64.55 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.ab_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xy.xpb pfet_g5v0d10v5 67.13 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.cd_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all_b.xp pfet_g5v0d10v5 69.71 4 0.5 1 xdriver_n.xcontrol.stop_all_b xdriver_n.xcontrol.stop_all vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_b.xp pfet_g5v0d10v5 72.29 4 0.5 1 xdriver_n.xcontrol.hold_b xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xsettled.xp pfet_g5v0d10v5 74.87 2 0.5 1 xdriver_n.xcontrol.xsettled.slow cond_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xsettled.xinv.xp pfet_g5v0d10v5 77.45 4 0.5 1 xdriver_n.xcontrol.settled xdriver_n.xcontrol.xsettled.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed.xpa pfet_g5v0d10v5 80.03 8 0.5 1 xdriver_n.xcontrol.xcrossed.mid xdriver_n.xcontrol.hold_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed.xpb pfet_g5v0d10v5 82.61 8 0.5 1 xdriver_n.xcontrol.crossed xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xcrossed.mid}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.xpa pfet_g5v0d10v5 85.19 8 0.5 1 xdriver_n.xcontrol.xcrossed_b.mid xdriver_n.xcontrol.settled vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.xpb pfet_g5v0d10v5 87.77 8 0.5 1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.crossed xdriver_n.xcontrol.xcrossed_b.mid}
    {driver_n_p xdriver_n.xcontrol.xoffset.xp pfet_g5v0d10v5 90.35 2 0.5 1 xdriver_n.xcontrol.xoffset.slow xdriver_n.xcontrol.crossed vdrv}
    {driver_n_p xdriver_n.xcontrol.xoffset.xinv.xp pfet_g5v0d10v5 92.93 4 0.5 1 offset_n xdriver_n.xcontrol.xoffset.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xcond_b.xp pfet_g5v0d10v5 95.51 4 0.5 1 xdriver_n.xcontrol.cond_b cond_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_b.xpa pfet_g5v0d10v5 98.09 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.crossed vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_b.xpb pfet_g5v0d10v5 100.67 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.cond_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop.xp pfet_g5v0d10v5 103.25 4 0.5 1 xdriver_n.xcontrol.stop xdriver_n.xcontrol.stop_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xtimer.xp pfet_g5v0d10v5 105.83 2 0.5 1 xdriver_n.xcontrol.xtimer.slow xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xtimer.xinv.xp pfet_g5v0d10v5 108.41 4 0.5 1 xdriver_n.xcontrol.timer xdriver_n.xcontrol.xtimer.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpa pfet_g5v0d10v5 110.99 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.timer vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpb pfet_g5v0d10v5 113.57 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.crossed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpc pfet_g5v0d10v5 116.15 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.cond_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate.xp pfet_g5v0d10v5 118.73 4 0.5 1 xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.late_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_cond pfet_g5v0d10v5 121.31 8 0.5 2 xdriver_n.drive_b cond_n xdriver_n.xcontrol.xdrive.stop_mid}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_crossed pfet_g5v0d10v5 124.68 8 0.5 2 xdriver_n.xcontrol.xdrive.stop_mid xdriver_n.xcontrol.crossed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_hold pfet_g5v0d10v5 128.05 8 0.5 2 xdriver_n.drive_b xdriver_n.xcontrol.hold xdriver_n.xcontrol.xdrive.mid}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_request pfet_g5v0d10v5 131.42 8 0.5 2 xdriver_n.xcontrol.xdrive.mid request_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_enable pfet_g5v0d10v5 134.79 8 0.5 2 xdriver_n.xcontrol.xdrive.mid xdriver_n.xcontrol.enable vdrv}
    {driver_n_p xdriver_n.xstage1.xp pfet_g5v0d10v5 138.16 4 0.5 1 xdriver_n.stage1 xdriver_n.drive_b vdrv}
    {driver_n_p xdriver_n.xpull_up_p pfet_g5v0d10v5 140.74 8 0.5 1 xdriver_n.pull_up_b xdriver_n.stage1 vdrv}
    {driver_n_p xdriver_n.xpull_down_p pfet_g5v0d10v5 143.32 1 0.5 1 xdriver_n.pull_down xdriver_n.stage1 vdrv}
    {driver_n_p xdriver_n.xfinal_p pfet_g5v0d10v5 145.9 10 0.5 6 gn xdriver_n.pull_up_b vdrv}
    {driver_n_p xdriver_n.xstate_b.xp pfet_g5v0d10v5 152.43 4 0.5 1 xdriver_n.gn_b gn vdrv}
    {driver_n_p xdriver_n.xstate.xp pfet_g5v0d10v5 155.01 4 0.5 1 on_n xdriver_n.gn_b vdrv}

    {driver_p_n xdriver_p.xcontrol.xready_b.xn nfet_g5v0d10v5 8 2 0.5 1 xdriver_p.xcontrol.ready_b ready vss}
    {driver_p_n xdriver_p.xcontrol.xset_b.xna nfet_g5v0d10v5 10.58 2 0.5 1 xdriver_p.xcontrol.set_b on_n vss}
    {driver_p_n xdriver_p.xcontrol.xset_b.xnb nfet_g5v0d10v5 13.16 2 0.5 1 xdriver_p.xcontrol.set_b xdriver_p.xcontrol.ready_b vss}
    {driver_p_n xdriver_p.xcontrol.xset.xn nfet_g5v0d10v5 15.74 2 0.5 1 xdriver_p.xcontrol.set xdriver_p.xcontrol.set_b vss}
    {driver_p_n xdriver_p.xcontrol.xarmed.xna nfet_g5v0d10v5 18.32 2 0.5 1 armed_p on_p vss}
    {driver_p_n xdriver_p.xcontrol.xarmed.xnb nfet_g5v0d10v5 20.9 2 0.5 1 armed_p xdriver_p.xcontrol.armed_b vss}
    {driver_p_n xdriver_p.xcontrol.xarmed_b.xna nfet_g5v0d10v5 23.48 2 0.5 1 xdriver_p.xcontrol.armed_b xdriver_p.xcontrol.set vss}
    {driver_p_n xdriver_p.xcontrol.xarmed_b.xnb nfet_g5v0d10v5 26.06 2 0.5 1 xdriver_p.xcontrol.armed_b armed_p vss}
    {driver_p_n xdriver_p.xcontrol.xenable.xna nfet_g5v0d10v5 28.64 2 0.5 1 xdriver_p.xcontrol.enable xdriver_p.xcontrol.armed_b vss}
    {driver_p_n xdriver_p.xcontrol.xenable.xnb nfet_g5v0d10v5 31.22 2 0.5 1 xdriver_p.xcontrol.enable xdriver_p.xcontrol.ready_b vss}
    {driver_p_n xdriver_p.xcontrol.xenable.xnc nfet_g5v0d10v5 33.8 2 0.5 1 xdriver_p.xcontrol.enable on_n vss}
    {driver_p_n xdriver_p.xcontrol.xgo_b.xna nfet_g5v0d10v5 36.38 4 0.5 1 xdriver_p.xcontrol.go_b request_p xdriver_p.xcontrol.xgo_b.mid}
    {driver_p_n xdriver_p.xcontrol.xgo_b.xnb nfet_g5v0d10v5 38.96 4 0.5 1 xdriver_p.xcontrol.xgo_b.mid xdriver_p.xcontrol.enable vss}
    {driver_p_n xdriver_p.xcontrol.xhold.xna nfet_g5v0d10v5 41.54 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.go_b xdriver_p.xcontrol.xhold.mid}
    {driver_p_n xdriver_p.xcontrol.xhold.xnb nfet_g5v0d10v5 44.12 4 0.5 1 xdriver_p.xcontrol.xhold.mid xdriver_p.xcontrol.hold_reset vss}
    {driver_p_n xdriver_p.xcontrol.xhold_reset.xna nfet_g5v0d10v5 46.7 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.hold xdriver_p.xcontrol.xhold_reset.mid}
    {driver_p_n xdriver_p.xcontrol.xhold_reset.xnb nfet_g5v0d10v5 49.28 4 0.5 1 xdriver_p.xcontrol.xhold_reset.mid xdriver_p.xcontrol.stop_all_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xab.xna nfet_g5v0d10v5 51.86 2 0.5 1 xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.stop vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xab.xnb nfet_g5v0d10v5 54.44 2 0.5 1 xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.stop_late vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xcd.xna nfet_g5v0d10v5 57.02 2 0.5 1 xdriver_p.xcontrol.xstop_all.cd_b xdriver_p.xcontrol.ready_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xcd.xnb nfet_g5v0d10v5 59.6 2 0.5 1 xdriver_p.xcontrol.xstop_all.cd_b on_n vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xy.xna nfet_g5v0d10v5 62.18 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.xstop_all.xy.mid}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xy.xnb nfet_g5v0d10v5 64.76 4 0.5 1 xdriver_p.xcontrol.xstop_all.xy.mid xdriver_p.xcontrol.xstop_all.cd_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop_all_b.xn nfet_g5v0d10v5 67.34 2 0.5 1 xdriver_p.xcontrol.stop_all_b xdriver_p.xcontrol.stop_all vss}
    {driver_p_n xdriver_p.xcontrol.xhold_b.xn nfet_g5v0d10v5 69.92 2 0.5 1 xdriver_p.xcontrol.hold_b xdriver_p.xcontrol.hold vss}
    {driver_p_n xdriver_p.xcontrol.xsettled.xn nfet_g5v0d10v5 72.5 0.42 0.8 1 xdriver_p.xcontrol.xsettled.slow cond_p vss}
    {driver_p_n xdriver_p.xcontrol.xsettled.xcap nfet_g5v0d10v5 75.38 4 4 1 vss xdriver_p.xcontrol.xsettled.slow vss}
    {driver_p_n xdriver_p.xcontrol.xsettled.xinv.xn nfet_g5v0d10v5 81.46 2 0.5 1 xdriver_p.xcontrol.settled xdriver_p.xcontrol.xsettled.slow vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed.xna nfet_g5v0d10v5 84.04 2 0.5 1 xdriver_p.xcontrol.crossed xdriver_p.xcontrol.hold_b vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed.xnb nfet_g5v0d10v5 86.62 2 0.5 1 xdriver_p.xcontrol.crossed xdriver_p.xcontrol.crossed_b vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed_b.xna nfet_g5v0d10v5 89.2 2 0.5 1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.settled vss}
    {driver_p_n xdriver_p.xcontrol.xcrossed_b.xnb nfet_g5v0d10v5 91.78 2 0.5 1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.crossed vss}
    {driver_p_n xdriver_p.xcontrol.xoffset.xn nfet_g5v0d10v5 94.36 0.42 2.5 1 xdriver_p.xcontrol.xoffset.slow xdriver_p.xcontrol.crossed vss}
    {driver_p_n xdriver_p.xcontrol.xoffset.xcap nfet_g5v0d10v5 98.94 4 4 1 vss xdriver_p.xcontrol.xoffset.slow vss}
    {driver_p_n xdriver_p.xcontrol.xoffset.xinv.xn nfet_g5v0d10v5 105.02 2 0.5 1 offset_p xdriver_p.xcontrol.xoffset.slow vss}
    {driver_p_n xdriver_p.xcontrol.xcond_b.xn nfet_g5v0d10v5 107.6 2 0.5 1 xdriver_p.xcontrol.cond_b cond_p vss}
    {driver_p_n xdriver_p.xcontrol.xstop_b.xna nfet_g5v0d10v5 110.18 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.crossed xdriver_p.xcontrol.xstop_b.mid}
    {driver_p_n xdriver_p.xcontrol.xstop_b.xnb nfet_g5v0d10v5 112.76 4 0.5 1 xdriver_p.xcontrol.xstop_b.mid xdriver_p.xcontrol.cond_b vss}
    {driver_p_n xdriver_p.xcontrol.xstop.xn nfet_g5v0d10v5 115.34 2 0.5 1 xdriver_p.xcontrol.stop xdriver_p.xcontrol.stop_b vss}
    {driver_p_n xdriver_p.xcontrol.xtimer.xn nfet_g5v0d10v5 117.92 0.42 2.5 1 xdriver_p.xcontrol.xtimer.slow xdriver_p.xcontrol.hold vss}
    {driver_p_n xdriver_p.xcontrol.xtimer.xcap nfet_g5v0d10v5 122.5 4 4 1 vss xdriver_p.xcontrol.xtimer.slow vss}
    {driver_p_n xdriver_p.xcontrol.xtimer.xinv.xn nfet_g5v0d10v5 128.58 2 0.5 1 xdriver_p.xcontrol.timer xdriver_p.xcontrol.xtimer.slow vss}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xna nfet_g5v0d10v5 131.16 6 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.timer xdriver_p.xcontrol.xlate_b.mid1}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xnb nfet_g5v0d10v5 133.74 6 0.5 1 xdriver_p.xcontrol.xlate_b.mid1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xlate_b.mid2}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xnc nfet_g5v0d10v5 136.32 6 0.5 1 xdriver_p.xcontrol.xlate_b.mid2 xdriver_p.xcontrol.cond_b vss}
    {driver_p_n xdriver_p.xcontrol.xlate.xn nfet_g5v0d10v5 138.9 2 0.5 1 xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.late_b vss}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_cond nfet_g5v0d10v5 141.48 10 0.5 1 xdriver_p.drive_b cond_p xdriver_p.xcontrol.xdrive.low}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_crossed nfet_g5v0d10v5 144.06 10 0.5 1 xdriver_p.drive_b xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xdrive.low}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_hold nfet_g5v0d10v5 146.64 10 0.5 1 xdriver_p.xcontrol.xdrive.low xdriver_p.xcontrol.hold vss}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_request nfet_g5v0d10v5 149.22 7.5 0.5 2 xdriver_p.xcontrol.xdrive.low request_p xdriver_p.xcontrol.xdrive.set}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_enable nfet_g5v0d10v5 152.59 7.5 0.5 2 xdriver_p.xcontrol.xdrive.set xdriver_p.xcontrol.enable vss}
    {driver_p_n xdriver_p.xpull_up_n nfet_g5v0d10v5 155.96 2 0.5 1 xdriver_p.pull_up_b xdriver_p.drive_b vss}
    {driver_p_n xdriver_p.xpull_down_n nfet_g5v0d10v5 158.54 6 0.5 2 xdriver_p.pull_down xdriver_p.drive_b vss}
    {driver_p_n xdriver_p.xfinal_n nfet_g5v0d10v5 161.91 10 0.5 13 gp xdriver_p.pull_down vss}
    {driver_p_n xdriver_p.xstate.xn nfet_g5v0d10v5 173.97 2 0.5 1 on_p gp vss}

    {driver_p_p xdriver_p.xcontrol.xready_b.xp pfet_g5v0d10v5 8 4 0.5 1 xdriver_p.xcontrol.ready_b ready vdrv}
    {driver_p_p xdriver_p.xcontrol.xset_b.xpa pfet_g5v0d10v5 10.58 8 0.5 1 xdriver_p.xcontrol.xset_b.mid on_n vdrv}
    {driver_p_p xdriver_p.xcontrol.xset_b.xpb pfet_g5v0d10v5 13.16 8 0.5 1 xdriver_p.xcontrol.set_b xdriver_p.xcontrol.ready_b xdriver_p.xcontrol.xset_b.mid}
    {driver_p_p xdriver_p.xcontrol.xset.xp pfet_g5v0d10v5 15.74 4 0.5 1 xdriver_p.xcontrol.set xdriver_p.xcontrol.set_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed.xpa pfet_g5v0d10v5 18.32 8 0.5 1 xdriver_p.xcontrol.xarmed.mid on_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed.xpb pfet_g5v0d10v5 20.9 8 0.5 1 armed_p xdriver_p.xcontrol.armed_b xdriver_p.xcontrol.xarmed.mid}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.xpa pfet_g5v0d10v5 23.48 8 0.5 1 xdriver_p.xcontrol.xarmed_b.mid xdriver_p.xcontrol.set vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.xpb pfet_g5v0d10v5 26.06 8 0.5 1 xdriver_p.xcontrol.armed_b armed_p xdriver_p.xcontrol.xarmed_b.mid}
    {driver_p_p xdriver_p.xcontrol.xenable.xpa pfet_g5v0d10v5 28.64 6 0.5 2 xdriver_p.xcontrol.xenable.mid1 xdriver_p.xcontrol.armed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xenable.xpb pfet_g5v0d10v5 32.01 6 0.5 2 xdriver_p.xcontrol.xenable.mid2 xdriver_p.xcontrol.ready_b xdriver_p.xcontrol.xenable.mid1}
    {driver_p_p xdriver_p.xcontrol.xenable.xpc pfet_g5v0d10v5 35.38 6 0.5 2 xdriver_p.xcontrol.enable on_n xdriver_p.xcontrol.xenable.mid2}
    {driver_p_p xdriver_p.xcontrol.xgo_b.xpa pfet_g5v0d10v5 38.75 4 0.5 1 xdriver_p.xcontrol.go_b request_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xgo_b.xpb pfet_g5v0d10v5 41.33 4 0.5 1 xdriver_p.xcontrol.go_b xdriver_p.xcontrol.enable vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold.xpa pfet_g5v0d10v5 43.91 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.go_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold.xpb pfet_g5v0d10v5 46.49 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.hold_reset vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_reset.xpa pfet_g5v0d10v5 49.07 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_reset.xpb pfet_g5v0d10v5 51.65 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.stop_all_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.xpa pfet_g5v0d10v5 54.23 8 0.5 1 xdriver_p.xcontrol.xstop_all.xab.mid xdriver_p.xcontrol.stop vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.xpb pfet_g5v0d10v5 56.81 8 0.5 1 xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.xstop_all.xab.mid}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.xpa pfet_g5v0d10v5 59.39 8 0.5 1 xdriver_p.xcontrol.xstop_all.xcd.mid xdriver_p.xcontrol.ready_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.xpb pfet_g5v0d10v5 61.97 8 0.5 1 xdriver_p.xcontrol.xstop_all.cd_b on_n xdriver_p.xcontrol.xstop_all.xcd.mid}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xy.xpa pfet_g5v0d10v5 64.55 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.ab_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xy.xpb pfet_g5v0d10v5 67.13 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.cd_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all_b.xp pfet_g5v0d10v5 69.71 4 0.5 1 xdriver_p.xcontrol.stop_all_b xdriver_p.xcontrol.stop_all vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_b.xp pfet_g5v0d10v5 72.29 4 0.5 1 xdriver_p.xcontrol.hold_b xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xsettled.xp pfet_g5v0d10v5 74.87 2 0.5 1 xdriver_p.xcontrol.xsettled.slow cond_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xsettled.xinv.xp pfet_g5v0d10v5 77.45 4 0.5 1 xdriver_p.xcontrol.settled xdriver_p.xcontrol.xsettled.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed.xpa pfet_g5v0d10v5 80.03 8 0.5 1 xdriver_p.xcontrol.xcrossed.mid xdriver_p.xcontrol.hold_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed.xpb pfet_g5v0d10v5 82.61 8 0.5 1 xdriver_p.xcontrol.crossed xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xcrossed.mid}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.xpa pfet_g5v0d10v5 85.19 8 0.5 1 xdriver_p.xcontrol.xcrossed_b.mid xdriver_p.xcontrol.settled vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.xpb pfet_g5v0d10v5 87.77 8 0.5 1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.crossed xdriver_p.xcontrol.xcrossed_b.mid}
    {driver_p_p xdriver_p.xcontrol.xoffset.xp pfet_g5v0d10v5 90.35 2 0.5 1 xdriver_p.xcontrol.xoffset.slow xdriver_p.xcontrol.crossed vdrv}
    {driver_p_p xdriver_p.xcontrol.xoffset.xinv.xp pfet_g5v0d10v5 92.93 4 0.5 1 offset_p xdriver_p.xcontrol.xoffset.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xcond_b.xp pfet_g5v0d10v5 95.51 4 0.5 1 xdriver_p.xcontrol.cond_b cond_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_b.xpa pfet_g5v0d10v5 98.09 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.crossed vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_b.xpb pfet_g5v0d10v5 100.67 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.cond_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop.xp pfet_g5v0d10v5 103.25 4 0.5 1 xdriver_p.xcontrol.stop xdriver_p.xcontrol.stop_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xtimer.xp pfet_g5v0d10v5 105.83 2 0.5 1 xdriver_p.xcontrol.xtimer.slow xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xtimer.xinv.xp pfet_g5v0d10v5 108.41 4 0.5 1 xdriver_p.xcontrol.timer xdriver_p.xcontrol.xtimer.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpa pfet_g5v0d10v5 110.99 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.timer vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpb pfet_g5v0d10v5 113.57 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.crossed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpc pfet_g5v0d10v5 116.15 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.cond_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate.xp pfet_g5v0d10v5 118.73 4 0.5 1 xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.late_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_cond pfet_g5v0d10v5 121.31 8 0.5 2 xdriver_p.drive_b cond_p xdriver_p.xcontrol.xdrive.stop_mid}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_crossed pfet_g5v0d10v5 124.68 8 0.5 2 xdriver_p.xcontrol.xdrive.stop_mid xdriver_p.xcontrol.crossed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_hold pfet_g5v0d10v5 128.05 8 0.5 2 xdriver_p.drive_b xdriver_p.xcontrol.hold xdriver_p.xcontrol.xdrive.mid}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_request pfet_g5v0d10v5 131.42 8 0.5 2 xdriver_p.xcontrol.xdrive.mid request_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_enable pfet_g5v0d10v5 134.79 8 0.5 2 xdriver_p.xcontrol.xdrive.mid xdriver_p.xcontrol.enable vdrv}
    {driver_p_p xdriver_p.xpull_up_p pfet_g5v0d10v5 138.16 8 0.5 2 xdriver_p.pull_up_b xdriver_p.drive_b vdrv}
    {driver_p_p xdriver_p.xpull_down_p pfet_g5v0d10v5 141.53 10 0.5 3 xdriver_p.pull_down xdriver_p.drive_b vdrv}
    {driver_p_p xdriver_p.xfinal_p pfet_g5v0d10v5 145.69 10 0.5 6 gp xdriver_p.pull_up_b vdrv}
    {driver_p_p xdriver_p.xstate.xp pfet_g5v0d10v5 152.22 4 0.5 1 on_p gp vdrv}

    {clamp_n dummy_clamp_n0 nfet_g5v0d10v5 8 1 1 1 vss vss vss}
    {clamp_n xstartup.xwide_0 nfet_g5v0d10v5 11.08 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_1 nfet_g5v0d10v5 14.16 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_0 nfet_g5v0d10v5 17.24 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_2 nfet_g5v0d10v5 20.32 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_3 nfet_g5v0d10v5 23.4 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_4 nfet_g5v0d10v5 26.48 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_5 nfet_g5v0d10v5 29.56 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_1 nfet_g5v0d10v5 32.64 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_6 nfet_g5v0d10v5 35.72 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_7 nfet_g5v0d10v5 38.8 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_8 nfet_g5v0d10v5 41.88 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_9 nfet_g5v0d10v5 44.96 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_2 nfet_g5v0d10v5 48.04 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_10 nfet_g5v0d10v5 51.12 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_11 nfet_g5v0d10v5 54.2 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_12 nfet_g5v0d10v5 57.28 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_13 nfet_g5v0d10v5 60.36 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xref_3 nfet_g5v0d10v5 63.44 1 1 1 xstartup.sense xstartup.sense vss}
    {clamp_n xstartup.xwide_14 nfet_g5v0d10v5 66.52 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n xstartup.xwide_15 nfet_g5v0d10v5 69.6 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {clamp_n dummy_clamp_n1 nfet_g5v0d10v5 72.68 1 1 1 vss vss vss}
    {clamp_n xstartup.xdiode nfet_g5v0d10v5 75.76 1 2 1 xstartup.string_mid xstartup.string_mid xstartup.sense}
    {clamp_n xstartup.xcopy nfet_g5v0d10v5 79.84 1 1 1 xstartup.cascode xstartup.sense vss}
    {clamp_n xstartup.xcascode nfet_g5v0d10v5 82.92 1 2 1 xstartup.trip xstartup.string_mid xstartup.cascode}
    {clamp_n xstartup.xshunt_ref nfet_g5v0d10v5 87 2 0.5 1 xstartup.shunt_gate xstartup.shunt_gate vss}
    {clamp_n xstartup.xshunt nfet_g5v0d10v5 89.58 10 0.5 10 vdda xstartup.shunt_gate vss}

    {clamp_p xstartup.xtop pfet_g5v0d10v5 8 2 12 1 xstartup.string_top xstartup.string_top vdda}
    {clamp_p xstartup.xmirror_in pfet_g5v0d10v5 22.08 1 4 1 xstartup.mirror xstartup.mirror vdda}
    {clamp_p xstartup.xmirror_out pfet_g5v0d10v5 28.16 1 4 1 xstartup.trip xstartup.mirror vdda}
    {clamp_p xstartup.xdrive pfet_g5v0d10v5 34.24 8 0.5 1 xstartup.shunt_gate xstartup.trip vdda}
    {clamp_p xstartup.xlead pfet_g5v0d10v5 36.82 10 5 2 vdda xstartup.sense vdda}

    {off_n_n dummy_off_n_n0 nfet_g5v0d10v5 8 2 1 1 vss vss vss}
    {off_n_n xoff_n.xsense_0 nfet_g5v0d10v5 11.08 2 1 1 xoff_n.s xoff_n.a sw}
    {off_n_n xoff_n.xref nfet_g5v0d10v5 14.16 2 1 1 xoff_n.a xoff_n.a vss}
    {off_n_n xoff_n.xsense_1 nfet_g5v0d10v5 17.24 2 1 1 xoff_n.s xoff_n.a sw}
    {off_n_n dummy_off_n_n1 nfet_g5v0d10v5 20.32 2 1 1 vss vss vss}
    {off_n_n xoff_n.xon_b_n nfet_g5v0d10v5 23.4 1 0.5 1 xoff_n.on_b on_n vss}
    {off_n_n xoff_n.xoffset_b_n nfet_g5v0d10v5 25.98 1 0.5 1 xoff_n.offset_b offset_n xoff_n.offset_tail}
    {off_n_n xoff_n.xlimit nfet_g5v0d10v5 28.56 1 1 1 xoff_n.offset_tail ibp vss}
    {off_n_n xoff_n.xcascode nfet_g5v0d10v5 31.64 2 0.5 1 xoff_n.x on_n xoff_n.s}
    {off_n_n xoff_n.xpark nfet_g5v0d10v5 34.22 1 1 1 xoff_n.x ibp xoff_n.park}
    {off_n_n xoff_n.xswitch_park nfet_g5v0d10v5 37.3 1 0.5 1 xoff_n.park xoff_n.on_b vss}
    {off_n_n xoff_n.xsink_t nfet_g5v0d10v5 39.88 10 1 1 xoff_n.y ibp vss}
    {off_n_n xoff_n.xclamp nfet_05v0_nvt 42.96 0.42 1 1 vdda xoff_n.y xoff_n.x}
    {off_n_n xoff_n.xsink_z nfet_g5v0d10v5 46.04 10 1 1 xoff_n.z ibp vss}
    {off_n_n xoff_n.xcond_na nfet_g5v0d10v5 49.12 8 0.5 1 cond_n xoff_n.z vss}
    {off_n_n xoff_n.xcond_nb nfet_g5v0d10v5 51.7 1 0.5 1 cond_n xoff_n.on_b vss}

    {off_p_n dummy_off_p_n0 nfet_g5v0d10v5 8 5 1 1 vss vss vss}
    {off_p_n xoff_p.xsink_x1 nfet_g5v0d10v5 11.08 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n xoff_p.xsink_offset1 nfet_g5v0d10v5 14.16 5 1 1 xoff_p.x xoff_p.m xoff_p.x_offset}
    {off_p_n xoff_p.xsink_x2 nfet_g5v0d10v5 17.24 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n xoff_p.xmirror nfet_g5v0d10v5 20.32 5 1 1 xoff_p.m xoff_p.m vss}
    {off_p_n xoff_p.xsink_x3 nfet_g5v0d10v5 23.4 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n xoff_p.xsink_offset2 nfet_g5v0d10v5 26.48 5 1 1 xoff_p.x xoff_p.m xoff_p.x_offset}
    {off_p_n xoff_p.xsink_x4 nfet_g5v0d10v5 29.56 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_p_n dummy_off_p_n1 nfet_g5v0d10v5 32.64 5 1 1 vss vss vss}
    {off_p_n xoff_p.xon_b_n nfet_g5v0d10v5 35.72 1 0.5 1 xoff_p.on_b on_p vss}
    {off_p_n xoff_p.xdecouple nfet_g5v0d10v5 38.3 10 10 2 vss ibp vss}
    {off_p_n xoff_p.xsink_ref nfet_g5v0d10v5 60.67 5 1 1 xoff_p.a ibp vss}
    {off_p_n xoff_p.xswitch_x nfet_g5v0d10v5 63.75 4 0.5 1 xoff_p.x_on on_p vss}
    {off_p_n xoff_p.xswitch_offset nfet_g5v0d10v5 66.33 4 0.5 1 xoff_p.x_offset offset_p vss}
    {off_p_n xoff_p.xtia nfet_g5v0d10v5 68.91 4 0.5 1 xoff_p.y xoff_p.x vss}
    {off_p_n xoff_p.xclamp nfet_g5v0d10v5 71.49 1 0.5 1 xoff_p.x xoff_p.x xoff_p.y}
    {off_p_n xoff_p.xgain nfet_g5v0d10v5 74.07 4 0.5 1 xoff_p.z xoff_p.y xoff_p.z_on}
    {off_p_n xoff_p.xswitch_z nfet_g5v0d10v5 76.65 8 0.5 1 xoff_p.z_on on_p vss}
    {off_p_n xoff_p.xz_b_n nfet_g5v0d10v5 79.23 0.42 1 1 xoff_p.z_b xoff_p.z vss}
    {off_p_n xoff_p.xcond_na nfet_g5v0d10v5 82.31 4 0.5 1 cond_p xoff_p.z_b vss}
    {off_p_n xoff_p.xcond_nb nfet_g5v0d10v5 84.89 1 0.5 1 cond_p xoff_p.on_b vss}

    {off_n_p+off_p_p dummy_off_n_p0 pfet_g5v0d10v5 8 1 1 1 vdda vdda vdda}
    {off_n_p+off_p_p xoff_n.xsource_x1 pfet_g5v0d10v5 11.08 1 1 1 xoff_n.x ibn xoff_n.x_on}
    {off_n_p+off_p_p xoff_n.xsource_offset1 pfet_g5v0d10v5 14.16 1 1 1 xoff_n.x ibn xoff_n.x_offset}
    {off_n_p+off_p_p xoff_n.xsource_ref pfet_g5v0d10v5 17.24 1 1 1 xoff_n.a ibn vdda}
    {off_n_p+off_p_p xoff_n.xsource_offset2 pfet_g5v0d10v5 20.32 1 1 1 xoff_n.x ibn xoff_n.x_offset}
    {off_n_p+off_p_p xoff_n.xsource_x2 pfet_g5v0d10v5 23.4 1 1 1 xoff_n.x ibn xoff_n.x_on}
    {off_n_p+off_p_p dummy_off_n_p1 pfet_g5v0d10v5 26.48 1 1 1 vdda vdda vdda}
    {off_n_p+off_p_p xoff_n.xon_b_p pfet_g5v0d10v5 29.56 2 0.5 1 xoff_n.on_b on_n vdda}
    {off_n_p+off_p_p xoff_n.xoffset_b_p pfet_g5v0d10v5 32.14 1 0.5 1 xoff_n.offset_b offset_n vdda}
    {off_n_p+off_p_p xoff_n.xswitch_x pfet_g5v0d10v5 34.72 2 0.5 1 xoff_n.x_on xoff_n.on_b vdda}
    {off_n_p+off_p_p xoff_n.xsource_offset3 pfet_g5v0d10v5 37.3 0.8 1 1 xoff_n.x ibn xoff_n.x_offset}
    {off_n_p+off_p_p xoff_n.xswitch_offset pfet_g5v0d10v5 40.38 2 0.5 1 xoff_n.x_offset xoff_n.offset_b vdda}
    {off_n_p+off_p_p xoff_n.xtia pfet_g5v0d10v5 42.96 4 0.5 1 xoff_n.y xoff_n.x vdda}
    {off_n_p+off_p_p xoff_n.xgain pfet_g5v0d10v5 45.54 4 0.5 1 xoff_n.z xoff_n.y vdda}
    {off_n_p+off_p_p xoff_n.xcond_pa pfet_g5v0d10v5 48.12 4 0.5 1 xoff_n.cond_mid xoff_n.on_b vdda}
    {off_n_p+off_p_p xoff_n.xcond_pb pfet_g5v0d10v5 50.7 4 0.5 1 cond_n xoff_n.z xoff_n.cond_mid}
    {off_n_p+off_p_p xoff_p.xon_b_p pfet_g5v0d10v5 53.28 2 0.5 1 xoff_p.on_b on_p vdda}
    {off_n_p+off_p_p xoff_p.xref pfet_g5v0d10v5 55.86 4 0.5 1 xoff_p.a xoff_p.a vdda}
    {off_n_p+off_p_p xoff_p.xreplica pfet_g5v0d10v5 58.44 4 0.5 1 xoff_p.replica_s xoff_p.a vdda}
    {off_n_p+off_p_p xoff_p.xcascode_replica pfet_g5v0d10v5 61.02 4 0.5 1 xoff_p.m vss xoff_p.replica_s}
    {off_n_p+off_p_p xoff_p.xcascode pfet_g5v0d10v5 63.6 8 0.5 2 xoff_p.x xoff_p.on_b xoff_p.s}
    {off_n_p+off_p_p xoff_p.xsource_t1 pfet_g5v0d10v5 66.97 5 1 1 xoff_p.y ibn vdda}
    {off_n_p+off_p_p xoff_p.xsource_t2 pfet_g5v0d10v5 70.05 5 1 1 xoff_p.y ibn vdda}
    {off_n_p+off_p_p xoff_p.xsource_z1 pfet_g5v0d10v5 73.13 5 1 1 xoff_p.z ibn vdda}
    {off_n_p+off_p_p xoff_p.xsource_z2 pfet_g5v0d10v5 76.21 5 1 1 xoff_p.z ibn vdda}
    {off_n_p+off_p_p xoff_p.xpark_z pfet_g5v0d10v5 79.29 1 0.5 1 xoff_p.z on_p vdda}
    {off_n_p+off_p_p xoff_p.xz_b_p pfet_g5v0d10v5 81.87 2 0.5 1 xoff_p.z_b xoff_p.z vdda}
    {off_n_p+off_p_p xoff_p.xcond_pa pfet_g5v0d10v5 84.45 4 0.5 1 xoff_p.cond_mid xoff_p.z_b vdda}
    {off_n_p+off_p_p xoff_p.xcond_pb pfet_g5v0d10v5 87.03 4 0.5 1 cond_p xoff_p.on_b xoff_p.cond_mid}

    {sense_p xoff_p.xsense pfet_g5v0d10v5 8 8 0.5 2 xoff_p.s xoff_p.a sw_sense}
    {sense_p xon_p.xswitch_armed pfet_g5v0d10v5 11.37 8 0.5 2 xon_p.late_b xon_p.armed_b sw_sense}

    {on_p_n dummy_on_p_n0 nfet_05v0_nvt 8 5 1 1 vss vss vss}
    {on_p_n xon_p.xfollow_0 nfet_05v0_nvt 11.08 10 1 2 vdda xon_p.hold xon_p.level}
    {on_p_n xon_p.xsense_0 nfet_05v0_nvt 15.45 10 1 2 xon_p.early_b sw_sense xon_p.level}
    {on_p_n xon_p.xfollow_floor_0 nfet_05v0_nvt 19.82 10 1 2 vdda xon_p.vfloor xon_p.level}
    {on_p_n xon_p.xfollow_floor_1 nfet_05v0_nvt 24.19 10 1 2 vdda xon_p.vfloor xon_p.level}
    {on_p_n xon_p.xsense_1 nfet_05v0_nvt 28.56 10 1 2 xon_p.early_b sw_sense xon_p.level}
    {on_p_n xon_p.xfollow_1 nfet_05v0_nvt 32.93 10 1 2 vdda xon_p.hold xon_p.level}
    {on_p_n dummy_on_p_n1 nfet_05v0_nvt 37.3 5 1 1 vss vss vss}
    {on_p_n xon_p.xsink_level nfet_g5v0d10v5 40.38 5 1 1 xon_p.level ibp vss}
    {on_p_n xon_p.xdiode_floor nfet_05v0_nvt 43.46 1 8 1 xon_p.vfloor xon_p.vfloor vss}
    {on_p_n xon_p.xrequest_n nfet_g5v0d10v5 53.54 1 0.5 1 request_p xon_p.early_b vss}
    {on_p_n xon_p.xgate_on_n nfet_g5v0d10v5 56.12 0.42 4 1 xon_p.gate_on gp vss}
    {on_p_n xon_p.xgate_off_n nfet_g5v0d10v5 62.2 2 0.5 1 xon_p.gate_off xon_p.gate_on vss}
    {on_p_n xon_p.xgate_late_n nfet_g5v0d10v5 64.78 0.5 0.5 1 xon_p.gate_late xon_p.gate_off vss}
    {on_p_n xon_p.xarmed_b_n nfet_g5v0d10v5 67.36 0.5 0.5 1 xon_p.armed_b armed_p vss}
    {on_p_n xon_p.xready_b_n nfet_g5v0d10v5 69.94 0.5 0.5 1 xon_p.ready_b ready vss}
    {on_p_n xon_p.xsink_replica nfet_g5v0d10v5 72.52 1 1 1 xon_p.late_gate ibp vss}
    {on_p_n xon_p.xclear_armed nfet_g5v0d10v5 75.6 1 0.5 1 xon_p.late_b xon_p.armed_b vss}
    {on_p_n xon_p.xclear nfet_g5v0d10v5 78.18 1 0.5 1 xon_p.late_d xon_p.gate_on vss}
    {on_p_n xon_p.xclear_ready nfet_g5v0d10v5 80.76 1 0.5 1 xon_p.late_c xon_p.ready_b vss}
    {on_p_n xon_p.xmirror_in nfet_g5v0d10v5 83.34 0.42 0.5 1 xon_p.late_c xon_p.late_c vss}
    {on_p_n xon_p.xmirror_out nfet_g5v0d10v5 85.92 9.6 0.5 5 xon_p.hold xon_p.late_c vss}
    {on_p_n xon_p.xreset nfet_g5v0d10v5 91.66 1 0.5 1 xon_p.hold xon_p.ready_b xon_p.vfloor}

    {on_p_p xon_p.xsource_floor pfet_g5v0d10v5 8 1 5 1 xon_p.vfloor ibn vdda}
    {on_p_p xon_p.xsource_early pfet_g5v0d10v5 15.08 10 4 1 xon_p.early_top ibn vdda}
    {on_p_p xon_p.xkeep_early pfet_g5v0d10v5 21.16 0.42 20 1 xon_p.early_top vss vdda}
    {on_p_p xon_p.xcut pfet_g5v0d10v5 43.24 4 0.5 1 xon_p.early_b xon_p.gate_on xon_p.early_top}
    {on_p_p xon_p.xrestore pfet_g5v0d10v5 45.82 2 0.5 1 xon_p.restore_mid sw_sense vdda}
    {on_p_p xon_p.xrestore_enable pfet_g5v0d10v5 48.4 2 0.5 1 xon_p.early_b armed_p xon_p.restore_mid}
    {on_p_p xon_p.xrequest_p pfet_g5v0d10v5 50.98 8 0.5 2 request_p xon_p.early_b vdda}
    {on_p_p xon_p.xgate_on_p pfet_g5v0d10v5 54.35 8 0.5 1 xon_p.gate_on gp vdda}
    {on_p_p xon_p.xgate_off_p pfet_g5v0d10v5 56.93 1 0.5 1 xon_p.gate_off xon_p.gate_on vdda}
    {on_p_p xon_p.xgate_late_p pfet_g5v0d10v5 59.51 2 0.5 1 xon_p.gate_late xon_p.gate_off vdda}
    {on_p_p xon_p.xarmed_b_p pfet_g5v0d10v5 62.09 1 0.5 1 xon_p.armed_b armed_p vdda}
    {on_p_p xon_p.xready_b_p pfet_g5v0d10v5 64.67 1 0.5 1 xon_p.ready_b ready vdda}
    {on_p_p xon_p.xreplica pfet_g5v0d10v5 67.25 0.42 2 1 xon_p.late_gate xon_p.late_gate vdda}
    {on_p_p xon_p.xlate pfet_g5v0d10v5 71.33 1.5 0.5 1 xon_p.late_d xon_p.late_gate xon_p.late_b}
    {on_p_p xon_p.xswitch_gate pfet_g5v0d10v5 73.91 4 0.5 1 xon_p.late_c xon_p.gate_late xon_p.late_d}
    {on_p_p xon_p.xbleed pfet_g5v0d10v5 76.49 0.42 2 1 xon_p.hold ibn vdda}

    {on_n_n_a xbias.xdiode_n nfet_g5v0d10v5 8 10 4 4 ibp ibp vss}
    {on_n_n_a xon_n.xcap_hold nfet_g5v0d10v5 26.95 10 16 2 vss xon_n.hold vss}
    {on_n_n_a xon_n.xbleed nfet_g5v0d10v5 61.32 2 4 1 xon_n.hold ibp vss}
    {on_n_n_a xon_n.xsense nfet_05v0_nvt 67.4 10 1 4 xon_n.early xon_n.hold sw}
    {on_n_n_a xon_n.xhigh_n nfet_g5v0d10v5 74.35 2 0.5 1 xon_n.high_b sw vss}
    {on_n_n_a xon_n.xsink_ref nfet_g5v0d10v5 76.93 0.5 1 1 xon_n.ref ibp vss}

    {on_n_n_b xon_n.xcap_ref nfet_g5v0d10v5 8 10 15 2 vss xon_n.ref vss}
    {on_n_n_b xon_n.xclear_trip nfet_g5v0d10v5 40.37 1 0.5 1 xon_n.trip xon_n.enable_b vss}
    {on_n_n_b xon_n.xtrip_n nfet_g5v0d10v5 42.95 1.25 0.5 1 xon_n.trip ibp vss}
    {on_n_n_b xon_n.xkeep_trip nfet_g5v0d10v5 45.53 0.42 20 1 xon_n.trip vdda vss}
    {on_n_n_b xon_n.xtrip_b_n nfet_g5v0d10v5 67.61 4 0.5 1 xon_n.trip_b xon_n.trip vss}
    {on_n_n_b xon_n.xrequest_n nfet_g5v0d10v5 70.19 2 0.5 1 request_n xon_n.trip_b vss}
    {on_n_n_b xon_n.xreplica nfet_05v0_nvt 72.77 0.42 2 1 xon_n.late_line xon_n.late_line vss}
    {on_n_n_b xon_n.xlate nfet_05v0_nvt 76.85 10 1 1 xon_n.late_drain xon_n.late_line sw}
    {on_n_n_b xon_n.xwindow_gate nfet_g5v0d10v5 79.93 2 0.5 1 xon_n.late_mid xon_n.gate_low xon_n.late_drain}
    {on_n_n_b xon_n.xwindow_enable nfet_g5v0d10v5 82.51 2 0.5 1 xon_n.pump xon_n.enable xon_n.late_mid}
    {on_n_n_b xon_n.xprecharge nfet_g5v0d10v5 85.09 1 0.5 1 xon_n.restore sw xon_n.late_drain}
    {on_n_n_b xon_n.xenable_b_na nfet_g5v0d10v5 87.67 1 0.5 1 xon_n.enable_b armed_n xon_n.enable_mid}
    {on_n_n_b xon_n.xenable_b_nb nfet_g5v0d10v5 90.25 1 0.5 1 xon_n.enable_mid ready vss}
    {on_n_n_b xon_n.xenable_n nfet_g5v0d10v5 92.83 0.5 0.5 1 xon_n.enable xon_n.enable_b vss}
    {on_n_n_b xon_n.xgate_low_n nfet_g5v0d10v5 95.41 4 0.5 1 xon_n.gate_low gn vss}

    {on_n_p xbias.xdiode_p pfet_g5v0d10v5 8 10 4 4 ibn ibn vdda}
    {on_n_p xon_n.xreset pfet_g5v0d10v5 26.95 1 0.5 1 xon_n.hold ready vdda}
    {on_n_p xon_n.xsource_early pfet_g5v0d10v5 29.53 10 4 2 xon_n.early ibn xon_n.early_supply}
    {on_n_p xon_n.xsupply_early pfet_g5v0d10v5 39.9 2 0.5 1 xon_n.early_supply xon_n.enable_b vdda}
    {on_n_p xon_n.xkeep_early pfet_g5v0d10v5 42.48 0.42 20 1 xon_n.early vss vdda}
    {on_n_p xon_n.xhigh_p pfet_g5v0d10v5 64.56 1 0.5 1 xon_n.high_b sw vdda}
    {on_n_p xon_n.xrestore_armed pfet_g5v0d10v5 67.14 2 0.5 1 xon_n.restore armed_n vdda}
    {on_n_p xon_n.xrestore pfet_g5v0d10v5 69.72 2 0.5 1 xon_n.early xon_n.high_b xon_n.restore}
    {on_n_p xon_n.xdiode_ref pfet_g5v0d10v5 72.3 8 0.5 1 xon_n.ref xon_n.ref vdda}
    {on_n_p xon_n.xtrip_p pfet_g5v0d10v5 74.88 8 0.5 2 xon_n.trip xon_n.trip_gate xon_n.trip_supply}
    {on_n_p xon_n.xsupply_trip pfet_g5v0d10v5 78.25 8 0.5 2 xon_n.trip_supply xon_n.enable_b vdda}
    {on_n_p xon_n.xtrip_b_p pfet_g5v0d10v5 81.62 1 0.5 1 xon_n.trip_b xon_n.trip vdda}
    {on_n_p xon_n.xrequest_p pfet_g5v0d10v5 84.2 8 0.5 2 request_n xon_n.trip_b vdda}
    {on_n_p xon_n.xsource_line pfet_g5v0d10v5 87.57 5 4 1 xon_n.late_line ibn vdda}
    {on_n_p xon_n.xpump_diode pfet_g5v0d10v5 93.65 4 0.5 1 xon_n.pump xon_n.pump vdda}
    {on_n_p xon_n.xpump pfet_g5v0d10v5 96.23 8 0.5 4 xon_n.hold xon_n.pump vdda}
    {on_n_p xon_n.xenable_b_pa pfet_g5v0d10v5 101.18 1 0.5 1 xon_n.enable_b armed_n vdda}
    {on_n_p xon_n.xenable_b_pb pfet_g5v0d10v5 103.76 1 0.5 1 xon_n.enable_b ready vdda}
    {on_n_p xon_n.xenable_p pfet_g5v0d10v5 106.34 1 0.5 1 xon_n.enable xon_n.enable_b vdda}
    {on_n_p xon_n.xgate_low_p pfet_g5v0d10v5 108.92 0.42 1 1 xon_n.gate_low gn vdda}
}

# RESISTORS ON THEIR SIDE: row name model x l first_end last_end
set flat_resistors {
    {off_n_n xoff_n.xfeedback res_xhigh_po_0p35 54.28 27 xoff_n.x xoff_n.y}
    {off_p_n xoff_p.xfeedback res_high_po_0p35 87.47 80 xoff_p.x xoff_p.y}
    {on_n_n_b xon_n.xbias_res res_high_po_0p35 97.99 40 xon_n.ref xon_n.trip_gate}
}

# STANDING RESISTORS: name model x y {{count length} ...} first_end last_end
set resistors {
    {xstartup.xstring_res res_high_po_0p35 8 161.4 {{70 50}} xstartup.string_top xstartup.string_mid}
    {xstartup.xdegen res_high_po_0p35 150 161.4 {{26 50} {1 40}} xstartup.degen vss}
}

# CAPACITORS: name x y w l top bottom top_stub_x bottom_stub_x
set capacitors {
    {xon_n.xcouple 8 459.16 7 7 xon_n.early xon_n.trip_gate 11.7 16.6}
    {xon_n.xcap_line 19.86 459.16 10 10 xon_n.late_line vss 25.06 31.46}
    {xoff_n.xcap_a 34.72 459.16 20 20 xoff_n.a vss 44.92 56.32}
    {xon_p.xcap_level 59.58 459.16 30 30 xon_p.level vss 74.78 91.18}
    {xon_p.xcap_floor 94.44 459.16 20 20 xon_p.vfloor vss 104.64 116.04}
    {xon_p.xcap_late 119.3 459.16 11 11 xon_p.late_gate vdda 125 131.9}
    {xon_p.xcap_hold 135.16 459.16 22 22 xon_p.hold vss 146.36 158.76}
    {xoff_p.xcap_a 162.02 459.16 20 20 xoff_p.a vdda 172.22 183.62}
}

# TRACKS: channel net y width x0 x1
set tracks {
    {power_n pgnd 21.2 2 4.15 37.935}
    {power_n sw 23.6 2 7.795 63.525}
    {power_n gn 25.6 1.2 32.285 150.6}
    {power_n vout 27.6 2 38.15 65.85}

    {power_p vout 44.7 2 6.65 86.705}
    {power_p sw 47.1 2 7.795 87.495}
    {power_p gp 49.1 1.2 87.585 163.35}

    {driver_n_n vdda 71.1 0.4 1.15 49.55}
    {driver_n_n xdriver_n.xcontrol.xstop_all.ab_b 71.1 0.4 51.655 64.255}
    {driver_n_n xdriver_n.xcontrol.hold_b 71.1 0.4 69.715 86.115}
    {driver_n_n xdriver_n.xcontrol.crossed_b 71.1 0.4 87.995 146.135}
    {driver_n_n xdriver_n.xcontrol.xdrive.set 71.1 0.4 149.805 154.665}
    {driver_n_n xdriver_n.pull_down 71.1 0.4 159.7 166.565}
    {driver_n_n vss 71.9 0.4 6.65 170.935}
    {driver_n_n xdriver_n.xcontrol.ready_b 72.7 0.4 7.795 59.095}
    {driver_n_n xdriver_n.xcontrol.stop_all 72.7 0.4 61.975 69.415}
    {driver_n_n xdriver_n.xcontrol.xsettled.slow 72.7 0.4 72.295 83.535}
    {driver_n_n offset_n 72.7 0.4 90.45 105.515}
    {driver_n_n xdriver_n.xcontrol.cond_b 72.7 0.4 107.395 138.395}
    {driver_n_n xdriver_n.xcontrol.xdrive.low 72.7 0.4 142.065 151.295}
    {driver_n_n xdriver_n.stage1 72.7 0.4 155.45 163.195}
    {driver_n_n xdriver_n.gn_b 72.7 0.4 166.7 171.725}
    {driver_n_n ready 73.5 0.4 9.375 29.3}
    {driver_n_n xdriver_n.xcontrol.go_b 73.5 0.4 36.175 43.615}
    {driver_n_n xdriver_n.xcontrol.hold_reset 73.5 0.4 45.495 48.55}
    {driver_n_n xdriver_n.xcontrol.stop_all_b 73.5 0.4 50.655 68.8}
    {driver_n_n cond_n 73.5 0.4 74.175 143.555}
    {driver_n_n xdriver_n.pull_up_b 73.5 0.4 150.95 159.035}
    {driver_n_n xdriver_n.xcontrol.set_b 74.3 0.4 10.375 17.815}
    {driver_n_n on_n 74.3 0.4 19.695 170.145}
    {driver_n_n on_p 75.1 0.4 11.955 61.675}
    {driver_n_n xdriver_n.xcontrol.settled 75.1 0.4 81.255 91.275}
    {driver_n_n xdriver_n.xcontrol.xoffset.slow 75.1 0.4 94.155 107.095}
    {driver_n_n xdriver_n.xcontrol.xstop_b.mid 75.1 0.4 110.765 113.255}
    {driver_n_n xdriver_n.xcontrol.xtimer.slow 75.1 0.4 117.45 130.655}
    {driver_n_n xdriver_n.xcontrol.xlate_b.mid2 75.1 0.4 134.325 136.815}
    {driver_n_n xdriver_n.drive_b 75.1 0.4 139.45 158.035}
    {driver_n_n xdriver_n.xcontrol.set 75.9 0.4 15.535 25.8}
    {driver_n_n xdriver_n.xcontrol.enable 75.9 0.4 28.435 155.455}
    {driver_n_n armed_n 76.7 0.4 18.115 28.3}
    {driver_n_n xdriver_n.xcontrol.xgo_b.mid 76.7 0.4 36.965 39.455}
    {driver_n_n xdriver_n.xcontrol.hold 76.7 0.4 41.335 148.715}
    {driver_n_n xdriver_n.xcontrol.armed_b 77.5 0.4 22.275 30.715}
    {driver_n_n request_n 77.5 0.4 37.755 152.085}
    {driver_n_n xdriver_n.xcontrol.xhold.mid 78.3 0.4 42.125 44.615}
    {driver_n_n xdriver_n.xcontrol.xhold_reset.mid 78.3 0.4 47.285 49.775}
    {driver_n_n xdriver_n.xcontrol.stop 78.3 0.4 53.235 115.835}
    {driver_n_n xdriver_n.xcontrol.late_b 78.3 0.4 119.95 140.975}
    {driver_n_n xdriver_n.xcontrol.stop_late 79.1 0.4 55.815 139.395}
    {driver_n_n xdriver_n.xcontrol.xstop_all.cd_b 79.9 0.4 56.815 66.835}
    {driver_n_n xdriver_n.xcontrol.crossed 79.9 0.4 83.835 112.255}
    {driver_n_n xdriver_n.xcontrol.timer 79.9 0.4 128.2 133.235}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xy.mid 80.7 0.4 62.765 65.255}
    {driver_n_n xdriver_n.xcontrol.stop_b 80.7 0.4 104.45 117.415}
    {driver_n_n xdriver_n.xcontrol.xlate_b.mid1 80.7 0.4 131.745 134.235}
    {driver_n_n gn 81.9 1.2 147.9 169.145}

    {driver_n_p vdrv 96.6 0.4 6.65 156.295}
    {driver_n_p xdriver_n.xcontrol.ready_b 97.4 0.4 7.795 61.465}
    {driver_n_p xdriver_n.xcontrol.stop_all 97.4 0.4 64.345 71.785}
    {driver_n_p xdriver_n.xcontrol.xsettled.slow 97.4 0.4 74.665 79.8}
    {driver_n_p xdriver_n.xcontrol.crossed 97.4 0.4 82.405 100.165}
    {driver_n_p xdriver_n.xcontrol.xtimer.slow 97.4 0.4 105.625 118.55}
    {driver_n_p xdriver_n.drive_b 97.4 0.4 121.105 140.55}
    {driver_n_p xdriver_n.pull_down 97.4 0.4 143.115 160.8}
    {driver_n_p ready 98.2 0.4 9.375 29.3}
    {driver_n_p xdriver_n.xcontrol.xenable.mid2 98.2 0.4 31.805 36.665}
    {driver_n_p xdriver_n.xcontrol.go_b 98.2 0.4 38.545 45.985}
    {driver_n_p xdriver_n.xcontrol.hold_reset 98.2 0.4 47.45 52.145}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.mid 98.2 0.4 54.025 58.095}
    {driver_n_p xdriver_n.xcontrol.xstop_all.cd_b 98.2 0.4 61.45 69.205}
    {driver_n_p xdriver_n.xcontrol.hold_b 98.2 0.4 72.085 82.3}
    {driver_n_p xdriver_n.xcontrol.crossed_b 98.2 0.4 83.985 127.545}
    {driver_n_p xdriver_n.stage1 98.2 0.4 137.955 156.55}
    {driver_n_p xdriver_n.xcontrol.xset_b.mid 99 0.4 10.375 14.445}
    {driver_n_p xdriver_n.xcontrol.xarmed.mid 99 0.4 18.115 22.185}
    {driver_n_p xdriver_n.xcontrol.xenable.mid1 99 0.4 28.435 33.295}
    {driver_n_p xdriver_n.xcontrol.enable 99 0.4 35.175 137.655}
    {driver_n_p xdriver_n.pull_up_b 99 0.4 140.535 152.05}
    {driver_n_p on_p 99.8 0.4 11.955 64.045}
    {driver_n_p cond_n 99.8 0.4 75.95 124.175}
    {driver_n_p xdriver_n.xcontrol.xdrive.mid 99.8 0.4 128.635 136.865}
    {driver_n_p xdriver_n.gn_b 99.8 0.4 152.225 167.8}
    {driver_n_p xdriver_n.xcontrol.set_b 100.6 0.4 12.7 17.815}
    {driver_n_p on_n 100.6 0.4 19.695 155.505}
    {driver_n_p xdriver_n.xcontrol.set 101.4 0.4 15.535 25.8}
    {driver_n_p request_n 101.4 0.4 40.125 134.285}
    {driver_n_p armed_n 102.2 0.4 20.695 28.3}
    {driver_n_p xdriver_n.xcontrol.hold 102.2 0.4 43.705 130.915}
    {driver_n_p xdriver_n.xcontrol.armed_b 103 0.4 22.275 31.505}
    {driver_n_p xdriver_n.xcontrol.stop_all_b 103 0.4 53.025 70.205}
    {driver_n_p xdriver_n.xcontrol.settled 103 0.4 77.245 87.55}
    {driver_n_p xdriver_n.xcontrol.xoffset.slow 103 0.4 90.145 95.3}
    {driver_n_p xdriver_n.xcontrol.stop_b 103 0.4 97.885 105.55}
    {driver_n_p xdriver_n.xcontrol.timer 103 0.4 108.205 129.3}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.mid 103.8 0.4 23.275 27.345}
    {driver_n_p xdriver_n.xcontrol.stop 103.8 0.4 55.605 104.05}
    {driver_n_p xdriver_n.xcontrol.late_b 103.8 0.4 110.785 121.05}
    {driver_n_p xdriver_n.xcontrol.xstop_all.ab_b 104.6 0.4 56.45 66.625}
    {driver_n_p xdriver_n.xcontrol.xcrossed.mid 104.6 0.4 79.825 83.895}
    {driver_n_p offset_n 104.6 0.4 90.45 93.425}
    {driver_n_p xdriver_n.xcontrol.cond_b 104.6 0.4 95.305 118.225}
    {driver_n_p xdriver_n.xcontrol.xdrive.stop_mid 104.6 0.4 121.895 126.755}
    {driver_n_p xdriver_n.xcontrol.stop_late 105.4 0.4 58.185 119.55}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.mid 106.2 0.4 59.185 63.255}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.mid 106.2 0.4 84.985 89.055}
    {driver_n_p gn 107.4 1.2 145.695 154.505}

    {driver_p_n vss 122.1 0.4 6.65 175.255}
    {driver_p_n xdriver_p.xcontrol.ready_b 122.9 0.4 7.795 59.095}
    {driver_p_n xdriver_p.xcontrol.stop_all 122.9 0.4 61.975 69.415}
    {driver_p_n xdriver_p.xcontrol.xsettled.slow 122.9 0.4 72.295 83.535}
    {driver_p_n xdriver_p.xcontrol.crossed_b 122.9 0.4 87.995 146.135}
    {driver_p_n xdriver_p.xcontrol.xdrive.set 122.9 0.4 149.805 154.665}
    {driver_p_n xdriver_p.pull_down 122.9 0.4 158.2 173.465}
    {driver_p_n ready 123.7 0.4 9.375 29.3}
    {driver_p_n xdriver_p.xcontrol.go_b 123.7 0.4 36.175 43.615}
    {driver_p_n xdriver_p.xcontrol.hold_reset 123.7 0.4 45.495 48.55}
    {driver_p_n xdriver_p.xcontrol.stop_all_b 123.7 0.4 50.655 68.8}
    {driver_p_n cond_p 123.7 0.4 74.175 143.555}
    {driver_p_n xdriver_p.pull_up_b 123.7 0.4 150.7 156.455}
    {driver_p_n xdriver_p.xcontrol.set_b 124.5 0.4 10.375 17.815}
    {driver_p_n on_p 124.5 0.4 19.695 174.465}
    {driver_p_n on_n 125.3 0.4 11.955 61.675}
    {driver_p_n xdriver_p.xcontrol.hold_b 125.3 0.4 69.715 86.115}
    {driver_p_n xdriver_p.xcontrol.xoffset.slow 125.3 0.4 94.155 107.095}
    {driver_p_n xdriver_p.xcontrol.xstop_b.mid 125.3 0.4 110.765 113.255}
    {driver_p_n xdriver_p.xcontrol.xtimer.slow 125.3 0.4 117.45 130.655}
    {driver_p_n xdriver_p.xcontrol.xlate_b.mid2 125.3 0.4 134.325 136.815}
    {driver_p_n xdriver_p.drive_b 125.3 0.4 140.95 161.405}
    {driver_p_n xdriver_p.xcontrol.set 126.1 0.4 15.535 25.8}
    {driver_p_n xdriver_p.xcontrol.enable 126.1 0.4 28.435 155.455}
    {driver_p_n armed_p 126.9 0.4 18.115 30.3}
    {driver_p_n xdriver_p.xcontrol.xgo_b.mid 126.9 0.4 36.965 39.455}
    {driver_p_n xdriver_p.xcontrol.hold 126.9 0.4 41.335 148.715}
    {driver_p_n xdriver_p.xcontrol.armed_b 127.7 0.4 22.275 30.715}
    {driver_p_n request_p 127.7 0.4 37.755 152.085}
    {driver_p_n xdriver_p.xcontrol.xhold.mid 128.5 0.4 42.125 44.615}
    {driver_p_n xdriver_p.xcontrol.xhold_reset.mid 128.5 0.4 47.285 49.775}
    {driver_p_n xdriver_p.xcontrol.xstop_all.ab_b 128.5 0.4 51.655 64.255}
    {driver_p_n xdriver_p.xcontrol.settled 128.5 0.4 81.255 91.275}
    {driver_p_n offset_p 128.5 0.4 95.2 105.515}
    {driver_p_n xdriver_p.xcontrol.cond_b 128.5 0.4 107.395 138.395}
    {driver_p_n xdriver_p.xcontrol.xdrive.low 128.5 0.4 142.065 151.295}
    {driver_p_n xdriver_p.xcontrol.stop 129.3 0.4 53.235 115.835}
    {driver_p_n xdriver_p.xcontrol.late_b 129.3 0.4 119.95 140.975}
    {driver_p_n xdriver_p.xcontrol.stop_late 130.1 0.4 55.815 139.395}
    {driver_p_n xdriver_p.xcontrol.xstop_all.cd_b 130.9 0.4 56.815 66.835}
    {driver_p_n xdriver_p.xcontrol.crossed 130.9 0.4 83.835 112.255}
    {driver_p_n xdriver_p.xcontrol.timer 130.9 0.4 128.2 133.235}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xy.mid 131.7 0.4 62.765 65.255}
    {driver_p_n xdriver_p.xcontrol.stop_b 131.7 0.4 104.45 117.415}
    {driver_p_n xdriver_p.xcontrol.xlate_b.mid1 131.7 0.4 131.745 134.235}
    {driver_p_n gp 132.9 1.2 160.65 176.045}

    {driver_p_p vdrv 147.6 0.4 6.65 153.505}
    {driver_p_p xdriver_p.xcontrol.ready_b 148.4 0.4 7.795 61.465}
    {driver_p_p xdriver_p.xcontrol.stop_all 148.4 0.4 64.345 71.785}
    {driver_p_p xdriver_p.xcontrol.xsettled.slow 148.4 0.4 74.665 79.8}
    {driver_p_p xdriver_p.xcontrol.crossed 148.4 0.4 82.405 100.165}
    {driver_p_p xdriver_p.xcontrol.xtimer.slow 148.4 0.4 105.625 118.55}
    {driver_p_p xdriver_p.drive_b 148.4 0.4 121.105 145.185}
    {driver_p_p ready 149.2 0.4 9.375 29.3}
    {driver_p_p xdriver_p.xcontrol.xenable.mid2 149.2 0.4 31.805 36.665}
    {driver_p_p xdriver_p.xcontrol.go_b 149.2 0.4 38.545 45.985}
    {driver_p_p xdriver_p.xcontrol.hold_reset 149.2 0.4 47.45 52.145}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.mid 149.2 0.4 54.025 58.095}
    {driver_p_p xdriver_p.xcontrol.xstop_all.cd_b 149.2 0.4 61.45 69.205}
    {driver_p_p xdriver_p.xcontrol.hold_b 149.2 0.4 72.085 82.3}
    {driver_p_p xdriver_p.xcontrol.crossed_b 149.2 0.4 83.985 127.545}
    {driver_p_p xdriver_p.pull_up_b 149.2 0.4 137.955 151.8}
    {driver_p_p xdriver_p.xcontrol.xset_b.mid 150 0.4 10.375 14.445}
    {driver_p_p xdriver_p.xcontrol.xarmed.mid 150 0.4 18.115 22.185}
    {driver_p_p xdriver_p.xcontrol.xenable.mid1 150 0.4 28.435 33.295}
    {driver_p_p xdriver_p.xcontrol.enable 150 0.4 35.175 137.655}
    {driver_p_p xdriver_p.pull_down 150 0.4 141.325 159.3}
    {driver_p_p on_n 150.8 0.4 11.955 64.045}
    {driver_p_p cond_p 150.8 0.4 76.245 124.175}
    {driver_p_p xdriver_p.xcontrol.xdrive.mid 150.8 0.4 128.635 136.865}
    {driver_p_p xdriver_p.xcontrol.set_b 151.6 0.4 12.7 17.815}
    {driver_p_p on_p 151.6 0.4 19.695 152.715}
    {driver_p_p xdriver_p.xcontrol.set 152.4 0.4 15.535 25.8}
    {driver_p_p request_p 152.4 0.4 40.125 134.285}
    {driver_p_p armed_p 153.2 0.4 20.695 30.3}
    {driver_p_p xdriver_p.xcontrol.hold 153.2 0.4 43.705 130.915}
    {driver_p_p xdriver_p.xcontrol.armed_b 154 0.4 22.275 31.505}
    {driver_p_p xdriver_p.xcontrol.stop_all_b 154 0.4 53.025 70.205}
    {driver_p_p xdriver_p.xcontrol.settled 154 0.4 77.245 88.8}
    {driver_p_p xdriver_p.xcontrol.xoffset.slow 154 0.4 90.145 95.3}
    {driver_p_p xdriver_p.xcontrol.stop_b 154 0.4 97.885 105.55}
    {driver_p_p xdriver_p.xcontrol.timer 154 0.4 108.205 129.3}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.mid 154.8 0.4 23.275 27.345}
    {driver_p_p xdriver_p.xcontrol.stop 154.8 0.4 55.605 104.05}
    {driver_p_p xdriver_p.xcontrol.late_b 154.8 0.4 110.785 121.05}
    {driver_p_p xdriver_p.xcontrol.xstop_all.ab_b 155.6 0.4 56.45 66.625}
    {driver_p_p xdriver_p.xcontrol.xcrossed.mid 155.6 0.4 79.825 83.895}
    {driver_p_p offset_p 155.6 0.4 92.725 96.3}
    {driver_p_p xdriver_p.xcontrol.xdrive.stop_mid 155.6 0.4 121.895 126.755}
    {driver_p_p xdriver_p.xcontrol.stop_late 156.4 0.4 58.185 119.55}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.mid 157.2 0.4 59.185 63.255}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.mid 157.2 0.4 84.985 89.055}
    {driver_p_p xdriver_p.xcontrol.cond_b 157.2 0.4 95.305 118.225}
    {driver_p_p gp 158.4 1.2 145.485 163.35}

    {resistors xstartup.string_top 216.26 0.4 8.45 9.55}
    {resistors xstartup.degen 216.26 0.4 43.45 151.35}
    {resistors vss 217.06 0.4 65.2 202.35}
    {resistors xstartup.string_mid 217.86 0.4 85.7 147.35}

    {clamp_n vss 232.16 0.4 6.65 97.185}
    {clamp_n xstartup.mirror 232.96 0.4 10.875 70.095}
    {clamp_n xstartup.string_mid 232.96 0.4 75.555 86.8}
    {clamp_n xstartup.degen 233.76 0.4 12.165 71.385}
    {clamp_n xstartup.cascode 233.76 0.4 79.635 85.705}
    {clamp_n xstartup.sense 234.56 0.4 12.955 82.415}
    {clamp_n xstartup.shunt_gate 234.56 0.4 86.795 98.765}
    {clamp_n xstartup.trip 235.36 0.4 36.2 83.415}
    {clamp_n vdda 236.16 0.4 48.45 97.975}

    {clamp_p vdda 250.46 0.4 6.65 49.55}
    {clamp_p xstartup.string_top 251.26 0.4 7.795 21.575}
    {clamp_p xstartup.trip 251.26 0.4 27.955 37.3}
    {clamp_p xstartup.sense 251.26 0.4 46.7 48.685}
    {clamp_p xstartup.mirror 252.06 0.4 21.875 36.3}
    {clamp_p xstartup.shunt_gate 252.86 0.4 34.035 89.3}

    {off_n_n vss 267.16 0.4 6.65 66.3}
    {off_n_n xoff_n.s 267.96 0.4 10.875 32.925}
    {off_n_n xoff_n.park 267.96 0.4 35.305 37.795}
    {off_n_n xoff_n.y 267.96 0.4 39.675 84.71}
    {off_n_n sw 269.56 2 12.165 43.55}
    {off_n_n xoff_n.a 271.16 0.4 12.955 19.815}
    {off_n_n xoff_n.on_b 271.16 0.4 23.195 53.775}
    {off_n_n on_n 271.96 0.4 24.775 33.8}
    {off_n_n vdda 271.96 0.4 42.755 49.55}
    {off_n_n xoff_n.offset_b 272.76 0.4 25.775 32.8}
    {off_n_n xoff_n.z 272.76 0.4 45.835 51.3}
    {off_n_n xoff_n.offset_tail 273.56 0.4 26.565 29.055}
    {off_n_n ibp 273.56 0.4 30.435 48.615}
    {off_n_n offset_n 274.36 0.4 27.355 91.55}
    {off_n_n xoff_n.x 275.16 0.4 31.435 55.71}
    {off_n_n cond_n 275.96 0.4 48.915 77.05}

    {off_p_n vss 290.26 0.4 6.65 86.175}
    {off_p_n xoff_p.x 291.06 0.4 10.875 88.9}
    {off_p_n xoff_p.x_on 291.86 0.4 12.165 64.245}
    {off_p_n offset_p 291.86 0.4 67.705 96.3}
    {off_p_n xoff_p.m 292.66 0.4 12.955 32.135}
    {off_p_n xoff_p.on_b 292.66 0.4 35.515 86.965}
    {off_p_n xoff_p.x_offset 293.46 0.4 15.245 66.825}
    {off_p_n xoff_p.y 293.46 0.4 68.705 170.9}
    {off_p_n on_p 294.26 0.4 37.095 78.725}
    {off_p_n cond_p 294.26 0.4 82.105 87.8}
    {off_p_n ibp 295.06 0.4 41.45 63.245}
    {off_p_n xoff_p.z 295.06 0.4 73.865 81.805}
    {off_p_n xoff_p.a 295.86 0.4 59.7 61.165}
    {off_p_n xoff_p.z_on 295.86 0.4 74.655 77.145}
    {off_p_n xoff_p.z_b 295.86 0.4 79.025 84.385}

    {off_n_p+off_p_p vdda 308.16 0.4 6.65 85.735}
    {off_n_p+off_p_p xoff_p.s 308.96 0.4 9.2 64.885}
    {off_n_p+off_p_p xoff_p.y 308.96 0.4 66.765 73.05}
    {off_n_p+off_p_p xoff_p.z_b 308.96 0.4 81.665 86.525}
    {off_n_p+off_p_p xoff_n.x 309.76 0.4 10.875 45.035}
    {off_n_p+off_p_p xoff_n.cond_mid 309.76 0.4 47.915 51.985}
    {off_n_p+off_p_p on_p 309.76 0.4 54.45 81.365}
    {off_n_p+off_p_p xoff_p.cond_mid 309.76 0.4 84.245 88.315}
    {off_n_p+off_p_p xoff_n.x_on 310.56 0.4 12.165 35.215}
    {off_n_p+off_p_p xoff_n.y 310.56 0.4 42.755 47.615}
    {off_n_p+off_p_p cond_n 310.56 0.4 50.495 77.05}
    {off_n_p+off_p_p cond_p 310.56 0.4 86.7 87.8}
    {off_n_p+off_p_p ibn 311.36 0.4 12.955 78.785}
    {off_n_p+off_p_p xoff_n.x_offset 312.16 0.4 15.245 40.875}
    {off_n_p+off_p_p xoff_n.z 312.16 0.4 45.335 52.775}
    {off_n_p+off_p_p xoff_p.a 312.16 0.4 55.655 60.8}
    {off_n_p+off_p_p vss 312.16 0.4 62.395 66.3}
    {off_n_p+off_p_p xoff_p.z 312.16 0.4 72.925 83.945}
    {off_n_p+off_p_p xoff_n.a 312.96 0.4 17.035 18.3}
    {off_n_p+off_p_p xoff_p.m 312.96 0.4 21.95 61.515}
    {off_n_p+off_p_p xoff_p.x 312.96 0.4 63.2 65.675}
    {off_n_p+off_p_p xoff_n.on_b 313.76 0.4 29.355 50.195}
    {off_n_p+off_p_p xoff_p.on_b 313.76 0.4 53.075 89.105}
    {off_n_p+off_p_p on_n 314.56 0.4 30.935 33.8}
    {off_n_p+off_p_p xoff_p.replica_s 314.56 0.4 58.235 62.305}
    {off_n_p+off_p_p xoff_n.offset_b 315.36 0.4 31.7 42.455}
    {off_n_p+off_p_p offset_n 316.16 0.4 33.515 91.55}

    {sense_p sw_sense 328.46 0.4 6.65 19.55}
    {sense_p xoff_p.s 329.26 0.4 7.795 10.3}
    {sense_p xon_p.armed_b 329.26 0.4 13.535 68.05}
    {sense_p xoff_p.a 330.06 0.4 10.165 60.8}
    {sense_p xon_p.late_b 330.86 0.4 11.165 73.05}

    {on_p_n vss 345.16 0.4 6.65 90.365}
    {on_p_n vdda 345.96 0.4 10.875 49.55}
    {on_p_n request_p 345.96 0.4 52.2 54.035}
    {on_p_n xon_p.gate_on 345.96 0.4 55.915 80.255}
    {on_p_n xon_p.level 346.76 0.4 12.165 40.875}
    {on_p_n xon_p.gate_off 346.76 0.4 61.7 66.855}
    {on_p_n xon_p.ready_b 346.76 0.4 69.735 93.735}
    {on_p_n xon_p.hold 347.56 0.4 14.245 92.155}
    {on_p_n xon_p.early_b 348.36 0.4 15.245 55.615}
    {on_p_n xon_p.gate_late 348.36 0.4 64.2 65.3}
    {on_p_n xon_p.armed_b 348.36 0.4 66.95 77.675}
    {on_p_n xon_p.late_c 348.36 0.4 80.555 91.155}
    {on_p_n sw_sense 349.16 0.4 18.45 32.425}
    {on_p_n ibp 349.16 0.4 41.45 75.095}
    {on_p_n xon_p.vfloor 349.96 0.4 22.985 92.945}
    {on_p_n ready 350.76 0.4 28.2 72.015}
    {on_p_n xon_p.late_d 350.76 0.4 74.2 78.675}
    {on_p_n armed_p 351.56 0.4 29.2 69.435}
    {on_p_n xon_p.late_gate 351.56 0.4 70.95 73.015}
    {on_p_n gp 352.76 1.2 60.995 163.35}
    {on_p_n xon_p.late_b 353.96 0.4 71.95 76.095}

    {on_p_p vdda 368.26 0.4 6.65 79.275}
    {on_p_p xon_p.vfloor 369.06 0.4 7.795 46.55}
    {on_p_p request_p 369.06 0.4 50.775 53.3}
    {on_p_p xon_p.gate_off 369.06 0.4 56.725 62.8}
    {on_p_p xon_p.ready_b 369.06 0.4 64.465 82.8}
    {on_p_p ibn 369.86 0.4 13.875 80.065}
    {on_p_p xon_p.early_top 370.66 0.4 14.875 44.525}
    {on_p_p xon_p.gate_late 370.66 0.4 59.305 75.985}
    {on_p_p sw_sense 371.46 0.4 18.45 47.895}
    {on_p_p xon_p.armed_b 371.46 0.4 61.885 68.05}
    {on_p_p xon_p.late_d 371.46 0.4 71.125 75.3}
    {on_p_p ready 372.26 0.4 28.2 66.745}
    {on_p_p xon_p.late_b 372.26 0.4 71.915 73.05}
    {on_p_p xon_p.hold 372.26 0.4 76.285 88.3}
    {on_p_p armed_p 373.06 0.4 29.2 64.165}
    {on_p_p xon_p.late_gate 373.06 0.4 67.045 73.405}
    {on_p_p vss 373.86 0.4 42.035 66.3}
    {on_p_p xon_p.late_c 373.86 0.4 73.705 83.8}
    {on_p_p xon_p.early_b 374.66 0.4 43.035 53.845}
    {on_p_p xon_p.gate_on 375.46 0.4 44.615 59.3}
    {on_p_p xon_p.restore_mid 376.26 0.4 45.615 49.685}
    {on_p_p gp 377.46 1.2 55.725 163.35}

    {on_n_n_a vss 392.16 0.4 6.65 78.715}
    {on_n_n_a ibp 392.96 0.4 7.795 79.505}
    {on_n_n_a sw 394.56 2 42.45 76.425}
    {on_n_n_a xon_n.hold 396.16 0.4 60.115 74.05}
    {on_n_n_a xon_n.early 396.96 0.4 66.95 73.055}
    {on_n_n_a xon_n.high_b 397.76 0.4 69.95 74.845}
    {on_n_n_a xon_n.ref 398.56 0.4 71.95 77.425}

    {on_n_n_b vss 412.86 0.4 6.65 96.695}
    {on_n_n_b armed_n 413.66 0.4 27.2 89.745}
    {on_n_n_b ready 414.46 0.4 28.2 92.325}
    {on_n_n_b xon_n.ref 415.26 0.4 39.165 99.42}
    {on_n_n_b xon_n.trip 416.06 0.4 40.165 69.8}
    {on_n_n_b xon_n.late_line 416.06 0.4 72.565 79.425}
    {on_n_n_b xon_n.gate_low 416.06 0.4 81.305 97.05}
    {on_n_n_b ibp 416.86 0.4 41.45 45.025}
    {on_n_n_b vdda 416.86 0.4 48.45 67.105}
    {on_n_n_b request_n 416.86 0.4 69.985 84.8}
    {on_n_n_b xon_n.enable_mid 416.86 0.4 88.255 90.745}
    {on_n_n_b xon_n.enable_b 417.66 0.4 41.745 95.05}
    {on_n_n_b sw 419.26 2 42.45 87.165}
    {on_n_n_b xon_n.restore 420.86 0.4 64.2 85.585}
    {on_n_n_b xon_n.trip_b 421.66 0.4 67.405 82.3}
    {on_n_n_b xon_n.enable 421.66 0.4 83.885 93.55}
    {on_n_n_b xon_n.late_drain 422.46 0.4 76.645 86.375}
    {on_n_n_b xon_n.trip_gate 423.26 0.4 76.95 141.42}
    {on_n_n_b xon_n.late_mid 424.06 0.4 79.725 83.795}
    {on_n_n_b xon_n.pump 424.86 0.4 82.305 96.05}
    {on_n_n_b gn 426.06 1.2 96.785 150.6}

    {on_n_p vdda 440.76 0.4 6.65 183.97}
    {on_n_p ibn 441.56 0.4 7.795 93.145}
    {on_n_p xon_n.gate_low 441.56 0.4 95.95 109.415}
    {on_n_p xon_n.early 442.36 0.4 11.35 70.215}
    {on_n_p xon_n.ref 442.36 0.4 71.95 74.375}
    {on_n_p xon_n.trip_b 442.36 0.4 81.2 87.065}
    {on_n_p xon_n.enable 442.36 0.4 92.45 106.835}
    {on_n_p xon_n.trip_gate 443.16 0.4 16.25 78.05}
    {on_n_p request_n 443.16 0.4 83.7 86.275}
    {on_n_p xon_n.pump 443.16 0.4 93.445 100.675}
    {on_n_p xoff_n.a 443.96 0.4 17.2 45.27}
    {on_n_p xoff_p.a 443.96 0.4 59.7 172.57}
    {on_n_p xon_n.late_line 444.76 0.4 24.71 88.065}
    {on_n_p xon_n.hold 445.56 0.4 26.745 99.885}
    {on_n_p armed_n 446.36 0.4 27.2 103.255}
    {on_n_p ready 447.16 0.4 28.2 105.835}
    {on_n_p vss 447.96 0.4 31.11 159.11}
    {on_n_p xon_p.level 448.76 0.4 31.95 75.13}
    {on_n_p xon_p.hold 448.76 0.4 87.2 146.71}
    {on_n_p xon_n.early_supply 449.56 0.4 33.615 40.395}
    {on_n_p xon_p.vfloor 449.56 0.4 45.45 104.99}
    {on_n_p xon_n.enable_b 450.36 0.4 41.275 108.415}
    {on_n_p sw 451.96 2 42.45 66.635}
    {on_n_p xon_n.restore 453.56 0.4 64.2 71.005}
    {on_n_p xon_n.trip_supply 453.56 0.4 75.465 80.325}
    {on_n_p xon_n.high_b 454.36 0.4 64.355 71.795}
    {on_n_p xon_n.trip 455.16 0.4 68.7 83.695}
    {on_n_p xon_p.late_gate 455.96 0.4 70.95 125.35}
    {on_n_p gn 457.16 1.2 110.795 150.6}
}

# TRUNKS: net x y0 y1 width
set trunks {
    {xstartup.string_top 9 216.26 251.26 0.4}
    {xoff_p.s 9.75 308.96 329.26 0.4}
    {xdriver_n.xcontrol.set_b 13.25 74.3 100.6 0.4}
    {xdriver_p.xcontrol.set_b 13.25 124.5 151.6 0.4}
    {xoff_n.a 17.75 271.16 443.96 0.4}
    {sw_sense 19 328.46 371.46 0.4}
    {xoff_p.m 22.5 292.66 312.96 0.4}
    {xdriver_n.xcontrol.set 25.25 75.9 101.4 0.4}
    {xdriver_p.xcontrol.set 25.25 126.1 152.4 0.4}
    {ibn 26 311.36 441.56 0.4}
    {xdriver_n.xcontrol.armed_b 26.25 77.5 103 0.4}
    {xdriver_p.xcontrol.armed_b 26.25 127.7 154 0.4}
    {armed_n 27.75 76.7 446.36 0.4}
    {ready 28.75 73.5 447.16 0.4}
    {armed_p 29.75 126.9 373.06 0.4}
    {xdriver_n.xcontrol.ready_b 32.25 72.7 97.4 0.4}
    {xdriver_p.xcontrol.ready_b 32.25 122.9 148.4 0.4}
    {xoff_n.offset_b 32.25 272.76 315.36 0.4}
    {xon_p.level 32.5 346.76 448.76 0.4}
    {on_n 33.25 74.3 314.56 0.4}
    {xoff_n.x 34.25 275.16 309.76 0.4}
    {xstartup.mirror 35.75 232.96 252.06 0.4}
    {xstartup.trip 36.75 235.36 251.26 0.4}
    {xdriver_n.xcontrol.enable 37 75.9 99 0.4}
    {xdriver_p.xcontrol.enable 37 126.1 150 0.4}
    {xoff_n.on_b 39 271.16 313.76 0.4}
    {xdriver_n.xcontrol.go_b 41.5 73.5 98.2 0.4}
    {xdriver_p.xcontrol.go_b 41.5 123.7 149.2 0.4}
    {ibp 42 273.56 416.86 0.4}
    {sw 43 23.6 451.96 0.4}
    {xstartup.degen 44 216.26 233.76 0.4}
    {xon_p.early_b 44 348.36 374.66 0.4}
    {xoff_n.y 45.25 267.96 310.56 0.4}
    {xon_p.vfloor 46 349.96 449.56 0.4}
    {xstartup.sense 47.25 234.56 251.26 0.4}
    {xdriver_n.xcontrol.hold_reset 48 73.5 98.2 0.4}
    {xdriver_p.xcontrol.hold_reset 48 123.7 149.2 0.4}
    {vout 48.5 27.6 44.7 0.4}
    {vdda 49 71.1 440.76 0.4}
    {xoff_n.z 50.75 272.76 312.16 0.4}
    {request_p 52.75 127.7 369.06 0.4}
    {on_p 55 75.1 309.76 0.4}
    {xdriver_n.xcontrol.xstop_all.ab_b 57 71.1 104.6 0.4}
    {xdriver_p.xcontrol.xstop_all.ab_b 57 128.5 155.6 0.4}
    {xon_p.gate_on 58.75 345.96 375.46 0.4}
    {xoff_p.a 60.25 295.86 443.96 0.4}
    {xdriver_n.xcontrol.xstop_all.cd_b 62 79.9 98.2 0.4}
    {xdriver_p.xcontrol.xstop_all.cd_b 62 130.9 149.2 0.4}
    {xon_p.gate_off 62.25 346.76 369.06 0.4}
    {xoff_p.x 63.75 291.06 312.96 0.4}
    {xon_n.restore 64.75 420.86 453.56 0.4}
    {xon_p.gate_late 64.75 348.36 370.66 0.4}
    {vss 65.75 71.9 447.96 0.4}
    {xoff_p.on_b 66.75 292.66 313.76 0.4}
    {xdriver_n.xcontrol.stop_all 67.25 72.7 97.4 0.4}
    {xdriver_p.xcontrol.stop_all 67.25 122.9 148.4 0.4}
    {xon_n.early 67.5 396.96 442.36 0.4}
    {xon_p.armed_b 67.5 329.26 371.46 0.4}
    {xdriver_n.xcontrol.stop_all_b 68.25 73.5 103 0.4}
    {xdriver_p.xcontrol.stop_all_b 68.25 123.7 154 0.4}
    {xon_n.trip 69.25 416.06 455.16 0.4}
    {xon_n.high_b 70.5 397.76 454.36 0.4}
    {xon_p.late_gate 71.5 351.56 455.96 0.4}
    {xdriver_n.xcontrol.hold 71.75 76.7 102.2 0.4}
    {xdriver_p.xcontrol.hold 71.75 126.9 153.2 0.4}
    {xoff_p.y 72.5 293.46 308.96 0.4}
    {xon_n.ref 72.5 398.56 442.36 0.4}
    {xon_p.late_b 72.5 330.86 372.26 0.4}
    {xon_n.hold 73.5 396.16 445.56 0.4}
    {xon_p.late_d 74.75 350.76 371.46 0.4}
    {xon_n.late_line 76 416.06 444.76 0.4}
    {cond_n 76.5 73.5 310.56 0.4}
    {xon_n.trip_gate 77.5 423.26 443.16 0.4}
    {xdriver_n.xcontrol.xsettled.slow 79.25 72.7 97.4 0.4}
    {xdriver_p.xcontrol.xsettled.slow 79.25 122.9 148.4 0.4}
    {xoff_p.z 79.5 295.06 312.16 0.4}
    {xdriver_n.xcontrol.hold_b 81.75 71.1 98.2 0.4}
    {xdriver_p.xcontrol.hold_b 81.75 125.3 149.2 0.4}
    {xon_n.trip_b 81.75 421.66 442.36 0.4}
    {xon_p.ready_b 82.25 346.76 369.06 0.4}
    {xon_p.late_c 83.25 348.36 373.86 0.4}
    {xoff_p.z_b 83.25 295.86 308.96 0.4}
    {request_n 84.25 77.5 443.16 0.4}
    {vdrv 86 96.6 147.6 0.4}
    {xstartup.string_mid 86.25 217.86 232.96 0.4}
    {xdriver_n.xcontrol.settled 87 75.1 103 0.4}
    {cond_p 87.25 123.7 310.56 0.4}
    {xon_p.hold 87.75 347.56 448.76 0.4}
    {xdriver_p.xcontrol.settled 88.25 128.5 154 0.4}
    {xstartup.shunt_gate 88.75 234.56 252.86 0.4}
    {offset_n 91 72.7 316.16 0.4}
    {xdriver_n.xcontrol.crossed 92 79.9 97.4 0.4}
    {xdriver_p.xcontrol.crossed 92 130.9 148.4 0.4}
    {xdriver_n.xcontrol.crossed_b 93 71.1 98.2 0.4}
    {xdriver_p.xcontrol.crossed_b 93 122.9 149.2 0.4}
    {xon_n.enable 93 421.66 442.36 0.4}
    {xon_n.enable_b 94.5 417.66 450.36 0.4}
    {xdriver_n.xcontrol.xoffset.slow 94.75 75.1 103 0.4}
    {xdriver_p.xcontrol.xoffset.slow 94.75 125.3 154 0.4}
    {xon_n.pump 95.5 424.86 443.16 0.4}
    {offset_p 95.75 128.5 291.86 0.4}
    {xon_n.gate_low 96.5 416.06 441.56 0.4}
    {xdriver_n.xcontrol.stop 103.5 78.3 103.8 0.4}
    {xdriver_p.xcontrol.stop 103.5 129.3 154.8 0.4}
    {xdriver_n.xcontrol.stop_b 105 80.7 103 0.4}
    {xdriver_p.xcontrol.stop_b 105 131.7 154 0.4}
    {xdriver_n.xcontrol.cond_b 114.5 72.7 104.6 0.4}
    {xdriver_p.xcontrol.cond_b 114.5 128.5 157.2 0.4}
    {xdriver_n.xcontrol.xtimer.slow 118 75.1 97.4 0.4}
    {xdriver_p.xcontrol.xtimer.slow 118 125.3 148.4 0.4}
    {xdriver_n.xcontrol.stop_late 119 79.1 105.4 0.4}
    {xdriver_p.xcontrol.stop_late 119 130.1 156.4 0.4}
    {xdriver_n.xcontrol.late_b 120.5 78.3 103.8 0.4}
    {xdriver_p.xcontrol.late_b 120.5 129.3 154.8 0.4}
    {xdriver_n.xcontrol.timer 128.75 79.9 103 0.4}
    {xdriver_p.xcontrol.timer 128.75 130.9 154 0.4}
    {xdriver_n.drive_b 140 75.1 97.4 0.4}
    {xdriver_p.drive_b 141.5 125.3 148.4 0.4}
    {gn 149.25 25.6 457.16 2}
    {xdriver_p.pull_up_b 151.25 123.7 149.2 0.4}
    {xdriver_n.pull_up_b 151.5 73.5 99 0.4}
    {xdriver_n.stage1 156 72.7 98.2 0.4}
    {xdriver_p.pull_down 158.75 122.9 150 0.4}
    {xdriver_n.pull_down 160.25 71.1 97.4 0.4}
    {gp 162 49.1 377.46 2}
    {xdriver_n.gn_b 167.25 72.7 99.8 0.4}
}

# STRAPS: net x width, between the two power channels
set straps {
    {sw 12 3}
    {sw 20 3}
    {sw 28 3}
    {sw 46 3}
    {sw 58 3}
    {vout 40 3}
    {vout 52 3}
    {vout 64 3}
}

set pgnd_ring {4.5 4.5 91.79 51.6}
set guard_ring {1.5 1.5 94.79 54.6}
set guard_channel driver_n_n
set pgnd_channel power_n
set cap_channel on_n_p
set gate_extra {power_n 1.2 power_p 1.2}

# DRAW

foreach track $tracks {
    lassign $track channel net y
    set track_at($channel/$net) $y
}
foreach row $rows {
    lassign $row name kind body tap_y diff_y
    set row_diff($name) $diff_y
}

# rows with their taps and wells
foreach row $rows {
    lassign $row name kind body tap_y diff_y top end_x
    if {$kind eq "r"} {
        continue
    }
    tap_strip $kind 6.7 $end_x $tap_y
    riser $name $body 7.0 $tap_y
    if {$kind eq "p"} {
        area nwell 5.8 [expr {$tap_y - 1.0}] [expr {$end_x + 1.0}] [expr {$top + 0.8}]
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

# wide sw and vout straps, since the switch current crosses between the power channels
foreach strap $straps {
    lassign $strap net x width
    set y0 [track_y power_n $net]
    set y1 [track_y power_p $net]
    set half [expr {$width / 2.0}]
    area metal4 [expr {$x - $half}] [expr {$y0 - 1.0}] [expr {$x + $half}] [expr {$y1 + 1.0}]
    foreach y [list $y0 $y1] {
        area via3 [expr {$x - $half + 0.1}] [expr {$y - 0.8}] [expr {$x + $half - 0.1}] [expr {$y + 0.8}]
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
