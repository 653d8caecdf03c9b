# Thorac shutdown detector, drawn from the kit's device generators; lengths in um

set top thorac_shutdown
drc off

# Device sizes, as in spice/thorac_shutdown.spice, named as its instances
# without the X. XMS and XMS2 are both drawn from the one "stack" cell.
# Every device is one finger, as in the schematic: the models are binned by
# finger width, and four fingers of 4 um for XMFB lowered the release by
# 1.6 mV at ss_cold. XMFB lies on its side under the capacitor.
set sizes {
    stack sky130_fd_pr__nfet_01v8_lvt 0.6 1.5
    mf    sky130_fd_pr__nfet_01v8_lvt 1   0.5
    mk    sky130_fd_pr__nfet_01v8_lvt 7   0.5
    mfb   sky130_fd_pr__nfet_01v8_lvt 16  0.5
    mp    sky130_fd_pr__pfet_01v8     1   0.15
}

# Matching. V_sd is the stack's current against the current of XR1, so the
# two stack devices are copies of one cell, side by side in one orientation,
# with the feedback device and the stack cut next to them in the same
# orientation. The resistors need no ratio, and all their strips share one
# width and direction.

# Resistors as snakes of 20 strips of 0.35 um, each in its own guard ring,
# left to right XRF, XR1 and XRK. Magic extracts XRF and XR1 as
# l = 1100.07 um and XRK as l = 1180.07 um. The strips are drawn short of
# 55 and 59 um because the two ends add 1.2 um and each bend 0.13 um.
set strips 20
set length(resf) 54.82
set length(res1) 54.82
set length(resk) 58.82
set strip_pitch 0.83

# Helpers
proc rect {layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc cut {type x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draws a device into its own cell and returns its guard ring's centre line.
# The generators work only in Magic's default units.
proc device {name kind args} {
    load thorac_shutdown_$name -silent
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
proc span {name type x y0 y1} {
    load thorac_shutdown_$name -silent
    units microns
    box values [expr {$x - 0.01}] $y0 [expr {$x + 0.01}] $y1
    select clear
    select area $type
    set b [select bbox]
    select clear
    return [list [lindex $b 1] [lindex $b 3]]
}

# Offset of the top gate contact above the device's centre
proc gate_pad {name} {
    lassign [span $name polycont 0 0 20] y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

proc place {name x y {orient 0}} {
    global top
    load $top -silent
    units microns
    box values $x $y $x $y
    if {$orient == 0} {
        getcell thorac_shutdown_$name child 0 0
    } else {
        getcell thorac_shutdown_$name $orient child 0 0
    }
}

# Devices. Turned a quarter clockwise, XMFB's right side, with its vias,
# becomes the bottom, on the VSS rail.
foreach {name kind w l} $sizes {
    set guard viagb
    if {$name in {mp mfb}} {
        set guard [dict get {mp viagl mfb viagr} $name]
    }
    set ring [device $name $kind w $w l $l $guard 100]
    set ringx($name) [lindex $ring 2]
    set ringy($name) [lindex $ring 3]
    set length($name) $l
    set padtop($name) [gate_pad $name]
}

# Resistors. The snake generator takes its end contacts only up to li, so
# each end, both at the bottom, gets the mcon and metal1 of a plain strip.
set last_strip [expr {($strips - 1) / 2.0 * $strip_pitch}]
foreach name {resf res1 resk} {
    set options [expr {$name eq "resk" ? {viagl 100} : {viagl 100 viagr 100}}]
    set ring [device $name sky130_fd_pr__res_xhigh_po_0p35 l $length($name) nx $strips snake 1 {*}$options]
    set ringx($name) [lindex $ring 2]
    set ringy($name) [lindex $ring 3]
    lassign [span $name xpc $last_strip -$ringy($name) 0] y0 y1
    set contact($name) [expr {($y0 + $y1) / 2.0}]
    load thorac_shutdown_$name -silent
    foreach x [list -$last_strip $last_strip] {
        rect mcon [expr {$x - 0.095}] [expr {$y0 + 0.09}] [expr {$x + 0.095}] [expr {$y1 - 0.085}]
        rect metal1 [expr {$x - 0.125}] [expr {$y0 + 0.03}] [expr {$x + 0.125}] [expr {$y1 - 0.025}]
    }
}
lassign [device mim sky130_fd_pr__cap_mim_m3_1 w 5 l 5] plate_x0 plate_y0
foreach name {ms2 ms} {
    foreach table {ringx ringy length padtop} {
        set ${table}($name) [set ${table}(stack)]
    }
}

# Row, left to right: the feedback pull-down on its side, the feedback
# device, the cut, the stack and the pfet. A stub leaves at xs left of a
# device or at xd right of it.
proc column {cursor name left right} {
    global ringx xc xs xd
    set x [expr {$cursor + ($left ? 0.8 : 0) + 0.35 + $ringx($name)}]
    set xc($name) $x
    set xs($name) [expr {$x - $ringx($name) - 0.4}]
    set xd($name) [expr {$x + $ringx($name) + 0.55}]
    return [expr {$x + $ringx($name) + ($right ? 1.35 : 0.65)}]
}
set xguard 0.4
set xc(mfb) [expr {$xguard + 0.85 + $ringy(mfb)}]
set cursor [expr {$xc(mfb) + $ringy(mfb) + 0.65}]
set cursor [column $cursor mf 1 1]
set cursor [column $cursor mk 0 1]
set cursor [column $cursor ms2 1 0]
set cursor [expr {$cursor + 0.35}]
set cursor [column $cursor ms 0 1]
set cursor [expr {$cursor + 0.5}]
set cursor [column $cursor mp 0 1]
set row_end $cursor

# Rows, bottom to top: VSS rail, devices, channel, landing row, VDD rail, resistors
set yvss 0.5
set ntop 0
foreach name {mf mk ms2 ms} {
    set yc($name) [expr {$yvss + $ringy($name)}]
    set ntop [expr {max($ntop, $yc($name) + $ringy($name))}]
}
set yc(mfb) [expr {$yvss + $ringx(mfb)}]
set yc(mp) [expr {$ntop - $ringy(mp)}]

# Capacitor over the right of XMFB
set xmim [expr {$xc(mfb) + $ringy(mfb) - 0.2 + $plate_x0}]
set ymim [expr {$yc(mfb) + $ringx(mfb) + 0.6 - $plate_y0}]

set index 0
foreach net {N2 FB SHDN LAG} {
    set track($net) [expr {$ntop + 0.8 + 0.7 * $index}]
    incr index
}
set yland [expr {$track(LAG) + 0.7}]
set yvdd [expr {$yland + 0.7}]

if {$ymim - $plate_y0 > $ntop} {
    error "the capacitor rises above the row"
}
# The capacitor's stack to LAG must stay 1.5 um from the bottom plate (capm.11)
if {$track(LAG) - 0.3 < $ymim - $plate_y0 + 1.5} {
    error "LAG's metal3 pad runs into the capacitor's bottom plate"
}

# Resistors above the VDD rail, bottoms aligned, so that every contact end
# lies at one height
set ring_bottom [expr {$yvdd + 0.84}]
set xres(resf) [expr {$xguard + $ringx(resf)}]
set xres(res1) [expr {$xres(resf) + $ringx(resf) + 1.0 + $ringx(res1)}]
set xres(resk) [expr {$xres(res1) + $ringx(res1) + 1.0 + $ringx(resk)}]
foreach name {resf res1 resk} {
    set yres($name) [expr {$ring_bottom + $ringy($name)}]
    set ypad($name) [expr {$yres($name) + $contact($name)}]
}
proc strip {name index} {
    global xres strips strip_pitch
    return [expr {$xres($name) + ($index - ($strips + 1) / 2.0) * $strip_pitch}]
}
set xright [expr {max($xres(resk) + $ringx(resk), $row_end) + 0.3}]

# Placement
foreach name {mf mk mp} {
    place $name $xc($name) $yc($name)
}
place mfb $xc(mfb) $yc(mfb) 90
foreach name {ms2 ms} {
    place stack $xc($name) $yc($name)
}
place mim $xmim $ymim
foreach name {resf res1 resk} {
    place $name $xres($name) $yres($name)
}
load $top -silent

# Rails
rect metal1 [expr {$xguard - 0.13}] [expr {$yvss - 0.24}] $row_end [expr {$yvss + 0.24}]
rect metal1 [expr {$xguard + 0.6}] [expr {$yvdd - 0.24}] $xright [expr {$yvdd + 0.24}]

# Resistor rings to VSS: neighbouring rings joined, and the left one down to
# the rail, left of the VDD rail
rect metal1 [expr {$xguard - 0.13}] $yvss [expr {$xguard + 0.13}] [expr {$ring_bottom + 2.0}]
foreach {left right} {resf res1 res1 resk} {
    set x0 [expr {$xres($left) + $ringx($left) - 0.115}]
    set x1 [expr {$xres($right) - $ringx($right) + 0.115}]
    rect metal1 $x0 [expr {$yres($left) - 5.0}] $x1 [expr {$yres($left) + 5.0}]
}

# Strap from a source at x1 to the guard ring's side at x, then to a rail
proc tie {x y x1 rail} {
    rect metal1 [expr {min($x, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $x1) + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $rail)}] [expr {$x + 0.13}] [expr {max($y, $rail)}]
}

# Metal1 from y0 up to a via on the track at y1. A narrow stub widens at
# its via.
proc stub {x y0 y1 {half 0.13}} {
    set end [expr {$y1 > $y0 ? $y1 + 0.16 : $y1 - 0.16}]
    rect metal1 [expr {$x - $half}] [expr {min($y0, $end)}] [expr {$x + $half}] [expr {max($y0, $end)}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y1 + 0.16}]
    cut via1 $x $y1
}

# Via with metal1 long enough past it for its enclosure
proc landing {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    cut via1 $x $y
}

# Metal2 between vias, likewise
proc hbar {x0 x1 y} {
    rect metal2 [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.15}]
}
proc vbar {x y0 y1} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.3}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.3}]
}

# Feedback pull-down on its side: source stripe below, strapped to the
# ring's VSS side; drain stripe above, up to FB; gate up to SHDN from the
# contact at its left end
set stripe [expr {$length(mfb) / 2.0 + 0.145}]
set ybottom [expr {$yc(mfb) - $ringx(mfb)}]
foreach offset {-6 0 6} {
    set x [expr {$xc(mfb) + $offset}]
    rect metal1 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] [expr {$yc(mfb) - $stripe}]
}
set xgate(mfb) [expr {$xc(mfb) - $padtop(mfb)}]
set xdrain(mfb) [expr {$xgate(mfb) + 2.0}]
stub $xdrain(mfb) [expr {$yc(mfb) + $stripe}] $track(FB)
stub $xgate(mfb) $yc(mfb) $track(SHDN) 0.115

# Single devices: source left, drain right
proc source_out {name} {
    global xc xs yc length
    set x1 [expr {$xc($name) - $length($name) / 2.0 - 0.145}]
    rect metal1 [expr {$xs($name) - 0.13}] [expr {$yc($name) - 0.13}] [expr {$x1 + 0.13}] [expr {$yc($name) + 0.13}]
}
proc drain_out {name} {
    global xc xd yc length
    set x0 [expr {$xc($name) + $length($name) / 2.0 + 0.03}]
    rect metal1 $x0 [expr {$yc($name) - 0.13}] [expr {$xd($name) + 0.13}] [expr {$yc($name) + 0.13}]
}
proc gate_stub {name net} {
    global xc yc padtop track
    stub $xc($name) [expr {$yc($name) + $padtop($name)}] $track($net)
}

# Feedback device
source_out mf
drain_out mf
stub $xs(mf) $yc(mf) $track(N2)
stub $xd(mf) $yc(mf) $track(SHDN)
gate_stub mf FB

# Stack cut
tie [expr {$xc(mk) - $ringx(mk)}] $yc(mk) [expr {$xc(mk) - $length(mk) / 2.0 - 0.145}] $yvss
drain_out mk
stub $xd(mk) $yc(mk) $track(N2)
gate_stub mk LAG

# Stack: XMS2 from N2, into XMS beside it, gates up to the VDD rail
source_out ms2
stub $xs(ms2) $yc(ms2) $track(N2)
set x0 [expr {$xc(ms2) + $length(ms2) / 2.0 + 0.03}]
set x1 [expr {$xc(ms) - $length(ms) / 2.0 - 0.03}]
rect metal1 $x0 [expr {$yc(ms) - 0.13}] $x1 [expr {$yc(ms) + 0.13}]
drain_out ms
stub $xd(ms) $yc(ms) $track(SHDN)
foreach name {ms2 ms} {
    set y [expr {$yc($name) + $padtop($name)}]
    rect metal1 [expr {$xc($name) - 0.13}] $y [expr {$xc($name) + 0.13}] $yvdd
}

# pfet: source and ring up to the VDD rail, the unused gate contact grown
# to metal1's minimum area
tie [expr {$xc(mp) - $ringx(mp)}] $yc(mp) [expr {$xc(mp) - $length(mp) / 2.0 - 0.145}] $yvdd
drain_out mp
stub $xd(mp) $yc(mp) $track(SHDN)
gate_stub mp LAG
set y [expr {$yc(mp) - $padtop(mp)}]
rect metal1 [expr {$xc(mp) - 0.2}] [expr {$y - 0.115}] [expr {$xc(mp) + 0.2}] [expr {$y + 0.115}]

# Capacitor: bottom plate down to XMFB's VSS side on the rail; top plate up
# through metal4 to LAG, its metal3 pad clear of the bottom plate
rect metal3 [expr {$xmim - 3.0}] [expr {$yvss - 0.3}] [expr {$xmim - 1.0}] [expr {$ymim + $plate_y0 + 0.2}]
rect metal2 [expr {$xmim - 2.8}] [expr {$yvss - 0.25}] [expr {$xmim - 1.2}] [expr {$yvss + 0.25}]
cut via1 [expr {$xmim - 2.5}] $yvss
cut via2 [expr {$xmim - 1.5}] $yvss
set xstack [expr {$xmim - 0.5}]
rect metal4 [expr {$xstack - 0.3}] [expr {$ymim + 1.0}] [expr {$xstack + 0.3}] [expr {$track(LAG) + 0.3}]
cut via3 $xstack $track(LAG)
rect metal3 [expr {$xstack - 0.8}] [expr {$track(LAG) - 0.3}] [expr {$xstack + 0.25}] [expr {$track(LAG) + 0.3}]
cut via2 [expr {$xstack - 0.5}] $track(LAG)

# VDD ends down to the rail
foreach {name index} [list resf $strips res1 1 resk $strips] {
    set x [strip $name $index]
    rect metal1 [expr {$x - 0.13}] $yvdd [expr {$x + 0.13}] $ypad($name)
}

# Other ends down across the VDD rail in metal2, then in metal1 from the
# landing row to their tracks
proc drop {name index net} {
    global ypad yland track
    set x [strip $name $index]
    landing $x $ypad($name)
    vbar $x $yland $ypad($name)
    landing $x $yland
    stub $x $yland $track($net)
    return $x
}
set xdrop(FB) [drop resf 1 FB]
set xdrop(SHDN) [drop res1 $strips SHDN]
set xdrop(LAG) [drop resk 1 LAG]

# Tracks in metal2
proc track {net x0 x1} {
    global track
    hbar $x0 $x1 $track($net)
}
track N2 $xs(mf) $xs(ms2)
track FB [expr {min($xdrop(FB), $xdrain(mfb))}] $xc(mf)
track SHDN $xgate(mfb) [expr {max($xd(mp), $xdrop(SHDN))}]
track LAG [expr {$xstack - 0.5}] [expr {max($xdrop(LAG), $xc(mp))}]

# Ports
proc pin {name index layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
pin VDD 1 metal1 [expr {$xright - 1.0}] [expr {$yvdd - 0.24}] $xright [expr {$yvdd + 0.24}]
set x [expr {max($xd(mp), $xdrop(SHDN))}]
pin SHDN 2 metal2 [expr {$x - 0.35}] [expr {$track(SHDN) - 0.15}] [expr {$x + 0.15}] [expr {$track(SHDN) + 0.15}]
pin VSS 3 metal1 [expr {$xguard - 0.13}] [expr {$yvss - 0.24}] [expr {$xguard + 0.87}] [expr {$yvss + 0.24}]

gds write $top
quit -noprompt
