# ss_ota layout: two device rows around one routing channel, capacitors at the right end

# sizes, from cells/ss_ota.sch; every finger is drawn as a unit device, units = nf or m there
# The input chopper is drawn as six 10 um units a switch for W = 60 um.
set pair_w 10.0;   set pair_l 2.5;  set pair_units 10
set tail_w 2.5;    set tail_l 2;    set tail_units 6
set sink_w 2.5;    set sink_l 2;    set sink_units 3
set ncas_w 10;     set ncas_l 1
set nout_w 8.8;    set nout_l 0.5;  set nout_units 2
set bias_w 2.5;    set bias_l 2
set nb2_w 1;       set nb2_l 8
set cmr_w 2;       set cmr_l 4
set sense_w 5;     set sense_l 1
set rcap_w 5;      set rcap_l 4
set pres_w 0.5;    set pres_l 8;    set pres_units 2
set sw_w 1;        set sw_l 0.15
set swp_w 2;       set swp_l 0.15
set pre_w 1;       set pre_l 0.15
set chi_w 10;      set chi_l 0.15;  set chi_units 6
set chf_w 10;      set chf_l 0.15
set chs_w 5;       set chs_l 0.15
set fold_w 3;      set fold_l 1;    set fold_units 6
set pcas_w 5;      set pcas_l 0.5;  set pcas_units 2
set pout_w 5;      set pout_l 0.5;  set pout_units 8
set pb_w 5;        set pb_l 0.5
set pb3_w 1;       set pb3_l 4
set pcm_w 3;       set pcm_l 1
set ccf 21
set ccm 15
set cls 16
set ccs 7
set csr 10
set res_l 108

# grid
set riser 0.6
set gap 0.4
set track_pitch 0.85
set track_width 0.5

# nets
# The resistors' tracks sit low, so that their metal 4 risers from below stop short of every
# metal 4 riser that comes down from the top row. cmc sits lowest of all: its riser from the
# ph2 switches then runs beside their gate riser for a few um only, because 2.5 fF from ph2
# onto cmc slowed the CMFB's recovery by more than half.
set tracks {
    vssa cmc scm scmr ibias rtail rsense vbr tail g1 g2 inp inn sp sn np nn chd chx
    pre ph1 ph2 ph1_b ph2_b chop chop_b vcm vbnc xp xn outp outn ncm vbp
    cmsp ap bp vbcm an bn cmsn vbpc gp gn fp fn cp cn vdda
}
set local_nets {rp0 rn0 rmid bmid}

drc off
units microns
set generated 0
load ss_ota -force
select top cell
box 0 0 0 0

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from metal a up to metal b, centred on x y
proc stack {x y a b} {
    set cuts {0 0 via1 via2 via3}
    set sizes {0 0 0.26 0.28 0.32}
    for {set m $a} {$m <= $b} {incr m} {
        pad metal$m $x $y 0.5
        if {$m > $a} { pad [lindex $cuts $m] $x $y [lindex $sizes $m] }
    }
}

# tap list: net x y layer, joined to the channel at the end
set taps {}
proc tap {net x y layer} {
    global taps local_nets
    if {[lsearch $local_nets $net] >= 0} return
    lappend taps [list $net $x $y $layer]
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [q $x] [q $y]
}

# generate a device cell once; placed later with its origin where wanted
proc gen {device args} {
    global generated
    incr generated
    box 0 0 0 0
    magic::gencell sky130::$device scratch$generated {*}$args
    set cell [instance list celldef scratch$generated]
    select cell scratch$generated
    delete
    return $cell
}

# One transistor of a row. Bottom row (side -1): gate contact on top, towards the channel,
# source and drain joined at the bottom and taken up on metal 2. Top row (side 1): mirrored,
# taken down on metal 4 so that it never meets a metal 2 riser of the bottom row.
set cursor(-1) 0.0
set cursor(1) 0.0
set edge(-1) 0.0
set edge(1) 0.0
set reach(-1) 0.0
set reach(1) 0.0
proc mos {side model w l left gate right} {
    global cursor edge riser gap reach
    set half [expr {$l / 2.0 + 0.145 + $riser + 0.25 + $gap / 2.0}]
    set x [expr {$cursor($side) + $half}]
    set cursor($side) [expr {$cursor($side) + 2 * $half}]
    # contact strip and gate pad offsets of the PDK's one-finger devices
    set strip [expr {$l / 2.0 + 0.145}]
    set xr [expr {$strip + $riser}]
    set shift [expr {[string match p* $model] ? 0.18 : 0.155}]
    set inner [expr {[string match p* $model] ? 0.025 : 0.005}]
    if {$side < 0} {
        set cell [gen sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
        # gate pad top at the row edge
        set y [expr {$edge(-1) - ($w / 2.0 + $inner + 0.5)}]
        set far [expr {$y - $w / 2.0 - $shift}]
        set gy [expr {$y + $w / 2.0 + $inner + 0.25}]
        set jy [expr {$far + 0.25}]
    } else {
        set cell [gen sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        set y [expr {$edge(1) + ($w / 2.0 + $inner + 0.5)}]
        set far [expr {$y + $w / 2.0 + $shift}]
        set gy [expr {$y - $w / 2.0 - $inner - 0.25}]
        set jy [expr {$far - 0.25}]
    }
    place $cell $x $y
    set top [expr {$side < 0 ? 2 : 4}]
    if {$side * $far > $side * $reach($side)} { set reach($side) $far }

    # gate
    pad metal1 $x $gy 0.5
    if {$side < 0} {
        stack $x $gy 1 2
        tap $gate $x $gy 2
    } else {
        stack $x $gy 1 4
        tap $gate $x $gy 4
    }

    # source and drain
    foreach dir {-1 1} net [list $left $right] {
        set xs [expr {$x + $dir * $strip}]
        set xt [expr {$x + $dir * $xr}]
        if {[lsearch $::local_nets $net] >= 0} {
            set xt [expr {$x + $dir * $half}]
            rect metal1 $xs [expr {$jy - 0.25}] $xt [expr {$jy + 0.25}]
            continue
        }
        rect metal1 $xs [expr {$jy - 0.25}] [expr {$xt + $dir * 0.25}] [expr {$jy + 0.25}]
        stack $xt $jy 1 $top
        tap $net $xt $jy $top
    }
}

proc skip {side width} {
    global cursor
    set cursor($side) [expr {$cursor($side) + $width}]
}

proc ndummy {side model w l} { mos $side $model $w $l vssa vssa vssa }
proc pdummy {side model w l} { mos $side $model $w $l vdda vdda vdda }

# tap ring, 1 um wide on the four sides of a box, contacted up to metal 1 all round
proc ring {x1 y1 x2 y2 diff cont} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1}] $x1 [expr {$y2 - 1}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 1}] $y2 [expr {$x2 - 1}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1}] $x1 [expr {$y2 - 1}] $x2 $y2] {
        rect $cont [expr {$a + 0.3}] [expr {$b + 0.2}] [expr {$c - 0.3}] [expr {$b + 0.37}]
        rect $cont [expr {$a + 0.3}] [expr {$d - 0.37}] [expr {$c - 0.3}] [expr {$d - 0.2}]
    }
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + 1}] $y2 [expr {$x2 - 1}] $y1 $x2 $y2] {
        rect $cont [expr {$a + 0.2}] [expr {$b + 0.3}] [expr {$a + 0.37}] [expr {$d - 0.3}]
        rect $cont [expr {$c - 0.37}] [expr {$b + 0.3}] [expr {$c - 0.2}] [expr {$d - 0.3}]
    }
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 1}]
    rect metal1 $x1 [expr {$y2 - 1}] $x2 $y2
    rect metal1 $x1 $y1 [expr {$x1 + 1}] $y2
    rect metal1 [expr {$x2 - 1}] $y1 $x2 $y2
    rect viali [expr {$x1 + 0.42}] [expr {$y1 + 0.5}] [expr {$x2 - 0.42}] [expr {$y1 + 0.67}]
    rect viali [expr {$x1 + 0.42}] [expr {$y2 - 0.67}] [expr {$x2 - 0.42}] [expr {$y2 - 0.5}]
    rect viali [expr {$x1 + 0.5}] [expr {$y1 + 0.42}] [expr {$x1 + 0.67}] [expr {$y2 - 0.42}]
    rect viali [expr {$x2 - 0.67}] [expr {$y1 + 0.42}] [expr {$x2 - 0.5}] [expr {$y2 - 0.42}]
}

# channel
set ntracks [llength $tracks]
set channel_top [expr {$ntracks * $track_pitch + 0.45}]
set edge(-1) -2.5
set edge(1) [expr {$channel_top + 2.5}]
proc track_y {net} {
    global tracks track_pitch
    set i [lsearch $tracks $net]
    if {$i < 0} { error "no track for $net" }
    return [expr {0.65 + $i * $track_pitch}]
}

# Bottom row: bias, sinks, tail halves either side of the input pair, cascodes and output
# devices next to the capacitors, CMFB switches last, beside their capacitors.
proc nmos {args} { mos -1 {*}$args }
proc pmos {args} { mos 1 {*}$args }
set n nfet_01v8
set nl nfet_01v8_lvt
set p pfet_01v8

skip -1 2.0
foreach u {1 2} { nmos $n $bias_w $bias_l vssa ibias ibias }
nmos $n $bias_w $bias_l vssa ibias rsense
foreach u {1 2} { nmos $n $bias_w $bias_l vssa ibias vbp }
nmos $n $bias_w $bias_l vssa ibias vbpc

# CMFB replica's sense pair and its tail
foreach u {1 2} { nmos $n $bias_w $bias_l vssa ibias rtail }
nmos $nl $sense_w $sense_l vbr ibias rtail
nmos $nl $sense_w $sense_l rtail rsense vdda

nmos $n $nb2_w $nb2_l vssa vbnc vbnc
nmos $nl $cmr_w $cmr_l scmr vbcm vbcm

# sinks interleaved, then the sink chopper
ndummy -1 $n $sink_w $sink_l
for {set i 0} {$i < $sink_units} {incr i} {
    nmos $n $sink_w $sink_l vssa ibias sp
    nmos $n $sink_w $sink_l vssa ibias sn
}
ndummy -1 $n $sink_w $sink_l
nmos $n $chs_w $chs_l sp chop_b np
nmos $n $chs_w $chs_l sp chop nn
nmos $n $chs_w $chs_l sn chop np
nmos $n $chs_w $chs_l sn chop_b nn

# input pair, common centroid (ABBA), between the tail halves and the input chopper
for {set i 0} {$i < $tail_units / 2} {incr i} { nmos $n $tail_w $tail_l vssa ibias tail }
for {set i 0} {$i < $chi_units} {incr i} {
    nmos $nl $chi_w $chi_l inp chd g1
    nmos $nl $chi_w $chi_l inn chx g1
}
ndummy -1 $nl $pair_w $pair_l
set pair_x1 $cursor(-1)
for {set i 0} {$i < $pair_units / 2} {incr i} {
    nmos $nl $pair_w $pair_l fp g1 tail
    nmos $nl $pair_w $pair_l tail g2 fn
    nmos $nl $pair_w $pair_l fn g2 tail
    nmos $nl $pair_w $pair_l tail g1 fp
}
set pair_x2 $cursor(-1)
ndummy -1 $nl $pair_w $pair_l
for {set i 0} {$i < $chi_units} {incr i} {
    nmos $nl $chi_w $chi_l g2 chx inp
    nmos $nl $chi_w $chi_l g2 chd inn
}
for {set i 0} {$i < $tail_units / 2} {incr i} { nmos $n $tail_w $tail_l tail ibias vssa }

# cascodes and output devices, common centroid
nmos $n $ncas_w $ncas_l np vbnc xp
nmos $n $ncas_w $ncas_l xn vbnc nn
for {set i 0} {$i < $nout_units / 2} {incr i} { nmos $n $nout_w $nout_l vssa xp outp }
for {set i 0} {$i < $nout_units} {incr i} { nmos $n $nout_w $nout_l vssa xn outn }
for {set i 0} {$i < $nout_units / 2} {incr i} { nmos $n $nout_w $nout_l vssa xp outp }

# CMFB: control device, preset and the switches of both sides, mirrored
nmos $nl $cmr_w $cmr_l scm cmc ncm
nmos $nl $pre_w $pre_l vbcm pre cmc
nmos $nl $sw_w $sw_l vcm ph1 ap
nmos $nl $sw_w $sw_l ap ph2 cmsp
nmos $nl $sw_w $sw_l vbcm ph1 bp
nmos $nl $sw_w $sw_l bp ph2 cmc
nmos $nl $sw_w $sw_l cmc ph2 bn
nmos $nl $sw_w $sw_l bn ph1 vbcm
nmos $nl $sw_w $sw_l cmsn ph2 an
nmos $nl $sw_w $sw_l an ph1 vcm
skip -1 2.0
set bottom_end $cursor(-1)

# Top row: bias p-channel devices in a well of their own, the pseudo-resistor chains,
# then one well over the fold sources, fold chopper, cascodes and output devices.
set wells {}
set subs {}
skip 1 2.0
set x1 $cursor(1)
skip 1 2.0
foreach u {1 2} { pmos $p $pb_w $pb_l vdda vbp vbp }
pmos $p $pb_w $pb_l vdda vbp vbnc
pmos $p $pb3_w $pb3_l vdda vbpc vbpc

# CMFB replica: pair load, input and copy side by side with their cascodes, loop capacitor
pmos $p $pb_w $pb_l vdda vbr vbr
pmos $p $pb_w $pb_l rsense vbpc rmid
pmos $p $pb_w $pb_l rmid vbr vdda
pmos $p $pb_w $pb_l vdda vbr bmid
pmos $p $pb_w $pb_l bmid vbpc vbcm
pmos $p $rcap_w $rcap_l vdda rsense vdda
skip 1 2.0
lappend wells $x1 $cursor(1)

skip 1 1.4
set x1 $cursor(1)
skip 1 2.0
set chain [list vbp rp0 gp]
for {set i 0} {$i < $pres_units} {incr i} {
    mos 1 $n $pres_w $pres_l [lindex $chain $i] vdda [lindex $chain [expr {$i + 1}]]
}
set chain [list vbp rn0 gn]
for {set i 0} {$i < $pres_units} {incr i} {
    mos 1 $n $pres_w $pres_l [lindex $chain $i] vdda [lindex $chain [expr {$i + 1}]]
}
skip 1 2.0
lappend subs $x1 $cursor(1)

# fold sources over the input pair where there is room, the CMFB's fold replica beside them
skip 1 1.4
set fold_half [expr {($fold_units * 2 + 3) * ($fold_l + 2.39) / 2.0}]
set target [expr {($pair_x1 + $pair_x2) / 2.0 - $fold_half - 2.0}]
if {$cursor(1) < $target} { set cursor(1) $target }
set x1 $cursor(1)
skip 1 2.0
pmos $p $pcm_w $pcm_l vdda ncm ncm
pdummy 1 $p $fold_w $fold_l
for {set i 0} {$i < $fold_units} {incr i} {
    pmos $p $fold_w $fold_l vdda ncm fp
    pmos $p $fold_w $fold_l vdda ncm fn
}
pdummy 1 $p $fold_w $fold_l
pmos $p $chf_w $chf_l fp chop cp
pmos $p $chf_w $chf_l fp chop_b cn
pmos $p $chf_w $chf_l fn chop_b cp
pmos $p $chf_w $chf_l fn chop cn
for {set i 0} {$i < $pcas_units / 2} {incr i} { pmos $p $pcas_w $pcas_l cp vbpc xp }
for {set i 0} {$i < $pcas_units} {incr i} { pmos $p $pcas_w $pcas_l cn vbpc xn }
for {set i 0} {$i < $pcas_units / 2} {incr i} { pmos $p $pcas_w $pcas_l cp vbpc xp }
for {set i 0} {$i < $pout_units} {incr i} {
    pmos $p $pout_w $pout_l vdda gp outp
    pmos $p $pout_w $pout_l vdda gn outn
}
pmos $p $swp_w $swp_l vcm ph1_b ap
pmos $p $swp_w $swp_l ap ph2_b cmsp
pmos $p $swp_w $swp_l cmsn ph2_b an
pmos $p $swp_w $swp_l an ph1_b vcm
skip 1 2.0
lappend wells $x1 $cursor(1)
set top_end $cursor(1)

# n-wells with their tap rings, substrate ring around the chains and along the bottom row
set well_y1 [expr {$channel_top + 0.5}]
set well_y2 [expr {$reach(1) + 1.5}]
foreach {x1 x2} $wells {
    rect nwell [expr {$x1 - 0.4}] [expr {$well_y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$well_y2 + 0.4}]
    ring $x1 $well_y1 $x2 $well_y2 nsubdiff nsubdiffcont
    stack [expr {$x1 + 0.5}] [expr {$well_y1 + 0.5}] 1 4
    tap vdda [expr {$x1 + 0.5}] [expr {$well_y1 + 0.5}] 4
}
foreach {x1 x2} $subs {
    ring $x1 $well_y1 $x2 $well_y2 psubdiff psubdiffcont
    stack [expr {$x1 + 0.5}] [expr {$well_y1 + 0.5}] 1 4
    tap vssa [expr {$x1 + 0.5}] [expr {$well_y1 + 0.5}] 4
}
set sub_low [expr {$reach(-1) - 1.5}]
ring 0.0 $sub_low $bottom_end -0.5 psubdiff psubdiffcont
stack 0.5 -1.0 1 2
tap vssa 0.5 -1.0 2

# Capacitors at the right end: the outp side above the channel, the outn side mirrored below.
# Those above are taken down on metal 4; those below come up on metal 2 like the bottom row.
set cap_x [expr {max($bottom_end, $top_end) + 3.0}]
proc cap {c top bottom side} {
    global cap_x edge
    set h [expr {$c / 2.0}]
    set cx [expr {$cap_x + $h + 0.93}]
    set cap_x [expr {$cap_x + $c + 1.86 + 2.0}]
    set cell [gen sky130_fd_pr__cap_mim_m3_1 w $c l $c]
    set xt [expr {$cx - 0.73}]
    set xb [expr {$cx + $h + 0.67}]
    if {$side > 0} {
        set cy [expr {$edge(1) + $h + 0.2}]
        place $cell $cx $cy
        rect metal4 [expr {$xt - 0.5}] [expr {$cy - $h + 0.5}] [expr {$xt + 0.5}] [expr {$cy - $h - 0.2}]
        tap $top $xt [expr {$cy - $h - 0.2}] 4
        rect metal4 [expr {$xb - 0.24}] [expr {$cy - $h}] [expr {$xb + 0.24}] [expr {$cy - $h - 0.2}]
        tap $bottom $xb [expr {$cy - $h - 0.2}] 4
    } else {
        set cy [expr {$edge(-1) - 2.2 - $h - 0.2}]
        place $cell $cx $cy
        set ys [expr {$cy + $h + 0.2 + 1.8}]
        rect metal4 [expr {$xt - 0.5}] [expr {$cy + $h - 0.5}] [expr {$xt + 0.5}] [expr {$ys + 0.25}]
        stack $xt $ys 2 4
        tap $top $xt $ys 2
        rect metal4 [expr {$xb - 0.24}] [expr {$cy + $h}] [expr {$xb + 0.24}] [expr {$ys + 0.25}]
        stack $xb $ys 2 4
        tap $bottom $xb $ys 2
    }
}
# CMFB capacitors first, next to their switches: a few fF more on ap, bp, an or bn move the
# CMFB's settling point (ota_cm_start).
set cap_start $cap_x
cap $csr ap bp 1
cap $ccs cmsp cmc 1
cap $ccf outp cp 1
cap $ccm outp xp 1
cap $cls xp gp 1
set cap_end $cap_x
set cap_x $cap_start
cap $csr an bn -1
cap $ccs cmsn cmc -1
cap $ccf outn cn -1
cap $ccm outn xn -1
cap $cls xn gn -1

# poly resistors along the bottom, taken up on metal 4 across the bottom row
set res_y [expr {$sub_low - 3.0}]
set res_cell [gen sky130_fd_pr__res_high_po_0p35 w 0.35 l $res_l guard 0 nx 1]
set res_half [expr {$res_l / 2.0 + 1.0}]
set rx 4.0
foreach hot {scmr scm} {
    set xc [expr {$rx + $res_half + 1.0}]
    place $res_cell $xc $res_y 90
    stack [expr {$xc - $res_half}] $res_y 1 4
    stack [expr {$xc + $res_half}] $res_y 1 4
    tap vssa [expr {$xc - $res_half}] $res_y 4
    tap $hot [expr {$xc + $res_half}] $res_y 4
    set rx [expr {$xc + $res_half + 4.0}]
}

# substrate ring around the whole cell, joined to vssa at the left end of its track
set sub_x1 -3.0
set sub_y1 [expr {min($res_y - 3.0, $edge(-1) - $ccf - 6.0)}]
set sub_x2 [expr {$cap_end + 1.0}]
set sub_y2 [expr {$edge(1) + $ccf + 3.0}]
if {$well_y2 + 2.0 > $sub_y2} { set sub_y2 [expr {$well_y2 + 2.0}] }
ring $sub_x1 $sub_y1 $sub_x2 $sub_y2 psubdiff psubdiffcont
stack [expr {$sub_x1 + 0.5}] [track_y vssa] 1 3
tap vssa [expr {$sub_x1 + 0.5}] [track_y vssa] 3

# channel: one metal 3 track a net, risers of 0.3 um, vias at the track
set risers {}
foreach t $taps {
    lassign $t net x y layer
    set yt [track_y $net]
    lappend span($net) $x
    if {$layer == 3} continue
    foreach r $risers {
        lassign $r net2 x2 y2 yt2 layer2
        if {$layer2 != $layer || $net2 eq $net || abs($x2 - $x) >= 0.8} continue
        if {min($y, $yt) - 0.55 < max($y2, $yt2) && min($y2, $yt2) - 0.55 < max($y, $yt)} {
            error "risers of $net and $net2 meet at x = $x on metal $layer"
        }
    }
    lappend risers [list $net $x $y $yt $layer]
    rect metal$layer [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    if {$layer == 2} { stack $x $yt 2 3 } else { stack $x $yt 3 4 }
}
set ports {vdda vssa ibias inp inn outp outn cmsp cmsn vcm ph1 ph1_b ph2 ph2_b chop chop_b chd chx pre}
foreach net $tracks {
    if {![info exists span($net)]} { error "track $net has no tap" }
    set yt [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.25}]
    rect metal3 $x1 [expr {$yt - $track_width / 2}] $x2 [expr {$yt + $track_width / 2}]
    box [q $x1] [q [expr {$yt - 0.1}]] [q [expr {$x1 + 0.2}]] [q [expr {$yt + 0.1}]]
    label $net c metal3
    set i [lsearch $ports $net]
    if {$i >= 0} { port make [expr {$i + 1}] }
}

select top cell
file mkdir build/layout
gds write build/layout/ss_ota.gds
puts "ss_ota: [format %.2f [expr {$sub_x2 - $sub_x1}]] x [format %.2f [expr {$sub_y2 - $sub_y1}]] um"
quit -noprompt
