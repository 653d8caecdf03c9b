# Thorac state logic, drawn from the kit's device generators; lengths in um

set top thorac_logic
drc off

# Device sizes and nets, as in spice/thorac_logic.spice, named as its
# instances without the X. Each device is drawn with its source or drain
# named "left" on the left of its gate. A left or right net of VDD or VSS is
# tied to its row's rail, except that the two diode-connected nfets (l3, b5)
# reach the VDD rail on a metal1 line of their own.
set sizes {
    r1p1 sky130_fd_pr__pfet_01v8     3.36 0.15 VDD     TRIG_N RST_N1
    r1p2 sky130_fd_pr__pfet_01v8     1.68 0.15 RST_N1  VGATE  RST_I
    r1n1 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 VSS     TRIG_N RST_I
    r1n2 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 RST_I   VGATE  VSS
    b1p  sky130_fd_pr__pfet_01v8     0.42 0.15 VDD     RST_I  RST_B
    b1n  sky130_fd_pr__nfet_01v8_lvt 1.26 0.15 VSS     RST_I  RST_B
    b2p1 sky130_fd_pr__pfet_01v8     8    0.15 VDD     SHDN   RST_N2
    b2p2 sky130_fd_pr__pfet_01v8     8    0.15 RST_N2  RST_B  RST
    b2n2 sky130_fd_pr__nfet_01v8_lvt 2    0.5  VSS     SHDN   RST
    b2n  sky130_fd_pr__nfet_01v8_lvt 1    0.15 RST     RST_B  VSS
    d2p  sky130_fd_pr__pfet_01v8     1.68 0.15 VDD     RST    CLEAR
    d2n  sky130_fd_pr__nfet_01v8_lvt 1.68 0.15 VSS     RST    CLEAR
    d3p  sky130_fd_pr__pfet_01v8     1    0.15 VDD     CLEAR  START
    d3n  sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 VSS     CLEAR  START
    s1p2 sky130_fd_pr__pfet_01v8     0.42 0.15 VDD     RST_I  SET_B
    s1p1 sky130_fd_pr__pfet_01v8     0.42 0.15 SET_B   DONE   VDD
    s1n2 sky130_fd_pr__nfet_01v8_lvt 0.84 0.15 VSS     RST_I  SET_N1
    s1n1 sky130_fd_pr__nfet_01v8_lvt 0.84 0.15 SET_N1  DONE   SET_B
    s2p  sky130_fd_pr__pfet_01v8     1    0.15 VDD     SET_B  SET
    s2n  sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 VSS     SET_B  SET
    l1p1 sky130_fd_pr__pfet_01v8     1.68 0.15 VDD     SET    EN_B_N1
    l1p2 sky130_fd_pr__pfet_01v8     1.68 0.15 EN_B_N1 EN_I   EN_B
    l1n1 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 VSS     SET    EN_B
    l1n2 sky130_fd_pr__nfet_01v8     0.42 0.15 EN_B    EN_I   VSS
    l2p1 sky130_fd_pr__pfet_01v8     0.84 0.15 VDD     SHDN   EN_I_N1
    l2p2 sky130_fd_pr__pfet_01v8     0.84 0.15 EN_I_N1 EN_B   EN_I
    l2n1 sky130_fd_pr__nfet_01v8_lvt 4    0.5  VSS     SHDN   EN_I
    l2n2 sky130_fd_pr__nfet_01v8_lvt 0.84 0.15 EN_I    EN_B   VSS
    cpu2 sky130_fd_pr__pfet_01v8     8    1    VDD     EN_B   VDD
    cpu1 sky130_fd_pr__nfet_01v8_lvt 3    1    VSS     EN_I   VSS
    b3p  sky130_fd_pr__pfet_01v8     1.26 0.15 VDD     EN_I   EN_O_B
    b3n  sky130_fd_pr__nfet_01v8     2.52 0.15 VSS     EN_I   EN_O_B
    l3   sky130_fd_pr__nfet_01v8_lvt 1    0.5  VDD     EN_I   EN_I
    b4p1 sky130_fd_pr__pfet_01v8     6    0.15 VDD     SHDN   EN_N1
    b4p2 sky130_fd_pr__pfet_01v8     6    0.15 EN_N1   EN_O_B EN
    b4n2 sky130_fd_pr__nfet_01v8_lvt 16   0.5  VSS     SHDN   EN
    b4n1 sky130_fd_pr__nfet_01v8_lvt 1    0.15 EN      EN_O_B VSS
    b5   sky130_fd_pr__nfet_01v8_lvt 8    0.5  VDD     EN     EN
    h1p  sky130_fd_pr__pfet_01v8     1.26 0.15 VDD     EN_I   EN_H
    h1n2 sky130_fd_pr__nfet_01v8     0.42 0.15 VSS     EN_I   EN_H_N1
    h1n1 sky130_fd_pr__nfet_01v8     0.42 0.15 EN_H_N1 EN_I   EN_H
    v1p  sky130_fd_pr__pfet_01v8     1    0.15 VDD     EN     VG_B
    v1n  sky130_fd_pr__nfet_01v8     0.42 2    VSS     EN     VG_B
    v2p1 sky130_fd_pr__pfet_01v8     2    0.15 VDD     EN_H   VG_N1
    v2n1 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 VSS     EN_H   VGATE
    v2p2 sky130_fd_pr__pfet_01v8     2    0.15 VG_N1   VG_B   VGATE
    v2n  sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 VGATE   VG_B   VSS
}

# Columns, left to right, each a P device over an N device sharing a gate
# net where the gate allows. Series and parallel neighbours in a row are
# joined in metal1 across the gap between them.
#
# Nothing here is matched. The latch is unbalanced on purpose (its EN_B side
# is the stronger), so its two NOR gates sit side by side with no common
# centroid, and the power-up capacitors (cpu1, cpu2) sit in the column
# between the latch and its EN output stage.
set columns {
    {r1p1 r1n1} {r1p2 r1n2} {b1p b1n} {b2p1 b2n2} {b2p2 b2n} {d2p d2n}
    {d3p d3n} {s1p2 s1n2} {s1p1 s1n1} {s2p s2n} {l1p1 l1n1} {l1p2 l1n2}
    {l2p1 l2n1} {l2p2 l2n2} {cpu2 cpu1} {b3p b3n} {{} l3} {b4p1 b4n2}
    {b4p2 b4n1} {{} b5} {h1p h1n2} {{} h1n1} {v1p v1n} {v2p1 v2n1}
    {v2p2 v2n}
}

# Channel tracks in metal2, bottom to top; nets on one track must not
# overlap. EN_I lies under EN_B because the capacitor column takes both
# from one gate line.
set tracks {
    {TRIG_N RST_B CLEAR SET_B EN_I VG_B}
    {RST_I SET EN_O_B EN_H}
    {VGATE}
    {SHDN}
    {RST START DONE EN_B EN}
}

set ports {VDD TRIG_N DONE SHDN RST EN VGATE START CLEAR VSS}

# Helpers
proc rect {layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc cut {type x y} {
    rect $type [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draws a device into its own cell and returns its guard ring's centre line.
# The generators work only in Magic's default units.
proc device {name kind args} {
    load thorac_logic_$name -silent
    units default
    set p [sky130::${kind}_defaults]
    foreach {key value} $args {
        dict set p $key $value
    }
    sky130::${kind}_draw $p
    units microns
    return [property FIXED_BBOX]
}

# Offset of the gate contact above or below the device's centre
proc gate_pad {name side} {
    load thorac_logic_$name -silent
    units microns
    if {$side eq "top"} {
        box values -0.01 0 0.01 20
    } else {
        box values -0.01 -20 0.01 0
    }
    select clear
    select area polycont
    set b [select bbox]
    select clear
    return [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
}

proc place {name x y} {
    global top
    load $top -silent
    units microns
    box values $x $y $x $y
    getcell thorac_logic_$name child 0 0
}

# Devices
set pdevices {}
set ndevices {}
foreach {name kind w l left gate right} $sizes {
    set pfet [string match *pfet* $kind]
    set guard [expr {$pfet ? "viagt" : "viagb"}]
    set ring [device $name $kind w $w l $l topc 1 botc 1 $guard 100]
    set ringx($name) [lindex $ring 2]
    set ringy($name) [lindex $ring 3]
    set length($name) $l
    set net($name,left) $left
    set net($name,gate) $gate
    set net($name,right) $right
    set padtop($name) [gate_pad $name top]
    set padbottom($name) [gate_pad $name bottom]
    if {$pfet} {
        lappend pdevices $name
    } else {
        lappend ndevices $name
    }
}

# Column positions. A column whose N device reaches VDD on its own line
# gets that line (xs) left of its ring.
set edge -0.98
set index 0
foreach column $columns {
    lassign $column p n
    set half 0
    foreach name [list $p $n] {
        if {$name ne ""} {
            set half [expr {max($half, $ringx($name))}]
            set col($name) $index
        }
    }
    if {$n ne "" && $net($n,left) eq "VDD"} {
        set xs($index) [expr {$edge + 0.7}]
        set x [expr {$xs($index) + 0.55 + $half}]
    } else {
        set x [expr {$edge + 1.25 + $half}]
    }
    set xc($index) $x
    set xd($index) [expr {$x + $half + 0.55}]
    set edge $xd($index)
    foreach name [list $p $n] {
        if {$name ne ""} {
            set xdev($name) $x
        }
    }
    incr index
}
set xleft 0
set xright [expr {$edge + 0.4}]

# Rows, bottom to top: VSS rail, N row, channel, P row, VDD rail
set yvss 0.3
set ntop 0
foreach name $ndevices {
    set yc($name) [expr {$yvss + $ringy($name)}]
    set ntop [expr {max($ntop, $yc($name) + $ringy($name))}]
}
set index 0
foreach nets $tracks {
    foreach track_net $nets {
        set track($track_net) [expr {$ntop + 0.8 + 0.7 * $index}]
    }
    incr index
}
set pbottom [expr {$ntop + 0.8 + 0.7 * ($index - 1) + 0.8}]
set pheight 0
foreach name $pdevices {
    set pheight [expr {max($pheight, 2 * $ringy($name))}]
}
set yvdd [expr {$pbottom + $pheight}]
foreach name $pdevices {
    set yc($name) [expr {$yvdd - $ringy($name)}]
}

# Placement
foreach name [concat $pdevices $ndevices] {
    place $name $xdev($name) $yc($name)
}
load $top -silent

# Wells and rails
rect nwell $xleft [expr {$yvdd - $pheight - 0.27}] $xright [expr {$yvdd + 0.27}]
rect metal1 $xleft [expr {$yvdd - 0.24}] $xright [expr {$yvdd + 0.24}]
rect metal1 $xleft [expr {$yvss - 0.24}] $xright [expr {$yvss + 0.24}]

# Source and drain contacts: tie to the rail over the guard ring's side, or
# a bar out to a vertical line in the gap. Each line collects its users:
# row, net and the height where the net meets it.
proc tie {x y x1 rail} {
    rect metal1 [expr {min($x, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $x1) + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $rail)}] [expr {$x + 0.13}] [expr {max($y, $rail)}]
}
proc use {line row line_net y} {
    global users
    lappend users($line) [list $row $line_net $y]
}
set xcolumn {}
foreach name [concat $pdevices $ndevices] {
    set row [expr {$name in $pdevices ? "p" : "n"}]
    set rail [expr {$row eq "p" ? $yvdd : $yvss}]
    set railnet [expr {$row eq "p" ? "VDD" : "VSS"}]
    set index $col($name)
    set x $xdev($name)
    set y $yc($name)
    set contact [expr {$length($name) / 2.0 + 0.145}]

    foreach side {left right} sign {-1 1} {
        set side_net $net($name,$side)
        if {$side_net eq $railnet} {
            tie [expr {$x + $sign * $ringx($name)}] $y [expr {$x + $sign * $contact}] $rail
            continue
        }
        if {$side eq "right"} {
            set line d$index
            set xline $xd($index)
        } elseif {[info exists xs($index)]} {
            set line s$index
            set xline $xs($index)
        } else {
            # joined to the neighbour's right-hand line
            set line d[expr {$index - 1}]
            set xline $xd([expr {$index - 1}])
        }
        set xinner [expr {$x + $sign * ($length($name) / 2.0 + 0.03)}]
        rect metal1 [expr {min($xinner, $xline) - ($sign < 0 ? 0.13 : 0)}] [expr {$y - 0.13}] \
            [expr {max($xinner, $xline) + ($sign > 0 ? 0.13 : 0)}] [expr {$y + 0.13}]
        set line_x($line) $xline
        use $line $row $side_net $y
    }

    set line c$index
    set line_x($line) $x
    if {$row eq "p"} {
        use $line p $net($name,gate) [expr {$y + $padbottom($name)}]
        set unused [expr {$y + $padtop($name)}]
    } else {
        use $line n $net($name,gate) [expr {$y + $padtop($name)}]
        set unused [expr {$y + $padbottom($name)}]
    }

    # unused gate contact, grown to metal1's minimum area
    rect metal1 [expr {$x - 0.2}] [expr {$unused - 0.115}] [expr {$x + 0.2}] [expr {$unused + 0.115}]
}

# Nets that need a track: on more than one line, or a port
foreach line [array names users] {
    foreach user $users($line) {
        set user_net [lindex $user 1]
        if {![info exists lines_of($user_net)] || $line ni $lines_of($user_net)} {
            lappend lines_of($user_net) $line
        }
    }
}
foreach user_net [array names lines_of] {
    if {$user_net in {VDD VSS}} {
        continue
    }
    set tracked($user_net) [expr {[llength $lines_of($user_net)] > 1 || $user_net in $ports}]
    if {$tracked($user_net) && ![info exists track($user_net)]} {
        error "net $user_net has no track"
    }
}

# Vertical lines in metal1: the N part rises from its row to its track, the
# P part falls from its row to its track, and one net in both rows is one line
set vias {}
foreach line [array names users] {
    set x $line_x($line)
    foreach row {p n} {
        set span($row) {}
    }
    foreach user $users($line) {
        lassign $user row user_net y
        if {[info exists span($row,net)] && $span($row,net) ne $user_net} {
            error "line $line carries $span($row,net) and $user_net in one row"
        }
        set span($row,net) $user_net
        lappend span($row) $y
    }
    set both [expr {[llength $span(p)] && [llength $span(n)]}]
    if {$both && $span(p,net) eq $span(n,net)} {
        set ys [concat $span(p) $span(n)]
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y1 + 0.13}]
        if {$tracked($span(p,net))} {
            lappend vias [list $span(p,net) $x]
        }
    } else {
        set reach(p) $yvdd
        set reach(n) $yvss
        foreach row {p n} {
            if {![llength $span($row)]} {
                continue
            }
            set line_net $span($row,net)
            set ys $span($row)
            if {$line_net eq "VDD"} {
                if {[llength $span(p)]} {
                    error "line $line takes VDD through the P row"
                }
                lappend ys [expr {$yvdd + 0.24}]
            } elseif {$tracked($line_net)} {
                set end [expr {$row eq "n" ? $track($line_net) + 0.16 : $track($line_net) - 0.16}]
                lappend ys $end
                lappend vias [list $line_net $x]
            }
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
            if {$row eq "n"} {
                set reach(n) [expr {$y1 + 0.13}]
            } else {
                set reach(p) [expr {$y0 - 0.13}]
            }
            rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y1 + 0.13}]
        }
        if {$both && $reach(p) - $reach(n) < 0.14} {
            error "line $line: $span(n,net) runs into $span(p,net)"
        }
    }
    unset span
}

# Tracks in metal2, one via per line
foreach via $vias {
    lassign $via via_net x
    cut via1 $x $track($via_net)
    if {![info exists extent($via_net)]} {
        set extent($via_net) [list $x $x]
    }
    lassign $extent($via_net) x0 x1
    set extent($via_net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}
foreach nets $tracks {
    set taken {}
    foreach track_net $nets {
        lassign $extent($track_net) x0 x1
        set x0 [expr {$x0 - 0.3}]
        set x1 [expr {$x1 + 0.3}]
        foreach other $taken {
            lassign $other other_net o0 o1
            if {$x0 < $o1 + 0.14 && $o0 < $x1 + 0.14} {
                error "$track_net and $other_net overlap on one track"
            }
        }
        lappend taken [list $track_net $x0 $x1]
        rect metal2 $x0 [expr {$track($track_net) - 0.15}] $x1 [expr {$track($track_net) + 0.15}]
    }
}

# Ports
proc pin {name index layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
set index 1
foreach port $ports {
    if {$port eq "VDD"} {
        pin VDD $index metal1 $xleft [expr {$yvdd - 0.24}] [expr {$xleft + 1.0}] [expr {$yvdd + 0.24}]
    } elseif {$port eq "VSS"} {
        pin VSS $index metal1 $xleft [expr {$yvss - 0.24}] [expr {$xleft + 1.0}] [expr {$yvss + 0.24}]
    } else {
        set x [lindex $extent($port) 0]
        pin $port $index metal2 [expr {$x - 0.3}] [expr {$track($port) - 0.15}] [expr {$x + 0.3}] [expr {$track($port) + 0.15}]
    }
    incr index
}

gds write $top
quit -noprompt
