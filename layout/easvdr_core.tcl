# easvdr_core, drawn from the sky130 device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/easvdr_core.tcl
#
# Every transistor stands in a row with its fingers vertical. Each source and
# drain stripe and each gate has its own metal2 riser up to a metal3 track in
# the channel above its row, one track per net. Nets that meet in more than one
# channel are joined by a vertical metal4 trunk. The capacitors sit in the top
# row and reach down into the last channel on metal4.

set out_dir build/layout
file mkdir $out_dir
drc off
snap internal
load easvdr_core -silent

# HELPERS

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc area {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc square {x y size} {
    set half [expr {$size / 2.0}]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] [u [expr {$x + $half}]] [u [expr {$y + $half}]]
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
    global row_diff
    lassign [mos_cell $model $w $l $nf] cell diff pads
    set yb $row_diff($row)
    lassign $diff dx0 dy0 dx1 dy1
    place $cell [expr {[u $x] - $dx0}] [expr {[u $yb] - $dy0}]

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
    area metal1 $gx0 $gy0 [expr {$xg + 0.18}] $gy1
    riser $row $gate $xg [expr {($gy0 + $gy1) / 2.0}]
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
        place $cell [expr {[u $xs] - ($bx0 + $bx1) / 2}] [expr {[u $yb] - $by0}]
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
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [measure $cell metal3] mx0 my0 mx1 my1
    place $cell [expr {[u $x] - $mx0}] [expr {[u $y] - $my0}]
    set top_y [track_y resistors $top]
    set bottom_y [track_y resistors $bottom]
    area metal4 [expr {$top_x - 0.3}] [expr {$top_y - 0.2}] [expr {$top_x + 0.3}] [expr {$y + 1.0}]
    via3 $top_x $top_y
    area metal4 [expr {$bottom_x - 0.2}] [expr {$bottom_y - 0.2}] [expr {$bottom_x + 0.2}] [expr {$y + 1.0}]
    via3 $bottom_x $bottom_y
}

# ROWS: name kind body tap_y diff_y top end_x
set rows {
    {power_n n pgnd 7 8 18.5 64.03}
    {power_p p vout 28.5 29.5 40 88.79}
    {driver_n_n n vss 54.9 55.9 61.4 179.34}
    {driver_n_p p vdrv 102.6 103.6 109.1 184.45}
    {driver_p_n n vss 151.1 152.1 157.6 193.93}
    {driver_p_p p vdrv 196.4 197.4 202.9 184.82}
    {on_n_n_a n vss 243.3 244.3 249.8 131.83}
    {on_n_n_b n vss 258.2 259.2 264.7 132.94}
    {on_n_p p vdda 284.3 285.3 290.8 146.43}
    {off_n_n+off_p_n n vss 312.8 313.8 319.3 158.49}
    {off_n_p+off_p_p p vdda 346.1 347.1 352.6 91.19}
    {sense_p p sw_sense 376.2 377.2 381.7 17.9}
    {on_p_n+clamp_n n vss 387.7 388.7 394.2 212.84}
    {on_p_p+clamp_p p vdda 418.6 419.6 425.1 139.79}
    {resistors r  448.7 449.2 503.36 220}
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
    {driver_n_n xdriver_n.xcontrol.xlate_b.xna nfet_g5v0d10v5 131.16 3 0.5 2 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.timer xdriver_n.xcontrol.xlate_b.mid1}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xnb nfet_g5v0d10v5 134.53 3 0.5 2 xdriver_n.xcontrol.xlate_b.mid1 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xlate_b.mid2}
    {driver_n_n xdriver_n.xcontrol.xlate_b.xnc nfet_g5v0d10v5 137.9 3 0.5 2 xdriver_n.xcontrol.xlate_b.mid2 xdriver_n.xcontrol.cond_b vss}
    {driver_n_n xdriver_n.xcontrol.xlate.xn nfet_g5v0d10v5 141.27 2 0.5 1 xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.late_b vss}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_cond nfet_g5v0d10v5 143.85 5 0.5 2 xdriver_n.drive_b cond_n xdriver_n.xcontrol.xdrive.low}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_crossed nfet_g5v0d10v5 147.22 5 0.5 2 xdriver_n.drive_b xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xdrive.low}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_hold nfet_g5v0d10v5 150.59 5 0.5 2 xdriver_n.xcontrol.xdrive.low xdriver_n.xcontrol.hold vss}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_request nfet_g5v0d10v5 153.96 5 0.5 3 xdriver_n.xcontrol.xdrive.low request_n xdriver_n.xcontrol.xdrive.set}
    {driver_n_n xdriver_n.xcontrol.xdrive.xn_enable nfet_g5v0d10v5 158.12 5 0.5 3 xdriver_n.xcontrol.xdrive.set xdriver_n.xcontrol.enable vss}
    {driver_n_n xdriver_n.xstage1.xn nfet_g5v0d10v5 162.28 2 0.5 1 xdriver_n.stage1 xdriver_n.drive_b vss}
    {driver_n_n xdriver_n.xpull_up_n nfet_g5v0d10v5 164.86 4 0.5 1 xdriver_n.pull_up_b xdriver_n.stage1 vss}
    {driver_n_n xdriver_n.xpull_down_n nfet_g5v0d10v5 167.44 3 0.5 1 xdriver_n.pull_down xdriver_n.stage1 vss}
    {driver_n_n xdriver_n.xfinal_n nfet_g5v0d10v5 170.02 4 0.5 3 gn xdriver_n.pull_down vss}
    {driver_n_n xdriver_n.xstate_b.xn nfet_g5v0d10v5 174.18 2 0.5 1 xdriver_n.gn_b gn vss}
    {driver_n_n xdriver_n.xstate.xn nfet_g5v0d10v5 176.76 2 0.5 1 on_n xdriver_n.gn_b vss}

    {driver_n_p xdriver_n.xcontrol.xready_b.xp pfet_g5v0d10v5 8 4 0.5 1 xdriver_n.xcontrol.ready_b ready vdrv}
    {driver_n_p xdriver_n.xcontrol.xset_b.xpa pfet_g5v0d10v5 10.58 4 0.5 2 xdriver_n.xcontrol.xset_b.mid on_p vdrv}
    {driver_n_p xdriver_n.xcontrol.xset_b.xpb pfet_g5v0d10v5 13.95 4 0.5 2 xdriver_n.xcontrol.set_b xdriver_n.xcontrol.ready_b xdriver_n.xcontrol.xset_b.mid}
    {driver_n_p xdriver_n.xcontrol.xset.xp pfet_g5v0d10v5 17.32 4 0.5 1 xdriver_n.xcontrol.set xdriver_n.xcontrol.set_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed.xpa pfet_g5v0d10v5 19.9 4 0.5 2 xdriver_n.xcontrol.xarmed.mid on_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed.xpb pfet_g5v0d10v5 23.27 4 0.5 2 armed_n xdriver_n.xcontrol.armed_b xdriver_n.xcontrol.xarmed.mid}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.xpa pfet_g5v0d10v5 26.64 4 0.5 2 xdriver_n.xcontrol.xarmed_b.mid xdriver_n.xcontrol.set vdrv}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.xpb pfet_g5v0d10v5 30.01 4 0.5 2 xdriver_n.xcontrol.armed_b armed_n xdriver_n.xcontrol.xarmed_b.mid}
    {driver_n_p xdriver_n.xcontrol.xenable.xpa pfet_g5v0d10v5 33.38 4 0.5 3 xdriver_n.xcontrol.xenable.mid1 xdriver_n.xcontrol.armed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xenable.xpb pfet_g5v0d10v5 37.54 4 0.5 3 xdriver_n.xcontrol.xenable.mid2 xdriver_n.xcontrol.ready_b xdriver_n.xcontrol.xenable.mid1}
    {driver_n_p xdriver_n.xcontrol.xenable.xpc pfet_g5v0d10v5 41.7 4 0.5 3 xdriver_n.xcontrol.enable on_p xdriver_n.xcontrol.xenable.mid2}
    {driver_n_p xdriver_n.xcontrol.xgo_b.xpa pfet_g5v0d10v5 45.86 4 0.5 1 xdriver_n.xcontrol.go_b request_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xgo_b.xpb pfet_g5v0d10v5 48.44 4 0.5 1 xdriver_n.xcontrol.go_b xdriver_n.xcontrol.enable vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold.xpa pfet_g5v0d10v5 51.02 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.go_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold.xpb pfet_g5v0d10v5 53.6 4 0.5 1 xdriver_n.xcontrol.hold xdriver_n.xcontrol.hold_reset vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_reset.xpa pfet_g5v0d10v5 56.18 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_reset.xpb pfet_g5v0d10v5 58.76 4 0.5 1 xdriver_n.xcontrol.hold_reset xdriver_n.xcontrol.stop_all_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.xpa pfet_g5v0d10v5 61.34 4 0.5 2 xdriver_n.xcontrol.xstop_all.xab.mid xdriver_n.xcontrol.stop vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.xpb pfet_g5v0d10v5 64.71 4 0.5 2 xdriver_n.xcontrol.xstop_all.ab_b xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.xstop_all.xab.mid}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.xpa pfet_g5v0d10v5 68.08 4 0.5 2 xdriver_n.xcontrol.xstop_all.xcd.mid xdriver_n.xcontrol.ready_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.xpb pfet_g5v0d10v5 71.45 4 0.5 2 xdriver_n.xcontrol.xstop_all.cd_b on_p xdriver_n.xcontrol.xstop_all.xcd.mid}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xy.xpa pfet_g5v0d10v5 74.82 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.ab_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xy.xpb pfet_g5v0d10v5 77.4 4 0.5 1 xdriver_n.xcontrol.stop_all xdriver_n.xcontrol.xstop_all.cd_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_all_b.xp pfet_g5v0d10v5 79.98 4 0.5 1 xdriver_n.xcontrol.stop_all_b xdriver_n.xcontrol.stop_all vdrv}
    {driver_n_p xdriver_n.xcontrol.xhold_b.xp pfet_g5v0d10v5 82.56 4 0.5 1 xdriver_n.xcontrol.hold_b xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xsettled.xp pfet_g5v0d10v5 85.14 2 0.5 1 xdriver_n.xcontrol.xsettled.slow cond_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xsettled.xinv.xp pfet_g5v0d10v5 87.72 4 0.5 1 xdriver_n.xcontrol.settled xdriver_n.xcontrol.xsettled.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed.xpa pfet_g5v0d10v5 90.3 4 0.5 2 xdriver_n.xcontrol.xcrossed.mid xdriver_n.xcontrol.hold_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed.xpb pfet_g5v0d10v5 93.67 4 0.5 2 xdriver_n.xcontrol.crossed xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.xcrossed.mid}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.xpa pfet_g5v0d10v5 97.04 4 0.5 2 xdriver_n.xcontrol.xcrossed_b.mid xdriver_n.xcontrol.settled vdrv}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.xpb pfet_g5v0d10v5 100.41 4 0.5 2 xdriver_n.xcontrol.crossed_b xdriver_n.xcontrol.crossed xdriver_n.xcontrol.xcrossed_b.mid}
    {driver_n_p xdriver_n.xcontrol.xoffset.xp pfet_g5v0d10v5 103.78 2 0.5 1 xdriver_n.xcontrol.xoffset.slow xdriver_n.xcontrol.crossed vdrv}
    {driver_n_p xdriver_n.xcontrol.xoffset.xinv.xp pfet_g5v0d10v5 106.36 4 0.5 1 offset_n xdriver_n.xcontrol.xoffset.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xcond_b.xp pfet_g5v0d10v5 108.94 4 0.5 1 xdriver_n.xcontrol.cond_b cond_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_b.xpa pfet_g5v0d10v5 111.52 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.crossed vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop_b.xpb pfet_g5v0d10v5 114.1 4 0.5 1 xdriver_n.xcontrol.stop_b xdriver_n.xcontrol.cond_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xstop.xp pfet_g5v0d10v5 116.68 4 0.5 1 xdriver_n.xcontrol.stop xdriver_n.xcontrol.stop_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xtimer.xp pfet_g5v0d10v5 119.26 2 0.5 1 xdriver_n.xcontrol.xtimer.slow xdriver_n.xcontrol.hold vdrv}
    {driver_n_p xdriver_n.xcontrol.xtimer.xinv.xp pfet_g5v0d10v5 121.84 4 0.5 1 xdriver_n.xcontrol.timer xdriver_n.xcontrol.xtimer.slow vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpa pfet_g5v0d10v5 124.42 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.timer vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpb pfet_g5v0d10v5 127 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.crossed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate_b.xpc pfet_g5v0d10v5 129.58 4 0.5 1 xdriver_n.xcontrol.late_b xdriver_n.xcontrol.cond_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xlate.xp pfet_g5v0d10v5 132.16 4 0.5 1 xdriver_n.xcontrol.stop_late xdriver_n.xcontrol.late_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_cond pfet_g5v0d10v5 134.74 4 0.5 4 xdriver_n.drive_b cond_n xdriver_n.xcontrol.xdrive.stop_mid}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_crossed pfet_g5v0d10v5 139.69 4 0.5 4 xdriver_n.xcontrol.xdrive.stop_mid xdriver_n.xcontrol.crossed_b vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_hold pfet_g5v0d10v5 144.64 4 0.5 4 xdriver_n.drive_b xdriver_n.xcontrol.hold xdriver_n.xcontrol.xdrive.mid}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_request pfet_g5v0d10v5 149.59 4 0.5 4 xdriver_n.xcontrol.xdrive.mid request_n vdrv}
    {driver_n_p xdriver_n.xcontrol.xdrive.xp_enable pfet_g5v0d10v5 154.54 4 0.5 4 xdriver_n.xcontrol.xdrive.mid xdriver_n.xcontrol.enable vdrv}
    {driver_n_p xdriver_n.xstage1.xp pfet_g5v0d10v5 159.49 4 0.5 1 xdriver_n.stage1 xdriver_n.drive_b vdrv}
    {driver_n_p xdriver_n.xpull_up_p pfet_g5v0d10v5 162.07 4 0.5 2 xdriver_n.pull_up_b xdriver_n.stage1 vdrv}
    {driver_n_p xdriver_n.xpull_down_p pfet_g5v0d10v5 165.44 1 0.5 1 xdriver_n.pull_down xdriver_n.stage1 vdrv}
    {driver_n_p xdriver_n.xfinal_p pfet_g5v0d10v5 168.02 5 0.5 12 gn xdriver_n.pull_up_b vdrv}
    {driver_n_p xdriver_n.xstate_b.xp pfet_g5v0d10v5 179.29 4 0.5 1 xdriver_n.gn_b gn vdrv}
    {driver_n_p xdriver_n.xstate.xp pfet_g5v0d10v5 181.87 4 0.5 1 on_n xdriver_n.gn_b vdrv}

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
    {driver_p_n xdriver_p.xcontrol.xlate_b.xna nfet_g5v0d10v5 131.16 3 0.5 2 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.timer xdriver_p.xcontrol.xlate_b.mid1}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xnb nfet_g5v0d10v5 134.53 3 0.5 2 xdriver_p.xcontrol.xlate_b.mid1 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xlate_b.mid2}
    {driver_p_n xdriver_p.xcontrol.xlate_b.xnc nfet_g5v0d10v5 137.9 3 0.5 2 xdriver_p.xcontrol.xlate_b.mid2 xdriver_p.xcontrol.cond_b vss}
    {driver_p_n xdriver_p.xcontrol.xlate.xn nfet_g5v0d10v5 141.27 2 0.5 1 xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.late_b vss}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_cond nfet_g5v0d10v5 143.85 5 0.5 2 xdriver_p.drive_b cond_p xdriver_p.xcontrol.xdrive.low}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_crossed nfet_g5v0d10v5 147.22 5 0.5 2 xdriver_p.drive_b xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xdrive.low}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_hold nfet_g5v0d10v5 150.59 5 0.5 2 xdriver_p.xcontrol.xdrive.low xdriver_p.xcontrol.hold vss}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_request nfet_g5v0d10v5 153.96 5 0.5 3 xdriver_p.xcontrol.xdrive.low request_p xdriver_p.xcontrol.xdrive.set}
    {driver_p_n xdriver_p.xcontrol.xdrive.xn_enable nfet_g5v0d10v5 158.12 5 0.5 3 xdriver_p.xcontrol.xdrive.set xdriver_p.xcontrol.enable vss}
    {driver_p_n xdriver_p.xpull_up_n nfet_g5v0d10v5 162.28 2 0.5 1 xdriver_p.pull_up_b xdriver_p.drive_b vss}
    {driver_p_n xdriver_p.xpull_down_n nfet_g5v0d10v5 164.86 4 0.5 3 xdriver_p.pull_down xdriver_p.drive_b vss}
    {driver_p_n xdriver_p.xfinal_n nfet_g5v0d10v5 169.02 5 0.5 26 gp xdriver_p.pull_down vss}
    {driver_p_n xdriver_p.xstate.xn nfet_g5v0d10v5 191.35 2 0.5 1 on_p gp vss}

    {driver_p_p xdriver_p.xcontrol.xready_b.xp pfet_g5v0d10v5 8 4 0.5 1 xdriver_p.xcontrol.ready_b ready vdrv}
    {driver_p_p xdriver_p.xcontrol.xset_b.xpa pfet_g5v0d10v5 10.58 4 0.5 2 xdriver_p.xcontrol.xset_b.mid on_n vdrv}
    {driver_p_p xdriver_p.xcontrol.xset_b.xpb pfet_g5v0d10v5 13.95 4 0.5 2 xdriver_p.xcontrol.set_b xdriver_p.xcontrol.ready_b xdriver_p.xcontrol.xset_b.mid}
    {driver_p_p xdriver_p.xcontrol.xset.xp pfet_g5v0d10v5 17.32 4 0.5 1 xdriver_p.xcontrol.set xdriver_p.xcontrol.set_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed.xpa pfet_g5v0d10v5 19.9 4 0.5 2 xdriver_p.xcontrol.xarmed.mid on_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed.xpb pfet_g5v0d10v5 23.27 4 0.5 2 armed_p xdriver_p.xcontrol.armed_b xdriver_p.xcontrol.xarmed.mid}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.xpa pfet_g5v0d10v5 26.64 4 0.5 2 xdriver_p.xcontrol.xarmed_b.mid xdriver_p.xcontrol.set vdrv}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.xpb pfet_g5v0d10v5 30.01 4 0.5 2 xdriver_p.xcontrol.armed_b armed_p xdriver_p.xcontrol.xarmed_b.mid}
    {driver_p_p xdriver_p.xcontrol.xenable.xpa pfet_g5v0d10v5 33.38 4 0.5 3 xdriver_p.xcontrol.xenable.mid1 xdriver_p.xcontrol.armed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xenable.xpb pfet_g5v0d10v5 37.54 4 0.5 3 xdriver_p.xcontrol.xenable.mid2 xdriver_p.xcontrol.ready_b xdriver_p.xcontrol.xenable.mid1}
    {driver_p_p xdriver_p.xcontrol.xenable.xpc pfet_g5v0d10v5 41.7 4 0.5 3 xdriver_p.xcontrol.enable on_n xdriver_p.xcontrol.xenable.mid2}
    {driver_p_p xdriver_p.xcontrol.xgo_b.xpa pfet_g5v0d10v5 45.86 4 0.5 1 xdriver_p.xcontrol.go_b request_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xgo_b.xpb pfet_g5v0d10v5 48.44 4 0.5 1 xdriver_p.xcontrol.go_b xdriver_p.xcontrol.enable vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold.xpa pfet_g5v0d10v5 51.02 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.go_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold.xpb pfet_g5v0d10v5 53.6 4 0.5 1 xdriver_p.xcontrol.hold xdriver_p.xcontrol.hold_reset vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_reset.xpa pfet_g5v0d10v5 56.18 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_reset.xpb pfet_g5v0d10v5 58.76 4 0.5 1 xdriver_p.xcontrol.hold_reset xdriver_p.xcontrol.stop_all_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.xpa pfet_g5v0d10v5 61.34 4 0.5 2 xdriver_p.xcontrol.xstop_all.xab.mid xdriver_p.xcontrol.stop vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.xpb pfet_g5v0d10v5 64.71 4 0.5 2 xdriver_p.xcontrol.xstop_all.ab_b xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.xstop_all.xab.mid}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.xpa pfet_g5v0d10v5 68.08 4 0.5 2 xdriver_p.xcontrol.xstop_all.xcd.mid xdriver_p.xcontrol.ready_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.xpb pfet_g5v0d10v5 71.45 4 0.5 2 xdriver_p.xcontrol.xstop_all.cd_b on_n xdriver_p.xcontrol.xstop_all.xcd.mid}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xy.xpa pfet_g5v0d10v5 74.82 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.ab_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xy.xpb pfet_g5v0d10v5 77.4 4 0.5 1 xdriver_p.xcontrol.stop_all xdriver_p.xcontrol.xstop_all.cd_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_all_b.xp pfet_g5v0d10v5 79.98 4 0.5 1 xdriver_p.xcontrol.stop_all_b xdriver_p.xcontrol.stop_all vdrv}
    {driver_p_p xdriver_p.xcontrol.xhold_b.xp pfet_g5v0d10v5 82.56 4 0.5 1 xdriver_p.xcontrol.hold_b xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xsettled.xp pfet_g5v0d10v5 85.14 2 0.5 1 xdriver_p.xcontrol.xsettled.slow cond_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xsettled.xinv.xp pfet_g5v0d10v5 87.72 4 0.5 1 xdriver_p.xcontrol.settled xdriver_p.xcontrol.xsettled.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed.xpa pfet_g5v0d10v5 90.3 4 0.5 2 xdriver_p.xcontrol.xcrossed.mid xdriver_p.xcontrol.hold_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed.xpb pfet_g5v0d10v5 93.67 4 0.5 2 xdriver_p.xcontrol.crossed xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.xcrossed.mid}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.xpa pfet_g5v0d10v5 97.04 4 0.5 2 xdriver_p.xcontrol.xcrossed_b.mid xdriver_p.xcontrol.settled vdrv}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.xpb pfet_g5v0d10v5 100.41 4 0.5 2 xdriver_p.xcontrol.crossed_b xdriver_p.xcontrol.crossed xdriver_p.xcontrol.xcrossed_b.mid}
    {driver_p_p xdriver_p.xcontrol.xoffset.xp pfet_g5v0d10v5 103.78 2 0.5 1 xdriver_p.xcontrol.xoffset.slow xdriver_p.xcontrol.crossed vdrv}
    {driver_p_p xdriver_p.xcontrol.xoffset.xinv.xp pfet_g5v0d10v5 106.36 4 0.5 1 offset_p xdriver_p.xcontrol.xoffset.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xcond_b.xp pfet_g5v0d10v5 108.94 4 0.5 1 xdriver_p.xcontrol.cond_b cond_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_b.xpa pfet_g5v0d10v5 111.52 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.crossed vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop_b.xpb pfet_g5v0d10v5 114.1 4 0.5 1 xdriver_p.xcontrol.stop_b xdriver_p.xcontrol.cond_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xstop.xp pfet_g5v0d10v5 116.68 4 0.5 1 xdriver_p.xcontrol.stop xdriver_p.xcontrol.stop_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xtimer.xp pfet_g5v0d10v5 119.26 2 0.5 1 xdriver_p.xcontrol.xtimer.slow xdriver_p.xcontrol.hold vdrv}
    {driver_p_p xdriver_p.xcontrol.xtimer.xinv.xp pfet_g5v0d10v5 121.84 4 0.5 1 xdriver_p.xcontrol.timer xdriver_p.xcontrol.xtimer.slow vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpa pfet_g5v0d10v5 124.42 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.timer vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpb pfet_g5v0d10v5 127 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.crossed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate_b.xpc pfet_g5v0d10v5 129.58 4 0.5 1 xdriver_p.xcontrol.late_b xdriver_p.xcontrol.cond_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xlate.xp pfet_g5v0d10v5 132.16 4 0.5 1 xdriver_p.xcontrol.stop_late xdriver_p.xcontrol.late_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_cond pfet_g5v0d10v5 134.74 4 0.5 4 xdriver_p.drive_b cond_p xdriver_p.xcontrol.xdrive.stop_mid}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_crossed pfet_g5v0d10v5 139.69 4 0.5 4 xdriver_p.xcontrol.xdrive.stop_mid xdriver_p.xcontrol.crossed_b vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_hold pfet_g5v0d10v5 144.64 4 0.5 4 xdriver_p.drive_b xdriver_p.xcontrol.hold xdriver_p.xcontrol.xdrive.mid}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_request pfet_g5v0d10v5 149.59 4 0.5 4 xdriver_p.xcontrol.xdrive.mid request_p vdrv}
    {driver_p_p xdriver_p.xcontrol.xdrive.xp_enable pfet_g5v0d10v5 154.54 4 0.5 4 xdriver_p.xcontrol.xdrive.mid xdriver_p.xcontrol.enable vdrv}
    {driver_p_p xdriver_p.xpull_up_p pfet_g5v0d10v5 159.49 4 0.5 4 xdriver_p.pull_up_b xdriver_p.drive_b vdrv}
    {driver_p_p xdriver_p.xpull_down_p pfet_g5v0d10v5 164.44 5 0.5 6 xdriver_p.pull_down xdriver_p.drive_b vdrv}
    {driver_p_p xdriver_p.xfinal_p pfet_g5v0d10v5 170.97 5 0.5 12 gp xdriver_p.pull_up_b vdrv}
    {driver_p_p xdriver_p.xstate.xp pfet_g5v0d10v5 182.24 4 0.5 1 on_p gp vdrv}

    {on_n_n_a xbias.xdiode_n nfet_g5v0d10v5 8 5 4 8 ibp ibp vss}
    {on_n_n_a xon_n.xcap_hold nfet_g5v0d10v5 44.11 5 16 4 vss xon_n.hold vss}
    {on_n_n_a xon_n.xbleed nfet_g5v0d10v5 111.06 2 4 1 xon_n.hold ibp vss}
    {on_n_n_a xon_n.xsense nfet_05v0_nvt 117.14 5 1 8 xon_n.early xon_n.hold sw}
    {on_n_n_a xon_n.xhigh_n nfet_g5v0d10v5 129.25 2 0.5 1 xon_n.high_b sw vss}

    {on_n_n_b xon_n.xsink_ref nfet_g5v0d10v5 8 0.5 1 1 xon_n.ref ibp vss}
    {on_n_n_b xon_n.xcap_ref nfet_g5v0d10v5 11.08 5 15 4 vss xon_n.ref vss}
    {on_n_n_b xon_n.xclear_trip nfet_g5v0d10v5 74.03 1 0.5 1 xon_n.trip xon_n.enable_b vss}
    {on_n_n_b xon_n.xtrip_n nfet_g5v0d10v5 76.61 1.25 0.5 1 xon_n.trip ibp vss}
    {on_n_n_b xon_n.xkeep_trip nfet_g5v0d10v5 79.19 0.42 20 1 xon_n.trip vdda vss}
    {on_n_n_b xon_n.xtrip_b_n nfet_g5v0d10v5 101.27 4 0.5 1 xon_n.trip_b xon_n.trip vss}
    {on_n_n_b xon_n.xrequest_n nfet_g5v0d10v5 103.85 2 0.5 1 request_n xon_n.trip_b vss}
    {on_n_n_b xon_n.xreplica nfet_05v0_nvt 106.43 0.42 2 1 xon_n.late_line xon_n.late_line vss}
    {on_n_n_b xon_n.xlate nfet_05v0_nvt 110.51 5 1 2 xon_n.late_drain xon_n.late_line sw}
    {on_n_n_b xon_n.xwindow_gate nfet_g5v0d10v5 114.88 2 0.5 1 xon_n.late_mid xon_n.gate_low xon_n.late_drain}
    {on_n_n_b xon_n.xwindow_enable nfet_g5v0d10v5 117.46 2 0.5 1 xon_n.pump xon_n.enable xon_n.late_mid}
    {on_n_n_b xon_n.xprecharge nfet_g5v0d10v5 120.04 1 0.5 1 xon_n.restore sw xon_n.late_drain}
    {on_n_n_b xon_n.xenable_b_na nfet_g5v0d10v5 122.62 1 0.5 1 xon_n.enable_b armed_n xon_n.enable_mid}
    {on_n_n_b xon_n.xenable_b_nb nfet_g5v0d10v5 125.2 1 0.5 1 xon_n.enable_mid ready vss}
    {on_n_n_b xon_n.xenable_n nfet_g5v0d10v5 127.78 0.5 0.5 1 xon_n.enable xon_n.enable_b vss}
    {on_n_n_b xon_n.xgate_low_n nfet_g5v0d10v5 130.36 4 0.5 1 xon_n.gate_low gn vss}

    {on_n_p xbias.xdiode_p pfet_g5v0d10v5 8 5 4 8 ibn ibn vdda}
    {on_n_p xon_n.xreset pfet_g5v0d10v5 44.11 1 0.5 1 xon_n.hold ready vdda}
    {on_n_p xon_n.xsource_early pfet_g5v0d10v5 46.69 5 4 4 xon_n.early ibn xon_n.early_supply}
    {on_n_p xon_n.xsupply_early pfet_g5v0d10v5 65.64 2 0.5 1 xon_n.early_supply xon_n.enable_b vdda}
    {on_n_p xon_n.xkeep_early pfet_g5v0d10v5 68.22 0.42 20 1 xon_n.early vss vdda}
    {on_n_p xon_n.xhigh_p pfet_g5v0d10v5 90.3 1 0.5 1 xon_n.high_b sw vdda}
    {on_n_p xon_n.xrestore_armed pfet_g5v0d10v5 92.88 2 0.5 1 xon_n.restore armed_n vdda}
    {on_n_p xon_n.xrestore pfet_g5v0d10v5 95.46 2 0.5 1 xon_n.early xon_n.high_b xon_n.restore}
    {on_n_p xon_n.xdiode_ref pfet_g5v0d10v5 98.04 4 0.5 2 xon_n.ref xon_n.ref vdda}
    {on_n_p xon_n.xtrip_p pfet_g5v0d10v5 101.41 4 0.5 4 xon_n.trip xon_n.trip_gate xon_n.trip_supply}
    {on_n_p xon_n.xsupply_trip pfet_g5v0d10v5 106.36 4 0.5 4 xon_n.trip_supply xon_n.enable_b vdda}
    {on_n_p xon_n.xtrip_b_p pfet_g5v0d10v5 111.31 1 0.5 1 xon_n.trip_b xon_n.trip vdda}
    {on_n_p xon_n.xrequest_p pfet_g5v0d10v5 113.89 4 0.5 4 request_n xon_n.trip_b vdda}
    {on_n_p xon_n.xsource_line pfet_g5v0d10v5 118.84 5 4 1 xon_n.late_line ibn vdda}
    {on_n_p xon_n.xpump_diode pfet_g5v0d10v5 124.92 4 0.5 1 xon_n.pump xon_n.pump vdda}
    {on_n_p xon_n.xpump pfet_g5v0d10v5 127.5 4 0.5 8 xon_n.hold xon_n.pump vdda}
    {on_n_p xon_n.xenable_b_pa pfet_g5v0d10v5 135.61 1 0.5 1 xon_n.enable_b armed_n vdda}
    {on_n_p xon_n.xenable_b_pb pfet_g5v0d10v5 138.19 1 0.5 1 xon_n.enable_b ready vdda}
    {on_n_p xon_n.xenable_p pfet_g5v0d10v5 140.77 1 0.5 1 xon_n.enable xon_n.enable_b vdda}
    {on_n_p xon_n.xgate_low_p pfet_g5v0d10v5 143.35 0.42 1 1 xon_n.gate_low gn vdda}

    {off_n_n+off_p_n dummy_off_n_n0 nfet_g5v0d10v5 8 2 1 1 vss vss vss}
    {off_n_n+off_p_n xoff_n.xsense_0 nfet_g5v0d10v5 11.08 2 1 1 xoff_n.s xoff_n.a sw}
    {off_n_n+off_p_n xoff_n.xref nfet_g5v0d10v5 14.16 2 1 1 xoff_n.a xoff_n.a vss}
    {off_n_n+off_p_n xoff_n.xsense_1 nfet_g5v0d10v5 17.24 2 1 1 xoff_n.s xoff_n.a sw}
    {off_n_n+off_p_n dummy_off_n_n1 nfet_g5v0d10v5 20.32 2 1 1 vss vss vss}
    {off_n_n+off_p_n xoff_n.xon_b_n nfet_g5v0d10v5 23.4 1 0.5 1 xoff_n.on_b on_n vss}
    {off_n_n+off_p_n xoff_n.xoffset_b_n nfet_g5v0d10v5 25.98 1 0.5 1 xoff_n.offset_b offset_n xoff_n.offset_tail}
    {off_n_n+off_p_n xoff_n.xlimit nfet_g5v0d10v5 28.56 1 1 1 xoff_n.offset_tail ibp vss}
    {off_n_n+off_p_n xoff_n.xcascode nfet_g5v0d10v5 31.64 2 0.5 1 xoff_n.x on_n xoff_n.s}
    {off_n_n+off_p_n xoff_n.xpark nfet_g5v0d10v5 34.22 1 1 1 xoff_n.x ibp xoff_n.park}
    {off_n_n+off_p_n xoff_n.xswitch_park nfet_g5v0d10v5 37.3 1 0.5 1 xoff_n.park xoff_n.on_b vss}
    {off_n_n+off_p_n xoff_n.xsink_t nfet_g5v0d10v5 39.88 5 1 2 xoff_n.y ibp vss}
    {off_n_n+off_p_n xoff_n.xclamp nfet_05v0_nvt 44.25 0.42 1 1 vdda xoff_n.y xoff_n.x}
    {off_n_n+off_p_n xoff_n.xsink_z nfet_g5v0d10v5 47.33 5 1 2 xoff_n.z ibp vss}
    {off_n_n+off_p_n xoff_n.xcond_na nfet_g5v0d10v5 51.7 4 0.5 2 cond_n xoff_n.z vss}
    {off_n_n+off_p_n xoff_n.xcond_nb nfet_g5v0d10v5 55.07 1 0.5 1 cond_n xoff_n.on_b vss}
    {off_n_n+off_p_n dummy_off_p_n0 nfet_g5v0d10v5 57.65 5 1 1 vss vss vss}
    {off_n_n+off_p_n xoff_p.xsink_x1 nfet_g5v0d10v5 60.73 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_n_n+off_p_n xoff_p.xsink_offset1 nfet_g5v0d10v5 63.81 5 1 1 xoff_p.x xoff_p.m xoff_p.x_offset}
    {off_n_n+off_p_n xoff_p.xsink_x2 nfet_g5v0d10v5 66.89 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_n_n+off_p_n xoff_p.xmirror nfet_g5v0d10v5 69.97 5 1 1 xoff_p.m xoff_p.m vss}
    {off_n_n+off_p_n xoff_p.xsink_x3 nfet_g5v0d10v5 73.05 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_n_n+off_p_n xoff_p.xsink_offset2 nfet_g5v0d10v5 76.13 5 1 1 xoff_p.x xoff_p.m xoff_p.x_offset}
    {off_n_n+off_p_n xoff_p.xsink_x4 nfet_g5v0d10v5 79.21 5 1 1 xoff_p.x xoff_p.m xoff_p.x_on}
    {off_n_n+off_p_n dummy_off_p_n1 nfet_g5v0d10v5 82.29 5 1 1 vss vss vss}
    {off_n_n+off_p_n xoff_p.xon_b_n nfet_g5v0d10v5 85.37 1 0.5 1 xoff_p.on_b on_p vss}
    {off_n_n+off_p_n xoff_p.xdecouple nfet_g5v0d10v5 87.95 5 10 4 vss ibp vss}
    {off_n_n+off_p_n xoff_p.xsink_ref nfet_g5v0d10v5 130.9 5 1 1 xoff_p.a ibp vss}
    {off_n_n+off_p_n xoff_p.xswitch_x nfet_g5v0d10v5 133.98 4 0.5 1 xoff_p.x_on on_p vss}
    {off_n_n+off_p_n xoff_p.xswitch_offset nfet_g5v0d10v5 136.56 4 0.5 1 xoff_p.x_offset offset_p vss}
    {off_n_n+off_p_n xoff_p.xtia nfet_g5v0d10v5 139.14 4 0.5 1 xoff_p.y xoff_p.x vss}
    {off_n_n+off_p_n xoff_p.xclamp nfet_g5v0d10v5 141.72 1 0.5 1 xoff_p.x xoff_p.x xoff_p.y}
    {off_n_n+off_p_n xoff_p.xgain nfet_g5v0d10v5 144.3 4 0.5 1 xoff_p.z xoff_p.y xoff_p.z_on}
    {off_n_n+off_p_n xoff_p.xswitch_z nfet_g5v0d10v5 146.88 4 0.5 2 xoff_p.z_on on_p vss}
    {off_n_n+off_p_n xoff_p.xz_b_n nfet_g5v0d10v5 150.25 0.42 1 1 xoff_p.z_b xoff_p.z vss}
    {off_n_n+off_p_n xoff_p.xcond_na nfet_g5v0d10v5 153.33 4 0.5 1 cond_p xoff_p.z_b vss}
    {off_n_n+off_p_n xoff_p.xcond_nb nfet_g5v0d10v5 155.91 1 0.5 1 cond_p xoff_p.on_b vss}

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
    {off_n_p+off_p_p xoff_p.xcascode pfet_g5v0d10v5 63.6 4 0.5 4 xoff_p.x xoff_p.on_b xoff_p.s}
    {off_n_p+off_p_p xoff_p.xsource_t1 pfet_g5v0d10v5 68.55 5 1 1 xoff_p.y ibn vdda}
    {off_n_p+off_p_p xoff_p.xsource_t2 pfet_g5v0d10v5 71.63 5 1 1 xoff_p.y ibn vdda}
    {off_n_p+off_p_p xoff_p.xsource_z1 pfet_g5v0d10v5 74.71 5 1 1 xoff_p.z ibn vdda}
    {off_n_p+off_p_p xoff_p.xsource_z2 pfet_g5v0d10v5 77.79 5 1 1 xoff_p.z ibn vdda}
    {off_n_p+off_p_p xoff_p.xpark_z pfet_g5v0d10v5 80.87 1 0.5 1 xoff_p.z on_p vdda}
    {off_n_p+off_p_p xoff_p.xz_b_p pfet_g5v0d10v5 83.45 2 0.5 1 xoff_p.z_b xoff_p.z vdda}
    {off_n_p+off_p_p xoff_p.xcond_pa pfet_g5v0d10v5 86.03 4 0.5 1 xoff_p.cond_mid xoff_p.z_b vdda}
    {off_n_p+off_p_p xoff_p.xcond_pb pfet_g5v0d10v5 88.61 4 0.5 1 cond_p xoff_p.on_b xoff_p.cond_mid}

    {sense_p xoff_p.xsense pfet_g5v0d10v5 8 4 0.5 4 xoff_p.s xoff_p.a sw_sense}
    {sense_p xon_p.xswitch_armed pfet_g5v0d10v5 12.95 4 0.5 4 xon_p.late_b xon_p.armed_b sw_sense}

    {on_p_n+clamp_n dummy_on_p_n0 nfet_05v0_nvt 8 5 1 1 vss vss vss}
    {on_p_n+clamp_n xon_p.xfollow_0 nfet_05v0_nvt 11.08 5 1 4 vdda xon_p.hold xon_p.level}
    {on_p_n+clamp_n xon_p.xsense_0 nfet_05v0_nvt 18.03 5 1 4 xon_p.early_b sw_sense xon_p.level}
    {on_p_n+clamp_n xon_p.xfollow_floor_0 nfet_05v0_nvt 24.98 5 1 4 vdda xon_p.vfloor xon_p.level}
    {on_p_n+clamp_n xon_p.xfollow_floor_1 nfet_05v0_nvt 31.93 5 1 4 vdda xon_p.vfloor xon_p.level}
    {on_p_n+clamp_n xon_p.xsense_1 nfet_05v0_nvt 38.88 5 1 4 xon_p.early_b sw_sense xon_p.level}
    {on_p_n+clamp_n xon_p.xfollow_1 nfet_05v0_nvt 45.83 5 1 4 vdda xon_p.hold xon_p.level}
    {on_p_n+clamp_n dummy_on_p_n1 nfet_05v0_nvt 52.78 5 1 1 vss vss vss}
    {on_p_n+clamp_n xon_p.xsink_level nfet_g5v0d10v5 55.86 5 1 1 xon_p.level ibp vss}
    {on_p_n+clamp_n xon_p.xdiode_floor nfet_05v0_nvt 58.94 1 8 1 xon_p.vfloor xon_p.vfloor vss}
    {on_p_n+clamp_n xon_p.xrequest_n nfet_g5v0d10v5 69.02 1 0.5 1 request_p xon_p.early_b vss}
    {on_p_n+clamp_n xon_p.xgate_on_n nfet_g5v0d10v5 71.6 0.42 4 1 xon_p.gate_on gp vss}
    {on_p_n+clamp_n xon_p.xgate_off_n nfet_g5v0d10v5 77.68 2 0.5 1 xon_p.gate_off xon_p.gate_on vss}
    {on_p_n+clamp_n xon_p.xgate_late_n nfet_g5v0d10v5 80.26 0.5 0.5 1 xon_p.gate_late xon_p.gate_off vss}
    {on_p_n+clamp_n xon_p.xarmed_b_n nfet_g5v0d10v5 82.84 0.5 0.5 1 xon_p.armed_b armed_p vss}
    {on_p_n+clamp_n xon_p.xready_b_n nfet_g5v0d10v5 85.42 0.5 0.5 1 xon_p.ready_b ready vss}
    {on_p_n+clamp_n xon_p.xsink_replica nfet_g5v0d10v5 88 1 1 1 xon_p.late_gate ibp vss}
    {on_p_n+clamp_n xon_p.xclear_armed nfet_g5v0d10v5 91.08 1 0.5 1 xon_p.late_b xon_p.armed_b vss}
    {on_p_n+clamp_n xon_p.xclear nfet_g5v0d10v5 93.66 1 0.5 1 xon_p.late_d xon_p.gate_on vss}
    {on_p_n+clamp_n xon_p.xclear_ready nfet_g5v0d10v5 96.24 1 0.5 1 xon_p.late_c xon_p.ready_b vss}
    {on_p_n+clamp_n xon_p.xmirror_in nfet_g5v0d10v5 98.82 0.42 0.5 1 xon_p.late_c xon_p.late_c vss}
    {on_p_n+clamp_n xon_p.xmirror_out nfet_g5v0d10v5 101.4 4.8 0.5 10 xon_p.hold xon_p.late_c vss}
    {on_p_n+clamp_n xon_p.xreset nfet_g5v0d10v5 111.09 1 0.5 1 xon_p.hold xon_p.ready_b xon_p.vfloor}
    {on_p_n+clamp_n dummy_clamp_n0 nfet_g5v0d10v5 113.67 1 1 1 vss vss vss}
    {on_p_n+clamp_n xstartup.xwide_0 nfet_g5v0d10v5 116.75 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_1 nfet_g5v0d10v5 119.83 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xref_0 nfet_g5v0d10v5 122.91 1 1 1 xstartup.sense xstartup.sense vss}
    {on_p_n+clamp_n xstartup.xwide_2 nfet_g5v0d10v5 125.99 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_3 nfet_g5v0d10v5 129.07 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_4 nfet_g5v0d10v5 132.15 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_5 nfet_g5v0d10v5 135.23 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xref_1 nfet_g5v0d10v5 138.31 1 1 1 xstartup.sense xstartup.sense vss}
    {on_p_n+clamp_n xstartup.xwide_6 nfet_g5v0d10v5 141.39 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_7 nfet_g5v0d10v5 144.47 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_8 nfet_g5v0d10v5 147.55 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_9 nfet_g5v0d10v5 150.63 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xref_2 nfet_g5v0d10v5 153.71 1 1 1 xstartup.sense xstartup.sense vss}
    {on_p_n+clamp_n xstartup.xwide_10 nfet_g5v0d10v5 156.79 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_11 nfet_g5v0d10v5 159.87 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_12 nfet_g5v0d10v5 162.95 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_13 nfet_g5v0d10v5 166.03 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xref_3 nfet_g5v0d10v5 169.11 1 1 1 xstartup.sense xstartup.sense vss}
    {on_p_n+clamp_n xstartup.xwide_14 nfet_g5v0d10v5 172.19 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n xstartup.xwide_15 nfet_g5v0d10v5 175.27 1 1 1 xstartup.mirror xstartup.sense xstartup.degen}
    {on_p_n+clamp_n dummy_clamp_n1 nfet_g5v0d10v5 178.35 1 1 1 vss vss vss}
    {on_p_n+clamp_n xstartup.xdiode nfet_g5v0d10v5 181.43 1 2 1 xstartup.string_mid xstartup.string_mid xstartup.sense}
    {on_p_n+clamp_n xstartup.xcopy nfet_g5v0d10v5 185.51 1 1 1 xstartup.cascode xstartup.sense vss}
    {on_p_n+clamp_n xstartup.xcascode nfet_g5v0d10v5 188.59 1 2 1 xstartup.trip xstartup.string_mid xstartup.cascode}
    {on_p_n+clamp_n xstartup.xshunt_ref nfet_g5v0d10v5 192.67 2 0.5 1 xstartup.shunt_gate xstartup.shunt_gate vss}
    {on_p_n+clamp_n xstartup.xshunt nfet_g5v0d10v5 195.25 5 0.5 20 vdda xstartup.shunt_gate vss}

    {on_p_p+clamp_p xon_p.xsource_floor pfet_g5v0d10v5 8 1 5 1 xon_p.vfloor ibn vdda}
    {on_p_p+clamp_p xon_p.xsource_early pfet_g5v0d10v5 15.08 5 4 2 xon_p.early_top ibn vdda}
    {on_p_p+clamp_p xon_p.xkeep_early pfet_g5v0d10v5 25.45 0.42 20 1 xon_p.early_top vss vdda}
    {on_p_p+clamp_p xon_p.xcut pfet_g5v0d10v5 47.53 4 0.5 1 xon_p.early_b xon_p.gate_on xon_p.early_top}
    {on_p_p+clamp_p xon_p.xrestore pfet_g5v0d10v5 50.11 2 0.5 1 xon_p.restore_mid sw_sense vdda}
    {on_p_p+clamp_p xon_p.xrestore_enable pfet_g5v0d10v5 52.69 2 0.5 1 xon_p.early_b armed_p xon_p.restore_mid}
    {on_p_p+clamp_p xon_p.xrequest_p pfet_g5v0d10v5 55.27 4 0.5 4 request_p xon_p.early_b vdda}
    {on_p_p+clamp_p xon_p.xgate_on_p pfet_g5v0d10v5 60.22 4 0.5 2 xon_p.gate_on gp vdda}
    {on_p_p+clamp_p xon_p.xgate_off_p pfet_g5v0d10v5 63.59 1 0.5 1 xon_p.gate_off xon_p.gate_on vdda}
    {on_p_p+clamp_p xon_p.xgate_late_p pfet_g5v0d10v5 66.17 2 0.5 1 xon_p.gate_late xon_p.gate_off vdda}
    {on_p_p+clamp_p xon_p.xarmed_b_p pfet_g5v0d10v5 68.75 1 0.5 1 xon_p.armed_b armed_p vdda}
    {on_p_p+clamp_p xon_p.xready_b_p pfet_g5v0d10v5 71.33 1 0.5 1 xon_p.ready_b ready vdda}
    {on_p_p+clamp_p xon_p.xreplica pfet_g5v0d10v5 73.91 0.42 2 1 xon_p.late_gate xon_p.late_gate vdda}
    {on_p_p+clamp_p xon_p.xlate pfet_g5v0d10v5 77.99 1.5 0.5 1 xon_p.late_d xon_p.late_gate xon_p.late_b}
    {on_p_p+clamp_p xon_p.xswitch_gate pfet_g5v0d10v5 80.57 4 0.5 1 xon_p.late_c xon_p.gate_late xon_p.late_d}
    {on_p_p+clamp_p xon_p.xbleed pfet_g5v0d10v5 83.15 0.42 2 1 xon_p.hold ibn vdda}
    {on_p_p+clamp_p xstartup.xtop pfet_g5v0d10v5 87.23 2 12 1 xstartup.string_top xstartup.string_top vdda}
    {on_p_p+clamp_p xstartup.xmirror_in pfet_g5v0d10v5 101.31 1 4 1 xstartup.mirror xstartup.mirror vdda}
    {on_p_p+clamp_p xstartup.xmirror_out pfet_g5v0d10v5 107.39 1 4 1 xstartup.trip xstartup.mirror vdda}
    {on_p_p+clamp_p xstartup.xdrive pfet_g5v0d10v5 113.47 4 0.5 2 xstartup.shunt_gate xstartup.trip vdda}
    {on_p_p+clamp_p xstartup.xlead pfet_g5v0d10v5 116.84 5 5 4 vdda xstartup.sense vdda}
}

# RESISTORS: name model x y {{count length} ...} first_end last_end
set resistors {
    {xstartup.xstring_res res_high_po_0p35 8 449.2 {{70 50}} xstartup.string_top xstartup.string_mid}
    {xstartup.xdegen res_high_po_0p35 150 449.2 {{26 50} {1 40}} xstartup.degen vss}
    {xon_n.xbias_res res_high_po_0p35 206 449.2 {{1 40}} xon_n.ref xon_n.trip_gate}
    {xoff_p.xfeedback res_high_po_0p35 210 449.2 {{2 40}} xoff_p.x xoff_p.y}
    {xoff_n.xfeedback res_xhigh_po_0p35 216 449.2 {{1 27}} xoff_n.x xoff_n.y}
}

# CAPACITORS: name x y w l top bottom top_stub_x bottom_stub_x
set capacitors {
    {xon_n.xcouple 8 520.06 7 7 xon_n.early xon_n.trip_gate 11.7 16.6}
    {xon_n.xcap_line 19.86 520.06 10 10 xon_n.late_line vss 25.06 31.46}
    {xoff_n.xcap_a 34.72 520.06 20 20 xoff_n.a vss 44.92 56.32}
    {xon_p.xcap_level 59.58 520.06 30 30 xon_p.level vss 74.78 91.18}
    {xon_p.xcap_floor 94.44 520.06 20 20 xon_p.vfloor vss 104.64 116.04}
    {xon_p.xcap_late 119.3 520.06 11 11 xon_p.late_gate vdda 125 131.9}
    {xon_p.xcap_hold 135.16 520.06 22 22 xon_p.hold vss 146.36 158.76}
    {xoff_p.xcap_a 162.02 520.06 20 20 xoff_p.a vdda 172.22 183.62}
}

# TRACKS: channel net y width x0 x1
set tracks {

    {power_n pgnd 20 2 4.15 37.935}
    {power_n sw 22.4 2 7.795 63.525}
    {power_n gn 24 0.4 32.285 171.35}
    {power_n vout 25.6 2 38.15 65.85}

    {power_p vout 41.5 2 6.65 86.705}
    {power_p sw 43.9 2 7.795 87.495}
    {power_p gp 45.5 0.4 87.585 177.85}

    {driver_n_n vss 62.1 0.4 6.65 178.045}
    {driver_n_n xdriver_n.xcontrol.ready_b 62.9 0.4 7.795 59.095}
    {driver_n_n ready 63.7 0.4 9.375 54.85}
    {driver_n_n xdriver_n.xcontrol.set_b 64.5 0.4 10.375 78.35}
    {driver_n_n on_p 65.3 0.4 11.955 61.85}
    {driver_n_n xdriver_n.xcontrol.set 66.1 0.4 15.535 140.85}
    {driver_n_n armed_n 66.9 0.4 18.115 28.135}
    {driver_n_n on_n 67.7 0.4 19.695 177.255}
    {driver_n_n xdriver_n.xcontrol.armed_b 68.5 0.4 9.15 30.715}
    {driver_n_n xdriver_n.xcontrol.enable 69.3 0.4 28.435 161.775}
    {driver_n_n xdriver_n.xcontrol.go_b 70.1 0.4 36.175 93.85}
    {driver_n_n xdriver_n.xcontrol.xgo_b.mid 70.9 0.4 36.965 39.455}
    {driver_n_n request_n 71.7 0.4 37.755 157.615}
    {driver_n_n xdriver_n.xcontrol.hold 72.5 0.4 41.335 153.455}
    {driver_n_n xdriver_n.xcontrol.xhold.mid 73.3 0.4 42.125 44.615}
    {driver_n_n xdriver_n.xcontrol.hold_reset 74.1 0.4 45.495 94.85}
    {driver_n_n xdriver_n.xcontrol.xhold_reset.mid 74.9 0.4 47.285 49.775}
    {driver_n_n xdriver_n.xcontrol.stop_all_b 75.7 0.4 50.655 143.85}
    {driver_n_n xdriver_n.xcontrol.xstop_all.ab_b 76.5 0.4 51.655 79.35}
    {driver_n_n xdriver_n.xcontrol.stop 77.3 0.4 53.235 151.35}
    {driver_n_n xdriver_n.xcontrol.stop_late 78.1 0.4 55.815 152.35}
    {driver_n_n xdriver_n.xcontrol.xstop_all.cd_b 78.9 0.4 56.815 80.35}
    {driver_n_n xdriver_n.xcontrol.stop_all 79.7 0.4 61.975 96.85}
    {driver_n_n xdriver_n.xcontrol.xstop_all.xy.mid 80.5 0.4 62.765 65.255}
    {driver_n_n xdriver_n.xcontrol.hold_b 81.3 0.4 69.715 153.35}
    {driver_n_n xdriver_n.xcontrol.xsettled.slow 82.1 0.4 72.295 107.35}
    {driver_n_n cond_n 82.9 0.4 74.175 146.715}
    {driver_n_n xdriver_n.xcontrol.settled 83.7 0.4 81.255 154.35}
    {driver_n_n xdriver_n.xcontrol.crossed 84.5 0.4 83.835 112.255}
    {driver_n_n xdriver_n.xcontrol.crossed_b 85.3 0.4 87.995 150.085}
    {driver_n_n xdriver_n.xcontrol.xoffset.slow 86.1 0.4 94.155 108.35}
    {driver_n_n offset_n 86.9 0.4 104.815 155.35}
    {driver_n_n xdriver_n.xcontrol.cond_b 87.7 0.4 107.395 140.765}
    {driver_n_n xdriver_n.xcontrol.stop_b 88.5 0.4 109.975 117.415}
    {driver_n_n xdriver_n.xcontrol.xstop_b.mid 89.3 0.4 110.765 113.255}
    {driver_n_n xdriver_n.xcontrol.xtimer.slow 90.1 0.4 117.715 130.655}
    {driver_n_n xdriver_n.xcontrol.timer 90.9 0.4 128.375 156.35}
    {driver_n_n xdriver_n.xcontrol.late_b 91.7 0.4 130.15 143.345}
    {driver_n_n xdriver_n.xcontrol.xlate_b.mid1 92.5 0.4 131.745 136.605}
    {driver_n_n xdriver_n.xcontrol.xlate_b.mid2 93.3 0.4 135.115 139.975}
    {driver_n_n xdriver_n.drive_b 94.1 0.4 143.645 164.355}
    {driver_n_n xdriver_n.xcontrol.xdrive.low 94.9 0.4 144.435 156.035}
    {driver_n_n xdriver_n.xcontrol.xdrive.set 95.7 0.4 154.545 160.195}
    {driver_n_n xdriver_n.stage1 96.5 0.4 162.075 169.515}
    {driver_n_n xdriver_n.pull_up_b 97.3 0.4 164.65 165.355}
    {driver_n_n xdriver_n.pull_down 98.1 0.4 167.235 186.35}
    {driver_n_n gn 98.9 0.4 169.815 176.255}
    {driver_n_n xdriver_n.gn_b 99.7 0.4 173.975 179.85}
    {driver_n_n vdda 100.5 0.4 1.15 72.85}

    {driver_n_p vdrv 109.8 0.4 6.65 183.155}
    {driver_n_p xdriver_n.xcontrol.ready_b 110.6 0.4 7.795 70.945}
    {driver_n_p ready 111.4 0.4 9.375 54.85}
    {driver_n_p xdriver_n.xcontrol.xset_b.mid 112.2 0.4 10.375 15.235}
    {driver_n_p on_p 113 0.4 12.745 74.315}
    {driver_n_p xdriver_n.xcontrol.set_b 113.8 0.4 13.745 78.35}
    {driver_n_p xdriver_n.xcontrol.set 114.6 0.4 17.115 140.85}
    {driver_n_p xdriver_n.xcontrol.xarmed.mid 115.4 0.4 19.695 24.555}
    {driver_n_p on_n 116.2 0.4 22.065 182.365}
    {driver_n_p armed_n 117 0.4 23.065 32.875}
    {driver_n_p xdriver_n.xcontrol.armed_b 117.8 0.4 9.15 37.035}
    {driver_n_p xdriver_n.xcontrol.xarmed_b.mid 118.6 0.4 26.435 31.295}
    {driver_n_p xdriver_n.xcontrol.xenable.mid1 119.4 0.4 33.175 40.405}
    {driver_n_p xdriver_n.xcontrol.xenable.mid2 120.2 0.4 37.335 44.565}
    {driver_n_p xdriver_n.xcontrol.enable 121 0.4 37.15 158.985}
    {driver_n_p xdriver_n.xcontrol.go_b 121.8 0.4 45.655 93.85}
    {driver_n_p request_n 122.6 0.4 47.235 154.035}
    {driver_n_p xdriver_n.xcontrol.hold 123.4 0.4 50.815 149.085}
    {driver_n_p xdriver_n.xcontrol.hold_reset 124.2 0.4 54.975 94.85}
    {driver_n_p xdriver_n.xcontrol.stop_all_b 125 0.4 60.135 143.85}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xab.mid 125.8 0.4 61.135 65.995}
    {driver_n_p xdriver_n.xcontrol.stop 126.6 0.4 63.505 151.35}
    {driver_n_p xdriver_n.xcontrol.xstop_all.ab_b 127.4 0.4 64.505 79.35}
    {driver_n_p xdriver_n.xcontrol.stop_late 128.2 0.4 66.875 152.35}
    {driver_n_p xdriver_n.xcontrol.xstop_all.xcd.mid 129 0.4 67.875 72.735}
    {driver_n_p xdriver_n.xcontrol.xstop_all.cd_b 129.8 0.4 71.245 80.35}
    {driver_n_p xdriver_n.xcontrol.stop_all 130.6 0.4 74.615 96.85}
    {driver_n_p xdriver_n.xcontrol.hold_b 131.4 0.4 82.355 153.35}
    {driver_n_p xdriver_n.xcontrol.xsettled.slow 132.2 0.4 84.935 107.35}
    {driver_n_p cond_n 133 0.4 86.515 139.185}
    {driver_n_p xdriver_n.xcontrol.settled 133.8 0.4 87.515 154.35}
    {driver_n_p xdriver_n.xcontrol.xcrossed.mid 134.6 0.4 90.095 94.955}
    {driver_n_p xdriver_n.xcontrol.crossed 135.4 0.4 93.465 113.595}
    {driver_n_p xdriver_n.xcontrol.crossed_b 136.2 0.4 95.835 144.135}
    {driver_n_p xdriver_n.xcontrol.xcrossed_b.mid 137 0.4 96.835 101.695}
    {driver_n_p xdriver_n.xcontrol.xoffset.slow 137.8 0.4 103.575 108.435}
    {driver_n_p offset_n 138.6 0.4 106.155 155.35}
    {driver_n_p xdriver_n.xcontrol.cond_b 139.4 0.4 108.735 131.655}
    {driver_n_p xdriver_n.xcontrol.stop_b 140.2 0.4 111.315 118.755}
    {driver_n_p xdriver_n.xcontrol.xtimer.slow 141 0.4 119.055 123.915}
    {driver_n_p xdriver_n.xcontrol.timer 141.8 0.4 121.635 156.35}
    {driver_n_p xdriver_n.xcontrol.late_b 142.6 0.4 124.215 134.235}
    {driver_n_p xdriver_n.drive_b 143.4 0.4 134.535 161.565}
    {driver_n_p xdriver_n.xcontrol.xdrive.stop_mid 144.2 0.4 135.325 143.345}
    {driver_n_p xdriver_n.xcontrol.xdrive.mid 145 0.4 145.225 158.195}
    {driver_n_p xdriver_n.stage1 145.8 0.4 159.285 167.85}
    {driver_n_p xdriver_n.pull_up_b 146.6 0.4 161.865 178.785}
    {driver_n_p xdriver_n.pull_down 147.4 0.4 165.235 186.35}
    {driver_n_p gn 148.2 0.4 167.815 181.365}
    {driver_n_p xdriver_n.gn_b 149 0.4 179.085 183.945}

    {driver_p_n vss 158.3 0.4 6.65 192.635}
    {driver_p_n xdriver_p.xcontrol.ready_b 159.1 0.4 7.795 59.095}
    {driver_p_n ready 159.9 0.4 9.375 54.85}
    {driver_p_n xdriver_p.xcontrol.set_b 160.7 0.4 10.375 81.35}
    {driver_p_n on_n 161.5 0.4 11.955 61.675}
    {driver_p_n xdriver_p.xcontrol.set 162.3 0.4 15.535 157.35}
    {driver_p_n armed_p 163.1 0.4 18.115 28.135}
    {driver_p_n on_p 163.9 0.4 19.695 191.845}
    {driver_p_n xdriver_p.xcontrol.armed_b 164.7 0.4 22.275 66.85}
    {driver_p_n xdriver_p.xcontrol.enable 165.5 0.4 28.435 161.775}
    {driver_p_n xdriver_p.xcontrol.go_b 166.3 0.4 36.175 109.35}
    {driver_p_n xdriver_p.xcontrol.xgo_b.mid 167.1 0.4 36.965 39.455}
    {driver_p_n request_p 167.9 0.4 37.755 157.615}
    {driver_p_n xdriver_p.xcontrol.hold 168.7 0.4 41.335 153.455}
    {driver_p_n xdriver_p.xcontrol.xhold.mid 169.5 0.4 42.125 44.615}
    {driver_p_n xdriver_p.xcontrol.hold_reset 170.3 0.4 45.495 112.35}
    {driver_p_n xdriver_p.xcontrol.xhold_reset.mid 171.1 0.4 47.285 49.775}
    {driver_p_n xdriver_p.xcontrol.stop_all_b 171.9 0.4 50.655 160.35}
    {driver_p_n xdriver_p.xcontrol.xstop_all.ab_b 172.7 0.4 51.655 82.35}
    {driver_p_n xdriver_p.xcontrol.stop 173.5 0.4 53.235 161.35}
    {driver_p_n xdriver_p.xcontrol.stop_late 174.3 0.4 55.815 163.85}
    {driver_p_n xdriver_p.xcontrol.xstop_all.cd_b 175.1 0.4 56.815 83.35}
    {driver_p_n xdriver_p.xcontrol.stop_all 175.9 0.4 61.975 119.85}
    {driver_p_n xdriver_p.xcontrol.xstop_all.xy.mid 176.7 0.4 62.765 65.255}
    {driver_p_n xdriver_p.xcontrol.hold_b 177.5 0.4 69.715 168.85}
    {driver_p_n xdriver_p.xcontrol.xsettled.slow 178.3 0.4 72.295 120.85}
    {driver_p_n cond_p 179.1 0.4 74.175 146.715}
    {driver_p_n xdriver_p.xcontrol.settled 179.9 0.4 81.255 169.85}
    {driver_p_n xdriver_p.xcontrol.crossed 180.7 0.4 83.835 112.255}
    {driver_p_n xdriver_p.xcontrol.crossed_b 181.5 0.4 87.995 150.085}
    {driver_p_n xdriver_p.xcontrol.xoffset.slow 182.3 0.4 94.155 121.85}
    {driver_p_n offset_p 183.1 0.4 104.815 187.35}
    {driver_p_n xdriver_p.xcontrol.cond_b 183.9 0.4 107.395 140.765}
    {driver_p_n xdriver_p.xcontrol.stop_b 184.7 0.4 109.975 122.85}
    {driver_p_n xdriver_p.xcontrol.xstop_b.mid 185.5 0.4 110.765 113.255}
    {driver_p_n xdriver_p.xcontrol.xtimer.slow 186.3 0.4 117.715 130.655}
    {driver_p_n xdriver_p.xcontrol.timer 187.1 0.4 128.375 173.85}
    {driver_p_n xdriver_p.xcontrol.late_b 187.9 0.4 130.955 143.345}
    {driver_p_n xdriver_p.xcontrol.xlate_b.mid1 188.7 0.4 131.745 136.605}
    {driver_p_n xdriver_p.xcontrol.xlate_b.mid2 189.5 0.4 135.115 139.975}
    {driver_p_n xdriver_p.drive_b 190.3 0.4 143.645 168.515}
    {driver_p_n xdriver_p.xcontrol.xdrive.low 191.1 0.4 144.435 156.035}
    {driver_p_n xdriver_p.xcontrol.xdrive.set 191.9 0.4 154.545 160.195}
    {driver_p_n xdriver_p.pull_up_b 192.7 0.4 162.075 162.85}
    {driver_p_n xdriver_p.pull_down 193.5 0.4 164.655 190.845}
    {driver_p_n gp 194.3 0.4 168.815 193.425}

    {driver_p_p vdrv 203.6 0.4 6.65 183.525}
    {driver_p_p xdriver_p.xcontrol.ready_b 204.4 0.4 7.795 70.945}
    {driver_p_p ready 205.2 0.4 9.375 54.85}
    {driver_p_p xdriver_p.xcontrol.xset_b.mid 206 0.4 10.375 15.235}
    {driver_p_p on_n 206.8 0.4 12.745 74.315}
    {driver_p_p xdriver_p.xcontrol.set_b 207.6 0.4 13.745 81.35}
    {driver_p_p xdriver_p.xcontrol.set 208.4 0.4 17.115 157.35}
    {driver_p_p xdriver_p.xcontrol.xarmed.mid 209.2 0.4 19.695 24.555}
    {driver_p_p on_p 210 0.4 22.065 182.735}
    {driver_p_p armed_p 210.8 0.4 22.15 32.875}
    {driver_p_p xdriver_p.xcontrol.armed_b 211.6 0.4 25.435 66.85}
    {driver_p_p xdriver_p.xcontrol.xarmed_b.mid 212.4 0.4 26.435 31.295}
    {driver_p_p xdriver_p.xcontrol.xenable.mid1 213.2 0.4 33.175 40.405}
    {driver_p_p xdriver_p.xcontrol.xenable.mid2 214 0.4 37.335 44.565}
    {driver_p_p xdriver_p.xcontrol.enable 214.8 0.4 41.495 158.985}
    {driver_p_p xdriver_p.xcontrol.go_b 215.6 0.4 45.655 109.35}
    {driver_p_p request_p 216.4 0.4 47.235 154.035}
    {driver_p_p xdriver_p.xcontrol.hold 217.2 0.4 50.815 149.085}
    {driver_p_p xdriver_p.xcontrol.hold_reset 218 0.4 54.975 112.35}
    {driver_p_p xdriver_p.xcontrol.stop_all_b 218.8 0.4 60.135 160.35}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xab.mid 219.6 0.4 61.135 65.995}
    {driver_p_p xdriver_p.xcontrol.stop 220.4 0.4 63.505 161.35}
    {driver_p_p xdriver_p.xcontrol.xstop_all.ab_b 221.2 0.4 64.505 82.35}
    {driver_p_p xdriver_p.xcontrol.stop_late 222 0.4 66.875 163.85}
    {driver_p_p xdriver_p.xcontrol.xstop_all.xcd.mid 222.8 0.4 67.875 72.735}
    {driver_p_p xdriver_p.xcontrol.xstop_all.cd_b 223.6 0.4 71.245 83.35}
    {driver_p_p xdriver_p.xcontrol.stop_all 224.4 0.4 74.615 119.85}
    {driver_p_p xdriver_p.xcontrol.hold_b 225.2 0.4 82.355 168.85}
    {driver_p_p xdriver_p.xcontrol.xsettled.slow 226 0.4 84.935 120.85}
    {driver_p_p cond_p 226.8 0.4 86.515 139.185}
    {driver_p_p xdriver_p.xcontrol.settled 227.6 0.4 87.515 169.85}
    {driver_p_p xdriver_p.xcontrol.xcrossed.mid 228.4 0.4 90.095 94.955}
    {driver_p_p xdriver_p.xcontrol.crossed 229.2 0.4 93.465 113.595}
    {driver_p_p xdriver_p.xcontrol.crossed_b 230 0.4 95.835 144.135}
    {driver_p_p xdriver_p.xcontrol.xcrossed_b.mid 230.8 0.4 96.835 101.695}
    {driver_p_p xdriver_p.xcontrol.xoffset.slow 231.6 0.4 103.575 121.85}
    {driver_p_p offset_p 232.4 0.4 106.155 187.35}
    {driver_p_p xdriver_p.xcontrol.cond_b 233.2 0.4 108.735 131.655}
    {driver_p_p xdriver_p.xcontrol.stop_b 234 0.4 111.315 122.85}
    {driver_p_p xdriver_p.xcontrol.xtimer.slow 234.8 0.4 119.055 126.85}
    {driver_p_p xdriver_p.xcontrol.timer 235.6 0.4 121.635 173.85}
    {driver_p_p xdriver_p.xcontrol.late_b 236.4 0.4 124.215 134.235}
    {driver_p_p xdriver_p.drive_b 237.2 0.4 134.535 170.465}
    {driver_p_p xdriver_p.xcontrol.xdrive.stop_mid 238 0.4 135.325 143.345}
    {driver_p_p xdriver_p.xcontrol.xdrive.mid 238.8 0.4 145.225 158.195}
    {driver_p_p xdriver_p.pull_up_b 239.6 0.4 159.285 181.735}
    {driver_p_p xdriver_p.pull_down 240.4 0.4 164.235 169.675}
    {driver_p_p gp 241.2 0.4 170.765 184.315}

    {on_n_n_a vss 250.5 0.4 6.65 130.535}
    {on_n_n_a ibp 251.3 0.4 7.795 116.635}
    {on_n_n_a xon_n.hold 252.1 0.4 109.855 128.85}
    {on_n_n_a xon_n.early 252.9 0.4 95.15 127.955}
    {on_n_n_a sw 254.5 2 43.15 131.325}
    {on_n_n_a xon_n.high_b 256.1 0.4 129.045 188.35}

    {on_n_n_b vss 265.4 0.4 6.65 131.645}
    {on_n_n_b xon_n.ref 266.2 0.4 7.795 100.35}
    {on_n_n_b ibp 267 0.4 9.875 78.685}
    {on_n_n_b xon_n.trip 267.8 0.4 73.825 103.345}
    {on_n_n_b xon_n.enable_b 268.6 0.4 75.405 129.855}
    {on_n_n_b vdda 269.4 0.4 72.15 100.765}
    {on_n_n_b xon_n.trip_b 270.2 0.4 101.065 174.85}
    {on_n_n_b request_n 271 0.4 103.645 114.85}
    {on_n_n_b xon_n.late_line 271.8 0.4 106.225 127.85}
    {on_n_n_b xon_n.late_drain 272.6 0.4 110.305 121.325}
    {on_n_n_b sw 274.2 2 43.15 122.115}
    {on_n_n_b xon_n.late_mid 275.8 0.4 114.675 118.745}
    {on_n_n_b xon_n.gate_low 276.6 0.4 116.255 189.35}
    {on_n_n_b xon_n.pump 277.4 0.4 117.255 175.85}
    {on_n_n_b xon_n.enable 278.2 0.4 118.835 190.35}
    {on_n_n_b xon_n.restore 279 0.4 119.835 191.35}
    {on_n_n_b xon_n.enable_mid 279.8 0.4 123.205 125.695}
    {on_n_n_b armed_n 280.6 0.4 23.15 124.695}
    {on_n_n_b ready 281.4 0.4 54.15 127.275}
    {on_n_n_b gn 282.2 0.4 131.735 171.35}

    {on_n_p vdda 291.5 0.4 6.65 145.135}
    {on_n_p ibn 292.3 0.4 7.795 124.415}
    {on_n_p xon_n.hold 293.1 0.4 43.905 134.315}
    {on_n_p ready 293.9 0.4 45.485 140.265}
    {on_n_p xon_n.early 294.7 0.4 46.485 95.955}
    {on_n_p xon_n.early_supply 295.5 0.4 50.775 66.135}
    {on_n_p xon_n.enable_b 296.3 0.4 67.015 142.845}
    {on_n_p vss 297.1 0.4 89.095 89.85}
    {on_n_p xon_n.high_b 297.9 0.4 90.095 188.35}
    {on_n_p sw 299.5 2 43.15 92.375}
    {on_n_p xon_n.restore 301.1 0.4 92.675 191.35}
    {on_n_p armed_n 301.9 0.4 23.15 137.685}
    {on_n_p xon_n.ref 302.7 0.4 97.835 100.905}
    {on_n_p xon_n.trip 303.5 0.4 100.65 113.385}
    {on_n_p xon_n.trip_supply 304.3 0.4 101.995 110.015}
    {on_n_p xon_n.trip_gate 305.1 0.4 105.155 192.35}
    {on_n_p xon_n.trip_b 305.9 0.4 111.105 174.85}
    {on_n_p request_n 306.7 0.4 113.685 117.545}
    {on_n_p xon_n.late_line 307.5 0.4 118.635 127.85}
    {on_n_p xon_n.pump 308.3 0.4 124.715 175.85}
    {on_n_p xon_n.enable 309.1 0.4 140.565 190.35}
    {on_n_p xon_n.gate_low 309.9 0.4 143.145 189.35}
    {on_n_p gn 310.7 0.4 145.225 171.35}

    {off_n_n+off_p_n vss 320 0.4 6.65 157.195}
    {off_n_n+off_p_n xoff_n.s 320.8 0.4 10.875 32.925}
    {off_n_n+off_p_n sw 322.4 2 12.165 43.85}
    {off_n_n+off_p_n xoff_n.a 324 0.4 12.955 84.35}
    {off_n_n+off_p_n xoff_n.on_b 324.8 0.4 23.195 85.35}
    {off_n_n+off_p_n on_n 325.6 0.4 24.775 33.715}
    {off_n_n+off_p_n xoff_n.offset_b 326.4 0.4 25.775 194.35}
    {off_n_n+off_p_n xoff_n.offset_tail 327.2 0.4 26.565 29.055}
    {off_n_n+off_p_n offset_n 328 0.4 27.355 155.35}
    {off_n_n+off_p_n ibp 328.8 0.4 30.435 133.475}
    {off_n_n+off_p_n xoff_n.x 329.6 0.4 31.435 46.035}
    {off_n_n+off_p_n xoff_n.park 330.4 0.4 35.305 37.795}
    {off_n_n+off_p_n xoff_n.y 331.2 0.4 39.675 86.35}
    {off_n_n+off_p_n vdda 332 0.4 44.045 72.85}
    {off_n_n+off_p_n xoff_n.z 332.8 0.4 47.125 134.85}
    {off_n_n+off_p_n cond_n 333.6 0.4 51.495 87.35}
    {off_n_n+off_p_n xoff_p.x 334.4 0.4 60.525 143.795}
    {off_n_n+off_p_n xoff_p.x_on 335.2 0.4 61.815 134.475}
    {off_n_n+off_p_n xoff_p.m 336 0.4 62.605 81.785}
    {off_n_n+off_p_n xoff_p.x_offset 336.8 0.4 64.895 137.055}
    {off_n_n+off_p_n xoff_p.on_b 337.6 0.4 85.165 157.985}
    {off_n_n+off_p_n on_p 338.4 0.4 61.15 149.745}
    {off_n_n+off_p_n xoff_p.a 339.2 0.4 87.65 131.395}
    {off_n_n+off_p_n offset_p 340 0.4 137.935 187.35}
    {off_n_n+off_p_n xoff_p.y 340.8 0.4 138.935 146.375}
    {off_n_n+off_p_n xoff_p.z 341.6 0.4 92.15 152.825}
    {off_n_n+off_p_n xoff_p.z_on 342.4 0.4 144.885 148.955}
    {off_n_n+off_p_n xoff_p.z_b 343.2 0.4 150.045 176.85}
    {off_n_n+off_p_n cond_p 344 0.4 110.65 156.405}

    {off_n_p+off_p_p vdda 353.3 0.4 6.65 87.315}
    {off_n_p+off_p_p xoff_n.x 354.1 0.4 10.875 45.035}
    {off_n_p+off_p_p xoff_n.x_on 354.9 0.4 12.165 35.215}
    {off_n_p+off_p_p ibn 355.7 0.4 12.955 80.365}
    {off_n_p+off_p_p xoff_n.x_offset 356.5 0.4 15.245 40.875}
    {off_n_p+off_p_p xoff_n.a 357.3 0.4 17.035 84.35}
    {off_n_p+off_p_p xoff_n.on_b 358.1 0.4 29.355 85.35}
    {off_n_p+off_p_p on_n 358.9 0.4 30.935 33.35}
    {off_n_p+off_p_p xoff_n.offset_b 359.7 0.4 31.935 194.35}
    {off_n_p+off_p_p offset_n 360.5 0.4 33.515 155.35}
    {off_n_p+off_p_p xoff_n.y 361.3 0.4 42.755 86.35}
    {off_n_p+off_p_p xoff_n.z 362.1 0.4 45.335 134.85}
    {off_n_p+off_p_p xoff_n.cond_mid 362.9 0.4 47.915 51.985}
    {off_n_p+off_p_p cond_n 363.7 0.4 50.495 87.35}
    {off_n_p+off_p_p xoff_p.on_b 364.5 0.4 53.075 135.85}
    {off_n_p+off_p_p on_p 365.3 0.4 54.655 82.945}
    {off_n_p+off_p_p xoff_p.a 366.1 0.4 55.655 88.35}
    {off_n_p+off_p_p xoff_p.replica_s 366.9 0.4 58.235 62.305}
    {off_n_p+off_p_p xoff_p.m 367.7 0.4 60.815 69.85}
    {off_n_p+off_p_p vss 368.5 0.4 62.395 89.85}
    {off_n_p+off_p_p xoff_p.x 369.3 0.4 63.395 73.85}
    {off_n_p+off_p_p xoff_p.s 370.1 0.4 64.185 136.85}
    {off_n_p+off_p_p xoff_p.y 370.9 0.4 68.345 142.85}
    {off_n_p+off_p_p xoff_p.z 371.7 0.4 74.505 92.85}
    {off_n_p+off_p_p xoff_p.z_b 372.5 0.4 83.245 176.85}
    {off_n_p+off_p_p xoff_p.cond_mid 373.3 0.4 85.825 89.895}
    {off_n_p+off_p_p cond_p 374.1 0.4 88.405 111.35}

    {sense_p sw_sense 382.4 0.4 6.65 68.85}
    {sense_p xoff_p.s 383.2 0.4 7.795 136.85}
    {sense_p xoff_p.a 384 0.4 11.745 88.35}
    {sense_p xon_p.late_b 384.8 0.4 12.745 137.85}
    {sense_p xon_p.armed_b 385.6 0.4 16.695 178.85}

    {on_p_n+clamp_n vss 394.9 0.4 6.65 210.755}
    {on_p_n+clamp_n vdda 395.7 0.4 10.875 211.545}
    {on_p_n+clamp_n xon_p.level 396.5 0.4 12.165 56.355}
    {on_p_n+clamp_n xon_p.hold 397.3 0.4 16.825 111.585}
    {on_p_n+clamp_n xon_p.early_b 398.1 0.4 17.825 71.095}
    {on_p_n+clamp_n sw_sense 398.9 0.4 23.775 68.85}
    {on_p_n+clamp_n xon_p.vfloor 399.7 0.4 30.725 112.375}
    {on_p_n+clamp_n ibp 400.5 0.4 42.15 90.575}
    {on_p_n+clamp_n request_p 401.3 0.4 67.15 69.515}
    {on_p_n+clamp_n xon_p.gate_on 402.1 0.4 71.395 95.735}
    {on_p_n+clamp_n gp 402.9 0.4 76.475 177.85}
    {on_p_n+clamp_n xon_p.gate_off 403.7 0.4 77.475 180.85}
    {on_p_n+clamp_n xon_p.gate_late 404.5 0.4 80.055 195.35}
    {on_p_n+clamp_n xon_p.armed_b 405.3 0.4 82.635 178.85}
    {on_p_n+clamp_n armed_p 406.1 0.4 22.15 84.915}
    {on_p_n+clamp_n xon_p.ready_b 406.9 0.4 85.215 181.85}
    {on_p_n+clamp_n ready 407.7 0.4 54.15 87.495}
    {on_p_n+clamp_n xon_p.late_gate 408.5 0.4 87.795 138.85}
    {on_p_n+clamp_n xon_p.late_b 409.3 0.4 90.875 137.85}
    {on_p_n+clamp_n xon_p.late_d 410.1 0.4 93.455 196.35}
    {on_p_n+clamp_n xon_p.late_c 410.9 0.4 96.035 139.85}
    {on_p_n+clamp_n xstartup.mirror 411.7 0.4 116.545 175.765}
    {on_p_n+clamp_n xstartup.degen 412.5 0.4 117.835 177.055}
    {on_p_n+clamp_n xstartup.sense 413.3 0.4 118.625 188.085}
    {on_p_n+clamp_n xstartup.string_mid 414.1 0.4 181.225 192.165}
    {on_p_n+clamp_n xstartup.cascode 414.9 0.4 185.305 191.375}
    {on_p_n+clamp_n xstartup.trip 415.7 0.4 188.385 197.35}
    {on_p_n+clamp_n xstartup.shunt_gate 416.5 0.4 192.465 212.335}

    {on_p_p+clamp_p vdda 425.8 0.4 6.65 138.495}
    {on_p_p+clamp_p xon_p.vfloor 426.6 0.4 7.795 76.35}
    {on_p_p+clamp_p ibn 427.4 0.4 13.875 86.725}
    {on_p_p+clamp_p xon_p.early_top 428.2 0.4 14.875 48.815}
    {on_p_p+clamp_p vss 429 0.4 46.325 89.85}
    {on_p_p+clamp_p xon_p.early_b 429.8 0.4 47.325 59.715}
    {on_p_p+clamp_p xon_p.gate_on 430.6 0.4 48.905 77.35}
    {on_p_p+clamp_p xon_p.restore_mid 431.4 0.4 49.905 53.975}
    {on_p_p+clamp_p sw_sense 432.2 0.4 51.485 68.85}
    {on_p_p+clamp_p armed_p 433 0.4 22.15 70.825}
    {on_p_p+clamp_p request_p 433.8 0.4 55.065 67.85}
    {on_p_p+clamp_p gp 434.6 0.4 62.385 177.85}
    {on_p_p+clamp_p xon_p.gate_off 435.4 0.4 63.385 180.85}
    {on_p_p+clamp_p xon_p.gate_late 436.2 0.4 65.965 195.35}
    {on_p_p+clamp_p xon_p.armed_b 437 0.4 68.545 178.85}
    {on_p_p+clamp_p xon_p.ready_b 437.8 0.4 71.125 181.85}
    {on_p_p+clamp_p ready 438.6 0.4 54.15 73.405}
    {on_p_p+clamp_p xon_p.late_gate 439.4 0.4 73.705 138.85}
    {on_p_p+clamp_p xon_p.late_d 440.2 0.4 77.785 196.35}
    {on_p_p+clamp_p xon_p.late_b 441 0.4 78.575 137.85}
    {on_p_p+clamp_p xon_p.late_c 441.8 0.4 80.365 139.85}
    {on_p_p+clamp_p xon_p.hold 442.6 0.4 82.945 106.35}
    {on_p_p+clamp_p xstartup.string_top 443.4 0.4 87.025 198.35}
    {on_p_p+clamp_p xstartup.mirror 444.2 0.4 101.105 141.85}
    {on_p_p+clamp_p xstartup.trip 445 0.4 107.185 197.35}
    {on_p_p+clamp_p xstartup.shunt_gate 445.8 0.4 113.265 193.35}
    {on_p_p+clamp_p xstartup.sense 446.6 0.4 138.585 150.35}

    {resistors xstartup.string_top 504.06 0.4 8.65 198.35}
    {resistors xstartup.string_mid 504.86 0.4 146.65 185.35}
    {resistors xstartup.degen 505.66 0.4 148.65 151.35}
    {resistors vss 506.46 0.4 31.11 202.35}
    {resistors xon_n.ref 507.26 0.4 99.65 207.35}
    {resistors xon_n.trip_gate 508.06 0.4 16.25 206.35}
    {resistors xoff_p.x 508.86 0.4 73.15 211.35}
    {resistors xoff_p.y 509.66 0.4 142.15 213.35}
    {resistors xoff_n.x 510.46 0.4 34.65 217.35}
    {resistors xoff_n.y 511.26 0.4 85.65 216.35}
    {resistors xon_n.early 512.06 0.4 11.35 95.85}
    {resistors xon_n.late_line 512.86 0.4 24.71 127.85}
    {resistors xoff_n.a 513.66 0.4 44.57 84.35}
    {resistors xon_p.level 514.46 0.4 35.65 75.13}
    {resistors xon_p.vfloor 515.26 0.4 75.65 104.99}
    {resistors xon_p.late_gate 516.06 0.4 124.65 138.85}
    {resistors vdda 516.86 0.4 72.15 183.97}
    {resistors xon_p.hold 517.66 0.4 105.65 146.71}
    {resistors xoff_p.a 518.46 0.4 87.65 172.57}
}

# TRUNKS: net x y0 y1
set trunks {
    {xdriver_p.xcontrol.ready_b 8.5 159.1 204.4}
    {xdriver_n.xcontrol.armed_b 9.5 68.5 117.8}
    {xdriver_n.xcontrol.ready_b 15 62.9 110.6}
    {armed_p 22.5 163.1 433}
    {armed_n 23.5 66.9 301.9}
    {on_n 33 67.7 358.9}
    {ibn 34 292.3 427.4}
    {xoff_n.x 35 329.6 510.46}
    {xon_p.level 36 396.5 514.46}
    {xdriver_n.xcontrol.enable 37.5 69.3 121}
    {ibp 42.5 251.3 400.5}
    {sw 43.5 22.4 322.4}
    {vout 48.5 25.6 41.5}
    {xon_p.early_b 49.5 398.1 429.8}
    {ready 54.5 63.7 438.6}
    {xdriver_p.xcontrol.enable 60.5 165.5 214.8}
    {on_p 61.5 65.3 365.3}
    {xdriver_p.xcontrol.armed_b 66.5 164.7 211.6}
    {request_p 67.5 167.9 433.8}
    {sw_sense 68.5 382.4 432.2}
    {xoff_p.m 69.5 336 367.7}
    {xdriver_p.xcontrol.hold 70.5 168.7 217.2}
    {xdriver_n.xcontrol.hold 71.5 72.5 123.4}
    {vdda 72.5 100.5 516.86}
    {xoff_p.x 73.5 334.4 508.86}
    {xon_p.vfloor 76 399.7 515.26}
    {xon_p.gate_on 77 402.1 430.6}
    {xdriver_n.xcontrol.set_b 78 64.5 113.8}
    {xdriver_n.xcontrol.xstop_all.ab_b 79 76.5 127.4}
    {xdriver_n.xcontrol.xstop_all.cd_b 80 78.9 129.8}
    {xdriver_p.xcontrol.set_b 81 160.7 207.6}
    {xdriver_p.xcontrol.xstop_all.ab_b 82 172.7 221.2}
    {xdriver_p.xcontrol.xstop_all.cd_b 83 175.1 223.6}
    {xoff_n.a 84 324 513.66}
    {xoff_n.on_b 85 324.8 358.1}
    {xoff_n.y 86 331.2 511.26}
    {cond_n 87 82.9 363.7}
    {xoff_p.a 88 339.2 518.46}
    {vss 89.5 62.1 506.46}
    {xoff_p.z 92.5 341.6 371.7}
    {xdriver_n.xcontrol.go_b 93.5 70.1 121.8}
    {xdriver_n.xcontrol.hold_reset 94.5 74.1 124.2}
    {xon_n.early 95.5 252.9 512.06}
    {xdriver_n.xcontrol.stop_all 96.5 79.7 130.6}
    {xdriver_n.xcontrol.crossed 98 84.5 135.4}
    {xdriver_p.xcontrol.crossed 99 180.7 229.2}
    {xon_n.ref 100 266.2 507.26}
    {xon_n.trip 101 267.8 303.5}
    {xdriver_n.xcontrol.crossed_b 102 85.3 136.2}
    {xdriver_p.xcontrol.crossed_b 103 181.5 230}
    {xon_p.hold 106 397.3 517.66}
    {xdriver_n.xcontrol.xsettled.slow 107 82.1 132.2}
    {xdriver_n.xcontrol.xoffset.slow 108 86.1 137.8}
    {xdriver_p.xcontrol.go_b 109 166.3 215.6}
    {vdrv 110 109.8 203.6}
    {cond_p 111 179.1 374.1}
    {xdriver_p.xcontrol.hold_reset 112 170.3 218}
    {xdriver_n.xcontrol.stop_b 113.5 88.5 140.2}
    {request_n 114.5 71.7 306.7}
    {xdriver_n.xcontrol.cond_b 117.5 87.7 139.4}
    {xdriver_p.xcontrol.cond_b 118.5 183.9 233.2}
    {xdriver_p.xcontrol.stop_all 119.5 175.9 224.4}
    {xdriver_p.xcontrol.xsettled.slow 120.5 178.3 226}
    {xdriver_p.xcontrol.xoffset.slow 121.5 182.3 231.6}
    {xdriver_p.xcontrol.stop_b 122.5 184.7 234}
    {xdriver_n.xcontrol.xtimer.slow 123.5 90.1 141}
    {xdriver_p.xcontrol.xtimer.slow 126.5 186.3 234.8}
    {xon_n.late_line 127.5 271.8 512.86}
    {xon_n.hold 128.5 252.1 293.1}
    {xon_n.enable_b 129.5 268.6 296.3}
    {xdriver_n.xcontrol.late_b 130.5 91.7 142.6}
    {xdriver_p.xcontrol.late_b 133.5 187.9 236.4}
    {xoff_n.z 134.5 332.8 362.1}
    {xoff_p.on_b 135.5 337.6 364.5}
    {xoff_p.s 136.5 370.1 383.2}
    {xon_p.late_b 137.5 384.8 441}
    {xon_p.late_gate 138.5 408.5 516.06}
    {xon_p.late_c 139.5 410.9 441.8}
    {xdriver_n.xcontrol.set 140.5 66.1 114.6}
    {xstartup.mirror 141.5 411.7 444.2}
    {xoff_p.y 142.5 340.8 509.66}
    {xdriver_n.xcontrol.stop_all_b 143.5 75.7 125}
    {xdriver_n.drive_b 145 94.1 143.4}
    {xdriver_p.drive_b 148 190.3 237.2}
    {xstartup.degen 149 412.5 505.66}
    {xstartup.sense 150 413.3 446.6}
    {xdriver_n.xcontrol.stop 151 77.3 126.6}
    {xdriver_n.xcontrol.stop_late 152 78.1 128.2}
    {xdriver_n.xcontrol.hold_b 153 81.3 131.4}
    {xdriver_n.xcontrol.settled 154 83.7 133.8}
    {offset_n 155 86.9 360.5}
    {xdriver_n.xcontrol.timer 156 90.9 141.8}
    {xdriver_p.xcontrol.set 157 162.3 208.4}
    {xdriver_p.xcontrol.stop_all_b 160 171.9 218.8}
    {xdriver_p.xcontrol.stop 161 173.5 220.4}
    {xdriver_p.pull_up_b 162.5 192.7 239.6}
    {xdriver_p.xcontrol.stop_late 163.5 174.3 222}
    {xdriver_n.pull_up_b 165 97.3 146.6}
    {xdriver_p.pull_down 166.5 193.5 240.4}
    {xdriver_n.stage1 167.5 96.5 145.8}
    {xdriver_p.xcontrol.hold_b 168.5 177.5 225.2}
    {xdriver_p.xcontrol.settled 169.5 179.9 227.6}
    {gn 171 24 310.7}
    {xdriver_p.xcontrol.timer 173.5 187.1 235.6}
    {xon_n.trip_b 174.5 270.2 305.9}
    {xon_n.pump 175.5 277.4 308.3}
    {xoff_p.z_b 176.5 343.2 372.5}
    {gp 177.5 45.5 434.6}
    {xon_p.armed_b 178.5 385.6 437}
    {xdriver_n.gn_b 179.5 99.7 149}
    {xon_p.gate_off 180.5 403.7 435.4}
    {xon_p.ready_b 181.5 406.9 437.8}
    {xstartup.string_mid 185 414.1 504.86}
    {xdriver_n.pull_down 186 98.1 147.4}
    {offset_p 187 183.1 340}
    {xon_n.high_b 188 256.1 297.9}
    {xon_n.gate_low 189 276.6 309.9}
    {xon_n.enable 190 278.2 309.1}
    {xon_n.restore 191 279 301.1}
    {xon_n.trip_gate 192 305.1 508.06}
    {xstartup.shunt_gate 193 416.5 445.8}
    {xoff_n.offset_b 194 326.4 359.7}
    {xon_p.gate_late 195 404.5 436.2}
    {xon_p.late_d 196 410.1 440.2}
    {xstartup.trip 197 415.7 445}
    {xstartup.string_top 198 443.4 504.06}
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

set pgnd_ring {4.5 4.5 91.79 47.6}
set guard_ring {1.5 1.5 94.79 50.6}
set guard_channel driver_n_n
set pgnd_channel power_n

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
    lassign $trunk net x y0 y1
    area metal4 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    foreach track $tracks {
        lassign $track channel name y
        if {$name eq $net} {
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
    box values [u [expr {$x0 + 0.05}]] [u [expr {$y - $half}]] [u [expr {$x0 + 0.35}]] [u [expr {$y + $half}]]
    label $port c metal3
    port make [incr index]
}

# OUTPUT

select top cell
gds write $out_dir/easvdr_core.gds
quit -noprompt
