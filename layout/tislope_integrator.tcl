# ============================================================================
# tislope_integrator.tcl    drawn integrator core, Magic batch script
# ============================================================================

# Run from the project root: magic -dnull -noconsole -rcfile <sky130A.magicrc>
# layout/tislope_integrator.tcl. Every coordinate is in Magic's internal units
# of 5 nm.

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
units internal
snap internal

proc um {value} { return [expr {int(round($value * 200.0))}] }

# ----------------------------------------------------------------------------
# Rules used by the wiring
# ----------------------------------------------------------------------------

set via1_w      [um 0.26]
set m2_w        [um 0.20]
set track_w     [um 0.50]
set track_pitch [um 1.00]
set device_gap  [um 2.00]
set gate_reach  [um 0.45]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Columns: name, generator, W, L, fingers, drain, gate, source, body. Even
# source/drain stripes take the source, so it gets int((nf+2)/2) stripes as
# the schematic's junction areas assume. A size list gives the tgate, then
# the auto-zero switch, which has no dummies (W 0).
set switch_devices {
    M1  nfet_01v8_lvt  {42 3.5}  0.15  {6 1}   a          gate_n     b          vssa
    M2  pfet_01v8_lvt  {96 80}   {0.35 0.5} {16 8} b      gate_p     a          vdda
    M3  nfet_01v8_lvt  {21 0}    0.15  3       a          gate_p     a          vssa
    M4  pfet_01v8_lvt  {48 0}    0.35  8       a          gate_n     a          vdda
    M5  nfet_01v8_lvt  {21 0}    0.15  3       b          gate_p     b          vssa
    M6  pfet_01v8_lvt  {48 0}    0.35  8       b          gate_n     b          vdda
    M7  pfet_01v8      0.84      0.6   1       en_late_b  en         vdda       vdda
    M8  nfet_01v8      0.42      0.6   1       en_late_b  en         vssa       vssa
    M9  pfet_01v8      0.84      0.6   1       en_late    en_late_b  vdda       vdda
    M10 nfet_01v8      0.42      0.6   1       en_late    en_late_b  vssa       vssa
    M11 pfet_01v8      8         0.15  1       gate_p     en         vdda       vdda
    M12 pfet_01v8      8         0.15  1       gate_p     en_late    vdda       vdda
    M13 nfet_01v8      4         0.15  1       gate_p     en_late    stack      vssa
    M14 nfet_01v8      4         0.15  1       stack      en         vssa       vssa
    M15 pfet_01v8      6         0.15  1       gate_n     gate_p     vdda       vdda
    M16 nfet_01v8      6         0.15  1       gate_n     gate_p     vssa       vssa
}

# Input pair in the order A B B A between two dummies
set opamp_devices {
    MD1 nfet_01v8      12   2    2   vssa    vssa    vssa    vssa
    M1A nfet_01v8      12   2    2   mirror  inn     tail    vssa
    M2A nfet_01v8      12   2    2   vfirst  inp     tail    vssa
    M2B nfet_01v8      12   2    2   vfirst  inp     tail    vssa
    M1B nfet_01v8      12   2    2   mirror  inn     tail    vssa
    MD2 nfet_01v8      12   2    2   vssa    vssa    vssa    vssa
    MT  nfet_01v8      24   3    4   tail    ibias   vssa    vssa
    MB  nfet_01v8      12   3    2   ibias   ibias   vssa    vssa
    MO  nfet_01v8      72   3    12  out     ibias   vssa    vssa
    M3  pfet_01v8_lvt  12   1.5  2   mirror  mirror  vdda    vdda
    M4  pfet_01v8_lvt  12   1.5  2   vfirst  mirror  vdda    vdda
    M6  pfet_01v8_lvt  72   1.5  12  out     vfirst  vdda    vdda
}

# Switch instances: name, size column (0 tgate, 1 auto-zero), a, b, en
set switches {
    xs_in   0  vin    rin   s_in
    xs_cal  0  vag    rin   s_cal
    xs_refp 0  vrefp  rin   s_refp
    xs_refn 0  vrefn  rin   s_refn
    xs_az   1  vneg   vint  s_az
}

set ports {vin vag vrefp vrefn rin vneg vint s_in s_cal s_refp s_refn s_az ibias vdda vssa}

# ----------------------------------------------------------------------------
# Device cells from the PDK generators
# ----------------------------------------------------------------------------

# Each cell is saved and read back from its .mag file to find the contact
# rows: source/drain stripes, gate contacts above and below, and the top
# side of the guard ring.
proc device_cell {generator w l nf} {
    global device_info
    set name [string map {. p} "${generator}_${w}_${l}_${nf}"]
    if {[info exists device_info($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${generator}_defaults] \
        [list w [expr {$w / double($nf)}] l $l nf $nf topc 1 botc 1 viagt 100 guard 1]]
    if {[string match res* $generator]} {
        set params [dict merge [sky130::sky130_fd_pr__${generator}_defaults] \
            [list l $l viagt 100 guard 1]]
    }
    sky130::sky130_fd_pr__${generator}_draw $params
    save $name
    load tislope_integrator
    set device_info($name) [read_contacts $name.mag]
    return $name
}

proc read_contacts {file} {
    set handle [open $file]
    set layer ""
    set contacts {}
    set bbox {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set bbox [list $x1 $y1 $x2 $y2]
        }
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend contacts [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    lassign $bbox bx1 by1 bx2 by2
    set stripes {}
    set top {}
    set bottom {}
    foreach rect $contacts {
        lassign $rect x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        if {$yc >= $by2 - 20 || $yc <= $by1 + 20} { continue }
        if {$y1 < 0 && $y2 > 0} {
            lappend stripes [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        } elseif {$yc > 0} {
            lappend top $rect
        } else {
            lappend bottom $rect
        }
    }
    return [list bbox $bbox stripes [lsort -integer -index 0 $stripes] top $top bottom $bottom]
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc paint_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Each via gets its metals stretched along y for the one-direction enclosure
# rules.
proc via_at {type x y args} {
    switch -- $type {
        via1 { set layers {metal1 0.26 0.40 metal2 0.26 0.40} ; set cut 0.26 }
        via2 { set layers {metal2 0.28 0.46 metal3 0.40 0.40} ; set cut 0.28 }
        via3 { set layers {metal3 0.32 0.50 metal4 0.45 0.45} ; set cut 0.32 }
    }
    foreach {layer w h} $layers {
        set hw [expr {[um $w] / 2}]
        set hh [expr {[um $h] / 2}]
        paint_rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }
    set half [expr {[um $cut] / 2}]
    paint_rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A drop is an m2 line from (x, y) to the net's track, with a via1 at its
# foot unless the foot is already on m2.
proc drop {net x y {foot via1}} {
    global drops
    if {$foot eq "via1"} { via_at via1 $x $y }
    lappend drops [list $net $x $y]
}

# Places one device with its origin at (x, y) and records its drops. Returns
# the x of its right edge including the gate drop.
proc place_device {name generator w l nf drain gate source body x y} {
    global device_info gate_reach via1_w
    set cell [device_cell $generator $w $l $nf]
    set info $device_info($cell)
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set x [expr {$x - $bx1 + [um 0.6]}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify [string map {/ _} $name]

    # source and drain stripes
    set index 0
    foreach stripe [dict get $info stripes] {
        lassign $stripe xc y1 y2
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        drop $net [expr {$x + $xc}] [expr {$y + ($y1 + $y2) / 2}]
        incr index
    }

    # gate contacts joined above and below, one drop right of the ring
    set gate_x [expr {$x + $bx2 + $gate_reach}]
    set gate_low ""
    foreach row {top bottom} {
        set rects [dict get $info $row]
        if {[llength $rects] == 0} { continue }
        set left 1e9
        set low 1e9
        set high -1e9
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set left [expr {min($left, $x1)}]
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        paint_rect metal1 [expr {$x + $left - 6}] [expr {$y + $low - 6}] \
            [expr {$gate_x + $via1_w/2}] [expr {$y + $high + 6}]
        set yc [expr {$y + ($low + $high) / 2}]
        via_at via1 $gate_x $yc
        if {$gate_low eq "" || $yc < $gate_low} { set gate_low $yc }
    }
    if {$gate_low ne ""} { drop $gate $gate_x $gate_low m2 }

    # guard ring, from the left end of its top side
    drop $body [expr {$x + $bx1 + [um 0.15]}] [expr {$y + $by2}]
    return [expr {$gate_x + $via1_w}]
}

# The resistor's upper contact drops straight up, its lower one is taken by
# m1 to the right of the ring first.
proc place_resistor {name l top bottom body x y} {
    global device_info gate_reach via1_w
    set cell [device_cell res_high_po_0p35 0.35 $l 1]
    set info $device_info($cell)
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set x [expr {$x - $bx1 + [um 0.6]}]
    getcell $cell child 0 0 parent $x $y
    identify [string map {/ _} $name]
    set ends [dict get $info top]
    lassign [lindex $ends 0] x1 y1 x2 y2
    drop $top [expr {$x + ($x1 + $x2) / 2}] [expr {$y + ($y1 + $y2) / 2}]
    lassign [lindex [dict get $info bottom] 0] x1 y1 x2 y2
    set side_x [expr {$x + $bx2 + $gate_reach}]
    set yc [expr {$y + ($y1 + $y2) / 2}]
    paint_rect metal1 [expr {$x + $x1 - 6}] [expr {$yc - 40}] [expr {$side_x + $via1_w/2}] [expr {$yc + 40}]
    drop $bottom $side_x $yc
    drop $body [expr {$x + $bx1 + [um 0.15]}] [expr {$y + $by2}]
    return [expr {$side_x + $via1_w}]
}

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

# Reads the m4 stubs that the generator leaves below the array. A stub over
# a via3 column belongs to the bottom plate, the others to the top plate.
proc cap_cell {w l nx ny} {
    global cap_info
    set name [string map {. p} "cap_mim_m3_1_${w}_${l}_${nx}x${ny}"]
    if {[info exists cap_info($name)]} { return $name }
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx $nx ny $ny]]
    save $name
    load tislope_integrator
    set handle [open $name.mag]
    set layer ""
    set m4 {}
    set via3 {}
    set plates {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "metal4"} { lappend m4 [list $x1 $y1 $x2 $y2] }
            if {$layer eq "via3"} { lappend via3 [list $x1 $y1 $x2 $y2] }
            if {$layer eq "mimcapcontact"} { lappend plates [list $x1 $y1 $x2 $y2] }
        }
    }
    close $handle
    set floor [lindex [lsort -integer -index 1 $m4] 0 1]
    set top {}
    set bottom {}
    foreach rect $m4 {
        lassign $rect x1 y1 x2 y2
        if {$y1 != $floor} { continue }
        set plate top
        foreach via $via3 {
            if {[lindex $via 0] < $x2 && [lindex $via 2] > $x1} { set plate bottom }
        }
        lappend $plate $rect
    }

    # A single capacitor has no top-plate stub, so one is taken from the
    # middle of its plate contact.
    if {[llength $top] == 0} {
        foreach rect $plates {
            lassign $rect x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend top [list [expr {$xc - [um 1]}] $y1 [expr {$xc + [um 1]}] [expr {$y1 + [um 1]}]]
        }
    }
    set cap_info($name) [list floor $floor top $top bottom $bottom]
    return $name
}

# Places a capacitor array with its origin at (x, y). Top-plate stubs meet an
# m4 bar, bottom-plate stubs an m3 bar higher up, and each bar ends in a
# via stack at its drop column.
proc place_cap {name w l nx ny top_net bottom_net x y top_x bottom_x} {
    global cap_info
    set cell [cap_cell $w $l $nx $ny]
    set info $cap_info($cell)
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify [string map {/ _} $name]
    set floor [expr {$y + [dict get $info floor]}]
    set bottom_bar [expr {$floor - [um 2.0]}]
    set top_bar [expr {$floor - [um 4.5]}]
    set half [um 0.5]

    set bar_left $bottom_x
    set bar_right $bottom_x
    foreach rect [dict get $info bottom] {
        lassign $rect x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        paint_rect metal4 [expr {$x + $x1}] $floor [expr {$x + $x2}] $bottom_bar
        via_at via3 $xc $bottom_bar
        set bar_left [expr {min($bar_left, $xc)}]
        set bar_right [expr {max($bar_right, $xc)}]
    }
    paint_rect metal3 [expr {$bar_left - $half}] [expr {$bottom_bar - $half}] [expr {$bar_right + $half}] [expr {$bottom_bar + $half}]
    via_at via2 $bottom_x $bottom_bar
    drop $bottom_net $bottom_x $bottom_bar m2

    set bar_left $top_x
    set bar_right $top_x
    foreach rect [dict get $info top] {
        lassign $rect x1 y1 x2 y2
        paint_rect metal4 [expr {$x + $x1}] [expr {$y + $y2}] [expr {$x + $x2}] [expr {$top_bar - $half}]
        set bar_left [expr {min($bar_left, $x + $x1)}]
        set bar_right [expr {max($bar_right, $x + $x2)}]
    }
    paint_rect metal4 [expr {$bar_left - $half}] [expr {$top_bar - $half}] [expr {$bar_right + $half}] [expr {$top_bar + $half}]
    paint_rect metal3 [expr {$top_x - [um 0.3]}] [expr {$top_bar - [um 0.3]}] [expr {$top_x + [um 0.3]}] [expr {$top_bar + [um 0.3]}]
    via_at via3 $top_x $top_bar
    via_at via2 $top_x $top_bar
    drop $top_net $top_x $top_bar m2
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

load tislope_integrator
set drops {}
set x 0

# switches, then the op-amp
foreach {instance size a b en} $switches {
    foreach {name generator w l nf drain gate source body} $switch_devices {
        set values {}
        foreach value [list $w $l $nf] { lappend values [lindex $value [expr {min($size, [llength $value] - 1)}]] }
        lassign $values w l nf
        if {$w == 0} { continue }
        set nets {}
        foreach net [list $drain $gate $source $body] {
            switch -- $net {
                a - b - en { set net [set $net] }
                vdda - vssa {}
                default { set net $instance/$net }
            }
            lappend nets $net
        }
        set x [expr {[place_device $instance/$name $generator $w $l $nf {*}$nets $x 0] + $device_gap}]
    }
}
foreach {name generator w l nf drain gate source body} $opamp_devices {
    set nets {}
    foreach net [list $drain $gate $source $body] {
        switch -- $net {
            inp { set net vag }
            inn { set net vneg }
            out { set net vint }
            ibias - vdda - vssa {}
            default { set net xamp/$net }
        }
        lappend nets $net
    }
    set x [expr {[place_device xamp/$name $generator $w $l $nf {*}$nets $x 0] + $device_gap}]
}
set x [expr {[place_resistor xamp/RZ 3 xamp/vzero xamp/vfirst vssa $x 0] + $device_gap}]
set row_end $x

# channel above the row, one m3 track for each net
box values 0 0 0 0
set row_top 0
foreach drop $drops { set row_top [expr {max($row_top, [lindex $drop 2])}] }
set nets {}
foreach drop $drops {
    if {[lsearch -exact $nets [lindex $drop 0]] < 0} { lappend nets [lindex $drop 0] }
}
lappend nets xamp/vzero
set nets [lsort -unique $nets]
set channel_low [expr {$row_top + [um 3]}]
set track_count [llength $nets]
set channel_high [expr {$channel_low + $track_count * $track_pitch}]

# Miller capacitor and C_int array beside the row, dropping just past its end
place_cap xamp/CC 30 30 1 1 xamp/vzero vint [expr {$row_end + [um 37]}] [um 20] \
    [expr {$row_end + [um 2]}] [expr {$row_end + [um 4]}]
place_cap xc_int 24.85 24.85 4 4 vneg vint [expr {$row_end + [um 120]}] [um 55] \
    [expr {$row_end + [um 10]}] [expr {$row_end + [um 12]}]

# drops and tracks
set index 0
foreach net $nets {
    set track_y($net) [expr {$channel_low + $index * $track_pitch + $track_pitch / 2}]
    set track_left($net) 1e12
    set track_right($net) -1e12
    incr index
}
foreach drop $drops {
    lassign $drop net xd yd
    set yt $track_y($net)
    paint_rect metal2 [expr {$xd - $m2_w/2}] $yd [expr {$xd + $m2_w/2}] $yt
    via_at via2 $xd $yt
    set track_left($net) [expr {min($track_left($net), $xd)}]
    set track_right($net) [expr {max($track_right($net), $xd)}]
}
foreach net $nets {
    set yt $track_y($net)
    paint_rect metal3 [expr {$track_left($net) - [um 0.4]}] [expr {$yt - $track_w/2}] \
        [expr {$track_right($net) + [um 0.4]}] [expr {$yt + $track_w/2}]
}

# ports on their tracks
set port_index 1
foreach net $ports {
    set yt $track_y($net)
    box values [expr {$track_left($net) - [um 0.4]}] [expr {$yt - $track_w/2}] \
        [expr {$track_left($net)}] [expr {$yt + $track_w/2}]
    label $net c metal3
    port make $port_index
    incr port_index
}

select top cell
puts "tislope_integrator: [box values]"
save tislope_integrator
gds write tislope_integrator.gds
quit -noprompt
