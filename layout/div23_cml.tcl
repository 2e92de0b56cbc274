# div23_cml layout

# Coordinates are in um. Horizontal wires are Metal3 and jumps between rows Metal4; the long return
# from l4 to the swallow pair in l1 runs in Metal5 over the loads, where it couples least.

drc off
load div23_cml -silent

# paint a rectangle
proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint one via cut centred on a point
proc via {layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# place a single-finger MOS with its gate contact on one end
proc mos {name type w x y gate {stubs 100}} {
    global geo
    box ${x}um ${y}um ${x}um ${y}um
    set top [expr {$gate eq "top"}]
    magic::gencell sg13g2::$type $name w $w l 0.13 nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}] \
        viasrc $stubs viadrn $stubs
    # offsets of the generator's single finger: half its width (with n-well for PMOS), and the
    # diffusion 0.18 um above the cell's lower edge with the gate contact on top, 0.37 um with it below
    set half [expr {$type eq "sg13_lv_pmos" ? 0.715 : 0.405}]
    set cx [expr {$x + $half}]
    if {$top} {
        set bottom [expr {$y + 0.18}]
        set pad [expr {$y + $w + 0.4}]
    } else {
        set bottom [expr {$y + 0.37}]
        set pad [expr {$y + 0.15}]
    }
    set geo($name) [list $cx $bottom [expr {$bottom + $w}] $pad]
}

proc cx {name} { global geo; lindex $geo($name) 0 }
proc act_bottom {name} { global geo; lindex $geo($name) 1 }
proc act_top {name} { global geo; lindex $geo($name) 2 }
proc pad_y {name} { global geo; lindex $geo($name) 3 }
proc source_x {name} { expr {[cx $name] - 0.255} }
proc drain_x {name} { expr {[cx $name] + 0.255} }

# join a gate contact to a Metal3 track by a Metal2 jog
proc gate_to {name y} {
    set x [cx $name]
    set p [pad_y $name]
    set dir [expr {$y < $p ? -1 : 1}]
    set near [expr {$p - $dir * 0.145}]
    set far [expr {$y + $dir * 0.15}]

    # keep the jog over the minimum Metal2 area by growing it past the track
    if {abs($far - $near) < 0.75} {
        set far [expr {$near + $dir * 0.75}]
    }
    set ends [list $near $far]
    r metal2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ends]
    via via2 $x $y
}

# drop a via from a diffusion stub onto a track crossing it
proc stub_to {name side y} {
    via via2 [expr {$side eq "source" ? [source_x $name] : [drain_x $name]}] $y
}

# run the drain stub up to a track above the device
proc drain_up {name y} {
    set x [drain_x $name]
    r metal2 [expr {$x - 0.1}] [expr {[act_top $name] - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via2 $x $y
}

# run the source strip down to the vss rail in Metal1
proc source_down {name rail} {
    set x [source_x $name]
    r metal1 [expr {$x - 0.13}] [expr {$rail - 0.1}] [expr {$x + 0.13}] \
        [expr {min([act_bottom $name] + 0.3, [act_top $name] - 0.07)}]
}

# short a dummy's drain, source and gate together in Metal1
proc dummy_short {name} {
    set x [cx $name]
    set p [pad_y $name]
    r metal1 [expr {$x - 0.385}] [expr {min($p - 0.1, [act_bottom $name] + 0.07)}] \
        [expr {$x + 0.385}] [expr {max($p + 0.1, [act_top $name] - 0.07)}]

    # stretch the unused gate pad to the minimum Metal2 area, away from the device
    if {$p < [act_bottom $name]} {
        r metal2 [expr {$x - 0.1}] [expr {$p - 0.6}] [expr {$x + 0.1}] [expr {$p + 0.145}]
    } else {
        r metal2 [expr {$x - 0.1}] [expr {$p - 0.145}] [expr {$x + 0.1}] [expr {$p + 0.6}]
    }
}

# horizontal Metal3 track
proc track {y x1 x2 {w 0.28}} {
    r metal3 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# vertical Metal4 jump with a via onto each track it joins
proc jump {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    r metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    foreach y $ys { via via3 $x $y }
}

# tie dummies to the vss rail through a via stack and a Metal4 jump
proc vss_drop {x ys} {
    set y 1.0
    via via1 $x $y
    r metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    jump $x [concat $y $ys]
}

# label a port on a metal layer
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# rails, rows and tracks
set vss_top 1.6
set row_a 1.9
set ta1 2.45
set ta2 3.1
set k1 5.0
set k2 5.5
set k3 6.0
set k4 6.5
set row_b 6.8
set tb0 7.47
set tb1 7.92
set tb2 8.37
set tb3 8.82
set g1 9.75
set g2 10.35
set g3 10.95
set g4 11.55
set row_c 11.85
set tc1 12.6
set tc0 13.3
set d1 15.3
set d2 16.1
set row_r 16.45
set m5_l4p 17.3
set m5_l4n 18.8
set vdd_bottom 20.3
set vdd_top 21.7
set height 22.8

# latch columns and the inverter column
set pitch 1.05
set column [expr {11 * $pitch}]
set latch_x [list l1 39.0 l2 [expr {39.0 + $column + 1.0}] l3 [expr {39.0 + 2 * $column + 2.0}] \
    l4 [expr {39.0 + 3 * $column + 7.2}]]
set inv_x [expr {39.0 + 3 * $column + 2.6}]
set width [expr {39.0 + 4 * $column + 8.8}]

# latch sizes (each pair device is two fingers and each clock device four, as in the schematic),
# drain nets, data gates and clock gates
set latches {
    l1 {pair 2.5 clock 2.25 load 1.6 dp l1p dn l1n gp outn gn outp ct kp ch kn}
    l2 {pair 2.5 clock 2.25 load 1.6 dp outn dn outp gp l1n gn l1p ct kn ch kp}
    l3 {pair 1.65 clock 1.5 load 2.6 dp modout dn l3n gp outp gn outn ct kp ch kn}
    l4 {pair 1.65 clock 1.5 load 2.6 dp l4p dn l4n gp l3n gn modout ct kn ch kp}
}

# gate tracks in channel G and channel K by net
array set gate_track [list l1p $g1 modout $g1 outp $g2 l4p $g2 l1n $g3 l3n $g3 outn $g4 l4n $g4]
array set clock_track [list kp $k1 kn $k3]

# substrate ring tied to vss
foreach {x1 y1 x2 y2} [list 0.2 0.2 [expr {$width - 0.2}] 0.8 \
        0.2 [expr {$height - 0.8}] [expr {$width - 0.2}] [expr {$height - 0.2}] \
        0.2 0.2 0.8 [expr {$height - 0.2}] [expr {$width - 0.8}] 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}]] {
    r psd $x1 $y1 $x2 $y2
    r metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    r psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# wide vss rail along the bottom of the ring
r metal1 0.25 0.25 [expr {$width - 0.25}] $vss_top

# vdd rail over the latches and the inverters
r metal1 [expr {[dict get $latch_x l1] - 0.5}] $vdd_bottom [expr {$width - 1.4}] $vdd_top

# latches
foreach {latch spec} $latches {
    set x0 [dict get $latch_x $latch]
    set wp [dict get $spec pair]
    set wc [dict get $spec clock]
    set dp [dict get $spec dp]
    set dn [dict get $spec dn]

    # row A: clock devices in T H H T T H H T with dummies
    set order {dummy T H H T T H H T dummy}
    for {set k 0} {$k < 10} {incr k} {
        set role [lindex $order $k]
        set name ${latch}_a$k
        mos $name sg13_lv_nmos $wc [expr {$x0 + (0.5 + $k) * $pitch + 0.095}] $row_a top
        if {$role eq "dummy"} {
            dummy_short $name
            source_down $name $vss_top
            continue
        }
        source_down $name $vss_top
        if {$role eq "T"} {
            stub_to $name drain $ta1
            gate_to $name $clock_track([dict get $spec ct])
        } else {
            stub_to $name drain $ta2
            gate_to $name $clock_track([dict get $spec ch])
        }
    }
    track $ta1 $x0 [expr {$x0 + $column}] 0.2
    track $ta2 $x0 [expr {$x0 + $column}] 0.2

    # row C: data pair and hold pair, each P N N P, dummies at the ends
    set order {dummy IP IN IN IP dummy HP HN HN HP dummy}
    for {set k 0} {$k < 11} {incr k} {
        set role [lindex $order $k]
        set name ${latch}_c$k
        mos $name sg13_lv_nmos $wp [expr {$x0 + $k * $pitch + 0.095}] $row_c bottom
        if {$role eq "dummy"} {
            dummy_short $name
            stub_to $name source $tc0
            continue
        }
        stub_to $name source $tc1
        switch $role {
            IP { drain_up $name $d1; gate_to $name $gate_track([dict get $spec gp]) }
            IN { drain_up $name $d2; gate_to $name $gate_track([dict get $spec gn]) }
            HP { drain_up $name $d1; gate_to $name $gate_track($dn) }
            HN { drain_up $name $d2; gate_to $name $gate_track($dp) }
        }
    }
    track $tc1 $x0 [expr {$x0 + 5 * $pitch + 0.45}] 0.2
    track $tc1 [expr {$x0 + 6 * $pitch + 0.05}] [expr {$x0 + $column}] 0.2
    track $tc0 $x0 [expr {$x0 + $column}] 0.2
    track $d1 $x0 [expr {$x0 + $column}]
    track $d2 $x0 [expr {$x0 + $column}]

    # loads side by side above the pairs
    set length [dict get $spec load]
    foreach {side net y} [list p $dp $d1 n $dn $d2] {
        set name ${latch}_r$side
        set x [expr {$x0 + ($side eq "p" ? 5.0 : 6.0) * $pitch}]
        box ${x}um ${row_r}um ${x}um ${row_r}um
        magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 0
        set rx [expr {$x + 0.25}]
        set low [expr {$row_r + 0.19}]
        set high [expr {$row_r + $length + 0.67}]
        r metal2 [expr {$rx - 0.1}] [expr {$y - 0.15}] [expr {$rx + 0.1}] [expr {$low + 0.15}]
        via via2 $rx $y
        r metal1 [expr {$rx - 0.145}] [expr {$high - 0.2}] [expr {$rx + 0.145}] [expr {$vdd_bottom + 0.1}]
        r metal2 [expr {$rx - 0.2}] [expr {$high - 0.2}] [expr {$rx + 0.2}] [expr {$high + 0.2}]
    }

    # vertical jumps between rows
    jump [expr {$x0 + 7 * $pitch}] [list $ta2 $tc1]
    jump [expr {$x0 + 9 * $pitch}] [list $d2 $gate_track($dn)]
    if {$latch eq "l2"} {
        jump [expr {$x0 + $pitch}] [list $ta1 $tc1]
        jump [expr {$x0 + 4 * $pitch}] [list $d1 $gate_track($dp)]
        vss_drop [expr {$x0 + 10.5 * $pitch}] [list $tc0]
    } else {
        vss_drop [expr {$x0 + 10.5 * $pitch}] [list $tb0 $tc0]
        track $tb0 $x0 [expr {$x0 + $column}] 0.2
        jump [expr {$x0 + $pitch}] [list $ta1 $tb1]
        jump [expr {$x0 + 2 * $pitch}] [list $tb3 $tc1]
        track $tb1 $x0 [expr {$x0 + $column}] 0.2
        track $tb2 $x0 [expr {$x0 + $column}] 0.2
        track $tb3 $x0 [expr {$x0 + $column}] 0.2
    }
}

# row B of l1: swallow pair on l4, P N N P with dummies
set x1 [dict get $latch_x l1]
set x3 [dict get $latch_x l3]
set x4 [dict get $latch_x l4]
set x0 $x1
set order {dummy WP WN WN WP dummy}
for {set k 0} {$k < 6} {incr k} {
    set role [lindex $order $k]
    set name l1_b$k
    mos $name sg13_lv_nmos 2.0 [expr {$x0 + (3.0 + $k) * $pitch + 0.095}] $row_b bottom
    switch $role {
        dummy { dummy_short $name; stub_to $name source $tb0; continue }
        WP { stub_to $name drain $tb2; gate_to $name $k2 }
        WN { stub_to $name drain $tb3; gate_to $name $k4 }
    }
    stub_to $name source $tb1
}
jump [expr {$x0 + 4 * $pitch}] [list $tb2 $g1 $d1]

# l4 outputs down from Metal5 onto the swallow pair's gate tracks
foreach {x track y} [list [expr {$x0 + 5.5 * $pitch}] $k2 $m5_l4p [expr {$x0 + 6.5 * $pitch}] $k4 $m5_l4n] {
    jump $x [list $track]
    r metal4 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via4 $x $y
}
track $k2 $x0 [expr {$x0 + $column}]
track $k4 $x0 [expr {$x0 + $column}]

# row B of l3 and l4: modulus switches, the pass device split round the forcing one
foreach {latch force pass} {l3 modinb modin l4 pb p} {
    set x0 [dict get $latch_x $latch]
    set order {dummy P F P dummy}
    for {set k 0} {$k < 5} {incr k} {
        set role [lindex $order $k]
        set name ${latch}_b$k
        mos $name sg13_lv_nmos 2.0 [expr {$x0 + (3.0 + $k) * $pitch + 0.095}] $row_b bottom
        switch $role {
            dummy { dummy_short $name; stub_to $name source $tb0; continue }
            F { stub_to $name drain $tb2; gate_to $name $k2 }
            P { stub_to $name drain $tb3; gate_to $name $k4 }
        }
        stub_to $name source $tb1
    }
}
jump [expr {$x3 + 4 * $pitch}] [list $tb2 $g1 $d1]
jump [expr {$x4 + 4 * $pitch}] [list $tb2 $g2 $d1]

# l4 outputs up to their Metal5 return
foreach {x track y} [list [expr {$x4 + 4 * $pitch}] $d1 $m5_l4p [expr {$x4 + 9 * $pitch}] $d2 $m5_l4n] {
    r metal4 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via4 $x $y
}
r metal5 [expr {$x1 + 5.5 * $pitch - 0.3}] [expr {$m5_l4p - 0.2}] [expr {$x4 + 4 * $pitch + 0.3}] [expr {$m5_l4p + 0.2}]
r metal5 [expr {$x1 + 6.5 * $pitch - 0.3}] [expr {$m5_l4n - 0.2}] [expr {$x4 + 9 * $pitch + 0.3}] [expr {$m5_l4n + 0.2}]

# gate tracks of channel G, complements a track apart
set x2 [dict get $latch_x l2]
track $g1 $x1 [expr {$x2 + $column}]
track $g3 $x1 [expr {$x2 + $column}]
track $g1 $x3 [expr {$x4 + $column}]
track $g3 $x3 [expr {$x4 + $column}]
track $g2 $x1 [expr {$x3 + $column}]
track $g4 $x1 [expr {$x3 + $column}]
track $g2 $x4 [expr {$x4 + $column}]
track $g4 $x4 [expr {$x4 + $column}]

# modulus tracks of channel K, split at the inverters
set split [expr {$inv_x + 2.5}]
track $k2 $x3 [expr {$split - 0.3}]
track $k4 $x3 [expr {$split - 0.3}]
track $k2 [expr {$split + 0.3}] [expr {$x4 + $column}]
track $k4 [expr {$split + 0.3}] [expr {$x4 + $column}]

# modulus inverters: NMOS over the vss rail, PMOS under the vdd rail
foreach {k input output wn wp} {0 modin modinb 0.5 1.0 1 p pb 0.3 0.5} {
    set x [expr {$inv_x + 0.6 + 2.4 * $k}]
    set n inv${k}_n
    set p inv${k}_p
    mos $n sg13_lv_nmos $wn $x 2.6 top 0
    mos $p sg13_lv_pmos $wp [expr {$x - 0.31}] [expr {$vdd_bottom - 2.3}] bottom 0
    set c [cx $n]
    source_down $n $vss_top

    # output: drain landings below the NMOS and above the PMOS, joined by one Metal2 line
    set dx [drain_x $n]
    r metal1 [expr {$dx - 0.13}] 2.15 [expr {$dx + 0.13}] [expr {[act_top $n] - 0.07}]
    via via1 $dx 2.3
    set up [drain_x $p]
    set landing [expr {$vdd_bottom - 0.45}]
    r metal1 [expr {$up - 0.13}] [expr {[act_top $p] - 0.2}] [expr {$up + 0.13}] [expr {$landing + 0.15}]
    via via1 $up $landing
    r metal2 [expr {$dx - 0.15}] 2.2 [expr {$c + 1.0}] 2.4
    r metal2 [expr {$up - 0.15}] [expr {$landing - 0.1}] [expr {$c + 1.0}] [expr {$landing + 0.1}]
    r metal2 [expr {$c + 0.8}] 2.2 [expr {$c + 1.0}] [expr {$landing + 0.1}]
    via via2 [expr {$c + 0.9}] $k2

    # input: one Metal2 line from gate to gate
    r metal2 [expr {$c - 0.1}] [expr {[pad_y $n] - 0.15}] [expr {$c + 0.1}] [expr {[pad_y $p] + 0.15}]
    via via2 $c $k4

    # PMOS source up to the vdd rail
    set sx [source_x $p]
    r metal1 [expr {$sx - 0.13}] [expr {[act_top $p] - 0.3}] [expr {$sx + 0.13}] [expr {$vdd_bottom + 0.1}]
}

# n-well with its tap under the vdd rail
r nwell [expr {$inv_x - 0.2}] [expr {$vdd_bottom - 3.0}] [expr {$inv_x + 5.2}] [expr {$vdd_top - 0.3}]
r nsd [expr {$inv_x + 0.4}] [expr {$vdd_bottom + 0.3}] [expr {$inv_x + 4.6}] [expr {$vdd_bottom + 0.8}]
r nsc [expr {$inv_x + 0.55}] [expr {$vdd_bottom + 0.4}] [expr {$inv_x + 4.45}] [expr {$vdd_bottom + 0.7}]

# clock input: coupling capacitors side by side, top plates are the inputs
set cap_y 7.0
foreach {name x net track} [list ccp 1.5 kp $k1 ccn 18.2 kn $k3] {
    box ${x}um ${cap_y}um ${x}um ${cap_y}um
    magic::gencell sg13g2::cap_cmim $name w 14 l 14
    set bx [expr {$x + 7.6 + ($net eq "kp" ? -3.0 : 3.0)}]
    via via4 $bx [expr {$cap_y + 0.3}]
    r metal4 [expr {$bx - 0.1}] [expr {$track - 0.15}] [expr {$bx + 0.1}] [expr {$cap_y + 0.45}]
    via via3 $bx $track
    track $track [expr {$bx - 0.3}] [expr {[dict get $latch_x l4] + $column}]
}

# bias resistors folded under the capacitors, 2 x 30 um each
set seg_x 1.6
set seg_len 30.0
set ib_track $k2
foreach {name y shift} {rbp_a 2.05 0.0 rbp_b 3.25 0.8 rbn_b 4.45 1.6 rbn_a 5.65 2.4} {
    box [expr {$seg_x + $shift}]um ${y}um [expr {$seg_x + $shift}]um ${y}um
    magic::gencell sg13g2::rppd $name w 0.5 l $seg_len bar 0 guard 0
    select cell $name
    rotate 90
    move to [expr {$seg_x + $shift}]um ${y}um
    set left($name) [list [expr {$seg_x + $shift + 0.19}] [expr {$y + 0.25}]]
    set right($name) [list [expr {$seg_x + $shift + $seg_len + 0.67}] [expr {$y + 0.25}]]
}
select clear

# fold each resistor at its left end
foreach {a b} {rbp_a rbp_b rbn_a rbn_b} {
    lassign $left($a) xa ya
    lassign $left($b) xb yb
    r metal2 [expr {$xa - 0.15}] [expr {min($ya, $yb) - 0.15}] [expr {$xb + 0.15}] [expr {max($ya, $yb) + 0.15}]
}

# right ends: kp and kn to their tracks, ib to its own
foreach {name y} [list rbp_b $k1 rbn_b $k3 rbp_a $ib_track rbn_a $ib_track] {
    lassign $right($name) x yr
    r metal2 [expr {$x - 0.1}] [expr {min($y, $yr) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yr) + 0.15}]
    via via2 $x $y
}

# bias diode: two 2 um devices in parallel
set diode_x 35.6
for {set k 0} {$k < 2} {incr k} {
    set name mnd$k
    mos $name sg13_lv_nmos 2.0 [expr {$diode_x + $k * $pitch + 0.095}] $row_a top
    source_down $name $vss_top
    stub_to $name drain $ta1
    gate_to $name $ib_track
}
track $ta1 [expr {$diode_x - 0.2}] [expr {$diode_x + 2.2}] 0.2
jump [expr {$diode_x + 1.0}] [list $ta1 $ib_track]
track $ib_track [expr {$seg_x + $seg_len + 0.5}] [expr {$diode_x + 2.2}]

# top plates drawn in the top cell to carry the input labels
foreach x {1.5 18.2} {
    r metal6 [expr {$x + 0.8}] [expr {$cap_y + 0.8}] [expr {$x + 14.4}] [expr {$cap_y + 14.4}]
}

# ports
pin ckp metal6 [expr {1.5 + 7.6}] [expr {$cap_y + 7.6}]
pin ckn metal6 [expr {18.2 + 7.6}] [expr {$cap_y + 7.6}]
pin ib metal3 [expr {$diode_x + 2.0}] $ib_track
pin outp metal3 [expr {$x3 + 10.5}] $g2
pin outn metal3 [expr {$x3 + 10.5}] $g4
pin modout metal3 [expr {$x4 + 10.5}] $g1
pin modin metal3 [expr {$x3 + 0.5}] $k4
pin p metal3 [expr {$x4 + 10.5}] $k4
pin vdd metal1 [expr {$x2 + 5.0}] [expr {($vdd_bottom + $vdd_top) / 2}]
pin vss metal1 [expr {$x2 + 5.0}] 0.9

# write the layout
select top cell
writeall force
gds write div23_cml.gds
quit -noprompt
