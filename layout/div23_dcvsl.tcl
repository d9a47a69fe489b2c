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
# A net that feeds one gate in the other tier (os, osb into the MO master; ms, msb, rstb into the O
# master) lands its riser on a via stack on that gate's contact, so it takes no track of the far
# channel; pb climbs on metal2 at x = 1.22 and MO leaves on a metal2 lane over row PB (y = 8.60).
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
# column to ground. CK and CKB have tracks of equal length in both channels and metal3 risers of
# equal length (CKB's runs on 1.35 um below its track); in ch A the static track lies between them,
# in ch B each is the other's neighbour; each gates six devices.
# The latch pairs (om/omb, os/osb, mm/mmb, ms/msb) are drawn alike. Each channel's tracks are mirrored
# about its middle (ch A: os om CKB static CK omb osb; ch B: RST mm ms CK CKB msb mmb rstb), so the
# two nodes of a pair have tracks with the same ends, neighbours of the same kind (a device row or a
# static track, the other pair's node, a clock) and the same risers: os and osb each one metal3 riser
# from y = 2.875 (the row B gate it feeds) to the top of ch A, ms and msb each one from ms's track
# to the row A gate it feeds (a riser runs on past its via where its own track is nearer).
# What still differs is what the schematic hangs on one node and not on the other:
#   om  carries three drains (XB1, XB2 and the reset XOr1) where omb carries one (XA1);
#   osb drives the O inverter (XOo_n, XOo_p: its gate line beside O's drain line), os does not;
#   mm  carries three drains (XE1, XE2 and the reset XMr1) where mmb carries one (XD1);
#   msb drives the MO inverter (XMo_n, XMo_p: its gate line beside MO's drain line), ms does not.
# Extracted wiring (signoff extract signoff/divfront.toml div23_dcvsl, then layout/wirecap.py), fF:
#   om 7.00 / omb 6.14, os 8.29 / osb 9.26, mm 6.42 / mmb 5.89, ms 6.35 / msb 7.08, CK 13.49 / CKB 13.26
# (the first drawing, each pair's tracks of unequal length, gave 6.46 / 6.00, 8.21 / 9.73,
# 6.77 / 5.73, 5.77 / 7.35, 12.96 / 10.84).
# Front bench on this drawing (signoff sim signoff/divfront.toml front --corner C), div23_fmax_ghz:
#   tt 1.6869, ss 1.1271, ss_cold 1.2781, ff 2.3295, ff_hot 2.0285; on the first drawing 1.6873,
#   1.1272, 1.2781, 2.3297, 2.0705. The bench resolves one MI period of its chirp (about 3 % at
#   1.1 GHz, 2 % at 2 GHz): only ff_hot moved, by one period.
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
set yS  2.875         ;# via stacks on row B gates (XD1's gate contact; XE1's raised to it)
set yMO 8.60          ;# MO's metal2 lane over row PB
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
    if {abs($yt-$y0) > 0.001} {
        R metal1 [expr {$x-$h}] [expr {min($y0,$yt)}] [expr {$x+$h}] [expr {max($y0,$yt)}]
    }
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
# metal3 bar at x from y0 to y1 (a riser's run past its last via)
proc bar {x y0 y1} {
    R metal3 [expr {$x-0.17}] $y0 [expr {$x+0.17}] $y1
}
# gstack NAME SIDE: the gate's contact with via1 on it (no riser), for a via2 stack and a metal3
# riser straight onto the gate; returns the stack's y
proc gstack {name side} {
    global Y W
    set yt [expr {$Y($name)+$W($name)+0.19+0.085}]
    gate $name $side $yt
    return $yt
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

# ch B tracks (0 next to row B, 7 next to row PB), mirrored about the channel's centre line:
#   0 RST|mib  1 P|mm  2 ms|MI  3 CK  4 CKB  5 msb  6 mmb  7 rstb
# mm and mmb (tracks 1 and 6) each run between a static track and a slave node; ms and msb (2 and 5)
# each between a master node and a clock; CK and CKB (3 and 4) each between the other clock and a
# slave node. Each pair's two tracks have the same ends (mm/mmb 4.58 to 17.98, ms/msb 2.02 to 9.98);
# where one node's last device comes earlier, its track runs on to the other's end.
# MO leaves on a metal2 lane over row PB (y = 8.60), and pb climbs on metal2 from that height to
# XA3's gate: no track of the channel carries either.
drain XRn L [tb 7]; gate XRn R [tb 0]; gnd XRn R
gnd XPn L; gate XPn L [tb 1]; drain XPn R $yMO
gnd XNr1 L; gate XNr1 L [tb 0]; drain XNr1 R [tb 2]
gate XNhe L [tb 4]; gnd XNhe R; sm XNhe L XNh2 R
gnd XF4 L; gate XF4 L [tb 3]; s1 XF4 R XF3 L
gate XF3 L [tb 6]; drain XF3 R [tb 2]; s1 XF3 R XNh2 L
gate XNh2 L [tb 5]; s1 XNh2 R XNh1 L
gate XNh1 R [tb 2]; s1 XNh1 R XF1 L
drain XF1 L [tb 5]; gate XF1 R [tb 1]; s1 XF1 R XF2 L
gate XF2 L [tb 3]; gnd XF2 R
gnd XMo_n L; gate XMo_n L [tb 5]; drain XMo_n R $yMO
gnd XMr1 L; gate XMr1 L [tb 0]; drain XMr1 R [tb 1]
gate XMhe L [tb 3]; gnd XMhe R; sm XMhe L XMh2 R
gnd XE3 L; gate XE3 L [tb 4]; s2 XE3 R XE2 R
drain XE2 L [tb 1]; gate XE2 R [tb 0]; s1 XE2 R XE1 L
gate XE1 L $yS; drain XE1 R [tb 1]; s1 XE1 R XMh2 L   ;# osb: via stack on the gate (riser from ch A)
gate XMh2 L [tb 6]; s1 XMh2 R XMh1 L
gate XMh1 R [tb 1]; s1 XMh1 R XD1 L
drain XD1 L [tb 6]; gate XD1 R $yS; s1 XD1 R XD2 L    ;# os: via stack on the gate (riser from ch A)
gate XD2 L [tb 2]; s1 XD2 R XD3 L
gate XD3 L [tb 7]; s1 XD3 R XD4 L
gate XD4 L [tb 4]; gnd XD4 R
gnd XJn L; gate XJn L [tb 2]; drain XJn R [tb 0]

drain XRp L [tb 7]; gate XRp R [tb 0]; vdd XRp R
vdd XPp L; gate XPp L [tb 1]; drain XPp R $yMO
drain XNp2 L [tb 5]; gate XNp2 R [tb 2]; vdd XNp2 R
vdd XNp1 L; gate XNp1 L [tb 5]; drain XNp1 R [tb 2]
vdd XMo_p L; gate XMo_p L [tb 5]; drain XMo_p R $yMO
drain XMp2 L [tb 6]; gate XMp2 R [tb 1]; vdd XMp2 R
vdd XMp1 L; gate XMp1 L [tb 6]; drain XMp1 R [tb 1]
vdd XJp L; gate XJp L [tb 2]; drain XJp R [tb 0]

trk [tb 0] $xL 13.28                    ;# RST (port at the left edge); runs on under mm as rstb over mmb
trk [tb 0] 14.22 22.22                  ;# mib (moves once a division cycle)
trk [tb 1] $xL 0.78                     ;# P (port at the left edge)
trk [tb 1] 4.78 17.78                   ;# mm
trk [tb 2] 2.22 9.78                    ;# ms
trk [tb 2] 18.78 $xR                    ;# MI (port at the right edge)
trk [tb 3] $xL 20.78                    ;# CK (port at the left edge)
trk [tb 4] $xL 20.78                    ;# CKB (port at the left edge), as long as CK
trk [tb 5] 2.22 9.78                    ;# msb, as long as ms
trk [tb 6] 4.78 17.78                   ;# mmb, as long as mm
trk [tb 7] -0.22 19.78                  ;# rstb
trk $yMO 10.22 $xR                      ;# MO lane over row PB (port at the right edge)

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

# ch A tracks (0 next to row A, 6 next to row PA), mirrored about the static middle track:
#   0 os  1 om|OB  2 CKB  3 P|RST|O  4 CK  5 omb  6 osb
# os and osb (0 and 6) each run between a device row and a master node; om and omb (1 and 5) each
# between a slave node and a clock; CKB and CK (2 and 4) each between a master node and the static
# track. os/osb both run 3.58 to 20.98 and om/omb 4.02 to 17.42 (the shorter node's track runs on).
# The nets that climb from ch B to a row A gate (rstb, pb, msb, ms) land on a via stack on the gate
# contact itself, below track 0, and take no track of this channel.
gnd XA5 L; gate XA5 L [ta 2]; s1 XA5 R XA4 L
set yR [gstack XA4 L]; sm XA4 R XA3 R                 ;# rstb
gstack XA3 L; s2 XA3 L XA2 R; s1 XA3 R XA2 L          ;# pb
gstack XA2 L; s1 XA2 R XA1 L                          ;# msb
gate XA1 L [ta 6]; drain XA1 R [ta 5]; s1 XA1 R XOh1 L
gate XOh1 L [ta 1]; s1 XOh1 R XOh2 L; sm XOh1 R XOhe R
gate XOh2 R [ta 5]; s1 XOh2 R XB2 L
drain XB2 L [ta 1]; gstack XB2 R; s1 XB2 R XB3 L      ;# ms
gate XB3 R [ta 3]; s1 XB3 R XB1 L
gate XB1 L [ta 0]; drain XB1 R [ta 1]; s2 XB1 L XB4 L
gate XB4 L [ta 2]; gnd XB4 R
gnd XOhe L; gate XOhe L [ta 4]
drain XOr1 L [ta 1]; gate XOr1 R [ta 3]; gnd XOr1 R
gnd XC2 L; gate XC2 L [ta 4]; s1 XC2 R XC1 L
gate XC1 L [ta 1]; drain XC1 R [ta 6]; s1 XC1 R XSh1 L
gate XSh1 L [ta 0]; s1 XSh1 R XSh2 L; sm XSh1 R XShe R
gate XSh2 R [ta 6]; s1 XSh2 R XC3 L
drain XC3 L [ta 0]; gate XC3 R [ta 5]; s1 XC3 R XC4 L
gate XC4 L [ta 4]; gnd XC4 R
gnd XShe L; gate XShe L [ta 2]
drain XSr1 L [ta 0]; gate XSr1 R [ta 3]; gnd XSr1 R
gnd XOo_n L; gate XOo_n L [ta 6]; drain XOo_n R [ta 3]
gnd XOb_n L; gate XOb_n L [ta 3]; drain XOb_n R [ta 1]

drain XOp1 L [ta 1]; gate XOp1 R [ta 5]; vdd XOp1 R
vdd XOp2 L; gate XOp2 L [ta 1]; drain XOp2 R [ta 5]
drain XSp1 L [ta 0]; gate XSp1 R [ta 6]; vdd XSp1 R
vdd XSp2 L; gate XSp2 L [ta 0]; drain XSp2 R [ta 6]
vdd XOo_p L; gate XOo_p L [ta 6]; drain XOo_p R [ta 3]
vdd XOb_p L; gate XOb_p L [ta 3]; drain XOb_p R [ta 1]

trk [ta 0] 3.78 20.78                   ;# os, as long as osb
trk [ta 1] 4.22 17.22                   ;# om, as long as omb
trk [ta 1] 22.22 $xR                    ;# OB (port at the right edge)
trk [ta 2] -0.22 18.78                  ;# CKB
trk [ta 3] -0.20 8.22                   ;# P
trk [ta 3] 10.20 20.22                  ;# RST
trk [ta 3] 21.22 $xR                    ;# O (port at the right edge)
trk [ta 4] -0.22 18.78                  ;# CK, as long as CKB
trk [ta 5] 4.22 17.22                   ;# omb
trk [ta 6] 3.78 20.78                   ;# osb

# ---- metal3 risers between the tiers --------------------------------------------------------
m3 -0.20 [tb 1] [ta 3]   ;# P
m3  0.78 [tb 7] $yR      ;# rstb, onto XA4's gate
# pb climbs on metal2 beside its inverter (x = 1.22) to XA3's gate: no metal3 riser runs beside msb's
R metal2 1.15 [expr {$yMO-0.13}] 1.29 [expr {$yR+0.07}]
R metal2 1.15 [expr {$yR-0.07}] 1.78 [expr {$yR+0.07}]
m3  2.78 [tb 5] $yR      ;# msb, onto XA2's gate
m3  7.22 [tb 2] $yR      ;# ms, onto XB2's gate
bar 2.78 [expr {[tb 2]-0.17}] [tb 5]   ;# msb's riser runs down to ms's track: the two risers alike
m3  9.50 [tb 4] [ta 2]   ;# CKB
bar 9.50 [expr {[tb 4]-1.52}] [tb 4]   ;# CKB's riser runs on below its track: as long as CK's
m3 10.20 [tb 0] [ta 3]   ;# RST, between the clock risers
m3 11.00 [tb 3] [ta 4]   ;# CK
m3 14.78 $yS [ta 6]      ;# osb, from XE1's gate
R metal2 14.78 [expr {[ta 6]-0.14}] 15.22 [expr {[ta 6]+0.14}]   ;# fills the notch to XSp1's gate pad
m3 18.22 $yS [ta 0]      ;# os, from XD1's gate
bar 18.22 [ta 0] [expr {[ta 6]+0.17}]  ;# os's riser runs on to osb's top: the two risers alike

# ---- ports ---------------------------------------------------------------------------------
proc edgepin {name y side} {
    global xL xR
    if {$side eq "L"} { pin $name metal2 $xL [expr {$y-0.07}] [expr {$xL+0.3}] [expr {$y+0.07}] } \
    else { pin $name metal2 [expr {$xR-0.3}] [expr {$y-0.07}] $xR [expr {$y+0.07}] }
}
edgepin CKB [tb 4] L
edgepin CK  [tb 3] L
edgepin RST [tb 0] L
edgepin P   [tb 1] L
edgepin MI  [tb 2] R
edgepin MO  $yMO R
edgepin O   [ta 3] R
edgepin OB  [ta 1] R
pin VDD metal1 $xL 20.40 $xR 20.88
pin VSS metal1 $xL 0.00 $xR 0.48

select top cell
gds write div23_dcvsl
quit -noprompt
