# Karif channel (mixer, notch, baseband stage), drawn from the kit's device generators

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
# A .mag left by an earlier run would be loaded in place of a new cell
file delete -force {*}[glob -nocomplain *.mag]

drc off
load channel -silent
snap internal
box 0 0 0 0

# row heights, relative to the row's own centre line at row_y
set row_y 0.0
set lower_row -13.0
set ring_y0 [expr {$lower_row - 8.4}]
set stripe_y -0.095
set drain_bus 5.8
set source_bus -5.8
set ntap_y0 -4.6
set ntap_y1 -3.6
set trunk_y0 7.4
set trunk_pitch 0.8
set cap_y0 40.0
set cap_top 0

# One horizontal Metal3 trunk for each net in the channel above the row, from the lowest
# to the highest. Every terminal reaches its trunk by a Metal4 drop.
set trunk_nets {
    VSS IB PB VBIAS REPS GP GN RFIN TAILP TAILN DP DN LOP LON MOP MON VDD
    EN_RX EN_RX_B EN_TEST EN_TEST_B SETTLE SETTLE_B TBP TBN LPP LPN
    NG VCM BGP BGN SP SN BBP BBN
}
set index 0
foreach net $trunk_nets {
    set trunk_y($net) [expr {$trunk_y0 + $index * $trunk_pitch}]
    set trunk_x0($net) 1e9
    set trunk_x1($net) -1e9
    incr index
}
set drops {}

# LOP and LON change tracks once at twist_x, so each line lies beside DN for
# half its length and beside MOP for the other half
set twist_x 1e9

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via_stack {x y from to {half 0.2}} {
    set layers {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $layers [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Metal4 from (x, y) on a Metal3 pad to the trunk of net
proc drop {net x y} {
    global trunk_x0 trunk_x1 drops
    set yt [track $net $x]
    via_stack $x $y 3 4
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
    via_stack $x $yt 3 4
    set trunk_x0($net) [expr {min($trunk_x0($net), $x)}]
    set trunk_x1($net) [expr {max($trunk_x1($net), $x)}]
    lappend drops [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $net]
}

proc track {net x} {
    global trunk_y twist_x
    if {$x > $twist_x && $net in {LOP LON}} {
        set net [expr {$net eq "LOP" ? "LON" : "LOP"}]
    }
    return $trunk_y($net)
}

# Place a generated cell so that its own origin lands at (x, y)
proc place {name x y generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set def [instance list celldef]
    load $def
    select top cell
    set inner [box values]
    load channel
    select cell $name
    move to [expr {$x + [lindex $inner 0]}]um [expr {$y + [lindex $inner 1]}]um
    select clear
}

# MOS transistor whose leftmost stripe (a drain) sits at x. Drains go up to a Metal3 bus,
# sources down to another, and the gates are joined by a Metal1 bar on their top contacts.
# Returns the x just right of the device.
proc mos {name type w l nf x drain gate source {well ""}} {
    global row_y
    set stripe_y [expr {$row_y + $::stripe_y}]
    set drain_bus [expr {$row_y + $::drain_bus}]
    set source_bus [expr {$row_y + $::source_bus}]
    set ntap_y0 [expr {$row_y + $::ntap_y0}]
    set ntap_y1 [expr {$row_y + $::ntap_y1}]
    set pitch [expr {$l + 0.38}]
    if {$type eq "pmos"} {
        set x [expr {$x + 1.5}]
    }
    set x0 [expr {$x + $nf * $pitch / 2.0}]
    place $name $x0 $row_y sg13_lv_$type w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0 \
        viasrc 100 viadrn 100
    set top [expr {$row_y + $w / 2.0 - 0.095}]
    set right [expr {$x + $nf * $pitch}]

    # gate bar and its via stack left of the device
    rect metal1 [expr {$x - 0.9}] [expr {$top + 0.14}] [expr {$right - 0.2}] [expr {$top + 0.54}]
    via_stack [expr {$x - 0.7}] [expr {$top + 0.34}] 1 3
    drop $gate [expr {$x - 0.7}] [expr {$top + 0.34}]

    # drains on even stripes, sources on odd ones
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$xs - 0.1}] $stripe_y [expr {$xs + 0.1}] [expr {$drain_bus + 0.2}]
            rect via2 [expr {$xs - 0.18}] [expr {$drain_bus - 0.18}] [expr {$xs + 0.18}] [expr {$drain_bus + 0.18}]
        } else {
            rect metal2 [expr {$xs - 0.1}] [expr {$source_bus - 0.2}] [expr {$xs + 0.1}] $stripe_y
            rect via2 [expr {$xs - 0.18}] [expr {$source_bus - 0.18}] [expr {$xs + 0.18}] [expr {$source_bus + 0.18}]
        }
    }
    set last_drain [expr {$x + 2 * ($nf / 2) * $pitch}]
    rect metal3 [expr {$x - 0.2}] [expr {$drain_bus - 0.2}] [expr {$last_drain + 0.2}] [expr {$drain_bus + 0.2}]
    rect metal3 [expr {$x + $pitch - 0.2}] [expr {$source_bus - 0.2}] [expr {$right + 1.0}] [expr {$source_bus + 0.2}]
    drop $drain $x $drain_bus
    drop $source [expr {$right + 0.8}] $source_bus

    # PMOS: well widened over an n-tap strip below the device, tied to the well net
    if {$type eq "pmos"} {
        rect nwell [expr {$x - 2.2}] [expr {$ntap_y0 - 0.5}] [expr {$right + 1.4}] [expr {$top + 1.0}]
        rect nsd [expr {$x - 1.9}] $ntap_y0 [expr {$right + 0.6}] $ntap_y1
        rect nsc [expr {$x - 1.7}] [expr {$ntap_y0 + 0.2}] [expr {$right + 0.4}] [expr {$ntap_y1 - 0.2}]
        via_stack [expr {$x - 1.5}] [expr {($ntap_y0 + $ntap_y1) / 2.0}] 1 3
        drop $well [expr {$x - 1.5}] [expr {($ntap_y0 + $ntap_y1) / 2.0}]
        return [expr {$right + 4.5}]
    }
    return [expr {$right + 2.5}]
}

# rppd standing up, its left edge at x: R1 on top, R2 below
proc resistor {name w l x top bottom} {
    global row_y
    set xc [expr {$x + $w / 2.0 + 0.2}]
    place $name $xc $row_y rppd w $w l $l guard 0 bar 0
    set y1 [expr {$row_y + $l / 2.0 + 0.28}]
    set y2 [expr {$row_y - $l / 2.0 - 0.28}]
    via_stack $xc $y1 2 3 0.15
    # Metal2 pads large enough for the minimum area on narrow heads
    rect metal2 [expr {$xc - 0.2}] [expr {$y1 - 0.2}] [expr {$xc + 0.2}] [expr {$y1 + 0.2}]
    rect metal2 [expr {$xc - 0.2}] [expr {$y2 - 0.2}] [expr {$xc + 0.2}] [expr {$y2 + 0.2}]
    drop $top $xc $y1
    set xr [expr {$x + $w + 1.4}]
    rect via2 [expr {$xc - 0.15}] [expr {$y2 - 0.15}] [expr {$xc + 0.15}] [expr {$y2 + 0.15}]
    rect metal3 [expr {$xc - 0.2}] [expr {$y2 - 0.2}] [expr {$xr + 0.2}] [expr {$y2 + 0.2}]
    drop $bottom $xr $y2
    return [expr {$xr + 2.5}]
}

# True when a Metal4 drop at x from y0 to y1 passes clear of every drop already drawn
proc clear {x y0 y1} {
    foreach found $::drops {
        lassign $found xo low high other
        if {abs($xo - $x) < 0.9 && $low < $y1 + 0.7 && $y0 < $high + 0.7} {
            return 0
        }
    }
    return 1
}

# Nearest x to a wanted one where a Metal4 drop of net from y down to its trunk is clear
proc free_x {x net y} {
    set low $::trunk_y($net)
    for {set step 0} {$step < 400} {incr step} {
        set candidate [expr {$x + (($step % 2) ? 1 : -1) * ($step / 2) * 0.1}]
        if {[clear $candidate $low $y]} {return $candidate}
    }
    error "no free drop for $net near $x"
}

# First x from a wanted one at which every drop of a device (offsets from x) is clear,
# taking each drop up to the top trunk
proc clear_spot {x offsets y} {
    set top $::trunk_y(BBN)
    for {set step 0} {$step < 400} {incr step} {
        set candidate [expr {$x + $step * 0.1}]
        set ok 1
        foreach offset $offsets {
            if {![clear [expr {$candidate + $offset}] $y $top]} {
                set ok 0
                break
            }
        }
        if {$ok} {return $candidate}
    }
    error "no clear spot near $x"
}

# cap_cmim with its left edge at x. Both plates leave downwards: the bottom plate (Metal5)
# through a tab and Via4, the top plate (TopMetal1) through TopVia1 onto a Metal5 island.
proc mim {name w x top bottom} {
    global cap_y0 cap_top
    set half [expr {$w / 2.0 + 0.6}]
    set xc [expr {$x + $half}]
    set yc [expr {$cap_y0 + $half}]
    place $name $xc $yc cap_cmim w $w l $w wmax 120 lmax 120
    set cap_top [expr {max($cap_top, $cap_y0 + 2 * $half)}]
    set xb [free_x [expr {$xc - $w / 4.0}] $bottom [expr {$cap_y0 - 0.9}]]
    rect metal5 [expr {$xb - 0.5}] [expr {$cap_y0 - 1.2}] [expr {$xb + 0.5}] [expr {$cap_y0 + 0.1}]
    via_stack $xb [expr {$cap_y0 - 0.9}] 4 5
    drop $bottom $xb [expr {$cap_y0 - 0.9}]
    set xt [free_x [expr {$xc + $w / 4.0}] $top [expr {$cap_y0 - 3.6}]]
    rect metal6 [expr {$xt - 1.5}] [expr {$cap_y0 - 5.2}] [expr {$xt + 1.5}] [expr {$cap_y0 + 2.0}]
    rect metal5 [expr {$xt - 1.5}] [expr {$cap_y0 - 5.2}] [expr {$xt + 1.5}] [expr {$cap_y0 - 2.2}]
    rect via5 [expr {$xt - 0.8}] [expr {$cap_y0 - 4.4}] [expr {$xt + 0.8}] [expr {$cap_y0 - 2.8}]
    via_stack $xt [expr {$cap_y0 - 3.6}] 4 5
    drop $top $xt [expr {$cap_y0 - 3.6}]
    return [expr {$x + 2 * $half + 3.0}]
}

# Long triode PMOS units (0.4/21.3) stacked in one VCM well: drains left, sources right.
# role is replica, triode NET, or dummy.
proc triode_column {prefix x roles} {
    global stripe_y
    set pitch 1.9
    set xc [expr {$x + 12.8}]
    set count [llength $roles]
    set y0 [expr {-($count - 1) * $pitch / 2.0}]
    set xd [expr {$xc - 10.84}]
    set xs [expr {$xc + 10.84}]
    set first_gate ""
    set last_gate ""
    for {set i 0} {$i < $count} {incr i} {
        set role [lindex $roles $i]
        set yo [expr {$y0 + $i * $pitch}]
        place ${prefix}$i $xc [expr {$yo - $stripe_y}] sg13_lv_pmos w 0.4 l 21.3 nf 1 guard 0 topc 1 botc 0 viagate 0
        set ys $yo
        set yg [expr {$yo + 0.42}]
        # the generator's end contacts are below the minimum metal area
        rect metal1 [expr {$xd - 0.5}] [expr {$ys - 0.13}] [expr {$xd + 0.15}] [expr {$ys + 0.13}]
        rect metal2 [expr {$xd - 0.5}] [expr {$ys - 0.17}] [expr {$xd + 0.1}] [expr {$ys + 0.17}]
        rect metal1 [expr {$xs - 0.15}] [expr {$ys - 0.13}] [expr {$xs + 0.5}] [expr {$ys + 0.13}]

        # every source to the VCM strap on the right
        rect metal2 [expr {$xs - 0.15}] [expr {$ys - 0.2}] [expr {$xs + 0.15}] [expr {$ys + 0.2}]
        if {[lindex $role 0] eq "dummy"} {
            # gate and drain off at VCM
            rect metal1 [expr {$xc + 7.75}] [expr {$yg - 0.2}] [expr {$xc + 8.25}] [expr {$yg + 0.2}]
            via_stack [expr {$xc + 8.0}] $yg 1 2
            rect metal2 [expr {$xc + 7.8}] [expr {$yg - 0.15}] [expr {$xs + 0.15}] [expr {$yg + 0.15}]
            rect metal2 [expr {$xd - 2.6}] [expr {$ys - 0.15}] [expr {$xd + 0.15}] [expr {$ys + 0.15}]
            via_stack [expr {$xd - 2.4}] $ys 2 3 0.15
            drop VCM [expr {$xd - 2.4}] $ys
            continue
        }
        rect metal1 [expr {$xc - 0.25}] [expr {$yg - 0.2}] [expr {$xc + 0.25}] [expr {$yg + 0.2}]
        via_stack $xc $yg 1 2
        if {$first_gate eq ""} {set first_gate $yg}
        set last_gate $yg
        if {[lindex $role 0] eq "replica"} {
            via_stack $xd $ys 2 3 0.15
        } else {
            rect metal2 [expr {$xd - 1.6}] [expr {$ys - 0.15}] [expr {$xd + 0.15}] [expr {$ys + 0.15}]
            via_stack [expr {$xd - 1.4}] $ys 2 3 0.15
            drop [lindex $role 1] [expr {$xd - 1.4}] $ys
        }
    }
    set ytop [expr {$y0 + ($count - 1) * $pitch}]

    # gate strap (NG), drain strap of the replicas (NG), source strap (VCM)
    rect metal2 [expr {$xc - 0.15}] [expr {$first_gate - 0.15}] [expr {$xc + 0.15}] [expr {$last_gate + 0.15}]
    rect metal2 [expr {$xc - 0.15}] $last_gate [expr {$xc + 0.15}] [expr {$ytop + 1.6}]
    via_stack $xc [expr {$ytop + 1.6}] 2 3
    drop NG $xc [expr {$ytop + 1.6}]
    rect metal3 [expr {$xd - 0.2}] [expr {$y0 + $pitch - 0.2}] [expr {$xd + 0.2}] [expr {$ytop + 1.6}]
    drop NG $xd [expr {$ytop + 1.6}]
    rect metal2 [expr {$xs - 0.15}] [expr {$y0 - 0.2}] [expr {$xs + 0.15}] [expr {$ytop + 1.6}]
    via_stack $xs [expr {$ytop + 1.6}] 2 3
    drop VCM $xs [expr {$ytop + 1.6}]

    # the well and its tap along the bottom
    set yw [expr {$y0 - 0.9}]
    rect nwell [expr {$xd - 3.0}] [expr {$yw - 1.4}] [expr {$xs + 1.2}] [expr {$ytop + 0.9}]
    rect nsd [expr {$xd - 0.4}] [expr {$yw - 1.1}] [expr {$xs + 0.4}] [expr {$yw - 0.1}]
    rect nsc [expr {$xd - 0.2}] [expr {$yw - 0.9}] [expr {$xs + 0.2}] [expr {$yw - 0.3}]
    rect metal2 [expr {$xs - 0.15}] [expr {$yw - 0.8}] [expr {$xs + 0.15}] [expr {$y0}]
    via_stack $xs [expr {$yw - 0.6}] 1 2 0.15
    return [expr {$xs + 4.0}]
}

# mixer bias and replica
set x 4.0
set x [mos MREF nmos 4 0.5 2 $x IB IB VSS]
set x [mos MNB nmos 4 0.5 2 $x PB IB VSS]
set x [mos MPB pmos 4 0.5 2 $x PB PB VDD VDD]
set x [mos MPR pmos 4 0.5 6 $x VBIAS PB VDD VDD]
set x [mos MREP nmos 8 0.13 3 $x VBIAS VBIAS REPS]
set x [resistor RREP 1 12.2 $x REPS VSS]
set x [resistor RBP 2 4.5 $x VBIAS GP]
set x [resistor RBN 2 4.5 $x VBIAS GN]

# Gm pair in common centroid, A B B A in 20-finger groups with a dummy at each end
set x [mos DGM1 nmos 8 0.13 2 $x VSS VSS VSS]
set x_pair $x
foreach {name drain gate source} {
    MGP1 DP GP TAILP  MGN1 DN GN TAILN  MGN2 DN GN TAILN  MGP2 DP GP TAILP
} {
    set x [mos $name nmos 8 0.13 20 $x $drain $gate $source]
}
set pair_centre [expr {($x_pair + $x - 2.5) / 2.0}]
set x [mos DGM2 nmos 8 0.13 2 $x VSS VSS VSS]

# quad in 8-finger groups, mirrored about its centre, where LOP and LON swap tracks
array set quad {
    MQ1 {MON LOP DP}
    MQ2 {MOP LON DP}
    MQ3 {MOP LOP DN}
    MQ4 {MON LON DN}
}
foreach name {MQ1 MQ2 MQ3 MQ4 MQ4 MQ3 MQ2 MQ1} side {A A A A B B B B} {
    if {$side eq "B" && $twist_x > 1e8} {
        set twist_x [free_x [expr {$x - 1.6}] LOP $trunk_y(LON)]
        lappend drops [list $twist_x $trunk_y(LOP) $trunk_y(LON) LOP]
    }
    set x [mos $name$side nmos 2.5 0.13 8 $x {*}$quad($name)]
}

# loads in alternating segments, each half the width of its resistor
foreach name {RLP1 RLN1 RLP2 RLN2} net {MOP MON MOP MON} {
    set x [resistor $name 2 7.12 $x VDD $net]
}
set x_notch $x

# notch: enable inverters, series and test gates, settle switches
set x [expr {$x + 1.5}]
set x [mos MIRXP pmos 1 0.13 1 $x EN_RX_B EN_RX VDD VDD]
set x [mos MIRXN nmos 0.5 0.13 1 $x EN_RX_B EN_RX VSS]
set x [mos MITSP pmos 1 0.13 1 $x EN_TEST_B EN_TEST VDD VDD]
set x [mos MITSN nmos 0.5 0.13 1 $x EN_TEST_B EN_TEST VSS]
set x [mos MISTP pmos 1 0.13 1 $x SETTLE_B SETTLE VDD VDD]
set x [mos MISTN nmos 0.5 0.13 1 $x SETTLE_B SETTLE VSS]
set x [mos MRXNP nmos 4 0.13 4 $x MOP EN_RX LPP]
set x [mos MRXPP pmos 4 0.13 24 $x LPP EN_RX_B MOP VDD]
set x [mos MTSNP nmos 4 0.13 4 $x TBP EN_TEST LPP]
set x [mos MTSPP pmos 4 0.13 8 $x LPP EN_TEST_B TBP VDD]
set x [mos MRXNN nmos 4 0.13 4 $x MON EN_RX LPN]
set x [mos MRXPN pmos 4 0.13 24 $x LPN EN_RX_B MON VDD]
set x [mos MTSNN nmos 4 0.13 4 $x TBN EN_TEST LPN]
set x [mos MTSPN pmos 4 0.13 8 $x LPN EN_TEST_B TBN VDD]
set x [mos MSTP pmos 4 0.13 1 $x BGP SETTLE_B VCM VCM]
set x [mos MSTN pmos 4 0.13 1 $x BGN SETTLE_B VCM VCM]

# triode devices among their replica units, a dummy at each end
set x [triode_column MTC $x {dummy replica replica {triode BGP} replica dummy}]
set x [triode_column MTD $x {dummy replica {triode BGN} replica replica dummy}]
set x_baseband $x

# baseband stage: tails outside, pair interdigitated about RDEG with a dummy at each end
set x [mos MTP nmos 9 1 24 $x SP IB VSS]
set x [mos DBB1 nmos 5 0.4 2 $x VSS VSS VSS]
foreach {name drain gate source} {
    MINP1 BBN BGP SP  MINN1 BBP BGN SN  MINP2 BBN BGP SP  MINN2 BBP BGN SN
} {
    set x [mos $name nmos 5 0.4 8 $x $drain $gate $source]
}
set x [resistor RDEG 1.11 0.5 $x SP SN]
foreach {name drain gate source} {
    MINN3 BBP BGN SN  MINP3 BBN BGP SP  MINN4 BBP BGN SN  MINP4 BBN BGP SP
} {
    set x [mos $name nmos 5 0.4 8 $x $drain $gate $source]
}
set x [mos DBB2 nmos 5 0.4 2 $x VSS VSS VSS]
set x [mos MTN nmos 9 1 24 $x SN IB VSS]
foreach name {RLBP1 RLBN1 RLBP2 RLBN2} net {BBP BBN BBP BBN} {
    set x [resistor $name 0.5 1.6 $x VDD $net]
}
set row_end $x

# split tail beneath the Gm pair, RSD between its halves. Each device moves right until
# its drops clear those of the row above, which they pass on their way up.
set row_y $lower_row
set tail_width [expr {64 * 0.88}]
set x [expr {$pair_centre - $tail_width - 6.4}]
set x [clear_spot $x [list -0.7 0 [expr {$tail_width + 0.8}]] [expr {$row_y - 5.8}]]
set x [mos MTAILP nmos 5 0.5 64 $x TAILP IB VSS]
set x [clear_spot $x {4.2 9.4} [expr {$row_y - 1.0}]]
set x [resistor RSD 8 0.8 $x TAILP TAILN]
set x [clear_spot $x [list -0.7 0 [expr {$tail_width + 0.8}]] [expr {$row_y - 5.8}]]
set x [mos MTAILN nmos 5 0.5 64 $x TAILN IB VSS]

# capacitors above the trunks, mixer side first
set x 4.0
set x [mim CVB 36.5 $x VBIAS VSS]
set x [mim CBYP 45 $x GN VSS]
set x [mim C2 44.7 $x GP RFIN]
set x [mim CL1 61.4 $x MOP MON]
set x [mim CL2 61.4 $x MOP MON]
set x [expr {max($x, $x_notch)}]
foreach {unit net low} {
    CCP1 BGP LPP  CCN1 BGN LPN  CCN2 BGN LPN  CCP2 BGP LPP
    CCN3 BGN LPN  CCP3 BGP LPP  CCP4 BGP LPP  CCN4 BGN LPN
} {
    set x [mim $unit 50 $x $net $low]
}
set cell_x1 [expr {max($x, $row_end) + 2.0}]

# trunks, each as long as its drops
foreach net $trunk_nets {
    if {$trunk_x0($net) > $trunk_x1($net)} {
        puts stderr "net $net has no drop"
        continue
    }
    if {$net in {LOP LON}} continue
    set y $trunk_y($net)
    rect metal3 [expr {$trunk_x0($net) - 0.2}] [expr {$y - 0.2}] [expr {$trunk_x1($net) + 0.2}] [expr {$y + 0.2}]
}

# LO pair over the same span, LOP jumping tracks on Metal4 and LON passing under it on Metal2
set lo_x0 [expr {min($trunk_x0(LOP), $trunk_x0(LON)) - 0.2}]
set lo_x1 [expr {max($trunk_x1(LOP), $trunk_x1(LON)) + 0.2}]
set trunk_x0(LOP) [set trunk_x0(LON) [expr {$lo_x0 + 0.2}]]
set low $trunk_y(LOP)
set high $trunk_y(LON)
rect metal3 $lo_x0 [expr {$low - 0.2}] [expr {$twist_x + 0.2}] [expr {$low + 0.2}]
via_stack $twist_x $low 3 4
rect metal4 [expr {$twist_x - 0.2}] [expr {$low - 0.2}] [expr {$twist_x + 0.2}] [expr {$high + 0.2}]
via_stack $twist_x $high 3 4
rect metal3 [expr {$twist_x - 0.2}] [expr {$high - 0.2}] $lo_x1 [expr {$high + 0.2}]
set under0 [expr {$twist_x - 1.0}]
set under1 [expr {$twist_x + 1.0}]
rect metal3 $lo_x0 [expr {$high - 0.2}] [expr {$under0 + 0.2}] [expr {$high + 0.2}]
via_stack $under0 $high 2 3
rect metal2 [expr {$under0 - 0.2}] [expr {$high - 0.2}] [expr {$under1 + 0.2}] [expr {$high + 0.2}]
rect metal2 [expr {$under1 - 0.2}] [expr {$low - 0.2}] [expr {$under1 + 0.2}] [expr {$high + 0.2}]
via_stack $under1 $low 2 3
rect metal3 [expr {$under1 - 0.2}] [expr {$low - 0.2}] $lo_x1 [expr {$low + 0.2}]

# Metal4 drops that come too close would short two nets
set sorted [lsort -real -index 0 $drops]
for {set i 0} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted $i] xa ya0 ya1 neta
    for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
        lassign [lindex $sorted $j] xb yb0 yb1 netb
        if {$xb - $xa >= 0.61} break
        if {($neta ne $netb || $xb != $xa) && $yb0 < $ya1 + 0.61 && $ya0 < $yb1 + 0.61} {
            puts stderr "drops of $neta and $netb clash at x $xa $xb, y $ya0-$ya1 and $yb0-$yb1"
        }
    }
}

# substrate ring, tied to VSS at its lower left corner, and a tap strip between the rows
# that keeps the upper row within the latch-up distance of a tie
set ring_x0 0.0
set ring_y1 [expr {$cap_top + 3.0}]
set strip_y [expr {$lower_row + 4.4}]
foreach {x0 y0 x1 y1} [list \
        $ring_x0 [expr {$strip_y - 0.4}] $cell_x1 [expr {$strip_y + 0.4}] \
        $ring_x0 $ring_y0 $cell_x1 [expr {$ring_y0 + 0.8}] \
        $ring_x0 [expr {$ring_y1 - 0.8}] $cell_x1 $ring_y1 \
        $ring_x0 $ring_y0 [expr {$ring_x0 + 0.8}] $ring_y1 \
        [expr {$cell_x1 - 0.8}] $ring_y0 $cell_x1 $ring_y1] {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}
rect metal3 [expr {$ring_x0 + 0.2}] [expr {$trunk_y(VSS) - 0.2}] $trunk_x0(VSS) [expr {$trunk_y(VSS) + 0.2}]
via_stack [expr {$ring_x0 + 0.4}] $trunk_y(VSS) 1 3

# labels on the trunks: every port and the inner nets that benches probe
foreach net {RFIN LOP LON TBP TBN EN_RX EN_TEST SETTLE NG IB BBP BBN VCM VDD VSS MOP MON GP GN BGP BGN} {
    set y $trunk_y($net)
    box [expr {$trunk_x0($net) - 0.2}]um [expr {$y - 0.2}]um [expr {$trunk_x0($net) + 0.2}]um [expr {$y + 0.2}]um
    label $net c metal3
}
set port_index 1
foreach net {RFIN LOP LON TBP TBN EN_RX EN_TEST SETTLE NG IB BBP BBN VCM VDD VSS} {
    findlabel $net
    port make $port_index
    incr port_index
}

select top cell
puts "channel bbox [box values]"
gds write channel.gds
quit -noprompt
