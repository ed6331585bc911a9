# bd_int1: layout of the first integrator from the kit's device generators, written to build/layout
# The halves are mirror images about the centre line (x = 0): every list below draws the p half and
# the shared devices; the n half is the same list reversed, with left and right terminals and each
# net and its partner swapped.

# --- sizes (um): switches, CMFB and capacitors; matched halves and TG partners share a line ----
set nl sky130_fd_pr__nfet_01v8_lvt
set pl sky130_fd_pr__pfet_01v8_lvt
set nr sky130_fd_pr__nfet_01v8
set pr sky130_fd_pr__pfet_01v8
set cs_w 15.66 ;# unit MIM of CS1, CI1, Cls and Cb (W = L)
set cc_w 6.92  ;# CMFB Cc and Cr
set cx_w 4.85  ;# CMFB Cx
set cf_w 11.03 ;# CMFB Cf
set sw_n {4 0.35}      ;# CS switches, NMOS (W L), lvt
set sw_p {8 0.35}      ;# CS switches, PMOS, lvt
set tg_n {0.42 0.15}   ;# CMFB switches, NMOS
set tg_p {0.84 0.15}   ;# CMFB switches, PMOS
set bt_n {1 0.35}      ;# battery switches, NMOS, lvt
set bt_p {2 0.35}      ;# battery switches, PMOS, lvt
set az_n {0.42 1}      ;# CMFB integrator switches XFL, XAZ, NMOS
set az_p {0.84 1}      ;# and PMOS
set o2_n {2 0.15}      ;# group 2 output TGs, NMOS
set o2_p {4 0.15}      ;# group 2 output TGs, PMOS
set mi_n {0.42 0.15}   ;# mode inverter
set mi_p {0.84 0.15}
set ap1 [list $pr {2 0.5}]     ;# CMFB aux inverter finger 1 (model, W L)
set an1 [list $nr {0.42 16.8}]
set ap2 [list $pr {8 0.5}]     ;# finger 2
set an2 [list $nr {1 2}]
set asp {1 0.15}       ;# finger 2 supply switches
set asn {0.42 0.15}
# amplifier, one finger an instance: a finger narrower than the netlist's device lands in another
# model bin and simulates differently (the extracted netlist is simulated finger by finger)
set gp_p {8 4}         ;# PMOS of groups 1 and 2 (lvt), gates on gpp / gpn
set g1_n {1 16.8}      ;# group 1 NMOS
set g2_n {3 8}         ;# group 2 NMOS
set hd1 {5.6 0.25}     ;# XH1 header
set ft1 {5.6 0.5}      ;# XF1 footer (lvt)
set hd2 {18 0.25}      ;# XH2A, XH2B headers
set ft2 {18 0.5}       ;# XF2A, XF2B footers (lvt)
set m2h {4 0.15}       ;# XM2H mode switch
set m2f {2 0.15}       ;# XM2F mode switch

# --- drawing rules used by the routing (um) ------------------------------------------------
set TP 0.6      ;# metal2 track pitch (0.3 wide)
set TRP 1.0     ;# metal3 trunk pitch (0.4 wide)
set CG 0.7      ;# gap between transistor columns
set WG 2.2      ;# gap between n-wells of different nets

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
set VIAS {}
proc via {kind x y} { lappend ::VIAS [list $kind $x $y] }
proc drawvia {kind x y} {
    switch $kind {
        v1 { rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
             rect m2 [expr {$x-0.18}] [expr {$y-0.15}] [expr {$x+0.18}] [expr {$y+0.15}]
             rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
        v2 { rect m2 [expr {$x-0.19}] [expr {$y-0.15}] [expr {$x+0.19}] [expr {$y+0.15}]
             rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
             rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
        v3 { rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
             rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
             rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
    }
}

# one generator cell per distinct size
array set CELLS {}
proc devcell {model w l} {
    set key "$model/$w/$l"
    if {![info exists ::CELLS($key)]} {
        if {[string match *cap_mim* $model]} {
            set ::CELLS($key) [magic::gencell_makecell sky130::$model w $w l $l]
        } elseif {[string match *pfet* $model]} {
            set ::CELLS($key) [magic::gencell_makecell sky130::$model w $w l $l nf 1 \
                guard 0 topc 1 botc 0]
        } else {
            set ::CELLS($key) [magic::gencell_makecell sky130::$model w $w l $l nf 1 \
                guard 0 topc 0 botc 1]
        }
    }
    return $::CELLS($key)
}
# a cell by its origin; flip: mirrored left for right (the n half's capacitors)
set NI 0
proc place {cell x y name {flip 0}} {
    box 0um 0um 0um 0um
    if {$flip} {
        getcell $cell h child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    }
    identify $name
}

# --- the halves ------------------------------------------------------------------------------
set PARTNERS {sp sn outp outn tpp tpn bpp bpn inp inn dp dn gpp gpn cbtp cbtn cbbp cbbn \
              crtp crtn crbp crbn cxlp cxln o2p o2n}
foreach {a b} $PARTNERS { set PARTNER($a) $b; set PARTNER($b) $a }
proc partner {net} { expr {[info exists ::PARTNER($net)] ? $::PARTNER($net) : $net} }
# the n half of a list of columns: reversed, terminals swapped left for right, nets for partners
proc mirror {cols} {
    set out {}
    foreach c [lreverse $cols] {
        set m {}
        foreach d $c {
            if {[llength $d] == 8} {
                lassign $d name model w l left right gate well
                if {$name ne "dum"} { set name ${name}_m }
                set d [list $name $model $w $l [partner $right] [partner $left] [partner $gate] $well]
            }
            lappend m $d
        }
        lappend out $m
    }
    return $out
}
# a row or tier: the p half's columns from the outer end, the shared ones on the centre line, the n half
proc halves {p centre} { return [concat $p $centre [mirror $p]] }

# --- transistor columns: PMOS over NMOS --------------------------------------------------
# A device: {name model W L left right gate well}; its left and right diffusions are its two
# channel terminals (source and drain are interchangeable for LVS). A dummy: name "dum", all
# terminals on its well net. A tap: {tap NET}.
proc D {name model wl left right gate well} {
    return [list $name $model [lindex $wl 0] [lindex $wl 1] $left $right $gate $well]
}
array set SEC {}
set SECTION sw
proc col {p n} { lappend ::SEC($::SECTION) [list $p $n] }
# a row of single fingers from a pattern, a tap before each (every finger sees the same
# neighbours; no diffusion is more than 15 um from a tap)
proc fingers {row pattern} {
    foreach k $pattern {
        set d $::FINGER($row,$k)
        if {$row eq "p"} { col {tap vdd} {}; col $d {} } else { col {} {tap vss}; col {} $d }
    }
}

# tier 2, under the capacitors: CS switches (lvt TGs), battery switches, CMFB switches; the CMFB's
# integrator, the mode inverter and the aux inverter on the centre line
set SECTION sw
col {tap vdd} {tap vss}
col [D XSIPP $pl $sw_p inp bpp p1db vdd] [D XSIPN $nl $sw_n inp bpp p1d vss]
col [D XSDPP $pl $sw_p dp bpp p2db vdd]  [D XSDPN $nl $sw_n dp bpp p2d vss]
col [D XSCPP $pl $sw_p vcm tpp p1b vdd]  [D XSCPN $nl $sw_n vcm tpp p1 vss]
col [D XSSPP $pl $sw_p sp tpp p2b vdd]   [D XSSPN $nl $sw_n sp tpp p2 vss]
col {tap vdd} {tap vss}
col [D XBB2PP $pl $bt_p sp cbbp p2b vdd]  [D XBB2PN $nl $bt_n sp cbbp p2 vss]
col [D XBB1PP $pl $bt_p vcm cbbp p1b vdd] [D XBB1PN $nl $bt_n vcm cbbp p1 vss]
col [D XBT1PP $pl $bt_p y cbtp p1b vdd]   [D XBT1PN $nl $bt_n y cbtp p1 vss]
col [D XBT2PP $pl $bt_p gpp cbtp p2b vdd] [D XBT2PN $nl $bt_n gpp cbtp p2 vss]
col {tap vdd} {tap vss}
col [D XRT1P $pr $tg_p outp crtp p2b vdd] [D XRT1N $nr $tg_n outp crtp p2 vss]
col [D XRT3P $pr $tg_p vcm crtp p1b vdd]  [D XRT3N $nr $tg_n vcm crtp p1 vss]
col [D XRB1P $pr $tg_p vctl crbp p2b vdd] [D XRB1N $nr $tg_n vctl crbp p2 vss]
col [D XRB3P $pr $tg_p y crbp p1b vdd]    [D XRB3N $nr $tg_n y crbp p1 vss]
col {tap vdd} {tap vss}
col [D XXL1P $pr $tg_p outp cxlp p2db vdd] [D XXL1N $nr $tg_n outp cxlp p2d vss]
col [D XXL3P $pr $tg_p vcm cxlp p1db vdd]  [D XXL3N $nr $tg_n vcm cxlp p1d vss]
col {tap vdd} {tap vss}
set SECTION cmfb
col [D XFLP $pr $az_p g cfl p1b vdd]       [D XFLN $nr $az_n g cfl p1 vss]
col [D XAZP $pr $az_p g y p2b vdd]         [D XAZN $nr $az_n g y p2 vss]
col {tap vdd} {tap vss}
col [D XMIP $pr $mi_p vdd modeb mode vdd]  [D XMIN $nr $mi_n vss modeb mode vss]
col [D XASP $pr $asp vdd ha mode vdd]      [D XASN $nr $asn vss fa modeb vss]
col {tap vdd} {tap vss}
col [D XAP1 {*}$ap1 vdd y g vdd]          [D XAN1 {*}$an1 vss y g vss]
col {tap vdd} {tap vss}
# ha well (finger 2's own n-well)
col {tap ha} {tap vss}
col [D XAP2 {*}$ap2 ha y g ha]            [D XAN2 {*}$an2 fa y g vss]
col {tap ha} {tap vss}

# tier 1: group 2's output TGs, headers and footers over group 2's NMOS (d A | B d); the mode
# switches and XH1 on the centre line
set SECTION t1p
col {tap vdd} {}
col [D XO2PP $pr $o2_p outp o2p mode vdd] {}
col {tap vdd} {}
col [D XH2A $pr $hd2 hs2 h2 vctl vdd] {}
col {tap vdd} {}
set SECTION t1pc
col [D XM2H $pr $m2h vdd hs2 mode vdd] {}
col {tap vdd} {}
col [D XH1 $pr $hd1 vdd h1 vctl vdd] {}
set SECTION t1n
col {} {tap vss}
col {} [D XO2PN $nr $o2_n outp o2p modeb vss]
col {} {tap vss}
col {} [D XF2A $nl $ft2 fs2 f2 vctl vss]
array set FINGER [list n,d [D dum $nr $g2_n vss vss vss vss] n,A [D XN2P $nr $g2_n o2p f2 sp vss]]
fingers n {d A}
set SECTION t1nc
col {} {tap vss}
col {} [D XM2F $nr $m2f vss fs2 modeb vss]
col {} {tap vss}

# tier 0: the PMOS of both groups in one row, gates on gpp / gpn. The pattern is the left half of
# the row (A, a: p half's groups 2 and 1; B: the n half's group 2), the right half its mirror, at
# one pitch throughout, so each half's group 2 has its centroid on the centre line and group 1
# (a | b) meets there. Below it group 1's NMOS (d A | B d), XF1 between.
array set FINGER [list p,d [D dum $pl $gp_p vdd vdd vdd vdd] \
                       p,A [D XP2P $pl $gp_p o2p h2 gpp vdd] \
                       p,B [D XP2N $pl $gp_p o2n h2 gpn vdd] \
                       p,a [D XP1P $pl $gp_p outp h1 gpp vdd] \
                       n,d [D dum $nr $g1_n vss vss vss vss] \
                       n,a [D XN1P $nr $g1_n outp f1 sp vss]]
set SECTION t0p
fingers p {d A A B B B B a}
set SECTION t0pc
col {tap vdd} {}
set SECTION t0n
fingers n {d a}
set SECTION t0nc
col {} {tap vss}
col {} [D XF1 $nl $ft1 f1 vss vctl vss]
col {} {tap vss}

# each tier a list of parts (PMOS over NMOS), each part the p half, the centre line, the n half
set TIERS [list [list [halves $SEC(t0p) $SEC(t0pc)] [halves $SEC(t0n) $SEC(t0nc)]] \
                [list [halves $SEC(t1p) $SEC(t1pc)] [halves $SEC(t1n) $SEC(t1nc)]] \
                [list [halves $SEC(sw) $SEC(cmfb)]]]

# --- tracks: explicit order, top to bottom, in each channel --------------------------------
# "a|b": one track, net a on the p half's side of the centre line and its partner b on the n
# half's, each from its own trunk; a half's nets that are interleaved across the centre line get
# a track each, between supply tracks, so that both see the same neighbours. A summing-node track
# has beside it a supply track, its own half's CS top plate or the channel's edge, never a clock or
# an output; summing nodes, outputs and PMOS gates never lie side by side. vdd.1, vss.2 ...: extra
# supply tracks (shields); "-": an empty place.
set ORDER(pg0) {vss gpp vdd gpn vss.1}
set ORDER(sd0) {vdd h2 vss.1 o2p vdd.1 o2n vss.2 h1 outp|outn vss.3 f1 vss}
set ORDER(ng0) {sp|sn vss vctl}
set ORDER(pg1) {vdd mode vss vctl}
set ORDER(sd1) {vdd hs2 h1 h2 vss.1 o2p|o2n vdd.1 outp|outn vss.2 f2 fs2 vss}
set ORDER(ng1) {sp|sn vss modeb vdd vctl}
set ORDER(pg2) {p2db p1db p2b p1b mode vdd g}
set ORDER(sd2) {vdd ha inp|inn dp|dn bpp|bpn vss.1 vcm vdd.1 cxlp|cxln vss.2 crtp|crtn vdd.2 \
                crbp|crbn vss.3 cfl vdd.3 g vss.4 y vdd.4 modeb vctl vss.5 cbtp|cbtn vdd.5 \
                cbbp|cbbn vss.6 gpp|gpn vdd.6 outp|outn vss.7 fa vss sp|sn tpp|tpn}
set ORDER(ng2) {g vss.1 mode modeb p1 p2 p1d p2d}
set ORDER(cm)  {y vss.1 cfl vdd.1 g vss.2 cxlp|cxln vdd.2 crtp|crtn vss.3 crbp|crbn vdd.3 vctl \
                vss.4 outp|outn}
# capacitor rows: CS1 and CI1 interleave, so alternate rows take the order upside down and each
# half's stubs cross as many tracks; the level-shift row has the same pitch
set ROWORDER(ci) {outp vdd.1 bpp vss.1 tpp vdd.2 sp vss sn vdd tpn vss.2 bpn vdd.3 outn}
set ROWORDER(ls) {- - - cbbp|cbbn vdd.1 cbtp|cbtn vss.1 gpp|gpn vdd.2 sp|sn vss - - -}
# trunks of the p half's side, outer to inner; the n half's are their mirror image. Every CMFB net
# and each half's sensitive nets between supply trunks, summing nodes innermost.
set TRUNKS {vss cxlp vdd crtp vss crbp vdd cbtp vss cbbp vdd o2p vss outp vdd bpp vss tpp vdd \
            gpp vss sp vdd}
# shared nets join their tiers by metal3 risers near the centre line instead (net x): short tracks,
# so that vctl, g and the amplifier's inner nodes carry little wiring
set RISERS {h1 0 h2 -1 h2 1 mode -2 modeb 2 g 0 y -1 cfl 1 vctl -3 vctl 3}
set PORTS {inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss}

# --- start ---------------------------------------------------------------------------------
cellname create bd_int1
load bd_int1
box 0um 0um 0um 0um

# channel geometry: track y by net ("a|b" gives a and b the same track)
proc channel {ch ybot} {
    set n [llength $::ORDER($ch)]
    set i 0
    foreach entry $::ORDER($ch) {
        foreach net [split $entry |] {
            set ::TY($ch,$net) [expr {$ybot + 0.5 + ($n - 1 - $i) * $::TP}]
        }
        incr i
    }
    return [expr {$ybot + 0.5 + ($n - 1) * $::TP + 0.5}]
}
# track spans (x) by channel and net, filled as stubs are drawn
array set SPAN {}
proc use {ch net x} {
    if {![info exists ::TY($ch,$net)]} { error "net $net has no track in channel $ch" }
    if {[info exists ::SPAN($ch,$net)]} {
        lassign $::SPAN($ch,$net) a b
        set ::SPAN($ch,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set ::SPAN($ch,$net) [list $x $x]
    }
}
# a vertical metal1 stub from a device edge to a track, with its via
proc stub1 {ch net x yfrom} {
    set ty $::TY($ch,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($ty, $yfrom) - 0.18}] [expr {$x + 0.115}] [expr {max($ty, $yfrom) + 0.18}]
    via v1 $x $ty
    use $ch $net $x
}
# taps: a strip of substrate or well contact as tall as its row (latch-up: no diffusion more than
# 15 um from a tap), metal1 to the source/drain tracks; y0 is the end next to the tracks
proc tap {net x y0 h row} {
    if {$row eq "p"} { set dt nsd; set ct nsc; set s 1 } else { set dt psd; set ct psc; set s -1 }
    set h [expr {max($h, 1.24)}]
    set y1 [expr {$y0 + $s * $h}]
    set lo [expr {min($y0, $y1)}]
    set hi [expr {max($y0, $y1)}]
    rect $dt [expr {$x - 0.25}] $lo [expr {$x + 0.25}] $hi
    rect $ct [expr {$x - 0.085}] [expr {$lo + 0.12}] [expr {$x + 0.085}] [expr {$hi - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$lo + 0.04}] [expr {$x + 0.085}] [expr {$hi - 0.04}]
    rect m1 [expr {$x - 0.115}] [expr {$lo + 0.06}] [expr {$x + 0.115}] [expr {$hi - 0.06}]
    rect mcon [expr {$x - 0.085}] [expr {$lo + 0.2}] [expr {$x + 0.085}] [expr {$hi - 0.2}]
}

# a column's width, and its well (an NMOS-only column stays in the well run it stands in)
proc colwidth {c prevwell} {
    lassign $c p n
    set w 0.6
    foreach d [list $p $n] {
        if {$d ne {} && [lindex $d 0] ne "tap"} { set w [expr {max($w, [lindex $d 3] + 0.58)}] }
    }
    if {$p eq {}} { return [list $w $prevwell] }
    return [list $w [expr {[lindex $p 0] eq "tap" ? [lindex $p 1] : [lindex $p 7]}]]
}

# --- one tier of transistors: NMOS gate tracks, NMOS row, source/drain tracks, PMOS row, PMOS
# gate tracks, from ybase up, in channels ngT, sdT, pgT. Each part (a list of columns) is centred
# on x = 0; a tier of two parts lays a PMOS-only part over an NMOS-only one.
set XMAX 0.0
proc tier {t parts ybase} {
    global CG WG ORDER
    set cols {}
    set colx {}
    foreach part $parts {
        set x 0.0
        set prevwell {}
        set xs {}
        foreach c $part {
            lassign [colwidth $c $prevwell] w well
            if {$prevwell ne {} && $well ne $prevwell} { set x [expr {$x + $WG}] }
            set prevwell $well
            lappend xs [list [expr {$x + $w / 2.0}] $w $well]
            set x [expr {$x + $w + $CG}]
        }
        set shift [expr {($CG - $x) / 2.0}]
        set ::XMAX [expr {max($::XMAX, -$shift)}]
        foreach c $part cx $xs {
            lappend cols $c
            lappend colx [lreplace $cx 0 0 [expr {[lindex $cx 0] + $shift}]]
        }
    }
    puts $::COLF "tier $t"
    foreach c $cols cx $colx { puts $::COLF "[format %8.2f [lindex $cx 0]]  [lindex $c 0 0] [lindex $c 1 0]" }
    # device heights, and every net of a channel in its order
    set maxP 0; set maxN 0
    set used(pg) {}; set used(sd) {}; set used(ng) {}
    foreach c $cols {
        lassign $c p n
        foreach d [list $p $n] row {p n} {
            if {$d eq {}} continue
            if {[lindex $d 0] eq "tap"} { lappend used(sd) [lindex $d 1]; continue }
            lassign $d name model w l left right gate
            lappend used(sd) $left $right
            if {$name ne "dum"} { lappend used(${row}g) $gate }
            if {$row eq "p"} { set maxP [expr {max($maxP, $w + 0.86)}] } else { set maxN [expr {max($maxN, $w + 0.86)}] }
        }
    }
    foreach ch {pg sd ng} {
        set nets [split [join $ORDER($ch$t) |] |]
        foreach net [lsort -unique $used($ch)] {
            if {[lsearch $nets $net] < 0} { error "net $net has no place in ORDER($ch$t)" }
        }
    }
    set y [channel ng$t $ybase]
    set yNt [expr {$y + 1.0 + $maxN}]
    set y [channel sd$t [expr {$yNt + 0.6}]]
    set yPb [expr {$y + 0.6}]
    set ytop [channel pg$t [expr {$yPb + $maxP + 1.0}]]

    set wells {}
    foreach c $cols cx $colx {
        lassign $c p n
        lassign $cx xc cw well
        # PMOS row: bbox bottom at yPb; diffusion bottom 0.13 above; gate contact on top
        if {$p eq {}} {
        } elseif {[lindex $p 0] eq "tap"} {
            tap [lindex $p 1] $xc [expr {$yPb + 0.18}] [expr {$maxP - 0.36}] p
            stub1 sd$t [lindex $p 1] $xc [expr {$yPb + 0.5}]
        } else {
            lassign $p name model w l left right gate
            set h [expr {$w + 0.86}]
            place [devcell $model $w $l] $xc [expr {$yPb + $h / 2.0}] $name[incr ::NI]
            set xs [expr {$l / 2.0 + 0.145}]
            set ydb [expr {$yPb + 0.13}]
            stub1 sd$t $left [expr {$xc - $xs}] [expr {$ydb + 0.3}]
            stub1 sd$t $right [expr {$xc + $xs}] [expr {$ydb + 0.3}]
            if {$name eq "dum"} {
                # gate tied to both diffusions over the top of the device
                rect m1 [expr {$xc - $xs - 0.115}] [expr {$yPb + $h - 0.95}] [expr {$xc + $xs + 0.115}] [expr {$yPb + $h - 0.06}]
            } else {
                stub1 pg$t $gate $xc [expr {$yPb + $h - 0.1}]
            }
        }
        if {$p ne {}} { lappend wells [list $well $xc $cw] }
        # NMOS row: bbox top at yNt; gate contact below
        if {$n eq {}} {
        } elseif {[lindex $n 0] eq "tap"} {
            tap [lindex $n 1] $xc [expr {$yNt - 0.18}] [expr {$maxN - 0.36}] n
            stub1 sd$t [lindex $n 1] $xc [expr {$yNt - 0.5}]
        } else {
            lassign $n name model w l left right gate
            set h [expr {$w + 0.86}]
            place [devcell $model $w $l] $xc [expr {$yNt - $h / 2.0}] $name[incr ::NI]
            set xs [expr {$l / 2.0 + 0.145}]
            set ydt [expr {$yNt - 0.13}]
            stub1 sd$t $left [expr {$xc - $xs}] [expr {$ydt - 0.3}]
            stub1 sd$t $right [expr {$xc + $xs}] [expr {$ydt - 0.3}]
            if {$name eq "dum"} {
                rect m1 [expr {$xc - $xs - 0.115}] [expr {$yNt - $h + 0.06}] [expr {$xc + $xs + 0.115}] [expr {$yNt - $h + 0.95}]
            } else {
                stub1 ng$t $gate $xc [expr {$yNt - $h + 0.1}]
            }
        }
    }
    # n-wells: one rectangle per run of columns on one well net
    set run {}
    foreach wl [concat $wells [list {end 0 0}]] {
        lassign $wl net xc cw
        if {$run ne {} && $net ne [lindex $run 0]} {
            lassign $run rn x1 x2
            rect nwell [expr {$x1 - 0.4}] [expr {$yPb - 0.35}] [expr {$x2 + 0.4}] [expr {$yPb + $maxP + 0.35}]
            set run {}
        }
        if {$net eq "end"} break
        if {$run eq {}} {
            set run [list $net [expr {$xc - $cw / 2.0}] [expr {$xc + $cw / 2.0}]]
        } else {
            lset run 2 [expr {$xc + $cw / 2.0}]
        }
    }
    return $ytop
}

# the tiers, bottom to top (a list of the columns goes beside the GDS)
file mkdir build/layout
set COLF [open build/layout/bd_int1.columns.txt w]
set y 0.0
set t 0
foreach parts $TIERS {
    set y [expr {[tier $t $parts $y] + 1.5}]
    incr t
}
close $COLF
set y [expr {$y - 1.5}]

# --- MIM rows -------------------------------------------------------------------------------
# A cap: {name W topnet bottomnet}; a row is centred on x = 0. The top plate (c0, metal4) leaves by
# a metal4 stub on the outer side, the bottom plate (c1, metal3) by a metal3 stub on the inner
# side, both down to the row's tracks; the n half's capacitors are drawn mirrored.
proc caprow {ch caps ybot gap} {
    set maxw 0
    set x 0.0
    foreach c $caps {
        set maxw [expr {max($maxw, [lindex $c 1])}]
        set x [expr {$x + [lindex $c 1] + 1.86 + $gap}]
    }
    set x [expr {($gap - $x) / 2.0}]
    set ::XMAX [expr {max($::XMAX, -$x)}]
    set ytop [channel $ch $ybot]
    set yb [expr {$ytop + 1.2}]
    foreach c $caps {
        lassign $c name w top bot
        set xc [expr {$x + $w / 2.0 + 0.93}]
        set yc [expr {$yb + 0.2 + $w / 2.0}]
        set s [expr {$xc > 0.01 ? -1 : 1}]
        place [devcell sky130_fd_pr__cap_mim_m3_1 $w $w] $xc $yc $name[incr ::NI] [expr {$s < 0}]
        set xt [expr {$xc - $s * (0.73 + $w / 4.0)}]
        set xb [expr {$xc + $s * $w / 4.0}]
        set tyt $::TY($ch,$top)
        set tyb $::TY($ch,$bot)
        rect m4 [expr {$xt - 0.4}] [expr {$tyt - 0.2}] [expr {$xt + 0.4}] [expr {$yc - $w / 2.0 + 0.5}]
        via v3 $xt $tyt
        via v2 $xt $tyt
        use $ch $top $xt
        rect m3 [expr {$xb - 0.3}] [expr {$tyb - 0.2}] [expr {$xb + 0.3}] [expr {$yb + 0.5}]
        via v2 $xb $tyb
        use $ch $bot $xb
        set x [expr {$x + $w + 1.86 + $gap}]
    }
    return [expr {$yb + 0.4 + $maxw}]
}
# CMFB capacitors
set cmcaps [list [list XCCP $cc_w outp vctl] [list XCRP $cc_w crtp crbp] [list XCXP $cx_w cxlp g]]
set cmcaps [concat $cmcaps [list [list XCF $cf_w cfl y]] \
                   [lmap c [lreverse $cmcaps] {lassign $c n w a b; list ${n}_m $w [partner $a] [partner $b]}]]
set ytop [caprow cm $cmcaps [expr {$y + 1.0}] 1.4]

# unit array, 8 x 7 with its ring of dummies; P = CI1 p, N = CI1 n, a = CS1 p, b = CS1 n,
# l = Cls p, m = Cls n, c = Cb p, e = Cb n. Rows are listed top first; each mirrors about the centre
# line with p and n swapped, and CS1 and CI1 of each half are symmetric about the array's centre.
set ARRAY {
    {d d d d d d d d}
    {d N P N P N P d}
    {d P N a b P N d}
    {d N P b a N P d}
    {d P N P N P N d}
    {d l l c e m m d}
    {d d d d d d d d}
}
array set KIND {P {XCIP sp outp} N {XCIN sn outn} a {XCSP tpp bpp} b {XCSN tpn bpn}
                l {XLSP sp gpp} m {XLSN sn gpn} c {XCBP cbtp cbbp} e {XCBN cbtn cbbn} d {XCD vss vss}}
foreach row $ARRAY {
    foreach k $row k2 [lreverse $row] {
        lassign $KIND($k) - t1 b1
        lassign $KIND($k2) - t2 b2
        if {[partner $t1] ne $t2 || [partner $b1] ne $b2} { error "array row {$row} is not mirrored" }
    }
}
set y [expr {$ytop + 1.0}]
set r 0
set flip 0
foreach row [lreverse $ARRAY] {
    set caps {}
    foreach k $row {
        lassign $KIND($k) nm top bot
        lappend caps [list $nm $cs_w $top $bot]
    }
    # each row has its own tracks, named arr0 .. arr6
    if {[lsearch $row l] >= 0} {
        set ORDER(arr$r) $ROWORDER(ls)
    } elseif {[lsearch $row P] >= 0} {
        set ORDER(arr$r) [expr {$flip ? [lreverse $ROWORDER(ci)] : $ROWORDER(ci)}]
        set flip [expr {!$flip}]
    } else {
        set ORDER(arr$r) $ROWORDER(ci)
    }
    set y [expr {[caprow arr$r $caps $y 1.4] + 2.0}]
    incr r
}

# --- trunks, risers and tracks ----------------------------------------------------------------
set ntr [llength $TRUNKS]
set i 0
foreach net $TRUNKS {
    set x [expr {$XMAX + 1.5 + ($ntr - 1 - $i) * $TRP}]
    lappend TX($net) [expr {-$x}]
    lappend TX([partner $net]) $x
    incr i
}
foreach {net x} $RISERS { lappend TX($net) $x }
# supply tracks run from trunk to trunk; a track "a|b" must leave a gap at the centre
foreach ch [array names ORDER] {
    foreach entry $ORDER($ch) {
        set net [lindex [split $entry .] 0]
        if {$net eq "vdd" || $net eq "vss"} {
            use $ch $entry [tcl::mathfunc::min {*}$TX($net)]
            use $ch $entry [tcl::mathfunc::max {*}$TX($net)]
        }
    }
}
# a net on tracks in more than one channel needs a trunk or a riser
foreach key [array names SPAN] {
    lassign [split $key ,] ch net
    lappend CHS([lindex [split $net .] 0]) $ch
}
foreach net [array names CHS] {
    if {[llength [lsort -unique $CHS($net)]] > 1 && ![info exists TX($net)]} {
        error "net $net is on tracks in $CHS($net) but has no trunk"
    }
}
# every track runs over its net's trunks and risers
array set TRY {}
foreach key [array names SPAN] {
    lassign [split $key ,] ch entry
    lassign $SPAN($key) a b
    set ty $TY($ch,$entry)
    set net [lindex [split $entry .] 0]
    if {[info exists TX($net)]} {
        set a [expr {min($a, [tcl::mathfunc::min {*}$TX($net)])}]
        set b [expr {max($b, [tcl::mathfunc::max {*}$TX($net)])}]
        foreach tx $TX($net) {
            via v2 $tx $ty
            lappend TRY($net) $ty
        }
    }
    set SPAN($key) [list $a $b]
    rect m2 [expr {$a - 0.2}] [expr {$ty - 0.15}] [expr {$b + 0.2}] [expr {$ty + 0.15}]
}
foreach ch [array names ORDER] {
    foreach entry $ORDER($ch) {
        lassign [split $entry |] p n
        if {$n eq {} || ![info exists SPAN($ch,$p)] || ![info exists SPAN($ch,$n)]} continue
        if {[lindex $SPAN($ch,$p) 1] + 0.6 > [lindex $SPAN($ch,$n) 0]} {
            error "tracks $p and $n overlap in channel $ch"
        }
    }
}
foreach net [array names TRY] {
    set lo [tcl::mathfunc::min {*}$TRY($net)]
    set hi [tcl::mathfunc::max {*}$TRY($net)]
    foreach tx $TX($net) {
        rect m3 [expr {$tx - 0.2}] [expr {$lo - 0.4}] [expr {$tx + 0.2}] [expr {$hi + 0.4}]
    }
}
foreach v $VIAS { drawvia {*}$v }

# --- ports: labels on the trunks (or a track), in the order of the .subckt line ---------------
set i 0
foreach net $PORTS {
    incr i
    if {[info exists TX($net)]} {
        set x [lindex $TX($net) 0]
        set yl [tcl::mathfunc::max {*}$TRY($net)]
        set layer metal3
    } else {
        set key [lindex [lsort [array names SPAN *,$net]] 0]
        if {$key eq {}} { error "port $net is not drawn" }
        lassign $SPAN($key) a b
        set x [expr {[info exists PARTNER($net)] && [lsearch $PARTNERS $net] % 2 ? $b : $a}]
        set yl $TY($key)
        set layer metal2
    }
    box [g [expr {$x - 0.1}]]um [g [expr {$yl - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$yl + 0.1}]]um
    label $net c $layer
    port make $i
}
# inner nets: a plain label on one track each, so that benches can probe them by name
foreach key [lsort [array names SPAN]] {
    lassign [split $key ,] ch net
    if {[string match *.* $net] || [lsearch $PORTS $net] >= 0 || [info exists LABELLED($net)]} continue
    set LABELLED($net) 1
    lassign $SPAN($key) a b
    set x [expr {[info exists PARTNER($net)] && [lsearch $PARTNERS $net] % 2 ? $b : $a}]
    set ty $TY($ch,$net)
    box [g [expr {$x - 0.1}]]um [g [expr {$ty - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$ty + 0.1}]]um
    label $net c metal2
}

# --- write ---------------------------------------------------------------------------------
select top cell
puts "bd_int1: [llength [concat {*}[concat {*}$TIERS]]] columns in [llength $TIERS] tiers, [box width] x [box height] (internal units)"
file mkdir build/layout
cd build/layout
writeall force
gds write bd_int1.gds
quit -noprompt
