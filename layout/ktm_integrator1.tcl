# ============================================================================
# ktm_integrator1.tcl    first integrator layout, OTA and capacitor array
# ============================================================================

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

# w is per finger and nf per drawn cell. The pair and the loads are one cell
# each, interdigitated in two-finger units, so their nf counts both devices.
# The cascodes are four cells, two for each device.
#        cell   kind  w      l     nf   devices
set table {
    pair   nfet  5.0    1.0   24   {XM1 XM2}
    ncasc  nfet  7.5    0.5   4    {XM3 XM4}
    pcasc  pfet  6.25   0.5   6    {XM5 XM6}
    load   pfet  7.5    1.0   40   {XM7 XM8}
    tail   nfet  2.1    0.5   32   {XMT}
    mb1    pfet  6.0    1.0   2    {XMB1}
    mb2    pfet  6.0    1.0   2    {XMB2}
    mb3    pfet  6.0    1.0   2    {XMB3}
    mb7    pfet  6.0    1.0   2    {XMB7}
    mb5    pfet  1.3    1.0   1    {XMB5}
    mb4    nfet  2.4    0.5   1    {XMB4}
    mb6    nfet  2.4    0.5   1    {XMB6}
    xs1    nfet  6.0    0.15  1    {XS1P XS1N}
    xs2    nfet  6.0    0.15  1    {XS2P XS2N}
    xdr    nfet  4.0    0.15  2    {XDPR XDNR}
    xdn    nfet  4.0    0.15  2    {XDPN XDNN}
    xdz    nfet  4.0    0.15  2    {XDZ}
    xr1    nfet  1.0    0.15  1    {XR1P XR1N}
    xr2    nfet  1.0    0.15  1    {XR2P XR2N}
    xr3    nfet  1.0    0.15  1    {XR3P XR3N}
    xr4    nfet  1.0    0.15  1    {XR4P XR4N}
}

#        cell   w      l      devices
set captable {
    unit   11.03  11.03  {XCSP1-4 XCSN1-4 XCFP1-8 XCFN1-8}
    cc     8.66   8.66   {XCCP XCCN}
    cr     6.12   6.12   {XCRP XCRN}
    cb     10.0   10.0   {XCBN XCBP XCBC}
}
set rbias_l 14.0   ;# XRB, res_high_po_0p35

set top ktm_integrator1

# cells are saved under build/ so that nothing lands in the source tree
set root [pwd]
file delete -force build/layout/cells
file mkdir build/layout/cells build/gds
cd build/layout/cells

# ----------------------------------------------------------------------------
# Drawing helpers, all in um
# ----------------------------------------------------------------------------

proc u {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc hline {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square m1 $x $y 0.16;  square m2 $x $y 0.16;  square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.185; square m3 $x $y 0.185; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.2;   square m4 $x $y 0.2;   square via3 $x $y 0.16 }
proc via4 {x y} { square m4 $x $y 0.65;  square m5 $x $y 0.8;   square via4 $x $y 0.59 }

# ----------------------------------------------------------------------------
# Device cells from the kit generators
# ----------------------------------------------------------------------------

set kit(nfet) sky130_fd_pr__nfet_01v8
set kit(pfet) sky130_fd_pr__pfet_01v8

proc draw_cell {name device params} {
    global top
    load ${top}_$name
    select top cell
    edit
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    # the box is in Magic's internal units, 200 to the um with this kit
    select top cell
    set bb [box values]
    save ${top}_$name
    return [list [expr {[lindex $bb 2] / 200.0}] [expr {[lindex $bb 3] / 200.0}]]
}

foreach {name kind w l nf devices} $table {
    set params [list w $w l $l nf $nf guard 1 viagb 100 viagt 0]
    lassign [draw_cell $name $kit($kind) $params] hx hy
    set leff $l
    if {$nf > 1 && $l < 0.185} { set leff 0.185 }
    set dev($name) [dict create kind $kind w $w l $l nf $nf hx $hx hy $hy \
        pitch [expr {$leff + 0.29}] alt [expr {$nf > 1 && $l < 0.26}] \
        gpc [expr {$kind eq "nfet" ? 0.275 : 0.32}]]
}

foreach {name w l devices} $captable {
    draw_cell $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    set cap($name) [dict create w $w half [expr {$w / 2.0 + 0.93}] hy [expr {$l / 2.0 + 0.2}]]
}

lassign [draw_cell rbias sky130_fd_pr__res_high_po_0p35 \
    [list l $rbias_l guard 1 viagb 100 viagt 100]] rhx rhy

# ----------------------------------------------------------------------------
# Placement and geometry queries
# ----------------------------------------------------------------------------

load $top
select top cell
edit

proc place {name x y {orient ""}} {
    global top
    if {$orient eq ""} {
        getcell ${top}_$name child 0 0 parent [u $x] [u $y]
    } else {
        getcell ${top}_$name $orient child 0 0 parent [u $x] [u $y]
    }
}

# x of source/drain column i, or of finger i's gate
proc column {name xc i} {
    global dev
    set nf [dict get $dev($name) nf]
    return [expr {$xc + ($i - $nf / 2.0) * [dict get $dev($name) pitch]}]
}
proc finger {name xc i} {
    global dev
    set nf [dict get $dev($name) nf]
    return [expr {$xc + ($i + 0.5 - $nf / 2.0) * [dict get $dev($name) pitch]}]
}

# gate contact rows: 1 above, -1 below
proc gate_y {name yc side} {
    global dev
    set d $dev($name)
    return [expr {$yc + $side * ([dict get $d w] / 2.0 + [dict get $d gpc])}]
}
proc gate_via_y {name yc side} {
    return [expr {[gate_y $name $yc $side] + $side * 0.045}]
}
proc ring_y {name yc} {
    global dev
    return [expr {$yc - [dict get $dev($name) hy] + 0.265}]
}

# which fingers have a top or bottom gate contact
proc has_contact {name i side} {
    global dev
    if {![dict get $dev($name) alt]} { return 1 }
    if {$side > 0} { return [expr {$i % 2 == 1}] }
    return [expr {$i % 2 == 0}]
}

# metal 2 bar across the chosen columns at height y, extended to reach x
proc sd_bar {name xc y columns {reach {}}} {
    set xs {}
    foreach i $columns {
        set x [column $name $xc $i]
        via1 $x $y
        lappend xs $x
    }
    foreach x $reach { lappend xs $x }
    set xs [lsort -real $xs]
    hline m2 $y [lindex $xs 0] [lindex $xs end] 0.37
}

# m1 bar over the gate contacts of a cell, extended to reach x
proc gate_bar {name xc yc side {reach {}}} {
    global dev
    set nf [dict get $dev($name) nf]
    set xs $reach
    set any 0
    for {set i 0} {$i < $nf} {incr i} {
        if {[has_contact $name $i $side]} {
            lappend xs [finger $name $xc $i]
            set any 1
        }
    }
    if {!$any} { return 0 }
    set xs [lsort -real $xs]
    set y [gate_y $name $yc $side]
    rect m1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.115}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.115}]
    return 1
}

# ----------------------------------------------------------------------------
# Channel tracks (metal 4), drawn last from the points that land on them
# ----------------------------------------------------------------------------

# The boost capacitors of b1v and b2v are sized for their load, so their
# tracks are the lowest and, like ctl, have an empty track (-) on each side.
# The bottom plates of Cs cross to XDZ from one side to the other, so their
# tracks are kept away from the summing nodes. A pair written p/n shares one
# height, p on the left half and n on the right, so that the two sides are
# routed as mirror images.
set tracks {
    b1v - b2v - dac_pr dac_nr dac_pn dac_nn dac_z vcm refp refn - ctl - vbn
    vbnc vbpc ib1 ib2 vdd vss csbp csbn crop/cron crgp/crgn ctp/ctn v1p/v1n
    sump/sumn
}
set track_pitch 1.2
array set landing {}

proc track_y {net} {
    global tracks track_pitch channel_y
    set k -1
    set i 0
    foreach entry $tracks {
        if {[lsearch -exact [split $entry /] $net] >= 0} { set k $i }
        incr i
    }
    if {$k < 0} { error "no track for $net" }
    return [expr {$channel_y + 0.6 + $k * $track_pitch}]
}

# metal 3 riser from (x, y) up to the net's track
proc rise {net x y} {
    global landing
    set yt [track_y $net]
    via2 $x $y
    vline m3 $x $y $yt 0.4
    via3 $x $yt
    lappend landing($net) $x
}

# metal 5 drop from (x, y) down to the net's track
proc drop {net x y} {
    global landing
    set yt [track_y $net]
    via4 $x $y
    vline m5 $x $y $yt 1.6
    via4 $x $yt
    lappend landing($net) $x
}

# ----------------------------------------------------------------------------
# OTA rows, centred on x = 0
# ----------------------------------------------------------------------------

set gap_nn   1.0
set gap_gate 3.2
set gap_np   2.5

set y_tail 0.0
set y_pair [expr {$y_tail + [dict get $dev(tail) hy] + $gap_nn + [dict get $dev(pair) hy]}]
set y_ncas [expr {$y_pair + [dict get $dev(pair) hy] + $gap_gate + [dict get $dev(ncasc) hy]}]
set y_pcas [expr {$y_ncas + [dict get $dev(ncasc) hy] + $gap_np + [dict get $dev(pcasc) hy]}]
set y_load [expr {$y_pcas + [dict get $dev(pcasc) hy] + [dict get $dev(load) hy]}]

# The switch and bias row stands beside the PMOS rows with its top level with
# theirs, so that its risers to the channel stay short.
set row_top [expr {$y_load + [dict get $dev(load) hy]}]
set channel_y [expr {$row_top + 1.5}]

place tail 0 $y_tail
place pair 0 $y_pair
place load 0 $y_load

# ABBA units, A on the outside
set ncas_hx [dict get $dev(ncasc) hx]
set pcas_hx [dict get $dev(pcasc) hx]
set ncas_x [list [expr {-3 * $ncas_hx}] [expr {-$ncas_hx}] $ncas_hx [expr {3 * $ncas_hx}]]
set pcas_x [list [expr {-3 * $pcas_hx}] [expr {-$pcas_hx}] $pcas_hx [expr {3 * $pcas_hx}]]
set abba {A B B A}
foreach x $ncas_x { place ncasc $x $y_ncas }
foreach x $pcas_x { place pcasc $x $y_pcas }

# unit order of the interdigitated cells, two fingers a unit
proc unit_side {k} { return [lindex {A B B A} [expr {$k % 4}]] }

# columns of an interdigitated cell: even columns shared, odd columns drains
proc odd_columns {name side} {
    global dev
    set out {}
    set nf [dict get $dev($name) nf]
    for {set c 1} {$c < $nf} {incr c 2} {
        if {[unit_side [expr {($c - 1) / 2}]] eq $side} { lappend out $c }
    }
    return $out
}
proc even_columns {name} {
    global dev
    set out {}
    for {set c 0} {$c <= [dict get $dev($name) nf]} {incr c 2} { lappend out $c }
    return $out
}
proc odd_all {name} {
    global dev
    set out {}
    for {set c 1} {$c <= [dict get $dev($name) nf]} {incr c 2} { lappend out $c }
    return $out
}

# tail: sources at vss, drains at tail
set w [dict get $dev(tail) w]
set lv [expr {$w / 2.0 - 0.4}]
set tail_lo [expr {$y_tail - $lv}]
set tail_hi [expr {$y_tail + $lv}]
sd_bar tail 0 $tail_lo [even_columns tail] {-18}
sd_bar tail 0 $tail_hi [odd_all tail]
gate_bar tail 0 $y_tail 1
set g [gate_via_y tail $y_tail 1]
set xg [finger tail 0 0]
via1 $xg $g
hline m2 $g $xg -20 0.32
rise ctl -20 $g

# pair: tail on even columns, d1p and d1n on the unit drains
set w [dict get $dev(pair) w]
set pair_tail $y_pair
set pair_d1p [expr {$y_pair + $w / 2.0 - 0.6}]
set pair_d1n [expr {$y_pair - $w / 2.0 + 0.6}]
sd_bar pair 0 $pair_tail [even_columns pair]
sd_bar pair 0 $pair_d1p [odd_columns pair A]
sd_bar pair 0 $pair_d1n [odd_columns pair B]
foreach x {-11.0 -5.5 5.5 11.0} {
    via2 $x $tail_hi
    via2 $x $pair_tail
    vline m3 $x $tail_hi $pair_tail 0.4
}

# pair gates: each unit's two top contacts joined in metal 1 and taken up
# over the guard ring to its own metal 2 bar (sump lower, sumn upper)
set gy [gate_y pair $y_pair 1]
set ring_top [expr {$y_pair + [dict get $dev(pair) hy]}]
set sump_bar [expr {$ring_top + 0.5}]
set sumn_bar [expr {$ring_top + 2.1}]
set nf [dict get $dev(pair) nf]
for {set k 0} {$k < $nf / 2} {incr k} {
    set x0 [finger pair 0 [expr {2 * $k}]]
    set x1 [finger pair 0 [expr {2 * $k + 1}]]
    rect m1 [expr {$x0 - 0.2}] [expr {$gy - 0.115}] [expr {$x1 + 0.2}] [expr {$gy + 0.115}]
    set xm [expr {($x0 + $x1) / 2.0}]
    set yb [expr {[unit_side $k] eq "A" ? $sump_bar : $sumn_bar}]
    vline m1 $xm [expr {$gy + 0.05}] $yb 0.3
    via1 $xm $yb
}
hline m2 $sump_bar [finger pair 0 0] [finger pair 0 [expr {$nf - 1}]] 0.37
hline m2 $sumn_bar [finger pair 0 0] [finger pair 0 [expr {$nf - 1}]] 0.37

# One cascode row: drain bars (outp, outn) above the centre line and source
# bars below, each joined at the columns of its own device, and the gate strap
# taken to a metal 2 stub at gate_x. Returns the bar heights by level name.
proc cascode_row {cell y_row xs_row source gate_x gate_net} {
    global dev abba
    set step [expr {([dict get $dev($cell) w] - 1.0) / 3.0}]
    set level(outp) [expr {$y_row + 3 * $step / 2.0}]
    set level(outn) [expr {$y_row + $step / 2.0}]
    set level(${source}p) [expr {$y_row - $step / 2.0}]
    set level(${source}n) [expr {$y_row - 3 * $step / 2.0}]
    foreach name [array names level] { set xs($name) {} }
    foreach x $xs_row side $abba {
        set s [expr {$side eq "A" ? "p" : "n"}]
        foreach c [even_columns $cell] { lappend xs(${source}$s) [column $cell $x $c] }
        foreach c [odd_all $cell] { lappend xs(out$s) [column $cell $x $c] }
    }
    foreach name [array names level] {
        set sorted [lsort -real $xs($name)]
        foreach x $sorted { via1 $x $level($name) }
        hline m2 $level($name) [lindex $sorted 0] [lindex $sorted end] 0.37
    }

    set fingers {}
    foreach x $xs_row {
        for {set i 0} {$i < [dict get $dev($cell) nf]} {incr i} { lappend fingers [finger $cell $x $i] }
    }
    set gy [gate_y $cell $y_row 1]
    rect m1 [expr {[lindex $fingers 0] - 0.2}] [expr {$gy - 0.115}] [expr {[lindex $fingers end] + 0.2}] [expr {$gy + 0.115}]
    set g [gate_via_y $cell $y_row 1]
    set xg [lindex $fingers 0]
    via1 $xg $g
    hline m2 $g $xg $gate_x 0.32
    rise $gate_net $gate_x $g
    return [array get level]
}

# NMOS cascodes: sources (d1p, d1n) on even columns, drains on odd
foreach {name y} [cascode_row ncasc $y_ncas $ncas_x d1 -21 vbnc] { set ncas_$name $y }
foreach x {-8.0 -3.5 3.5 8.0} {
    set s [expr {abs($x) > 6 ? "p" : "n"}]
    set yp [set pair_d1$s]
    set yc [set ncas_d1$s]
    via2 $x $yp
    via2 $x $yc
    vline m3 $x $yp $yc 0.4
}

# PMOS cascodes: sources (s5p, s5n) on even columns, drains on odd
foreach {name y} [cascode_row pcasc $y_pcas $pcas_x s5 -22 vbpc] { set pcas_$name $y }

# outputs rise from the NMOS cascode drains through the PMOS cascode drains
foreach x {-3.0 3.0} net {v1p v1n} s {p n} {
    via2 $x [set ncas_out$s]
    via2 $x [set pcas_out$s]
    vline m3 $x [set ncas_out$s] [set pcas_out$s] 0.4
    rise $net $x [set pcas_out$s]
}

# loads: vdd on even columns, s5p and s5n on the unit drains
set w [dict get $dev(load) w]
set load_vdd $y_load
set load_s5p [expr {$y_load + $w / 2.0 - 0.6}]
set load_s5n [expr {$y_load - $w / 2.0 + 0.6}]
sd_bar load 0 $load_vdd [even_columns load] {-28}
sd_bar load 0 $load_s5p [odd_columns load A]
sd_bar load 0 $load_s5n [odd_columns load B]
foreach x {-10.0 -4.5 4.5 10.0} {
    set s [expr {abs($x) > 7 ? "p" : "n"}]
    via2 $x [set load_s5$s]
    via2 $x [set pcas_s5$s]
    vline m3 $x [set load_s5$s] [set pcas_s5$s] 0.4
}
gate_bar load 0 $y_load 1 {-23}
set g [gate_via_y load $y_load 1]
via1 -23 $g
rise ib1 -23 $g

# summing nodes rise side by side from the pair gate bars, 2.6 um apart to
# keep the capacitance between them low
rise sump -1.5 $sump_bar
rise sumn 1.5 $sumn_bar

# ----------------------------------------------------------------------------
# Wells and substrate: rails joined by vertical straps
# ----------------------------------------------------------------------------

# NMOS rows tie their guard rings to the vss strap, PMOS rows to the vdd strap
foreach {name yc} [list tail $y_tail pair $y_pair] {
    set yr [ring_y $name $yc]
    hline m1 $yr -18 18 0.23
}
set yr [ring_y ncasc $y_ncas]
hline m1 $yr -18 18 0.23
vline m1 -18 [ring_y tail $y_tail] $yr 0.6
vline m1 18 [ring_y tail $y_tail] $yr 0.6
via1 -18 $tail_lo
set yr [ring_y pcasc $y_pcas]
hline m1 $yr -28 28 0.23
set yr2 [ring_y load $y_load]
hline m1 $yr2 -28 28 0.23
vline m1 -28 $yr $load_vdd 0.6
vline m1 28 $yr $yr2 0.6
via1 -28 $load_vdd

set vss_top [ring_y ncasc $y_ncas]
via1 -18 $vss_top
rise vss -18 $vss_top
rise vdd -28 $load_vdd

# ----------------------------------------------------------------------------
# Switch and bias row: every terminal rises to its track
# ----------------------------------------------------------------------------

# cell  net of even columns  net of odd columns  gate  ring
set left_row {
    xs2 ctp  sump  b2v    vss
    xs1 ctp  vcm   b1v    vss
    xr3 crop vcm   b2v    vss
    xr4 crgp vbn   b2v    vss
    xr1 crop v1p   b1v    vss
    xr2 crgp ctl   b1v    vss
    xdr csbp refp  dac_pr vss
    xdn csbp refn  dac_pn vss
    xdz csbp csbn  dac_z  vss
    mb4 vbn  vss   vbn    vss
    mb6 vbpc vss   vbn    vss
    mb5 vbpc vdd   vbpc   vdd
    mb1 vdd  ib1   ib1    vdd
    mb7 vdd  vbnc  ib1    vdd
    mb2 vdd  ib2   ib2    vdd
    mb3 vdd  vbn   ib2    vdd
}
set right_row {
    xs2 ctn  sumn  b2v    vss
    xs1 ctn  vcm   b1v    vss
    xr3 cron vcm   b2v    vss
    xr4 crgn vbn   b2v    vss
    xr1 cron v1n   b1v    vss
    xr2 crgn ctl   b1v    vss
    xdr csbn refp  dac_nr vss
    xdn csbn refn  dac_nn vss
}

proc slot {name xc ytop even odd gate ring dir} {
    global dev
    set d $dev($name)
    set yc [expr {$ytop - [dict get $d hy]}]
    place $name $xc $yc
    set nf [dict get $d nf]
    set w [dict get $d w]
    set level [expr {$w / 2.0 - 0.3}]
    if {$level < 0.27} { set level 0.27 }
    set ye [expr {$yc + $level}]
    set yo [expr {$yc - $level}]
    set ce {}
    set co {}
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c % 2 == 0} { lappend ce $c } else { lappend co $c }
    }
    # risers from the outer edge: ring, odd, even, gate, so that the ring
    # riser screens each slot from the gate riser of the slot beside it
    set xr [expr {$xc - 1.6 * $dir}]
    set xo [expr {$xc - 0.8 * $dir}]
    set xe $xc
    set xg [expr {$xc + 0.8 * $dir}]
    sd_bar $name $xc $ye $ce [list $xe]
    sd_bar $name $xc $yo $co [list $xo]
    rise $even $xe $ye
    rise $odd $xo $yo
    set gt [gate_bar $name $xc $yc 1 [list $xg]]
    set gb [gate_bar $name $xc $yc -1 [list $xg]]
    set yg [gate_via_y $name $yc 1]
    if {$gt} { via1 $xg $yg }
    if {$gb} {
        set yb [gate_via_y $name $yc -1]
        via1 $xg $yb
        via2 $xg $yb
        vline m3 $xg $yb $yg 0.4
    }
    rise $gate $xg $yg
    set yr [ring_y $name $yc]
    hline m1 $yr $xc $xr 0.23
    via1 $xr $yr
    rise $ring $xr $yr
}

proc slot_width {name} {
    global dev
    set hx [dict get $dev($name) hx]
    if {$hx < 2.0} { set hx 2.0 }
    return [expr {2 * $hx + 1.0}]
}

set x_edge -30.5
foreach {name even odd gate ring} $left_row {
    set sw [slot_width $name]
    if {[dict get $dev($name) kind] eq "pfet"} { set sw [expr {$sw + 1.5}] }
    set xc [expr {$x_edge - $sw / 2.0}]
    slot $name $xc $row_top $even $odd $gate $ring 1
    set x_edge [expr {$x_edge - $sw}]
}

# bias resistor, vbnc at the top end and refp at the bottom
set sw [expr {2 * $rhx + 3.0}]
set xc [expr {$x_edge - $sw / 2.0}]
set yc [expr {$row_top - $rhy}]
place rbias $xc $yc
set r_top [expr {$yc + $rhy - 0.94}]
set r_bot [expr {$yc - $rhy + 2.94}]
via1 $xc [expr {$yc + $rbias_l / 2.0 + 1.0}]
hline m2 [expr {$yc + $rbias_l / 2.0 + 1.0}] $xc [expr {$xc - 0.8}] 0.32
rise vbnc [expr {$xc - 0.8}] [expr {$yc + $rbias_l / 2.0 + 1.0}]
via1 $xc [expr {$yc - $rbias_l / 2.0 - 1.0}]
hline m2 [expr {$yc - $rbias_l / 2.0 - 1.0}] $xc [expr {$xc - 1.6}] 0.32
rise refp [expr {$xc - 1.6}] [expr {$yc - $rbias_l / 2.0 - 1.0}]
set yr [expr {$yc + $rhy - 0.265}]
via1 [expr {$xc + 0.4}] $yr
rise vss [expr {$xc + 0.4}] $yr
set x_left [expr {$x_edge - $sw}]

set x_edge 30.5
foreach {name even odd gate ring} $right_row {
    set sw [slot_width $name]
    set xc [expr {$x_edge + $sw / 2.0}]
    slot $name $xc $row_top $even $odd $gate $ring -1
    set x_edge [expr {$x_edge + $sw}]
}

# ----------------------------------------------------------------------------
# Capacitor array: Cs and Cf1 units with a ring of dummies
# ----------------------------------------------------------------------------

# Units are 8 columns by 6 rows. The inner 6 by 4 are active, F S F on the
# left (P side) and their mirror image on the right (N side), so each side's
# Cs and Cf1 share a centroid. Every column of active units is one top-plate
# net and one bottom-plate net, taken down in metal 5 over the dummy row.
set half [dict get $cap(unit) half]
set uhy  [dict get $cap(unit) hy]
set pitch_x [expr {2 * $half + 1.6}]
set pitch_y [expr {2 * $uhy + 1.6}]
set channel_top [expr {$channel_y + [llength $tracks] * $track_pitch + 0.6}]
set y_array [expr {$channel_top + 4.0 + $uhy}]

proc unit_x {c} {
    global pitch_x
    return [expr {($c - 3.5) * $pitch_x + ($c < 4 ? -2.0 : 2.0)}]
}
proc unit_y {r} {
    global y_array pitch_y
    return [expr {$y_array + $r * $pitch_y}]
}
# x of a point given relative to an unmirrored unit
proc ux {c dx} {
    if {$c >= 4} { return [expr {[unit_x $c] - $dx}] }
    return [expr {[unit_x $c] + $dx}]
}
proc urect {layer c r x1 y1 x2 y2} {
    rect $layer [ux $c $x1] [expr {[unit_y $r] + $y1}] [ux $c $x2] [expr {[unit_y $r] + $y2}]
}

# column roles: top plate, bottom plate
set roles {
    1 {v1p sump}  2 {csbp ctp}  3 {v1p sump}
    4 {v1n sumn}  5 {csbn ctn}  6 {v1n sumn}
}

# Metal 5 cannot land on a top plate, which is all mimcap contact, so the
# top plate is taken out below the unit to a via 4 pad.
set top_drop -0.485
proc top_pad {c r} {
    global uhy top_drop
    set y [expr {-$uhy + $top_drop}]
    urect m4 $c $r -1.4 [expr {$y - 0.65}] -0.06 -5.0
}

set pad_x [expr {$half + 0.15}]
set pad_y [expr {-$uhy + 1.065}]

for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        if {$c >= 4} {
            place unit [unit_x $c] [unit_y $r] h
        } else {
            place unit [unit_x $c] [unit_y $r]
        }
        set active [expr {$c >= 1 && $c <= 6 && $r >= 1 && $r <= 4}]
        if {!$active} {
            # dummy: plates shorted, joined to its neighbours
            urect m4 $c $r 4.4 -1.0 6.1 1.0
            if {($r == 0 || $r == 5) && $c < 7} {
                rect m4 [expr {[unit_x $c] + 5.9}] [expr {[unit_y $r] - 1.0}] \
                    [expr {[unit_x [expr {$c + 1}]] - 5.9}] [expr {[unit_y $r] + 1.0}]
            }
            if {($c == 0 || $c == 7) && $r < 5} {
                set x [ux $c -0.73]
                rect m4 [expr {$x - 1.5}] [expr {[unit_y $r] + 5.0}] \
                    [expr {$x + 1.5}] [expr {[unit_y [expr {$r + 1}]] - 5.0}]
            }
        }
    }
}

foreach {c nets} $roles {
    lassign $nets top_net bottom_net
    set xt [ux $c -0.73]
    set xb [ux $c 6.185]
    rect m4 [expr {$xt - 1.5}] [unit_y 1] [expr {$xt + 1.5}] [unit_y 4]
    rect m4 [expr {$xb - 0.24}] [unit_y 1] [expr {$xb + 0.24}] [unit_y 4]
    urect m4 $c 1 5.945 [expr {$pad_y - 0.65}] 7.245 [expr {$pad_y + 0.65}]
    top_pad $c 1
    drop $top_net $xt [expr {[unit_y 1] - $uhy + $top_drop}]
    drop $bottom_net [ux $c $pad_x] [expr {[unit_y 1] + $pad_y}]
}
top_pad 0 0
drop vss [ux 0 -0.73] [expr {[unit_y 0] - $uhy + $top_drop}]

# ----------------------------------------------------------------------------
# Common-mode and bias capacitors beside the array
# ----------------------------------------------------------------------------

#        cell  top   bottom  side
set small {
    cc  v1p   ctl   1
    cr  crop  crgp  1
    cb  vbn   vss   1
    cb  vbpc  vss   1
    cb  vbnc  vss   1
    cc  v1n   ctl   -1
    cr  cron  crgn  -1
}
set edge(1)  [expr {[unit_x 0] - $half - 1.0}]
set edge(-1) [expr {[unit_x 7] + $half + 1.0}]
foreach {name top_net bottom_net side} $small {
    set h [dict get $cap($name) half]
    set hy [dict get $cap($name) hy]
    set xc [expr {$edge($side) - $side * (3.0 + $h + 0.8)}]
    set yc [expr {[unit_y 1] - $uhy + $hy}]
    if {$side > 0} {
        place $name $xc $yc
    } else {
        place $name $xc $yc h
    }
    set xp [expr {$xc + $side * ($h + 0.15)}]
    set yp [expr {$yc - $hy + 1.065}]
    rect m4 [expr {$xc + $side * ($h - 0.5)}] [expr {$yp - 0.65}] \
        [expr {$xc + $side * ($h + 0.8)}] [expr {$yp + 0.65}]
    set yt [expr {$yc - $hy + $top_drop}]
    rect m4 [expr {$xc - $side * 1.4}] [expr {$yt - 0.65}] [expr {$xc - $side * 0.06}] [expr {$yc - $hy + 0.7}]
    drop $top_net [expr {$xc - $side * 0.73}] $yt
    drop $bottom_net $xp $yp
    set edge($side) [expr {$xc - $side * $h}]
}

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------

set ports {csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2 b1v b2v
    dac_pr dac_nr dac_pn dac_nn dac_z vdd vss}

foreach net [split [join $tracks /] /] {
    if {$net eq "-"} { continue }
    if {![info exists landing($net)]} { error "track $net has no landing" }
    set xs [lsort -real $landing($net)]
    set y [track_y $net]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    hline m4 $y $x0 $x1 0.4
    if {[lsearch -exact $ports $net] >= 0} {
        set x [expr {$x0 + $x1 > 0 ? $x1 + 3.0 : $x0 - 3.0}]
        hline m4 $y $x [expr {$x > $x1 ? $x1 : $x0}] 0.4
        box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
        label $net c metal4
        port make
    }
}

save $top
gds write $root/build/gds/$top.gds
quit -noprompt
