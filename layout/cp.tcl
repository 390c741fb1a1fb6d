# Kutani charge pump (blocks/cp.spice) drawn in Magic from the sky130 kit's device generators.
# Run from build/layout (make layout): writes cp.mag and cp.gds there.
#
# Floor plan, bottom to top (rows of devices, each with a routing channel above it):
#   row 1  the down unit: the NMOS core (the down sink xndn and its replica xnrp interdigitated, drains
#          A B B A, shorted dummies at the ends) with the out switch, its driver stack, tri-state device,
#          pin inverter and replica switch on its left and their mirror image (x switch, x driver,
#          always-off copy, pin inverter, off replica switch) on its right
#   row 2  the up unit: the PMOS core (xpup and xprp interdigitated the same way) between the out and x
#          halves of the up pair, drawn as row 1
#   row 3  NMOS references and the two OTAs: the trim DAC sink xn0, its copy xn1 and the bleed unit xbl in
#          one common-gate row; each OTA's input pair and its mirror pair as A B B A; x's sink
#   row 4  the ib mirror's fixed branches (rails, OTA folds, bias) in one common-gate 2/2 row; xp1, the
#          unit that sets pgate, and x's source on pgate; the cascode bias and the OTAs' PMOS cascodes
#   rows 5, 6  the ib diode xp0 and the 1/4-scale trim DAC units, common gate, 2/2 units in pairs: row 5
#          half of every device and xd1, row 6 the other half in mirrored order, xd0 at its end
#   row 7  level shifters, control logic, trim switches, bleed latch, preset switch
# The MIM capacitors sit over the rows (metal 3 to 4 above the devices' metal 2), each over the row whose
# rails it decouples (CAPBANDS below); a row under capacitors is as tall as their plates, and its devices
# sit at the top of its band, next to the channel, so their risers stay short.
# Wiring: every source/drain stripe, joined gate bar and guard ring rises on metal 2 to its net's
# metal 3 track in the channel above its row; a pair's two lines share the lowest track of their unit's
# channel, the other nets are packed onto tracks from the left. Supplies, the drive rails, x and the
# capacitor plates' nets run on a bank of metal 4 spines left of the rows; any other net on two or more
# rows has one metal 4 vertical near its connections. Ports are labelled on their metal 4 vertical, or on
# their metal 3 track where the net stays in one row.
# A substrate-tap guard ring surrounds the pump; one substrate ground: it and every NMOS guard ring go
# to vss.
#
# Sizes are read from the schematic (blocks/cp.spice, w l nf m of each device), so the drawing follows
# a resize; nets and placement are this file's.

set ROOT [file normalize [file join [file dirname [info script]] ..]]
set PORTS {vdd vss up upb dn dnb ib en pre vpre trim0 trim1 trim2 trim3 trim4 out tref}

# ---- geometry rules of the kit's generator (um) and of the wiring ----
set GAP 1.5          ;# between device cells in a row: nwells of different nets stay 1.27 um apart
set TRK 0.7          ;# metal 3 track pitch in a channel
set SPN 1.0          ;# metal 4 spine pitch
set SPINE0 -4.0      ;# the first spine's x; the others go left from it

# ---- sizes from the schematic ----
array set SZ {}
set fh [open [file join $ROOT blocks cp.spice]]
set text [string map {"\n+" " "} [read $fh]]
close $fh
foreach line [split $text "\n"] {
    set line [string tolower [lindex [split $line "\$"] 0]]
    if {![regexp {^x} $line]} continue
    set p [dict create m 1 nf 1]
    foreach {tok k v} [regexp -all -inline {(\w+)\s*=\s*([0-9.e+-]+)} $line] { dict set p $k $v }
    set SZ([lindex $line 0]) $p
}
proc sz {name key} { return [dict get $::SZ($name) $key] }
# finger width: schematic w is the total over nf fingers
proc wf {name} { return [expr {double([sz $name w]) / [sz $name nf]}] }
# fingers of one device: nf x m
proc nfing {name} { return [expr {int([sz $name nf] * [sz $name m])}] }

# ---- drawing helpers ----
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc via1 {x y} {   ;# m1 pad 0.26 x 0.32, m2 pad 0.26 x 0.32, cut
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {   ;# m2 pad 0.28 x 0.37, m3 pad 0.33 x 0.33 (inside a 0.34 track: no notches)
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {   ;# m3 pad 0.38 (0.09 around the cut), m4 pad 0.4
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc mcon {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# ---- devices: a cell from the kit's generator, its terminals taken up to the channel ----
# CELLS: generator parameters -> cell name (one cell for equal parameters)
array set CELLS {}
set PENDING {}      ;# device cells to make before the top cell is opened
# A row entry: instance name, model, finger w, l, stripe nets (nf + 1), finger gate nets ("-" a dummy
# whose gate ties to its outer stripe), body net.
# A mirrored entry (drawn inside `mirrored`) is the mirror image of the same call outside it: stripes
# and fingers in reverse order, its gate via left of its stripes and its body tap at the ring's right.
set FL 0
proc mos {inst model w l stripes gates body} {
    if {$::FL} { set stripes [lreverse $stripes]; set gates [lreverse $gates] }
    lappend ::ROW [list $inst $model $w $l $stripes $gates $body $::FL]
}
# the right half of a mirror-symmetric unit: the partners of the left half's devices, called in the
# left half's order; drawn in reverse order, each mirrored, so the half is the left half's mirror image
proc mirrored {calls} {
    set ::FL 1
    foreach c [lreverse [split [string trim $calls] "\n"]] { if {[string trim $c] ne ""} { uplevel 1 $c } }
    set ::FL 0
}
# a device as the schematic writes it: drain gate source body, fingers from nf x m (stripes S D S ...).
# Minimum-length devices of several fingers are drawn as single fingers side by side (the generator
# staggers their gate contacts).
proc dev {name model d g s b} {
    set n [nfing $name]
    set l [sz $name l]
    if {$n > 1 && $l < 0.3} {
        set ks {}
        for {set k 0} {$k < $n} {incr k} { lappend ks $k }
        if {$::FL} { set ks [lreverse $ks] }
        foreach k $ks {
            if {$k % 2} { mos ${name}_$k $model [wf $name] $l [list $d $s] [list $g] $b
            } else {      mos ${name}_$k $model [wf $name] $l [list $s $d] [list $g] $b }
        }
        return
    }
    set st [list $s]
    set gs {}
    for {set k 1} {$k <= $n} {incr k} { lappend st [expr {$k % 2 ? $d : $s}]; lappend gs $g }
    mos $name $model [wf $name] $l $st $gs $b
}

# ABBA: a list of drain nets in A B B A order, two fingers (one drain stripe) each, for two devices of n
# fingers each (n a multiple of 4)
proc abba {a b n} {
    if {$n % 4} { error "abba: $n fingers a device is no multiple of 4" }
    return [concat {*}[lrepeat [expr {$n / 4}] [list $a $b $b $a]]]
}
# a common-gate row: drains in pairs between source stripes, a shorted dummy at each end
proc pairs_row {inst model w l drains gate src} {
    set st [list $src $src]
    set g {-}
    foreach d $drains { lappend st $d $src; lappend g $gate $gate }
    lappend st $src
    lappend g -
    mos $inst $model $w $l $st $g $src
}
# Matched devices share one row of fingers only while the schematic gives them equal fingers (width
# and length) and the counts the row draws; a size slip in the schematic (tests/faults/) leaves them
# side by side as separate devices of their own sizes, so the slip reaches the drawing.
proc samesize {ref args} {
    foreach d $args {
        if {[wf $d] != [wf $ref] || [sz $d l] != [sz $ref l]} { return 0 }
    }
    return 1
}
proc counts {args} {
    foreach {d n} $args { if {[nfing $d] != $n} { return 0 } }
    return 1
}
# a matched pair of one finger each (an OTA's input pair or its mirror), drawn A B B A as one cell while
# the schematic gives both the same size; else each device at its own size, so a slip reaches the drawing
proc matched_pair {cell model stripes gates a anets b bnets} {
    if {[samesize $a $b] && [counts $a 1 $b 1]} {
        mos $cell $model [expr {[wf $a] / 2}] [sz $a l] $stripes $gates vss
    } else {
        dev $a $model {*}$anets
        dev $b $model {*}$bnets
    }
}
set ROWS {}
proc row {} { lappend ::ROWS $::ROW; set ::ROW {} }
set ROW {}

# ============================ floor plan ============================
# Each switch pair is one mirror-symmetric unit about its core (the down pair in row 1 about the sink
# xndn, the up pair in row 2 about the source xpup): from the core outwards on each side the switch, its
# driver stack, the tri-state device (or its always-off copy), the pin inverter and the replica switch
# of the same kind. The out side is on the left, the x side its mirror image on the right, so the two gate
# lines of a pair, the two inverter outputs and the two driver-stack nodes are drawn alike in length,
# layer and neighbours, and share one channel track each (PAIRS below). With the switches against the
# core, sp and sn are short. (Drawn with both switches and drivers on one side of the core, the lines of
# the down pair differed by 3.6 fF (gdo 19.5 against gdx 15.9) and dnbo/dnx by 1.9 fF, and the down pulse
# was short: R-6.)
#
# row 1 -- down unit about the NMOS core. xndn (sn) and xnrp (snr) share gate ngate and source vss: 8
# fingers, drains A B B A with a shorted dummy at each end, so the pair has one centroid.
dev xnsr  sky130_fd_pr__nfet_01v8 vrep vnh snr vss
dev xidon sky130_fd_pr__nfet_01v8 dnbo dn vss vss
dev xidop sky130_fd_pr__pfet_01v8 dnbo dn vdd vdd
dev xgdf  sky130_fd_pr__nfet_01v8 gdo enb vss vss
dev xddo3 sky130_fd_pr__nfet_01v8 gdo en gdl vss
dev xddo2 sky130_fd_pr__nfet_01v8 gdl dnbo vnl vss
dev xddo1 sky130_fd_pr__pfet_01v8_lvt gdo dnbo vnh vdd
dev xnso  sky130_fd_pr__nfet_01v8 out gdo sn vss
if {[samesize xndn xnrp] && [nfing xndn] == [nfing xnrp]} {
    pairs_row ncore sky130_fd_pr__nfet_01v8 [wf xndn] [sz xndn l] [abba sn snr [nfing xndn]] ngate vss
} else {
    dev xndn sky130_fd_pr__nfet_01v8 sn ngate vss vss
    dev xnrp sky130_fd_pr__nfet_01v8 snr ngate vss vss
}
mirrored {
    dev xnsrd sky130_fd_pr__nfet_01v8 x vnl snr vss
    dev xidxn sky130_fd_pr__nfet_01v8 dnx dnb vss vss
    dev xidxp sky130_fd_pr__pfet_01v8 dnx dnb vdd vdd
    dev xgdxd sky130_fd_pr__nfet_01v8 gdx vss vss vss
    dev xddx3 sky130_fd_pr__nfet_01v8 gdx vdd gdxl vss
    dev xddx2 sky130_fd_pr__nfet_01v8 gdxl dnx vnl vss
    dev xddx1 sky130_fd_pr__pfet_01v8_lvt gdx dnx vnh vdd
    dev xnsx  sky130_fd_pr__nfet_01v8 x gdx sn vss
}
row

# row 2 -- up unit about the PMOS core: xpup (sp) and xprp (spr) share pgate and vdd: 32 fingers of the
# schematic's finger width, drains A B B A repeated, dummies at the ends. The other gates on upb (the
# dummy load xudn, xudp) and on up (the bleed latch's xlq2, xlq5) sit at their pin inverters, mirror
# images of each other, so up and upb are alike too.
dev xpsr  sky130_fd_pr__pfet_01v8_lvt vrep vpl spr spr
dev xiuon sky130_fd_pr__nfet_01v8 upo upb vss vss
dev xiuop sky130_fd_pr__pfet_01v8 upo upb vdd vdd
dev xudn  sky130_fd_pr__nfet_01v8 udm upb vss vss
dev xudp  sky130_fd_pr__pfet_01v8 udm upb vdd vdd
dev xguf  sky130_fd_pr__pfet_01v8 guo en vdd vdd
dev xduo3 sky130_fd_pr__pfet_01v8 guo enb guh vdd
dev xduo1 sky130_fd_pr__pfet_01v8 guh upo vph vdd
dev xduo2 sky130_fd_pr__nfet_01v8_lvt guo upo vpl vss
dev xpso  sky130_fd_pr__pfet_01v8_lvt out guo sp sp
if {[samesize xpup xprp] && [nfing xpup] == [nfing xprp]} {
    pairs_row pcore sky130_fd_pr__pfet_01v8 [wf xpup] [sz xpup l] [abba sp spr [nfing xpup]] pgate vdd
} else {
    dev xpup sky130_fd_pr__pfet_01v8 sp pgate vdd vdd
    dev xprp sky130_fd_pr__pfet_01v8 spr pgate vdd vdd
}
mirrored {
    dev xpsrd sky130_fd_pr__pfet_01v8_lvt x vph spr spr
    dev xiuxn sky130_fd_pr__nfet_01v8 upx up vss vss
    dev xiuxp sky130_fd_pr__pfet_01v8 upx up vdd vdd
    dev xlq2  sky130_fd_pr__nfet_01v8 nl1 up vss vss
    dev xlq5  sky130_fd_pr__pfet_01v8 pl1 up vdd vdd
    dev xgufd sky130_fd_pr__pfet_01v8 gux vdd vdd vdd
    dev xdux3 sky130_fd_pr__pfet_01v8 gux vss guxh vdd
    dev xdux1 sky130_fd_pr__pfet_01v8 guxh upx vph vdd
    dev xdux2 sky130_fd_pr__nfet_01v8_lvt gux upx vpl vss
    dev xpsx  sky130_fd_pr__pfet_01v8_lvt x gux sp sp
}
row

# row 3 -- NMOS references and OTAs, above the cores whose gates they drive (ngate, pgate through xn1).
# xn0 (tref, 2 units), xn1 (pgate, 2 units) and xbl (bld, 1 unit) share tref and vss: one row, a dummy
# at the left, xbl's single finger at the right end. The servo OTA: input pair xs1 (vrep) / xs2 (out) as
# A B B A on the shared tail node st, then its mirror xs7 (diode sm) / xs8 (ngate) as A B B A on vss; the
# x buffer's the same beside it, and its sink xmxn at its output.
if {[samesize xn0 xn1 xbl] && [counts xn0 2 xn1 2 xbl 1]} {
    mos nref sky130_fd_pr__nfet_01v8 [wf xn0] [sz xn0 l] {vss vss pgate vss tref vss bld} {- tref tref tref tref tref} vss
} else {
    dev xn0 sky130_fd_pr__nfet_01v8 tref tref vss vss
    dev xn1 sky130_fd_pr__nfet_01v8 pgate tref vss vss
    dev xbl sky130_fd_pr__nfet_01v8 bld tref vss vss
}
dev xnbo sky130_fd_pr__nfet_01v8 nbo nbo vss vss
dev xncas sky130_fd_pr__nfet_01v8 vcas nbo vss vss
dev xst  sky130_fd_pr__nfet_01v8 st nbo vss vss
matched_pair spair sky130_fd_pr__nfet_01v8_lvt {sf1 st sf2 st sf1} {vrep out out vrep} xs1 {sf1 vrep st vss} xs2 {sf2 out st vss}
matched_pair smir  sky130_fd_pr__nfet_01v8     {sm vss ngate vss sm} {sm sm sm sm}   xs7 {sm sm vss vss}   xs8 {ngate sm vss vss}
dev xbt  sky130_fd_pr__nfet_01v8 bt nbo vss vss
matched_pair bpair sky130_fd_pr__nfet_01v8_lvt {bf1 bt bf2 bt bf1} {x out out x}     xb1 {bf1 x bt vss}    xb2 {bf2 out bt vss}
matched_pair bmir  sky130_fd_pr__nfet_01v8     {bm vss gx vss bm} {bm bm bm bm}      xb7 {bm bm vss vss}   xb8 {gx bm vss vss}
dev xmxn  sky130_fd_pr__nfet_01v8 x gx vss vss
row

# row 4 -- the ib mirror's fixed branches, 2/2 PMOS units on one gate line (ib): the NMOS-drive rail
# stack (xprn), the OTA bias (xpnb) and the OTA fold sources (xs3 xs4, xb3 xb4, each pair adjacent);
# then xp1, the unit that sets pgate, x's source xmxp beside it on pgate, the cascode bias and the OTAs'
# PMOS cascodes above their folds.
set r4 {}
set even 1
foreach {net dev} {vnh xprn nbo xpnb sf1 xs3 sf2 xs4 bf1 xb3 bf2 xb4} {
    lappend r4 {*}[lrepeat [expr {[nfing $dev] / 2}] $net]
    if {[nfing $dev] % 2} { set even 0 }
}
if {[samesize xprn xpnb xs3 xs4 xb3 xb4] && $even} {
    pairs_row pmir sky130_fd_pr__pfet_01v8 [wf xprn] [sz xprn l] $r4 ib vdd
} else {
    foreach {net dev} {vnh xprn nbo xpnb sf1 xs3 sf2 xs4 bf1 xb3 bf2 xb4} {
        dev $dev sky130_fd_pr__pfet_01v8 $net ib vdd vdd
    }
}
dev xp1 sky130_fd_pr__pfet_01v8 pgate pgate vdd vdd
dev xmxp  sky130_fd_pr__pfet_01v8 x pgate vdd vdd
dev xpcas sky130_fd_pr__pfet_01v8 vcas vcas vdd vdd
dev xs5 sky130_fd_pr__pfet_01v8_lvt sm vcas sf1 vdd
dev xs6 sky130_fd_pr__pfet_01v8_lvt ngate vcas sf2 vdd
dev xb5 sky130_fd_pr__pfet_01v8_lvt bm vcas bf1 vdd
dev xb6 sky130_fd_pr__pfet_01v8_lvt gx vcas bf2 vdd
row

# rows 5 and 6 -- ib diode and trim DAC: 2/2 PMOS units on ib, drains in pairs. Row 5 holds half of
# every device's pairs and xd1, row 6 the other half in mirrored order, so each device's centroid sits
# near the pair of rows' centre; xd0's single unit ends row 6 (no dummy there: it would be a device on
# db0).
set half {ib tref ib db4 ib db3 ib tref ib db4 ib db2 ib tref ib db4 db3 tref db4}
if {[samesize xp0 xdf xd0 xd1 xd2 xd3 xd4] && [counts xp0 32 xdf 16 xd4 16 xd3 8 xd2 4 xd1 2 xd0 1]} {
    foreach {rname nets last} [list pdaca [concat $half db1] {} pdacb [lreverse $half] db0] {
        set st {vdd vdd}
        set g {-}
        foreach net $nets { lappend st $net vdd; lappend g ib ib }
        if {$last eq ""} { lappend st vdd; lappend g - } else { lappend st $last; lappend g ib }
        mos $rname sky130_fd_pr__pfet_01v8 [wf xp0] [sz xp0 l] $st $g vdd
        row
    }
} else {
    dev xp0 sky130_fd_pr__pfet_01v8 ib ib vdd vdd
    dev xdf sky130_fd_pr__pfet_01v8 tref ib vdd vdd
    row
    foreach k {0 1 2 3 4} { dev xd$k sky130_fd_pr__pfet_01v8 db$k ib vdd vdd }
    row
}

# row 7 -- level shifters beside the control logic (their rails vph vpl vnh vnl run on the supply bank
# to the drivers in rows 1 and 2 and to the decoupling), control inverters, trim switches (beside the
# DAC rows below), bleed latch and switch, preset switch
dev xpd1 sky130_fd_pr__pfet_01v8_lvt vph vph vdd vdd
dev xpd2 sky130_fd_pr__pfet_01v8_lvt vpl vpl vph vph
dev xnsk sky130_fd_pr__nfet_01v8 vpl vnl vss vss
dev xnd2 sky130_fd_pr__nfet_01v8_lvt vnh vnh vnl vss
dev xnd1 sky130_fd_pr__nfet_01v8 vnl vnl vss vss
dev xie1 sky130_fd_pr__pfet_01v8 enb en vdd vdd
dev xie2 sky130_fd_pr__nfet_01v8 enb en vss vss
dev xipr1 sky130_fd_pr__pfet_01v8 preb pre vdd vdd
dev xipr2 sky130_fd_pr__nfet_01v8 preb pre vss vss
dev xibo1 sky130_fd_pr__pfet_01v8 bon1 enb vdd vdd
dev xibo2 sky130_fd_pr__pfet_01v8 bon pre bon1 vdd
dev xibo3 sky130_fd_pr__nfet_01v8 bon enb vss vss
dev xibo4 sky130_fd_pr__nfet_01v8 bon pre vss vss
foreach k {0 1 2 3 4} {
    dev xit${k}a sky130_fd_pr__pfet_01v8 tb$k trim$k vdd vdd
    dev xit${k}b sky130_fd_pr__nfet_01v8 tb$k trim$k vss vss
    dev xds$k sky130_fd_pr__pfet_01v8 tref tb$k db$k vdd
}
dev xlq1 sky130_fd_pr__nfet_01v8 bqb bon nl1 vss
dev xlq3 sky130_fd_pr__nfet_01v8 nl1 bq vss vss
dev xlq4 sky130_fd_pr__pfet_01v8 bqb bon vdd vdd
dev xlq6 sky130_fd_pr__pfet_01v8 bqb bq pl1 vdd
dev xlq7 sky130_fd_pr__pfet_01v8 bq bqb vdd vdd
dev xlq8 sky130_fd_pr__nfet_01v8 bq bqb vss vss
dev xbls sky130_fd_pr__nfet_01v8 out bq bld vss
dev xbldu sky130_fd_pr__pfet_01v8 bld bq vdd vdd
dev xpren sky130_fd_pr__nfet_01v8 vpre pre out vss
dev xprep sky130_fd_pr__pfet_01v8_lvt vpre preb out vdd
row

# The pair lines: in each unit's channel a pair's two nets share one track, the lowest tracks, so their
# risers cross no other track and their track lengths are equal (mirror images, checked disjoint).
set PAIRS {
    1 {{gdo gdx} {gdl gdxl} {dnbo dnx} {dn dnb}}
    2 {{guo gux} {guh guxh} {upo upx} {upb up}}
}
# Supplies, rails and capacitor plates run on the bank of metal 4 spines left of the rows (vdd, vss,
# the drive rails vph vpl vnh vnl, which are decoupled there, and x); every other net that spans rows has
# its own metal 4 vertical near its connections (point to point), and a net of one row stays in its
# channel.
set BANK {vss vdd vnh vnl vpl vph x vrep ngate gx}

# MIM capacitors (top plate net first, as the schematic) over the rows whose nets they decouple: MIM is
# metal 3 to metal 4, and a row's device band holds only metal 2 and below, so each capacitor sits over a
# row's devices, centred on the row (clear of its left edge). None lies over the up unit (row 2): vdd
# plates over the up core added 11 fF to sp (101 against 90 fF extracted), and sp's swing as the pair
# hands over costs the up pulse charge (deleting sp's extracted wiring gave the up pulse 0.43 fC back,
# typical, code 0, out 1.3 V); nor over the units' halves, where they added 7 fF to each pair line. Each plate rises on
# a metal 4 stub to its net's track in the channel above (the bottom plate through the generator's via
# strip at the plate's right edge). A capacitor of m units appears m times; each unit is its own
# instance.
#   row 1  two of vnh's four units (bottom plate vss), over the down sink xndn alone
#   row 3  vnh's other two, two of vpl's four and vph's, over the references and OTAs, next to the cores
#   row 4  vnl's four units, x's Miller capacitor xccx and a unit of vpl, over the mirror branches
#   row 7  x's three units, the servo's Miller capacitor xccs and vpl's last unit, over the level shifters
#          and the logic
set CAPBANDS {
    1 {xcnh vnh vss  xcnh vnh vss}
    3 {xcnh vnh vss  xcpl vpl vdd  xcph vph vdd  xcpl vpl vdd  xcnh vnh vss}
    4 {xcnl vnl vss  xcnl vnl vss  xccx x gx  xcnl vnl vss  xcnl vnl vss  xcpl vpl vdd}
    7 {xcx x vss  xcx x vss  xccs vrep ngate  xcx x vss  xcpl vpl vdd}
}
set CAPS {}
dict for {r caps} $CAPBANDS { lappend CAPS {*}$caps }
set CAPGAP 4.5       ;# between the plates of neighbouring capacitors: room for a vertical between them
set CAPGAP1 1.5      ;# in row 1, which no vertical crosses: the two units within the core's width
array set NCAP {}
foreach {c top bot} $CAPS { incr NCAP($c) }
foreach c [array names NCAP] {
    if {$NCAP($c) != int([sz $c m])} { error "$c: drawn as $NCAP($c) units, the schematic has m = [sz $c m]" }
}
foreach line [split $text "\n"] {
    if {[regexp {^(xc\w+)\s.*cap_mim} [string tolower $line] -> c] && ![info exists NCAP($c)]} { error "$c is not drawn" }
}

# ============================ drawing ============================
# make every generator cell first (the generator opens each cell in turn), then the top cell
proc cellfor {model w l nf} {
    set key "$model/$w/$l/$nf"
    if {![info exists ::CELLS($key)]} {
        set ::CELLS($key) [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1]
    }
    return $::CELLS($key)
}
# a fresh start: an old cp.mag in the build folder would be read in place of a new cell
file delete -force cp.mag cp_scratch.mag
load cp_scratch
box 0 0 0 0
foreach r $ROWS {
    foreach d $r {
        lassign $d inst model w l stripes gates body
        cellfor $model $w $l [llength $gates]
    }
}
foreach {c top bot} $CAPS {
    if {[info exists CELLS(cap/$c)]} continue
    set CELLS(cap/$c) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [sz $c w] l [sz $c l] wmax 40 lmax 40]
}
load cp
snap internal
box 0 0 0 0

# The rows are laid out twice: a dry pass (nothing drawn) gives every connection's x, from which each
# vertical's place follows; the second pass draws.
set DRY 1
rename rect rect_draw
proc rect {args} { if {!$::DRY} { rect_draw {*}$args } }
proc place {cell inst cx cy} {
    if {$::DRY} return
    box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cell child 0 0
    identify $inst
}

# Connections wanted: CONN(row,net) = list of x y; device geometry follows the generator:
#   stripe k at x0 + k p (p = l + 0.29; 0.44 at l = 0.15), stripes span +-w/2,
#   gate bars w/2 + g0 .. w/2 + g0 + 0.23 above and below (g0 = 0.205 PMOS, 0.16 NMOS),
#   guard ring (local interconnect) outer edge at +-(half diffusion + 0.51) in x, w/2 + t0 in y
#   (t0 = 0.915 PMOS, 0.87 NMOS), cell edge 0.18 (PMOS, nwell) or 0.125 (NMOS) beyond the ring.
# A channel above each row holds its nets' metal 3 tracks: the pair lines first (PAIRS), then the rest
# packed from the left (a net takes the lowest track free over its span), each track running from its
# first connection (or its vertical) to its last.
set ROWLOOP {
array unset CONN
array unset TRACK
array unset CAPX
set CAPPOS {}
set XMAX 0.0
set y 0.0
set nrow 0
foreach r $ROWS {
    incr nrow
    # the row's height: its tallest cell
    set h 0
    foreach d $r {
        lassign $d inst model w l
        set pm [string match *pfet* $model]
        set hh [expr {$w / 2.0 + ($pm ? 0.915 + 0.18 : 0.87 + 0.125)}]
        if {$hh > $h} { set h $hh }
    }
    # a row under capacitors is as tall as their plates and their spacing to the channels' metal 3
    # (capm 1.34 um, the bottom plate 1.2 um from unrelated metal 3): l / 2 + 1.1 each side of its centre
    set caps {}
    if {[dict exists $CAPBANDS $nrow]} { set caps [dict get $CAPBANDS $nrow] }
    foreach {c top bot} $caps { set h [expr {max($h, [sz $c l] / 2.0 + 1.1)}] }
    set cy [expr {$y + $h}]
    set x 0.0
    foreach d $r {
        lassign $d inst model w l stripes gates body fl
        # each device at the top of its row's band, next to the channel: short risers
        set cyd [expr {$cy + $h - $w / 2.0 - ([string match *pfet* $model] ? 0.915 + 0.18 : 0.87 + 0.125)}]
        set pm [string match *pfet* $model]
        set nf [llength $gates]
        set p [expr {$l < 0.3 ? 0.44 : $l + 0.29}]
        set g0 [expr {$pm ? 0.205 : 0.16}]
        set t0 [expr {$pm ? 0.915 : 0.87}]
        set edge [expr {$pm ? 0.18 : 0.125}]
        set hd [expr {$nf * $p / 2.0 + 0.145}]
        set half [expr {$hd + 0.51 + $edge}]
        set cx [expr {$x + $half}]
        place $::CELLS($model/$w/$l/$nf) $inst $cx $cyd
        set x0 [expr {$cx - $nf * $p / 2.0}]
        set x1s [expr {$x0 + $nf * $p}]
        set ytop [expr {$cyd + $w / 2.0}]
        # stripes: via at the stripe's top end, metal 2 up to the channel
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x0 + $k * $p}]
            via1 $xs [expr {$ytop - 0.16}]
            lappend CONN($nrow,[lindex $stripes $k]) [list $xs [expr {$ytop - 0.16}]]
        }
        # dummies: the bottom gate bar tied to the outer stripe
        set yb1 [expr {$cyd - $w / 2.0 - $g0 - 0.23}]
        set ybar [expr {$cyd + $w / 2.0 + $g0 + 0.115}]
        set real {}
        for {set k 0} {$k < $nf} {incr k} {
            if {[lindex $gates $k] eq "-"} {
                set xo [expr {$x0 + ($k == 0 ? 0 : $nf) * $p}]
                set xi [expr {$x0 + ($k == 0 ? 0.6 : $nf * $p - 0.6)}]
                rect m1 [expr {min($xo, $xi) - 0.115}] $yb1 [expr {max($xo, $xi) + 0.115}] [expr {$cyd - $w / 2.0 + 0.2}]
            } else { lappend real $k }
        }
        # short fingers: the generator's lone bottom gate bars (0.29 or 0.31 x 0.23 um) are grown
        # downward to the minimum metal 1 area
        if {$l < 0.5} {
            for {set k 0} {$k < $nf} {incr k} {
                set xc [expr {$x0 + ($k + 0.5) * $p}]
                rect m1 [expr {$xc - 0.145}] [expr {$yb1 - 0.1}] [expr {$xc + 0.145}] [expr {$yb1 + 0.23}]
            }
        }
        # real gates: each run of adjacent fingers on one gate net has its top bars joined and one via,
        # at the run's middle finger (fingers of 0.5 um and longer leave room there between the
        # stripes' metal 2); a device of short fingers on one gate takes its via past its last stripe
        # (its first, mirrored)
        set groups {}
        foreach k $real {
            set net [lindex $gates $k]
            if {[llength $groups] && [lindex $groups end 0] eq $net && [lindex $groups end 2] == $k - 1} {
                lset groups end 2 $k
            } else { lappend groups [list $net $k $k] }
        }
        foreach grp $groups {
            lassign $grp gnet k1 k2
            if {$l >= 0.5 && ([llength $groups] > 1 || [llength $real] < $nf)} {
                set km [expr {($k1 + $k2) / 2}]
                set xg [expr {$x0 + ($km + 0.5) * $p}]
                rect m1 [expr {$x0 + $k1 * $p + 0.165}] [expr {$ybar - 0.115}] [expr {$x0 + ($k2 + 1) * $p - 0.165}] [expr {$ybar + 0.115}]
            } elseif {[llength $groups] == 1 && [llength $real] == $nf} {
                set in [expr {$l < 0.3 ? 0.075 : 0.165}]
                if {$fl} {
                    set xg [expr {$x0 - 0.5}]
                    rect m1 [expr {$xg - 0.16}] [expr {$ybar - 0.115}] [expr {$x1s - $in}] [expr {$ybar + 0.115}]
                } else {
                    set xg [expr {$x1s + 0.5}]
                    rect m1 [expr {$x0 + $in}] [expr {$ybar - 0.115}] [expr {$xg + 0.16}] [expr {$ybar + 0.115}]
                }
            } else {
                error "$inst: short fingers with dummies or several gate nets have no room for their gate vias"
            }
            via1 $xg $ybar
            lappend CONN($nrow,$gnet) [list $xg $ybar]
        }
        # body: the guard ring's top-left corner (top-right, mirrored)
        set xr [expr {$fl ? $x1s + 0.145 + 0.425 : $x0 - 0.145 - 0.425}]
        set yr [expr {$cyd + $w / 2.0 + $t0 - 0.085}]
        mcon $xr $yr
        via1 $xr $yr
        lappend CONN($nrow,$body) [list $xr $yr]
        set x [expr {$x + 2 * $half + $::GAP}]
    }
    if {!$DRY} { puts "cp: row $nrow [format %.1f $x] um wide" }
    # capacitors over the row, centred on it
    set gap [expr {$nrow == 1 ? $CAPGAP1 : $CAPGAP}]
    set wsum [expr {-$gap}]
    foreach {c top bot} $caps { set wsum [expr {$wsum + [sz $c w] + 1.86 + $gap}] }
    set xc [expr {max(($x - $::GAP) / 2.0 - $wsum / 2.0, 1.5)}]
    foreach {c top bot} $caps {
        set cw [sz $c w]
        set ccx [expr {$xc + $cw / 2.0 + 0.93}]
        lappend CAPPOS [list $c $top $bot $ccx $cy $nrow]
        lappend CAPX($nrow,$top) $ccx
        lappend CAPX($nrow,$bot) [expr {$ccx + $cw / 2.0 + 0.67}]
        set xc [expr {$xc + $cw + 1.86 + $gap}]
        set XMAX [expr {max($XMAX, $xc - $gap + 1.5)}]
    }
    set ROWCY($nrow) $cy
    set XMAX [expr {max($XMAX, $x)}]
    # channel: each net's span, pair lines on the lowest tracks, then packing from the left
    set ych [expr {$cy + $h + 0.6}]
    array unset SPAN
    foreach key [lsort -unique [concat [array names CONN $nrow,*] [array names CAPX $nrow,*]]] {
        set net [lindex [split $key ,] 1]
        set xs {}
        if {[info exists CONN($key)]} { foreach pt $CONN($key) { lappend xs [lindex $pt 0] } }
        if {[info exists CAPX($key)]} { lappend xs {*}$CAPX($key) }
        if {[info exists VX($net)]} { lappend xs $VX($net) }
        set xa [tcl::mathfunc::min {*}$xs]
        set SPAN($net) [list [expr {$xa - 0.25}] [expr {max([tcl::mathfunc::max {*}$xs], $xa + 0.5) + 0.25}]]
    }
    set ntrk 0
    set ENDS {}
    if {[dict exists $PAIRS $nrow]} {
        foreach grp [dict get $PAIRS $nrow] {
            set end -1e9
            foreach net [lsort -command {apply {{a b} {expr {[lindex $::SPAN($a) 0] < [lindex $::SPAN($b) 0] ? -1 : 1}}}} $grp] {
                if {![info exists SPAN($net)]} { error "pair net $net is not in row $nrow" }
                lassign $SPAN($net) lo hi
                if {$lo < $end + 0.4} { error "pair $grp: the lines overlap in row $nrow" }
                set TRACK($nrow,$net) [expr {$ych + $ntrk * $TRK}]
                set end $hi
                unset SPAN($net)
            }
            lappend ENDS 1e9
            incr ntrk
        }
    }
    set rest [lsort -command {apply {{a b} {
        set d [expr {[lindex $::SPAN($a) 0] - [lindex $::SPAN($b) 0]}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare $a $b])}}}} [array names SPAN]]
    foreach net $rest {
        lassign $SPAN($net) lo hi
        set t -1
        for {set i 0} {$i < [llength $ENDS]} {incr i} {
            if {[lindex $ENDS $i] + 0.4 < $lo} { set t $i; break }
        }
        if {$t < 0} { set t [llength $ENDS]; lappend ENDS $hi } else { lset ENDS $t $hi }
        set TRACK($nrow,$net) [expr {$ych + $t * $TRK}]
    }
    foreach key [array names CONN $nrow,*] {
        set yt $TRACK($key)
        foreach pt $CONN($key) {
            lassign $pt xs ys
            rect m2 [expr {$xs - 0.07}] $ys [expr {$xs + 0.07}] $yt
            if {!$DRY} { via2 $xs $yt }
        }
    }
    set y [expr {$ych + [llength $ENDS] * $TRK + 1.0}]
}
set TOP $y
}
eval $ROWLOOP

# ---- verticals ----
# the rows each net uses
array set NROWS {}
foreach key [array names CONN] {
    lassign [split $key ,] nr net
    lappend NROWS($net) $nr
}
foreach key [array names CAPX] {
    lassign [split $key ,] nr net
    lappend NROWS($net) $nr
}
# the bank: supplies, drive rails and capacitor plates, left of the rows
set s 0
foreach net $BANK {
    if {![info exists NROWS($net)]} { error "bank net $net is not drawn" }
    set VX($net) [expr {$SPINE0 - $s * $SPN}]
    set VR($net) [list 0 100]
    incr s
}
# every other net on two or more rows: a vertical near the middle of its connections, moved sideways
# by whole pitches until it clears every vertical whose rows it shares
foreach net [lsort [array names NROWS]] {
    if {[info exists VX($net)]} continue
    set rs [lsort -integer -unique $NROWS($net)]
    if {[llength $rs] < 2} continue
    set xs {}
    foreach r $rs { foreach pt $CONN($r,$net) { lappend xs [lindex $pt 0] } }
    set xs [lsort -real $xs]
    set xm [expr {round(2.0 * [lindex $xs [expr {[llength $xs] / 2}]]) / 2.0}]
    set ra [lindex $rs 0]; set rb [lindex $rs end]
    for {set k 0} {$k < 400} {incr k} {
        set xv [expr {$xm + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $SPN}]
        set ok 1
        foreach o [array names VR] {
            lassign $VR($o) oa ob
            if {$oa <= $rb && $ra <= $ob && abs($VX($o) - $xv) < $SPN - 1e-6} { set ok 0; break }
        }
        # clear of the capacitors' metal 4 in the bands it crosses, and of their stubs in its channels
        foreach cp $CAPPOS {
            if {!$ok} break
            lassign $cp c top bot ccx ccy cr
            set cw [sz $c w]
            if {$ra < $cr && $cr <= $rb && $xv > $ccx - $cw / 2.0 - 1.1 && $xv < $ccx + $cw / 2.0 + 1.45} { set ok 0 }
            if {$ra <= $cr && $cr <= $rb && (abs($xv - $ccx) < $SPN || abs($xv - $ccx - $cw / 2.0 - 0.67) < $SPN)} { set ok 0 }
        }
        if {$ok} break
    }
    if {!$ok} { error "$net: no room for its vertical" }
    set VX($net) $xv
    set VR($net) [list $ra $rb]
}

# ---- the drawing pass ----
set DRY 0
eval $ROWLOOP

# tracks: from the first connection (or the vertical) to the last
array unset SPY
foreach key [array names TRACK] {
    lassign [split $key ,] nr net
    set xs {}
    if {[info exists CONN($key)]} { foreach pt $CONN($key) { lappend xs [lindex $pt 0] } }
    if {[info exists CAPX($key)]} { lappend xs {*}$CAPX($key) }
    if {[info exists VX($net)] && ([lsearch $BANK $net] >= 0 || [llength [lsort -unique $NROWS($net)]] > 1)} {
        lappend xs $VX($net)
        via3 $VX($net) $TRACK($key)
        lappend SPY($net) $TRACK($key)
    }
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [expr {max([tcl::mathfunc::max {*}$xs], $xa + 0.5)}]   ;# no track under the minimum metal 3 area
    rect m3 [expr {$xa - 0.17}] [expr {$TRACK($key) - 0.17}] [expr {$xb + 0.17}] [expr {$TRACK($key) + 0.17}]
}

# capacitors: each unit over its row, its plates on metal 4 stubs up to their nets' tracks
foreach cp $CAPPOS {
    lassign $cp c top bot ccx ccy cr
    incr UNIT($c)
    set inst [expr {$NCAP($c) > 1 ? "${c}_$UNIT($c)" : $c}]
    set cw [sz $c w]
    set cl [sz $c l]
    place $CELLS(cap/$c) $inst $ccx $ccy
    set yt $TRACK($cr,$top)
    rect m4 [expr {$ccx - 0.2}] $ccy [expr {$ccx + 0.2}] [expr {$yt + 0.2}]
    via3 $ccx $yt
    set xb [expr {$ccx + $cw / 2.0 + 0.67}]
    set yb $TRACK($cr,$bot)
    rect m4 [expr {$xb - 0.2}] [expr {$ccy + $cl / 2.0 - 1.0}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    via3 $xb $yb
}
set yrow -2.4

# the verticals, each from its lowest to its highest connection
foreach net [array names SPY] {
    set ya [tcl::mathfunc::min {*}$SPY($net)]
    set yb [tcl::mathfunc::max {*}$SPY($net)]
    if {$yb - $ya < 1.0} { set yb [expr {$ya + 1.0}] }
    rect m4 [expr {$VX($net) - 0.2}] [expr {$ya - 0.2}] [expr {$VX($net) + 0.2}] [expr {$yb + 0.2}]
}
# guard ring around the pump: substrate tap under local interconnect and metal 1, tied to vss on the
# left (a metal 3 strap at row 1's device band, where no track lies, to the vss spine)
set XMIN [expr {[tcl::mathfunc::min {*}[lmap n $BANK {set VX($n)}]] - 2.5}]
set x1 [expr {$XMIN - 0.6}]
set y1 [expr {$yrow - 0.6}]
set x2 [expr {$XMAX + 2.0}]
set y2 [expr {$TOP + 2.0}]
foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}]  $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                        $x1 $y1 [expr {$x1 + 0.6}] $y2  [expr {$x2 - 0.6}] $y1 $x2 $y2] {
    rect ptap $a $b $c $d
    rect li $a $b $c $d
    rect m1 $a $b $c $d
    set cx1 [expr {$a + 0.215}]; set cy1 [expr {$b + 0.215}]
    set cx2 [expr {$c - 0.215}]; set cy2 [expr {$d - 0.215}]
    rect psubdiffcont $cx1 $cy1 $cx2 $cy2
    rect viali $cx1 $cy1 $cx2 $cy2
}
set yg $ROWCY(1)
set xg [expr {$x1 + 0.3}]
via1 $xg $yg
via2 $xg $yg
rect m3 [expr {$xg - 0.17}] [expr {$yg - 0.17}] [expr {$VX(vss) + 0.17}] [expr {$yg + 0.17}]
via3 $VX(vss) $yg
lappend SPY(vss) $yg
rect m4 [expr {$VX(vss) - 0.2}] [expr {$yg - 0.2}] [expr {$VX(vss) + 0.2}] [tcl::mathfunc::max {*}$SPY(vss)]

# ports, labelled on metal in the top cell: on the net's vertical (metal 4), or on its track (metal 3)
# where the net stays in one row
set idx 0
foreach p $PORTS {
    incr idx
    if {[info exists SPY($p)]} {
        set ya [tcl::mathfunc::min {*}$SPY($p)]
        box [format %.3fum [expr {$VX($p) - 0.2}]] [format %.3fum [expr {$ya - 0.2}]] \
            [format %.3fum [expr {$VX($p) + 0.2}]] [format %.3fum [expr {$ya + 0.2}]]
        label $p c met4
    } else {
        set keys [array names TRACK *,$p]
        if {[llength $keys] != 1} { error "port $p: no vertical and not on one track" }
        set key [lindex $keys 0]
        set xa [tcl::mathfunc::min {*}[lmap pt $CONN($key) {lindex $pt 0}]]
        set yt $TRACK($key)
        box [format %.3fum [expr {$xa - 0.17}]] [format %.3fum [expr {$yt - 0.17}]] \
            [format %.3fum [expr {$xa + 0.17}]] [format %.3fum [expr {$yt + 0.17}]]
        label $p c met3
    }
    port make $idx
}

select top cell
set bb [box values]
puts "cp: [llength [array names CELLS]] generator cells, [llength $ROWS] rows"
writeall force
gds write cp
quit -noprompt
