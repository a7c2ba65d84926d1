# front region of the amprel_afe core: RGC, Cc1, gain 1, Cc2
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/amprel_afe_front.tcl

set cell amprel_afe_front
load $cell -force
cellname delete (UNNAMED)

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# straight wire of width w from x1 y1 to x2 y2
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# contact of the kit's minimum size, or a longer strip of cuts, centred on x y
proc via {kind x y {w 0} {h 0}} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set w [expr {max($w, $size) / 2.0}]
    set h [expr {max($h, $size) / 2.0}]
    box [um [expr {$x - $w}]] [um [expr {$y - $h}]] [um [expr {$x + $w}]] [um [expr {$y + $h}]]
    sky130::${kind}_draw
}

# generator device with the lower left corner of its box at x y; returns its centre
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    move e [um [expr {$x - $x1}]]
    move n [um [expr {$y - $y1}]]
    select clear
    set ::box($name) [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    return [list [expr {$x + ($x2 - $x1) / 2}] [expr {$y + ($y2 - $y1) / 2}]]
}

# move a placed device by dx dy
proc shift {name dx dy} {
    select cell $name
    move e [um $dx]
    move n [um $dy]
    select clear
    lassign $::box($name) x1 y1 x2 y2
    set ::box($name) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc left {name} { lindex $::box($name) 0 }
proc right {name} { lindex $::box($name) 2 }
proc top {name} { lindex $::box($name) 3 }

# the kit's generator stops at 30 um unless told otherwise
proc mim {name x y size {flip 0}} {
    set c [place $name cap_mim_m3_1 $x $y w $size l $size wmax 40 lmax 40]
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    return $c
}

# MIM top plate brought down to met2: met4 tab, via3, met3 island, via2.
# The island must stay 1.2 um from any bottom plate and 1.34 um from any MIM.
proc landing {x y} {
    via via3 $x [expr {$y + 0.35}]
    via via2 $x [expr {$y - 0.35}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.7}] [expr {$x + 0.3}] [expr {$y + 0.7}]
}

# p+ substrate ring with li on top, centre line on the rectangle
proc guard_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make
}

set height 44.0

# the cancelling capacitor is sized in the gain cell
regexp {\nXcx [^\n]* w=([0-9.]+)} [read [open cells/amprel_gain.spice]] -> cx
set yRow 3.6

# rgc guard ring, left side
set ringLeft 1.785
set yRing 2.7

set yIn [expr {$yRow + 3.4}]

# clamp mirror output, six fingers: odd strips on IN, even strips on VSS
# The gate contacts alternate between the two ends, so a bar at each end and a spine
# on the right side (clg) join them. The drains and sources land on wide met2 plates
# because it sinks up to 10 mA.
set clFingers 6
lassign [place xcl nfet_01v8 2.4 $yRow w 5 l 0.15 nf $clFingers m 1 guard 1] xCl yCl
set clHalf [expr {0.24 * $clFingers}]
set xClg [expr {$xCl + $clHalf + 0.595}]
rect m1 [expr {$xCl - $clHalf + 0.095}] [expr {$yCl - 2.89}] [expr {$xClg + 0.15}] [expr {$yCl - 2.66}]
rect m1 [expr {$xCl - $clHalf + 0.575}] [expr {$yCl + 2.66}] [expr {$xClg + 0.15}] [expr {$yCl + 2.89}]
for {set i 0} {$i <= $clFingers} {incr i} {
    set x [expr {$xCl - $clHalf + 0.48 * $i}]
    if {$i % 2} {
        via via1 $x [expr {$yCl + 1.0}] 0 2.4
    } else {
        via via1 $x [expr {$yCl - 1.55}] 0 1.6
    }
}
rect m2 [expr {$xCl - $clHalf - 0.13}] 0 [expr {$xCl + $clHalf + 0.13}] [expr {$yCl - 0.75}]
rect m2 0 [expr {$yIn - 0.2}] [expr {$xCl + $clHalf - 0.22}] [expr {$yCl + 2.35}]

# input clamp, body and n-well on IN, drain on clg
lassign [place xclamp pfet_01v8_lvt [expr {[right xcl] + 0.5}] $yRow w 10 l 0.35 nf 1 m 1 guard 1 topc 1 botc 0] xClamp yClamp
rect li [expr {$xClamp - 0.85}] [expr {$yClamp - 0.2}] [expr {$xClamp - 0.3}] [expr {$yClamp + 0.2}]
via via1 [expr {$xClamp - 0.32}] $yIn
set yClg [expr {$yCl + 2.775}]
via via1 $xClg $yClg
via via1 [expr {$xClamp + 0.32}] $yClg
wire m2 0.3 $xClg $yClg [expr {$xClamp + 0.32}] $yClg

# mirror diode
lassign [place xcd nfet_01v8 2.4 [expr {[top xcl] + 0.5}] w 2 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0] xCd yCd
rect li [expr {$xCd - 0.85}] [expr {$yCd - 0.2}] [expr {$xCd - 0.2}] [expr {$yCd + 0.2}]
rect m1 [expr {$xCd + 0.105}] [expr {$yCd + 0.845}] [expr {$xCd + 0.335}] [expr {$yCd + 1.235}]
rect m1 [expr {$xCd - 0.145}] [expr {$yCd + 1.005}] [expr {$xClg + 0.15}] [expr {$yCd + 1.235}]

# dead-zone sink, gate on NB
lassign [place xdz nfet_01v8 2.4 [expr {[top xcd] + 0.5}] w 1 l 2 nf 1 m 1 guard 1 topc 1 botc 0] xDz yDz
rect li [expr {$xDz - 1.78}] [expr {$yDz - 0.2}] [expr {$xDz - 1.1}] [expr {$yDz + 0.2}]
rect m1 [expr {$xDz + 1.03}] [expr {$yDz - 0.655}] [expr {$xClg + 0.15}] [expr {$yDz + 0.345}]

# VSS up the left side, into the rings of the mirror devices
set xVss [expr {$xCl - $clHalf - 0.57}]
foreach {y h} [list $yCl 6.0 $yCd 2.8 $yDz 1.8] {
    via mcon $xVss $y 0.17 $h
}
rect m1 [expr {$xVss - 0.115}] 1.5 [expr {$xVss + 0.115}] [expr {$yDz + 1.0}]

# overload sense, gate on clg, source to the ring, drain up to met4
set wOvl 6
lassign [place xovl nfet_01v8 2.4 [expr {[top xdz] + 1.2}] w $wOvl l 0.15 nf 1 m 1 guard 1 topc 1 botc 0] xOvl yOvl
set yOvlG [expr {$yOvl + $wOvl / 2.0}]
rect li [expr {$xOvl - 0.85}] [expr {$yOvl - 0.2}] [expr {$xOvl - 0.2}] [expr {$yOvl + 0.2}]
rect m1 [expr {$xOvl - 0.145}] [expr {$yOvlG + 0.005}] [expr {$xClg + 0.15}] [expr {$yOvlG + 0.235}]
set xOvlD [expr {$xOvl + 0.22}]
via via1 $xOvlD [expr {$yOvl - 0.3}]
via via2 $xOvlD [expr {$yOvl - 0.3}]
via via3 $xOvlD [expr {$yOvl - 0.3}]
rect m3 [expr {$xOvlD - 0.3}] [expr {$yOvl - 0.6}] [expr {$xOvlD + 0.3}] $yOvl
via mcon $xVss $yOvl 0.17 1.8
rect m1 [expr {$xVss - 0.115}] $yDz [expr {$xVss + 0.115}] [expr {$yOvl + 1.0}]

# clg spine
rect m1 [expr {$xClg - 0.15}] [expr {$yCl - 2.89}] [expr {$xClg + 0.15}] [expr {$yOvlG + 0.235}]

# turn-on device, gate on GB
# Its n-well is on VLDO and the clamp's on IN, so it sits 1.27 um or more above the clamp.
lassign [place xtp pfet_01v8 [expr {[right xdz] + 0.415}] [expr {[top xclamp] + 1.76}] w 1 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1] xTp yTp
rect li [expr {$xTp + 0.2}] [expr {$yTp - 0.2}] [expr {$xTp + 0.8}] [expr {$yTp + 0.2}]
rect m1 [expr {$xTp + 0.105}] $yTp [expr {$xTp + 0.335}] [expr {$yTp + 0.9}]
wire m1 0.3 [expr {$xTp + 0.22}] [expr {$yTp + 0.9}] [expr {$xTp + 0.22}] [expr {$height - 1.0}]
via via1 [expr {$xTp - 0.22}] [expr {$yTp + 0.38}]
via via1 $xClg $yDz
wire m2 0.3 [expr {$xTp - 0.22}] [expr {$yTp + 0.38}] $xClg [expr {$yTp + 0.38}]
wire m2 0.3 $xClg [expr {$yTp + 0.38}] $xClg $yDz

# input sink, gate on NBF
lassign [place xsink nfet_01v8 [expr {[right xclamp] + 0.5}] $yRow w 16 l 2 nf 1 m 1 guard 1 topc 1 botc 0] xSink ySink
via via1 [expr {$xSink - 1.145}] $yIn
rect m1 [expr {$xSink + 1.03}] 1.5 [expr {$xSink + 1.26}] [expr {$ySink - 8.0}]
via mcon [expr {$xSink + 1.145}] [expr {$ySink - 8.63}]

# booster, six fingers: gates on IN, outer strips on VSS, inner strips on GB
lassign [place xbst nfet_01v8_lvt [expr {[right xsink] + 1.1}] $yRow w 10 l 0.15 nf 6 m 1 guard 1] xBst yBst
set xBstIn [expr {[left xbst] - 0.55}]
set yBstVss [expr {$yBst - 4.2}]
set yBstGb [expr {$yBst + 3.0}]
rect m1 [expr {$xBstIn - 0.18}] [expr {$yBst - 5.39}] [expr {$xBst + 0.865}] [expr {$yBst - 5.16}]
rect m1 [expr {$xBstIn - 0.18}] [expr {$yBst + 5.16}] [expr {$xBst + 1.345}] [expr {$yBst + 5.39}]
via via1 $xBstIn [expr {$yBst - 5.275}]
via via1 $xBstIn [expr {$yBst + 5.275}]
wire m2 0.3 $xBstIn [expr {$yBst - 5.275}] $xBstIn [expr {$yBst + 5.275}]
for {set i 0} {$i <= 6} {incr i} {
    via via1 [expr {$xBst - 1.44 + 0.48 * $i}] [expr {$i % 2 ? $yBstGb : $yBstVss}]
}
set xBstOut [expr {[right xbst] + 0.55}]
wire m2 0.36 [expr {$xBst - 1.44}] $yBstVss $xBstOut $yBstVss
wire m2 0.36 [expr {$xBst - 0.96}] $yBstGb $xBstOut $yBstGb
wire m2 0.3 $xBstOut 1.0 $xBstOut $yBstVss
rect li [expr {$xBst - 0.3}] $yRing [expr {$xBst + 0.3}] [expr {$yBst - 5.8}]

# common-gate device
lassign [place xcg nfet_01v8_lvt [expr {[right xbst] + 1.1}] $yRow w 8 l 0.35 nf 1 m 1 guard 1 topc 1 botc 0] xCg yCg
via via1 [expr {$xCg - 0.32}] $yIn
rect li [expr {$xCg - 0.3}] $yRing [expr {$xCg + 0.3}] [expr {$yCg - 4.65}]

# GB: clamp and turn-on gates, booster drains, common-gate gate, booster load
set yGb [expr {[top xclamp] + 0.8}]
foreach {x y} [list $xClamp [expr {$yClamp + 5.14}] $xCg [expr {$yCg + 4.12}] $xTp [expr {$yTp - 0.64}]] {
    via via1 $x $y
    wire m2 0.3 $x $y $x $yGb
}
wire m2 0.3 $xBstOut $yBstGb $xBstOut $yGb
wire m2 0.4 [expr {min($xClamp, $xTp)}] $yGb $xCg $yGb
lassign [place xrb res_high_po_0p35 [expr {$xBst + 1.0}] [expr {$yGb + 0.6}] w 0.35 l 1.04 nx 1 snake 0 guard 0] xRb yRb
via via1 $xRb [expr {$yRb - 2.3}]
wire m2 0.3 $xRb [expr {$yRb - 2.3}] $xRb $yGb
wire m1 0.3 $xRb [expr {$yRb + 2.4}] $xRb [expr {$height - 1.0}]

# bias filter resistor, seven segments in series from NB (bottom) to NBF (top)
lassign [place xrfilt res_high_po_0p35 [expr {[right xcg] + 0.8}] 6.6 w 0.35 l 22.8 nx 7 snake 0 guard 0] xFilt yFilt
set yFiltLow [expr {$yFilt - 13.45}]
set yFiltHigh [expr {$yFilt + 13.45}]
foreach i {0 2 4} {
    set x [expr {$xFilt - 2.49 + 0.83 * $i}]
    rect m1 [expr {$x - 0.125}] [expr {$yFiltHigh - 0.43}] [expr {$x + 0.955}] $yFiltHigh
    rect m1 [expr {$x + 0.705}] $yFiltLow [expr {$x + 1.785}] [expr {$yFiltLow + 0.43}]
}
set xNb [expr {$xFilt - 2.49}]
via via1 $xNb [expr {$yFiltLow + 0.9}]
via via2 $xNb [expr {$yFiltLow + 0.1}]
rect m2 [expr {$xNb - 0.15}] [expr {$yFiltLow - 0.1}] [expr {$xNb + 0.15}] [expr {$yFiltLow + 1.05}]
rect m3 [expr {$xNb - 0.3}] 0 [expr {$xNb + 0.3}] [expr {$yFiltLow + 0.3}]

# NB to the dead-zone gate
set yNbDz [expr {[top xdz] + 0.3}]
via via1 [expr {$xDz - 0.2}] [expr {$yDz + 0.62}]
via via2 [expr {$xDz - 0.2}] $yNbDz
wire m2 0.3 [expr {$xDz - 0.2}] [expr {$yDz + 0.62}] [expr {$xDz - 0.2}] $yNbDz
wire m3 0.3 [expr {$xDz - 0.2}] $yNbDz $xNb $yNbDz
wire m3 0.3 $xNb $yFiltLow $xNb $yNbDz

# bias filter capacitor, top plate on NBF, bottom plate on VSS
set yMim 8.9
set xIsland [expr {[right xrfilt] - 0.4}]
lassign [mim xcfilt [expr {$xIsland + 1.8}] $yMim 31] xCf yCf
set yNbf 35.5
landing $xIsland $yNbf
rect m4 [expr {$xIsland - 0.25}] [expr {$yNbf + 0.1}] [expr {$xCf - 15.9}] [expr {$yNbf + 0.7}]
set xNbf [expr {$xFilt + 2.49}]
via via1 $xNbf [expr {$yFiltHigh - 0.35}]
wire m2 0.3 $xNbf [expr {$yFiltHigh - 0.35}] $xNbf $yNbf
via via1 $xSink [expr {$ySink + 8.12}]
wire m2 0.3 $xSink [expr {$ySink + 8.12}] $xSink $yNbf
wire m2 0.4 $xSink $yNbf $xIsland $yNbf
set xCfVss [expr {$xCf + 15.35}]
via via2 $xCfVss [expr {$yCf - 14.0}] 0.28 2.4
wire m2 0.4 $xCfVss 1.0 $xCfVss [expr {$yCf - 13.0}]

# common-gate load, rgc_out
set yOut [expr {$yRow + 1.8}]
lassign [place xrl res_high_po_0p35 [expr {[right xcfilt] + 0.8}] 5.77 w 0.35 l 11.58 nx 1 snake 0 guard 0] xRl yRl
wire m1 0.3 $xRl $yOut $xRl [expr {$yRl - 7.0}]
wire m1 0.3 $xRl [expr {$yRl + 7.0}] $xRl [expr {$height - 1.0}]

# rgc guard ring, tied to the VSS rail along its bottom side
set ringRight [expr {[right xrl] + 0.6}]
guard_ring $ringLeft $yRing $ringRight 41.3
rect m1 [expr {$ringLeft - 0.085}] 1.5 [expr {$ringRight + 0.085}] 2.85
via mcon [expr {($ringRight + $ringLeft) / 2}] $yRing [expr {$ringRight - $ringLeft - 0.4}] 0.17

# IN
rect m2 0 [expr {$yIn - 0.2}] [expr {$xCg - 0.32}] [expr {$yIn + 0.2}]

# Cc1, bottom plate on rgc_out (left), top plate on g1_in (right)
lassign [mim xcc1 [expr {$ringRight + 0.885}] $yMim 31 1] xCc1 yCc1
set xCc1Bot [expr {$xCc1 - 15.35}]
wire m1 0.4 [expr {$xCg + 0.32}] $yOut $xCc1Bot $yOut
via via1 $xCc1Bot $yOut
via via2 $xCc1Bot [expr {$yCc1 - 14.0}] 0.28 2.4
wire m2 0.4 $xCc1Bot $yOut $xCc1Bot [expr {$yCc1 - 13.0}]

# gain 1 resistors: dummy, Rf1 to Rf5, Rin, dummy
lassign [place xrarr res_high_po_0p35 [expr {[right xcc1] + 1.38}] 2.655 w 0.35 l 18.53 nx 8 snake 0 guard 1] xArr yArr
proc column {i} { expr {$::xArr - 2.905 + 0.83 * $i} }
set yArrLow [expr {$yArr - 11.315}]
foreach {a b} {1 2 3 4 5 6} {
    rect m1 [expr {[column $a] - 0.125}] $yArrLow [expr {[column $b] + 0.125}] [expr {$yArrLow + 0.4}]
}
foreach {a b} {2 3 4 5} {
    rect m1 [expr {[column $a] - 0.125}] [expr {$yArr + 9.21}] [expr {[column $b] + 0.125}] [expr {$yArr + 9.6}]
}
foreach i {0 7} {
    set x [column $i]
    set outer [expr {$x < $xArr ? $x - 0.75 : $x + 0.75}]
    foreach {y1 y2} {-11.345 -9.185 9.185 11.345} {
        rect li [expr {min($x, $outer)}] [expr {$yArr + $y1}] [expr {max($x, $outer)}] [expr {$yArr + $y2}]
    }
}
rect m1 [expr {$xArr - 3.5}] 1.5 [expr {$xArr + 3.5}] 3.15
via mcon $xArr [expr {$yArr - 11.91}] 6.8 0.17

# gain 1 inverter: nine units and a dummy at each end, one row of nfets under one row of pfets.
# The gate line runs under the nfets and the drain line over the pfets, so the two never cross.
set xSum [expr {[right xrarr] + 0.6}]
set xRow [expr {$xSum + 0.6}]
set yN [expr {$yRow - 1.0}]
set yGate [expr {$yN + 0.8}]
proc unit {i x} {
    global yN yP yOutBar yStrap
    lassign [place xn$i nfet_01v8_lvt $x $yN w 1.5 l 0.25 nf 1 m 1 guard 1 topc 1 botc 1] xn y
    lassign [place xp$i pfet_01v8_lvt $x [expr {[top xn$i] + 0.55}] w 1.0 l 0.35 nf 1 m 1 guard 1 topc 0 botc 1] xc yP
    shift xn$i [expr {$xc - $xn}] 0
    set yOutBar [expr {$yP + 1.2}]
    set yStrap [expr {$yP + 2.1}]
    rect m1 [expr {$xc - 0.385}] 1.5 [expr {$xc - 0.155}] [expr {$y - 1.39}]
    via mcon [expr {$xc - 0.27}] [expr {$y - 1.535}]
    rect m1 [expr {$xc - 0.435}] [expr {$yP + 0.6}] [expr {$xc - 0.205}] [expr {$yStrap + 0.2}]
    via mcon [expr {$xc - 0.32}] [expr {$yP + 1.155}]
    if {$i == 0 || $i == 10} {
        rect m1 [expr {$xc - 0.385}] [expr {$y + 0.6}] [expr {$xc + 0.385}] [expr {$y + 1.14}]
        rect m1 [expr {$xc - 0.385}] 1.5 [expr {$xc + 0.385}] [expr {$y - 0.6}]
        rect m1 [expr {$xc - 0.435}] [expr {$yP - 0.755}] [expr {$xc + 0.435}] [expr {$yP - 0.2}]
        return $xc
    }
    via via1 [expr {$xc - 0.27}] $y
    wire m2 0.3 [expr {$xc - 0.27}] 1.0 [expr {$xc - 0.27}] $y
    via via1 [expr {$xc + 0.27}] $y
    via via1 [expr {$xc + 0.32}] [expr {$yP + 0.18}]
    rect m2 [expr {$xc + 0.14}] [expr {$y - 0.18}] [expr {$xc + 0.9}] [expr {$y + 0.18}]
    rect m2 [expr {$xc + 0.19}] $yP [expr {$xc + 0.9}] [expr {$yP + 0.36}]
    rect m2 [expr {$xc + 0.6}] [expr {$y - 0.18}] [expr {$xc + 0.9}] [expr {$yOutBar + 0.175}]
    rect m1 [expr {$xc - 0.145}] [expr {$y + 0.91}] [expr {$xc + 0.145}] [expr {$yP - 0.525}]
    return $xc
}
set x $xRow
for {set i 0} {$i <= 10} {incr i} {
    set xUnit($i) [unit $i $x]
    set x [right xp$i]
}
set yGate [expr {($yN + [top xn0]) / 2 - 1.025}]

# SUM: Rin and Rf5, gate line, Cx
set xCx [expr {$xSum + 1.8}]
set yCx [expr {$yStrap + 2.35}]
lassign [mim xcx [expr {$xCx - 2.585}] [expr {$yCx - 1.855}] $cx 1] xCx yCx
set cxTop [expr {$yCx + $cx / 2}]
via via2 $xSum $yCx 0.28 1.6
set ySum [expr {$yArr - 9.9}]
via via1 [column 6] $ySum
wire m2 0.3 [column 6] $ySum $xSum $ySum
wire m2 0.3 $xSum $yGate $xSum $yCx
set xGate [expr {($xUnit(0) + $xUnit(1)) / 2}]
via via1 $xGate $yGate
wire m2 0.35 $xSum $yGate $xGate $yGate
rect m1 [expr {$xGate - 0.18}] [expr {$yGate - 0.115}] [expr {$xUnit(9) + 0.145}] [expr {$yGate + 0.115}]

# g1_in: Cc1 top plate to Rin, and plate to plate to Cx
set xIn1 [column 6]
set yIn1 [expr {$yArr + 10.7}]
via via1 $xIn1 $yIn1
landing $xIn1 29.65
wire m2 0.3 $xIn1 $yIn1 $xIn1 29.3
rect m4 [expr {$xCc1 + 15.9}] 29.7 [expr {$xIn1 + 0.25}] 30.3
rect m4 [expr {$xCc1 + 15.9}] [expr {$cxTop + 0.645}] [expr {$xCx + 1.25}] [expr {$cxTop + 1.245}]
rect m4 [expr {$xCx + 0.75}] [expr {$cxTop - 0.355}] [expr {$xCx + 1.25}] [expr {$cxTop + 1.245}]

# VLDO strap over the pfets
set xOutV [expr {[right xp10] + 0.5}]
set xVldo [expr {$xOutV + 0.8}]
rect m1 [expr {$xRow + 0.6}] [expr {$yStrap - 0.2}] [expr {$xVldo + 0.15}] [expr {$yStrap + 0.2}]
wire m1 0.3 $xVldo $yStrap $xVldo [expr {$height - 1.0}]

# g1_out: drains, Rf1 and the Cc2 bottom plate
lassign [mim xcc2 [expr {$xVldo + 1.15}] 2.8 38 1] xCc2 yCc2
set xCc2Bot [expr {$xCc2 - 19.1}]
wire m2 0.35 [expr {$xUnit(1) + 0.75}] $yOutBar $xCc2Bot $yOutBar
via via2 $xCc2Bot $yOutBar 0.28 3.0
set yTop [expr {$yArr + 11.8}]
rect m1 [expr {[column 1] - 0.125}] [expr {$yArr + 11.0}] [expr {[column 1] + 0.125}] [expr {$yTop + 0.15}]
rect m1 [expr {[column 1] - 0.125}] [expr {$yTop - 0.15}] [expr {$xOutV + 0.18}] [expr {$yTop + 0.15}]
via via1 $xOutV $yTop
wire m2 0.3 $xOutV $yOutBar $xOutV $yTop

# G2_IN: Cc2 top plate to the right edge
set xG2 [expr {[right xcc2] + 1.59}]
landing $xG2 $yCc2
rect m4 [expr {$xCc2 + 19.3}] [expr {$yCc2 + 0.05}] [expr {$xG2 + 0.25}] [expr {$yCc2 + 0.65}]
set width [expr {$xG2 + 1.85}]

# overload sense line, met4 over the VSS rail to the back region
wire m4 0.3 $xOvlD [expr {$yOvl - 0.3}] $xOvlD 1.0
rect m4 [expr {$xOvlD - 0.15}] 0.85 $width 1.15

# rails
foreach layer {m1 m2} {
    rect $layer 0 0 $width 2.0
    rect $layer 0 [expr {$height - 2.0}] $width $height
}
via via1 [expr {$width / 2}] 1.0 [expr {$width - 3.2}] 0.26
via via1 [expr {$width / 2}] [expr {$height - 1.0}] [expr {$width - 3.2}] 0.26

# ports
pin IN m2 0 [expr {$yIn - 0.2}] 1.0 [expr {$yIn + 0.2}]
pin NB m3 [expr {$xNb - 0.3}] 0 [expr {$xNb + 0.3}] 0.6
pin G2_IN m2 [expr {$xG2 - 0.15}] [expr {$yCc2 - 0.55}] $width [expr {$yCc2 - 0.15}]
pin VSS m1 0 0 $width 2.0
pin VLDO m1 0 [expr {$height - 2.0}] $width $height

# cells go to build/layout, the generated devices in a folder of their own
select top cell
file mkdir build/layout/$cell
cd build/layout/$cell
writeall force
file rename -force $cell.mag ../$cell.mag
cd ..
gds write $cell.gds
puts [format "region %.3f x %.3f um" $width $height]
quit -noprompt
