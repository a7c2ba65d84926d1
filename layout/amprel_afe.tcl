# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/amprel_afe.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set core_regions {amprel_afe_front amprel_afe_back}
set core_ports {
    amprel_afe_front {IN NB}
    amprel_afe_back {IOFS VDD RST_N LDO_EN STOP_EN STOP MASK OVL}
}
cd $root

# regions
# Each region is drawn in a run of its own and read back from its GDS, because
# resistors two levels down lose their rpm layer when written from memory.
foreach region $core_regions {
    file delete -force build/layout/$region.gds
    exec magic -dnull -noconsole -rcfile $rcfile layout/$region.tcl >& build/layout/$region.log
    gds read build/layout/$region.gds
    load $region
    box 0 0 0 0
    units microns
    select top cell
    set region_box($region) [box values]
    foreach name [concat G2_IN [dict get $core_ports $region]] {
        box 0 0 0 0
        findlabel $name
        set port_at($region,$name) [box values]
        select area labels
        set port_layer($region,$name) [lindex [lindex [lindex [what -list] 1] 0] 1]
    }
}

# top cell, the back region abutting the front one
load amprel_afe -force
set seam [lindex $region_box(amprel_afe_front) 2]
set width [expr {$seam + [lindex $region_box(amprel_afe_back) 2]}]
set height [lindex $region_box(amprel_afe_front) 3]
set offset(amprel_afe_front) 0.0
set offset(amprel_afe_back) $seam
foreach region $core_regions {
    box [format %.3fum $offset($region)] 0um [format %.3fum $offset($region)] 0um
    getcell $region child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# G2_IN down the seam
set y1 [lindex $port_at(amprel_afe_front,G2_IN) 1]
set y2 [lindex $port_at(amprel_afe_back,G2_IN) 1]
rect m2 [expr {$seam - 0.2}] [expr {min($y1, $y2)}] [expr {$seam + 0.2}] [expr {max($y1, $y2) + 0.4}]

# overload sense line across the seam
rect m4 [expr {$seam - 0.5}] 0.85 [expr {$seam + 0.5}] 1.15

# ports, labelled in the top cell over the regions' own pins
foreach region $core_regions {
    foreach name [dict get $core_ports $region] {
        lassign $port_at($region,$name) x1 y1 x2 y2
        set dx $offset($region)
        rect $port_layer($region,$name) [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        label $name c $port_layer($region,$name)
        port make
    }
}
foreach {name y} [list VSS 0.0 VLDO [expr {$height - 2.0}]] {
    rect m2 0 $y $width [expr {$y + 2.0}]
    label $name c m2
    port make
}

select top cell
puts [format "amprel_afe: %.3f x %.3f um" $width $height]
gds write build/layout/amprel_afe.gds
quit -noprompt
