# div23_dcvsl: layout of the first divide-by-2/3 cell (blocks/div23_dcvsl.spice, 60 devices).
# Run by `make gds` from build/gds: places the sky130 kit's device generators (magic::gencell, one
# finger each, no guard ring) and draws every wire by hand; writes div23_dcvsl.gds and no .mag file.
#
# Two tiers, one flip-flop each (um; x = 0 is the first device column, devices on a 1.0 um pitch):
#   VDD rail (li+m1 over an n-tap; port VDD)
#   row PA  pfets of the prescaler flip-flop and of the O/OB inverters, gates down, in an n-well
#   ch A    7 metal2 tracks between row A and row PA
#   row A   nfets of the prescaler flip-flop (O) and of the O/OB inverters, gates up
#   VSS strip (li+m1 over a p-tap), joined to the VSS rail by metal1 at both edges
#   VDD strip (li+m1 over an n-tap), joined to the VDD rail by a metal3 riser at the right edge
#   row PB  pfets of the end-of-cycle flip-flop (MO) and of the static inverters, gates down
#   ch B    8 metal2 tracks between row B and row PB
#   row B   nfets of the end-of-cycle flip-flop and of the static inverters, gates up
#   VSS rail (li+m1 over a p-tap; port VSS)
# Why: a DCVSL latch node's speed is its capacitance, so each flip-flop has its pfets right above
# its nfets and its own channel, and only the nets between the flip-flops (os/osb to the MO master,
# ms/msb to the O master's swallow gates, clocks, reset, P) climb between the tiers on metal3.
# The prescaler (O) is the speed path: it takes the upper tier with O and OB at the right edge.
# The end-of-cycle flip-flop has a whole input period of slack, but its master must still settle
# in half a clock period once os arrives: a first drawing with its pfets in the upper tier gave
# mm 12.4 fF of wiring, and the front bench at ss (extracted) lost MO at 0.85 GHz.
# In each row a latch is [set tree][hold pair][reset tree]; its two pfets sit straight above its
# hold pair, mirrored, on the same columns (a pfet's drain riser and the hold nfet's gate riser are
# one metal1 line, on the pair's outer columns, 1.44 um apart), so the two nodes of a latch see
# mirrored devices. Inverters are stacked the same way (Rn/Rp, Pn/Pp, Mo_n/Mo_p, Jn/Jp, Oo_n/Oo_p,
# Ob_n/Ob_p).
# Every clock footer (XA5 XB4 XC2 XC4 XD4 XE3 XF2 XF4 and the four hold footers) drops its own li
# column to ground. CK and CKB have tracks of equal length in both channels (a static track between
# them) and risers of equal length; each gates six devices.
# Series devices are joined by li straps under the diffusion (level 1: neighbours; level 2: one
# device apart); the hold footers' nodes (oh, sh, mh, nh) and a2 by a metal1 strap under it.
# Gates: the generator's poly contact on top (nfet) or bottom (pfet), jogged in li onto the free
# source/drain column, so a device's gate and drain risers are 0.44 um apart in metal1.
# Tracks are minimum-width metal2 (0.14 um, 0.45 um pitch) with pads at the vias: less capacitance.

drc off
load div23_dcvsl
snap internal

proc f {v} { return [format %.3fum $v] }
proc R {layer x0 y0 x1 y1} {
    box values [f $x0] [f $y0] [f $x1] [f $y1]
    paint $layer
}

# Vertical plan (um).
set yB  1.10          ;# row B diffusion bottom
set yPB 7.25          ;# row PB diffusion bottom
set yA  11.85         ;# row A diffusion bottom
set yPA 18.05         ;# row PA diffusion bottom
set xL -1.10          ;# cell edges
set xR 23.40
proc tb {k} { return [expr {3.30 + 0.45*$k}] }    ;# ch B track k (0..7)
proc ta {k} { return [expr {14.55 + 0.45*$k}] }   ;# ch A track k (0..6)

# ---- devices -------------------------------------------------------------------------------
# dev NAME MODEL W ROW I: place a one-finger device of the kit at column I of row A, B, PA or PB.
proc dev {name model w row i} {
    global X Y W K G yA yB yPA yPB
    set xc [expr {1.0*$i}]
    if {$row eq "PA" || $row eq "PB"} {
        set y [expr {$row eq "PA" ? $yPA : $yPB}]
        set K($name) p
        box values [f [expr {$xc-0.545}]] [f [expr {$y-0.5}]] [f [expr {$xc-0.545}]] [f [expr {$y-0.5}]]
        magic::gencell sky130::$model $name w $w l 0.15 nf 1 guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
    } else {
        set y [expr {$row eq "A" ? $yA : $yB}]
        set K($name) n
        box values [f [expr {$xc-0.365}]] [f [expr {$y-0.13}]] [f [expr {$xc-0.365}]] [f [expr {$y-0.13}]]
        magic::gencell sky130::$model $name w $w l 0.15 nf 1 guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
    }
    set X($name) $xc; set Y($name) $y; set W($name) $w; set G($name) $row
}
# x of a device's source/drain column, L or R
proc col {name side} {
    global X
    return [expr {$side eq "L" ? $X($name)-0.22 : $X($name)+0.22}]
}
# metal1 riser at x from y0 to the track at yt, via1 and metal2 pad on the track
proc riser {x y0 yt} {
    set h [expr {abs($yt-$y0) < 0.6 ? 0.115 : 0.07}]   ;# short risers full width: no notch
    R metal1 [expr {$x-$h}] [expr {min($y0,$yt)}] [expr {$x+$h}] [expr {max($y0,$yt)}]
    R metal1 [expr {$x-0.13}] [expr {$yt-0.16}] [expr {$x+0.13}] [expr {$yt+0.16}]
    R via1   [expr {$x-0.13}] [expr {$yt-0.13}] [expr {$x+0.13}] [expr {$yt+0.13}]
    R metal2 [expr {$x-0.16}] [expr {$yt-0.13}] [expr {$x+0.16}] [expr {$yt+0.13}]
}
# gate NAME SIDE YT: li jog from the poly contact to the SIDE column, mcon, riser to track YT
proc gate {name side yt} {
    global X Y W K
    set x [col $name $side]
    if {$K($name) eq "n"} { set py [expr {$Y($name)+$W($name)+0.19}] } else { set py [expr {$Y($name)-0.405}] }
    R locali [expr {min($x-0.085,$X($name))}] $py [expr {max($x+0.085,$X($name))}] [expr {$py+0.17}]
    R mcon [expr {$x-0.085}] $py [expr {$x+0.085}] [expr {$py+0.17}]
    R metal1 [expr {$x-0.115}] [expr {$py-0.06}] [expr {$x+0.115}] [expr {$py+0.23}]
    riser $x [expr {$py+0.085}] $yt
}
# drain NAME SIDE YT: mcon on the column end nearest the channel, riser to track YT
proc drain {name side yt} {
    global Y W K
    set x [col $name $side]
    if {$K($name) eq "n"} {
        set top [expr {$Y($name)+$W($name)+0.02}]
        R mcon [expr {$x-0.085}] [expr {$top-0.17}] [expr {$x+0.085}] $top
        R metal1 [expr {$x-0.115}] [expr {$top-0.23}] [expr {$x+0.115}] [expr {$top+0.06}]
        riser $x [expr {$top-0.085}] $yt
    } else {
        set bot [expr {$Y($name)-0.02}]
        R mcon [expr {$x-0.085}] $bot [expr {$x+0.085}] [expr {$bot+0.17}]
        R metal1 [expr {$x-0.115}] [expr {$bot-0.06}] [expr {$x+0.115}] [expr {$bot+0.23}]
        riser $x [expr {$bot+0.085}] $yt
    }
}
# li strap under the diffusion between two neighbouring columns (level 1)
proc s1 {a sa b sb} {
    global Y
    set xa [col $a $sa]; set xb [col $b $sb]
    R locali [expr {$xa-0.085}] [expr {$Y($a)-0.02}] [expr {$xb+0.085}] [expr {$Y($a)+0.15}]
}
# li strap one level lower (level 2), reaching under the columns between
proc s2 {a sa b sb} {
    global Y
    set xa [col $a $sa]; set xb [col $b $sb]; set y $Y($a)
    R locali [expr {$xa-0.085}] [expr {$y-0.41}] [expr {$xa+0.085}] $y
    R locali [expr {$xb-0.085}] [expr {$y-0.41}] [expr {$xb+0.085}] $y
    R locali [expr {$xa-0.085}] [expr {$y-0.41}] [expr {$xb+0.085}] [expr {$y-0.24}]
}
# metal1 strap along the bottom of the diffusion (mcon on each end column)
proc sm {a sa b sb} {
    global Y
    set xa [col $a $sa]; set xb [col $b $sb]; set y $Y($a)
    foreach x [list $xa $xb] { R mcon [expr {$x-0.085}] [expr {$y-0.02}] [expr {$x+0.085}] [expr {$y+0.15}] }
    R metal1 [expr {$xa-0.145}] [expr {$y-0.05}] [expr {$xb+0.145}] [expr {$y+0.18}]
}
# ground: the column's li dropped to the VSS rail or strip below the row (each footer its own)
proc gnd {name side} {
    global Y G
    set x [col $name $side]
    set rail [expr {$G($name) eq "A" ? 11.23 : 0.48}]
    R locali [expr {$x-0.085}] [expr {$rail-0.05}] [expr {$x+0.085}] [expr {$Y($name)+0.05}]
}
# supply: a pfet column's li raised to the VDD strip or rail above the row
proc vdd {name side} {
    global Y W G
    set x [col $name $side]
    set rail [expr {$G($name) eq "PA" ? 20.40 : 9.60}]
    R locali [expr {$x-0.085}] [expr {$Y($name)+$W($name)-0.05}] [expr {$x+0.085}] [expr {$rail+0.05}]
}
# metal2 track segment at y from x0 to x1 (its ends reach past the last via pad)
# (short segments as tall as the via pads, so that two pads close together leave no notch)
proc trk {y x0 x1} {
    set h [expr {$x1-$x0 < 1.0 ? 0.14 : 0.07}]
    R metal2 [expr {$x0-0.2}] [expr {$y-$h}] [expr {$x1+0.2}] [expr {$y+$h}]
}
# via2 with its metal2 and metal3 pads at (x, y)
proc v2 {x y} {
    R metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    R via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    R metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
# metal3 riser at x between a ch B track (y0) and a ch A track (y1)
proc m3 {x y0 y1} {
    v2 $x $y0; v2 $x $y1
    R metal3 [expr {$x-0.17}] [expr {$y0-0.17}] [expr {$x+0.17}] [expr {$y1+0.17}]
}
# port label on a metal rectangle
proc pin {name layer x0 y0 x1 y1} {
    box values [f $x0] [f $y0] [f $x1] [f $y1]
    label $name c $layer
    port make
}

# ---- rails, strips and taps -----------------------------------------------------------------
# rail Y0 X0 X1 TAP TAPCONTACT T0 T1: li + m1, 0.48 tall, over a tap row from T0 to T1
proc rail {y0 x0 x1 tap tapc t0 t1} {
    R locali $x0 $y0 $x1 [expr {$y0+0.48}]
    R metal1 $x0 $y0 $x1 [expr {$y0+0.48}]
    R $tap  $t0 [expr {$y0+0.06}] $t1 [expr {$y0+0.42}]
    R $tapc [expr {$t0+0.1}] [expr {$y0+0.155}] [expr {$t1-0.1}] [expr {$y0+0.325}]
    R mcon  [expr {$x0+0.2}] [expr {$y0+0.155}] [expr {$x1-0.2}] [expr {$y0+0.325}]
}
rail  0.00 $xL $xR psubdiff psubdiffcont -0.5 22.8    ;# VSS rail
rail 10.75 $xL $xR psubdiff psubdiffcont -0.5 22.8    ;# VSS strip under row A
rail  9.60 -0.50 22.80 nsubdiff nsubdiffcont -0.45 22.45   ;# VDD strip over row PB
rail 20.40 $xL $xR nsubdiff nsubdiffcont -0.45 22.45  ;# VDD rail
R nwell -0.75 [expr {$yPB-0.55}] 22.75 10.30
R nwell -0.75 [expr {$yPA-0.55}] 22.75 21.10
# VSS strip to VSS rail: metal1 at both edges (the VDD strip stops short of them)
R metal1 $xL 0.0 [expr {$xL+0.4}] 11.23
R metal1 [expr {$xR-0.4}] 0.0 $xR 11.23
# VDD strip to VDD rail: a metal3 riser at the right edge
foreach y {9.84 20.64} {
    R via1 21.77 [expr {$y-0.13}] 22.03 [expr {$y+0.13}]
    R metal2 21.74 [expr {$y-0.14}] 22.785 [expr {$y+0.14}]
    v2 22.60 $y
}
R metal3 22.43 9.67 22.77 20.81

set lvt sky130_fd_pr__nfet_01v8_lvt
set nsv sky130_fd_pr__nfet_01v8
set psv sky130_fd_pr__pfet_01v8

# ---- lower tier: end-of-cycle flip-flop (MO) and the static inverters -------------------------
# row B: [Rn Pn] | slave ms/msb about its hold pair (Nh2 Nh1), its hold footer and reset on the
# left | Mo_n | master mm/mmb about its hold pair (Mh2 Mh1), reset tree (E) towards the slave's
# gates, set tree (D) beyond | Jn (MI inverter)
dev XRn  $nsv 0.42 B 0
dev XPn  $nsv 0.42 B 1
dev XNr1 $nsv 1.2  B 2
dev XNhe $lvt 0.42 B 3
dev XF4  $lvt 1.2  B 4
dev XF3  $lvt 1.2  B 5
dev XNh2 $lvt 0.42 B 6
dev XNh1 $lvt 0.42 B 7
dev XF1  $lvt 1.2  B 8
dev XF2  $lvt 1.2  B 9
dev XMo_n $nsv 1   B 10
dev XMr1 $nsv 1    B 11
dev XMhe $lvt 0.42 B 12
dev XE3  $lvt 1.5  B 13
dev XE2  $lvt 1    B 14
dev XE1  $lvt 1    B 15
dev XMh2 $lvt 0.42 B 16
dev XMh1 $lvt 0.42 B 17
dev XD1  $lvt 1.5  B 18
dev XD2  $lvt 1.5  B 19
dev XD3  $lvt 1.5  B 20
dev XD4  $lvt 1.5  B 21
dev XJn  $nsv 0.42 B 22
# row PB: each pfet on the columns of the nfet below it that shares its nets
dev XRp  $psv 0.84 PB 0
dev XPp  $psv 0.84 PB 1
dev XNp2 $psv 0.8  PB 6
dev XNp1 $psv 0.8  PB 7
dev XMo_p $psv 2   PB 10
dev XMp2 $psv 0.7  PB 16
dev XMp1 $psv 0.7  PB 17
dev XJp  $psv 0.84 PB 22

# ch B tracks: 0 CKB, 1 rstb, 2 CK, 3 RST|osb|os, 4 P|mmb, 5 msb|mib, 6 pb|MO, 7 ms|mm|MI
# (each latch's two nodes two tracks apart; the nodes the pfets' gates take, ms and mm, on top)
drain XRn L [tb 1]; gate XRn R [tb 3]; gnd XRn R
gnd XPn L; gate XPn L [tb 4]; drain XPn R [tb 6]
gnd XNr1 L; gate XNr1 L [tb 3]; drain XNr1 R [tb 7]
gate XNhe L [tb 0]; gnd XNhe R; sm XNhe L XNh2 R
gnd XF4 L; gate XF4 L [tb 2]; s1 XF4 R XF3 L
gate XF3 L [tb 4]; drain XF3 R [tb 7]; s1 XF3 R XNh2 L
gate XNh2 L [tb 5]; s1 XNh2 R XNh1 L
gate XNh1 R [tb 7]; s1 XNh1 R XF1 L
drain XF1 L [tb 5]; gate XF1 R [tb 7]; s1 XF1 R XF2 L
gate XF2 L [tb 2]; gnd XF2 R
gnd XMo_n L; gate XMo_n L [tb 5]; drain XMo_n R [tb 6]
gnd XMr1 L; gate XMr1 L [tb 3]; drain XMr1 R [tb 7]
gate XMhe L [tb 2]; gnd XMhe R; sm XMhe L XMh2 R
gnd XE3 L; gate XE3 L [tb 0]; s2 XE3 R XE2 R
drain XE2 L [tb 7]; gate XE2 R [tb 5]; s1 XE2 R XE1 L
gate XE1 L [tb 3]; drain XE1 R [tb 7]; s1 XE1 R XMh2 L
gate XMh2 L [tb 4]; s1 XMh2 R XMh1 L
gate XMh1 R [tb 7]; s1 XMh1 R XD1 L
drain XD1 L [tb 4]; gate XD1 R [tb 3]; s1 XD1 R XD2 L
gate XD2 L [tb 7]; s1 XD2 R XD3 L
gate XD3 L [tb 1]; s1 XD3 R XD4 L
gate XD4 L [tb 0]; gnd XD4 R
gnd XJn L; gate XJn L [tb 7]; drain XJn R [tb 5]

drain XRp L [tb 1]; gate XRp R [tb 3]; vdd XRp R
vdd XPp L; gate XPp L [tb 4]; drain XPp R [tb 6]
drain XNp2 L [tb 5]; gate XNp2 R [tb 7]; vdd XNp2 R
vdd XNp1 L; gate XNp1 L [tb 5]; drain XNp1 R [tb 7]
vdd XMo_p L; gate XMo_p L [tb 5]; drain XMo_p R [tb 6]
drain XMp2 L [tb 4]; gate XMp2 R [tb 7]; vdd XMp2 R
vdd XMp1 L; gate XMp1 L [tb 4]; drain XMp1 R [tb 7]
vdd XJp L; gate XJp L [tb 7]; drain XJp R [tb 5]

trk [tb 0] $xL 20.78                    ;# CKB (port at the left edge)
trk [tb 1] -0.22 19.78                  ;# rstb, between the clocks
trk [tb 2] $xL 20.78                    ;# CK, as long as CKB
trk [tb 3] $xL 10.78                    ;# RST
trk [tb 3] 14.50 14.78                  ;# osb
trk [tb 3] 18.22 18.50                  ;# os
trk [tb 4] $xL 1.00                     ;# P
trk [tb 4] 4.78 17.78                   ;# mmb
trk [tb 5] 2.40 9.78                    ;# msb
trk [tb 5] 14.22 22.22                  ;# mib
trk [tb 6] 1.22 1.70                    ;# pb
trk [tb 6] 10.22 $xR                    ;# MO (port at the right edge)
trk [tb 7] 2.22 7.22                    ;# ms
trk [tb 7] 8.22 17.22                   ;# mm
trk [tb 7] 18.78 $xR                    ;# MI (port at the right edge)

# ---- upper tier: prescaler flip-flop (O) and the O/OB inverters ------------------------------
# row A: set tree of omb | hold pair | reset tree of om, its hold footer and reset | slave os/osb
# about its hold pair, its hold footer and reset | O and OB inverters
dev XA5  $lvt 2    A 0
dev XA4  $lvt 2    A 1
dev XA3  $lvt 2    A 2
dev XA2  $lvt 2    A 3
dev XA1  $lvt 2    A 4
dev XOh1 $lvt 0.42 A 5
dev XOh2 $lvt 0.42 A 6
dev XB2  $lvt 2    A 7
dev XB3  $lvt 2    A 8
dev XB1  $lvt 1.5  A 9
dev XB4  $lvt 2    A 10
dev XOhe $lvt 0.42 A 11
dev XOr1 $nsv 1.2  A 12
dev XC2  $lvt 1.6  A 13
dev XC1  $lvt 1.6  A 14
dev XSh1 $lvt 0.42 A 15
dev XSh2 $lvt 0.42 A 16
dev XC3  $lvt 1.6  A 17
dev XC4  $lvt 1.6  A 18
dev XShe $lvt 0.42 A 19
dev XSr1 $nsv 1.2  A 20
dev XOo_n $nsv 1   A 21
dev XOb_n $nsv 0.75 A 22
dev XOp1 $psv 1    PA 5
dev XOp2 $psv 1    PA 6
dev XSp1 $psv 1    PA 15
dev XSp2 $psv 1    PA 16
dev XOo_p $psv 2   PA 21
dev XOb_p $psv 1.5 PA 22

# ch A tracks: 0 CKB|O, 1 rstb|pb|msb|ms|RST|OB, 2 CK, 3 P|os, 4 omb, 5 osb, 6 om
# (each latch's two nodes two tracks apart, the clocks one static track apart)
gnd XA5 L; gate XA5 L [ta 0]; s1 XA5 R XA4 L
gate XA4 L [ta 1]; sm XA4 R XA3 R
gate XA3 L [ta 1]; s2 XA3 L XA2 R; s1 XA3 R XA2 L
gate XA2 L [ta 1]; s1 XA2 R XA1 L
gate XA1 L [ta 5]; drain XA1 R [ta 4]; s1 XA1 R XOh1 L
gate XOh1 L [ta 6]; s1 XOh1 R XOh2 L; sm XOh1 R XOhe R
gate XOh2 R [ta 4]; s1 XOh2 R XB2 L
drain XB2 L [ta 6]; gate XB2 R [ta 1]; s1 XB2 R XB3 L
gate XB3 L [ta 3]; s1 XB3 R XB1 L
gate XB1 L [ta 3]; drain XB1 R [ta 6]; s2 XB1 L XB4 L
gate XB4 L [ta 0]; gnd XB4 R
gnd XOhe L; gate XOhe L [ta 2]
drain XOr1 L [ta 6]; gate XOr1 R [ta 1]; gnd XOr1 R
gnd XC2 L; gate XC2 L [ta 2]; s1 XC2 R XC1 L
gate XC1 L [ta 6]; drain XC1 R [ta 5]; s1 XC1 R XSh1 L
gate XSh1 L [ta 3]; s1 XSh1 R XSh2 L; sm XSh1 R XShe R
gate XSh2 R [ta 5]; s1 XSh2 R XC3 L
drain XC3 L [ta 3]; gate XC3 R [ta 4]; s1 XC3 R XC4 L
gate XC4 L [ta 2]; gnd XC4 R
gnd XShe L; gate XShe L [ta 0]
drain XSr1 L [ta 3]; gate XSr1 R [ta 1]; gnd XSr1 R
gnd XOo_n L; gate XOo_n L [ta 5]; drain XOo_n R [ta 0]
gnd XOb_n L; gate XOb_n L [ta 0]; drain XOb_n R [ta 1]

drain XOp1 L [ta 6]; gate XOp1 R [ta 4]; vdd XOp1 R
vdd XOp2 L; gate XOp2 L [ta 6]; drain XOp2 R [ta 4]
drain XSp1 L [ta 3]; gate XSp1 R [ta 5]; vdd XSp1 R
vdd XSp2 L; gate XSp2 L [ta 3]; drain XSp2 R [ta 5]
vdd XOo_p L; gate XOo_p L [ta 5]; drain XOo_p R [ta 0]
vdd XOb_p L; gate XOb_p L [ta 0]; drain XOb_p R [ta 1]

trk [ta 0] -0.22 18.78                  ;# CKB
trk [ta 0] 21.22 $xR                    ;# O (port at the right edge)
trk [ta 1] -0.20 0.78                   ;# rstb
trk [ta 1] 1.70 1.78                    ;# pb
trk [ta 1] 2.40 2.78                    ;# msb
trk [ta 1] 7.00 7.22                    ;# ms
trk [ta 1] 10.20 20.22                  ;# RST
trk [ta 1] 22.22 $xR                    ;# OB (port at the right edge)
trk [ta 2] -0.22 18.78                  ;# CK, as long as CKB
trk [ta 3] 1.00 7.78                    ;# P
trk [ta 3] 8.78 19.78                   ;# os
trk [ta 4] 4.22 17.22                   ;# omb
trk [ta 5] 3.78 20.78                   ;# osb
trk [ta 6] 4.78 13.78                   ;# om

# ---- metal3 risers between the tiers --------------------------------------------------------
m3 -0.20 [tb 1] [ta 1]   ;# rstb
m3  1.00 [tb 4] [ta 3]   ;# P
m3  1.70 [tb 6] [ta 1]   ;# pb
m3  2.40 [tb 5] [ta 1]   ;# msb
m3  7.00 [tb 7] [ta 1]   ;# ms
m3  9.50 [tb 0] [ta 0]   ;# CKB
m3 10.20 [tb 3] [ta 1]   ;# RST, between the clock risers
m3 11.00 [tb 2] [ta 2]   ;# CK, as long as CKB's
m3 14.50 [tb 3] [ta 5]   ;# osb
m3 18.50 [tb 3] [ta 3]   ;# os

# ---- ports ---------------------------------------------------------------------------------
proc edgepin {name y side} {
    global xL xR
    if {$side eq "L"} { pin $name metal2 $xL [expr {$y-0.07}] [expr {$xL+0.3}] [expr {$y+0.07}] } \
    else { pin $name metal2 [expr {$xR-0.3}] [expr {$y-0.07}] $xR [expr {$y+0.07}] }
}
edgepin CKB [tb 0] L
edgepin CK  [tb 2] L
edgepin RST [tb 3] L
edgepin P   [tb 4] L
edgepin MI  [tb 7] R
edgepin MO  [tb 6] R
edgepin O   [ta 0] R
edgepin OB  [ta 1] R
pin VDD metal1 $xL 20.40 $xR 20.88
pin VSS metal1 $xL 0.00 $xR 0.48

select top cell
gds write div23_dcvsl
quit -noprompt
