# sabel_comp layout: StrongARM comparator with input sampling, hold capacitors and SR latch

units microns
snap internal
drc off
load sabel_comp -silent
box values 0 0 0 0

# Drawing helpers

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 and via2 stacked on a first-metal shape, landing a third-metal wire
proc stack13 {x y} {
    square via1 $x $y 0.1
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
    square via2 $x $y 0.1
}

# Via2 and via3 stacked on a second-metal track, landing a fourth-metal wire
proc stack24 {x y} {
    square via2 $x $y 0.1
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    square via3 $x $y 0.1
}

array set cells {}
proc devcell {type w l nf side} {
    global cells
    set key "$type $w $l $nf $side"
    if {![info exists cells($key)]} {
        set pars [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 doports 0]
        if {$side eq "t"} {lappend pars topc 1 botc 0} else {lappend pars topc 0 botc 1}
        if {$nf > 1} {lappend pars conn_gates 1}
        set cells($key) [magic::gencell_makecell sg13g2::$type {*}$pars]
        load sabel_comp
    }
    return $cells($key)
}

# Terminals: each one is a third-metal wire from a device to the track of its net
set terminals {}
set links {}

# One transistor with its diffusion centred at (x, y). The gate contacts sit on side t or b;
# gates lists the x offsets of the gate vias, strips the {net channels} of each diffusion strip.
proc dev {type w l nf x y side gates gnet gch strips} {
    global terminals
    set cell [devcell $type $w $l $nf $side]
    set s [expr {$side eq "t" ? 1 : -1}]
    box values $x [expr {$y + $s * 0.095}] $x [expr {$y + $s * 0.095}]
    getcell $cell child 0 0

    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0 - 0.07}]
    set shift [expr {$half < 0.18 ? 0.18 - $half : 0.0}]
    set yv [expr {$y - $s * $shift}]
    set i 0
    foreach strip $strips {
        lassign $strip net chans
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.18}] [expr {$xs + 0.13}] [expr {$yv + 0.18}]
        stack13 $xs $yv
        lappend terminals [list $net $chans $xs $yv]
        incr i
    }

    set pad [expr {$y + $s * ($w / 2.0 + 0.22)}]
    foreach offset $gates {
        set xg [expr {$x + $offset}]
        set near {}
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
            if {$near eq {} || abs($gx - $xg) < abs($near - $xg)} {set near $gx}
        }
        if {abs($near - $xg) > 0.001} {
            rect metal1 $near [expr {$pad - 0.08}] $xg [expr {$pad + 0.08}]
        }
        rect metal1 [expr {$xg - 0.13}] [expr {$pad - $s * 0.08}] [expr {$xg + 0.13}] [expr {$pad + $s * 0.5}]
        stack13 $xg [expr {$pad + $s * 0.35}]
        lappend terminals [list $gnet $gch $xg [expr {$pad + $s * 0.35}]]
    }
}

# Substrate or well tie along a track: p+ in the substrate, n+ in a well
proc tie {kind net chan x0 x1 y} {
    global terminals
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect $cont [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    set count [expr {int(($x1 - $x0 - 0.4) / 0.8)}]
    set step [expr {($x1 - $x0 - 0.4) / max($count, 1)}]
    for {set k 0} {$k <= $count} {incr k} {
        square via1 [expr {$x0 + 0.2 + $k * $step}] $y 0.1
    }
    lappend terminals [list $net [list $chan] $x0 {} ] [list $net [list $chan] $x1 {}]
}

# Tracks: second metal, one per net and channel, as long as what lands on it
proc track {chan net y} {
    global tracks
    set tracks($chan,$net) $y
}

# Vertical links between tracks of one net: third metal for signals, fourth for supplies.
# Channel K is no track but the fourth-metal stub of a hold capacitor; extra stretches a link.
proc link {net x chans {layer metal3} {extra {}}} {
    global links
    lappend links [list $net $x $chans $layer $extra]
}

# Channels, from the bottom up. Each pair track has a neighbour of the same kind on its
# outer side (vssa shields, a second tail track), so that p and m see the same coupling.
track K hold_p 4.45
track K hold_m 4.45

track S samp 5.9
track S samp_n 6.5
track S inp 7.1
track S inm 7.1
track S vdda 7.7

track A vssa 10.4
track A1 vssa 11.0
track A hold_p 11.6
track A hold_m 12.2
track A2 vssa 12.8

track B strobe 20.5
track B tail 21.1
track B di_p 21.7
track B di_m 22.3
track B2 tail 22.9

track C di_p 26.9
track C di_m 26.9
track C1 vssa 27.5
track C x_p 28.1
track C2 vssa 28.7
track C x_m 29.3
track C3 vssa 29.9

track D strobe 33.5
track D vdda 34.1

track G vssa 22.1
track E bit 25.1
track E q_dummy 25.1
track E q 25.7
track E qb 26.3
track E x_p_n 26.9
track E x_m_n 30.5
track E set 31.1
track E rst 31.7
track E set_a 32.3
track E rst_a 32.3
track E q_a 32.3
track E qb_a 32.3
track H vdda 36.3

# Sampling switches
set n sg13_lv_nmos
set p sg13_lv_pmos
dev $n 0.5 0.13 1 -3.2 9.25 b {-0.7} samp S {{inp S} {hold_p A}}
dev $p 0.5 0.13 1 -1.0 9.25 b {-0.7} samp_n S {{hold_p A} {inp S}}
dev $p 0.5 0.13 1 1.0 9.25 b {0.7} samp_n S {{inm S} {hold_m A}}
dev $n 0.5 0.13 1 3.2 9.25 b {0.7} samp S {{hold_m A} {inm S}}
rect nwell -2.0 7.2 2.0 9.85
tie n vdda S -1.6 1.6 7.7
tie p vssa A -6.8 6.8 10.4

# Input pair, common centroid about x = 0, with the tail device in the middle
foreach {x gate net hold} {-5.7 -0.44 di_p hold_p -2.6 0.44 di_m hold_m 2.6 -0.44 di_m hold_m 5.7 0.44 di_p hold_p} {
    dev $n 5 0.5 2 $x 16.6 b [list $gate] $hold A [list {tail B} [list $net B] {tail B}]
}
dev $n 5 0.13 2 0 16.6 t {-0.955 0.955} strobe B {{vssa {A2 A1 A}} {tail {B B2}} {vssa {A2 A1 A}}}

# Latch nmos pair
dev $n 2 0.5 1 -4.0 24.6 t {0} x_m C {{di_p B} {x_p C}}
dev $n 2 0.5 1 -1.6 24.6 t {0} x_p C {{di_m B} {x_m C}}
dev $n 2 0.5 1 1.6 24.6 t {0} x_p C {{x_m C} {di_m B}}
dev $n 2 0.5 1 4.0 24.6 t {0} x_m C {{x_p C} {di_p B}}

# Latch pmos pair above the nmos pair, and the reset switches
dev $p 1 0.13 1 -7.2 31.7 t {-0.7} strobe D {{di_p C} {vdda D}}
dev $p 1 0.13 1 -5.6 31.7 t {-0.7} strobe D {{x_p C} {vdda D}}
dev $p 1 0.5 1 -4.0 31.7 b {0} x_m C {{vdda D} {x_p C}}
dev $p 1 0.5 1 -1.6 31.7 b {0} x_p C {{vdda D} {x_m C}}
dev $p 1 0.5 1 1.6 31.7 b {0} x_p C {{x_m C} {vdda D}}
dev $p 1 0.5 1 4.0 31.7 b {0} x_m C {{x_p C} {vdda D}}
dev $p 1 0.13 1 5.6 31.7 t {0.7} strobe D {{vdda D} {x_m C}}
dev $p 1 0.13 1 7.2 31.7 t {0.7} strobe D {{vdda D} {di_m C}}
rect nwell -8.2 30.85 8.2 34.6
tie n vdda D -7.8 7.8 34.1

# SR latch and output stage, one column for each pmos and nmos pair
set column 0
foreach {wp wn gate pleft pright nleft} {
    0.5 0.3 x_p   x_p_n vdda  x_p_n
    1   0.3 x_p   set_a vdda  set
    1   0.3 x_m_n set   set_a set
    0.5 0.3 x_m   x_m_n vdda  x_m_n
    1   0.3 x_m   rst_a vdda  rst
    1   0.3 x_p_n rst   rst_a rst
    1   0.5 set   qb_a  vdda  qb
    1   0.5 q     qb    qb_a  qb
    1   0.5 rst   q_a   vdda  q
    1   0.5 qb    q     q_a   q
    2   1   qb    bit   vdda  bit
    2   1   q     q_dummy vdda q_dummy
} {
    set x [expr {12.6 + 1.6 * $column}]
    set pch [expr {$pright eq "vdda" ? "H" : "E"}]
    set gch [expr {$gate in {x_p x_m} ? "C" : "E"}]
    dev $p $wp 0.13 1 $x 34.6 b {-0.7} $gate $gch [list [list $pleft E] [list $pright $pch]]
    dev $n $wn 0.13 1 $x 23.3 t {-0.7} $gate $gch [list [list $nleft E] {vssa G}]
    incr column
}
rect nwell 11.4 33.25 31.2 36.8
tie p vssa G 11.8 30.8 22.1
tie n vdda H 11.8 30.8 36.3

# Links at the sides of the core, mirrored for the p and m halves. The shorter link of
# each pair gets a stub, so both have the same length. A third-metal vssa line outside the
# strobe links keeps them from coupling into the SR latch, which sits on one side only.
link hold_p -8.6 {K A} metal3 12.2
link hold_m 8.6 {K A}
link di_p -8.6 {B C}
link di_m 8.6 {B C} metal3 21.7
link strobe -9.3 {B D}
link strobe 9.3 {B D}
link vssa -10.2 {A C1 C2 C3} metal4 -4.75
link vssa 10.2 {A G C1 C2 C3} metal4 -4.75
link vssa -10.2 {A C3}
link vssa 10.2 {A C3}
link vdda -11.2 {S D} metal4
link vdda 11.2 {S D H} metal4

# Pair tracks that must match in length: mirrored extents about x = 0, or one common extent;
# their shields and second tail track cover the same span
set mirrored {A hold_p hold_m B di_p di_m}
set common {C x_p x_m}
set covers {A1,vssa {A,hold_p A,hold_m} A2,vssa {A,hold_p A,hold_m} B,tail {B,di_p B,di_m}
    B2,tail {B,di_p B,di_m} C1,vssa {C,x_p} C2,vssa {C,x_p} C3,vssa {C,x_p}}

# Hold capacitors: bottom plate tabs to the vssa columns, top plates up to the hold links
set mim [magic::gencell_makecell sg13g2::cap_cmim w 5.77 l 5.77]
load sabel_comp
foreach side {-1 1} {
    set xc [expr {4.0 * $side}]
    box values $xc 0 $xc 0
    getcell $mim child 0 0

    rect metal5 [expr {$xc - 0.6}] -4.9 [expr {$xc + 0.6}] -3.4
    square via4 $xc -4.5 0.1
    rect metal4 [expr {$xc - 0.3 * $side}] -4.75 [expr {10.45 * $side}] -4.25

    rect metal6 [expr {$xc - 0.9}] 2.0 [expr {$xc + 0.9}] 5.8
    rect metal5 [expr {$xc - 0.6}] 4.15 [expr {$xc + 0.6}] 5.55
    square via5 $xc 5.1 0.31
    square via4 $xc 4.45 0.1
    rect metal4 [expr {$xc - 0.3 * $side}] 4.25 [expr {8.7 * $side}] 4.65
    square via3 [expr {8.6 * $side}] 4.45 0.1
}

# Draw the tracks, the terminal wires and the links
foreach name [array names tracks] {
    set extent($name) {}
}
foreach terminal $terminals {
    lassign $terminal net chans x y
    foreach chan $chans {lappend extent($chan,$net) $x}
}
foreach l $links {
    lassign $l net x chans
    foreach chan $chans {lappend extent($chan,$net) $x}
}
foreach {chan a b} $mirrored {
    set both $extent($chan,$a)
    foreach x $extent($chan,$b) {lappend both [expr {-$x}]}
    set extent($chan,$a) $both
    set extent($chan,$b) {}
    foreach x $both {lappend extent($chan,$b) [expr {-$x}]}
}
# The x tracks run out to the left vssa column as they do on the right, so that both
# strobe links cross them
lappend extent(C,x_p) -10.2
foreach {chan a b} $common {
    set both [concat $extent($chan,$a) $extent($chan,$b)]
    set extent($chan,$a) $both
    set extent($chan,$b) $both
}
foreach {target sources} $covers {
    foreach source $sources {lappend extent($target) {*}$extent($source)}
}
foreach name [array names tracks] {
    if {$extent($name) eq {}} {continue}
    if {[string match K,* $name]} {continue}
    set y $tracks($name)
    set lo [expr {[tcl::mathfunc::min {*}$extent($name)] - 0.15}]
    set hi [expr {max([tcl::mathfunc::max {*}$extent($name)] + 0.15, $lo + 0.5)}]
    set start($name) $lo
    rect metal2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
}

foreach terminal $terminals {
    lassign $terminal net chans x y
    if {$y eq {}} {continue}
    set ys [list $y]
    foreach chan $chans {
        set ty $tracks($chan,$net)
        square via2 $x $ty 0.1
        lappend ys $ty
    }
    rect metal3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

foreach l $links {
    lassign $l net x chans layer extra
    set ys {}
    foreach chan $chans {
        set ty $tracks($chan,$net)
        lappend ys $ty
        if {$layer eq "metal3"} {
            if {![string match K* $chan]} {square via2 $x $ty 0.1}
        } else {
            stack24 $x $ty
        }
    }
    if {$extra ne {}} {lappend ys $extra}
    if {[llength $ys] < 2} {continue}
    set w [expr {$layer eq "metal3" ? 0.1 : 0.25}]
    rect $layer [expr {$x - $w}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + $w}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Ports
proc port_label {name x y layer} {
    box values $x [expr {$y - 0.01}] [expr {$x + 0.02}] [expr {$y + 0.01}]
    label $name c $layer
    port make
}
foreach {name chan} {inp S inm S samp S samp_n S strobe B bit E vdda D vssa A} {
    port_label $name [expr {$start($chan,$name) + 0.01}] $tracks($chan,$name) metal2
}

select top cell
gds write build/layout/sabel_comp.gds
quit -noprompt
