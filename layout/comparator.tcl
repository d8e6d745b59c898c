# ------------------------------------------------------------------------------
# comparator.tcl           Comparator layout, Magic script
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.25}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.25}] [expr {$x + 0.2}]  [expr {$y + 0.25}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.3}]  [expr {$x + 0.2}]  [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}]  [expr {$y - 0.25}] [expr {$x + 0.3}]  [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Channels and risers
# ------------------------------------------------------------------------------

set pitch 1.0

# A dash in the list leaves a track empty, which keeps y and req away from
# the nets that switch against them.
proc channel {name top nets} {
    global track span pitch
    set y $top
    foreach net $nets {
        if {$net ne "-"} {
            set track($name,$net) $y
        }
        set y [expr {$y - $pitch}]
    }
}

proc reach {name net x} {
    global track span
    if {![info exists span($name,$net)]} {
        set span($name,$net) [list $x $x]
    }
    lassign $span($name,$net) low high
    set span($name,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    return $track($name,$net)
}

set x 1.0
foreach net {pg ibias reqb hs s1b enb reqs outb vss} {
    set riser($net) $x
    set x [expr {$x + $pitch}]
}
set x0 [expr {$x + 2.0}]

proc riser_reach {net y} {
    global riser_span
    if {![info exists riser_span($net)]} {
        set riser_span($net) [list $y $y]
    }
    lassign $riser_span($net) low high
    set riser_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The generators draw about the origin: diffusion from -W/2 - 0.155 (NMOS) or
# -W/2 - 0.18 (PMOS), source and drain stripes at +-(L/2 + 0.145), and the
# gate contact 0.16 (NMOS) or 0.205 (PMOS) above the diffusion.

proc device_cell {type w l} {
    set name comparator_${type}fet_[string map {. p} $w]_[string map {. p} $l]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box 0um 0um 0um 0um
        set device sky130_fd_pr__${type}fet_g5v0d10v5
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
            [list w $w l $l nf 1 guard 0 botc 0]]
        load comparator -silent
    }
    return $name
}

# Row in use: diffusion bottom, tap strip top, channels, rail net
proc row {bottom tap gates drains rail} {
    global row_bottom row_tap row_gates row_drains row_rail
    set row_bottom $bottom
    set row_tap    $tap
    set row_gates  $gates
    set row_drains $drains
    set row_rail   $rail
}

# Source or drain: metal1 to the tap strip for the rail, else down to a track
proc down {net x} {
    global row_bottom row_tap row_drains row_rail
    if {$net eq $row_rail} {
        rect metal1 [expr {$x - 0.2}] [expr {$row_tap - 0.1}] [expr {$x + 0.2}] [expr {$row_bottom + 0.2}]
        return
    }
    set y [reach $row_drains $net $x]
    via1 $x [expr {$row_bottom - 0.05}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$row_bottom + 0.2}]
    via2 $x $y
}

# Drain taken up past the row's gate channel, to a channel above it
proc lift {net x name} {
    global row_bottom
    set y [reach $name $net $x]
    via1 $x [expr {$row_bottom - 0.05}]
    rect metal2 [expr {$x - 0.2}] [expr {$row_bottom - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    via2 $x $y
}

proc up {net x yg} {
    global row_gates
    set y [reach $row_gates $net $x]
    rect metal1 [expr {$x - 0.22}] $yg [expr {$x + 0.22}] [expr {$yg + 0.5}]
    rect via1   [expr {$x - 0.13}] [expr {$yg + 0.12}] [expr {$x + 0.13}] [expr {$yg + 0.38}]
    rect metal2 [expr {$x - 0.2}] $yg [expr {$x + 0.2}] [expr {$y + 0.3}]
    via2 $x $y
}

# Place one device with its diffusion bottom on the row. Returns the source,
# gate and drain x, the diffusion top and the gate contact bottom.
proc place {type w l x} {
    global row_bottom
    set cell [device_cell $type $w $l]
    set offset [expr {$type eq "n" ? 0.155 : 0.18}]
    set above  [expr {$type eq "n" ? 0.16 : 0.205}]
    box ${x}um [expr {$row_bottom + $w / 2.0 + $offset}]um ${x}um [expr {$row_bottom + $w / 2.0 + $offset}]um
    getcell $cell child 0 0
    set top [expr {$row_bottom + $w}]
    set side [expr {$l / 2.0 + 0.145}]
    return [list [expr {$x - $side}] $x [expr {$x + $side}] $top [expr {$top + $above}]]
}

# One transistor, placed at the cursor, with every pin wired
proc mos {type w l drain gate source {drain_channel ""}} {
    global cursor
    set x [expr {$cursor + $l / 2.0 + 0.29}]
    lassign [place $type $w $l $x] xs xg xd top yg
    down $source $xs
    if {$drain_channel eq ""} {
        down $drain $xd
    } else {
        lift $drain $xd $drain_channel
    }
    up $gate $xg $yg
    set cursor [expr {$x + $l / 2.0 + 0.29 + 1.5}]
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
# A strip of tap under each row; its metal1 reaches the net's riser when it
# has one.

proc tap {kind x1 x2 top net} {
    global riser
    set bottom [expr {$top - 0.6}]
    if {$kind eq "p"} {set diff mvpsd; set contact mvpsc} else {set diff mvnsd; set contact mvnsc}
    rect $diff $x1 $bottom $x2 $top
    rect $contact [expr {$x1 + 0.13}] [expr {$bottom + 0.13}] [expr {$x2 - 0.13}] [expr {$top - 0.13}]
    rect locali [expr {$x1 + 0.05}] [expr {$bottom + 0.05}] [expr {$x2 - 0.05}] [expr {$top - 0.05}]
    rect mcon [expr {$x1 + 0.13}] [expr {$bottom + 0.13}] [expr {$x2 - 0.13}] [expr {$top - 0.13}]
    set left $x1
    if {[info exists riser($net)]} {
        set left [expr {$riser($net) - 0.22}]
        via1 $riser($net) [expr {$top - 0.3}]
        riser_reach $net [expr {$top - 0.3}]
    }
    rect metal1 $left $bottom $x2 $top
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows from the top: input pair, long-channel sinks, then switches and second
# stage. Gates leave each row upward and sources and drains downward, each to
# its own channel. Most nets that use several channels meet on the risers at
# the left edge. The y and req risers run between the two halves of the bottom
# band instead, because wire on these slow nodes adds to the turn-off delay.

load comparator -silent

set band_bottom  0.0
set sinks_bottom 22.5
set pair_bottom  44.0

channel band_drains -3.0  {y - ibias enb s1b pg hs - req - reqb reqs outb aa1 out}
channel band_gates  13.5  {y - enb en reqs - req - reqb outb}
channel sink_drains 20.0  {req - ibias pg hs s1b}
channel sink_gates  36.5  {ibias reqb}
channel pair_drains 41.5  {inm inp - y}
channel pair_gates  50.0  {pg}

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# MIN1 (A, ten 4 um units) and MIN2 (B, nine) alternate as A B A ... A, so
# both centroids fall on the middle unit; one shorted dummy closes each end.
# All gates share one metal1 strip on pg, and each MIN2 drain joins it.

set unit_pitch 6.0
set pair_x [expr {$x0 + 14.0}]
set pair_left  [expr {$pair_x + 3.0}]
set pair_right [expr {$pair_x + 20 * $unit_pitch + 3.0}]
row $pair_bottom [expr {$pair_bottom - 1.2}] pair_gates pair_drains vbulk

for {set i 0} {$i <= 20} {incr i} {
    set x [expr {$pair_left + $i * $unit_pitch}]
    lassign [place p 4 4.5 $x] xs xg xd top yg
    if {$i == 0 || $i == 20} {
        rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.1}] [expr {$xd + 0.115}] [expr {$yg + 0.23}]
        down vbulk $xs
        down vbulk $xd
    } elseif {$i % 2} {
        down inm $xs
        down y $xd
    } else {
        down inp $xs
        rect metal1 [expr {$xd - 0.115}] [expr {$top - 0.1}] [expr {$xd + 0.115}] [expr {$yg + 0.23}]
    }
}
set strip_bottom [expr {$pair_bottom + 4 + 0.205}]
rect metal1 [expr {$pair_left + $unit_pitch - 2.23}] $strip_bottom \
    [expr {$pair_right - $unit_pitch + 2.23}] [expr {$strip_bottom + 0.23}]
up pg [expr {$pair_left + $unit_pitch}] $strip_bottom

rect nwell [expr {$pair_left - 4.0}] [expr {$pair_bottom - 2.8}] \
    [expr {$pair_right + 4.0}] [expr {$pair_bottom + 5.2}]
tap n [expr {$pair_left - 3.4}] [expr {$pair_right + 3.4}] [expr {$pair_bottom - 1.2}] vbulk

# ------------------------------------------------------------------------------
# Long-channel sinks
# ------------------------------------------------------------------------------
# The first stage's sinks sit together, y side on both sides of MSINK2, and
# MSINK1A's drain goes straight up to the y track under the input pair.

row $sinks_bottom [expr {$sinks_bottom - 1.2}] sink_gates sink_drains vss
set cursor $x0
mos n 1    20 req   ibias vss
mos n 0.42 20 req   reqb  vss
mos n 12   20 hs    ibias vss
mos n 8    20 ibias ibias vss
mos n 0.42 20 y     ibias vss pair_drains
mos n 4    20 pg    ibias vss
mos n 3.6  20 s1b   ibias vss
tap p $x0 [expr {$cursor - 1.0}] [expr {$sinks_bottom - 1.2}] vss

# ------------------------------------------------------------------------------
# Switches and second stage
# ------------------------------------------------------------------------------
# Enable switches and the output stage sit in this band, two rows away from
# the input pair.

row $band_bottom [expr {$band_bottom - 1.2}] band_gates band_drains vss
set cursor $x0
mos n 1    0.5 out   outb  vss
mos n 0.42 0.5 outb  reqs  aa1
mos n 0.42 0.5 aa1   en    vss
mos n 0.42 0.5 enb   en    vss
mos n 0.42 0.5 ibias enb   vss
mos n 0.42 0.5 pg    reqb  hs
mos n 0.42 0.5 reqs  reqb  vss
mos n 0.42 4   reqb  req   vss
mos n 0.42 0.5 req   enb   vss
mos n 0.42 0.5 y     reqs  s1b
tap p $x0 [expr {$cursor - 1.0}] [expr {$band_bottom - 1.2}] vss

set riser(y)   [expr {$cursor + 0.7}]
set riser(req) [expr {$cursor + 2.2}]
set well_left  [expr {$cursor + 4.0}]
set cursor [expr {$well_left + 1.5}]
row $band_bottom [expr {$band_bottom - 1.2}] band_gates band_drains vctl
mos p 0.42 0.5 y     en    vctl
mos p 2    1   req   y     vctl
mos p 0.42 4   reqb  req   vctl
mos p 0.84 0.5 reqs  reqb  vctl
mos p 0.84 0.5 enb   en    vctl
mos p 0.84 0.5 outb  en    vctl
mos p 0.84 0.5 outb  reqs  vctl
mos p 2    0.5 out   outb  vctl
rect nwell $well_left [expr {$band_bottom - 2.8}] $cursor [expr {$band_bottom + 3.7}]
tap n [expr {$well_left + 0.6}] [expr {$cursor - 0.6}] [expr {$band_bottom - 1.2}] vctl

# ------------------------------------------------------------------------------
# Tracks and risers
# ------------------------------------------------------------------------------

foreach key [array names span] {
    lassign [split $key ,] name net
    lassign $span($key) low high
    set y $track($key)
    if {[info exists riser($net)]} {
        set low [expr {min($low, $riser($net))}]
        via2 $riser($net) $y
        riser_reach $net $y
    }
    rect metal3 [expr {$low - 0.3}] [expr {$y - 0.25}] [expr {$high + 0.3}] [expr {$y + 0.25}]
}

foreach net [array names riser_span] {
    lassign $riser_span($net) low high
    set x $riser($net)
    rect metal2 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Track labels sit just left of the first via, riser labels between tracks.
port_label inp   metal3 [expr {[lindex $span(pair_drains,inp) 0] - 0.25}] $track(pair_drains,inp)
port_label inm   metal3 [expr {[lindex $span(pair_drains,inm) 0] - 0.25}] $track(pair_drains,inm)
port_label out   metal3 [expr {[lindex $span(band_drains,out) 0] - 0.25}] $track(band_drains,out)
port_label en    metal3 [expr {[lindex $span(band_gates,en) 0] - 0.25}]   $track(band_gates,en)
port_label ibias metal2 $riser(ibias) [expr {$track(sink_gates,ibias) - 0.5}]
port_label vss   metal2 $riser(vss)   [expr {$sinks_bottom - 2.0}]
port_label vctl  metal1 [expr {$well_left + 1.0}] [expr {$band_bottom - 1.26}]
port_label vbulk metal1 [expr {$pair_left - 3.0}] [expr {$pair_bottom - 1.26}]

select top cell
gds write comparator
quit -noprompt
