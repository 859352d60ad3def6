# cccii: the CCCII+ core with its I0 mirror and power-down switches, drawn from the kit's devices.
# `make layout` runs it in Magic, in build/layout, and it writes cccii.gds there.

# Devices: kind, units drawn, size of the schematic's device, terminals.
# n sg13_hv_nmos and p sg13_hv_pmos (D G S, bulk VSS or VDD); w sg13_hv_pmos in a well of its own (D G S B);
# q npn13G2 with Nx=1 (C B E). A MOS of W/L in k units is drawn as k devices of W/k.
set devices {
    Pi0_diode               {p 2 8/4     IIN IIN VDD}
    Pi0_level               {p 2 8/4     level IIN VDD}
    Pi0_sink                {p 2 8/4     sink_cascode IIN VDD}
    Pi0_cascode_base        {p 1 4/4     cascode_base IIN VDD}
    Pz_input                {p 2 6.5/2   mirror_input mirror_gate VDD}
    Pz_output               {p 2 6.5/2   z_cascode mirror_gate VDD}
    Pz_switch               {p 3 12/0.5  mirror_input ENHB cascode_collector}
    Pcascode_follower       {p 1 1/4     VSS X cascode_base}
    Pcascode_limit          {p 1 2.5/1.5 VSS mirror_gate cascode_base}
    Poff_i0                 {p 1 1/0.5   IIN ENH VDD}
    Poff_mirror             {p 1 1/0.5   mirror_gate ENH VDD}
    Poff_shift_foot         {p 1 1/0.5   shift_foot ENH VDD}
    Pz_shift                {w 1 12/0.4  mirror_gate mirror_gate mirror_input mirror_input}
    Pz_cascode              {w 3 36/0.4  Z mirror_gate z_cascode z_cascode}
    Qpullup_a               {q 1 -       pullup_collector level X}
    Qpullup_b               {q 1 -       pullup_collector level X}
    Qlower                  {q 1 -       middle middle bottom}
    Qinput                  {q 1 -       input_collector Y bottom}
    Qupper                  {q 1 -       level level middle}
    Qcascode                {q 1 -       cascode_collector cascode_base pullup_collector}
    Qz_shift_cascode        {q 1 -       mirror_gate mirror_gate shift_foot}
    Nref                    {n 2 16/8    sink_gate sink_gate VSS}
    Nbottom                 {n 4 32/8    bottom sink_gate VSS}
    Nx                      {n 4 32/8    x_sink sink_gate VSS}
    Nz                      {n 6 48/8    z_sink sink_gate VSS}
    Nz_shift_sink           {n 2 16/8    shift_foot sink_gate VSS}
    Nref_cascode            {n 1 4/1     sink_cascode sink_cascode sink_gate}
    Nx_cascode              {n 2 8/1     X sink_cascode x_sink}
    Nz_cascode              {n 3 12/1    Z sink_cascode z_sink}
    Ninput_cascode          {n 2 16/1    VDD level input_collector}
    Ncascode_floor          {n 1 1/2.5   VDD ENH cascode_base}
    Noff_sink_gate          {n 1 1/0.5   sink_gate ENHB VSS}
    Noff_sink_cascode       {n 1 1/0.5   sink_cascode ENHB VSS}
    Noff_level              {n 1 1/0.5   level ENHB VSS}
    Noff_input              {n 1 1/0.5   input_collector ENHB Y}
    Noff_cascode_base       {n 1 1/0.5   cascode_base ENHB VSS}
    Noff_cascode_collector  {n 1 3/0.5   cascode_collector ENHB VSS}
    Noff_x                  {n 1 1/0.5   X ENHB VSS}
    Noff_z                  {n 1 1/0.5   Z ENHB VSS}
}

# Floorplan, one row a line from VDD down: the kind of its ties, then units west to east.
# ~NAME is a dummy of NAME's unit, @X puts the next unit's centre at X um, | leaves a gap.
# above=A,B,... and below=A,B,... put those nets' tracks first in the channel above or below the
# row, from the top down; a dash keeps a track free. riser=NET runs NET's riser over the next unit.
# I0 mirror: common centroid about its middle unit, the level sources beside it. Z mirror:
# interdigitated; its cascode is three units of the shift's size. Loop NPNs: pull-up b, upper, input,
# lower, pull-up a, one orientation, between the Z-mirror shift NPN and the cascode NPN, which stand
# at the row's ends in place of dummies. An npn13G2 with no current stops ngspice's Newton iterations
# at 27 and 95 C (note "No operating point of the whole circuit with the extracted core"), so the row
# has none. The input-collector cascode, whose gate is on level, stands under the loop row's middle.
# Power-down switches: that of IIN at the Z-mirror row's east end, those of mirror_gate and
# shift_foot above the Z-mirror shift NPN, those of level, input_collector and the cascode nodes at
# the loop row's east end, the rest beside the NMOS cascodes. NMOS sinks: half units in three rows,
# point-symmetric about the array's centre, so every sink has its centroid there (checked below);
# the middle row holds the sinks of the sensitive nets bottom and shift_foot. The PMOS in wells of
# their own keep NW.b1's 1.8 um from the shared well, so they sit among the NMOS.
# level, the pull-up pair's base, is the loop's most sensitive net. At tt each fF from it to
# z_cascode, mirror_gate, shift_foot or pullup_collector added 0.05 to 0.08 deg to the X-port phase,
# each fF to X 0.013 deg, and each fF to the supplies, Y, middle, bottom or input_collector nothing;
# 3 fF between the tracks of bottom and shift_foot added 0.08 deg. The channel orders give level
# quiet neighbours and keep a free track between bottom and shift_foot, and level's riser crosses
# the Z mirror over its east dummy.
# Columns of the sink array, in um: 8u/8u half units, 8.68 um wide, 0.8 um apart
set columns {}
for {set i 0} {$i < 6} {incr i} { lappend columns [expr {5.84 + $i * 9.48}] }
lassign $columns c0 c1 c2 c3 c4 c5
set rows [subst {
    {p below=cascode_base,sink_cascode,IIN,level
       ~Pi0_cascode_base Pi0_sink Pi0_diode Pi0_level Pi0_cascode_base Pi0_level Pi0_diode Pi0_sink
       ~Pi0_cascode_base}
    {p Poff_shift_foot Poff_mirror ~Pz_input Pz_input Pz_output Pz_output Pz_input
       riser=level ~Pz_input Pcascode_follower Pcascode_limit Pz_switch Pz_switch Pz_switch Poff_i0}
    {q above=mirror_gate,level,input_collector,pullup_collector
       below=mirror_gate,shift_foot,input_collector,level,middle,bottom,Y,X
       Qz_shift_cascode Qpullup_b Qupper Qinput Qlower Qpullup_a Qcascode |
       Noff_level Noff_input Noff_cascode_base Noff_cascode_collector}
    {n Pz_shift | Pz_cascode Pz_cascode Pz_cascode | Ninput_cascode Ninput_cascode
       Nz_cascode Nx_cascode Nref_cascode Nz_cascode Nx_cascode Nz_cascode |
       Ncascode_floor Noff_x Noff_z Noff_sink_cascode Noff_sink_gate}
    {n @$c0 Nz @$c1 Nx @$c2 Nref @$c3 Nz @$c4 Nx @$c5 Nz}
    {n below=bottom,-,shift_foot
       @$c0 Nbottom @$c1 Nbottom @$c2 Nz_shift_sink @$c3 Nz_shift_sink @$c4 Nbottom @$c5 Nbottom}
    {n @$c0 Nz @$c1 Nx @$c2 Nz @$c3 Nref @$c4 Nx @$c5 Nz}
}]
set ports {Y X Z IIN ENH ENHB VDD VSS}

# Spacings in um
set gap 0.8          ;# between MOS diffusions in a row
set pitch 0.5        ;# M3 tracks in a channel
set riser_gap 1.5    ;# between M4 risers side by side, which couple the loop's nets
set margin 0.6       ;# from a tie strip to the first track
set clear 0.45       ;# from a row to the first track
set well_gap 2.6     ;# tie strip centres across the n-well edge: NW.e and NW.f1 with room
set npn {-3.35 -3.33 3.35 3.78}   ;# outline of the kit's npn13G2, pSD ring included

# The npn13G2 is the kit's fixed cell: the GDS of Magic's own NPN generator fails the kit's deck.
# Read-only cells keep their layers when written back.
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load cccii
box values 0 0 0 0

proc snap {v} { expr {round($v * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via {layers x y} {
    foreach layer $layers { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
}

# One cell a device size, from the kit's generator
proc mos_cell {kind w l} {
    global cells
    if {![info exists cells($kind,$w,$l)]} {
        set type [dict get {n sg13_hv_nmos p sg13_hv_pmos w sg13_hv_pmos} $kind]
        set cells($kind,$w,$l) [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 guard 0 \
                                    topc 1 botc 0 doports 0]
    }
    return $cells($kind,$w,$l)
}

# A unit: its cell, outline about its origin and terminals {net side layer dx dy}; side up ends on the
# channel above the row, down below it
proc unit {name dummy} {
    global devices npn
    lassign [dict get $devices $name] kind count size
    set nets [lrange [dict get $devices $name] 3 end]
    if {$kind eq "q"} {
        set places {{up m1 0 1.14} {down m1 -0.6 -1.13} {down m2 0.6 0}}
        return [list npn13G2 $npn [terminals $nets $places $dummy] $kind]
    }
    lassign [split $size /] w l
    set w [expr {$w / double($count)}]
    set cell [mos_cell $kind $w $l]
    box values 0 0 0 0
    getcell $cell child 0 0
    set outline [box values]
    delete
    set side [expr {$l / 2.0 + 0.19}]
    set places [list [list down m2 -$side 0] [list up m2 0 [expr {$w / 2.0 + 0.1}]] [list down m2 $side 0]]
    if {$kind eq "w"} {
        # The well reaches 1.22 um further west, over a tie bar 0.62 um from the P+ diffusion
        lset outline 0 [expr {[lindex $outline 0] - 1.22}]
        lappend places [list down bar [expr {[lindex $outline 0] + 0.92}] 0]
    }
    return [list $cell $outline [terminals $nets $places $dummy] $kind]
}

proc terminals {nets places dummy} {
    set found {}
    foreach net $nets place $places { lappend found [list [expr {$dummy ? "tie" : $net}] {*}$place] }
    return $found
}

# Rows: place each unit along x and collect its terminals
set placed {}
set used {}
set riser_at {}
set east 0
foreach row $rows {
    set kind [lindex $row 0]
    set cursor 1.5
    set at ""
    set units {}
    set order {above {} below {}}
    foreach item [lrange $row 1 end] {
        if {$item eq "|"} { set cursor [expr {$cursor + 2.0}]; continue }
        if {[regexp {^(above|below)=(.+)$} $item -> side nets]} { dict set order $side [split $nets ,]; continue }
        if {[regexp {^riser=(.+)$} $item -> net]} { set riser_over $net; continue }
        if {[string index $item 0] eq "@"} { set at [string range $item 1 end]; continue }
        set dummy [expr {[string index $item 0] eq "~"}]
        set name [string trimleft $item ~]
        if {!$dummy} { dict incr used $name }
        lassign [unit $name $dummy] cell outline terms unit_kind
        lassign $outline x1 y1 x2 y2
        set cx [expr {$at ne "" ? $at : $cursor - $x1}]
        set at ""
        if {[info exists riser_over]} {
            dict set riser_at $riser_over $cx
            unset riser_over
        }
        set cursor [expr {$cx + $x2 + ($cell eq "npn13G2" ? 0 : $gap)}]
        set east [expr {max($east, $cx + $x2)}]
        lappend units [list $cell $cx $y1 $y2 $terms $unit_kind $x1 $x2 $name $dummy]
    }
    lappend placed [list $kind $units $order]
}
dict for {name fields} $devices {
    if {![dict exists $used $name] || [dict get $used $name] != [lindex $fields 1]} {
        error "$name: [lindex $fields 1] units in the table, [expr {[dict exists $used $name] ? [dict get $used $name] : 0}] placed"
    }
}
set east [expr {$east + 1.5}]

# Tie strips: diffusion with a row of contacts under Metal1, which runs on east to its trunk
proc strip {kind y} {
    global strips east
    lassign [dict get {p {hvnsd hvnsc VDD} n {hvpsd hvpsc VSS} q {hvpsd hvpsc VSS}} $kind] diffusion contact net
    rect $diffusion 0 [expr {$y - 0.3}] $east [expr {$y + 0.3}]
    rect $contact 0.15 [expr {$y - 0.08}] [expr {$east - 0.15}] [expr {$y + 0.08}]
    rect metal1 0 [expr {$y - 0.2}] $east [expr {$y + 0.2}]
    lappend strips [list $net $y]
}

# Stubs: M2 (or M1 for an npn13G2's base and collector) from a terminal to its track or its tie strip
proc stub {terminal cx cy to tie} {
    lassign $terminal net side layer dx dy
    set x [expr {$cx + $dx}]
    set y [expr {$cy + $dy}]
    set end [expr {$side eq "up" ? $to + 0.15 : $to - 0.15}]
    if {$layer eq "bar"} {
        via via1 $x $y
        set y [expr {$y + 0.15}]
        set layer m2
    }
    rect [dict get {m1 metal1 m2 metal2} $layer] [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    if {$tie} {
        if {$layer eq "m2"} { via via1 $x $to }
    } else {
        if {$layer eq "m1"} {
            # Via1 wants 0.01 um of Metal1 on every side, and Metal2 its minimum area
            pad metal1 $x $to 0.3 0.3
            via via1 $x $to
            pad metal2 $x $to 0.2 0.8
        }
        via via2 $x $to
    }
    return $x
}

# A channel's tracks: those that the row names first, in its order, then the others as met
proc channel {nets order} {
    foreach net $order {
        if {$net ne "-" && $net ni $nets} { error "channel order names $net, which has no terminal there" }
    }
    return [concat $order [lmap net $nets { if {$net in $order} continue; set net }]]
}

# Slices from the top: tie strip, channel, row, channel, tie strip
set strips {}
set centres {}
set tracks {}
set y 0
set well_top 0
strip [lindex $placed 0 0] $y
foreach slice $placed next [lrange $placed 1 end] {
    lassign $slice kind units order
    set tie [dict get {p VDD n VSS q VSS} $kind]
    # nets of the channels above and below the row
    set above {}
    set below {}
    foreach unit $units {
        foreach terminal [lindex $unit 4] {
            lassign $terminal net side
            if {$net ne "tie" && $net ne $tie} {
                if {$side eq "up"} { if {$net ni $above} { lappend above $net } } else { if {$net ni $below} { lappend below $net } }
            }
        }
    }
    set above [channel $above [dict get $order above]]
    set below [channel $below [dict get $order below]]
    set top [expr {$y - 0.3 - $margin - max(0, [llength $above] - 1) * $pitch - $clear}]
    set height 0
    foreach unit $units { set height [expr {max($height, [lindex $unit 3] - [lindex $unit 2])}] }
    set bottom [expr {$top - $height}]
    set lower [expr {$bottom - $clear - max(0, [llength $below] - 1) * $pitch - $margin - 0.3}]
    set level {}
    foreach net $above n [lsearch -all $above *] {
        if {$net ne "-"} { dict set level up $net [expr {$y - 0.3 - $margin - $n * $pitch}] }
    }
    foreach net $below n [lsearch -all $below *] {
        if {$net ne "-"} { dict set level down $net [expr {$bottom - $clear - $n * $pitch}] }
    }
    set reach {}
    foreach unit $units {
        lassign $unit cell cx y1 y2 terms unit_kind x1 x2 name dummy
        set cy [expr {$top - $y2}]
        if {!$dummy} { dict lappend centres $name [list [snap $cx] [snap [expr {$cy + ($y1 + $y2) / 2.0}]]] }
        box values [snap $cx] [snap $cy] [snap $cx] [snap $cy]
        getcell $cell child 0 0
        if {$unit_kind eq "w"} {
            rect nwell [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
            set x [expr {$cx + $x1 + 0.92}]
            rect hvnsd [expr {$x - 0.3}] [expr {$cy + $y1 + 0.62}] [expr {$x + 0.3}] [expr {$cy + $y2 - 0.62}]
            rect hvnsc [expr {$x - 0.08}] [expr {$cy + $y1 + 0.77}] [expr {$x + 0.08}] [expr {$cy + $y2 - 0.77}]
            rect metal1 [expr {$x - 0.2}] [expr {$cy + $y1 + 0.62}] [expr {$x + 0.2}] [expr {$cy + $y2 - 0.62}]
        }
        foreach terminal $terms {
            lassign $terminal net side
            if {$net eq "tie" || $net eq $tie} {
                stub $terminal $cx $cy [expr {$side eq "up" ? $y : $lower}] 1
            } else {
                set x [stub $terminal $cx $cy [dict get $level $side $net] 0]
                dict lappend reach $side,$net $x
            }
        }
    }
    dict for {key xs} $reach {
        lassign [split $key ,] side net
        lappend tracks [list $net [dict get $level $side $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    strip $kind $lower
    set y $lower
    if {$next ne "" && [lindex $next 0] ne $kind && ($kind eq "p" || [lindex $next 0] eq "p")} {
        if {$kind eq "p"} { set well_bottom $y }
        set y [expr {$y - $well_gap}]
        strip [lindex $next 0] $y
    }
}

# Common centroid of the NMOS sinks, to 10 nm
set sinks {Nref Nbottom Nx Nz Nz_shift_sink}
foreach name $sinks {
    set places [dict get $centres $name]
    set n [llength $places]
    dict set centroid $name [list [expr {[tcl::mathop::+ {*}[lmap p $places { lindex $p 0 }]] / $n}] \
                                  [expr {[tcl::mathop::+ {*}[lmap p $places { lindex $p 1 }]] / $n}]]
}
lassign [dict get $centroid Nref] centre_x centre_y
foreach name $sinks {
    lassign [dict get $centroid $name] x y
    if {abs($x - $centre_x) > 0.01 || abs($y - $centre_y) > 0.01} {
        error "$name: centroid at $x $y, the reference's at $centre_x $centre_y"
    }
}

# The shared n-well, closed by tie strips at its west and east ends. Their contacts stop short of
# the strips' own, whose grid they would not share (Cnt.b).
set well_strips [lsort -real -decreasing [lmap s $strips { if {[lindex $s 0] eq "VDD"} { lindex $s 1 } else continue }]]
rect nwell -1.0 [expr {$well_top + 1.0}] [expr {$east + 1.0}] [expr {$well_bottom - 1.0}]
foreach x [list 0.3 [expr {$east - 0.3}]] {
    rect hvnsd [expr {$x - 0.3}] $well_top [expr {$x + 0.3}] $well_bottom
    rect metal1 [expr {$x - 0.2}] $well_top [expr {$x + 0.2}] $well_bottom
    foreach upper [lrange $well_strips 0 end-1] lower [lrange $well_strips 1 end] {
        rect hvnsc [expr {$x - 0.08}] [expr {$upper - 0.5}] [expr {$x + 0.08}] [expr {$lower + 0.5}]
    }
}

# Risers on Metal4 join the tracks of an inner net in place, at an x within their spans where no
# other riser runs, those that the floorplan places first; only the ports and the supplies go east
# to trunks.
set risers {}
set nets [lsort -unique [lmap track $tracks { lindex $track 0 }]]
foreach net [concat [dict keys $riser_at] [lmap net $nets { if {[dict exists $riser_at $net]} continue; set net }]] {
    set own [lsearch -all -inline -index 0 $tracks $net]
    if {$net in $ports || [llength $own] < 2} continue
    set ys [lmap track $own { lindex $track 1 }]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set west [tcl::mathfunc::max {*}[lmap track $own { lindex $track 2 }]]
    set east_end [tcl::mathfunc::min {*}[lmap track $own { lindex $track 3 }]]
    set centre [snap [expr {[dict exists $riser_at $net] ? [dict get $riser_at $net] : ($west + $east_end) / 2.0}]]
    for {set step 0} {1} {incr step} {
        set x [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.25}]
        set free 1
        foreach riser $risers {
            lassign $riser other_x other_y1 other_y2
            if {abs($other_x - $x) < $riser_gap && $other_y1 < $y2 + $pitch && $other_y2 > $y1 - $pitch} { set free 0; break }
        }
        if {$free} break
    }
    lappend risers [list $x $y1 $y2]
    rect metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    set tracks [lmap track $tracks {
        lassign $track name y x1 x2
        if {$name eq $net} {
            via via3 $x $y
            list $name $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]
        } else { set track }
    }]
}

# Trunks on Metal4, east of the rows: the supplies 1 um wide, kept 0.6 um from their neighbours
set nets {VDD VSS}
foreach net $ports { if {$net ni $nets} { lappend nets $net } }
set x [expr {$east + 1.5}]
foreach net $nets {
    set half [expr {$net in {VDD VSS} ? 0.5 : 0.1}]
    set x [expr {$x + $half}]
    dict set trunk $net $x
    set x [expr {$x + $half + ($net in {VDD VSS} ? 0.6 : 0.4)}]
}
set ends {}
foreach track $tracks {
    lassign $track net y x1 x2
    if {[dict exists $trunk $net]} {
        set x2 [dict get $trunk $net]
        via via3 $x2 $y
        dict lappend ends $net $y
    }
    # Metal3's minimum area
    set x2 [expr {max($x2, $x1 + 0.5)}]
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.1}] [expr {$x2 + 0.15}] [expr {$y + 0.1}]
}
foreach s $strips {
    lassign $s net y
    set x [dict get $trunk $net]
    rect metal1 $east [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via {via1 via2 via3} $x $y
    pad metal2 $x $y 0.4 0.4
    pad metal3 $x $y 0.4 0.4
    dict lappend ends $net $y
}
dict for {net ys} $ends {
    set x [dict get $trunk $net]
    set half [expr {$net in {VDD VSS} ? 0.5 : 0.1}]
    # at least 0.8 um, for Metal4's minimum area
    set top [expr {max([tcl::mathfunc::max {*}$ys] + 0.3, [tcl::mathfunc::min {*}$ys] + 0.5)}]
    rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + $half}] $top
    if {$net in $ports} {
        box values [snap [expr {$x - 0.1}]] [snap [expr {$top - 0.25}]] [snap [expr {$x + 0.1}]] [snap [expr {$top - 0.05}]]
        label $net c metal4
    }
}
foreach net $ports { if {![dict exists $ends $net]} { error "port $net has no trunk" } }

select top cell
gds write cccii.gds
puts "cccii: [box size] um"
quit -noprompt
