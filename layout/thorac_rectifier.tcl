# Thorac rectifier, drawn from the kit's device generators; lengths in um

set top thorac_rectifier
drc off

# Device sizes, as in spice/thorac_rectifier.spice, named as its instances
# without the X: kind, finger width, length and fingers. Every wide device is
# split into fingers with full contact rows, because the bridge and the switch
# carry the load's 90 uA and a few hundred uA while the storage capacitor
# charges. The comparator's MC2 is four fingers of MC1's 4/1 unit, and the
# mirror's two halves are single 4/2 devices.
set sizes {
    mn1 sky130_fd_pr__nfet_01v8_lvt 4 0.35 4
    mn2 sky130_fd_pr__nfet_01v8_lvt 4 0.35 4
    mp1 sky130_fd_pr__pfet_01v8_lvt 5 1 8
    mp2 sky130_fd_pr__pfet_01v8_lvt 5 1 8
    mb  sky130_fd_pr__pfet_01v8_lvt 5 1 4
    mc1 sky130_fd_pr__pfet_01v8_lvt 4 1 1
    mc2 sky130_fd_pr__pfet_01v8_lvt 4 1 4
    mm1 sky130_fd_pr__nfet_01v8_lvt 4 2 1
    mm2 sky130_fd_pr__nfet_01v8_lvt 4 2 1
}

# Comparator bias: one snake of 94 strips in one guard ring, which Magic
# extracts as a single device of l = 9400.13 um. The strips are drawn
# 99.86 um long because the two ends add 1.2 um and each of the 93 bends
# 0.13 um.
set strip_length 99.86
set strips 94

# Helpers
proc rect {layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc cut {type x y} {
    set half [dict get {via1 0.13 via2 0.14} $type]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via2 on a metal2 pad, and via1 under it for a stack from metal1 to metal3
proc via2pad {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via2 $x $y
}
proc via1pad {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc stack {x y} {
    via1pad $x $y
    via2pad $x $y
}

# Draws a device into its own cell and returns its guard ring's centre line.
# The generators work only in Magic's default units. N devices take their
# gate contacts on top and their guard ring's metal below, P devices the
# reverse, so that every gate faces the channel between the rows.
proc device {name kind args} {
    load thorac_rectifier_$name -silent
    units default
    set p [sky130::${kind}_defaults]
    foreach {key value} $args {
        dict set p $key $value
    }
    sky130::${kind}_draw $p
    units microns
    return [property FIXED_BBOX]
}

# Extent in y of the paint of some type under a thin box at x
proc span {name type x {reach 20}} {
    load thorac_rectifier_$name -silent
    units microns
    box values [expr {$x - 0.01}] -$reach [expr {$x + 0.01}] $reach
    select clear
    select area $type
    set b [select bbox]
    select clear
    return [list [lindex $b 1] [lindex $b 3]]
}

proc place {name x y {orient 0}} {
    global top
    load $top -silent
    units microns
    box values $x $y $x $y
    if {$orient == 0} {
        getcell thorac_rectifier_$name child 0 0
    } else {
        getcell thorac_rectifier_$name $orient child 0 0
    }
}

# Devices
set pdevices {}
set ndevices {}
foreach {name kind w l nf} $sizes {
    if {[string match *pfet* $kind]} {
        lappend pdevices $name
        set ring [device $name $kind w $w l $l nf $nf topc 0 botc 1 viagt 100]
        set contact pdiffc
    } else {
        lappend ndevices $name
        set ring [device $name $kind w $w l $l nf $nf topc 1 botc 0 viagb 100]
        set contact ndiffc
    }
    set ringx($name) [lindex $ring 2]
    set ringy($name) [lindex $ring 3]
    set length($name) $l
    set fingers($name) $nf
    set pitch($name) [expr {$l + 0.29}]
    set first [expr {-$nf * $pitch($name) / 2.0}]
    set stripe($name) [span $name $contact $first]
    set pad($name) [span $name polycont [expr {$first + $pitch($name) / 2.0}]]
}
set ring [device res sky130_fd_pr__res_xhigh_po_0p35 l $strip_length nx $strips snake 1 viagl 100]
set res_top [expr {[lindex $ring 2] + 0.115}]
set res_half [lindex $ring 3]

# Strips 0.83 apart. Turned by 90 degrees, the strips lie along x with the
# guard ring's metal side on top, under the VSS rail, and both ends of the
# snake face left.
set strip_pitch 0.83
set first_strip [expr {-($strips - 1) / 2.0 * $strip_pitch}]
lassign [span res xpc $first_strip [expr {$res_half + 1.0}]] contact_bottom contact_top
set pad_offset [expr {-($contact_bottom + $contact_top) / 2.0}]

# The snake generator takes its end contacts only up to li, so each end gets
# the mcon and metal1 that a plain strip has.
load thorac_rectifier_res -silent
foreach x [list $first_strip [expr {-$first_strip}]] {
    rect mcon [expr {$x - 0.095}] [expr {$contact_bottom + 0.09}] [expr {$x + 0.095}] [expr {$contact_top - 0.085}]
    rect metal1 [expr {$x - 0.125}] [expr {$contact_bottom + 0.03}] [expr {$x + 0.125}] [expr {$contact_top - 0.025}]
}

# Columns, left to right: the switch, the comparator pair over the mirror,
# then the bridge. MC1 and MC2 sit side by side in one orientation, and so do
# MM1 and MM2 under them. The switch's column has no N device, so the
# resistor's two ends rise through it.
set columns {
    {mb {}}
    {mc2 mm2}
    {mc1 mm1}
    {mp1 mn1}
    {mp2 mn2}
}
set gaps {0.6 2.2 0.6 0.6}
set cursor 0.4
set index 0
foreach column $columns {
    lassign $column p n
    set half $ringx($p)
    if {$n ne ""} {
        set half [expr {max($half, $ringx($n))}]
    }
    set x [expr {$cursor + $half}]
    foreach name $column {
        if {$name ne ""} {
            set xc($name) $x
        }
    }
    set cursor [expr {$x + $half + [lindex [concat $gaps 0.4] $index]}]
    incr index
}
set xleft 0
set xright $cursor

# Finger columns of a device: even ones join the guard ring, odd ones the drain
proc column_x {name index} {
    global xc fingers pitch
    return [expr {$xc($name) + ($index - $fingers($name) / 2.0) * $pitch($name)}]
}
proc gate_x {name index} {
    global pitch
    return [expr {[column_x $name $index] + $pitch($name) / 2.0}]
}

# Rows, bottom to top: resistor, VSS rail, N row, channel, P row, P rails
set yres [expr {1.0 + $res_top}]
set yvss [expr {$yres + $res_top + 0.7}]
set nheight 0
foreach name $ndevices {
    set nheight [expr {max($nheight, 2 * $ringy($name))}]
}
foreach name $ndevices {
    set yc($name) [expr {$yvss + 0.5 + $ringy($name)}]
}
set ntop [expr {$yvss + 0.5 + $nheight}]

# Channel tracks in metal3; REF and AC_P share a height, BLOCK and AC_N another
set ylow [expr {$ntop + 1.6}]
set yhigh [expr {$ylow + 1.6}]
set track(AC_P) $ylow
set track(REF) $ylow
set track(AC_N) $yhigh
set track(BLOCK) $yhigh
set pbottom [expr {$yhigh + 1.6}]
set pheight 0
foreach name $pdevices {
    set pheight [expr {max($pheight, 2 * $ringy($name))}]
}
set yrail [expr {$pbottom + $pheight}]
foreach name $pdevices {
    set yc($name) [expr {$yrail - $ringy($name)}]
}

# Resistor under the rows, its contact ends at the left
set xres [expr {$xleft + 0.35 + $res_half}]
for {set index 1} {$index <= $strips} {incr index} {
    set ystrip($index) [expr {$yres + ($strips + 1) / 2.0 * $strip_pitch - $index * $strip_pitch}]
}
set xright [expr {max($xright, $xres + $res_half + 0.35)}]

# Placement
foreach name [concat $pdevices $ndevices] {
    place $name $xc($name) $yc($name)
}
place res $xres $yres 90
load $top -silent

# Wells: VDD under the switch and MC2, RAW under MC1 and the bridge
set well_low [expr {$yrail - $pheight - 0.27}]
set well_high [expr {$yrail + 0.27}]
set vdd_left $xleft
set vdd_right [expr {$xc(mc2) + $ringx(mc2) + 0.27}]
set raw_left [expr {$xc(mc1) - $ringx(mc1) - 0.27}]
set raw_right [expr {$xc(mp2) + $ringx(mp2) + 0.27}]
rect nwell $vdd_left $well_low $vdd_right $well_high
rect nwell $raw_left $well_low $raw_right $well_high

# Rails: VDD and RAW on top of the P row, VSS under the N row
proc rail {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.4}]
}
rail [expr {$vdd_left + 0.3}] [expr {$vdd_right - 0.3}] $yrail
rail [expr {$raw_left + 0.3}] [expr {$raw_right - 0.3}] $yrail
rect metal1 $xleft [expr {$yvss - 0.4}] $xright [expr {$yvss + 0.4}]
foreach name $ndevices {
    rect metal1 [expr {$xc($name) - $ringx($name)}] $yvss [expr {$xc($name) + $ringx($name)}] [expr {$yc($name) - $ringy($name) + 0.115}]
}

# Resistor's guard ring up to the VSS rail
rect metal1 [expr {$xres - $pad_offset}] [expr {$yres + $res_top - 0.23}] [expr {$xres + $pad_offset}] $yvss

# Even finger columns down (N) or up (P) to the guard ring's metal
foreach name [concat $pdevices $ndevices] {
    lassign $stripe($name) y0 y1
    if {$name in $pdevices} {
        set y0 [expr {$y1 - 0.1}]
        set y1 [expr {$ringy($name)}]
    } else {
        set y1 [expr {$y0 + 0.1}]
        set y0 [expr {-$ringy($name)}]
    }
    for {set index 0} {$index <= $fingers($name)} {incr index 2} {
        set x [column_x $name $index]
        rect metal1 [expr {$x - 0.115}] [expr {$yc($name) + $y0}] [expr {$x + 0.115}] [expr {$yc($name) + $y1}]
    }
}

# Drain bars in metal2 across each device, three via1 on every odd column
proc drain_bar {name} {
    global yc stripe fingers ybar
    lassign $stripe($name) y0 y1
    set y [expr {$yc($name) + ($y0 + $y1) / 2.0}]
    set ybar($name) $y
    set x0 [column_x $name 1]
    set x1 [column_x $name [expr {max(1, $fingers($name) - 1)}]]
    if {$fingers($name) == 1} {
        set x0 [column_x $name 0]
    }
    rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.7}] [expr {$x1 + 0.13}] [expr {$y + 0.7}]
    for {set index 1} {$index <= $fingers($name)} {incr index 2} {
        set x [column_x $name $index]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.6}] [expr {$x + 0.13}] [expr {$y + 0.6}]
        foreach dy {-0.43 0 0.43} {
            cut via1 $x [expr {$y + $dy}]
        }
    }
}
foreach name [concat $pdevices $ndevices] {
    drain_bar $name
}

# Gate bars in metal1 along each device's gate contacts, facing the channel
proc gate_bar {name x0 x1} {
    global yc pad ygate
    lassign $pad($name) y0 y1
    set y [expr {$yc($name) + ($y0 + $y1) / 2.0}]
    set ygate($name) $y
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}
foreach name [concat $pdevices $ndevices] {
    set x0 [expr {[gate_x $name 0] - $length($name) / 2.0}]
    set x1 [expr {[gate_x $name [expr {$fingers($name) - 1}]] + $length($name) / 2.0}]
    gate_bar $name $x0 $x1
}

# Bridge: drains joined across the channel in metal2, gates in metal1
foreach {p n} {mp1 mn1 mp2 mn2} {
    set x [expr {$xc($p) + 0.3}]
    set xriser($p) $x
    rect metal2 [expr {$x - 0.5}] $ybar($n) [expr {$x + 0.5}] $ybar($p)
    set x [expr {$xc($n) - 0.93}]
    set xgate($p) $x
    rect metal1 [expr {$x - 0.2}] $ygate($n) [expr {$x + 0.2}] $ygate($p)
}

# Cross-coupling: each riser to the other side's gates over a metal3 track
proc track {net x0 x1} {
    global track
    rect metal3 [expr {$x0 - 0.5}] [expr {$track($net) - 0.5}] [expr {$x1 + 0.5}] [expr {$track($net) + 0.5}]
}
foreach {net riser gate} {AC_P mp1 mp2 AC_N mp2 mp1} {
    foreach dx {-0.25 0.25} {
        cut via2 [expr {$xriser($riser) + $dx}] $track($net)
        stack [expr {$xgate($gate) + $dx}] $track($net)
    }
    rect metal3 [expr {min($xriser($riser), $xgate($gate)) - 0.5}] [expr {$track($net) - 0.5}] [expr {max($xriser($riser), $xgate($gate)) + 0.5}] [expr {$track($net) + 0.5}]
}
set xport [expr {$xc(mp2) + $ringx(mp2)}]
track AC_P [expr {min($xriser(mp1), $xgate(mp2))}] $xport
track AC_N [expr {min($xriser(mp2), $xgate(mp1))}] $xport

# Comparator: MC2 and MC1 share the REF gate bar, MM2 and MM1 the MIRROR bar
rect metal1 [expr {[gate_x mc2 0] - 0.5}] [expr {$ygate(mc2) - 0.115}] [expr {[gate_x mc1 0] + 0.5}] [expr {$ygate(mc2) + 0.115}]
set xmirror [expr {$xc(mb) - 1.0}]
rect metal1 [expr {$xmirror - 0.13}] [expr {$ygate(mm2) - 0.115}] [expr {[gate_x mm1 0] + 0.5}] [expr {$ygate(mm2) + 0.115}]

# Diodes: MC1's drain down to its gate bar, MM1's drain up to its own
foreach name {mc1 mm1} {
    set x [gate_x $name 0]
    set y $ygate($name)
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ybar($name)) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $ybar($name)) + 0.16}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y
}

# BLOCK: MC2's drain down to MM2's, and over the BLOCK track to the switch's gates
set x [expr {$xc(mc2) + 0.9}]
rect metal2 [expr {$x - 0.13}] $ybar(mm2) [expr {$x + 0.13}] $ybar(mc2)
via2pad $x $track(BLOCK)
set xblock [gate_x mb 1]
via1pad $xblock $ygate(mb)
rect metal2 [expr {$xblock - 0.13}] $track(BLOCK) [expr {$xblock + 0.13}] $ygate(mb)
via2pad $xblock $track(BLOCK)
track BLOCK $xblock $x

# REF: from the MC2/MC1 gate bar down to the REF track, which meets the resistor's riser
set xref [expr {($xc(mc2) + $ringx(mc2) + $xc(mc1) - $ringx(mc1)) / 2.0}]
via1pad $xref $ygate(mc2)
rect metal2 [expr {$xref - 0.13}] $track(REF) [expr {$xref + 0.13}] $ygate(mc2)
via2pad $xref $track(REF)
set xref_riser [expr {$xc(mb) + 1.0}]
track REF $xref_riser $xref
via2pad $xref_riser $track(REF)

# RAW: the switch's drain up over the VDD rail to the RAW rail, in metal2
set yraw [expr {$yrail + 0.9}]
set x [column_x mb 1]
rect metal2 [expr {$x - 0.4}] $ybar(mb) [expr {$x + 0.4}] [expr {$yraw + 0.4}]
set xraw [expr {$xc(mc1) + 0.5}]
rect metal2 [expr {$x - 0.4}] [expr {$yraw - 0.4}] [expr {$xraw + 0.4}] [expr {$yraw + 0.4}]
rect metal2 [expr {$xraw - 0.4}] $yrail [expr {$xraw + 0.4}] [expr {$yraw + 0.4}]
foreach dx {-0.2 0.2} {
    cut via1 [expr {$xraw + $dx}] [expr {$yrail + 0.16}]
}

# Resistor ends, both at the left: REF from the top strip, MIRROR from the bottom one
proc riser {x xpad y ytop} {
    rect metal1 [expr {min($x, $xpad) - 0.3}] [expr {$y - 0.13}] [expr {max($x, $xpad) + 0.3}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    cut via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$ytop + 0.16}]
}
set xpad [expr {$xres - $pad_offset}]
riser $xref_riser $xpad $ystrip(1) $track(REF)
riser $xmirror [expr {$xpad - 0.6}] $ystrip($strips) $ygate(mm2)
rect metal1 [expr {$xmirror - 0.2}] [expr {$ygate(mm2) - 0.16}] [expr {$xmirror + 0.2}] [expr {$ygate(mm2) + 0.16}]
cut via1 $xmirror $ygate(mm2)

# Ports
proc pin {name index layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
pin AC_P 1 metal3 [expr {$xport - 0.5}] [expr {$track(AC_P) - 0.5}] [expr {$xport + 0.5}] [expr {$track(AC_P) + 0.5}]
pin AC_N 2 metal3 [expr {$xport - 0.5}] [expr {$track(AC_N) - 0.5}] [expr {$xport + 0.5}] [expr {$track(AC_N) + 0.5}]
pin VDD 3 metal1 [expr {$vdd_left + 0.3}] [expr {$yrail - 0.115}] [expr {$vdd_left + 1.3}] [expr {$yrail + 0.4}]
pin VSS 4 metal1 $xleft [expr {$yvss - 0.4}] [expr {$xleft + 1.0}] [expr {$yvss + 0.4}]

gds write $top
quit -noprompt
