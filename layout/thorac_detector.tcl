# Thorac supply detector, drawn from the kit's device generators; lengths in um

set top thorac_detector
drc off

# Device sizes, as in spice/thorac_detector.spice, named as its instances
# without the X (mg is XMG). Placement follows from the generated devices, so
# a new size is an edit of this table only. The pfet mirror's three units
# (XMM1 to XMM3) and its two dummies are all drawn as "unit". The diode load's
# twenty units (XMD1 to XMD20), the pull-down copy (XMC), the five trim units
# (XMT1 to XMT5) and the row's two dummies are all drawn as "leg". The trim
# switch is XMTS.
set sizes {
    mrp  sky130_fd_pr__pfet_01v8     1    0.15
    mrn  sky130_fd_pr__nfet_01v8     0.42 0.15
    ms   sky130_fd_pr__nfet_01v8     0.42 0.15
    mg   sky130_fd_pr__nfet_01v8_lvt 2    0.5
    mh   sky130_fd_pr__nfet_01v8     0.42 0.15
    mts  sky130_fd_pr__nfet_01v8_lvt 2    0.5
    unit sky130_fd_pr__pfet_01v8_lvt 0.42 3
    leg  sky130_fd_pr__nfet_01v8_lvt 0.6  0.5
    mbp1 sky130_fd_pr__pfet_01v8     0.42 0.15
    mbn1 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15
    mbp2 sky130_fd_pr__pfet_01v8     0.42 0.15
    mbn2 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15
    mbp3 sky130_fd_pr__pfet_01v8     1    0.15
    mbn3 sky130_fd_pr__nfet_01v8     0.42 0.15
}
set legs 20
set trims 5

# Reference resistor: seven 50 um strips in one guard ring, joined in series
set strip_length 50
set strips 7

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

# Draws a device into its own cell and returns its guard ring's centre line.
# The generators work only in Magic's default units.
proc device {name kind args} {
    load thorac_detector_$name -silent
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
    load thorac_detector_$name -silent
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

proc place {name x y {orient 0}} {
    global top
    load $top -silent
    units microns
    box values $x $y $x $y
    if {$orient == 0} {
        getcell thorac_detector_$name child 0 0
    } else {
        getcell thorac_detector_$name $orient child 0 0
    }
}

# Devices
foreach {name kind w l} $sizes {
    set guard [expr {[string match *pfet* $kind] ? "viagt" : "viagb"}]
    set ring [device $name $kind w $w l $l $guard 100]
    set ringx($name) [lindex $ring 2]
    set ringy($name) [lindex $ring 3]
    set length($name) $l
    set padtop($name) [gate_pad $name top]
    set padbottom($name) [gate_pad $name bottom]
}
device res sky130_fd_pr__res_xhigh_po_0p35 l $strip_length nx $strips viagl 100

# Terminal pads of the resistor: strips 0.83 apart, pads centred 26.0 from
# the middle. Turned by 90 degrees, the strips lie along x with the guard
# ring's metal side on top, under the VSS rail.
set strip_pitch 0.83
set pad_offset 26.0
set res_top 3.23

set pdevices {mrp mbp1 mbp2 mbp3}
set ndevices {mrn ms mg mts mh mbn1 mbn2 mbn3}

# Columns, left to right. An inverter column is a P device over an N device
# with the drains joined at xd, right of the pair.
proc column {cursor p n} {
    global ringx xc xd
    set half [expr {max($ringx($p), $ringx($n))}]
    set x [expr {$cursor + $half + 0.35}]
    foreach name [list $p $n] {
        set xc($name) $x
        set xd($name) [expr {$x + $half + 0.55}]
    }
    return [expr {$x + $half + 1.45}]
}

# Single N devices, each with its drain out to the right at xd
proc single {cursor name} {
    global ringx xc xd
    set xc($name) [expr {$cursor + 0.35 + $ringx($name)}]
    set xd($name) [expr {$xc($name) + $ringx($name) + 0.4}]
    return [expr {$xd($name) + 0.8}]
}

set cursor [column 0.4 mrp mrn]
set cursor [single $cursor mg]
set cursor [single $cursor ms]

# Reference row beside the sensing device, in its orientation: a dummy, the
# twenty diode units, the five trim units, the pull-down copy and a dummy. The
# copy is matched to the diode units and carries a twentieth of their current.
# It sits at the end so that its drain leaves clear of the REF bar. The trim
# units' drains cross the bar in metal2 instead.
set row {leg_left}
for {set index 1} {$index <= $legs} {incr index} {
    lappend row d$index
}
for {set index 1} {$index <= $trims} {incr index} {
    lappend row t$index
}
lappend row copy leg_right
set diodes [lrange $row 1 $legs]
set trim_units [lrange $row [expr {$legs + 1}] [expr {$legs + $trims}]]
set leg_pitch [expr {2 * $ringx(leg) + 1.0}]
set index 0
foreach name $row {
    set xc($name) [expr {$cursor + 0.35 + $ringx(leg) + $index * $leg_pitch}]
    set xd($name) [expr {$xc($name) + $ringx(leg) + 0.4}]
    incr index
}
set cursor [expr {$xc(leg_right) + $ringx(leg) + 0.8}]
set cursor [single $cursor mts]
set xsource(mts) [expr {$xc(mts) - $ringx(mts) - 0.4}]
set cursor [single $cursor mh]
set cursor [expr {$cursor + 0.45}]

set cursor [column $cursor mbp1 mbn1]
set cursor [column $cursor mbp2 mbn2]
set cursor [column $cursor mbp3 mbn3]

# pfet mirror row above the reference row: dummy, input, output, input, dummy.
# The output unit sits on the centroid of the two input units it matches.
set units {dummy_left mm1 mm3 mm2 dummy_right}
set pitch [expr {2 * $ringx(unit) + 1.2}]
set index 0
foreach name $units {
    set xc($name) [expr {$xc(d2) + $index * $pitch}]
    set xd($name) [expr {$xc($name) + $ringx(unit) + 0.4}]
    incr index
}

# Rows, bottom to top: resistor, VSS rail, N row, REF bar, channel,
# mirror gate bar, P row, VDD rail
set yres 1.0
set yvss [expr {$yres + $res_top + 0.7}]
set ntop 0
foreach name [concat $ndevices leg] {
    set yc($name) [expr {$yvss + $ringy($name)}]
    set ntop [expr {max($ntop, $yc($name) + $ringy($name))}]
}
set yleg $yc(leg)
set yref [expr {$yleg + $ringy(leg) + 0.45}]

# REFS lowest, under the diode units' metal2 source stubs; TRIG_A next,
# under the copy's drain stub. Right of the diode units TRIM_D takes the
# REFS height, and right of the sensing device TRIM takes the RAIL height.
set index 0
foreach net {REFS TRIG_A VGATE RAIL MIRIN TRIG_B TRIG_C TRIG_N} {
    set track($net) [expr {$ntop + 0.8 + 0.7 * $index}]
    incr index
}
set track(TRIM_D) $track(REFS)
set track(TRIM) $track(RAIL)
set ybar [expr {$track(TRIG_N) + 0.7}]
set pbottom [expr {$ybar + 0.5}]
set pheight [expr {2 * $ringy(unit)}]
foreach name $pdevices {
    set pheight [expr {max($pheight, 2 * $ringy($name))}]
}
set yvdd [expr {$pbottom + $pheight}]
foreach name $pdevices {
    set yc($name) [expr {$yvdd - $ringy($name)}]
}
set yunit [expr {$yvdd - $ringy(unit)}]

# Resistor under the reference row. Its REF end rises at the drain stub of a
# diode unit, and its VDD end reaches the VDD rail right of the VSS rail.
set xleft [expr {$xc(mrp) - max($ringx(mrp), $ringx(mrn)) - 0.27}]
set xright [expr {$xd(mbp3) + 0.8}]
set xres ""
foreach name $diodes {
    if {$xd($name) + 2 * $pad_offset + 2.2 >= $xright + 0.45} {
        set xres [expr {$xd($name) + $pad_offset}]
        break
    }
}
if {$xres eq ""} {
    error "the resistor's VDD riser runs into the VSS rail"
}
set xsupply [expr {$xres + $pad_offset + 2.2}]
for {set index 1} {$index <= $strips} {incr index} {
    set ystrip($index) [expr {$yres + ($strips + 1) / 2.0 * $strip_pitch - $index * $strip_pitch}]
}

# Placement
foreach name [concat $pdevices $ndevices] {
    place $name $xc($name) $yc($name)
}
foreach name $units {
    place unit $xc($name) $yunit
}
foreach name $row {
    place leg $xc($name) $yleg
}
place res $xres $yres 90
load $top -silent

# Wells and rails
rect nwell $xleft [expr {$yvdd - $pheight - 0.27}] $xright [expr {$yvdd + 0.27}]
rect metal1 $xleft [expr {$yvdd - 0.24}] [expr {$xsupply + 0.13}] [expr {$yvdd + 0.24}]
rect metal1 $xleft [expr {$yvss - 0.24}] $xright [expr {$yvss + 0.24}]

# The resistor's guard ring stays 0.7 clear of the N row's rings, whose
# contacts would otherwise fall between its own; metal1 joins it to the rail.
rect metal1 [expr {$xres - $pad_offset}] [expr {$yres + $res_top - 0.115}] [expr {$xres + $pad_offset}] $yvss

# Strap from a source or drain at x1 to the guard ring's side at x, then to a rail
proc tie {x y x1 rail} {
    rect metal1 [expr {min($x, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $x1) + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $rail)}] [expr {$x + 0.13}] [expr {max($y, $rail)}]
}
foreach name [concat $pdevices $ndevices] {
    # the trim switch's source is TRIM_D
    if {$name eq "mts"} {
        continue
    }
    set rail [expr {$name in $pdevices ? $yvdd : $yvss}]
    tie [expr {$xc($name) - $ringx($name)}] $yc($name) [expr {$xc($name) - $length($name) / 2.0 - 0.145}] $rail
}
foreach name {mm1 mm3 mm2} {
    tie [expr {$xc($name) - $ringx(unit)}] $yunit [expr {$xc($name) - $length(unit) / 2.0 - 0.145}] $yvdd
}
foreach name [concat $trim_units copy] {
    tie [expr {$xc($name) - $ringx(leg)}] $yleg [expr {$xc($name) - $length(leg) / 2.0 - 0.145}] $yvss
}

# Dummies off: gate, source and drain all on their rail
foreach name {dummy_left dummy_right} {
    foreach side {-1 1} {
        set x [expr {$xc($name) + $side * $ringx(unit)}]
        tie $x $yunit [expr {$xc($name) + $side * ($length(unit) / 2.0 + 0.145)}] $yvdd
    }
    rect metal1 [expr {$xc($name) - 0.13}] [expr {$yunit + $padtop(unit)}] [expr {$xc($name) + 0.13}] $yvdd
}
foreach name {leg_left leg_right} {
    foreach side {-1 1} {
        set x [expr {$xc($name) + $side * $ringx(leg)}]
        tie $x $yleg [expr {$xc($name) + $side * ($length(leg) / 2.0 + 0.145)}] $yvss
    }
    rect metal1 [expr {$xc($name) - 0.13}] $yvss [expr {$xc($name) + 0.13}] [expr {$yleg + $padbottom(leg)}]
}

# Unused gate contacts, grown to metal1's minimum area
proc grow {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}
foreach name $pdevices {
    grow $xc($name) [expr {$yc($name) + $padtop($name)}]
}
foreach name {mm1 mm3 mm2} {
    grow $xc($name) [expr {$yunit + $padtop(unit)}]
}
foreach name $ndevices {
    grow $xc($name) [expr {$yc($name) + $padbottom($name)}]
}
foreach name [concat $diodes $trim_units copy] {
    grow $xc($name) [expr {$yleg + $padbottom(leg)}]
}
foreach name {leg_left leg_right} {
    grow $xc($name) [expr {$yleg + $padtop(leg)}]
}

# Drains out to the right of each device
proc drain {name y l} {
    global xc xd
    rect metal1 [expr {$xc($name) + $l / 2.0 + 0.03}] [expr {$y - 0.13}] [expr {$xd($name) + 0.13}] [expr {$y + 0.13}]
}
foreach name [concat $pdevices $ndevices] {
    drain $name $yc($name) $length($name)
}
foreach name {mm1 mm3 mm2} {
    drain $name $yunit $length(unit)
}
foreach name [concat $diodes $trim_units copy] {
    drain $name $yleg $length(leg)
}

# Inverter columns: drains and gates joined across the channel
foreach {p n} {mrp mrn mbp1 mbn1 mbp2 mbn2 mbp3 mbn3} {
    rect metal1 [expr {$xd($p) - 0.13}] [expr {$yc($n) - 0.13}] [expr {$xd($p) + 0.13}] [expr {$yc($p) + 0.13}]
    rect metal1 [expr {$xc($p) - 0.13}] [expr {$yc($n) + $padtop($n)}] [expr {$xc($p) + 0.13}] [expr {$yc($p) + $padbottom($p)}]
}

# Mirror gates and input drains on one bar below the row
rect metal1 [expr {$xc(mm1) - 0.13}] [expr {$ybar - 0.13}] [expr {$xd(mm2) + 0.13}] [expr {$ybar + 0.13}]
foreach name {mm1 mm3 mm2} {
    rect metal1 [expr {$xc($name) - 0.13}] [expr {$ybar - 0.13}] [expr {$xc($name) + 0.13}] [expr {$yunit + $padbottom(unit)}]
}
foreach name {mm1 mm2} {
    rect metal1 [expr {$xd($name) - 0.13}] [expr {$ybar - 0.13}] [expr {$xd($name) + 0.13}] [expr {$yunit + 0.13}]
}

# Output drain down to TRIG_A in metal3, over the bar and the tracks above TRIG_A
proc drop {name} {
    global xd yunit track xdrop
    set xdrop($name) [expr {$xd($name) + 0.55}]
    set x $xdrop($name)
    rect metal1 [expr {$xd($name) - 0.13}] [expr {$yunit - 0.16}] [expr {$xd($name) + 0.13}] [expr {$yunit + 0.16}]
    cut via1 $xd($name) $yunit
    rect metal2 [expr {$xd($name) - 0.13}] [expr {$yunit - 0.25}] [expr {$x + 0.25}] [expr {$yunit + 0.25}]
    cut via2 $x $yunit
    rect metal3 [expr {$x - 0.3}] [expr {$track(TRIG_A) - 0.3}] [expr {$x + 0.3}] [expr {$yunit + 0.3}]
    rect metal2 [expr {$x - 0.25}] [expr {$track(TRIG_A) - 0.25}] [expr {$x + 0.25}] [expr {$track(TRIG_A) + 0.25}]
    cut via2 $x $track(TRIG_A)
}
drop mm3

# Reference row: gates on the REF bar above the row
rect metal1 [expr {$xc(d1) - 0.13}] [expr {$yref - 0.13}] [expr {$xc(copy) + 0.13}] [expr {$yref + 0.13}]
foreach name [concat $diodes $trim_units copy] {
    rect metal1 [expr {$xc($name) - 0.13}] [expr {$yleg + $padtop(leg)}] [expr {$xc($name) + 0.13}] [expr {$yref + 0.13}]
}

# Diode load, drains to the REF bar
foreach name $diodes {
    rect metal1 [expr {$xd($name) - 0.13}] [expr {$yleg - 0.13}] [expr {$xd($name) + 0.13}] [expr {$yref + 0.13}]
}

# Diode units' sources up to REFS in metal2, across the REF bar
foreach name $diodes {
    set x [expr {$xc($name) - $length(leg) / 2.0 - 0.145}]
    rect metal1 [expr {$x - 0.13}] [expr {$yleg - 0.3}] [expr {$x + 0.13}] [expr {$yleg + 0.3}]
    cut via1 $x $yleg
    rect metal2 [expr {$x - 0.13}] [expr {$yleg - 0.16}] [expr {$x + 0.13}] [expr {$track(REFS) + 0.15}]
}

# Trim units' drains up to TRIM_D in metal2, across the REF bar
foreach name $trim_units {
    set x $xd($name)
    rect metal1 [expr {$x - 0.13}] [expr {$yleg - 0.3}] [expr {$x + 0.13}] [expr {$yleg + 0.3}]
    cut via1 $x $yleg
    rect metal2 [expr {$x - 0.13}] [expr {$yleg - 0.16}] [expr {$x + 0.13}] [expr {$track(TRIM_D) + 0.15}]
}

# Trim switch's source out to the left, away from its gate stub
rect metal1 [expr {$xsource(mts) - 0.13}] [expr {$yc(mts) - 0.13}] [expr {$xc(mts) - $length(mts) / 2.0 - 0.03}] [expr {$yc(mts) + 0.13}]

# Stubs from single devices to their tracks
proc stub {x y0 y1} {
    set end [expr {$y1 > $y0 ? $y1 + 0.16 : $y1 - 0.16}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $end)}] [expr {$x + 0.13}] [expr {max($y0, $end)}]
    cut via1 $x $y1
}
stub $xd(mm2) $ybar $track(MIRIN)
stub $xc(ms) [expr {$yc(ms) + $padtop(ms)}] $track(RAIL)
stub $xd(ms) $yc(ms) $track(MIRIN)
stub $xc(mg) [expr {$yc(mg) + $padtop(mg)}] $track(RAIL)
stub $xd(mg) $yc(mg) $track(REFS)
stub $xd(copy) $yleg $track(TRIG_A)
stub $xsource(mts) $yc(mts) $track(TRIM_D)
stub $xc(mts) [expr {$yc(mts) + $padtop(mts)}] $track(TRIM)
stub $xd(mts) $yc(mts) $track(TRIG_A)
stub $xc(mh) [expr {$yc(mh) + $padtop(mh)}] $track(VGATE)
stub $xd(mh) $yc(mh) $track(TRIG_A)
cut via1 $xc(mrp) $track(VGATE)
cut via1 $xd(mrp) $track(RAIL)
cut via1 $xc(mbp1) $track(TRIG_A)
cut via1 $xd(mbp1) $track(TRIG_B)
cut via1 $xc(mbp2) $track(TRIG_B)
cut via1 $xd(mbp2) $track(TRIG_C)
cut via1 $xc(mbp3) $track(TRIG_C)
cut via1 $xd(mbp3) $track(TRIG_N)

# Tracks in metal2
proc track {net x0 x1} {
    global track
    rect metal2 [expr {$x0 - 0.3}] [expr {$track($net) - 0.15}] [expr {$x1 + 0.3}] [expr {$track($net) + 0.15}]
}
track VGATE [expr {$xleft + 0.3}] $xc(mh)
track RAIL $xd(mrp) $xc(ms)
track REFS $xd(mg) [expr {$xc(d$legs) - $length(leg) / 2.0 - 0.145}]
track MIRIN [expr {min($xd(ms), $xd(mm2))}] [expr {max($xd(ms), $xd(mm2))}]
track TRIM_D $xd([lindex $trim_units 0]) $xsource(mts)
track TRIM $xc(mts) [expr {$xright - 0.3}]
track TRIG_A [expr {min($xdrop(mm3), $xd(copy))}] $xc(mbp1)
track TRIG_B $xd(mbp1) $xc(mbp2)
track TRIG_C $xd(mbp2) $xc(mbp3)
track TRIG_N $xd(mbp3) [expr {$xright - 0.3}]

# Resistor strips in series, joined at alternate ends
proc strip_pad {index side} {
    global xres ystrip pad_offset
    return [list [expr {$xres + $side * $pad_offset}] $ystrip($index)]
}
for {set index 1} {$index < $strips} {incr index} {
    set side [expr {$index % 2 ? 1 : -1}]
    set x [expr {$xres + $side * $pad_offset}]
    rect metal1 [expr {$x - 1.05}] [expr {$ystrip([expr {$index + 1}]) - 0.125}] [expr {$x + 1.05}] [expr {$ystrip($index) + 0.125}]
}

# REF end, up in metal2 to the REF bar at a diode unit's drain stub
lassign [strip_pad 1 -1] x y
rect metal1 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
cut via1 $x $y
rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$yref + 0.16}]
cut via1 $x $yref

# VDD end, out to the right and up to the VDD rail
lassign [strip_pad $strips 1] x y
rect metal1 [expr {$x - 1.0}] [expr {$y - 0.13}] [expr {$xsupply + 0.13}] [expr {$y + 0.13}]
rect metal1 [expr {$xsupply - 0.13}] [expr {$y - 0.13}] [expr {$xsupply + 0.13}] [expr {$yvdd + 0.24}]

# Ports
proc pin {name index layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
pin VDD 1 metal1 $xleft [expr {$yvdd - 0.24}] [expr {$xleft + 1.0}] [expr {$yvdd + 0.24}]
pin VGATE 2 metal2 $xleft [expr {$track(VGATE) - 0.15}] [expr {$xleft + 0.5}] [expr {$track(VGATE) + 0.15}]
pin TRIG_N 3 metal2 [expr {$xright - 0.5}] [expr {$track(TRIG_N) - 0.15}] $xright [expr {$track(TRIG_N) + 0.15}]
pin VSS 4 metal1 $xleft [expr {$yvss - 0.24}] [expr {$xleft + 1.0}] [expr {$yvss + 0.24}]
pin TRIM 5 metal2 [expr {$xright - 0.5}] [expr {$track(TRIM) - 0.15}] $xright [expr {$track(TRIM) + 0.15}]

gds write $top
quit -noprompt
