# bd_int1: layout of the first integrator from the kit's device generators, written to build/layout

# --- sizes (um): switches, CMFB and capacitors; matched halves and TG partners share a line ----
set nl sky130_fd_pr__nfet_01v8_lvt
set pl sky130_fd_pr__pfet_01v8_lvt
set nr sky130_fd_pr__nfet_01v8
set pr sky130_fd_pr__pfet_01v8
set cs_w 15.66 ;# unit MIM of CS1 and CI1 (W = L)
set cc_w 6.92  ;# CMFB Cc and Cr
set cx_w 4.85  ;# CMFB Cx
set cf_w 11.03 ;# CMFB Cf
set sw_n {4 0.35}      ;# CS switches, NMOS (W L), lvt
set sw_p {8 0.35}      ;# CS switches, PMOS, lvt
set tg_n {0.42 0.15}   ;# CMFB switches, NMOS
set tg_p {0.84 0.15}   ;# CMFB switches, PMOS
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
set NI 0
proc place {cell x y name} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# --- transistor columns: PMOS over NMOS --------------------------------------------------
# A device: {name model W L left right gate well}; its left and right diffusions are its two
# channel terminals (source and drain are interchangeable for LVS). A dummy: name "dum", all
# terminals on its well net. A tap: {tap NET}.
proc D {name model wl left right gate well} {
    return [list $name $model [lindex $wl 0] [lindex $wl 1] $left $right $gate $well]
}
# columns go into sections; the sections into tiers of transistors, stacked below the capacitors:
# switches and CMFB, then the amplifier in two tiers (no clock track reaches the amplifier)
array set SEC {sw {} cmfb {} amp1p {} amp1n {} hdr {} amp2p {} amp2n {}}
set SECTION sw
proc col {p n} { lappend ::SEC($::SECTION) [list $p $n] }

# CS switches (lvt TGs), p half then n half; each half the mirror of the other, so that
# neighbouring diffusions couple alike
col {tap vdd} {tap vss}
col [D XSIPP $pl $sw_p inp bpp p1db vdd] [D XSIPN $nl $sw_n inp bpp p1d vss]
col [D XSDPP $pl $sw_p dp bpp p2db vdd]  [D XSDPN $nl $sw_n dp bpp p2d vss]
col [D XSCPP $pl $sw_p vcm tpp p1b vdd]  [D XSCPN $nl $sw_n vcm tpp p1 vss]
col [D XSSPP $pl $sw_p sp tpp p2b vdd]   [D XSSPN $nl $sw_n sp tpp p2 vss]
col {tap vdd} {tap vss}
col [D XSSNP $pl $sw_p tpn sn p2b vdd]   [D XSSNN $nl $sw_n tpn sn p2 vss]
col [D XSCNP $pl $sw_p tpn vcm p1b vdd]  [D XSCNN $nl $sw_n tpn vcm p1 vss]
col [D XSDNP $pl $sw_p bpn dn p2db vdd]  [D XSDNN $nl $sw_n bpn dn p2d vss]
col [D XSINP $pl $sw_p bpn inn p1db vdd] [D XSINN $nl $sw_n bpn inn p1d vss]
# CMFB switches, mode inverter, aux inverter of the CMFB
set SECTION cmfb
col {tap vdd} {tap vss}
col [D XRT1P $pr $tg_p outp crtp p2b vdd] [D XRT1N $nr $tg_n outp crtp p2 vss]
col [D XRT3P $pr $tg_p vcm crtp p1b vdd]  [D XRT3N $nr $tg_n vcm crtp p1 vss]
col [D XRB1P $pr $tg_p vctl crbp p2b vdd] [D XRB1N $nr $tg_n vctl crbp p2 vss]
col [D XRB3P $pr $tg_p y crbp p1b vdd]    [D XRB3N $nr $tg_n y crbp p1 vss]
col [D XRB4P $pr $tg_p crbn y p1b vdd]    [D XRB4N $nr $tg_n crbn y p1 vss]
col [D XRB2P $pr $tg_p crbn vctl p2b vdd] [D XRB2N $nr $tg_n crbn vctl p2 vss]
col [D XRT4P $pr $tg_p crtn vcm p1b vdd]  [D XRT4N $nr $tg_n crtn vcm p1 vss]
col [D XRT2P $pr $tg_p crtn outn p2b vdd] [D XRT2N $nr $tg_n crtn outn p2 vss]
col {tap vdd} {tap vss}
col [D XXL1P $pr $tg_p outp cxlp p2db vdd] [D XXL1N $nr $tg_n outp cxlp p2d vss]
col [D XXL3P $pr $tg_p vcm cxlp p1db vdd]  [D XXL3N $nr $tg_n vcm cxlp p1d vss]
col [D XXL4P $pr $tg_p cxln vcm p1db vdd]  [D XXL4N $nr $tg_n cxln vcm p1d vss]
col [D XXL2P $pr $tg_p cxln outn p2db vdd] [D XXL2N $nr $tg_n cxln outn p2d vss]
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

# --- amplifier: one line a device kind ----------------------------------------------------------
# {model W L instances fingers}: W and L of one netlist instance, the instances of one half, and
# the fingers one half is drawn in (W x instances / fingers each; LVS adds parallel fingers).
# Fingers = instances: a finger narrower than the netlist's device lands in another model bin
# and simulates differently (the extracted netlist is simulated finger by finger).
set a1p [list $pl 15.4 4 1 1]    ;# XP1P, XP1N
set a1n [list $nr 1 16.8 1 1]    ;# XN1P, XN1N
set a2p [list $pl 19.8 4 5 5]    ;# XP2PA..E, XP2NA..E
set a2n [list $nr 3 8 1 1]       ;# XN2P, XN2N
set hd1 [list $pr 5.6 0.25 1 1]  ;# XH1 header, group 1
set ft1 [list $nl 5.6 0.5 1 1]   ;# XF1 footer, group 1
set hd2 [list $pr 18 0.25 2 2]   ;# XH2A, XH2B header, group 2
set ft2 [list $nl 18 0.5 2 2]    ;# XF2A, XF2B footer, group 2
set m2h [list $pr 4 0.15 1 1]    ;# XM2H mode switch above XH2
set m2f [list $nr 2 0.15 1 1]    ;# XM2F mode switch below XF2

# one finger of a device kind: {model W L}
proc finger {k} {
    lassign $k model w l ni nf
    return [list $model [list [expr {double($w) * $ni / $nf}] $l]]
}
# a row of interdigitated fingers: the half p (input sp) and the half n (input sn) in A B B A
# order between dummies, with a tap at least every 10 um of the row (15 um latch-up rule).
proc amprow {row k well src outp outn} {
    lassign [finger $k] model wl
    set nf [lindex $k 4]
    set dnet [expr {$row eq "p" ? $well : "vss"}]
    set every [expr {max(1, int(10.0 / ([lindex $wl 1] + 0.58 + $::CG)))}]
    set units [list [D dum $model $wl $dnet $dnet $dnet $well]]
    for {set i 0} {$i < $nf} {incr i} {
        set pair [list [D XA $model $wl $src $outp sp $well] [D XB $model $wl $src $outn sn $well]]
        if {$i % 2} { set pair [lreverse $pair] }
        lappend units {*}$pair
    }
    lappend units [D dum $model $wl $dnet $dnet $dnet $well]
    set tap [expr {$row eq "p" ? [list tap $well] : {tap vss}}]
    set i 0
    foreach u $units {
        if {$i % $every == 0} { amp_col $row $tap }
        amp_col $row $u
        incr i
    }
    amp_col $row $tap
}
proc amp_col {row d} {
    if {$row eq "p"} { col $d {} } else { col {} $d }
}
set SECTION amp1p
amprow p $a1p vdd h1 outp outn
set SECTION amp1n
amprow n $a1n vdd f1 outp outn
# headers and mode switches
set SECTION hdr
col {tap vdd} {tap vss}
col [D XH1 {*}[finger $hd1] vdd h1 vctl vdd] [D XF1 {*}[finger $ft1] vss f1 vctl vss]
col [D XM2H {*}[finger $m2h] vdd hs2 mode vdd] [D XM2F {*}[finger $m2f] vss fs2 modeb vss]
for {set i 0} {$i < [lindex $hd2 4]} {incr i} {
    col [D XH2 {*}[finger $hd2] hs2 h2 vctl vdd] [D XF2 {*}[finger $ft2] fs2 f2 vctl vss]
}
# group 2 and its output TGs
set SECTION amp2p
amprow p $a2p vdd h2 o2p o2n
set SECTION amp2n
amprow n $a2n vdd f2 o2p o2n
col {tap vdd} {tap vss}
col [D XO2PP $pr $o2_p o2p outp mode vdd] [D XO2PN $nr $o2_n o2p outp modeb vss]
col [D XO2NP $pr $o2_p o2n outn mode vdd] [D XO2NN $nr $o2_n o2n outn modeb vss]
# the switches and the CMFB take the top tier, under the capacitors they serve (short CMFB nets);
# tier 0 lays group 2's PMOS over group 1's NMOS: their strips meet the o2 tracks from above and
# the out tracks from below, which ORDER(sd) keeps apart (o2p, o2n above outp, outn)
set TIERS [list [list [list overlay $SEC(amp2p) $SEC(amp1n)]] \
                [concat $SEC(amp1p) $SEC(hdr) $SEC(amp2n)] \
                [concat $SEC(sw) $SEC(cmfb)]]

# --- tracks: explicit order, top to bottom, in each channel --------------------------------
# The two halves' sensitive nets (summing node, CS top and bottom plate, output) never lie side
# by side across the halves: a supply track stands between, and the order is mirrored about the
# summing nodes, so that each half sees the same neighbours. The CMFB's switched and floating
# nets each lie between supply tracks (a coupling between two of them shifts the output CM). A summing-node track has beside it
# a supply track, its own half's CS top plate or the channel's edge, never a clock or an output.
# vdd.1, vss.2 ...: extra supply tracks (shields) that run the channel's length.
set ORDER(pg)  {sp vdd sn vss g vdd.1 vctl vss.1 modeb mode p2b p1b p2db p1db}
set ORDER(sd)  {vdd ha hs2 h1 h2 inp dp bpp vss.1 bpn dn inn vcm vss.5 cxlp vdd.4 crtp vss.6 crbp \
                vss.4 crbn vss.7 crtn vdd.5 cxln vss.8 cfl vdd.6 g vss.9 y vdd.7 modeb vctl vdd.3 \
                o2p o2n vss.2 outp vdd.1 outn vss.3 fa f1 f2 fs2 vss sp tpp vdd.2 tpn sn}
set ORDER(ng)  {p1d p2d p1 p2 mode modeb vss.1 vctl vdd.1 g vdd sn vss sp}
set ORDER(cm)  {y vss.1 cfl vdd.1 g vss.2 cxlp vdd.2 crtp vss.3 crbp vdd.3 crbn vss.4 crtn vdd.4 \
                cxln vss.5 vctl vdd.5 outp vss.6 outn}
set ORDER(arr) {outp vdd.1 bpp vss.1 tpp vdd.2 sp vss sn vdd tpn vss.2 bpn vdd.3 outn}
# trunks, left to right; every CMFB net and the halves' sensitive nets between supply trunks, the
# latter mirrored about the summing nodes
set TRUNKS {p1 p1b p1d p1db p2 p2b p2d p2db mode modeb inp inn dp dn vcm \
            vss g vdd y vss vctl vdd cfl vss cxlp vdd crtp vss crbp vdd crbn vss crtn vdd cxln \
            vss h2 f1 f2 \
            vss o2p outp vdd bpp vss tpp vdd sp vss sn vdd tpn vss bpn vdd outn o2n vss}
set PORTS {inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss}

# --- start ---------------------------------------------------------------------------------
cellname create bd_int1
load bd_int1
box 0um 0um 0um 0um

# channel geometry: track y by net
proc channel {ch ybot} {
    set n [llength $::ORDER($ch)]
    set i 0
    foreach net $::ORDER($ch) {
        set ::TY($ch,$net) [expr {$ybot + 0.5 + ($n - 1 - $i) * $::TP}]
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
# gate tracks, from ybase up; channels ngT, sdT, pgT hold the nets the tier uses, in ORDER's order.
proc tier {t cols ybase} {
    global CG WG ORDER
    # column widths and x centres; an overlay block lays its PMOS-only and NMOS-only columns
    # side by side from one x, over each other
    set x 0.0
    set prevwell {}
    set flat {}
    set colx {}
    foreach item $cols {
        if {[lindex $item 0] eq "overlay"} {
            set x0 $x
            set xe $x
            foreach part [lrange $item 1 2] {
                set x $x0
                foreach c $part {
                    lassign [colwidth $c $prevwell] w well
                    lappend flat $c
                    lappend colx [list [expr {$x + $w / 2.0}] $w $well]
                    set x [expr {$x + $w + $CG}]
                }
                set xe [expr {max($xe, $x)}]
            }
            set x $xe
            continue
        }
        lassign [colwidth $item $prevwell] w well
        if {$prevwell ne {} && $well ne $prevwell} { set x [expr {$x + $WG}] }
        set prevwell $well
        lappend flat $item
        lappend colx [list [expr {$x + $w / 2.0}] $w $well]
        set x [expr {$x + $w + $CG}]
    }
    set cols $flat
    puts $::COLF "tier $t"
    foreach c $cols cx $colx { puts $::COLF "[format %8.2f [lindex $cx 0]]  [lindex $c 0 0] [lindex $c 1 0]" }
    # device heights and the nets of each channel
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
        # a summing node's supply neighbours come with it
        if {[lsearch $used($ch) sp] >= 0 || [lsearch $used($ch) sn] >= 0} { lappend used($ch) vdd vss }
        # a shield (vdd.1 ...) stays where a net beside it is used
        set ORDER($ch$t) {}
        set m $ORDER($ch)
        for {set i 0} {$i < [llength $m]} {incr i} {
            set net [lindex $m $i]
            if {[string match *.* $net]} {
                set keep 0
                foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$j >= 0 && [lsearch $used($ch) [lindex $m $j]] >= 0} { set keep 1 }
                }
            } else {
                set keep [expr {[lsearch $used($ch) $net] >= 0}]
            }
            if {$keep} { lappend ORDER($ch$t) $net }
        }
        foreach net $used($ch) {
            if {[lsearch $ORDER($ch) $net] < 0} { error "net $net has no place in ORDER($ch)" }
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
foreach cols $TIERS {
    set y [expr {[tier $t $cols $y] + 1.5}]
    incr t
}
close $COLF
set y [expr {$y - 1.5}]

# --- MIM rows -------------------------------------------------------------------------------
# A cap: {name W topnet bottomnet}. The top plate (c0, metal4) leaves by a metal4 stub on the
# left, the bottom plate (c1, metal3) by a metal3 stub on the right, both down to the row's tracks.
proc caprow {ch caps x0 ybot gap} {
    set maxw 0
    foreach c $caps { set maxw [expr {max($maxw, [lindex $c 1])}] }
    set ytop [channel $ch $ybot]
    set yb [expr {$ytop + 1.2}]
    set x $x0
    foreach c $caps {
        lassign $c name w top bot
        set xc [expr {$x + $w / 2.0 + 0.93}]
        set yc [expr {$yb + 0.2 + $w / 2.0}]
        place [devcell sky130_fd_pr__cap_mim_m3_1 $w $w] $xc $yc $name[incr ::NI]
        set xt [expr {$xc - 0.73 - $w / 4.0}]
        set xb [expr {$xc + $w / 4.0}]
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
set ytop [caprow cm [list \
    [list XCCP $cc_w outp vctl] [list XCCN $cc_w outn vctl] \
    [list XCRP $cc_w crtp crbp] [list XCRN $cc_w crtn crbn] \
    [list XCXP $cx_w cxlp g] [list XCXN $cx_w cxln g] [list XCF $cf_w cfl y]] 0.0 [expr {$y + 1.0}] 1.4]

# unit array, 8 x 6 with its ring of dummies; P = CI1 p, N = CI1 n, a = CS1 p, b = CS1 n.
# Every type is symmetric about the array's centre (common centroid), rows listed top first.
set ARRAY {
    {d d d d d d d d}
    {d N P N P N P d}
    {d P N a b P N d}
    {d N P b a N P d}
    {d P N P N P N d}
    {d d d d d d d d}
}
array set KIND {P {XCIP sp outp} N {XCIN sn outn} a {XCSP tpp bpp} b {XCSN tpn bpn} d {XCD vss vss}}
set y [expr {$ytop + 1.0}]
set r 0
foreach row [lreverse $ARRAY] {
    set caps {}
    foreach k $row {
        lassign $KIND($k) nm top bot
        lappend caps [list $nm $cs_w $top $bot]
    }
    # each row has its own tracks, named arr0 .. arr5
    set ORDER(arr$r) $ORDER(arr)
    set y [expr {[caprow arr$r $caps 0.0 $y 1.4] + 2.0}]
    incr r
}
set YTOP $y

# --- tracks and trunks -----------------------------------------------------------------------
set ntr [llength $TRUNKS]
set xt0 [expr {-1.5 - $ntr * $TRP}]
set i 0
foreach net $TRUNKS {
    lappend TX($net) [expr {$xt0 + $i * $TRP}]
    incr i
}
# shields: supply tracks run as far as the summing-node tracks beside them; vdd.1 ... run as far
# as the channel's last stub
foreach ch [array names ORDER] {
    foreach net {vdd vss} {
        if {![info exists TY($ch,$net)]} continue
        foreach other {sp sn} {
            if {[info exists SPAN($ch,$other)]} { use $ch $net [lindex $SPAN($ch,$other) 1] }
        }
    }
    set xmax {}
    foreach key [array names SPAN $ch,*] { lappend xmax [lindex $SPAN($key) 1] }
    if {$xmax eq {}} continue
    foreach net $ORDER($ch) {
        if {[string match *.* $net]} { use $ch $net [tcl::mathfunc::max {*}$xmax] }
    }
}
# a net on tracks in more than one channel needs a trunk
foreach key [array names SPAN] {
    lassign [split $key ,] ch net
    lappend CHS([lindex [split $net .] 0]) $ch
}
foreach net [array names CHS] {
    if {[llength $CHS($net)] > 1 && ![info exists TX($net)]} {
        error "net $net is on tracks in $CHS($net) but has no trunk"
    }
}
# every track runs from its net's leftmost trunk (if any) to its last stub
array set TRY {}
foreach key [array names SPAN] {
    lassign [split $key ,] ch entry
    lassign $SPAN($key) a b
    set ty $TY($ch,$entry)
    set net [lindex [split $entry .] 0]
    if {[info exists TX($net)]} {
        set a [expr {min($a, [lindex $TX($net) 0])}]
        foreach tx $TX($net) {
            via v2 $tx $ty
            lappend TRY($net) $ty
        }
    }
    rect m2 [expr {$a - 0.2}] [expr {$ty - 0.15}] [expr {$b + 0.2}] [expr {$ty + 0.15}]
}
foreach net [array names TRY] {
    set lo [tcl::mathfunc::min {*}$TRY($net)]
    set hi [tcl::mathfunc::max {*}$TRY($net)]
    foreach tx $TX($net) {
        rect m3 [expr {$tx - 0.2}] [expr {$lo - 0.4}] [expr {$tx + 0.2}] [expr {$hi + 0.4}]
    }
}
foreach v $VIAS { drawvia {*}$v }

# --- ports: labels on the trunks, in the order of the .subckt line ---------------------------
set i 0
foreach net $PORTS {
    incr i
    set tx [lindex $TX($net) 0]
    set hi [tcl::mathfunc::max {*}$TRY($net)]
    box [g [expr {$tx - 0.2}]]um [g [expr {$hi - 0.2}]]um [g [expr {$tx + 0.2}]]um [g [expr {$hi + 0.2}]]um
    label $net c metal3
    port make $i
}
# inner nets: a plain label on one track each, so that benches can probe them by name
foreach key [lsort [array names SPAN]] {
    lassign [split $key ,] ch net
    if {[string match *.* $net] || [lsearch $PORTS $net] >= 0 || [info exists LABELLED($net)]} continue
    set LABELLED($net) 1
    set x [lindex $SPAN($key) 1]
    set ty $TY($ch,$net)
    box [g [expr {$x - 0.1}]]um [g [expr {$ty - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$ty + 0.1}]]um
    label $net c metal2
}

# --- write ---------------------------------------------------------------------------------
select top cell
puts "bd_int1: [llength [concat {*}$TIERS]] columns in [llength $TIERS] tiers, [box width] x [box height] (internal units)"
file mkdir build/layout
cd build/layout
writeall force
gds write bd_int1.gds
quit -noprompt
