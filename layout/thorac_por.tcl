# Thorac power-on reset macro, the five drawn blocks placed and wired; lengths in um

set top thorac_por
drc off

# Blocks, named as the instances in spice/thorac_por.spice. Each is read
# from its own GDS, and its outline and pins are taken from there, so a
# redrawn block moves its wiring with it.
set blocks {
    XRECT thorac_rectifier
    XDET  thorac_detector
    XDLY  thorac_delay
    XSHD  thorac_shutdown
    XLOG  thorac_logic
}

# Channel between the logic and the detector, metal4 tracks bottom to top;
# nets on one track must not overlap. RST takes the lowest track to keep its
# run beside SHDN short, since SHDN is pulled up through 8 MOhm. The empty
# track keeps VGATE, the one long net, off EN and RST.
set tracks {
    {RST}
    {EN}
    {}
    {VGATE}
    {TRIG_N SHDN}
}

# Channel between the delay and the logic
set delay_tracks {
    {DONE}
    {CLEAR}
    {START}
}

# The supplies carry the rectifier's load, about 90 uA DC and a few hundred
# uA while the storage capacitor charges. Every piece on the rectifier's
# path is sized for 1 mA at the kit's limits at 90 C: 2.8 mA/um of metal1,
# 6.8 mA/um of metal3 and metal4, 0.29 mA a via1 cut and 0.48 mA a via2 or
# via3 cut. Branches are 1 um of metal4 and the stacks 2 um squares; the
# 2 um spines and straps are kept wide for their drop, not their current.
set spine 2.0
set branch 1.0
set pad 2.0
set wire 0.5
set pitch 1.0
set gap 6.0

# Helpers
proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    units microns
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pads on each metal from one to another, vias between, 0.1 inside the pads
set metals {metal1 metal2 metal3 metal4}
set vias {via1 via2 via3}
proc stack {x y from to size} {
    global metals vias
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set level $low} {$level <= $high} {incr level} {
        square [lindex $metals $level] $x $y $size
        if {$level < $high} {
            square [lindex $vias $level] $x $y [expr {$size - 0.2}]
        }
    }
}

proc centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Outlines and pins of the blocks
foreach {instance cell} $blocks {
    set cellname($instance) $cell
    gds read $cell.gds
    load $cell -silent
    units microns
    select top cell
    set outline($instance) [box values]
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        set found [box values]
        select clear
        select area labels
        set pinlayer($instance,$name) [lindex [setlabel layer] 0]
        select clear
        set pin($instance,$name) $found
    }

    # Extent of the block's own metal3 and metal4, from a flat copy
    flatten flat_$cell
    load flat_$cell -silent
    foreach layer {metal3 metal4} {
        box values {*}$outline($instance)
        select clear
        select area $layer
        if {[catch {select bbox} found]} {
            set found {0 0 0 0}
        }
        select clear
        if {[lindex $found 2] > [lindex $found 0]} {
            set reach($instance,$layer) $found
        }
    }
    cellname delete flat_$cell
}

proc size {instance} {
    global outline
    lassign $outline($instance) x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Places a block with its outline's lower left corner at x y, mirrored left
# to right if asked, and moves its outline and pins to the top cell's
# coordinates
proc place {instance x y {mirror 0}} {
    global top outline pin reach cellname
    lassign $outline($instance) x0 y0 x1 y1
    set dx [snap [expr {$x - $x0}]]
    set dy [snap [expr {$y - $y0}]]
    load $top -silent
    units microns
    box values $dx $dy $dx $dy
    getcell $cellname($instance) child 0 0
    identify $instance
    if {$mirror} {
        sideways
    }
    set left [expr {$x0 + $dx}]
    set right [expr {$x1 + $dx}]
    set outline($instance) [list $left [expr {$y0 + $dy}] $right [expr {$y1 + $dy}]]
    foreach table {pin reach} {
        foreach key [array names $table $instance,*] {
            lassign [set ${table}($key)] px0 py0 px1 py1
            set px0 [expr {$px0 + $dx}]
            set px1 [expr {$px1 + $dx}]
            if {$mirror} {
                lassign [list [expr {$left + $right - $px1}] [expr {$left + $right - $px0}]] px0 px1
            }
            set ${table}($key) [list $px0 [expr {$py0 + $dy}] $px1 [expr {$py1 + $dy}]]
        }
    }
}

# Distance of a pin's centre from the left of its block's outline
proc offset {instance net} {
    global outline pin
    return [expr {[lindex [centre $pin($instance,$net)] 0] - [lindex $outline($instance) 0]}]
}

proc edge {instance side} {
    global outline
    return [lindex $outline($instance) [dict get {left 0 bottom 1 right 2 top 3} $side]]
}

# Floorplan. The detector has TRIG_N on its right and VGATE on its left, so
# one of the two must run its length, and we keep TRIG_N short because it is
# on the turn-on path. The logic is mirrored under the detector's right end,
# its TRIG_N pin under the detector's. The delay, also mirrored, sits under
# the logic's START, CLEAR and DONE pins across a channel of its own. The
# rectifier takes the top left and the shutdown detector the top right, its
# SHDN pin over the logic's. The spines run up the left side.
set vss_spine 1.0
set vdd_spine [expr {$vss_spine + $spine + 1.0}]
set xleft [expr {$vdd_spine + $spine + 7.0}]
set ybottom [expr {$spine + 2.0}]

lassign [size XLOG] logic_width logic_height
lassign [size XDLY] delay_width delay_height
lassign [size XDET] detector_width detector_height

set ylower [expr {$ybottom + $delay_height + 1.5}]
set ylogic [expr {$ylower + [llength $delay_tracks] * $pitch + 1.5}]
set ychannel [expr {$ylogic + $logic_height + 1.5}]
set ydetector [expr {$ychannel + [llength $tracks] * $pitch + 1.5}]
set yupper [expr {$ydetector + $detector_height + 4.0}]

# The logic's right edge is set by the top row, where the shutdown
# detector's SHDN pin must come over the logic's. Note that a mirrored
# block's pins lie as far from its right edge as they lay from its left.
place XRECT $xleft $yupper
set xlogic [expr {max([edge XRECT right] + $gap + [offset XSHD SHDN] + [offset XLOG SHDN], $xleft + $detector_width) - $logic_width}]
place XLOG $xlogic $ylogic 1
place XDET [expr {[edge XLOG right] - $detector_width}] $ydetector
place XSHD [expr {[lindex [centre $pin(XLOG,SHDN)] 0] - [offset XSHD SHDN]}] $yupper

# The delay goes where its pins need the least jog in total, the median of
# the places that would line up each one with the logic's
set candidates {}
foreach net {START CLEAR DONE} {
    lappend candidates [expr {[lindex [centre $pin(XLOG,$net)] 0] - ($delay_width - [offset XDLY $net])}]
}
place XDLY [lindex [lsort -real $candidates] 1] $ybottom 1
load $top -silent
if {[edge XDLY right] + 3.0 > [edge XLOG right]} {
    error "the delay reaches under the logic's VSS drop"
}

set xright [expr {max([edge XRECT right] + 2.0, [edge XSHD right] + 4.0, [edge XDET right] + 4.5, [edge XLOG right] + 4.0) + 1.0}]
set ytop [expr {max([edge XRECT top], [edge XSHD top]) + 2.0 + $spine}]

# Wires over the blocks stay 0.5 clear of their own metal3 and metal4
proc route {layer x0 y0 x1 y1} {
    global blocks outline reach
    foreach {instance cell} $blocks {
        if {![info exists reach($instance,$layer)]} {
            continue
        }
        lassign $reach($instance,$layer) bx0 by0 bx1 by1
        if {min($x0, $x1) < $bx1 + 0.5 && $bx0 - 0.5 < max($x0, $x1) && min($y0, $y1) < $by1 + 0.5 && $by0 - 0.5 < max($y0, $y1)} {
            error "a $layer wire at $x0 $y0 $x1 $y1 runs into the $layer of $instance"
        }
    }
    rect $layer $x0 $y0 $x1 $y1
}

# Supply pins of the blocks: each rail is taken out of its block in its own
# metal to a stack clear of the outline, on whichever side the pin lies
proc tap {instance net to} {
    global pin pinlayer outline pad
    lassign $pin($instance,$net) x0 y0 x1 y1
    if {$instance eq "XRECT" && $y1 - $y0 < 1.0 / 2.8} {
        error "the rectifier's $net pin is too narrow in metal1 for 1 mA"
    }
    lassign $outline($instance) left bottom right top
    lassign [centre $pin($instance,$net)] x y
    if {$x - $left < $right - $x} {
        set xstack [expr {$left - 3.0}]
        rect $pinlayer($instance,$net) [expr {$xstack + 0.5}] $y0 $x1 $y1
    } else {
        set xstack [expr {$right + 3.0}]
        rect $pinlayer($instance,$net) $x0 $y0 [expr {$xstack - 0.5}] $y1
    }
    stack $xstack $y $pinlayer($instance,$net) $to $pad
    return [list $xstack $y]
}

# Branch in metal4 from a spine to a stack
proc feed {spine_x xstack y} {
    global spine branch
    set half [expr {$branch / 2.0}]
    route metal4 $spine_x [expr {$y - $half}] $xstack [expr {$y + $half}]
    rect via3 [expr {$spine_x + 0.1}] [expr {$y - $half + 0.1}] [expr {$spine_x + $spine - 0.1}] [expr {$y + $half - 0.1}]
}

# Riser in metal3 from a stack up to the top strap
proc riser {xstack y} {
    global spine ytop
    set x0 [expr {$xstack - $spine / 2.0}]
    set x1 [expr {$xstack + $spine / 2.0}]
    route metal3 $x0 [expr {$y - $spine / 2.0}] $x1 $ytop
    rect via3 [expr {$x0 + 0.1}] [expr {$ytop - $spine + 0.1}] [expr {$x1 - 0.1}] [expr {$ytop - 0.1}]
}

# VSS: bottom strap, left spine and branches
rect metal4 0 0 $xright $spine
set vss_top 0
foreach instance {XDET XSHD XRECT} {
    lassign [tap $instance VSS metal4] xstack y
    feed $vss_spine $xstack $y
    set vss_top [expr {max($vss_top, $y + $branch / 2.0)}]
}
rect metal3 $vss_spine 0 [expr {$vss_spine + $spine}] $vss_top
rect via3 [expr {$vss_spine + 0.1}] 0.1 [expr {$vss_spine + $spine - 0.1}] [expr {$spine - 0.1}]

# The delay's VSS stack reaches straight down to the bottom strap
lassign [tap XDLY VSS metal4] xstack y
rect metal4 [expr {$xstack - $pad / 2.0}] 0 [expr {$xstack + $pad / 2.0}] $y

# The logic's VSS stack also reaches straight down, beside the delay
lassign [tap XLOG VSS metal4] xstack y
rect metal4 [expr {$xstack - $pad / 2.0}] 0 [expr {$xstack + $pad / 2.0}] $y

# VDD: top strap, left spine and branches, and risers from the shutdown
# detector's pin on its right and from the rectifier's on its left
rect metal4 0 [expr {$ytop - $spine}] $xright $ytop
set vdd_bottom $ytop
foreach instance {XLOG XDLY XDET} {
    lassign [tap $instance VDD metal4] xstack y
    feed $vdd_spine $xstack $y
    set vdd_bottom [expr {min($vdd_bottom, $y - $branch / 2.0)}]
}
rect metal3 $vdd_spine $vdd_bottom [expr {$vdd_spine + $spine}] $ytop
rect via3 [expr {$vdd_spine + 0.1}] [expr {$ytop - $spine + 0.1}] [expr {$vdd_spine + $spine - 0.1}] [expr {$ytop - 0.1}]
foreach instance {XSHD XRECT} {
    riser {*}[tap $instance VDD metal3]
}

# Signal pins inside a block: via2 on the pin, a metal3 pad over it
proc drop {instance net} {
    global pin wire
    lassign [centre $pin($instance,$net)] x y
    square via2 $x $y 0.28
    square metal3 $x $y $wire
    return [list $x $y]
}

# Signal pins on a block's side: out in metal2 to a via clear of the outline
proc lead {instance net offset} {
    global pin outline wire
    lassign $pin($instance,$net) x0 y0 x1 y1
    lassign [centre $pin($instance,$net)] x y
    lassign $outline($instance) left bottom right top
    if {$x - $left < $right - $x} {
        set xvia [expr {$left - $offset}]
        rect metal2 $xvia $y0 $x1 $y1
    } else {
        set xvia [expr {$right + $offset}]
        rect metal2 $x0 $y0 $xvia $y1
    }
    square metal2 $xvia $y $wire
    square via2 $xvia $y 0.28
    square metal3 $xvia $y $wire
    return [list $xvia $y]
}

# Ends of the channel nets, each a metal3 riser to its track
set ends {}
foreach net {TRIG_N VGATE SHDN RST CLEAR START DONE EN} {
    lappend ends [list $net {*}[drop XLOG $net]]
}
foreach net {START CLEAR DONE} {
    lappend ends [list $net {*}[drop XDLY $net]]
}
lappend ends [list SHDN {*}[drop XSHD SHDN]]
lappend ends [list VGATE {*}[lead XDET VGATE 1.0]]
lappend ends [list TRIG_N {*}[lead XDET TRIG_N 1.0]]

foreach {base list} [list $ychannel $tracks $ylower $delay_tracks] {
    set index 0
    foreach nets $list {
        foreach net $nets {
            set track($net) [expr {$base + 0.5 + $index * $pitch}]
        }
        incr index
    }
}

set half [expr {$wire / 2.0}]
foreach end $ends {
    lassign $end net x y
    route metal3 [expr {$x - $half}] [expr {min($y, $track($net)) - $half}] [expr {$x + $half}] [expr {max($y, $track($net)) + $half}]
    square via3 $x $track($net) 0.32
    square metal4 $x $track($net) $wire
    if {![info exists extent($net)]} {
        set extent($net) [list $x $x]
    }
    lassign $extent($net) x0 x1
    set extent($net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}
foreach net {RST EN} {
    lset extent($net) 1 [expr {$xright - $wire / 2.0}]
}

# Two risers of different nets must not share a column
foreach first $ends {
    foreach second $ends {
        lassign $first net x y
        lassign $second other x_other y_other
        if {$net ne $other && abs($x - $x_other) < $wire + 0.3} {
            set low [expr {min($y, $track($net))}]
            set high [expr {max($y, $track($net))}]
            set low_other [expr {min($y_other, $track($other))}]
            set high_other [expr {max($y_other, $track($other))}]
            if {$low < $high_other + 0.3 && $low_other < $high + 0.3} {
                error "the risers of $net and $other run into each other"
            }
        }
    }
}

foreach nets [concat $tracks $delay_tracks] {
    set taken {}
    foreach net $nets {
        lassign $extent($net) x0 x1
        foreach other $taken {
            lassign $other other_net o0 o1
            if {$x0 < $o1 + $wire + 0.3 && $o0 < $x1 + $wire + 0.3} {
                error "$net and $other_net overlap on one track"
            }
        }
        lappend taken [list $net $x0 $x1]
        rect metal4 [expr {$x0 - $half}] [expr {$track($net) - $half}] [expr {$x1 + $half}] [expr {$track($net) + $half}]
    }
}

# TRIM, out to the right in metal4 at the detector's height
lassign [lead XDET TRIM 3.0] x y
square via3 $x $y 0.32
rect metal4 [expr {$x - $half}] [expr {$y - $half}] $xright [expr {$y + $half}]
set ytrim $y

# AC inputs, from the rectifier's metal3 pins right to the edge in metal4.
# Four via3 cuts on each pin carry 1.9 mA.
foreach net {AC_P AC_N} {
    lassign $pin(XRECT,$net) x0 y0 x1 y1
    rect via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal4 $x0 $y0 $x1 $y1
    route metal4 $x1 $y0 $xright $y1
    set yac($net) [list $y0 $y1]
}

# Ports
proc port_pin {name index layer x0 y0 x1 y1} {
    units microns
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c $layer
    port make $index
}
foreach {net index} {AC_P 1 AC_N 2} {
    lassign $yac($net) y0 y1
    port_pin $net $index metal4 [expr {$xright - 2.0}] $y0 $xright $y1
}
port_pin VDD 3 metal4 0 [expr {$ytop - $spine}] $xright $ytop
port_pin VSS 4 metal4 0 0 $xright $spine
foreach {net index} {RST 5 EN 6} {
    port_pin $net $index metal4 [expr {$xright - 2.0}] [expr {$track($net) - $half}] $xright [expr {$track($net) + $half}]
}
port_pin TRIM 7 metal4 [expr {$xright - 2.0}] [expr {$ytrim - $half}] $xright [expr {$ytrim + $half}]

gds write $top
lef write $top -hide -pinonly
quit -noprompt
