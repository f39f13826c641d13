# adc_pair layout: two mirrored comparator slices (cells/adc_slice.spice) over their two
# reference ladder units (cells/adc_ladder.spice), drawn with the kit's Magic device
# generators and wired with paint.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/adc_pair.tcl
# writes build/layout/adc_pair.gds (run from the project root; `make layout`).
#
# Floorplan of one slice (slice A; slice B is its mirror image about their common edge):
#   P1  PMOS of the six switches' first four (S_tap, S_amp, S_cm+, S_cm-), rail on top
#   ch1 their routing channel (all pins of P1 and N1 face it)
#   N1  NMOS of those switches, rail below
#   C1  Cin+, CN1 | CN2, Cin-            (MIM, one orientation)
#   ch2 preamp channel: gp gn on the tops of Cin, the pair's drains, source, tail
#   N2  preamp: cascode, pair (dummy A A B B B B A A dummy), tail
#   C2  Coos+ | Coos-                      (MIM, one orientation)
#   P2  S_oos PMOS and the latch's PMOS, rail on top
#   ch3 latch channel
#   N3  latch NMOS: input pair A B B A, W2 pair A B B A, logic; rail below
# The load resistors stand in columns at the slice's edges (RP, RLA left; RN, RLB right).
# Routing: device pins leave on metal1 (gates) or metal2 (sources/drains) straight to a
# metal3 track in their channel (track order from the stubs' clearances, see chan_assign);
# capacitor plates leave on metal4. Supplies are metal1 rails on the rows, tied at the
# pair's left edge to metal4 trunks. Preamp pair dummies: gate, drain and source on S,
# so LVS drops them as shorted devices.

# ---- sizes (um): one edit each; they must agree with the cells' SPICE ----------------
set tg_wn 7;    set tg_ln 0.15    ;# S_tap/S_amp NMOS (adc_tgate XMN), one finger
set sw_wp 10;   set sw_lp 0.35    ;# switch PMOS (adc_tgate/adc_pswitch XMP), two fingers
set iv_wn 1;    set iv_wp 2;  set iv_l 0.15   ;# EN_B inverters
set pa_w 12;    set pa_l 0.25     ;# preamp input pair, four fingers a device
set mc_w 60;    set mc_l 0.5      ;# cascode, ten fingers
set mt_w 60;    set mt_l 1        ;# tail, ten fingers
set rp_l 36;    set rl_l 40;  set r_w 0.69   ;# preamp and latch loads (res_high_po)
set cin 10;     set coos 8;   set cn 1.3     ;# MIM sides
set lu_w 5.73;  set lu_l 5.77; set lu_n 16    ;# ladder unit: parallel strips
set la_w 4;     set la_l 0.4      ;# latch input pair, two fingers a device
set w2_w 2;     set w2_l 0.3      ;# W2 cross pair, two fingers a device
set w1_w 1.5;   set w1_l 0.5      ;# W1 cross pair (lvt PMOS)
set w3_w 1;     set w3_l 0.35     ;# W3 isolation (lvt PMOS)
set lt_w 3;     set lt_l 1        ;# latch tail
set Ws 51                         ;# slice width; slice B is mirrored about x = Ws

# ---- drawing helpers ----------------------------------------------------------------
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
set dry 0
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    paint $layer
}
proc sq {layer x y s {t {}}} {
    if {$t eq {}} {set t $s}
    rect $layer [expr {$x-$s/2.0}] [expr {$y-$t/2.0}] [expr {$x+$s/2.0}] [expr {$y+$t/2.0}]
}
# via sizes: the cut plus its enclosure, longer in y where a rule asks more on one side
array set VS {via1 {0.26 0.32} via2 {0.34 0.40} via3 {0.34 0.40}}
proc via {v x y} { global VS; sq $v $x $y {*}$VS($v) }
# vias from metal level a to b (1 = metal1 ... 4 = metal4) at one point
proc stack {x y a b} {
    global VS
    set names {{} via1 via2 via3}
    for {set k $a} {$k < $b} {incr k} { via [lindex $names $k] $x $y }
    if {$a < 3 && $b > 3} { sq m3 $x $y 0.4 0.7 }
}
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }

# one cell a device size, drawn by the kit's generator at its origin
proc devcell {kind params} {
    global cur
    if {$::dry} return
    set name "[string map {sky130_fd_pr__ {}} $kind]"
    foreach {k v} $params { append name "_$k[string map {. p - m} $v]" }
    if {[cellname list exists $name] == 0 || [cellname list exists $name] == ""} {
        set p [sky130::${kind}_defaults]
        foreach {k v} $params { dict set p $k $v }
        load $name -silent
        box values 0 0 0 0
        sky130::${kind}_draw $p
        load $cur -silent
    }
    return $name
}
proc place {cell x y} { if {$::dry} return; getcell $cell child 0 0 parent [g5 $x]um [g5 $y]um }

# ---- pins and channels ---------------------------------------------------------------
# A pin: {net x y kind}; kind m1 (a gate pad), m2 (a source/drain via or resistor head),
# m4 (a capacitor plate). Each channel gets one metal3 track a net; the pins join it.
set pins [dict create]
proc pin {ch net x y kind} {
    global pins
    dict lappend pins $ch [list $net $x $y $kind]
}
set globals {VIN VCM VBN VBNC VBL AZCM AZOOS AZTAP AMP LAT}
set edgenets {TAP D}   ;# per slice: their first track runs to the slice's outer edge

# MOS geometry of the kit's generator: finger pitch, half ring size
proc mosgeo {type w l nf} {
    set gpc [expr {[string match p* $type] ? 0.32 : 0.275}]
    set dx [expr {$l + 0.29}]
    set corex [expr {($nf - 1) * $dx + $l + 0.58}]
    set corey [expr {$w + 2 * $gpc + 0.33}]
    return [list $gpc $dx [expr {$corex + 0.85}] $corey]
}
array set KIND {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
                p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

# A row of MOS devices with abutting guard rings. rail = top (PMOS rows) or bot (NMOS):
# the ring side that carries the supply rail; every pin leaves on the other side into
# channel ch. Net "X!r" goes to the rail. Returns {rail_y ring_y_far}.
# segs: list of {x_left devices}; a device is {name type w l nf diffs gates}.
proc mosrow {ch rail yrail segs} {
    global KIND Ws rails
    set G 0
    foreach s $segs { foreach d [lindex $s 1] {
        lassign $d nm type w l nf
        lassign [mosgeo $type $w $l $nf] gpc dx gx corey
        if {$corey + 0.69 > $G} {set G [expr {$corey + 0.69}]}
    } }
    set sgn [expr {$rail eq "top" ? -1 : 1}]   ;# from the rail towards the channel
    set yc [expr {$yrail + $sgn * $G / 2.0}]
    set xmin 1e9; set xmax -1e9
    foreach s $segs {
        set x [lindex $s 0]
        if {$x < $xmin} {set xmin $x}
        foreach d [lindex $s 1] {
            lassign $d nm type w l nf diffs gates
            lassign [mosgeo $type $w $l $nf] gpc dx gx corey
            set p [list w $w l $l nf $nf guard 1 set_y_to_guard [expr {($G - $corey) / 2.0}] \
                     [expr {$rail eq "top" ? "viagt" : "viagb"}] 100]
            if {$nf > 1} {lappend p min_allc 0}
            set xc [expr {$x + $gx / 2.0}]
            place [devcell $KIND($type) $p] $xc $yc
            # gates: pad towards the channel is the pin; the other gets a patch (area)
            for {set k 0} {$k < $nf} {incr k} {
                set gxk [expr {$xc + ($k - ($nf - 1) / 2.0) * $dx}]
                set ych [expr {$yc + $sgn * ($w / 2.0 + $gpc)}]
                set yrl [expr {$yc - $sgn * ($w / 2.0 + $gpc)}]
                set net [lindex $gates $k]
                if {[string match *!r $net]} {
                    vwire m1 $gxk $yrl $yrail 0.29
                    vwire m1 $gxk $ych [expr {$ych + $sgn * 0.235}] 0.29
                } else {
                    pin $ch $net $gxk $ych m1
                    vwire m1 $gxk $yrl [expr {$yrl - $sgn * 0.235}] 0.29
                }
            }
            # sources/drains: via1 at the stripe's end towards the channel or the rail
            for {set j 0} {$j <= $nf} {incr j} {
                set sx [expr {$xc + ($j - $nf / 2.0) * $dx}]
                set net [lindex $diffs $j]
                if {[string match *!r $net]} {
                    set sy [expr {$yc - $sgn * ($w / 2.0 - 0.16)}]
                    via via1 $sx $sy
                    vwire m2 $sx $sy $yrail 0.26
                    via via1 $sx $yrail
                } else {
                    set sy [expr {$yc + $sgn * ($w / 2.0 - 0.16)}]
                    via via1 $sx $sy
                    pin $ch $net $sx $sy m2
                }
            }
            set x [expr {$x + $gx}]
        }
        if {$x > $xmax} {set xmax $x}
    }
    # continuous rail over the rings' contacted side, across the whole slice
    hwire m1 $yrail 0 $Ws 0.23
    if {[string match p* [lindex [lindex [lindex $segs 0] 1] 0 1]]} {
        rect nwell $xmin [expr {$yc - $G/2.0 - 0.265}] $xmax [expr {$yc + $G/2.0 + 0.265}]
        lappend rails [list VDDA $yrail]
    } else {
        lappend rails [list VSS $yrail]
    }
    return [expr {$yrail + $sgn * $G}]
}

# ring height of a row
proc rowG {devs} {
    set G 0
    foreach d $devs { lassign $d nm type w l nf; set c [lindex [mosgeo $type $w $l $nf] 3]; if {$c + 0.69 > $G} {set G [expr {$c + 0.69}]} }
    return $G
}
# width of a row segment (sum of ring widths), to centre groups
proc segw {devs} {
    set t 0
    foreach d $devs { lassign $d nm type w l nf; set t [expr {$t + [lindex [mosgeo $type $w $l $nf] 2]}] }
    return $t
}

# MIM capacitor centred at (x, y); its top plate (metal4) and bottom-plate strip (metal4,
# right side) leave on metal4 to the listed channels. Returns capm's y extent.
proc mim {x y w l top bot} {
    place [devcell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] $x $y
    set xt [expr {$x - 0.73}]
    set xb [expr {$x + $w / 2.0 + 0.67}]
    foreach {xx hy spec} [list $xt [expr {$l/2.0 - 0.195}] $top $xb [expr {$l/2.0 + 0.14}] $bot] {
        set net [lindex $spec 0]
        foreach ch [lrange $spec 1 end] {
            lassign $ch chn dir
            set yy [expr {$y + ($dir eq "up" ? $hy : -$hy)}]
            pin $chn $net $xx $yy m4
        }
    }
}

# vertical res_high_po strip centred at x; head centres at y_lo and y_lo + l + 2.0
proc res {x ylo w l} {
    set name [devcell sky130_fd_pr__res_high_po_0p69 [list w $w l $l]]
    place $name $x [expr {$ylo + $l / 2.0 + 1.0}]
    return [list $x $ylo [expr {$ylo + $l + 2.0}]]
}

# ---- channels ------------------------------------------------------------------------
# Each channel is a set of metal3 tracks between two rows. Pins come down or up on
# metal1 (gates) or metal2 (sources, drains); a pin from above whose stub passes within
# 0.46 um of another net's stub must sit on a higher track (left-edge packing under these
# constraints). A net caught in a cycle gets a second track for its pins from below,
# tied to the first by a metal4 jog. Capacitor plates (metal4) and resistor heads
# (metal2, in the edge columns) join their net's first track.
set m4used {}
proc dget {d k} { if {[dict exists $d $k]} {return [dict get $d $k]}; return {} }
proc m4free {x y1 y2} {
    global m4used
    foreach r $m4used {
        lassign $r rx ry1 ry2
        if {abs($rx - $x) < 0.72 && $y1 < $ry2 + 0.5 && $y2 > $ry1 - 0.5} {return 0}
    }
    return 1
}
# the part of a net that a pin joins; lvl 1 gives the pins from below their own track,
# lvl 2 also the gates from above, lvl 3 also the gates from below
proc partof {net y kind ytop lvl} {
    if {$kind ni {m1 m2}} {return $net}
    if {$y < $ytop - 0.01} {
        if {$lvl >= 3 && $kind eq "m1"} {return "$net#h"}
        if {$lvl >= 1} {return "$net#b"}
    } elseif {$lvl >= 2 && $kind eq "m1"} {return "$net#g"}
    return $net
}
# the part of a net that carries its name out of the channel (full width for globals)
proc mainpart {net parts} {
    return [lindex [lsort [lmap q $parts {expr {[lindex [split $q #] 0] eq $net ? $q : [continue]}}]] 0]
}
proc chan_assign {ch ytop} {
    global pins globals Ws
    set P [dget $pins $ch]
    set lvl [dict create]
    for {set round 0} {$round < 60} {incr round} {
        set parts [dict create]
        set part_of {}
        foreach p $P {
            lassign $p net x y kind
            set pt [partof $net $y $kind $ytop [dget $lvl $net]]
            dict lappend parts $pt $x
            lappend part_of $pt
        }
        set over [dict create]
        foreach pa $part_of pp $P {
            lassign $pp na xa ya ka
            if {$ka ni {m1 m2}} continue
            set aup [expr {$ya >= $ytop - 0.01}]
            foreach pb $part_of pq $P {
                lassign $pq nb xb yb kb
                if {$nb eq $na || $kb ni {m1 m2} || abs($xa - $xb) >= 0.46} continue
                set bup [expr {$yb >= $ytop - 0.01}]
                if {($aup && (!$bup || ($ka eq "m2" && $kb eq "m1"))) ||
                    (!$aup && !$bup && $ka eq "m1" && $kb eq "m2")} {dict lappend over $pb $pa}
            }
        }
        set span [dict create]
        dict for {pt xs} $parts {
            set net [lindex [split $pt #] 0]
            set all {}
            dict for {q qx} $parts { if {[lindex [split $q #] 0] eq $net} {lappend all {*}$qx} }
            set main [expr {$pt eq [mainpart $net [dict keys $parts]]}]
            if {[lsearch $globals $net] >= 0 && $main} {
                dict set span $pt [list -5 [expr {$Ws + 5}]]
            } elseif {[lsearch $::edgenets $net] >= 0 && $main} {
                dict set span $pt [list -5 [expr {[tcl::mathfunc::max {*}$all] + 0.2}]]
            } else {
                dict set span $pt [list [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]]
            }
        }
        set level [dict create]
        set n 0
        set left [lsort [dict keys $parts]]
        while {[llength $left] > 0} {
            set ready {}
            foreach pt $left {
                set ok 1
                foreach q [dget $over $pt] { if {![dict exists $level $q]} {set ok 0} }
                if {$ok} {lappend ready [list $pt {*}[dict get $span $pt]]}
            }
            if {[llength $ready] == 0} break
            set end -1e9
            foreach r [lsort -real -index 1 $ready] {
                lassign $r pt x1 x2
                if {$x1 > $end + 0.6} { dict set level $pt $n; set end $x2 }
            }
            set left [lmap pt $left {expr {[dict exists $level $pt] ? [continue] : $pt}}]
            incr n
        }
        if {[llength $left] == 0} {return $level}
        # raise the split level of the first stuck net that can still be split
        set done 0
        foreach pt $left {
            set net [lindex [split $pt #] 0]
            set l0 [dget $lvl $net]; if {$l0 eq ""} {set l0 0}
            while {$l0 < 3 && !$done} {
                incr l0
                set before [llength [lsort -unique [lmap p $P {expr {[lindex $p 0] eq $net ? [partof $net [lindex $p 2] [lindex $p 3] $ytop [expr {$l0 - 1}]] : [continue]}}]]]
                set after [llength [lsort -unique [lmap p $P {expr {[lindex $p 0] eq $net ? [partof $net [lindex $p 2] [lindex $p 3] $ytop $l0] : [continue]}}]]]
                dict set lvl $net $l0
                if {$after > $before} {set done 1}
            }
            if {$done} break
        }
        if {!$done} break
    }
    error "channel $ch: no track order"
}
# draw channel ch, first track at y0; returns the number of tracks
proc chan_draw {ch y0 ytop} {
    global pins globals Ws tracky m4used
    set level [chan_assign $ch $ytop]
    set ty [dict create]
    set nets [dict create]
    dict for {pt lv} $level {
        dict set ty $pt [expr {round($y0 * 100) / 100.0 - 0.7 * $lv}]
        dict lappend nets [lindex [split $pt #] 0] $pt
    }
    set xs [dict create]
    foreach p [dget $pins $ch] {
        lassign $p net x y kind
        # the part this pin joined
        set pt ""
        foreach l {0 1 2 3} { set q [partof $net $y $kind $ytop $l]; if {[dict exists $ty $q] && [lsearch [dict get $nets $net] $q] >= 0} {set pt $q} }
        if {$kind ni {m1 m2}} {set pt [lindex [lsort [dict get $nets $net]] 0]}
        set t [dict get $ty $pt]
        dict lappend xs $pt $x
        switch $kind {
            m1 { vwire m1 $x $y $t 0.26; stack $x $t 1 3 }
            m2 { vwire m2 $x $y $t 0.26; stack $x $t 2 3 }
            r  { vwire m2 $x $y $t 0.26; stack $x $t 2 3 }
            m4 { vwire m4 $x $y $t 0.34; stack $x $t 3 4; lappend m4used [list $x [expr {min($y,$t)}] [expr {max($y,$t)}]] }
        }
    }
    dict for {net pts} $nets {
        if {[llength $pts] < 2} continue
        set tys [lmap q $pts {dict get $ty $q}]
        set t1 [tcl::mathfunc::min {*}$tys]; set t2 [tcl::mathfunc::max {*}$tys]
        set all {}
        foreach q $pts { lappend all {*}[dget $xs $q] }
        set lo [tcl::mathfunc::min {*}$all]; set hi [tcl::mathfunc::max {*}$all]
        set x0 [expr {round(($lo + $hi) * 10) / 20.0}]
        for {set k 0} {$k < 2000} {incr k} {
            set x [expr {$x0 + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * 0.05}]
            if {[m4free $x $t1 $t2]} break
        }
        lappend m4used [list $x $t1 $t2]
        vwire m4 $x $t1 $t2 0.34
        foreach q $pts { stack $x [dict get $ty $q] 3 4; dict lappend xs $q $x }
    }
    dict for {pt xl} $xs {
        set t [dict get $ty $pt]
        set net [lindex [split $pt #] 0]
        set main [expr {$pt eq [mainpart $net [dict keys $level]]}]
        if {[lsearch $globals $net] >= 0 && $main} {
            hwire m3 $t 0 $Ws 0.4
        } elseif {[lsearch $::edgenets $net] >= 0 && $main} {
            hwire m3 $t 0 [expr {[tcl::mathfunc::max {*}$xl] + 0.17}] 0.4
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xl] - 0.17}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xl] + 0.17, $x1 + 0.7)}]
            hwire m3 $t $x1 $x2 0.4
        }
        if {$main} {dict set tracky $ch $net $t}
    }
    return [expr {[tcl::mathfunc::max {*}[dict values $level]] + 1}]
}

# ---- slice ---------------------------------------------------------------------------
set cur adc_slice
load adc_slice -silent
# switch devices: {name type w l nf diffs gates}
proc inv_p {nm en enb} { global iv_wp iv_l; list $nm p $iv_wp $iv_l 1 [list $enb VDDA!r] [list $en] }
proc inv_n {nm en enb} { global iv_wn iv_l; list $nm n $iv_wn $iv_l 1 [list $enb VSS!r] [list $en] }
proc swp {nm a b enb} { global sw_wp sw_lp; list $nm pl [expr {$sw_wp/2.0}] $sw_lp 2 [list $a $b $a] [list $enb $enb] }

set P1L [list [inv_p tapip AZTAP enb_tap] [swp tapp TAP bp enb_tap] [swp ampp VIN bp enb_amp] [inv_p ampip AMP enb_amp]]
set P1C [list [inv_p cmpip AZCM enb_cmp] [swp cmpp VCM gp enb_cmp] [swp cmnp VCM gn enb_cmn] [inv_p cmnip AZCM enb_cmn]]
set N1L [list [inv_n tapin AZTAP enb_tap] [list tapn nl $tg_wn $tg_ln 1 {TAP bp} {AZTAP}] \
              [list ampn nl $tg_wn $tg_ln 1 {bp VIN} {AMP}] [inv_n ampin AMP enb_amp]]
set N1C [list [inv_n cmpin AZCM enb_cmp] [inv_n cmnin AZCM enb_cmn]]

set pf [expr {$pa_w / 4.0}]
set N2 [list \
    [list mc n [expr {$mc_w/10.0}] $mc_l 10 {T S T S T S T S T S T} [lrepeat 10 VBNC]] \
    [list pair nl $pf $pa_l 10 {S S outn S outp S outp S outn S S} \
        {S gp gp gn gn gn gn gp gp S}] \
    [list mt n [expr {$mt_w/10.0}] $mt_l 10 {VSS!r T VSS!r T VSS!r T VSS!r T VSS!r T VSS!r} [lrepeat 10 VBN]]]

proc dp {nm type w l d g} { list $nm $type $w $l 1 $d [list $g] }
set P2 [list \
    [inv_p oopip AZOOS enb_op] [swp oopp VCM lp enb_op] \
    [dp li2 p 1.3 0.15 {latb VDDA!r} LAT] [dp ld2 p 0.42 0.3 {latd VDDA!r} latb] \
    [dp oa4 p 1.3 0.15 {sn VDDA!r} lan] [dp oa2 p 0.42 0.5 {lan VDDA!r} la] \
    [dp pra p 0.84 0.15 {la VDDA!r} LAT] [dp w3a pl $w3_w $w3_l {xa la} latb] \
    [list w1 pl $w1_w $w1_l 2 {xa VDDA!r xb} {xb xa}] \
    [dp w3b pl $w3_w $w3_l {lb xb} latb] [dp prb p 0.84 0.15 {VDDA!r lb} LAT] \
    [dp ob2 p 0.42 0.5 {VDDA!r lbn} lb] [dp ob4 p 1.3 0.15 {VDDA!r rn} lbn] \
    [dp s1 p 1.5 0.15 {D VDDA!r} sn] [dp s2 p 1.5 0.15 {VDDA!r D} db] \
    [dp r1 p 0.75 0.15 {db VDDA!r} rn] [dp r2 p 0.75 0.15 {VDDA!r db} D] \
    [swp oonp VCM ln enb_on] [inv_p oonip AZOOS enb_on]]
set N3 [list \
    [inv_n oopin AZOOS enb_op] [dp li1 n 0.65 0.15 {latb VSS!r} LAT] [dp ld1 n 0.42 0.15 {latd VSS!r} latb] \
    [dp oa3 n 0.65 0.15 {sn VSS!r} lan] [dp oa1 n 0.42 0.15 {lan VSS!r} la] \
    [dp ft n 2 0.15 {ft VSS!r} latd] \
    [list w2 n [expr {$w2_w/2.0}] $w2_l 4 {la ft lb ft la} {lb la la lb}] \
    [list inp n [expr {$la_w/2.0}] $la_l 4 {xa s xb s xa} {lp ln ln lp}] \
    [dp lt n $lt_w $lt_l {s VSS!r} VBL] \
    [dp ob1 n 0.42 0.15 {VSS!r lbn} lb] [dp ob3 n 0.65 0.15 {VSS!r rn} lbn] \
    [dp s3 n 1.5 0.15 {D ns1} sn] [dp s4 n 1.5 0.15 {ns1 VSS!r} db] \
    [dp r3 n 0.75 0.15 {db nr1} rn] [dp r4 n 0.75 0.15 {nr1 VSS!r} D] \
    [inv_n oonin AZOOS enb_on]]

# x placement: the main region between the resistor columns
set xL 6.2
set xR [expr {$Ws - 6.2}]
set xm [expr {$Ws / 2.0}]

# vertical plan, top down: each channel is sized from the nets its rows bring

foreach pass {dry real} {
set dry [expr {$pass eq "dry"}]
set pins [dict create]; set rails {}; set tracky [dict create]
set m4used {{0.5 -1000 1000} {1.2 -1000 1000}}
foreach ch {ch1 ch2 ch3} { set h($ch) [expr {$dry ? 0 : ($ntr($ch) - 1) * 0.7 + 0.9}] }
set h2 [expr {$dry ? 0 : ($ntr(ch2) - 1) * 0.7}]

set y 0
set top 0
# P1: rail on top
set yP1 [expr {$top - 0.6}]
set x0c [expr {$xm - [segw $P1C] / 2.0}]
set yP1b [mosrow ch1 top $yP1 [list [list $xL $P1L] [list $x0c $P1C]]]
set ch1top [expr {$yP1b}]
set ch1t0 [expr {$ch1top - 0.45}]
set yN1t [expr {$ch1top - $h(ch1)}]
set yN1r [expr {$yN1t - [rowG [concat $N1L $N1C]]}]
mosrow ch1 bot $yN1r [list [list $xL $N1L] [list [expr {$xm - [segw $N1C] / 2.0}] $N1C]]
# C1: capacitors, capm top 1.5 um below N1's rail band
set yC1 [expr {$yN1r - 1.0 - $cin / 2.0}]
set cgap 3.2
set xCinp [expr {$xm - $cgap - $cn - $cgap - $cin / 2.0 + 0.73 - $cn/2.0}]
set xCNp  [expr {$xm - $cgap / 2.0 - $cn / 2.0 + 0.73}]
set xCNn  [expr {$xm + $cgap / 2.0 + $cn / 2.0 + 0.73}]
set xCinn [expr {$xm + $cgap / 2.0 + $cn + $cgap + $cin / 2.0 + 0.73}]
mim $xCinp $yC1 $cin $cin {gp {ch1 up} {ch2 down}} {bp {ch1 up}}
mim $xCinn $yC1 $cin $cin {gn {ch1 up} {ch2 down}} {TAP {ch1 up}}
mim $xCNp  $yC1 $cn $cn {gp {ch2 down}} {outp {ch2 down}}
mim $xCNn  $yC1 $cn $cn {gn {ch2 down}} {outn {ch2 down}}
set ch2t0 [expr {$yC1 - $cin / 2.0 - 1.7}]
set yN2t [expr {$ch2t0 - $h2 - 0.45}]
set yN2r [expr {$yN2t - [rowG $N2]}]
set xN2 [expr {$xm - [segw [lrange $N2 0 0]] - [segw [lrange $N2 1 1]] / 2.0}]
mosrow ch2 bot $yN2r [list [list $xN2 $N2]]
# C2: Coos
set yC2 [expr {$yN2r - 1.0 - $coos / 2.0}]
set xCop [expr {$xm - 2.0 - $coos / 2.0 + 0.73 - 1.0}]
set xCon [expr {$xm + 2.0 + $coos / 2.0 + 0.73 - 1.0}]
mim $xCop $yC2 $coos $coos {lp {ch3 down}} {outp {ch2 up}}
mim $xCon $yC2 $coos $coos {ln {ch3 down}} {outn {ch2 up}}
# P2 / ch3 / N3
set yP2 [expr {$yC2 - $coos / 2.0 - 1.0}]
set yP2b [mosrow ch3 top $yP2 [list [list $xL $P2]]]
set ch3t0 [expr {$yP2b - 0.45}]
set yN3t [expr {$yP2b - $h(ch3)}]
set yN3r [expr {$yN3t - [rowG $N3]}]
mosrow ch3 bot $yN3r [list [list $xL $N3]]
set ybot [expr {$yN3r - 0.5}]

# load resistors in the edge columns: signal head next to its track, supply head on m2
set xRP 2.2; set xRL 4.6
proc reshead {x y net ch} { via via1 $x $y; pin $ch $net $x $y r }
# RP: outp head at the level of ch2, the supply head up to P1's rail
set yRP [expr {$ch2t0 - 1.4}]
res $xRP $yRP $r_w $rp_l
reshead $xRP $yRP outp ch2
set yh [expr {$yRP + $rp_l + 2.0}]
via via1 $xRP $yh; vwire m2 $xRP $yh $yP1 0.26; via via1 $xRP $yP1
res [expr {$Ws - $xRP}] $yRP $r_w $rp_l
reshead [expr {$Ws - $xRP}] $yRP outn ch2
via via1 [expr {$Ws - $xRP}] $yh; vwire m2 [expr {$Ws - $xRP}] $yh $yP1 0.26; via via1 [expr {$Ws - $xRP}] $yP1
# RLA/RLB: xa/xb head in ch3, supply head up to P1's rail too
set yRL [expr {$ch3t0 - 2.0}]
res $xRL $yRL $r_w $rl_l
reshead $xRL $yRL xa ch3
set yh2 [expr {$yRL + $rl_l + 2.0}]
via via1 $xRL $yh2; vwire m2 $xRL $yh2 $yP1 0.26; via via1 $xRL $yP1
res [expr {$Ws - $xRL}] $yRL $r_w $rl_l
reshead [expr {$Ws - $xRL}] $yRL xb ch3
via via1 [expr {$Ws - $xRL}] $yh2; vwire m2 [expr {$Ws - $xRL}] $yh2 $yP1 0.26; via via1 [expr {$Ws - $xRL}] $yP1

# channels (the dry pass only counts their tracks)
set ntr(ch1) [chan_draw ch1 $ch1t0 $ch1top]
set ntr(ch2) [chan_draw ch2 $ch2t0 $yC1]
set ntr(ch3) [chan_draw ch3 $ch3t0 $yP2b]
if {$dry} continue

# TAP leaves at the slice's outer edge on metal4; VCM joins its two tracks there too
set yTAP [dict get $tracky ch1 TAP]
stack 0.5 $yTAP 3 4
vwire m4 0.5 $yTAP $ybot 0.4
set yv1 [dict get $tracky ch1 VCM]; set yv3 [dict get $tracky ch3 VCM]
stack 1.2 $yv1 3 4; stack 1.2 $yv3 3 4; vwire m4 1.2 $yv1 $yv3 0.4

puts "slice rows (rail y, um): P1 $yP1 N1 $yN1r N2 $yN2r P2 $yP2 N3 $yN3r; tracks: ch1 $ntr(ch1) ch2 $ntr(ch2) ch3 $ntr(ch3)"
}

# ---- pair ----------------------------------------------------------------------------
set cur adc_pair
load adc_pair -silent
place adc_slice 0 0
getcell adc_slice h child 0 0 parent [g5 [expr {2 * $Ws}]]um 0
# ladder units below the slices: UB (TA-TB) above UA (TL-TA), sixteen strips each
set lhx [expr {($lu_n - 1) * ($lu_w + 0.48) / 2.0}]
set yUB [expr {$ybot - 1.5 - $lu_l / 2.0 - 2.645}]
set yUA [expr {$yUB - $lu_l - 2 * 2.645 - 1.0}]
place [devcell sky130_fd_pr__res_high_po_5p73 [list w $lu_w l $lu_l nx $lu_n viagt 100]] $Ws $yUB
place [devcell sky130_fd_pr__res_high_po_5p73 [list w $lu_w l $lu_l nx $lu_n viagb 100]] $Ws $yUA
set hx1 [expr {$Ws - $lhx - $lu_w / 2.0 + 0.02}]
set hx2 [expr {$Ws + $lhx + $lu_w / 2.0 - 0.02}]
set h0 [expr {$lu_l / 2.0 - 0.025}]; set h1 [expr {$lu_l / 2.0 + 2.02}]
rect m1 $hx1 [expr {$yUA - $h1}] $hx2 [expr {$yUA - $h0}]                        ;# TL
rect m1 0.2 [expr {$yUA + $h0}] $hx2 [expr {$yUB - $h0}]                         ;# TA
rect m1 $hx1 [expr {$yUB + $h0}] [expr {2 * $Ws - 0.2}] [expr {$yUB + $h1}]       ;# TB
set yTA [expr {($yUA + $yUB) / 2.0}]
set yTB [expr {$yUB + ($h0 + $h1) / 2.0}]
vwire m4 0.5 $ybot $yTA 0.4; stack 0.5 $yTA 1 4
vwire m4 [expr {2 * $Ws - 0.5}] $ybot $yTB 0.4; stack [expr {2 * $Ws - 0.5}] $yTB 1 4
# supply trunks at the left edge: every rail of both slices, and the ladder's guard rings
set xVDD -2.2; set xVSS -1.2
set yringB [expr {$yUB + $lu_l / 2.0 + 2.645}]
set yringA [expr {$yUA - $lu_l / 2.0 - 2.645}]
foreach r [concat $rails [list [list VSS $yringB] [list VSS $yringA]]] {
    lassign $r net y
    set xt [expr {$net eq "VDDA" ? $xVDD : $xVSS}]
    hwire m1 $y [expr {$xt - 0.3}] [expr {$y == $yringA || $y == $yringB ? $Ws - $lhx : 0}] 0.23
    stack $xt $y 1 4
}
vwire m4 $xVDD -0.3 $yringA 0.6
vwire m4 $xVSS -0.3 [expr {$yringA - 0.3}] 0.6
# port labels, on metal of the top cell
proc plabel {name layer x y} {
    if {$layer eq "m3"} { rect m3 [expr {$x-0.25}] [expr {$y-0.2}] [expr {$x+0.45}] [expr {$y+0.2}] } else {
        rect $layer [expr {$x-0.25}] [expr {$y-0.3}] [expr {$x+0.25}] [expr {$y+0.3}] }
    label $name c $layer
}
foreach {net ch} {VIN ch1 AZTAP ch1 AMP ch1 AZCM ch1 VCM ch1 VBN ch2 VBNC ch2 AZOOS ch3 LAT ch3 VBL ch3} {
    plabel $net m3 0.25 [dict get $tracky $ch $net]
}
plabel DA m3 0.25 [dict get $tracky ch3 D]
plabel DB m3 [expr {2 * $Ws - 0.25}] [dict get $tracky ch3 D]
plabel VDDA m4 $xVDD -1.0
plabel VSS m4 $xVSS -1.0
plabel TL m1 [expr {$Ws}] [expr {$yUA - ($h0 + $h1) / 2.0}]
plabel TA m4 0.5 [expr {$ybot - 0.5}]
plabel TB m4 [expr {2 * $Ws - 0.5}] [expr {$ybot - 0.5}]
select top cell
puts "PAIR bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
file mkdir build/layout
gds write build/layout/adc_pair.gds
quit -noprompt
