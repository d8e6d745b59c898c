# ------------------------------------------------------------------------------
# detector.tcl             Vibration detector layout, Magic script
# ------------------------------------------------------------------------------

drc off

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.25}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.25}] [expr {$x + 0.2}]  [expr {$y + 0.25}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}]  [expr {$y - 0.2}]  [expr {$x + 0.3}]  [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}]  [expr {$y - 0.25}] [expr {$x + 0.3}]  [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.4}]  [expr {$y - 0.4}]  [expr {$x + 0.4}]  [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.4}]  [expr {$y - 0.4}]  [expr {$x + 0.4}]  [expr {$y + 0.4}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon_at {x y} {
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.22}]  [expr {$y - 0.175}] [expr {$x + 0.22}]  [expr {$y + 0.175}]
}

proc label_at {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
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

proc mos_cell {type w l fingers} {
    return [generated detector_${type}fet_[size_tag $w]_[size_tag $l]_$fingers \
        sky130_fd_pr__${type}fet_g5v0d10v5 [list w $w l $l nf $fingers guard 0 botc 0]]
}

proc mim_cell {side} {
    return [generated detector_mim_$side sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
}

proc diode_cell {side} {
    return [generated detector_pd2nw_$side sky130_fd_pr__diode_pd2nw_11v0 \
        [list w $side l $side guard 0]]
}

proc place_cell {cell x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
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
# A block is a column of rows with a channel of metal2 tracks between each
# pair of rows, and one above the first and below the last. A channel takes
# the sources, drains and tap of the row above it and the gates of the row
# below it, each reached by a metal1 stub. Nets share a track where their
# spans leave room. A net in more than one channel gets a riser: metal1 at the
# block's right side in a side block, which keeps metal3 free for a capacitor
# on top, or metal3 placed over the rows in a field block. Custom rows
# (diodes, subcells, capacitors) hand their pins to the same channels from
# their top or bottom edge.
#
# MOS row:    {n|p items ?right?}, an item being {name type w l drain gate
#             source ?fingers?}, or {well net} to start an n-well of its own.
#             Such a well is kept small, since its area loads its net: it
#             reaches down only to a short tap under each device. A row
#             marked right ends at the right edge of the widest row.
# Custom row: {custom height width drawproc pins}, a pin being
#             {net dx up|down m1|m3}

set track_pitch 0.8
set riser_pitch 1.0
set device_gap  1.0
set tap_room    1.2
set well_gap    3.2
set tap_drop    1.2

proc span_of {l fingers} {
    return [expr {$fingers * ($l + 0.29) + 0.29}]
}

# Devices, pins, well segments, tallest width and right edge of a MOS row
proc mos_row {kind items x0} {
    global device_gap tap_room well_gap
    set rail [expr {$kind eq "n" ? "vss" : "vctl"}]
    set devices {}
    set pins {}
    set wells {}
    set taps {}
    set tallest 0
    set widest 0
    set start $x0
    set well $rail
    lappend pins [list $rail [expr {$x0 + 0.4}] down tap 0]
    set cursor [expr {$x0 + $tap_room}]
    foreach item $items {
        if {[lindex $item 0] eq "well"} {
            if {$well eq $rail && [llength $devices] == 0} {
                set pins {}
            } else {
                lappend wells [list $well $start [expr {$cursor - $device_gap}] $taps $widest]
                set start [expr {$cursor - $device_gap + $well_gap}]
            }
            set well [lindex $item 1]
            set taps {}
            set widest 0
            set cursor $start
            continue
        }
        lassign $item name type w l drain gate source fingers
        if {$fingers eq ""} {set fingers 1}
        set span [span_of $l $fingers]
        lappend devices [list $type $w $l $fingers [expr {$cursor + $span / 2.0}]]
        set lift [expr {$w + ($type eq "n" ? 0.16 : 0.205)}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            lappend pins [list $net [expr {$cursor + 0.145 + $k * ($l + 0.29)}] down sd 0]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            set x [expr {$cursor + 0.29 + $l / 2.0 + $k * ($l + 0.29)}]
            lappend pins [list $gate $x up gate $lift]
        }
        if {$well ne $rail} {
            set x [expr {$cursor + 0.29 + $l / 2.0}]
            lappend taps $x
            lappend pins [list $well $x down tap 0]
        }
        set tallest [expr {max($tallest, $w)}]
        set widest [expr {max($widest, $w)}]
        set cursor [expr {$cursor + $span + $device_gap}]
    }
    lappend wells [list $well $start [expr {$cursor - $device_gap}] $taps $widest]
    return [list $devices $pins $wells $tallest [expr {$cursor - $device_gap}]]
}

# Substrate taps under NMOS rows, well taps under PMOS rows
proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set diff mvpsd; set contact mvpsc} else {set diff mvnsd; set contact mvnsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Left-edge packing of one channel, top track first. A net in before holds a
# list of nets whose stubs come down at its pins' x, which must take a track
# higher up; a net in lowest takes no track above the one given. Returns
# net -> track and the track count.
proc pack_tracks {spans before lowest} {
    set waiting [lsort -real -index 1 $spans]
    set assigned [dict create]
    set track 0
    while {[llength $waiting] > 0} {
        set end -1e9
        set left {}
        foreach span $waiting {
            lassign $span net low high
            set ready [expr {$low >= $end + 0.8}]
            if {[dict exists $lowest $net] && $track < [dict get $lowest $net]} {
                set ready 0
            }
            if {$ready && [dict exists $before $net]} {
                foreach above [dict get $before $net] {
                    if {![dict exists $assigned $above] || [dict get $assigned $above] >= $track} {
                        set ready 0
                        break
                    }
                }
            }
            if {$ready} {
                dict set assigned $net $track
                set end $high
            } else {
                lappend left $span
            }
        }
        if {[llength $left] == [llength $waiting]} {
            error "stubs cross in both directions among [lmap span $left {lindex $span 0}]"
        }
        set waiting $left
        incr track
    }
    return [list $assigned $track]
}

# Metal3 riser position over the rows: free of other risers and metal3 stubs
# over the channels it crosses, and adding the least track length
proc field_riser {net chans low high occupied width} {
    global riser_pitch
    set first [tcl::mathfunc::min {*}[dict keys $chans]]
    set last  [tcl::mathfunc::max {*}[dict keys $chans]]
    set all {}
    dict for {chan xs} $chans {lappend all {*}$xs}
    set centre [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
    set best ""
    set best_cost 1e9
    for {set x [expr {ceil($low * 2) / 2.0}]} {$x <= $high} {set x [expr {$x + 0.5}]} {
        set free 1
        foreach item $occupied {
            lassign $item ox ofirst olast owidth
            if {abs($x - $ox) < $riser_pitch + $owidth + $width && $ofirst <= $last && $olast >= $first} {
                set free 0
                break
            }
        }
        if {!$free} continue
        set cost [expr {0.01 * abs($x - $centre)}]
        dict for {chan xs} $chans {
            set cost [expr {$cost + max(0, [tcl::mathfunc::min {*}$xs] - $x) \
                                  + max(0, $x - [tcl::mathfunc::max {*}$xs])}]
        }
        if {$cost < $best_cost} {
            set best_cost $cost
            set best $x
        }
    }
    if {$best eq ""} {error "no room for a riser of $net"}
    return [list $best $first $last]
}

# Top of a row's body below a row of kind above whose bottom is at bottom,
# for the tap, well and diffusion spacings
proc body_limit {above below bottom} {
    global tap_drop
    set tap [expr {$bottom - $tap_drop - 0.6}]
    set well [expr {$bottom - $tap_drop - 1.0}]
    switch $above {
        custom  {return [expr {$bottom - 0.5}]}
        n       {return [expr {$tap - ($below eq "p" ? 0.3 : 0.2)}]}
        default {return [expr {$well - ($below eq "p" ? 2.0 : 0.2)}]}
    }
}

# Draw a block of rows into cell name. Mode side: risers at the right edge,
# exports running to the bottom (or top, with direction up) of the cell.
# Mode field: metal3 risers over the rows; wide nets get 2 um risers.
# Returns the risers, the bottom edge, the right edge and the tracks.
proc block {name mode x0 rows exports {direction down} {floor 0.0} {wide {}}} {
    global track_pitch riser_pitch tap_drop
    load $name -silent

    # rows and their pins
    set layouts {}
    set right $x0
    foreach row $rows {
        if {[lindex $row 0] eq "custom"} {
            lassign $row kind height width drawproc pins
            set placed {}
            foreach pin $pins {
                lassign $pin net dx dir layer
                lappend placed [list $net [expr {$x0 + $dx}] $dir $layer 0]
            }
            lappend layouts [list {} $placed {} $height [expr {$x0 + $width}]]
        } else {
            lappend layouts [mos_row [lindex $row 0] [lindex $row 1] $x0]
        }
        set right [expr {max($right, [lindex $layouts end 4])}]
    }
    set r 0
    foreach row $rows {
        if {[lindex $row 2] eq "right"} {
            set shift [expr {$right - [lindex $layouts $r 4]}]
            lset layouts $r [mos_row [lindex $row 0] [lindex $row 1] [expr {$x0 + $shift}]]
        }
        incr r
    }
    set count_rows [llength $layouts]

    # nets by channel: channel r lies above row r and below row r - 1
    set nets [dict create]
    set sides [dict create]
    set stubs {}
    set r 0
    foreach layout $layouts {
        foreach pin [lindex $layout 1] {
            lassign $pin net x dir kind
            set chan [expr {$dir eq "up" ? $r : $r + 1}]
            if {![dict exists $nets $net]} {dict set nets $net [dict create]}
            set chans [dict get $nets $net]
            dict lappend chans $chan $x
            dict set nets $net $chans
            dict lappend sides $chan [list $net $x $dir $kind]
            if {$kind eq "m3"} {lappend stubs [list $x $chan $chan 0.0]}
        }
        incr r
    }

    # risers
    set risers [dict create]
    if {$mode eq "side"} {
        set order {}
        dict for {net chans} $nets {
            if {[dict size $chans] > 1 && [lsearch -exact $exports $net] < 0} {
                lappend order $net
            }
        }
        set x [expr {$right + 1.0}]
        foreach net [concat $order $exports] {
            dict set risers $net $x
            set x [expr {$x + $riser_pitch}]
        }
        set right [expr {$x - $riser_pitch + 0.5}]
    } else {
        set occupied $stubs
        set order {}
        dict for {net chans} $nets {
            if {[dict size $chans] > 1} {
                lappend order [list $net [dict size $chans]]
            }
        }
        foreach item [lsort -integer -decreasing -index 1 $order] {
            set net [lindex $item 0]
            set width [expr {[lsearch -exact $wide $net] >= 0 ? 0.85 : 0.0}]
            lassign [field_riser $net [dict get $nets $net] [expr {$x0 + $width}] \
                [expr {$right - $width}] $occupied $width] x first last
            dict set risers $net $x
            lappend occupied [list $x $first $last $width]
        }
    }

    # tracks of every channel
    set track_of [dict create]
    set count [dict create]
    for {set chan 0} {$chan <= $count_rows} {incr chan} {
        set spans {}
        dict for {net chans} $nets {
            if {![dict exists $chans $chan]} continue
            set xs [dict get $chans $chan]
            if {[dict exists $risers $net]} {lappend xs [dict get $risers $net]}
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        # where stubs from both sides meet, the one from above takes the
        # higher track, and a gate under a tap contact also clears its pad
        set before [dict create]
        set lowest [dict create]
        if {[dict exists $sides $chan]} {
            set pins [dict get $sides $chan]
            foreach above $pins {
                lassign $above net_above x_above dir_above kind_above
                if {$dir_above ne "down"} continue
                foreach below $pins {
                    lassign $below net_below x_below dir_below
                    if {$dir_below eq "up" && $net_below ne $net_above
                            && abs($x_above - $x_below) < 0.6} {
                        dict lappend before $net_below $net_above
                        if {$kind_above eq "tap"} {
                            set track [expr {int(ceil(($tap_drop + 0.415) / $track_pitch))}]
                            dict set lowest $net_below $track
                        }
                    }
                }
            }
        }
        lassign [pack_tracks $spans $before $lowest] assigned n
        dict for {net track} $assigned {
            dict set track_of $chan,$net $track
        }
        dict set count $chan $n
    }

    # heights, from the top down
    set ys [dict create]
    set tops {}
    set bottoms {}
    set first -0.4
    set kind_above ""
    set r 0
    foreach row $rows layout $layouts {
        set kind [lindex $row 0]
        set n [dict get $count $r]
        for {set k 0} {$k < $n} {incr k} {
            dict set ys $r,$k [expr {$first - $k * $track_pitch}]
        }
        set body_top [expr {$n > 0 ? $first - ($n - 1) * $track_pitch - 0.5 : $first + 0.4}]
        if {$kind_above ne ""} {
            set body_top [expr {min($body_top, [body_limit $kind_above $kind [lindex $bottoms end]])}]
        }
        if {$kind eq "custom"} {
            set bottom [expr {$body_top - [lindex $row 1]}]
            set first [expr {$bottom - 0.5}]
        } else {
            set bottom [expr {$body_top - [lindex $layout 3] - ($kind eq "p" ? 0.55 : 0.45)}]
            set first [expr {$bottom - 0.45}]
        }
        lappend tops $body_top
        lappend bottoms $bottom
        set kind_above $kind
        incr r
    }
    set n [dict get $count $r]
    for {set k 0} {$k < $n} {incr k} {
        dict set ys $r,$k [expr {$first - $k * $track_pitch}]
    }
    set block_bottom [lindex $bottoms end]
    if {$kind_above ne "custom"} {
        set block_bottom [expr {$block_bottom - $tap_drop - 0.8}]
    }
    if {$n > 0} {
        set block_bottom [expr {min($block_bottom, $first - ($n - 1) * $track_pitch - 0.4)}]
    }
    set block_bottom [expr {min($block_bottom, $floor)}]

    # devices, taps, wells and stubs
    set tracks [dict create]
    set pads [dict create]
    set r 0
    foreach row $rows layout $layouts body_top $tops bottom $bottoms {
        set kind [lindex $row 0]
        lassign $layout devices pins wells tallest
        if {$kind eq "custom"} {
            [lindex $row 3] $x0 $bottom
        } else {
            foreach device $devices {
                lassign $device type w l fingers x
                set offset [expr {$type eq "n" ? 0.155 : 0.18}]
                place_cell [mos_cell $type $w $l $fingers] $x [expr {$bottom + $w / 2.0 + $offset}]
            }
            foreach well $wells {
                lassign $well net x1 x2 centres widest
                set y1 [expr {$bottom - $tap_drop - 0.6}]
                set y2 [expr {$bottom - $tap_drop}]
                if {$kind eq "p" && $net ne "vctl"} {
                    rect nwell [expr {$x1 - 0.5}] [expr {$bottom - 0.45}] [expr {$x2 + 0.5}] \
                        [expr {$bottom + $widest + 0.5}]
                    foreach x $centres {
                        tap_strip p [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
                        rect nwell [expr {$x - 0.9}] [expr {$y1 - 0.4}] [expr {$x + 0.9}] $bottom
                    }
                    continue
                }
                tap_strip $kind $x1 $y1 $x2 $y2
                if {$kind eq "p"} {
                    rect nwell [expr {$x1 - 0.5}] [expr {$bottom - $tap_drop - 1.0}] \
                        [expr {$x2 + 0.5}] [expr {$bottom + $tallest + 0.5}]
                }
            }
        }
        foreach pin $pins {
            lassign $pin net x dir kind lift
            set chan [expr {$dir eq "up" ? $r : $r + 1}]
            set yt [dict get $ys $chan,[dict get $track_of $chan,$net]]
            switch $kind {
                gate {set y0 [expr {$bottom + $lift}]}
                sd   {set y0 [expr {$bottom + 0.1}]}
                tap  {
                    set y0 [expr {$bottom - $tap_drop - 0.3}]
                    mcon_at $x $y0
                }
                default {set y0 [expr {$dir eq "up" ? $body_top : $bottom}]}
            }
            # tap stubs as wide as their pads, so that no notch is left between
            set half [expr {$kind eq "tap" ? 0.22 : 0.13}]
            if {$kind eq "m3"} {
                rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $yt
                via2 $x $yt
            } else {
                rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $yt
                via1 $x $yt
                dict lappend pads $chan,$net $x
            }
            dict lappend tracks $chan,$net $x
        }
        incr r
    }

    # tracks, joined to their risers
    set reach [dict create]
    for {set chan 0} {$chan <= $count_rows} {incr chan} {
        dict for {net chans} $nets {
            if {![dict exists $chans $chan]} continue
            set yt [dict get $ys $chan,[dict get $track_of $chan,$net]]
            set xs [dict get $tracks $chan,$net]
            if {[dict exists $risers $net]} {
                set xr [dict get $risers $net]
                lappend xs $xr
                if {$mode eq "side"} {via1 $xr $yt} else {via2 $xr $yt}
                dict lappend reach $net $yt
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            rect metal2 [expr {$low - 0.3}] [expr {$yt - 0.25}] [expr {$high + 0.3}] [expr {$yt + 0.25}]
            dict lappend tracks $net [list $low $high $yt]

            # pads of one net closer than a pad width merge on metal1
            if {![dict exists $pads $chan,$net]} continue
            set previous ""
            foreach x [lsort -real [dict get $pads $chan,$net]] {
                if {$previous ne "" && $x - $previous < 0.6} {
                    rect metal1 [expr {$previous - 0.22}] [expr {$yt - 0.25}] \
                        [expr {$x + 0.22}] [expr {$yt + 0.25}]
                }
                set previous $x
            }
        }
    }

    # risers; exports run to the edge
    dict for {net xr} $risers {
        set ys_net [dict get $reach $net]
        set low [expr {[tcl::mathfunc::min {*}$ys_net] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys_net] + 0.3}]
        if {[lsearch -exact $exports $net] >= 0} {
            if {$direction eq "down"} {set low $block_bottom} else {set high 0.0}
        }
        if {$mode eq "side"} {
            rect metal1 [expr {$xr - 0.13}] $low [expr {$xr + 0.13}] $high
        } else {
            set half [expr {[lsearch -exact $wide $net] >= 0 ? 1.0 : 0.15}]
            rect metal3 [expr {$xr - $half}] $low [expr {$xr + $half}] $high
        }
    }
    return [list $risers $block_bottom $right $tracks]
}

# ------------------------------------------------------------------------------
# Peak diode, well and well resistor
# ------------------------------------------------------------------------------
# The 5 x 5 um peak diode and a 7 x 7 um p+ square on VSS share one n-well.
# The square is the drawn form of XDW, the well's junction to the substrate,
# so that LVS finds the modelled device. A metal1 strap joins the well ring to
# the top end of the 11 kOhm resistor, whose bottom end is the peak pin. The
# generator's cell boundary reaches 2.5 um past each well, so the pair starts
# 5.6 um in, to keep that boundary inside the capacitor's edge.

proc draw_diodes {x0 bottom} {
    set cy [expr {$bottom + 5.49}]
    set small [expr {$x0 + 5.6}]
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

# ------------------------------------------------------------------------------
# Node channel
# ------------------------------------------------------------------------------
# Drawn once and placed twice. Every device sits under the 7 pF capacitor, so
# the cell routes on metal1 and metal2 only. Its exports leave at the bottom
# edge, the shared ones nearest the right edge, where the mirrored twin abuts.
# The input pair sits in the bottom row and the divider midpoint is the last
# export, so that its wire to the divider is short.

set channel_rows {
    {custom 16.0 21.1 draw_diodes {{pzt 5.6 down m1} {vss 13.58 down m1} {peak 20.57 down m1}}}
    {n {
        {XMSINK  n 1    20  peak  idis      vss}
        {XMCLAMP n 0.42 20  peak  enb       vss}
    }}
    {p {
        {XMLDB   p 1    4   ob    ob        vctl}
        {XMLDA   p 1    4   o1    ob        vctl}
        {XMOFF   p 0.42 20  o1    en        vctl}
        {XM2P    p 0.42 2   above o1        vctl}
        {XMLDH   p 0.42 4   hx    ob        vctl}
        {XMHSW   p 0.42 1   o1    above     hx}
    }}
    {n {
        {XM2N    n 1    10  above nbias     vss}
        {XM2LK   n 0.42 0.5 above vss       vss}
        {XMTAIL  n 2    10  tail  nbias     vss}
        {XMDIS   n 0.42 4   peak  discharge vss}
        {XMINA   n 1    4   o1    peak      tail}
        {XMINB   n 1    4   ob    ref       tail}
    } right}
}
set channel_exports {pzt peak above idis nbias discharge enb en vctl vss ref}

# The peak capacitor's plate edge is the cell's top edge. Its top plate comes
# down on metal4 past the bottom plate to the peak riser, with its via3 1.34 um
# clear of the capacitor (capm.11). No via2 may sit under the capacitor
# (capm.8), so the bottom plate takes VSS at its right margin, where a VSS
# track is carried out from the riser.
set peak_side 59
set peak_cap_centre [list 30.43 [expr {-($peak_side / 2.0 + 0.2)}]]
set peak_stack [expr {-$peak_side - 0.4 - 1.8}]

lassign [block detector_channel side 0.5 $channel_rows $channel_exports down \
    [expr {$peak_stack - 2.3}]] channel_risers channel_bottom channel_right channel_tracks

lassign $peak_cap_centre cx cy
place_cell [mim_cell $peak_side] $cx $cy
set x [dict get $channel_risers peak]
rect metal4 [expr {$x - 0.3}] [expr {$cy - $peak_side / 2.0 + 1.0}] [expr {$x + 0.3}] $peak_stack
via3 $x $peak_stack
rect metal3 [expr {$x - 0.3}] [expr {$peak_stack - 0.9}] [expr {$x + 0.3}] $peak_stack
via2 $x [expr {$peak_stack - 0.9}]
rect metal2 [expr {$x - 0.2}] [expr {$peak_stack - 1.7}] [expr {$x + 0.2}] [expr {$peak_stack - 0.9}]
via1 $x [expr {$peak_stack - 1.7}]

lassign [lindex [dict get $channel_tracks vss] 0] low high yt
set x [expr {$cx + $peak_side / 2.0 + 0.37}]
rect metal2 $high [expr {$yt - 0.25}] $x [expr {$yt + 0.25}]
via2 $x $yt

# ------------------------------------------------------------------------------
# Reference array
# ------------------------------------------------------------------------------
# The 1 nA reference diode, the hold sinks and the pbias mirror, all 1/20 or
# 6/20 fingers on shared diffusion. The array routes on metal1 and metal2
# only, so the small capacitors sit over it.

set array_rows {}
foreach fingers {5 5 5 5 5} {
    lappend array_rows [list n [list [list XMREF n 1 20 idis idis vss $fingers]]]
}
lappend array_rows {n {{XMREF n 1 20 idis idis vss 3} {XMSINKH n 1 20 hold idis vss 2}}}
foreach fingers {5 5 4} {
    lappend array_rows [list n [list [list XMPBN n 6 20 pbias idis vss $fingers]]]
}
lassign [block detector_array side 0.5 $array_rows {hold pbias idis vss} up] \
    array_risers array_bottom array_right

# ------------------------------------------------------------------------------
# Small capacitors
# ------------------------------------------------------------------------------
# Top plate first, as in the schematic. Each top plate leaves on metal4 over
# the bottom plate's edge to a via3 1.34 um clear of the capacitor (capm.11),
# and each bottom plate on a metal3 strip; both then rise on metal3 into the
# channel above.

set small_caps {
    {gw     vss  20}
    {hold   vss  16}
    {gn     vss  10}
    {rdy    vss  10}
    {en     vss  7}
    {low_b  vss  5}
    {vctl   low  5}
    {uv_mid vss  5}
    {vctl   uv_b 5}
    {above_p vss 5}
    {above_n vss 5}
}
set cap_gap 1.5

# Top-plate and bottom-plate pin x of each capacitor, from its left edge
proc cap_pins {x0} {
    global small_caps cap_gap
    set pins {}
    set x $x0
    foreach cap $small_caps {
        lassign $cap top bottom side
        set cx [expr {$x + $side / 2.0 + 0.93}]
        lappend pins [list $top [expr {$cx - $side / 2.0 + 0.2}] up m3] \
                     [list $bottom [expr {$cx + $side / 2.0 + 0.5}] up m3]
        set x [expr {$cx + $side / 2.0 + 0.93 + $cap_gap}]
    }
    return [list $pins [expr {$x - $cap_gap}]]
}

proc draw_caps {x0 top} {
    global small_caps cap_gap
    set plate_top [expr {$top - 2.1}]
    set island [expr {$plate_top + 1.6}]
    set x $x0
    foreach cap $small_caps {
        lassign $cap top_net bottom_net side
        set cx [expr {$x + $side / 2.0 + 0.93}]
        set cy [expr {$plate_top - $side / 2.0 - 0.2}]
        place_cell [mim_cell $side] $cx $cy
        set xt [expr {$cx - $side / 2.0 + 0.2}]
        set xb [expr {$cx + $side / 2.0 + 0.5}]
        rect metal4 [expr {$xt - 0.3}] [expr {$plate_top - 1.0}] [expr {$xt + 0.3}] $island
        via3 $xt $island
        rect metal3 [expr {$xt - 0.3}] $island [expr {$xt + 0.3}] $top
        rect metal3 [expr {$xb - 0.3}] [expr {$plate_top - 0.5}] [expr {$xb + 0.3}] $top
        set x [expr {$cx + $side / 2.0 + 0.93 + $cap_gap}]
    }
}

# ------------------------------------------------------------------------------
# Top block
# ------------------------------------------------------------------------------
# The two channels sit on top, the P channel as drawn and the N channel
# mirrored against it, so that both capacitors see the same surroundings.
# Bias and divider come next, then wake, hold, request logic, lock-out and
# the EN and wake drivers, farthest from the peak capacitors. The reference
# array and the small capacitors close the block. XMWL and XMWK are drawn as
# 4 um fingers, which LVS sums, to keep their rows low.

set channel_width [expr {max($channel_right, 2 * [lindex $peak_cap_centre 0] + 0.2)}]

proc channel_pins {} {
    global channel_risers channel_exports channel_width
    set pins {}
    foreach net $channel_exports {
        set x [dict get $channel_risers $net]
        set mirrored [expr {2 * $channel_width - $x}]
        if {$net in {pzt peak above}} {
            lappend pins [list ${net}_p $x down m1] [list ${net}_n $mirrored down m1]
        } else {
            lappend pins [list $net $x down m1] [list $net $mirrored down m1]
        }
    }
    return $pins
}

proc draw_channels {x0 bottom} {
    global channel_bottom channel_width
    set y [expr {$bottom - $channel_bottom}]
    place_cell detector_channel $x0 $y
    place_cell detector_channel [expr {$x0 + 2 * $channel_width}] $y h
}

lassign [cap_pins 0.0] small_cap_pins caps_width
set array_height [expr {max(-$array_bottom, 20 + 0.4 + 2.1 + 0.5)}]

proc array_pins {} {
    global array_risers small_cap_pins
    set pins $small_cap_pins
    dict for {net x} $array_risers {
        lappend pins [list $net $x up m1]
    }
    return $pins
}

proc draw_array {x0 bottom} {
    global array_height
    set top [expr {$bottom + $array_height}]
    place_cell detector_array $x0 $top
    draw_caps $x0 $top
}

set top_rows [list \
    [list custom [expr {-$channel_bottom}] [expr {2 * $channel_width}] draw_channels [channel_pins]] \
    {p {
        {XMPB    p 1    10  pbias    pbias    vctl}
        {XMNBP   p 1    10  nbias    pbias    vctl}
        {XMPBOFF p 0.42 1   pbias    en       vctl}
        {XMRSW   p 0.42 1   rtop     enb      vctl}
        {well rtop}
        {XMRU1   p 0.42 20  ru       ref      rtop}
        {XMRU2   p 0.42 20  ref      ref      ru}
        {well ref}
        {XMRL1   p 0.42 20  rl       vss      ref}
        {XMRL2   p 0.42 20  vss      vss      rl}
    }} \
    {n {
        {XMNB    n 1    10  nbias    nbias    vss}
        {XMNBOFF n 0.42 20  nbias    enb      vss}
        {XMOFF   n 0.42 2   idis     enb      vss}
        {XMWS    n 1    10  wk       nbias    vss}
        {XMWD1   n 0.42 20  gn       gn       gd}
        {XMWD2   n 0.42 20  gd       gn       vss}
        {XMWP    n 2.1  1   wk       gn       vss}
        {XMWPH   n 2.1  1   wk       gn       wh}
        {XMWPS   n 0.42 0.5 wh       wx       vss}
        {XMI1N   n 0.42 2   wx       wk       vss}
        {XMWL    n 4    0.5 gw       vss      vss 4}
    }} \
    {p {
        {XMI1B   p 1    10  wx       pbias    vctl}
        {XMI1P   p 0.42 20  wx       wk       wxe}
        {XMI1E   p 0.42 1   wxe      en       vctl}
        {XMWR    p 2    1   gw       gw       vctl}
        {XMWT    p 2    1   gn       gw       vctl}
        {XMSET1  p 2    0.5 hs       wx       vctl}
        {XMSET2  p 2    0.5 hold     wx       hs}
        {XMHSET  p 0.42 1   hold     wob      vctl}
        {XMRYP   p 0.42 10  rdyb     rdy      vctl}
        {XMWOC   p 0.42 1   wob      rdyb     vctl}
        {XMWOD   p 0.42 10  wob      second_h vctl}
        {well vbulk}
        {XMWK    p 4    1   wk       gw       vfwr 2}
    }} \
    {n {
        {XMDISH  n 0.42 4   hold     discharge vss}
        {XMLIMH  n 0.42 1   hold     vctl     gate_h}
        {XMINH   n 1    2   first_h  gate_h   vss}
        {XMPDH   n 0.42 20  hold     hold     pull_h}
        {XMPSH   n 0.42 1   pull_h   first_h  vss}
        {XMN2H   n 0.42 2   second_h first_h  vss}
        {XMHON   n 0.42 1   hold_on  hold_off vss}
        {XMRQA   n 0.42 1   req_b    above_p  req_x}
        {XMRQB   n 0.42 1   req_x    above_n  req_e}
        {XMRQX   n 0.42 1   req_e    en       vss}
        {XMRQC   n 0.42 10  req_b    second_h req_h}
        {XMRQI   n 0.42 1   req_h    hold_on  vss}
        {XMRQG   n 0.42 1   req      req_b    vss}
        {XMRDYR  n 0.42 1   rdy      enb      vss}
        {XMRYN   n 0.42 10  rdyb     rdy      vss}
        {XMWOA   n 0.42 1   wob      rdyb     wox}
        {XMWOB   n 0.42 10  wox      second_h vss}
    }} \
    {p {
        {XMPUH   p 1    10  first_h  pbias    vctl}
        {XMHYAH  p 1    10  hyst_h   pbias    vctl}
        {XMHYBH  p 0.42 1   first_h  second_h hyst_h}
        {XMKAH   p 0.42 20  first_h  second_h keep_h}
        {XMKBH   p 0.42 20  keep_h   en       vctl}
        {XMP2BH  p 1    10  second_h pbias    vctl}
        {XMS2W   p 0.42 1   second_h wx       vctl}
        {XMP2H   p 0.42 2   second_h first_h  p2h}
        {XMP2EH  p 0.42 1   p2h      en       vctl}
        {XMHOP   p 0.42 1   hold_on  hold_off vctl}
        {XMRQD   p 0.42 1   req_y    above_p  vctl}
        {XMRQE   p 0.42 1   req_y    above_n  vctl}
        {XMRQF   p 0.42 10  req_b    second_h req_y}
        {XMRQJ   p 0.42 1   req_b    hold_on  req_y}
        {XMRQH   p 0.42 1   req      req_b    vctl}
        {XMEVC   p 0.42 1   eval_p   req      vctl}
        {XMEVD   p 0.42 1   eval_p   enb      vctl}
        {XMEVG   p 0.42 1   eval_b   force    eval_p}
        {XMEVH   p 0.42 1   eval_b   uv_b     eval_p}
    }} \
    {n {
        {XMRDN   n 4    0.5 low_b    vss      vss}
        {XMLON   n 0.42 2   low      low_b    vss}
        {XMCLEN  n 2    0.5 en       low      vss}
        {XMCLUV  n 1    1   uv_mid   low      vss}
        {XMCLOK  n 1    1   ok       low      vss}
        {XMEVA   n 0.42 1   eval_b   req      eval_x}
        {XMEVB   n 0.42 1   eval_x   enb      vss}
        {XMEVE   n 0.42 1   eval_b   force    eval_y}
        {XMEVF   n 0.42 1   eval_y   uv_b     vss}
        {XMUSN   n 0.42 20  uv_mid   uv_mid   vss}
        {XMUDET  n 4    1.5 uv_b     uv_mid   vss}
        {XMULA   n 0.42 1   uv_b     en       uv_latch}
        {XMULB   n 0.42 1   uv_latch ok       vss}
        {XMOKN   n 0.42 1   ok       uv_b     vss}
        {XMENA   n 0.42 1   enb      req      en_x}
        {XMENB   n 0.42 1   en_x     ok       vss}
        {XMENC   n 0.42 1   enb      force    vss}
        {XMENN   n 1    0.5 en       enb      vss}
        {XMWON   n 0.42 1   wake     wob      vss}
    }} \
    {p {
        {XMRUP   p 0.42 20  low_b    vss      vctl}
        {XMLOP   p 2    0.5 low      low_b    vctl}
        {XMCLUB  p 2    0.5 uv_b     low_b    vctl}
        {XMUSW   p 0.42 1   uv_top   eval_b   vctl}
        {XMUSP   p 0.42 20  uv_mid   uv_mid   uv_top}
        {XMUPG   p 1    0.5 uv_pull  en       vctl}
        {XMUPL1  p 0.42 20  uv_ref   vss      uv_pull}
        {XMUPL2  p 0.42 20  uv_b     vss      uv_ref}
        {XMURST  p 0.42 1   uv_b     req      urst}
        {XMURSF  p 0.42 1   urst     force    vctl}
        {XMOKP   p 0.42 1   ok       uv_b     vctl}
        {XMEND   p 0.42 1   en_y     req      vctl}
        {XMENE   p 0.42 1   en_y     ok       vctl}
        {XMENF   p 0.42 1   enb      force    en_y}
        {XMENP   p 2    0.5 en       enb      vctl}
        {XMWOP   p 0.84 1   wake     wob      vctl}
    }} \
    [list custom $array_height [expr {max($array_right, $caps_width)}] draw_array [array_pins]]]

lassign [block detector field 0.0 $top_rows {} down 0.0 {vss vctl}] \
    top_risers top_bottom top_right top_tracks

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
# Ports, and the internal nets that keep their names in the extracted netlist.
# VSS and VCTL are labelled on their rails.

foreach net {pzt_p pzt_n vfwr vbulk idis discharge force en hold_off wake rdy \
             peak_p peak_n above_p above_n hold ref wk wx gw gn second_h first_h \
             nbias pbias req ok} {
    lassign [lindex [dict get $top_tracks $net] 0] low high y
    label_at $net metal2 $low $y
}
foreach net {vss vctl} {
    set x [dict get $top_risers $net]
    lassign [lindex [dict get $top_tracks $net] 0] low high y
    label_at $net metal3 $x $y
}

select top cell
gds write detector
quit -noprompt
