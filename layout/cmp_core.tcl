# cmp_core (sa_latch + trim_dac): the kit's pcells placed by magic::gencell, wired by paint.
# make layout, or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cmp_core.tcl
# writes build/layout/cmp_core.mag (with its pcells) and cmp_core.gds

# sizes in um; a split device is drawn as parallel units of w/2
set in_w 4.8  ; set in_l 0.75   ;# XM1 XM2: cross-quad, 2 units each
set tl_w 1.0  ; set tl_l 0.13   ;# XMT: 2 units
set xp_w 3.0  ; set xp_l 0.6    ;# XM3 XM4: 2 units each
set xn_w 1.0  ; set xn_l 0.3    ;# XM5 XM6: 2 units each
set rs_w 0.15 ; set rs_l 0.13   ;# XM7..XM10
set b1n_w 0.15; set b1p_w 0.3   ;# XB1 XB5, XB2 XB6
set b2n_w 0.3 ; set b2p_w 0.6   ;# XB3 XB7, XB4 XB8
set b_l 0.13
set mim [expr {[info exists env(LAYOUT_MIM)] ? $env(LAYOUT_MIM) : 0}]   ;# XCP XCQ drawn (1) or not (0)
set mim_w 1.95                  ;# XCP XCQ, square
set du_w 0.15 ; set du_l 0.21   ;# dac units XQ XR XTH, fingers of shared strips
set dn_w 0.15 ; set dp_w 0.15; set dd_l 0.13   ;# dac bit drivers XN* XP*

set TP 0.5   ;# track pitch
set CP 1.2
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
drc off
load cmp_core -force

# ---- drawing helpers
proc f {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {t x y {h 0.1}} {rect $t [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}
proc mv {dx dy} {
    if {$dx > 0} {move e [f $dx]} elseif {$dx < 0} {move w [f [expr {-$dx}]]}
    if {$dy > 0} {move n [f $dy]} elseif {$dy < 0} {move s [f [expr {-$dy}]]}
}
# a device centred on x; g 1: gate contact on top, bottom edge at y; g -1: gate below, top edge at y
# right of the axis drawn mirrored, so that mirrored pairs have mirrored wiring
proc place {name model w l x y g} {
    set tb [expr {$g > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 {*}$tb
    select cell $name
    if {$x > 0.01} {sideways; select cell $name}
    lassign [box values] x1 y1 x2 y2
    mv [expr {$x-($x1+$x2)/2.0}] [expr {$g > 0 ? $y-$y1 : $y-$y2}]
    select clear
    foreach t {D G S} {findlabel $name/$t; set ::T($name,$t) [lrange [box values] 0 1]}
    set ::T($name,g) $g
    lappend ::ROW $name
}
# move the devices placed since the last call by dy
proc shiftrow {dy} {
    foreach n $::ROW {
        select cell $n; mv 0 $dy; select clear
        foreach t {D G S} {lset ::T($n,$t) 1 [expr {[lindex $::T($n,$t) 1]+$dy}]}
    }
    set ::ROW {}
}
# extreme via1 height of a row's terminals
proc vy {names t op} {
    set ys {}
    foreach n $names {
        set s [expr {$t eq "G" ? $::T($n,g) : -$::T($n,g)}]
        lappend ys [expr {[lindex $::T($n,$t) 1]+0.1*$s}]
    }
    return [tcl::mathfunc::$op {*}$ys]
}
# tracks: an element of nets is one net, several whose pieces never overlap, or a/b: a left of the axis, b right
proc chan {name y0 dir nets {layer metal3}} {
    set ::L($name) $layer
    set k 0
    foreach group $nets {
        set y [expr {$y0+$dir*$k*$::TP}]
        if {[string match */* $group]} {
            lassign [split $group /] a b
            set ::Y($name,$a,L) $y; set ::S($name,$a,L) L
            set ::Y($name,$b,R) $y; set ::S($name,$b,R) R
        } else {
            foreach n $group {foreach sd {L R} {set ::Y($name,$n,$sd) $y; set ::S($name,$n,$sd) A}}
        }
        incr k
    }
    return [expr {$y0+$dir*($k-1)*$::TP}]
}
proc hit {ch net seg x y} {lappend ::H($ch|$net|$seg) $x; set ::YK($ch|$net|$seg) $y}
proc side {x} {expr {$x < 0 ? "L" : "R"}}
# metal1 tab and via1 beside a contact at x y, on side s
proc tab {x y s} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.08*$s}] [expr {$x+0.13}] [expr {$y+0.3*$s}]
    via via1 $x [expr {$y+0.1*$s}]
}
# terminal to its track: metal1 tab, via1, metal2 stub, via2
proc to {name t ch net {seg ""}} {
    lassign $::T($name,$t) x y
    set s [expr {$t eq "G" ? $::T($name,g) : -$::T($name,g)}]
    set yv [expr {$y+0.1*$s}]
    tab $x $y $s
    set sd [side $x]
    set yt $::Y($ch,$net,$sd)
    if {$seg eq ""} {set seg $::S($ch,$net,$sd)}
    if {$::L($ch) eq "metal3"} {
        rect metal2 [expr {$x-0.1}] [expr {$yv-0.15*$s}] [expr {$x+0.1}] [expr {$yt+0.15*$s}]
        via via2 $x $yt
    }
    hit $ch $net $seg $x $yt
}
# metal4 riser on x through the tracks of net in chans (ch, ch/seg or ch/seg/track), from y1 to y2 at least;
# a channel without such a track on this side is passed
proc riser {net x chans {y1 {}} {y2 {}}} {
    set ys [concat $y1 $y2]
    set sd [side $x]
    foreach c $chans {
        lassign [split $c /] ch seg key
        if {$key eq ""} {set key $net}
        if {![info exists ::Y($ch,$key,$sd)]} {continue}
        if {$seg eq ""} {set seg $::S($ch,$key,$sd)}
        set yt $::Y($ch,$key,$sd)
        if {$::L($ch) eq "metal2"} {via via2 $x $yt; via metal3 $x $yt 0.2}
        via via3 $x $yt
        if {$::RL eq "metal5"} {rect metal4 [expr {$x-0.15}] [expr {$yt-0.25}] [expr {$x+0.15}] [expr {$yt+0.25}]; via via4 $x $yt}
        hit $ch $key $seg $x $yt
        lappend ys $yt
    }
    rect $::RL [expr {$x-0.1}] [expr {[tcl::mathfunc::min {*}$ys]-0.15}] [expr {$x+0.1}] [expr {[tcl::mathfunc::max {*}$ys]+0.15}]
}
set RL metal4
# via stack from metal1 to metal4 with pads
proc stack {x y} {
    via metal1 $x $y 0.15
    via via1 $x $y
    via metal2 $x $y 0.2
    via via2 $x $y
    via metal3 $x $y 0.2
    via via3 $x $y
}
# substrate (psd) or well (nsd) tie strip along x at y
proc tie {d x1 x2 y} {
    rect [expr {$d eq "p" ? "psd" : "nsd"}] $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    rect [expr {$d eq "p" ? "psc" : "nsc"}] [expr {$x1+0.07}] [expr {$y-0.08}] [expr {$x2-0.07}] [expr {$y+0.08}]
    rect metal1 [expr {$x1+0.02}] [expr {$y-0.08}] [expr {$x2-0.02}] [expr {$y+0.08}]
}
proc tiev {d x y1 y2} {
    rect [expr {$d eq "p" ? "psd" : "nsd"}] [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    rect [expr {$d eq "p" ? "psc" : "nsc"}] [expr {$x-0.08}] [expr {$y1+0.07}] [expr {$x+0.08}] [expr {$y2-0.07}]
    rect metal1 [expr {$x-0.08}] [expr {$y1+0.02}] [expr {$x+0.08}] [expr {$y2-0.02}]
}
proc pin {name layer x y} {
    box [f [expr {$x-0.1}]] [f [expr {$y-0.1}]] [f [expr {$x+0.1}]] [f [expr {$y+0.1}]]
    label $name c $layer
    port make
}
# devices of a row: {name model w l D G S}; centred on 0 at pitch
proc row {specs pitch y g} {
    set n [llength $specs]
    set i 0
    foreach sp $specs {
        lassign $sp name model w l
        place $name $model $w $l [expr {($i-($n-1)/2.0)*$pitch}] $y $g
        incr i
    }
}
proc wire {specs gch sch} {
    foreach sp $specs {
        lassign $sp name model w l d g s
        to $name D $sch $d; to $name G $gch $g; to $name S $sch $s
    }
}
proc names {specs} {lmap sp $specs {lindex $sp 0}}

# latch rows: nmos, pmos, two rows of the input quad; p side left, q side right
# cross pairs a b | a b and the tail in two units: each device's mirror is its partner
set nrow [list \
    [list XB3 sg13_lv_nmos $b2n_w $b_l outp dpb vss] [list XB1 sg13_lv_nmos $b1n_w $b_l dpb dp vss] \
    [list XM7 sg13_lv_nmos $rs_w $rs_l dp clk vss] [list XM9 sg13_lv_nmos $rs_w $rs_l p clk vss] \
    [list DN1 sg13_lv_nmos [expr {$xn_w/2}] $xn_l vss vss vss] \
    [list XM5a sg13_lv_nmos [expr {$xn_w/2}] $xn_l dn dp vss] [list XM6a sg13_lv_nmos [expr {$xn_w/2}] $xn_l dp dn vss] \
    [list XM5b sg13_lv_nmos [expr {$xn_w/2}] $xn_l dn dp vss] [list XM6b sg13_lv_nmos [expr {$xn_w/2}] $xn_l dp dn vss] \
    [list DN2 sg13_lv_nmos [expr {$xn_w/2}] $xn_l vss vss vss] \
    [list XM10 sg13_lv_nmos $rs_w $rs_l q clk vss] [list XM8 sg13_lv_nmos $rs_w $rs_l dn clk vss] \
    [list XB5 sg13_lv_nmos $b1n_w $b_l dnb dn vss] [list XB7 sg13_lv_nmos $b2n_w $b_l outn dnb vss]]
set xrow [list \
    [list XB4 sg13_lv_pmos $b2p_w $b_l outp dpb vdd] [list XB2 sg13_lv_pmos $b1p_w $b_l dpb dp vdd] \
    [list DP1 sg13_lv_pmos [expr {$xp_w/2}] $xp_l vdd vdd vdd] \
    [list XM3a sg13_lv_pmos [expr {$xp_w/2}] $xp_l dn dp p] [list XM4a sg13_lv_pmos [expr {$xp_w/2}] $xp_l dp dn q] \
    [list XMTa sg13_lv_pmos [expr {$tl_w/2}] $tl_l tail clk vdd] [list XMTb sg13_lv_pmos [expr {$tl_w/2}] $tl_l tail clk vdd] \
    [list XM3b sg13_lv_pmos [expr {$xp_w/2}] $xp_l dn dp p] [list XM4b sg13_lv_pmos [expr {$xp_w/2}] $xp_l dp dn q] \
    [list DP2 sg13_lv_pmos [expr {$xp_w/2}] $xp_l vdd vdd vdd] \
    [list XB6 sg13_lv_pmos $b1p_w $b_l dnb dn vdd] [list XB8 sg13_lv_pmos $b2p_w $b_l outn dnb vdd]]
set iw [expr {$in_w/2}]
set i2row [list [list DI1 sg13_lv_pmos $iw $in_l vdd vdd vdd] [list XM2b sg13_lv_pmos $iw $in_l q inn tail] \
    [list XM1b sg13_lv_pmos $iw $in_l p inp tail] [list DI2 sg13_lv_pmos $iw $in_l vdd vdd vdd]]
set i1row [list [list DI3 sg13_lv_pmos $iw $in_l vdd vdd vdd] [list XM1a sg13_lv_pmos $iw $in_l p inp tail] \
    [list XM2a sg13_lv_pmos $iw $in_l q inn tail] [list DI4 sg13_lv_pmos $iw $in_l vdd vdd vdd]]
proc pitch {specs} {
    set m 0
    foreach sp $specs {set m [expr {max($m, [lindex $sp 3])}]}
    return [expr {max(1.2, ceil(($m+1.05)*20)/20.0)}]
}
proc half {specs} {expr {[llength $specs]/2.0*[pitch $specs]}}
set ROW {}
set XS [expr {8.5*$CP}]   ;# vss risers
set XV [expr {max($XS, [half $nrow], [half $xrow], [half $i1row])+1.2}]   ;# vdd risers
set XT [expr {$XV+0.3}]   ;# well ties
set XW [expr {$XV+0.6}]   ;# wells

# ---- dac bit drivers: nmos row over pmos row, gates joined straight through
set slices {{th thn thp T} {t0 b0n b0q 0} {t1 b1n b1q 1} {t2 b2n b2q 2} {t3 b3n b3q 3} {t4 b4n b4q 4} {t5 b5n b5q 5}}
set DP [expr {max(1.2, ceil(($dd_l+1.05)*20)/20.0)}]
set pd {}; set nd {}
foreach sl $slices {
    lassign $sl in mid o k
    lappend pd [list XP${k}A sg13_lv_pmos $dp_w $dd_l $mid $in vdd] [list XP${k}B sg13_lv_pmos $dp_w $dd_l $o $mid vdd]
    lappend nd [list XN${k}A sg13_lv_nmos $dn_w $dd_l $mid $in vss] [list XN${k}B sg13_lv_nmos $dn_w $dd_l $o $mid vss]
}
set mids {b0n b1n b2n b3n b4n b5n thn}
set outs {thp b0q b1q b2q b3q b4q b5q}
row $pd $DP 0 1
set ROW {}
set y [vy [names $pd] S min]
set ysdp [chan sdp [expr {$y-0.6}] -1 [concat vdd $outs $mids]]
set y [vy [names $pd] G max]
set ynd [expr {$y+0.55}]
tie n -$XT $XT $ynd
set ygd [chan gd [expr {$ynd+0.5}] 1 $mids]
rect nwell -$XW 0 $XW [expr {$ynd+0.45}]
row $nd $DP 0 -1
shiftrow [expr {$ygd+0.6-[vy [names $nd] G min]}]
set ybus0 [expr {[vy [names $nd] S max]+0.6}]
set ybus [chan bus $ybus0 1 {vss thn thp b0q b0n b1q b1n b2q b2n b3q b3n b4q b4n b5q b5n}]
foreach sp $pd {lassign $sp name m w l d g s; to $name D sdp $d; to $name S sdp $s}
foreach sp $nd {lassign $sp name m w l d g s; to $name D bus $d; to $name S bus $s}
# straight gate lines nmos to pmos; b*n lands on its gd track
foreach sl $slices {
    lassign $sl in mid o k
    foreach {u net} [list A $in B $mid] {
        lassign $::T(XP${k}$u,G) x yp
        set yn [lindex $::T(XN${k}$u,G) 1]
        tab $x $yp 1; tab $x $yn -1
        rect metal2 [expr {$x-0.1}] [expr {$yp-0.05}] [expr {$x+0.1}] [expr {$yn+0.05}]
        if {$u eq "B"} {via via2 $x $::Y(gd,$mid,L); hit gd $mid A $x $::Y(gd,$mid,L)} else {pin $in metal2 $x $::Y(gd,b3n,L)}
    }
}

# ---- dac array: per row a p strip and a q strip, mirrored about x = 0; each unit a finger of its strip
# rows from the bottom p|q q|p q|p p|q; slot 0 (inner end) holds the row's odd unit; dummy rows below and above
set nf 16
set pat {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5}   ;# slots 1..15
set rows {{L 1 1} {R 0 0} {R 1 1} {L th tw}}   ;# p side, odd unit of p, of q
set gc [expr {$du_w < 0.3 ? 0.14 : 0.11}]
set fp [expr {ceil(($du_l+2*$gc+0.16)*100-1e-6)/100.0}]   ;# finger pitch
set hw [expr {$du_w/2.0}]; set ph [expr {max($hw, 0.15)}]
set xdi [expr {$du_l/2+0.1}]                             ;# inner dummy poly
set x0 [expr {$xdi+$fp/2+0.22+$du_l/2}]                  ;# slot 0
set xe [expr {$x0+($nf-0.5)*$fp+0.15}]                   ;# diffusion end
set xdo [expr {$xe+0.07+$du_l/2}]                        ;# outer dummy poly
set sb [expr {$hw+0.23}]      ;# strap top below the channel
set yg [expr {$ph+0.27}]      ;# gate contacts above it
set TPd 0.45
set RP [expr {ceil(($yg+0.6+4*$TPd+0.55+$sb+0.08)*20)/20.0}]
proc xs {sgn i} {expr {$sgn*($::x0+$i*$::fp)}}
# a dac gate of exactly du_l centred on x within half a grid step; mirrored about x = 0
proc gate {layer x y1 y2} {
    set a [expr {round((abs($x)-$::du_l/2)*200.0+1e-6)/200.0}]
    set b [expr {$a+$::du_l}]
    if {$x < 0} {set t $a; set a [expr {-$b}]; set b [expr {-$t}]}
    rect $layer $a $y1 $b $y2
}
# diffusion, contacts and their metal1 down to ys; fingers from yp1 to yp2, gate contacts at ypc if given
proc strip {sgn yc ys yp1 yp2 {ypc {}}} {
    global nf fp hw ph du_l
    rect ndiff [xs $sgn -0.5] [expr {$yc-$hw}] [xs $sgn [expr {$nf-0.5}]] [expr {$yc+$hw}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [xs $sgn [expr {$i-0.5}]]
        rect ndiff [expr {$x-0.15}] [expr {$yc-$ph}] [expr {$x+0.15}] [expr {$yc+$ph}]
        if {$ys < $yc} {set y1 $ys; set y2 [expr {$yc+0.13}]} else {set y1 [expr {$yc-0.13}]; set y2 $ys}
        rect metal1 [expr {$x-0.08}] $y1 [expr {$x+0.08}] $y2
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [xs $sgn $i]
        gate poly $x $yp1 $yp2
        if {$ypc ne ""} {rect poly [expr {$x-0.15}] [expr {$ypc-0.15}] [expr {$x+0.15}] [expr {$ypc+0.15}]}
        gate nmos $x [expr {$yc-$hw}] [expr {$yc+$hw}]
    }
    for {set i 0} {$i <= $nf} {incr i} {via ndiffc [xs $sgn [expr {$i-0.5}]] $yc 0.08}
    if {$ypc ne ""} {for {set i 0} {$i < $nf} {incr i} {via polycont [xs $sgn $i] $ypc 0.08}}
}
# dummy row at yc, all on vss: gates joined by a poly bar on side d (-1 below, 1 above), strap beyond it
proc drow {yc d} {
    global ph hw xdo XS
    set yb [expr {$yc+$d*($ph+0.25)}]
    set ys [expr {$yb+$d*0.4}]
    foreach sgn {-1 1} {strip $sgn $yc $ys [expr {$yc-$d*($hw+0.18)}] $yb}
    rect poly [expr {-$xdo-0.4}] [expr {$yb-0.15}] [expr {$xdo+0.4}] [expr {$yb+0.15}]
    set xm [expr {max($XS+0.15, $xdo+0.38)}]
    rect metal1 -$xm [expr {$ys-0.08*$d}] $xm [expr {$ys+0.08*$d}]
    foreach sgn {-1 1} {
        set x [expr {$sgn*($xdo+0.25)}]
        rect metal1 [expr {$x-0.13}] [expr {min($yb,$ys)-0.08}] [expr {$x+0.13}] [expr {max($yb,$ys)+0.08}]
        via polycont $x $yb 0.08
        stack [expr {$sgn*$XS}] [expr {$ys+0.08*$d}]
    }
    return [expr {$ys+0.16*$d}]
}
set ysd0 [expr {$ybus+0.52}]
set yd0 [expr {$ysd0+0.16+0.2+0.25+$ph}]
drow $yd0 -1
set yc0 [expr {$yd0+0.13+0.25+0.15+0.08+$sb}]
set TP0 $TP; set TP $TPd
set r 0
foreach rw $rows {
    lassign $rw pside op oq
    set yc [expr {$yc0+$r*$RP}]
    set ysc [expr {$yc-$sb-0.08}]
    set ::YS($r) $ysc
    set on [dict get {1 b1n 0 b0n th thp} $op]; set oqn [dict get {1 b1q 0 b0q tw tw} $oq]
    set tr {}
    foreach k {5 4 3 2} {lappend tr [expr {$pside eq "L" ? "b${k}n/b${k}q" : "b${k}q/b${k}n"}]}
    lappend tr [expr {$pside eq "L" ? "$on/$oqn" : "$oqn/$on"}]
    chan g$r [expr {$yc+$yg+0.1+0.5}] 1 $tr
    foreach sgn {-1 1} {
        set sd [expr {$sgn < 0 ? "L" : "R"}]
        set node [expr {$sd eq $pside ? "p" : "q"}]
        strip $sgn $yc [expr {$yc-$sb-0.16}] [expr {$yc-$hw-0.18}] [expr {$yc+$yg}] [expr {$yc+$yg}]
        rect metal1 [xs $sgn -0.5] [expr {$yc-$sb-0.16}] [xs $sgn [expr {$nf-0.5}]] [expr {$yc-$sb}]
        if {$op eq "th" && $node eq "p"} {
            # as much metal1 on p as the twin's tie puts on q (magic reports a node's metal1 as its junction)
            set xo [expr {$sgn*([xs 1 [expr {$nf-0.5}]]+0.08+$yg+$fp/2)}]
            rect metal1 [xs $sgn [expr {$nf-0.5}]] [expr {$yc-$sb-0.16}] $xo [expr {$yc-$sb}]
        }
        set i 0
        foreach k [concat odd $pat] {
            set x [xs $sgn $i]
            if {$k eq "odd"} {set net [expr {$node eq "p" ? $on : $oqn}]} else {set net b$k[expr {$node eq "p" ? "n" : "q"}]}
            if {$net eq "tw"} {
                # the twin of the search unit: gate on q
                set xc [xs $sgn -0.5]
                rect metal1 [expr {$xc-0.08}] $yc [expr {$xc+0.08}] [expr {$yc+$yg+0.08}]
                rect metal1 [expr {min($xc,$x)-0.08}] [expr {$yc+$yg-0.08}] [expr {max($xc,$x)+0.13}] [expr {$yc+$yg+0.08}]
            } else {
                set nm U${r}_${sd}_$i
                set T($nm,G) [list $x [expr {$yc+$yg}]]; set T($nm,g) 1
                to $nm G g$r $net
            }
            incr i
        }
    }
    incr r
}
set TP $TP0
set yd1 [expr {$yc0+4*$RP}]
set ytop [drow $yd1 1]
# p's halves join under the bottom row, q's over the top row, at mirrored heights
set yp [expr {$YS(0)-0.6}]
set yq [expr {$yd0+$yd1-$yp}]
foreach x [list $xdi $xdo] {
    foreach sgn {-1 1} {gate poly [expr {$sgn*$x}] [expr {$yd0-$ph-0.25}] [expr {$yd1+$ph+0.25}]}
}
# collectors: left slots, the right ones the mirror nets; up past the q bar as down past the p bar
set slots {1.1 thp 1.55 b0q 2.0 b1n 2.45 b1q 4.5 b2n 6.5 b2q 6.95 b3n 7.4 b3q 7.85 b4n 8.3 b4q 8.75 b5n 9.2 b5q}
proc mirn {n} {
    if {$n eq "thp"} {return tw}
    return [string range $n 0 end-1][string map {q n n q} [string index $n end]]
}
set rnets [lmap {x n} $slots {mirn $n}]
foreach {x net} $slots rn $rnets {
    foreach {sgn nn} [list 1 $rn -1 $net] {
        if {$nn eq "tw"} {continue}
        set more {}
        if {$sgn > 0 || $nn ni $rnets} {
            set more sdp
            if {[string match b?n $nn]} {lappend more gd}
        }
        riser $nn [expr {$sgn*$x}] [concat g0 g1 g2 g3 bus $more] {} [expr {$yq+0.45}]
    }
}
riser thn [expr {-0.5*$CP}] {bus gd sdp}

# ---- latch over the array
# joins above the array: dp and dn between vss shields; in the latch a net's mirror shares its track
set yj [chan jn [expr {$ytop+0.6}] 1 {vss.b dp vss dn vss.t}]
set sn {outp/outn dp/dn dpb/dnb dn/dp vss p/q}
set yl [expr {$yj+0.6+([llength $sn]-1)*$TP}]
row $nrow [pitch $nrow] 0 1
shiftrow [expr {$yl+0.6-[vy [names $nrow] S min]}]
chan sn $yl -1 $sn
set ygn [chan gn [expr {[vy [names $nrow] G max]+0.6}] 1 {dp/dn dpb/dnb dn/dp clk vss}]
set sx {outp/outn dp/dn dpb/dnb dn/dp vdd p/q tail q/p}
set ytn [expr {$ygn+0.6}]
tie n -$XT $XT $ytn
set ynw0 [expr {$ytn-0.45}]
set yl [expr {$ytn+0.6+([llength $sx]-1)*$TP}]
row $xrow [pitch $xrow] 0 1
shiftrow [expr {$yl+0.6-[vy [names $xrow] S min]}]
chan sx $yl -1 $sx
set ygx [chan gx [expr {[vy [names $xrow] G max]+0.6}] 1 {dp/dn dpb/dnb dn/dp clk vdd}]
set yl [expr {$ygx+0.6+2*$TP}]
row $i2row [pitch $i2row] 0 1
shiftrow [expr {$yl+0.6-[vy [names $i2row] S min]}]
chan si2 $yl -1 {vdd q/p tail}
set ygi2 [chan gi2 [expr {[vy [names $i2row] G max]+0.6}] 1 {inn/inp vdd inn.j}]
set yl [expr {$ygi2+0.6+2*$TP}]
row $i1row [pitch $i1row] 0 1
shiftrow [expr {$yl+0.6-[vy [names $i1row] S min]}]
chan si1 $yl -1 {vdd p/q tail}
set ygi1 [chan gi1 [expr {[vy [names $i1row] G max]+0.6}] 1 {inp/inn vdd inp.j}]
set ytt [expr {$ygi1+0.6}]
tie n -$XT $XT $ytt
rect nwell -$XW $ynw0 $XW [expr {$ytt+0.45}]
wire $nrow gn sn
wire $xrow gx sx
wire $i2row gi2 si2
wire $i1row gi1 si1
# the quad puts inp left in one row and right in the other: a riser each side, joined on inp.j
foreach {net x} {inp -1.0 inn 1.0 inn -2.5 inp 2.5} {riser $net $x [list gi1 gi2 gi1//$net.j gi2//$net.j]}
riser tail 0 {si1 si2 sx}
foreach x {-2.0 2.0} {riser clk $x {gx gn}}
foreach {net x} {dp -3.0 dn 3.0 dn -6.0 dp 6.0} {riser $net $x {jn gx sx gn sn} $Y(jn,dp,L)}
foreach {net x} {dpb -4.0 dnb 4.0} {riser $net $x {gx sx gn sn}}
riser outp -5.0 {sx sn}
riser outn 5.0 {sx sn}

# ---- p and q: a riser each side near the latch's terminals, down onto the straps of their strips
set lat {jn sn sx si2 si1}
set RPQ {p -3.5 {0 3} q 3.5 {0 3} q -5.5 {1 2} p 5.5 {1 2}}
foreach {net x rs} $RPQ {
    set c1 [expr {$x0+(floor((abs($x)-$x0)/$fp+0.5)-0.5)*$fp}]
    set c2 [expr {$c1+$fp}]
    foreach r $rs {
        stack $x $YS($r)
        rect metal4 [expr {$x-0.15}] [expr {$YS($r)-0.25}] [expr {$x+0.15}] [expr {$YS($r)+0.25}]
        via via4 $x $YS($r)
        rect metal1 [expr {($x < 0 ? -1 : 1)*($c1-0.08)}] [expr {$YS($r)-0.15}] [expr {($x < 0 ? -1 : 1)*($c2+0.08)}] [expr {$YS($r)+0.15}]
    }
}
# ---- integration caps over the quad (if drawn): bottom plates on vss, top plates over the inner risers
set yland [expr {$ytt+1.0}]
set ytop2 [expr {$ytt+0.3}]
if {$mim} {
    set m [expr {$mim_w+1.2}]
    set ycap [expr {$yland+0.31+0.4+$m/2.0}]
    foreach {name s} {XCP -1 XCQ 1} {
        set xc [expr {$s*3.5}]
        box [f $xc] [f $ycap] [f $xc] [f $ycap]
        magic::gencell sg13g2::cap_cmim $name w $mim_w l $mim_w wmin 1.14 lmin 1.14
        select cell $name
        lassign [box values] x1 y1 x2 y2
        mv [expr {$xc-($x1+$x2)/2.0}] [expr {$ycap-($y1+$y2)/2.0}]
        select clear
        via via5 $xc $yland 0.31
        via metal5 $xc $yland 0.41
        rect metal6 [expr {$xc-0.82}] [expr {$yland-0.82}] [expr {$xc+0.82}] [expr {$ycap}]
        rect metal5 [expr {$s*($XS+0.3)}] [expr {$ycap-0.5}] [expr {$xc+$s*($m/2.0-0.1)}] [expr {$ycap+0.5}]
        via via4 [expr {$s*$XS}] $ycap
    }
    set ytop2 [expr {$ycap+$m/2.0}]
}
# the halves of p and q join across the dac's dummy rows
foreach {net y} [list p $yp q $yq] {
    set xa [expr {$net eq "p" ? -3.5 : -5.5}]
    rect metal5 [expr {$xa-0.1}] [expr {$y-0.15}] [expr {$xa+9.1}] [expr {$y+0.15}]
}
set RL metal5
foreach {net x rs} $RPQ {
    set y1 [expr {$net eq "p" ? $yp : $x > 0 ? $yp+0.45 : $YS(0)}]
    riser $net $x $lat $y1 [expr {$mim && abs($x) < 4 ? $yland : {}}]
}
set RL metal4
# p passes under the q bar on metal4, and q under the p bar alike
foreach {x y} [list -3.5 $yq 3.5 $yp] {
    box [f [expr {$x-0.1}]] [f [expr {$y-0.4}]] [f [expr {$x+0.1}]] [f [expr {$y+0.4}]]
    erase metal5
    rect metal5 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    rect metal4 [expr {$x-0.15}] [expr {$y-0.7}] [expr {$x+0.15}] [expr {$y+0.7}]
    via via4 $x [expr {$y+0.55}]
    if {$x < 0} {via via4 $x [expr {$y-0.55}]}
}

# ---- supplies, substrate ring
set XR [expr {max($XV+1.5, $xdo+1.0)}]
set yrb [expr {$ysdp-0.8}]
set yrt [expr {$ytop2+0.8}]
tie p [expr {-$XR-0.15}] [expr {$XR+0.15}] $yrb
tie p [expr {-$XR-0.15}] [expr {$XR+0.15}] $yrt
tiev p [expr {-$XR}] [expr {$yrb-0.15}] [expr {$yrt+0.15}]
tiev p $XR [expr {$yrb-0.15}] [expr {$yrt+0.15}]
set vs {bus jn//vss.b jn jn//vss.t gn sn}
foreach s {-1 1} {
    set x [expr {$s*$XS}]
    riser vss $x [string map [list dX d[expr {$s > 0 ? "R" : "L"}]] $vs] $yrb $yrt
    stack $x $yrb
    stack $x $yrt
    set x [expr {$s*$XV}]
    riser vdd $x {sdp sx gx si2 gi2 si1 gi1} $ynd $ytt
    stack $x $ynd; stack $x $ytn; stack $x $ytt
}

# ---- tracks; in the latch a track and its mirror net's reach as far each way
foreach k [array names H] {
    set xs [lsort -real $H($k)]
    set a [expr {[lindex $xs 0]-0.15}]; set b [expr {[lindex $xs end]+0.15}]
    if {$b-$a < 0.8} {set c [expr {($a+$b)/2.0}]; set a [expr {$c-0.4}]; set b [expr {$c+0.4}]}
    set E($k) [list $a $b]
}
set mir {p q q p dp dn dn dp dpb dnb dnb dpb outp outn outn outp inp inn inn inp inp.j inn.j inn.j inp.j}
foreach k [array names E] {
    lassign [split $k |] ch net seg
    lassign $E($k) a b
    if {$ch in {jn sn gn sx gx si2 gi2 si1 gi1}} {
        set m [expr {[dict exists $mir $net] ? [dict get $mir $net] : $net}]
        set ms [dict get {L R R L A A} $seg]
        set mk $ch|$m|$ms
        if {![info exists E($mk)]} {set mk [string map {gi1 gi2 gi2 gi1} $ch]|$m|$ms}
        lassign $E($mk) c d
        set a [expr {min($a,-$d)}]; set b [expr {max($b,-$c)}]
    }
    set y $YK($k)
    rect $L($ch) $a [expr {$y-0.1}] $b [expr {$y+0.1}]
}

# ---- ports
pin inp metal4 -1.0 $Y(gi1,inp,L)
pin inn metal4 1.0 $Y(gi1,inn,R)
pin clk metal4 -2.0 $Y(gx,clk,L)
pin outp metal4 -5.0 $Y(sx,outp,L)
pin outn metal4 5.0 $Y(sx,outn,R)
pin vdd metal4 $XV $Y(sx,vdd,R)
pin vss metal4 $XS $Y(sn,vss,R)

select top cell
puts "cmp_core bbox [box values]"
writeall force
gds write cmp_core
quit -noprompt
