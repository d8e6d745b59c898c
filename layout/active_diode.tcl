# ------------------------------------------------------------------------------
# active_diode.tcl         Layout of the active diode
# ------------------------------------------------------------------------------
# One row of devices with their gates on y = 0. Gates leave upwards to the
# tracks above the row; drains, sources and guard rings leave downwards to the
# tracks below. Metal1 runs vertically, metal2 horizontally, and metal3 carries
# VFWR and VSTO and joins the two channels.

drc off

set pfet sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130_fd_pr__nfet_g5v0d10v5

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# Every device gets a locali guard ring with metal1 on its left side only, so
# that metal1 wires can cross the other three sides.

proc device {name type params} {
    global geometry
    cellname create $name
    load $name
    set ring {viagl 100 viagr 0 viagt 0 viagb 0 botc 0}
    units default
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $ring $params]

    # the generator works in its own units, the rest of this script in um
    units microns
    box values -1000 -1000 1000 1000
    select area
    set cell [select bbox]
    select clear
    select area mvpfet,mvnfet
    set gate [select bbox]
    select clear
    select area mcon
    set ring_x [expr {[lindex [select bbox] 0] + 0.085}]
    select clear
    dict set geometry $name [list {*}$cell {*}$gate $ring_x]
}

# pass array: 15 units of 10 um sharing diffusion, gate contacts at both ends
device ad_pass $pfet {w 10 l 0.5 nf 15 botc 1}
device ad_p4   $pfet {w 4 l 0.5}
device ad_p2   $pfet {w 2 l 0.5}
device ad_p1   $pfet {w 1 l 0.5}
device ad_p084 $pfet {w 0.84 l 0.5}
device ad_n2   $nfet {w 2 l 0.5}
device ad_n042 $nfet {w 0.42 l 0.5}

load active_diode

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Place a cell with its left edge at x and its gate centred on y = 0. Keeps
# the centre, half width, drain, source and ring x of the instance and returns
# its right edge.
proc place {instance cell x} {
    global geometry pins
    lassign [dict get $geometry $cell] left bottom right top gx0 gy0 gx1 gy1 ring_x
    set ox [expr {$x - $left}]
    set oy [expr {-($gy0 + $gy1) / 2.0}]
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    select clear
    set centre [expr {$ox + ($gx0 + $gx1) / 2.0}]
    dict set pins $instance [dict create \
        centre $centre half [expr {($gy1 - $gy0) / 2.0}] \
        drain [expr {$centre - 0.395}] source [expr {$centre + 0.395}] \
        ring [expr {$ox + $ring_x}] left [expr {$ox + $gx0}] right [expr {$ox + $gx1}]]
    return [expr {$ox + $right}]
}

proc pin {instance key} {
    global pins
    return [dict get $pins $instance $key]
}

proc track {y x0 x1} {
    rect metal2 [expr {$x0 - 0.3}] [expr {$y - 0.2}] [expr {$x1 + 0.3}] [expr {$y + 0.2}]
}

# metal1 from (x, y) to a track at yt, with a via onto the track
proc stub {x y yt} {
    if {$yt > $y} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$yt + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.2}] [expr {$x + 0.13}] $y
    }
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
}

# gate contact of a single-finger device up to a track
proc gate {instance yt} {
    stub [pin $instance centre] [expr {[pin $instance half] + 0.3}] $yt
}

proc down {instance key yt} {
    stub [pin $instance $key] 0 $yt
}

proc via2 {x0 x1 y} {
    rect via2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# VBULK well: pass array, bulk selector and gate switch abut, so their wells
# merge. VCTL well: the four gate-drive PMOS. Then the NMOS on VSS taps.

set x [place mpass ad_pass 0]
set x [place mbf   ad_p2   $x]
set x [place mbs   ad_p2   $x]
set x [place mhold ad_p1   $x]

set x [place menp  ad_p084 [expr {$x + 3.0}]]
set x [place mdpe  ad_p4   $x]
set x [place mdp   ad_p4   $x]
set x [place mdw   ad_p4   $x]

set x [place mdn   ad_n2   [expr {$x + 2.0}]]
set x [place mdwn  ad_n2   $x]
set x [place mdne  ad_n2   $x]
set x [place menn  ad_n042 $x]

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

set top1    7.2
set top2    8.0
set top3    8.8
set top4    9.6
set bottom1 -7.2
set bottom2 -8.0
set bottom3 -8.8
set bottom4 -9.6
set bottom5 -10.4

# ------------------------------------------------------------------------------
# Pass array
# ------------------------------------------------------------------------------
# Even strips carry VFWR and odd strips VSTO. Six metal2 straps, alternating,
# run across the array to a metal2 and metal3 spine on either side.

set pass_left  [pin mpass left]
set pass_right [pin mpass right]
set pass_half  [pin mpass half]
set strip0     [expr {$pass_left - 0.145}]
set strip15    [expr {$strip0 + 15 * 0.79}]
set spine_vfwr [list [expr {$strip0 - 2.3}] [expr {$strip0 - 0.3}]]
set spine_vsto [list [expr {$strip15 + 0.3}] [expr {$strip15 + 1.9}]]

foreach y [list $pass_half [expr {-$pass_half}]] {
    set sign [expr {$y > 0 ? 1 : -1}]
    rect metal1 [expr {$pass_left + 0.02}] [expr {$y + $sign * 0.205}] \
        [expr {$pass_right - 0.02}] [expr {$y + $sign * 0.435}]
}

for {set tooth 0} {$tooth < 6} {incr tooth} {
    set y0 [expr {-4.9 + $tooth * 1.7}]
    set y1 [expr {$y0 + 1.3}]
    set net [expr {$tooth % 2}]
    if {$net == 0} {
        rect metal2 [lindex $spine_vfwr 0] $y0 [expr {$strip0 + 14 * 0.79 + 0.2}] $y1
    } else {
        rect metal2 [expr {$strip0 + 0.79 - 0.2}] $y0 [lindex $spine_vsto 1] $y1
    }
    for {set strip $net} {$strip < 16} {incr strip 2} {
        set xs [expr {$strip0 + $strip * 0.79}]
        rect via1 [expr {$xs - 0.13}] [expr {$y0 + 0.1}] [expr {$xs + 0.13}] [expr {$y1 - 0.1}]
    }
}

foreach spine [list $spine_vfwr $spine_vsto] {
    lassign $spine x0 x1
    rect metal2 $x0 -4.9 $x1 4.9
    rect via2 [expr {$x0 + 0.1}] -4.8 [expr {$x1 - 0.1}] 4.8
}
lassign $spine_vfwr x0 x1
rect metal3 $x0 [expr {$bottom2 - 0.3}] $x1 [expr {$top2 + 0.3}]
via2 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $top2
via2 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $bottom2
lassign $spine_vsto x0 x1
rect metal3 $x0 [expr {$bottom3 - 0.3}] $x1 [expr {$top1 + 0.3}]
via2 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $top1
via2 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $bottom3

# ------------------------------------------------------------------------------
# Gate channel
# ------------------------------------------------------------------------------

track $top1 [lindex $spine_vsto 0] [pin mbf centre]
gate  mbf $top1
track $top2 [lindex $spine_vfwr 0] [pin mbs centre]
gate  mbs $top2

set link [expr {[pin mdpe centre] - 1.2}]
track $top2 $link [pin mdpe centre]
gate  mdpe $top2
track $top1 [pin mdp centre] [pin mdn centre]
gate  mdp $top1
gate  mdn $top1
track $top3 [pin mhold centre] [pin menn centre]
foreach device {mhold menp mdne menn} {
    gate $device $top3
}
track $top4 [pin mdw centre] [pin mdwn centre]
gate  mdw $top4
gate  mdwn $top4

# enb from its inverter below the row to the MDPE gate above
rect metal3 [expr {$link - 0.3}] [expr {$bottom3 - 0.3}] [expr {$link + 0.3}] [expr {$top2 + 0.3}]
via2 [expr {$link - 0.2}] [expr {$link + 0.2}] $top2
via2 [expr {$link - 0.2}] [expr {$link + 0.2}] $bottom3

# ------------------------------------------------------------------------------
# Drain and source channel
# ------------------------------------------------------------------------------

# vbulk
track $bottom1 [pin mpass ring] [pin mhold ring]
down  mpass ring $bottom1
foreach device {mbf mbs mhold} {
    down $device ring $bottom1
}
down mbf drain $bottom1
down mbs drain $bottom1

# vctl
track $bottom1 [pin menp ring] [pin mdw ring]
foreach device {menp mdpe mdp mdw} {
    down $device ring $bottom1
}
down menp source $bottom1
down mdpe source $bottom1

# vss
track $bottom1 [pin mdn ring] [pin menn source]
foreach device {mdn mdwn mdne menn} {
    down $device ring $bottom1
}
down mdne source $bottom1
down menn source $bottom1

# vfwr, dp, dn
track $bottom2 [lindex $spine_vfwr 0] [pin mbf source]
down  mbf source $bottom2
track $bottom2 [pin mdpe drain] [pin mdp source]
down  mdpe drain $bottom2
down  mdp source $bottom2
track $bottom2 [pin mdn source] [pin mdne drain]
down  mdn source $bottom2
down  mdwn source $bottom2
down  mdne drain $bottom2

# vsto, enb
track $bottom3 [lindex $spine_vsto 0] [pin mhold source]
down  mbs source $bottom3
down  mhold source $bottom3
track $bottom3 [pin menp drain] [pin menn drain]
down  menp drain $bottom3
down  menn drain $bottom3

# gate
track $bottom4 [pin mpass centre] [pin mdwn drain]
stub  [pin mpass centre] [expr {-$pass_half - 0.3}] $bottom4
down  mhold drain $bottom4
down  mdw drain $bottom4
down  mdn drain $bottom4
down  mdwn drain $bottom4

# dw
track $bottom5 [pin mdp drain] [pin mdw source]
down  mdp drain $bottom5
down  mdw source $bottom5

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

port vfwr  metal3 [expr {[lindex $spine_vfwr 0] + 1.0}] 0
port vsto  metal3 [expr {[lindex $spine_vsto 0] + 0.8}] 0
port vbulk metal2 [pin mbf centre] $bottom1
port vctl  metal2 [pin mdpe centre] $bottom1
port vss   metal2 [pin mdne centre] $bottom1
port cmp   metal2 [expr {([pin mdp centre] + [pin mdn centre]) / 2}] $top1
port en    metal2 [pin menp centre] $top3
port wake  metal2 [expr {([pin mdw centre] + [pin mdwn centre]) / 2}] $top4

select top cell
gds write active_diode
quit -noprompt
