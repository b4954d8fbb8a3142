# ----------------------------------------------------------------------------
# sampler.tcl  drawn sampling network, Magic script
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sampler.tcl
#
# Every device and capacitor, with its size and nets, is read from the
# cells' netlists, and the placement below names each one. Two device rows
# face one routing channel. The p half sits in the top row and the n half is
# its mirror image in the bottom row. The logic, shared by both
# halves, sits in the bottom row alone, beside the devices it drives, with
# the top row left empty above it. Every terminal rises straight into the
# channel (S/D on Metal4, gates and bodies on Metal2) and lands on its net's
# Metal3 track. The capacitors sit beyond each row on Metal5 and TopMetal1
# and drop on Metal5 columns.

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out_dir

# ============================================================================
# Geometry
# ============================================================================

set pitch      0.51   ;# finger pitch at L 0.13 um
set track      0.50   ;# Metal3 track pitch
set half_wire  0.13
set gap_nn     0.40   ;# between device outlines
set gap_np     0.60
set gap_pp     1.85   ;# NWell of different nets (NW.b1 1.8 um)
set hold_unit  13.43  ;# two units keep 545.7 fF, as the one 19.02 um square

proc on_grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    lappend ::cuts [list $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# ============================================================================
# Devices: name type w nf strips gates body
# ============================================================================

# Mirror a p-half net onto the n half; shared nets stay.
proc twin {net} {
    switch -- $net {
        inp { return inn }
        mp  { return mn }
    }
    if {[string match *_p $net]} { return "[string range $net 0 end-2]_n" }
    return $net
}

# Total width W in nf fingers. Strips alternate drain and source; every
# finger takes the one gate.
proc plain {width nf d g s b} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $s : $d}]
    }
    return [list [expr {$width / double($nf)}] $nf $strips [list $g] $b]
}

set devices {}
set cursor 0.0

# Guard rings of 0.3 um devices stand 0.24 um further out, to give the
# drain and source Metal1 its minimum area.
proc wide_ring {w} { return [expr {$w < 0.5}] }

proc outline {type w nf} {
    set core [expr {$nf * $::pitch / 2.0 + 0.24 * [wide_ring $w]}]
    return [expr {$type eq "p" ? $core + 0.97 : $core + 0.69}]
}

proc advance {type w nf} {
    global cursor last_type
    set half [outline $type $w $nf]
    if {![info exists last_type]} {
        set x $half
    } else {
        if {$type eq "p" && $last_type eq "p"} {
            set gap $::gap_pp
        } elseif {$type ne $last_type} {
            set gap $::gap_np
        } else {
            set gap $::gap_nn
        }
        set x [expr {$cursor + $gap + $half}]
    }
    set cursor [expr {$x + $half}]
    set last_type $type
    return $x
}

# A device of the p half and its mirror image of the n half
proc pair {name type args} {
    lassign $args w nf strips gates body
    set x [advance $type $w $nf]
    lappend ::devices [list ${name}_p $type $w $nf $strips $gates $body top $x]
    set tstrips {}; foreach n $strips { lappend tstrips [twin $n] }
    set tgates {};  foreach n $gates  { lappend tgates [twin $n] }
    lappend ::devices [list ${name}_n $type $w $nf $tstrips $tgates [twin $body] bottom $x]
}

# A device of the shared logic, bottom row only
proc logic {name type args} {
    lassign $args w nf strips gates body
    set x [advance $type $w $nf]
    lappend ::devices [list $name $type $w $nf $strips $gates $body bottom $x]
}

# ----------------------------------------------------------------------------
# Netlists of the cells, as make netlists writes them
# ----------------------------------------------------------------------------

set netlist_dir [expr {[info exists env(LAYOUT_NETLISTS)] ? $env(LAYOUT_NETLISTS) : "build/netlist"}]

# Inner nets take the cell's prefix, ports keep the sampler's names.
set prefixes {master_switch m_ slave_pair {} share_pair h_}

proc microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} { return [expr {double($number)}] }
    if {[regexp {^[0-9.eE+-]+$} $value]} { return [expr {$value * 1e6}] }
    error "size $value not in um or m"
}

proc read_cell {cell} {
    global netlist_dir prefixes parts
    set path [file join $netlist_dir $cell.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set prefix [dict get $prefixes $cell]
    set ports {}
    set inside 0
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set ports [lrange $fields 2 end]
            continue
        }
        if {$word eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match x* $word]} { continue }
        set name [string range [lindex $fields 0] 1 end]
        set params {}
        foreach field $fields {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} { dict set params $key $value }
        }
        set model [lindex $fields [expr {[string match xc* $word] ? 3 : 5}]]
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set nets {}
                foreach net [lrange $fields 1 4] {
                    lappend nets [expr {$net in $ports ? $net : "$prefix$net"}]
                }
                if {[microns [dict get $params l]] != 0.13} { error "$cell $name: L is not 0.13 um" }
                set type [expr {$model eq "sg13_lv_pmos" ? "p" : "n"}]
                dict set parts $cell:$name [list mos $type [microns [dict get $params w]] {*}$nets]
            }
            cap_cmim {
                set nets {}
                foreach net [lrange $fields 1 2] {
                    lappend nets [expr {$net in $ports ? $net : "$prefix$net"}]
                }
                set w [microns [dict get $params w]]
                if {abs($w - [microns [dict get $params l]]) > 1e-6} { error "$cell $name: MIM not square" }
                dict set parts $cell:$name [list cap $w {*}$nets]
            }
            default { error "$cell $name: no layout for model $model" }
        }
    }
    if {![llength $ports]} { error "$path: no subcircuit $cell" }
}

set parts {}
foreach cell {master_switch slave_pair share_pair} {
    if {[file exists [file join $netlist_dir $cell.spice]]} { read_cell $cell }
}
set placed {}

# fingers of at most 4 um
proc fingers {w} { return [expr {max(1, int(ceil($w / 4.0 - 1e-9)))}] }

proc part {key} {
    global parts placed
    if {![dict exists $parts $key]} { error "no device $key in the netlists" }
    if {$key in $placed} { error "device $key placed twice" }
    lappend placed $key
    return [dict get $parts $key]
}

# the n-half device whose every terminal is the twin of the p-half one
proc mirror_of {key} {
    global parts
    lassign [dict get $parts $key] kind type w d g s b
    set cell [lindex [split $key :] 0]
    foreach {other value} $parts {
        lassign $value okind otype ow od og os ob
        if {$other eq $key || $okind ne "mos" || $otype ne $type || $ow != $w} { continue }
        if {![string match $cell:* $other]} { continue }
        set tg [twin $g]; set tb [twin $b]
        if {$og eq $tg && $ob eq $tb &&
            (($od eq [twin $d] && $os eq [twin $s]) || ($od eq [twin $s] && $os eq [twin $d]))} {
            return $other
        }
    }
    error "no mirrored twin of $key"
}

# a pair of mirrored devices, named by the p-half one
proc place_pair {key} {
    lassign [part $key] kind type w d g s b
    part [mirror_of $key]
    pair $key $type {*}[plain $w [fingers $w] $d $g $s $b]
}

proc place_logic {key} {
    lassign [part $key] kind type w d g s b
    logic $key $type {*}[plain $w [fingers $w] $d $g $s $b]
}

proc place {cell kind names} {
    foreach name $names { place_$kind $cell:$name }
}

# Both slaves of a polarity as one device, A B B A, around the shared mp
# strips.
proc place_slaves {first second} {
    global slaves_x
    lassign [part slave_pair:$first] kind type w d g s b
    lassign [part slave_pair:$second] other_kind other_type other_w other_d other_g other_s
    part [mirror_of slave_pair:$first]
    part [mirror_of slave_pair:$second]
    if {$w != $other_w || $d ne $other_d} { error "slaves $first and $second differ" }
    set slaves_x [expr {$::cursor + $::gap_nn + [outline n [expr {$w / 2.0}] 4]}]
    pair slaves n [expr {$w / 2.0}] 4 [list $s $d $other_s $d $s] [list $g $other_g $other_g $g] $b
}

# ============================================================================
# Placement, left to right
# ============================================================================

# ----------------------------------------------------------------------------
# Master logic, then the master switch of both polarities
# ----------------------------------------------------------------------------

place master_switch logic {
    Menable_p Menable_n Mhold_pa Mhold_na Mhold_pb Mhold_nb Mtrack_p Mtrack_n
    Mdelay_1_p Mdelay_1_n Mdelay_2_p Mdelay_2_n Mdelay_3_p Mdelay_3_n
    Mdelay_4_p Mdelay_4_n Mlate_pa Mlate_na Mlate_pb Mlate_nb
}
set master_start $cursor
place master_switch pair {
    Mswitch_p Mbottom_in_p Mbottom_gnd_p Mpull_kick_p Mcharge_p Mrelief_p
    Mpass_p Mdischarge_p Mpass_off_p Mclamp_p Mpull_up_p Mpull_fast_p
}
set master_end $cursor

# ----------------------------------------------------------------------------
# Slave section: channel A, its logic, the shared boost and its logic around
# both slaves, then channel B's logic and channel B, mirrored about the
# slaves
# ----------------------------------------------------------------------------

set channel_parts {
    Mclamp_C_p Mdischarge_C_p Mlower_up_C_p Mgap_on_C_p Mlower_kick_C_p
    Mupper_off_C_p Mupper_on_C_p Mupper_C_p Mrelief_C_p Mlower_hold_C_p
    Mmid_C_p Mlower_C_p Mshare_n_C_p Mshare_p_C_p Mgap_cut_C_p
}
set channel_logic {
    Midle_C_pa Midle_C_na Midle_C_pb Midle_C_nb Mactive_C_p Mactive_C_n
    Mapart_C_pa Mapart_C_na Mapart_C_pb Mapart_C_nb Mjoined_C_p Mjoined_C_n
}

place slave_pair pair  [string map {_C_ _a_} $channel_parts]
place slave_pair logic [lreverse [string map {_C_ _a_} $channel_logic]]
place slave_pair logic {
    Mboost_pa Mboost_na Mrest_p Mrest_n Mdelay_1_p Mdelay_1_n
    Mdelay_2_p Mdelay_2_n Menable_p Menable_n
}
place slave_pair pair {Mbottom_in_p Mbottom_gnd_p Mpull_kick_p Mpull_p Mcharge_p Mrelief_p}
place_slaves Mslave_a_p Mslave_b_p
place slave_pair pair {Mpass_p Mdischarge_p Mpass_off_p Mclamp_p Mpull_up_p}
place slave_pair logic {
    Mboost_pb Mboost_nb Mdelay_3_p Mdelay_3_n Mdelay_4_p Mdelay_4_n
    Mrest_late_pa Mrest_late_na Mrest_late_pb Mrest_late_nb
}
place slave_pair logic [string map {_C_ _b_} $channel_logic]
place slave_pair pair  [lreverse [string map {_C_ _b_} $channel_parts]]
set width $cursor

# ============================================================================
# Capacitors: name w net_top net_bottom x level exit (p half; the n half
# mirrors)
# ============================================================================

proc cap_part {key} {
    lassign [part $key] kind w top bottom
    if {$kind ne "cap"} { error "$key is no capacitor" }
    lassign [split $key :] cell name
    part $cell:[regsub {_p(_|$)} $name {_n\1}]
    return [list $w $top $bottom]
}

# Hold units of A and B in a common centroid, A B over B A, with the two
# boost capacitors beside them. Unit pitch leaves room for a Metal5 column.
lassign [cap_part slave_pair:Chold_a_p_1] hold_unit
set unit_plate [expr {$hold_unit + 1.2}]
set unit_pitch [expr {$unit_plate + 1.5}]
set array_x    $slaves_x
set boost_x    [expr {($master_start + $master_end) / 2.0}]
set capacitors [list \
    [list m_boost {*}[cap_part master_switch:Cboost_p] $boost_x 0 down] \
    [list s_boost {*}[cap_part slave_pair:Cboost_p] [expr {$array_x + $unit_pitch + 17.0}] 0 down] \
    [list hold_a_0 $hold_unit hold_a_p vss [expr {$array_x - $unit_pitch / 2.0}] 0 down] \
    [list hold_b_0 {*}[cap_part slave_pair:Chold_b_p_1] [expr {$array_x + $unit_pitch / 2.0}] 0 down] \
    [list hold_b_1 {*}[cap_part slave_pair:Chold_b_p_2] [expr {$array_x - $unit_pitch / 2.0}] 1 left] \
    [list hold_a_1 {*}[cap_part slave_pair:Chold_a_p_2] [expr {$array_x + $unit_pitch / 2.0}] 1 right]]

foreach key [dict keys $parts] {
    if {$key ni $placed} { error "device $key is not placed" }
}

# ============================================================================
# Columns: net x kind row, and which side of the channel each net is used on
# ============================================================================

# A plain multi-finger device straps its drain strips and its source strips
# by two Metal4 bars at two heights and sends one column per net, from its
# first strip; the lower bar's column clears the upper bar. The slave pair
# keeps a column on every strip.
set columns {}
set straps {}
foreach dev $devices {
    lassign $dev name type w nf strips gates body row x
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    if {[llength $gates] == 1 && $nf > 1} {
        foreach first {0 1} level {1 2} {
            set xs_net {}
            for {set k $first} {$k <= $nf} {incr k 2} { lappend xs_net [expr {$x0 + $k * $pitch}] }
            lappend straps [list $dev $level $xs_net]
            lappend columns [list [lindex $strips $first] [lindex $xs_net 0] sd $row $dev $level]
        }
    } else {
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [list [lindex $strips $k] [expr {$x0 + $k * $pitch}] sd $row $dev 1]
        }
    }
    if {[llength $gates] == 1} {
        lappend columns [list [lindex $gates 0] [expr {$x0 + $pitch / 2.0}] gate $row $dev]
    } else {
        for {set j 0} {$j < $nf} {incr j} {
            lappend columns [list [lindex $gates $j] [expr {$x0 + ($j + 0.5) * $pitch}] gate $row $dev]
        }
    }
    lappend columns [list $body [expr {$x0 + $nf * $pitch + $pitch / 2.0}] body $row $dev]
}

# Capacitor columns go where no Metal4 column rises within 0.6 um.
set sd_x {}
foreach col $columns {
    if {[lindex $col 2] eq "sd"} { lappend sd_x [lindex $col 1] }
}
set taken {}
proc free_x {want {signs {1 -1}} {lo -1e9} {hi 1e9}} {
    global sd_x taken
    for {set i 0} {$i < 400} {incr i} {
        foreach sign $signs {
            set x [expr {$want + $sign * $i * 0.05}]
            set ok [expr {$x >= $lo && $x <= $hi}]
            foreach s $sd_x { if {abs($s - $x) < 0.6} { set ok 0; break } }
            foreach s $taken { if {abs($s - $x) < 2.0} { set ok 0; break } }
            if {$ok} { lappend taken $x; return $x }
        }
    }
    error "no free column near $want"
}

set cap_columns {}
foreach cap $capacitors {
    lassign $cap name w top bottom cx level exit
    set half [expr {$w / 2.0 + 0.6}]
    switch -- $exit {
        down  {
            # the top plate's tab stays wholly on its TopMetal1
            set reach [expr {$w / 2.0 - 1.05}]
            lappend cap_columns [list $name top $top \
                [free_x [expr {$cx - min(2.0, $reach)}] {1 -1} [expr {$cx - $reach}] [expr {$cx + $reach}]]]
            if {$bottom ne "vss" || $name eq "hold_a_0"} {
                lappend cap_columns [list $name bottom $bottom [free_x [expr {$cx + ($bottom eq "vss" ? $unit_pitch / 2.0 : 2.5)}]]]
            }
        }
        left  { lappend cap_columns [list $name top $top [free_x [expr {$cx - $half - 1.3}] -1]] }
        right { lappend cap_columns [list $name top $top [free_x [expr {$cx + $half + 1.3}] 1]] }
    }
}
foreach col $cap_columns {
    lassign $col name plate net x
    lappend columns [list $net $x cap top {}]
    lappend columns [list [twin $net] $x cap bottom {}]
}

foreach col $columns {
    lassign $col net x kind row
    dict lappend sides $net $row
    dict lappend xs $net $x
}

# ============================================================================
# Tracks: nets used on both sides in the middle, one-sided nets towards
# their row, n-half nets at the mirror of their p-half twin
# ============================================================================

# The hold tracks of A and B run over the same extent, so that both carry
# the same length of wire.
set matched {
    hold_a_p {hold_a_p hold_b_p} hold_b_p {hold_a_p hold_b_p}
    hold_a_n {hold_a_n hold_b_n} hold_b_n {hold_a_n hold_b_n}
}

proc span {net} {
    set v {}
    set group [expr {[dict exists $::matched $net] ? [dict get $::matched $net] : [list $net]}]
    foreach member $group { lappend v {*}[dict get $::xs $member] }
    # a track of one column still needs Metal3's minimum area
    set lo [expr {[tcl::mathfunc::min {*}$v] - 0.25}]
    set hi [expr {max([tcl::mathfunc::max {*}$v] + 0.25, $lo + 0.6)}]
    return [list $lo $hi]
}

proc pack {nets} {
    set rows {}
    set placed {}
    set order [lsort -real -index 1 [lmap n $nets { list $n [lindex [span $n] 0] }]]
    foreach item $order {
        set net [lindex $item 0]
        lassign [span $net] lo hi
        set r 0
        while {1} {
            if {$r >= [llength $rows]} { lappend rows -1e9 }
            if {[lindex $rows $r] + 0.6 < $lo} { break }
            incr r
        }
        lset rows $r $hi
        dict set placed $net $r
    }
    return [list $placed [llength $rows]]
}

set both {}; set upper {}; set lower {}
dict for {net used} $sides {
    set used [lsort -unique $used]
    if {[llength $used] == 2} {
        if {$net ni {vss vdda}} { lappend both $net }
    } elseif {$used eq "top"} {
        lappend upper $net
    } else {
        lappend lower $net
    }
}

# Upper nets first, their twins mirrored below, then the logic's own nets.
# Every analog track has an empty row on each side, so that a boosted or
# kicked net never runs beside a floating one at minimum space.
set quiet {hold_b_p hold_a_p mp gate_b_p gate_a_p}
set rest {}
foreach net $upper { if {$net ni $quiet} { lappend rest $net } }
lassign [pack $rest] packed n_packed
set upper_rows {}
dict for {net r} $packed { dict set upper_rows $net [expr {2 * $r}] }
set n_upper [expr {2 * $n_packed}]
# From the devices inwards: both slave gates, mp, then both hold tracks,
# three rows from mp and each between two vss shields. The slave's gate and
# mp columns end before the hold columns go on, so each hold column runs
# beside them for the same length in A and in B.
set quiet_base $n_upper
foreach net $quiet offset {2 4 8 10 12} {
    dict set upper_rows $net [expr {$n_upper + $offset}]
}
incr n_upper 14
set logic_only {}
foreach net $lower {
    set mirrored 0
    foreach u $upper { if {[twin $u] eq $net} { set mirrored 1 } }
    if {!$mirrored} { lappend logic_only $net }
}
lassign [pack $both] both_rows n_both

# rows counted from the channel centre line
set track_y {}
proc row_y {offset} { return [expr {$offset * $::track}] }

# middle: vss and vdda as double-width tracks around the centre line
dict set track_y vss  [row_y -1.0]
dict set track_y vdda [row_y  1.0]
dict for {net r} $both_rows {
    set offset [expr {$r - ($n_both - 1) / 2.0}]
    if {$offset >= 0} { set offset [expr {$offset + 2.5}] } else { set offset [expr {$offset - 2.5}] }
    dict set track_y $net [row_y $offset]
}
set half_middle [expr {($n_both + 1) / 2.0 + 2.5}]

dict for {net r} $upper_rows {
    dict set track_y $net [row_y [expr {$half_middle + 0.5 + $r}]]
    dict set track_y [twin $net] [row_y [expr {-($half_middle + 0.5 + $r)}]]
}

# Logic nets share rows with the mirrored n nets where the x ranges allow,
# each in the first lower row free over its span; the shield rows count as
# taken over their whole length.
set n_logic 0
if {[llength $logic_only] > 0} {
    set busy {}
    dict for {net r} $upper_rows { dict lappend busy $r [span $net] }
    foreach offset {1 3 5} { dict lappend busy [expr {$quiet_base + $offset}] {-1e9 1e9} }
    foreach net [lsort $logic_only] {
        lassign [span $net] lo hi
        set r 0
        while {1} {
            set clear 1
            if {[dict exists $busy $r]} {
                foreach s [dict get $busy $r] {
                    lassign $s a b
                    if {!($hi + 0.6 < $a || $lo > $b + 0.6)} { set clear 0; break }
                }
            }
            if {$clear} { break }
            incr r
        }
        dict lappend busy $r [list $lo $hi]
        dict set track_y $net [row_y [expr {-($half_middle + 0.5 + $r)}]]
        if {$r + 1 > $n_logic} { set n_logic [expr {$r + 1}] }
    }
}
set n_side [expr {max($n_upper, $n_logic)}]
set edge [expr {($half_middle + 0.5 + $n_side) * $track + 0.8}]

# ============================================================================
# Draw
# ============================================================================

load sampler
snap internal
set cuts {}

set cells {}
proc device_cell {type w nf gated} {
    global cells
    set key "$type $w $nf $gated"
    if {![dict exists $cells $key]} {
        set kind [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set extra {}
        if {[wide_ring $w]} { set extra {set_x_to_guard 0.6} }
        dict set cells $key [magic::gencell_makecell sg13g2::$kind \
            w $w l 0.13 nf $nf guard 1 topc 1 botc 1 conn_gates $gated \
            viasrc 100 viadrn 100 viagate 0 set_y_to_guard 0.8 doports 0 {*}$extra]
    }
    return [dict get $cells $key]
}

# ----------------------------------------------------------------------------
# Devices and their terminals
# ----------------------------------------------------------------------------

foreach col $columns {
    lassign $col net x kind row dev level
    if {$kind eq "cap"} { continue }
    lassign $dev name type w nf strips gates body row xd
    set dir [expr {$row eq "bottom" ? 1 : -1}]
    set yc  [expr {$row eq "bottom" ? -$edge - $w / 2.0 - 1.25 : $edge + $w / 2.0 + 1.25}]
    set ty  [dict get $track_y $net]
    set hw  [expr {$w / 2.0}]
    switch -- $kind {
        sd {
            set lift [expr {0.275 + 0.5 * ($level - 1)}]
            rect m4 [expr {$x - 0.13}] [expr {$yc + $dir * ($hw + $lift - 0.145)}] [expr {$x + 0.13}] [expr {$ty + $dir * 0.15}]
            cut via3 $x $ty 0.2
            # short strips reach their minimum area on the far side
            rect m2 [expr {$x - 0.1}] [expr {$yc + $dir * ($hw - 0.1)}] [expr {$x + 0.1}] [expr {$yc - $dir * max($hw, 0.62)}]
            if {[wide_ring $w]} {
                set out [expr {$x < $xd ? -1 : 1}]
                rect m1 [expr {$x - $out * 0.15}] [expr {$yc - 0.105}] [expr {$x + $out * 0.485}] [expr {$yc + 0.105}]
            }
        }
        gate {
            # the far gate contact needs Metal1 area too
            rect m1 [expr {$x - 0.145}] [expr {$yc - $dir * ($hw + 0.14)}] [expr {$x + 0.145}] [expr {$yc - $dir * ($hw + 0.5)}]
            rect m1 [expr {$x - 0.145}] [expr {$yc + $dir * ($hw + 0.14)}] [expr {$x + 0.145}] [expr {$yc + $dir * ($hw + 0.62)}]
            cut via1 $x [expr {$yc + $dir * ($hw + 0.445)}] 0.26
            rect m2 [expr {$x - 0.13}] [expr {$yc + $dir * ($hw + 0.27)}] [expr {$x + 0.13}] [expr {$ty + $dir * 0.15}]
            cut via2 $x $ty 0.2
        }
        body {
            rect m1 [expr {$x - 0.145}] [expr {$yc + $dir * ($hw + 1.09)}] [expr {$x + 0.145}] [expr {$yc + $dir * ($hw + 1.52)}]
            cut via1 $x [expr {$yc + $dir * ($hw + 1.33)}] 0.26
            rect m2 [expr {$x - 0.13}] [expr {$yc + $dir * ($hw + 1.155)}] [expr {$x + 0.13}] [expr {$ty + $dir * 0.15}]
            cut via2 $x $ty 0.2
        }
    }
}

proc strip_stack {x yc dir hw level} {
    set lift [expr {0.275 + 0.5 * ($level - 1)}]
    cut via2 $x [expr {$yc + $dir * ($hw - 0.175)}] 0.2
    rect m3 [expr {$x - 0.13}] [expr {$yc + $dir * ($hw - 0.325)}] [expr {$x + 0.13}] [expr {$yc + $dir * ($hw + $lift + 0.2)}]
    cut via3 $x [expr {$yc + $dir * ($hw + $lift)}] 0.2
}

foreach strap $straps {
    lassign $strap dev level xs_net
    lassign $dev name type w nf strips gates body row
    set dir [expr {$row eq "bottom" ? 1 : -1}]
    set yc  [expr {$row eq "bottom" ? -$edge - $w / 2.0 - 1.25 : $edge + $w / 2.0 + 1.25}]
    set hw  [expr {$w / 2.0}]
    set lift [expr {0.275 + 0.5 * ($level - 1)}]
    foreach strip_x $xs_net { strip_stack $strip_x $yc $dir $hw $level }
    rect m4 [expr {[lindex $xs_net 0] - 0.15}] [expr {$yc + $dir * ($hw + $lift - 0.13)}] \
        [expr {[lindex $xs_net end] + 0.15}] [expr {$yc + $dir * ($hw + $lift + 0.13)}]
}

foreach col $columns {
    lassign $col net x kind row dev level
    if {$kind ne "sd"} { continue }
    lassign $dev name type w nf strips gates
    if {[llength $gates] == 1 && $nf > 1} { continue }
    set dir [expr {$row eq "bottom" ? 1 : -1}]
    set yc  [expr {$row eq "bottom" ? -$edge - $w / 2.0 - 1.25 : $edge + $w / 2.0 + 1.25}]
    strip_stack $x $yc $dir [expr {$w / 2.0}] 1
}

foreach dev $devices {
    lassign $dev name type w nf strips gates body row x
    set yc [expr {$row eq "bottom" ? -$edge - $w / 2.0 - 1.25 : $edge + $w / 2.0 + 1.25}]
    set cell [device_cell $type $w $nf [expr {[llength $gates] == 1}]]
    box [on_grid $x]um [on_grid $yc]um [on_grid $x]um [on_grid $yc]um
    getcell $cell child 0 0
}

# ----------------------------------------------------------------------------
# Capacitors, p half above the top row and its mirror below the bottom row
# ----------------------------------------------------------------------------

set far 0.0
foreach dev $devices {
    lassign $dev name type w
    set far [expr {max($far, $w + 2.5 + 0.31)}]
}
set cap_base [expr {$edge + $far + 4.0}]

foreach side {1 -1} {
    foreach cap $capacitors {
        lassign $cap name w top bottom cx level exit
        if {$side < 0} { set top [twin $top]; set bottom [twin $bottom] }
        set half [expr {$w / 2.0 + 0.6}]
        set cy [expr {$side * ($cap_base + $half + $level * $unit_pitch)}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
        box [on_grid $cx]um [on_grid $cy]um [on_grid $cx]um [on_grid $cy]um
        getcell $cell child 0 0
        foreach col $cap_columns {
            lassign $col cname plate net x
            if {$cname ne $name} { continue }
            if {$side < 0} { set net [twin $net] }
            set ty [dict get $track_y $net]
            # landing on the track: Metal5, Via4, Metal4 pad, Via3
            cut via3 $x $ty 0.2
            rect m4 [expr {$x - 0.13}] [expr {$ty - $side * 0.15}] [expr {$x + 0.13}] [expr {$ty + $side * 0.55}]
            cut via4 $x [expr {$ty + $side * 0.4}] 0.2
            if {$plate eq "bottom"} {
                # the bottom plate itself runs down as the column
                rect m5 [expr {$x - 0.25}] [expr {$ty + $side * 0.25}] [expr {$x + 0.25}] $cy
            } else {
                # TopMetal1 tab off the top plate onto a Metal5 island
                switch -- $exit {
                    down {
                        set iy [expr {$cy - $side * ($half + 1.7)}]
                        rect m6 [expr {$x - 0.82}] [expr {$cy - $side * ($w / 2.0 - 1.0)}] [expr {$x + 0.82}] [expr {$iy - $side * 0.82}]
                    }
                    left - right {
                        set iy $cy
                        rect m6 $x [expr {$cy - 0.82}] [expr {$cx}] [expr {$cy + 0.82}]
                        rect m6 [expr {$x - 0.82}] [expr {$cy - 0.82}] [expr {$x + 0.82}] [expr {$cy + 0.82}]
                    }
                }
                rect m5 [expr {$x - 0.5}] [expr {$iy - 0.5}] [expr {$x + 0.5}] [expr {$iy + 0.5}]
                cut via5 $x $iy 0.62
                rect m5 [expr {$x - 0.25}] [expr {$ty + $side * 0.25}] [expr {$x + 0.25}] $iy
            }
        }
    }
    # bottom plates of the four hold units joined
    set x1 [expr {$array_x - $unit_pitch / 2.0}]
    set x2 [expr {$array_x + $unit_pitch / 2.0}]
    set y1 [expr {$side * ($cap_base + $unit_plate / 2.0)}]
    set y2 [expr {$side * ($cap_base + $unit_plate / 2.0 + $unit_pitch)}]
    rect m5 $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

dict for {net y} $track_y {
    lassign [span $net] lo hi
    set half [expr {$net in {vss vdda} ? 0.38 : $half_wire}]
    rect m3 $lo [expr {$y - $half}] $hi [expr {$y + $half}]
}

# vss shields beside the hold tracks, joined to vss by a Metal4 jumper left
# of the hold tracks' extent
lassign [span hold_a_p] lo hi
set jumper [free_x [expr {$lo - 1.0}] -1]
foreach sign {1 -1} {
    set far_y 0.0
    foreach offset {1 3 5} {
        set y [row_y [expr {$sign * ($half_middle + 0.5 + $quiet_base + $offset)}]]
        rect m3 [expr {$jumper - 0.3}] [expr {$y - $half_wire}] [expr {$hi + 0.5}] [expr {$y + $half_wire}]
        cut via3 $jumper $y 0.2
        set far_y $y
    }
    set vss_y [dict get $track_y vss]
    rect m4 [expr {$jumper - 0.13}] [expr {$vss_y - $sign * 0.15}] [expr {$jumper + 0.13}] [expr {$far_y + $sign * 0.15}]
    cut via3 $jumper $vss_y 0.2
}

foreach c $cuts {
    lassign $c layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Ports, labelled on their tracks at the left end
# ----------------------------------------------------------------------------

set ports {inp inn clks slave_a slave_b share_a share_b pd_ana
           top_a_p top_a_n top_b_p top_b_n vdda vss}
set index 1
foreach port $ports {
    lassign [span $port] lo hi
    set y [dict get $track_y $port]
    box [on_grid $lo]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$lo + 0.2}]]um [on_grid [expr {$y + 0.1}]]um
    label $port c m3
    port make $index
    incr index
}

puts "sampler: rows $n_upper upper, $n_both middle, $n_logic logic; [format %.1f $width] um of device rows, [llength $devices] devices"
gds write $out_dir/sampler.gds
quit -noprompt
