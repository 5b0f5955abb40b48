# MINTRA stretcher core (mintra_stretcher), drawn with Magic's own sky130 device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mintra_stretcher.tcl
# writes build/layout/mintra_stretcher.mag (with its generated cells) and build/layout/mintra_stretcher.gds.
#
# Wiring scheme: devices stand in rows. Each row has a channel below it for the source/drain nets and one
# above it for the gate nets: every contact stripe or gate pad drops a metal1 stub onto its net's metal2
# track. A net that meets more than one channel gets a vertical metal3 trunk; VH reaches the hold
# capacitor on metal4. VSS and VDD tracks end on the guard rings.

# ---- Device sizes, equal to cells/mintra_stretcher/mintra_stretcher.sch -----------------------------
# A size change is an edit of W, L or nf here. A device named once in the floorplan is drawn with nf
# fingers; one named k times (interdigitated or common-centroid) gets k fingers of W/k each.
#  name  model           W     L   nf  drain      gate       source    (body: VDD for pfet, VSS for nfet)
set devices {
   MIIP  pfet_01v8       0.84  0.15  1  ISOLATE_B  ISOLATE    VDD
   MIIN  nfet_01v8       0.42  0.15  1  ISOLATE_B  ISOLATE    VSS
   MISP  pfet_01v8       0.84  0.15  1  SAMPLE_B   SAMPLE     VDD
   MISN  nfet_01v8       0.42  0.15  1  SAMPLE_B   SAMPLE     VSS
   MIFP  pfet_01v8       0.84  0.15  1  FOLLOW_B   FOLLOW     VDD
   MIFN  nfet_01v8       0.42  0.15  1  FOLLOW_B   FOLLOW     VSS
   MIPP  pfet_01v8       0.84  0.15  1  SEPARATE_B SEPARATE   VDD
   MIPN  nfet_01v8       0.42  0.15  1  SEPARATE_B SEPARATE   VSS
   MSIN  nfet_01v8_lvt   0.42  0.15  1  IN         SAMPLE     INP
   MSIP  pfet_01v8_lvt   0.42  0.35  1  INP        SAMPLE_B   IN
   MSFN  nfet_01v8_lvt   0.42  0.15  1  INP        FOLLOW     PEAK
   MSFP  pfet_01v8_lvt   0.42  0.35  1  PEAK       FOLLOW_B   INP
   MPS1  pfet_01v8_lvt   8     2     2  FTL        PB         VDD
   MPC1  pfet_01v8_lvt   4     2     1  OL         VCP        FTL
   MNC1  nfet_01v8_lvt   4     2     1  OL         VCN        FBL
   MNM1  nfet_01v8       8     4     2  FBL        GM         VSS
   MPS2  pfet_01v8_lvt   8     2     2  FTR        PB         VDD
   MPC2  pfet_01v8_lvt   4     2     1  OR         VCP        FTR
   MNC2  nfet_01v8_lvt   4     2     1  OR         VCN        FBR
   MNM2  nfet_01v8       8     4     2  FBR        GM         VSS
   MPT   pfet_01v8_lvt   16    2     4  TAILP      PB         VDD
   MPH   pfet_01v8_lvt   2     1     1  FBL        VH         TAILP
   MPI   pfet_01v8_lvt   2     1     1  FBR        INP        TAILP
   MNH   nfet_01v8_lvt   2     1     1  FTL        VH         TAILN
   MNI   nfet_01v8_lvt   2     1     1  FTR        INP        TAILN
   MNT   nfet_01v8       1     4     1  TAILN      IB         VSS
   MSML  nfet_01v8_lvt   0.42  0.15  1  OL         FOLLOW_B   GM
   MSMR  nfet_01v8_lvt   0.42  0.15  1  OR         FOLLOW     GM
   MSAL  nfet_01v8_lvt   0.84  0.15  1  OL         FOLLOW     X
   MSAR  nfet_01v8_lvt   0.84  0.15  1  OR         CHARGE     X
   MXU   pfet_01v8       0.42  0.15  1  X          BALANCE    VDD
   MXD   pfet_01v8       1     1     1  X          X          VDD
   MCH   pfet_01v8       2     1     2  MID        X          VDD
   MQS   nfet_01v8       0.42  0.15  1  X          BALANCE    QX
   MQ    nfet_01v8       0.84  17    2  QX         IB         VSS
   MPDS  nfet_01v8       0.42  0.15  1  MID        BALANCE    QM
   MPD   nfet_01v8       1.68  17    4  QM         IB         VSS
   MRSS  nfet_01v8       1     0.15  1  MID        DISCHARGE  RS
   MRS   nfet_01v8       4     4     2  RS         IB         VSS
   MS1N  nfet_01v8_lvt   0.42  0.15  1  MID        ISOLATE_B  VH
   MS1P  pfet_01v8_lvt   0.42  0.35  1  VH         ISOLATE    MID
   MDI   nfet_01v8_lvt   8     0.5   2  MID        DG         VH
   MDGN  nfet_01v8_lvt   0.42  0.15  1  MID        SAMPLE     DG
   MDGP  pfet_01v8_lvt   0.42  0.35  1  DG         SAMPLE_B   MID
   MDGO  nfet_01v8       0.42  0.15  1  DG         SAMPLE_B   VSS
   MS3N  nfet_01v8_lvt   0.42  0.15  1  MID        SEPARATE_B PEAK
   MS3P  pfet_01v8_lvt   0.42  0.35  1  PEAK       SEPARATE   MID
   MDT   pfet_01v8       1.5   1     1  DET        X          VDD
   MDS1  nfet_01v8       0.42  16    1  DET        SG         VSS
   MDS2  nfet_01v8       0.42  16    1  DET        SG         VSS
   MDS3  nfet_01v8       0.42  16    1  DS3        SG         VSS
   MDSE  nfet_01v8       0.42  0.15  1  DET        ISOLATE_B  DS3
   MDSD  pfet_01v8       0.84  0.15  1  DS3        ISOLATE_B  VDD
   MDSB  nfet_01v8       0.42  0.15  1  DET        BALANCE    DSW
   MDSW  nfet_01v8       0.42  0.15  1  DSW        ISOLATE_B  SG
   MCSG  pfet_01v8_lvt   10    10    1  VDD        SG         VDD
   MRN   nfet_01v8_lvt   0.84  0.5   1  SA         DET        VSS
   MRP   pfet_01v8_lvt   1     2     1  SA         PB         VDD
   MSOP  pfet_01v8       0.84  0.15  1  SB         SA         VDD
   MSON  nfet_01v8       0.42  0.15  1  SB         SA         VSS
   MSBP  pfet_01v8       0.84  0.15  1  STOP       SB         VDD
   MSBN  nfet_01v8       0.42  0.15  1  STOP       SB         VSS
   MB0   nfet_01v8       2     4     1  IB         IB         VSS
   MPB   pfet_01v8_lvt   4     2     1  PB         PB         VDD
   MCPB  pfet_01v8_lvt   1     2     1  VCP        VCP        PB
   MBP   nfet_01v8       1     4     1  VCP        IB         VSS
   MB8   pfet_01v8_lvt   1     2     1  VCN        PB         VDD
   MCNB  nfet_01v8_lvt   0.42  12    1  VCN        VCN        VSS
}
# The hold capacitor: four equal MIM units (top plate VH, bottom plate VSS)
set cap_unit {15.6 15.6}


# ---- Floorplan: rows from bottom to top, fingers from left to right -----------------------------------
# Names side by side share diffusion; '|' starts a new one; D.X is a dummy finger like X's, tied to its
# rail. Region "low" spans the whole width under the hold capacitor; "ampn" and "ampp" stand beside it.
set floorplan {
  stopp P {
    {MCSG | MDSD | MSOP | MSBP}
  }
  low N {
    {MDSB | MDSW | MDSE | MRN | MSON | MSBN}
    {MDS3 MDS1 MDS2}
    {MPD | MQ | MPD}
    {MPD | MQ | MPD}
    {MCNB}
    {MB0 MRS | MBP | MIIN | MISN | MIFN | MIPN | MSIN | MSFN}
  }
  ampn N {
    {MNT | D.MNH | MNH MNI MNI MNH | D.MNH}
    {MSML | MSAL | MNC1 | MNM1 MNM2 MNM2 MNM1 | MNC2 | MSAR | MSMR}
    {MDGO | MDGN | MDI | MS1N | MS3N | MPDS | MRSS | MQS}
  }
  ampp P {
    {MDGP | MS1P MS3P | MCH | MXD | MCH | MDT | MXU | MIIP | MISP | MIFP | MIPP}
    {MPC1 | MPB MPS1 MPS1 MPT MPT MPT MPT MPS2 MPS2 | MPC2}
    {MCPB | D.MPH | MPH MPI MPI MPH | D.MPH | MSIP MSFP | MB8 | MRP}
  }
}
# regions that span the whole width under the hold capacitor
set fullwidth {stopp low}
set ports {VDD VSS IB IN CHARGE ISOLATE SAMPLE FOLLOW SEPARATE BALANCE DISCHARGE PEAK STOP}

# ---- Spacings used by the wiring (um) -------------------------------------------------------------
set P 0.48      ;# metal2 track pitch
set CM 0.30     ;# channel margin
set GAP 0.30    ;# between diffusions of one threshold implant
set VTGAP 0.60  ;# between diffusions of different threshold implants
set RING 1.0    ;# from devices and channels to a guard ring's centre line
set TP 0.80     ;# metal3 trunk pitch
set CAPGAP 1.6  ;# between MIM units

# ---- Helpers -------------------------------------------------------------------------------------
proc i {x} { return [expr {round($x * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
proc pad {layer x y hx hy} { rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
proc via1 {x y} { pad m1 $x $y 0.13 0.16; pad m2 $x $y 0.16 0.14; pad via1 $x $y 0.13 0.13 }
proc via2 {x y} { pad m2 $x $y 0.19 0.14; pad m3 $x $y 0.17 0.17; pad via2 $x $y 0.14 0.14 }
proc via3 {x y} { pad m3 $x $y 0.17 0.20; pad m4 $x $y 0.17 0.17; pad via3 $x $y 0.16 0.16 }
proc bbox_of {layer bb} {
    box values {*}$bb; select clear; select area $layer
    set b [select bbox]; select clear
    return [lmap v $b {expr {$v / 200.0}}]
}
proc rail {model} { expr {[string match p* $model] ? "VDD" : "VSS"} }
foreach {name model W L nf d g s} $devices { set dev($name) [list $model $W $L $nf $d $g $s] }

# A generated transistor (cached): cell, bounding box, diffusion-contact box, poly-contact box
proc gen {model w l nf} {
    global cells
    set key "$model $w $l $nf"
    if {![info exists cells($key)]} {
        set c [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 topc 1 botc 0]
        load $c
        select top cell
        set bb [box values]
        set dc [bbox_of [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}] $bb]
        set pc [bbox_of polycont $bb]
        load mintra_stretcher
        set cells($key) [list $c [lmap v $bb {expr {$v / 200.0}}] $dc $pc]
    }
    return $cells($key)
}

# The source/drain stripe nets of fingers that share diffusion ({drain source} of each, in order)
proc chain {pairs} {
    foreach first [lindex $pairs 0] {
        set s [list $first]
        foreach p $pairs {
            set k [lsearch -exact $p [lindex $s end]]
            if {$k < 0} { set s {}; break }
            lappend s [lindex $p [expr {1 - $k}]]
        }
        if {$s ne {}} { return $s }
    }
    error "fingers {$pairs} cannot share diffusion"
}

# A finger: model, finger width, length, drain, gate, source
proc finger {f} {
    global dev named
    if {[string match D.* $f]} {
        lassign [finger [string range $f 2 end]] model w l
        set r [rail $model]
        return [list $model $w $l $r $r $r]
    }
    lassign $dev($f) model W L nf d g s
    set k [expr {$named($f) > 1 ? $named($f) : $nf}]
    return [list $model [expr {$W / double($k)}] $L $d $g $s]
}

# ---- Pass 1: every row's cells, x positions and pins (y relative to the row's diffusion bottom) ------
load mintra_stretcher -force
drc off
snap internal
box values 0 0 0 0
foreach {region kind rows} $floorplan { foreach r $rows { foreach f $r { if {[info exists dev($f)]} { incr named($f) } } } }
foreach name [array names dev] { if {![info exists named($name)]} { error "$name is not in the floorplan" } }

proc plan_row {spec x0} {
    global dev named GAP VTGAP
    set segs {}; set seg {}
    foreach f [concat $spec |] {
        if {$f eq "|"} { lappend segs $seg; set seg {}; continue }
        set n [expr {[info exists dev($f)] && $named($f) == 1 ? [lindex $dev($f) 3] : 1}]
        for {set k 0} {$k < $n} {incr k} { lappend seg $f }
    }
    set x $x0; set prev ""; set top 0; set bot 0; set inst {}; set sd {}; set gp {}
    foreach seg $segs {
        set pairs {}; set gates {}
        lassign [finger [lindex $seg 0]] model w l
        foreach f $seg {
            lassign [finger $f] m2 w2 l2 d g s
            if {$m2 ne $model || abs($w2 - $w) > 1e-6 || $l2 != $l} { error "{$seg}: fingers differ in model or size" }
            lappend pairs [list $d $s]; lappend gates $g
        }
        set stripes [chain $pairs]
        lassign [gen $model $w $l [llength $seg]] c bb dc pc
        set vt [string match *lvt $model]
        if {$prev ne ""} { set x [expr {$x + ($prev == $vt ? $GAP : $VTGAP)}] }
        set prev $vt
        set ox [expr {$x - [lindex $bb 0]}]
        set oy [expr {0.06 - [lindex $dc 1]}]
        lappend inst [list $c $ox $oy]
        set x [expr {$ox + [lindex $bb 2]}]
        set top [expr {max($top, $oy + [lindex $bb 3])}]
        set bot [expr {min($bot, $oy + [lindex $bb 1])}]
        set nf [llength $seg]
        set dx [expr {([lindex $dc 2] - [lindex $dc 0] - 0.17) / $nf}]
        set x1 [expr {$ox + [lindex $dc 0] + 0.085}]
        set ys [expr {$oy + ([lindex $dc 1] + [lindex $dc 3]) / 2}]
        set yg [expr {$oy + ([lindex $pc 1] + [lindex $pc 3]) / 2}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend sd [list [lindex $stripes $k] [expr {$x1 + $k * $dx}] $ys [expr {$oy + [lindex $dc 3] + 0.06}]]
            if {$k < $nf} { lappend gp [list [lindex $gates $k] [expr {$x1 + ($k + 0.5) * $dx}] $yg] }
        }
    }
    return [dict create inst $inst sd $sd g $gp top $top bot $bot x1 $x]
}

# ---- The hold capacitor's place: 2 x 2 MIM units, rotated so that their bottom-plate straps face out -
lassign $cap_unit cw cl
set capc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl]
set cx1 [expr {$cl / 2 + 0.2}]
set cx2 [expr {$cx1 + $cl + $CAPGAP}]
set capX2 [expr {$cx2 + $cl / 2 + 0.2}]
set ampx0 [expr {$capX2 + 1.0}]

# ---- Pass 1 over the floorplan ---------------------------------------------------------------------
set plans {}; set xmax 0
foreach {region kind rows} $floorplan {
    set x0 [expr {($region in $fullwidth ? 0 : $ampx0) + $RING}]
    foreach r $rows {
        set p [plan_row $r $x0]
        dict set p region $region; dict set p kind $kind
        lappend plans $p
        if {[info exists ::env(LAYOUT_DEBUG)]} { puts "width [format %.2f [expr {[dict get $p x1] - $x0}]]: $r" }
        set xmax [expr {max($xmax, [dict get $p x1])}]
    }
}
set XR [expr {$xmax + $RING}]
foreach {region kind rows} $floorplan {
    set rings($region) [list [expr {$region in $fullwidth ? 0 : $ampx0}] $XR]
}

# ---- Channels: net -> pins, for the source/drain channel (2k) and the gate channel (2k+1) of row k ---
# A source/drain track may run over the devices up to its lowest stripe's top, a gate track down to
# just above its highest gate pad: the stubs only go down from stripes and up from gate pads.
set nch [expr {2 * [llength $plans]}]
set firstamp -1
set k 0
foreach p $plans {
    if {$firstamp < 0 && [dict get $p region] ni $fullwidth} { set firstamp [expr {2 * $k}] }
    foreach {what ch} [list sd [expr {2*$k}] g [expr {2*$k+1}]] {
        foreach q [dict get $p $what] {
            lassign $q n x yr yt
            dict lappend chan($ch) $n $x
            lappend netch($n) $ch
            lappend netx($n) $x
            if {$what eq "sd"} { set l [expr {$yt - 0.2}] } else { set l [expr {$yr + 0.3}] }
            if {![info exists lim($ch,$n)]} { set lim($ch,$n) $l
            } elseif {$what eq "sd"} { set lim($ch,$n) [expr {min($lim($ch,$n), $l)}]
            } else { set lim($ch,$n) [expr {max($lim($ch,$n), $l)}] }
        }
        set chreg($ch) [dict get $p region]
    }
    incr k
}

# ---- Trunks: a metal3 line for every net in more than one channel, at the nearest free place ---------
proc span {n} { global netch; set c [lsort -integer $netch($n)]; list [lindex $c 0] [lindex $c end] }
set order {}
foreach n [array names netch] {
    if {$n in {VDD VSS}} continue
    lassign [span $n] a b
    if {$a != $b || $n eq "VH"} { lappend order [list $n [expr {$b - $a}]] }
}
set taken {}
# the nets whose wiring the hold loop feels most get their trunks first, nearest their pins
set first {X OL OR FBL FBR FTL FTR GM TAILN TAILP INP PEAK MID}
# the stop comparator's nets swing rail to rail after arming, while VH floats, so their trunks
# go to the far side, away from the hold node's trunk
set far {DET SA SB STOP SG DSW DS3}
foreach nb [lsort -command {apply {{a b} {
        set i [lsearch $::first [lindex $a 0]]; set j [lsearch $::first [lindex $b 0]]
        if {$i < 0} { set i 99 }; if {$j < 0} { set j 99 }
        if {$i != $j} { return [expr {$i - $j}] }
        return [expr {[lindex $a 1] - [lindex $b 1]}] }}} [lsort -index 0 $order]] {
    set n [lindex $nb 0]
    lassign [span $n] a b
    set lo [expr {$b >= $firstamp ? $capX2 + 1.5 : 0.8}]
    set hi [expr {$XR - 0.8}]
    set xs [lsort -real $netx($n)]
    set want [expr {$n eq "VH" ? $lo : ($n in $far ? $hi : [lindex $xs [expr {[llength $xs] / 2}]])}]
    set best ""
    for {set x $lo} {$x <= $hi} {set x [expr {$x + $TP / 2}]} {
        set free 1
        foreach t $taken { lassign $t tx ta tb tn
            # the hold node keeps its neighbours two pitches away, to keep switching nets off it
            set pitch [expr {$n eq "VH" || $tn eq "VH" ? 2 * $TP : $TP}]
            if {abs($tx - $x) < $pitch - 1e-6 && $ta <= $b && $a <= $tb} { set free 0; break } }
        if {$free && ($best eq "" || abs($x - $want) < abs($best - $want))} { set best $x }
    }
    if {$best eq ""} { error "no room for the trunk of $n" }
    set trunk($n) $best
    lappend taken [list $best $a $b $n]
}

# ---- Tracks: each net's span in a channel, packed left to right onto metal2 tracks, and the tracks
# ordered by how far they may reach into the row (source/drain: up; gate: down) ----------------------
for {set ch 0} {$ch < $nch} {incr ch} {
    set iv {}
    if {[info exists chan($ch)]} {
        dict for {n xs} $chan($ch) {
            if {[info exists trunk($n)]} { lappend xs $trunk($n) }
            if {$n in {VDD VSS}} {
                lassign $rings($chreg($ch)) rl rr
                lappend xs [expr {[tcl::mathfunc::min {*}$xs] - $rl < $rr - [tcl::mathfunc::max {*}$xs] ? $rl : $rr}]
            }
            lappend iv [list $n [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        }
    }
    set ends {}; set tl {}
    foreach v [lsort -real -index 1 $iv] {
        lassign $v n a b
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.3 > $a} { incr t }
        if {$t == [llength $ends]} { lappend ends $b; lappend tl $lim($ch,$n)
        } else { lset ends $t $b
            lset tl $t [expr {$ch % 2 ? max([lindex $tl $t], $lim($ch,$n)) : min([lindex $tl $t], $lim($ch,$n))}] }
        set track($ch,$n) [list $t $a $b]
    }
    # new order: source/drain tracks with the least reach lowest, gate tracks with the lowest floor lowest
    set idx [lsort -real -indices $tl]
    set rank [lmap t [lsort -integer $idx] {lsearch -exact $idx $t}]
    foreach key [array names track "$ch,*"] { lset track($key) 0 [lindex $rank [lindex $track($key) 0]] }
    set ntr($ch) [llength $ends]
    set lims($ch) [lmap t $idx {lindex $tl $t}]
    if {[info exists ::env(LAYOUT_DEBUG)]} { puts "channel $ch ($chreg($ch)): $ntr($ch) tracks for [llength $iv] nets" }
}

# ---- Pass 2: heights (tracks relative to each row's diffusion bottom), then draw every row ----------
set y $RING
set prev ""
set k 0
foreach p $plans {
    set region [dict get $p region]
    set kind [dict get $p kind]
    if {$prev ne "" && $region ne $prev} {
        set ybox($prev) [list $ybot($prev) [expr {$y + $RING}]]
        set y [expr {$y + 2 * $RING + ($kind eq "P" || $prevkind eq "P" ? 1.4 : 0)}]
    }
    if {$region ne $prev} { set ybot($region) [expr {$y - $RING}] }
    set prev $region
    set prevkind $kind
    set cs [expr {2*$k}]; set cg [expr {$cs + 1}]
    # source/drain tracks: depth below the diffusion bottom
    set D [expr {-$P}]
    for {set t 0} {$t < $ntr($cs)} {incr t} { set D [expr {max($D, ($t + 0.5) * $P - [lindex $lims($cs) $t])}] }
    set sdtop [expr {$ntr($cs) ? -$D + ($ntr($cs) - 0.5) * $P : -$CM}]
    set G [expr {$sdtop + $P / 2}]
    for {set t 0} {$t < $ntr($cg)} {incr t} { set G [expr {max($G, [lindex $lims($cg) $t] - ($t + 0.5) * $P)}] }
    set bottom [expr {min(-$D - $CM, [dict get $p bot] - 0.1)}]
    set top [expr {max($G + $ntr($cg) * $P + $CM, [dict get $p top] + 0.1)}]
    set yb [expr {$y - $bottom}]
    set chy($cs) [expr {$yb - $D}]
    set chy($cg) [expr {$yb + $G}]
    set y [expr {$yb + $top}]
    if {[info exists ::env(LAYOUT_DEBUG)]} { puts "row $k: yb=$yb D=$D G=$G lims $lims($cs) / $lims($cg)" }
    # devices
    foreach c [dict get $p inst] {
        lassign $c cell ox oy
        box values 0 0 0 0
        getcell $cell child 0 0 parent [i $ox] [i [expr {$yb + $oy}]]
    }
    # stubs onto the tracks
    foreach {what ch} [list sd $cs g $cg] {
        foreach q [dict get $p $what] {
            lassign $q n x yr
            set ty [expr {$chy($ch) + ([lindex $track($ch,$n) 0] + 0.5) * $P}]
            set hw [expr {$what eq "sd" ? 0.115 : 0.13}]
            rect m1 [expr {$x - $hw}] $ty [expr {$x + $hw}] [expr {$yb + $yr}]
            via1 $x $ty
        }
    }
    incr k
}
set ybox($prev) [list $ybot($prev) [expr {$y + $RING}]]

# ---- Metal2 tracks, guard-ring ends of the rail tracks, metal3 trunks ----------------------------------
foreach key [array names track] {
    lassign [split $key ,] ch n
    lassign $track($key) t a b
    set ty [expr {$chy($ch) + ($t + 0.5) * $P}]
    rect m2 $a [expr {$ty - 0.14}] $b [expr {$ty + 0.14}]
    if {$n in {VDD VSS}} {
        lassign $rings($chreg($ch)) rl rr
        via1 [expr {abs($a + 0.3 - $rl) < 1e-6 ? $rl : $rr}] $ty
    }
    if {[info exists trunk($n)]} {
        via2 $trunk($n) $ty
        lappend trunky($n) $ty
    }
}
foreach n [array names trunk] {
    set ys [lsort -real $trunky($n)]
    rect m3 [expr {$trunk($n) - 0.17}] [expr {[lindex $ys 0] - 0.17}] [expr {$trunk($n) + 0.17}] [expr {[lindex $ys end] + 0.17}]
}

# ---- Guard rings: p+ substrate ring around each NMOS region, n-well ring around the PMOS region --------
proc ring {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "N" ? "psd" : "nsd"}]
    set con [expr {$kind eq "N" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set h [expr {$b == $d}]
        set e [expr {$h ? "0.205 0" : "0 0.205"}]
        lassign $e ex ey
        rect $tap [expr {$a - 0.205 - $ex}] [expr {$b - 0.205 - $ey}] [expr {$c + 0.205 + $ex}] [expr {$d + 0.205 + $ey}]
        rect li   [expr {$a - 0.085 - $ex}] [expr {$b - 0.085 - $ey}] [expr {$c + 0.085 + $ex}] [expr {$d + 0.085 + $ey}]
        lassign [expr {$h ? "0.3 0" : "0 0.45"}] ix iy
        rect $con [expr {$a - 0.085 + $ix}] [expr {$b - 0.085 + $iy}] [expr {$c + 0.085 - $ix}] [expr {$d + 0.085 - $iy}]
        rect mcon [expr {$a - 0.085 + $ix}] [expr {$b - 0.085 + $iy}] [expr {$c + 0.085 - $ix}] [expr {$d + 0.085 - $iy}]
        rect m1   [expr {$a - 0.25 - $ex}] [expr {$b - 0.25 - $ey}] [expr {$c + 0.25 + $ex}] [expr {$d + 0.25 + $ey}]
    }
    if {$kind eq "P"} { rect nwell [expr {$x1 - 0.65}] [expr {$y1 - 0.65}] [expr {$x2 + 0.65}] [expr {$y2 + 0.65}] }
}
foreach {region kind rows} $floorplan {
    lassign $rings($region) rl rr
    lassign $ybox($region) rb rt
    ring $kind $rl $rb $rr $rt
}
# join the lower n-well ring to the amplifier's on metal3 up the right-hand ring edge
set ys [expr {([lindex $ybox(stopp) 0] + [lindex $ybox(stopp) 1]) / 2}]
set ya [expr {([lindex $ybox(ampp) 0] + [lindex $ybox(ampp) 1]) / 2}]
foreach y [list $ys $ya] { via1 $XR $y; via2 $XR $y }
rect m3 [expr {$XR - 0.17}] [expr {$ys - 0.17}] [expr {$XR + 0.17}] [expr {$ya + 0.17}]

# ---- Hold capacitor: four MIM units in 2 x 2 around one centre, bottom plates joined on metal3 -------
set lowtop [lindex $ybox(low) 1]
set cyb [expr {$lowtop - 0.3 + ($cl + 1.86) / 2}]
set cyt [expr {$cyb + $cl + 1.46 + $CAPGAP}]
foreach {x y o} [list $cx1 $cyb 90 $cx2 $cyb 90 $cx1 $cyt 270 $cx2 $cyt 270] {
    box values 0 0 0 0
    getcell $capc $o child 0 0 parent [i $x] [i $y]
}
# the units' plates meet in the gap between the columns, so that no plate lies under VH's metal4
rect m3 [expr {$cx1 + $cl / 2 + 0.1}] [expr {$cyb - ($cl + 1.86) / 2}] [expr {$cx2 - $cl / 2 - 0.1}] [expr {$cyt + ($cl + 1.86) / 2}]
# bottom plates to the substrate ring below them
for {set x 1.5} {$x < $capX2 - 1} {set x [expr {$x + 3}]} {
    via2 $x $lowtop
    rect m2 [expr {$x - 0.19}] [expr {$lowtop - 0.14}] [expr {$x + 0.76}] [expr {$lowtop + 0.14}]
    via1 [expr {$x + 0.6}] $lowtop
}
# top plates joined on metal4 and carried to VH's trunk
set vy1 [expr {$cyb + $cl / 2 + 0.53 - 0.8}]
set vy2 [expr {$cyt - $cl / 2 - 0.53 + 0.8}]
set xv $trunk(VH)
rect m4 [expr {$cx1 - $cl / 2 + 0.8}] $vy1 [expr {$xv + 0.3}] $vy2
set ys [lsort -real $trunky(VH)]
set yv [expr {[lindex $ys 0] > $vy2 ? [lindex $ys 0] - 0.6 : ([lindex $ys end] < $vy1 ? [lindex $ys end] + 0.6 : ($vy1 + $vy2) / 2)}]
rect m3 [expr {$xv - 0.17}] [expr {min($yv, [lindex $ys 0]) - 0.2}] [expr {$xv + 0.17}] [expr {max($yv, [lindex $ys end]) + 0.2}]
rect m4 [expr {$xv - 0.3}] [expr {min($yv, $vy1)}] [expr {$xv + 0.3}] [expr {max($yv, $vy2)}]
via3 $xv $yv

# ---- Port labels on metal ------------------------------------------------------------------------
proc mark {name layer x y} { box values [i $x] [i $y] [i $x] [i $y]; label $name c $layer }
foreach n $ports {
    if {$n eq "VSS"} { mark VSS m1 0 [expr {([lindex $ybox(low) 0] + $lowtop) / 2}]; continue }
    if {$n eq "VDD"} { mark VDD m1 [lindex $rings(ampp) 0] [expr {[lindex $ybox(ampp) 0] + 1}]; continue }
    if {[info exists trunk($n)]} {
        set ys [lsort -real $trunky($n)]
        mark $n m3 $trunk($n) [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
    } else {
        foreach key [array names track -glob "*,$n"] {
            lassign $track($key) t a b
            mark $n m2 [expr {($a + $b) / 2}] [expr {$chy([lindex [split $key ,] 0]) + ($t + 0.5) * $P}]
            break
        }
    }
}

# ---- Write ---------------------------------------------------------------------------------------
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "mintra_stretcher: %.2f x %.2f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
file mkdir build/layout
cd build/layout
writeall force
save mintra_stretcher
gds write mintra_stretcher.gds
quit -noprompt
