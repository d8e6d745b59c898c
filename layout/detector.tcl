# ------------------------------------------------------------------------------
# detector.tcl             Vibration detector layout, Magic script
# ------------------------------------------------------------------------------

drc off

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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.4}]  [expr {$y - 0.4}]  [expr {$x + 0.4}]  [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.4}]  [expr {$y - 0.4}]  [expr {$x + 0.4}]  [expr {$y + 0.4}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One subcell per device size, drawn by the kit's generator at the origin.

proc generated {name device params} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        set parent [cellname list self]
        load $name -silent
        box 0um 0um 0um 0um
        units default
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
        units microns
        load $parent -silent
    }
    return $name
}

proc size_tag {value} {
    return [string map {. p} $value]
}

proc mos_cell {type w l} {
    return [generated detector_${type}fet_[size_tag $w]_[size_tag $l] \
        sky130_fd_pr__${type}fet_g5v0d10v5 [list w $w l $l nf 1 guard 0 botc 0]]
}

proc mim_cell {side} {
    return [generated detector_mim_$side sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
}

proc diode_cell {side} {
    return [generated detector_pd2nw_$side sky130_fd_pr__diode_pd2nw_11v0 \
        [list w $side l $side guard 0]]
}

proc place_cell {cell x y {orientation ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    select clear
}

# ------------------------------------------------------------------------------
# Row router
# ------------------------------------------------------------------------------
# A block is a column of rows. Every MOS row has a channel of metal3 tracks
# above it for gates and one below it for sources and drains, reached by
# metal2 stubs. The rail of a row is its tap strip. A net that uses more than
# one channel, or leaves the block, gets a metal2 riser on one side of the
# block. Custom rows (diodes, subcells, capacitors) hand their pins to the
# same channels as metal1 or metal2 points on their bottom or top edge.
#
# MOS item: {mos type w l drain gate source}
# Row:      {n|p rail items ?guard?} or {custom height drawproc pins}, a pin being
#           {net dx up|down m1|m2}

set pitch 1.0

proc item_width {item} {
    lassign $item kind type w l
    return [expr {$l + 2.08}]
}

proc mos_pins {item x} {
    lassign $item kind type w l drain gate source
    set side [expr {$l / 2.0 + 0.145}]
    return [list [list $source [expr {$x - $side}] down m1] \
                 [list $drain  [expr {$x + $side}] down m1] \
                 [list $gate   $x up gate]]
}

# Pins of every row, in block coordinates
proc row_pins {rows x0} {
    set all {}
    foreach row $rows {
        set pins {}
        set kind [lindex $row 0]
        if {$kind eq "custom"} {
            foreach pin [lindex $row 3] {
                lassign $pin net dx dir layer
                lappend pins [list $net [expr {$x0 + $dx}] $dir $layer]
            }
        } else {
            set cursor $x0
            foreach item [lindex $row 2] {
                set x [expr {$cursor + [lindex $item 3] / 2.0 + 0.29}]
                foreach pin [mos_pins $item $x] {
                    lassign $pin net px dir layer
                    if {$net eq [lindex $row 1] && $dir eq "down"} {
                        set layer rail
                    }
                    lappend pins [list $net $px $dir $layer]
                }
                set cursor [expr {$cursor + [item_width $item]}]
            }
        }
        lappend all $pins
    }
    return $all
}

proc row_length {row} {
    if {[lindex $row 0] eq "custom"} {
        return 0
    }
    set length 0
    foreach item [lindex $row 2] {
        set length [expr {$length + [item_width $item]}]
    }
    return $length
}

# Track list of one channel. Quiet nets get an empty track on either side.
proc channel_nets {pins dir rail} {
    global quiet
    set nets {}
    foreach pin $pins {
        lassign $pin net x pdir layer
        if {$pdir ne $dir || $layer eq "rail"} continue
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set tracks {}
    foreach net $nets {
        if {[lsearch -exact $quiet $net] >= 0} {
            if {[lindex $tracks end] ne "-"} {lappend tracks -}
            lappend tracks $net -
        } else {
            lappend tracks $net
        }
    }
    return $tracks
}

proc block {name side x0 rows exports} {
    global pitch quiet first_track
    load $name -silent

    set all_pins [row_pins $rows $x0]

    # riser for every net in two channels or more, and every export
    set count [dict create]
    foreach row $rows pins $all_pins {
        set rail [expr {[lindex $row 0] eq "custom" ? "" : [lindex $row 1]}]
        foreach dir {up down} {
            foreach net [channel_nets $pins $dir $rail] {
                if {$net ne "-"} {dict incr count $net}
            }
        }
        if {$rail ne ""} {dict incr count $rail}
    }
    set width 0
    foreach row $rows {
        set width [expr {max($width, [row_length $row])}]
    }
    set riser_nets $exports
    dict for {net n} $count {
        if {$n > 1 && [lsearch -exact $riser_nets $net] < 0} {
            lappend riser_nets $net
        }
    }
    set risers [dict create]
    set step [expr {$side eq "right" ? $pitch : -$pitch}]
    set x [expr {$side eq "right" ? $x0 + $width + 1.5 : $x0 - 2.0}]
    foreach net $riser_nets {
        set gap [expr {[lsearch -exact $quiet $net] >= 0}]
        if {$gap} {set x [expr {$x + $step}]}
        dict set risers $net $x
        set x [expr {$x + $step * (1 + $gap)}]
    }
    set reach [dict create]

    # rows from the top down
    set y 0.0
    foreach row $rows pins $all_pins {
        set kind [lindex $row 0]
        set rail [expr {$kind eq "custom" ? "" : [lindex $row 1]}]

        # gate channel
        set gate_tracks [dict create]
        foreach net [channel_nets $pins up $rail] {
            set y [expr {$y - $pitch}]
            if {$net ne "-"} {dict set gate_tracks $net $y}
        }
        set y [expr {$y - 1.5}]

        if {$kind eq "custom"} {
            lassign $row kind height drawproc
            set top $y
            set bottom [expr {$y - $height}]
            $drawproc $x0 $bottom
        } else {
            set tallest 0
            foreach item [lindex $row 2] {
                set tallest [expr {max($tallest, [lindex $item 2])}]
            }
            set top $y
            set bottom [expr {$y - 0.9 - $tallest}]
            draw_mos_row $kind $rail $bottom $x0 [lindex $row 2] [expr {[lindex $row 3] eq "guard"}]
        }

        # source and drain channel
        set sd_tracks [dict create]
        set y [expr {$bottom - ($kind eq "custom" ? 0.8 : 2.6)}]
        foreach net [channel_nets $pins down $rail] {
            if {$net ne "-"} {dict set sd_tracks $net $y}
            set y [expr {$y - $pitch}]
        }

        # stubs
        set span [dict create]
        foreach pin $pins {
            lassign $pin net x dir layer
            if {$layer eq "rail"} {
                rect metal1 [expr {$x - 0.2}] [expr {$bottom - 1.3}] [expr {$x + 0.2}] [expr {$bottom + 0.2}]
                continue
            }
            if {$dir eq "up"} {
                set yt [dict get $gate_tracks $net]
                if {$layer eq "gate"} {
                    set yg [expr {$bottom + [gate_top_of $row $x]}]
                    rect metal1 [expr {$x - 0.22}] $yg [expr {$x + 0.22}] [expr {$yg + 0.5}]
                    rect via1   [expr {$x - 0.13}] [expr {$yg + 0.12}] [expr {$x + 0.13}] [expr {$yg + 0.38}]
                    rect metal2 [expr {$x - 0.2}] $yg [expr {$x + 0.2}] [expr {$yt + 0.3}]
                } else {
                    if {$layer eq "m1"} {via1 $x [expr {$top + 0.05}]}
                    rect metal2 [expr {$x - 0.2}] [expr {$top - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.3}]
                }
                via2 $x $yt
                dict lappend span up,$net $x
            } else {
                set yt [dict get $sd_tracks $net]
                if {$layer eq "m1"} {via1 $x [expr {$bottom - 0.05}]}
                rect metal2 [expr {$x - 0.2}] [expr {$yt - 0.3}] [expr {$x + 0.2}] [expr {$bottom + 0.2}]
                via2 $x $yt
                dict lappend span down,$net $x
            }
        }

        # tracks, joined to their risers
        foreach {dir tracks} [list up $gate_tracks down $sd_tracks] {
            dict for {net yt} $tracks {
                set xs [dict get $span $dir,$net]
                if {[dict exists $risers $net]} {
                    set xr [dict get $risers $net]
                    lappend xs $xr
                    via2 $xr $yt
                    dict lappend reach $net $yt
                }
                set low [tcl::mathfunc::min {*}$xs]
                set high [tcl::mathfunc::max {*}$xs]
                rect metal3 [expr {$low - 0.3}] [expr {$yt - 0.25}] [expr {$high + 0.3}] [expr {$yt + 0.25}]
                if {![dict exists $first_track $net]} {
                    dict set first_track $net [list $low $yt]
                }
            }
        }

        # tap strip to the rail's riser
        if {$rail ne "" && [dict exists $risers $rail]} {
            set xr [dict get $risers $rail]
            set yr [expr {$bottom - 1.5}]
            via1 $xr $yr
            dict lappend reach $rail $yr
            if {$side eq "right"} {
                rect metal1 [expr {$x0 + [row_length $row] - 1.5}] [expr {$bottom - 1.8}] [expr {$xr + 0.22}] [expr {$bottom - 1.2}]
            } else {
                rect metal1 [expr {$xr - 0.22}] [expr {$bottom - 1.8}] [expr {$x0 + 0.5}] [expr {$bottom - 1.2}]
            }
        }
        set y [expr {$y - 0.5}]
    }
    set block_bottom $y

    # risers; exports run the full height
    dict for {net xr} $risers {
        if {[lsearch -exact $exports $net] >= 0} {
            set low $block_bottom
            set high 0.0
        } else {
            set ys [dict get $reach $net]
            set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        }
        rect metal2 [expr {$xr - 0.2}] $low [expr {$xr + 0.2}] $high
    }
    return [list $risers $block_bottom [expr {$x0 + $width}]]
}

# Gate contact bottom, relative to the row bottom, of the device centred on x
proc gate_top_of {row x} {
    global row_x0
    set cursor $row_x0
    foreach item [lindex $row 2] {
        lassign $item kind type w l
        set xc [expr {$cursor + $l / 2.0 + 0.29}]
        if {abs($xc - $x) < 0.01} {
            return [expr {$w + ($type eq "n" ? 0.16 : 0.205)}]
        }
        set cursor [expr {$cursor + [item_width $item]}]
    }
    error "no device at $x"
}

proc draw_mos_row {kind rail bottom x0 items guard} {
    global row_x0
    set row_x0 $x0
    set cursor $x0
    set tallest 0
    foreach item $items {
        lassign $item mos type w l
        set cell [mos_cell $type $w $l]
        set x [expr {$cursor + $l / 2.0 + 0.29}]
        set offset [expr {$type eq "n" ? 0.155 : 0.18}]
        place_cell $cell $x [expr {$bottom + $w / 2.0 + $offset}]
        set cursor [expr {$cursor + [item_width $item]}]
        set tallest [expr {max($tallest, $w)}]
    }
    set x1 [expr {$cursor - 1.0}]
    set tap_bottom [expr {$bottom - 1.8}]
    set tap_top    [expr {$bottom - 1.2}]
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 1.0}] [expr {$bottom - 2.8}] [expr {$cursor + 0.5}] [expr {$bottom + $tallest + 1.7}]
        tap_strip n $x0 $tap_bottom $x1 $tap_top
    } elseif {$guard} {
        set left  [expr {$x0 - 1.6}]
        set right [expr {$x1 + 1.1}]
        set top   [expr {$bottom + $tallest + 1.9}]
        tap_strip p $left  $tap_bottom $right $tap_top
        tap_strip p $left  [expr {$top - 0.6}] $right $top
        tap_strip p $left  $tap_bottom [expr {$left + 0.6}] $top
        tap_strip p [expr {$right - 0.6}] $tap_bottom $right $top
    } else {
        tap_strip p $x0 $tap_bottom $x1 $tap_top
    }
}

proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff mvpsd; set contact mvpsc} else {set diff mvnsd; set contact mvnsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect metal1 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Peak-node stage
# ------------------------------------------------------------------------------
# The same rows serve both channels and the hold node. Peak-node drains are
# minimum width and sit in the top row, inside a p+ guard ring on VSS.

set quiet {peak_p peak_n hold}

proc stage_rows {peak s} {
    return [list \
        [list n vss [list \
            [list mos n 0.42 4  $peak discharge vss] \
            [list mos n 0.42 1  $peak vctl gate_$s] \
            [list mos n 0.42 20 $peak $peak pull_$s] \
            [list mos n 0.42 1  pull_$s first_$s vss] \
            [list mos n 1    2  first_$s gate_$s vss] \
            [list mos n 0.42 2  second_$s first_$s vss]] guard] \
        [list p vctl [list \
            [list mos p 1    10 first_$s pbias vctl] \
            [list mos p 1    10 hyst_$s pbias vctl] \
            [list mos p 0.42 1  first_$s second_$s hyst_$s] \
            [list mos p 0.42 1  p2$s en vctl] \
            [list mos p 0.42 2  second_$s first_$s p2$s]]] \
        [list p vctl [list \
            [list mos p 0.42 20 first_$s second_$s keep_$s] \
            [list mos p 0.42 20 keep_$s en vctl] \
            [list mos p 1    10 second_$s pbias vctl]]]]
}

# ------------------------------------------------------------------------------
# Peak diode, well and well resistor
# ------------------------------------------------------------------------------
# The 5 x 5 um peak diode and a 7 x 7 um p+ square on VSS share one n-well.
# The square is the drawn form of XDWP, the well's junction to the substrate,
# so that LVS finds the modelled device. A metal1 strap joins the well ring to
# the top end of the 11 kOhm resistor, whose bottom end is the peak pin.

proc draw_diodes {x0 bottom} {
    set cy [expr {$bottom + 5.49}]
    set small [expr {$x0 + 4.0}]
    set large [expr {$small + 7.98}]
    set resistor [expr {$large + 4.49 + 2.5}]
    place_cell [diode_cell 5] $small $cy
    place_cell [diode_cell 7] $large $cy
    rect nwell $small [expr {$cy - 3.49}] $large [expr {$cy + 3.49}]

    # well ring bridge and contact
    set bridge [expr {$small + 3.51}]
    rect locali [expr {$small + 2.95}] [expr {$cy - 1.0}] [expr {$large - 3.95}] [expr {$cy + 1.0}]
    rect mcon [expr {$bridge - 0.085}] [expr {$cy - 0.085}] [expr {$bridge + 0.085}] [expr {$cy + 0.085}]
    rect metal1 [expr {$bridge - 0.2}] [expr {$cy - 0.2}] [expr {$bridge + 0.2}] [expr {$bottom + 13.7}]
    rect metal1 [expr {$bridge - 0.2}] [expr {$bottom + 13.3}] [expr {$resistor + 0.2}] [expr {$bottom + 13.7}]

    place_cell [generated detector_res_high_po_10 sky130_fd_pr__res_high_po_0p35 \
        {w 0.35 l 10 guard 0}] $resistor [expr {$bottom + 7.6}]

    # anode and peak strips down to the row pins
    foreach x [list $small $large $resistor] top [list $cy $cy [expr {$bottom + 1.0}]] {
        rect metal1 [expr {$x - 0.2}] [expr {$bottom - 0.1}] [expr {$x + 0.2}] $top
    }
}

proc diode_row {peak pzt} {
    return [list custom 16.0 draw_diodes [list \
        [list $pzt 4.0 down m1] [list vss 11.98 down m1] [list $peak 18.97 down m1]]]
}

# ------------------------------------------------------------------------------
# Channel and hold cells
# ------------------------------------------------------------------------------

set first_track [dict create]
set channel_exports {peak_p vss pzt_p second_p vctl pbias en discharge}
lassign [block detector_channel right 1.5 \
    [concat [list [diode_row peak_p pzt_p]] [stage_rows peak_p p]] \
    $channel_exports] channel_risers channel_bottom channel_right

set hold_exports {hold vss second_h vctl pbias en discharge vfwr vsto vbulk}
lassign [block detector_hold right 1.5 \
    [concat [list [list p vbulk [list [list mos p 10 0.5 hold vsto vfwr]]]] [stage_rows hold h]] \
    $hold_exports] hold_risers hold_bottom hold_right

proc right_edge {risers} {
    return [expr {[tcl::mathfunc::max {*}[dict values $risers]] + 0.2}]
}

# ------------------------------------------------------------------------------
# Top: channels, hold, reference, logic
# ------------------------------------------------------------------------------
# The P channel, the hold cell and the N channel (the P cell mirrored) sit
# in one row under their capacitors, with their pins on the inner edges.
# The reference array and its sinks come next, then the bias, and the fast
# logic last, farthest from the capacitors.

set gap 4.0
set channel_width [right_edge $channel_risers]
set hold_width    [right_edge $hold_risers]
set x_p 0.0
set x_h [expr {$channel_width + $gap}]
set x_n [expr {$x_h + $hold_width + $gap + $channel_width}]
set cells_height [expr {max(-$channel_bottom, -$hold_bottom)}]

proc draw_cells {x0 bottom} {
    global x_p x_h x_n channel_bottom hold_bottom cell_top
    set y [expr {$bottom - $channel_bottom}]
    place_cell detector_channel [expr {$x0 + $x_p}] $y
    place_cell detector_channel [expr {$x0 + $x_n}] $y h
    dict set cell_top channel $y
    set y [expr {$bottom - $hold_bottom}]
    place_cell detector_hold [expr {$x0 + $x_h}] $y
    dict set cell_top hold $y
}

set cell_pins {}
dict for {net x} $channel_risers {
    lappend cell_pins [list $net [expr {$x_p + $x}] down m2]
    set mirrored [string map {_p _n} $net]
    lappend cell_pins [list $mirrored [expr {$x_n - $x}] down m2]
}
dict for {net x} $hold_risers {
    lappend cell_pins [list $net [expr {$x_h + $x}] down m2]
}

proc unit {count item} {
    return [lrepeat $count $item]
}

set ref     {mos n 1 20 idis idis vss}
set bias    {mos n 6 20 pbias idis vss}
set sinks [list {mos n 1 20 peak_p idis vss} {mos n 1 20 hold idis vss} \
                {mos n 1 20 hold idis vss}   {mos n 1 20 peak_n idis vss}]

set logic_n {
    {mos n 0.42 1   req_b second_p req_x}
    {mos n 0.42 1   req_x second_n vss}
    {mos n 0.42 1   req_b second_h req_h}
    {mos n 0.42 1   req_h hold_on vss}
    {mos n 0.42 1   req req_b vss}
    {mos n 0.42 1   hold_on hold_off vss}
    {mos n 0.42 1   eval_b req eval_x}
    {mos n 0.42 1   eval_x enb vss}
    {mos n 0.42 1   enb req en_x}
    {mos n 0.42 1   en_x ok vss}
    {mos n 0.42 1   enb force vss}
    {mos n 1    0.5 en enb vss}
    {mos n 0.42 2   idis enb vss}
    {mos n 4    0.5 low_b vss vss}
    {mos n 0.42 2   low low_b vss}
    {mos n 2    0.5 en low vss}
    {mos n 1    1   uv_mid low vss}
    {mos n 1    1   ok low vss}
    {mos n 0.42 20  uv_mid uv_mid vss}
    {mos n 4    1.5 uv_b uv_mid vss}
    {mos n 0.42 1   uv_b en uv_latch}
    {mos n 0.42 1   uv_latch ok vss}
    {mos n 0.42 1   ok uv_b vss}
}

set logic_p {
    {mos p 1    10  pbias pbias vctl}
    {mos p 0.42 1   pbias en vctl}
    {mos p 0.42 1   req_y second_p vctl}
    {mos p 0.42 1   req_y second_n vctl}
    {mos p 0.42 1   req_b second_h req_y}
    {mos p 0.42 1   req_b hold_on req_y}
    {mos p 0.42 1   req req_b vctl}
    {mos p 0.42 1   hold_on hold_off vctl}
    {mos p 0.42 1   eval_b req vctl}
    {mos p 0.42 1   eval_b enb vctl}
    {mos p 0.42 1   en_y req vctl}
    {mos p 0.42 1   en_y ok vctl}
    {mos p 0.42 1   enb force en_y}
    {mos p 2    0.5 en enb vctl}
    {mos p 0.42 20  low_b vss vctl}
    {mos p 2    0.5 low low_b vctl}
    {mos p 2    0.5 uv_b low_b vctl}
    {mos p 0.42 1   uv_top eval_b vctl}
    {mos p 0.42 20  uv_mid uv_mid uv_top}
    {mos p 1    0.5 uv_pull en vctl}
    {mos p 0.42 20  uv_ref vss uv_pull}
    {mos p 0.42 20  uv_b vss uv_ref}
    {mos p 0.42 1   uv_b req vctl}
    {mos p 0.42 1   ok uv_b vctl}
}

# ------------------------------------------------------------------------------
# Lock-out capacitors
# ------------------------------------------------------------------------------
# Top plate first, as in the schematic. Both plates come up to metal2 on the
# row's top edge.

set small_caps {{low_b vss 5} {vctl low 5} {en vss 7} {uv_mid vss 5} {vctl uv_b 5}}

proc cap_pins {} {
    global small_caps
    set pins {}
    set x 0.0
    foreach cap $small_caps {
        lassign $cap top bottom side
        set half [expr {$side / 2.0 + 0.93}]
        set cx [expr {$x + $half}]
        lappend pins [list $top [expr {$cx - 1.5}] up m2] \
                     [list $bottom [expr {$cx + $side / 2.0 - 0.5}] up m2]
        set x [expr {$cx + $half + 2.0}]
    }
    return $pins
}

proc draw_caps {x0 bottom} {
    global small_caps
    set top [expr {$bottom + 10.0}]
    set x $x0
    foreach cap $small_caps {
        lassign $cap top_net bottom_net side
        set half [expr {$side / 2.0 + 0.93}]
        set cx [expr {$x + $half}]
        set cy [expr {$top - 2.5 - $side / 2.0 - 0.2}]
        place_cell [mim_cell $side] $cx $cy
        set xt [expr {$cx - 1.5}]
        set xb [expr {$cx + $side / 2.0 - 0.5}]
        set ypin [expr {$top - 0.9}]
        rect metal4 [expr {$xt - 0.3}] $cy [expr {$xt + 0.3}] $ypin
        via3 $xt $ypin
        via2 $xt $ypin
        rect metal3 [expr {$xb - 0.3}] [expr {$top - 3.0}] [expr {$xb + 0.3}] $ypin
        via2 $xb $ypin
        foreach xp [list $xt $xb] {
            rect metal2 [expr {$xp - 0.2}] $ypin [expr {$xp + 0.2}] $top
        }
        set x [expr {$cx + $half + 2.0}]
    }
}

# ------------------------------------------------------------------------------
# Top block
# ------------------------------------------------------------------------------

set first_track [dict create]
set cell_top [dict create]
set x_top 40.0
lassign [block detector left $x_top [list \
    [list custom $cells_height draw_cells $cell_pins] \
    [list n vss [concat [unit 4 $ref] $sinks [unit 4 $ref]] guard] \
    [list n vss [unit 12 $ref]] \
    [list n vss [unit 8 $ref]] \
    [list n vss [unit 7 $bias]] \
    [list n vss [unit 7 $bias]] \
    [list p vctl $logic_p] \
    [list n vss $logic_n] \
    [list custom 10.0 draw_caps [cap_pins]]] {}] top_risers top_bottom top_right

# ------------------------------------------------------------------------------
# Peak and hold capacitors
# ------------------------------------------------------------------------------
# Each capacitor sits over its cell: its top plate comes down on metal4 to the
# cell's peak riser and its bottom plate on metal3 to the cell's VSS riser.
# The two peak capacitors keep one orientation, so they match as drawn.

proc plate_drop {node_x vss_x cell_y side cx orientation} {
    set cy [expr {$cell_y + 3.0 + $side / 2.0 + 0.2}]
    place_cell [mim_cell $side] $cx $cy $orientation
    set ypin [expr {$cell_y + 1.0}]
    rect metal4 [expr {$node_x - 0.3}] $ypin [expr {$node_x + 0.3}] $cy
    via3 $node_x $ypin
    via2 $node_x $ypin
    rect metal3 [expr {$vss_x - 0.3}] [expr {$ypin - 0.3}] [expr {$vss_x + 0.3}] [expr {$cell_y + 3.5}]
    via2 $vss_x $ypin
    foreach x [list $node_x $vss_x] {
        rect metal2 [expr {$x - 0.2}] [expr {$cell_y - 0.5}] [expr {$x + 0.2}] [expr {$ypin + 0.3}]
    }
}

set y [dict get $cell_top channel]
set peak_x [dict get $channel_risers peak_p]
set vss_x  [dict get $channel_risers vss]
plate_drop [expr {$x_top + $x_p + $peak_x}] [expr {$x_top + $x_p + $vss_x}] $y 59 \
    [expr {$x_top + $x_p + $peak_x - 20.0}] ""
plate_drop [expr {$x_top + $x_n - $peak_x}] [expr {$x_top + $x_n - $vss_x}] $y 59 \
    [expr {$x_top + $x_n - $peak_x + 20.0}] ""

set y [dict get $cell_top hold]
plate_drop [expr {$x_top + $x_h + [dict get $hold_risers hold]}] \
    [expr {$x_top + $x_h + [dict get $hold_risers vss]}] $y 16 \
    [expr {$x_top + $x_h + [dict get $hold_risers hold] - 5.0}] ""

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach port {pzt_p pzt_n vfwr vsto vbulk vctl vss idis discharge force en hold_off} {
    lassign [dict get $first_track $port] x y
    label_at $port metal3 $x $y
}

select top cell
gds write detector
quit -noprompt
