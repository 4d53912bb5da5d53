# ----------------------------------------------------------------------------
# dhv_amp.tcl   Magic layout of the hold amplifier
# ----------------------------------------------------------------------------
drc off
units microns
snap internal
load dhv_amp -silent

# ---- drawing helpers (um) -----------------------------------------------------
set cuts {}

proc grid {value} { format %.3f [expr {round($value * 200) / 200.0}] }

proc R {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc seg {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    R $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
             [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# Cuts are painted after every wire, because metal painted over a cut replaces it.
proc cut {layer x y {size 0.2}} { lappend ::cuts $layer $x $y $size }

proc T {inst label} {
    goto $inst/$label
    lassign [box values] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc dev {inst type x y args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}

proc ring {diff contact x1 y1 x2 y2} {
    foreach {width layer} [list 0.5 $diff 0.36 m1 0.2 $contact] {
        seg $layer $width $x1 $y1 $x2 $y1
        seg $layer $width $x1 $y2 $x2 $y2
        seg $layer $width $x1 $y1 $x1 $y2
        seg $layer $width $x2 $y1 $x2 $y2
    }
}

# ---- channels, tracks and spines ------------------------------------------------
# Every row has a channel of metal3 tracks above it, one per net. Metal2 rises
# from the devices onto the tracks, and metal4 spines join a net's tracks.
proc channel {name y nets} {
    set ::top($name) [expr {$y + 0.6 * [llength $nets]}]
    foreach net $nets {
        set ::track($name,$net) $y
        set ::points($name,$net) {}
        set y [expr {$y + 0.6}]
    }
}

proc rise {chan net x y} {
    set yt $::track($chan,$net)
    seg m2 0.2 $x [expr {$y - 0.05}] $x [expr {$yt + 0.05}]
    cut via2 $x $yt
    lappend ::points($chan,$net) $x
}

proc spine {net x args} {
    set ys {}
    foreach stop $args {
        if {[string is double $stop]} { lappend ys $stop ; continue }
        set y $::track($stop,$net)
        lappend ys $y
        lappend ::points($stop,$net) $x
        cut via3 $x $y
    }
    seg m4 0.3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# ---- MOS rows -------------------------------------------------------------------
# A device is {inst type w l nf columns gates}: w per finger, one net per
# source/drain column and one per finger.
proc single {nf drain gate source} {
    set columns {}
    for {set n 0} {$n <= $nf} {incr n} { lappend columns [expr {$n % 2 ? $source : $drain}] }
    list $columns [lrepeat $nf $gate]
}

proc interleave {pattern a b source} {
    set columns {} ; set gates {}
    set nf [string length $pattern]
    for {set n 0} {$n <= $nf} {incr n} {
        if {$n % 2} { lappend columns $source ; continue }
        set side [string index $pattern [expr {min($n, $nf - 1)}]]
        lappend columns [lindex [expr {$side eq "A" ? $a : $b}] 0]
    }
    foreach side [split $pattern ""] { lappend gates [lindex [expr {$side eq "A" ? $a : $b}] 1] }
    list $columns $gates
}

proc width {device} {
    lassign $device inst type w l nf
    expr {$nf * ($l + 0.38) + 0.3}
}

proc column {inst nf n} {
    if {$nf == 1} { return [T $inst [lindex {D S} $n]] }
    lassign [T $inst D0] x0 y0
    lassign [T $inst S1] x1 y1
    list [expr {$x0 + $n * ($x1 - $x0)}] $y0
}

proc gate {inst nf k} { T $inst [expr {$nf == 1 ? "G" : "G$k"}] }

proc row {chan kind nets devices} {
    global ycursor
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set total [expr {0.9 * ([llength $devices] - 1)}]
    set height 0
    foreach device $devices {
        set total [expr {$total + [width $device]}]
        set height [expr {max($height, [lindex $device 2])}]
    }
    set yb $ycursor
    set yc [expr {$yb + 1.27 + $height / 2.0}]
    set yt [expr {2 * $yc - $yb}]
    channel $chan [expr {$yt + 0.9}] $nets

    set x [expr {-$total / 2.0}]
    foreach device $devices {
        lassign $device inst type w l nf columns gates
        set half [expr {[width $device] / 2.0}]
        dev $inst $type [expr {$x + $half}] $yc w $w l $l nf $nf topc 1 botc 0 viagate 0
        set x [expr {$x + 2 * $half + 0.9}]
        for {set n 0} {$n <= $nf} {incr n} {
            set net [lindex $columns $n]
            lassign [column $inst $nf $n] xs ys
            if {$net ne $rail} { rise $chan $net $xs $ys ; continue }
            seg m1 0.3 $xs $ys $xs $yb
            seg m2 0.2 $xs [expr {$ys - 0.3}] $xs [expr {$ys + 0.3}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates $k]
            lassign [gate $inst $nf $k] xg yg
            if {$net eq $rail} { seg m1 0.3 $xg $yg $xg $yt ; continue }
            R m1 [expr {$xg - 0.15}] [expr {$yg - 0.1}] [expr {$xg + 0.15}] [expr {$yg + 0.2}]
            cut via1 $xg [expr {$yg + 0.05}]
            rise $chan $net $xg [expr {$yg + 0.05}]
        }
    }

    lappend ::rings $kind $yb $yt
    set ycursor [expr {$::top($chan) + 0.9}]
}

# ---- MIM capacitors -----------------------------------------------------------------
# Both plates leave on the side facing the rows (dir +1 up, -1 down) and end in
# a via4 onto a metal4 spine. Via4 keeps 0.81 um from the MIM (MIM.i), and the
# top plate's TopVia1 keeps 1.17 um from the MIM contact.
# An empty xbottom leaves the bottom plate to a metal5 strap.
proc mim {inst side x y dir top xtop bottom xbottom} {
    dev $inst cap_cmim $x $y w $side l $side
    set ends [list [mim_top $side $y $dir $xtop]]
    if {$xbottom ne ""} { lappend ends [mim_bottom $side $y $dir $xbottom] }
    return $ends
}

proc mim_edge {side y dir} { expr {$y + $dir * ($side / 2.0 + 0.6)} }

proc mim_top {side y dir xtop {via4 1}} {
    set edge [mim_edge $side $y $dir]
    seg m6 2.0 $xtop [expr {$y + $dir * ($side / 2.0 - 2.0)}] $xtop [expr {$edge + $dir * 2.4}]
    seg m5 1.0 $xtop [expr {$edge + $dir * 1.6}] $xtop [expr {$edge + $dir * 2.8}]
    cut via5 $xtop [expr {$edge + $dir * 1.6}] 0.62
    if {$via4} { cut via4 $xtop [expr {$edge + $dir * 2.8}] }
    expr {$edge + $dir * 2.8}
}

proc mim_bottom {side y dir xbottom} {
    set edge [mim_edge $side $y $dir]
    seg m5 1.0 $xbottom [expr {$edge - $dir * 0.5}] $xbottom [expr {$edge + $dir * 1.2}]
    cut via4 $xbottom [expr {$edge + $dir * 1.2}]
    expr {$edge + $dir * 1.2}
}

# ---- poly resistors -----------------------------------------------------------------------
# A resistor is drawn as an even number of strips in series, so that both ends
# reach the channel above.
proc meander {inst w l strips x y first last {type rhigh}} {
    for {set i 1} {$i <= $strips} {incr i} {
        dev $inst$i $type [expr {$x + ($i - 1) * ($w + 1.2)}] $y w $w l $l guard 0 bar 0
    }
    for {set i 1} {$i < $strips} {incr i} {
        set end [expr {$i % 2 ? "R2" : "R1"}]
        lassign [T $inst$i $end] x1 y1
        lassign [T $inst[expr {$i + 1}] $end] x2 y2
        seg m2 0.3 $x1 $y1 $x2 $y2
    }
    lassign [T ${inst}1 R1] x1 y1
    rise RES $first $x1 $y1
    lassign [T $inst$strips R1] x2 y2
    rise RES $last $x2 $y2
    expr {$x + $strips * ($w + 1.2)}
}

# ---- floorplan ------------------------------------------------------------------------------
set XL -31.0
set XR  31.0
set rings {}

# Miller capacitors, below the sinks
set millerY 14.0
lassign [mim XCC1 25.8 -14.5 $millerY 1 c1 -18.0 outp -10.0] c1Y outpY
lassign [mim XCC2 25.8  14.5 $millerY 1 c2  18.0 outn  10.0] c2Y outnY
set ycursor [expr {$c1Y + 1.5}]

set N sg13_lv_nmos
set P sg13_lv_pmos
set dummy [single 1 vss vss vss]

# sinks and tail
row SINK n {outp outn cmg2 ibn tail} [list \
    [list XMS3 $N 2.6 0.5 5  {*}[single 5  outp cmg2 vss]] \
    [list XMS1 $N 2   1   10 {*}[single 10 outp ibn  vss]] \
    [list XMT1 $N 2   1   10 {*}[single 10 tail ibn  vss]] \
    [list XMS2 $N 2   1   10 {*}[single 10 outn ibn  vss]] \
    [list XMS4 $N 2.6 0.5 5  {*}[single 5  outn cmg2 vss]]]

# input pair in ABBA order with dummies, cascodes outside
# XM1 and XM2 are drawn as ten 1.5 um fingers each, half the schematic's finger
# width, because only an even finger count gives an exact common centroid.
# LVS merges the parallel fingers.
set abba [string repeat ABBA 5]
row PAIR n {c1 c2 inp inn tail vcas a1 a2} [list \
    [list XM3  $N 5   0.5 4  {*}[single 4 a1 vcas c1]] \
    [list XDP1 $N 1.5 1   1  {*}$dummy] \
    [list XM12 $N 1.5 1   20 {*}[interleave $abba {c1 inp} {c2 inn} tail]] \
    [list XDP2 $N 1.5 1   1  {*}$dummy] \
    [list XM4  $N 5   0.5 4  {*}[single 4 a2 vcas c2]]]

# second stage and first-stage loads
row LOAD p {outp outn a1 a2 cmg1 vbp vr1} [list \
    [list XM5  $P 10  0.5 10 {*}[single 10 outp a1   vdd]] \
    [list XMK1 $P 5   1   3  {*}[single 3  a1   cmg1 vdd]] \
    [list XML1 $P 10  2   1  {*}[single 1  a1   vbp  vdd]] \
    [list XMB3 $P 5   2   2  {*}[single 2  vbp  vbp  vdd]] \
    [list XMR2 $P 10  0.5 1  {*}[single 1  vr1  vr1  vdd]] \
    [list XML2 $P 10  2   1  {*}[single 1  a2   vbp  vdd]] \
    [list XMK2 $P 5   1   3  {*}[single 3  a2   cmg1 vdd]] \
    [list XM6  $P 10  0.5 10 {*}[single 10 outn a2   vdd]]]

# common-mode loop loads
row CMP p {cmo1 cmx da dv cmo2 vbp vcas} [list \
    [list XMD7 $P 4   1   4  {*}[single 4 cmo1 cmo1 vdd]] \
    [list XME4 $P 2   1   4  {*}[single 4 da   da   vdd]] \
    [list XME6 $P 2   1   4  {*}[single 4 cmo2 da   vdd]] \
    [list XMC1 $P 2   2   1  {*}[single 1 vcas vbp  vdd]] \
    [list XME5 $P 2   1   4  {*}[single 4 dv   dv   vdd]] \
    [list XMD8 $P 4   1   4  {*}[single 4 cmx  cmx  vdd]]]

# common-mode sense pairs, each in ABBA order with dummies
# XMD1 to XMD4 are drawn as four 8 um fingers each instead of two 16 um ones,
# XME1 and XME2 as four 2 um fingers each.
row SENSE n {a1 a2 vr1 cmx cmo1 sa sb da dv avg vocm se} [list \
    [list XDS1  $N 8 1 1 {*}$dummy] \
    [list XMD12 $N 8 1 8 {*}[interleave ABBAABBA {cmx a1} {cmo1 vr1} sa]] \
    [list XDS2  $N 8 1 1 {*}$dummy] \
    [list XME12 $N 2 0.5 8 {*}[interleave ABBAABBA {da avg} {dv vocm} se]] \
    [list XDS3  $N 8 1 1 {*}$dummy] \
    [list XMD34 $N 8 1 8 {*}[interleave ABBAABBA {cmx a2} {cmo1 vr1} sb]] \
    [list XDS4  $N 8 1 1 {*}$dummy]]

# bias, replica and sense tails
row BIAS n {ibn vbp vr1 rt vcas vdd vocm sa sb se cmo2 sinkg} [list \
    [list XMD5 $N 1.6 1   4 {*}[single 4 sa   ibn   vss]] \
    [list XMB1 $N 2   1   2 {*}[single 2 ibn  ibn   vss]] \
    [list XMB2 $N 2   1   2 {*}[single 2 vbp  ibn   vss]] \
    [list XMR1 $N 2   1   2 {*}[single 2 vr1  ibn   vss]] \
    [list XMC4 $N 2.8 1   1 {*}[single 1 rt   ibn   vss]] \
    [list XMC2 $N 1   4   1 {*}[single 1 vcas vcas  rt]] \
    [list XMC3 $N 3   1   1 {*}[single 1 vdd  vocm  rt]] \
    [list XME3 $N 1.6 1   4 {*}[single 4 se   ibn   vss]] \
    [list XME7 $N 0.5 0.5 1 {*}[single 1 cmo2 cmo2  vss]] \
    [list XME8 $N 2.2 1   1 {*}[single 1 cmo2 sinkg vss]] \
    [list XMD6 $N 1.6 1   4 {*}[single 4 sb   ibn   vss]]]

# slow common-mode pair in ABBA order with dummies, its tail and the XME8 replica
# XMF1 and XMF2 are drawn as two 4 um fingers each.
row SLOWN n {df avg yslow vocm sf ibn ref8} [list \
    [list XMG2  $N 2.2 1  1 {*}[single 1 ref8 ref8 vss]] \
    [list XDF1  $N 4   2  1 {*}$dummy] \
    [list XMF12 $N 4   2  4 {*}[interleave ABBA {df avg} {yslow vocm} sf]] \
    [list XDF2  $N 4   2  1 {*}$dummy] \
    [list XMF3  $N 1   12 1 {*}[single 1 sf ibn vss]]]

# slow mirror in ABBA order, gate capacitor and slow source
# XMF4 and XMF5 are drawn as two 1 um fingers each, XMG1 as four 4 um fingers.
row SLOWP p {df yslow ref8} [list \
    [list XMF45 $P 1   8  4 {*}[interleave ABBA {df df} {yslow df} vdd]] \
    [list XMF6  $P 12  12 1 {*}[single 1 vdd yslow vdd]] \
    [list XMG1  $P 4   2  4 {*}[single 4 ref8 yslow vdd]]]

# averager and sink resistors
set resL 25.0
set yb $ycursor
set yc [expr {$yb + 1.4 + $resL / 2.0}]
set yt [expr {2 * $yc - $yb}]
channel RES [expr {$yt + 0.9}] {outp outn avg sinkg ref8 da vdd cmo2 a1 a2 zm1 zm2}
set x [meander XRA1 1   $resL 6 -12.1 $yc outp avg]
meander XRA2 1   $resL 6 $x $yc avg outn
meander XRE1 0.5 23.75 8 16.0 $yc sinkg ref8
meander XRZ1 1   1.8  2 -27.5 $yc a1 zm1 rppd
meander XRZ2 1   1.8  2 -21.5 $yc a2 zm2 rppd
lappend rings n $yb $yt
set ycursor [expr {$top(RES) + 0.9}]

# averager, loop and sink capacitors, above the resistors
set smallY [expr {$ycursor + 3.0 + 7.65}]
lassign [mim XCA1 14.0 -23.1  $smallY -1 avg   -26.1  outp -20.1] avg1Y outp2Y
lassign [mim XCD  11.5  -8.15 $smallY -1 da    -11.15 vdd  -5.15] daY vddY
lassign [mim XCE1 14.1   6.85 $smallY -1 sinkg   3.85 cmo2  9.85] sinkgY cmo2Y
lassign [mim XCA2 14.0  23.1  $smallY -1 avg    26.1  outn  20.1] avg2Y outn2Y

# Miller branch capacitors above them, bottom plates strapped to XCA1 and XCA2
set branchY [expr {$smallY + 26.0}]
lassign [mim XCM1 25.8 -14.5 $branchY -1 zm1 -15.0 outp {}] zm1Y
lassign [mim XCM2 25.8  14.5 $branchY -1 zm2  15.0 outn {}] zm2Y
foreach x {-22.0 22.0} {
    seg m5 2.0 $x [expr {[mim_edge 14.0 $smallY 1] - 0.5}] $x [expr {[mim_edge 25.8 $branchY -1] + 0.5}]
}

# output capacitor on top, strapped to both branch capacitors
# Its top-plate strip keeps 1.64 um from the TopMetal1 of XCM1 (TM1.b).
set acrossY [expr {$branchY + 32.0}]
dev XCL cap_cmim 0.0 $acrossY w 25.8 l 25.8
set strapEnd [expr {[mim_edge 25.8 $branchY 1] - 0.5}]
seg m5 1.0 -3.5 [mim_top 25.8 $acrossY -1 -3.5 0] -3.5 $strapEnd
seg m5 2.0  8.0 [expr {[mim_edge 25.8 $acrossY -1] + 0.5}] 8.0 $strapEnd

# ---- spines -----------------------------------------------------------------------------
spine c1    -18.0 $c1Y PAIR
spine c2     18.0 $c2Y PAIR
spine outp  -10.0 $outpY SINK LOAD RES
spine outn   10.0 $outnY SINK LOAD RES
spine tail    0.0 SINK PAIR
spine a1     -6.0 PAIR LOAD SENSE RES
spine a2      6.0 PAIR LOAD SENSE RES
spine vcas   26.0 PAIR CMP BIAS
spine vbp   -26.0 LOAD CMP BIAS
spine vr1    24.0 LOAD SENSE BIAS
spine cmo1   14.0 CMP SENSE
spine cmx   -14.0 CMP SENSE
spine da     -3.0 CMP SENSE RES
spine dv      3.0 CMP SENSE
spine cmo2   28.0 CMP BIAS RES
spine sa    -22.0 SENSE BIAS
spine sb     22.0 SENSE BIAS
spine se      1.5 SENSE BIAS
spine vocm   -1.5 SENSE BIAS SLOWN
spine avg     0.0 SENSE SLOWN RES
spine ibn   -28.0 SINK BIAS SLOWN
spine sinkg  21.0 BIAS RES
spine df    -16.0 SLOWN SLOWP
spine yslow  16.0 SLOWN SLOWP
spine ref8   12.0 SLOWN SLOWP RES
spine outp  -20.1 $outp2Y RES
spine outn   20.1 $outn2Y RES
spine avg   -26.1 $avg1Y RES
spine avg    26.1 $avg2Y RES
spine da    -11.15 $daY RES
spine vdd    -5.15 $vddY RES
spine sinkg   3.85 $sinkgY RES
spine cmo2   9.85 $cmo2Y RES
spine zm1  -15.0 $zm1Y RES
spine zm2   15.0 $zm2Y RES

# ---- supply rings and straps ---------------------------------------------------------------
set railL [expr {$XL - 0.9}]
set railR [expr {$XR + 0.9}]
foreach chan {BIAS RES} {
    lappend points($chan,vdd) $railR
    cut via2 $railR $track($chan,vdd)
}
set ends(n) {} ; set ends(p) {}
foreach {kind yb yt} $rings {
    set ym [expr {($yb + $yt) / 2.0}]
    if {$kind eq "n"} {
        ring psd psc $XL $yb $XR $yt
        seg m1 0.36 $railL $ym $XL $ym
        cut via1 $railL $ym
    } else {
        ring nsd nsc $XL $yb $XR $yt
        R nwell [expr {$XL - 0.7}] [expr {$yb - 0.7}] [expr {$XR + 0.7}] [expr {$yt + 0.7}]
        seg m1 0.36 $XR $ym $railR $ym
        cut via1 $railR $ym
    }
    lappend ends($kind) $ym
}
seg m2 0.6 $railL [tcl::mathfunc::min {*}$ends(n)] $railL [tcl::mathfunc::max {*}$ends(n)]
seg m2 0.6 $railR [tcl::mathfunc::min {*}$ends(p)] $railR $track(RES,vdd)

# ---- tracks and ports --------------------------------------------------------------------
set ports {
    inp PAIR  inn PAIR  a1 PAIR  a2 PAIR  outp SINK  outn SINK  cmg2 SINK
    cmg1 LOAD  vr1 LOAD  cmo1 CMP  cmo2 CMP  vocm SENSE  ibn BIAS
}
foreach key [array names points] {
    lassign [split $key ,] chan net
    set xs $points($key)
    if {[llength $xs] == 0} continue
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $ports $net] && [dict get $ports $net] eq $chan} { set x2 [expr {$x2 + 0.9}] }
    seg m3 0.3 $x1 $track($key) $x2 $track($key)
}
foreach {net chan} $ports {
    set x [expr {[tcl::mathfunc::max {*}$points($chan,$net)] + 0.75}]
    box ${x}um $track($chan,$net)um ${x}um $track($chan,$net)um
    label $net c m3
    port make
}
foreach {net x y} [list vss $railL [expr {[lindex $ends(n) 0] + 1.0}] vdd $railR [expr {[lindex $ends(p) 0] + 1.0}]] {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c m2
    port make
}

# ---- cuts, check and write ------------------------------------------------------------------
foreach {layer x y size} $cuts {
    set h [expr {$size / 2.0}]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

select top cell
puts "dhv_amp bbox [box values]"
drc style drc(full)
drc on
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lindex $boxes 0]" }
gds write dhv_amp_magic.gds
quit -noprompt
