# Thorac supply detector, drawn from the kit's device generators; lengths in um

set top thorac_detector
drc off

# Device sizes, as in spice/thorac_detector.spice. Placement follows from
# the generated devices, so a new size is an edit of this table only.
# The mirror's three fingers and its two dummies are all drawn as "unit".
set sizes {
    mrp  sky130_fd_pr__pfet_01v8     1    0.15
    mrn  sky130_fd_pr__nfet_01v8     0.42 0.15
    ms   sky130_fd_pr__nfet_01v8     0.42 0.15
    unit sky130_fd_pr__pfet_01v8_lvt 0.42 3
    ml   sky130_fd_pr__nfet_01v8     0.42 4
    mip  sky130_fd_pr__pfet_01v8_lvt 0.7  0.42
    min  sky130_fd_pr__nfet_01v8     0.42 0.15
    mbp1 sky130_fd_pr__pfet_01v8     0.42 0.15
    mbn1 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15
    mbp2 sky130_fd_pr__pfet_01v8     0.42 0.15
    mbn2 sky130_fd_pr__nfet_01v8_lvt 0.42 0.15
}

# Helpers
proc rect {layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc cut {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draws a device into its own cell and returns its guard ring's centre line.
# The generators work only in Magic's default units.
proc device {name kind w l} {
    load thorac_detector_$name -silent
    units default
    set p [sky130::${kind}_defaults]
    dict set p w $w
    dict set p l $l
    if {[string match *pfet* $kind]} {
        dict set p viagt 100
    } else {
        dict set p viagb 100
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

proc place {name x y} {
    global top
    load $top -silent
    units microns
    box values $x $y $x $y
    getcell thorac_detector_$name child 0 0
}

# Devices
foreach {name kind w l} $sizes {
    set ring [device $name $kind $w $l]
    set ringx($name) [lindex $ring 2]
    set ringy($name) [lindex $ring 3]
    set length($name) $l
    set padtop($name) [gate_pad $name top]
    set padbottom($name) [gate_pad $name bottom]
}
set pdevices {mrp mip mbp1 mbp2}
set ndevices {mrn ms ml min mbn1 mbn2}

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
set cursor [column 0.4 mrp mrn]

# Mirror row: dummy, input, output, input, dummy
set units {dummy_left mm1 mm3 mm2 dummy_right}
set pitch [expr {2 * $ringx(unit) + 1.2}]
set index 0
foreach name $units {
    set xc($name) [expr {$cursor + 0.35 + $ringx(unit) + $index * $pitch}]
    set xd($name) [expr {$xc($name) + $ringx(unit) + 0.4}]
    incr index
}
set mirror_end [expr {$xc(dummy_right) + $ringx(unit)}]

# Sensing device and diode load below the mirror, side by side
set xc(ms) [expr {$cursor + 0.35 + $ringx(ms)}]
set xd(ms) [expr {$xc(ms) + $ringx(ms) + 0.4}]
set xc(ml) [expr {$xd(ms) + 0.8 + $ringx(ml)}]
set xd(ml) [expr {$xc(ml) + $ringx(ml) + 0.4}]
set cursor [expr {max($mirror_end, $xd(ml)) + 1.25}]

set cursor [column $cursor mip min]
set cursor [column $cursor mbp1 mbn1]
set cursor [column $cursor mbp2 mbn2]

# The mirror's gate bar meets its MIRIN stub at the right input's drain; the
# diode load's LOAD stub rises through the same tracks, so keep them apart.
if {abs($xd(mm2) - $xd(ml)) < 0.6} {
    error "LOAD stub of the diode load runs into the mirror's MIRIN stub"
}

# Rows, bottom to top: VSS rail, N row, channel, mirror gate bar, P row, VDD rail
set yvss 1.0
set ntop 0
foreach name $ndevices {
    set yc($name) [expr {$yvss + $ringy($name)}]
    set ntop [expr {max($ntop, $yc($name) + $ringy($name))}]
}
set index 0
foreach net {VGATE RAIL TRIG_A TRIG_B TRIG_N MIRIN LOAD} {
    set track($net) [expr {$ntop + 0.8 + 0.7 * $index}]
    incr index
}
set ybar [expr {$track(LOAD) + 0.7}]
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

# Placement
foreach name [concat $pdevices $ndevices] {
    place $name $xc($name) $yc($name)
}
foreach name $units {
    place unit $xc($name) $yunit
}
load $top -silent

# Wells and rails
set xleft [expr {$xc(mrp) - max($ringx(mrp), $ringx(mrn)) - 0.27}]
set xright [expr {$xd(mbp2) + 0.8}]
rect nwell $xleft [expr {$yvdd - $pheight - 0.27}] $xright [expr {$yvdd + 0.27}]
rect metal1 $xleft [expr {$yvdd - 0.24}] $xright [expr {$yvdd + 0.24}]
rect metal1 $xleft [expr {$yvss - 0.24}] $xright [expr {$yvss + 0.24}]

# Strap from a source or drain at x1 to the guard ring's side at x, then to a rail
proc tie {x y x1 rail} {
    rect metal1 [expr {min($x, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $x1) + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $rail)}] [expr {$x + 0.13}] [expr {max($y, $rail)}]
}
foreach name [concat $pdevices $ndevices] {
    set rail [expr {$name in $pdevices ? $yvdd : $yvss}]
    tie [expr {$xc($name) - $ringx($name)}] $yc($name) [expr {$xc($name) - $length($name) / 2.0 - 0.145}] $rail
}
foreach name {mm1 mm3 mm2} {
    tie [expr {$xc($name) - $ringx(unit)}] $yunit [expr {$xc($name) - $length(unit) / 2.0 - 0.145}] $yvdd
}

# Dummies off: gate, source and drain all on VDD
foreach name {dummy_left dummy_right} {
    foreach side {-1 1} {
        set x [expr {$xc($name) + $side * $ringx(unit)}]
        tie $x $yunit [expr {$xc($name) + $side * ($length(unit) / 2.0 + 0.145)}] $yvdd
    }
    rect metal1 [expr {$xc($name) - 0.13}] [expr {$yunit + $padtop(unit)}] [expr {$xc($name) + 0.13}] $yvdd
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

# Inverter columns: drains and gates joined across the channel
foreach {p n} {mrp mrn mip min mbp1 mbn1 mbp2 mbn2} {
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

# Output drain down to LOAD in metal2, under the bar
rect metal1 [expr {$xd(mm3) - 0.13}] [expr {$yunit - 0.16}] [expr {$xd(mm3) + 0.13}] [expr {$yunit + 0.16}]
cut $xd(mm3) $yunit
rect metal2 [expr {$xd(mm3) - 0.13}] $track(LOAD) [expr {$xd(mm3) + 0.13}] [expr {$yunit + 0.16}]
rect metal1 [expr {$xd(mm3) - 0.13}] [expr {$track(LOAD) - 0.2}] [expr {$xd(mm3) + 0.13}] [expr {$track(LOAD) + 0.2}]
cut $xd(mm3) $track(LOAD)

# Diode load, gate to drain
rect metal1 [expr {$xc(ml) - 0.13}] [expr {$yc(ml) + $padtop(ml) - 0.13}] [expr {$xd(ml) + 0.13}] [expr {$yc(ml) + $padtop(ml) + 0.13}]

# Stubs from single devices to their tracks
proc stub {x y0 y1} {
    set end [expr {$y1 > $y0 ? $y1 + 0.16 : $y1 - 0.16}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $end)}] [expr {$x + 0.13}] [expr {max($y0, $end)}]
    cut $x $y1
}
stub $xd(mm2) $ybar $track(MIRIN)
stub $xc(ms) [expr {$yc(ms) + $padtop(ms)}] $track(RAIL)
stub $xd(ms) $yc(ms) $track(MIRIN)
stub $xd(ml) $yc(ml) $track(LOAD)
cut $xc(mrp) $track(VGATE)
cut $xd(mrp) $track(RAIL)
cut $xc(mip) $track(LOAD)
cut $xd(mip) $track(TRIG_A)
cut $xc(mbp1) $track(TRIG_A)
cut $xd(mbp1) $track(TRIG_B)
cut $xc(mbp2) $track(TRIG_B)
cut $xd(mbp2) $track(TRIG_N)

# Tracks in metal2
proc track {net x0 x1} {
    global track
    rect metal2 [expr {$x0 - 0.3}] [expr {$track($net) - 0.15}] [expr {$x1 + 0.3}] [expr {$track($net) + 0.15}]
}
track VGATE [expr {$xleft + 0.3}] $xc(mrp)
track RAIL $xd(mrp) $xc(ms)
track MIRIN [expr {min($xd(ms), $xd(mm2))}] [expr {max($xd(ms), $xd(mm2))}]
track LOAD [expr {min($xd(ml), $xd(mm3))}] $xc(mip)
track TRIG_A $xd(mip) $xc(mbp1)
track TRIG_B $xd(mbp1) $xc(mbp2)
track TRIG_N $xd(mbp2) [expr {$xright - 0.3}]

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

gds write $top
quit -noprompt
