# Sabel front end (sabel_fe), drawn at fixed coordinates

drc off
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

proc f {value} { format %.3f $value }

proc r {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1, $x2)}]] [f [expr {min($y1, $y2)}]] [f [expr {max($x1, $x2)}]] [f [expr {max($y1, $y2)}]]
    paint $layer
}

# a square of the given half size around a point
proc sq {layer x y half} { r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc pin {name layer x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell name x y {orient 0}} {
    box values [f $x] [f $y] [f $x] [f $y]
    getcell $cell $orient child 0 0 parent [f $x] [f $y]
    identify $name
    select clear
}

# Device cells

# Ringed devices get gate contacts at both ends, because the kit's ring with a single contact row
# breaks pSD.i and pSD.j at the far end of the gates.
cellname create fe_scratch
load fe_scratch
set generated {
    fe_n3x2 sg13_lv_nmos {w 3 l 0.13 nf 2 guard 1 conn_gates 1 topc 1 botc 1}
    fe_p3x2 sg13_lv_pmos {w 3 l 0.13 nf 2 guard 1 conn_gates 1 topc 1 botc 1}
    fe_n1 sg13_lv_nmos {w 1 l 0.13 nf 1 guard 1 topc 1 botc 1}
    fe_p1 sg13_lv_pmos {w 1 l 0.13 nf 1 guard 1 topc 1 botc 1}
    fe_n05 sg13_lv_nmos {w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0}
    fe_n2x2 sg13_lv_nmos {w 2 l 0.13 nf 2 guard 1 conn_gates 1 topc 1 botc 1}
    fe_p4x2 sg13_lv_pmos {w 4 l 0.2 nf 2 guard 1 conn_gates 1 topc 1 botc 1}
    fe_cq cap_cmim {w 4.51 l 4.51}
    fe_ci cap_cmim {w 28.82 l 28.82}
}
foreach {cell device parameters} $generated {
    box values 0 0 0 0
    magic::gencell sg13g2::$device g_$cell {*}$parameters
    cellname rename [instance list celldef g_$cell] $cell
}

# MIM top plates end on TopMetal1 about 1.2 um inside the MIM edge
# The kit's cells carry TopMetal1 to 0.2 um from the MIM edge, and Magic extracts about 0.41 fF
# a CQ unit from that edge to the unit's own Metal5 margin, which made CQ read 1.3 % high. We
# repaint TopMetal1 smaller on both cells, with the Vmim contact in the middle.
proc top_plate {cell tm1_half} {
    load $cell
    box values -40 -40 40 40
    erase m6
    sq m6 0 0 $tm1_half
    sq mimcc 0 0 [expr {max($tm1_half - 0.6, 0.63)}]
}
top_plate fe_cq 1.0
top_plate fe_ci 13.2

cellname create sabel_fe
load sabel_fe

# Capacitor array geometry

set cx 56.0
set cy 54.6
set pitch 7.0
set cq_half 2.255
set ci_half 14.41
set ci_dx 38.91
set ci_dy 15.6

proc ux {i} { expr {$::cx + ($i - 2.5) * $::pitch} }
proc uy {j} { expr {$::cy + ($j - 2.5) * $::pitch} }

# CQ units: 4x4 active core inside a ring of dummies

for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        place fe_cq cq_${i}_$j [ux $i] [uy $j]
    }
}

# active bottom plates: a Metal5 strap down each column, joined on Metal4 under the dummy row
# We keep qplate out of the gaps between the units, because a full sheet there couples about 5 fF
# to the sum strips and top plates and raises CQ by 1 %. The straps run along the unit corners,
# where no top-plate edge faces them. The Via4 drops sit in the gap below the first row, because
# Via4 must stay 0.81 um from every MIM plate.
set qbus_y [expr {([uy 0] + [uy 1]) / 2.0}]
foreach i {1 2 3 4} {
    set x [expr {[ux $i] + 2.5}]
    r m5 [expr {$x - 0.15}] [expr {$qbus_y - 0.2}] [expr {$x + 0.15}] [uy 4]
    sq via4 $x $qbus_y 0.1
    r m4 [expr {$x - 0.15}] [expr {[uy 0] - 0.15}] [expr {$x + 0.15}] [expr {$qbus_y + 0.15}]
}
r m4 [expr {[ux 1] + 2.35}] [expr {[uy 0] - 0.15}] [expr {[ux 4] + 2.65}] [expr {[uy 0] + 0.15}]

# dummy bottom plates share a vssa ring, widened outwards for the top-plate vias
set ring_x1 [expr {[ux 0] - $cq_half - 2.4}]
set ring_x2 [expr {[ux 5] + $cq_half + 2.4}]
set ring_y1 [expr {[uy 0] - $cq_half - 2.4}]
set ring_y2 [expr {[uy 5] + $cq_half + 2.4}]
set hole_x1 [expr {[ux 0] + 2.855}]
set hole_x2 [expr {[ux 5] - 2.855}]
set hole_y1 [expr {[uy 0] + 2.855}]
set hole_y2 [expr {[uy 5] - 2.855}]
r m5 $ring_x1 $ring_y1 $ring_x2 $hole_y1
r m5 $ring_x1 $hole_y2 $ring_x2 $ring_y2
r m5 $ring_x1 $ring_y1 $hole_x1 $ring_y2
r m5 $hole_x2 $ring_y1 $ring_x2 $ring_y2

# dummy top plates run outwards onto the ring through TopVia1
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        set x [ux $i]
        set y [uy $j]
        if {$i == 0} {
            r m6 [expr {$x - $cq_half - 2.14}] [expr {$y - 2.055}] $x [expr {$y + 2.055}]
            r via5 [expr {$x - $cq_half - 1.82}] [expr {$y - 1.0}] [expr {$x - $cq_half - 1.2}] [expr {$y + 1.0}]
        } elseif {$i == 5} {
            r m6 $x [expr {$y - 2.055}] [expr {$x + $cq_half + 2.14}] [expr {$y + 2.055}]
            r via5 [expr {$x + $cq_half + 1.2}] [expr {$y - 1.0}] [expr {$x + $cq_half + 1.82}] [expr {$y + 1.0}]
        } elseif {$j == 0} {
            r m6 [expr {$x - 2.055}] [expr {$y - $cq_half - 2.14}] [expr {$x + 2.055}] $y
            r via5 [expr {$x - 1.0}] [expr {$y - $cq_half - 1.82}] [expr {$x + 1.0}] [expr {$y - $cq_half - 1.2}]
        } elseif {$j == 5} {
            r m6 [expr {$x - 2.055}] $y [expr {$x + 2.055}] [expr {$y + $cq_half + 2.14}]
            r via5 [expr {$x - 1.0}] [expr {$y + $cq_half + 1.2}] [expr {$x + 1.0}] [expr {$y + $cq_half + 1.82}]
        } else {
            sq via6 $x $y 0.95
        }
    }
}

# CI: two plates on each side of the CQ array

foreach side {-1 1} {
    set x [expr {$cx + $side * $ci_dx}]
    place fe_ci ci_[expr {$side < 0 ? "l" : "r"}]_low $x [expr {$cy - $ci_dy}]
    place fe_ci ci_[expr {$side < 0 ? "l" : "r"}]_high $x [expr {$cy + $ci_dy}]
    r m5 [expr {$x - 15.01}] [expr {$cy - $ci_dy + 15.0}] [expr {$x + 15.01}] [expr {$cy + $ci_dy - 15.0}]
    foreach j {1 2 3 4} {
        r via6 [expr {$x - 12.0}] [expr {[uy $j] - 0.95}] [expr {$x + 12.0}] [expr {[uy $j] + 0.95}]
    }
}

# ci_top is bridged across the top only, so that qplate leaves the array downwards without
# running under a CI bottom plate.
r m5 [expr {$cx - $ci_dx + 14.4}] [expr {$ring_y2 + 0.65}] [expr {$cx + $ci_dx - 14.4}] [expr {$cy + $ci_dy + 15.01}]

# sum: TopMetal2 strips over the active rows, tied to every CQ and CI top plate
# The strips narrow to the TopMetal2 minimum over the CQ array, where their edges face qplate.
foreach j {1 2 3 4} {
    set y [uy $j]
    r m7 3.0 [expr {$y - 2.055}] 35.5 [expr {$y + 2.055}]
    r m7 35.5 [expr {$y - 1.0}] 76.5 [expr {$y + 1.0}]
    r m7 76.5 [expr {$y - 2.055}] 109.0 [expr {$y + 2.055}]
}
foreach x {3.0 105.0} {
    r m7 $x [expr {[uy 1] - 2.055}] [expr {$x + 4.0}] [expr {[uy 4] + 2.055}]
}
r m7 19.0 18.2 22.0 [expr {[uy 1]}]

# Switch and driver row

set row_bottom 7.8
set vssa_y 6.8
set vdda_y 14.2
set bus_y0 1.0
set bus_pitch 0.6
set track_y {15.2 15.8 16.4 17.0}

proc bus {k} { expr {$::bus_y0 + $k * $::bus_pitch} }
proc track {k} { lindex $::track_y $k }

# device kinds: finger width, S/D offsets, gate bar and ring half widths, type
array set kind {
    fe_n3x2 {3 {-0.51 0 0.51} 0.51 1.02 n}
    fe_p3x2 {3 {-0.51 0 0.51} 0.51 1.02 p}
    fe_n1 {1 {-0.255 0.255} 0.3 0.765 n}
    fe_p1 {1 {-0.255 0.255} 0.3 0.765 p}
    fe_n2x2 {2 {-0.51 0 0.51} 0.51 1.02 n}
    fe_p4x2 {4 {-0.58 0 0.58} 0.58 1.09 p}
}

# centre of a ringed device whose ring bottom sits on the row line
proc device_y {cell} { expr {$::row_bottom + [lindex $::kind($cell) 0] / 2.0 + 0.67} }

# stacked via from M3 down to a Metal1 rail
proc rail_stack {x y} {
    r m2 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
    r m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    sq via1 $x $y 0.1
    sq via2 $x $y 0.1
}

# S/D finger to a track above (track index) or to a rail (vdda up, vssa down)
proc sd {x y w target} {
    set stub [expr {$w / 2.0 - 0.135}]
    if {$target eq "vssa"} {
        r via2 [expr {$x - 0.1}] [expr {$y - $stub + 0.05}] [expr {$x + 0.1}] [expr {$y - $stub + 0.25}]
        r m3 [expr {$x - 0.1}] [expr {$::vssa_y - 0.15}] [expr {$x + 0.1}] [expr {$y - $stub + 0.3}]
        rail_stack $x $::vssa_y
        return
    }
    r via2 [expr {$x - 0.1}] [expr {$y + $stub - 0.25}] [expr {$x + 0.1}] [expr {$y + $stub - 0.05}]
    if {$target eq "vdda"} {
        r m3 [expr {$x - 0.1}] [expr {$y + $stub - 0.3}] [expr {$x + 0.1}] [expr {$::vdda_y + 0.15}]
        rail_stack $x $::vdda_y
        return
    }
    set ty [track $target]
    r m3 [expr {$x - 0.1}] [expr {$y + $stub - 0.3}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    sq via3 $x $ty 0.1
}

# gate bar down to a bus track
proc gate_drop {x k} {
    set by [bus $k]
    r m2 [expr {$x - 0.1}] [expr {$by - 0.15}] [expr {$x + 0.1}] [expr {$::row_bottom + 0.45}]
    sq via2 $x $by 0.1
}

# one ringed device: name, cell, x, S/D targets, gate bus track (or "" when wired by hand)
proc device {name cell x targets gate} {
    lassign $::kind($cell) w offsets gate_half ring_half type
    set y [device_y $cell]
    place $cell $name $x $y
    # both gate bars reach the M2 minimum area
    foreach s {-1 1} {
        r m2 [expr {$x - $gate_half}] [expr {$y + $s * ($w / 2.0 + 0.075)}] [expr {$x + $gate_half}] [expr {$y + $s * ($w / 2.0 + 0.365)}]
    }
    foreach dx $offsets target $targets {
        sd [expr {$x + $dx}] $y $w $target
    }
    if {$gate ne ""} { gate_drop $x $gate }
    if {$type eq "n"} {
        r m1 [expr {$x - 0.2}] [expr {$::vssa_y}] [expr {$x + 0.2}] [expr {$::row_bottom + 0.1}]
    } else {
        r m1 [expr {$x - 0.2}] [expr {$y + $w / 2.0 + 0.55}] [expr {$x + 0.2}] [expr {$::vdda_y}]
    }
}

# bus tracks: bit cq_en p1 p1_n p2 p2_n int_rst p2d p2d_n

set bus_names {bit cq_en p1 p1_n p2 p2_n int_rst p2d p2d_n}
set bus_ends {46.6 59.4 52.7 30.3 18.9 22.7 11.3 88.3 96.3}
foreach name $bus_names end $bus_ends {
    set k [lsearch $bus_names $name]
    r m3 0.5 [expr {[bus $k] - 0.15}] $end [expr {[bus $k] + 0.15}]
}

# supply rails
r m1 0.5 [expr {$vssa_y - 0.2}] 110.5 [expr {$vssa_y + 0.2}]
r m1 0.5 [expr {$vdda_y - 0.2}] 110.5 [expr {$vdda_y + 0.2}]

# upper tracks: int_rst_n / exc_s, ci_top / exc_r, sum, out
proc track_wire {k x1 x2} { r m4 $x1 [expr {[track $k] - 0.15}] $x2 [expr {[track $k] + 0.15}] }
track_wire 0 3.0 13.05
track_wire 1 7.5 22.6
track_wire 2 11.1 30.2
track_wire 3 0.5 30.7
track_wire 0 83.9 110.5
track_wire 1 91.9 110.5

# The reset inverter nmos is drawn without a ring, because at w = 0.5 um the kit's cell puts its
# S/D Metal2 too close to the gate contact. The rings of its neighbours tap the substrate.
set x 3.4
set y 8.625
place fe_n05 mrin $x $y v
r m2 [expr {$x - 0.5}] [expr {$y - 0.52}] [expr {$x + 0.1}] [expr {$y - 0.23}]
gate_drop [expr {$x - 0.4}] 6
foreach dx {-0.255 0.255} {
    set sx [expr {$x + $dx}]
    r via1 [expr {$sx - 0.1}] [expr {$y - 0.005}] [expr {$sx + 0.1}] [expr {$y + 0.195}]
    r m2 [expr {$sx - 0.15}] [expr {$y - 0.005}] [expr {$sx + 0.15}] [expr {$y + 0.6}]
    r via2 [expr {$sx - 0.1}] [expr {$y + 0.35}] [expr {$sx + 0.1}] [expr {$y + 0.55}]
}
r m3 [expr {$x - 0.355}] [expr {$y + 0.3}] [expr {$x - 0.155}] [expr {[track 0] + 0.15}]
sq via3 [expr {$x - 0.255}] [track 0] 0.1
r m3 [expr {$x + 0.155}] [expr {$vssa_y - 0.15}] [expr {$x + 0.355}] [expr {$y + 0.6}]
rail_stack [expr {$x + 0.255}] $vssa_y

# reset inverter pmos, reset gate, phase switches
device mrip fe_p1 7.2 {0 vdda} 6
device mrn fe_n1 11.0 {1 2} 6
device mrp fe_p1 14.8 {2 1} ""
device ms2n fe_n3x2 18.6 {3 1 3} 4
device ms2p fe_p3x2 22.4 {3 1 3} 5
device ms1n fe_n3x2 26.2 {3 2 3} 2
device ms1p fe_p3x2 30.0 {3 2 3} 3

# int_rst_n to the reset pmos gate, between mrn and mrp
r m3 12.8 8.1 13.0 [expr {[track 0] + 0.15}]
sq via3 12.9 [track 0] 0.1
sq via2 12.9 8.25 0.1
r m2 12.75 8.15 14.9 8.35

# sum down to TopMetal2, clear of the phase bus
r via4 20.0 16.3 21.0 16.5
r m5 19.8 16.25 21.2 18.6
r via5 20.19 17.59 20.81 18.21
r m6 19.4 17.2 21.6 20.3
r via6 19.55 18.3 21.45 20.2

# ci_top up to the lower left CI plate
r via4 7.2 15.7 8.8 15.9
r m5 7.0 15.55 9.0 24.5

# excitation drivers
device mxsn fe_n2x2 84.0 {vssa 0 vssa} 7
device mxsp fe_p4x2 88.0 {vdda 0 vdda} 7
device mxrn fe_n2x2 92.0 {vssa 1 vssa} 8
device mxrp fe_p4x2 96.0 {vdda 1 vdda} 8

# CQ steering cells, abutted on the vssa rail

set sx 45.72
set sy $vssa_y
place sg13g2_dlhq_1 xlat $sx $sy
place sg13g2_mux2_1 xmux [expr {$sx + 8.16}] $sy
place sg13g2_nand2_1 xnq [expr {$sx + 12.96}] $sy
place sg13g2_inv_4 xqdrv [expr {$sx + 14.88}] $sy
r m1 $sx [expr {$sy + 3.6}] [expr {$sx + 0.4}] [expr {$vdda_y + 0.2}]

# pin to bus: cell-row x of the via, via bottom y, bus track
proc cell_drop {x y k} {
    set x [expr {$::sx + $x}]
    set y [expr {$::sy + $y}]
    sq via1 [expr {$x}] [expr {$y + 0.1}] 0.1
    r m2 [expr {$x - 0.15}] [expr {[bus $k] - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    sq via2 $x [bus $k] 0.1
}
cell_drop 0.55 1.6 0
cell_drop 6.74 1.68 2
cell_drop 10.49 1.56 8
cell_drop 11.025 1.5 7
set nand_b [expr {$sx + 13.435}]
sq via1 $nand_b [expr {$sy + 1.685}] 0.1
r m2 [expr {$nand_b - 0.1}] [expr {[bus 1] - 0.15}] [expr {$nand_b + 0.1}] [expr {$sy + 1.835}]
sq via2 $nand_b [bus 1] 0.1

# Q to mux select
sq via1 [expr {$sx + 7.62}] [expr {$sy + 2.6}] 0.1
sq via1 [expr {$sx + 9.03}] [expr {$sy + 1.685}] 0.1
r m2 [expr {$sx + 7.52}] [expr {$sy + 2.45}] [expr {$sx + 9.18}] [expr {$sy + 2.75}]
r m2 [expr {$sx + 8.88}] [expr {$sy + 1.585}] [expr {$sx + 9.18}] [expr {$sy + 2.75}]

# mux output to nand input A
sq via1 [expr {$sx + 12.46}] [expr {$sy + 3.0}] 0.1
sq via1 [expr {$sx + 14.395}] [expr {$sy + 1.685}] 0.1
r m2 [expr {$sx + 12.36}] [expr {$sy + 2.85}] [expr {$sx + 14.545}] [expr {$sy + 3.15}]
r m2 [expr {$sx + 14.245}] [expr {$sy + 1.585}] [expr {$sx + 14.545}] [expr {$sy + 3.15}]

# nand output to driver input, on Metal3
r via1 [expr {$sx + 13.82}] [expr {$sy + 2.2}] [expr {$sx + 14.02}] [expr {$sy + 2.4}]
r m2 [expr {$sx + 13.82}] [expr {$sy + 1.6}] [expr {$sx + 14.02}] [expr {$sy + 2.45}]
r via2 [expr {$sx + 13.82}] [expr {$sy + 1.65}] [expr {$sx + 14.02}] [expr {$sy + 1.85}]
r m3 [expr {$sx + 13.77}] [expr {$sy + 1.6}] [expr {$sx + 16.48}] [expr {$sy + 1.9}]
r m2 [expr {$sx + 15.58}] [expr {$sy + 1.56}] [expr {$sx + 16.58}] [expr {$sy + 1.86}]
r via1 [expr {$sx + 15.73}] [expr {$sy + 1.61}] [expr {$sx + 15.93}] [expr {$sy + 1.81}]
r via2 [expr {$sx + 16.23}] [expr {$sy + 1.65}] [expr {$sx + 16.43}] [expr {$sy + 1.85}]

# driver output up to the qplate bus
set qx [expr {$sx + 17.28}]
r via1 [expr {$qx - 0.1}] [expr {$sy + 1.15}] [expr {$qx + 0.1}] [expr {$sy + 1.35}]
r m2 [expr {$qx - 0.15}] [expr {$sy + 1.1}] [expr {$qx + 0.15}] [expr {$sy + 1.7}]
r via2 [expr {$qx - 0.1}] [expr {$sy + 1.45}] [expr {$qx + 0.1}] [expr {$sy + 1.65}]
r m3 [expr {$qx - 0.15}] [expr {$sy + 1.4}] [expr {$qx + 0.15}] [expr {$sy + 2.0}]
r via3 [expr {$qx - 0.1}] [expr {$sy + 1.75}] [expr {$qx + 0.1}] [expr {$sy + 1.95}]
r m4 [expr {$qx - 0.15}] [expr {$sy + 1.7}] [expr {$qx + 0.15}] [expr {[uy 0] + 0.15}]

# dummy ring down to vssa
set dx 42.0
sq via4 $dx [expr {$ring_y1 + 0.75}] 0.1
r m4 [expr {$dx - 0.15}] [expr {$vssa_y - 0.2}] [expr {$dx + 0.15}] [expr {$ring_y1 + 0.9}]
r m3 [expr {$dx - 0.2}] [expr {$vssa_y - 0.2}] [expr {$dx + 0.2}] [expr {$vssa_y + 0.2}]
sq via3 $dx $vssa_y 0.1
rail_stack $dx $vssa_y

# Ports, in the schematic's order

pin sum m7 20.5 25.0
pin out m4 1.0 [track 3]
pin exc_s m4 110.0 [track 0]
pin exc_r m4 110.0 [track 1]
foreach name {p1 p1_n p2 p2_n p2d p2d_n bit cq_en int_rst} {
    pin $name m3 1.0 [bus [lsearch $bus_names $name]]
}
pin vdda m1 1.0 $vdda_y
pin vssa m1 1.0 $vssa_y

file mkdir build/layout
select top cell
gds write build/layout/sabel_fe.gds
quit -noprompt
