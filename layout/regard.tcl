#------------------------------------------------------------------------------
# regard.tcl   REGARD macro from the kit's device generators
#------------------------------------------------------------------------------
# Bands from the top: channel Z, resistor arrays with the capacitors over the
# bias array, channel A, PMOS row, channel B, NMOS mirror row, channel C,
# NMOS row with the output and timer PMOS in their own NWell at its end,
# channel D, the brown-out timer's row, channel E, the timer's run-down
# mirror under two of its capacitors with the level shifter beside it,
# channel F. The lower left corner is moved to 0, 0 at the end.
# Device pins rise or fall on Metal3 to horizontal Metal4 tracks in the
# channel beside their row, and Metal5 trunks join a net's tracks.

crashbackups stop
drc off
load regard -silent
snap internal
box 0 0 0 0

#------------------------------------------------------------------------------
# drawing primitives
#------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc at {term} {
    goto $term
    lrange [box values] 0 1
}

# one cut between two metals, 0.3 um pads on both
set lower {via1 m1 via2 m2 via3 m3 via4 m4}
set upper {via1 m2 via2 m3 via3 m4 via4 m5}
proc via {cut x y} {
    global lower upper
    foreach layer [list [dict get $lower $cut] [dict get $upper $cut]] {
        rect $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    }
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc place {gen name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    box values
}

# substrate or well tie ring, 0.6 um of diffusion with a contact strip
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.6}]  $x1 [expr {$y2-0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.6}] $y2  [expr {$x2-0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect $cont [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c-0.15}] [expr {$d-0.15}]
    }
}

#------------------------------------------------------------------------------
# pins, tracks and trunks
#------------------------------------------------------------------------------
# A pin is a via2 on a device's Metal2 with a Metal3 stub to its net's track
# in the channel above (up) or below (down).
set pins {}
proc pin {net term side channel {reach 0.5}} {
    global pins
    lassign [at $term] x y
    set dy [expr {$side eq "up" ? $reach : -$reach}]
    if {$reach > 0} {
        rect m2 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$y+$dy}]
    } else {
        # resistor end: widen the pad to Metal2's least area
        set grow [expr {$side eq "up" ? 0.335 : -0.335}]
        rect m2 [expr {$x-0.18}] [expr {$y-$grow+($grow>0?0.15:-0.15)}] [expr {$x+0.18}] [expr {$y+$grow}]
    }
    if {$side eq "down" && $reach > 0} {
        rect m1 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$y-0.4}]
    }
    via via2 $x [expr {$y+$dy}]
    lappend pins [list $net $x [expr {$y+$dy}] $side $channel]
}

proc pin_at {net x y side channel} {
    global pins
    via via2 $x $y
    lappend pins [list $net $x $y $side $channel]
}

# tie ring pin: via1 on the ring's lower edge, via2 below it
proc ring_pin {net x y channel} {
    via via1 $x $y
    rect m2 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$y-0.5}]
    pin_at $net $x [expr {$y-0.5}] down $channel
}

# channel tracks: pins from above land on the upper list, pins from below on
# the lower list; nets in one brace share a track
set pitch 0.6
proc channel {name top upper_nets lower_nets} {
    global track pitch
    set y [expr {$top - 0.45}]
    foreach part {down up} nets [list $upper_nets $lower_nets] {
        foreach group $nets {
            foreach net $group { set track($name,$part,$net) $y }
            set y [expr {$y - $pitch}]
        }
    }
    return [expr {$y + $pitch - 0.45}]
}

#------------------------------------------------------------------------------
# floorplan
#------------------------------------------------------------------------------
set width    70.0
set strap    2.0
set x_left   [expr {$strap + 1.0}]

#------------------------------------------------------------------------------
# resistor arrays
#------------------------------------------------------------------------------
# bias string, left to right: the net, then the unit bars up to the next net
set bias_string {
    vdd   28
    sense  2
    tseg   8
    t4     4
    t2     2
    t1     1
    nbias
}
set bias_unit {w 0.5 l 65 bar 0 guard 0}

# detector ladder, left to right; A units run det to fb, B units fb to vss
set ladder {B A B B A B A B B A B}
set ladder_unit {w 0.5 l 50 bar 0 guard 0}

# resistor band, bottoms aligned
set y_res_bottom 0.0
set units 0
foreach {net count} $bias_string { if {$count ne ""} { incr units $count } }
set bias_box [place rppd RB $x_left $y_res_bottom {*}$bias_unit nx [expr {$units + 2}]]
set x_ladder [expr {[lindex $bias_box 2] + 2.0}]
set ladder_box [place rhigh RL $x_ladder $y_res_bottom {*}$ladder_unit nx [expr {[llength $ladder] + 2}]]
place rppd RG 0 0 w 0.5 l 5 bar 0 guard 0

# bar ends: R1 at the top, R2 at the bottom
proc bar_end {array index end} { return "$array/[expr {$end eq "top" ? "R1" : "R2"}]_$index" }

# join two neighbouring bars at one end on Metal1 and Metal2
proc bar_link {array a b end} {
    lassign [at [bar_end $array $a $end]] xa ya
    lassign [at [bar_end $array $b $end]] xb yb
    foreach layer {m1 m2} {
        rect $layer [expr {$xa-0.23}] [expr {$ya-0.145}] [expr {$xb+0.23}] [expr {$ya+0.145}]
    }
}

# bias string as a serpentine: link k joins bars k and k+1 at the top for odd
# k, at the bottom for even k; a net after an even count of bars lands on a
# bottom link
for {set k 1} {$k < $units} {incr k} {
    bar_link RB $k [expr {$k + 1}] [expr {$k % 2 ? "top" : "bottom"}]
}
set count 0
foreach {net bars} $bias_string {
    if {$count % 2} {
        pin $net [bar_end RB [expr {max($count, 1)}] top] up Z 0
    } else {
        pin $net [bar_end RB [expr {max($count, 1)}] bottom] down A 0
    }
    if {$bars ne ""} { incr count $bars }
}
foreach index [list 0 [expr {$units + 1}]] {
    pin vss [bar_end RB $index top] up Z 0
    pin vss [bar_end RB $index bottom] down A 0
}

# ladder chains: each starts at a bottom end, links alternate top and bottom
set links {A {det l1 l2 l3 fb} B {fb h1 h2 h3 h4 h5 h6 vss}}
foreach group {A B} {
    set nodes [dict get $links $group]
    set end bottom
    set position 0
    foreach letter $ladder {
        incr position
        if {$letter ne $group} continue
        set net [lindex $nodes 0]
        pin $net [bar_end RL $position $end] [expr {$end eq "top" ? "up" : "down"}] \
            [expr {$end eq "top" ? "Z" : "A"}] 0
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        set nodes [lrange $nodes 1 end]
        set net [lindex $nodes 0]
        pin $net [bar_end RL $position $end] [expr {$end eq "top" ? "up" : "down"}] \
            [expr {$end eq "top" ? "Z" : "A"}] 0
    }
}
foreach index [list 0 [expr {[llength $ladder] + 1}]] {
    pin vss [bar_end RL $index top] up Z 0
    pin vss [bar_end RL $index bottom] down A 0
}

# gate tie of the hysteresis loads, lying in channel Z above the bias array,
# clear of its pins
select cell RG
rotate 90
move to [expr {$x_left + 36.0}]um [expr {[lindex $bias_box 3] + 1.0}]um
pin vss RG/R1 up Z 0
pin lg RG/R2 up Z 0

set y_res_top [expr {max([lindex $ladder_box 3], [lindex $bias_box 3])}]

#------------------------------------------------------------------------------
# transistor rows
#------------------------------------------------------------------------------
# name, generator, finger w, l, fingers, then nets: drain, gate, source
# (with two fingers: drain, gate, source, second drain)
set pmos_row {
    MI3P  sg13_hv_pmos  0.5 0.5  1  {trim3b trim3 vdd}
    MD    sg13_hv_pmos  1   8    1  {det sense vdd}
    ML1   sg13_hv_pmos  0.3 10   1  {detb lg lm}
    ML2   sg13_hv_pmos  0.3 10   1  {lm lg vdd}
    MPD   sg13_hv_pmos  2   4    1  {pd pd vdd}
    MPS   sg13_hv_pmos  2   4    1  {ps pd vdd}
    MPU   sg13_hv_pmos  1   0.5  1  {filt detb ps}
    MAP   sg13_hv_pmos  1   4    1  {mid filt vdd}
}

# PMOS of the output stage and the timer's inverter, in their own NWell
# beside their NMOS at the end of the NMOS row, which is shorter than the
# PMOS row
set output_row {
    MBP   sg13_hv_pmos  2   0.5  1  {por_n mid vdd}
    MCP   sg13_hv_pmos  0.3 10   1  {mid por_n vdd}
    MQP   sg13_hv_pmos  2   0.5  1  {porb por_n vdd}
}

# NMOS mirrors of nbias: 2 um fingers about the diode MB, the 1.2 um filter
# reference MR at the end, a dummy at each end
set mirror_row {
    DUML  sg13_hv_nmos  2   4    1  {vss vss vss}
    MT1   sg13_hv_nmos  2   4    1  {tail nbias vss}
    MH1   sg13_hv_nmos  2   4    1  {hm nbias vss}
    MT2   sg13_hv_nmos  2   4    1  {tail nbias vss}
    MH2   sg13_hv_nmos  2   4    1  {hm nbias vss}
    MB    sg13_hv_nmos  2   4    1  {nbias nbias vss}
    MH3   sg13_hv_nmos  2   4    1  {hm nbias vss}
    MT3   sg13_hv_nmos  2   4    1  {tail nbias vss}
    MH4   sg13_hv_nmos  2   4    1  {hm nbias vss}
    MT4   sg13_hv_nmos  2   4    1  {tail nbias vss}
    MR    sg13_hv_nmos  1.2 4    1  {pd nbias vss}
    DUMR  sg13_hv_nmos  2   4    1  {vss vss vss}
}

set nmos_row {
    MS8   sg13_hv_nmos  4   0.45 2  {tseg trim3b t4 tseg}
    MS4   sg13_hv_nmos  4   0.45 2  {t4 trim2 t2 t4}
    MS2   sg13_hv_nmos  4   0.45 2  {t2 trim1 t1 t2}
    MS1   sg13_hv_nmos  4   0.45 2  {t1 trim0 nbias t1}
    MI3N  sg13_hv_nmos  0.5 0.5  1  {trim3b trim3 vss}
    MIN   sg13_hv_nmos  5   1    2  {detb det tail detb}
    MF    sg13_hv_nmos  4   0.5  1  {fb detb hm}
    MPN   sg13_hv_nmos  1   4    1  {filt detb vss}
    MAN   sg13_hv_nmos  0.5 4    1  {mid filt vss}
    MBN   sg13_hv_nmos  1   0.5  1  {por_n mid vss}
    MCN   sg13_hv_nmos  0.3 10   1  {mid por_n vss}
}

# brown-out timer, NMOS and then PMOS in an NWell of their own; MQN is its
# reset inverter's XMIN (MQP is in the output row), BMR its restart follower
# XMR, and its rst is named restart, apart from the shifter's rst
set stretch_row {
    MC1   sg13_hv_nmos  4   0.5  1  {filt tmr clx}
    MC2   sg13_hv_nmos  4   0.5  1  {clx porb vss}
    MA    sg13_hv_nmos  0.3 2    1  {vdd por_n tmr}
    BMR   sg13_hv_nmos  1   0.5  1  {vdd restart tmr}
    MQN   sg13_hv_nmos  0.5 1    1  {porb por_n vss}
    MO    sg13_hv_nmos  0.3 2    1  {vdd por_n armd}
    RN1   sg13_hv_nmos  1   0.5  1  {rsb armd rsx}
    RN2   sg13_hv_nmos  1   0.5  1  {rsx trp vss}
    RIN   sg13_hv_nmos  0.5 0.5  1  {restart rsb vss}
    TN    sg13_hv_nmos  0.5 1    1  {trp sen vss}
    SN    sg13_hv_nmos  0.5 2    1  {sen detb vss}
}
set stretch_pmos {
    SU    sg13_hv_pmos  0.5 0.5  1  {sen detb ss}
    TP    sg13_hv_pmos  1   0.5  1  {trp sen vdd}
    RP2   sg13_hv_pmos  0.5 0.5  1  {rsb trp vdd}
    RP1   sg13_hv_pmos  0.3 4    1  {rsb armd vdd}
    RIP   sg13_hv_pmos  1   0.5  1  {restart rsb vdd}
    SS    sg13_hv_pmos  1   4    1  {ss pd vdd}
}

# run-down mirror, four units in series drawn in a block of their own
set mirror_unit {w 1 l 15 nf 1 botc 0}

# level shifter, named L and the schematic's name; thin and thick devices in
# groups 1 um apart for the thick oxide's spacing
set shifter_nmos_lv {
    LMBN  sg13_lv_nmos  0.3 0.13 1  {por_lv rstb vss}
    LMCN  sg13_lv_nmos  0.3 0.13 1  {por_n_lv rst vss}
    LMAN  sg13_lv_nmos  0.3 0.13 1  {rstb rst vss}
}
set shifter_nmos_hv {
    LMIN  sg13_hv_nmos  1   0.5  1  {rst por_n rn}
    LMIV  sg13_hv_nmos  1   0.5  1  {rn vdd vss}
}
set shifter_pmos_hv {
    LMIP  sg13_hv_pmos  1   0.5  1  {rst por_n vdd_lv}
}
set shifter_pmos_lv {
    LMAP  sg13_lv_pmos  0.3 0.5  1  {rstb rst vdd_lv}
    LMCP  sg13_lv_pmos  0.6 0.13 1  {por_n_lv rst vdd_lv}
    LMBP  sg13_lv_pmos  0.6 0.13 1  {por_lv rstb vdd_lv}
}

# C_BO, plates in a square grid
set cbo_plate 13.4
set cbo_side 2

# At 0.3 um width the generator puts a thin device's gate contact closer to
# its drain and source contacts than Metal1 and Metal2 spacing allow, so the
# gate contact is moved out.
set lv_gate {gate_to_polycont 0.36}

# one row centred on y from x0 (the left edge unless given); gates rise to
# the channel above, drains and sources fall to the channel below; returns
# the row's extent
proc row {devices y above below gap {x0 ""}} {
    global x_left lv_gate
    if {$x0 eq ""} { set x0 $x_left }
    set x $x0
    set top $y
    set bottom $y
    foreach {name gen w l fingers nets} $devices {
        set extra [expr {[string match sg13_lv_* $gen] ? $lv_gate : {}}]
        lassign [place $gen $name $x $y w $w l $l nf $fingers botc 0 {*}$extra] x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        move to ${x}um [expr {$y - $height/2.0}]um
        set top [expr {max($top, $y + $height/2.0)}]
        set bottom [expr {min($bottom, $y - $height/2.0)}]
        if {$fingers == 1} {
            lassign $nets drain gate source
            pin $drain $name/D down $below
            pin $gate $name/G up $above 0.7
            pin $source $name/S down $below
        } else {
            lassign $nets drain gate source
            lassign [at $name/D0] xd yd
            lassign [at $name/S1] xs ys
            pin $drain $name/D0 down $below
            pin $gate $name/G0 up $above 0.7
            pin $gate $name/G1 up $above 0.7
            pin $source $name/S1 down $below
            set x2nd [expr {2*$xs - $xd}]
            rect m2 [expr {$x2nd-0.1}] $yd [expr {$x2nd+0.1}] [expr {$yd-0.5}]
            pin_at $drain $x2nd [expr {$yd-0.5}] down $below
        }
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }
    return [list $x0 $bottom $x $top]
}

#------------------------------------------------------------------------------
# vertical stack
#------------------------------------------------------------------------------
# channel Z, as high as its tracks
set z_nets {vss {lg h1 h3 h5} {nbias l1 l3}}
set y_top [expr {$y_res_top + 0.8 + $pitch*[llength $z_nets]}]
channel Z $y_top {} $z_nets

set y [channel A [expr {$y_res_bottom - 0.5}] \
    {vdd vss {sense tseg t4 t2 t1 fb} {det l2} {h2 h4 h6}} \
    {{trim3 sense pd} lg detb filt}]

# PMOS in one NWell with a vdd tie ring
set y_row [expr {$y - 3.2}]
lassign [row $pmos_row $y_row A B 0.5] x1 y1 x2 y2
set ring_box [list [expr {$x1-1.2}] [expr {$y1-1.3}] [expr {$x2+0.7}] [expr {$y2+1.3}]]
rect nwell [expr {[lindex $ring_box 0]-0.4}] [expr {[lindex $ring_box 1]-0.4}] \
    [expr {[lindex $ring_box 2]+0.4}] [expr {[lindex $ring_box 3]+0.4}]
ring nsd nsc {*}$ring_box
ring_pin vdd [expr {[lindex $ring_box 0]+0.3}] [expr {[lindex $ring_box 1]+0.3}] B
set y [expr {[lindex $ring_box 1] - 1.6}]

set y [channel B $y {vdd {trim3b det ps} {detb pd} {lm mid} filt} {nbias vss}]

# mirror row in a vss tie ring
set y_row [expr {$y - 2.9}]
lassign [row $mirror_row $y_row B C 0.5] x1 y1 x2 y2
set ring_box [list [expr {$x1-1.2}] [expr {$y1-1.3}] [expr {$x2+0.7}] [expr {$y2+1.3}]]
ring psd psc {*}$ring_box
ring_pin vss [expr {[lindex $ring_box 0]+0.3}] [expr {[lindex $ring_box 1]+0.3}] C
set y [expr {[lindex $ring_box 1] - 0.6}]

set y [channel C $y {vss {tail pd} hm nbias} \
    {trim3b {trim2 det} {trim1 detb} {trim0 por_n} trim3 {filt mid}}]

# other NMOS in a vss tie ring
set y_row [expr {$y - 4.4}]
lassign [row $nmos_row $y_row C D 0.6] x1 y1 x2 y2
set ring_box [list [expr {$x1-1.2}] [expr {$y1-1.3}] [expr {$x2+0.7}] [expr {$y2+1.3}]]
ring psd psc {*}$ring_box
ring_pin vss [expr {[lindex $ring_box 0]+0.3}] [expr {[lindex $ring_box 1]+0.3}] D
set y [expr {[lindex $ring_box 1] - 0.6}]

# output PMOS in an NWell with a vdd tie ring, 1.5 um right of the vss ring
set x_output [expr {[lindex $ring_box 2] + 1.5 + 0.4 + 1.2}]
lassign [row $output_row $y_row C D 0.6 $x_output] x1 y1 x2 y2
set well_box [list [expr {$x1-1.2}] [expr {$y1-1.3}] [expr {$x2+0.7}] [expr {$y2+1.3}]]
rect nwell [expr {[lindex $well_box 0]-0.4}] [expr {[lindex $well_box 1]-0.4}] \
    [expr {[lindex $well_box 2]+0.4}] [expr {[lindex $well_box 3]+0.4}]
ring nsd nsc {*}$well_box
ring_pin vdd [expr {[lindex $well_box 0]+0.3}] [expr {[lindex $well_box 1]+0.3}] D
set y [expr {min($y, [lindex $well_box 1] - 0.6)}]

set y [channel D $y \
    {{vss vdd} tseg {filt porb} t4 {trim3b tail hm mid} t2 t1 nbias por_n detb fb} \
    {{tmr armd} {por_n trp pd} {restart rsb} {porb sen} detb}]

# timer NMOS in a vss tie ring, its PMOS in an NWell with a vdd tie ring
set y_row [expr {$y - 2.9}]
lassign [row $stretch_row $y_row D E 0.6] x1 y1 x2 y2
set ring_box [list [expr {$x1-1.2}] [expr {$y1-1.3}] [expr {$x2+0.7}] [expr {$y2+1.3}]]
ring psd psc {*}$ring_box
ring_pin vss [expr {[lindex $ring_box 0]+0.3}] [expr {[lindex $ring_box 1]+0.3}] E
set y [expr {[lindex $ring_box 1] - 0.6}]

set x0 [expr {[lindex $ring_box 2] + 1.5 + 0.4 + 1.2}]
lassign [row $stretch_pmos $y_row D E 0.5 $x0] x1 y1 x2 y2
set well_box [list [expr {$x1-1.2}] [expr {$y1-1.3}] [expr {$x2+0.7}] [expr {$y2+1.3}]]
rect nwell [expr {[lindex $well_box 0]-0.4}] [expr {[lindex $well_box 1]-0.4}] \
    [expr {[lindex $well_box 2]+0.4}] [expr {[lindex $well_box 3]+0.4}]
ring nsd nsc {*}$well_box
ring_pin vdd [expr {[lindex $well_box 0]+0.3}] [expr {[lindex $well_box 1]+0.3}] E
set y [expr {min($y, [lindex $well_box 1] - 0.6)}]

set y [channel E $y \
    {{filt clx tmr armd rsx trp} {vss ss} restart {porb sen} rsb vdd} \
    {{tmr por_n} {nbias vdd} rst rstb}]

# run-down mirror, two units a line in a vss tie ring; the lower line is
# mirrored, so the chain turns at the right end
set y_row [expr {$y - 2.9}]
lassign [place sg13_hv_nmos MK1 0 0 {*}$mirror_unit] - - unit_w unit_h
set y_upper [expr {$y_row + 0.3}]
set y_lower [expr {$y_row - 0.3 - $unit_h}]
move to ${x_left}um ${y_upper}um
foreach {name column y_unit} [list MK2 1 $y_upper MK3 1 $y_lower MK4 0 $y_lower] {
    place sg13_hv_nmos $name 0 0 {*}$mirror_unit
    if {$y_unit == $y_lower} { sideways }
    move to [expr {$x_left + $column*($unit_w + 0.6)}]um ${y_unit}um
}

# tk1 and tk3 on Metal2 across the gap; tk2 on Metal3 down the right end,
# where Metal2 would pass too close to the end of the gate strip
foreach {a b} {MK1/S MK2/D MK4/D MK3/S} {
    lassign [at $a] xa ya
    lassign [at $b] xb yb
    rect m2 [expr {min($xa,$xb)-0.1}] [expr {$ya-0.15}] [expr {max($xa,$xb)+0.1}] [expr {$ya+0.15}]
}
lassign [at MK2/S] x ya
lassign [at MK3/D] - yb
via via2 $x $ya
via via2 $x $yb
rect m3 [expr {$x-0.15}] $yb [expr {$x+0.15}] $ya

# gates joined down each column, tmr straight off MK1's drain, vss into the
# ring
foreach {top bottom} {MK1 MK4 MK2 MK3} {
    lassign [at $top/G] x ya
    lassign [at $bottom/G] - yb
    rect m2 [expr {$x-0.15}] $yb [expr {$x+0.15}] $ya
    pin nbias $top/G up E 0.7
}
lassign [at MK1/D] x y
pin_at tmr $x $y up E
set ring_box [list [expr {$x_left-1.2}] [expr {$y_lower-1.3}] \
    [expr {$x_left+2*$unit_w+0.6+1.3}] [expr {$y_upper+$unit_h+1.3}]]
lassign [at MK4/S] x y
rect m1 [lindex $ring_box 0] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
ring psd psc {*}$ring_box
ring_pin vss [expr {[lindex $ring_box 0]+0.3}] [expr {[lindex $ring_box 1]+0.3}] F
set y [expr {[lindex $ring_box 1] - 0.6}]

# level shifter at the row's end: NMOS in a vss tie ring, PMOS in an NWell
# of their own with a vdd_lv tie ring
set x0 47.0
lassign [row $shifter_nmos_lv $y_row E F 0.4 $x0] x1 y1 x2 y2
lassign [row $shifter_nmos_hv $y_row E F 0.6 [expr {$x2 + 0.6}]] - y3 x2 y4
set ring_box [list [expr {$x1-1.2}] [expr {min($y1,$y3)-1.3}] [expr {$x2+0.7}] [expr {max($y2,$y4)+1.3}]]
ring psd psc {*}$ring_box
ring_pin vss [expr {[lindex $ring_box 0]+0.3}] [expr {[lindex $ring_box 1]+0.3}] F
set x_rst [expr {[lindex $ring_box 2] + 0.75}]

set x0 [expr {[lindex $ring_box 2] + 1.5 + 0.4 + 1.2}]
lassign [row $shifter_pmos_hv $y_row E F 0.2 $x0] x1 y1 x2 y2
lassign [row $shifter_pmos_lv $y_row E F 0.2 $x2] - y3 x2 y4
set well_box [list [expr {$x1-1.2}] [expr {min($y1,$y3)-1.3}] [expr {$x2+0.7}] [expr {max($y2,$y4)+1.3}]]
rect nwell [expr {[lindex $well_box 0]-0.4}] [expr {[lindex $well_box 1]-0.4}] \
    [expr {[lindex $well_box 2]+0.4}] [expr {[lindex $well_box 3]+0.4}]
ring nsd nsc {*}$well_box
ring_pin vdd_lv [expr {[lindex $well_box 0]+0.3}] [expr {[lindex $well_box 1]+0.3}] F
set x_rstb [expr {$x_rst + 1.7}]
set y [expr {min($y, [lindex $ring_box 1] - 0.6, [lindex $well_box 1] - 0.6)}]

set y [channel F $y {{vss vdd_lv} rn rst rstb por_lv por_n_lv} {}]
set y_bottom [expr {$y - 0.4}]

#------------------------------------------------------------------------------
# capacitors
#------------------------------------------------------------------------------
# Most capacitors lie over the bias array, which their vss and quiet plates
# shield. C0 sits on the vss strap, the det capacitor beside it, the wake-up
# capacitor next, C_BO below C0. The filt, det and tmr plates come down on
# TopMetal1 strips to landings at the array's foot: filt at C0's left edge,
# det right of the mid trunk, tmr below C_BO.
set y_caps_top [expr {[lindex $bias_box 3] - 3.0}]

set c0_box [place cap_cmim C0 0 0 w 26 l 26]
set c0_size [expr {[lindex $c0_box 2] - [lindex $c0_box 0]}]
set c0_x [expr {$strap - 0.2}]
move to ${c0_x}um [expr {$y_caps_top - $c0_size}]um

set cd_box [place cap_cmim CD 0 0 w 6 l 6]
set cd_size [expr {[lindex $cd_box 2] - [lindex $cd_box 0]}]
set cd_x [expr {$c0_x + $c0_size + 1.0}]
move to ${cd_x}um [expr {$y_caps_top - $cd_size}]um
rect m5 [expr {$cd_x - 1.5}] [expr {$y_caps_top - 2.0}] [expr {$cd_x + 0.5}] [expr {$y_caps_top - 1.0}]

set cw_box [place cap_cmim CW 0 0 w 7 l 7]
set cw_size [expr {[lindex $cw_box 2] - [lindex $cw_box 0]}]
set cw_x [expr {$cd_x + $cd_size + 1.5}]
move to ${cw_x}um [expr {$y_caps_top - $cw_size}]um
set y_landing [expr {$y_res_bottom + 1.5}]

set x_filt [expr {$c0_x + 1.62}]
set x_det  [expr {$cw_x + 2.3}]
set y_det  [expr {$y_caps_top - $cd_size - 4.0}]

# C_BO's vss plates merge with C0's and the strap; its tmr plates are one
# TopMetal1 sheet
set x_cbo [expr {$x_filt + 1.7}]
set y_cbo [expr {$y_caps_top - $c0_size - 0.1}]
set k 0
for {set j 0} {$j < $cbo_side} {incr j} {
    for {set i 0} {$i < $cbo_side} {incr i} {
        set box [place cap_cmim CBO[incr k] 0 0 w $cbo_plate l $cbo_plate]
        set cbo_size [expr {[lindex $box 2] - [lindex $box 0]}]
        move to [expr {$x_cbo + $i*($cbo_size + 0.6)}]um \
            [expr {$y_cbo - ($j + 1)*$cbo_size - $j*0.6}]um
    }
}
set cbo_span [expr {$cbo_side*$cbo_size + ($cbo_side - 1)*0.6}]
rect m5 0 [expr {$y_cbo - $cbo_span}] [expr {$x_cbo + $cbo_span}] [expr {$y_cbo + 0.1}]
rect m6 [expr {$x_cbo + 0.8}] [expr {$y_cbo - $cbo_span + 0.8}] \
    [expr {$x_cbo + $cbo_span - 0.8}] [expr {$y_cbo - 0.8}]
set x_tmr [expr {$x_cbo + $cbo_size/2.0}]

# The flag's and the sentinel's capacitors lie at the foot over the run-down
# mirror, which their vss plates face, right of the por_n trunk that comes
# down to channel E. The vss plates sit on channel F's vss track; the top
# plates come up on TopMetal1 to landings on the armd and sen trunks just
# above them.
set co_box [place cap_cmim CO 0 0 w 8 l 8]
set co_size [expr {[lindex $co_box 2] - [lindex $co_box 0]}]
set co_x 16.1
move to ${co_x}um ${y_bottom}um
set cs_box [place cap_cmim CS 0 0 w 13 l 13]
set cs_size [expr {[lindex $cs_box 2] - [lindex $cs_box 0]}]
set cs_x [expr {$co_x + $co_size + 0.6}]
move to ${cs_x}um ${y_bottom}um
foreach x [list [expr {$co_x + $co_size/2.0}] [expr {$cs_x + $cs_size/2.0}]] {
    via via4 $x $track(F,down,vss)
}
set y_armd [expr {$y_bottom + $co_size + 1.1}]
set y_sen  [expr {$y_bottom + $cs_size + 1.1}]

#------------------------------------------------------------------------------
# stubs and tracks
#------------------------------------------------------------------------------
foreach pin $pins {
    lassign $pin net x y side channel
    set part [expr {$side eq "up" ? "up" : "down"}]
    set yt $track($channel,$part,$net)
    rect m3 [expr {$x-0.15}] $y [expr {$x+0.15}] $yt
    via via3 $x $yt
    lappend span($channel,$part,$net) $x
}

# trunks: one Metal5 column a net, joining its tracks; the supplies run as
# wide straps at the edges, the capacitor nets over their capacitors, and
# most others beside a pin, so that short tracks can share a height
set trunk_x [dict create \
    vss     [expr {$strap/2.0}] \
    vdd     [expr {$width - $strap/2.0}] \
    filt    $x_filt \
    trim3   4.21 \
    trim3b  5.0 \
    tmr     $x_tmr \
    por_n   15.3 \
    tail    16.55 \
    hm      19.71 \
    porb    22.0 \
    sense   30.69 \
    detb    30.8 \
    tseg    32.65 \
    pd      [lindex [at SS/G] 0] \
    mid     [expr {$cw_x + 1.0}] \
    t4      40.35 \
    det     $x_det \
    t2      44.41 \
    t1      46.37 \
    fb      51.1 \
    nbias   52.0 \
    lg      49.9 \
    rst     $x_rst \
    rstb    $x_rstb \
    armd    [lindex [at MO/S] 0] \
    restart 20.0 \
    rsb     24.0 \
    trp     25.0 \
    sen     [expr {$cs_x + 1.1}] \
]
foreach key [array names track] {
    lassign [split $key ,] channel part net
    lappend tracks($net) $key
}
foreach net [array names tracks] {
    if {[llength $tracks($net)] > 1 && ![dict exists $trunk_x $net]} {
        error "$net runs in [join $tracks($net)] and has no trunk"
    }
}

# ports at the edge: trim inputs on the left, outputs and vdd_lv on the
# right
foreach net {trim0 trim1 trim2 trim3} { lappend span(C,up,$net) 0.15 }
lappend span(D,down,por_n) [expr {$width - 0.15}]
foreach net {vdd_lv por_lv por_n_lv} { lappend span(F,down,$net) [expr {$width - 0.15}] }

foreach key [array names span] {
    lassign [split $key ,] channel part net
    set xs $span($key)
    if {[dict exists $trunk_x $net]} { lappend xs [dict get $trunk_x $net] }
    set yt $track($key)
    set x1 [expr {[tcl::mathfunc::min {*}$xs]-0.15}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs]+0.15, $x1+0.6)}]
    rect m4 $x1 [expr {$yt-0.15}] $x2 [expr {$yt+0.15}]
    lappend on_track($channel,$yt) [list $net $x1 $x2]
    if {[dict exists $trunk_x $net]} {
        via via4 [dict get $trunk_x $net] $yt
        lappend trunk_y($net) $yt
    }
}

# nets that share a track must keep Metal4 apart
foreach key [array names on_track] {
    set pieces [lsort -real -index 1 $on_track($key)]
    foreach a [lrange $pieces 0 end-1] b [lrange $pieces 1 end] {
        if {[lindex $b 1] - [lindex $a 2] < 0.25} {
            error "channel $key: [lindex $a 0] and [lindex $b 0] overlap"
        }
    }
}

foreach net [dict keys $trunk_x] {
    set x [dict get $trunk_x $net]
    set ys $trunk_y($net)
    set half 0.15
    if {$net in {vdd vss}} {
        set half [expr {$strap/2.0}]
        lappend ys $y_top $y_bottom
    }
    if {$net in {filt det tmr}} { lappend ys $y_landing }
    if {$net eq "armd"} { lappend ys $y_armd }
    if {$net eq "sen"} { lappend ys $y_sen }
    if {$net eq "mid"} { lappend ys [expr {$y_caps_top - $cw_size + 0.5}] }
    rect m5 [expr {$x-$half}] [tcl::mathfunc::min {*}$ys] [expr {$x+$half}] [tcl::mathfunc::max {*}$ys]
}

# capacitor top plates: TopMetal1 down from a TopVia1 on the trunk
proc top_plate {x y_via y_plate} {
    rect m5 [expr {$x-0.5}] [expr {$y_via-0.5}] [expr {$x+0.5}] [expr {$y_via+0.5}]
    rect m6 [expr {$x-0.82}] [expr {min($y_via-0.82, $y_plate)}] \
        [expr {$x+0.82}] [expr {max($y_via+0.82, $y_plate)}]
    rect via5 [expr {$x-0.31}] [expr {$y_via-0.31}] [expr {$x+0.31}] [expr {$y_via+0.31}]
}
top_plate [dict get $trunk_x filt] $y_landing [expr {$y_caps_top - $c0_size/2.0}]
top_plate $x_det $y_landing $y_det
rect m6 [expr {$cd_x + $cd_size - 2.44}] [expr {$y_det - 0.82}] [expr {$x_det + 0.82}] [expr {$y_det + 0.82}]
rect m6 [expr {$cd_x + $cd_size - 2.44}] [expr {$y_det - 0.82}] [expr {$cd_x + $cd_size - 0.8}] \
    [expr {$y_caps_top - $cd_size/2.0}]
top_plate $x_tmr $y_landing [expr {$y_cbo - $cbo_span/2.0}]
top_plate [dict get $trunk_x armd] $y_armd [expr {$y_bottom + $co_size/2.0}]
top_plate [dict get $trunk_x sen] $y_sen [expr {$y_bottom + $cs_size/2.0}]

# wake-up capacitor: top plate to the vdd strap
set y_cw [expr {$y_caps_top - $cw_size/2.0}]
rect m6 [expr {$cw_x + $cw_size/2.0}] [expr {$y_cw-0.82}] $width [expr {$y_cw+0.82}]
rect via5 [expr {$width-$strap/2.0-0.31}] [expr {$y_cw-0.31}] [expr {$width-$strap/2.0+0.31}] [expr {$y_cw+0.31}]

#------------------------------------------------------------------------------
# port labels
#------------------------------------------------------------------------------
proc port_label {net class use layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
    port class $class
    port use $use
}
port_label vss inout ground m5 0 $y_bottom $strap $y_top
port_label vdd inout power m5 [expr {$width - $strap}] $y_bottom $width $y_top
foreach net {trim0 trim1 trim2 trim3} {
    set yt $track(C,up,$net)
    port_label $net input signal m4 0 [expr {$yt-0.15}] 0.3 [expr {$yt+0.15}]
}
foreach {net class use key} {
    por_n    output signal D,down,por_n
    vdd_lv   inout  power  F,down,vdd_lv
    por_lv   output signal F,down,por_lv
    por_n_lv output signal F,down,por_n_lv
} {
    set yt $track($key)
    port_label $net $class $use m4 [expr {$width-0.3}] [expr {$yt-0.15}] $width [expr {$yt+0.15}]
}

#------------------------------------------------------------------------------
# output
#------------------------------------------------------------------------------
# lower left corner to 0, 0
select top cell
set bbox [box values]
select area
foreach inst [cellname list childinst] { select more cell $inst }
box {*}[lmap v $bbox {string cat $v um}]
move to 0 0
select clear

select top cell
puts "regard: [box values]"
file mkdir build/layout
gds write build/layout/regard.gds
lef write build/layout/regard.lef -hide
quit -noprompt
