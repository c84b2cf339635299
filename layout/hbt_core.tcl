# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hbt_core.tcl

# device sizes, as in xschem/hbt_core.sch (lengths in um, MOS widths per finger)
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
    re_w         10
    re_l,1       1.1
    re_l,2       3.51
    re_l,3       2.425
    cvb_side     40
    cvb_count    3
    cd_side      40
    cd_count     4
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

set stage_pitch 172
set out build/layout

# kit PCells
set devices [list \
    "hc_rf npn13G2 Nx=$size(rf_nx)" \
    "hc_replica npn13G2 Nx=$size(replica_nx)" \
    "hc_rb rppd w=$size(rppd_w)u l=$size(rb_l)u b=0" \
    "hc_rbr rppd w=$size(rppd_w)u l=$size(rbr_l)u b=0" \
    "hc_rcas rppd w=$size(rppd_w)u l=$size(rcas_l)u b=0" \
    "hc_rsh rppd w=$size(rppd_w)u l=$size(rsh_l)u b=0" \
    "hc_rfeed rppd w=$size(rppd_w)u l=$size(rfeed_l)u b=0 R90" \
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
}

file mkdir $out
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
exec klayout -zz -n sg13g2 -rd devices=[join $devices ";"] -rd out=$out/hbt_core_devices.gds \
    -r [file dirname [info script]]/devices.py

gds readonly true
gds flatten false
gds read $out/hbt_core_devices.gds

load hbt_core
snap internal

# drawing helpers, in um from the stage origin
set ox 0
set oy 0

proc um {value} { return [format %.3fum $value] }

proc at {x1 y1 x2 y2} {
    global ox oy
    box values [um [expr {$ox + min($x1, $x2)}]] [um [expr {$oy + min($y1, $y2)}]] \
        [um [expr {$ox + max($x1, $x2)}]] [um [expr {$oy + max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    at $x $y $x $y
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

# metals from bottom to top on one rectangle, with the vias between
proc stack {x1 y1 x2 y2 bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        # TopVia1 needs 0.42 um of TopMetal1 around its cuts, the others far less
        set inset [expr {$level == 5 ? 0.35 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc split_metal2 {x1 y1 x2 y2} {
    set middle [expr {($x1 + $x2) / 2}]
    rect metal2 $x1 $y1 [expr {$middle - 0.3}] $y2
    rect metal2 [expr {$middle + 0.3}] $y1 $x2 $y2
}

# a row of capacitors whose Metal5 bottom plates and TopMetal1 top plates are joined
proc capacitor_row {cell side count x y} {
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$x + $index * ($side + 2)}]
        place $cell $left $y
        if {$index > 0} {
            rect metal6 [expr {$left - 2.5}] [expr {$y + 10}] [expr {$left + 1}] [expr {$y + 20}]
            rect metal5 [expr {$left - 2.6}] [expr {$y - 0.6}] [expr {$left + 0.6}] [expr {$y + $side + 0.6}]
        }
    }
}

# npn13G2 terminals: emitter strap on Metal2, base and collector strips on Metal1
proc npn_right {nx} { return [expr {-0.925 + 1.85 * $nx}] }

# pmos from Magic's generator, placed by its centre, with even diffusion stripes strapped
# on Metal2 above (source), odd ones below (drain), a gate stub and an ntap body tie
# joined to the source; returns first and last stripe, diffusion top and bottom
proc pmos {cell x y width length fingers} {
    place $cell $x $y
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
    place hc_ntap $tap [expr {$y - 0.5}]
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

proc stage {n} {
    global size ox oy stage_pitch follower_cell shift_cell
    set rf_right [npn_right $size(rf_nx)]
    set rf_mid [expr {$rf_right / 2 - 0.46}]
    set bus_right [expr {$stage_pitch - 49.5}]

    # devices: CE below CB, replica pair and the vb follower to the right on the same island
    place hc_rf 0 0
    place hc_rf 0 9
    place hc_replica 24 0
    place hc_replica 24 9
    place hc_replica 24 18
    place hc_ptap 17.7 -2.5
    place hc_ptap 17.7 7.5

    # CE collector to CB emitter (mid), Metal2 in two halves so that no wide line runs
    # more than 10 um beside the emitter straps (M2.f)
    rect via1 -0.6 1.04 [expr {$rf_right - 0.3}] 1.24
    split_metal2 -0.925 1.02 $rf_right 8.5

    # replica collector to replica cascode emitter
    rect via1 23.4 1.04 24.6 1.24
    rect metal2 23.075 1.02 24.925 8.5

    # b: base strip out to the left, stack to TopMetal2
    rect metal1 -6 -1.26 -0.975 -1.02
    stack -7.5 -2.5 -4.5 0.5 1 7
    pin b$n metal7 -7.5 -2.5 -4.5 0.5
    set rb_y [expr {-2.5 - $size(rb_l) - 0.25}]
    place hc_rb -7 $rb_y

    # cas: CB base out to the left, bypass to the left of it, feed from vcc above
    rect metal1 -6 7.74 -0.975 7.98
    stack -9.5 5.5 -4.5 10.5 1 6
    set ccas_x [expr {-11.5 - $size(ccas_side) - 0.6}]
    place hc_ccas $ccas_x 5.5
    rect metal6 [expr {$ccas_x + 1}] 6 -9.5 10
    rect metal4 -45 -21 -41 5.2
    stack -45 2 -41 5.2 4 5
    set rcas_y 11.2
    place hc_rcas -7 $rcas_y
    rect metal1 -6.98 10.5 -6.02 [expr {$rcas_y - 0.13}]
    set rcas_top [expr {$rcas_y + $size(rcas_l) + 0.13}]
    stack -8 $rcas_top -5 [expr {$rcas_top + 3}] 1 4
    rect metal4 -8 $rcas_top -5 24

    # c: collector strip to a TopMetal2 pad above the CB device
    rect via1 -0.6 10.04 [expr {$rf_right - 0.3}] 10.24
    split_metal2 -0.925 10.02 $rf_right 16
    stack [expr {$rf_mid - 3.5}] 10.3 [expr {$rf_mid + 3.5}] 16 3 7
    rect via2 [expr {$rf_mid - 3.44}] 10.36 [expr {$rf_right / 2 - 0.8}] 15.94
    rect via2 [expr {$rf_right / 2 + 0.2}] 10.36 [expr {$rf_mid + 3.44}] 15.94
    pin c$n metal7 [expr {$rf_mid - 3.5}] 10.3 [expr {$rf_mid + 3.5}] 16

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
    pin e$n metal6 [expr {$rf_mid - 4}] -18.065 [expr {$rf_mid + 4}] -16.065

    # replica base resistor hangs below the replica base
    rect metal1 24.975 -1.26 31.98 -1.02
    set rbr_y [expr {-1.0 - $size(rbr_l) - 0.43}]
    place hc_rbr 31 $rbr_y
    set rbr_bottom [expr {$rbr_y - 0.43}]

    # replica emitter rsil below the replica, other end to gnd
    set re_l [grid $size(re_l,$n)]
    set re_y [expr {-6.33 - $re_l}]
    place hc_re$n 20 $re_y
    rect metal2 23.075 -6.33 24.925 0.77
    rect metal2 20.5 -6.33 29.5 -5.9
    rect via1 20.6 -6.24 29.4 -6.02
    set re_bottom [expr {$re_y - 0.33}]
    rect metal1 20.02 [expr {$re_bottom + 0.2}] 21.5 -20
    stack 19.7 -21 22.5 -18 1 4

    # gnd: taps between the RF and replica devices, down to the Metal4 bus
    rect metal1 17.6 -20 18.9 8.6
    stack 17.3 -21 19.2 -18 1 4
    rect metal4 -50 -21 $bus_right -18

    # vb: replica cascode collector to the follower base, down to the bypass caps
    rect via1 23.4 10.04 24.6 10.24
    rect metal2 23.075 10.02 24.925 16.98
    rect via1 23.4 16.75 24.6 16.97
    stack 23.075 12 27 13 2 3
    rect metal3 26 -28 27 13
    pin vb$n metal3 26 -24 27 -20

    # follower collector to vcc
    rect via1 23.4 19.03 24.6 19.24
    rect metal2 23.075 19.02 24.925 23.9
    stack 23.075 22.1 24.925 23.9 2 4

    # base line: both base resistors, level shift source, follower gate, feed and cap
    rect metal3 28.2 [expr {$rbr_bottom - 0.2}] 29.5 36.5
    stack 28.2 [expr {$rbr_bottom - 0.2}] 31.98 [expr {$rbr_bottom + 0.3}] 1 3
    stack -7.5 -16 -5.5 -14 1 2
    rect metal1 -6.98 [expr {$rb_y - 0.43}] -6.02 -15
    rect metal2 -7.5 -16 29.5 -14.5
    stack 28.2 -16 29.5 -14.5 2 3

    # sh: follower emitter, its load resistor and the level shift gate
    rect metal2 24.9 17.3 33.9 18.7
    set rsh_y [expr {17.17 - $size(rsh_l)}]
    place hc_rsh 33 $rsh_y
    rect via1 33.1 17.33 33.9 17.57
    rect metal2 32.9 17.3 33.9 21.805
    set rsh_bottom [expr {$rsh_y - 0.43}]
    rect metal1 33.02 [expr {$rsh_bottom + 0.2}] 33.98 -20
    stack 32.5 -21 34.5 -18 1 4

    # level shift pmos: gate on sh, source and body on the base line, drain to gnd
    lassign [pmos $shift_cell 38 17.5 $size(shift_w) $size(shift_l) $size(shift_nf)] first last top bottom
    rect metal2 32.9 [expr {$top + 0.6}] 38.65 [expr {$top + 1.4}]
    rect metal3 28.2 [expr {$top - 1.05}] 38.6 [expr {$top - 0.25}]
    rect via2 37.5 [expr {$top - 0.95}] 38.5 [expr {$top - 0.35}]
    rect via2 37.7 [expr {$bottom + 0.3}] 38.5 [expr {$bottom + 1.0}]
    rect metal3 37.6 -2.1 38.6 [expr {$bottom + 1.05}]
    rect metal3 37.6 -2.1 46.5 -1.1

    # follower pmos: gate on the base line, source and body on rcb, drain to gnd
    set fx 45
    set fy 6
    lassign [pmos $follower_cell $fx $fy $size(follower_w) $size(follower_l) $size(follower_nf)] first last top bottom
    stack [expr {$fx - 1.5}] [expr {$bottom - 3}] [expr {$fx + 1.5}] [expr {$bottom + 0.5}] 2 4
    rect metal4 [expr {$fx - 1.5}] -21 [expr {$fx + 1.5}] [expr {$bottom - 3}]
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
    rect metal3 $rcb_x1 0 $rcb_x2 31.8
    set crc_x [expr {$rcb_x2 + 6}]
    set crc_y -12
    place hc_crc $crc_x $crc_y
    stack [expr {$rcb_x2 + 0.5}] 0 [expr {$rcb_x2 + 4}] 3.5 3 6
    rect metal3 $rcb_x1 0 [expr {$rcb_x2 + 4}] 3.5
    rect metal6 [expr {$rcb_x2 + 0.5}] 0.5 [expr {$crc_x + 1}] 3
    stack [expr {$crc_x + 2}] [expr {$crc_y - 3}] [expr {$crc_x + 6}] [expr {$crc_y - 0.3}] 4 5
    rect metal4 [expr {$crc_x + 2}] -21 [expr {$crc_x + 6}] [expr {$crc_y - 0.3}]

    # feed resistors above the vcc bus, drawn along x
    set feed_x [expr {$rcb_x1 + 0.5}]
    set feed_left [expr {$feed_x - $size(rfeed_l) - 0.43}]
    place hc_rfeed $feed_x 30.5
    stack [expr {$feed_x + 0.13}] 30.2 [expr {$feed_x + 2}] 31.8 1 3
    stack [expr {$feed_left - 1.6}] 30.2 [expr {$feed_left + 0.3}] 31.8 1 4
    rect metal4 [expr {$feed_left - 1.6}] 22 [expr {$feed_left + 0.3}] 31.8
    set rp_x [expr {29.0 + $size(rp_l) + 0.43}]
    place hc_rp $rp_x 26.5
    stack 27.5 26.2 29.3 27.8 1 3
    stack [expr {$rp_x + 0.13}] 26.2 [expr {$rp_x + 2}] 27.8 1 4
    rect metal4 [expr {$rp_x + 0.13}] 22 [expr {$rp_x + 2}] 27.8

    # base line bypass, its Metal5 plate tied to the one of the cas bypass
    place hc_cb 33 34
    stack 27 33 30.5 36.5 3 6
    rect metal6 27 33.5 34 36
    rect metal5 -12 41 33 43

    # supply decoupling: feed resistor from vcc, caps in a row below the vb bypass
    set rd_x 85
    set rd_y 12
    place hc_rd $rd_x $rd_y
    set rd_right [expr {$rd_x + $size(rd_w)}]
    stack $rd_x [expr {$rd_y + $size(rd_l) + 0.13}] $rd_right [expr {$rd_y + $size(rd_l) + 1.5}] 1 4
    rect metal4 $rd_x [expr {$rd_y + $size(rd_l) + 0.13}] $rd_right 24
    stack [expr {$rd_x + 10}] [expr {$rd_y - 4.5}] [expr {$rd_x + 20}] [expr {$rd_y - 0.13}] 1 6

    # vb bypass: Metal5 bottom plates are gnd, TopMetal1 top plates vb
    set cvb_y [expr {-30 - $size(cvb_side) - 0.6}]
    capacitor_row hc_cvb $size(cvb_side) $size(cvb_count) -48 $cvb_y
    stack 24 -28 27.5 -24 3 6
    rect metal6 24 -28 27.5 [expr {$cvb_y + 10}]
    set cd_y [expr {$cvb_y - 0.6 - 3 - $size(cd_side) - 0.6}]
    capacitor_row hc_cd $size(cd_side) $size(cd_count) -48 $cd_y
    rect metal5 -48.6 [expr {$cvb_y - 0.5}] [expr {-48 + $size(cd_count) * ($size(cd_side) + 2) - 1.4}] [expr {$cd_y + $size(cd_side) + 0.5}]
    rect metal6 [expr {$rd_x + 10}] [expr {$cd_y + 10}] [expr {$rd_x + 20}] [expr {$rd_y - 4.5}]

    # gnd bus down to the capacitor plates
    foreach x {-40 0} {
        rect metal4 $x -30.3 [expr {$x + 4}] -18
        stack $x -30.3 [expr {$x + 4}] -26.6 4 5
    }

    # vcc bus
    rect metal4 -50 22 $bus_right 24
}

set follower_cell [generated_pmos sg13_hv_pmos $size(follower_w) $size(follower_l) $size(follower_nf)]
set shift_cell [generated_pmos sg13_lv_pmos $size(shift_w) $size(shift_l) $size(shift_nf)]

foreach n {1 2 3} {
    set ox [expr {($n - 1) * $stage_pitch}]
    stage $n
}
set ox 0
pin vcc metal4 -50 22 -45 24
pin gnd metal4 -50 -21 -45 -18

gds write $out/hbt_core.gds
quit -noprompt
