# div2: the DCVSL divide-by-2 (blocks/div2.spice), drawn in Magic from the kit's device generators.
# Run by `make gds` in build/gds; writes div2.gds there and nothing else. Units: um.
#
# Floorplan, bottom to top (x grows to the right; the cell is 16.0 x 14.3 um):
#   VSS rail (m1 over a substrate tap)
#   lower n row: the six clock footers, each right under the device it feeds, each with its own
#                source strip to the VSS rail; CK and CKB run over their gates in m2
#   upper n row: master (reset inverter, XMr XMd | XMh1 XMh2 | XMdb XMrs) then slave
#                (XSd | XSh1 XSh2 | XSdb XSrs) then the Q and QB inverters; each latch is mirror
#                symmetric about its hold pair, so m/mb and s/sb get equal bridges and risers
#   channel:     one m2 track per net, bottom to top rstb/Q, s, m, RST/QB, mb, sb: the swap
#                m<->mb, s<->sb maps the latch tracks onto their mirror image, each pair is drawn
#                over the same span, and no node runs beside its own complement (the quiet RST
#                track parts m from mb): a complement beside it would count twice (Miller)
#   p row:       each cross-coupled load right above its node's riser (drain straight down to
#                the n bridge) and above the hold pair, whose gate it shares
#   VDD rail (m1 over an n-well tap)
# Every gate is contacted on the side that faces its m2 tracks only, so the other strip of the
# device runs straight to its rail or its footer; a strip that passes a gate contact jogs 0.14 um
# clear of it (the `jog` below). Ports: CK CKB RST on the left edge, Q QB on the right edge.

drc off
set cells [dict create]

proc um {v} { return "${v}um" }
# Paint a rectangle of LAYER from (x1,y1) to (x2,y2).
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# A vertical m1 wire 0.15 wide centred on x.
proc vwire {x y1 y2} { rect m1 [expr {$x-0.075}] $y1 [expr {$x+0.075}] $y2 }
# A via1 at (x, y) (or spread from x to x2), with the m1 and m2 overlaps that via.5a and met2.5 ask.
proc via {x y {x2 {}}} {
    if {$x2 eq {}} { set x2 $x }
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x2+0.13}] [expr {$y+0.13}]
    rect m1   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x2+0.13}] [expr {$y+0.16}]
    rect m2   [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x2+0.16}] [expr {$y+0.13}]
}
# An m2 track at height y from x1 to x2, minimum width: 0.28 um apart, for less coupling.
proc track {y x1 x2} { rect m2 $x1 [expr {$y-0.07}] $x2 [expr {$y+0.07}] }

# Place device NAME (kit TYPE, width W, l 0.15, one finger, no guard ring) with its diffusion
# centred at x. Row "n" has its gate contact on top and the diffusion top at YT; row "p" has it
# at the bottom and the diffusion bottom at YT. The generator centres its cell on the drawn
# shapes, which puts the diffusion centre 0.155 um off the cell origin, away from the contact.
proc dev {name type w x row yt} {
    global cells
    if {$row eq "n"} {
        set opts [list topc 1 botc 0]
        set oy [expr {$yt - $w/2.0 + 0.155}]
    } else {
        set opts [list topc 0 botc 1]
        set oy [expr {$yt + $w/2.0 - 0.155}]
    }
    set key "$type $w $row"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$type w $w l 0.15 nf 1 guard 0 {*}$opts]
        load div2
    }
    box [um $x] [um $oy] [um $x] [um $oy]
    getcell [dict get $cells $key] child 0 0
    identify $name
}
# A wire that joins a strip from outside its own gate contact: the S/D strip of a device at xd
# on side (l or r) has its m1 at xd -/+ 0.105..0.335 and the contact pad at xd +- 0.145; the jog
# runs at xd -/+ 0.285..0.435, which overlaps the strip and keeps 0.14 um from the pad.
proc jog {xd side y1 y2} {
    set x [expr {$side eq "l" ? $xd - 0.36 : $xd + 0.36}]
    vwire $x $y1 $y2
}

load div2
set N  sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P  sky130_fd_pr__pfet_01v8
set W 16.0
set YL 3.3    ;# lower n row: diffusion tops (gate contacts at 3.46..3.69)
set YU 7.4    ;# upper n row: diffusion tops (gate contacts at 7.56..7.79)
# Channel tracks (m2), bottom to top, 0.42 um apart (0.28 um between tracks; 0.5 um gave the latch
# nodes 0.1 fF less for 0.3 um more height); the p row sits above.
set Trb 8.1 ; set Ts 8.66 ; set Tm 9.08 ; set Trst 9.5 ; set Tmb 9.92 ; set Tsb 10.34
set YP 11.175 ;# p row: diffusion bottoms (gate contacts 0.16..0.39 below)
set YG [expr {$YP - 0.175}]  ;# where a wire meets a p gate contact
set YD [expr {$YP + 0.225}]  ;# where a wire meets a p drain strip
set YV [expr {$YP + 2.445}]  ;# VDD rail, 0.48 wide (0.45 above the tallest p diffusion)

# ---- rails and taps: m1 rails 0.48 wide, a tap strip under each, n-well over the p row ----
rect m1 0 0 $W 0.48
rect psd 0.2 0.035 [expr {$W-0.2}] 0.445
rect psc 0.32 0.155 [expr {$W-0.32}] 0.325
rect li 0.24 0.155 [expr {$W-0.24}] 0.325
rect viali 0.4 0.155 [expr {$W-0.4}] 0.325
rect m1 0 $YV $W [expr {$YV+0.48}]
rect nwell 0.1 [expr {$YP-0.675}] [expr {$W-0.1}] [expr {$YV+0.63}]   ;# covers the generators' own wells
rect nsd 0.3 [expr {$YV+0.035}] [expr {$W-0.3}] [expr {$YV+0.445}]
rect nsc 0.42 [expr {$YV+0.155}] [expr {$W-0.42}] [expr {$YV+0.325}]
rect li 0.34 [expr {$YV+0.155}] [expr {$W-0.34}] [expr {$YV+0.325}]
rect viali 0.5 [expr {$YV+0.155}] [expr {$W-0.5}] [expr {$YV+0.325}]

# ---- upper n row: 1.1 um pitch (diffusions 0.37 apart, jogs 0.33 from the next strip) ----
dev XRn  $N  0.42 0.9  n $YU   ;# reset inverter, under its PMOS XRp
dev XMr  $NL 3    2.0  n $YU   ;# master set branch: XMr-XMd bridged on md1, footer XMe below
dev XMd  $NL 2    3.1  n $YU
dev XMh1 $NL 0.42 4.2  n $YU   ;# master hold pair: the mirror axis of the master (x = 4.75)
dev XMh2 $NL 0.42 5.3  n $YU
dev XMdb $NL 2    6.4  n $YU   ;# mirror of XMd
dev XMrs $N  1.4  7.5  n $YU   ;# mirror of XMr (reset pull-down of m)
dev XSd  $NL 2    8.6  n $YU   ;# slave, mirror axis x = 10.25
dev XSh1 $NL 0.42 9.7  n $YU
dev XSh2 $NL 0.42 10.8 n $YU
dev XSdb $NL 2    11.9 n $YU
dev XSrs $N  1.4  13.0 n $YU
dev XQn  $N  1    14.1 n $YU   ;# output inverters, under their PMOS
dev XQBn $N  1    15.2 n $YU
# ---- lower n row: each footer's drain jog lies under the strip it feeds ----
dev XMe  $NL 2.4  2.14  n $YL  ;# drain (left) under XMr's left strip (mf)
dev XMhe $NL 0.42 5.11  n $YL  ;# drain under the mh riser
dev XMe2 $NL 2.4  6.26  n $YL  ;# drain (right) under XMdb's right strip (mg)
dev XSe  $NL 2.4  8.74  n $YL
dev XShe $NL 0.42 10.61 n $YL
dev XSe2 $NL 2.4  11.76 n $YL
# ---- p row: loads at riser -/+ 0.36, so each drain jog is the riser itself ----
dev XRp  $P  0.84 0.9   p $YP
dev XMp2 $P  1.2  4.01  p $YP  ;# drain mb (riser 3.65), gate m next to XMh1's
dev XMp1 $P  1.2  5.49  p $YP  ;# drain m (riser 5.85), gate mb next to XMh2's
dev XSp2 $P  1.2  9.51  p $YP
dev XSp1 $P  1.2  10.99 p $YP
dev XQp  $P  2    14.1  p $YP
dev XQBp $P  2    15.2  p $YP

# ---- sources to the rails: one strip per device, straight (no gate contact on that side) ----
foreach {x ytop} {2.36 3.0  5.33 3.0  6.04 3.0  8.96 3.0  10.83 3.0  11.54 3.0} {
    rect m1 [expr {$x-0.115}] 0.3 [expr {$x+0.115}] $ytop   ;# footers XMe XMhe XMe2 XSe XShe XSe2
}
foreach {x ybot} {0.68 7.1  7.72 6.1  13.22 6.1  13.88 6.5  14.98 6.5} {
    rect m1 [expr {$x-0.115}] 0.3 [expr {$x+0.115}] $ybot   ;# XRn XMrs XSrs XQn XQBn
}
foreach {x w} {0.68 0.84  4.23 1.2  5.27 1.2  9.73 1.2  10.77 1.2  13.88 2  14.98 2} {
    rect m1 [expr {$x-0.115}] [expr {$YP+$w-0.175}] [expr {$x+0.115}] [expr {$YV+0.18}]   ;# XRp XMp2 XMp1 XSp2 XSp1 XQp XQBp
}

# ---- upper row to footers: mf, mh, mg, sf, sh, sg ----
jog 2.14  l 3.0 4.7    ;# mf: XMr's left strip down to XMe's drain
jog 5.11  l 3.0 7.1    ;# mh: hold bridge down to XMhe
jog 6.26  r 3.0 5.5    ;# mg: XMdb's right strip down to XMe2
jog 8.74  l 3.0 5.5    ;# sf
jog 10.61 l 3.0 7.1    ;# sh
jog 11.76 r 3.0 5.5    ;# sg

# ---- bridges between neighbouring strips of one net (m1 over the gap between diffusions) ----
rect m1 2.3 5.6 2.8 7.2      ;# md1: XMr | XMd
foreach x0 {3.4 4.5 5.6 8.9 10.0 11.1} {
    rect m1 $x0 7.0 [expr {$x0+0.5}] 7.38   ;# mb, mh, m (master); sb, sh, s (slave)
}
# Latch risers: from the n bridge straight up to the load's drain (m/mb and s/sb mirror images).
foreach x {3.65 5.85 9.15 11.35} { vwire $x 7.0 $YD }
jog 7.5  l 7.0 [expr {$Tm+0.16}]     ;# XMrs drain (m) up to the m track
jog 13.0 l 7.0 [expr {$Ts+0.16}]     ;# XSrs drain (s) up to the s track
jog 0.9  r 7.0 $YD     ;# rstb: XRn drain to XRp drain
jog 14.1 r 7.0 $YD     ;# Q:  XQn drain to XQp drain
jog 15.2 r 7.0 $YD     ;# QB: XQBn drain to XQBp drain
# Gates shared by an n and a p device stacked in one column: RST, sb (Q inverter), Q (QB inverter).
foreach x {0.9 14.1 15.2} { vwire $x 7.6 $YG }

# ---- channel tracks (m2), bottom to top; each stub rises from an n gate to its track ----
# n gate stubs: gate x and its track
foreach {x t} [list 2.0 $Trb 3.1 $Tsb 6.4 $Ts 7.5 $Trst 8.6 $Tm 11.9 $Tmb 13.0 $Trst] {
    vwire $x 7.6 [expr {$t+0.16}]
}
# Each load shares its gate with the hold device below it: one straight wire from the hold gate
# up to the load's gate contact (0.19 um aside, joined by a bar over it), 0.4 um from the complement's
# riser; a wire from the load's own contact would run 0.21 um beside it.
foreach {xn xp} {4.2 4.01  5.3 5.49  9.7 9.51  10.8 10.99} {
    vwire $xn 7.6 $YG
    rect m1 [expr {min($xn,$xp)-0.075}] [expr {$YG-0.215}] [expr {max($xn,$xp)+0.075}] $YG
}
# vias and tracks, net by net
via 1.26 $Trb ; via 2.0 $Trb ; track $Trb 1.1 2.16                ;# rstb
via 14.46 $Trb ; via 15.2 $Trb ; track $Trb 14.3 $W              ;# Q, out to the right edge
foreach x {6.4 9.7 11.35 12.64} { via $x $Ts }                 ;# s
foreach x {4.2 5.85 7.14 8.6} { via $x $Tm }                   ;# m
foreach x {3.65 5.3 11.9} { via $x $Tmb }                      ;# mb
foreach x {3.1 9.15 10.8 14.1} { via $x $Tsb }                 ;# sb
track $Ts  2.94 14.26 ; track $Tsb 2.94 14.26   ;# s and sb over the same span
track $Tm  3.49 12.06 ; track $Tmb 3.49 12.06   ;# m and mb over the same span
foreach x {0.9 7.5 13.0} { via $x $Trst } ; track $Trst 0 13.16   ;# RST, in from the left edge
via 15.56 $Trst ; track $Trst 15.4 $W                             ;# QB, out to the right edge

# ---- clocks: CK on vias over its gate contacts, CKB 0.42 higher on 0.42 um stubs; both tracks
#      run from the left edge over the same span and carry three footer gates each ----
set Tck 3.625 ; set Tckb 4.045
foreach x {5.11 8.74 11.76} { via $x $Tck }                        ;# XMhe XSe XSe2
foreach x {2.14 6.26 10.61} { vwire $x 3.6 [expr {$Tckb+0.16}] ; via $x $Tckb } ;# XMe XMe2 XShe
track $Tck 0 11.92 ; track $Tckb 0 11.92

# ---- ports, on metal in the top cell ----
proc port_on {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
port_on CK   m2 0 [expr {$Tck-0.07}]  0.3 [expr {$Tck+0.07}]
port_on CKB  m2 0 [expr {$Tckb-0.07}] 0.3 [expr {$Tckb+0.07}]
port_on RST  m2 0 [expr {$Trst-0.07}] 0.3 [expr {$Trst+0.07}]
port_on Q    m2 [expr {$W-0.3}] [expr {$Trb-0.07}]  $W [expr {$Trb+0.07}]
port_on QB   m2 [expr {$W-0.3}] [expr {$Trst-0.07}] $W [expr {$Trst+0.07}]
port_on VDD  m1 0 $YV $W [expr {$YV+0.48}]
port_on VSS  m1 0 0 $W 0.48

select top cell
gds write div2
quit -noprompt
