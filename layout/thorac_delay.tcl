# Thorac enable delay, drawn from the kit's device generators; lengths in um

set top thorac_delay
drc off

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
# The generators work only in Magic's default units, so every helper sets the
# units it needs before it touches the box.
proc device {name kind args} {
    load thorac_delay_$name -silent
    units default
    set p [sky130::${kind}_defaults]
    foreach {key value} $args {
        dict set p $key $value
    }
    sky130::${kind}_draw $p
    units microns
    return [property FIXED_BBOX]
}

# Centre of the gate contact on one side of a gate at x
proc gate_pad {name x side} {
    load thorac_delay_$name -silent
    units microns
    if {$side eq "top"} {
        box values [expr {$x - 0.01}] 0 [expr {$x + 0.01}] 20
    } else {
        box values [expr {$x - 0.01}] -20 [expr {$x + 0.01}] 0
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
        getcell thorac_delay_$name child 0 0
    } else {
        getcell thorac_delay_$name $orient child 0 0
    }
}

# Devices
# Both gate contacts are drawn so that each device stays centred on its origin;
# only the one facing the routing channel is wired.
set pfet {topc 1 botc 1 viagt 100}
set nfet {topc 1 botc 1 viagb 100}
array set l {msw 1 mip 0.15 mp1 0.15 mp2 1 cpu1 1 min 0.15 mcl 0.15 mn1 0.5 mn2 0.5 cpu2 1}
array set w {msw 4 mip 0.42 mp1 0.42 mp2 1 cpu1 1 min 1 mcl 2 mn1 0.84 mn2 0.84 cpu2 1}

set ring(msw)  [device msw sky130_fd_pr__pfet_01v8_lvt w $w(msw) l $l(msw) nf 2 {*}$pfet]
set ring(mip)  [device mip sky130_fd_pr__pfet_01v8 w $w(mip) l $l(mip) {*}$pfet]
set ring(mp1)  [device mp1 sky130_fd_pr__pfet_01v8 w $w(mp1) l $l(mp1) {*}$pfet]
set ring(mp2)  [device mp2 sky130_fd_pr__pfet_01v8_lvt w $w(mp2) l $l(mp2) {*}$pfet]
set ring(cpu1) [device cpu1 sky130_fd_pr__pfet_01v8 w $w(cpu1) l $l(cpu1) {*}$pfet]
set ring(min)  [device min sky130_fd_pr__nfet_01v8_lvt w $w(min) l $l(min) {*}$nfet]
set ring(mcl)  [device mcl sky130_fd_pr__nfet_01v8_lvt w $w(mcl) l $l(mcl) {*}$nfet]
set ring(mn1)  [device mn1 sky130_fd_pr__nfet_01v8_lvt w $w(mn1) l $l(mn1) {*}$nfet]
set ring(mn2)  [device mn2 sky130_fd_pr__nfet_01v8_lvt w $w(mn2) l $l(mn2) {*}$nfet]
set ring(cpu2) [device cpu2 sky130_fd_pr__nfet_01v8_lvt w $w(cpu2) l $l(cpu2) {*}$nfet]
device res sky130_fd_pr__res_xhigh_po_0p35 l 44 viagl 100
lassign [device mim sky130_fd_pr__cap_mim_m3_1 w 10 l 10] plate_x0 plate_y0

foreach name [array names ring] {
    set ringx($name) [lindex $ring($name) 2]
    set ringy($name) [lindex $ring($name) 3]
}

# Columns, left to right: P device, N device, and whether the drain leaves
# to the right of the pair
set columns {
    {msw {}   0}
    {mip min  1}
    {{}  mcl  1}
    {mp1 mn1  1}
    {mp2 mn2  1}
    {cpu1 cpu2 0}
}
set cursor 0.4
foreach column $columns {
    lassign $column p n exit
    set half 0
    foreach name [list $p $n] {
        if {$name ne "" && $ringx($name) > $half} {
            set half $ringx($name)
        }
    }
    set x [expr {$cursor + $half + 0.35}]
    set right [expr {$x + $half + ($exit ? 0.55 : 0)}]
    foreach name [list $p $n] {
        if {$name ne ""} {
            set xc($name) $x
            set xd($name) $right
        }
    }
    set cursor [expr {$right + ($exit ? 0.9 : 0.65)}]
}

# Rows, bottom to top: timing resistor, VSS rail, N row, channel, P row, VDD rail
set yres 1.0
set yvss [expr {$yres + 0.74}]
set nbottom [expr {$yvss + 0.6}]
set ntop 0
foreach name {min mcl mn1 mn2 cpu2} {
    set yc($name) [expr {$nbottom + $ringy($name)}]
    set ntop [expr {max($ntop, $nbottom + 2 * $ringy($name))}]
}
set index 0
foreach net {CLEAR DONE RAMP RAMP_B START START_B} {
    set track($net) [expr {$ntop + 0.8 + 0.7 * $index}]
    incr index
}
set pbottom [expr {$track(START_B) + 0.8}]
set pheight 0
foreach name {msw mip mp1 mp2 cpu1} {
    set pheight [expr {max($pheight, 2 * $ringy($name))}]
}
set yvdd [expr {$pbottom + $pheight}]
foreach name {msw mip mp1 mp2 cpu1} {
    set yc($name) [expr {$yvdd - $ringy($name)}]
}

# Gate contacts facing the channel
foreach name {mip mp1 mp2 cpu1} {
    set pad($name) [expr {$yc($name) + [gate_pad $name 0 bottom]}]
}
foreach name {min mcl mn1 mn2 cpu2} {
    set pad($name) [expr {$yc($name) + [gate_pad $name 0 top]}]
}
set gate_msw [expr {$l(msw) / 2.0 + 0.145}]
set pad(msw) [expr {$yc(msw) + [gate_pad msw $gate_msw bottom]}]

# Timing resistor below the N row; its contact ends are 23 um either side
set xres [expr {$xc(msw) + 23.0}]
set xtop [expr {$xres - 23.0}]
set xramp [expr {$xres + 23.0}]

# MIM capacitor at the right, its metal3 plate 0.6 um clear of the RAMP riser
set xmim [expr {$xramp - 0.6 + $plate_x0}]
set ymim [expr {$yvss + 1.4 - $plate_y0}]

# Placement
load $top -silent
foreach name [array names yc] {
    place $name $xc($name) $yc($name)
}
place res $xres $yres 90
place mim $xmim $ymim
load $top -silent

# Wells and rails
set xleft [expr {$xc(msw) - $ringx(msw) - 0.27}]
set xright [expr {$xc(cpu1) + $ringx(cpu1) + 0.27}]
rect nwell $xleft [expr {$yvdd - $pheight - 0.27}] $xright [expr {$yvdd + 0.27}]
rect metal1 $xleft [expr {$yvdd - 0.24}] $xright [expr {$yvdd + 0.24}]
rect metal1 [expr {$xres - 24.6}] [expr {$yvss - 0.15}] [expr {$xres + 24.6}] [expr {$nbottom + 0.15}]

# Sources to the rails, over the guard rings' sides
proc tie {x y x1 rail} {
    rect metal1 [expr {min($x, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $x1) + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $rail)}] [expr {$x + 0.13}] [expr {max($y, $rail)}]
}
foreach name {mip mp1 mp2 cpu1 min mcl mn1 mn2 cpu2} {
    set rail [expr {$name in {mip mp1 mp2 cpu1} ? $yvdd : $yvss}]
    set x1 [expr {$xc($name) - $l($name) / 2.0 - 0.145}]
    if {$name in {cpu1 cpu2}} {
        set x1 [expr {$xc($name) + $l($name) / 2.0 + 0.145}]
    }
    tie [expr {$xc($name) - $ringx($name)}] $yc($name) $x1 $rail
}
set xs [expr {$l(msw) + 0.29}]
foreach side {-1 1} {
    tie [expr {$xc(msw) + $side * $ringx(msw)}] $yc(msw) [expr {$xc(msw) + $side * $xs}] $yvdd
}

# Unused gate contacts, grown to metal1's minimum area
foreach name {mip mp1 mp2 min mcl mn1 mn2} {
    set side [expr {$name in {mip mp1 mp2} ? "top" : "bottom"}]
    set y [expr {$yc($name) + [gate_pad $name 0 $side]}]
    load $top -silent
    rect metal1 [expr {$xc($name) - 0.2}] [expr {$y - 0.115}] [expr {$xc($name) + 0.2}] [expr {$y + 0.115}]
}

# Drains out to the right of each pair
foreach name {mip min mcl mp1 mn1 mp2 mn2} {
    set y $yc($name)
    rect metal1 [expr {$xc($name) + $l($name) / 2.0 + 0.03}] [expr {$y - 0.13}] [expr {$xd($name) + 0.13}] [expr {$y + 0.13}]
}
foreach pair {{mip min} {mp1 mn1} {mp2 mn2}} {
    lassign $pair p n
    rect metal1 [expr {$xd($p) - 0.13}] [expr {$yc($n) - 0.13}] [expr {$xd($p) + 0.13}] [expr {$yc($p) + 0.13}]
    rect metal1 [expr {$xc($p) - 0.13}] $pad($n) [expr {$xc($p) + 0.13}] $pad($p)
}

# Stubs from single devices to their tracks
proc stub {x y0 y1} {
    set end [expr {$y1 > $y0 ? $y1 + 0.16 : $y1 - 0.16}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $end)}] [expr {$x + 0.13}] [expr {max($y0, $end)}]
    cut via1 $x $y1
}
set xgate_msw [expr {$xc(msw) + 0.9}]
rect metal1 [expr {$xc(msw) - 1.0}] [expr {$pad(msw) - 0.115}] [expr {$xc(msw) + 1.0}] [expr {$pad(msw) + 0.115}]
stub $xgate_msw $pad(msw) $track(START_B)
stub $xc(mcl) $pad(mcl) $track(CLEAR)
stub $xd(mcl) $yc(mcl) $track(RAMP)
stub $xc(cpu1) $pad(cpu1) $track(RAMP_B)
stub $xc(cpu2) $pad(cpu2) $track(DONE)
cut via1 $xc(mip) $track(START)
cut via1 $xd(mip) $track(START_B)
cut via1 $xc(mp1) $track(RAMP)
cut via1 $xd(mp1) $track(RAMP_B)
cut via1 $xc(mp2) $track(RAMP_B)
cut via1 $xd(mp2) $track(DONE)

# Tracks in metal2
proc track {net x0 x1} {
    global track
    rect metal2 [expr {$x0 - 0.3}] [expr {$track($net) - 0.15}] [expr {$x1 + 0.3}] [expr {$track($net) + 0.15}]
}
track START [expr {$xc(mip) - 0.5}] $xc(mip)
track START_B $xgate_msw $xd(mip)
track CLEAR [expr {$xc(mcl) - 0.5}] $xc(mcl)
track RAMP $xd(mcl) $xramp
track RAMP_B $xd(mp1) $xc(cpu1)
track DONE $xd(mp2) [expr {$xc(cpu2) + 0.5}]

# TOP, from the switch's drain down to the resistor
rect metal1 [expr {$xc(msw) - 0.13}] [expr {$yc(msw) - 0.16}] [expr {$xc(msw) + 0.13}] [expr {$yc(msw) + 0.16}]
cut via1 $xc(msw) $yc(msw)
rect metal2 [expr {$xtop - 0.13}] [expr {$yres - 0.16}] [expr {$xtop + 0.13}] [expr {$yc(msw) + 0.16}]
rect metal1 [expr {$xtop - 0.3}] [expr {$yres - 0.16}] [expr {$xtop + 0.3}] [expr {$yres + 0.16}]
cut via1 $xtop $yres

# RAMP, from the resistor up to its track
rect metal2 [expr {$xramp - 0.13}] [expr {$yres - 0.16}] [expr {$xramp + 0.13}] $track(RAMP)
rect metal1 [expr {$xramp - 0.3}] [expr {$yres - 0.16}] [expr {$xramp + 0.3}] [expr {$yres + 0.16}]
cut via1 $xramp $yres

# RAMP to the top plate. Its metal3 pad stays 1.5 um from the bottom plate,
# beyond the 1.34 um that the MIM asks of unrelated metal3 (capm.11).
set xstack [expr {$xmim + $plate_x0 - 1.8}]
rect metal3 [expr {$xstack - 0.8}] [expr {$track(RAMP) - 0.3}] [expr {$xstack + 0.25}] [expr {$track(RAMP) + 0.3}]
cut via2 [expr {$xstack - 0.5}] $track(RAMP)
cut via3 $xstack $track(RAMP)
rect metal4 [expr {$xstack - 0.25}] [expr {$track(RAMP) - 0.3}] [expr {$xmim + $plate_x0 + 0.6}] [expr {$track(RAMP) + 0.3}]

# Bottom plate down to the VSS rail
rect metal3 [expr {$xmim - 3.0}] [expr {$yvss - 0.3}] [expr {$xmim - 1.0}] [expr {$ymim + $plate_y0 + 0.2}]
rect metal2 [expr {$xmim - 2.8}] [expr {$yvss - 0.25}] [expr {$xmim - 1.2}] [expr {$yvss + 0.25}]
cut via1 [expr {$xmim - 2.5}] $yvss
cut via2 [expr {$xmim - 1.5}] $yvss

# Ports
proc pin {name index layer x0 y0 x1 y1} {
    units microns
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
pin VDD 1 metal1 $xleft [expr {$yvdd - 0.24}] [expr {$xleft + 1.0}] [expr {$yvdd + 0.24}]
pin START 2 metal2 [expr {$xc(mip) - 0.8}] [expr {$track(START) - 0.15}] [expr {$xc(mip) - 0.3}] [expr {$track(START) + 0.15}]
pin CLEAR 3 metal2 [expr {$xc(mcl) - 0.8}] [expr {$track(CLEAR) - 0.15}] [expr {$xc(mcl) - 0.3}] [expr {$track(CLEAR) + 0.15}]
pin DONE 4 metal2 [expr {$xc(cpu2) + 0.3}] [expr {$track(DONE) - 0.15}] [expr {$xc(cpu2) + 0.8}] [expr {$track(DONE) + 0.15}]
pin VSS 5 metal1 [expr {$xres - 24.6}] [expr {$yvss - 0.15}] [expr {$xres - 23.6}] [expr {$nbottom + 0.15}]

gds write $top
quit -noprompt
