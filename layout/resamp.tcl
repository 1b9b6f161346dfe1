# Residue amplifier layout

# Device sizes: model, total W, L, fingers per unit, units
# Keep every finger in the model bin of the schematic's W (bins break at 3, 5 and 7 um),
# or the extracted device is a different transistor; W = 10 cannot be split for that reason.
array set size {
    MSP  {nfet_01v8_lvt 10   0.15 1  1}
    MSN  {nfet_01v8_lvt 10   0.15 1  1}
    MAZP {pfet_01v8     4    0.15 1  1}
    MAZN {pfet_01v8     4    0.15 1  1}
    M1   {nfet_01v8_lvt 32   0.3  1  4}
    M2   {nfet_01v8_lvt 32   0.3  1  4}
    M3   {nfet_01v8     10   0.15 1  1}
    M4   {nfet_01v8     10   0.15 1  1}
    M5   {nfet_01v8     40   1    10 1}
    M8   {pfet_01v8     40   1    1  4}
    M9   {pfet_01v8     40   1    1  4}
    MR1P {pfet_01v8_lvt 0.42 0.35 1  1}
    MR2P {nfet_01v8_lvt 0.42 0.15 1  1}
    MR3P {pfet_01v8     0.42 0.15 1  1}
    MR4P {pfet_01v8_lvt 0.42 0.35 1  1}
    MR5P {nfet_01v8_lvt 0.42 0.15 1  1}
    MR6P {pfet_01v8     0.42 0.15 1  1}
    MR1N {pfet_01v8_lvt 0.42 0.35 1  1}
    MR2N {nfet_01v8_lvt 0.42 0.15 1  1}
    MR3N {pfet_01v8     0.42 0.15 1  1}
    MR4N {pfet_01v8_lvt 0.42 0.35 1  1}
    MR5N {nfet_01v8_lvt 0.42 0.15 1  1}
    MR6N {pfet_01v8     0.42 0.15 1  1}
    MI1  {nfet_01v8     1    0.15 1  1}
    MI2  {pfet_01v8     2    0.15 1  1}
    MI3  {nfet_01v8     1    0.15 1  1}
    MI4  {pfet_01v8     2    0.15 1  1}
    DP1  {nfet_01v8_lvt 8    0.3  1  1}
    DC1  {nfet_01v8     10   0.15 1  1}
    DL1  {pfet_01v8     10   1    1  1}
}

# Drain, gate and source nets, as in the schematic
array set pins {
    MSP  {VINP PH1 CSP}      MSN  {VINN PH1 CSN}
    MAZP {OUTP PH1EB XP}     MAZN {OUTN PH1EB XN}
    M1   {DP XP TAIL}        M2   {DN XN TAIL}
    M3   {OUTP VBC DP}       M4   {OUTN VBC DN}
    M5   {TAIL VBN VSS}
    M8   {OUTP CTRL VDD}     M9   {OUTN CTRL VDD}
    MR1P {OUTP PH1EB CRTP}   MR1N {OUTN PH1EB CRTN}
    MR2P {CTRL PH1E CRBP}    MR2N {CTRL PH1E CRBN}
    MR3P {CTRL PH1EB CRBP}   MR3N {CTRL PH1EB CRBN}
    MR4P {VCMH PH1 CRTP}     MR4N {VCMH PH1 CRTN}
    MR5P {VBP PH1B CRBP}     MR5N {VBP PH1B CRBN}
    MR6P {VBP PH1 CRBP}      MR6N {VBP PH1 CRBN}
    MI1  {PH1B PH1 VSS}      MI2  {PH1B PH1 VDD}
    MI3  {PH1EB PH1E VSS}    MI4  {PH1EB PH1E VDD}
    DP1  {VSS VSS VSS}       DC1  {VSS VSS VSS}
    DL1  {VDD VDD VDD}
}

# Transistor rows, bottom to top, each in its own well or ring tied to VSS or VDD, or to the net
# given third: the auto-zero switches' n-well is at VCMH, where both their terminals sit in
# auto-zero, so they have no body effect. The refresh switches come first, next to the refresh
# array, with at most one switch on OUTP, OUTN or CTRL in a row, so the other tracks of a row can
# leave to the left and its refresh track to the right without crossing.
set rows {
    {n {MR2P.0 MR5P.0}}
    {p {MR3P.0 MR6P.0}}
    {p {MR1P.0 MR4P.0}}
    {p {MR1N.0 MR4N.0}}
    {p {MR3N.0 MR6N.0}}
    {n {MR2N.0 MR5N.0}}
    {n {MI1.0 MI3.0}}
    {p {MI2.0 MI4.0}}
    {n {MSP.0 MSN.0}}
    {n {M5.0}}
    {p {DL1.0 M8.0 M9.0 M9.1 M8.1 M8.2 M9.2 M9.3 M8.3 DL1.1}}
    {n {DC1.0 M3.0 M4.0 DC1.1}}
    {n {DP1.0 M1.0 M2.0 M2.1 M1.1 M1.2 M2.2 M2.3 M1.3 DP1.1}}
    {p {MAZP.0 MAZN.0} VCMH}
}

# Refresh nets, with their trunks right of the rows and away from every other net, the P
# and N pairs 3 um apart
set refresh {CRTP CRBP CRBN CRTN}
set refreshtrunks {CRTP CRBP - - CRBN CRTN}

# Nets that take the tracks nearest the devices in a refresh switch row
set sensitive {OUTP OUTN CTRL XP XN CSP CSN}

# Capacitor arrays, top row first; unit names give {top plate, bottom plate}
array set plates {
    SP {XP CSP}  SN {XN CSN}  FP {XP OUTP}  FN {XN OUTN}
    CP {CTRL OUTP}  CN {CTRL OUTN}  RP {CRBP CRTP}  RN {CRBN CRTN}
}
set capgrid {
    {D  D  D  D  D  D}
    {D  CP SP SN CN D}
    {D  FP SP SN FN D}
    {D  D  SN SP D  D}
    {D  CN SN SP CP D}
    {D  D  D  D  D  D}
}
set refreshgrid {
    {D  D  D  D  D  D}
    {D  RP RN RN RP D}
    {D  RP RN RN RP D}
    {D  D  D  D  D  D}
}
set capw 3.7

set ports {VINP VINN CSP CSN OUTP OUTN VCMH VBN VBC VBP PH1 PH1E VDD VSS}
set probes {XP XN DP DN CTRL TAIL PH1B PH1EB CRTP CRBP CRTN CRBN}

# Pitches in um
set gap      1.0
set track    0.9
set capx     9.8
set capy     10.4
set trunkw   0.5
set trunkp   1.0

# Convert um to internal units (5 nm)
proc u {um} { return [expr {int(round($um * 200.0))}] }

# Paint one rectangle in internal units
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Place a via centred on x y
proc via {layer x y} {
    switch $layer {
        via1 { set h 26 }
        via2 { set h 30 }
        via3 { set h 34 }
    }
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Build a device cell once and measure its diffusion and gate contacts
proc device_cell {model w l nf} {
    global devinfo
    set cell [string map {. p} "dev_${model}_${w}_${l}_${nf}"]
    if {[info exists devinfo($cell)]} { return $cell }
    load $cell -silent
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]]
    if {[info procs sky130::sky130_fd_pr__${model}_check] ne ""} {
        set params [sky130::sky130_fd_pr__${model}_check $params]
    }
    sky130::sky130_fd_pr__${model}_draw $params

    # locate diffusion
    box values -100000 -100000 100000 100000
    select clear
    select area [expr {[string index $model 0] eq "n" ? "ndiff" : "pdiff"}]
    set diff [select bbox]

    # locate gate contacts above the diffusion
    box values -100000 [lindex $diff 3] 100000 100000
    select clear
    select area metal1
    set gate [select bbox]

    # refuse fingers whose gate contacts alternate to the bottom
    box values -100000 -100000 100000 [expr {[lindex $diff 1] - 1}]
    select clear
    select area metal1
    if {[lindex [select bbox] 3] < [lindex $diff 1]} {
        puts "resamp: $cell has gate contacts below its diffusion; use fewer fingers"
        exit 1
    }
    select clear
    set devinfo($cell) [list $diff $gate [u [expr {$l + 0.29}]]]
    return $cell
}

# Build the capacitor unit and measure its plates
proc cap_cell {w} {
    global plate3x plate3y top4x1 top4x2
    set cell [string map {. p} "dev_cap_mim_m3_1_$w"]
    load $cell -silent
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $w]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    box values -100000 -100000 100000 100000
    select clear
    select area metal3
    lassign [select bbox] x1 y1 x2 y2
    set plate3x [expr {max(-$x1, $x2)}]
    set plate3y [expr {max(-$y1, $y2)}]
    select clear
    select area mimcapcontact
    lassign [select bbox] top4x1 y1 top4x2 y2
    select clear
    return $cell
}

# Trunk bookkeeping
proc touch {net y} {
    global reach
    lappend reach($net) $y
}

# Drain, gate and source of a unit as drawn: a switch has its refresh terminal on the right
proc terminals {name} {
    global pins refresh
    lassign $pins($name) d g s
    if {[lsearch $refresh $s] >= 0 && [lsearch $refresh $d] < 0} { return [list $s $g $d] }
    return [list $d $g $s]
}

# Width of a row's devices, gaps included
proc row_width {units} {
    global size devinfo gap
    set width [expr {-[u $gap]}]
    foreach unit $units {
        lassign $size([lindex [split $unit .] 0]) model wtotal l nf count
        set cell [device_cell $model [expr {$wtotal / double($count) / $nf}] $l $nf]
        lassign [lindex $devinfo($cell) 0] dx1 dy1 dx2 dy2
        incr width [expr {$dx2 - $dx1 + [u $gap]}]
    }
    return $width
}

# Draw one transistor row with its guard ring from ybot up, return its top edge
proc draw_row {well units ybot {bulk ""}} {
    global size devinfo gap track xrow trunkx refresh rowboxes
    set supply [expr {$well eq "n" ? "VSS" : "VDD"}]
    if {$bulk ne ""} { set supply $bulk }
    load resamp

    # assign tracks: drains and sources below, gates above
    set sdnets {}
    set gnets {}
    foreach unit $units {
        lassign [terminals [lindex [split $unit .] 0]] d g s
        foreach net [list $d $s] {
            if {$net ne $supply && [lsearch $sdnets $net] < 0} { lappend sdnets $net }
        }
        if {$g ne $supply && [lsearch $gnets $g] < 0} { lappend gnets $g }
    }

    # In a row with refresh nets, the other nets take the tracks next to the row, output and
    # CTRL first, and a VSS shield track separates them from the refresh tracks below.
    set inner {}
    set outer {}
    foreach net $sdnets {
        if {[lsearch $refresh $net] >= 0} { lappend outer $net } else { lappend inner $net }
    }
    if {[llength $outer] > 0 && [llength $inner] > 0} {
        set order [concat [lsort -command by_exposure $inner] VSS.refresh [lsort -command by_trunk $outer]]
    } else {
        set order [lsort -command by_trunk $sdnets]
    }
    set gorder [lsort -command by_trunk $gnets]

    # A clock track in the same row couples onto CTRL over the whole run to the trunks, and
    # CTRL floats in the amplify phase, where 1 fF of it moves the output common mode by about
    # 15 mV. VSS shields therefore take the tracks on either side of the devices.
    if {[lsearch $sdnets CTRL] >= 0 && [llength [lsearch -all $gnets PH1*]] > 0} {
        set order [concat VSS.ctrl $order]
        set gorder [concat VSS.gate $gorder]
    }
    set sdpos [positions $order]
    set gpos [positions $gorder]
    set y0 [expr {$ybot + [u 1.6] + [span $sdpos] * [u $track]}]

    # place units left to right, diffusion bottoms on y0
    set x $xrow
    set placed {}
    set gtop $y0
    foreach unit $units {
        lassign [split $unit .] name index
        lassign $size($name) model wtotal l nf count
        set w [expr {$wtotal / double($count) / $nf}]
        set cell [device_cell $model $w $l $nf]
        load resamp
        lassign $devinfo($cell) diff gate pitch
        lassign $diff dx1 dy1 dx2 dy2
        set ox [expr {$x - $dx1}]
        set oy [expr {$y0 - $dy1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $ox $oy
        lappend placed [list $name $nf $pitch [expr {$ox + $dx1}] [expr {$oy + $dy2}] \
            [expr {$ox + [lindex $gate 0]}] [expr {$oy + [lindex $gate 1]}] \
            [expr {$ox + [lindex $gate 2]}] [expr {$oy + [lindex $gate 3]}]]
        set gtop [expr {max($gtop, $oy + [lindex $gate 3])}]
        set x [expr {$ox + $dx2 + [u $gap]}]
    }
    set xend [expr {$x - [u $gap]}]

    set ytop [expr {$gtop + [u 1.0] + [span $gpos] * [u $track] + [u 0.6]}]
    set ringx [expr {$xrow - [u 1.5]}]
    set ringx2 [expr {$xend + [u 1.5]}]

    # wire every unit to its tracks
    set sdmax $xrow
    foreach unit $units dev $placed {
        lassign $dev name nf pitch xd1 ydt gx1 gy1 gx2 gy2
        lassign [terminals $name] d g s
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $d : $s}]
            set cx [expr {$xd1 + 29 + $k * $pitch}]
            if {$net eq $supply} {
                rect metal1 [expr {$cx - 26}] $y0 [expr {$cx + 26}] [expr {$ybot - 18}]
                continue
            }
            set ty [expr {$y0 - [u 1.0] - [dict get $sdpos $net] * [u $track]}]
            rect metal1 [expr {$cx - 26}] $y0 [expr {$cx + 26}] [expr {$ty - 36}]
            via via1 $cx $ty
            lappend xs($net) $cx
            set sdmax [expr {max($sdmax, $cx)}]
        }

        # join gate contacts and run up to the gate track
        rect metal1 $gx1 $gy1 $gx2 $gy2
        set cx [expr {($gx1 + $gx2) / 2}]
        if {$g eq $supply} {
            rect metal1 [expr {$cx - 26}] $gy1 [expr {$cx + 26}] [expr {$ytop + 18}]
            continue
        }
        set ty [expr {$gtop + [u 1.0] + [dict get $gpos $g] * [u $track]}]
        rect metal1 [expr {$cx - 26}] $gy1 [expr {$cx + 26}] [expr {$ty + 36}]
        via via1 $cx $ty
        lappend xs($g) $cx
    }

    # draw tracks out to the trunks, the shields as far as the last contact
    set xs(VSS.refresh) [list $sdmax]
    set xs(VSS.ctrl) [list $sdmax]
    set xs(VSS.gate) [list $sdmax]
    foreach name [dict keys $sdpos] {
        set net [lindex [split $name .] 0]
        set ty [expr {$y0 - [u 1.0] - [dict get $sdpos $name] * [u $track]}]
        track $net $ty [far_end $net $xs($name)]
    }
    foreach name [dict keys $gpos] {
        set net [lindex [split $name .] 0]
        set ty [expr {$gtop + [u 1.0] + [dict get $gpos $name] * [u $track]}]
        track $net $ty [far_end $net $xs($name)]
    }

    # guard ring with metal on its top and bottom sides
    box values $ringx $ybot $ringx2 $ytop
    if {$well eq "n"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach ry [list $ybot $ytop] {
        box values [expr {$ringx + [u 0.4]}] [expr {$ry - 17}] [expr {$ringx2 - [u 0.4]}] [expr {$ry + 17}]
        paint mcon
        rect metal1 [expr {$ringx + [u 0.3]}] [expr {$ry - 36}] [expr {$ringx2 - [u 0.3]}] [expr {$ry + 36}]
    }

    # supply rail on the bottom side
    box values [expr {$ringx + [u 0.4]}] [expr {$ybot - 26}] [expr {$ringx2 - [u 0.4]}] [expr {$ybot + 26}]
    paint via1
    track $supply $ybot [expr {$ringx2 - [u 0.3]}]
    lappend rowboxes [list $ringx $ybot $ringx2 $ytop]
    puts "resamp: row of [llength $units] units, [dict size $sdpos] + [dict size $gpos] tracks"
    return [expr {$ytop + 36}]
}

# Pick the contact a track must reach, seen from its trunk
proc far_end {net xlist} {
    global trunkx
    set sorted [lsort -integer $xlist]
    if {$trunkx($net) > [lindex $sorted end]} { return [lindex $sorted 0] }
    return [lindex $sorted end]
}

# Number the tracks of a row, leaving a free track on each side of a clock unless a shield
# is there
proc positions {netlist} {
    set index 0
    set previous 0
    set shield 0
    set result [dict create]
    foreach net $netlist {
        set clock [string match PH1* $net]
        if {$index > 0 && (($clock && !$shield) || $previous)} { incr index }
        set shield [string match VSS.* $net]
        dict set result $net $index
        set previous $clock
        incr index
    }
    return $result
}

# Count the track positions of a row, plus one spare
proc span {positions} {
    set last -1
    foreach index [dict values $positions] { set last [expr {max($last, $index)}] }
    return [expr {$last + 2}]
}

# Compare two nets by trunk position
proc by_trunk {a b} {
    global trunkx
    return [expr {$trunkx($a) - $trunkx($b)}]
}

# Compare two nets, outputs and CTRL first, then by trunk position
proc by_exposure {a b} {
    global sensitive
    set ka [expr {[lsearch $sensitive $a] < 0}]
    set kb [expr {[lsearch $sensitive $b] < 0}]
    if {$ka != $kb} { return [expr {$ka - $kb}] }
    return [by_trunk $a $b]
}

# Metal2 track from a trunk to x, with the trunk via
proc track {net y xend} {
    global trunkx
    set tx $trunkx($net)
    rect metal2 [expr {min($tx, $xend) - 40}] [expr {$y - 40}] [expr {max($tx, $xend) + 40}] [expr {$y + 40}]
    via via2 $tx $y
    touch $net $y
}

# Spread a channel's tracks over 3 um with XP and XN at the ends
proc by_priority {a b} {
    set order {XP CTRL XN CRBP CRBN}
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}
proc slot {netlist net} {
    set count [llength $netlist]
    if {$count == 1} { return 0 }
    return [expr {[lsearch $netlist $net] * 3.0 / ($count - 1)}]
}

# Draw a capacitor array above its bottom-plate header tracks, which start at ybase, with its
# bottom-plate tracks at the given pitch. The top plates join their trunks on metal2 (join
# metal2) or, past other trunks, on metal4.
proc draw_array {grid capx0 ybase bottomnets pitch xjoin join} {
    global plates capcell capx capy plate3x plate3y top4x1 top4x2 trunkx
    load resamp

    # header tracks for the bottom plates
    set k 0
    foreach net $bottomnets {
        set headery($net) [expr {$ybase + [u 1.5] + $k * [u $pitch]}]
        incr k
    }
    set capy0 [expr {$headery([lindex $bottomnets end]) + [u 6.0]}]
    set nrows [llength $grid]
    set ncols [llength [lindex $grid 0]]

    # place the units, bottom row at capy0
    for {set r 0} {$r < $nrows} {incr r} {
        for {set c 0} {$c < $ncols} {incr c} {
            set cx [expr {$capx0 + $c * [u $capx]}]
            set cy [expr {$capy0 + ($nrows - 1 - $r) * [u $capy]}]
            box values 0 0 0 0
            getcell $capcell child 0 0 parent $cx $cy
            set kind [lindex $grid $r $c]

            # short each dummy's plates
            if {$kind eq "D"} {
                rect metal4 [expr {$cx + $top4x2 - 20}] [expr {$cy - 40}] [expr {$cx + [u 2.5]}] [expr {$cy + 40}]
                continue
            }
            lassign $plates($kind) topnet botnet
            lappend topunits($r) [list $cx $cy $topnet]
            lappend botunits($c) [list $cx $cy $botnet]
        }
    }

    # tie the dummy ring to VSS with a metal4 strap through every dummy's top plate
    set mid [expr {($top4x1 + $top4x2) / 2}]
    set left [expr {$capx0 + $mid}]
    set right [expr {$capx0 + ($ncols - 1) * [u $capx] + $mid}]
    set bottom $capy0
    set top [expr {$capy0 + ($nrows - 1) * [u $capy]}]
    foreach y [list $bottom $top] {
        rect metal4 [expr {$left - 50}] [expr {$y - 50}] [expr {$right + 50}] [expr {$y + 50}]
    }
    foreach x [list $left $right] {
        rect metal4 [expr {$x - 50}] [expr {$bottom - 50}] [expr {$x + 50}] [expr {$top + 50}]
    }
    rect metal4 [expr {$trunkx(VSS) - 50}] [expr {$bottom - 50}] $left [expr {$bottom + 50}]
    via via3 $trunkx(VSS) $bottom
    touch VSS $bottom

    # tie the dummies inside the ring to its nearer side
    for {set r 1} {$r < $nrows - 1} {incr r} {
        for {set c 1} {$c < $ncols - 1} {incr c} {
            if {[lindex $grid $r $c] ne "D"} continue
            set cy [expr {$capy0 + ($nrows - 1 - $r) * [u $capy]}]
            set cx [expr {$capx0 + $c * [u $capx] + $mid}]
            if {2 * $c < $ncols} {
                set path [lrange [lindex $grid $r] 1 $c]
                set edge $left
            } else {
                set path [lrange [lindex $grid $r] $c end-1]
                set edge $right
            }
            if {[lsearch -not $path D] >= 0} { puts "resamp: inner dummy in row $r has no path to the ring"; exit 1 }
            rect metal4 [expr {min($cx, $edge) - 50}] [expr {$cy - 50}] [expr {max($cx, $edge) + 50}] [expr {$cy + 50}]
        }
    }

    # wire the top plates to metal3 tracks in the channel above each row
    foreach r [lsort -integer [array names topunits]] {
        set netlist {}
        foreach unit $topunits($r) {
            set net [lindex $unit 2]
            if {[lsearch $netlist $net] < 0} { lappend netlist $net }
        }
        # in the refresh array, flip the order from one channel to the next, so each side's
        # top plate passes as much of the other side's bottom plates
        set netlist [lsort -command by_priority $netlist]
        if {$join eq "metal4" && $r % 2} { set netlist [lreverse $netlist] }
        foreach unit $topunits($r) {
            lassign $unit cx cy net
            set ty [expr {$cy + $plate3y + [u 1.5] + [u [slot $netlist $net]]}]
            set sx [expr {$cx + ($top4x1 + $top4x2) / 2}]
            rect metal4 [expr {$sx - 50}] $cy [expr {$sx + 50}] [expr {$ty + 70}]
            via via3 $sx $ty
            lappend stubx($net) $sx
        }
        foreach net $netlist {
            set ty [expr {$cy + $plate3y + [u 1.5] + [u [slot $netlist $net]]}]
            set xmax [lindex [lsort -integer $stubx($net)] end]
            unset stubx($net)
            rect metal3 [expr {$xjoin - 50}] [expr {$ty - 50}] [expr {$xmax + 70}] [expr {$ty + 50}]
            if {$join eq "metal2"} {
                via via2 $xjoin $ty
                track $net $ty $xjoin
            } else {
                via via3 $xjoin $ty
                rect metal4 [expr {$trunkx($net) - 50}] [expr {$ty - 50}] [expr {$xjoin + 50}] [expr {$ty + 50}]
                via via3 $trunkx($net) $ty
                touch $net $ty
            }
        }
    }

    # wire the bottom plates to metal2 tracks in the channel right of each column
    set ybelow [expr {$capy0 - $plate3y - [u 1.7]}]
    foreach c [lsort -integer [array names botunits]] {
        set netlist {}
        foreach unit $botunits($c) {
            set net [lindex $unit 2]
            if {[lsearch $netlist $net] < 0} { lappend netlist $net }
        }
        set cx [lindex $botunits($c) 0 0]
        foreach net $netlist {
            set tx [expr {$cx + $plate3x + [u 0.5] + [lsearch $netlist $net] * [u $pitch]}]
            set ytop $ybelow
            foreach unit $botunits($c) {
                lassign $unit ux uy unet
                if {$unet ne $net} continue
                rect metal3 [expr {$ux + $plate3x - 50}] [expr {$uy - 50}] [expr {$tx + 50}] [expr {$uy + 50}]
                via via2 $tx $uy
                set ytop [expr {max($ytop, $uy)}]
            }

            # bring the column down to its header track
            rect metal2 [expr {$tx - 40}] [expr {$ybelow - 40}] [expr {$tx + 40}] [expr {$ytop + 40}]
            via via2 $tx $ybelow
            rect metal3 [expr {$tx - 50}] [expr {$headery($net) - 50}] [expr {$tx + 50}] [expr {$ybelow + 50}]
            via via2 $tx $headery($net)
            lappend headerx($net) $tx
        }
    }
    foreach net $bottomnets {
        track $net $headery($net) [far_end $net $headerx($net)]
    }
    return [expr {$top + $plate3y + [u 4.5]}]
}

# Start the top cell
drc off
units internal
snap internal
load resamp

# Trunk and track order: clocks one trunk apart at one end, CTRL between the supplies, and
# each P net mirrored by its N net. VCMH's trunk reaches up to the auto-zero row and couples
# 16 fF to OUTN beside it against 1 fF to OUTP (doc/failures.md).
set nets [list PH1 - PH1E - PH1B - PH1EB - VSS CTRL VDD VINP CSP OUTP VBC XP VBP DP TAIL DN VBN \
    XN VCMH OUTN CSN VINN]
set x 0
foreach net $nets {
    if {$net ne "-"} { set trunkx($net) $x }
    incr x [u $trunkp]
}
set xrow [expr {$x + [u 3.0]}]

# Place the refresh trunks 2.5 um clear of every row that switches a refresh net
set widest 0
foreach row $rows {
    lassign $row well units
    set used 0
    foreach unit $units {
        foreach net [terminals [lindex [split $unit .] 0]] {
            if {[lsearch $refresh $net] >= 0} { set used 1 }
        }
    }
    if {$used} { set widest [expr {max($widest, [row_width $units])}] }
}
load resamp
set x [expr {$xrow + $widest + [u 1.5] + [u 2.5]}]
foreach net $refreshtrunks {
    if {$net ne "-"} { set trunkx($net) $x }
    incr x [u $trunkp]
}
set xrefresh [expr {$x - [u $trunkp] + [u 1.5]}]

# Draw the transistor rows
set rowboxes {}
set y 0
foreach row $rows {
    lassign $row well units bulk
    set y [expr {[draw_row $well $units $y $bulk] + [u 3.0]}]
}
set ytransistors $y

# Capacitor unit cell
set capcell [cap_cell $capw]

# Main array above the rows
set headers {CSP OUTP OUTN CSN}
draw_array $capgrid [expr {$xrow + [u 4.0]}] $ytransistors $headers $track [expr {$xrow - [u 1.5]}] metal2

# Refresh array right of its trunks, level with the refresh switches, headers below the rows.
# Each column holds units of one side, and the two header tracks are 2 um apart, because a
# coupling between CRTP and CRTN loads the outputs whenever the refresh switches are on.
set rtop [draw_array $refreshgrid [expr {$xrefresh + [u 5.5]}] [u -6.0] {CRTP CRTN} 2.0 $xrefresh metal4]

# Check that the refresh trunks and array keep clear of the rows beside them
foreach net $refresh {
    set rtop [expr {max($rtop, [lindex [lsort -integer $reach($net)] end] + [u 0.3])}]
}
foreach box $rowboxes {
    lassign $box x1 y1 x2 y2
    if {$y1 < $rtop && $x2 + [u 2.0] > $trunkx([lindex $refresh 0]) - [u $trunkw] / 2} {
        puts "resamp: a row reaches within 2 um of the refresh trunks"
        exit 1
    }
}

# Draw the trunks and label them
foreach net [array names reach] {
    set ys [lsort -integer $reach($net)]
    set tx $trunkx($net)
    set y1 [expr {[lindex $ys 0] - [u 0.3]}]
    set y2 [expr {[lindex $ys end] + [u 0.3]}]
    rect metal3 [expr {$tx - [u $trunkw] / 2}] $y1 [expr {$tx + [u $trunkw] / 2}] $y2
    box values [expr {$tx - 40}] [expr {$y2 - 80}] [expr {$tx + 40}] $y2
    label $net c metal3
    if {[lsearch $ports $net] >= 0} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}
foreach net [concat $ports $probes] {
    if {![info exists reach($net)]} { puts "resamp: net $net has no trunk"; exit 1 }
}

# Write the GDS
select top cell
puts "resamp: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
file mkdir build/gds
gds write build/gds/resamp.gds
puts "resamp: wrote build/gds/resamp.gds"
quit -noprompt
