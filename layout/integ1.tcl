# Integrator 1 drawn from the kit's device procedures: OTA, switch row and capacitor array,
# placed and wired. make layout runs it in build/layout and gets integ1.gds.

# Rectangle of one layer, corners in any order (um)
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# OTA of integrator 1 (cell integ1_ota)

# Via1 with metal1 stretched both ways, so the 0.085 um end rule holds on
# 0.23 um stripes and gate straps alike
proc ota_via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota_bus {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc ota_drop {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Drop from a stripe end to a met2 track, with the via on the track
proc ota_tap {x from y} {
    if {$y < $from} {
        ota_drop $x [expr {$y - 0.2}] [expr {$from + 0.1}]
    } else {
        ota_drop $x [expr {$from - 0.1}] [expr {$y + 0.2}]
    }
    ota_via1 $x $y
}

# Track from a channel trunk east to xmax, noted for the trunk extent
proc ota_track {net y xmax} {
    upvar 1 trunk trunk low low high high
    ota_bus $y [expr {$trunk($net) - 0.3}] [expr {$xmax + 0.3}]
    ota_via1 $trunk($net) $y
    set low($net) [expr {min($low($net), $y)}]
    set high($net) [expr {max($high($net), $y)}]
}

# Place a kit device with its own origin at (x, y)
proc ota_place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    pushstack [instance list celldef $name]
    select top cell
    set bounds [box values]
    popstack
    select cell $name
    move to [expr {$x + [lindex $bounds 0]}] [expr {$y + [lindex $bounds 1]}]
    select clear
}

# Source and drain stripes and gate centers of a row of fingers
proc ota_stripe {center length fingers k} {
    expr {$center + ($k - $fingers / 2.0) * ($length + 0.29)}
}

proc ota_finger {center length fingers k} {
    expr {$center + ($k + 0.5 - $fingers / 2.0) * ($length + 0.29)}
}

proc draw_ota {} {
    cellname create integ1_ota
    load integ1_ota
    units microns

    set width 78.5
    set band_row 4.7
    set mirror_y 25.0
    set pair_low 31.4
    set pair_high 40.4
    set bias_y 47.4
    set height [expr {$bias_y + 8.6}]
    set pin_via [expr {$height - 1.2}]

    # Channel trunks on met1, one per net
    set nets {vdd ibias en vinp vinn tail diode vout stage1 null_gate en_n}
    set i 0
    foreach net $nets {
        set trunk($net) [expr {1.8 + 0.9 * $i}]
        set low($net) 1e9
        set high($net) -1e9
        incr i
    }

    # Substrate ring tied to vss
    foreach {x1 y1 x2 y2} [list 0 0 $width 0.6 0 [expr {$height - 0.6}] $width $height \
            0 0 0.6 $height [expr {$width - 0.6}] 0 $width $height] {
        rect psd $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list 0.215 0.215 [expr {$width - 0.215}] 0.385 \
            0.215 [expr {$height - 0.385}] [expr {$width - 0.215}] [expr {$height - 0.215}] \
            0.215 0.215 0.385 [expr {$height - 0.215}] \
            [expr {$width - 0.385}] 0.215 [expr {$width - 0.215}] [expr {$height - 0.215}]] {
        rect psc $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
    }

    # N-well for every PMOS, tapped under the vdd trunk
    set well_low [expr {$mirror_y + 2.4}]
    set well_high [expr {$bias_y + 7.0}]
    rect nwell 1.0 $well_low 69.0 $well_high
    set x $trunk(vdd)
    rect nsd [expr {$x - 0.35}] [expr {$well_low + 0.4}] [expr {$x + 0.35}] [expr {$well_high - 0.4}]
    rect nsc [expr {$x - 0.085}] [expr {$well_low + 0.6}] [expr {$x + 0.085}] [expr {$well_high - 0.6}]
    rect li [expr {$x - 0.165}] [expr {$well_low + 0.55}] [expr {$x + 0.165}] [expr {$well_high - 0.55}]
    rect mcon [expr {$x - 0.085}] [expr {$well_low + 0.7}] [expr {$x + 0.085}] [expr {$well_high - 0.7}]
    set low(vdd) [expr {$well_low + 0.4}]

    # Latch-up taps, an n-tap line between the pair rows and a p-tap line under the mirror
    set y [expr {($pair_low + $pair_high) / 2.0}]
    rect nsd 12.3 [expr {$y - 0.25}] 68.0 [expr {$y + 0.25}]
    rect nsc 12.6 [expr {$y - 0.085}] 67.7 [expr {$y + 0.085}]
    rect li 12.45 [expr {$y - 0.2}] 67.85 [expr {$y + 0.2}]
    rect mcon 12.6 [expr {$y - 0.085}] 67.7 [expr {$y + 0.085}]
    rect metal1 12.45 [expr {$y - 0.16}] 67.85 [expr {$y + 0.16}]
    ota_via1 13.0 $y
    ota_track vdd $y 13.0
    set y [expr {$mirror_y - 2.75}]
    rect psd 12.3 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    rect psc 12.6 [expr {$y - 0.085}] [expr {$width - 0.3}] [expr {$y + 0.085}]
    rect li 12.45 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    rect mcon 12.6 [expr {$y - 0.085}] [expr {$width - 0.3}] [expr {$y + 0.085}]
    rect metal1 12.45 [expr {$y - 0.16}] $width [expr {$y + 0.16}]

    # Input pair, two rows of eight 6/5 fingers
    # Rows are ABBA over BAAB in pairs of fingers that share a drain, which
    # puts the centroid of MP1 and MP2 at the middle of the block in x and y.
    set pitch 5.29
    set dummy_west 15.29
    set pair_x 39.985
    set dummy_east 64.67
    foreach {row y pattern} [list high $pair_high {A B B A} low $pair_low {B A A B}] {
        ota_place pair_$row sky130_fd_pr__pfet_01v8_lvt $pair_x $y w 6 l 5 nf 8 guard 0
        set east 0
        foreach side {west east} {
            set x [set dummy_$side]
            ota_place pair_dummy_${row}_$side sky130_fd_pr__pfet_01v8_lvt $x $y w 6 l 5 nf 1 guard 0
            rect metal1 [expr {$x - 2.76}] [expr {$y + 2.9}] [expr {$x + 2.76}] [expr {$y + 3.435}]
            ota_via1 [expr {$x - 2.645}] [expr {$y + 1.8}]
        }
        ota_track vdd [expr {$y + 1.8}] [expr {$dummy_east - 2.645}]

        for {set k 0} {$k <= 8} {incr k 2} {
            ota_via1 [ota_stripe $pair_x 5 8 $k] [expr {$y + 0.6}]
        }
        ota_track tail [expr {$y + 0.6}] [ota_stripe $pair_x 5 8 8]

        set unit 0
        foreach device $pattern {
            set drain [ota_stripe $pair_x 5 8 [expr {2 * $unit + 1}]]
            foreach finger [list [expr {2 * $unit}] [expr {2 * $unit + 1}]] {
                set gate [ota_finger $pair_x 5 8 $finger]
                if {$device eq "A"} {
                    ota_via1 $gate [expr {$y + 3.32}]
                    set last_a $gate
                } else {
                    ota_via1 $gate [expr {$y - 3.32}]
                    set last_b $gate
                }
            }
            if {$device eq "A"} {
                ota_via1 $drain [expr {$y - 0.6}]
                set drain_a $drain
            } else {
                ota_via1 $drain [expr {$y - 1.8}]
                set drain_b $drain
            }
            incr unit
        }
        ota_track vinn [expr {$y + 3.32}] $last_a
        ota_track vinp [expr {$y - 3.32}] $last_b
        ota_track diode [expr {$y - 0.6}] $drain_a
        ota_track stage1 [expr {$y - 1.8}] $drain_b
    }

    # Bias row, sixteen 4/2 fingers on one gate line
    # Drains in finger pairs: MP7 MPT MP7 MPD MPB MP7 MPT MP7
    set bias_x 31.465
    ota_place bias_row sky130_fd_pr__pfet_01v8_lvt $bias_x $bias_y w 4 l 2 nf 16 guard 0
    set first [ota_stripe $bias_x 2 16 0]
    set last [ota_stripe $bias_x 2 16 16]
    rect metal1 [expr {$first + 0.165}] [expr {$bias_y + 2.205}] [expr {$last - 0.165}] [expr {$bias_y + 2.435}]
    for {set k 0} {$k <= 16} {incr k 2} {
        ota_via1 [ota_stripe $bias_x 2 16 $k] [expr {$bias_y + 1.35}]
    }
    ota_track vdd [expr {$bias_y + 1.35}] $last
    set k 1
    foreach device {MP7 MPT MP7 MPD MPB MP7 MPT MP7} {
        set x [ota_stripe $bias_x 2 16 $k]
        switch $device {
            MP7 {ota_via1 $x [expr {$bias_y - 0.45}]; set vout_x $x}
            MPT {ota_via1 $x [expr {$bias_y + 0.45}]; set tail_x $x}
            MPB {ota_via1 $x [expr {$bias_y - 1.35}]; set null_x $x}
            MPD {rect metal1 [expr {$x - 0.115}] [expr {$bias_y + 1.9}] [expr {$x + 0.115}] [expr {$bias_y + 2.3}]}
        }
        incr k 2
    }
    ota_track tail [expr {$bias_y + 0.45}] $tail_x
    ota_track vout [expr {$bias_y - 0.45}] $vout_x
    ota_track null_gate [expr {$bias_y - 1.35}] $null_x
    ota_via1 [expr {$first + 0.5}] [expr {$bias_y + 2.32}]
    ota_track ibias [expr {$bias_y + 2.32}] [expr {$first + 0.5}]

    # Power-down clamp MPU and en inverter MIP above the bias row
    set small_y [expr {$bias_y + 5.11}]
    set bottom [expr {$small_y - 0.21}]
    set gate_y [expr {$small_y + 0.53}]
    foreach {name x} {MPU 14.5 MIP 16.0} {
        ota_place $name sky130_fd_pr__pfet_01v8 $x [expr {$small_y + 0.18}] w 0.42 l 0.15 nf 1 guard 0 botc 0
        ota_tap [expr {$x - 0.22}] $bottom [expr {$bias_y + 3.3}]
        ota_tap $x $gate_y [expr {$bias_y + 6.2}]
    }
    # MPU drain drops straight onto the bias gate strap, which is ibias
    ota_drop 14.72 [expr {$bias_y + 2.25}] [expr {$bottom + 0.1}]
    ota_tap 16.22 $bottom [expr {$bias_y + 4.1}]
    ota_track vdd [expr {$bias_y + 3.3}] 15.78
    ota_track en_n [expr {$bias_y + 4.1}] 16.22
    ota_track en [expr {$bias_y + 6.2}] 16.0

    # Mirror load, MN3 MN4 MN4 MN3 in 2.5/10 lvt fingers
    set mirror_x 44.405
    ota_place mirror sky130_fd_pr__nfet_01v8_lvt $mirror_x $mirror_y w 2.5 l 10 nf 4 guard 0
    set s0 [ota_stripe $mirror_x 10 4 0]
    set s4 [ota_stripe $mirror_x 10 4 4]
    rect metal1 [expr {$s0 - 0.115}] [expr {$mirror_y + 1.41}] [expr {$s4 + 0.115}] [expr {$mirror_y + 1.64}]
    foreach x [list $s0 $s4] {
        rect metal1 [expr {$x - 0.115}] [expr {$mirror_y + 1.15}] [expr {$x + 0.115}] [expr {$mirror_y + 1.5}]
        ota_via1 $x $mirror_y
    }
    ota_via1 [ota_stripe $mirror_x 10 4 1] [expr {$mirror_y + 0.8}]
    ota_via1 [ota_stripe $mirror_x 10 4 3] [expr {$mirror_y + 0.8}]
    ota_via1 [ota_stripe $mirror_x 10 4 2] [expr {$mirror_y - 0.8}]
    foreach {side x} {west 17.79 east 71.02} {
        ota_place mirror_dummy_$side sky130_fd_pr__nfet_01v8_lvt $x $mirror_y w 2.5 l 10 nf 1 guard 0
        rect metal1 [expr {$x - 5.26}] [expr {$mirror_y + 1.15}] [expr {$x + 5.26}] [expr {$mirror_y + 1.64}]
        ota_via1 [expr {$x - 5.145}] [expr {$mirror_y + 0.8}]
    }
    ota_bus [expr {$mirror_y + 0.8}] [expr {17.79 - 5.445}] [expr {$width - 0.1}]
    ota_via1 [expr {$width - 0.3}] [expr {$mirror_y + 0.8}]
    ota_track diode $mirror_y $s4
    ota_track stage1 [expr {$mirror_y - 0.8}] [ota_stripe $mirror_x 10 4 2]

    # Second stage, enable devices and the nulling bias, gates up and stripes down
    # name, device, x, w, l, then the nets of the left stripe, right stripe and gate
    set devices {
        MN6  nfet_01v8_lvt 14.0 4    2    vout     vss      stage1
        MNU  nfet_01v8     17.0 0.42 0.15 stage1   vss      en_n
        MIN  nfet_01v8     19.0 0.42 0.15 en_n     vss      en
        MNZ  nfet_01v8_lvt 22.0 1.3  2    zero     stage1   null_gate
        MNB2 nfet_01v8_lvt 26.0 1    2    null_gate null_ref null_gate
        MNB1 nfet_01v8_lvt 33.5 5    10   null_ref vss      null_ref
    }
    array set below {vout 1.4 zero 2.2 stage1 3.0 en_n 3.8}
    array set above {stage1 10.9 null_gate 11.7 en_n 12.5 en 13.3}
    array set reach {}

    # With botc 0 the kit puts the device origin 0.155 um (nfet) or 0.18 um
    # (pfet) above the diffusion center, so we offset the placement by that.
    foreach {name device x w l left right gate} $devices {
        set y [expr {$band_row + $w / 2.0}]
        ota_place $name sky130_fd_pr__$device $x [expr {$y + 0.155}] w $w l $l nf 1 guard 0 botc 0
        set half [expr {($l + 0.29) / 2.0}]
        set top [expr {$band_row + $w}]
        foreach net [list $left $right] side {-1 1} {
            set stripe [expr {$x + $side * $half}]
            if {$net eq "vss"} {
                ota_drop $stripe 0.3 [expr {$band_row + 0.1}]
            } elseif {[info exists below($net)]} {
                ota_tap $stripe $band_row $below($net)
                set reach(below,$net) $stripe
            }
        }
        if {$left eq $gate} {
            set stripe [expr {$x - $half}]
            rect metal1 [expr {$stripe - 0.115}] [expr {$top - 0.1}] [expr {$stripe + 0.3}] [expr {$top + 0.39}]
        }
        if {[info exists above($gate)]} {
            ota_tap $x [expr {$top + 0.275}] $above($gate)
            set reach(above,$gate) $x
        }
    }

    # MNB2 source to MNB1 drain
    set source [expr {26.0 + 1.145}]
    set drain [expr {33.5 - 5.145}]
    ota_drop $source 4.1 [expr {$band_row + 0.1}]
    ota_drop $drain 4.1 [expr {$band_row + 0.1}]
    rect metal1 [expr {$source - 0.13}] 4.1 [expr {$drain + 0.13}] 4.4

    foreach net {vout stage1 en_n} {
        ota_track $net $below($net) $reach(below,$net)
    }
    foreach net {stage1 null_gate en_n en} {
        ota_track $net $above($net) $reach(above,$net)
    }

    # Miller capacitor, top plate to zero on the west side, bottom plate to vout
    set cap_side 18.6
    set cap_x [expr {55.9 + $cap_side / 2}]
    set cap_y [expr {2.2 + $cap_side / 2}]
    ota_place XCC sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w $cap_side l $cap_side
    set zero_x 52.9
    rect metal4 [expr {$zero_x - 0.6}] [expr {$cap_y - 0.6}] [expr {$cap_x - $cap_side / 2 - 0.3}] [expr {$cap_y + 0.6}]
    rect metal3 [expr {$zero_x - 0.6}] [expr {$cap_y - 0.6}] [expr {$zero_x + 0.6}] [expr {$cap_y + 0.6}]
    rect via3 [expr {$zero_x - 0.16}] [expr {$cap_y - 0.16}] [expr {$zero_x + 0.16}] [expr {$cap_y + 0.16}]
    rect via2 [expr {$zero_x - 0.16}] [expr {$cap_y - 0.16}] [expr {$zero_x + 0.16}] [expr {$cap_y + 0.16}]
    rect metal2 [expr {$zero_x - 0.25}] 2.0 [expr {$zero_x + 0.25}] [expr {$cap_y + 0.4}]
    ota_bus $below(zero) [expr {$reach(below,zero) - 0.3}] [expr {$zero_x + 0.25}]
    rect metal3 [expr {$cap_x - 0.5}] 1.1 [expr {$cap_x + 0.5}] 2.2
    rect via2 [expr {$cap_x - 0.16}] 1.24 [expr {$cap_x + 0.16}] 1.56
    ota_bus $below(vout) $reach(below,vout) [expr {$cap_x + 0.4}]

    # Trunks, and the ports on the north edge
    foreach net {vdd ibias en vinp vinn vout} {
        set high($net) $pin_via
    }
    foreach net $nets {
        set x $trunk($net)
        rect metal1 [expr {$x - 0.18}] [expr {$low($net) - 0.25}] [expr {$x + 0.18}] [expr {$high($net) + 0.25}]
    }
    set pins {}
    foreach net {vdd ibias en vinp vinn vout} {
        set x $trunk($net)
        ota_via1 $x $pin_via
        rect metal2 [expr {$x - 0.3}] [expr {$pin_via - 0.2}] [expr {$x + 0.3}] $height
        lappend pins $net $x
    }
    set x [expr {$width - 2.0}]
    ota_via1 $x [expr {$height - 0.3}]
    rect metal2 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
    lappend pins vss $x

    set index 1
    foreach {net x} $pins {
        box [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
        label $net c metal2
        port make $index
        incr index
    }
    select clear
}

# Switch row of integrator 1 (cell integ1_sw)

namespace eval integ1_sw {
    # Cell outline and column pitch (um)
    variable pitch 4.5
    variable first 2.0
    variable width 67.7
    variable height 10.4

    # Heights of the tracks, tap rail, gate vias and device row
    variable track
    array set track {
        vcm 1.0  vin 1.6  p1 2.2  p2 2.8  p1b 3.4
        in_bot 4.0  t1_bot 4.6  v1 5.2  f21_bot 9.1
    }
    variable rail 6.0
    variable gate_level 6.8
    variable row 7.8

    variable length
    variable fingers
    variable gate_y
}

proc integ1_sw::column {i} {
    variable pitch
    variable first
    return [expr {$first + ($i - 1) * $pitch}]
}

proc integ1_sw::gap {i} {
    variable pitch
    return [expr {[column $i] + $pitch / 2.0}]
}

# The pads are 0.32 um tall to give both metals the 0.085 um end enclosure
# along the riser.
proc integ1_sw::via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The kit places a device by its bounding box, which is off centre once the
# top gate contact is left out. We find the channel and move it onto the
# column, then note where the gate contact ended up. A finger wider than the
# 0.84 um pfets grows north from their lower edge, so that its gate contact
# sits with theirs above the tap rail.
proc integ1_sw::device {name type w l i {nf 1}} {
    variable row
    variable length
    variable fingers
    variable gate_y

    set x [column $i]
    set y [expr {max($row, $row - 0.42 + $w / 2.0)}]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${type}_01v8_lvt $name \
        w $w l $l nf $nf guard 0 topc 0 botc 1

    select cell $name
    lassign [box values] left bottom
    select clear
    select area ${type}lvt
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    select cell $name
    move to [expr {$left + $dx}] [expr {$bottom + $dy}]
    select clear

    select area polycont
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set length($i) $l
    set fingers($i) $nf
    set gate_y($i) [expr {($y1 + $y2) / 2.0}]

    # the kit contacts each finger's gate on its own
    if {$nf > 1} {
        rect m1 [expr {$x1 - 0.07}] [expr {$gate_y($i) - 0.115}] [expr {$x2 + 0.07}] [expr {$gate_y($i) + 0.115}]
    }
}

# Source or drain pad edge
proc integ1_sw::pad_edge {i side} {
    variable length
    variable fingers
    return [expr {[column $i] + $side * ($fingers($i) * ($length($i) + 0.29) / 2.0 - 0.045)}]
}

# Strap to the next column
proc integ1_sw::strap {i} {
    variable row
    rect m1 [pad_edge $i 1] [expr {$row - 0.15}] [pad_edge [expr {$i + 1}] -1] [expr {$row + 0.15}]
    set x [gap $i]
    via $x $row
    return $x
}

# Lone pad out to a via (side -1 west, 1 east)
proc integ1_sw::jog {i side} {
    variable row
    set x [expr {[column $i] + $side * 0.9}]
    set inner [pad_edge $i $side]
    set outer [expr {$x + $side * 0.13}]
    rect m1 [expr {min($inner, $outer)}] [expr {$row - 0.15}] \
        [expr {max($inner, $outer)}] [expr {$row + 0.15}]
    via $x $row
    return $x
}

# Gate contact down to its via
proc integ1_sw::gate {i} {
    variable gate_level
    variable gate_y
    set x [column $i]
    rect m1 [expr {$x - 0.13}] $gate_level [expr {$x + 0.13}] $gate_y($i)
    via $x $gate_level
    return $x
}

# Met2 riser, landing on a via
proc integ1_sw::riser {x y1 y2 {land 1}} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    if {$land} {via $x $y2}
}

proc integ1_sw::bus {net x1 x2} {
    variable track
    set y $track($net)
    rect m1 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
}

proc integ1_sw::tap {diff contact x1 x2} {
    variable rail
    rect $diff $x1 [expr {$rail - 0.25}] $x2 [expr {$rail + 0.25}]
    rect li [expr {$x1 + 0.12}] [expr {$rail - 0.17}] [expr {$x2 - 0.12}] [expr {$rail + 0.17}]
    rect m1 [expr {$x1 + 0.12}] [expr {$rail - 0.17}] [expr {$x2 - 0.12}] [expr {$rail + 0.17}]
    rect $contact [expr {$x1 + 0.2}] [expr {$rail - 0.085}] [expr {$x2 - 0.2}] [expr {$rail + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$rail - 0.085}] [expr {$x2 - 0.2}] [expr {$rail + 0.085}]
}

# Edge pin on met2
proc integ1_sw::pin {name index x y edge} {
    variable height
    if {$edge eq "north"} {
        riser $x $y $height 0
        box [expr {$x - 0.25}] [expr {$height - 0.6}] [expr {$x + 0.25}] $height
    } else {
        riser $x $y 0 0
        box [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6
    }
    paint m2
    label $name c m2
    port make $index
}

proc integ1_sw::draw {} {
    variable width
    variable row
    variable gate_level
    variable rail
    variable track

    units microns
    cellname create integ1_sw
    load integ1_sw

    # Devices, west to east
    device xin_cm       nfet 0.5  0.5   1
    device xin_sig_n    nfet 0.42 0.5   2
    device xt1_cm       nfet 0.5  0.5   3
    device xt1_sig_n    nfet 0.42 0.5   4
    device xplate_cm    nfet 0.5  0.5   5
    device xplate_sum   nfet 0.5  0.5   6
    device xreset_n     nfet 0.42 0.5   7
    device xclamp_n     nfet 2.5  0.5   8
    device xf21_cm      nfet 0.5  0.5   9
    device xf21_sig_n   nfet 0.42 0.5  10
    device xf21_sig_p   pfet 0.84 0.35 11
    device xclamp_p     pfet 2.5  0.35 12 2
    device xt1_sig_p    pfet 0.84 0.35 13
    device xin_sig_p    pfet 0.84 0.35 14
    device xreset_p     pfet 0.84 0.35 15

    # Substrate tap and the pfet well
    # The tap starts 0.125 um in, so that its implant ends on the west edge
    # together with the vss pin.
    tap psd psc 0.125 [expr {[column 10] + 1.2}]
    set well_left [expr {[column 10] + 2.7}]
    rect nwell $well_left [expr {$rail - 0.65}] $width [expr {$row + 1.2}]
    tap nsd nsc [expr {$well_left + 0.7}] [expr {$width - 0.5}]

    # Plate and sum
    # Each is one strap between its own switches and a riser to the north
    # edge that crosses no other wire. The only clock lines next to them are
    # the gates of xplate_cm, xplate_sum and xreset. To keep it that way,
    # in_bot, t1_bot and v1 reach the pfets through the south channel, and
    # the reset pfet at the east end has a sum pin of its own that the top
    # level joins from the sum track.
    set x [strap 5]
    pin plate 1 $x $row north
    set x [strap 6]
    pin sum 2 $x $row north
    set x [jog 15 1]
    pin sum_reset 22 $x $row north

    # Bottom plates and v1
    set x [strap 1]
    pin in_bot 3 $x $row north
    riser $x $row $track(in_bot)
    set east [jog 14 -1]
    riser $east $row $track(in_bot)
    bus in_bot $x $east

    set x [strap 3]
    pin t1_bot 4 $x $row north
    riser $x $row $track(t1_bot)
    set east [jog 13 1]
    riser $east $row $track(t1_bot)
    bus t1_bot $x $east

    set x [strap 9]
    riser $x $row $track(f21_bot)
    pin f21_bot 5 $x $track(f21_bot) north
    set east [jog 11 1]
    riser $east $row $track(f21_bot)
    bus f21_bot $x $east

    set west [jog 4 1]
    riser $west $row $track(v1)
    set x [strap 7]
    pin v1 6 $x $row north
    riser $x $row $track(v1)
    riser [strap 12] $row $track(v1)
    set east [jog 15 -1]
    riser $east $row $track(v1)
    bus v1 $west $east

    # The clamp pfet has v1 on its outer stripes, joined over the top, and
    # vcm on the middle one, which leaves west on met2.
    set x [column 12]
    set west [expr {$x - 0.64}]
    set east [expr {$x + 0.64}]
    set top [expr {$row - 0.42 + 2.5}]
    rect m1 [expr {$west - 0.115}] [expr {$top - 0.1}] [expr {$west + 0.115}] [expr {$top + 0.39}]
    rect m1 [expr {$east - 0.115}] [expr {$top - 0.1}] [expr {$east + 0.115}] [expr {$top + 0.39}]
    rect m1 [expr {$west - 0.115}] [expr {$top + 0.16}] [expr {$east + 0.115}] [expr {$top + 0.39}]
    via $x $row
    set vcm_clamp [expr {$x - 0.9}]
    rect m2 [expr {$vcm_clamp - 0.1}] [expr {$row - 0.16}] $x [expr {$row + 0.16}]

    # Common mode and inputs
    set ends {}
    foreach {i side} {1 -1  3 -1  5 -1} {
        lappend ends [jog $i $side]
    }
    lappend ends [strap 8] $vcm_clamp
    foreach x $ends {
        riser $x $row $track(vcm)
    }
    set x [gap 5]
    via $x $track(vcm)
    pin vcm 7 $x $track(vcm) south
    bus vcm [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]

    set west [jog 2 1]
    set east [jog 14 1]
    riser $west $row $track(vin)
    riser $east $row $track(vin)
    set x [gap 4]
    via $x $track(vin)
    pin vin 8 $x $track(vin) south
    bus vin $west $east

    set x [strap 10]
    pin v2 9 $x $row south

    # Single gates
    foreach {net index i} {rst 10 7  rstb 11 15  hold 12 8  holdb 13 12  p1e 16 6  p2b 18 14  p2e 19 5} {
        set x [gate $i]
        pin $net $index $x $gate_level south
    }

    # Shared clocks
    foreach {net index columns pin_x} [list \
            p1 14 {1 4 10} [gap 9] \
            p1b 15 {11 13} [gap 11] \
            p2 17 {2 3 9} [gap 2]] {
        foreach i $columns {
            riser [gate $i] $gate_level $track($net)
        }
        via $pin_x $track($net)
        pin $net $index $pin_x $track($net) south
        bus $net [column [lindex $columns 0]] [column [lindex $columns end]]
    }

    # Supplies
    set x 0.25
    via $x $rail
    pin vss 21 $x $rail south
    set x [expr {$width - 0.9}]
    via $x $rail
    pin vdd 20 $x $rail south

    select clear
}

proc draw_sw {} {
    integ1_sw::draw
}

# Capacitor array of integrator 1 (integ1_caps)

# Geometry of one kit MIM device. Half sizes are rounded up to the 5 nm grid
# as the kit's draw proc does, so a 6.945 um unit comes out 6.95 um wide.
proc caps_half {size} {
    return [expr {ceil($size / 0.01 - 1e-6) * 0.005}]
}

# Place one device by the centre of its MIM layer. A flipped device has its
# bottom-plate contact column on the west side.
proc caps_place {name w l xc yc flip} {
    set hw [caps_half $w]
    set hl [caps_half $l]
    if {$flip} {
        set x0 [expr {$xc - $hw - 1.66}]
    } else {
        set x0 [expr {$xc - $hw - 0.2}]
    }
    set y0 [expr {$yc - $hl - 0.2}]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$flip} {
        select cell $name
        sideways
        select clear
    }

    # Cin's bottom plate is widened to 0.6 um round its MIMs. Cin's unit sits among Ci1's, so
    # part of its top-plate fringe landed on their plates (sum and v1) instead of its own, and
    # the extracted fringe was 5.0 % of Cin against 5.3 % of Ct1 and Ci1. At 0.6 um all three
    # come out at 5.3 %.
    if {[string match cin_* $name]} {
        rect m3 [expr {$xc - $hw - 0.6}] [expr {$yc - $hl - 0.6}] [expr {$xc + $hw + 0.6}] [expr {$yc + $hl + 0.6}]
    }
}

# Dummy unit with both plates tied on metal4 across to its own contact column
proc caps_dummy {name xc yc flip} {
    caps_place $name 6.945 6.945 $xc $yc $flip
    if {$flip} {
        rect m4 [expr {$xc - 4.875}] [expr {$yc - 1}] [expr {$xc - 3.0}] [expr {$yc + 1}]
    } else {
        rect m4 [expr {$xc + 3.0}] [expr {$yc - 1}] [expr {$xc + 4.875}] [expr {$yc + 1}]
    }
}

# Contact of 0.4 um inside a 0.6 um wire
proc caps_via {type xc yc} {
    rect $type [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
}

proc draw_caps {} {
    units microns
    cellname create integ1_caps
    load integ1_caps

    # Pitches of the MIM centres
    # Magic wants unrelated metal3 1.34 um off a MIM edge, which sets
    # the 3 um row gap. The column pitch leaves room for Cin's bottom-plate
    # wire between two facing contact columns west of the core dummy.
    set P 12.2
    set py 10.35
    for {set k 0} {$k <= 8} {incr k} {
        set x($k) [expr {($k - 4) * $P}]
    }
    set hu [caps_half 6.945]

    # Core and fractions
    # The core is 3 x 3 units with Cin in the middle and Ci1 around it. The
    # ninth place, south of Cin, holds a dummy and lets Cin's wires out.
    # Cin's centroid sits on the array centre and Ci1's seven units have
    # their centroid py/7 (1.48 um) north of it, on the centre column.
    caps_place cin_unit 6.945 6.945 $x(4) 0 0
    caps_dummy core_dummy $x(4) [expr {-$py}] 1
    set ci_places [list [list 3 -1] [list 3 0] [list 3 1] [list 4 1] \
                       [list 5 1] [list 5 0] [list 5 -1]]
    set index 1
    foreach place $ci_places {
        lassign $place column row
        caps_place ci1_unit$index 6.945 6.945 $x($column) [expr {$row * $py}] \
            [expr {$column == 5}]
        incr index
    }

    # Ct1 and C21 face each other across the core, Cin's and Ci1's
    # fractions take the outer columns
    caps_place cin_frac 5.195 10.405 $x(1) 0 1
    caps_place ct1 4.305 17.280 $x(2) 0 1
    caps_place c21 4.320 17.020 $x(6) 0 0
    caps_place ci1_frac 4.145 20.225 $x(7) 0 1

    # Dummy ring
    # The south row orientations keep every descent through the ring gaps
    # beside a contact column or 1.34 um off a MIM edge.
    set south_flip {1 0 0 0 1 1 1 0 0}
    for {set k 0} {$k <= 8} {incr k} {
        set flip [lindex $south_flip $k]
        caps_dummy ring_s$k $x($k) [expr {-2 * $py}] $flip
        caps_dummy ring_n$k $x($k) [expr {2 * $py}] $flip
    }
    foreach row {-1 0 1} {
        caps_dummy ring_w$row $x(0) [expr {$row * $py}] 1
        caps_dummy ring_e$row $x(8) [expr {$row * $py}] 0
    }

    # Ring ties
    set yn [expr {2 * $py}]
    set ys [expr {-2 * $py}]
    for {set k 0} {$k < 8} {incr k} {
        set j [expr {$k + 1}]
        rect m3 [expr {$x($k) + 3.6}] [expr {$yn - 1}] [expr {$x($j) - 3.6}] [expr {$yn + 1}]
    }
    foreach k {0 8} {
        for {set row -2} {$row < 2} {incr row} {
            rect m3 [expr {$x($k) - 1}] [expr {$row * $py + 3.6}] \
                [expr {$x($k) + 1}] [expr {($row + 1) * $py - 3.6}]
        }
    }

    # The south row is tied on metal4 where a bottom-plate wire passes
    # below, and on metal3 elsewhere. The gap under the plate trunk stays
    # open because the ring is closed through the north row.
    foreach k {0 1 3 6} {
        set j [expr {$k + 1}]
        rect m4 [expr {$x($k) + 3.0}] [expr {$ys - 1}] [expr {$x($j) - 3.0}] [expr {$ys + 1}]
    }
    foreach k {2 5 7} {
        set j [expr {$k + 1}]
        rect m3 [expr {$x($k) + 3.6}] [expr {$ys - 1}] [expr {$x($j) - 3.6}] [expr {$ys + 1}]
    }
    rect m3 [expr {$x(4) - 1}] [expr {-$py - 3.6}] [expr {$x(4) + 1}] [expr {$ys + 3.6}]

    # Ci1 bottom plates (v1)
    foreach k {3 5} {
        rect m3 [expr {$x($k) - 1}] [expr {-$py + 3.6}] [expr {$x($k) + 1}] -3.6
        rect m3 [expr {$x($k) - 1}] 3.6 [expr {$x($k) + 1}] [expr {$py - 3.6}]
    }
    set row1_top [expr {$py + $hu + 0.2}]
    rect m3 [expr {$x(3) - 3.675}] [expr {$row1_top - 0.125}] \
        [expr {$x(7) + 1}] [expr {$row1_top + 0.6}]
    rect m3 [expr {$x(7) - 1}] [expr {[caps_half 20.225] + 0.1}] [expr {$x(7) + 1}] $row1_top

    # Ci1 top plates (sum)
    # Trunks run outside the core on metal4 and meet a bar north of it,
    # so Cin's plate wire leaves the core without crossing them.
    set bar_sum [expr {$row1_top + 1.375}]
    foreach row {-1 0 1} {
        set yc [expr {$row * $py}]
        rect m4 [expr {$x(3) - 4.875}] [expr {$yc - 1}] [expr {$x(3) - 3.0}] [expr {$yc + 1}]
        rect m4 [expr {$x(5) + 3.0}] [expr {$yc - 1}] [expr {$x(5) + 4.875}] [expr {$yc + 1}]
    }
    rect m4 [expr {$x(3) - 4.875}] [expr {-$py - 1}] [expr {$x(3) - 4.275}] [expr {$bar_sum + 0.6}]
    rect m4 [expr {$x(5) + 4.275}] [expr {-$py - 1}] [expr {$x(5) + 4.875}] [expr {$bar_sum + 0.6}]
    rect m4 [expr {$x(3) - 4.875}] $bar_sum [expr {$x(7) + 7.1}] [expr {$bar_sum + 0.6}]
    rect m4 [expr {$x(4) - 0.5}] [expr {$py + 3.0}] [expr {$x(4) + 0.5}] [expr {$bar_sum + 0.6}]
    rect m4 [expr {$x(7) + 1.6}] -1 [expr {$x(7) + 7.1}] 1

    # Plate node
    # Cin's centre unit drops south into the row gap and east into the
    # trunk beside the core dummy. A bar under the core picks up Ct1, C21
    # and Cin's fraction.
    set bar_plate [expr {-$py - $hu - 0.2 - 1.8}]
    rect m4 [expr {$x(4) + 1.5}] -3.0 [expr {$x(4) + 2.1}] -5.475
    rect m4 [expr {$x(4) + 1.5}] -5.475 [expr {$x(4) + 5.6}] -4.875
    foreach k {1 2 6} {
        rect m4 [expr {$x($k) - 0.3}] -4.8 [expr {$x($k) + 0.3}] $bar_plate
    }
    rect m4 [expr {$x(1) - 0.3}] [expr {$bar_plate - 0.6}] [expr {$x(6) + 0.3}] $bar_plate

    # Pin row
    # Every net comes down to a metal2 pin on the south edge. Metal3 in this
    # row stays 1.34 um below the ring's MIM edges.
    set ring_bottom [expr {$ys - $hu - 0.2}]
    set y_link [expr {$ring_bottom - 2.4}]
    set y_via2 [expr {$ring_bottom - 3.6}]
    set y_via3 [expr {$ring_bottom - 2.2}]
    set y_edge [expr {$ring_bottom - 4.6}]
    set pins {}

    # Bottom plates
    # Cin's centre unit runs down west of the core dummy and meets Cin's
    # fraction on metal2 under the ring, because Ct1's wire is in the way
    # on metal3. The other bottom plates go straight down to their pins.
    rect m3 [expr {$x(4) - 6.4}] -4.275 [expr {$x(4) - 2.4}] -3.6
    rect m3 [expr {$x(4) - 6.4}] -4.275 [expr {$x(4) - 5.8}] [expr {$y_link - 0.3}]
    caps_via via2 [expr {$x(4) - 6.1}] $y_link
    rect m2 [expr {$x(1) - 5.9}] [expr {$y_link - 0.3}] [expr {$x(4) - 5.8}] [expr {$y_link + 0.3}]

    set descents [list \
        [list in_bot [expr {$x(1) - 5.6}] [expr {$x(1) - 4.0}] 10.405] \
        [list t1_bot [expr {$x(2) - 5.6}] [expr {$x(2) - 3.6}] 17.280] \
        [list f21_bot [expr {$x(6) + 5.2}] [expr {$x(6) + 3.6}] 17.020] \
        [list v1 [expr {$x(6) + 6.8}] [expr {$x(7) - 3.5}] 20.225]]
    foreach descent $descents {
        lassign $descent net xd xstrap length
        set y1 [expr {-[caps_half $length] - 0.2}]
        set y2 [expr {$y1 + 0.8}]
        rect m3 [expr {$xd - 0.3}] $y1 $xstrap $y2
        rect m3 [expr {$xd - 0.3}] $y2 [expr {$xd + 0.3}] [expr {$y_via2 - 0.3}]
        caps_via via2 $xd $y_via2
        lappend pins [list $net $xd]
    }
    caps_via via2 [expr {$x(1) - 5.6}] $y_link
    rect m3 [expr {$x(8) - 0.3}] $ring_bottom [expr {$x(8) + 0.3}] [expr {$y_via2 - 0.3}]
    caps_via via2 $x(8) $y_via2
    lappend pins [list vss $x(8)]

    # Top plates by via stacks
    rect m4 [expr {$x(4) + 5.0}] -4.875 [expr {$x(4) + 5.6}] [expr {$y_via3 - 0.3}]
    rect m4 [expr {$x(7) + 6.5}] $bar_sum [expr {$x(7) + 7.1}] [expr {$y_via3 - 0.3}]
    foreach {net xd} [list plate [expr {$x(4) + 5.3}] sum [expr {$x(7) + 6.8}]] {
        caps_via via3 $xd $y_via3
        rect m3 [expr {$xd - 0.3}] [expr {$y_via3 + 0.3}] [expr {$xd + 0.3}] [expr {$y_via2 - 0.3}]
        caps_via via2 $xd $y_via2
        lappend pins [list $net $xd]
    }

    # Pins, numbered in the schematic's order
    set order {plate sum in_bot t1_bot f21_bot v1 vss}
    foreach pin $pins {
        lassign $pin net xd
        box values [expr {$xd - 0.3}]um ${y_edge}um [expr {$xd + 0.3}]um [expr {$y_via2 + 0.3}]um
        paint m2
        label $net s m2
        port make [expr {[lsearch $order $net] + 1}]
    }
    box values 0 0 0 0
}

# top level: OTA south, switch row in the middle, capacitor array north

# Via2 and via3 with 0.5 um square pads on both metals. Magic's contact area holds the cut and
# its enclosure, so it is drawn 0.28 um (via2) or 0.32 um (via3) square.
proc top_via {cut x y} {
    set lower [dict get {via2 m2 via3 m3} $cut]
    set upper [dict get {via2 m3 via3 m4} $cut]
    set half [dict get {via2 0.14 via3 0.16} $cut]
    rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Bounding box of a subcell, in its own coordinates
proc top_bounds {cell} {
    load $cell
    select top cell
    set bounds [box values]
    select clear
    load integ1
    return $bounds
}

# Centre x of a subcell's pin, in the subcell's own coordinates
proc top_pin_x {cell name} {
    load $cell
    # findlabel only moves a box that it starts from, so start from an empty one
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == $x2} {
        error "no pin $name in $cell"
    }
    load integ1
    return [expr {($x1 + $x2) / 2.0}]
}

# Port on the met3 under the box, numbered in the schematic's order
proc top_port {net side} {
    set order {vin v1 v2 sum inn vcm p1 p1b p1e p2 p2b p2e rst rstb ibias en hold holdb vdd vss}
    label $net $side m3
    port make [expr {[lsearch -exact $order $net] + 1}]
}

proc top_place {cell instance x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
    select clear
}

# Met2 from a pin's edge to a met3 track, then the track along x
proc top_drop {x y_pin y_track x_to width} {
    rect m2 [expr {$x - 0.25}] $y_pin [expr {$x + 0.25}] $y_track
    top_via via2 $x $y_track
    rect m3 $x [expr {$y_track - $width / 2.0}] $x_to [expr {$y_track + $width / 2.0}]
}

# Met4 hop in a met3 track at height y, from x1 to x2
proc top_hop {y x1 x2} {
    top_via via3 $x1 $y
    top_via via3 $x2 $y
    rect m4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc draw_integ1 {} {
    cellname create integ1
    load integ1
    units microns

    # Lower channel: each net on its own met3 track, from its pins west to the slice's edge, where
    # its port is labelled. OTA pins rise to the tracks and switch pins drop to them.
    set ota_height [lindex [top_bounds integ1_ota] 3]
    set pitch 0.8
    set lower_tracks {vss vdd ibias inn en vcm v1 p2 vin p2e p1e rst rstb hold holdb p1 v2 p1b p2b}
    set y [expr {$ota_height + 1.2}]
    foreach net $lower_tracks {
        set track($net) $y
        set y [expr {$y + $pitch}]
    }
    set sw_x 9.5
    set sw_y [expr {$y + 0.8}]

    top_place integ1_ota ota 0 0
    top_place integ1_sw switches $sw_x $sw_y

    foreach net {vdd ibias en vinp vinn vout vss} {
        set ota_pin($net) [top_pin_x integ1_ota $net]
    }
    foreach net {vss p2 vin p2e vcm p1e rst rstb hold holdb p1 v2 p1b p2b vdd} {
        set sw_pin($net) [expr {$sw_x + [top_pin_x integ1_sw $net]}]
    }
    foreach net {in_bot t1_bot plate sum sum_reset v1 f21_bot} {
        set sw_up($net) [expr {$sw_x + [top_pin_x integ1_sw $net]}]
    }
    set riser [expr {$sw_up(v1) + 1.0}]

    # OTA pins up; vinp is VCM, vinn the port inn, vout the output v1
    foreach {pin net} {vdd vdd ibias ibias en en vinp vcm vinn inn vss vss} {
        top_drop $ota_pin($pin) $ota_height $track($net) 0 0.4
    }
    top_drop $ota_pin(vout) $ota_height $track(v1) $riser 0.4
    rect m3 0 [expr {$track(v1) - 0.2}] $riser [expr {$track(v1) + 0.2}]

    # switch pins down
    # rst, rstb and p2b each drive one small gate from 38 to 75 um of met3, which gave met3
    # antenna ratios of 316 to 433 against the kit's 400. Each track hops onto met4 just west
    # of its pin, so that the gate sees only a short met3 stub while met3 is etched.
    set hopped {rst rstb p2b}
    foreach net [array names sw_pin] {
        set x $sw_pin($net)
        if {$net in $hopped} {
            set east [expr {$x - 0.8}]
            set west [expr {$east - 3.0}]
            top_drop $x $sw_y $track($net) $east 0.4
            top_hop $track($net) $east $west
            rect m3 0 [expr {$track($net) - 0.2}] $west [expr {$track($net) + 0.2}]
        } else {
            top_drop $x $sw_y $track($net) 0 0.4
        }
    }

    top_via via3 $riser $track(v1)

    # Upper channel. The bottom-plate tracks run next to the switch row and the plate and sum
    # tracks 2 um above them, so that no bottom plate runs alongside the virtual-ground nets.
    set sw_top [expr {$sw_y + [lindex [top_bounds integ1_sw] 3]}]
    set y [expr {$sw_top + 1.0}]
    foreach net {t1_bot f21_bot v1} {
        set up($net) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 2.0}]
    foreach net {plate sum} {
        set up($net) $y
        set y [expr {$y + $pitch}]
    }
    set caps_bottom [expr {$y + 0.8}]

    # getcell places a cell by its lower left corner, and the array's origin is the centre of
    # Cin's unit
    top_place integ1_caps capacitors 0 $caps_bottom
    set caps_x [expr {-[lindex [top_bounds integ1_caps] 0]}]
    foreach net {in_bot t1_bot plate f21_bot v1 sum vss} {
        set caps_pin($net) [expr {$caps_x + [top_pin_x integ1_caps $net]}]
    }

    # in_bot's two pins nearly line up, so one met2 strip joins them
    rect m2 [expr {min($caps_pin(in_bot), $sw_up(in_bot)) - 0.25}] $sw_top \
        [expr {max($caps_pin(in_bot), $sw_up(in_bot)) + 0.25}] $caps_bottom

    foreach net {t1_bot f21_bot v1 plate sum} {
        top_drop $caps_pin($net) $caps_bottom $up($net) $sw_up($net) 0.4
        top_drop $sw_up($net) $sw_top $up($net) $caps_pin($net) 0.4
    }

    # The reset pfet's sum pin rises straight onto the sum track, which passes
    # over it, and crosses the f21_bot and v1 tracks on the way.
    set x $sw_up(sum_reset)
    rect m2 [expr {$x - 0.25}] $sw_top [expr {$x + 0.25}] $up(sum)
    top_via via2 $x $up(sum)

    # v1 rises on met4 over the switch row
    rect m4 [expr {$riser - 0.25}] $track(v1) [expr {$riser + 0.25}] $up(v1)
    top_via via3 $riser $up(v1)

    # the dummies' vss drops east of the switch row to the lower vss track
    top_drop $caps_pin(vss) $caps_bottom $track(vss) 0 0.4

    # sum is labelled on its own track, away from the other ports
    box [expr {$sw_up(sum) - 0.2}]um [expr {$up(sum) - 0.2}]um [expr {$sw_up(sum) + 0.2}]um [expr {$up(sum) + 0.2}]um
    top_port sum n

    # port labels on the tracks' west ends
    foreach net $lower_tracks {
        box 0um [expr {$track($net) - 0.2}]um 0.4um [expr {$track($net) + 0.2}]um
        top_port $net w
    }
}

drc off
units microns
draw_ota
draw_sw
draw_caps
draw_integ1
gds write integ1.gds
quit -noprompt
