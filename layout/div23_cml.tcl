# div23_cml layout

# Coordinates are in um, y from the middle of the cell. The latch ring is folded: l1 and l2 sit above
# the middle, l4 and l3 below it, each latch in one column with its clock devices next to the middle,
# its steering pair, its data and hold pairs and its loads outward, and a vdd rail at each edge. The
# kp and kn tracks run along the middle. Horizontal wires are Metal3 and vertical ones Metal4.

drc off
load div23_cml -silent

# paint a rectangle given by two corners
proc r {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# paint one via cut centred on a point
proc via {layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# place an NMOS of nf fingers of width w centred on x, its nearest edge d from the middle on side s
# (1 above, -1 below), gate contacts toward the middle and joined across the fingers
proc mos {name w nf x d s} {
    global geo
    set half [expr {0.15 + $nf * 0.255}]
    if {$s > 0} {
        set y0 $d
        set top 0
    } else {
        set y0 [expr {-$d - 0.55 - $w}]
        set top 1
    }
    box [expr {$x - $half}]um ${y0}um [expr {$x - $half}]um ${y0}um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf $nf m 1 guard 0 topc $top botc [expr {1 - $top}] \
        conn_gates 1
    set geo($name) [list $x $nf [expr {$s * ($d + 0.37)}] $s [expr {$s * ($d + 0.15)}]]
}

proc cx {name} { global geo; lindex $geo($name) 0 }
proc pad_y {name} { global geo; lindex $geo($name) 4 }

# x of diffusion strip k (0 at the left, nf at the right); even strips are sources, odd ones drains
proc strip {name k} {
    global geo
    lassign $geo($name) x nf
    expr {$x + ($k - $nf / 2.0) * 0.51}
}

# y at distance off into the device from its edge nearest the middle
proc over {name off} {
    global geo
    lassign $geo($name) x nf near s
    expr {$near + $s * $off}
}

# drop a via from strip k onto a track at y
proc sd {name k y} {
    via via2 [strip $name $k] $y
}

# every source strip onto a track, or every drain strip
proc sources {name y} {
    global geo
    for {set k 0} {$k <= [lindex $geo($name) 1]} {incr k 2} { sd $name $k $y }
}
proc drains {name y} {
    global geo
    for {set k 1} {$k < [lindex $geo($name) 1]} {incr k 2} { sd $name $k $y }
}

# join the gate bar to a Metal3 track by a Metal2 jog at dx from the device's centre
proc gate_to {name y {dx 0}} {
    set x [expr {[cx $name] + $dx}]
    set p [pad_y $name]
    set dir [expr {$y < $p ? -1 : 1}]
    set near [expr {$p - $dir * 0.145}]
    set far [expr {$y + $dir * 0.15}]

    # keep the jog over the minimum Metal2 area by growing it past the track
    if {abs($far - $near) < 0.75} {
        set far [expr {$near + $dir * 0.75}]
    }
    r metal2 [expr {$x - 0.1}] $near [expr {$x + 0.1}] $far
    via via2 $x $y
}

# horizontal Metal3 track
proc track {y x1 x2 {w 0.2}} {
    r metal3 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# vertical Metal4 line with a via onto each track it joins
proc jump {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    r metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    foreach y $ys { via via3 $x $y }
}

# via stack from Metal1 to Metal3 at a point
proc stack13 {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    via via1 $x $y
    r metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# label a port on a metal layer
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Columns: the capacitors and bias resistors at the left, then the bias diode, the l1 and l4
# column, the l2 and l3 column, and the modulus inverters at the right
set cap_x 1.5
proc seg_x {k} { global cap_x; expr {$cap_x + 13.5 - 1.2 * $k} }
set x1 20.0
set latch_w 6.2
set x2 [expr {$x1 + $latch_w + 0.8}]
set xi [expr {$x2 + $latch_w + 0.8}]
set width [expr {$xi + 7.6}]

# offsets inside a latch column: data and hold devices, steering devices, clock devices
set ia 0.775
set ha 2.325
set hb 3.875
set ib_ 5.425
set kt 1.55
set kh 4.65

# Metal4 lines inside a column: A the left output, B the data-pair tail, C the right output,
# D the track clock device's drain, E the hold clock device's drain, F and G the lines between halves
set la 2.325
set lb 3.875
set lc 4.65
set ld 1.45
set le 3.1
set lf 0.5
set lg 5.7

# clock tracks along the middle
set kp_y 0.33
set kn_y -0.33

# rows of one half: clock devices d_k from the middle, then the steering gate tracks, the steering
# devices, four data gate tracks, the data and hold devices and the loads; returns a dict of heights
proc half {s wk nsteer ws wc load} {
    set dk 0.7
    set kfar [expr {$dk + 0.37 + $wk}]
    set steer {}
    for {set i 0} {$i < $nsteer} {incr i} { lappend steer [expr {$s * ($kfar + 0.35 + 0.5 * $i)}] }
    set ds [expr {$kfar + 0.35 + 0.5 * ($nsteer - 1) + 0.5}]
    set sfar [expr {$ds + 0.37 + $ws}]
    set gates {}
    for {set i 0} {$i < 4} {incr i} { lappend gates [expr {$s * ($sfar + 0.35 + 0.5 * $i)}] }
    set dc [expr {$sfar + 0.35 + 1.5 + 0.5}]
    set cfar [expr {$dc + 0.37 + $wc}]
    set rlow [expr {$cfar + 0.6}]
    set rhigh [expr {$rlow + $load + 1.22}]
    set rail_in [expr {$rhigh + 0.1}]
    set rail_out [expr {$rail_in + 1.2}]
    return [dict create s $s dk $dk ds $ds dc $dc steer $steer gates $gates rlow $rlow load $load \
        rail_in [expr {$s * $rail_in}] rail_out [expr {$s * $rail_out}]]
}

# top: l1 and l2 (9 um clock devices in four fingers, 5 um pairs in two, 2 um loads); bottom: l4 and l3
set top [half 1 2.25 2 2.0 2.5 2.0]
set bot [half -1 1.5 4 2.0 1.65 2.6]

# gate tracks, no output beside its complement: top half outp, l1p, outn, l1n; bottom half outp or l4p,
# modout, outn or l4n, l3n. The static pb lies between modin and modinb, which would otherwise couple
# across their inverter
lassign [dict get $top gates] g_outp g_l1p g_outn g_l1n
lassign [dict get $bot gates] b_0 b_modout b_1 b_l3n
lassign [dict get $top steer] t_l4p t_l4n
lassign [dict get $bot steer] b_p b_modin b_pb b_modinb

# one latch: column x0 in half h; A and B the output nets on the left and right, gates of the data
# and hold devices on each side, clock gates of the track and hold devices, and the steering devices
# (force on A under the left hold device, pass under the right one) with their gate tracks
proc latch {name x0 h wc wk A B gia gha ghb gib kt_y kh_y steer} {
    global ia ha hb ib_ kt kh la lb lc ld le geo
    set s [dict get $h s]

    # data and hold devices, two fingers each with the drain between them: Ia Ha on A, Hb Ib on B
    foreach {dev off} [list ${name}_ia $ia ${name}_ha $ha ${name}_hb $hb ${name}_ib $ib_] {
        mos $dev $wc 2 [expr {$x0 + $off}] [dict get $h dc] $s
    }
    set yh [over ${name}_ia 0.3]
    set yi [over ${name}_ia 0.75]
    set yd [over ${name}_ia [expr {$wc - 0.45}]]
    sources ${name}_ia $yi
    sources ${name}_ib $yi
    sources ${name}_ha $yh
    sources ${name}_hb $yh
    foreach dev [list ${name}_ia ${name}_ha ${name}_hb ${name}_ib] { drains $dev $yd }
    track $yh [expr {$x0 + $ha - 0.71}] [expr {$x0 + $hb + 0.71}]
    track $yi [expr {$x0 + $ia - 0.71}] [expr {$x0 + $ib_ + 0.71}]
    track $yd [expr {$x0 + $ia - 0.25}] [expr {$x0 + $ha + 0.25}]
    track $yd [expr {$x0 + $hb - 0.25}] [expr {$x0 + $ib_ + 0.25}]
    gate_to ${name}_ia $gia 0.255
    gate_to ${name}_ha $gha 0.255
    gate_to ${name}_hb $ghb 0.255
    gate_to ${name}_ib $gib 0.255

    # loads over the hold devices' drains, a Metal2 drop from each load onto the drain strip
    set load [dict get $h load]
    foreach {side off} [list a $ha b $hb] {
        set rname ${name}_r$side
        set x [expr {$x0 + $off}]
        set rlow [dict get $h rlow]
        set yc [expr {$s * ($rlow + ($load + 1.22) / 2.0)}]
        box [expr {$x - 0.25}]um [expr {$yc - ($load / 2.0 + 0.43)}]um [expr {$x - 0.25}]um \
            [expr {$yc - ($load / 2.0 + 0.43)}]um
        magic::gencell sg13g2::rppd $rname w 0.5 l $load bar 0 guard 0
        set inner [expr {$yc - $s * ($load / 2.0 + 0.24)}]
        set outer [expr {$yc + $s * ($load / 2.0 + 0.24)}]
        set edge [expr {[over ${name}_ia $wc] - $s * 0.4}]
        r metal2 [expr {$x - 0.1}] $edge [expr {$x + 0.1}] $inner
        r metal1 [expr {$x - 0.145}] $outer [expr {$x + 0.145}] [expr {[dict get $h rail_in] + $s * 0.1}]
        r metal2 [expr {$x - 0.2}] [expr {$outer - 0.2}] [expr {$x + 0.2}] [expr {$outer + 0.2}]
    }

    # clock devices, four fingers each, gates jogged to the clock tracks off their centres
    mos ${name}_kt $wk 4 [expr {$x0 + $kt}] [dict get $h dk] $s
    mos ${name}_kh $wk 4 [expr {$x0 + $kh}] [dict get $h dk] $s
    set yv [over ${name}_kt 0.5]
    set ykd [over ${name}_kt 1.2]
    sources ${name}_kt $yv
    sources ${name}_kh $yv
    drains ${name}_kt $ykd
    drains ${name}_kh $ykd
    track $ykd [expr {$x0 + $kt - 0.71}] [expr {$x0 + $kt + 0.71}]
    track $ykd [expr {$x0 + $le - 0.2}] [expr {$x0 + $kh + 0.71}]
    gate_to ${name}_kt $kt_y [expr {-0.765 * $s}]
    gate_to ${name}_kh $kh_y [expr {-0.765 * $s}]

    # hold tail to its clock device
    jump [expr {$x0 + $le}] [list $yh $ykd]

    if {$steer eq ""} {
        # no steering pair: the data pair's tail is the track clock device's drain, A joins its gate track
        jump [expr {$x0 + $ld}] [list $yi $ykd]
        return [list $yd $yv]
    }

    # steering devices: force (drain on A) under the left hold device, pass (drain on the data tail)
    # under the right one, both sourced from the track clock device
    lassign $steer wforce wpass force_gate pass_gate
    mos ${name}_sf $wforce 2 [expr {$x0 + $ha}] [dict get $h ds] $s
    mos ${name}_sp $wpass 2 [expr {$x0 + $hb}] [dict get $h ds] $s
    set ys [over ${name}_sp 0.29]
    set yf [over ${name}_sp 0.71]
    sources ${name}_sf $ys
    sources ${name}_sp $ys
    drains ${name}_sf $yf
    drains ${name}_sp $yf
    track $ys [expr {$x0 + $ld - 0.2}] [expr {$x0 + $hb + 0.71}]
    track $yf [expr {$x0 + $ha - 0.4}] [expr {$x0 + $ha + 0.4}]
    track $yf [expr {$x0 + $hb - 0.4}] [expr {$x0 + $hb + 0.4}]
    gate_to ${name}_sf $force_gate 0.255
    gate_to ${name}_sp $pass_gate 0.255
    jump [expr {$x0 + $lb}] [list $yf $yi]
    jump [expr {$x0 + $ld}] [list $ys $ykd]
    return [list $yd $yv $yf]
}

# latches: l1 and l2 above, l4 under l1 and l3 under l2
set l1 [latch l1 $x1 $top 2.5 2.25 l1p l1n $g_outn $g_l1n $g_l1p $g_outp $kp_y $kn_y \
    [list 2.0 2.0 $t_l4p $t_l4n]]
set l2 [latch l2 $x2 $top 2.5 2.25 outn outp $g_l1n $g_outp $g_outn $g_l1p $kn_y $kp_y ""]
set l4 [latch l4 $x1 $bot 1.65 1.5 l4p l4n $b_l3n $b_1 $b_0 $b_modout $kn_y $kp_y \
    [list 1.0 2.0 $b_pb $b_p]]
set l3 [latch l3 $x2 $bot 1.65 1.5 modout l3n $b_0 $b_l3n $b_modout $b_1 $kp_y $kn_y \
    [list 1.0 2.0 $b_modinb $b_modin]]

# outputs onto their gate tracks: A through the force drain where there is one, C on the right
lassign $l1 yd1 yv1 yf1
lassign $l2 yd2 yv2
lassign $l4 yd4 yv4 yf4
lassign $l3 yd3 yv3 yf3
jump [expr {$x1 + $la}] [list $yf1 $g_l1p $yd1]
jump [expr {$x1 + $lc}] [list $g_l1n $yd1]
jump [expr {$x2 + $la}] [list $g_outn $yd2]
jump [expr {$x2 + $lc}] [list $g_outp $yd2]
jump [expr {$x1 + $la}] [list $yf4 $b_0 $yd4]
jump [expr {$x1 + $lc}] [list $b_1 $yd4]
jump [expr {$x2 + $la}] [list $yf3 $b_modout $yd3]
jump [expr {$x2 + $lc}] [list $b_l3n $yd3]

# between the halves: l4 up to l1's steering pair, l2's outputs down to l3's data pair
jump [expr {$x1 + $lf}] [list $t_l4p $b_0 $yd4]
jump [expr {$x1 + $lg}] [list $t_l4n $b_1 $yd4]
jump [expr {$x2 + $lf}] [list $g_outp $b_0]
jump [expr {$x2 + $lg}] [list $g_outn $b_1]

# the two output drain tracks of l4 reach the lines between the halves
track $yd4 [expr {$x1 + $lf - 0.25}] [expr {$x1 + $ia}]
track $yd4 [expr {$x1 + $ib_}] [expr {$x1 + $lg + 0.25}]

# gate tracks, each only as long as the jogs and lines it joins
proc span {y xs} {
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $low + 0.8)}]
    track $y $low $high
}
set jia [expr {$ia + 0.255}]
set jha [expr {$ha + 0.255}]
set jhb [expr {$hb + 0.255}]
set jib [expr {$ib_ + 0.255}]
span $g_outp [list [expr {$x1 + $jib}] [expr {$x2 + $jha}] [expr {$x2 + $lc}] [expr {$x2 + $lf}]]
span $g_l1p [list [expr {$x1 + $jhb}] [expr {$x2 + $jib}] [expr {$x1 + $la}]]
span $g_outn [list [expr {$x1 + $jia}] [expr {$x2 + $jhb}] [expr {$x2 + $la}] [expr {$x2 + $lg}]]
span $g_l1n [list [expr {$x1 + $jha}] [expr {$x2 + $jia}] [expr {$x1 + $lc}]]
span $b_0 [list [expr {$x1 + $jhb}] [expr {$x1 + $lf}] [expr {$x1 + $la}]]
span $b_0 [list [expr {$x2 + $jia}] [expr {$x2 + $lf}]]
span $b_modout [list [expr {$x1 + $jib}] [expr {$x2 + $jhb}] [expr {$x2 + $la}]]
span $b_1 [list [expr {$x1 + $jha}] [expr {$x1 + $lg}] [expr {$x1 + $lc}]]
span $b_1 [list [expr {$x2 + $jib}] [expr {$x2 + $lg}]]
span $b_l3n [list [expr {$x1 + $jia}] [expr {$x2 + $jha}] [expr {$x2 + $lc}]]
span $t_l4p [list [expr {$x1 + $lf}] [expr {$x1 + $jha}]]
span $t_l4n [list [expr {$x1 + $jhb}] [expr {$x1 + $lg}]]

# steering gate tracks below: p and pb across l3 to l4, modin and modinb to l3
track $b_p [expr {$x1 + $ha - 0.1}] [expr {$xi + 5.6}]
track $b_pb [expr {$x1 + $ha - 0.1}] [expr {$xi + 5.6}]
track $b_modin [expr {$x2 + $ha - 0.1}] [expr {$xi + 5.6}]
track $b_modinb [expr {$x2 + $ha - 0.1}] [expr {$xi + 5.6}]

# clock tracks along the middle, from the capacitors to the right end of the latches
track $kp_y [expr {[seg_x 0] - 0.2}] [expr {$x2 + $latch_w}] 0.28
track $kn_y [expr {[seg_x 0] - 0.2}] [expr {$x2 + $latch_w}] 0.28

# bias diode next to l1's clock devices, drain and gate joined by a Metal4 line
set dx [expr {$x1 - 1.2}]
mos mnd 1.7 2 $dx [dict get $top dk] 1
set ymd [over mnd 1.2]
sources mnd $yv1
drains mnd $ymd
via via2 $dx [pad_y mnd]
track [pad_y mnd] [expr {$dx - 0.4}] [expr {$dx + 0.4}]
jump $dx [list [pad_y mnd] $ymd]

# vss tracks over the clock devices, out to the right side of the substrate ring
set ring_r [expr {$width - 0.3}]
foreach y [list $yv1 $yv4] {
    track $y 0.5 [expr {$ring_r + 0.2}] 0.6
    stack13 0.5 $y
    stack13 $ring_r $y
}

# vdd rails at both edges, joined by a Metal4 strap at the right
set strap [expr {$width - 1.6}]
foreach h [list $top $bot] {
    set a [dict get $h rail_in]
    set b [dict get $h rail_out]
    r metal1 [expr {$dx - 0.8}] $a [expr {$width - 1.2}] $b
    set yr [expr {($a + $b) / 2}]
    stack13 $strap $yr
    via via3 $strap $yr
}
r metal4 [expr {$strap - 0.15}] [dict get $bot rail_out] [expr {$strap + 0.15}] [dict get $top rail_out]

# modulus inverters near the bottom rail: NMOS and PMOS side by side with their gates joined by
# Metal2 and their drains by Metal1; dir 1 puts the NMOS on the left, -1 on the right
proc inverter {k xn dir wn wp input output yin yout ytop yvss yrail} {
    set xp [expr {$xn + 1.7 * $dir}]
    box [expr {$xn - 0.405}]um [expr {$ytop - $wn - 0.18}]um [expr {$xn - 0.405}]um [expr {$ytop - $wn - 0.18}]um
    magic::gencell sg13g2::sg13_lv_nmos inv${k}_n w $wn l 0.13 nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0
    box [expr {$xp - 0.715}]um [expr {$ytop - $wp - 0.31}]um [expr {$xp - 0.715}]um [expr {$ytop - $wp - 0.31}]um
    magic::gencell sg13g2::sg13_lv_pmos inv${k}_p w $wp l 0.13 nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0
    set pad [expr {$ytop + 0.22}]

    # gates: one Metal2 bar, then a Metal4 line up to the input track
    r metal2 [expr {$xn - 0.1}] [expr {$pad - 0.1}] [expr {$xp + 0.1}] [expr {$pad + 0.1}]
    set xg [expr {($xn + $xp) / 2}]
    via via2 $xg $pad
    track $pad [expr {$xg - 0.4}] [expr {$xg + 0.4}]
    jump $xg [list $pad $yin]

    # drains face each other and join under the devices in Metal1
    set dn [expr {$xn + 0.255 * $dir}]
    set dp [expr {$xp - 0.255 * $dir}]
    set low [expr {$ytop - $wp - 0.5}]
    r metal1 [expr {$dn - 0.13}] $low [expr {$dn + 0.13}] [expr {$ytop - 0.1}]
    r metal1 [expr {$dp - 0.13}] $low [expr {$dp + 0.13}] [expr {$ytop - 0.1}]
    r metal1 [expr {min($dn, $dp) - 0.13}] [expr {$low - 0.13}] [expr {max($dn, $dp) + 0.13}] [expr {$low + 0.13}]
    set xo [expr {$xg - 0.45 * $dir}]
    stack13 $xo $low
    jump $xo [list $low $yout]

    # NMOS source up to the vss track, PMOS source down to the vdd rail
    set sn [expr {$xn - 0.255 * $dir}]
    set ylow [expr {$ytop - $wn - 0.45}]
    r metal1 [expr {$sn - 0.13}] $ylow [expr {$sn + 0.13}] [expr {$ytop - 0.1}]
    stack13 $sn $ylow
    jump $sn [list $ylow $yvss]
    set sp [expr {$xp + 0.255 * $dir}]
    r metal1 [expr {$sp - 0.13}] $yrail [expr {$sp + 0.13}] [expr {$ytop - 0.1}]
}

set inv_top [expr {[dict get $bot rail_in] + 4.0}]
set yrail [expr {[dict get $bot rail_in] - 0.1}]
inverter 0 [expr {$xi + 0.6}] 1 1.0 3.0 modin modinb $b_modin $b_modinb $inv_top $yv4 $yrail
inverter 1 [expr {$xi + 5.2}] -1 0.3 0.5 p pb $b_p $b_pb $inv_top $yv4 $yrail

# n-well round both PMOS with its tap under the vdd rail
set nw_l [expr {$xi + 1.6}]
set nw_r [expr {$xi + 4.2}]
r nwell $nw_l [expr {[dict get $bot rail_out] + 0.1}] $nw_r [expr {$inv_top + 0.8}]
r nsd [expr {$nw_l + 0.4}] [expr {[dict get $bot rail_out] + 0.4}] [expr {$nw_r - 0.4}] [expr {[dict get $bot rail_in] - 0.4}]
r nsc [expr {$nw_l + 0.55}] [expr {[dict get $bot rail_out] + 0.5}] [expr {$nw_r - 0.55}] [expr {[dict get $bot rail_in] - 0.5}]

# clock input: coupling capacitors stacked at the left, top plates are the inputs, bottom plates
# drop to the clock tracks from their edges next to the middle
set ccp_y 0.7
set ccn_y -15.9
box ${cap_x}um ${ccp_y}um ${cap_x}um ${ccp_y}um
magic::gencell sg13g2::cap_cmim ccp w 14 l 14
box ${cap_x}um ${ccn_y}um ${cap_x}um ${ccn_y}um
magic::gencell sg13g2::cap_cmim ccn w 14 l 14
foreach {x yv yt} [list [expr {$cap_x + 14.3}] [expr {$ccp_y + 0.3}] $kp_y \
        [expr {$cap_x + 14.3}] [expr {$ccn_y + 14.9}] $kn_y] {
    via via4 $x $yv
    r metal4 [expr {$x - 0.15}] [expr {min($yv, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($yv, $yt) + 0.15}]
    via via3 $x $yt
}

# bias resistors under the capacitors: five 12 um segments each, folded at alternate ends, the clock
# end at the right so that kp and kn start at the capacitors' right edge
set seg 12.0
foreach {name sign net_y} [list rbp 1 $kp_y rbn -1 $kn_y] {
    set yc [expr {$sign * 8.3}]
    for {set k 0} {$k < 5} {incr k} {
        set x [seg_x $k]
        box [expr {$x - 0.25}]um [expr {$yc - 6.43}]um [expr {$x - 0.25}]um [expr {$yc - 6.43}]um
        magic::gencell sg13g2::rppd ${name}_$k w 0.5 l $seg bar 0 guard 0
    }

    # heads: near the middle (n) and away from it (f); segment 0 starts at the clock track
    set n [expr {$yc - $sign * 6.24}]
    set f [expr {$yc + $sign * 6.24}]
    for {set k 0} {$k < 4} {incr k} {
        set x [seg_x $k]
        set y [expr {$k % 2 == 0 ? $f : $n}]
        r metal2 [expr {$x + 0.15}] [expr {$y - 0.15}] [expr {$x - 1.35}] [expr {$y + 0.15}]
    }
    set x0 [seg_x 0]
    r metal2 [expr {$x0 - 0.1}] $n [expr {$x0 + 0.1}] [expr {$net_y - $sign * 0.15}]
    via via2 $x0 $net_y

    # the far end of segment 4 is ib
    set x4 [seg_x 4]
    via via2 $x4 $f
    r metal2 [expr {$x4 - 0.2}] [expr {$f - 0.2}] [expr {$x4 + 0.2}] [expr {$f + 0.2}]
    r metal3 [expr {$x4 - 0.2}] [expr {$f - 0.2}] [expr {$x4 + 0.2}] [expr {$f + 0.2}]
}

# ib from both resistors to the diode
set x4 [seg_x 4]
jump $x4 [list 14.54 -14.54 $ymd]
track $ymd [expr {$x4 - 0.25}] [expr {$dx + 0.3}]

# substrate ring tied to vss
set ring_b [expr {[dict get $bot rail_out] - 1.0}]
set ring_t [expr {[dict get $top rail_out] + 1.0}]
foreach {xa ya xb yb} [list 0.2 $ring_b $width [expr {$ring_b + 0.6}] \
        0.2 [expr {$ring_t - 0.6}] $width $ring_t \
        0.2 $ring_b 0.8 $ring_t [expr {$width - 0.6}] $ring_b $width $ring_t] {
    r psd $xa $ya $xb $yb
    r metal1 [expr {$xa + 0.05}] [expr {$ya + 0.05}] [expr {$xb - 0.05}] [expr {$yb - 0.05}]
    r psc [expr {$xa + 0.15}] [expr {$ya + 0.15}] [expr {$xb - 0.15}] [expr {$yb - 0.15}]
}

# top plates drawn in the top cell to carry the input labels
foreach y [list $ccp_y $ccn_y] {
    r metal6 [expr {$cap_x + 0.8}] [expr {$y + 0.8}] [expr {$cap_x + 14.4}] [expr {$y + 14.4}]
}

# ports
pin ckp metal6 [expr {$cap_x + 7.6}] [expr {$ccp_y + 7.6}]
pin ckn metal6 [expr {$cap_x + 7.6}] [expr {$ccn_y + 7.6}]
pin ib metal3 [expr {$x4 + 1.0}] $ymd
pin outp metal3 [expr {$x2 + 3.5}] $g_outp
pin outn metal3 [expr {$x2 + 5.0}] $g_outn
pin modout metal3 [expr {$x2 + 3.5}] $b_modout
pin modin metal3 [expr {$xi + 5.4}] $b_modin
pin p metal3 [expr {$xi + 5.4}] $b_p
pin vdd metal1 [expr {$x2 + 3.0}] [expr {([dict get $top rail_in] + [dict get $top rail_out]) / 2}]
pin vss metal1 [expr {$x2 + 3.0}] [expr {$ring_b + 0.3}]

# write the layout
select top cell
writeall force
gds write div23_cml.gds
quit -noprompt
