# back region of the core, in um from its lower left corner

set root [file dirname [file dirname [file normalize [info script]]]]
# device cells go to a folder of their own beside the region cell
set out $root/build/layout
file mkdir $out/amprel_afe_back
cd $out/amprel_afe_back
file delete -force {*}[glob -nocomplain *.mag] $out/amprel_afe_back.mag
load amprel_afe_back -force
units microns
drc off

proc g {v} {format %.3f [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# metal pads first, then the cut region, so the cut keeps both layers
proc via {type x y} {
    switch $type {
        via1 { set pads {m1 0.13 0.16 m2 0.16 0.13}; set c 0.13 }
        via2 { set pads {m2 0.185 0.185 m3 0.185 0.185}; set c 0.14 }
        via3 { set pads {m3 0.19 0.19 m4 0.19 0.19}; set c 0.16 }
    }
    foreach {layer dx dy} $pads {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $type [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# substrate or well tap strip with its metal1 strap
proc tap {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cut [list [expr {$x1 + 0.15}] [expr {$y1 + 0.12}] [expr {$x2 - 0.15}] [expr {$y2 - 0.12}]]
    } else {
        set cut [list [expr {$x1 + 0.12}] [expr {$y1 + 0.15}] [expr {$x2 - 0.12}] [expr {$y2 - 0.15}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
}

proc ring {x1 y1 x2 y2} {
    set w 0.41
    tap psd $x1 $y1 $x2 [expr {$y1 + $w}]
    tap psd $x1 [expr {$y2 - $w}] $x2 $y2
    tap psd $x1 $y1 [expr {$x1 + $w}] $y2
    tap psd [expr {$x2 - $w}] $y1 $x2 $y2
}

# a transistor with its diffusion centred on (x, y), gate contact on the
# top for nmos and on the bottom for pmos
proc mos {name type w l x y} {
    set nmos [string match n* $type]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 \
        topc $nmos botc [expr {!$nmos}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # the box starts at the poly end below an nmos and at the well below a pmos
    set dy [expr {$nmos ? 0.13 + $w / 2.0 : 0.5 + $w / 2.0}]
    move to [g [expr {$x - ($x2 - $x1) / 2.0}]]um [g [expr {$y - $dy}]]um
    select clear
}

# x of a transistor's source and drain contact strips
proc strip {l} { expr {$l / 2.0 + 0.145} }

# nx resistor segments side by side, lying along x when flat is set; returns
# the reach of the end contacts and of the ring from the centre
proc resistor {name l nx x y {flat 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx snake 0 guard 1
    select cell $name
    if {$flat} { rotate 90 }
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$x - ($x2 - $x1) / 2.0}]]um [g [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    return [list [expr {$l / 2.0 - 0.055}] [expr {$l / 2.0 + 2.05}] [expr {$l / 2.0 + 2.73}]]
}

# centre of segment k of nx, counted from the bottom
proc seg {y nx k} { expr {$y + ($k - ($nx - 1) / 2.0) * 0.83} }

# flat array with both end segments tied to the ring as dummies; link k joins
# segment k to k + 1, at the right end for odd k; returns the two ends, the
# ring's half height and the end contacts' offset from the centre
proc segments {name l nx x y links} {
    lassign [resistor $name $l $nx $x $y 1] r_in r_out
    set half [expr {$nx * 0.415 + 0.41}]
    foreach side {-1 1} {
        set xe [expr {$x + $side * ($r_in + $r_out) / 2.0}]
        rect li [expr {$xe - 0.5}] [expr {$y - $half + 0.13}] [expr {$xe + 0.5}] [seg $y $nx 0]
        rect li [expr {$xe - 0.5}] [seg $y $nx [expr {$nx - 1}]] [expr {$xe + 0.5}] [expr {$y + $half - 0.13}]
    }
    for {set k 1} {$k <= $links} {incr k} {
        set xe [expr {$k % 2 ? $x + $r_out - 0.25 : $x - $r_out}]
        rect m1 $xe [expr {[seg $y $nx $k] - 0.125}] [expr {$xe + 0.25}] [expr {[seg $y $nx [expr {$k + 1}]] + 0.125}]
    }
    list [expr {$x - $r_out}] [expr {$x + $r_out}] $half [expr {($r_in + $r_out) / 2.0}]
}

# mim with its top plate brought down to a met3 island at y_island, by default
# 1.3 um below the bottom plate so the island also clears the MIM by 1.5 um;
# returns the cell's box and the island's centre
proc mim {name size x y {y_island {}}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {$y_island eq ""} { set y_island [expr {$y1 - 1.3 - 0.19}] }
    set xt [expr {$x1 + 0.2 + $size / 2.0}]
    rect m4 [expr {$xt - 0.5}] [expr {$y_island - 0.19}] [expr {$xt + 0.5}] [expr {$y1 + 1.0}]
    rect m3 [expr {$xt - 0.19}] [expr {$y_island - 0.19}] [expr {$xt + 0.9}] [expr {$y_island + 0.19}]
    via via3 $xt $y_island
    via via2 [expr {$xt + 0.7}] $y_island
    list $x1 $y1 $x2 $y2 $xt $y_island
}

# floorplan

set pitch 1.6
set order {D G G S G G G S G G G S G D}
set rseg 18.53
set rofs 9.07

# the cancelling capacitor is sized in the gain cell, so take it from there
set spice [read [open $root/cells/amprel_gain.spice]]
regexp {\nXcx [^\n]* w=([0-9.]+)} $spice -> cx_w

set cap_x 2.0
set cap_w [expr {$cx_w + 1.86}]
set rofs_x [expr {$cap_x + $cap_w + 1.45}]
set xa [expr {$rofs_x + 15.1}]
set ya [expr {2.3 + 3.73}]

# inverter row just above the resistor array
set y0 [expr {$ya + 3.73 + 0.64}]
set yn [expr {$y0 + 1.61}]
set yp [expr {$yn + 4.3}]
set bus_sum [expr {$yn + 1.5}]
set bus_out [expr {$yn + 2.4}]
set bus_sh [expr {$yn + 3.0}]
set xs [expr {$xa + 14.0}]
set x_jog [expr {$xs - 0.7}]

# gain 2 and shaper units

set x_row [expr {$xa - ([llength $order] - 1) * $pitch / 2.0}]
set row_l [expr {$x_row - 0.8}]
set row_r [expr {$x_row + ([llength $order] - 1) * $pitch + 0.8}]
set drop_vss [expr {$xa + 12.4}]

tap psd $row_l $y0 $row_r [expr {$y0 + 0.41}]
rect m1 $row_r [expr {$y0 - 0.05}] [expr {$drop_vss + 0.5}] [expr {$y0 + 0.46}]
rect m1 $drop_vss 1.0 [expr {$drop_vss + 0.5}] [expr {$y0 + 0.46}]
tap nsd $row_l [expr {$yp + 1.0}] $row_r [expr {$yp + 1.41}]
rect nwell [expr {$row_l - 0.3}] [expr {$yp - 1.05}] [expr {$row_r + 0.3}] [expr {$yp + 1.75}]

set sn [strip 0.25]
set sp [strip 0.35]
set k 0
foreach unit $order {
    set x [expr {$x_row + $k * $pitch}]
    mos n$k nfet_01v8_lvt 1.5 0.25 $x $yn
    mos p$k pfet_01v8_lvt 1.0 0.35 $x $yp

    # sources to the straps
    rect m1 [expr {$x - $sn - 0.115}] [expr {$y0 + 0.4}] [expr {$x - $sn + 0.115}] [expr {$yn - 0.5}]
    rect m1 [expr {$x - $sp - 0.115}] [expr {$yp + 0.3}] [expr {$x - $sp + 0.115}] [expr {$yp + 1.1}]

    if {$unit eq "D"} {
        # dummy: every terminal on its own rail
        rect m1 [expr {$x - $sn - 0.115}] [expr {$yn + 0.45}] [expr {$x + $sn + 0.115}] [expr {$yn + 1.14}]
        rect m1 [expr {$x - $sp - 0.115}] [expr {$yp - 0.935}] [expr {$x + $sp + 0.115}] [expr {$yp - 0.3}]
    } else {
        # gate and drain lines across the bus channel, the drain kept
        # away from the gate to hold down the coupling across the feedback resistor
        rect m1 [expr {$x - 0.07}] [expr {$yn + 1.05}] [expr {$x + 0.07}] [expr {$yp - 0.8}]
        rect m1 [expr {$x + 0.60}] [expr {$yn + 0.45}] [expr {$x + 0.74}] [expr {$yp - 0.2}]
        rect m1 [expr {$x + $sn - 0.115}] [expr {$yn + 0.45}] [expr {$x + 0.74}] [expr {$yn + 0.75}]
        rect m1 [expr {$x + $sp - 0.115}] [expr {$yp - 0.5}] [expr {$x + 0.74}] [expr {$yp - 0.2}]
        if {$unit eq "G"} {
            via via1 $x $bus_sum
            via via1 [expr {$x + 0.67}] $bus_out
        } else {
            via via1 $x $bus_out
            via via1 [expr {$x + 0.67}] $bus_sh
        }
    }
    incr k
}

# gain 2 resistors: dummy, Rf1 to Rf5, Rin, dummy from the bottom up

lassign [segments rarray $rseg 8 $xa $ya 5] left right
proc gseg {k} { seg $::ya 8 $k }
set r_ring [expr {$rseg / 2.0 + 2.73}]
rect m1 [expr {$xa - $r_ring}] 1.0 [expr {$xa + $r_ring}] [expr {$ya - 3.73 + 0.22}]
rect mcon [expr {$xa - $r_ring + 0.3}] [expr {$ya - 3.73}] [expr {$xa + $r_ring - 0.3}] [expr {$ya - 3.56}]

# g2_sum: Rf5 and Rin up to the gate bus
set x_sum [expr {$right - 0.12}]
via via1 $x_sum [expr {([gseg 5] + [gseg 6]) / 2.0}]
rect m2 [expr {$x_sum - 0.16}] [expr {([gseg 5] + [gseg 6]) / 2.0}] [expr {$x_sum + 0.16}] $bus_sum

# g2_out: Rf1 up the left side to the output bus
set x_out [expr {$left - 1.0}]
rect m1 [expr {$x_out - 0.15}] [expr {[gseg 1] - 0.125}] [expr {$left + 0.25}] [expr {[gseg 1] + 0.125}]
rect m1 [expr {$x_out - 0.15}] [expr {[gseg 1] - 0.125}] [expr {$x_out + 0.15}] $bus_out
via via1 $x_out $bus_out

# G2_IN: left edge to the coupling capacitor and Rin
set y_in [gseg 6]
via via1 [expr {$left + 0.3}] $y_in
label_port G2_IN m2 0 [expr {$y_in - 0.14}] 1.5 [expr {$y_in + 0.14}]
rect m2 0 [expr {$y_in - 0.14}] [expr {$left + 0.3}] [expr {$y_in + 0.14}]

# buses
rect m2 [expr {$cap_x + 1.0}] [expr {$bus_sum - 0.14}] [expr {$x_sum + 0.16}] [expr {$bus_sum + 0.14}]
rect m2 [expr {$x_out - 0.16}] [expr {$bus_out - 0.14}] [expr {$row_r - 0.8}] [expr {$bus_out + 0.14}]
rect m2 [expr {$row_l + 1.0}] [expr {$bus_sh - 0.14}] [expr {$x_jog + 0.16}] [expr {$bus_sh + 0.14}]

# cancelling capacitor, top plate on G2_IN

set y_cap [g [expr {$bus_sum - 1.8 - $cx_w - 0.4}]]
lassign [mim xcx $cx_w $cap_x $y_cap] c1 d1 c2 d2 xt y_top
rect m2 [expr {$xt + 0.54}] $y_top [expr {$xt + 0.86}] $y_in

# bottom plate up to the g2_sum bus
rect m3 [expr {$c2 - 1.4}] [expr {$d2 - 0.5}] [expr {$c2 - 0.6}] [expr {$bus_sum + 0.2}]
via via2 [expr {$c2 - 1.0}] $bus_sum

# offset resistor: g2_sum at the top, IOFS down to the bottom edge

set yr [expr {2.35 + 7.265}]
lassign [resistor rofs $rofs 1 $rofs_x $yr] o_in o_out o_ring
rect m1 [expr {$rofs_x - 0.825}] 1.0 [expr {$rofs_x + 0.825}] [expr {$yr - $o_ring + 0.22}]
rect mcon [expr {$rofs_x - 0.6}] [expr {$yr - $o_ring}] [expr {$rofs_x + 0.6}] [expr {$yr - $o_ring + 0.17}]
set yv [expr {$yr + $o_in + 0.3}]
via via1 $rofs_x $yv
rect m2 [expr {$rofs_x - 0.16}] $bus_sum [expr {$rofs_x + 0.16}] $yv
set yv [expr {$yr - $o_in - 0.45}]
via via1 $rofs_x $yv
via via2 $rofs_x $yv
label_port IOFS m3 [expr {$rofs_x - 0.2}] 0 [expr {$rofs_x + 0.2}] 1.0
rect m3 [expr {$rofs_x - 0.2}] 0 [expr {$rofs_x + 0.2}] $yv

# stop cell: columns of an nmos and a pmos sharing the gate line, or of one
# device alone, each {name type w l right gate left}; bodies on VSS and VDD
set columns {
    {sn  nfet_01v8 1    0.15 active  IN      VSS}     {sp  pfet_01v8_hvt 1    0.15 active  IN      VDD}
    {dn  nfet_01v8 0.42 1    delayed IN      VSS}     {dp  pfet_01v8_hvt 0.42 0.35 delayed IN      VDD}
    {on1 nfet_01v8 1    0.15 idle    delayed VSS}     {op1 pfet_01v8     2    0.15 VDD     delayed op1}
    {on2 nfet_01v8 1    0.15 idle    held    on2}     {}
    {}                                                {op2 pfet_01v8     2    0.15 idle    held    op1}
    {on3 nfet_01v8 1    0.15 VSS     timer   on2}     {}
    {}                                                {op3 pfet_01v8     2    0.15 op1     timer   idle}
    {in  nfet_01v8 1    0.15 held    idle    VSS}     {ip  pfet_01v8     2    0.15 held    idle    VDD}
    {tn  nfet_01v8 1    0.15 timer   held    tr}      {tp  pfet_01v8     0.42 1    timer   held    VDD}
    {tc  nfet_01v8 2    2    VSS     timer   VSS}     {}
    {wn1 nfet_01v8 1    0.15 wn1     IN      mask_b}  {}
    {wn2 nfet_01v8 1    0.15 wn2     idle    wn1}     {}
    {wn3 nfet_01v8 1    0.15 VSS     STOP_EN wn2}     {wp3 pfet_01v8     2    0.15 wp2     STOP_EN VDD}
    {}                                                {wp2 pfet_01v8     2    0.15 wp1     held    wp2}
    {}                                                {wp1 pfet_01v8     2    0.15 mask_b  active  wp1}
    {hn1 nfet_01v8 1    0.15 hn1     MASK    mask_b}  {}
    {hn2 nfet_01v8 1    0.15 VSS     active  hn1}     {}
    {hn3 nfet_01v8 1    0.15 hn1     held    VSS}     {}
    {}                                                {hp1 pfet_01v8     2    0.15 hp1     MASK    mask_b}
    {}                                                {hp2 pfet_01v8_hvt 1    0.15 VDD     IN      hp1}
    {}                                                {hp3 pfet_01v8     2    0.15 hp1     idle    VDD}
    {mn1 nfet_01v8 1    0.15 MASK    mask_b  VSS}     {mp2 pfet_01v8     2    0.15 MASK    mask_b  mp1}
    {mn2 nfet_01v8 1    0.15 MASK    clear   VSS}     {mp1 pfet_01v8     2    0.15 VDD     clear   mp1}
    {}                                                {fp1 pfet_01v8     2    0.15 clear   RST_N   VDD}
    {}                                                {fp3 pfet_01v8     2    0.15 charge  STOP_EN VDD}
    {fn1 nfet_01v8 1    0.15 fn1     STOP_EN clear}   {}
    {fn2 nfet_01v8 1    0.15 fn2     RST_N   fn1}     {}
    {fn3 nfet_01v8 1    0.15 fn2     LDO_EN  VSS}     {fp2 pfet_01v8     2    0.15 VDD     LDO_EN  clear}
    {gn1 nfet_01v8 1    0.15 stop_b  MASK    gn1}     {gp1 pfet_01v8     2    0.15 stop_b  MASK    VDD}
    {gn2 nfet_01v8 1    0.15 gn1     held    VSS}     {gp2 pfet_01v8     2    0.15 VDD     held    stop_b}
    {drn nfet_01v8 1.5  0.15 STOP    stop_b  VSS}     {drp pfet_01v8     3    0.15 STOP    stop_b  VDD}
    {}                                                {rd  pfet_01v8_lvt 1    0.35 OVLI    OVLI    VDD}
    {}                                                {rm  pfet_01v8_lvt 2    0.35 ovl_set OVLI    VDD}
    {rr  nfet_01v8 0.42 8    ovl_set LDO_EN  VSS}     {}
    {ln1 nfet_01v8 1    0.15 ovl_b   ovl_set VSS}     {lp1 pfet_01v8     2    0.15 VDD     ovl_set lp1}
    {ln2 nfet_01v8 1    0.15 ovl_b   OVL     ln2}     {}
    {}                                                {lp2 pfet_01v8     2    0.15 ovl_b   OVL     lp1}
    {ln3 nfet_01v8 1    0.15 VSS     held    ln2}     {}
    {ln4 nfet_01v8 1    0.15 ln2     expired VSS}     {}
    {}                                                {lp4 pfet_01v8     2    0.15 lp1     expired lp3}
    {}                                                {lp3 pfet_01v8     2    0.15 lp3     held    ovl_b}
    {en  nfet_01v8 0.42 0.15 expired timer   VSS}     {ep  pfet_01v8     0.42 0.15 expired timer   VDD}
    {fn  nfet_01v8 1    0.15 OVL     ovl_b   VSS}     {fp  pfet_01v8     2    0.15 OVL     ovl_b   VDD}
}
set ports {STOP_EN LDO_EN RST_N STOP MASK OVL}

# clear filter: the resistor split into equal segments from clear (bottom
# left) to charge (top right), and the capacitor from clear to VSS; the
# timer's segment sits above them in the same array, with a dummy at each end
set filter_n 7
set filter_nx [expr {$filter_n + 3}]
set timer_k [expr {$filter_n + 1}]
set filter_l 20
set filter_c 10

# a column's net at the gate, left or right line, none for its own rail
proc net_at {dev k rail} {
    if {$dev eq ""} { return "" }
    set net [lindex $dev [lindex {5 6 4} $k]]
    expr {$net eq $rail ? "" : $net}
}

# columns from left to right, after the two filter drops
set x_ovl [expr {$xs + 0.2}]
set x_tr [expr {$xs + 0.75}]
set x_clear [expr {$xs + 1.3}]
set x_charge [expr {$xs + 1.9}]
set reach(tr) $x_tr
set reach(OVLI) $x_ovl
set reach(clear) $x_clear
set reach(charge) $x_charge
set reach(IN) $x_jog
set x [expr {$xs + 2.3}]
set wn 0
set wp 0
set place {}
foreach {n p} $columns {
    set lc 0.37
    foreach dev [list $n $p] {
        if {$dev eq ""} continue
        lassign $dev name type w l
        set lc [expr {max($lc, $l / 2.0 + 0.19)}]
        if {[string match n* $type]} { set wn [expr {max($wn, $w)}] } { set wp [expr {max($wp, $w)}] }
    }
    set x [expr {$x + $lc + 0.28}]
    lappend place $x $lc
    foreach k {0 1 2} dx [list 0 [expr {-$lc}] $lc] {
        set nn [net_at $n $k VSS]
        set pn [net_at $p $k VDD]
        if {$nn ne "" && $pn ne "" && $nn ne $pn} { error "stop column [lindex $n 0]: $nn and $pn share a line" }
        foreach net [lsort -unique [list $nn $pn]] {
            if {$net ne ""} { lappend reach($net) [expr {$x + $dx}] }
        }
    }
    set x [expr {$x + $lc + 0.28}]
}
set tier_w [expr {$filter_c + 1.86 + 1.0 + $filter_l + 5.46 + 0.3}]
set xs2 [expr {max($x, $xs + 0.91 + $tier_w) + 0.91}]
set W [g [expr {$xs2 + 2.0}]]
foreach net $ports { lappend reach($net) [expr {$W - 1.66}] }

# pack the nets onto tracks from the left edge; every line of a column has
# an x of its own, so any net can take any track
set spans {}
foreach net [array names reach] {
    lappend spans [list $net [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.16}]]
}
set ends {}
foreach item [lsort -real -index 1 $spans] {
    lassign $item net a b
    set t 0
    while {$t < [llength $ends] && [lindex $ends $t] + 0.3 > $a} { incr t }
    if {$t == [llength $ends]} { lappend ends $b } { lset ends $t $b }
    set track($net) $t
    set span($net) [list $a $b]
}

set ys 2.6
set yb_n [expr {$ys + 0.96}]
set yt0 [expr {$yb_n + $wn + 0.74}]
foreach net [array names track] { set track($net) [expr {$yt0 + 0.5 * $track($net)}] }
set yt_top [expr {$yt0 + 0.5 * ([llength $ends] - 1)}]
set yb_p [expr {$yt_top + 0.785}]
set y_nt [expr {$yb_p + $wp + 0.5}]
set y_charge [expr {$y_nt + 1.21}]
set y_clear [expr {$y_charge + 0.6}]
set y_cap [expr {$y_clear + 1.6}]
set ya_f [expr {$y_nt + 1.435 + $filter_nx * 0.415 + 0.41}]
set ys2 [expr {max($y_cap + $filter_c + 0.4, $ya_f + $filter_nx * 0.415 + 0.535) + 1.01}]

# same height as the front region, so the rails join at the abutment
set H 44.0
if {max($yp + 3.5, $ys2 + 2.5) > $H} { error "back region does not fit in $H um" }

# stop devices, rail terminals straight to the ring or the well strap
foreach {n p} $columns {x lc} $place {
    foreach dev [list $n $p] {
        if {$dev eq ""} continue
        lassign $dev name type w l
        set nmos [string match n* $type]
        mos $name $type $w $l $x [expr {($nmos ? $yb_n : $yb_p) + $w / 2.0}]
        foreach k {1 2} side {-1 1} {
            set xd [expr {$x + $side * [strip $l]}]
            if {[net_at $dev $k [expr {$nmos ? "VSS" : "VDD"}]] ne ""} continue
            if {$nmos} {
                rect m1 [expr {$xd - 0.115}] [expr {$ys + 0.4}] [expr {$xd + 0.115}] [expr {$yb_n + 0.1}]
            } else {
                rect m1 [expr {$xd - 0.115}] [expr {$yb_p + $w - 0.1}] [expr {$xd + 0.115}] [expr {$y_nt + 0.1}]
            }
        }
    }

    # gate, left and right lines into the channel, one line where both
    # devices share the net
    foreach k {0 1 2} dx [list 0 [expr {-$lc}] $lc] {
        set xc [expr {$x + $dx}]
        set nn [net_at $n $k VSS]
        set pn [net_at $p $k VDD]
        set stops {}
        if {$nn ne ""} {
            lassign $n name type w l
            set y [expr {$yb_n + $w + ($k ? -0.3 : 0.3)}]
            lappend stops $y
            if {$k} {
                set xd [expr {$x + ($k == 1 ? -1 : 1) * [strip $l]}]
                rect m1 [expr {min($xc - 0.07, $xd - 0.115)}] $y [expr {max($xc + 0.07, $xd + 0.115)}] [expr {$yb_n + $w}]
            }
        }
        if {$pn ne ""} {
            lassign $p name type w l
            set y [expr {$yb_p + ($k ? 0.3 : -0.3)}]
            lappend stops $y
            if {$k} {
                set xd [expr {$x + ($k == 1 ? -1 : 1) * [strip $l]}]
                rect m1 [expr {min($xc - 0.07, $xd - 0.115)}] $yb_p [expr {max($xc + 0.07, $xd + 0.115)}] $y
            }
        }
        if {$stops eq ""} continue
        set net [expr {$nn ne "" ? $nn : $pn}]

        lappend stops $track($net)
        rect m1 [expr {$xc - 0.07}] [tcl::mathfunc::min {*}$stops] [expr {$xc + 0.07}] [tcl::mathfunc::max {*}$stops]
        via via1 $xc $track($net)
    }

    # a diode's gate and drain vias sit closer than metal1 spacing, so they merge
    foreach k {1 2} dx [list [expr {-$lc}] $lc] {
        foreach dev [list $n $p] rail {VSS VDD} {
            set net [net_at $dev $k $rail]
            if {$net ne "" && $net eq [net_at $dev 0 $rail]} {
                rect m1 [expr {min($x, $x + $dx) - 0.13}] [expr {$track($net) - 0.16}] \
                    [expr {max($x, $x + $dx) + 0.13}] [expr {$track($net) + 0.16}]
            }
        }
    }
}

# stop tracks, IN from the shaper, ports out to the right
foreach net [array names track] {
    lassign $span($net) a b
    set y $track($net)
    rect m2 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
    if {$net in $ports} {
        label_port $net m2 [expr {$b - 0.5}] [expr {$y - 0.13}] $b [expr {$y + 0.13}]
    }
}
rect m1 [expr {$x_jog - 0.07}] $track(IN) [expr {$x_jog + 0.07}] $bus_sh
via via1 $x_jog $track(IN)
via via1 $x_jog $bus_sh

# overload sense line from the front region, met4 over the VSS rail, then up
# to its track in met3 across the others
rect m4 0 0.85 [expr {$x_ovl + 0.19}] 1.15
via via3 $x_ovl 1.0
rect m3 [expr {$x_ovl - 0.185}] 1.0 [expr {$x_ovl + 0.185}] $track(OVLI)
via via2 $x_ovl $track(OVLI)

# clear filter capacitor: top plate to clear through an island kept clear of
# the plates, bottom plate to the ring
set cap_y [g $y_cap]
set cap_x0 [g [expr {$xs + 0.91}]]
lassign [mim xcf $filter_c $cap_x0 $cap_y $y_clear] c1 d1 c2 d2
via via2 [expr {$c2 - 1.0}] [expr {$d2 - 0.6}]
via via1 [expr {$c2 - 1.0}] [expr {$d2 - 0.6}]
rect m1 [expr {$c2 - 1.15}] [expr {$d2 - 0.6}] [expr {$c2 - 0.85}] [expr {$ys2 - 0.2}]

# clear filter resistor, dummies at both ends, ring to the stop ring
set xa_f [expr {$c2 + 1.0 + ($filter_l + 5.46) / 2.0 + 0.125}]
lassign [segments filter $filter_l $filter_nx $xa_f $ya_f [expr {$filter_n - 1}]] f_left f_right f_half f_contact
set f_ring [expr {$filter_l / 2.0 + 2.73}]
rect m1 [expr {$xa_f - $f_ring}] [expr {$ya_f + $f_half - 0.22}] [expr {$xa_f + $f_ring}] [expr {$ys2 - 0.2}]
rect mcon [expr {$xa_f - $f_ring + 0.3}] [expr {$ya_f + $f_half - 0.17}] [expr {$xa_f + $f_ring - 0.3}] [expr {$ya_f + $f_half}]
foreach {net k xe y} [list clear 1 [expr {$f_left + 0.3}] $y_clear \
        charge $filter_n [expr {$f_right - 0.3}] $y_charge] {
    set x_drop [set x_$net]
    via via1 $xe [seg $ya_f $filter_nx $k]
    rect m2 [expr {$xe - 0.16}] $y [expr {$xe + 0.16}] [seg $ya_f $filter_nx $k]
    rect m2 [expr {$x_drop - 0.16}] [expr {$y - 0.13}] $xe [expr {$y + 0.13}]
    rect m2 [expr {$x_drop - 0.16}] [expr {$yt_top + 0.35}] [expr {$x_drop + 0.16}] $y
    via via1 $x_drop [expr {$yt_top + 0.35}]
    rect m1 [expr {$x_drop - 0.07}] $track($net) [expr {$x_drop + 0.07}] [expr {$yt_top + 0.35}]
    via via1 $x_drop $track($net)
}

# timer segment: right end to the top dummy, left end along the top of the
# capacitor and down to its track
set y_timer [seg $ya_f $filter_nx $timer_k]
set xe [expr {$xa_f + $f_contact}]
rect li [expr {$xe - 0.5}] $y_timer [expr {$xe + 0.5}] [seg $ya_f $filter_nx [expr {$filter_nx - 1}]]
set xe [expr {$f_left + 0.3}]
via via1 $xe $y_timer
rect m2 [expr {$x_tr - 0.16}] [expr {$y_timer - 0.13}] $xe [expr {$y_timer + 0.13}]
rect m2 [expr {$x_tr - 0.16}] [expr {$yt_top + 0.35}] [expr {$x_tr + 0.16}] $y_timer
via via1 $x_tr [expr {$yt_top + 0.35}]
rect m1 [expr {$x_tr - 0.07}] $track(tr) [expr {$x_tr + 0.07}] [expr {$yt_top + 0.35}]
via via1 $x_tr $track(tr)

# stop ring with its own strap to the VSS rail, and the VDD well
ring $xs $ys $xs2 $ys2
rect m1 [expr {$xs + 1.0}] 1.0 [expr {$xs + 2.0}] $ys
tap nsd [expr {$xs + 1.25}] $y_nt [expr {$xs2 - 1.25}] [expr {$y_nt + 0.41}]
rect nwell [expr {$xs + 0.95}] [expr {$yb_p - 0.55}] [expr {$xs2 - 0.95}] [expr {$y_nt + 0.71}]
via via1 [expr {$xs2 - 1.5}] [expr {$y_nt + 0.2}]
rect m2 [expr {$xs2 - 1.66}] [expr {$y_nt + 0.05}] [expr {$W - 1.5}] [expr {$y_nt + 0.35}]
label_port VDD m2 [expr {$W - 2.0}] [expr {$y_nt + 0.05}] [expr {$W - 1.5}] [expr {$y_nt + 0.35}]

# rails, and the VLDO plate over the inverter row

rect m1 $row_l [expr {$yp + 1.41}] $row_r [expr {$H - 1.0}]

foreach {net y} [list VSS 0 VLDO [expr {$H - 2.0}]] {
    rect m1 0 $y $W [expr {$y + 2.0}]
    rect m2 0 $y $W [expr {$y + 2.0}]
    rect via1 0.3 [expr {$y + 0.3}] [expr {$W - 0.3}] [expr {$y + 1.7}]
    box 0.5um [g [expr {$y + 0.5}]]um 1.5um [g [expr {$y + 1.5}]]um
    label $net c m2
    port make
}

select top cell
puts "amprel_afe_back: [g $W] x $H um"
cellname filepath amprel_afe_back $out
writeall force
gds write $out/amprel_afe_back.gds
quit -noprompt
