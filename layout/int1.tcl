# First integrator layout: ota1 and sc1 from the kit's Magic device generators

set build [file normalize build/layout]
set cells $build/cells
file mkdir $cells

set stub_width 0.28
set track_pitch 0.8
set device_gap 2.0
set row_margin 2.0

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# read a generated cell back for its labels and contact rectangles
proc read_cell {def} {
    global cells
    cellname filepath $def $cells
    writeall force $def
    set handle [open $cells/$def.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[string match "*magscale 1 2*" $text]} {set scale 0.005}
    set layer ""
    set rects {}
    set labels {}
    set fixed {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> lay x y name]} {
            lappend labels [list $name $lay [expr {$x * $scale}] [expr {$y * $scale}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return [list $rects $labels $fixed]
}

# stubs collected for the channels: {net x y} each, keyed by row
proc stub {direction row net x y} {
    global stubs
    lappend stubs($direction,$row) [list $net $x $y]
}

# Metal2 landing on a Metal1 point
proc via1_up {x y} {
    global stub_width
    square metal1 $x $y 0.3
    square via1 $x $y 0.2
    rect metal2 [expr {$x - $stub_width / 2}] [expr {$y - 0.15}] \
        [expr {$x + $stub_width / 2}] [expr {$y + 0.15}]
}

# Metal2 landing on a Metal5 point, through Metal3 and Metal4 pads
proc stack_m5 {x y} {
    global stacks
    lappend stacks [list $x $y]
    square metal5 $x $y 0.5
    square via4 $x $y 0.2
    square metal4 $x $y 0.4
    square via3 $x $y 0.2
    square metal3 $x $y 0.4
    square via2 $x $y 0.2
    square metal2 $x $y 0.4
}

# place one device with its fixed box's lower left corner at x y; pins maps terminal to net
proc place {row name device x y pins args} {
    global extent
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    lassign [read_cell $def] rects labels fixed
    set bare [expr {[llength $fixed] == 0}]
    if {$bare} {
        # no guard ring: the generator aligns the paint's own box
        set fixed {1e9 1e9 -1e9 -1e9}
        foreach r $rects {
            lassign $r lay c1 c2 c3 c4
            if {$lay eq "checkpaint"} continue
            set fixed [list [expr {min([lindex $fixed 0], $c1)}] [expr {min([lindex $fixed 1], $c2)}] \
                [expr {max([lindex $fixed 2], $c3)}] [expr {max([lindex $fixed 3], $c4)}]]
        }
    }
    lassign $fixed fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1}]
    set oy [expr {$y - $fy1}]
    set top [expr {$y + $fy2 - $fy1}]
    set bottom $y
    set gates {}

    # source and drain stripes alternate from the left, drain first; the generator labels
    # all but the last
    set stripes {}
    foreach r $rects {
        lassign $r lay c1 c2 c3 c4
        if {$lay in {ndiffc pdiffc}} {lappend stripes [list $c1 $c2 $c3 $c4]}
    }
    set index 0
    foreach stripe [lsort -real -index 0 $stripes] {
        lassign $stripe c1 c2 c3 c4
        set net [dict get $pins [expr {$index % 2 ? "S" : "D"}]]
        set px [expr {$ox + ($c1 + $c3) / 2}]
        if {$bare} {
            # short stripe: Metal1 runs up past the diffusion to its via
            set vy [expr {$oy + $c4 + 0.3}]
            rect metal1 [expr {$px - 0.15}] [expr {$oy + $c2}] [expr {$px + 0.15}] [expr {$vy + 0.15}]
        } else {
            set span [expr {$c4 - $c2}]
            set inset [expr {min(0.05, ($span - 0.2) / 2)}]
            set vy [expr {$oy + $c4 - $inset - 0.1}]
        }
        square via1 $px $vy 0.2
        rect metal2 [expr {$px - 0.14}] [expr {$vy - 0.15}] [expr {$px + 0.14}] $vy
        stub up $row $net $px $vy
        incr index
    }

    if {$bare} {
        # gate strap down to its via, and a bulk tap left of the device
        foreach r $rects {
            lassign $r lay c1 c2 c3 c4
            if {$lay ne "polycont"} continue
            set gx [expr {$ox + ($c1 + $c3) / 2}]
            set gy [expr {$oy + $c2 - 0.3}]
            rect metal1 [expr {$gx - 0.15}] [expr {$oy + $c4}] [expr {$gx + 0.15}] [expr {$gy - 0.15}]
            via1_up $gx $gy
            stub down $row [dict get $pins G] $gx $gy
        }
        set tx [expr {$ox + $fx1 - 0.7}]
        set ty [expr {$oy + ($fy1 + $fy2) / 2}]
        if {$device eq "sg13_lv_pmos"} {
            rect nwell [expr {$tx - 0.6}] [expr {$oy + $fy1 - 0.3}] [expr {$ox + $fx2 + 0.3}] [expr {$oy + $fy2 + 0.3}]
            square nsubdiff $tx $ty 0.5
            square nsubdiffcont $tx $ty 0.16
        } else {
            square psubdiff $tx $ty 0.5
            square psubdiffcont $tx $ty 0.16
        }
        square metal1 $tx $ty 0.32
        via1_up $tx $ty
        stub down $row [dict get $pins B] $tx $ty
        set x [expr {$x - 1.2}]
        set bottom [expr {$oy + $fy1 - 0.8}]
        lappend extent($row) [list $x $bottom [expr {$x + 1.2 + $fx2 - $fx1}] $top]
        return [expr {$x + 1.2 + $fx2 - $fx1}]
    }

    foreach label $labels {
        lassign $label term layer lx ly
        set px [expr {$ox + $lx}]
        set py [expr {$oy + $ly}]
        set key [string trimright $term 0123456789]
        if {$key eq "D" || $key eq "S"} {
            continue
        } elseif {$key eq "G"} {
            foreach r $rects {
                lassign $r lay c1 c2 c3 c4
                if {$lay ne "polycont" || $lx < $c1 || $lx > $c3} continue
                lappend gates [list [expr {$ox + $c1}] [expr {$ox + $c3}] [expr {$oy + ($c2 + $c4) / 2}]]
            }
        } elseif {$key eq "B"} {
            set net [dict get $pins B]
            set cx [expr {$ox + $fx1}]
            set cy [expr {$oy + $fy1}]
            via1_up $cx $cy
            stub down $row $net $cx $cy
        } elseif {$term eq "R1"} {
            set net [dict get $pins R1]
            rect metal2 [expr {$px - 0.14}] [expr {$py - 0.15}] [expr {$px + 0.14}] [expr {$py + 0.15}]
            stub up $row $net $px $py
        } elseif {$term eq "R2"} {
            set net [dict get $pins R2]
            rect metal2 [expr {$px - 0.14}] [expr {$py - 0.15}] [expr {$px + 0.14}] [expr {$py + 0.15}]
            stub down $row $net $px $py
        } elseif {$term eq "C1"} {
            # top plate: TopMetal1 tab up past the bottom plate, TopVia1 down to Metal5
            set net [dict get $pins C1]
            set ty [expr {$oy + $fy2 + 1.6}]
            rect metal6 [expr {$px - 1.0}] [expr {$oy + $fy2 - 2.0}] [expr {$px + 1.0}] [expr {$ty + 1.0}]
            square via5 $px $ty 0.62
            square metal5 $px $ty 1.0
            stack_m5 $px $ty
            stub up $row $net $px $ty
            set top [expr {$ty + 1.0}]
        } elseif {$term eq "C2"} {
            set net [dict get $pins C2]
            set cx [expr {$ox + ($fx1 + $fx2) / 2}]
            set ty [expr {$oy + $fy1 - 1.0}]
            rect metal5 [expr {$cx - 0.5}] [expr {$oy + $fy1 + 0.2}] [expr {$cx + 0.5}] [expr {$ty - 0.25}]
            stack_m5 $cx $ty
            stub down $row $net $cx $ty
            set bottom [expr {$ty - 0.25}]
        }
    }

    # gates: a Metal1 bar along each row of gate contacts; the lower one gets vias and a
    # Metal2 bar, left downward from its middle
    if {[llength $gates] > 0} {
        set rows_y {}
        foreach g $gates {lappend rows_y [lindex $g 2]}
        foreach gy [lsort -unique -real $rows_y] {
            set x1 1e9
            set x2 -1e9
            set centres {}
            foreach g $gates {
                lassign $g c1 c3 y
                if {abs($y - $gy) > 0.01} continue
                set cx [expr {($c1 + $c3) / 2}]
                lappend centres $cx
                if {$gy < $oy} {
                    set half [expr {max(($c3 - $c1) / 2, 0.1)}]
                    rect via1 [expr {$cx - $half}] [expr {$gy - 0.1}] [expr {$cx + $half}] [expr {$gy + 0.1}]
                    set c1 [expr {min($c1, $cx - $half)}]
                    set c3 [expr {max($c3, $cx + $half)}]
                }
                set x1 [expr {min($x1, $c1)}]
                set x2 [expr {max($x2, $c3)}]
            }
            set middle [expr {($x1 + $x2) / 2}]
            set bar1 [expr {min($x1 - 0.05, $middle - 0.25)}]
            set bar2 [expr {max($x2 + 0.05, $middle + 0.25)}]
            rect metal1 $bar1 [expr {$gy - 0.105}] $bar2 [expr {$gy + 0.105}]
            if {$gy < $oy} {
                rect metal2 $bar1 [expr {$gy - 0.145}] $bar2 [expr {$gy + 0.145}]
                set centres [lsort -real $centres]
                stub down $row [dict get $pins G] [lindex $centres [expr {[llength $centres] / 2}]] $gy
            }
        }
    }

    lappend extent($row) [list $x $bottom [expr {$x + $fx2 - $fx1}] $top]
    return [expr {$x + $fx2 - $fx1}]
}

# MOS parameters for the generator: per-finger width, gates from below, own vias
proc mos {w l nf} {
    return [list w $w l $l nf $nf m 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
}

# a row of devices from left to right: {name device pins params} each
proc row {row y devices} {
    global device_gap
    set x 0
    foreach device $devices {
        lassign $device name kind pins params
        set right [place $row $name $kind $x $y $pins {*}$params]
        set x [expr {$right + $device_gap}]
    }
}

proc row_span {row} {
    global extent
    set low 1e9
    set high -1e9
    set right -1e9
    foreach e $extent($row) {
        lassign $e x1 y1 x2 y2
        set low [expr {min($low, $y1 - 0.6)}]
        set high [expr {max($high, $y2 + 0.6)}]
        set right [expr {max($right, $x2)}]
    }
    return [list $low $high $right]
}

proc stub_nets {direction row} {
    global stubs
    set nets {}
    if {[info exists stubs($direction,$row)]} {
        foreach s $stubs($direction,$row) {lappend nets [lindex $s 0]}
    }
    return [lsort -unique $nets]
}

# Build a cell from rows given bottom to top. Every source and drain stripe, resistor top end
# and MIM top plate leaves its row upward on Metal2, and every gate bar, bulk ring, resistor
# bottom end and MIM bottom plate downward. Each stub ends with a Via2 on its net's own Metal3
# track in the channel between rows, and the tracks of a net meet at its Metal4 spine. Tracks
# of upward stubs lie below those of downward stubs, so stubs never overlap.
proc build {cell rows ports} {
    global stubs extent track_pitch row_margin stub_width
    global stacks
    array unset stubs
    array unset extent
    set stacks {}
    load $cell

    set nrows [llength $rows]
    set y 0
    set tracks {}
    set right 0
    for {set k 0} {$k < $nrows} {incr k} {
        row $k $y [lindex $rows $k]
        lassign [row_span $k] low high row_right
        set right [expr {max($right, $row_right)}]
        if {$k == 0} {
            # channel below the first row
            set down [stub_nets down 0]
            set base [expr {$low - $row_margin - [llength $down] * $track_pitch}]
            set index 0
            foreach net $down {
                lappend tracks [list $net [expr {$base + $index * $track_pitch}] down 0]
                incr index
            }
        }
        # channel above this row: upward stubs of this row, then downward ones of the next
        set up [stub_nets up $k]
        set index 0
        set base [expr {$high + $row_margin}]
        foreach net $up {
            lappend tracks [list $net [expr {$base + $index * $track_pitch}] up $k]
            incr index
        }
        set next [expr {$k + 1}]
        if {$next < $nrows} {
            # the next row's downward nets, from its pin maps
            set down [lindex $rows $next]
            set down_nets {}
            foreach device $down {
                lassign $device name kind pins
                foreach {term net} $pins {
                    if {$term in {G B R2 C2}} {lappend down_nets $net}
                }
            }
            set down_nets [lsort -unique $down_nets]
            set base [expr {$base + [llength $up] * $track_pitch + 1.2}]
            set index 0
            foreach net $down_nets {
                lappend tracks [list $net [expr {$base + $index * $track_pitch}] down $next]
                incr index
            }
            set y [expr {$base + [llength $down_nets] * $track_pitch + $row_margin + 1.0}]
        }
    }

    # tracks that got stubs, and each net's stubs and tracks
    set nets {}
    set used {}
    foreach t $tracks {
        lassign $t net ty direction k
        set xs {}
        if {[info exists stubs($direction,$k)]} {
            foreach s $stubs($direction,$k) {
                if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
            }
        }
        if {[llength $xs] == 0} continue
        lappend used [list $net $ty $direction $k $xs]
        lappend nets $net
        lappend span($net) $ty
        foreach x $xs {lappend stub_x($net) $x}
    }
    set nets [lsort -unique $nets]

    # Each net's spine stands at the median of its stubs, moved aside by whole pitches where
    # another spine or a MIM's via stack is in the way, so its tracks stay short.
    set placed {}
    set order {}
    foreach net $nets {lappend order [list $net [llength $stub_x($net)]]}
    foreach item [lsort -integer -decreasing -index 1 $order] {
        set net [lindex $item 0]
        set xs [lsort -real $stub_x($net)]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set ys [lsort -real $span($net)]
        set y1 [expr {[lindex $ys 0] - 0.8}]
        set y2 [expr {[lindex $ys end] + 0.8}]
        for {set step 0} {$step < 400} {incr step} {
            set shift [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * $track_pitch}]
            set x [snap [expr {$middle + $shift}]]
            set clear 1
            foreach p $placed {
                lassign $p px py1 py2
                if {abs($px - $x) < $track_pitch && $py1 < $y2 && $py2 > $y1} {set clear 0; break}
            }
            foreach o $stacks {
                lassign $o ox oy
                if {abs($ox - $x) < 0.7 && $oy > $y1 && $oy < $y2} {set clear 0; break}
            }
            if {$clear} break
        }
        if {!$clear} {error "no room for the spine of $net"}
        set spine($net) $x
        lappend placed [list $x $y1 $y2]
    }

    foreach t $used {
        lassign $t net ty direction k xs
        foreach s $stubs($direction,$k) {
            lassign $s snet sx sy
            if {$snet ne $net} continue
            if {$direction eq "up"} {
                rect metal2 [expr {$sx - $stub_width / 2}] $sy [expr {$sx + $stub_width / 2}] [expr {$ty + 0.2}]
            } else {
                rect metal2 [expr {$sx - $stub_width / 2}] [expr {$ty - 0.2}] [expr {$sx + $stub_width / 2}] $sy
            }
            square via2 $sx $ty 0.2
        }
        set sx $spine($net)
        set xs [lsort -real [concat $xs $sx]]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.15}]
        square via3 $sx $ty 0.2
    }

    # a port that no device uses still gets its labelled pad right of the rows
    set spine_x [expr {$right + 3.0}]
    foreach net $ports {
        if {![info exists span($net)]} {
            set spine($net) $spine_x
            set span($net) [list 0]
            lappend nets $net
            set spine_x [expr {$spine_x + $track_pitch}]
        }
    }
    foreach net $nets {
        set ys [lsort -real $span($net)]
        set sx $spine($net)
        rect metal4 [expr {$sx - 0.15}] [expr {[lindex $ys 0] - 0.3}] [expr {$sx + 0.15}] [expr {[lindex $ys end] + 0.3}]
        if {$net in $ports} {
            set ly [lindex $ys 0]
            box values [snap [expr {$sx - 0.15}]] [snap [expr {$ly - 0.15}]] [snap [expr {$sx + 0.15}]] [snap [expr {$ly + 0.15}]]
            label $net c metal4
            select area label
            port make [expr {[lsearch $ports $net] + 1}]
            select clear
        }
    }
    select top cell
}

proc write_cell {cell} {
    global build
    load $cell
    select top cell
    cellname filepath $cell $build
    writeall force $cell
    gds write $build/$cell.gds
}

# ota1

proc nmos_pins {d g s} {return [list D $d G $g S $s B vss]}
proc pmos_pins {d g s {b vdd}} {return [list D $d G $g S $s B $b]}
proc dummy {net} {return [list D $net G $net S $net B $net]}

set pair {}
set index 0
foreach side {A B B A A B B A A B B A A B B A A B B A} {
    if {$side eq "A"} {set pins [pmos_pins o1n inp tail tail]} else {set pins [pmos_pins o1p inn tail tail]}
    lappend pair [list M1${side}_$index sg13_lv_pmos $pins [mos 10 1 7]]
    incr index
}
set pair [linsert $pair 0 [list M1D_left sg13_lv_pmos [dummy vdd] [mos 10 1 1]]]
lappend pair [list M1D_right sg13_lv_pmos [dummy vdd] [mos 10 1 1]]

set loads [list \
    [list M3D_left sg13_lv_nmos [dummy vss] [mos 10 7.5 1]] \
    [list M3A_0 sg13_lv_nmos [nmos_pins o1n vbn vss] [mos 10 7.5 3]] \
    [list M3B_0 sg13_lv_nmos [nmos_pins o1p vbn vss] [mos 10 7.5 3]] \
    [list M4A_0 sg13_lv_nmos [nmos_pins o1n vc vss] [mos 10 7.5 3]] \
    [list M4B_0 sg13_lv_nmos [nmos_pins o1p vc vss] [mos 10 7.5 3]] \
    [list M4B_1 sg13_lv_nmos [nmos_pins o1p vc vss] [mos 10 7.5 3]] \
    [list M4A_1 sg13_lv_nmos [nmos_pins o1n vc vss] [mos 10 7.5 3]] \
    [list M3B_1 sg13_lv_nmos [nmos_pins o1p vbn vss] [mos 10 7.5 3]] \
    [list M3A_1 sg13_lv_nmos [nmos_pins o1n vbn vss] [mos 10 7.5 3]] \
    [list M3D_right sg13_lv_nmos [dummy vss] [mos 10 7.5 1]] \
    [list Md sg13_lv_nmos [nmos_pins vc vc vss] [mos 10 7.5 3]] \
]
set bias [list \
    [list Mcb sg13_lv_nmos [nmos_pins ibias ibias vbn] [mos 10 2 4]] \
    [list Mcm sg13_lv_nmos [nmos_pins vbp ibias bc] [mos 10 2 4]] \
    [list Mnb sg13_lv_nmos [nmos_pins vbn vbn vss] [mos 10 7.5 3]] \
    [list Mnm sg13_lv_nmos [nmos_pins bc vbn vss] [mos 10 7.5 3]] \
]

set switches_n {}
set switches_p {}
foreach {name a gate b} {1 rpa ph1 vocm 2 rpb ph1 vbp 3 rpa ph2 outp 4 rpb ph2 cm
                         5 rna ph1 vocm 6 rnb ph1 vbp 7 rna ph2 outn 8 rnb ph2 cm} {
    lappend switches_n [list MS${name}N sg13_lv_nmos [nmos_pins $a $gate $b] [mos 1 0.13 1]]
    set gateb [string map {ph1 ph1b ph2 ph2b} $gate]
    lappend switches_p [list MS${name}P sg13_lv_pmos [pmos_pins $a $gateb $b] [mos 2 0.13 1]]
}

set second [concat \
    [list [list M5A sg13_lv_nmos [nmos_pins c2p o1n vss] [mos 10 1 3]]] \
    [list [list M6A sg13_lv_nmos [nmos_pins outp ibias c2p] [mos 10 0.5 6]]] \
    $switches_n \
    [list [list M6B sg13_lv_nmos [nmos_pins outn ibias c2n] [mos 10 0.5 6]]] \
    [list [list M5B sg13_lv_nmos [nmos_pins c2n o1p vss] [mos 10 1 3]]] \
]
set upper [concat \
    [list [list M7A sg13_lv_pmos [pmos_pins outp cm vdd] [mos 10 2 24]]] \
    [list [list Mt sg13_lv_pmos [pmos_pins tail vbp vdd] [mos 10 2 32]]] \
    [list [list Mpb sg13_lv_pmos [pmos_pins vbp vbp vdd] [mos 10 2 4]]] \
    [list [list Mpo sg13_lv_pmos [pmos_pins ibout vbp vdd] [mos 10 2 4]]] \
    [list [list M11 sg13_lv_pmos [pmos_pins vc cm vdd] [mos 10 2 4]]] \
    $switches_p \
    [list [list M7B sg13_lv_pmos [pmos_pins outn cm vdd] [mos 10 2 24]]] \
]

proc mim {size} {return [list w $size l $size wmax $size lmax $size]}
set caps [list \
    [list CsA cap_cmim [list C1 cm C2 outp] [mim 11.4]] \
    [list CrA cap_cmim [list C1 rpb C2 rpa] [mim 11.4]] \
    [list RzA rppd [list R1 o1n R2 za B vss] [list w 1 l 14 bar 0]] \
    [list CcA cap_cmim [list C1 za C2 outp] [mim 43]] \
    [list CcB cap_cmim [list C1 zb C2 outn] [mim 43]] \
    [list RzB rppd [list R1 o1p R2 zb B vss] [list w 1 l 14 bar 0]] \
    [list CrB cap_cmim [list C1 rnb C2 rna] [mim 11.4]] \
    [list CsB cap_cmim [list C1 cm C2 outn] [mim 11.4]] \
]

build ota1 [list [concat $bias $loads] $second $pair $upper $caps] \
    {vdd vss ibias ibout inp inn outp outn vocm ph1 ph1b ph2 ph2b}
write_cell ota1

# sc1

# switches and gate logic: name, n or p, drain, gate, source, finger width, length, fingers
proc switch_row {table} {
    set devices {}
    foreach {name kind d g s w l nf} $table {
        if {$kind eq "n" && $w < 1} {
            # too short for a via between the ring's gate contacts: no ring, own tap
            set params [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
            lappend devices [list $name sg13_lv_nmos [nmos_pins $d $g $s] $params]
        } elseif {$kind eq "n"} {
            lappend devices [list $name sg13_lv_nmos [nmos_pins $d $g $s] [mos $w $l $nf]]
        } else {
            lappend devices [list $name sg13_lv_pmos [pmos_pins $d $g $s] [mos $w $l $nf]]
        }
    }
    return $devices
}

set logic_n [switch_row {
    MN5 n g_inp ph1b vss 0.3 0.13 1   MN6 n g_inp short vss 0.3 0.13 1   MN7 n g_inp int_reset vss 0.3 0.13 1
    MN8 n shortb short vss 0.3 0.13 1   MN9 n resetb int_reset vss 0.3 0.13 1
    MN10 n g_shp ph1b vss 0.3 0.13 1   MN11 n g_shp shortb vss 0.3 0.13 1   MN12 n g_shp int_reset vss 0.3 0.13 1
    MN13 n g_in ph1b vss 0.3 0.13 1   MN14 n g_in int_reset vss 0.3 0.13 1
    MN60 n g_inb g_in vss 0.3 0.13 1
    MN15 n g_mid ph2b vss 0.3 0.13 1   MN16 n g_mid int_reset vss 0.3 0.13 1
    MN61 n g_midb g_mid vss 0.3 0.13 1
    MN21 n g_rref ph1b vss 0.3 0.13 1   MN22 n g_rref resetb vss 0.3 0.13 1
    MN23 n g_rrefb g_rref vss 0.3 0.13 1
    MN24 n g_rout ph2b vss 0.3 0.13 1   MN25 n g_rout resetb vss 0.3 0.13 1
    MN26 n g_routb g_rout vss 0.3 0.13 1
    MN39 n yb y vss 0.3 0.13 1
    MN40 n na_p g_in na_p_u 0.6 0.13 1   MN41 n na_p_u yb vss 0.6 0.13 1
    MN42 n na_p g_mid na_p_v 0.6 0.13 1   MN43 n na_p_v y vss 0.6 0.13 1
    MN44 n a_p na_p vss 0.3 0.13 1
    MN45 n nsel_p dac_enable nsel_p_x 0.6 0.13 1   MN46 n nsel_p_x a_p vss 0.6 0.13 1
    MN47 n sel_p nsel_p vss 0.3 0.13 1
    MN48 n na_n g_in na_n_u 0.6 0.13 1   MN49 n na_n_u y vss 0.6 0.13 1
    MN50 n na_n g_mid na_n_v 0.6 0.13 1   MN51 n na_n_v yb vss 0.6 0.13 1
    MN52 n a_n na_n vss 0.3 0.13 1
    MN53 n nsel_n dac_enable nsel_n_x 0.6 0.13 1   MN54 n nsel_n_x a_n vss 0.6 0.13 1
    MN55 n sel_n nsel_n vss 0.3 0.13 1
}]

set logic_p [switch_row {
    MP1 p g_inp_x1 ph1b vdd 1.8 0.13 1   MP2 p g_inp_x2 short g_inp_x1 1.8 0.13 1
    MP3 p g_inp int_reset g_inp_x2 1.8 0.13 1
    MP4 p shortb short vdd 0.6 0.13 1   MP5 p resetb int_reset vdd 0.6 0.13 1
    MP6 p g_shp_x1 ph1b vdd 1.8 0.13 1   MP7 p g_shp_x2 shortb g_shp_x1 1.8 0.13 1
    MP8 p g_shp int_reset g_shp_x2 1.8 0.13 1
    MP9 p g_in_x ph1b vdd 1.2 0.13 1   MP10 p g_in int_reset g_in_x 1.2 0.13 1
    MP46 p g_inb g_in vdd 0.6 0.13 1
    MP11 p g_mid_x ph2b vdd 1.2 0.13 1   MP12 p g_mid int_reset g_mid_x 1.2 0.13 1
    MP47 p g_midb g_mid vdd 0.6 0.13 1
    MP13 p g_rref_x ph1b vdd 1.2 0.13 1   MP14 p g_rref resetb g_rref_x 1.2 0.13 1
    MP15 p g_rrefb g_rref vdd 0.6 0.13 1
    MP16 p g_rout_x ph2b vdd 1.2 0.13 1   MP17 p g_rout resetb g_rout_x 1.2 0.13 1
    MP18 p g_routb g_rout vdd 0.6 0.13 1
    MP27 p yb y vdd 0.6 0.13 1
    MP28 p na_p_x g_in vdd 1.2 0.13 1   MP29 p na_p_x yb vdd 1.2 0.13 1
    MP30 p na_p g_mid na_p_x 1.2 0.13 1   MP31 p na_p y na_p_x 1.2 0.13 1
    MP32 p a_p na_p vdd 0.6 0.13 1
    MP33 p nsel_p dac_enable vdd 0.6 0.13 1   MP34 p nsel_p a_p vdd 0.6 0.13 1
    MP35 p sel_p nsel_p vdd 0.6 0.13 1
    MP36 p na_n_x g_in vdd 1.2 0.13 1   MP37 p na_n_x y vdd 1.2 0.13 1
    MP38 p na_n g_mid na_n_x 1.2 0.13 1   MP39 p na_n yb na_n_x 1.2 0.13 1
    MP40 p a_n na_n vdd 0.6 0.13 1
    MP41 p nsel_n dac_enable vdd 0.6 0.13 1   MP42 p nsel_n a_n vdd 0.6 0.13 1
    MP43 p sel_n nsel_n vdd 0.6 0.13 1
}]

# signal switches, the two sides mirrored about the middle
set switches_n [switch_row {
    MN17 n bp g_inp vinp 4 0.13 2   MN18 n bp g_shp vinn 4 0.13 2   MN35 n bp g_rref vref 3 0.13 2
    MN37 n bp g_rout outp 3 0.13 2   MN56 n dp sel_p vref 2 0.13 1   MN57 n dp nsel_p vss 1 0.13 1
    MN1 n tp ph1e vcmi 2 0.13 2   MN3 n tp ph2e sump 2.5 0.13 4   MN31 n cap g_rref vcmi 4 0.13 1
    MN27 n cap g_rrefb sump 5 0.13 4   MN29 n cbp resetb outp 5 0.13 2   MN33 n cbp int_reset vref 4 0.13 1
    MN20 n bp g_mid bn 2.5 0.13 4
    MN34 n cbn int_reset vref 4 0.13 1   MN30 n cbn resetb outn 5 0.13 2   MN28 n can g_rrefb sumn 5 0.13 4
    MN32 n can g_rref vcmi 4 0.13 1   MN4 n tn ph2e sumn 2.5 0.13 4   MN2 n tn ph1e vcmi 2 0.13 2
    MN59 n dn nsel_n vss 1 0.13 1   MN58 n dn sel_n vref 2 0.13 1   MN38 n bn g_rout outn 3 0.13 2
    MN36 n bn g_rref vref 3 0.13 2   MN19 n bn g_in vinn 4 0.13 2
}]
set switches_p [switch_row {
    MP23 p bp g_rrefb vref 3 0.13 4   MP25 p bp g_routb outp 3 0.13 4   MP44 p dp nsel_p vref 4 0.13 1
    MP19 p cbp int_reset outp 5 0.13 4   MP21 p cbp resetb vref 8 0.13 1
    MP22 p cbn resetb vref 8 0.13 1   MP20 p cbn int_reset outn 5 0.13 4
    MP45 p dn nsel_n vref 4 0.13 1   MP26 p bn g_routb outn 3 0.13 4   MP24 p bn g_rrefb vref 3 0.13 4
}]

# Cs1 (a, b), Ci1 (c, d) and Cd1 (e, f) of both sides: one unit each, common centroid about
# the array's middle, inside a ring of dummies (x)
set plates {a {tp bp} b {tn bn} c {cap cbp} d {can cbn} e {tp dp} f {tn dn} x {vss vss}}
set array {
    {x x x x x x x x x x}
    {x a b a b c d a b x}
    {x c d a b a b d c x}
    {x x a b e f b a x x}
    {x c d b a b a d c x}
    {x b a d c b a b a x}
    {x x x x x x x x x x}
}
set cap_rows {}
set row_index 0
foreach line $array {
    set devices {}
    set column 0
    foreach unit $line {
        lassign [dict get $plates $unit] top bottom
        lappend devices [list C${unit}_${row_index}_$column cap_cmim [list C1 $top C2 $bottom] [mim 14.85]]
        incr column
    }
    lappend cap_rows $devices
    incr row_index
}

build sc1 [concat [list $logic_n $logic_p $switches_n $switches_p] $cap_rows] \
    {vdd vss vinp vinn vref vcmi sump sumn outp outn ph1 ph1b ph1e ph2 ph2b ph2e y short int_reset
     dac_enable g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n}
write_cell sc1

quit -noprompt
