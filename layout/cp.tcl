# Kutani charge pump (blocks/cp.spice) drawn in Magic from the sky130 kit's device generators.
# Run from build/layout (make layout): writes cp.mag and cp.gds there.
#
# Floor plan, bottom to top (rows of devices, each with a routing channel above it):
#   row 1  NMOS core: the down sink xndn and its replica xnrp interdigitated (drains A B B A, shorted
#          dummies at the ends); left of it, next to the pins, dn's and dnb's input inverters, then the
#          out and x switches side by side between their low-swing drivers; x's sink xmxn and source xmxp
#   row 2  PMOS core: the up source xpup and its replica xprp interdigitated the same way; left of it
#          the input inverters with the other gates on up and upb (the bleed latch's xlq5/xlq2, the
#          dummy load xudp/xudn), then the out and x switches side by side between their drivers
#   row 3  NMOS references and the two OTAs: the trim DAC sink xn0, its copy xn1 and the bleed unit xbl in
#          one common-gate row; each OTA's input pair and its mirror pair as A B B A
#   row 4  the ib mirror's fixed branches (rails, OTA folds, bias) in one common-gate 2/2 row; xp1, the
#          unit that sets pgate; the cascode bias and the OTAs' PMOS cascodes
#   rows 5, 6  the ib diode xp0 and the 1/4-scale trim DAC units, common gate, 2/2 units in pairs: row 5
#          half of every device and xd1, row 6 the other half in mirrored order, xd0 at its end
#   row 7  level shifters
#   row 8  control logic, trim switches, bleed latch, preset switch
# The MIM capacitors sit in three rows under row 1, each strapped to the spine of the rail it serves.
# Wiring: every source/drain stripe, joined gate bar and guard ring rises on metal 2 to its net's
# metal 3 track in the channel above its row; a net used in more than one row, a port or a capacitor
# net has a metal 4 spine left of the rows that joins its tracks. Ports are labelled on their spines.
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
proc mos {inst model w l stripes gates body} {
    lappend ::ROW [list $inst $model $w $l $stripes $gates $body]
}
# a device as the schematic writes it: drain gate source body, fingers from nf x m (stripes S D S ...).
# Minimum-length devices of several fingers are drawn as single fingers side by side (the generator
# staggers their gate contacts).
proc dev {name model d g s b} {
    set n [nfing $name]
    set l [sz $name l]
    if {$n > 1 && $l < 0.3} {
        for {set k 0} {$k < $n} {incr k} {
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
set ROWS {}
proc row {} { lappend ::ROWS $::ROW; set ::ROW {} }
set ROW {}

# ============================ floor plan ============================
# row 1 -- NMOS core. xndn (sn) and xnrp (snr) share gate ngate and source vss: 8 fingers, drains in
# the order A B B A with a dummy at each end, so the pair has one centroid. Left of the core, in pin
# order: the input inverters of dn and dnb, the out driver, the out and x switches side by side, the x
# driver, so that dn and dnb (and the two gate lines) are drawn alike and short: with the x switch and
# its driver right of the core, dn crossed the core and carried 18.7 fF against dnb's 10.8, and the
# pair's edges parted (docs/design-notes.md). The replica's copies at the row's ends.
dev xnsr  sky130_fd_pr__nfet_01v8 vrep vnh snr vss
dev xidon sky130_fd_pr__nfet_01v8 dnbo dn vss vss
dev xidop sky130_fd_pr__pfet_01v8 dnbo dn vdd vdd
dev xidxp sky130_fd_pr__pfet_01v8 dnx dnb vdd vdd
dev xidxn sky130_fd_pr__nfet_01v8 dnx dnb vss vss
dev xgdf  sky130_fd_pr__nfet_01v8 gdo enb vss vss
dev xddo3 sky130_fd_pr__nfet_01v8 gdo en gdl vss
dev xddo2 sky130_fd_pr__nfet_01v8 gdl dnbo vnl vss
dev xddo1 sky130_fd_pr__pfet_01v8_lvt gdo dnbo vnh vdd
dev xnso  sky130_fd_pr__nfet_01v8 out gdo sn vss
dev xnsx  sky130_fd_pr__nfet_01v8 x gdx sn vss
dev xddx1 sky130_fd_pr__pfet_01v8_lvt gdx dnx vnh vdd
dev xddx2 sky130_fd_pr__nfet_01v8 gdxl dnx vnl vss
dev xddx3 sky130_fd_pr__nfet_01v8 gdx vdd gdxl vss
pairs_row ncore sky130_fd_pr__nfet_01v8 [wf xndn] [sz xndn l] [abba sn snr [nfing xndn]] ngate vss
dev xnsrd sky130_fd_pr__nfet_01v8 x vnl snr vss
dev xmxn  sky130_fd_pr__nfet_01v8 x gx vss vss
dev xmxp  sky130_fd_pr__pfet_01v8 x pgate vdd vdd
row

# row 2 -- PMOS core: xpup (sp) and xprp (spr) share pgate and vdd: 32 fingers of the schematic's
# finger width, drains A B B A repeated, dummies at the ends. Left of it, as in row 1: the input
# inverters with the other gates on up (the bleed latch's xlq5, xlq2) and on upb (the dummy load
# xudp, xudn) next to the pins, then the out driver, the two switches side by side and the x driver.
# (Spread over rows 2, 7 and 8, up and upb carried 67 and 71 fF of extracted wiring; with the x
# switch's driver right of the core, upb crossed it and carried 47.4 fF against up's 21.9, and the
# edges of the pair parted: short up pulses lost charge, docs/design-notes.md.)
dev xpsr  sky130_fd_pr__pfet_01v8_lvt vrep vpl spr spr
dev xiuon sky130_fd_pr__nfet_01v8 upo upb vss vss
dev xiuop sky130_fd_pr__pfet_01v8 upo upb vdd vdd
dev xudn  sky130_fd_pr__nfet_01v8 udm upb vss vss
dev xudp  sky130_fd_pr__pfet_01v8 udm upb vdd vdd
dev xlq2  sky130_fd_pr__nfet_01v8 nl1 up vss vss
dev xlq5  sky130_fd_pr__pfet_01v8 pl1 up vdd vdd
dev xiuxp sky130_fd_pr__pfet_01v8 upx up vdd vdd
dev xiuxn sky130_fd_pr__nfet_01v8 upx up vss vss
dev xguf  sky130_fd_pr__pfet_01v8 guo en vdd vdd
dev xduo3 sky130_fd_pr__pfet_01v8 guo enb guh vdd
dev xduo1 sky130_fd_pr__pfet_01v8 guh upo vph vdd
dev xduo2 sky130_fd_pr__nfet_01v8_lvt guo upo vpl vss
dev xpso  sky130_fd_pr__pfet_01v8_lvt out guo sp sp
dev xpsx  sky130_fd_pr__pfet_01v8_lvt x gux sp sp
dev xdux2 sky130_fd_pr__nfet_01v8_lvt gux upx vpl vss
dev xdux1 sky130_fd_pr__pfet_01v8 guxh upx vph vdd
dev xdux3 sky130_fd_pr__pfet_01v8 gux vss guxh vdd
pairs_row pcore sky130_fd_pr__pfet_01v8 [wf xpup] [sz xpup l] [abba sp spr [nfing xpup]] pgate vdd
dev xpsrd sky130_fd_pr__pfet_01v8_lvt x vph spr spr
row

# row 3 -- NMOS references and OTAs. xn0 (tref, 2 units), xn1 (pgate, 2 units) and xbl (bld, 1 unit)
# share tref and vss: one row, a dummy at the left, xbl's single finger at the right end.
mos nref sky130_fd_pr__nfet_01v8 [wf xn0] [sz xn0 l] {vss vss pgate vss tref vss bld} {- tref tref tref tref tref} vss
dev xnbo sky130_fd_pr__nfet_01v8 nbo nbo vss vss
dev xncas sky130_fd_pr__nfet_01v8 vcas nbo vss vss
dev xst  sky130_fd_pr__nfet_01v8 st nbo vss vss
# servo OTA: input pair xs1 (vrep) / xs2 (out) as A B B A on the shared tail node st, then its mirror
# xs7 (diode sm) / xs8 (ngate) as A B B A on vss; the x buffer's the same beside it
mos spair sky130_fd_pr__nfet_01v8_lvt [expr {[wf xs1] / 2}] [sz xs1 l] {sf1 st sf2 st sf1} {vrep out out vrep} vss
mos smir  sky130_fd_pr__nfet_01v8 [expr {[wf xs7] / 2}] [sz xs7 l] {sm vss ngate vss sm} {sm sm sm sm} vss
dev xbt  sky130_fd_pr__nfet_01v8 bt nbo vss vss
mos bpair sky130_fd_pr__nfet_01v8_lvt [expr {[wf xb1] / 2}] [sz xb1 l] {bf1 bt bf2 bt bf1} {x out out x} vss
mos bmir  sky130_fd_pr__nfet_01v8 [expr {[wf xb7] / 2}] [sz xb7 l] {bm vss gx vss bm} {bm bm bm bm} vss
row

# row 4 -- the ib mirror's fixed branches, 2/2 PMOS units on one gate line (ib): the NMOS-drive rail
# stack (xprn), the OTA bias (xpnb) and the OTA fold sources (xs3 xs4, xb3 xb4, each pair adjacent);
# then the cascode bias and the OTAs' PMOS cascodes.
set r4 {}
foreach {net dev} {vnh xprn nbo xpnb sf1 xs3 sf2 xs4 bf1 xb3 bf2 xb4} {
    lappend r4 {*}[lrepeat [expr {[nfing $dev] / 2}] $net]
}
pairs_row pmir sky130_fd_pr__pfet_01v8 [wf xprn] [sz xprn l] $r4 ib vdd
dev xp1 sky130_fd_pr__pfet_01v8 pgate pgate vdd vdd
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
foreach {rname nets last} [list pdaca [concat $half db1] {} pdacb [lreverse $half] db0] {
    set st {vdd vdd}
    set g {-}
    foreach net $nets { lappend st $net vdd; lappend g ib ib }
    if {$last eq ""} { lappend st vdd; lappend g - } else { lappend st $last; lappend g ib }
    mos $rname sky130_fd_pr__pfet_01v8 [wf xp0] [sz xp0 l] $st $g vdd
    row
}

# row 7 -- level shifters (rails vph vpl vnh vnl, decoupled by the first capacitor rows)
dev xpd1 sky130_fd_pr__pfet_01v8_lvt vph vph vdd vdd
dev xpd2 sky130_fd_pr__pfet_01v8_lvt vpl vpl vph vph
dev xnsk sky130_fd_pr__nfet_01v8 vpl vnl vss vss
dev xnd2 sky130_fd_pr__nfet_01v8_lvt vnh vnh vnl vss
dev xnd1 sky130_fd_pr__nfet_01v8 vnl vnl vss vss
row

# row 8 -- control inverters, trim switches, bleed latch and switch, preset switch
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

# MIM capacitors (top plate net first, as the schematic), in three rows under row 1: the drive rails'
# decoupling (vph, vpl's four units, vnh, vnl), then x's three units and the OTAs' Miller capacitors. A
# capacitor of m units appears m times; each unit is its own instance. Each plate comes down to its own
# metal 3 strap below its row and runs left to its net's spine.
set CAPROWS {
    {xcph vph vdd  xcpl vpl vdd  xcpl vpl vdd  xcpl vpl vdd}
    {xcpl vpl vdd  xcnh vnh vss  xcnl vnl vss  xcx x vss}
    {xcx x vss  xcx x vss  xccs vrep ngate  xccx x gx}
}
set CAPS [concat {*}$CAPROWS]
array set NCAP {}
foreach {c top bot} $CAPS { incr NCAP($c) }
foreach c [array names NCAP] {
    if {$NCAP($c) != int([sz $c m])} { error "$c: drawn as $NCAP($c) units, the schematic has m = [sz $c m]" }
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

proc place {cell inst cx cy} {
    box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cell child 0 0
    identify $inst
}

# Connections wanted: CONN(row,net) = list of x; device geometry follows the generator:
#   stripe k at x0 + k p (p = l + 0.29; 0.44 at l = 0.15), stripes span +-w/2,
#   gate bars w/2 + g0 .. w/2 + g0 + 0.23 above and below (g0 = 0.205 PMOS, 0.16 NMOS),
#   guard ring (local interconnect) outer edge at +-(half diffusion + 0.51) in x, w/2 + t0 in y
#   (t0 = 0.915 PMOS, 0.87 NMOS), cell edge 0.18 (PMOS, nwell) or 0.125 (NMOS) beyond the ring.
array set CONN {}
set XMAX 0.0
set y 0.0
set rowtop {}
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
    set cy [expr {$y + $h}]
    set x 0.0
    foreach d $r {
        lassign $d inst model w l stripes gates body
        set pm [string match *pfet* $model]
        set nf [llength $gates]
        set p [expr {$l < 0.3 ? 0.44 : $l + 0.29}]
        set g0 [expr {$pm ? 0.205 : 0.16}]
        set t0 [expr {$pm ? 0.915 : 0.87}]
        set edge [expr {$pm ? 0.18 : 0.125}]
        set hd [expr {$nf * $p / 2.0 + 0.145}]
        set half [expr {$hd + 0.51 + $edge}]
        set cx [expr {$x + $half}]
        place $::CELLS($model/$w/$l/$nf) $inst $cx $cy
        set x0 [expr {$cx - $nf * $p / 2.0}]
        set ytop [expr {$cy + $w / 2.0}]
        # stripes: via at the stripe's top end, metal 2 up to the channel
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x0 + $k * $p}]
            via1 $xs [expr {$ytop - 0.16}]
            lappend CONN($nrow,[lindex $stripes $k]) [list $xs [expr {$ytop - 0.16}]]
        }
        # dummies: the bottom gate bar tied to the outer stripe
        set yb1 [expr {$cy - $w / 2.0 - $g0 - 0.23}]
        set ybar [expr {$cy + $w / 2.0 + $g0 + 0.115}]
        set real {}
        for {set k 0} {$k < $nf} {incr k} {
            if {[lindex $gates $k] eq "-"} {
                set xo [expr {$x0 + ($k == 0 ? 0 : $nf) * $p}]
                set xi [expr {$x0 + ($k == 0 ? 0.6 : $nf * $p - 0.6)}]
                rect m1 [expr {min($xo, $xi) - 0.115}] $yb1 [expr {max($xo, $xi) + 0.115}] [expr {$cy - $w / 2.0 + 0.2}]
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
                set xg [expr {$x0 + $nf * $p + 0.5}]
                set xl [expr {$l < 0.3 ? $x0 + 0.075 : $x0 + 0.165}]
                rect m1 $xl [expr {$ybar - 0.115}] [expr {$xg + 0.16}] [expr {$ybar + 0.115}]
            } else {
                error "$inst: short fingers with dummies or several gate nets have no room for their gate vias"
            }
            via1 $xg $ybar
            lappend CONN($nrow,$gnet) [list $xg $ybar]
        }
        # body: the guard ring's top-left corner
        set xr [expr {$x0 - 0.145 - 0.425}]
        set yr [expr {$cy + $w / 2.0 + $t0 - 0.085}]
        mcon $xr $yr
        via1 $xr $yr
        lappend CONN($nrow,$body) [list $xr $yr]
        set x [expr {$x + 2 * $half + $::GAP}]
    }
    puts "cp: row $nrow [format %.1f $x] um wide"
    set ROWCY($nrow) $cy
    set XMAX [expr {max($XMAX, $x)}]
    # channel: one metal 3 track a net, in order of first use
    set ych [expr {$cy + $h + 0.6}]
    set nets {}
    foreach key [lsort [array names CONN $nrow,*]] { lappend nets [lindex [split $key ,] 1] }
    set i 0
    foreach net $nets {
        set yt [expr {$ych + $i * $TRK}]
        set TRACK($nrow,$net) $yt
        foreach pt $CONN($nrow,$net) {
            lassign $pt xs ys
            rect m2 [expr {$xs - 0.07}] $ys [expr {$xs + 0.07}] $yt
            via2 $xs $yt
        }
        incr i
    }
    set y [expr {$ych + [llength $nets] * $TRK + 1.0}]
}
set TOP $y

# spines: a net on two or more rows, a port or a capacitor's plate
array set USE {}
foreach key [array names TRACK] { lappend USE([lindex [split $key ,] 1]) $key }
foreach {c top bot} $CAPS { lappend USE($top) cap; lappend USE($bot) cap }
foreach p $PORTS { lappend USE($p) port }
set SPX {}
set s 0
foreach net [lsort [array names USE]] {
    if {[llength $USE($net)] < 2} continue
    set SPINE($net) [expr {$SPINE0 - $s * $SPN}]
    incr s
}
# tracks: from the spine (or the first connection) to the last connection
foreach key [array names TRACK] {
    lassign [split $key ,] nr net
    set xs {}
    foreach pt $CONN($key) { lappend xs [lindex $pt 0] }
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    if {[info exists SPINE($net)]} {
        set xa $SPINE($net)
        via3 $SPINE($net) $TRACK($key)
        lappend SPY($net) $TRACK($key)
    }
    rect m3 [expr {$xa - 0.17}] [expr {$TRACK($key) - 0.17}] [expr {$xb + 0.17}] [expr {$TRACK($key) + 0.17}]
}

# capacitors: rows under row 1, right of the spines. Cap k of a row has its straps 1.6 k um lower than
# cap 0's, so a strap running left passes under the plates' tabs of the caps to its left.
set yrow -3.0
foreach caprow $CAPROWS {
    set hmax 0
    foreach {c top bot} $caprow { set hmax [expr {max($hmax, [sz $c l])}] }
    set ybot [expr {$yrow - $hmax - 0.2}]
    set xc 2.0
    set k 0
    foreach {c top bot} $caprow {
        incr UNIT($c)
        set inst [expr {$NCAP($c) > 1 ? "${c}_$UNIT($c)" : $c}]
        set cw [sz $c w]
        set cl [sz $c l]
        set ccx [expr {$xc + $cw / 2.0 + 0.2}]
        set ccy [expr {$ybot + $cl / 2.0 + 0.2}]
        place $CELLS(cap/$c) $inst $ccx $ccy
        set yt [expr {$ybot - 1.8 - 1.6 * $k}]
        set yb [expr {$yt - 0.8}]
        # top plate (metal 4) down past the bottom plate, via to its metal 3 strap
        rect m4 [expr {$ccx - 0.5}] [expr {$yt - 0.2}] [expr {$ccx + 0.5}] $ccy
        via3 $ccx $yt
        rect m3 [expr {$SPINE($top) - 0.17}] [expr {$yt - 0.17}] [expr {$ccx + 0.17}] [expr {$yt + 0.17}]
        via3 $SPINE($top) $yt
        lappend SPY($top) $yt
        # bottom plate (metal 3): a tab down from the plate's right part to its strap
        set xt [expr {$ccx + $cw / 2.0 - 1.0}]
        rect m3 [expr {$xt - 0.3}] [expr {$yb - 0.17}] [expr {$xt + 0.3}] [expr {$ybot + 0.5}]
        rect m3 [expr {$SPINE($bot) - 0.17}] [expr {$yb - 0.17}] [expr {$xt + 0.3}] [expr {$yb + 0.17}]
        via3 $SPINE($bot) $yb
        lappend SPY($bot) $yb
        set xc [expr {$xc + $cw + 3.0}]
        set XMAX [expr {max($XMAX, $xc)}]
        incr k
    }
    set yrow [expr {$ybot - 1.8 - 1.6 * $k - 2.5}]
}

# the spines, each from its lowest to its highest connection; ports labelled on them
foreach net [array names SPINE] {
    set ya [tcl::mathfunc::min {*}$SPY($net)]
    set yb [tcl::mathfunc::max {*}$SPY($net)]
    if {$yb - $ya < 1.0} { set yb [expr {$ya + 1.0}] }
    rect m4 [expr {$SPINE($net) - 0.2}] [expr {$ya - 0.2}] [expr {$SPINE($net) + 0.2}] [expr {$yb + 0.2}]
}
# guard ring around the pump: substrate tap under local interconnect and metal 1, tied to vss on the
# left (a metal 3 strap at row 1's device band, where no track lies, to the vss spine)
set XMIN [expr {[tcl::mathfunc::min {*}[lmap n [array names SPINE] {set SPINE($n)}]] - 2.5}]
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
rect m3 [expr {$xg - 0.17}] [expr {$yg - 0.17}] [expr {$SPINE(vss) + 0.17}] [expr {$yg + 0.17}]
via3 $SPINE(vss) $yg
rect m4 [expr {$SPINE(vss) - 0.2}] [expr {$yg - 0.2}] [expr {$SPINE(vss) + 0.2}] [tcl::mathfunc::min {*}$SPY(vss)]

set idx 0
foreach p $PORTS {
    incr idx
    set ya [tcl::mathfunc::min {*}$SPY($p)]
    box [format %.3fum [expr {$SPINE($p) - 0.2}]] [format %.3fum [expr {$ya - 0.2}]] \
        [format %.3fum [expr {$SPINE($p) + 0.2}]] [format %.3fum [expr {$ya + 0.2}]]
    label $p c met4
    port make $idx
}

select top cell
writeall force
gds write cp
puts "cp: [llength [array names CELLS]] generator cells, [llength $ROWS] rows"
quit -noprompt
