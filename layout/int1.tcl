# int1 layout

drc off
load int1 -silent

# Paint helpers in microns on the 5 nm grid
proc snap {v} { expr {round($v * 200) / 200.0} }

proc area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.}] $x2 [expr {$y + $w / 2.}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.}] $y1 [expr {$x + $w / 2.}] $y2 }
proc via {type x y {size 0.3}} { hwire $type [expr {$x - $size / 2.}] [expr {$x + $size / 2.}] $y $size }
proc pad {layer x y} { rect $layer [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}] }

# Make each kit device once
# Every finger keeps its own gate strip (conn_gates 0), because the
# generator's joined strip sits 0.15 um from the drain columns on Metal2.
proc device {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            topc 1 botc 0 conn_gates 0]
    }
    return $cells($key)
}

# Place a copy by its origin
proc place {cell x y} {
    set x [snap $x]
    set y [snap $y]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# Give every net a Metal4 trunk at the right edge
set trunk_nets {vss vdda xp xn ap an outp outn vcm vdump bp bn cp cn dp ep
    vbp vbpc vbnc rst s0 s1 s2 s3 s4 sh code0 code1 code2 code3 code4 half}
set ports {vdda vss xp xn outp outn vbp vbpc vbnc rst vcm vdump code0 code1 code2 code3 code4 half}
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {278.0 + $k * 1.3}]
    set trunk_y($net) {}
    incr k
}

# Run a Metal3 track to its trunk
proc to_trunk {net x y} {
    global trunk_x trunk_y
    hwire metal3 [expr {$x - 0.2}] [expr {$trunk_x($net) + 0.3}] $y 0.4
    via via3 $trunk_x($net) $y
    lappend trunk_y($net) $y
}

# Draw a tap strip and tie the dummy gates waiting below to it
set pending {}
proc tap {type net x1 x2 y} {
    global pending
    rect $type $x1 [expr {$y - 0.31}] $x2 [expr {$y + 0.31}]
    rect [dict get {hvpsd hvpsc hvnsd hvnsc} $type] [expr {$x1 + 0.1}] [expr {$y - 0.15}] \
        [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    foreach stub $pending { vwire metal1 {*}$stub $y 0.3 }
    set pending {}
    set x [expr {$x2 - 0.35}]
    pad metal2 $x $y
    via via1 $x $y
    via via2 $x $y
    to_trunk $net $x $y
}

# Lay units out left to right; a unit is {cell nf l w gate nets}
proc in_row {specs} {
    set x 0.0
    set units {}
    foreach spec $specs {
        lassign $spec cell nf l w
        set half [expr {$nf * ($l + 0.38) / 2. + 0.15}]
        lappend units [linsert $spec 1 [expr {$x + $half}]]
        set x [expr {$x + 2 * $half + 0.3}]
    }
    return $units
}

# Draw a device row: drain tracks, tap, devices, gate tracks
# Columns on the tap's net drop to the tap in Metal1, the others to their
# tracks in Metal2. Returns the next row's base.
proc device_row {y0 taptype tapnet sd_nets gate_nets units} {
    global pending
    set tallest 0
    set right 0
    foreach unit $units {
        lassign $unit cell x nf l w
        set tallest [expr {max($tallest, $w)}]
        set right [expr {max($right, $x + $nf * ($l + 0.38) / 2. + 0.15)}]
    }
    set k 0
    foreach net $sd_nets { set track($net) [expr {$y0 + 0.3 + $k * 0.9}]; incr k }
    set tap_y [expr {$y0 + 0.8 + [llength $sd_nets] * 0.9}]
    # Keep the tallest active 1.2 um above the tap; the generator centres it 0.095 um below the origin
    set yc [expr {$tap_y + 0.31 + 1.2 + 0.095 + $tallest / 2.}]
    set k 0
    foreach net $gate_nets { set gate_track($net) [expr {$yc + $tallest / 2. + 1.0 + $k * 0.9}]; incr k }
    set ::row_end [expr {$right + 1.2}]
    tap $taptype $tapnet -0.5 $::row_end $tap_y

    foreach unit $units {
        lassign $unit cell x nf l w gate nets
        place $cell $x $yc
        for {set i 0} {$i <= $nf} {incr i} {
            set column_x [expr {$x + ($i - $nf / 2.) * ($l + 0.38)}]
            set net [lindex $nets $i]
            if {$net eq $tapnet} {
                vwire metal1 $column_x $tap_y [expr {$yc - $w / 2. + 0.1}] 0.3
            } else {
                vwire metal2 $column_x [expr {$track($net) - 0.2}] [expr {$yc - $w / 2. + 0.1}] 0.3
                via via2 $column_x $track($net)
                lappend drains($net) $column_x
            }
        }
        set gate_y [expr {$yc + $w / 2. + 0.15}]
        for {set i 0} {$i < $nf} {incr i} {
            set finger_x [expr {$x + ($i + 0.5 - $nf / 2.) * ($l + 0.38)}]
            if {$gate eq $tapnet} {
                lappend pending [list $finger_x $gate_y]
            } else {
                vwire metal2 $finger_x $gate_y [expr {$gate_track($gate) + 0.2}] 0.28
                via via2 $finger_x $gate_track($gate)
                lappend gates($gate) $finger_x
            }
        }
    }

    foreach net [array names drains] { to_trunk $net [tcl::mathfunc::min {*}$drains($net)] $track($net) }
    foreach net [array names gates] { to_trunk $net [tcl::mathfunc::min {*}$gates($net)] $gate_track($net) }
    return [expr {$yc + $tallest / 2. + 1.0 + [llength $gate_nets] * 0.9}]
}

# Place the bank's 11 x 11 units inside a ring of dummies
# A letter is a binary group (f fixed, e to a bits 4 to 0, h half LSB). Upper
# case puts the top plate on xp, lower case on the group's net, and the two
# units of every mirrored pair are anti-parallel.
set bank {
    .EfeEFFfCd.
    FEedDfFfcFF
    efffFDbdEEf
    DFefCdFeFeB
    FFEFEhfEfeD
    .cefA.aFEC.
    dEFeFHefeff
    bEfEfDcFEfd
    FeeDBdfFFFE
    ffCFfFdDEef
    .DcFffeEFe.
}
set group_net {f xn e s4 d s3 c s2 b s1 a s0 h sh}

# Order the lines under each row so that switched nets mostly lie between fixed ones
set lines {s4 vss s3 xn s2 xp sh s0 s1}
proc line_y {net cy} { expr {$cy + ([lsearch $::lines $net] - 4) * 1.5} }

set unit_cap [magic::gencell_makecell sg13g2::cap_cmim w 17.5 l 17.5]
set half_cap [magic::gencell_makecell sg13g2::cap_cmim w 12.37 l 12.37]
for {set j 0} {$j < 13} {incr j} {
    set cy [expr {9.35 + $j * 19.5}]
    array unset used
    for {set i 0} {$i < 13} {incr i} {
        set cx [expr {9.35 + $i * 21.1}]
        set letter .
        if {$i > 0 && $i < 12 && $j > 0 && $j < 12} {
            set letter [string index [lindex $bank [expr {11 - $j}]] [expr {$i - 1}]]
        }
        if {$letter eq "."} {
            lassign {vss vss} top bottom
        } elseif {[string is upper $letter]} {
            lassign [list xp [dict get $group_net [string tolower $letter]]] top bottom
        } else {
            lassign [list [dict get $group_net $letter] xp] top bottom
        }
        if {[string tolower $letter] eq "h"} {
            place $half_cap $cx $cy
            set plate 6.785
        } else {
            place $unit_cap $cx $cy
            set plate 9.35
        }

        # Drop the bottom plate to its line at the plate's left margin
        set x [expr {$cx - $plate + 0.3}]
        set y [line_y $bottom $cy]
        pad metal4 $x $y
        via via3 $x $y
        via via4 $x $y
        lappend used($bottom) $x

        # Bring the top plate out on TopMetal1 to a TopVia1 beside the plate
        set x [expr {$cx + 9.95}]
        set y [line_y $top $cy]
        hwire metal6 $cx [expr {$x + 0.82}] $y 1.64
        via via5 $x $y 0.62
        pad metal4 $x $y
        via via3 $x $y
        via via4 $x $y
        lappend used($top) $x
    }
    foreach net [array names used] { to_trunk $net [tcl::mathfunc::min {*}$used($net)] [line_y $net $cy] }
}
puts "int1: bank drawn"

# Draw the replicas, output cascodes, reset switch and bank switches
set misc {}
foreach {type w l nf gate nets} {
    sg13_hv_nmos 8.5 20 5 vcm {vcm vss vcm vss vcm vss}
    sg13_hv_nmos 8.5 20 5 vdump {vdump vss vdump vss vdump vss}
    sg13_hv_nmos 10 1 4 vbnc {outp ap outp ap outp}
    sg13_hv_nmos 10 1 4 vbnc {outn an outn an outn}
    sg13_hv_nmos 5 0.5 2 rst {xp xn xp}
    sg13_hv_nmos 2 0.5 1 code0 {s0 xn}
    sg13_hv_nmos 4 0.5 1 code1 {s1 xn}
    sg13_hv_nmos 8 0.5 1 code2 {s2 xn}
    sg13_hv_nmos 8 0.5 2 code3 {s3 xn s3}
    sg13_hv_nmos 8 0.5 4 code4 {s4 xn s4 xn s4}
    sg13_hv_nmos 1 0.5 1 half {sh xn}
} {
    lappend misc [list [device $type $w $l $nf] $nf $l $w $gate $nets]
}
set y [device_row 256.0 hvpsd vss {xp xn outp ap outn an vcm vdump s0 s1 s2 s3 s4 sh} \
    {rst vbnc vcm vdump code0 code1 code2 code3 code4 half} [in_row $misc]]
puts "int1: switches drawn"


# Draw a common-centroid map row by row, with an end dummy on each side
proc map_rows {y map units end implant rail tracks gates} {
    foreach line [lreverse $map] {
        set specs [list $end]
        foreach letter $line { lappend specs [dict get $units $letter] }
        lappend specs $end
        set y [device_row $y $implant $rail $tracks $gates [in_row $specs]]
    }
    return $y
}
# Draw the NMOS array: diodes M1 M4 (A D), cross pair M2 M3 (B C), copies M10 M12 (E F)
set nmos_map {
    {D . E C .}
    {B F A F B}
    {E A C A D}
    {F C . B E}
    {A D B D F}
    {C E D E C}
    {. B F . A}
}
set wide [device sg13_hv_nmos 17 20 2]
set narrow [device sg13_hv_nmos 16.8 20 2]
set nmos_units [dict create \
    A [list $wide 2 20 17 xp {vss xp vss}] \
    B [list $narrow 2 20 16.8 xn {vss xp vss}] \
    C [list $narrow 2 20 16.8 xp {vss xn vss}] \
    D [list $wide 2 20 17 xn {vss xn vss}] \
    E [list $wide 2 20 17 xp {vss ap vss}] \
    F [list $wide 2 20 17 xn {vss an vss}] \
    . [list $wide 2 20 17 vss {vss vss vss}]]
set end [list [device sg13_hv_nmos 17 20 1] 1 20 17 vss {vss vss}]
set y [map_rows $y $nmos_map $nmos_units $end hvpsd vss {xp xn ap an} {xp xn}]
tap hvpsd vss -0.5 $row_end [expr {$y + 0.6}]
set well [expr {$y + 3.0}]
puts "int1: NMOS array drawn"

# Draw the PMOS cascodes M6 M8 (A B), M15 M17 (C D), M20 M23 (E F), interleaved
set cascode_units [dict create \
    A [list [device sg13_hv_pmos 10 1 2] 2 1 10 vbpc {xp bp xp}] \
    B [list [device sg13_hv_pmos 10 1 2] 2 1 10 vbpc {xn bn xn}] \
    C [list [device sg13_hv_pmos 10 1 2] 2 1 10 vbpc {outp cp outp}] \
    D [list [device sg13_hv_pmos 10 1 2] 2 1 10 vbpc {outn cn outn}] \
    E [list [device sg13_hv_pmos 10 1 1] 1 1 10 vbpc {vcm dp}] \
    F [list [device sg13_hv_pmos 10 1 1] 1 1 10 vbpc {vdump ep}] \
    . [list [device sg13_hv_pmos 10 1 1] 1 1 10 vdda {vdda vdda}]]
set specs {}
foreach letter {. A B B A A B B A C D D C E F .} { lappend specs [dict get $cascode_units $letter] }
set y [device_row [expr {$well + 1.5}] hvnsd vdda \
    {bp bn cp cn dp ep xp xn outp outn vcm vdump} {vbpc} [in_row $specs]]
puts "int1: PMOS cascodes drawn"

# Draw the PMOS sources M5 M7 (A B), M14 M16 (C D), M19 M22 (E F), common centroid
set pmos_map {
    {B A C B A}
    {. D . A B}
    {D C E B A}
    {A B F C D}
    {B A . D .}
    {A B C A B}
}
set source [device sg13_hv_pmos 10 20 2]
set pmos_units [dict create . [list $source 2 20 10 vdda {vdda vdda vdda}]]
foreach {letter drain} {A bp B bn C cp D cn E dp F ep} {
    dict set pmos_units $letter [list $source 2 20 10 vbp [list vdda $drain vdda]]
}
set end [list [device sg13_hv_pmos 10 20 1] 1 20 10 vdda {vdda vdda}]
set y [map_rows $y $pmos_map $pmos_units $end hvnsd vdda {bp bn cp cn dp ep} {vbp}]
tap hvnsd vdda -0.5 $row_end [expr {$y + 0.6}]
rect nwell -2.0 $well [expr {$row_end + 1.5}] [expr {$y + 2.5}]
puts "int1: PMOS sources drawn"

# Draw the trunks and label the ports
# A trunk is kept 2 um long at least so that its pin stays on metal.
foreach net $trunk_nets {
    set x $trunk_x($net)
    set y1 [expr {[tcl::mathfunc::min {*}$trunk_y($net)] - 0.3}]
    set y2 [expr {max([tcl::mathfunc::max {*}$trunk_y($net)] + 0.3, $y1 + 2.0)}]
    vwire metal4 $x $y1 $y2 0.6
    if {$net in $ports} {
        area [expr {$x - 0.3}] [expr {$y2 - 1.0}] [expr {$x + 0.3}] $y2
        label $net c metal4
        select area label
        port make
        select clear
    }
}

file mkdir build/layout
gds write build/layout/int1.gds
puts "int1: wrote build/layout/int1.gds"
quit -noprompt
