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

# Channels, from the bottom up. Each hold and di track has a neighbour of the same kind on
# its outer side (vssa shields, a second tail track), so that p and m see the same coupling.
# The x tracks are minimum-width fourth metal without shields, to keep the x nodes light.
# L serves the left half of the latch and C the right half and the SR latch.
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
track B di_p 21.9
track B di_m 22.9
track B2 tail 23.7

track L x_p 27.3
track L x_m 28.9
track C x_p 28.9
track C x_m 27.3

track D strobe 32.3
track D vdda 32.9

track G vssa 22.1
track E bit 25.1
track E q_dummy 25.1
track E qb 25.1
track E q 25.7
track E rst 26.3
track E x_m_n 26.9
track E x_p_n 29.3
track E set 29.9
track E set_a 30.5
track E rst_a 30.5
track E q_a 31.1
track E qb_a 31.1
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
foreach {x gate net hold} {-6.15 -0.59 di_p hold_p -2.95 0.59 di_m hold_m 2.95 -0.59 di_m hold_m 6.15 0.59 di_p hold_p} {
    dev $n 5 0.8 2 $x 16.6 b [list $gate] $hold A [list {tail B} [list $net B] {tail B}]
}
dev $n 5 0.13 4 0 16.6 t {-0.51 0.51} strobe B {{tail B} {vssa {A2 A1 A}} {tail {B B2}} {vssa {A2 A1 A}} {tail B}}

# Latch nmos pair. Each gate contact sits over the device's own source, away from the
# other x node's drain.
dev $n 2 0.35 1 -4.0 24.6 t {-0.365} x_m L {{di_p B} {x_p L}}
dev $n 2 0.35 1 -1.6 24.6 t {0.365} x_p L {{x_m L} {di_m B}}
dev $n 2 0.35 1 1.6 24.6 t {-0.365} x_p C {{di_m B} {x_m C}}
dev $n 2 0.35 1 4.0 24.6 t {0.365} x_m C {{x_p C} {di_p B}}

# Latch pmos pair above the nmos pair, and the reset switches
dev $p 1 0.13 1 -7.2 30.5 t {-0.7} strobe D {{di_p B} {vdda D}}
dev $p 1 0.13 1 -5.6 30.5 t {-0.7} strobe D {{x_p L} {vdda D}}
dev $p 1 0.5 1 -4.0 30.5 b {-0.44} x_m L {{vdda D} {x_p L}}
dev $p 1 0.5 1 -1.6 30.5 b {0.44} x_p L {{x_m L} {vdda D}}
dev $p 1 0.5 1 1.6 30.5 b {-0.44} x_p C {{vdda D} {x_m C}}
dev $p 1 0.5 1 4.0 30.5 b {0.44} x_m C {{x_p C} {vdda D}}
dev $p 1 0.13 1 5.6 30.5 t {0.7} strobe D {{vdda D} {x_m C}}
dev $p 1 0.13 1 7.2 30.5 t {0.7} strobe D {{vdda D} {di_m B}}
rect nwell -8.2 29.65 8.2 33.4
tie n vdda D -7.8 7.8 32.9

# SR latch and output stage, one column for each pmos and nmos pair. The six input columns
# are mirrored about their middle, so that x_p and x_m see the same neighbours.
foreach {x wp wn gate pleft pright nleft flip} {
    14.35 0.5 0.3 x_p   x_p_n vdda  x_p_n   0
    17.05 1   0.3 x_p   set_a vdda  set     0
    18.85 1   0.3 x_m_n set   set_a set     0
    20.65 1   0.3 x_p_n rst   rst_a rst     1
    22.45 1   0.3 x_m   rst_a vdda  rst     1
    25.15 0.5 0.3 x_m   x_m_n vdda  x_m_n   1
    31.1  1   0.5 set   qb_a  vdda  qb      0
    32.9  1   0.5 q     qb    qb_a  qb      0
    34.7  1   0.5 rst   q_a   vdda  q       0
    36.5  1   0.5 qb    q     q_a   q       0
    38.3  2   1   qb    bit   vdda  bit     0
    40.1  2   1   q     q_dummy vdda q_dummy 0
} {
    set gch [expr {$gate in {x_p x_m} ? "C" : "E"}]
    set pstrips {}
    foreach net [list $pleft $pright] {
        lappend pstrips [list $net [expr {$net eq "vdda" ? "H" : "E"}]]
    }
    set nstrips [list [list $nleft E] {vssa G}]
    # x gate contacts stand further off, so that their long lines keep clear of the strips
    set offset [expr {$gch eq "C" ? -1.35 : -0.9}]
    if {$flip} {
        set pstrips [lreverse $pstrips]
        set nstrips [lreverse $nstrips]
        set offset [expr {-$offset}]
    }
    dev $p $wp 0.13 1 $x 34.6 b [list $offset] $gate $gch $pstrips
    dev $n $wn 0.13 1 $x 23.3 t [list $offset] $gate $gch $nstrips
}
rect nwell 11.4 33.25 41.3 36.8
tie p vssa G 11.8 40.9 22.1
tie n vdda H 11.8 40.9 36.3

# Links at the sides of the core, mirrored for the p and m halves. The shorter link of
# each pair gets a stub, so both have the same length. A third-metal vssa line outside the
# strobe links keeps them from coupling into the SR latch, which sits on one side only.
link hold_p -8.6 {K A} metal3 12.2
link hold_m 8.6 {K A}
link di_m 7.46 {B} metal3 21.9
link strobe -9.3 {B D}
link strobe 9.3 {B D}
link vssa -10.2 {A} metal4 -4.75
link vssa 10.2 {A G} metal4 -4.75
link vssa -10.2 {A} metal3 29.9
link vssa 10.2 {A} metal3 29.9
link vdda -11.2 {S D} metal4
link vdda 10.7 {S D H}

# vdda and vssa lines beside the x_m input columns, mirroring those beside the x_p columns
link vdda 28.8 {S H}
link vssa 29.3 {G} metal3 29.9

# rst sits below the x tracks and set above them, mirrored about their middle. The rst
# strip of the x_m input gate gets a stub up to the set level, so that it crosses the x
# tracks as the set strip of the x_p input gate does.
link rst 22.705 {E} metal3 29.9

# Pair tracks that must match in length: mirrored extents about x = 0, or one common extent;
# their shields and second tail track cover the same span
set mirrored {A hold_p hold_m B di_p di_m}
set common {E x_p_n x_m_n}
set covers {A1,vssa {A,hold_p A,hold_m} A2,vssa {A,hold_p A,hold_m} B,tail {B,di_p B,di_m}
    B2,tail {B,di_p B,di_m}}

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
# set and rst both run out under all four x input gates
lappend extent(E,set) 12.85
lappend extent(E,rst) 12.85

# The x tracks change places at x = 0, so that each is as often next to the nwell as to
# the nmos side. x_p jogs up on fourth metal, x_m crosses over it on fifth.
lappend extent(L,x_p) 0
lappend extent(L,x_m) -1.0 -5.86
lappend extent(C,x_p) 0
lappend extent(C,x_m) 1.0
set far [tcl::mathfunc::max {*}$extent(C,x_p) {*}$extent(C,x_m)]
lappend extent(C,x_p) $far
lappend extent(C,x_m) $far
rect metal4 -0.1 27.15 0.1 29.05
foreach {x y} {-1.0 28.9 1.0 27.3} {square via4 $x $y 0.1}
rect metal5 -1.1 28.0 -0.9 29.05
rect metal5 -1.1 28.0 1.1 28.2
rect metal5 0.9 27.15 1.1 28.2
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
    set half [expr {$name in {C,x_p C,x_m L,x_p L,x_m B,di_p B,di_m} ? 0.1 : 0.15}]
    set layer [expr {[regexp {^[CL],} $name] ? "metal4" : "metal2"}]
    rect $layer $lo [expr {$y - $half}] $hi [expr {$y + $half}]
}

foreach terminal $terminals {
    lassign $terminal net chans x y
    if {$y eq {}} {continue}
    set ys [list $y]
    foreach chan $chans {
        set ty $tracks($chan,$net)
        square [expr {$chan in {C L} ? "via3" : "via2"}] $x $ty 0.1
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
            if {$chan in {C L}} {
                square via3 $x $ty 0.1
            } elseif {![string match K* $chan]} {
                square via2 $x $ty 0.1
            }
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
