# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hbt_stage.tcl

# device sizes, as in xschem/hbt_stage.sch (lengths in um, MOS widths per finger)
array set size {
    rf_nx        8
    replica_nx   1
    rppd_w       1
    rb_l         7.45
    rbr_l        61.5
    rcas_l       3.6
    rfeed_l      54.2
    rp_l         38.65
    rsh_l        30.87
    rd_w         30
    rd_l         1
    re_w         5
    re_l,1       0.89
    re_l,2       3.66
    re_l,3       1.48
    rcd_w,1      10
    rcd_l,1      1.6
    rcd_w,2      5
    rcd_l,2      8.05
    rcd_w,3      5
    rcd_l,3      8.05
    cvb_side     40
    cd_side      40
    ccas_side    36.5
    crc_side     20
    cb_side      14
    follower_w   10
    follower_l   0.45
    follower_nf  20
    shift_w      6
    shift_l      0.13
    shift_nf     2
}

# ground mesh of the assembly: lines on an 8.6 um pitch, centred on the edges of each stage's
# tile, so that a line runs along every boundary between two stages
array set mesh {
    pitch   8.6
    width   3.0
    margin  0.8
    left    -60.2
    bottom  -146.2
    right   111.8
    top     51.6
}
set out build/layout

# kit PCells
set devices [list \
    "hc_rf npn13G2 Nx=$size(rf_nx)" \
    "hc_replica npn13G2 Nx=$size(replica_nx)" \
    "hc_rb rppd w=$size(rppd_w)u l=$size(rb_l)u b=0" \
    "hc_rbr rppd w=$size(rppd_w)u l=$size(rbr_l)u b=0" \
    "hc_rcas rppd w=$size(rppd_w)u l=$size(rcas_l)u b=0" \
    "hc_rsh rppd w=$size(rppd_w)u l=$size(rsh_l)u b=0" \
    "hc_rfeed rppd w=$size(rppd_w)u l=$size(rfeed_l)u b=0" \
    "hc_rp rppd w=$size(rppd_w)u l=$size(rp_l)u b=0 R90" \
    "hc_rd rppd w=$size(rd_w)u l=$size(rd_l)u b=0" \
    "hc_cvb cmim w=$size(cvb_side)u l=$size(cvb_side)u" \
    "hc_cd cmim w=$size(cd_side)u l=$size(cd_side)u" \
    "hc_ccas cmim w=$size(ccas_side)u l=$size(ccas_side)u" \
    "hc_crc cmim w=$size(crc_side)u l=$size(crc_side)u" \
    "hc_cb cmim w=$size(cb_side)u l=$size(cb_side)u" \
    "hc_ptap ptap1 w=1u l=1u" \
    "hc_ntap ntap1 w=1u l=1u"]

# the kit's deck wants every edge on the 5 nm grid, so rsil lengths are snapped to it
proc grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }
foreach stage {1 2 3} {
    lappend devices "hc_re$stage rsil w=$size(re_w)u l=[grid $size(re_l,$stage)]u"
    lappend devices "hc_rcd$stage rsil w=$size(rcd_w,$stage)u l=[grid $size(rcd_l,$stage)]u"
}

file mkdir $out
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
exec klayout -zz -n sg13g2 -rd devices=[join $devices ";"] -rd out=$out/hbt_stage_devices.gds \
    -r [file dirname [info script]]/devices.py

gds readonly true
gds flatten false
gds read $out/hbt_stage_devices.gds

# drawing helpers, in um from the QCE device of the stage
proc um {value} { return [format %.3fum $value] }

proc at {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

# signal metal on the first two levels opens the assembly's ground mesh around it
proc keep {level x1 y1 x2 y2} {
    global keepout mesh
    set margin $mesh(margin)
    lappend keepout($level) [list [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
        [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
    switch $layer {
        metal1 { keep 1 $x1 $y1 $x2 $y2 }
        metal2 { keep 2 $x1 $y1 $x2 $y2 }
        via1 { keep 1 $x1 $y1 $x2 $y2; keep 2 $x1 $y1 $x2 $y2 }
    }
}

# ground metal, which the mesh may overlap
proc tie {layer x1 y1 x2 y2} {
    global ground_via1
    at $x1 $y1 $x2 $y2
    paint $layer
    if {$layer eq "via1"} { lappend ground_via1 [list $x1 $y1 $x2 $y2] }
}

# a labelled Metal2 landing for the assembly's mesh
proc landing {name x1 y1 x2 y2} {
    tie metal2 $x1 $y1 $x2 $y2
    at $x1 $y1 $x2 $y2
    label $name c metal2
}

proc place {cell x y} {
    at $x $y $x $y
    getcell $cell child 0 0
}

# a placed device keeps the mesh off its whole outline
proc device {cell x y} {
    place $cell $x $y
    lassign [select bbox] x1 y1 x2 y2
    select clear
    keep 1 $x1 $y1 $x2 $y2
    keep 2 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

# metals from bottom to top on one rectangle, with the vias between
proc stack {x1 y1 x2 y2 bottom top {draw rect}} {
    for {set level $bottom} {$level <= $top} {incr level} {
        $draw metal$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        # TopVia1 needs 0.42 um of TopMetal1 around its cuts, the others far less
        set inset [expr {$level == 5 ? 0.35 : 0.06}]
        $draw via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc split_metal2 {x1 y1 x2 y2} {
    set middle [expr {($x1 + $x2) / 2}]
    rect metal2 $x1 $y1 [expr {$middle - 0.3}] $y2
    rect metal2 [expr {$middle + 0.3}] $y1 $x2 $y2
}

# mesh line centres and the junctions between them
proc line_x {k} { global mesh; return [expr {$mesh(left) + $k * $mesh(pitch)}] }
proc line_y {k} { global mesh; return [expr {$mesh(bottom) + $k * $mesh(pitch)}] }

# a via stack from a capacitor's Metal5 plate down to a Metal2 landing along a mesh line,
# over columns first to last, cut to the plate's extent in y
proc return_stack {first last line {low -1e9} {high 1e9}} {
    global mesh
    set half [expr {$mesh(width) / 2}]
    set y [line_y $line]
    stack [expr {[line_x $first] - $half}] [expr {max($y - $half, $low)}] \
        [expr {[line_x $last] + $half}] [expr {min($y + $half, $high)}] 2 5 tie
}

# a row of capacitors between two mesh lines, with Metal5 bottom plates joined from low to
# high, TopMetal1 top plates bridged, and a return stack on every junction of the lines given
# along each capacitor but those in skip
proc capacitor_row {cell side count first_column bottom_line lines low high skip} {
    global mesh
    set half [expr {$mesh(width) / 2}]
    set y [expr {[line_y $bottom_line] + $half}]
    for {set index 0} {$index < $count} {incr index} {
        set column [expr {$first_column + 5 * $index}]
        set x [expr {[line_x $column] + $half}]
        place $cell $x $y
        if {$index > 0} {
            rect metal6 [expr {$x - 4}] [expr {$y + 10}] [expr {$x + 1}] [expr {$y + $side - 10}]
        }
        foreach line $lines {
            for {set k [expr {$column + 1}]} {$k < $column + 5} {incr k} {
                if {[lsearch $skip $k] < 0} { return_stack $k $k $line $low $high }
            }
        }
    }
    tie metal5 [expr {[line_x $first_column] + $half - 0.6}] $low \
        [expr {[line_x [expr {$first_column + 5 * $count}]] - $half + 0.6}] $high
}

# npn13G2 terminals: emitter strap on Metal2, base and collector strips on Metal1
proc npn_right {nx} { return [expr {-0.925 + 1.85 * $nx}] }

# pmos from Magic's generator, placed by its centre, with even diffusion stripes strapped
# on Metal2 above (source), odd ones below (drain), a gate stub and an ntap body tie
# joined to the source; returns first and last stripe, diffusion top and bottom
proc pmos {cell x y width length fingers} {
    device $cell $x $y
    set pitch [expr {$length + 0.38}]
    set top [expr {$y + $width / 2.0 - 0.095}]
    set bottom [expr {$y - $width / 2.0 - 0.095}]
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set last [expr {$x + $fingers * $pitch / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via1 [expr {$stripe - 0.13}] [expr {$top - 1.0}] [expr {$stripe + 0.13}] [expr {$top - 0.3}]
        } else {
            rect via1 [expr {$stripe - 0.13}] [expr {$bottom + 0.3}] [expr {$stripe + 0.13}] [expr {$bottom + 1.0}]
        }
    }
    rect metal2 [expr {$first - 0.13}] [expr {$top - 1.05}] [expr {$last + 0.13}] [expr {$top - 0.25}]
    rect metal2 [expr {$first - 0.13}] [expr {$bottom + 0.25}] [expr {$last + 0.13}] [expr {$bottom + 1.05}]

    # gate stub
    rect metal1 [expr {$x - 0.65}] [expr {$top + 0.14}] [expr {$x + 0.65}] [expr {$top + 1.2}]
    stack [expr {$x - 0.65}] [expr {$top + 0.6}] [expr {$x + 0.65}] [expr {$top + 1.4}] 1 2

    # body tie
    set tap [expr {$last + 1.2}]
    device hc_ntap $tap [expr {$y - 0.5}]
    rect nwell $last [expr {$bottom - 0.6}] [expr {$tap + 1.24}] [expr {$top + 0.6}]
    rect metal1 [expr {$tap + 0.08}] [expr {$y - 0.45}] [expr {$tap + 0.92}] [expr {$top - 0.25}]
    stack [expr {$tap - 0.2}] [expr {$top - 1.05}] [expr {$tap + 1.2}] [expr {$top - 0.25}] 1 2
    rect metal2 $last [expr {$top - 1.05}] [expr {$tap + 1.2}] [expr {$top - 0.25}]
    return [list $first $last $top $bottom]
}

proc generated_pmos {type width length fingers} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type generated_tmp w $width l $length nf $fingers m 1 guard 0 \
        conn_gates 1 full_metal 1 viasrc 0 viadrn 0 viagate 0 gtc 1 gbc 0 topc 1 botc 0
    select cell generated_tmp
    set cell [instance list celldef]
    delete
    select clear
    return $cell
}

# ground mesh
# A keep-out edge that falls in a mesh line, or within 0.3 um of one, is moved out past it,
# so that the mesh has no sliver and no piece that ends a notch away from a line.
proc clear_edge {value origin direction} {
    global mesh
    set half [expr {$mesh(width) / 2}]
    set k [expr {round(($value - $origin) / $mesh(pitch))}]
    foreach centre [list [expr {$origin + ($k - 1) * $mesh(pitch)}] [expr {$origin + $k * $mesh(pitch)}] \
            [expr {$origin + ($k + 1) * $mesh(pitch)}]] {
        if {$value > $centre - $half - 0.3 + 1e-6 && $value < $centre + $half + 0.3 - 1e-6} {
            return [expr {$centre + $direction * ($half + 0.3)}]
        }
    }
    return $value
}

proc subtract {pieces low high} {
    set left {}
    foreach piece $pieces {
        lassign $piece start end
        if {$high <= $start || $low >= $end} {
            lappend left $piece
            continue
        }
        if {$low > $start} { lappend left [list $start $low] }
        if {$high < $end} { lappend left [list $high $end] }
    }
    return $left
}

proc find {node} {
    global parent
    while {$parent($node) ne $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

proc join_nodes {a b} {
    global parent
    set parent([find $a]) [find $b]
}

# Metal1 and Metal2 lines from the left edge to right less the keep-outs, Via1 on every
# junction that both hold but near the Via1 boxes in taken; pieces cut off from the main
# mesh are dropped
proc ground_mesh {right taken} {
    global mesh keepout parent
    set half [expr {$mesh(width) / 2}]
    set columns [expr {round(($right - $mesh(left)) / $mesh(pitch))}]
    set rows [expr {round(($mesh(top) - $mesh(bottom)) / $mesh(pitch))}]
    array unset parent
    array unset piece
    array unset length

    foreach level {1 2} {
        set boxes {}
        foreach box $keepout($level) {
            lassign $box x1 y1 x2 y2
            lappend boxes [list [clear_edge $x1 $mesh(left) -1] [clear_edge $y1 $mesh(bottom) -1] \
                [clear_edge $x2 $mesh(left) 1] [clear_edge $y2 $mesh(bottom) 1]]
        }
        for {set k 0} {$k <= $columns} {incr k} {
            set low [expr {max($mesh(left), [line_x $k] - $half)}]
            set high [expr {min($right, [line_x $k] + $half)}]
            set pieces [list [list $mesh(bottom) $mesh(top)]]
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                if {$x1 < $high && $x2 > $low} { set pieces [subtract $pieces $y1 $y2] }
            }
            set piece($level,v,$k) $pieces
        }
        for {set j 0} {$j <= $rows} {incr j} {
            set low [expr {max($mesh(bottom), [line_y $j] - $half)}]
            set high [expr {min($mesh(top), [line_y $j] + $half)}]
            set pieces [list [list $mesh(left) $right]]
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                if {$y1 < $high && $y2 > $low} { set pieces [subtract $pieces $x1 $x2] }
            }
            set piece($level,h,$j) $pieces
        }
        foreach name [array names piece $level,*] {
            set index 0
            foreach span $piece($name) {
                set parent($name,$index) $name,$index
                set length($name,$index) [expr {[lindex $span 1] - [lindex $span 0]}]
                incr index
            }
        }
    }

    # pieces meet on junctions that they cover whole
    set vias {}
    for {set k 0} {$k <= $columns} {incr k} {
        set x1 [expr {max($mesh(left), [line_x $k] - $half)}]
        set x2 [expr {min($right, [line_x $k] + $half)}]
        for {set j 0} {$j <= $rows} {incr j} {
            set y1 [expr {max($mesh(bottom), [line_y $j] - $half)}]
            set y2 [expr {min($mesh(top), [line_y $j] + $half)}]
            set found {}
            foreach level {1 2} {
                set here {}
                set index 0
                foreach span $piece($level,v,$k) {
                    if {[lindex $span 0] <= $y1 && [lindex $span 1] >= $y2} { lappend here $level,v,$k,$index }
                    incr index
                }
                set index 0
                foreach span $piece($level,h,$j) {
                    if {[lindex $span 0] <= $x1 && [lindex $span 1] >= $x2} { lappend here $level,h,$j,$index }
                    incr index
                }
                foreach node [lrange $here 1 end] { join_nodes [lindex $here 0] $node }
                if {[llength $here]} { lappend found [lindex $here 0] }
            }
            set inside [expr {$k > 0 && $k < $columns && $j > 0 && $j < $rows}]
            if {[llength $found] == 2 && $inside} {
                join_nodes [lindex $found 0] [lindex $found 1]
                lappend vias [list [lindex $found 0] $x1 $y1 $x2 $y2]
            }
        }
    }

    # the largest connected part is the plane
    array unset total
    foreach node [array names parent] {
        set root [find $node]
        if {![info exists total($root)]} { set total($root) 0 }
        set total($root) [expr {$total($root) + $length($node)}]
    }
    set plane {}
    set best -1
    foreach root [array names total] {
        if {$total($root) > $best} {
            set best $total($root)
            set plane $root
        }
    }

    foreach name [array names piece] {
        lassign [split $name ,] level direction k
        set index 0
        foreach span $piece($name) {
            if {[find $name,$index] eq $plane} {
                lassign $span start end
                if {$direction eq "v"} {
                    tie metal$level [expr {max($mesh(left), [line_x $k] - $half)}] $start \
                        [expr {min($right, [line_x $k] + $half)}] $end
                } else {
                    tie metal$level $start [expr {max($mesh(bottom), [line_y $k] - $half)}] \
                        $end [expr {min($mesh(top), [line_y $k] + $half)}]
                }
            }
            incr index
        }
    }
    # Magic cuts a stage's Via1 and the assembly's on grids of their own, so a junction near
    # a stage's own ground Via1 gets none.
    set count 0
    foreach via $vias {
        lassign $via node x1 y1 x2 y2
        set free 1
        foreach box $taken {
            lassign $box u1 v1 u2 v2
            if {$u1 < $x2 + 0.3 && $u2 > $x1 - 0.3 && $v1 < $y2 + 0.3 && $v2 > $y1 - 0.3} { set free 0 }
        }
        if {$free && [find $node] eq $plane} {
            tie via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
            incr count
        }
    }
    puts "ground mesh: $count via1 junctions"
}

proc stage {n} {
    global size mesh keepout stage_keepout ground_via1 stage_via1 follower_cell shift_cell
    set keepout(1) {}
    set keepout(2) {}
    set ground_via1 {}
    set half [expr {$mesh(width) / 2}]
    set rf_right [npn_right $size(rf_nx)]
    set rf_mid [expr {$rf_right / 2 - 0.46}]

    # devices: CE below CB, the replica column to the right on the same island, substrate
    # taps between them
    device hc_rf 0 0
    device hc_rf 0 9
    device hc_replica 24 0
    device hc_replica 24 9
    device hc_replica 24 18
    foreach y {-2.5 7.5 16.5} { place hc_ptap 17.7 $y }
    tie metal1 17.4 [expr {[line_y 15] - $half}] 19.1 17.6

    # CE collector to CB emitter (mid), Metal2 in two halves so that no wide line runs
    # more than 10 um beside the emitter straps (M2.f)
    rect metal1 -0.925 1.02 $rf_right 2.5
    rect via1 -0.6 1.04 [expr {$rf_right - 0.3}] 2.3
    split_metal2 -0.925 1.02 $rf_right 8.5

    # replica collector to replica cascode emitter
    rect via1 23.4 1.04 24.6 1.24
    rect metal2 23.075 1.02 24.925 8.5

    # b: base strip widened along the device and out to the left, stacked to TopMetal2
    rect metal1 -5.2 -2.64 -0.975 0.36
    rect metal1 -0.975 -2.14 $rf_right -1.02
    stack -7.6 -5 -1.2 0.36 1 7
    pin b metal7 -7.6 -5 -1.2 0.36
    set rb_y -12.63
    place hc_rb -5 $rb_y
    keep 1 -4.98 [expr {$rb_y - 0.43}] -4.02 [expr {$rb_y - 0.13}]
    stack -5.2 -14.76 -1.2 [expr {$rb_y - 0.13}] 1 3

    # cas: base strip widened and out to the left, over to the bypass beside the device
    rect metal1 -5.2 6.36 -0.975 9.36
    rect metal1 -0.975 6.86 $rf_right 7.98

    # Magic's resistance extraction hangs an npn13G2 terminal on some node of its net, here the
    # far side of RCAS's contacts, so a label pins QCB's base where the strap leaves the device.
    at -1.1 7.86 -1.1 7.86
    label cas c metal1
    stack -7.6 2.4 -1.2 9.36 1 6
    set ccas_x -45.5
    set ccas_y 3.5
    place hc_ccas $ccas_x $ccas_y
    set ccas_right [expr {$ccas_x + $size(ccas_side)}]
    rect metal6 [expr {$ccas_right - 1}] 2.4 -1.2 9.36
    rect metal5 [expr {$ccas_x - 0.6}] [expr {[line_y 17] - $half}] [expr {$ccas_right + 0.6}] $ccas_y

    # RCD hangs from the plate beside the first ground pin and grows downward. Its far end lands
    # on the first mesh line that the resistor's keep-out leaves whole.
    set rcd_l [grid $size(rcd_l,$n)]
    set rcd_x -40.9
    set rcd_top -3.5
    set rcd_y [expr {$rcd_top - $rcd_l}]
    set rcd_right [expr {$rcd_x + $size(rcd_w,$n)}]
    device hc_rcd$n $rcd_x $rcd_y
    stack $rcd_x [expr {$rcd_top + 0.13}] $rcd_right [expr {[line_y 17] + $half}] 1 5
    set rcd_clear [expr {$rcd_y - 0.53 - $mesh(margin) - 0.3 - $half}]
    set rcd_line [expr {int(floor(($rcd_clear - $mesh(bottom)) / $mesh(pitch)))}]
    stack $rcd_x [expr {[line_y $rcd_line] - $half}] $rcd_right [expr {$rcd_y - 0.13}] 1 2 tie
    landing vss_cas [expr {[line_x 3] - $half}] [expr {[line_y $rcd_line] - $half}] \
        [expr {[line_x 3] + $half}] [expr {[line_y $rcd_line] + $half}]

    # RCAS up to the vcc rail
    set rcas_y 9.54
    place hc_rcas -5 $rcas_y
    set rcas_top [expr {$rcas_y + $size(rcas_l) + 0.13}]
    stack -5.2 [expr {$rcas_top - 0.2}] -1.2 [expr {$rcas_top + 2.8}] 1 4

    # c: collector strip widened for three Via1 rows, up to a TopMetal2 pad over the CB device
    rect metal1 -0.925 10.02 $rf_right 11.5
    rect via1 -0.6 10.04 [expr {$rf_right - 0.3}] 11.3
    split_metal2 -0.925 10.02 $rf_right 16
    stack [expr {$rf_mid - 3.5}] 10.3 [expr {$rf_mid + 3.5}] 20.5 3 7
    rect via2 [expr {$rf_mid - 3.44}] 10.36 [expr {$rf_right / 2 - 0.8}] 15.94
    rect via2 [expr {$rf_right / 2 + 0.2}] 10.36 [expr {$rf_mid + 3.44}] 15.94
    pin c metal7 [expr {$rf_mid - 3.5}] 10.3 [expr {$rf_mid + 3.5}] 20.5

    # e: Via2 to Via4 field of 20 x 20 cuts a level on the emitter strap,
    # TopVia1 field of 8 x 8 cuts, then 10 um of TopMetal1 8 um wide
    rect metal2 -0.925 -8.93 $rf_right 0.77
    set fx1 [expr {$rf_mid - 4.665}]
    set fx2 [expr {$rf_mid + 4.665}]
    for {set level 3} {$level <= 5} {incr level} {
        rect metal$level [expr {$fx1 - 0.1}] -8.83 [expr {$fx2 + 0.1}] 0.7
    }
    foreach level {2 3 4} {
        rect via$level $fx1 -8.73 $fx2 0.6
    }
    rect metal6 [expr {$rf_mid - 4}] -8.065 [expr {$rf_mid + 4}] -0.065
    rect via5 [expr {$rf_mid - 3.3}] -7.365 [expr {$rf_mid + 3.3}] -0.765
    rect metal6 [expr {$rf_mid - 4}] -18.065 [expr {$rf_mid + 4}] -8.065
    pin e metal6 [expr {$rf_mid - 4}] -18.065 [expr {$rf_mid + 4}] -16.065

    # base line on Metal3: RB below the b stack, across under the emitter field to
    # the column that reaches RBR, the follower gate and the level shift
    rect metal3 -5.2 -14.76 29.5 -13.26

    # replica base resistor hangs below the replica base
    rect metal1 24.975 -1.26 31.98 -1.02
    set rbr_y [expr {-1.0 - $size(rbr_l) - 0.43}]
    place hc_rbr 31 $rbr_y
    set rbr_bottom [expr {$rbr_y - 0.43}]
    keep 1 31.02 $rbr_bottom 31.98 [expr {$rbr_y - 0.13}]
    stack 28.2 [expr {$rbr_bottom - 0.2}] 31.98 [expr {$rbr_bottom + 0.3}] 1 3

    # replica emitter rsil below the replica, its far end down to the tap bar
    set re_l [grid $size(re_l,$n)]
    set re_y [expr {-6.33 - $re_l}]
    place hc_re$n 20 $re_y
    # the mesh is kept off the body alone, since the far end is ground
    set re_right [expr {20 + $size(re_w)}]
    keep 1 20 $re_y $re_right -6.33
    keep 2 20 $re_y $re_right -6.33
    rect metal2 23.075 -6.33 24.925 0.77
    rect metal2 20.5 -6.33 [expr {$re_right - 0.5}] -5.9
    rect via1 20.6 -6.24 [expr {$re_right - 0.6}] -6.02
    tie metal1 20.02 [expr {[line_y 15] - $half}] [expr {$re_right - 0.02}] [expr {$re_y - 0.07}]

    # vb: replica cascode collector to the follower base, down to the bypass caps
    rect via1 23.4 10.04 24.6 10.24
    # The strap ends 0.255 um below the follower's emitter strap, where M2.e asks 0.24 um beside
    # a wide line, so the Via1 row onto the follower's 0.24 um base strip is one 0.19 um cut high.
    rect metal2 23.075 10.02 24.925 16.96
    rect via1 23.4 16.74 24.6 16.96
    stack 23.075 12 27.5 13.5 2 4
    rect metal4 25.5 -22 27.5 13.5
    stack 24.5 -22 28.5 -18 4 6
    rect metal6 22 -28 30 -18
    pin vb metal4 25.5 -6 27.5 -2

    # follower collector to the vcc rail
    rect via1 23.4 19.03 24.6 19.24
    rect metal2 23.075 19.02 24.925 23.9
    stack 23.075 22.1 24.925 23.9 2 4

    # sh: follower emitter, its load resistor and the level shift gate
    rect metal2 24.9 17.3 33.9 18.7
    set rsh_y [expr {17.17 - $size(rsh_l)}]
    place hc_rsh 33 $rsh_y
    keep 1 33.02 17.3 33.98 17.6
    rect via1 33.1 17.33 33.9 17.57
    tie metal1 33.02 [expr {[line_y 15] - $half}] 33.98 [expr {$rsh_y - 0.13}]

    # tap bar: the substrate taps, the rsil's and RSH's far ends on one landing along line 15,
    # its Metal2 over the RBR body
    set bar_y1 [expr {[line_y 15] - $half}]
    set bar_y2 [expr {[line_y 15] + $half}]
    tie metal1 17.4 $bar_y1 29.98 $bar_y2
    tie via1 17.5 [expr {$bar_y1 + 0.1}] 29.88 [expr {$bar_y2 - 0.1}]
    tie via1 33.08 [expr {$bar_y1 + 0.1}] 33.92 [expr {$bar_y2 - 0.1}]
    landing vss 17.4 $bar_y1 33.98 $bar_y2

    # level shift pmos: gate on sh, source and body on the base line, drain to a landing.
    # Its well sits 3.3 um above the follower's, since the two wells (base and rcb) must have
    # 3.2 um of PWell between their buried layers (NBL.c).
    set mx 37
    lassign [pmos $shift_cell $mx 18.5 $size(shift_w) $size(shift_l) $size(shift_nf)] first last top bottom
    set shift_top $top
    rect metal2 32.9 17.3 33.9 [expr {$top + 1.4}]
    rect metal2 32.9 [expr {$top + 0.6}] [expr {$mx + 0.65}] [expr {$top + 1.4}]
    rect metal3 28.2 [expr {$rbr_bottom - 0.2}] 29.5 [expr {$top - 0.25}]
    rect metal3 28.2 [expr {$top - 1.05}] [expr {$mx + 0.6}] [expr {$top - 0.25}]
    rect via2 [expr {$mx - 0.5}] [expr {$top - 0.95}] [expr {$mx + 0.5}] [expr {$top - 0.35}]
    tie metal2 [expr {$last + 0.13}] [expr {$bottom + 0.25}] [expr {[line_x 12] + $half}] [expr {$bottom + 1.05}]
    landing vss [expr {[line_x 12] - $half}] [expr {$bottom + 0.25}] [expr {[line_x 12] + $half}] [expr {[line_y 19] + $half}]

    # follower pmos: gate on the base line, source and body on rcb, drain down two mesh
    # columns to a landing on line 16
    set fx 45
    set fy 6
    lassign [pmos $follower_cell $fx $fy $size(follower_w) $size(follower_l) $size(follower_nf)] first last top bottom
    foreach x [list [line_x 12] [line_x 13]] {
        tie metal2 [expr {$x - $half}] [expr {[line_y 16] - $half}] [expr {$x + $half}] [expr {$bottom + 1.05}]
    }
    landing vss [expr {[line_x 12] - $half}] [expr {[line_y 16] - $half}] [expr {[line_x 12] + $half}] [expr {[line_y 16] + $half}]
    rect metal2 28.2 [expr {$top + 0.6}] [expr {$fx + 0.65}] [expr {$top + 1.4}]
    stack 28.2 [expr {$top + 0.6}] 29.5 [expr {$top + 1.4}] 2 3

    # rcb: replica cascode base, follower source, feed resistor and its cap
    rect metal1 24.975 7.74 29.5 7.98
    stack 28.5 6.5 30.0 8.2 1 2
    rect metal2 28.5 6.5 [expr {$first - 0.13}] 7.3
    rect metal2 [expr {$first - 0.8}] 6.5 [expr {$first - 0.13}] [expr {$top - 0.25}]
    set tap [expr {$last + 1.2}]
    stack [expr {$tap - 0.2}] [expr {$top - 1.05}] [expr {$tap + 1.2}] [expr {$top - 0.25}] 2 3
    set rcb_x1 [expr {$tap - 0.2}]
    set rcb_x2 [expr {$tap + 1.2}]
    rect metal3 $rcb_x1 -16 $rcb_x2 [expr {$top - 0.25}]
    set rf_x 100
    set rf_y -14
    rect metal3 $rcb_x1 -16 [expr {$rf_x + 1.5}] -14.5
    place hc_rfeed $rf_x $rf_y
    keep 1 [expr {$rf_x + 0.02}] [expr {$rf_y - 0.43}] [expr {$rf_x + 0.98}] [expr {$rf_y - 0.13}]
    stack [expr {$rf_x - 0.5}] -16 [expr {$rf_x + 1.5}] [expr {$rf_y - 0.13}] 1 3
    set rf_top [expr {$rf_y + $size(rfeed_l) + 0.13}]
    keep 1 [expr {$rf_x + 0.02}] $rf_top [expr {$rf_x + 0.98}] [expr {$rf_top + 0.3}]
    stack [expr {$rf_x - 0.5}] [expr {$rf_top - 0.5}] [expr {$rf_x + 1.5}] [expr {$rf_top + 2}] 1 4

    set crc_x 64.5
    set crc_y -6
    place hc_crc $crc_x $crc_y
    stack 66 -16 70 -12 3 6
    rect metal6 66 -13 70 [expr {$crc_y + 1}]
    set crc_right [expr {$crc_x + $size(crc_side)}]
    set crc_top [expr {$crc_y + $size(crc_side)}]
    tie metal5 [expr {$crc_x - 0.6}] [expr {$crc_y - 0.6}] [expr {[line_x 17] + $half}] [expr {$crc_top + 0.6}]
    tie metal5 [expr {$crc_x - 0.6}] [expr {$crc_top + 0.6}] [expr {$crc_right + 0.6}] [expr {[line_y 19] + $half}]
    foreach {k j} {17 17 17 18 17 19 15 19 16 19} { return_stack $k $k $j }
    landing vss [expr {[line_x 17] - $half}] [expr {[line_y 19] - $half}] [expr {[line_x 17] + $half}] [expr {[line_y 19] + $half}]

    # base line bypass and the vcc feed to it, along the top
    set cb_x 66
    set cb_y 29.5
    place hc_cb $cb_x $cb_y
    set cb_right [expr {$cb_x + $size(cb_side)}]
    tie metal5 [expr {$cb_x - 0.6}] [expr {[line_y 20] - $half}] [expr {[line_x 17] + $half}] [expr {$cb_y - 0.6}]
    tie metal5 [expr {$cb_right + 0.6}] [expr {$cb_y - 0.6}] [expr {[line_x 17] + $half}] [expr {[line_y 21] + $half}]
    foreach {k j} {15 20 16 20 17 20 17 21} { return_stack $k $k $j }
    tie metal5 [expr {[line_x 17] - $half}] [expr {[line_y 19] + $half}] [expr {[line_x 17] + $half}] [expr {[line_y 20] - $half}]
    stack 82 44 85.5 47.5 3 6
    rect metal6 [expr {$cb_right - 2}] 40 85.5 47.5
    rect metal3 [expr {$mx + 0.5}] [expr {$shift_top - 1.05}] [expr {$mx + 2}] 47.5
    rect metal3 [expr {$mx + 0.5}] 46 103.5 47.5
    set rp_x 102
    set rp_y 49.5
    place hc_rp $rp_x $rp_y
    keep 1 [expr {$rp_x + 0.13}] [expr {$rp_y + 0.02}] [expr {$rp_x + 0.43}] [expr {$rp_y + 0.98}]
    stack 101.5 46 103.5 [expr {$rp_y + 1.3}] 1 3
    set rp_left [expr {$rp_x - $size(rp_l) - 0.43}]
    keep 1 $rp_left [expr {$rp_y + 0.02}] [expr {$rp_left + 0.3}] [expr {$rp_y + 0.98}]
    stack [expr {$rp_left - 1.4}] [expr {$rp_y - 0.7}] [expr {$rp_left + 0.9}] [expr {$rp_y + 1.7}] 1 4

    # vcc: pad on the bottom edge, RD and the CD row beside it, a Metal4 trunk up the cell
    # and a rail along the top of the devices to the other loads
    set pad_x 49
    set pad_y -144.2
    stack $pad_x $pad_y [expr {$pad_x + 20}] [expr {$pad_y + 20}] 4 7
    pin vcc metal7 $pad_x $pad_y [expr {$pad_x + 20}] [expr {$pad_y + 20}]
    rect metal4 55.5 $pad_y 62.5 51.2
    rect metal4 53.7 $pad_y 66.7 -22
    rect metal3 53.7 [expr {$pad_y + 20}] 66.7 -24.3
    rect via3 53.8 [expr {$pad_y + 20.1}] 66.6 [expr {$pad_y + 30}]
    rect via3 53.8 -34.4 66.6 -24.4
    rect metal4 -5.2 22 62.5 28.4
    rect metal4 -5.2 [expr {$rcas_top + 2.8}] -1.2 26
    rect metal4 62.5 [expr {$rf_top - 2}] [expr {$rf_x + 1.5}] [expr {$rf_top + 2}]
    set rd_x 72
    set rd_y -120.4
    place hc_rd $rd_x $rd_y
    set rd_right [expr {$rd_x + $size(rd_w)}]
    keep 1 $rd_x [expr {$rd_y - 0.43}] $rd_right [expr {$rd_y - 0.13}]
    keep 1 $rd_x [expr {$rd_y + $size(rd_l) + 0.13}] $rd_right [expr {$rd_y + $size(rd_l) + 0.43}]
    stack $rd_x [expr {$rd_y - 1.8}] $rd_right [expr {$rd_y - 0.13}] 1 4
    rect metal4 62.5 [expr {$rd_y - 1.8}] $rd_x [expr {$rd_y - 0.13}]
    stack $rd_x [expr {$rd_y + $size(rd_l) + 0.13}] $rd_right [expr {$rd_y + $size(rd_l) + 2.4}] 1 6
    rect metal6 [expr {$rd_x + 3}] [expr {$rd_y + 2}] [expr {$rd_right - 3}] [expr {[line_y 4] + $half + 1}]

    # bypass rows: CD above the vcc pad on its own return along lines 4 and 9, labelled on a
    # stack that runs the length of the first capacitor, and CVB above it returned along
    # line 14 under the first ground pin. The two plates must stay 0.6 um apart on line 9
    # (wide Metal5), so the CD stacks there end 0.7 um below the CVB plate.
    set cvb_low [expr {[line_y 9] + $half - 0.6}]
    capacitor_row hc_cd $size(cd_side) 4 0 4 {4 9} [expr {[line_y 4] - $half}] [expr {$cvb_low - 0.7}] {14}
    capacitor_row hc_cvb $size(cvb_side) 3 0 9 {14} $cvb_low [expr {[line_y 14] + $half}] {14}
    return_stack 1 4 9 [expr {[line_y 4] - $half}] [expr {$cvb_low - 0.7}]
    landing vss_dec [expr {[line_x 4] - $half}] [expr {[line_y 9] - $half}] [expr {[line_x 4] + $half}] [expr {$cvb_low - 0.7}]

    # ground pins: one beside b and e, one beside c
    stack -29.6 -24.7 -9.6 -4.7 1 7 tie
    pin vss metal7 -29.6 -24.7 -9.6 -4.7
    stack 14 29.6 34 49.6 1 7 tie
    pin vss metal7 14 29.6 34 49.6

    # the tile's outline as prBoundary, since no metal reaches its edges
    at $mesh(left) $mesh(bottom) $mesh(right) $mesh(top)
    property FIXED_BBOX [box values]
    set stage_keepout($n) [list $keepout(1) $keepout(2)]
    set stage_via1($n) $ground_via1
}

set follower_cell [generated_pmos sg13_hv_pmos $size(follower_w) $size(follower_l) $size(follower_nf)]
set shift_cell [generated_pmos sg13_lv_pmos $size(shift_w) $size(shift_l) $size(shift_nf)]

foreach n {1 2 3} {
    load hbt_stage$n
    snap internal
    stage $n
    gds write $out/hbt_stage$n.gds
}

# assembly: stages abutted on the ground mesh, vcc pads joined on TopMetal2
set stage_pitch [expr {$mesh(right) - $mesh(left)}]
load hbt_core
snap internal
foreach n {1 2 3} {
    place hbt_stage$n [expr {($n - 1) * $stage_pitch}] 0
}

# one mesh under the three stages, kept off the signal metal of each
proc shifted {boxes shift} {
    set moved {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
    }
    return $moved
}

set keepout(1) {}
set keepout(2) {}
set taken {}
foreach n {1 2 3} {
    set shift [expr {($n - 1) * $stage_pitch}]
    lassign $stage_keepout($n) first second
    lappend keepout(1) {*}[shifted $first $shift]
    lappend keepout(2) {*}[shifted $second $shift]
    lappend taken {*}[shifted $stage_via1($n) $shift]
}
ground_mesh [expr {$mesh(left) + 3 * $stage_pitch}] $taken

# vcc bus
rect metal7 49 -144.2 [expr {2 * $stage_pitch + 69}] -124.2
at [expr {$stage_pitch + 49}] -144.2 [expr {$stage_pitch + 69}] -124.2
label vcc c metal7

gds write $out/hbt_core.gds
quit -noprompt
