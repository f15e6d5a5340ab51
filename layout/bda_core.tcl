# bda_core drawn from scratch: magic -dnull -noconsole -rcfile <kit magicrc> layout/bda_core.tcl

# Device sizes as the leaf schematics give them: MOS {w l ng}, resistors and MIMs {w l},
# npn13G2 arrays as a count of Nx=1 units. The DAC has 2^b unit cells for bit b.
set size {
    stage_units     10
    stage_cap       {19.5 24}
    stage_res       {2 2.8}
    stage_pulldown  {4 0.45 1}
    stage_stop      {4 1.6}
    ref_units       14
    ref_base_res    {2 2.75}
    ref_dac_res     {8 4.35}
    ref_cap         {18.3 18.3}
    steer           {640 0.45 8}
    dac_steer       {240 0.45 3}
    mirror_in       {30 1 6}
    bank            {1340 1 20}
    dac_bits        4
    dac_unit        {10 1 1}
    dac_to_sum      {8 0.45 1}
    dac_to_bank     {8 0.45 1}
    code_inv_p      {2 0.45 1}
    code_inv_n      {1 0.45 1}
    sum_off         {4 0.45 1}
    nor_p           {4 0.45 1}
    nor_n           {1 0.45 1}
    mirror_cap      {25.8 25.8}
    header          {1200 0.45 30}
    driver_p        {{2 0.45 1} {8 0.45 2} {40 0.45 8}}
    driver_n        {{1 0.45 1} {4 0.45 1} {20 0.45 4}}
    header_cap      {51.6 51.6}
    keeper          {0.5 19}
}

set gds_out build/layout/bda_core.gds

proc size {key {index {}}} {
    set value [dict get $::size $key]
    if {$index ne {}} { set value [lindex $value $index] }
    return $value
}

# finger width, length and count of a {w l ng} entry
proc fingers {entry} {
    lassign $entry w l ng
    return [list [expr {$w / double($ng)}] $l $ng]
}

# ---------------------------------------------------------------------------------------------
# drawing helpers: um on the 5 nm grid, drawn through the current half turn
set ::turn 1

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc place_box {x1 y1 x2 y2} {
    set t $::turn
    set xa [expr {$t * $x1}]; set xb [expr {$t * $x2}]
    set ya [expr {$t * $y1}]; set yb [expr {$t * $y2}]
    if {$xa > $xb} { lassign [list $xb $xa] xa xb }
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box values [g $xa] [g $ya] [g $xb] [g $yb]
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
}

# kit npn13G2 unit with its emitter at (x, y), collector up or down
proc npn {x y up} {
    set orient [expr {$up ? 0 : "v"}]
    if {$::turn < 0} { set orient [expr {$up ? 180 : "h"}] }
    place_box $x $y $x $y
    getcell npn13G2 $orient child 0 0
}

set ::metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set ::cuts {via1 via2 via3 via4 via5 via6}

# via between metal level and level + 1 over a rectangle, both metals painted
proc via {level x1 y1 x2 y2} {
    rect [lindex $::metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    rect [lindex $::metals $level] $x1 $y1 $x2 $y2
    rect [lindex $::cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    # TopVia1 needs 0.42 of TopMetal1 around its cut
    if {$level == 5} {
        rect metal6 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} { via $level $x1 $y1 $x2 $y2 }
}

# ---------------------------------------------------------------------------------------------
# devices

# Thick-oxide MOS row: vertical gates of length l over a w high diffusion with its lower left
# corner at (x, y). strips names the net of each source and drain strip, gates the net of each
# finger; neighbouring fingers on one net share a contacted poly bar on the given side.
# Returns the strips as {x net} and the gate bars as {x1 x2 net} with the bar's y span.
proc fets {kind x y w l strips gates {side top}} {
    set diff [expr {$kind eq "p" ? "hvpdiff" : "hvndiff"}]
    set cont [expr {$kind eq "p" ? "hvpdc" : "hvndc"}]
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} { error "fets: [llength $strips] strips for $nf gates" }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + 0.15 + $i * ($l + 0.38)}] }
    rect $diff $x $y [expr {[lindex $xs end] + 0.15}] [expr {$y + $w}]
    set out {}
    foreach xc $xs net $strips {
        rect $cont [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$y + $w - 0.07}]
        rect metal1 [expr {$xc - 0.08}] [expr {$y + 0.02}] [expr {$xc + 0.08}] [expr {$y + $w - 0.02}]
        lappend out [list $xc $net]
    }
    set yb [expr {$side eq "top" ? $y + $w + 0.18 : $y - 0.48}]
    set bars {}
    set start 0
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {[lindex $xs $i] + 0.19}]
        rect poly $gx [expr {$y - 0.18}] [expr {$gx + $l}] [expr {$y + $w + 0.18}]
        set net [lindex $gates $i]
        if {$i == $nf - 1 || [lindex $gates [expr {$i + 1}]] ne $net} {
            set x1 [expr {[lindex $xs $start] + 0.19}]
            set x2 [expr {$gx + $l}]
            gate_bar $x1 $x2 $yb
            lappend bars [list $x1 $x2 $net]
            set start [expr {$i + 1}]
        }
    }
    return [dict create strips $out bars $bars bar [list $yb [expr {$yb + 0.3}]] \
        y1 $y y2 [expr {$y + $w}] x1 $x x2 [expr {[lindex $xs end] + 0.15}]]
}

# contacted poly bar 0.3 high from y up, with Metal1 over it
proc gate_bar {x1 x2 y} {
    rect poly $x1 $y $x2 [expr {$y + 0.3}]
    rect pc [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y + 0.02}] [expr {$x2 - 0.02}] [expr {$y + 0.28}]
}

# substrate (p, hp for thick oxide) or well (n) tie with its contact and Metal1
proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {p psubdiff hp hvpsubdiff n hvnsubdiff} $kind]
    set cont [dict get {p psc hp hvpsc n hvnsc} $kind]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# MIM w by l with its lower left corner at (x, y): Metal5 bottom plate 0.6 larger all round,
# top plate contact 0.2 inside the MIM
proc mim {x y w l} {
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
}

# p+ poly resistor w wide with its body l long running up from (x, y). Each contact head is
# 0.43 long and carries Metal1 centred 0.28 beyond the body. Returns the two head centres.
proc rppd {x y w l} {
    rect poly $x [expr {$y - 0.43}] [expr {$x + $w}] $y
    rect pres $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect poly $x [expr {$y + $l}] [expr {$x + $w}] [expr {$y + $l + 0.43}]
    set heads [list [expr {$y - 0.28}] [expr {$y + $l + 0.28}]]
    foreach yc $heads {
        rect pc [expr {$x + 0.07}] [expr {$yc - 0.08}] [expr {$x + $w - 0.07}] [expr {$yc + 0.08}]
        rect metal1 [expr {$x + 0.02}] [expr {$yc - 0.13}] [expr {$x + $w - 0.02}] [expr {$yc + 0.13}]
    }
    return $heads
}

# the same resistor lying down, its body running right from (x, y)
proc rppd_across {x y w l} {
    rect poly [expr {$x - 0.43}] $y $x [expr {$y + $w}]
    rect pres $x $y [expr {$x + $l}] [expr {$y + $w}]
    rect poly [expr {$x + $l}] $y [expr {$x + $l + 0.43}] [expr {$y + $w}]
    set heads [list [expr {$x - 0.28}] [expr {$x + $l + 0.28}]]
    foreach xc $heads {
        rect pc [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$y + $w - 0.07}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y + 0.02}] [expr {$xc + 0.13}] [expr {$y + $w - 0.02}]
    }
    return $heads
}

# Salicided n+ poly resistor w wide with its body l long running right from (x, y). Each head
# is head long and contacted over its whole area, so that a via stack or a bar can sit on it.
proc rsil_across {x y w l head} {
    rect poly [expr {$x - $head}] $y $x [expr {$y + $w}]
    rect nres $x $y [expr {$x + $l}] [expr {$y + $w}]
    rect poly [expr {$x + $l}] $y [expr {$x + $l + $head}] [expr {$y + $w}]
    foreach x1 [list [expr {$x - $head}] [expr {$x + $l}]] {
        rect pc [expr {$x1 + 0.2}] [expr {$y + 0.07}] [expr {$x1 + $head - 0.2}] [expr {$y + $w - 0.07}]
        rect metal1 [expr {$x1 + 0.15}] [expr {$y + 0.02}] [expr {$x1 + $head - 0.15}] [expr {$y + $w - 0.02}]
    }
}

# ---------------------------------------------------------------------------------------------
# rails: each MOS strip reaches the Metal2 rail of its net on a Metal1 extension with a via,
# each gate bar reaches the Metal3 rail of its net on a Metal2 riser

proc strips_to_rails {row rails {skip {}}} {
    set ydev [dict get $row y1]
    set ytop [dict get $row y2]
    foreach strip [dict get $row strips] {
        lassign $strip x net
        if {$net in $skip} continue
        if {![dict exists $rails $net]} { error "no rail for strip net $net" }
        lassign [dict get $rails $net] y1 y2
        if {$y2 < $ydev} {
            rect metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] [expr {$ydev + 0.1}]
        } else {
            rect metal1 [expr {$x - 0.08}] [expr {$ytop - 0.1}] [expr {$x + 0.08}] $y2
        }
        via 1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

proc gates_to_rails {row rails {skip {}}} {
    lassign [dict get $row bar] yb1 yb2
    foreach bar [dict get $row bars] {
        lassign $bar x1 x2 net
        if {$net in $skip} continue
        if {![dict exists $rails $net]} { error "no rail for gate net $net" }
        lassign [dict get $rails $net] y1 y2
        set x [expr {($x1 + $x2) / 2.0}]
        via 1 [expr {$x - 0.18}] [expr {$yb1 + 0.02}] [expr {$x + 0.18}] [expr {$yb2 - 0.02}]
        if {$y1 > $yb2} {
            rect metal2 [expr {$x - 0.13}] $yb1 [expr {$x + 0.13}] $y2
        } else {
            rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $yb2
        }
        via 2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    }
}

# ---------------------------------------------------------------------------------------------
# npn13G2 arrays

# Kit units in rows that share their rings, a dummy at each end of every row. Rows alternate
# collector up and collector down from the top, so each row pair shares a base or a collector
# strip on Metal2. The outer ring gets substrate contacts and the dummies are tied to it.
# Without buses the caller wires every unit's collector and base itself.
proc npn_array {x0 ytop rows active {buses 1}} {
    if {$rows % 2} { error "npn_array: rows must pair up" }
    set cols [expr {$active + 2}]
    set xs {}
    for {set c 0} {$c < $cols} {incr c} { lappend xs [expr {$x0 + 3.15 + 5.8 * $c}] }
    set ys {}
    set y [expr {$ytop - 3.58}]
    for {set r 0} {$r < $rows} {incr r} {
        lappend ys $y
        set y [expr {$y - ($r % 2 ? 6.66 : 5.76)}]
    }
    set ybot [expr {[lindex $ys end] - 3.58}]
    set xend [expr {[lindex $xs end] + 3.15}]
    set emitters {}
    for {set r 0} {$r < $rows} {incr r} {
        foreach x $xs { npn $x [lindex $ys $r] [expr {$r % 2 == 0}] }
        foreach x [lrange $xs 1 $active] { lappend emitters [list $x [lindex $ys $r]] }
    }

    set xa [expr {[lindex $xs 1] - 0.975}]
    set xb [expr {[lindex $xs $active] + 0.975}]
    # Strips and their vias start 1.03 from the emitters: the kit cell's emitter pad on Metal2
    # reaches 0.785 from the emitter on the base side and 0.77 on the collector side, and both
    # it and a strip are wider than 0.39 over a run of 1.85, which asks 0.24 of space (M2.e)
    set e 1.03
    set collectors [list [list [expr {[lindex $ys 0] + $e}] [expr {[lindex $ys 0] + 2.9}]]]
    set bases {}
    for {set r 0} {$r < $rows - 1} {incr r} {
        set strip [list [expr {[lindex $ys [expr {$r + 1}]] + $e}] [expr {[lindex $ys $r] - $e}]]
        if {$r % 2 == 0} { lappend bases $strip } else { lappend collectors $strip }
    }
    lappend collectors [list [expr {[lindex $ys end] - 2.9}] [expr {[lindex $ys end] - $e}]]

    # Buses with vias straight onto each unit's collector and base bars: no Metal1 between the
    # bars, so the buses do not run over the shared rings
    if {$buses} {
        foreach strip [concat $collectors $bases] {
            lassign $strip y1 y2
            rect metal2 $xa $y1 $xb $y2
        }
        for {set r 0} {$r < $rows} {incr r} {
            set yc [lindex $ys $r]
            set s [expr {$r % 2 ? -1 : 1}]
            foreach xc [lrange $xs 1 $active] {
                via 1 [expr {$xc - 0.85}] [expr {$yc + $s * $e}] [expr {$xc + 0.85}] [expr {$yc + $s * 1.25}]
                via 1 [expr {$xc - 0.8}] [expr {$yc - $s * $e}] [expr {$xc + 0.8}] [expr {$yc - $s * 1.25}]
            }
        }
    }

    # substrate contacts round the outer ring
    foreach {x1 y1 x2 y2} [list $x0 $ybot [expr {$x0 + 0.5}] $ytop \
            [expr {$xend - 0.5}] $ybot $xend $ytop \
            $x0 $ybot $xend [expr {$ybot + 0.5}] \
            $x0 [expr {$ytop - 0.5}] $xend $ytop] {
        rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
        rect metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }

    # dummies: collector, emitter and base tied to the ring
    foreach c [list 0 [expr {$cols - 1}]] side {-1 1} {
        set xc [lindex $xs $c]
        set xi [expr {$xc + $side * 1.2}]
        rect metal1 [expr {$xc + $side * 3.1}] [expr {$ybot + 0.12}] $xi [expr {$ytop - 0.12}]
        for {set r 0} {$r < $rows} {incr r} {
            set yc [lindex $ys $r]
            set s [expr {$r % 2 ? -1 : 1}]
            rect metal1 $xi [expr {$yc + $s * 1.02}] [expr {$xc - $side * 0.9}] [expr {$yc + $s * 1.26}]
            rect metal1 $xi [expr {$yc - $s * 1.01}] [expr {$xc - $side * 0.9}] [expr {$yc - $s * 1.25}]
            rect metal1 $xi [expr {$yc - 0.3}] $xc [expr {$yc + 0.3}]
        }
    }
    return [dict create xs $xs ys $ys x1 $x0 x2 $xend y1 $ybot y2 $ytop xa $xa xb $xb \
        collectors $collectors bases $bases emitters $emitters]
}

proc array_height {rows} {
    set h 7.16
    for {set r 0} {$r < $rows - 1} {incr r} { set h [expr {$h + ($r % 2 ? 6.66 : 5.76)}] }
    return $h
}

# ---------------------------------------------------------------------------------------------
# floorplan of a stage row, left to right: port strap, base cap, base resistor, base stop, base
# bar, the array, the collector bar under the other port's strap. The stop's far head lies
# under the base bar.
set stage_rows 2
set stop_head 1.2

proc plan_stage_row {} {
    uplevel #0 {
        set rows $stage_rows
        set active [expr {[size stage_units] / $rows}]
        if {$active * $rows != [size stage_units]} { error "stage units do not fill $rows rows" }
        lassign [size stage_cap] cap_w cap_l
        lassign [size stage_res] res_w res_l
        lassign [size stage_stop] stop_w stop_l
        set array_w [expr {5.8 * ($active + 2) + 0.5}]
        set W [expr {4.5 + $cap_w + 0.6 + 0.5 + $res_w + 0.8 + $stop_head + $stop_l + 2.0 + $array_w + 2.6}]
        set xL [expr {-$W / 2.0}]
        set xR [expr {$W / 2.0}]
        set cap_x [expr {$xL + 4.5}]
        set cap_edge [expr {$cap_x + $cap_w + 0.6}]
        set res_x [expr {$cap_edge + 0.5}]
        set stop_x [expr {$res_x + $res_w + 0.8 + $stop_head}]
        set base_bar [expr {$stop_x + $stop_l}]
        set array_x [expr {$base_bar + 2.0}]
        set array_x2 [expr {$array_x + $array_w}]
        set array_top [expr {0.8 + [array_height $rows]}]
        set coll_bar [expr {$array_x2 + 0.6}]

        # The cap is centred on the array where it fits. A taller one stands on the array's
        # bottom edge, because below it lies the other half's array.
        set cap_y1 [expr {max(0.8, (0.8 + $array_top - $cap_l) / 2.0)}]
        set cap_y2 [expr {$cap_y1 + $cap_l}]
    }
}

# Level A, above the stage: Metal2 rails over the array, then the Metal3 gate rails, then the
# bank and DAC steering rows side by side at the right edge. The gate rails lie under the rows
# so that the mirror array can stand beside them. ON stops just past the ON_R riser, which
# leaves the steering gates free to come down onto ONB.
proc plan_level_a {} {
    uplevel #0 {
        set rail_base [expr {$array_top + 1.1}]
        set rail_a {}
        set k 0
        foreach net {SUM VREF VDD BANK C} {
            lappend rail_a $net [expr {$rail_base + 0.7 * $k}]
            incr k
        }
        set gate_a [expr {[dict get $rail_a C] + 0.7}]
        set row_a [expr {$gate_a + 1.9}]
        set steer_w [expr {max([lindex [fingers [size steer]] 0], [lindex [fingers [size dac_steer]] 0])}]
        set ::rails_a {}
        foreach {net y} $rail_a { dict set ::rails_a $net [list $y [expr {$y + 0.4}]] }
        dict set ::rails_a ONB [list $gate_a [expr {$gate_a + 0.4}]]
        dict set ::rails_a ON [list [expr {$gate_a + 0.8}] [expr {$gate_a + 1.2}]]
    }
}

# ---------------------------------------------------------------------------------------------
# one half: stage row, reference array, steering and bias switch, header

proc stage_row {} {
    global xL xR cap_x cap_w cap_y1 cap_y2 cap_edge res_x res_w res_l stop_x stop_w stop_l stop_head \
        base_bar array_x array_top coll_bar rows active
    set a [npn_array $array_x $array_top $rows $active]
    set yc [expr {([dict get $a y1] + [dict get $a y2]) / 2.0}]

    # base: strips to the bar
    set ys {}
    foreach strip [dict get $a bases] {
        lassign $strip y1 y2
        rect metal2 $base_bar $y1 [dict get $a xa] $y2
        lappend ys $y1 $y2
    }
    lassign [rppd $res_x [expr {$yc + 2.0}] $res_w $res_l] y_vb y_base
    lappend ys [expr {$y_base + 0.3}]
    set ys [lsort -real $ys]
    rect metal2 $base_bar [lindex $ys 0] [expr {$base_bar + $stop_head}] [lindex $ys end]

    # base stop: far head straight under the bar, near head stacked up to the cap's bottom plate
    set ys1 [expr {$yc - $stop_w / 2.0}]
    set ys2 [expr {$yc + $stop_w / 2.0}]
    rsil_across $stop_x $ys1 $stop_w $stop_l $stop_head
    via 1 [expr {$base_bar + 0.15}] [expr {$ys1 + 0.02}] [expr {$base_bar + $stop_head - 0.15}] [expr {$ys2 - 0.02}]
    stack 1 5 [expr {$stop_x - $stop_head + 0.15}] [expr {$ys1 + 0.02}] [expr {$stop_x - 0.15}] [expr {$ys2 - 0.02}]
    mim $cap_x $cap_y1 $cap_w [expr {$cap_y2 - $cap_y1}]
    rect metal5 [expr {$cap_edge - 1.0}] [expr {$ys1 + 0.02}] [expr {$stop_x - 0.15}] [expr {$ys2 - 0.02}]

    # input: top plate out to the port strap at the left edge
    rect metal6 $xL [expr {$cap_y1 + 0.2}] [expr {$cap_x + 0.2}] [expr {$cap_y2 - 0.2}]

    # base feed resistor: near end to the bar, far end (VREF) on Metal3 up to its rail
    via 1 [expr {$res_x + $res_w - 0.4}] [expr {$y_base - 0.13}] [expr {$res_x + $res_w - 0.02}] [expr {$y_base + 0.13}]
    rect metal2 [expr {$res_x + $res_w - 0.4}] [expr {$y_base - 0.13}] [expr {$base_bar + 0.5}] [expr {$y_base + 0.3}]
    stack 1 3 [expr {$res_x + 0.02}] [expr {$y_vb - 0.2}] [expr {$res_x + 0.42}] [expr {$y_vb + 0.2}]
    lassign [dict get $::rails_a VREF] r1 r2
    rect metal3 [expr {$res_x + 0.02}] [expr {$y_vb - 0.2}] [expr {$res_x + 0.42}] $r2
    via 2 [expr {$res_x + 0.02}] $r1 [expr {$res_x + 0.42}] $r2

    # pull-down on the far end, gate on a Metal3 riser to its rail
    lassign [fingers [size stage_pulldown]] w l nf
    set y2 [expr {$y_vb - 1.1}]
    set pd [fets n $res_x [expr {$y2 - $w}] $w $l [lrepeat [expr {$nf + 1}] X] [lrepeat $nf ONB] bottom]
    set xs [lmap s [dict get $pd strips] {lindex $s 0}]
    foreach x $xs i [lsearch -all $xs *] {
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.08}] [expr {$y2 - 0.1}] [expr {$x + 0.08}] [expr {$y_vb - 0.1}]
        } else {
            rect metal1 [expr {$x - 0.08}] [expr {$y2 - $w + 0.5}] [expr {[dict get $pd x2] + 0.5}] [expr {$y2 - $w + 0.8}]
        }
    }
    set xt [expr {[dict get $pd x2] + 0.4}]
    tap hp $xt [expr {$y2 - $w}] [expr {$xt + 0.4}] $y2
    rect metal1 $xt [expr {$y2 - $w + 0.4}] [expr {$array_x + 0.38}] [expr {$y2 - $w + 0.8}]
    lassign [dict get $pd bar] yb1 yb2
    set xg [expr {$res_x + 1.05}]
    via 1 [expr {$res_x + 0.44}] [expr {$yb1 + 0.02}] [expr {$res_x + 0.7}] [expr {$yb2 - 0.02}]
    rect metal2 [expr {$res_x + 0.44}] $yb1 [expr {$xg + 0.3}] $yb2
    via 2 $xg $yb1 [expr {$xg + 0.3}] $yb2
    lassign [dict get $::rails_a ONB] r1 r2
    rect metal3 $xg $yb1 [expr {$xg + 0.3}] $r2

    # emitters: a Metal3 band over each row's emitter pads, the bands joined by a spine over the
    # right dummies and taken out to the right edge between the collector stacks. The bands
    # leave the collector and base strips uncovered to keep them off the emitter.
    set x2 [dict get $a x2]
    set ys [dict get $a ys]
    foreach y $ys {
        rect metal3 [expr {[dict get $a xa] - 0.2}] [expr {$y - 0.9}] [expr {$x2 - 0.2}] [expr {$y + 0.9}]
    }
    rect metal3 [expr {$x2 - 2.0}] [expr {[lindex $ys end] - 0.9}] [expr {$x2 - 0.2}] [expr {[lindex $ys 0] + 0.9}]
    set ye [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    rect metal3 [expr {$x2 - 2.0}] [expr {$ye - 1.0}] $xR [expr {$ye + 1.0}]
    foreach e [dict get $a emitters] {
        lassign $e x y
        via 2 [expr {$x - 0.82}] [expr {$y - 0.66}] [expr {$x + 0.82}] [expr {$y + 0.66}]
    }

    # collectors: strips to the bar, each stacked up to the port strap
    set ys {}
    foreach strip [dict get $a collectors] {
        lassign $strip y1 y2
        rect metal2 [dict get $a xb] $y1 [expr {$coll_bar + 1.5}] $y2
        stack 2 6 $coll_bar [expr {$y1 + 0.1}] [expr {$coll_bar + 1.5}] [expr {$y2 - 0.1}]
        lappend ys $y1 $y2
    }
    set ys [lsort -real $ys]
    rect metal2 $coll_bar [lindex $ys 0] [expr {$coll_bar + 1.5}] [lindex $ys end]
    rect metal6 [expr {$coll_bar - 0.45}] [expr {-($cap_y2 - 0.2)}] $xR [lindex $ys end]
    return [dict create array $a yc $yc ye $ye]
}

# Steering pfets of one half over the level A rails, all gated by ONB: the bank into the
# reference collectors (BANK to C) in two halves, then the DAC sum into the reference (SUM to
# VREF). A well tie between every two rows and at both ends keeps every finger within 20 um of
# a tie (LU.a). The rails run from the supply spine at the left edge to the rows.
proc level_a {} {
    global xL xR row_a steer_w
    set rails $::rails_a
    lassign [dict get $rails VDD] v1 v2

    lassign [fingers [size steer]] w l nf
    set rows {}
    foreach n [list [expr {$nf / 2}] [expr {$nf - $nf / 2}]] { lappend rows [list $w $l $n {BANK C}] }
    lassign [fingers [size dac_steer]] w l nf
    lappend rows [list $w $l $nf {SUM VREF}]
    set width 0.4
    foreach row $rows {
        lassign $row w l n
        set width [expr {$width + 2.1 + $n * ($l + 0.38)}]
    }
    set x [expr {$xR - 2.2 - $width}]
    set x1 [expr {$x - 0.62}]
    if {$x1 < $::cap_edge + 0.6} { error "steering rows run into the base cap" }
    set ties [list $x]
    foreach row $rows {
        lassign $row w l n nets
        set strips {}
        for {set i 0} {$i <= $n} {incr i} { lappend strips [lindex $nets [expr {$i % 2}]] }
        set f [fets p [expr {$x + 1.1}] $row_a $w $l $strips [lrepeat $n ONB]]
        strips_to_rails $f $rails
        gates_to_rails $f $rails
        set x [expr {[dict get $f x2] + 0.7}]
        lappend ties $x
    }
    set ::level_a_x1 $x1
    foreach xt $ties {
        tap n $xt $row_a [expr {$xt + 0.4}] [expr {$row_a + $steer_w}]
        rect metal1 [expr {$xt + 0.05}] $v1 [expr {$xt + 0.35}] [expr {$row_a + 0.1}]
        via 1 [expr {$xt + 0.05}] $v1 [expr {$xt + 0.35}] $v2
    }
    rect nwell $x1 [expr {$row_a - 0.62}] [expr {$x + 1.02}] [expr {$row_a + $steer_w + 0.62}]

    set x2 [expr {$x + 0.4}]
    foreach net {SUM VREF VDD BANK C} {
        lassign [dict get $rails $net] y1 y2
        rect metal2 [expr {$xL + 1.0}] $y1 $x2 $y2
    }

    # gate rails from the left edge, where ON and ONB are labelled
    foreach net {ONB ON} x_end [list $x2 [expr {-$::x_on_r + 0.75}]] {
        lassign [dict get $rails $net] y1 y2
        rect metal3 $xL $y1 $x_end $y2
    }
    return [dict create x2 $x2]
}

# Vertical plan of the upper half, which the lower half follows: level A with the mirror array
# beside its rows, the logic with the DAC, the header rails and row, and the outer edge with the
# supply steps. The reference block in the lower half is as wide as the core, so it starts
# above level A. The header's keeper lies under its rails, so the DAC row keeps 2 um clear of
# them.
proc plan_vertical {} {
    uplevel #0 {
        set mirror_y [expr {$row_a + 0.5}]
        set ref_y [expr {$row_a + $steer_w + 3.5}]
        set logic_y [expr {max($mirror_y + [mirror_height] + 0.7, $row_a + $steer_w + 2.5)}]
        set hdr_vc [expr {max($logic_y + [logic_height] + 2.0, $ref_y + [reference_height] + 3.0, \
            max($array_top, $cap_y2 + 0.6) + 0.9 + [lindex [size header_cap] 1])}]
        set hdr_row [expr {$hdr_vc + 4.0}]
        set band_top [expr {max($hdr_vc + 9.0 + [lindex [fingers [size header]] 0], \
            $hdr_vc + 8.5 + [lindex [size mirror_cap] 1], \
            $hdr_vc + 8.5 + [lindex [size ref_cap] 1])}]
    }
}

# header: the big pfet on VC and VDD rails with its driver chain beside it, the decoupling MIM
# over level A and the keeper under the rails
proc header {} {
    global xL xR hdr_vc hdr_row
    lassign [fingers [size header]] w l nf
    set rails [dict create VC [list $hdr_vc [expr {$hdr_vc + 1.7}]] VDD [list [expr {$hdr_vc + 2.2}] [expr {$hdr_vc + 3.4}]]]
    set x0 [expr {$xL + 1.9}]

    # the header pfet in two halves with a well tie between them, ties at both ends and a tie
    # along the top
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$i % 2 ? "VC" : "VDD"}] }
    set n1 [expr {$nf / 2}]
    set mh [fets p $x0 $hdr_row $w $l [lrange $strips 0 $n1] [lrepeat $n1 GATE]]
    set xm [expr {[dict get $mh x2] + 0.7}]
    set mh2 [fets p [expr {$xm + 1.1}] $hdr_row $w $l [lrange $strips 0 [expr {$nf - $n1}]] [lrepeat [expr {$nf - $n1}] GATE]]
    set x2 [dict get $mh2 x2]
    lassign [dict get $mh bar] b1 b2
    rect metal1 [expr {[dict get $mh x2] - 0.36}] [expr {$b1 + 0.02}] [expr {$xm + 1.46}] [expr {$b2 - 0.02}]
    tap n $xm $hdr_row [expr {$xm + 0.4}] [expr {$hdr_row + $w}]
    set yt [expr {$hdr_row + $w + 1.1}]
    tap n [expr {$x0 - 1.1}] $hdr_row [expr {$x0 - 0.7}] [expr {$yt + 0.4}]
    tap n [expr {$x2 + 0.7}] $hdr_row [expr {$x2 + 1.1}] [expr {$yt + 0.4}]
    tap n [expr {$x0 - 1.1}] $yt [expr {$x2 + 1.1}] [expr {$yt + 0.4}]
    rect nwell [expr {$x0 - 1.72}] [expr {$hdr_row - 0.62}] [expr {$x2 + 1.72}] [expr {$yt + 1.02}]
    foreach {net y1 y2} [concat VC [dict get $rails VC] VDD [dict get $rails VDD]] {
        rect metal2 [expr {$x0 - 1.1}] $y1 [expr {$x2 + 1.1}] $y2
    }
    strips_to_rails $mh $rails
    strips_to_rails $mh2 $rails
    lassign [dict get $rails VDD] y1 y2
    foreach xt [list [expr {$x0 - 1.1}] $xm [expr {$x2 + 0.7}]] {
        rect metal1 [expr {$xt + 0.05}] $y1 [expr {$xt + 0.35}] [expr {$hdr_row + 0.1}]
        via 1 [expr {$xt + 0.05}] $y1 [expr {$xt + 0.35}] $y2
    }

    # driver chain ON -> N1 -> N2 -> GATE right of the header: nfets below, pfets above, their
    # strips meeting on Metal2 rails in the gap and their gates joined over the rows on Metal3
    set xd [expr {$x2 + 2.4}]
    set yn [expr {$hdr_row + 2.0}]
    set gap [dict create VSS 0.7 N1 1.4 N2 2.1 GATE 2.8 VDD 3.5]
    set wn_max 0; set wp_max 0
    foreach n [size driver_n] p [size driver_p] {
        set wn_max [expr {max($wn_max, [lindex [fingers $n] 0])}]
        set wp_max [expr {max($wp_max, [lindex [fingers $p] 0])}]
    }
    set yg [expr {$yn + $wn_max}]
    set drails {}
    dict for {net dy} $gap { dict set drails $net [list [expr {$yg + $dy}] [expr {$yg + $dy + 0.4}]] }
    set yp [expr {$yg + 4.6}]
    set x $xd
    foreach n [size driver_n] p [size driver_p] in {ON N1 N2} out {N1 N2 GATE} {
        lassign [fingers $n] wn ln nfn
        lassign [fingers $p] wp lp nfp
        set sn {}; for {set i 0} {$i <= $nfn} {incr i} { lappend sn [expr {$i % 2 ? $out : "VSS"}] }
        set sp {}; for {set i 0} {$i <= $nfp} {incr i} { lappend sp [expr {$i % 2 ? $out : "VDD"}] }
        set fn [fets n $x $yn $wn $ln $sn [lrepeat $nfn $in] bottom]
        set fp [fets p $x $yp $wp $lp $sp [lrepeat $nfp $in] top]
        strips_to_rails $fn $drails
        strips_to_rails $fp $drails
        set xm [expr {$x + 0.6}]
        foreach f [list $fn $fp] {
            lassign [dict get $f bar] b1 b2
            via 1 [expr {$xm - 0.18}] [expr {$b1 + 0.02}] [expr {$xm + 0.18}] [expr {$b2 - 0.02}]
            via 2 [expr {$xm - 0.18}] [expr {$b1 - 0.05}] [expr {$xm + 0.18}] [expr {$b2 + 0.05}]
        }
        lassign [dict get $fn bar] b1 b2
        lassign [dict get $fp bar] t1 t2
        if {$in ne "ON"} {
            rect metal3 [expr {$xm - 0.15}] $b1 [expr {$xm + 0.15}] $t2
            lassign [dict get $drails $in] r1 r2
            via 2 [expr {$xm - 0.15}] $r1 [expr {$xm + 0.15}] $r2
        } else {
            rect metal3 [expr {$xm - 0.15}] $b1 [expr {$xm + 0.15}] $t2
            set x_on $xm
            set y_on $t2
        }
        set x [expr {max([dict get $fn x2], [dict get $fp x2]) + 1.0}]
    }
    set xd2 [expr {$x - 1.0}]
    tap n [expr {$xd2 + 0.5}] $yp [expr {$xd2 + 0.9}] [expr {$yp + $wp_max}]
    lassign [dict get $drails VDD] r1 r2
    rect metal1 [expr {$xd2 + 0.55}] $r1 [expr {$xd2 + 0.85}] [expr {$yp + 0.1}]
    via 1 [expr {$xd2 + 0.55}] $r1 [expr {$xd2 + 0.85}] $r2
    rect nwell [expr {$x2 + 1.0}] [expr {$yp - 0.62}] [expr {$xd2 + 1.52}] [expr {$yp + $wp_max + 0.62}]

    # substrate tie under the nfets, on the VSS spine
    tap hp $xd [expr {$yn - 1.8}] [expr {$xd2 + 0.3}] [expr {$yn - 1.4}]
    rect metal1 $xd [expr {$yn - 1.78}] [expr {$::xR - 0.6}] [expr {$yn - 1.42}]
    stack 1 4 [expr {$::xR - 1.6}] [expr {$yn - 1.78}] [expr {$::xR - 0.6}] [expr {$yn - 1.42}]
    dict for {net r} $drails {
        lassign $r y1 y2
        rect metal2 [expr {$xd - 0.3}] $y1 [expr {$xd2 + ($net eq "VDD" ? 0.9 : 0.3)}] $y2
    }
    return [dict create mh $mh2 rails $rails drails $drails x0 $x0 x2 $x2 xd $xd xd2 $xd2 \
        x_on $x_on y_on $y_on yn $yn yp $yp]
}

# decoupling MIM, reference MIM, keeper, and the supply and control spines of one half
proc half_rest {hdr stage} {
    global xL xR array_x hdr_vc band_top

    # header decoupling: Metal5 (VSS) over level A and the mirror, top plate (VC) to the left
    # gap, where the header's VC rail comes up, and out to the right edge
    lassign [size header_cap] w l
    set cx [expr {$xR - 0.9 - $w}]
    set cy [expr {$hdr_vc + 1.2 - 0.6 - $l}]
    mim $cx $cy $w $l
    set xs [expr {$cx - 3.6}]
    if {$xs < $xL + 2.9} { error "header cap leaves no room for the VC stack beside it" }
    lassign [dict get $hdr rails VC] y1 y2
    stack 2 6 $xs $y1 [expr {$xs + 2.5}] $y2
    rect metal6 $xs [expr {$y2 - 3.0}] [expr {$cx + 1.0}] [expr {$y2 + 0.45}]
    rect metal6 [expr {$cx + $w - 1.0}] [expr {$cy + 20.0}] $xR [expr {$cy + 24.0}]

    # keeper from the VC rail to VDD, lying under the rails: its VDD end right of the big pfet,
    # its VC end up to the rail on Metal2 between the pfet's strips
    lassign [size keeper] kw kl
    set xk [expr {[dict get $hdr x2] + 1.13 - $kl}]
    set yk [expr {$hdr_vc - 1.0 - $kw}]
    lassign [rppd_across $xk $yk $kw $kl] x_vc x_vdd
    lassign [dict get $hdr rails VC] r1 r2
    via 1 [expr {$x_vc - 0.13}] [expr {$yk + 0.02}] [expr {$x_vc + 0.13}] [expr {$yk + $kw - 0.02}]
    rect metal2 [expr {$x_vc - 0.13}] [expr {$yk + 0.02}] [expr {$x_vc + 0.13}] $r2
    lassign [dict get $hdr rails VDD] r1 r2
    rect metal1 [expr {$x_vdd - 0.13}] [expr {$yk + 0.02}] [expr {$x_vdd + 0.13}] $r2
    via 1 [expr {$x_vdd - 0.13}] $r1 [expr {$x_vdd + 0.13}] $r2

    # reference MIM over the driver, top plate (VREF) fed on Metal4 from the level A rail
    lassign [size ref_cap] w l
    set rx [expr {$xR - 0.9 - $w}]
    set ry [expr {$hdr_vc + 3.6}]
    mim $rx $ry $w $l
    set xv [expr {$array_x - 1.2}]
    lassign [dict get $::rails_a VREF] v1 v2
    stack 2 4 $xv $v1 [expr {$xv + 0.6}] $v2
    rect metal4 $xv $v1 [expr {$xv + 0.6}] [expr {$ry + 1.0}]
    set xs2 [expr {$rx - 4.0}]
    rect metal4 $xv [expr {$ry + 0.4}] [expr {$xs2 + 1.5}] [expr {$ry + 1.0}]
    stack 4 6 $xs2 [expr {$ry + 0.4}] [expr {$xs2 + 1.5}] [expr {$ry + 2.0}]
    rect metal6 [expr {$xs2 - 0.45}] [expr {$ry + 0.4}] [expr {$rx + 1.0}] [expr {$ry + 2.45}]

    # VSS spine at the right edge: bottom plates, driver and the stage array's ring
    set a [dict get $stage array]
    set yr [expr {[dict get $a y2] - 0.38}]
    set xv1 [expr {$xR - 1.6}]
    rect metal4 $xv1 $yr [expr {$xR - 0.6}] $band_top
    for {set y [expr {$cy + 1.0}]} {$y < $cy + $l - 2.0} {set y [expr {$y + 4.0}]} {
        via 4 $xv1 $y [expr {$xR - 0.6}] [expr {$y + 1.0}]
    }
    via 4 $xv1 [expr {$ry + 3.0}] [expr {$xR - 0.6}] [expr {$ry + 4.0}]
    lassign [dict get $hdr drails VSS] y1 y2
    rect metal2 [dict get $hdr xd2] $y1 [expr {$xR - 0.6}] $y2
    stack 2 4 $xv1 $y1 [expr {$xR - 0.6}] $y2
    rect metal1 [expr {[dict get $a x2] - 0.38}] $yr [expr {$xR - 0.6}] [expr {$yr + 0.8}]
    stack 1 4 $xv1 $yr [expr {$xR - 0.6}] [expr {$yr + 0.8}]

    # VDD spine at the left edge: level A, header and driver
    set xv2 [expr {$xL + 0.3}]
    lassign [dict get $::rails_a VDD] y1 y2
    rect metal4 $xv2 $y1 [expr {$xL + 1.8}] $band_top
    stack 2 4 [expr {$xL + 1.0}] $y1 [expr {$xL + 1.8}] $y2
    lassign [dict get $hdr rails VDD] y1 y2
    stack 2 4 [expr {$xL + 1.0}] $y1 [expr {$xL + 1.8}] $y2
    set xd [dict get $hdr xd]
    lassign [dict get $hdr drails VDD] d1 d2
    rect metal2 [expr {$xd - 1.2}] $d1 [expr {$xd - 0.3}] $d2
    rect metal2 [expr {[dict get $hdr x2] + 1.0}] $y1 [expr {$xd - 0.8}] $y2
    rect metal3 [expr {$xd - 1.2}] $y1 [expr {$xd - 0.8}] $d2
    via 2 [expr {$xd - 1.2}] $y1 [expr {$xd - 0.8}] $y2
    via 2 [expr {$xd - 1.2}] $d1 [expr {$xd - 0.8}] $d2

    # header output: the driver's GATE rail up to the header's gate bar
    lassign [dict get $hdr drails GATE] g1 g2
    lassign [dict get [dict get $hdr mh] bar] b1 b2
    set xg [expr {$xd - 2.0}]
    rect metal2 [expr {$xg - 0.1}] $g1 [expr {$xd - 0.3}] $g2
    rect metal3 [expr {$xg - 0.1}] $g1 [expr {$xg + 0.3}] $b2
    via 2 [expr {$xg - 0.1}] $g1 [expr {$xg + 0.3}] $g2
    rect metal2 [expr {[dict get $hdr x2] - 0.6}] $b1 [expr {$xg + 0.3}] $b2
    via 1 [expr {[dict get $hdr x2] - 0.72}] [expr {$b1 + 0.02}] [expr {[dict get $hdr x2] - 0.36}] [expr {$b2 - 0.02}]
    via 2 [expr {$xg - 0.1}] $b1 [expr {$xg + 0.3}] $b2

    # ON spine from the level A gate rail to the first driver stage
    lassign [dict get $::rails_a ON] y1 y2
    set xo [expr {$xL + 2.1}]
    set yt [expr {$band_top - 4.0}]
    via 3 $xo $y1 [expr {$xo + 0.5}] $y2
    rect metal4 $xo $y1 [expr {$xo + 0.5}] $yt
    rect metal4 $xo [expr {$yt - 0.5}] [expr {[dict get $hdr x_on] + 0.15}] $yt
    rect metal3 [expr {[dict get $hdr x_on] - 0.15}] [dict get $hdr y_on] [expr {[dict get $hdr x_on] + 0.15}] $yt
    via 3 [expr {[dict get $hdr x_on] - 0.25}] [expr {$yt - 0.5}] [expr {[dict get $hdr x_on] + 0.25}] $yt
    return [dict create band_top $band_top xo $xo]
}

proc half {} {
    set s [stage_row]
    set la [level_a]
    set hdr [header]
    set rest [half_rest $hdr $s]
    return [dict create stage $s level_a $la header $hdr rest $rest]
}

# ---------------------------------------------------------------------------------------------
# shared bias in the upper half: the common-centroid pfet array and the DAC and NOR logic

# Blocks of the mirror array from the left, each a lower and an upper row that face one channel
# of rails. The left block has the bank below the input and the right block is the left one
# turned about the array centre but for an odd bank finger, so both centroids sit at that
# centre. Both blocks are equally tall, which lines up their gate bars and outer ties. Every
# row starts and ends in a dummy and is padded to whole islands. Each row is {w l units}, its
# units naming the drain net of each finger.
proc mirror_rows {} {
    lassign [fingers [size mirror_in]] wi li ni
    lassign [fingers [size bank]] wb lb nb
    if {$ni % 2} { error "the mirror input needs an even finger count" }
    set low [expr {($nb + 1) / 2}]
    set outer_low [mirror_pad [concat DUMMY [lrepeat $low BANK] DUMMY]]
    set outer_up [mirror_pad [concat DUMMY [lrepeat [expr {$nb - $low}] BANK] DUMMY]]
    set inner [mirror_pad [concat DUMMY [lrepeat [expr {$ni / 2}] IPTAT] DUMMY]]
    return [list \
        [list [list $wb $lb $outer_low] [list $wi $li $inner]] \
        [list [list $wi $li [lreverse $inner]] [list $wb $lb [lreverse $outer_up]]]]
}

proc mirror_pad {units} {
    if {[llength $units] % 2} { lappend units DUMMY }
    return $units
}

# Islands after which a row gets a well tie. A row taller than the 20 um that LU.a allows from
# the ties above and below it gets ties across it, at most 5 islands apart.
proc mirror_breaks {w islands} {
    if {$w + 0.95 <= 20.0} { return {} }
    set ties [expr {($islands + 4) / 5 - 1}]
    set breaks {}
    for {set t 1} {$t <= $ties} {incr t} {
        lappend breaks [expr {int(round($t * $islands / double($ties + 1)))}]
    }
    return $breaks
}

proc mirror_span {row} {
    lassign $row w l units
    set islands [expr {[llength $units] / 2}]
    set breaks [mirror_breaks $w $islands]
    return [expr {$islands * (0.54 + 2 * ($l + 0.38)) - 0.24 + 1.56 * [llength $breaks]}]
}

# the channel rails of a mirror block from the bottom: the upper row's on _a, the lower row's
# on _b, BANK shared in the middle
set mirror_rails {VDD_b IPTAT_b BANK IPTAT_a VDD_a}

# height of the mirror array from its lowest tie to its highest
proc mirror_height {} {
    set h 0
    foreach block [mirror_rows] {
        lassign $block lower upper
        set h [expr {max($h, [lindex $lower 0] + [lindex $upper 0] + 0.7 * [llength $::mirror_rails] + 4.0)}]
    }
    return [expr {$h - 0.3}]
}

# Each finger has its own drain strip and shares its source with its island neighbour. The
# array stands left of the level A rows, clear of the risers at the left edge, and the rails of
# every block run across the whole array. The rows of a block are centred on the block.
set mirror_gap 1.0

proc mirror_array {y0} {
    set blocks [mirror_rows]
    set spans {}
    foreach block $blocks {
        lassign $block lower upper
        lappend spans [expr {max([mirror_span $lower], [mirror_span $upper])}]
    }
    set span [expr {[tcl::mathop::+ {*}$spans] + $::mirror_gap * ([llength $blocks] - 1)}]
    set x_rails_gap [expr {0.6 + ([llength $blocks] > 1 ? 0.51 : 0)}]
    set xe [expr {$::level_a_x1 - 2.0 - $x_rails_gap}]
    set xa [expr {$xe - $span}]
    set x_rails [expr {$xe + $x_rails_gap}]
    if {$xa < $::xL + 5.8} { error "mirror array runs into the risers at the left edge" }

    set y [expr {$y0 + 1.35}]
    set x $xa
    set all_rails {}
    set top $y
    foreach block $blocks block_span $spans {
        lassign $block lower upper
        set rails [mirror_block $y $lower $upper [expr {$x + $block_span / 2.0}] $xa $xe $x_rails]
        lappend all_rails $rails
        set top [expr {max($top, [dict get $rails top])}]
        set x [expr {$x + $block_span + $::mirror_gap}]
    }

    # the gates of all rows to the IPTAT rails at the left end, clear of the risers beside it
    set xg [expr {min($xa - 0.65, $::xL + 2.3)}]
    set ys {}
    foreach rails $all_rails { lappend ys {*}[dict get $rails bars] }
    set ys [lsort -real $ys]
    rect metal3 $xg [lindex $ys 0] [expr {$xg + 0.3}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys {
        via 1 $xg [expr {$y + 0.02}] [expr {$xg + 0.3}] [expr {$y + 0.28}]
        via 2 [expr {$xg - 0.05}] [expr {$y - 0.05}] [expr {$xg + 0.35}] [expr {$y + 0.35}]
    }
    foreach rails $all_rails {
        foreach name {IPTAT_a IPTAT_b} {
            lassign [dict get $rails $name] y1 y2
            via 2 $xg $y1 [expr {$xg + 0.3}] $y2
        }
    }

    # the BANK rails of all blocks joined at the right end
    if {[llength $blocks] > 1} {
        set xj [expr {$xe + 0.5}]
        set ys [lsort -real -index 0 [lmap rails $all_rails {dict get $rails BANK}]]
        rect metal3 $xj [lindex $ys 0 0] [expr {$xj + 0.3}] [lindex $ys end 1]
        foreach r $ys { via 2 $xj [lindex $r 0] [expr {$xj + 0.3}] [lindex $r 1] }
    }
    return [dict create rails [lindex $all_rails end] xa $xa xe $xe xg $xg top $top]
}

# Two fingers on a shared VDD source, their gate bar on the given side. A dummy finger gets
# its own bar on the channel side under a Metal1 patch that ties it to both of its strips and
# the VDD rail, so that LVS sees every terminal on VDD and drops it.
proc mirror_island {x y w l units side map} {
    lassign $units first second
    if {"DUMMY" ni $units} {
        set f [fets p $x $y $w $l [list $first VDD $second] {IPTAT IPTAT} $side]
        strips_to_rails $f $map
        return
    }
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    set dx [expr {$l + 0.38}]
    if {$first eq "DUMMY" && $second eq "DUMMY"} {
        set d [fets p $x $y $w $l {VDD VDD VDD} {VDD VDD} $other]
        set rows [list $d]
    } elseif {$first eq "DUMMY"} {
        set d [fets p $x $y $w $l {VDD VDD} VDD $other]
        set rows [list $d [fets p [expr {$x + $dx}] $y $w $l [list VDD $second] IPTAT $side]]
    } else {
        set d [fets p [expr {$x + $dx}] $y $w $l {VDD VDD} VDD $other]
        set rows [list $d [fets p $x $y $w $l [list $first VDD] IPTAT $side]]
    }
    foreach f $rows { strips_to_rails $f $map }
    lassign [dict get $map VDD] r1 r2
    if {$other eq "top"} {
        set b1 [expr {$y + $w - 0.1}]; set b2 $r2
    } else {
        set b1 $r1; set b2 [expr {$y + 0.1}]
    }
    rect metal1 [expr {[dict get $d x1] + 0.02}] $b1 [expr {[dict get $d x2] - 0.02}] $b2
}

# One row of islands centred on cx with its gate bars joined on Metal1 out to xg, and the well
# ties that cross it taken to its VDD rail. Returns the row's x extent and its bar.
proc mirror_row {y row side map xg cx} {
    lassign $row w l units
    set islands [expr {[llength $units] / 2}]
    set breaks [mirror_breaks $w $islands]
    set iw [expr {0.3 + 2 * ($l + 0.38)}]
    set xa [expr {$cx - [mirror_span $row] / 2.0}]
    lassign [dict get $map VDD] r1 r2
    set x $xa
    for {set k 0} {$k < $islands} {incr k} {
        if {$k in $breaks} {
            set xt [expr {$x + 0.46}]
            tap n $xt $y [expr {$xt + 0.4}] [expr {$y + $w}]
            if {$side eq "bottom"} {
                rect metal1 [expr {$xt + 0.05}] [expr {$y + $w - 0.1}] [expr {$xt + 0.35}] $r2
            } else {
                rect metal1 [expr {$xt + 0.05}] $r1 [expr {$xt + 0.35}] [expr {$y + 0.1}]
            }
            via 1 [expr {$xt + 0.05}] $r1 [expr {$xt + 0.35}] $r2
            set x [expr {$x + 1.56}]
        }
        mirror_island $x $y $w $l [lrange $units [expr {2 * $k}] [expr {2 * $k + 1}]] $side $map
        set x [expr {$x + $iw + 0.24}]
    }
    set xe [expr {$x - 0.24}]
    set yb [expr {$side eq "top" ? $y + $w + 0.18 : $y - 0.48}]
    rect metal1 $xg [expr {$yb + 0.02}] [expr {$xe - 0.34}] [expr {$yb + 0.28}]
    return [list $xa $xe $yb]
}

# one lower row, its channel of Metal2 rails and one upper row, with well ties above and below
proc mirror_block {yb lower upper cx xa xe x_rails} {
    set names $::mirror_rails
    set w_low [lindex $lower 0]
    set w_up [lindex $upper 0]
    set yc [expr {$yb + $w_low + 0.5}]
    set rails {}
    foreach name $names i [lsearch -all $names *] {
        dict set rails $name [list [expr {$yc + 0.7 * $i}] [expr {$yc + 0.7 * $i + 0.4}]]
    }
    set yt [expr {$yc + 0.7 * [llength $names] + 0.5}]
    dict for {name r} $rails {
        lassign $r y1 y2
        rect metal2 [expr {min($xa - 1.7, $::xL + 2.2)}] $y1 $x_rails $y2
    }
    set upper_map {}; set lower_map {}
    foreach net {VDD IPTAT} {
        dict set upper_map $net [dict get $rails ${net}_a]
        dict set lower_map $net [dict get $rails ${net}_b]
    }
    dict set upper_map BANK [dict get $rails BANK]
    dict set lower_map BANK [dict get $rails BANK]

    set xg [expr {min($xa - 0.65, $::xL + 2.3)}]
    lassign [mirror_row $yb $lower bottom $lower_map $xg $cx] xa_low xe_low bar_bottom
    lassign [mirror_row $yt $upper top $upper_map $xg $cx] xa_up xe_up bar_top

    # well ties along the top and the bottom, on the VDD spine with the VDD rails
    foreach y [list [expr {$yb - 1.35}] [expr {$yt + $w_up + 0.95}]] x1 [list $xa_low $xa_up] x2 [list $xe_low $xe_up] {
        tap n $x1 $y $x2 [expr {$y + 0.4}]
        rect metal1 [expr {$::xL + 0.3}] [expr {$y + 0.02}] [expr {$x1 + 0.1}] [expr {$y + 0.38}]
        stack 1 4 [expr {$::xL + 0.3}] [expr {$y + 0.02}] [expr {$::xL + 0.9}] [expr {$y + 0.38}]
    }
    rect nwell [expr {$xa - 0.62}] [expr {$yb - 1.97}] [expr {$xe + 0.62}] [expr {$yt + $w_up + 1.97}]
    foreach name {VDD_a VDD_b} {
        lassign [dict get $rails $name] y1 y2
        rect metal2 [expr {$::xL + 0.3}] $y1 [expr {$xa - 1.7}] $y2
        stack 2 4 [expr {$::xL + 0.3}] $y1 [expr {$::xL + 0.9}] $y2
    }
    dict set rails top [expr {$yt + $w_up + 1.35}]
    dict set rails bars [list $bar_top $bar_bottom]
    return $rails
}

# height of the DAC row over the logic's pfet row, to the top of its well
proc dac_height {} {
    return [expr {[lindex [fingers [size dac_to_sum]] 0] + 0.8 + 2.5 + [lindex [fingers [size dac_unit]] 0] + 2.52}]
}

proc logic_height {} {
    set tracks [expr {2 * [size dac_bits] + 3}]
    set wp [expr {max([lindex [fingers [size code_inv_p]] 0], [lindex [fingers [size nor_p]] 0])}]
    return [expr {1.6 + 4.9 + 0.5 * $tracks + 0.64 + max($wp + 0.8, [dac_height])}]
}

# Code inverters and the NOR as pfet-over-nfet cells and the SUM pull-down, with the DAC row
# beside the pfets. Gates and outputs meet on Metal3 tracks between the rows.
proc logic {y0} {
    global xL xR
    set bits [size dac_bits]
    set y_ln [expr {$y0 + 1.6}]
    set tracks {}
    set k 0
    set codes {}
    for {set b 0} {$b < $bits} {incr b} { lappend codes CODE$b }
    foreach net [concat $codes [lmap c $codes {string map {CODE CB} $c}] IDLE ON_F ON_R] {
        set y [expr {$y_ln + 4.9 + 0.5 * $k}]
        dict set tracks $net [list $y [expr {$y + 0.26}]]
        incr k
    }
    set y_lp [expr {$y_ln + 4.9 + 0.5 * $k + 0.64}]
    set x [expr {$xL + 3.0}]

    # inverters: CODEk in, CBk out
    lassign [fingers [size code_inv_n]] wn ln
    lassign [fingers [size code_inv_p]] wp lp
    lassign [fingers [size nor_p]] wq lq
    set top [expr {$y_lp + max($wp, $wq)}]
    for {set b 0} {$b < $bits} {incr b} {
        set fn [fets n $x $y_ln $wn $ln [list VSS CB$b] [list CODE$b] top]
        set fp [fets p $x $y_lp $wp $lp [list VDD CB$b] [list CODE$b] bottom]
        inputs_and_outputs $x $y_ln $wn $y_lp $tracks [list CODE$b] CB$b
        rect metal1 [expr {$x + 0.07}] [expr {$y0 + 0.6}] [expr {$x + 0.23}] [expr {$y_ln + 0.1}]
        rect metal1 [expr {$x + 0.07}] [expr {$y_lp + $wp - 0.1}] [expr {$x + 0.23}] [expr {$top + 0.8}]
        set x [expr {$x + 1.63}]
    }

    # NOR of ON_F and ON_R: series pfets, parallel nfets, IDLE out
    lassign [fingers [size nor_n]] wn ln
    set fn [fets n $x $y_ln $wn $ln {IDLE VSS IDLE} {ON_F ON_R} top]
    set fp [fets p $x $y_lp $wq $lq {VDD NORM IDLE} {ON_F ON_R} bottom]
    inputs_and_outputs [expr {$x + 0.83}] $y_ln $wn $y_lp $tracks {ON_F ON_R} IDLE
    via 1 [expr {$x + 0.02}] [expr {$y_ln + 0.1}] [expr {$x + 0.28}] [expr {$y_ln + 0.6}]
    rect metal2 [expr {$x + 0.02}] [expr {$y_ln + 0.1}] [expr {$x + 1.94}] [expr {$y_ln + 0.6}]
    rect metal1 [expr {$x + 0.9}] [expr {$y0 + 0.6}] [expr {$x + 1.06}] [expr {$y_ln + 0.1}]
    rect metal1 [expr {$x + 0.07}] [expr {$y_lp + $wq - 0.1}] [expr {$x + 0.23}] [expr {$top + 0.8}]
    set x_nw2 [expr {$x + 2.0}]
    rect nwell [expr {$xL + 3.0 - 0.62}] [expr {$y_lp - 0.62}] [expr {$x_nw2 + 1.5}] [expr {$top + 0.62}]
    tap n [expr {$x_nw2 + 0.48}] $y_lp [expr {$x_nw2 + 0.88}] $top
    rect metal1 [expr {$x_nw2 + 0.53}] [expr {$top - 0.1}] [expr {$x_nw2 + 0.83}] [expr {$top + 0.8}]
    set x [expr {$x + 2.8}]

    # SUM pull-down, gate IDLE
    lassign [fingers [size sum_off]] ws ls
    set sw [fets n $x $y_ln $ws $ls {SUM VSS} IDLE top]
    gates_to_rails $sw $tracks
    lassign [lindex [dict get $sw strips] 0] xs
    via 1 [expr {$xs - 0.13}] [expr {$y_ln + 0.1}] [expr {$xs + 0.13}] [expr {$y_ln + 0.5}]
    rect metal2 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] [expr {$y_ln + 0.5}]
    lassign [lindex [dict get $sw strips] 1] xs
    rect metal1 [expr {$xs - 0.08}] [expr {$y0 + 0.6}] [expr {$xs + 0.08}] [expr {$y_ln + 0.1}]
    set x_end [dict get $sw x2]

    set dac [dac_row [expr {$x_nw2 + 3.0}] $y_lp $tracks]
    set x_dac [dict get $dac x2]

    # rails and substrate ties
    rect metal2 [expr {$::xL + 2.9}] $y0 [expr {$x_end + 0.3}] [expr {$y0 + 0.4}]
    rect metal1 [expr {$xL + 0.3}] [expr {$y0 + 0.6}] [expr {$xR - 0.6}] [expr {$y0 + 1.0}]
    tap hp [expr {$xL + 3.0}] [expr {$y0 + 0.6}] [expr {$x_end}] [expr {$y0 + 1.0}]
    rect metal1 [expr {$xL + 0.3}] [expr {$top + 0.4}] [expr {$x_nw2 + 0.88}] [expr {$top + 0.8}]
    dict for {net t} $tracks {
        lassign $t y1 y2
        set x1 [expr {[string match CODE* $net] ? $xL : ($net eq "ON_F" ? $xL + 2.0 : $xL + 2.9)}]
        set x2 [expr {$net eq "ON_R" ? $::x_on_r + 0.3 : ([string match C* $net] ? $x_dac : $x_end + 0.3)}]
        rect metal3 $x1 $y1 $x2 $y2
    }
    return [dict create tracks $tracks sum_y [list $y0 [expr {$y0 + 0.4}]] dac $dac \
        vdd_y [list [expr {$top + 0.4}] [expr {$top + 0.8}]] \
        vss_y [list [expr {$y0 + 0.6}] [expr {$y0 + 1.0}]] top [dict get $dac top]]
}

# order of the DAC unit cells: position p of 1 to 2^bits - 1 takes bit bits - 1 - t, where t
# counts the trailing zeros of p, which centres every bit on the middle cell (3 2 3 1 3 2 3 0
# 3 2 3 1 3 2 3 for four bits)
proc dac_order {bits} {
    set order {}
    for {set p 1} {$p < (1 << $bits)} {incr p} {
        set t 0
        while {!(($p >> $t) & 1)} { incr t }
        lappend order [expr {$bits - 1 - $t}]
    }
    return $order
}

# DAC unit cells left to right from x. The bit switches of all cells share one pfet row over
# the logic's tracks: a cell is SUM - DU - BANK with gates CB and CODE, one finger to the sum
# (MW) and one back to the bank (MK), and every other cell is mirrored so that neighbours share
# a strip. The unit sources (MU) of two neighbouring cells form an island over the row on a
# shared VDD strip, and each unit's drain comes down on a Metal3 riser over its cell's DU strip.
proc dac_row {x y tracks} {
    lassign [fingers [size dac_to_sum]] ws ls nw
    lassign [fingers [size dac_to_bank]] wk lk nk
    lassign [fingers [size dac_unit]] wu lu nu
    if {abs($ws - $wk) > 1e-6 || abs($ls - $lk) > 1e-6 || $nw != 1 || $nk != 1 || $nu != 1} {
        error "DAC cells need one switch finger each of one size and one unit finger"
    }
    if {0.54 + 2 * ($lu + 0.38) > 4 * ($ls + 0.38) + 1e-6} { error "DAC unit pair wider than two cells" }
    set order [dac_order [size dac_bits]]
    set strips SUM
    set gates {}
    foreach b $order k [lsearch -all $order *] {
        if {$k % 2} {
            lappend strips DU SUM
            lappend gates CODE$b CB$b
        } else {
            lappend strips DU BANK
            lappend gates CB$b CODE$b
        }
    }
    set row [fets p $x $y $ws $ls $strips $gates bottom]
    set x2 [dict get $row x2]

    # rails over the row: SUM, BANK and VDD on Metal2, IPTAT on Metal3 over the units
    set y_r [expr {$y + $ws + 0.8}]
    set rails [dict create SUM [list $y_r [expr {$y_r + 0.4}]] \
        BANK [list [expr {$y_r + 0.7}] [expr {$y_r + 1.1}]] \
        VDD [list [expr {$y_r + 1.4}] [expr {$y_r + 1.8}]]]
    set y_u [expr {$y_r + 2.5}]
    set y_i [expr {$y_u + $wu + 0.9}]
    dict set rails IPTAT [list $y_i [expr {$y_i + 0.4}]]
    strips_to_rails $row $rails DU
    gates_to_rails $row $tracks

    # unit pairs, the left unit's drain straight over its cell's DU strip
    set xs [lmap s [dict get $row strips] {lindex $s 0}]
    set cells [llength $order]
    for {set k 0} {$k < $cells} {incr k 2} {
        set xu [expr {[lindex $xs [expr {2 * $k + 1}]] - 0.15}]
        if {$k + 1 < $cells} {
            set unit [fets p $xu $y_u $wu $lu {DU VDD DU} {IPTAT IPTAT} top]
        } else {
            set unit [fets p $xu $y_u $wu $lu {DU VDD} IPTAT top]
        }
        strips_to_rails $unit $rails DU
        gates_to_rails $unit $rails
        set x2u [dict get $unit x2]

        # drains: Metal2 from the unit's strip to the riser, which lands on the cell's strip
        set cell $k
        foreach strip [dict get $unit strips] {
            lassign $strip xt net
            if {$net ne "DU"} continue
            set xd [lindex $xs [expr {2 * $cell + 1}]]
            via 1 [expr {$xt - 0.13}] [expr {$y_u + 0.1}] [expr {$xt + 0.13}] [expr {$y_u + 0.5}]
            rect metal2 [expr {min($xt - 0.13, $xd - 0.2)}] [expr {$y_u + 0.1}] \
                [expr {max($xt + 0.13, $xd + 0.2)}] [expr {$y_u + 0.5}]
            via 2 [expr {$xd - 0.2}] [expr {$y_u + 0.1}] [expr {$xd + 0.2}] [expr {$y_u + 0.5}]
            via 1 [expr {$xd - 0.13}] [expr {$y + 0.5}] [expr {$xd + 0.13}] [expr {$y + 0.9}]
            via 2 [expr {$xd - 0.2}] [expr {$y + 0.5}] [expr {$xd + 0.2}] [expr {$y + 0.9}]
            rect metal3 [expr {$xd - 0.2}] [expr {$y + 0.5}] [expr {$xd + 0.2}] [expr {$y_u + 0.5}]
            incr cell
        }
    }
    set xe [expr {max($x2, $x2u)}]

    # well ties round the row, on the VDD rail at both ends
    lassign [dict get $rails VDD] v1 v2
    set y_t [expr {$y_i + 0.6}]
    foreach xt [list [expr {$x - 1.1}] [expr {$xe + 0.7}]] {
        tap n $xt $y [expr {$xt + 0.4}] [expr {$y_t + 0.4}]
        via 1 [expr {$xt + 0.05}] $v1 [expr {$xt + 0.35}] $v2
    }
    tap n [expr {$x - 1.1}] $y_t [expr {$xe + 1.1}] [expr {$y_t + 0.4}]
    rect nwell [expr {$x - 1.72}] [expr {$y - 0.62}] [expr {$xe + 1.72}] [expr {$y_t + 1.02}]

    # rails out to the left edge: VDD to its spine, the others to their risers
    set xL $::xL
    foreach net {SUM BANK VDD} x1 [list [expr {$xL + 4.8}] [expr {$xL + 3.9}] [expr {$xL + 0.3}]] {
        lassign [dict get $rails $net] y1 y2
        rect metal2 $x1 $y1 [expr {$xe + 1.1}] $y2
    }
    stack 2 4 [expr {$xL + 1.0}] $v1 [expr {$xL + 1.8}] $v2
    lassign [dict get $rails IPTAT] y1 y2
    rect metal3 [expr {$xL + 3.0}] $y1 $xe $y2
    return [dict create rails $rails x2 [expr {$x2 + 0.3}] top [expr {$y_t + 1.02}]]
}

# Metal1 from each nfet gate bar up to the pfet gate bar over it, dropped onto the gate's track;
# the drain strip at 0.98 taken up on Metal2 to the pfet drain and onto the output's track
proc inputs_and_outputs {x y_ln wn y_lp tracks ins out} {
    set i 0
    foreach in $ins {
        set xg [expr {$x + 0.36 + 0.83 * ($i - [llength $ins] + 1)}]
        rect metal1 $xg [expr {$y_ln + $wn + 0.2}] [expr {$xg + 0.41}] [expr {$y_lp - 0.2}]
        lassign [dict get $tracks $in] t1 t2
        via 1 [expr {$xg + 0.02}] $t1 [expr {$xg + 0.38}] $t2
        rect metal2 [expr {$xg + 0.02}] [expr {$t1 - 0.08}] [expr {$xg + 0.38}] [expr {$t2 + 0.08}]
        via 2 [expr {$xg + 0.02}] $t1 [expr {$xg + 0.38}] $t2
        incr i
    }
    set xo [expr {$x + 0.98}]
    via 1 [expr {$xo - 0.13}] [expr {$y_ln + $wn - 0.45}] [expr {$xo + 0.13}] [expr {$y_ln + $wn - 0.05}]
    via 1 [expr {$xo - 0.13}] [expr {$y_lp + 0.1}] [expr {$xo + 0.13}] [expr {$y_lp + 0.5}]
    rect metal2 [expr {$xo - 0.03}] [expr {$y_ln + $wn - 0.45}] [expr {$xo + 0.23}] [expr {$y_lp + 0.5}]
    lassign [dict get $tracks $out] t1 t2
    via 2 [expr {$xo - 0.03}] $t1 [expr {$xo + 0.33}] $t2
}

# ---------------------------------------------------------------------------------------------
# crossings of the stage rows on Metal4: BANK and SUM come down to both halves' level A rails,
# each half drawing its own side and the link over the centre line
set x_bank -1.1
set x_sum -0.45
set ::x_on_r -1.75

proc crossing {x net link_y link_layer} {
    lassign [dict get $::rails_a $net] y1 y2
    rect metal4 [expr {$x - 0.2}] -3.6 [expr {$x + 0.2}] $y2
    rect $link_layer [expr {$x - 0.2}] $link_y [expr {-$x + 0.2}] [expr {$link_y + 0.6}]
    if {$link_layer eq "metal5"} {
        foreach xe [list $x [expr {-$x}]] {
            via 4 [expr {$xe - 0.2}] $link_y [expr {$xe + 0.2}] [expr {$link_y + 0.6}]
        }
    }
    stack 2 4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc half_crossings {} {
    crossing $::x_bank BANK 2.0 metal5
    crossing $::x_sum SUM 3.0 metal4
}

# ---------------------------------------------------------------------------------------------
# Both reference arrays in one block under the lower half's header cap, drawn in the lower
# half's turned frame. The 4 x 7 units form a checkerboard, forward where row plus column is
# odd, so a half turn about the array centre swaps the directions: the centroids share x and
# lie 0.82 um apart in y, the closest that 7 units a row allow. The forward nets run right of
# the block's axis and the reverse nets left of it, mirrored: the collector and base strips on
# Metal3 between the rows, the resistors side by side under the array, and Metal4 feeds from the
# C and VREF rails of both halves. The forward feeds cross both stage rows from the upper half.

# x of each forward feed; the reverse feeds sit at -x
set ::ref_feeds {VREF 3.05 C 2.4 BR 1.0}
set ref_rows 4

proc reference_height {} {
    set resistors [expr {0.78 + [lindex [size ref_dac_res] 1] + 1.76 + [lindex [size ref_base_res] 1] + 0.28}]
    return [expr {$resistors + 1.0 + [array_height $::ref_rows]}]
}

proc reference_block {yb} {
    lassign [size ref_dac_res] dw dl
    lassign [size ref_base_res] bw bl
    set rows $::ref_rows
    set units [expr {[size ref_units] * 2 / $rows}]
    if {$units * $rows != 2 * [size ref_units] || $units % 2 == 0} {
        error "reference units do not fill $rows rows of an odd length"
    }

    # resistors: RD from VREF up to C, RB from C up to BR
    set y_d [expr {$yb + 0.78}]
    set y_b [expr {$y_d + $dl + 1.76}]
    foreach side {-1 1} {
        set xd [expr {$side > 0 ? 0.5 : -0.5 - $dw}]
        set xr [expr {$side > 0 ? 0.5 : -0.5 - $bw}]
        lassign [rppd $xd $y_d $dw $dl] y_vref y_c
        lassign [rppd $xr $y_b $bw $bl] y_c2 y_br
        rect metal1 [expr {$xr + 0.02}] $y_c [expr {$xr + $bw - 0.02}] $y_c2
    }

    set ytop [expr {$y_br + 1.0 + [array_height $rows]}]
    set a [npn_array [expr {-(5.8 * ($units + 2) + 0.5) / 2.0}] $ytop $rows $units 0]
    set xs [dict get $a xs]
    set ys [dict get $a ys]

    # Metal3 strips, keyed by net and side (1 forward, -1 reverse) with a number counted from
    # the top. Collectors: two over the first row, two between each pair of rows that face
    # with their collectors and two under the last row. Bases: two between each pair that face
    # with their bases. Between rows forward takes the upper strip of the two, over the first
    # row the inner one and under the last row the outer one, so that the half turn maps every
    # forward strip onto a reverse one.
    set xa [expr {[lindex $xs 1] - 0.9}]
    set xb [expr {[lindex $xs $units] + 0.9}]
    set strips {}
    set y0 [lindex $ys 0]
    set y9 [lindex $ys end]
    dict set strips C1,1 [list [expr {$y0 + 1.55}] [expr {$y0 + 2.15}]]
    dict set strips C-1,1 [list [expr {$y0 + 2.65}] [expr {$y0 + 3.25}]]
    for {set r 0} {$r < $rows - 1} {incr r} {
        set mid [expr {([lindex $ys $r] + [lindex $ys [expr {$r + 1}]]) / 2.0}]
        set net [expr {$r % 2 ? "C" : "BR"}]
        set k [expr {$r / 2 + 1 + ($net eq "C")}]
        dict set strips ${net}1,$k [list [expr {$mid + 0.35}] [expr {$mid + 0.95}]]
        dict set strips $net-1,$k [list [expr {$mid - 0.95}] [expr {$mid - 0.35}]]
    }
    set k [expr {$rows / 2 + 1}]
    dict set strips C1,$k [list [expr {$y9 - 3.25}] [expr {$y9 - 2.65}]]
    dict set strips C-1,$k [list [expr {$y9 - 2.15}] [expr {$y9 - 1.55}]]
    dict for {key t} $strips {
        lassign $t t1 t2
        rect metal3 $xa $t1 $xb $t2
    }

    # Units: collector to its strip, base to its strip, emitter onto the row's VSS band. Rows
    # that share a collector channel take the left and the right half of their collector bars,
    # and rows that share a base channel the left and the right half of their base bars, so
    # that risers in one column never meet.
    for {set r 0} {$r < $rows} {incr r} {
        set y [lindex $ys $r]
        set s [expr {$r % 2 ? -1 : 1}]
        for {set c 1} {$c <= $units} {incr c} {
            set xc [lindex $xs $c]
            set side [expr {($r + $c) % 2 ? 1 : -1}]

            set k [expr {($r + 1) / 2 + 1}]
            lassign [dict get $strips C$side,$k] t1 t2
            set x1 [expr {$xc - 0.85}]
            set x2 [expr {$xc + 0.85}]
            if {$r > 0 && $r < $rows - 1} {
                if {$r % 2} { set x2 [expr {$xc - 0.12}] } else { set x1 [expr {$xc + 0.12}] }
            }
            via 1 $x1 [expr {$y + $s * 1.03}] $x2 [expr {$y + $s * 1.25}]
            rect metal2 $x1 [expr {$y + $s * 1.03}] $x2 [expr {$s > 0 ? $t2 : $t1}]
            via 2 [expr {$x1 + 0.1}] $t1 [expr {$x2 - 0.1}] $t2

            lassign [dict get $strips BR$side,[expr {$r / 2 + 1}]] b1 b2
            set x1 [expr {$r % 2 ? $xc + 0.2 : $xc - 0.85}]
            via 1 [expr {$x1 + 0.1}] [expr {$y - $s * 1.02}] [expr {$x1 + 0.55}] [expr {$y - $s * 1.24}]
            rect metal2 $x1 [expr {$y - $s * 1.02}] [expr {$x1 + 0.65}] [expr {$s > 0 ? $b1 : $b2}]
            via 2 [expr {$x1 + 0.05}] $b1 [expr {$x1 + 0.6}] $b2

            via 2 [expr {$xc - 0.82}] [expr {$y - 0.66}] [expr {$xc + 0.82}] [expr {$y + 0.66}]
        }
    }

    # VSS: a band over each row's emitters, onto the ring at both dummies and out to the spine
    set x0 [lindex $xs 0]
    set x8 [lindex $xs end]
    foreach y $ys {
        rect metal3 [expr {$x0 - 2.9}] [expr {$y - 0.9}] [expr {$::xR - 0.6}] [expr {$y + 0.9}]
        stack 1 3 [expr {$x0 - 2.9}] [expr {$y - 0.5}] [expr {$x0 - 1.4}] [expr {$y + 0.5}]
        stack 1 3 [expr {$x8 + 1.4}] [expr {$y - 0.5}] [expr {$x8 + 2.9}] [expr {$y + 0.5}]
        via 3 [expr {$::xR - 1.6}] [expr {$y - 0.9}] [expr {$::xR - 0.6}] [expr {$y + 0.9}]
    }

    # feeds: VREF onto the RD foot, C through the RD head to every collector strip of its side,
    # BR from the RB head to every base strip of its side. The forward rails lie in the upper
    # half, at -y here.
    foreach side {-1 1} {
        dict for {net xf} $::ref_feeds {
            set x [expr {$side * $xf}]
            set x1 [expr {$x - 0.2}]
            set x2 [expr {$x + 0.2}]
            if {$net eq "BR"} {
                set y_from $y_br
                stack 1 4 $x1 [expr {$y_br - 0.2}] $x2 [expr {$y_br + 0.2}]
            } else {
                lassign [dict get $::rails_a $net] r1 r2
                if {$side > 0} { lassign [list [expr {-$r2}] [expr {-$r1}]] r1 r2 }
                set y_from $r1
                stack 2 4 $x1 $r1 $x2 $r2
            }
            if {$net eq "VREF"} {
                stack 1 4 $x1 [expr {$y_vref - 0.2}] $x2 [expr {$y_vref + 0.2}]
                set y_to [expr {$y_vref + 0.2}]
            } else {
                if {$net eq "C"} { stack 1 4 $x1 [expr {$y_c - 0.2}] $x2 [expr {$y_c + 0.2}] }
                set y_to $y_from
                dict for {key t} $strips {
                    if {![string match $net$side,* $key]} continue
                    lassign $t t1 t2
                    via 3 $x1 $t1 $x2 $t2
                    set y_to [expr {max($y_to, $t2)}]
                }
            }
            rect metal4 $x1 $y_from $x2 $y_to
        }
    }
    return [dict create top $ytop]
}

# ---------------------------------------------------------------------------------------------
# The core is point symmetric about its centre, so that both directions see the same wiring:
# the forward half (stage F, its steering pfets and header) is drawn above the centre line, and
# the same code draws the reverse half turned by 180 degrees below it. A mirror about one
# centre line alone would make the two base feeds cross. The shared mirror, DAC and logic sit
# in the upper half, the block of both reference arrays in the lower half.

proc draw {} {
    plan_stage_row
    plan_level_a
    plan_vertical
    global xL xR hdr_vc x_bank x_sum
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    load bda_core
    box values 0 0 0 0

    set ::turn -1
    set hr [half]
    half_crossings
    set ::turn 1
    set hf [half]
    half_crossings
    set band_top [dict get $hf rest band_top]

    # shared bias over level A, the reference block in the lower half
    set cc [mirror_array $::mirror_y]
    set lg [logic $::logic_y]
    if {[dict get $lg top] > $hdr_vc - 1.99} { error "DAC row runs into the header's keeper" }
    set rails [dict get $cc rails]
    set ::turn -1
    set ref [reference_block $::ref_y]
    set ::turn 1
    if {[dict get $ref top] > $hdr_vc - 3.0} { error "reference block runs into the lower header" }

    # BANK and SUM up from the level A rails on Metal4 risers, stacked onto the mirror's BANK,
    # the pull-down's SUM and the DAC rails
    set dac_rails [dict get $lg dac rails]
    foreach net {BANK SUM} xr [list [expr {$xL + 3.9}] [expr {$xL + 4.8}]] {
        set stops [list [dict get $::rails_a $net] [dict get $dac_rails $net] \
            [expr {$net eq "BANK" ? [dict get $rails BANK] : [dict get $lg sum_y]}]]
        foreach r $stops {
            lassign $r t1 t2
            stack 2 4 $xr $t1 [expr {$xr + 0.4}] $t2
        }
        lassign [dict get $::rails_a $net] y1 y2
        lassign [dict get $dac_rails $net] t1 t2
        rect metal4 $xr $y1 [expr {$xr + 0.4}] $t2
    }

    # ON_R from the lower half's ON rail straight up to the NOR
    set x $::x_on_r
    lassign [dict get $lg tracks ON_R] t1 t2
    lassign [dict get $::rails_a ON] o1 o2
    via 3 [expr {$x - 0.3}] $t1 [expr {$x + 0.3}] $t2
    rect metal4 [expr {$x - 0.2}] [expr {-$o2}] [expr {$x + 0.2}] $t2
    via 3 [expr {$x - 0.2}] [expr {-$o2}] [expr {$x + 0.2}] [expr {-$o1}]

    # ON_F from the spine onto its track
    lassign [dict get $lg tracks ON_F] t1 t2
    via 3 [expr {$xL + 2.1}] $t1 [expr {$xL + 2.6}] $t2

    # IPTAT: gate rail up past the DAC units' rail to the filter MIM's bottom plate, and out to
    # the left edge
    lassign [size mirror_cap] w l
    set my [expr {$hdr_vc + 3.6}]
    mim [expr {$xL + 0.9}] $my $w $l
    set xi [expr {$xL + 3.0}]
    lassign [dict get $rails IPTAT_a] y1 y2
    stack 2 4 $xi $y1 [expr {$xi + 0.6}] $y2
    rect metal4 $xi $y1 [expr {$xi + 0.6}] [expr {$my + 0.6}]
    via 4 $xi [expr {$my - 0.5}] [expr {$xi + 0.6}] [expr {$my + 0.6}]
    lassign [dict get $dac_rails IPTAT] y1 y2
    via 3 $xi $y1 [expr {$xi + 0.6}] $y2
    lassign [dict get $rails IPTAT_b] y1 y2
    pin IPTAT metal3 $xL $y1 [expr {[dict get $cc xg] + 0.3}] $y2

    # supplies: TopMetal2 straps over the centre, stepped down at both outer edges to the
    # spines, which sit left (VDD) and right (VSS) in the upper half and the other way round in
    # the lower one. At the lower edge VDD therefore crosses to the right on TopMetal1.
    set bt $band_top
    rect metal7 -6.5 [expr {-$bt}] -2.5 $bt
    rect metal7 2.5 [expr {-$bt}] 6.5 $bt
    stack 4 7 -6.0 [expr {$bt - 3.0}] -3.0 [expr {$bt - 0.4}]
    rect metal4 [expr {$xL + 0.3}] [expr {$bt - 3.0}] -3.0 [expr {$bt - 0.4}]
    stack 4 7 3.0 [expr {$bt - 3.0}] 6.0 [expr {$bt - 0.4}]
    rect metal4 3.0 [expr {$bt - 3.0}] [expr {$xR - 0.6}] [expr {$bt - 0.4}]
    via 6 -6.0 [expr {-$bt + 0.45}] -3.0 [expr {-$bt + 2.45}]
    rect metal6 -6.45 [expr {-$bt}] [expr {$xR - 0.3}] [expr {-$bt + 2.5}]
    stack 4 6 [expr {$xR - 1.8}] [expr {-$bt + 0.45}] [expr {$xR - 0.75}] [expr {-$bt + 2.05}]
    stack 4 7 3.0 [expr {-$bt + 5.0}] 6.0 [expr {-$bt + 7.0}]
    rect metal4 [expr {$xL + 0.6}] [expr {-$bt + 5.0}] 6.0 [expr {-$bt + 7.0}]
    set ::turn 1
    set xc [expr {min($xL + 0.9 + $w - 0.2, -3.0)}]
    rect metal6 [expr {min($xc - 2.0, -6.45)}] [expr {$my + $l - 2.2}] -2.55 [expr {$band_top - 2.0}]
    lassign [dict get $lg vdd_y] y1 y2
    stack 1 4 [expr {$xL + 0.3}] $y1 [expr {$xL + 1.8}] $y2
    lassign [dict get $lg vss_y] y1 y2
    stack 1 4 [expr {$xR - 1.6}] $y1 [expr {$xR - 0.6}] $y2
    pin VDD metal7 -6.5 [expr {$band_top - 1.0}] -2.5 $band_top
    pin VSS metal7 2.5 [expr {$band_top - 1.0}] 6.5 $band_top

    # ports of each half, the lower half's names from the same places turned over
    set s [dict get $hf stage]
    set a [dict get $s array]
    set ye [expr {([lindex [dict get $a ys] 0] + [lindex [dict get $a ys] 1]) / 2.0}]
    lassign [size header_cap] w l
    set cy [expr {$hdr_vc + 1.2 - 0.6 - $l}]
    foreach t {1 -1} side {F R} {
        set ::turn $t
        pin [expr {$t > 0 ? "PB" : "PA"}] metal6 [expr {$xR - 1.0}] -1.0 $xR 1.0
        pin EM$side metal3 [expr {$xR - 0.5}] [expr {$ye - 0.3}] $xR [expr {$ye + 0.3}]
        pin VC$side metal6 [expr {$xR - 1.0}] [expr {$cy + 20.0}] $xR [expr {$cy + 24.0}]
        foreach net {ON ONB} {
            lassign [dict get $::rails_a $net] y1 y2
            pin ${net}_$side metal3 $xL $y1 [expr {$xL + 0.5}] $y2
        }
    }
    set ::turn 1
    for {set b 0} {$b < [size dac_bits]} {incr b} {
        lassign [dict get $lg tracks CODE$b] y1 y2
        pin CODE$b metal3 $xL $y1 [expr {$xL + 0.5}] $y2
    }

    select top cell
    set bbox [box values]
    puts "bda_core: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
    file mkdir [file dirname $::gds_out]
    gds write $::gds_out
}

if {[catch draw message]} {
    puts stderr "bda_core.tcl: $message"
    exit 1
}
quit -noprompt
