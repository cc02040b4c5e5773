# ------------------------------------------------------------------------------
# apatite_core.tcl  Input chopper, input pair and tail, drawn in Magic
# ------------------------------------------------------------------------------

# Sizes
set pair_l          2.0
set pair_finger_w   20.0
set pair_fingers    24
set pair_row_units  6
set tail_l          4.0
set tail_finger_w   4.0
set tail_fingers    8
set switch_l        0.15
set switch_w        1.0
set dummy_w         0.5

set gds_out         build/layout/apatite_core.gds

# A row holds pair_row_units two-finger units in the order ABBA..., and the
# next row the complement, so each pair of rows has one centroid for A and B.
set pair_rows [expr {$pair_fingers / $pair_row_units}]
if {$pair_fingers % $pair_row_units || $pair_rows % 2} {
    error "pair_fingers / pair_row_units must be an even whole number of rows"
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Magic's internal unit here is 5 nm
proc grid {value} { expr {int(round($value * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip 0.5 wide, contacted along its length, with metal1 unless metal is 0
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    set contact [dict get {ntap nsc ptap psc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        if {$metal} {
            rect m1 [expr {$x1 + 0.05}] [expr {$yc - 0.145}] [expr {$x2 - 0.05}] [expr {$yc + 0.145}]
            rect mcon [expr {$x1 + 0.25}] [expr {$yc - 0.085}] [expr {$x2 - 0.25}] [expr {$yc + 0.085}]
        }
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        if {$metal} {
            rect m1 [expr {$xc - 0.145}] [expr {$y1 + 0.05}] [expr {$xc + 0.145}] [expr {$y2 - 0.05}]
            rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.25}] [expr {$xc + 0.085}] [expr {$y2 - 0.25}]
        }
    }
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    if {$index} {
        port make $index
    }
}

# ------------------------------------------------------------------------------
# Finger rows of the pair and the tail
# ------------------------------------------------------------------------------

# Source or drain strip 0.5 wide, contacted over the whole finger. It runs down
# on metal1 to the metal2 track of its net.
proc strip {x y0 y1 track_y {via 1}} {
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
    rect pdc [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect m1 [expr {$x - 0.16}] [expr {$track_y - 0.16}] [expr {$x + 0.16}] [expr {$y1 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
    if {$via} {
        via1 $x $track_y
    }
}

# Gate finger with its poly contact above the diffusion
proc finger {gate x l y0 y1} {
    rect poly $x [expr {$y0 - 0.15}] [expr {$x + $l}] [expr {$y1 + 0.55}]
    rect $gate $x $y0 [expr {$x + $l}] $y1
    rect li [expr {$x + 0.02}] [expr {$y1 + 0.3}] [expr {$x + $l - 0.02}] [expr {$y1 + 0.47}]
    rect pc [expr {$x + 0.1}] [expr {$y1 + 0.3}] [expr {$x + $l - 0.1}] [expr {$y1 + 0.47}]
}

proc gate_stub {x y1 track_y} {
    rect m1 [expr {$x - 0.16}] [expr {$y1 + 0.24}] [expr {$x + 0.16}] [expr {$track_y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y1 + 0.47}]
    via1 $x $track_y
}

# Well tap across the cell under a VDD shield on metal2. Without the shield the
# upper gate track of a row couples to the drain tracks of the next row, and the
# top row's to the nearest clock line, unequally for GA and GB.
proc well_tap {y} {
    global ring_out
    tap ntap [expr {-$ring_out}] $y $ring_out [expr {$y + 0.5}]
    set shield_y [expr {$y + 0.25}]
    rect m2 [expr {-$ring_out + 0.05}] [expr {$shield_y - 0.2}] [expr {$ring_out - 0.05}] [expr {$shield_y + 0.2}]
    for {set x [expr {-$ring_out + 0.5}]} {$x < $ring_out - 0.4} {set x [expr {$x + 4.0}]} {
        via1 $x $shield_y
    }
}

# ------------------------------------------------------------------------------
# Chopper devices, drawn in a local frame u about a centre xc, mirrored by dir
# ------------------------------------------------------------------------------

proc trect {layer u1 y1 u2 y2} {
    global tg_xc tg_dir
    rect $layer [expr {$tg_xc + $tg_dir * $u1}] $y1 [expr {$tg_xc + $tg_dir * $u2}] $y2
}

# Single finger with both ends contacted. The edge is the diffusion edge on the
# gate contact side, and side is 1 when the device grows upward from it.
proc small_fet {kind u edge w side} {
    global switch_l
    set diff [dict get {n ndiff p pdiff} $kind]
    set gate [dict get {n nfet p pfet} $kind]
    set dc   [dict get {n ndc p pdc} $kind]
    set far  [expr {$edge + $side * $w}]
    set h    [expr {$switch_l / 2.0}]
    trect $diff [expr {$u - 0.435}] $edge [expr {$u + 0.435}] $far
    trect poly [expr {$u - $h}] [expr {$edge - $side * 0.2}] [expr {$u + $h}] [expr {$far + $side * 0.13}]
    trect $gate [expr {$u - $h}] $edge [expr {$u + $h}] $far
    trect poly [expr {$u - 0.135}] [expr {$edge - $side * 0.2}] [expr {$u + 0.135}] [expr {$edge - $side * 0.53}]
    trect li [expr {$u - 0.1}] [expr {$edge - $side * 0.2}] [expr {$u + 0.1}] [expr {$edge - $side * 0.53}]
    trect m1 [expr {$u - 0.16}] [expr {$edge - $side * 0.22}] [expr {$u + 0.16}] [expr {$edge - $side * 0.51}]
    trect pc [expr {$u - 0.085}] [expr {$edge - $side * 0.28}] [expr {$u + 0.085}] [expr {$edge - $side * 0.45}]
    trect mcon [expr {$u - 0.085}] [expr {$edge - $side * 0.28}] [expr {$u + 0.085}] [expr {$edge - $side * 0.45}]
    foreach s {-0.255 0.255} {
        set c [expr {$u + $s}]
        trect li [expr {$c - 0.085}] [expr {$edge - $side * 0.02}] [expr {$c + 0.085}] [expr {$edge + $side * 1.45}]
        trect $dc [expr {$c - 0.085}] [expr {$edge + $side * 0.06}] [expr {$c + 0.085}] [expr {$far - $side * 0.06}]
    }
}

# Clock stub from a device's gate pad to its clock line
proc clock_stub {u edge side line_y} {
    global tg_xc tg_dir
    trect m1 [expr {$u - 0.16}] [expr {$edge - $side * 0.22}] [expr {$u + 0.16}] [expr {$line_y + $side * 0.16}]
    via1 [expr {$tg_xc + $tg_dir * $u}] $line_y
}

# Metal1 column at u, tied to the li bars that start at the heights in bars
proc column {u y_from y_to bars} {
    trect m1 [expr {$u - 0.16}] $y_from [expr {$u + 0.16}] $y_to
    foreach bar $bars {
        trect mcon [expr {$u - 0.085}] [expr {$bar + 0.015}] [expr {$u + 0.085}] [expr {$bar + 0.185}]
    }
}

# Transmission gate with a half-size dummy on each side, input at negative u
proc tgate {xc dir clock clock_b in_line g_line} {
    global tg_xc tg_dir yn yp dummy_w switch_w line_y
    set tg_xc $xc
    set tg_dir $dir
    set nbar [expr {$yn + 1.25}]
    set pbar [expr {$yp - 1.45}]

    # NMOS, growing up from yn
    small_fet n -1.2 $yn $dummy_w 1
    small_fet n  0.0 $yn $switch_w 1
    small_fet n  1.2 $yn $dummy_w 1
    trect li -1.54 $nbar -0.17 [expr {$nbar + 0.2}]
    trect li  0.17 $nbar  1.54 [expr {$nbar + 0.2}]

    # PMOS, growing down from yp
    small_fet p -2.0 $yp $dummy_w -1
    small_fet p  0.0 $yp $switch_w -1
    small_fet p  2.0 $yp $dummy_w -1
    trect li -2.34 $pbar -0.17 [expr {$pbar + 0.2}]
    trect li  0.17 $pbar  2.34 [expr {$pbar + 0.2}]

    # Gates to clock lines
    clock_stub -1.2 $yn  1 [dict get $line_y $clock_b]
    clock_stub  0.0 $yn  1 [dict get $line_y $clock]
    clock_stub  1.2 $yn  1 [dict get $line_y $clock_b]
    clock_stub -2.0 $yp -1 [dict get $line_y $clock]
    clock_stub  0.0 $yp -1 [dict get $line_y $clock_b]
    clock_stub  2.0 $yp -1 [dict get $line_y $clock]

    # Input and gate-side columns
    set in_y [dict get $line_y $in_line]
    set g_y  [dict get $line_y $g_line]
    column -0.6 [expr {$pbar - 0.045}] [expr {$in_y + 0.16}] [list $pbar $nbar]
    via1 [expr {$xc - $dir * 0.6}] $in_y
    column  0.6 [expr {$g_y - 0.16}] [expr {$nbar + 0.245}] [list $pbar $nbar]
    via1 [expr {$xc + $dir * 0.6}] $g_y
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

load apatite_core -force
snap internal
drc off

set sd          0.5
set pitch       [expr {$pair_l + $sd}]
set row_fingers [expr {2 * $pair_row_units + 2}]
set row_width   [expr {$row_fingers * $pitch + $sd}]
set row_half    [expr {$row_width / 2.0}]
set row_x0      [expr {-$row_half}]
set row_pitch   [expr {$pair_finger_w + 6.6}]

set tail_pitch  [expr {$tail_l + $sd}]
set tail_width  [expr {$tail_fingers * $tail_pitch + $sd}]
set tail_x0     [expr {-$tail_width / 2.0}]

# Metal3 trunks beside the rows, mirrored
set t1 [expr {$row_half + 0.85}]
set t2 [expr {$t1 + 1.0}]
set t3 [expr {$t2 + 1.0}]
set trunk_x [dict create GA [expr {-$t1}] DP [expr {-$t2}] TAIL [expr {-$t3}] \
                         GB $t1 DM $t2 TAIL_R $t3]

set inner    [expr {max($t3 + 1.1, $tail_width / 2.0 + 1.0, 12.0)}]
set ring_out [expr {$inner + 0.5}]
set well_x   [expr {$ring_out + 0.2}]
set edge_in  [expr {$well_x + 0.6}]
set edge     [expr {$edge_in + 0.5}]

# Heights, bottom up
set yt0  2.0
set yt1  [expr {$yt0 + $tail_finger_w}]
set yb0  [expr {$yt1 + 1.2}]
set ybn  [expr {$yb0 + $pair_rows * $row_pitch}]
set yp   [expr {$ybn + 3.35}]
set yn   [expr {$yp + 4.4}]
set ring_top [expr {$yp + 0.9}]
set top  [expr {$yn + 4.0}]
set bottom -1.3

set line_y [dict create GA [expr {$ybn + 1.15}] GB [expr {$ybn + 1.15}] \
                        P2B [expr {$yp + 1.1}] P1B [expr {$yp + 1.9}] \
                        P2 [expr {$yp + 2.7}] P1 [expr {$yp + 3.5}] \
                        FB [expr {$yn + 2.1}] INP [expr {$yn + 2.9}]]

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

rect pdiff $tail_x0 $yt0 [expr {$tail_x0 + $tail_width}] $yt1
for {set j 0} {$j < $tail_fingers} {incr j} {
    set gx [expr {$tail_x0 + $sd + $j * $tail_pitch}]
    rect poly $gx [expr {$yt0 - 0.15}] [expr {$gx + $tail_l}] [expr {$yt1 + 0.22}]
    rect pfet $gx $yt0 [expr {$gx + $tail_l}] $yt1
}

# VBP bar over the gates
set tail_x1 [expr {$tail_x0 + $tail_width}]
rect poly [expr {$tail_x0 + 0.5}] [expr {$yt1 + 0.22}] [expr {$tail_x1 - 0.5}] [expr {$yt1 + 0.55}]
rect li   [expr {$tail_x0 + 0.52}] [expr {$yt1 + 0.3}] [expr {$tail_x1 - 0.52}] [expr {$yt1 + 0.47}]
rect pc   [expr {$tail_x0 + 0.6}] [expr {$yt1 + 0.3}] [expr {$tail_x1 - 0.6}] [expr {$yt1 + 0.47}]
rect m1   [expr {$tail_x0 + 0.64}] [expr {$yt1 + 0.24}] [expr {$tail_x1 - 0.64}] [expr {$yt1 + 0.53}]
rect mcon [expr {$tail_x0 + 0.7}] [expr {$yt1 + 0.3}] [expr {$tail_x1 - 0.7}] [expr {$yt1 + 0.47}]
set vbp_y [expr {$yt1 + 0.385}]
via1 [expr {$tail_x0 + 1.0}] $vbp_y
rect m2 [expr {-$edge}] [expr {$vbp_y - 0.2}] [expr {$tail_x0 + 1.0}] [expr {$vbp_y + 0.2}]

# Sources to the ring, drains to the TAIL track
for {set k 0} {$k <= $tail_fingers} {incr k} {
    set sx [expr {$tail_x0 + $k * $tail_pitch + $sd / 2.0}]
    if {$k % 2} {
        strip $sx $yt0 $yt1 1.25
    } else {
        strip $sx $yt0 $yt1 0.25 0
    }
}
rect m2 [expr {-$t3}] 1.0 $t3 1.5
via2 [expr {-$t3}] 1.25
via2 $t3 1.25

# ------------------------------------------------------------------------------
# Input pair rows
# ------------------------------------------------------------------------------

set ends [dict create GA [list [expr {-$t1}] $row_half] GB [list $row_x0 $t1] \
                      DP [list [expr {-$t2}] $row_half] DM [list $row_x0 $t2] \
                      TAIL [list [expr {-$t3}] $t3]]
set track_span [dict create]

for {set r 0} {$r < $pair_rows} {incr r} {
    set yb [expr {$yb0 + $r * $row_pitch}]
    set y0 [expr {$yb + 3.7}]
    set y1 [expr {$y0 + $pair_finger_w}]
    set flip [expr {$r % 2}]
    if {$flip} {
        set gate_y [dict create GB [expr {$y1 + 1.25}] GA [expr {$y1 + 2.15}]]
        set sd_y [dict create TAIL [expr {$yb + 2.95}] DM [expr {$yb + 2.05}] DP [expr {$yb + 1.15}]]
    } else {
        set gate_y [dict create GA [expr {$y1 + 1.25}] GB [expr {$y1 + 2.15}]]
        set sd_y [dict create TAIL [expr {$yb + 2.95}] DP [expr {$yb + 2.05}] DM [expr {$yb + 1.15}]]
    }

    well_tap $yb

    # Fingers; dummies at both ends tied to TAIL
    rect pdiff $row_x0 $y0 [expr {$row_x0 + $row_width}] $y1
    for {set j 0} {$j < $row_fingers} {incr j} {
        set gx [expr {$row_x0 + $sd + $j * $pitch}]
        finger pfetlvt $gx $pair_l $y0 $y1
        if {$j == 0} {
            set sx [expr {$row_x0 + $sd / 2.0}]
            rect li [expr {$sx - 0.085}] $y1 [expr {$sx + 0.085}] [expr {$y1 + 0.47}]
            rect li [expr {$sx - 0.085}] [expr {$y1 + 0.3}] [expr {$gx + $pair_l - 0.02}] [expr {$y1 + 0.47}]
        } elseif {$j == $row_fingers - 1} {
            set sx [expr {$row_x0 + $row_width - $sd / 2.0}]
            rect li [expr {$sx - 0.085}] $y1 [expr {$sx + 0.085}] [expr {$y1 + 0.47}]
            rect li [expr {$gx + 0.02}] [expr {$y1 + 0.3}] [expr {$sx + 0.085}] [expr {$y1 + 0.47}]
        } else {
            set unit [expr {($j - 1) / 2}]
            set net [expr {(($unit % 4 == 0 || $unit % 4 == 3) ^ $flip) ? "GA" : "GB"}]
            gate_stub [expr {$gx + $pair_l / 2.0}] $y1 [dict get $gate_y $net]
        }
    }

    # Strips: outer and odd ones are TAIL, even ones a unit's drain
    for {set k 0} {$k <= $row_fingers} {incr k} {
        set sx [expr {$row_x0 + $k * $pitch + $sd / 2.0}]
        if {$k == 0 || $k == $row_fingers || $k % 2} {
            set net TAIL
        } else {
            set unit [expr {($k - 2) / 2}]
            set net [expr {(($unit % 4 == 0 || $unit % 4 == 3) ^ $flip) ? "DP" : "DM"}]
        }
        strip $sx $y0 $y1 [dict get $sd_y $net]
    }

    # Tracks out to the trunks
    foreach {net y} [concat $gate_y $sd_y] {
        lassign [dict get $ends $net] xa xb
        rect m2 $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
        foreach x [list $xa $xb] {
            if {abs($x) > $row_half} {
                via2 $x $y
            }
        }
        dict lappend track_span $net $y
    }
}
well_tap $ybn

# ------------------------------------------------------------------------------
# Input chopper CH1, mirrored about the pair's axis
# ------------------------------------------------------------------------------

foreach net {P2B P1B P2 P1 FB INP} {
    set y [dict get $line_y $net]
    rect m2 [expr {-$edge}] [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
}

tgate -3.0  1 P1 P1B INP GA
tgate -8.5  1 P2 P2B FB  GA
tgate  3.0 -1 P1 P1B FB  GB
tgate  8.5 -1 P2 P2B INP GB

# Gate lines down to the pair
set ga_y [dict get $line_y GA]
rect m2 [expr {-$t1}] [expr {$ga_y - 0.2}] -2.24 [expr {$ga_y + 0.2}]
rect m2 2.24 [expr {$ga_y - 0.2}] $t1 [expr {$ga_y + 0.2}]
via2 [expr {-$t1}] $ga_y
via2 $t1 $ga_y
dict lappend track_span GA $ga_y
dict lappend track_span GB $ga_y

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------

dict lappend track_span TAIL 1.25
dict lappend track_span DP [expr {$bottom + 0.3}]
dict lappend track_span DM [expr {$bottom + 0.3}]
foreach {net x} $trunk_x {
    set spans [dict get $track_span [expr {$net eq "TAIL_R" ? "TAIL" : $net}]]
    rect m3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$spans] - 0.3}] \
            [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$spans] + 0.3}]
}

# ------------------------------------------------------------------------------
# Well, guard rings and ports
# ------------------------------------------------------------------------------

# N-well taps on VDD. The top side is li only, so the clock stubs cross it on
# metal1.
rect nwell [expr {-$well_x}] -0.2 $well_x [expr {$ring_top + 0.7}]
tap ntap [expr {-$ring_out}] 0 $ring_out 0.5
tap ntap [expr {-$ring_out}] $ring_top $ring_out [expr {$ring_top + 0.5}] 0
tap ntap [expr {-$ring_out}] 0 [expr {-$inner}] [expr {$ring_top + 0.5}]
tap ntap $inner 0 $ring_out [expr {$ring_top + 0.5}]

# Substrate ring on VSS
tap ptap [expr {-$edge}] $bottom $edge [expr {$bottom + 0.5}]
tap ptap [expr {-$edge}] [expr {$top - 0.5}] $edge $top
tap ptap [expr {-$edge}] $bottom [expr {-$edge_in}] $top
tap ptap $edge_in $bottom $edge $top

set left [expr {-$edge}]
set mid  [expr {($yb0 + $ybn) / 2.0}]
pin VDD m1 [expr {-$ring_out + 0.11}] $mid [expr {-$inner - 0.11}] [expr {$mid + 1.0}] 1
pin VSS m1 [expr {$left + 0.11}] $mid [expr {-$edge_in - 0.11}] [expr {$mid + 1.0}] 2
set index 3
foreach net {INP FB VBP P1 P1B P2 P2B} {
    set y [expr {$net eq "VBP" ? $vbp_y : [dict get $line_y $net]}]
    pin $net m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}] $index
    incr index
}
foreach net {DP DM} {
    set x [dict get $trunk_x $net]
    pin $net m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.5}] $index
    incr index
}
pin GA m2 [expr {-$t1 + 1.0}] [expr {$ga_y - 0.2}] [expr {-$t1 + 1.4}] [expr {$ga_y + 0.2}]
pin GB m2 [expr {$t1 - 1.4}] [expr {$ga_y - 0.2}] [expr {$t1 - 1.0}] [expr {$ga_y + 0.2}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "apatite_core %.2f x %.2f um" [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}]]
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
