# ============================================================================
# dt_array.tcl   drawn unary cell array of delta-tune
# ============================================================================
# Run by Magic in batch from build/layout. Sizes are in um.

drc off
snap internal
set pitch_track 0.5

# ============================================================================
# Drawing helpers
# ============================================================================

proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paintbox {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Wires are centred on the given line. Their ends reach 0.15 um past the end
# points, which covers a via's end cap.
proc hwire {layer y x1 x2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    set e [expr {max($h, 0.15)}]
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    paintbox $layer [expr {$x1 - $e}] [expr {$y - $h}] [expr {$x2 + $e}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    set e [expr {max($h, 0.15)}]
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    paintbox $layer [expr {$x - $h}] [expr {$y1 - $e}] [expr {$x + $h}] [expr {$y2 + $e}]
}

# one via cut (0.19 um) with its contact area
proc via {n x y} {
    paintbox via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    paintbox $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal `from` up to metal `to`, with landing pads between
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n + 1 < $to} {pad metal[expr {$n + 1}] $x $y}
    }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [q $x]um [q $y]um
}

# A label takes its layer from paint in the same cell, so a small patch of
# that metal goes under each one.
proc tag {text layer x y} {
    pad $layer $x $y 0.2
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $text n $layer
}

# ============================================================================
# Devices from the kit's generator
# ============================================================================
# Gate contacts on top only, no vias: the wiring below lands on first metal.
# Sizes are those of dt_source, dt_latch and dt_driver, w per finger.

set common_params {m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set devices {
    src  sg13_lv_pmos {w 7    l 6.4  nf 4}
    cas  sg13_lv_pmos {w 4    l 0.4  nf 2}
    sw   sg13_lv_pmos {w 3    l 0.13 nf 2}
    p6   sg13_lv_pmos {w 0.6  l 0.13 nf 1}
    p15  sg13_lv_pmos {w 0.15 l 0.13 nf 1}
    p3l  sg13_lv_pmos {w 0.3  l 0.5  nf 1}
    n3   sg13_lv_nmos {w 0.3  l 0.13 nf 1}
    n15  sg13_lv_nmos {w 0.15 l 0.13 nf 1}
    n6   sg13_lv_nmos {w 0.6  l 0.13 nf 1}
}

load dt_array_scratch
foreach {key device params} $devices {
    box 0 0 0 0
    eval magic::gencell sg13g2::$device gen_$key $params $common_params
    cellname rename [instance list celldef gen_$key] dt_array_$key
}

# pin offsets from each device's origin: S/D contact columns, their height,
# the gate contact and the top of the gate contact metal
array set pins {
    n3  {{-0.255 0.255} -0.095 0.275 0.355}
    n15 {{-0.285 0.285} -0.135 0.235 0.315}
    n6  {{-0.255 0.255} -0.095 0.425 0.505}
    p6  {{-0.255 0.255} -0.095 0.425 0.505}
    p15 {{-0.285 0.285} -0.135 0.235 0.315}
    p3l {{-0.44 0.44}   -0.095 0.275 0.355}
    sw  {{-0.51 0 0.51} -0.095 1.625 1.705}
}

# ============================================================================
# Switch-row group: latch, driver and switch pair of one cell
# ============================================================================
# Each device row has its drain and source tracks below it and its gate
# tracks above it, on Metal2. A net that appears in several channels rises on
# its own Metal3 column. Group width 9.6 um.

set group_width 9.6

# device rows: name, devices {key x left right gate}
set rows {
    N1 {
        {n3  1.2 clkb VSSA CLK}
        {n3  2.8 Din  mid  clkb}
        {n15 4.4 Q    mid  CLK}
        {n3  6.0 QB   VSSA mid}
        {n3  7.6 Q    VSSA QB}
    }
    N2 {
        {n6 1.2 SWP VSSA Q}
        {n6 3.2 SWP VSSA SWN}
        {n6 5.2 SWN VSSA QB}
        {n6 7.2 SWN VSSA SWP}
    }
    P1 {
        {p6  1.2 clkb VDDA CLK}
        {p6  2.8 mid  Din  CLK}
        {p6  4.4 QB   VDDA mid}
        {p6  6.0 Q    VDDA QB}
        {p15 7.6 mid  Q    clkb}
    }
    P2 {
        {p3l 1.4 pullp VDDA  Q}
        {p3l 3.4 SWP   pullp SWN}
        {p3l 5.4 pulln VDDA  QB}
        {p3l 7.4 SWN   pulln SWP}
    }
    S {
        {sw 3.0 OUTP common OUTP SWP}
        {sw 6.0 OUTN common OUTN SWN}
    }
}

# bottom to top: rails, track channels and device rows
set stack {
    {rail VSSA}
    {chan N1 sd {Din mid clkb Q QB}}
    {row N1}
    {chan N1 g {CLK clkb mid QB}}
    {chan N2 sd {SWP SWN VSSA}}
    {row N2}
    {chan N2 g {Q QB SWP SWN}}
    {chan P1 sd {Din clkb mid Q QB VDDA}}
    {row P1}
    {chan P1 g {CLK clkb mid QB}}
    {chan P2 sd {VDDA SWP SWN pullp pulln}}
    {row P2}
    {chan P2 g {Q QB SWP SWN}}
    {chan S sd {OUTP OUTN common}}
    {row S}
    {chan S g {SWP SWN}}
    {rail VDDA}
}

# Metal3 columns of the group
array set col_x {
    Din 0.45  clkb 1.15  mid 1.85  Q 2.55  QB 3.25  CLK 3.95  VSSA 4.65
    SWP 5.35  SWN 6.05  VDDA 6.75  OUTP 7.45  OUTN 8.15  common 8.85
}

load dt_array_group

# vertical plan
set rail_y(VSSA) 0.55
set y 1.35
foreach item $stack {
    set kind [lindex $item 0]
    if {$kind eq "chan"} {
        set rowname [lindex $item 1]
        set side [lindex $item 2]
        if {$side eq "g"} {set y [expr {$y + 0.35}]}
        foreach net [lindex $item 3] {
            set track($rowname,$side,$net) $y
            set y [expr {$y + $pitch_track}]
        }
        if {$side eq "sd"} {set last_sd($rowname) [expr {$y - $pitch_track}]}
    } elseif {$kind eq "row"} {
        set rowname [lindex $item 1]
        set row_y($rowname) [expr {$last_sd($rowname) + 0.6}]
        set top 0.0
        foreach dev [dict get $rows $rowname] {
            set top [expr {max($top, [lindex $pins([lindex $dev 0]) 3])}]
        }
        set y [expr {$row_y($rowname) + $top}]
    } elseif {[lindex $item 1] eq "VDDA"} {
        set rail_y(VDDA) [expr {$y + 0.4}]
        set y [expr {$y + 0.8}]
    }
}
set group_height [expr {$rail_y(VDDA) + 0.8}]

# rails: substrate tap under VSSA, n-well tap (1 um wide) under VDDA
set gw $group_width
paintbox psd    0.0 0.15 $gw 0.95
paintbox psc    0.2 0.35 [expr {$gw - 0.2}] 0.75
paintbox metal1 0.0 0.15 $gw 0.95
hwire metal2 $rail_y(VSSA) 0.0 $gw 0.5
set ty [expr {$rail_y(VDDA) - 0.5}]
paintbox nsd    0.0 $ty $gw [expr {$ty + 1.0}]
paintbox nsc    0.2 [expr {$ty + 0.25}] [expr {$gw - 0.2}] [expr {$ty + 0.75}]
paintbox metal1 0.0 $ty $gw [expr {$ty + 1.0}]
hwire metal2 $rail_y(VDDA) 0.0 $gw 0.5
foreach x {0.8 3.2 5.6 8.0} {
    via 1 $x $rail_y(VSSA)
    via 1 $x $rail_y(VDDA)
}
paintbox nwell -0.05 [expr {$row_y(P1) - 1.0}] [expr {$gw + 0.05}] [expr {$ty + 1.3}]

# devices, their pins and the track ends they need
foreach rowname {N1 N2 P1 P2 S} {
    set ry $row_y($rowname)
    foreach dev [dict get $rows $rowname] {
        lassign $dev key x
        set nets [lrange $dev 2 end]
        set gate_net [lindex $nets end]
        set sd_nets [lrange $nets 0 end-1]
        lassign $pins($key) offsets pin_dy gate_dy gate_top
        place dt_array_$key $x $ry

        # drain and source: down to the track, or to the rail
        foreach dx $offsets net $sd_nets {
            set px [expr {$x + $dx}]
            set py [expr {$ry + $pin_dy}]
            if {[info exists track($rowname,sd,$net)]} {
                set ty2 $track($rowname,sd,$net)
                paintbox metal1 [expr {$px - 0.13}] [expr {$ty2 - 0.15}] [expr {$px + 0.13}] $py
                via 1 $px $ty2
                lappend reach($rowname,sd,$net) $px
            } else {
                paintbox metal1 [expr {$px - 0.13}] $rail_y($net) [expr {$px + 0.13}] $py
            }
        }

        # gate: up to its track; the switch joins its two gate contacts first
        set gy [expr {$ry + $gate_dy}]
        if {$key eq "sw"} {
            paintbox metal1 [expr {$x - 0.4}] [expr {$ry + 1.545}] [expr {$x + 0.4}] [expr {$ry + 1.705}]
        }
        set ty2 $track($rowname,g,$gate_net)
        paintbox metal1 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] [expr {$ty2 + 0.15}]
        via 1 $x $ty2
        lappend reach($rowname,g,$gate_net) $x
    }
}

# Metal3 columns join the tracks of one net, with via2 on each
# (pullp and pulln stay on one track each and have no column)
foreach name [array names track] {
    set net [lindex [split $name ,] 2]
    if {[info exists col_x($net)]} {
        lappend reach($name) $col_x($net)
        via 2 $col_x($net) $track($name)
    }
    set xs [lsort -real $reach($name)]
    set left [lindex $xs 0]
    set right [lindex $xs end]
    if {$right - $left < 0.3} {
        set middle [expr {($left + $right) / 2.0}]
        set left [expr {$middle - 0.15}]
        set right [expr {$middle + 0.15}]
    }
    hwire metal2 $track($name) $left $right
}
set column_span(VSSA) [list $rail_y(VSSA)]
set column_span(VDDA) [list $rail_y(VDDA)]
set column_span(Din) [list 0.15]
set column_span(common) [list $group_height]
foreach net {VSSA VDDA} {via 2 $col_x($net) $rail_y($net)}

# CLK spine and the OUTP and OUTN pair on Metal4 cross the whole row
set spine_y  [expr {$track(N2,sd,SWN)}]
set outp_y   [expr {$track(N2,g,SWP) + 0.25}]
set outn_y   [expr {$outp_y + 0.6}]
lappend column_span(CLK) $spine_y
lappend column_span(OUTP) $outp_y
lappend column_span(OUTN) $outn_y
foreach name [array names track] {
    set net [lindex [split $name ,] 2]
    if {[info exists col_x($net)]} {lappend column_span($net) $track($name)}
}
foreach net [array names column_span] {
    set ys [lsort -real $column_span($net)]
    if {[llength $ys] > 1} {vwire metal3 $col_x($net) [lindex $ys 0] [lindex $ys end]}
}
via 3 $col_x(CLK) $spine_y
via 3 $col_x(OUTP) $outp_y
via 3 $col_x(OUTN) $outn_y
hwire metal4 $spine_y 0.0 $gw
hwire metal4 $outp_y  0.0 $gw
hwire metal4 $outn_y  0.0 $gw

# ============================================================================
# Source sites
# ============================================================================
# Origin at the centre of M1 (28/6.4 um in four fingers). The cascode M2 sits
# to its right. Site pitch 30.2 x 9.5 um.

set site_width  30.2
set site_height 9.5
set cas_x 15.0
set cas_y -0.6
set drain_x  {-13.56 0 13.56}
set source_x {-6.78 6.78}
set source_stack_x {-5.78 5.78}
set cas_drain_x [list [expr {$cas_x - 0.78}] [expr {$cas_x + 0.78}]]
set strap_source  0.5
set strap_drain  -1.3
set strap_common -2.2
set level_vbc     1.6
set tap_y         4.6

proc site_body {dummy} {
    global cas_x cas_y drain_x source_x source_stack_x cas_drain_x strap_source strap_drain strap_common tap_y level_vbc
    place dt_array_src 0 0
    place dt_array_cas $cas_x $cas_y

    # n-well tap, 1 um wide, abutting the next site
    paintbox nsd    -14.2 4.1 16.0 5.1
    paintbox nsc    -14.0 4.35 15.8 4.85
    paintbox metal1 -14.2 4.1 16.0 5.1

    # M1 sources to VDDA, drains to the cascode source
    hwire metal2 $strap_source [lindex $source_x 0] [lindex $source_x end]
    foreach x $source_x {via 1 $x $strap_source}
    hwire metal2 $strap_drain [lindex $drain_x 0] $cas_x
    foreach x [concat $drain_x $cas_x] {via 1 $x $strap_drain}

    # VDDA up to Metal3 from the sources and the tap
    foreach x $source_stack_x {
        via 2 $x $strap_source
        pad metal3 $x $strap_source
    }
    foreach x $source_x {
        via 1 $x $tap_y
        pad metal2 $x $tap_y
        via 2 $x $tap_y
        pad metal3 $x $tap_y
    }

    # cascode gate contacts joined
    paintbox metal1 [expr {$cas_x - 0.91}] 1.445 [expr {$cas_x + 0.91}] 1.605

    if {$dummy} {
        # every terminal to VDDA: contact columns bridged to the gate metal
        paintbox metal1 -13.69 3.545 13.69 3.705
        foreach x [concat $drain_x $source_x] {paintbox metal1 [expr {$x - 0.13}] 3.3 [expr {$x + 0.13}] 3.6}
        foreach x [concat $cas_drain_x $cas_x] {paintbox metal1 [expr {$x - 0.13}] 1.2 [expr {$x + 0.13}] 1.5}
        foreach x {-3.39 3.39} {paintbox metal1 [expr {$x - 0.2}] 3.6 [expr {$x + 0.2}] 4.2}
    } else {
        # VBC lands between two contact columns, above the cascode's gate
        paintbox metal1 [expr {$cas_x + 0.285}] 1.45 [expr {$cas_x + 0.495}] 1.75
        via 1 [expr {$cas_x + 0.39}] $level_vbc
        hwire metal2 $strap_common 8.8 [lindex $cas_drain_x end]
        foreach x $cas_drain_x {via 1 $x $strap_common}
    }
}

load dt_array_site
site_body 0
load dt_array_dummy
site_body 1

# end dummy: a cascode left of each row, all terminals to VDDA, lifted to
# Metal3 from its middle contact column
load dt_array_end
place dt_array_cas 0 0
paintbox metal1 -0.91 2.045 0.91 2.205
foreach x {-0.78 0 0.78} {paintbox metal1 [expr {$x - 0.13}] 1.8 [expr {$x + 0.13}] 2.1}
via 1 0 -1.0
pad metal2 0 -1.0
via 2 0 -1.0
pad metal3 0 -1.0

# ============================================================================
# Array
# ============================================================================

load dt_array
set cells 31
set row_width [expr {$cells * $group_width}]

# switch row --------------------------------------------------------------
for {set k 0} {$k < $cells} {incr k} {
    place dt_array_group [expr {$k * $group_width}] 0
}
set group_top $group_height

# Rails run 2 um past both ends. The row's VDDA rises on its own Metal5 strap
# at the left end to the port strap at the top, so the latches and drivers
# share no wire with the sources' mesh below the port.
paintbox psd    -2.0 0.15 0 0.95
paintbox psd    $row_width 0.15 [expr {$row_width + 2.0}] 0.95
paintbox metal1 -2.0 0.15 0 0.95
paintbox metal1 $row_width 0.15 [expr {$row_width + 2.0}] 0.95
hwire metal2 $rail_y(VSSA) -2.0 [expr {$row_width + 2.0}] 0.5
hwire metal2 $rail_y(VDDA) -2.0 0 0.5
hwire metal1 $rail_y(VDDA) -2.0 0 0.5
stack -1.0 $rail_y(VDDA) 2 5
set ty [expr {$rail_y(VDDA) - 0.5}]
paintbox nwell -0.5 [expr {$ty - 0.3}] 0.0 [expr {$ty + 1.3}]
paintbox nwell $row_width [expr {$ty - 0.3}] [expr {$row_width + 0.5}] [expr {$ty + 1.3}]

# Cell assignment. Sites are (column, row), rows 1 to 4 active, rows 0 and 5
# and the spare site (7,4) dummies. Cells 2j+1 and 2j+2 sit on sites mirrored
# through the matrix centre, so a linear gradient cancels at every odd code.
# Cell 0, on at every code from 1 to 30, pairs with the spare. Within those
# rules the order keeps the longest common line short. Top view:
#
#   row 4   15   7  17   2  30  25  24   -
#   row 3   11   9   5   3  28  14  22  20
#   row 2   19  21  13  27   4   6  10  12
#   row 1    0  23  26  29   1  18   8  16
set site_of {
    {0 1} {4 1} {3 4} {3 3} {4 2} {2 3} {5 2} {1 4} {6 1} {1 3} {6 2}
    {0 3} {7 2} {2 2} {5 3} {0 4} {7 1} {2 4} {5 1} {0 2} {7 3} {1 2}
    {6 3} {1 1} {6 4} {5 4} {2 1} {3 2} {4 3} {3 1} {4 4}
}
set spare {7 4}

# vertical plan of the matrix: 16 common tracks in the channel above the
# row, 15 over the bottom dummy row. The common tracks are minimum width at a
# 0.6 um pitch, which keeps the coupling between two common nodes low.
set channel_tracks 16
set pitch_common 0.6
set width_common 0.2
set matrix_y [expr {$group_top + 0.6 + $channel_tracks * $pitch_common}]
set matrix_x 28.0
proc site_x {column} {
    global matrix_x site_width
    return [expr {$matrix_x + $column * $site_width + 14.2}]
}
proc site_y {row} {
    global matrix_y site_height
    return [expr {$matrix_y + $row * $site_height + 4.4}]
}

# sources --------------------------------------------------------------------
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set active [expr {$row >= 1 && $row <= 4 && [list $column $row] ne $spare}]
        place [expr {$active ? "dt_array_site" : "dt_array_dummy"}] [site_x $column] [site_y $row]
    }
    place dt_array_end [expr {[site_x 0] - $site_width + $cas_x}] [expr {[site_y $row] + $cas_y}]
}
set matrix_left  [expr {[site_x 0] - $site_width + $cas_x - 2.5}]
set matrix_right [expr {[site_x 7] + 16.5}]
set matrix_top   [expr {$matrix_y + 6 * $site_height}]
paintbox nwell $matrix_left [expr {$matrix_y + 0.1}] $matrix_right [expr {$matrix_top + 0.3}]

# common lines -----------------------------------------------------------------
# Each runs down on Metal3 from its cascode drain, along its own Metal4 track
# and down on Metal3 into its switch pair. The centro-symmetric order makes
# the lines cross, so they cannot share one layer. Each track runs on past
# its own end points as an open stub, which brings every line, Metal3 and
# Metal4 together, to the length of the longest.
proc clear_of {x taken {gap 0.7}} {
    foreach other $taken {
        if {abs($x - $other) < $gap} {return 0}
    }
    return 1
}
set group_columns {}
for {set k 0} {$k < $cells} {incr k} {
    lappend group_columns [expr {$k * $group_width + $col_x(common)}]
}
set switch_y $track(S,sd,common)

# Lines whose switch column would pass a via pad of the bottom dummy row take
# the tracks below the matrix.
set ring_pads [list [expr {[site_x 0] - $site_width + $cas_x}]]
for {set column 0} {$column < 8} {incr column} {
    foreach dx [concat $source_x $source_stack_x] {lappend ring_pads [expr {[site_x $column] + $dx}]}
}
set drops {}
for {set k 0} {$k < $cells} {incr k} {
    lassign [lindex $site_of $k] column row
    set x [expr {[site_x $column] + 9.0 + ($row - 1) * 1.5}]
    while {![clear_of $x [concat $group_columns $drops]]} {set x [expr {$x + 0.1}]}
    lappend drops $x
    set line_top($k) [expr {[site_y $row] + $strap_common}]
    set length($k) [expr {$line_top($k) - $switch_y + abs($x - [lindex $group_columns $k])}]
}
set longest 0.0
for {set k 0} {$k < $cells} {incr k} {set longest [expr {max($longest, $length($k))}]}

# Each track is as long as its line needs and pushed to the nearer end of
# the row. Neighbouring tracks alternate between the two ends, so two common
# lines run side by side over as short a distance as the lengths allow.
for {set k 0} {$k < $cells} {incr k} {
    set xs [lindex $drops $k]
    set xg [lindex $group_columns $k]
    set lo [expr {min($xs, $xg)}]
    set hi [expr {max($xs, $xg)}]
    set run [expr {$longest - ($line_top($k) - $switch_y)}]
    if {$lo + $hi < $row_width} {
        set from [expr {max(0.4, $hi - $run)}]
        set span($k) [list $from [expr {$from + $run}]]
        lappend placed(left) $k
    } else {
        set to [expr {min($row_width - 0.4, $lo + $run)}]
        set span($k) [list [expr {$to - $run}] $to]
        lappend placed(right) $k
    }
}

set low {}
set high {}
for {set k 0} {$k < $cells} {incr k} {
    if {[clear_of [lindex $group_columns $k] $ring_pads 0.6]} {lappend high $k} else {lappend low $k}
}
if {[llength $low] > $channel_tracks} {error "[llength $low] common lines need the channel"}
set channel [concat $low [lrange $high 0 [expr {$channel_tracks - [llength $low] - 1}]]]
set ring [lrange $high [expr {$channel_tracks - [llength $low]}] end]
proc alternate {lines} {
    global placed
    set lefts {}
    set rights {}
    foreach k $lines {
        if {$k in $placed(left)} {lappend lefts $k} else {lappend rights $k}
    }
    set order {}
    while {[llength $lefts] || [llength $rights]} {
        if {[llength $lefts]} {lappend order [lindex $lefts 0]; set lefts [lrange $lefts 1 end]}
        if {[llength $rights]} {lappend order [lindex $rights 0]; set rights [lrange $rights 1 end]}
    }
    return $order
}
set slot 0
foreach k [alternate $channel] {
    set track_y($k) [expr {$group_top + 0.6 + $slot * $pitch_common}]
    incr slot
}
set slot 0
foreach k [alternate $ring] {
    set track_y($k) [expr {$matrix_y + 0.4 + $slot * $pitch_common}]
    incr slot
}

for {set k 0} {$k < $cells} {incr k} {
    set xs [lindex $drops $k]
    set xg [lindex $group_columns $k]
    set ty $track_y($k)
    via 2 $xs $line_top($k)
    vwire metal3 $xs $line_top($k) $ty
    via 3 $xs $ty
    hwire metal4 $ty {*}$span($k) $width_common
    via 3 $xg $ty
    vwire metal3 $xg $ty [expr {$group_top - 0.3}]
}

# bias lines -------------------------------------------------------------------
# VBP on Metal1 over the M1 gate contacts, VBC on Metal2 over the cascode
# gates, each row joined at the left end to a Metal3 bus.
set bus_vbp [expr {$matrix_left - 1.2}]
set bus_vbc [expr {$matrix_left - 0.5}]
for {set row 1} {$row <= 4} {incr row} {
    set y [site_y $row]
    set last [expr {$row == [lindex $spare 1] ? 6 : 7}]
    paintbox metal1 [expr {$bus_vbp - 0.2}] [expr {$y + 3.545}] [expr {[site_x $last] + 13.35}] [expr {$y + 3.705}]
    pad metal1 $bus_vbp [expr {$y + 3.625}]
    stack $bus_vbp [expr {$y + 3.625}] 1 3
    hwire metal2 [expr {$y + $level_vbc}] $bus_vbc [expr {[site_x $last] + $cas_x + 0.39}]
    via 2 $bus_vbc [expr {$y + $level_vbc}]
}
vwire metal3 $bus_vbp [expr {[site_y 1] + 3.625}] $matrix_top
vwire metal3 $bus_vbc [expr {[site_y 1] + $level_vbc}] $matrix_top

# VDDA mesh --------------------------------------------------------------------
# Metal4 straps over rows 1 to 5, Metal5 straps at every site boundary and at
# both ends, and the port strap on Metal5 along the top. The bottom dummy row
# carries common tracks on Metal4, so it reaches the row 1 strap on Metal3.
#
# Worst drop between two active sites, from the kit's sheet resistance of
# Metal4 and Metal5 (0.088 ohm/sq) with 10 uA drawn at each of the 31 sites.
# A row strap (8 um wide, 30.2 um between Metal5 straps) adds at most
# 10 uA x 0.088 x 30.2 / 8 / 4 = 0.8 uV. The straps down from the port
# (seven of 2 um and two of 4 um, 9.5 um a row) carry 240, 160 and 80 uA
# between rows 4 and 1, so row 1 sits about 0.088 x 9.5 / 22 x 480 uA =
# 18 uV below row 4. The 2 um port strap along the top
# adds the rest: the strap network solved as resistors gives 31 uV between
# two sites when the port is fed at its middle, 39 uV when fed at both ends,
# within the 0.1 mV budget (0.03% of a unit current).
set mesh_left  [expr {$bus_vbp - 1.0}]
set mesh_right [expr {[site_x 7] + 18.5}]
for {set row 1} {$row <= 5} {incr row} {
    set y [site_y $row]
    paintbox metal4 $mesh_left [expr {$y - 2.9}] $mesh_right [expr {$y + 5.1}]
    for {set column 0} {$column < 8} {incr column} {
        set x [site_x $column]
        foreach dx $source_stack_x {via 3 [expr {$x + $dx}] [expr {$y + $strap_source}]}
        foreach dx $source_x {via 3 [expr {$x + $dx}] [expr {$y + $tap_y}]}
    }
    via 3 [expr {[site_x 0] - $site_width + $cas_x}] [expr {$y + $cas_y - 1.0}]
}

# bottom dummy row up to the row 1 strap
set y0 [site_y 0]
set y1 [expr {[site_y 1] - 2.9 + 0.3}]
set risers {}
for {set column 0} {$column < 8} {incr column} {
    foreach dx {-6.78 6.78} {lappend risers [expr {[site_x $column] + $dx}] [expr {$y0 + $tap_y}]}
}
lappend risers [expr {[site_x 0] - $site_width + $cas_x}] [expr {$y0 + $cas_y - 1.0}]
set lifted 0
foreach {x y} $risers {
    if {![clear_of $x $group_columns]} continue
    vwire metal3 $x $y $y1
    via 3 $x $y1
    incr lifted
}
if {$lifted < 9} {error "bottom dummy row: only $lifted risers clear of the common lines"}

set strap_x {}
lappend strap_x [list [expr {$mesh_left + 2.0}] 4.0]
for {set column 1} {$column < 8} {incr column} {
    lappend strap_x [list [expr {$matrix_x + $column * $site_width}] 2.0]
}
lappend strap_x [list [expr {$mesh_right - 2.0}] 4.0]
set port_y [expr {$matrix_top + 0.5}]
foreach strap $strap_x {
    lassign $strap x w
    paintbox metal5 [expr {$x - $w / 2}] [expr {[site_y 1] - 2.9}] [expr {$x + $w / 2}] [expr {$port_y + 1.0}]
    for {set row 1} {$row <= 5} {incr row} {
        set y [site_y $row]
        paintbox via4 [expr {$x - $w / 2 + 0.3}] [expr {$y - 2.5}] [expr {$x + $w / 2 - 0.3}] [expr {$y + 4.7}]
    }
}
paintbox metal5 -2.0 $port_y [expr {$row_width + 2.0}] [expr {$port_y + 2.0}]
paintbox metal5 -2.0 [expr {$rail_y(VDDA) - 0.5}] 0.0 [expr {$port_y + 2.0}]

# clock and outputs leave the middle of the row on Metal5 ---------------------
set middle [expr {15 * $group_width + $group_width / 2.0}]
set feeds [list OUTP [expr {$middle - 1.2}] $outp_y CLK $middle $spine_y OUTN [expr {$middle + 1.2}] $outn_y]
foreach {net x y} $feeds {
    hwire metal4 $y 0.0 $row_width
    via 4 $x $y
    paintbox metal5 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$y + 0.3}]
}

# ============================================================================
# Labels
# ============================================================================

for {set k 0} {$k < $cells} {incr k} {
    set x0 [expr {$k * $group_width}]
    tag D$k metal3 [expr {$x0 + $col_x(Din)}] 0.1
    tag xu${k}_q metal3 [expr {$x0 + $col_x(Q)}] $track(N1,sd,Q)
    tag xu${k}_xsource_common metal3 [expr {$x0 + $col_x(common)}] [expr {$group_top - 0.5}]
}
foreach {net x y} $feeds {tag $net metal5 $x 0.1}
tag VSSA metal2 -1.5 $rail_y(VSSA)
tag VDDA metal5 [expr {$row_width / 2.0}] [expr {$port_y + 1.0}]
tag VBP metal3 $bus_vbp [expr {$matrix_top - 0.2}]
tag VBC metal3 $bus_vbc [expr {$matrix_top - 0.2}]

# ============================================================================
# Output
# ============================================================================

puts "dt_array: longest common line [format %.1f $longest] um"
gds write dt_array.gds
quit -noprompt
