# Nitrel output core nitrel_out, drawn with the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nitrel_out.tcl
# Writes build/layout/nitrel_out.gds and build/layout/wires.txt (generated): the series
# resistances of the tuning MIMs' plate connections and of each side's source and drain
# straps, from the drawn geometry and the kit's sheet and via resistances.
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
#              anti-parallel tuning MIMs above the array, each the mirror of the other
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
# tuning MIMs: 23.2 um, sized for the silicon tank (cells/nitrel_out.sp says why); TH is
# half a side, for the straps drawn round them
set TW 23.2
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
M m3 $sx1 0 $sx2 $ytop
M m4 $sx1 [expr {$yM1 - ($TH + 0.20)}] $sx2 $ytop
M via3 [expr {$sx1 + 0.3}] [expr {$yM1 - ($TH - 0.10)}] [expr {$sx2 - 0.3}] [expr {$ytop - 0.3}]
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
set fh [open [file join $out wires.txt] w]
puts $fh "# nitrel_out series wiring resistances, ohm, computed by layout/nitrel_out.tcl from the"
puts $fh "# drawn geometry and the kit's sheet and via resistances (generated file)"
foreach key {xctp_top xctp_bottom xctn_top xctn_bottom source_p source_n drain_p drain_n} {
    puts [format "nitrel_out: %-12s %.4f ohm" $key $res($key)]
    puts $fh [format "%s = %.5f" $key $res($key)]
}
close $fh
puts "nitrel_out: via cuts (border, size, gap um): mcon $cut(mcon) via1 $cut(m2c) via2 $cut(m3c) via3 $cut(via3)"
puts [format "nitrel_out: sheet li %.4f m1 %.4f m2 %.4f m3 %.4f m4 %.4f ohm/sq; mcon %.2f via1 %.2f via2 %.2f via3 %.2f ohm/cut" \
    $rsh(li) $rsh(m1) $rsh(m2) $rsh(m3) $rsh(m4) $rct(mcon) $rct(m2c) $rct(m3c) $rct(via3)]

# ---------------------------------------------------------------- output
cd $out
gds write nitrel_out
puts "nitrel_out: wrote [file join $out nitrel_out.gds]"
quit -noprompt
