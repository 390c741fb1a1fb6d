# pfd.tcl: layout of the PFD (blocks/pfd.spice) in Magic, from the sky130 kit's own device generators.
# Run in build/layout with the kit's magicrc (make layout); writes pfd.mag (with the generated device
# cells) and pfd.gds.
#
# Floor plan, left to right, mirrored about the centre line x = 48 um:
#
#   | up/upb pair | ref flip-flop | reset: NAND, RC, rst NAND | div flip-flop | dn/dnb pair |
#   slots 0-6      slots 7-16      slots 17-23                  slots 24-33     slots 34-40
#
# One row of NMOS at the bottom on the vss rail (p-tap strip under it), one row of PMOS at the top on the
# vdd rail (n-tap strip in one n-well over the whole row), and a wiring channel between them: seven
# horizontal metal2 tracks, one net on a track over the span of its terminals. Every device is a single
# finger; its gate contact faces the channel, its drain/source strips (metal1) either run to their rail or
# jog sideways to a channel column and rise on metal1 to their net's track (via1). Columns are 0.4 um
# apart, NMOS on even and PMOS on odd multiples of 0.4 um, so no two terminals share a column.
# The div half is the mirror image of the ref half (devices, columns and tracks), so qu and qd reach the
# reset NAND over equal wires. The delay resistor lies under the vss rail across the reset slots; its
# ends rise on metal2 to free columns. Tie-offs of gates to the opposite rail (the pass gate) drop on
# metal3.
#
# Outputs: the pump's edge is the bottom one. up/upb and dn/dnb leave their output pairs' drain columns on
# metal2, drop past the NMOS row and the vss rail, and run on metal3 under the delay resistor to four
# pins at the centre of the bottom edge (upb, up | dn, dnb), the dn pair the mirror image of the up pair:
# up and dn (upb and dnb) have equal wires inside the block, and from the centre the chip-level route to
# the pump's four inputs can be equal too. ref and div enter on the left and right edges, mirrored.
#
# A p-tap guard ring (to vss, the one substrate ground) surrounds the block, outputs included, between
# its output drivers and the pump; the outputs and ref/div cross it on metal3 and metal2.

drc off
snap internal
foreach f {pfd.mag pfd.gds} { if {[file exists $f]} { file delete $f } }
load pfd

# ---- sizes read from the schematic (blocks/pfd.spice): the output pairs' devices (pfd_obuf) and the reset
# delay (xrd, xcd) take their w and l from it, and the rows' heights follow the tallest device of each
# kind, so the drawing follows a resize of the output stage or the delay. Placement, nets and the other
# devices' sizes are this file's (LVS checks them against the schematic).
set ROOT [file normalize [file join [file dirname [info script]] ..]]
array set OB {}
set NMAX 0
set PMAX 0
set fh [open [file join $ROOT blocks pfd.spice]]
set text [read $fh]
set sub ""
foreach line [split $text "\n"] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> sub]} { continue }
    if {[regexp {^\.ends} $line]} { set sub ""; continue }
    if {![regexp {^(x\w+)\s.*sky130_fd_pr__([np])fet_01v8\s+w=([0-9.]+)\s+l=([0-9.]+)} $line -> n k w l]} { continue }
    if {$k eq "n"} { set NMAX [expr {max($NMAX, $w)}] } else { set PMAX [expr {max($PMAX, $w)}] }
    if {$sub eq "pfd_obuf"} { set OB($n) [list $w $l] }
    if {$sub eq "pfd" && $n eq "xcd"} { set CD [list $w $l] }
}
close $fh
if {[array size OB] != 14} { error "pfd_obuf: [array size OB] devices read from blocks/pfd.spice, 14 expected" }
if {![info exists CD]} { error "xcd: not read from blocks/pfd.spice" }
if {![regexp -line {^xrd\s.*sky130_fd_pr__res_high_po\s+w=1\s+l=([0-9.]+)} $text -> RDL]} {
    error "xrd: no res_high_po of w = 1 read from blocks/pfd.spice"
}

# ---- geometry (um) -------------------------------------------------------------------------------
set SLOT  2.4          ;# one NMOS and one PMOS a slot; six 0.4 um columns
set XC    48.0         ;# mirror line (slot 20)
set YVSS  0.24         ;# vss rail centre (rail 0 .. 0.48)
set YNT   [expr {$NMAX + 1.1}]   ;# NMOS diffusion tops: the tallest NMOS's bottom 0.62 um above the rail
set YT0   [expr {$YNT + 1.2}]    ;# first track: 1.2 um above the NMOS tops leaves room for gate pads and ties
set TP    0.46         ;# track pitch: via pads on neighbouring tracks 0.14 um apart
set NTR   7
set YPB   [expr {$YT0 + ($NTR - 1) * $TP + 1.2}]   ;# PMOS diffusion bottoms
set YVDD  [expr {$YPB + $PMAX + 0.88}]             ;# vdd rail centre, above the tallest PMOS (the output pairs')
set YTIEN [expr {$YNT + 0.6}]                      ;# via stacks between NMOS gate pads and track 0
set YTIEP [expr {$YPB - 0.6}]
set XL   -1.6                                      ;# block edges
set XR   [expr {2 * $XC - $XL}]
set YRES -2.0                                      ;# delay resistor's centre line, under the vss rail
# output lines under the resistor (metal3): the up/dn pair's track and the upb/dnb pair's, and where each
# turns down to its pin on the bottom edge (x from the centre line)
set YOUT(up)  -3.6
set YOUT(upb) -5.0
set YSH       -4.3     ;# a vss shield between them: up and upb swing in opposite senses
set XPIN(up)  0.6
set XPIN(upb) 1.6
# guard ring: a p-tap band RW wide, RG outside the n-well and the block's drawing; the block's edges are
# the ring's outer edges
set RW 0.5
set RG 0.6
set RXL [expr {$XL - $RG - $RW}]
set RXR [expr {2 * $XC - $RXL}]
set RYB -6.1
# The reset delay's two devices, as in the schematic (xrd, xcd), and where the resistor's ends rise: the
# centres of its contact heads lie (RD_L - 0.16)/2 + 1.08 um either side of the centre, and each riser
# takes a free channel column inside its head's 2.1 um pad.
set RD_L  $RDL         ;# xrd: res_high_po w 1, its l from the schematic
set RD_X  3.6          ;# risers on the free PMOS-side columns of slots 18 and 22
lassign $CD CD_W CD_L  ;# xcd: the gate capacitor, from the schematic
if {abs($RD_X - (($RD_L - 0.16) / 2 + 1.08)) > 0.8} { error "xrd: l $RD_L puts its contact heads off the risers' columns" }

proc u {x} { return [expr {int(round($x * 200.0))}] }   ;# um to Magic's internal unit (5 nm)
proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}
proc m1v {x y0 y1} { rect metal1 [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] $y1 }
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }
proc via2 {x y} { rect via2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}] }
proc track_y {k} { global YT0 TP; return [expr {$YT0 + $k * $TP}] }

# Track of each net (index 0 at the bottom). Nets of the div half take their ref-half twin's track.
array set TRACK {
    up 0  u_ya 0  qu 0  rn1 0
    upb 1 u_xq 1  u_m 1  a 1
    ref 2 u_qp1 2 d 2
    u_yb 3 u_mn1 3 u_x 3 u_qb 3 an2 3
    u_mb 4 u_xn1 4 u_qn1 4 rst 4
    u_mp1 5 an1 5
    rst_n 6
}
proc twin {net} {
    switch -- $net {
        qu {return qd}  ref {return div}  up {return dn}  upb {return dnb}
        an1 {return an2}  an2 {return an1}
    }
    if {[string match u_* $net]} { return "d_[string range $net 2 end]" }
    return $net
}
foreach n [array names TRACK] {
    if {[string match u_* $n] || $n in {qu ref up upb}} { set TRACK([twin $n]) $TRACK($n) }
}
array set COLS {}      ;# net -> channel columns that reach its track

# ---- devices -------------------------------------------------------------------------------------
# A generated cell's terminals, read from the cell itself (internal units of 5 nm, cell origin):
# {diffusion bottom, top; left and right contact centres; gate pad's m1 box}. The generator's diffusion
# ends 0.06 um (12) past its contacts, a contact is 0.17 um (34) wide, and the gate's m1 pad overhangs
# its poly contact by 0.06 um (12) across and 0.03 um (6) along.
array set PINS {}
proc measure {cell ctype} {
    load $cell
    select top cell
    set bb [box values]
    select clear
    select area $ctype
    set c [select bbox]
    select clear
    box values {*}$bb
    select area polycont
    set g [select bbox]
    select clear
    return [list [expr {[lindex $c 1] - 12}] [expr {[lindex $c 3] + 12}] \
                [expr {[lindex $c 0] + 17}] [expr {[lindex $c 2] - 17}] \
                [expr {[lindex $g 0] - 12}] [expr {[lindex $g 1] - 6}] [expr {[lindex $g 2] + 12}] [expr {[lindex $g 3] + 6}]]
}
proc gen {type w l gateside} {
    global PINS
    set key "$type $w $l $gateside"
    if {![info exists PINS($key)]} {
        set top [expr {$gateside eq "top" ? 1 : 0}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 m 1 guard 0 \
                      topc $top botc [expr {1 - $top}]]
        set PINS($key) [list $cell [measure $cell [expr {[string match n* $type] ? "ndiffc" : "pdiffc"}]]]
        load pfd
    }
    return $PINS($key)
}

# dev NAME ROW X TYPE W L LEFT GATE RIGHT: one transistor, its gate at x = X, its diffusion against the
# channel; LEFT/RIGHT are the nets of its left and right diffusion, GATE its gate's net.
proc dev {name row x type w l left gate right} {
    global YNT YPB YVSS YVDD YTIEN YTIEP TRACK COLS
    set nrow [expr {$row eq "N"}]
    set own [expr {$nrow ? "vss" : "vdd"}]
    set other [expr {$nrow ? "vdd" : "vss"}]
    # gate pad on the channel side
    set gateside [expr {$nrow ? "top" : "bot"}]
    lassign [gen $type $w $l $gateside] cell p
    lassign $p db dt cl cr gx0 gy0 gx1 gy1
    # place: NMOS tops at YNT, PMOS bottoms at YPB
    set X [u $x]
    set Y [expr {$nrow ? [u $YNT] - $dt : [u $YPB] - $db}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $X $Y
    identify $name
    set d0 [expr {($Y + $db) / 200.0}]
    set d1 [expr {($Y + $dt) / 200.0}]
    # diffusion terminals: the strip's m1 is the contact +-0.03 um, 0.23 um wide
    foreach net [list $left $right] c [list $cl $cr] side {-1 1} {
        set sx [expr {($X + $c) / 200.0}]
        if {$net eq $own} {
            # strip to its rail, away from the channel
            if {$nrow} { rect metal1 [expr {$sx - 0.115}] $YVSS [expr {$sx + 0.115}] [expr {$d0 + 0.1}] } \
            else       { rect metal1 [expr {$sx - 0.115}] [expr {$d1 - 0.1}] [expr {$sx + 0.115}] $YVDD }
            continue
        }
        # jog sideways at the channel end of the strip to this side's column, then up/down to the track
        set col [expr {$x + $side * 0.8}]
        set ty [track_y $TRACK($net)]
        if {$nrow} {
            rect metal1 $sx [expr {$d1 - 0.14}] [expr {$col + $side * 0.07}] $d1
            m1v $col [expr {$d1 - 0.14}] $ty
        } else {
            rect metal1 $sx $d0 [expr {$col + $side * 0.07}] [expr {$d0 + 0.14}]
            m1v $col $ty [expr {$d0 + 0.14}]
        }
        via1 $col $ty
        lappend COLS($net) $col
    }
    # gate
    set gx0 [expr {($X + $gx0) / 200.0}]; set gx1 [expr {($X + $gx1) / 200.0}]
    set gy0 [expr {($Y + $gy0) / 200.0}]; set gy1 [expr {($Y + $gy1) / 200.0}]
    if {$gate eq $other} {
        # gate on the opposite rail: via stack by the pad, metal3 across the channel and the far row
        set yt [expr {$nrow ? $YTIEN : $YTIEP}]
        set yr [expr {$nrow ? $YVDD : $YVSS}]
        if {$nrow} { set ya $gy1 } else { set ya $gy0 }
        rect metal1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yt   ;# full pad width: no notch
        via1 $x $yt; via2 $x $yt
        rect metal3 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $yr
        via2 $x $yr; via1 $x $yr
    } else {
        set ty [track_y $TRACK($gate)]
        if {$nrow} { m1v $x $gy1 $ty } else { m1v $x $ty $gy0 }
        via1 $x $ty
        lappend COLS($gate) $x
    }
}

# ---- the ref half: {name, twin's name, row, slot, type, w, l, left, gate, right} -------------------
# NMOS gate at 2.4 s, PMOS gate at 2.4 s + 0.4 (mirrored in the div half).
set HALF {
    {u_o2n  d_o2n  N 0  nfet_01v8 2.5  0.15 up    u_yb vss}
    {u_o2p  d_o2p  P 0  pfet_01v8 5    0.15 up    u_yb vdd}
    {u_o1n  d_o1n  N 1  nfet_01v8 2.5  0.15 upb   u_ya vss}
    {u_o1p  d_o1p  P 1  pfet_01v8 5    0.15 upb   u_ya vdd}
    {u_kbn  d_kbn  N 2  nfet_01v8 0.42 0.5  u_ya  u_yb vss}
    {u_kbp  d_kbp  P 2  pfet_01v8 0.42 0.5  u_ya  u_yb vdd}
    {u_kan  d_kan  N 3  nfet_01v8 0.42 0.5  u_yb  u_ya vss}
    {u_tgp  d_tgp  P 3  pfet_01v8 2.52 0.15 u_yb  vss  u_xq}
    {u_tgn  d_tgn  N 4  nfet_01v8 0.74 0.15 u_yb  vdd  u_xq}
    {u_kap  d_kap  P 4  pfet_01v8 0.42 0.5  u_yb  u_ya vdd}
    {u_i1n  d_i1n  N 5  nfet_01v8 1.2  0.15 u_ya  u_xq vss}
    {u_i1p  d_i1p  P 5  pfet_01v8 2.3  0.15 u_ya  u_xq vdd}
    {u_i0n  d_i0n  N 6  nfet_01v8 1.2  0.15 u_xq  qu   vss}
    {u_i0p  d_i0p  P 6  pfet_01v8 2.4  0.15 u_xq  qu   vdd}

    {u_mn1  d_mn1  N 7  nfet_01v8 0.42 0.15 u_m   ref  u_mn1}
    {u_mp2  d_mp2  P 7  pfet_01v8 0.84 0.15 u_mp1 ref  u_m}
    {u_mn2  d_mn2  N 8  nfet_01v8 0.42 0.15 u_mn1 u_mb vss}
    {u_mp3  d_mp3  P 8  pfet_01v8 0.42 0.15 u_mp1 u_mb u_m}
    {u_in1  d_in1  N 9  nfet_01v8 0.42 0.15 u_mb  u_m  vss}
    {u_ip1  d_ip1  P 9  pfet_01v8 0.42 0.15 u_mb  u_m  vdd}
    {u_xn1  d_xn1  N 10 nfet_01v8 0.84 0.15 u_x   ref  u_xn1}
    {u_xp1  d_xp1  P 10 pfet_01v8 0.42 0.15 u_x   ref  vdd}
    {u_xn2  d_xn2  N 11 nfet_01v8 0.84 0.15 u_xn1 u_m  vss}
    {u_xp2  d_xp2  P 11 pfet_01v8 0.42 0.15 u_x   u_m  vdd}
    {u_qn1  d_qn1  N 12 nfet_01v8 0.42 0.15 qu    u_x  u_qn1}
    {u_qp2  d_qp2  P 12 pfet_01v8 3.3  0.15 qu    u_x  u_qp1}
    {u_qn2  d_qn2  N 13 nfet_01v8 0.42 0.15 u_qn1 u_qb vss}
    {u_qp3  d_qp3  P 13 pfet_01v8 0.42 0.15 qu    u_qb u_qp1}
    {u_in2  d_in2  N 14 nfet_01v8 0.42 0.15 u_qb  qu   vss}
    {u_ip2  d_ip2  P 14 pfet_01v8 0.42 0.15 u_qb  qu   vdd}
    {u_qn3  d_qn3  N 15 nfet_01v8 3.3  0.15 qu    rst  vss}
    {u_qp1  d_qp1  P 15 pfet_01v8 3.3  0.15 u_qp1 rst  vdd}
    {u_mn3  d_mn3  N 16 nfet_01v8 0.42 0.15 u_m   rst  vss}
    {u_mp1  d_mp1  P 16 pfet_01v8 0.84 0.15 vdd   rst  u_mp1}

    {an4    an2    N 17 nfet_01v8 0.84 0.15 vss   qu   an2}
    {ap1    ap2    P 17 pfet_01v8 0.42 0.15 vdd   qu   a}
    {an1    an3    N 18 nfet_01v8 0.84 0.15 a     qu   an1}
}
# Output pair first (up/upb at the block's edge, for the pump), then the flip-flop with its clock
# devices (mn1, mp2, xn1, xp1) on the ref track near the edge and its q stage (qn1..qp1) next to the
# reset NAND; the devices that rst clears (qn3, qp1, mn3, mp1) sit last, so that rst spans only the
# centre; the NAND's qu devices (an4, ap1, an1) sit nearest the centre, their mirror twins (an2, ap2,
# an3) take qd on equal wires.
foreach d $HALF {
    lassign $d name tname row s type w l left gate right
    # an output-pair device takes the schematic's size
    set sname "x[string range $name 2 end]"
    if {[string match u_* $name] && [info exists OB($sname)]} { lassign $OB($sname) w l }
    set x [expr {$s * $SLOT + ($row eq "P" ? 0.4 : 0.0)}]
    dev $name $row $x $type $w $l $left $gate $right
    dev $tname $row [expr {2 * $XC - $x}] $type $w $l [twin $right] [twin $gate] [twin $left]
}
# Centre (not mirrored): the rst NAND (rp1 strong on d so it trips early on d's falling ramp) and the
# delay's gate capacitor cd (gate on d, source and drain on vss) between the NAND's two halves.
dev rn1 N [expr {19 * $SLOT}]       nfet_01v8 0.84 0.15 rst d     rn1
dev rp1 P [expr {19 * $SLOT + 0.4}] pfet_01v8 4    0.15 rst d     vdd
dev cd  N [expr {20 * $SLOT}]       nfet_01v8 $CD_W $CD_L vss d   vss
dev rn2 N [expr {21 * $SLOT}]       nfet_01v8 0.84 0.15 rn1 rst_n vss
dev rp2 P [expr {21 * $SLOT - 0.4}] pfet_01v8 0.84 0.15 rst rst_n vdd

# Delay resistor along x under the vss rail (kit widths are 0.35 to 5.73 um; the 0p69 generator draws the
# schematic's w = 1 um bar); its ends rise on metal2 through the NMOS row to the channel.
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 1 l $RD_L guard 0]
load pfd
box values 0 0 0 0
getcell $rcell 90 child 0 0 parent [u $XC] [u $YRES]
identify rd
foreach net {a d} x [list [expr {$XC - $RD_X}] [expr {$XC + $RD_X}]] {
    via1 $x $YRES
    rect metal2 [expr {$x - 0.07}] $YRES [expr {$x + 0.07}] $YTIEN
    via1 $x $YTIEN
    m1v $x $YTIEN [track_y $TRACK($net)]
    via1 $x [track_y $TRACK($net)]
    lappend COLS($net) $x
}

# ---- tracks: each net's metal2 from its first to its last column; ref and div run to the block's edge --
array set EDGE [list ref $RXL div $RXR]
array set USED {}
foreach net [lsort [array names COLS]] {
    set x0 [expr {[tcl::mathfunc::min {*}$COLS($net)] - 0.13}]
    set x1 [expr {[tcl::mathfunc::max {*}$COLS($net)] + 0.13}]
    if {[info exists EDGE($net)]} {
        set x0 [expr {min($x0, $EDGE($net))}]; set x1 [expr {max($x1, $EDGE($net))}]
    }
    set k $TRACK($net)
    # floor-plan check: nets sharing a track keep 0.14 um apart
    if {![info exists USED($k)]} { set USED($k) {} }
    foreach span $USED($k) {
        lassign $span n a b
        if {$x0 < $b + 0.14 && $a < $x1 + 0.14} { error "track $k: $net overlaps $n" }
    }
    lappend USED($k) [list $net $x0 $x1]
    set y [track_y $k]
    rect metal2 $x0 [expr {$y - 0.07}] $x1 [expr {$y + 0.07}]
}

# ---- outputs: from the output pair's outer drain column (the NMOS drain's, the one nearest the edge) down
# on metal2, along on metal3 under the resistor, down to the pin on the bottom edge; dn/dnb mirrored -------
set OUTX {}
foreach net {up upb} {
    set xc [tcl::mathfunc::min {*}$COLS($net)]
    set yt [track_y $TRACK($net)]
    set yo $YOUT($net)
    set xp [expr {$XC - $XPIN($net)}]
    foreach n [list $net [twin $net]] x [list $xc [expr {2 * $XC - $xc}]] xq [list $xp [expr {2 * $XC - $xp}]] {
        rect metal2 [expr {$x - 0.07}] $yo [expr {$x + 0.07}] $yt
        via2 $x $yo
        rect metal3 [expr {min($x, $xq) - 0.15}] [expr {$yo - 0.15}] [expr {max($x, $xq) + 0.15}] [expr {$yo + 0.15}]
        rect metal3 [expr {$xq - 0.15}] $RYB [expr {$xq + 0.15}] [expr {$yo + 0.15}]
        lappend OUTX $n $xq
    }
}
array set PINX $OUTX
# the shield (metal3, vss) between the two output tracks over their common run, tied down to the guard
# ring's bottom band at both ends; mirrored
foreach x0 [list [expr {$XC - $XPIN(up) - 0.6}] [expr {$XC + $XPIN(up) + 0.6}]] \
        x1 [list [expr {[tcl::mathfunc::min {*}$COLS(up)]}] [expr {2 * $XC - [tcl::mathfunc::min {*}$COLS(up)]}]] {
    rect metal3 $x0 [expr {$YSH - 0.15}] $x1 [expr {$YSH + 0.15}]
    foreach xs [list [expr {$x1 + ($x0 - $x1) * 0.03}] [expr {$x0 + ($x1 - $x0) * 0.03}]] {
        via2 $xs $YSH
        rect metal2 [expr {$xs - 0.07}] [expr {$RYB + 0.25}] [expr {$xs + 0.07}] $YSH
        via1 $xs [expr {$RYB + 0.25}]
    }
}

# ---- rails, taps, well ----------------------------------------------------------------------------
rect metal1 $XL 0 $XR 0.48                                 ;# vss rail
rect psd  [expr {$XL + 0.2}] 0.07 [expr {$XR - 0.2}] 0.41  ;# p-tap strip: the substrate's one contact, to vss
rect psc  [expr {$XL + 0.35}] 0.155 [expr {$XR - 0.35}] 0.325
rect li   [expr {$XL + 0.27}] 0.115 [expr {$XR - 0.27}] 0.365
rect mcon [expr {$XL + 0.35}] 0.155 [expr {$XR - 0.35}] 0.325
set r0 [expr {$YVDD - 0.24}]
rect metal1 $XL $r0 $XR [expr {$r0 + 0.48}]                ;# vdd rail
rect nwell $XL [expr {$YPB - 0.75}] $XR [expr {$r0 + 0.8}] ;# one n-well for every PMOS, tied to vdd
rect nsd  [expr {$XL + 0.2}] [expr {$r0 + 0.07}] [expr {$XR - 0.2}] [expr {$r0 + 0.41}]
rect nsc  [expr {$XL + 0.35}] [expr {$r0 + 0.155}] [expr {$XR - 0.35}] [expr {$r0 + 0.325}]
rect li   [expr {$XL + 0.27}] [expr {$r0 + 0.115}] [expr {$XR - 0.27}] [expr {$r0 + 0.365}]
rect mcon [expr {$XL + 0.35}] [expr {$r0 + 0.155}] [expr {$XR - 0.35}] [expr {$r0 + 0.325}]

# guard ring: four p-tap bands with their contacts, local interconnect and metal1; the vss rail runs out
# to both sides of it
set RYT [expr {$r0 + 0.8 + $RG + $RW}]
proc band {x0 y0 x1 y1} {
    # a p-tap band: contacts along its length, 0.085 um inside it across, 0.15 um at its ends
    set h [expr {($x1 - $x0) > ($y1 - $y0)}]
    rect psd $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    if {$h} {
        set yc [expr {($y0 + $y1) / 2.0}]
        rect li  [expr {$x0 + 0.07}] [expr {$yc - 0.125}] [expr {$x1 - 0.07}] [expr {$yc + 0.125}]
        foreach l {psc mcon} { rect $l [expr {$x0 + 0.15}] [expr {$yc - 0.085}] [expr {$x1 - 0.15}] [expr {$yc + 0.085}] }
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        rect li  [expr {$xc - 0.125}] [expr {$y0 + 0.07}] [expr {$xc + 0.125}] [expr {$y1 - 0.07}]
        foreach l {psc mcon} { rect $l [expr {$xc - 0.085}] [expr {$y0 + 0.15}] [expr {$xc + 0.085}] [expr {$y1 - 0.15}] }
    }
}
band $RXL $RYB $RXR [expr {$RYB + $RW}]
band $RXL [expr {$RYT - $RW}] $RXR $RYT
band $RXL $RYB [expr {$RXL + $RW}] $RYT
band [expr {$RXR - $RW}] $RYB $RXR $RYT
rect metal1 $RXL 0 $XL 0.48
rect metal1 $XR 0 $RXR 0.48

# ---- ports, in the schematic's order: labels on metal in the top cell ------------------------------
proc pin {name idx layer x y} {
    box values [u [expr {$x - 0.07}]] [u [expr {$y - 0.07}]] [u [expr {$x + 0.07}]] [u [expr {$y + 0.07}]]
    label $name c $layer
    port make $idx
}
pin vdd   1 metal1 [expr {$XL + 0.3}] $YVDD
pin vss   2 metal1 [expr {$XL + 0.3}] $YVSS
pin rst_n 3 metal2 [expr {21 * $SLOT - 0.2}] [track_y $TRACK(rst_n)]
pin ref   4 metal2 [expr {$RXL + 0.1}] [track_y $TRACK(ref)]
pin div   5 metal2 [expr {$RXR - 0.1}] [track_y $TRACK(div)]
pin up    6 metal3 $PINX(up)  [expr {$RYB + 0.1}]
pin upb   7 metal3 $PINX(upb) [expr {$RYB + 0.1}]
pin dn    8 metal3 $PINX(dn)  [expr {$RYB + 0.1}]
pin dnb   9 metal3 $PINX(dnb) [expr {$RYB + 0.1}]

select top cell
puts "pfd: [llength [cellname list children pfd]] device cells; bbox (internal units) [box values]"
writeall force
gds write pfd
quit -noprompt
