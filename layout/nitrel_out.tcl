# Nitrel output core nitrel_out, drawn with the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nitrel_out.tcl
# Writes build/layout/nitrel_out.gds and build/layout/wires.txt (generated): the series
# resistances of the tuning MIMs' plate connections, of each side's source and drain
# straps and of each trim unit MIM's drain-side plate connection, from the drawn geometry
# and the kit's sheet and via resistances.
#
# Floorplan (um, x right, y up; side P left, side N right, mirrored about x = XC):
#   array      4 rows x 54 columns of unit stacks, each a CS finger under its cascode finger
#              (nfet_01v8, W 4, L 0.15); columns 0, 1, 52, 53 are dummies tied to vss.
#              P and N alternate in a checkerboard, odd columns mirrored; A and B units
#              are spread so that each group's centroid lies within 0.06 column of the
#              array centre (printed).
#   rows       M2 gate tracks | CS row under the vss band (M2, M3) | M2 mid-node tracks
#              over a substrate tie | cascode row under the outn and outp bands (M2, M3) |
#              vca bar (M1)
#   edges      M1 verticals join each net's tracks across rows (P nets left, N right),
#              inside a substrate-tie guard ring; the vss bands go up to one M4 plane
#   out        each side's out bands run out to its M3 strap; the straps carry the
#              anti-parallel tuning MIMs (TW, 18.55 um) above the array, each the mirror
#              of the other
#   trim       above them, the four switched units in bands placed from their MIM sides,
#              MIM counts and row counts, unit 3 lowest: each unit's MIMs sit on the
#              straps (bottom plate the strap's own M3, on outp and outn; unit 3 a stack
#              of two of unit 2's MIMs on each strap), their top plates (tpK, tnK) run in
#              M4 to M3 collectors beside the switch on the axis, half a left and its
#              mirror, half b, right (unit 0 one row of 7 fingers of 5 um a half, units
#              1, 2, 3 one, two and four rows of 14; tpK buses up, tnK buses down, in
#              M3), with a substrate tie above and below each row on an M5 vss spine
#              from the array's vss plane; gate lines tgK in M4 beside the axis; M3 lines
#              from tpK and tnK up to two blocks of four 20 kohm resistors over the units,
#              whose outer ends join across the top (tbK, M2)
#   top edge   tg3..tg0 and tb3..tb0 end in M4 within 3.4 um of the axis, for lines
#              from the bias block above
#   sides      coupling MIMs (A 28 um, B 2 x 2 units of 23 um) and gate-bias resistors
#              beside the straps; vba and vbb cross over the array on M5

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

proc R {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}
set XC 26.5
# a rect and its mirror about the array's axis
proc M {layer x1 y1 x2 y2} {
    global XC
    R $layer $x1 $y1 $x2 $y2
    R $layer [expr {2*$XC - $x2}] $y1 [expr {2*$XC - $x1}] $y2
}
# via1 with its metal1 drawn 0.06 beyond it in y (via.5a)
proc V1 {x1 y1 x2 y2} {
    R m1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    R via1 $x1 $y1 $x2 $y2
}
proc MV1 {x1 y1 x2 y2} {
    global XC
    V1 $x1 $y1 $x2 $y2
    V1 [expr {2*$XC - $x2}] $y1 [expr {2*$XC - $x1}] $y2
}
proc place {cell x y {orient 0}} {
    box $x $y $x $y
    return [getcell $cell $orient child 0 0]
}
proc lab {text layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $text center $layer
    port make
}

# ---------------------------------------------------------------- devices
set nf [dict create w 4 l 0.15 nf 1 guard 0]
# CS finger, gate contact at the bottom; cascode finger, gate contact at the top
set CS [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$nf topc 0 botc 1]
set CAS [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$nf topc 1 botc 0]
# tuning MIMs: 18.55 um, sized for the silicon tank with the trim at its default code
# (cells/nitrel_out.sp says why); TH is half a side, for the straps drawn round them. The
# drawing holds for any side from 18.0 to 19.5 um (both ends drawn DRC clean): everything
# above the two MIMs is placed from their top.
set TW 18.55
set TH [expr {$TW / 2.0}]
set CT [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $TW l $TW]
# the upper MIM (xctn) is the lower one's mirror, of the same side TWU; TU is its half side
set TWU $TW
set TU [expr {$TWU / 2.0}]
set CU [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $TWU l $TWU]
set C28 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28 l 28]
set C23 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 23 l 23]
set R10 [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 10 guard 0]
set R095 [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 0.95 guard 0]
# tuning trim, unit K = 0..3: MK MIMs of side WK a side (unit 3 two of unit 2's, stacked
# on each strap, so its step matches units 0 to 2 together), each switch half drawn as RK
# rows of NK fingers of 5 um (nf 7, 14, 28, 56 a half in all), and one block of four
# 20 kohm resistors a side (nx 4: four separate resistors on one implant). Rows of 14
# fingers leave room for the collectors beside unit 2's and unit 3's MIMs; unit 3's four
# rows fit within its stack's height. The bands and the lines round them are placed from these
# lists alone.
set WK {8.65 12.3 17.46 17.46}
set MK {1 1 1 2}
set NK {7 14 14 14}
set RK {1 1 2 4}
foreach k {0 1 2 3} {
    set w [lindex $WK $k]
    set CM($k) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
}
foreach n [lsort -unique -integer $NK] {
    set SW($n) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $n guard 0]
}
set RB [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 20 nx 4 guard 0]
# the generators draw in their own units: microns only from here on
cellname create nitrel_out
load nitrel_out
units microns
snap internal

# ---------------------------------------------------------------- array plan
set NR 4
set NC 54
set H 14.8
set PX 1.0
# unit assignment: P on even (column + row), N the mirror; A on 27 P places of 100
proc side {r c} { expr {($r + $c) % 2 == 0 ? "p" : "n"} }
set apos {}
foreach {r k} {0 7 1 6} {
    # k P places of row r spread evenly, and their point reflections in row 3 - r
    set cols {}
    for {set c 2} {$c < 52} {incr c} { if {[side $r $c] eq "p"} { lappend cols $c } }
    for {set i 0} {$i < $k} {incr i} {
        set c [lindex $cols [expr {int(($i + 0.5) * [llength $cols] / $k)}]]
        lappend apos "$r,$c" "[expr {3 - $r}],[expr {53 - $c}]"
    }
}
# the 27th A unit of side P, next to the centre
lappend apos "1,25"
proc seg {r c} {
    global apos
    if {$c < 2 || $c > 51} { return d }
    set pc [expr {[side $r $c] eq "p" ? $c : 53 - $c}]
    expr {[lsearch $apos "$r,$pc"] >= 0 ? "a" : "b"}
}
# centroids, in columns and rows from the array centre
foreach g {ap an bp bn} {
    set n 0; set sx 0.0; set sy 0.0
    for {set r 0} {$r < $NR} {incr r} {
        for {set c 0} {$c < $NC} {incr c} {
            if {"[seg $r $c][side $r $c]" eq $g} { incr n; set sx [expr {$sx + $c}]; set sy [expr {$sy + $r}] }
        }
    }
    puts [format "nitrel_out: group %s %d units, centroid offset %+.3f columns %+.3f rows" \
        $g $n [expr {$sx / $n - 26.5}] [expr {$sy / $n - 1.5}]]
}

# y of a row's features, from its base
set yG {0.3 0.9 1.5 2.1}     ;# gate tracks ap bp an bn, 0.3 tall
set yX {7.5 8.1 8.7 9.3}     ;# mid-node tracks ap bp an bn
set trk [dict create ap 0 bp 1 an 2 bn 3]
set ycs 5.0                  ;# CS origin: diffusion 3.155 to 7.155
set ycas 12.455              ;# cascode origin: diffusion 10.3 to 14.3
# left edge verticals: vca, x_ap, x_bp, g_ap, g_bp (the right side mirrors with n)
proc vx {j} { expr {-1.3 - 0.8 * $j} }
set XL -0.5
set XR [expr {$NC - 0.5}]
set YT [expr {$NR * $H}]

# a rect (or via1) from x + m*a to x + m*b: m = -1 mirrors a column about its centre
proc RM {layer x m a b y1 y2} {
    set u [expr {$x + $m * $a}]; set v [expr {$x + $m * $b}]
    R $layer [expr {min($u, $v)}] $y1 [expr {max($u, $v)}] $y2
}
proc VM {x m a b y1 y2} {
    set u [expr {$x + $m * $a}]; set v [expr {$x + $m * $b}]
    V1 [expr {min($u, $v)}] $y1 [expr {max($u, $v)}] $y2
}
for {set r 0} {$r < $NR} {incr r} {
    set yb [expr {$r * $H}]
    for {set c 0} {$c < $NC} {incr c} {
        set x [expr {$c * $PX}]
        set s [side $r $c]
        set g [seg $r $c]
        # odd columns mirrored: neighbours face drain to drain and source to source, so
        # no drain sits beside the other side's cascode source (common-mode feedback)
        set m [expr {$c % 2 == 0 ? 1 : -1}]
        place $CS $x [expr {$yb + $ycs}]
        if {$g eq "d"} {
            # dummy column: gate on its own strips; the cascode dummy's gate at the bottom
            place $CS $x [expr {$yb + $ycas - 0.31}]
            R m1 [expr {$x - 0.38}] [expr {$yb + 2.765}] [expr {$x + 0.38}] [expr {$yb + 14.3}]
            VM $x $m 0.06 0.38 [expr {$yb + 3.4}] [expr {$yb + 6.9}]
        } else {
            place $CAS $x [expr {$yb + $ycas}]
            set k [dict get $trk $g$s]
            # CS gate down to its track
            set yg [expr {$yb + [lindex $yG $k]}]
            R m1 [expr {$x - 0.145}] [expr {$yg - 0.06}] [expr {$x + 0.145}] [expr {$yb + 2.995}]
            V1 [expr {$x - 0.145}] $yg [expr {$x + 0.145}] [expr {$yg + 0.3}]
            # mid node: CS drain strip up, bar, cascode source strip down; via to its track
            set ym [expr {$yb + [lindex $yX $k]}]
            RM m1 $x $m 0.105 0.335 [expr {$yb + 7.0}] [expr {$yb + 10.1}]
            R m1 [expr {$x - 0.335}] [expr {$yb + 9.8}] [expr {$x + 0.335}] [expr {$yb + 10.1}]
            RM m1 $x $m -0.335 -0.105 [expr {$yb + 9.8}] [expr {$yb + 10.45}]
            VM $x $m 0.06 0.38 $ym [expr {$ym + 0.3}]
            # drain to its side's band: outp upper, outn lower
            if {$s eq "p"} {
                VM $x $m 0.06 0.38 [expr {$yb + 12.6}] [expr {$yb + 14.05}]
            } else {
                VM $x $m 0.06 0.38 [expr {$yb + 10.55}] [expr {$yb + 12.1}]
            }
        }
        # CS source to the vss band
        VM $x $m -0.38 -0.06 [expr {$yb + 3.4}] [expr {$yb + 6.9}]
        # vss band M2 to M3 to the M4 plane; out bands M2 to M3
        RM via2 $x $m 0.0 0.4 [expr {$yb + 3.45}] [expr {$yb + 6.85}]
        RM via3 $x $m -0.4 -0.05 [expr {$yb + 3.45}] [expr {$yb + 6.85}]
        RM via2 $x $m -0.4 -0.05 [expr {$yb + 10.5}] [expr {$yb + 12.15}]
        RM via2 $x $m -0.4 -0.05 [expr {$yb + 12.55}] [expr {$yb + 14.1}]
    }
    # vss band (M2, M3), out bands (M2 over the array, M3 out to the straps)
    R m2 $XL [expr {$yb + 3.3}] $XR [expr {$yb + 7.0}]
    R m3 $XL [expr {$yb + 3.3}] $XR [expr {$yb + 7.0}]
    R m2 $XL [expr {$yb + 10.45}] $XR [expr {$yb + 12.2}]
    R m2 $XL [expr {$yb + 12.5}] $XR [expr {$yb + 14.15}]
    R m3 $XL [expr {$yb + 10.45}] 63.5 [expr {$yb + 12.2}]
    R m3 -10.5 [expr {$yb + 12.5}] $XR [expr {$yb + 14.15}]
    # substrate tie across the row between the CS and cascode rows (no n-diffusion more
    # than 15 um from a tap, LU.2), joined to the guard ring on li
    R psd -5.8 [expr {$yb + 8.2}] [expr {2 * $XC + 5.8}] [expr {$yb + 8.8}]
    R li -5.8 [expr {$yb + 8.2}] [expr {2 * $XC + 5.8}] [expr {$yb + 8.8}]
    R psc -5.6 [expr {$yb + 8.4}] [expr {2 * $XC + 5.6}] [expr {$yb + 8.6}]
    # vca bar across the row, into both vca verticals
    M m1 [expr {[vx 0] - 0.2}] [expr {$yb + 14.46}] $XC [expr {$yb + 14.69}]
    # tracks: P from its left vertical to the array's end, N mirrored
    foreach net {ap bp} j {3 4} jm {1 2} {
        set yg [expr {$yb + [lindex $yG [dict get $trk $net]]}]
        set ym [expr {$yb + [lindex $yX [dict get $trk $net]]}]
        R m2 [expr {[vx $j] - 0.26}] $yg $XR [expr {$yg + 0.3}]
        V1 [expr {[vx $j] - 0.2}] $yg [expr {[vx $j] + 0.2}] [expr {$yg + 0.3}]
        R m2 [expr {[vx $jm] - 0.26}] $ym $XR [expr {$ym + 0.3}]
        V1 [expr {[vx $jm] - 0.2}] $ym [expr {[vx $jm] + 0.2}] [expr {$ym + 0.3}]
    }
    foreach net {an bn} j {3 4} jm {1 2} {
        set yg [expr {$yb + [lindex $yG [dict get $trk $net]]}]
        set ym [expr {$yb + [lindex $yX [dict get $trk $net]]}]
        set xg [expr {2 * $XC - [vx $j]}]
        set xm [expr {2 * $XC - [vx $jm]}]
        R m2 $XL $yg [expr {$xg + 0.26}] [expr {$yg + 0.3}]
        V1 [expr {$xg - 0.2}] $yg [expr {$xg + 0.2}] [expr {$yg + 0.3}]
        R m2 $XL $ym [expr {$xm + 0.26}] [expr {$ym + 0.3}]
        V1 [expr {$xm - 0.2}] $ym [expr {$xm + 0.2}] [expr {$ym + 0.3}]
    }
}
# edge verticals
for {set j 0} {$j < 5} {incr j} {
    M m1 [expr {[vx $j] - 0.2}] 0 [expr {[vx $j] + 0.2}] [expr {$YT - 0.05}]
}
# vss plane over the array
R m4 $XL -1.4 $XR [expr {$YT + 1.0}]

# ---------------------------------------------------------------- guard ring
# substrate tie (ptap, li, M1) around the array and its verticals
set gx1 -5.8; set gx2 [expr {2 * $XC + 5.8}]
set gy1 -1.4; set gy2 [expr {$YT + 1.0}]
foreach {x1 y1 x2 y2} [list $gx1 $gy1 $gx2 [expr {$gy1 + 0.6}] \
        $gx1 [expr {$gy2 - 0.6}] $gx2 $gy2 \
        $gx1 $gy1 [expr {$gx1 + 0.6}] $gy2 \
        [expr {$gx2 - 0.6}] $gy1 $gx2 $gy2] {
    R psd $x1 $y1 $x2 $y2
    R li $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
    R psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    R mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
# ring to the vss plane along the bottom edge
R via1 [expr {$XL + 0.2}] [expr {$gy1 + 0.15}] [expr {$XR - 0.2}] [expr {$gy1 + 0.45}]
R m2 $XL $gy1 $XR [expr {$gy1 + 0.6}]
R via2 [expr {$XL + 0.2}] [expr {$gy1 + 0.1}] [expr {$XR - 0.2}] [expr {$gy1 + 0.5}]
R m3 $XL $gy1 $XR [expr {$gy1 + 0.6}]
R via3 [expr {$XL + 0.2}] [expr {$gy1 + 0.1}] [expr {$XR - 0.2}] [expr {$gy1 + 0.5}]
lab vss m4 10 20 12 22

# ---------------------------------------------------------------- out straps and tuning MIMs
# M3 straps beside the ring, M3 and M4 in the MIM region
set sx1 -16.0; set sx2 -6.5
set yM1 [expr {$YT + 2.5 + ($TH + 0.20)}]
set yM2 [expr {$yM1 + $TH + $TU + 0.4 + 2.0}]
set ytop [expr {$yM2 + ($TU + 0.20)}]
# trim units above the MIMs, unit 3 lowest, each in a band round its centre cK (the centre
# of its MIM, or of its stack of MK MIMs, SGAP apart at their plates), placed from WK, MK,
# NK and RK. A unit's switch half spans xLK to the axis (less
# GAP/2); its collectors (metal3, tpK's left, tnK's the mirror) stand just outside its
# rows, 1.2 um at least from the MIM's metal3 (capm.2b). The line from tpK up to its
# resistor (metal3, at tkx) leaves the collector on a jog and rises left of the collectors
# of the units above, each unit's line left of those of the units above it; a jog that
# would pass the unit's own MIM closer than that runs above the MIM.
set GAP 0.8
set PITCH 6.9
set BGAP 2.0
set SGAP 1.2
foreach k {0 1 2 3} {
    # the stack's half height over its metal3, and each MIM's centre from the unit's
    set w [lindex $WK $k]
    set nm [lindex $MK $k]
    set hh($k) [expr {($nm * $w + ($nm - 1) * $SGAP) / 2.0 + 0.2}]
    set dyK($k) {}
    for {set i 0} {$i < $nm} {incr i} {
        lappend dyK($k) [expr {($i - ($nm - 1) / 2.0) * ($w + $SGAP)}]
    }
    set xLK($k) [expr {$XC - $GAP / 2.0 - ([lindex $NK $k] * 0.48 + 0.29)}]
    # right edge of xtKp's metal3 (the strap's own sheet, 0.2 beyond the plate)
    set xM3($k) [expr {$sx2 + [lindex $WK $k] + 1.36}]
    set xC1($k) [expr {max($xLK($k) - 1.3, $xM3($k) + 1.2)}]
    set xC2($k) [expr {max($xLK($k) - 0.35, $xC1($k) + 0.55)}]
    if {$xC2($k) > $xLK($k) + 0.1} { error "unit $k: no room for its collectors" }
}
set tkx(0) [expr {$xC1(0) + 0.15}]
foreach k {1 2 3} {
    set x [expr {min($xC1($k) + 0.15, $tkx([expr {$k - 1}]) - 0.7)}]
    for {set j 0} {$j < $k} {incr j} {
        set x [expr {min($x, $xC1($j) - 0.45)}]
    }
    for {set j 0} {$j < $k} {incr j} {
        if {$x - 0.15 < $xM3($j) + 1.22} { error "the line from tp$k would pass unit $j's MIM" }
    }
    set tkx($k) $x
}
# each band's half height below (lo) and above (hi) its centre: the MIMs' metal3, the rows
# with their outer ties (rows PITCH apart, a tie shared between rows), and the jog, whose
# lower edge is yjK above the centre
foreach k {0 1 2 3} {
    set top [expr {([lindex $RK $k] - 1) * $PITCH / 2.0}]
    set yjK($k) [expr {$top + 1.38}]
    if {$tkx($k) - 0.15 < $xM3($k) + 1.22} {
        set yjK($k) [expr {max($yjK($k), $hh($k) + 1.25)}]
    }
    set lo($k) [expr {max($hh($k), $top + 3.75)}]
    set hi($k) [expr {max($lo($k), $yjK($k) + 1.0)}]
}
set yU [expr {$ytop + 2.5}]
set cK(3) [expr {$yU + $lo(3)}]
foreach k {2 1 0} {
    set cK($k) [expr {$cK([expr {$k + 1}]) + $hi([expr {$k + 1}]) + $BGAP + $lo($k)}]
}
set ystrap [expr {$cK(0) + $hh(0)}]
M m3 $sx1 0 $sx2 $ystrap
M m4 $sx1 [expr {$yM1 - ($TH + 0.20)}] $sx2 $ystrap
M via3 [expr {$sx1 + 0.3}] [expr {$yM1 - ($TH - 0.10)}] [expr {$sx2 - 0.3}] [expr {$ytop - 0.3}]
# beside the units the via3 array keeps clear of the unit MIMs' via strips
M via3 [expr {$sx1 + 0.3}] [expr {$ytop + 0.5}] [expr {$sx2 - 0.8}] [expr {$ystrap - 0.3}]
# lower MIM: top plate outp (xctp), bottom plate outn on the right
place $CT $XC $yM1
# upper MIM, the mirror: top plate outn (xctn), bottom plate outp on the left
place $CU $XC $yM2 h
# lower MIM top plate to the outp strap in M4 with M3 under it
R m4 $sx2 [expr {$yM1 - ($TH - 0.20)}] [expr {$XC - ($TH + 0.40)}] [expr {$yM1 + ($TH - 0.20)}]
R m3 $sx2 [expr {$yM1 - ($TH - 0.20)}] [expr {$XC - ($TH + 2.15)}] [expr {$yM1 + ($TH - 0.20)}]
R via3 [expr {$sx2 + 0.3}] [expr {$yM1 - ($TH - 0.50)}] [expr {$XC - ($TH + 2.45)}] [expr {$yM1 + ($TH - 0.50)}]
# lower MIM bottom plate to the outn strap in M3, with M4 from its via strip
R m3 [expr {$XC + ($TH + 0.50)}] [expr {$yM1 - ($TH + 0.20)}] [expr {2 * $XC - $sx2}] [expr {$yM1 + ($TH + 0.20)}]
R m4 [expr {$XC + ($TH + 0.43)}] [expr {$yM1 - ($TH + 0.20)}] [expr {2 * $XC - $sx2}] [expr {$yM1 + ($TH + 0.20)}]
R via3 [expr {$XC + ($TH + 1.80)}] [expr {$yM1 - ($TH - 0.10)}] [expr {2 * $XC - $sx2 - 0.3}] [expr {$yM1 + ($TH - 0.10)}]
# upper MIM: the mirror image
R m4 [expr {$XC + ($TU + 0.40)}] [expr {$yM2 - ($TU - 0.20)}] [expr {2 * $XC - $sx2}] [expr {$yM2 + ($TU - 0.20)}]
R m3 [expr {$XC + ($TU + 2.15)}] [expr {$yM2 - ($TU - 0.20)}] [expr {2 * $XC - $sx2}] [expr {$yM2 + ($TU - 0.20)}]
R via3 [expr {$XC + ($TU + 2.45)}] [expr {$yM2 - ($TU - 0.50)}] [expr {2 * $XC - $sx2 - 0.3}] [expr {$yM2 + ($TU - 0.50)}]
R m3 $sx2 [expr {$yM2 - ($TU + 0.20)}] [expr {$XC - ($TU + 0.50)}] [expr {$yM2 + ($TU + 0.20)}]
R m4 $sx2 [expr {$yM2 - ($TU + 0.20)}] [expr {$XC - ($TU + 0.43)}] [expr {$yM2 + ($TU + 0.20)}]
R via3 [expr {$sx2 + 0.3}] [expr {$yM2 - ($TU - 0.10)}] [expr {$XC - ($TU + 1.80)}] [expr {$yM2 + ($TU - 0.10)}]
lab outp m4 [expr {$sx1 + 1}] [expr {$yM1 + ($TH + 0.70)}] [expr {$sx1 + 3}] [expr {$yM1 + ($TH + 1.70)}]
lab outn m4 [expr {2 * $XC - $sx1 - 3}] [expr {$yM1 + ($TH + 0.70)}] [expr {2 * $XC - $sx1 - 1}] [expr {$yM1 + ($TH + 1.70)}]

# ---------------------------------------------------------------- tuning trim units
# Each unit mirrors about the axis: MIM xtKp on the outp strap (its bottom plate, metal3,
# is the strap's own sheet along the MIM's whole side; its via strip lies on the strap's
# metal4), its top plate (tpK) in metal4 across to the switch; xtKn the mirror on outn.
# Unit 3's two MIMs a side (xt3p1, xt3p2) are each drawn and wired as unit 2's, one above
# the other on the strap, their bottom plates on one metal3 sheet. The switch sits on the
# axis: half a (drain tpK) left, half b its mirror (drain tnK) right, so tpK and tnK reach
# the same diffusion through the same wiring, turned over.
# In each row the tpK strips meet a metal3 bus over their upper ends (a metal2 pad and
# via2 on each strip), which runs left to tpK's collector; the tnK strips a bus over their
# lower ends, to the right. A half's outer strips are its drain, so each collector stands
# beside its own net's strips, and the other net's bus stops at its last strip, short of
# the collector. The gate heads (top and bottom, alternating) join on metal1 bars and a
# link in the gap between the halves, which rises to gate line tgK (metal4, beside the
# axis). A substrate tie runs above and below each row (shared between the rows of a
# unit), tied at the axis to a metal5 vss spine that comes up from the array's vss plane.
# the tie's via stack, metal1 to metal5, at the axis; y is the tie's centre
proc tie {y} {
    global XC
    R mcon [expr {$XC - 0.3}] [expr {$y - 0.1}] [expr {$XC + 0.3}] [expr {$y + 0.1}]
    R m1 [expr {$XC - 0.4}] [expr {$y - 0.3}] [expr {$XC + 0.4}] [expr {$y + 0.3}]
    R m2 [expr {$XC - 0.4}] [expr {$y - 0.3}] [expr {$XC + 0.4}] [expr {$y + 0.3}]
    R m3 [expr {$XC - 0.4}] [expr {$y - 0.3}] [expr {$XC + 0.4}] [expr {$y + 0.3}]
    R via1 [expr {$XC - 0.3}] [expr {$y - 0.15}] [expr {$XC + 0.3}] [expr {$y + 0.15}]
    R via2 [expr {$XC - 0.3}] [expr {$y - 0.15}] [expr {$XC + 0.3}] [expr {$y + 0.15}]
    R via3 [expr {$XC - 0.3}] [expr {$y - 0.16}] [expr {$XC + 0.3}] [expr {$y + 0.16}]
    R m4 [expr {$XC - 0.6}] [expr {$y - 0.6}] [expr {$XC + 0.6}] [expr {$y + 0.6}]
    R via4 [expr {$XC - 0.59}] [expr {$y - 0.59}] [expr {$XC + 0.59}] [expr {$y + 0.59}]
}
# a source or drain strip at x up to its bus (metal3) between y1 and y2: via1 with its
# metal1 widened round it, a metal2 pad, via2
proc vstrip {x y1 y2} {
    R m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    R via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    R m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    R via2 [expr {$x - 0.14}] [expr {$y1 + 0.12}] [expr {$x + 0.14}] [expr {$y2 - 0.12}]
}
# one row of a unit's switch, centred on yr: halves of n fingers from xL to the axis, the
# buses out to the collectors from xC (left) and its mirror, gate to the line at x tgx
proc swrow {cell n xL xC yr tgx} {
    global XC
    set D [expr {$n * 0.48 + 0.29}]
    set xR [expr {2 * $XC - $xL}]
    place $cell [expr {$xL + $D / 2.0}] $yr
    place $cell [expr {2 * $XC - $xL - $D / 2.0}] $yr h
    # strip j of half a: even ones drain (tpK, up), odd ones source (tnK, down); half b,
    # the mirror, has them the other way round
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$xL + 0.145 + 0.48 * $j}]
        set xb [expr {2 * $XC - $x}]
        if {$j % 2} { set up $xb; set dn $x } else { set up $x; set dn $xb }
        vstrip $up [expr {$yr + 1.38}] [expr {$yr + 2.38}]
        vstrip $dn [expr {$yr - 2.38}] [expr {$yr - 1.38}]
    }
    # tpK bus from the collector to its last strip (half b's strip 1); tnK bus the same
    # turned over
    R m3 $xC [expr {$yr + 1.38}] [expr {$xR - 0.405}] [expr {$yr + 2.38}]
    R m3 [expr {$xL + 0.405}] [expr {$yr - 2.38}] [expr {2 * $XC - $xC}] [expr {$yr - 1.38}]
    # gate bars over the heads, the link between the halves, up to the gate line
    R m1 [expr {$xL + 0.2}] [expr {$yr + 2.66}] [expr {$xR - 0.2}] [expr {$yr + 2.89}]
    R m1 [expr {$xL + 0.2}] [expr {$yr - 2.89}] [expr {$xR - 0.2}] [expr {$yr - 2.66}]
    R m1 [expr {$XC - 0.1}] [expr {$yr - 2.89}] [expr {$XC + 0.1}] [expr {$yr + 2.89}]
    R m1 [expr {$XC - 0.13}] [expr {$yr - 0.21}] [expr {$XC + 0.13}] [expr {$yr + 0.21}]
    R via1 [expr {$XC - 0.13}] [expr {$yr - 0.15}] [expr {$XC + 0.13}] [expr {$yr + 0.15}]
    R m2 [expr {$XC - 0.2}] [expr {$yr - 0.25}] [expr {$XC + 0.2}] [expr {$yr + 0.25}]
    R via2 [expr {$XC - 0.14}] [expr {$yr - 0.14}] [expr {$XC + 0.14}] [expr {$yr + 0.14}]
    R m3 [expr {min($XC, $tgx) - 0.2}] [expr {$yr - 0.2}] [expr {max($XC, $tgx) + 0.2}] [expr {$yr + 0.2}]
    R via3 [expr {$tgx - 0.16}] [expr {$yr - 0.16}] [expr {$tgx + 0.16}] [expr {$yr + 0.16}]
    # substrate ties above and below the row
    foreach y [list [expr {$yr + 3.45}] [expr {$yr - 3.45}]] {
        R psd $xL [expr {$y - 0.3}] $xR [expr {$y + 0.3}]
        R li $xL [expr {$y - 0.3}] $xR [expr {$y + 0.3}]
        R psc [expr {$xL + 0.2}] [expr {$y - 0.1}] [expr {$xR - 0.2}] [expr {$y + 0.1}]
        tie $y
    }
}
# gate lines (metal4) beside the axis
set tgx(3) [expr {$XC - 1.1}]; set tgx(2) [expr {$XC + 1.1}]
set tgx(1) [expr {$XC - 1.8}]; set tgx(0) [expr {$XC + 1.8}]
# resistor block: four rows at 0.83 um over the units, tbK outside, tpK and tnK inside;
# its lowest implant edge 2.65 um over unit 0's band, and its inner terminals (metal1 from
# 9.945 to 12.05 um right of its centre) under the leftmost tpK line, which lands 0.85 um
# inside their end
set xRB [expr {min($tkx(0), $tkx(1), $tkx(2), $tkx(3)) - 10.8}]
set yRB [expr {$cK(0) + $hi(0) + 2.65}]
foreach k {3 2 1 0} dy {-1.245 -0.415 0.415 1.245} { set yRK($k) [expr {$yRB + $dy}] }
# the core's top edge, where the gate and bias lines end
set yedge [expr {$yRB + 5.75}]
foreach k {3 2 1 0} {
    set w [lindex $WK $k]
    set c $cK($k)
    set n [lindex $NK $k]
    set nr [lindex $RK $k]
    # the MIMs: xtKp's via strip on the outp strap's edge, xtKn the mirror; a stack's MIMs
    # are copies, each at its own centre
    set xm [expr {$sx2 + $w / 2.0 + 0.43}]
    foreach dy $dyK($k) {
        place $CM($k) $xm [expr {$c + $dy}] h
        place $CM($k) [expr {2 * $XC - $xm}] [expr {$c + $dy}]
    }
    # a stack's bottom plates on one metal3 sheet, as the B coupling MIM's units
    if {[llength $dyK($k)] > 1} {
        M m3 $sx2 [expr {$c - $hh($k)}] $xM3($k) [expr {$c + $hh($k)}]
    }
    # switch rows, PITCH apart round the centre
    set rows {}
    for {set i 0} {$i < $nr} {incr i} {
        lappend rows [expr {$c + ($i - ($nr - 1) / 2.0) * $PITCH}]
    }
    foreach yr $rows { swrow $SW($n) $n $xLK($k) $xC1($k) $yr $tgx($k) }
    set ylo [expr {[lindex $rows 0] - 2.38}]
    set yhi [expr {[lindex $rows end] + 2.38}]
    set yj [expr {$c + $yjK($k)}]
    # collectors (metal3) beside the rows: tpK at the left end of the tp buses, tnK the
    # mirror at the tn buses; each spans all its rows and the jog, so the two are mirror
    # images
    set ycol [expr {max($yhi, $yj + 1.0)}]
    M m3 $xC1($k) $ylo $xC2($k) $ycol
    # top plates to the collectors in metal4, as wide as the plates allow, one strap and
    # via3 array for each MIM of a stack
    foreach dy $dyK($k) {
        set yc1 [expr {$c + $dy - ($w / 2.0 - 0.2)}]; set yc2 [expr {$c + $dy + ($w / 2.0 - 0.2)}]
        M m4 [expr {$sx2 + $w + 0.665}] $yc1 $xC2($k) $yc2
        M via3 [expr {$xC1($k) + 0.1}] [expr {max($ylo, $yc1) + 0.1}] [expr {$xC2($k) - 0.1}] [expr {min($yhi, $yc2) - 0.1}]
    }
    # the jog from the collector and the line up to the resistor block, both sides (metal3)
    M m3 [expr {$tkx($k) - 0.15}] $yj $xC2($k) [expr {$yj + 1.0}]
    M m3 [expr {$tkx($k) - 0.15}] $yj [expr {$tkx($k) + 0.15}] [expr {$yRK($k) + 0.2}]
    # onto the resistor's inner terminal: metal3, via2, metal2, via1, metal1
    set x $tkx($k); set y $yRK($k)
    M m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    M via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    M m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    M via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    M m1 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    # gate line up to the top edge
    R m4 [expr {$tgx($k) - 0.2}] [expr {[lindex $rows 0] - 0.2}] [expr {$tgx($k) + 0.2}] $yedge
    lab tg$k m4 [expr {$tgx($k) - 0.2}] [expr {$yedge - 0.6}] [expr {$tgx($k) + 0.2}] $yedge
    # the side nodes' names, for probes in the extracted netlist
    box $xC1($k) $ylo $xC2($k) $yhi
    label tp$k center m3
    box [expr {2 * $XC - $xC2($k)}] $ylo [expr {2 * $XC - $xC1($k)}] $yhi
    label tn$k center m3
}
# the resistor blocks: tpK's on the left, tnK's their mirror; inner terminals lengthened in
# metal1 to the tpK and tnK lines where these land beyond them
place $RB $xRB $yRB 90
place $RB [expr {2 * $XC - $xRB}] $yRB 90
foreach k {3 2 1 0} {
    M m1 [expr {$xRB + 11.9}] [expr {$yRK($k) - 0.125}] [expr {max($xRB + 12.05, $tkx($k) + 0.19)}] [expr {$yRK($k) + 0.125}]
}
# tbK: each resistor's outer terminal up on metal2 to a bar across the top (nested, the
# outermost highest), then up to the top edge in metal4
foreach k {3 2 1 0} xo {11.8 11.3 10.8 10.3} yh {4.75 4.0 3.25 2.5} xp {3.2 -3.2 2.5 -2.5} {
    set xo [expr {$xRB - $xo}]
    set y $yRK($k)
    set yh [expr {$yRB + $yh}]
    set xp [expr {$XC + $xp}]
    M m1 [expr {$xo - 0.19}] [expr {$y - 0.16}] [expr {$xo + 0.19}] [expr {$y + 0.16}]
    M via1 [expr {$xo - 0.13}] [expr {$y - 0.13}] [expr {$xo + 0.13}] [expr {$y + 0.13}]
    M m2 [expr {$xo - 0.13}] [expr {$y - 0.2}] [expr {$xo + 0.13}] [expr {$yh + 0.4}]
    R m2 [expr {$xo - 0.13}] $yh [expr {2 * $XC - $xo + 0.13}] [expr {$yh + 0.4}]
    R via2 [expr {$xp - 0.14}] [expr {$yh + 0.06}] [expr {$xp + 0.14}] [expr {$yh + 0.34}]
    R m3 [expr {$xp - 0.25}] [expr {$yh - 0.05}] [expr {$xp + 0.25}] [expr {$yh + 0.45}]
    R via3 [expr {$xp - 0.16}] [expr {$yh + 0.04}] [expr {$xp + 0.16}] [expr {$yh + 0.36}]
    R m4 [expr {$xp - 0.2}] $yh [expr {$xp + 0.2}] $yedge
    lab tb$k m4 [expr {$xp - 0.2}] [expr {$yedge - 0.6}] [expr {$xp + 0.2}] $yedge
}
# vss spine in metal5 along the axis, from the array's vss plane up to the last tie
R m5 [expr {$XC - 0.8}] 47.5 [expr {$XC + 0.8}] [expr {$cK(0) + ([lindex $RK 0] - 1) * $PITCH / 2.0 + 3.45 + 0.8}]
R via4 [expr {$XC - 0.59}] 48.5 [expr {$XC + 0.59}] [expr {$YT - 1.0}]
# the planned figures
foreach k {0 1 2 3} {
    puts [format "nitrel_out: unit %d %d MIM(s) of %.2f um a side, %d x %d fingers a half, band %.2f to %.2f um, tp line at x %.2f" \
        $k [lindex $MK $k] [lindex $WK $k] [lindex $RK $k] [lindex $NK $k] [expr {$cK($k) - $lo($k)}] [expr {$cK($k) + $hi($k)}] $tkx($k)]
}

# ---------------------------------------------------------------- coupling MIMs and gate bias
# gate exits on M2 through row 0's CS region: g_bp low, g_ap high (N mirrored)
set yeb 3.5; set yea 5.2
M m2 -25.8 $yeb [expr {[vx 4] + 0.26}] [expr {$yeb + 0.5}]
MV1 [expr {[vx 4] - 0.2}] $yeb [expr {[vx 4] + 0.2}] [expr {$yeb + 0.5}]
M m2 -24.6 $yea [expr {[vx 3] + 0.26}] [expr {$yea + 0.5}]
MV1 [expr {[vx 3] - 0.2}] $yea [expr {[vx 3] + 0.2}] [expr {$yea + 0.5}]
# B coupling MIM: 2 x 2 units of 23 um on one M3 sheet (its bottom plate, g_bp), the
# units' via strips outward, their top plates joined by an M4 bridge (gp)
set dx 12.9; set dy 12.1
set xB [expr {-26.0 - $dx - 12.43}]; set yB 27.0
foreach sy {-1 1} {
    place $C23 [expr {$xB - $dx}] [expr {$yB + $sy * $dy}] h
    place $C23 [expr {$xB + $dx}] [expr {$yB + $sy * $dy}]
    place $C23 [expr {2 * $XC - $xB + $dx}] [expr {$yB + $sy * $dy}]
    place $C23 [expr {2 * $XC - $xB - $dx}] [expr {$yB + $sy * $dy}] h
}
M m3 [expr {$xB - $dx - 12.43}] [expr {$yB - $dy - 11.7}] [expr {$xB + $dx + 12.43}] [expr {$yB + $dy + 11.7}]
M via2 -25.75 $yeb -25.25 [expr {$yeb + 0.5}]
M m3 -26.5 [expr {$yeb - 0.1}] -25.2 [expr {$yeb + 0.6}]
# A coupling MIM (28 um) above it, its bottom plate at g_ap through an M3 riser
set xA [expr {-23.0 - 14.93}]; set yA [expr {$yB + $dy + 11.7 + 1.5 + 14.2}]
place $C28 $xA $yA
place $C28 [expr {2 * $XC - $xA}] $yA h
M via2 -24.55 $yea -24.05 [expr {$yea + 0.5}]
M m3 -24.6 [expr {$yea - 0.1}] -23.6 [expr {$yA - 10.0}]
# top plates (gp, gn): the B bridge runs up into the A MIM's top plate
M m4 [expr {$xB - $dx + 11.0}] [expr {$yB - $dy - 11.0}] [expr {$xB + $dx - 11.0}] [expr {$yA - 5.0}]
lab gp m4 [expr {$xB - 1.0}] [expr {$yB - 1.0}] [expr {$xB + 1.0}] [expr {$yB + 1.0}]
lab gn m4 [expr {2 * $XC - $xB - 1.0}] [expr {$yB - 1.0}] [expr {2 * $XC - $xB + 1.0}] [expr {$yB + 1.0}]
# gate bias resistors between the exits and the bias lines
set xra -20.5; set yra 17.5
set xrb -18.0; set yrb 27.0
place $R10 $xra $yra
place $R10 [expr {2 * $XC - $xra}] $yra
place $R095 $xrb $yrb
place $R095 [expr {2 * $XC - $xrb}] $yrb
# lower terminals down to the exits
M m1 [expr {$xra - 0.295}] $yea [expr {$xra + 0.295}] [expr {$yra - 5.0}]
MV1 [expr {$xra - 0.295}] $yea [expr {$xra + 0.295}] [expr {$yea + 0.5}]
M m2 [expr {$xra - 0.295}] $yea -24.6 [expr {$yea + 0.5}]
M m1 [expr {$xrb - 0.295}] $yeb [expr {$xrb + 0.295}] [expr {$yrb - 0.5}]
MV1 [expr {$xrb - 0.295}] $yeb [expr {$xrb + 0.295}] [expr {$yeb + 0.5}]
# upper terminals up to the bias lines on M5 across the array
set yva 40.0; set yvb 44.0
foreach {xr yt yl net} [list $xra [expr {$yra + 5.0}] $yva vba $xrb [expr {$yrb + 0.5}] $yvb vbb] {
    M m1 [expr {$xr - 0.295}] $yt [expr {$xr + 0.295}] [expr {$yl + 1.8}]
    MV1 [expr {$xr - 0.2}] $yl [expr {$xr + 0.2}] [expr {$yl + 1.6}]
    foreach {m v} {m2 via2 m3 via3 m4 via4} {
        M $m [expr {$xr - 0.9}] [expr {$yl - 0.2}] [expr {$xr + 0.9}] [expr {$yl + 1.8}]
        M $v [expr {$xr - 0.7}] $yl [expr {$xr + 0.7}] [expr {$yl + 1.6}]
    }
    R m5 [expr {$xr - 0.9}] [expr {$yl - 0.2}] [expr {2 * $XC - $xr + 0.9}] [expr {$yl + 1.8}]
    lab $net m5 [expr {$XC - 1}] $yl [expr {$XC + 1}] [expr {$yl + 1.6}]
}
lab vca m1 [expr {[vx 0] - 0.2}] 20 [expr {[vx 0] + 0.2}] 21

# ---------------------------------------------------------------- wiring resistances
# Sheet (mohm/sq) and contact (mohm/cut) resistances and via cut rules, from the kit's
# Magic technology file: its first extract style, and its GDS output's squares-grid rules.
set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set fh [open $tech]; set text [read $fh]; close $fh
set section [string range $text [string first "\nextract" $text] end]
foreach {key pat} {li allli m1 allm1 m2 allm2 m3 allm3 m4 allm4} {
    regexp "resist \\($pat\\)/\\S+\\s+(\\d+)" $section -> v
    set rsh($key) [expr {$v / 1000.0}]
}
foreach key {mcon m2c m3c via3} {
    regexp "\\n\\s*contact\\s+$key\\s+(\\d+)" $section -> v
    set rct($key) [expr {$v / 1000.0}]
}
foreach {key lay} {mcon MCON m2c VIA1 m3c VIA2 via3 VIA3} {
    set at [string first "layer $lay" $text]
    regexp -start $at {squares-grid\s+(\d+)\s+(\d+)\s+(\d+)} $text -> b c g
    set cut($key) [list [expr {$b / 1000.0}] [expr {$c / 1000.0}] [expr {$g / 1000.0}]]
}
# one via region of w x h um: its cuts in parallel
proc via {key w h} {
    global rct cut
    lassign $cut($key) b c g
    set n [expr {int(($w - 2 * $b + $g) / ($c + $g)) * int(($h - 2 * $b + $g) / ($c + $g))}]
    expr {$rct($key) / max($n, 1)}
}
# squares of a layer, or of two layers joined along their length
proc sq {key len wid} { global rsh; expr {$rsh($key) * $len / $wid} }
proc sq2 {a b len wid} { global rsh; expr {$len / $wid / (1.0 / $rsh($a) + 1.0 / $rsh($b))} }
# Each finger's own path in series, its side's 100 fingers in parallel, then the shared
# straps. A strap that gathers current spread along its length counts a third of its
# squares; the out strap carries a quarter more current past each row.
set nside 100
# generator's strip: li under a 0.17 um column of mcon 3.88 um long
set r_mcon [via mcon 0.17 3.88]
# source: mcon, via1 0.32 x 3.5, M2 band across 0.42 um, via2 0.4 x 3.4, M3 across, via3
set r_src_f [expr {$r_mcon + [via m2c 0.32 3.5] + [sq m2 0.42 3.5] + [via m3c 0.4 3.4] \
    + [sq m3 0.46 3.4] + [via via3 0.35 3.4]}]
# the vss plane, current spread over its height, collected along its width
set r_plane [expr {[sq m4 [expr {$YT + 2.4}] [expr {$XR - $XL}]] / 3.0}]
set res(source_p) [expr {$r_src_f / $nside + $r_plane}]
set res(source_n) $res(source_p)
# drain: mcon, half the strip below its via on M1, via1, M2 band across 0.47 um, via2,
# then the row bands (M2 and M3 over the array, M3 alone out to the strap) and the strap
foreach s {p n} hv {1.45 1.55} hb {1.65 1.75} {
    set r_f [expr {$r_mcon + [sq m1 [expr {(4.0 - $hv) / 2.0}] 0.23] + [via m2c 0.32 $hv] \
        + [sq m2 0.47 $hb] + [via m3c 0.35 [expr {$hb - 0.1}]]}]
    set r_band [expr {([sq2 m2 m3 [expr {$XR - $XL}] $hb] / 3.0 + [sq m3 [expr {$XL - $sx2}] $hb]) / $NR}]
    set ws [expr {$sx2 - $sx1}]
    set r_strap [expr {[sq m3 $H $ws] * (1 + 4 + 9) / 16.0 \
        + [sq m3 [expr {$yM1 - 12.7 - (($NR - 1) * $H + 12.5)}] $ws] \
        + [sq2 m3 m4 [expr {$yM1 + 13.2 - ($yM1 - 12.7)}] $ws]}]
    set res(drain_$s) [expr {$r_f / $nside + $r_band + $r_strap}]
}
# tuning MIMs: each plate spreads to one edge (a third of a square), then its extension
# to the strap (M3 and M4 joined) and the via3 array between them
set r_top [expr {[sq m4 1 1] / 3.0 + [sq2 m3 m4 [expr {$XC - ($TH + 2.150) - $sx2}] [expr {$TW - 0.4}]] \
    + [sq m4 [expr {($TH + 2.150) - ($TH + 0.535)}] [expr {$TW - 0.4}]] + [via via3 [expr {$XC - ($TH + 2.450) - $sx2 - 0.3}] [expr {$TW - 1.0}]]}]
set r_bot [expr {[sq m3 1 1] / 3.0 + [sq2 m3 m4 [expr {2 * $XC - $sx2 - ($XC + ($TH + 0.930))}] [expr {$TW + 0.4}]] \
    + [via via3 [expr {2 * $XC - $sx2 - 0.3 - ($XC + ($TH + 1.800))}] [expr {$TW - 0.2}]]}]
# the upper MIM mirrors the lower one
foreach m {xctp xctn} {
    set res(${m}_top) $r_top
    set res(${m}_bottom) $r_bot
}
# trim units, drain side: each unit MIM's bottom plate is the strap's own metal3 along its
# whole side, so its connection is the strap (M3 and M4 joined) from where drain_p and
# drain_n end up to the MIM's centre, then a third of a square of the plate. The straps'
# run above the tuning MIMs is shared by the units: each unit counts all of it below its
# lowest MIM's centre, as if it carried its current alone (an upper bound). In a stack the
# upper MIM's path goes on up the strap to its own centre, and the MIMs' paths from the
# lowest centre are in parallel.
foreach k {0 1 2 3} {
    set ws [expr {$sx2 - $sx1}]
    set y0 [expr {$cK($k) + [lindex $dyK($k) 0]}]
    set g 0.0
    foreach dy $dyK($k) {
        set g [expr {$g + 1.0 / ([sq2 m3 m4 [expr {$cK($k) + $dy - $y0}] $ws] + [sq m3 1 1] / 3.0)}]
    }
    set r [expr {[sq2 m3 m4 [expr {$y0 - ($yM1 + 13.2)}] $ws] + 1.0 / $g}]
    set res(xt${k}p_bottom) $r
    set res(xt${k}n_bottom) $r
}
set fh [open [file join $out wires.txt] w]
puts $fh "# nitrel_out series wiring resistances, ohm, computed by layout/nitrel_out.tcl from the"
puts $fh "# drawn geometry and the kit's sheet and via resistances (generated file)"
foreach key {xctp_top xctp_bottom xctn_top xctn_bottom source_p source_n drain_p drain_n
        xt0p_bottom xt0n_bottom xt1p_bottom xt1n_bottom xt2p_bottom xt2n_bottom
        xt3p_bottom xt3n_bottom} {
    puts [format "nitrel_out: %-12s %.4f ohm" $key $res($key)]
    puts $fh [format "%s = %.5f" $key $res($key)]
}
close $fh
puts "nitrel_out: via cuts (border, size, gap um): mcon $cut(mcon) via1 $cut(m2c) via2 $cut(m3c) via3 $cut(via3)"
puts [format "nitrel_out: sheet li %.4f m1 %.4f m2 %.4f m3 %.4f m4 %.4f ohm/sq; mcon %.2f via1 %.2f via2 %.2f via3 %.2f ohm/cut" \
    $rsh(li) $rsh(m1) $rsh(m2) $rsh(m3) $rsh(m4) $rct(mcon) $rct(m2c) $rct(m3c) $rct(via3)]

# ---------------------------------------------------------------- output
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "nitrel_out: core %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
select clear
cd $out
gds write nitrel_out
puts "nitrel_out: wrote [file join $out nitrel_out.gds]"
quit -noprompt
