# Sabel OTA layout: folded cascode with gain boost, bias mirror and vcom divider

drc off
random seed 1
set gds_path build/layout/sabel_ota.gds
load sabel_ota -silent
box values 0 0 0 0

# Geometry helpers

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Kit cells are generated at the origin and then placed by their own origin,
# because the generator places a new instance by its bounding box.
proc place {generator x y parameters} {
    global instance_count
    incr instance_count
    set name inst$instance_count
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters doports 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $def child 0 0 parent [snap $x] [snap $y]
    select clear
}
set instance_count 0

# Trunks
# Every net has a vertical Metal3 trunk in the channel on the left. Rows reach
# their trunks with Metal2 straps (via2) and the capacitors with Metal4 (via3).

set nets {vdda vssa ibias en en_n bp cp cpr ref bpm cpm tail f1 f2 x p1 p2 out boost bt bd sum vcom vcom_cmp vtop}
set trunk_pitch 0.8
set index 0
foreach net $nets {
    set trunk_x($net) [expr {0.6 + $index * $trunk_pitch}]
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    set trunk_vias($net) {}
    incr index
}
set channel_end [expr {0.6 + $index * $trunk_pitch}]
set row_start [expr {$channel_end + 2.0}]

proc reach {net y type} {
    global trunk_low trunk_high trunk_vias
    lappend trunk_vias($net) [list $type $y]
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

proc strap {net y x1} {
    global trunk_x
    rect metal2 [expr {$trunk_x($net) - 0.25}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    reach $net $y via2
}

proc tap {type x0 x1 y net} {
    if {$type eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y - 0.15}] [expr {$x1 - 0.1}] [expr {$y + 0.15}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.15}] [expr {$x1 - 0.1}] [expr {$y + 0.15}]
    for {set x [expr {$x0 + 0.4}]} {$x < $x1 - 0.3} {set x [expr {$x + 1.6}]} {
        via via1 $x $y
    }
    strap $net $y [expr {$x1 - 0.1}]
}

# Rows
# A row is a line of kit MOS cells with their active centres at one height.
# Each device is {w l gate {net of every diffusion column}}. Gates rise on
# Metal1 to Metal2 bars above the row, diffusion columns fall to Metal2
# straps below it, and a tap strip under the straps holds the bulk.

proc row {type top x0 bulk devices} {
    set half 0
    set bars {}
    set straps {}
    foreach device $devices {
        lassign $device w l gate columns
        set half [expr {max($half, $w / 2.0)}]
        if {[lsearch $bars $gate] < 0} {lappend bars $gate}
        foreach net $columns {
            if {[lsearch $straps $net] < 0} {lappend straps $net}
        }
    }
    set bar_height [expr {$half + 0.72 + ([llength $bars] - 1) * 0.55 + 0.15}]
    set centre [expr {$top - $bar_height}]

    set x $x0
    set gate_stubs {}
    set column_stubs {}
    foreach device $devices {
        lassign $device w l gate columns
        set fingers [expr {[llength $columns] - 1}]
        set pitch [expr {$l + 0.38}]
        set width [expr {$fingers * $pitch / 2.0 + 0.15}]
        set middle [expr {$x + $width}]
        place sg13_lv_$type $middle [expr {$centre + 0.095}] \
            [list w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend column_stubs [list [expr {$middle + ($i - $fingers / 2.0) * $pitch}] [lindex $columns $i]]
        }
        for {set i 0} {$i < $fingers} {incr i} {
            lappend gate_stubs [list [expr {$middle + ($i - $fingers / 2.0 + 0.5) * $pitch}] \
                                    [expr {$centre + $w / 2.0 + 0.22}] $gate]
        }
        set x [expr {$middle + $width + 1.0}]
    }
    set x1 [expr {$x - 1.0}]

    # gate bars
    foreach net $bars {
        set bar_y($net) [expr {$centre + $half + 0.72 + [lsearch $bars $net] * 0.55}]
        strap $net $bar_y($net) [expr {$x1 + 0.3}]
    }
    foreach stub $gate_stubs {
        lassign $stub gx pad net
        rect metal1 [expr {$gx - 0.13}] [expr {$pad - 0.08}] [expr {$gx + 0.13}] [expr {$bar_y($net) + 0.15}]
        via via1 $gx $bar_y($net)
    }

    # diffusion straps
    foreach net $straps {
        set strap_y($net) [expr {$centre - $half - 0.6 - [lsearch $straps $net] * 0.55}]
        strap $net $strap_y($net) [expr {$x1 + 0.3}]
    }
    foreach stub $column_stubs {
        lassign $stub cx net
        rect metal1 [expr {$cx - 0.13}] [expr {$strap_y($net) - 0.15}] [expr {$cx + 0.13}] $centre
        via via1 $cx $strap_y($net)
    }

    # bulk tap and well
    set tap_y [expr {$centre - $half - 0.6 - ([llength $straps] - 1) * 0.55 - 0.85}]
    tap $type [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] $tap_y $bulk
    set bottom [expr {$tap_y - 0.3}]
    if {$type eq "pmos"} {
        set bottom [expr {$tap_y - 0.65}]
        rect nwell [expr {$x0 - 1.2}] $bottom [expr {$x1 + 1.2}] [expr {$centre + $half + 0.6}]
    }
    return $bottom
}

# Tail row: XMPBD, 34 units of XMTAIL, XMBT on one gate
set columns {bp}
for {set i 0} {$i < 17} {incr i} {lappend columns vdda tail}
lappend columns vdda bt
set tail_row [list [list 8 1 bp $columns]]

# Cascode row: mirror pair as ABBA, the cp replica (XMPR under two fingers of XMPCD), XMPC1
# and XMPC2 alternating, booster pair
set cascode_row [list {4 1 x {p1 vdda p2 vdda p1}} {0.5 1.4 cp {vdda cpr}} {4 1 cp {cpr cp cpr}}]
for {set i 0} {$i < 6} {incr i} {
    lappend cascode_row {4 1 cp {x p1}} {4 1 cp {out p2}}
}
lappend cascode_row {4 1 f2 {boost bt}} {4 1 f1 {bt bd}}

# Input pair as a cross of split halves
set input_a {5 0.5 vcom {tail f1 tail f1 tail f1 tail}}
set input_b {5 0.5 sum {tail f2 tail f2 tail f2 tail}}

# Fold cascodes and the bias cascodes
set fold_row [list {10 1 ibias {ibias ref}} {10 1 ibias {bp bpm}} {10 1 ibias {cp cpm}}]
for {set i 0} {$i < 3} {incr i} {
    lappend fold_row {10 1 ibias {x f1}} {10 1 boost {out f2}}
}

# Sinks: XMREF, 20 units each of XMFS1 and XMFS2 in pairs, XMBP; then XMBC and XMBL1/XMBL2
set columns {ref vssa}
for {set i 0} {$i < 10} {incr i} {lappend columns f1 vssa f2 vssa}
lappend columns bpm
set sink_row [list [list 2 2 ibias $columns] {2 2 ibias {cpm vssa}} {0.5 3 bd {bd vssa boost}}]

# Enable inverter and pull-off switches
set switch_pmos {{0.5 0.13 en {en_n vdda}} {0.3 0.13 en {bp vdda}} {0.3 0.13 en {cp vdda}}}
set switch_nmos {{0.3 0.13 en {en_n vssa}} {0.3 0.13 en_n {ibias vssa}} {0.3 0.13 en_n {boost vssa}} {0.3 0.13 en_n {bd vssa}}}

# Core and bias rows, top to bottom
set y 0
set y [row pmos $y $row_start vdda $switch_pmos]
set y [row pmos [expr {$y - 1.5}] $row_start vdda $tail_row]
set y [row pmos [expr {$y - 1.5}] $row_start vdda $cascode_row]
set y [row pmos [expr {$y - 3.0}] $row_start tail [list $input_a $input_b]]
set y [row pmos [expr {$y - 0.2}] $row_start tail [list $input_b $input_a]]
set y [row nmos [expr {$y - 3.0}] $row_start vssa $fold_row]
set y [row nmos [expr {$y - 1.5}] $row_start vssa $sink_row]
set y [row nmos [expr {$y - 1.5}] $row_start vssa $switch_nmos]

# Resistor bank
# Every rppd is drawn as straight stripes in series, joined by Metal1 at
# alternate ends, so that both terminals sit at the bottom. A stripe is
# (b + 1) l plus the bends' length of the model, divided over the stripes.

set stripe_pitch 1.5
set bank_nets {vtop vcom vssa vcom_cmp}

proc stripe_length {l bends stripes} {
    set total [expr {($bends + 1) * $l + (2.0 / 1.85 * 0.506 + 0.18) * $bends}]
    return [expr {round($total / $stripes * 100.0) / 100.0}]
}

proc resistor {x bottom l bends stripes first last} {
    global stripe_pitch bank_y
    set length [stripe_length $l $bends $stripes]
    set centre [expr {$bottom + $length / 2.0}]
    set contact [expr {$length / 2.0 + 0.24}]
    for {set i 0} {$i < $stripes} {incr i} {
        set sx [expr {$x + $i * $stripe_pitch}]
        place rppd $sx $centre [list w 0.5 l $length m 1 nx 1 guard 0 bar 0 vias 0]
        if {$i < $stripes - 1} {
            set end [expr {($i % 2 == 0) ? $centre + $contact : $centre - $contact}]
            rect metal1 [expr {$sx - 0.23}] [expr {$end - 0.145}] [expr {$sx + $stripe_pitch + 0.23}] [expr {$end + 0.145}]
        }
    }
    set low [expr {$centre - $contact}]
    foreach {sx net} [list $x $first [expr {$x + ($stripes - 1) * $stripe_pitch}] $last] {
        rect metal1 [expr {$sx - 0.15}] [expr {$bank_y($net) - 0.15}] [expr {$sx + 0.15}] $low
        via via1 $sx $bank_y($net)
        bank_reach $net $sx
    }
    return [expr {$x + $stripes * $stripe_pitch}]
}

proc bank_reach {net x} {
    global bank_end
    set bank_end($net) [expr {max($bank_end($net), $x + 0.3)}]
}

set bank_top [expr {$y - 3.0}]
set bank_bottom [expr {$bank_top - 70.0}]
foreach net $bank_nets {
    set bank_y($net) [expr {$bank_bottom - 1.2 - [lsearch $bank_nets $net] * 0.55}]
    set bank_end($net) 0
}
set bank_x [expr {$row_start + 0.5}]

# Vcom network
# Header, divider, decoupling and comparator tap sizes
set header_w 6
set header_l 0.5
set rtop_l 21.3
set rtop_b 3
set rbot_l 17.3
set rbot_b 3
set rcmp_l 97
set rcmp_b 3
set cvcom_side 36
set ccmp_side 18.4

set header_row [list [list $header_w $header_l en_n {vtop vdda}]]
set header_x [expr {$row_start + 60.0}]
set header_bottom [row pmos [expr {$bank_top + 0.0}] $header_x vdda $header_row]

set bank_x [resistor $bank_x $bank_bottom $rtop_l $rtop_b 4 vtop vcom]
set bank_x [resistor $bank_x $bank_bottom $rbot_l $rbot_b 4 vcom vssa]
set bank_x [expr {$bank_x + 1.5}]
set bank_x [resistor $bank_x $bank_bottom $rcmp_l $rcmp_b 6 vcom vcom_cmp]

foreach net $bank_nets {
    if {$bank_end($net) > 0} {strap $net $bank_y($net) $bank_end($net)}
}
set bank_tap [expr {$bank_bottom - 1.2 - [llength $bank_nets] * 0.55 - 0.5}]
tap nmos [expr {$row_start - 0.5}] [expr {$bank_x + 0.5}] $bank_tap vssa

# Capacitors
# The 36 um decoupling capacitor is a 2 x 2 array of 18 um units. Their top
# plates are joined by a TopMetal1 strip held 1.7 um above the plates
# (TM1.b), their bottom plates by a Metal5 strip under the lower tabs.

proc m4_feed {net y x_to width} {
    global trunk_x
    set h [expr {$width / 2.0}]
    rect metal4 [expr {$trunk_x($net) - 0.2}] [expr {$y - $h}] $x_to [expr {$y + $h}]
    reach $net $y via3
}

proc landing {net x y} {
    # TopMetal1 to Metal5 at x, Metal5 to Metal4 1.5 um to the right
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 2.0}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 [expr {$x + 1.5}] $y
    m4_feed $net $y [expr {$x + 1.8}] 0.5
}

set cap_bottom [expr {$bank_bottom - 1.0}]
set unit [expr {$cvcom_side / 2.0}]
set cap_x [expr {$bank_x + $unit + 4.5}]
set cap_pitch [expr {$unit + 1.8}]
set cy [expr {$cap_bottom + $cap_pitch}]
place cap_cmim $cap_x $cy [list w $unit l $unit nx 2 ny 2]
set strip_low [expr {$cy + $cap_pitch + 0.6}]
foreach side {-1 1} {
    set tx [expr {$cap_x + $side * $cap_pitch / 2.0}]
    rect metal6 [expr {$tx - 0.82}] [expr {$cy + $cap_pitch - 0.3}] [expr {$tx + 0.82}] $strip_low
}
rect metal6 [expr {$cap_x - $cap_pitch / 2.0 - 4.0}] $strip_low [expr {$cap_x + $cap_pitch / 2.0 + 0.82}] [expr {$strip_low + 1.8}]
landing vcom [expr {$cap_x - $cap_pitch / 2.0 - 3.0}] [expr {$strip_low + 0.9}]
set vssa_y [expr {$cap_bottom - 0.5}]
rect metal5 [expr {$cap_x - $cap_pitch / 2.0 - 0.5}] [expr {$cap_bottom - 1.0}] [expr {$cap_x + $cap_pitch / 2.0 + 0.5}] $cap_bottom
for {set vx [expr {$cap_x - $cap_pitch / 2.0}]} {$vx <= $cap_x + $cap_pitch / 2.0} {set vx [expr {$vx + 1.0}]} {
    via via4 $vx $vssa_y
}

set small_x [expr {$cap_x + $cap_pitch + 4.0 + $ccmp_side / 2.0}]
set small_plate [expr {$ccmp_side / 2.0 + 0.6}]
set small_y [expr {$cap_bottom + $small_plate}]
place cap_cmim $small_x $small_y [list w $ccmp_side l $ccmp_side nx 1 ny 1]
set land_y [expr {$small_y + $small_plate + 1.31}]
rect metal6 [expr {$small_x - 0.82}] [expr {$small_y + $ccmp_side / 2.0 - 1.0}] [expr {$small_x + 0.82}] [expr {$land_y + 0.8}]
landing vcom_cmp $small_x $land_y
rect metal5 [expr {$small_x - 3.0}] [expr {$cap_bottom - 1.0}] [expr {$small_x + 3.0}] $cap_bottom
for {set vx [expr {$small_x - 2.5}]} {$vx <= $small_x + 2.5} {set vx [expr {$vx + 1.0}]} {
    via via4 $vx $vssa_y
}
m4_feed vssa $vssa_y [expr {$small_x + 3.0}] 1.0

# Trunks and ports
set ports {sum out vcom vcom_cmp ibias en vdda vssa}
foreach net $nets {
    if {$trunk_high($net) < $trunk_low($net)} continue
    set tx $trunk_x($net)
    rect metal3 [expr {$tx - 0.2}] [expr {$trunk_low($net) - 0.25}] [expr {$tx + 0.2}] [expr {$trunk_high($net) + 1.2}]
    foreach entry $trunk_vias($net) {
        lassign $entry type vy
        via $type $tx $vy
    }
    if {[lsearch $ports $net] >= 0} {
        box values [snap [expr {$tx - 0.2}]] [snap [expr {$trunk_high($net) + 0.6}]] [snap [expr {$tx + 0.2}]] [snap [expr {$trunk_high($net) + 1.0}]]
        label $net n metal3
    }
}

# GDS
# Magic writes rppd without EXTBlock (111/0), so it is added from the
# resistor poly grown by 0.18 um, as the kit's own PCell draws it.
file mkdir [file dirname $gds_path]
gds write $gds_path
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(body) + body).merged().sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
}
exec $env(PYTHON_EXE) -c $extblock $gds_path
quit -noprompt
