# DRAWING HELPERS
# Coordinates are in um. Magic's internal unit in sky130A is 0.005 um, and plain numbers given to
# box values are read in the current units, so units and snap are pinned to internal.
namespace eval talc {}
units internal
snap internal

proc talc::i {v} {
    return [expr {int(round($v * 200.0))}]
}

proc talc::u {v} {
    return [expr {$v / 200.0}]
}

proc talc::rect {layer x1 y1 x2 y2} {
    snap internal
    box values [talc::i $x1] [talc::i $y1] [talc::i $x2] [talc::i $y2]
    paint $layer
}

# place one generated device with its bounding box's lower-left corner at x y
proc talc::place {device name x y params} {
    box values 0 0 0 0
    eval [list magic::gencell sky130::$device $name] $params
    select cell $name
    set bb [box values]
    set dx [expr {[talc::i $x] - [lindex $bb 0]}]
    set dy [expr {[talc::i $y] - [lindex $bb 1]}]
    move e ${dx}i
    move n ${dy}i
    select cell $name
    set bb [box values]
    select clear
    return [list [talc::u [lindex $bb 0]] [talc::u [lindex $bb 1]] [talc::u [lindex $bb 2]] [talc::u [lindex $bb 3]]]
}

proc talc::port {net layer x1 y1 x2 y2} {
    snap internal
    box values [talc::i $x1] [talc::i $y1] [talc::i $x2] [talc::i $y2]
    label $net c $layer
    magic::port make
}

# MIM ARRAY

proc talc::grid {values} {
    return [lmap value $values {expr {round($value * 200.0) / 200.0}}]
}

# The generator joins only the units of one column, so the bottom plates are
# merged here with one metal3 sheet and the top plates are strapped on metal4
# above the array by the caller.
proc talc::mim_block {name x y side} {
    set count [expr {int(ceil($side / 30.0 - 1e-9))}]
    set unit [expr {round($side / $count * 100.0) / 100.0}]
    if {$unit > 30.0 || $unit < 2.0} {
        error "MIM $name: unit side $unit um is outside the generator's 2 to 30 um"
    }
    set size [format %.2f $unit]
    set box [talc::place sky130_fd_pr__cap_mim_m3_1 $name $x $y \
        [list w $size l $size nx $count ny $count bconnect 1 tconnect 1]]
    lassign $box x1 y1 x2 y2

    # Spines of a joined column overhang the plates by half a gap
    set overhang [expr {$count > 1 ? 0.6 : 0.0}]
    set plateTop [expr {$y2 - $overhang}]
    set plateBottom [expr {$y1 + $overhang}]
    if {$count > 1} {
        talc::rect metal3 $x1 $plateBottom $x2 $plateTop
    }

    set columns {}
    for {set column 0} {$column < $count} {incr column} {
        set left [expr {$x1 + $column * ($unit + 3.06)}]
        lappend columns [list [expr {$left + 0.395}] [expr {$left + $unit + 0.005}]]
    }
    return [dict create bbox $box columns $columns plateTop $plateTop plateBottom $plateBottom]
}

# top plates up to a metal4 bar whose lower edge is at base
proc talc::mim_strap {block base top} {
    set arrayTop [lindex [dict get $block bbox] 3]
    foreach column [dict get $block columns] {
        lassign $column left right
        talc::rect metal4 $left [expr {$arrayTop - 1.0}] $right $top
    }
}

# SINGLE CAPACITOR

proc talc::cap {prefix x y side top bottom} {
    set block [talc::mim_block ${prefix}_c $x $y $side]
    lassign [dict get $block bbox] x1 y1 x2 y2
    set base [expr {[dict get $block plateTop] + 1.2}]
    set edge [expr {$base + 1.0}]

    talc::mim_strap $block $base $edge
    set last [lindex [dict get $block columns] end]
    talc::rect metal4 [expr {$x1 + 0.395}] $base [lindex $last 1] $edge

    # stubs
    talc::rect metal3 [expr {$x1 + 0.4}] $base [expr {$x1 + 1.4}] $edge
    talc::rect via3 [expr {$x1 + 0.5}] [expr {$base + 0.05}] [expr {$x1 + 1.3}] [expr {$base + 0.45}]
    talc::rect metal3 [expr {$x2 - 1.0}] [expr {[dict get $block plateTop] - 0.5}] $x2 $edge

    return [dict create bbox [talc::grid [list $x1 $y1 $x2 $edge]] \
        pins [list [list $top {*}[talc::grid [list [expr {$x1 + 0.4}] [expr {$x1 + 1.4}]]]] \
                  [list $bottom {*}[talc::grid [list [expr {$x2 - 1.0}] $x2]]]]]
}

# TRIM SWITCH

# One nfet in its own guard ring to the right of its MIM, gate contact on top
# only. The left diffusion goes down to metal2 and into the MIM's bottom plate,
# the gate and the ring go up to metal3 stubs. With series set, the right
# diffusion drops to the metal2 bus of the row instead of joining the ring.
proc talc::trim_switch {name device x y width plateRight series} {
    set box [talc::place $device $name $x $y \
        [list w $width l 0.15 nf 1 topc 1 botc 0 viagr 100]]
    set height [expr {[lindex $box 3] - $y}]
    set head [expr {$y + $height}]
    set bottom [expr {$y - 1.0}]

    # plate side
    talc::rect metal1 [expr {$x + 0.72}] [expr {$bottom + 0.7}] [expr {$x + 0.95}] [expr {$y + 0.84}]
    talc::rect via1 [expr {$x + 0.675}] [expr {$bottom + 0.7}] [expr {$x + 0.995}] [expr {$bottom + 1.02}]
    talc::rect metal2 [expr {$plateRight - 1.1}] [expr {$bottom + 0.7}] [expr {$x + 0.995}] [expr {$bottom + 1.2}]
    talc::rect via2 [expr {$plateRight - 1.1}] [expr {$bottom + 0.8}] [expr {$plateRight - 0.7}] [expr {$bottom + 1.2}]

    # gate
    talc::rect metal1 [expr {$x + 0.91}] [expr {$y + $width + 0.9}] [expr {$x + 1.2}] [expr {$head + 0.42}]
    talc::rect via1 [expr {$x + 0.895}] [expr {$head + 0.1}] [expr {$x + 1.215}] [expr {$head + 0.42}]
    talc::rect metal2 [expr {$x + 0.85}] [expr {$head + 0.05}] [expr {$x + 1.3}] [expr {$head + 0.95}]
    talc::rect via2 [expr {$x + 0.85}] [expr {$head + 0.5}] [expr {$x + 1.25}] [expr {$head + 0.9}]

    # ring
    talc::rect metal1 [expr {$x + 1.64}] [expr {$head - 0.5}] [expr {$x + 1.96}] [expr {$head + 0.42}]
    talc::rect via1 [expr {$x + 1.64}] [expr {$head + 0.1}] [expr {$x + 1.96}] [expr {$head + 0.42}]
    talc::rect metal2 [expr {$x + 1.6}] [expr {$head + 0.05}] [expr {$x + 2.5}] [expr {$head + 0.95}]
    talc::rect via2 [expr {$x + 2.05}] [expr {$head + 0.5}] [expr {$x + 2.45}] [expr {$head + 0.9}]

    set stubs [list gate [list [expr {$x + 0.75}] [expr {$x + 1.35}]] ring [list [expr {$x + 1.95}] [expr {$x + 2.55}]]]
    if {$series} {
        talc::rect metal1 [expr {$x + 1.16}] [expr {$bottom + 0.1}] [expr {$x + 1.39}] [expr {$y + 0.84}]
        talc::rect via1 [expr {$x + 1.115}] [expr {$bottom + 0.1}] [expr {$x + 1.435}] [expr {$bottom + 0.42}]
    } else {
        talc::rect metal1 [expr {$x + 1.16}] [expr {$y + 0.74}] [expr {$x + 1.96}] [expr {$y + 0.74 + $width}]
    }
    return [dict create stubs $stubs right [expr {$x + 2.55}] head [expr {$head + 0.45}] bottom $bottom]
}

# TRIM SEGMENTS

# Weights are always drawn left to right from 1 to 8, so that both sides of the
# differential path get identical arrays.
proc talc::trim_row {prefix x y cu wsw device series plate far bits} {
    set left $x
    set columns {}
    set edge $y
    for {set bit 0} {$bit < 4} {incr bit} {
        set weight [expr {1 << $bit}]
        set side [expr {sqrt(500.0 * $cu * $weight)}]
        set block [talc::mim_block ${prefix}_c$bit $left $y $side]
        set plateRight [lindex [dict get $block bbox] 2]
        set switch [talc::trim_switch ${prefix}_s$bit $device [expr {$plateRight + 0.45}] [expr {$y + 1.0}] \
            [format %.2f [expr {$wsw * $weight}]] $plateRight $series]
        lappend columns [list $bit $block $switch]
        set edge [expr {max($edge, [dict get $block plateTop] + 2.2, [dict get $switch head] + 1.0)}]
        set left [expr {[dict get $switch right] + 1.2}]
    }
    set right [expr {$left - 1.2}]

    # drain bus of the series switches
    if {$series} {
        set first [lindex $columns 0 2]
        set busLeft [expr {[dict get $first right] - 2.55 + 1.115}]
        set bottom [dict get $first bottom]
        talc::rect metal2 $busLeft [expr {$bottom + 0.1}] [expr {$right + 1.15}] [expr {$bottom + 0.5}]
        talc::rect via2 [expr {$right + 0.7}] [expr {$bottom + 0.1}] [expr {$right + 1.1}] [expr {$bottom + 0.5}]
        set right [expr {$right + 1.2}]
    }
    set base [expr {$edge - 1.0}]

    # top plate bar
    set barRight $x
    foreach column $columns {
        set block [lindex $column 1]
        talc::mim_strap $block $base $edge
        set barRight [lindex [dict get $block columns] end 1]
    }
    talc::rect metal4 [expr {$x + 0.395}] $base $barRight $edge

    # stubs
    talc::rect metal3 [expr {$x + 0.4}] $base [expr {$x + 1.4}] $edge
    talc::rect via3 [expr {$x + 0.5}] [expr {$base + 0.05}] [expr {$x + 1.3}] [expr {$base + 0.45}]
    set pins [list [list $plate {*}[talc::grid [list [expr {$x + 0.4}] [expr {$x + 1.4}]]]]]
    foreach column $columns {
        lassign $column bit block switch
        set stubs [dict get $switch stubs]
        set head [dict get $switch head]
        foreach role {gate ring} net [list [lindex $bits [expr {3 - $bit}]] VSS] {
            lassign [dict get $stubs $role] x1 x2
            talc::rect metal3 $x1 $head $x2 $edge
            lappend pins [list $net {*}[talc::grid [list $x1 $x2]]]
        }
    }
    if {$series} {
        talc::rect metal3 [expr {$right - 0.6}] [expr {$bottom + 0.05}] $right $edge
        lappend pins [list $far {*}[talc::grid [list [expr {$right - 0.6}] $right]]]
    }
    return [dict create bbox [talc::grid [list $x $y $right $edge]] pins $pins]
}

proc talc::trim_shunt {prefix x y cu wsw node b3 b2 b1 b0} {
    return [talc::trim_row $prefix $x $y $cu $wsw sky130_fd_pr__nfet_01v8 0 $node {} \
        [list $b3 $b2 $b1 $b0]]
}

proc talc::trim_series {prefix x y cu wsw a b b3 b2 b1 b0} {
    return [talc::trim_row $prefix $x $y $cu $wsw sky130_fd_pr__nfet_01v8_lvt 1 $b $a \
        [list $b3 $b2 $b1 $b0]]
}

# STUB HELPERS

namespace eval talc::stub {}

# round to the 0.005 um grid
proc talc::stub::grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Stop unless Magic's units are internal. talc::rect passes plain numbers to "box values",
# and in the default lambda units every rectangle would come out twice its size.
proc talc::stub::units {} {
    if {![string match internal* [magic::units]]} {
        error "talc: set \"units internal\" before drawing"
    }
}

# metal1 to metal3 via stack centred on (cx, cy); metal3 runs up to top
proc talc::stub::stack {cx cy top} {
    talc::rect metal1 [expr {$cx - 0.3}] [expr {$cy - 0.3}] [expr {$cx + 0.3}] [expr {$cy + 0.3}]
    talc::rect via1   [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    talc::rect metal2 [expr {$cx - 0.3}] [expr {$cy - 0.3}] [expr {$cx + 0.3}] [expr {$cy + 0.3}]
    talc::rect via2   [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    talc::rect metal3 [expr {$cx - 0.3}] [expr {$cy - 0.3}] [expr {$cx + 0.3}] $top
}

# POLY RESISTOR

# Snake geometry of res_high_po_0p35 as the kit's generator draws it
namespace eval talc::snake {
    variable height 1.66      ;# ring and pwell beyond the finger length
    variable edge 1.005       ;# bbox side to the centre of an end finger
    variable bend 0.13        ;# extracted length added per finger
    variable ends 4.29        ;# extracted length lost at the two end contacts
    variable contact 2.16     ;# end contact length inside the finger
}

# Fingers and finger length for a body of length um in a piece no taller than height um.
# Magic extracts a snake as nx * (l + 0.13) - 4.29, so l is chosen from that, not from length / nx.
proc talc::snake_fit {length height} {
    set lmax [expr {floor(($height - $talc::snake::height) * 100.0 + 1e-6) / 100.0}]
    set total [expr {$length + $talc::snake::ends}]
    set nx [expr {int(ceil($total / ($lmax + $talc::snake::bend) - 1e-9))}]
    # four fingers at least, so the three stubs fit side by side
    set nx [expr {max($nx, 4)}]
    set l [expr {round(($total / $nx - $talc::snake::bend) * 100.0) / 100.0}]
    if {$l > $lmax} {
        incr nx
        set l [expr {round(($total / $nx - $talc::snake::bend) * 100.0) / 100.0}]
    }
    set extracted [expr {$nx * ($l + $talc::snake::bend) - $talc::snake::ends}]
    return [list $nx $l $extracted]
}

proc talc::res {prefix x y length height n1 n2} {
    talc::stub::units
    lassign [talc::snake_fit $length $height] nx l
    set bb [talc::place sky130_fd_pr__res_high_po_0p35 ${prefix}r $x $y \
        [list w 0.35 l $l nx $nx snake 1 guard 1]]
    lassign $bb x1 y1 x2 y2
    set cx [talc::stub::grid [expr {($x1 + $x2) / 2.0}]]
    set cy [talc::stub::grid [expr {($y1 + $y2) / 2.0}]]

    # end contacts
    set first [expr {$x1 + $talc::snake::edge}]
    set last [expr {$x2 - $talc::snake::edge}]
    set bottom [expr {$cy - $l / 2.0}]
    set top [expr {$cy + $l / 2.0}]
    set ends [list $n1 $first $bottom [expr {$bottom + $talc::snake::contact}]]
    if {$nx % 2} {
        lappend ends $n2 $last [expr {$top - $talc::snake::contact}] $top
    } else {
        lappend ends $n2 $last $bottom [expr {$bottom + $talc::snake::contact}]
    }
    set pins {}
    foreach {net fx lo hi} $ends {
        talc::rect mcon [expr {$fx - 0.085}] [expr {$lo + 0.2}] [expr {$fx + 0.085}] [expr {$hi - 0.2}]
        talc::rect metal1 [expr {$fx - 0.3}] $lo [expr {$fx + 0.3}] $hi
        talc::stub::stack $fx [talc::stub::grid [expr {($lo + $hi) / 2.0}]] $y2
        lappend pins [list $net [expr {$fx - 0.3}] [expr {$fx + 0.3}]]
    }

    # guard ring to VSS
    # The ring's li is only 0.17 um wide, so the via stack hangs below it over the bends.
    talc::rect mcon [expr {$cx - 0.4}] [expr {$y2 - 0.35}] [expr {$cx + 0.4}] [expr {$y2 - 0.18}]
    talc::rect metal1 [expr {$cx - 0.5}] [expr {$y2 - 0.75}] [expr {$cx + 0.5}] [expr {$y2 - 0.12}]
    talc::stub::stack $cx [expr {$y2 - 0.45}] $y2
    lappend pins [list VSS [expr {$cx - 0.3}] [expr {$cx + 0.3}]]

    return [dict create bbox $bb pins $pins]
}

# ISOLATED FEEDBACK TRANSISTORS

namespace eval talc::isowell {
    variable margin 2.1       ;# bbox to n-well ring, keeps the deep n-well 4.5 um from foreign n-well
    variable overlap 0.4      ;# n-well beyond the deep n-well edge
    variable ring 2.0         ;# n-well ring width
    variable gap 1.0          ;# between neighbouring transistors
    variable lane 1.0         ;# metal2 lane pitch
}

proc talc::fbwell {prefix x y w l devices body {supply VDD}} {
    talc::stub::units
    set margin $talc::isowell::margin
    set ring $talc::isowell::ring
    set deep [expr {$margin + $talc::isowell::overlap}]
    set hole [expr {$margin + $ring}]

    # device size from a first placement
    set count [llength $devices]
    set params [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    set tap [expr {$y + $hole + 0.5}]
    set row [expr {$tap + 1.0}]
    set left [expr {$x + $hole + 1.9}]
    set bb [talc::place sky130_fd_pr__nfet_01v8_lvt ${prefix}m0 $left $row $params]
    set dw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set dh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set pitch [talc::stub::grid [expr {$dw + $talc::isowell::gap}]]

    # transistors and their stubs
    # The generator's source and drain straps are 0.145 um inside the device edge.
    set stubs {}
    set gate [expr {$row + $dh + 0.12}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $devices $i] drain g source
        set dx [expr {$left + $i * $pitch}]
        if {$i > 0} {
            talc::place sky130_fd_pr__nfet_01v8_lvt ${prefix}m$i $dx $row $params
        }
        set mid [talc::stub::grid [expr {$row + 0.13 + $w / 2.0}]]
        lappend stubs [list $source [talc::stub::grid [expr {$dx + 0.145}]] $mid]
        lappend stubs [list $g [talc::stub::grid [expr {$dx + $dw / 2.0}]] $gate]
        lappend stubs [list $drain [talc::stub::grid [expr {$dx + $dw - 0.145}]] $mid]
    }
    set right [expr {$left + ($count - 1) * $pitch + $dw}]

    # lanes for nets with several terminals
    set nets {}
    foreach stub $stubs {
        dict lappend nets [lindex $stub 0] [lindex $stub 1]
    }
    if {[dict exists $nets $body]} {
        error "talc::fbwell: a terminal on the body net $body is not supported"
    }
    set shared [dict filter $nets script {net xs} {expr {[llength $xs] > 1}}]
    set lane0 [expr {$gate + 0.95}]
    set hole_top [expr {$lane0 + [dict size $shared] * $talc::isowell::lane + 0.2}]
    set x2 [talc::stub::grid [expr {$right + 0.6 + $ring + $margin}]]
    set y2 [talc::stub::grid [expr {$hole_top + $ring + $margin}]]

    # wells
    talc::rect dnwell [expr {$x + $deep}] [expr {$y + $deep}] [expr {$x2 - $deep}] [expr {$y2 - $deep}]
    talc::rect pwell [expr {$x + $hole}] [expr {$y + $hole}] [expr {$x2 - $hole}] [expr {$y2 - $hole}]
    talc::rect nwell [expr {$x + $margin}] [expr {$y + $margin}] [expr {$x2 - $margin}] [expr {$y + $hole}]
    talc::rect nwell [expr {$x + $margin}] [expr {$y2 - $hole}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]
    talc::rect nwell [expr {$x + $margin}] [expr {$y + $margin}] [expr {$x + $hole}] [expr {$y2 - $margin}]
    talc::rect nwell [expr {$x2 - $hole}] [expr {$y + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]

    # n-tap along the top of the ring
    set nlo [expr {$y2 - $hole + 0.7}]
    set nhi [expr {$nlo + 0.6}]
    set nleft [expr {$x + $margin + 0.5}]
    set nright [expr {$x2 - $margin - 0.5}]
    talc::rect nsubdiff $nleft $nlo $nright $nhi
    talc::rect locali $nleft $nlo $nright $nhi
    talc::rect nsubdiffcont [expr {$nleft + 0.1}] [expr {$nlo + 0.1}] [expr {$nright - 0.1}] [expr {$nhi - 0.1}]
    talc::rect mcon [expr {$nleft + 0.15}] [expr {$nlo + 0.15}] [expr {$nright - 0.15}] [expr {$nhi - 0.15}]
    talc::rect metal1 $nleft $nlo $nright $nhi
    set vx [talc::stub::grid [expr {$x + $margin + $ring / 2.0}]]
    talc::stub::stack $vx [expr {($nlo + $nhi) / 2.0}] $y2

    # body tap under the transistors
    set plo $tap
    set phi [expr {$tap + 0.6}]
    set pleft [expr {$x + $hole + 0.5}]
    set pright [expr {$right - 0.1}]
    talc::rect psubdiff $pleft $plo $pright $phi
    talc::rect locali $pleft $plo $pright $phi
    talc::rect psubdiffcont [expr {$pleft + 0.1}] [expr {$plo + 0.1}] [expr {$pright - 0.1}] [expr {$phi - 0.1}]
    talc::rect mcon [expr {$pleft + 0.15}] [expr {$plo + 0.15}] [expr {$pright - 0.15}] [expr {$phi - 0.15}]
    talc::rect metal1 $pleft $plo $pright $phi
    set bx [talc::stub::grid [expr {$pleft + 0.3}]]
    talc::stub::stack $bx [expr {($plo + $phi) / 2.0}] $y2

    # terminal stacks
    foreach stub $stubs {
        lassign $stub net sx sy
        talc::stub::stack $sx $sy $y2
    }

    # metal2 lanes with a via2 at each stub of the net
    set k 0
    dict for {net xs} $shared {
        set lo [expr {$lane0 + $k * $talc::isowell::lane}]
        set hi [expr {$lo + 0.5}]
        set xs [lsort -real $xs]
        talc::rect metal2 [expr {[lindex $xs 0] - 0.3}] $lo [expr {[lindex $xs end] + 0.3}] $hi
        foreach sx $xs {
            talc::rect via2 [expr {$sx - 0.15}] [expr {$lo + 0.1}] [expr {$sx + 0.15}] [expr {$hi - 0.1}]
        }
        incr k
    }

    # pins, one per stub
    set pins [list [list $supply [expr {$vx - 0.3}] [expr {$vx + 0.3}]] \
        [list $body [expr {$bx - 0.3}] [expr {$bx + 0.3}]]]
    foreach stub $stubs {
        lassign $stub net sx
        lappend pins [list $net [expr {$sx - 0.3}] [expr {$sx + 0.3}]]
    }
    return [dict create bbox [list $x $y $x2 $y2] pins $pins]
}

# TRANSISTOR GEOMETRY
namespace eval talc::h3 {
    variable strip 0.29         ;# diffusion contact column between two gates
    variable breakgap 0.34      ;# diffusion gap between islands
    variable ringwidth 0.41
    variable ringclear 0.45     ;# diffusion to guard ring
    variable trackclear 0.3     ;# outer gate track to guard ring
    variable wellmargin 0.18
    variable implant 0.13        ;# p-tap implant beyond its diffusion
    variable slot 1.2           ;# pin stub pitch
    variable jog 0.55           ;# narrow device's stripe to its riser
}

proc talc::h3::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Pad centre beyond the diffusion edge and pad half-width, as the kit's generator draws them
# for w >= 0.29 and l >= 0.15. The inverters and trims stay inside that range.
proc talc::h3::padoffset {device} {
    if {[string match *pfet* $device]} {
        return 0.32
    }
    return 0.275
}

proc talc::h3::padhalf {l} {
    return [expr {max($l / 2.0 - 0.02, 0.145)}]
}

# one generator call, centred at xc yc (every single-finger device is symmetric about its origin)
proc talc::h3::device {device name xc yc params} {
    box values 0 0 0 0
    eval [list magic::gencell sky130::$device $name] $params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[talc::i $xc] - ($x1 + $x2) / 2}]
    set dy [expr {[talc::i $yc] - ($y1 + $y2) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

# ROW DESCRIPTIONS
# A row is a list of elements: {s NET} a diffusion strip, {g NET} a gate, {d NET} a shorted dummy, {b} a break.

proc talc::h3::width {l elements} {
    variable strip
    variable breakgap
    set total 0.0
    foreach element $elements {
        switch [lindex $element 0] {
            s {set total [expr {$total + $strip}]}
            g - d {set total [expr {$total + $l}]}
            b {set total [expr {$total + $breakgap}]}
        }
    }
    return $total
}

# Dummies share the end strip only when it is already on the rail, so LVS sees every terminal on one net.
proc talc::h3::dummies {elements rail} {
    if {[lindex $elements 0 1] eq $rail} {
        set head [list [list s $rail] [list d $rail]]
    } else {
        set head [list [list s $rail] [list d $rail] [list s $rail] b]
    }
    if {[lindex $elements end 1] eq $rail} {
        set tail [list [list d $rail] [list s $rail]]
    } else {
        set tail [list b [list s $rail] [list d $rail] [list s $rail]]
    }
    return [concat $head $elements $tail]
}

# Two devices interdigitated in drain-sharing pairs, ABBA ABBA ..., so the row is its own mirror
# image with A and B exchanged. An odd count puts a single finger of each side at the ends.
proc talc::h3::interleave {count gateA gateB drainA drainB source rail} {
    if {$count % 2 == 0} {
        set elements [concat [list [list s $source]] \
            [talc::h3::abba $count $gateA $gateB $drainA $drainB $source]]
    } else {
        set elements [concat [list [list s $drainA] [list g $gateA] [list s $source]] \
            [talc::h3::abba [expr {$count - 1}] $gateB $gateA $drainB $drainA $source] \
            [list [list g $gateB] [list s $drainB]]]
    }
    return [talc::h3::dummies $elements $rail]
}

# drain-sharing pairs after a source strip, A on pairs 0 and 3 of every four
proc talc::h3::abba {count gateA gateB drainA drainB source} {
    set elements {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {
            set gate $gateA
            set drain $drainA
        } else {
            set gate $gateB
            set drain $drainB
        }
        lappend elements [list g $gate] [list s $drain] [list g $gate] [list s $source]
    }
    return $elements
}

proc talc::h3::alternate {count gate drain source rail} {
    set elements [list [list s $source]]
    for {set i 0} {$i < $count} {incr i} {
        lappend elements [list g $gate]
        if {$i % 2 == 0} {
            lappend elements [list s $drain]
        } else {
            lappend elements [list s $source]
        }
    }
    return [talc::h3::dummies $elements $rail]
}

# DRAWING
proc talc::h3::row {prefix device yc w l xl elements {params {}}} {
    variable strip
    variable breakgap
    set x $xl
    set stripes {}
    set pads {}
    set dummies {}
    set count 0
    foreach element $elements {
        lassign $element kind net
        switch $kind {
            s {
                lappend stripes [list $net [expr {$x + $strip / 2.0}]]
                set x [expr {$x + $strip}]
            }
            g - d {
                set xc [expr {$x + $l / 2.0}]
                talc::h3::device $device $prefix$count $xc $yc [concat [list w $w l $l nf 1 guard 0] $params]
                incr count
                if {$kind eq "g"} {
                    lappend pads [list $net $xc]
                } else {
                    lappend dummies $xc
                }
                set x [expr {$x + $l}]
            }
            b {
                set x [expr {$x + $breakgap}]
            }
        }
    }
    return [dict create stripes $stripes pads $pads dummies $dummies right $x]
}

proc talc::h3::ring {tap x1 y1 x2 y2} {
    variable ringwidth
    set r $ringwidth
    if {$tap eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    foreach layer [list $diffusion locali metal1] {
        talc::rect $layer $x1 $y1 $x2 [expr {$y1 + $r}]
        talc::rect $layer $x1 [expr {$y2 - $r}] $x2 $y2
        talc::rect $layer $x1 $y1 [expr {$x1 + $r}] $y2
        talc::rect $layer [expr {$x2 - $r}] $y1 $x2 $y2
    }
    set inset [expr {($r - 0.17) / 2.0}]
    foreach layer [list $contact viali] {
        talc::rect $layer [expr {$x1 + 0.6}] [expr {$y1 + $inset}] [expr {$x2 - 0.6}] [expr {$y1 + $r - $inset}]
        talc::rect $layer [expr {$x1 + 0.6}] [expr {$y2 - $r + $inset}] [expr {$x2 - 0.6}] [expr {$y2 - $inset}]
        talc::rect $layer [expr {$x1 + $inset}] [expr {$y1 + 0.6}] [expr {$x1 + $r - $inset}] [expr {$y2 - 0.6}]
        talc::rect $layer [expr {$x2 - $r + $inset}] [expr {$y1 + 0.6}] [expr {$x2 - $inset}] [expr {$y2 - 0.6}]
    }
}

# Tracks are {net y1 y2 kind}: kind sd lands on diffusion stripes, pad on gate pads, ring on the guard ring only.
proc talc::h3::tracks {info tracks xa xb} {
    foreach track $tracks {
        lassign $track net y1 y2 kind
        talc::rect metal2 $xa $y1 $xb $y2
        if {$kind eq "sd"} {
            foreach stripe [dict get $info stripes] {
                lassign $stripe name xs
                if {$name eq $net} {
                    talc::rect via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
                }
            }
        } elseif {$kind eq "pad"} {
            set ym [expr {($y1 + $y2) / 2.0}]
            foreach pad [dict get $info pads] {
                lassign $pad name xs
                if {$name eq $net} {
                    talc::rect via1 [expr {$xs - 0.16}] [expr {$ym - 0.13}] [expr {$xs + 0.16}] [expr {$ym + 0.13}]
                }
            }
        }
    }
}

proc talc::h3::ringvias {net tracks x1 x2} {
    variable ringwidth
    foreach track $tracks {
        lassign $track name y1 y2
        if {$name eq $net} {
            talc::rect via1 $x1 $y1 [expr {$x1 + $ringwidth}] $y2
            talc::rect via1 [expr {$x2 - $ringwidth}] $y1 $x2 $y2
        }
    }
}

# Each dummy is strapped on metal1 to the nearest side of its guard ring: both stripes at mid-height
# and the top gate pad.
proc talc::h3::tie {info yc w l padoffset inner1 inner2} {
    set middle [expr {($inner1 + $inner2) / 2.0}]
    set reach [expr {$l / 2.0 + 0.26}]
    set half [talc::h3::padhalf $l]
    set ypad [expr {$yc + $w / 2.0 + $padoffset}]
    foreach xd [dict get $info dummies] {
        if {$xd < $middle} {
            talc::rect metal1 [expr {$inner1 - 0.1}] [expr {$yc - 0.15}] [expr {$xd + $reach}] [expr {$yc + 0.15}]
            talc::rect metal1 [expr {$inner1 - 0.1}] [expr {$ypad - 0.115}] [expr {$xd + $half}] [expr {$ypad + 0.115}]
        } else {
            talc::rect metal1 [expr {$xd - $reach}] [expr {$yc - 0.15}] [expr {$inner2 + 0.1}] [expr {$yc + 0.15}]
            talc::rect metal1 [expr {$xd - $half}] [expr {$ypad - 0.115}] [expr {$inner2 + 0.1}] [expr {$ypad + 0.115}]
        }
    }
}

# evenly spaced source and drain tracks over a row's diffusion, first net on top
proc talc::h3::bands {nets yc w} {
    set count [llength $nets]
    set band [expr {double($w) / $count}]
    # via1 rows need 0.085 um of metal beyond the cuts at one pair of ends, which 0.32 n + 0.08 gives
    set height [expr {min(1.04, 0.32 * floor(($band - 0.48) / 0.32) + 0.08)}]
    set tracks {}
    set i 0
    foreach net $nets {
        set centre [expr {$yc + $w / 2.0 - ($i + 0.5) * $band}]
        lappend tracks [list $net [talc::h3::grid [expr {$centre - $height / 2.0}]] \
            [talc::h3::grid [expr {$centre + $height / 2.0}]] sd]
        incr i
    }
    return $tracks
}

proc talc::h3::gatetrack {net yc w padoffset side} {
    if {$side eq "top"} {
        set ypad [expr {$yc + $w / 2.0 + $padoffset}]
    } else {
        set ypad [expr {$yc - $w / 2.0 - $padoffset}]
    }
    return [list $net [expr {$ypad - 0.2}] [expr {$ypad + 0.2}] pad]
}

# A stub rises on metal3 from the lowest track of its net to the top edge, with via2 on every
# track of that net it crosses. A jumper (top given) joins the tracks of an internal net.
proc talc::h3::stub {net xc tracks {top {}}} {
    set x1 [expr {$xc - 0.3}]
    set x2 [expr {$xc + 0.3}]
    set low {}
    set high {}
    foreach track $tracks {
        lassign $track name y1 y2
        if {$name ne $net} {
            continue
        }
        set ym [expr {($y1 + $y2) / 2.0}]
        talc::rect via2 $x1 [expr {$ym - 0.2}] $x2 [expr {$ym + 0.2}]
        if {$low eq {} || $y1 < $low} {set low $y1}
        if {$high eq {} || $y2 > $high} {set high $y2}
    }
    if {$top eq {}} {
        set top $high
    }
    talc::rect metal3 $x1 $low $x2 $top
    return [list $net [talc::h3::grid $x1] [talc::h3::grid $x2]]
}

# Risers for a narrow device: each stripe steps out sideways on metal1 and climbs to its track,
# because the gate pads leave no room to run a stripe straight up.
proc talc::h3::riser {xs side yc w ytop} {
    variable jog
    if {$side eq "left"} {
        set xr [expr {$xs - $jog}]
        talc::rect metal1 [expr {$xr - 0.13}] [expr {$yc - $w / 2.0}] [expr {$xs + 0.115}] [expr {$yc + $w / 2.0}]
    } else {
        set xr [expr {$xs + $jog}]
        talc::rect metal1 [expr {$xs - 0.115}] [expr {$yc - $w / 2.0}] [expr {$xr + 0.13}] [expr {$yc + $w / 2.0}]
    }
    talc::rect metal1 [expr {$xr - 0.13}] [expr {$yc - $w / 2.0}] [expr {$xr + 0.13}] $ytop
    return $xr
}

proc talc::h3::landing {xr y1 y2} {
    talc::rect via1 [expr {$xr - 0.13}] $y1 [expr {$xr + 0.13}] $y2
}

# n-well and n-tap ring round the pfet rows above a p-tap ring round the nfet rows, both centred on xc
proc talc::h3::wells {xc y ringp ringn ntop pbottom ptop top} {
    variable wellmargin
    variable implant
    set px1 [expr {$xc - $ringp / 2.0}]
    set px2 [expr {$xc + $ringp / 2.0}]
    set nx1 [expr {$xc - $ringn / 2.0}]
    set nx2 [expr {$xc + $ringn / 2.0}]
    talc::rect nwell [expr {$px1 - $wellmargin}] [expr {$pbottom - $wellmargin}] [expr {$px2 + $wellmargin}] $top
    talc::h3::ring n $px1 $pbottom $px2 $ptop
    talc::h3::ring p $nx1 [expr {$y + $implant}] $nx2 $ntop
    return [list $px1 $px2 $nx1 $nx2]
}

# INVERTERS WITH SHARED TAIL
proc talc::inverters {prefix x y wp lp nfp wn ln nfn wt lt nft outp outn gp gn vbn} {
    namespace upvar ::talc::h3 ringwidth ringwidth ringclear ringclear trackclear trackclear \
        wellmargin wellmargin implant implant slot slot
    # talc::rect gives box values in internal units, which Magic reads in the current snap units,
    # and the kit's generator changes snap. Pin it to internal here and give the caller's back.
    set snapping [snap]
    snap internal
    set pfet sky130_fd_pr__pfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set tail @tail
    set fp [expr {double($wp) / $nfp}]
    set fn [expr {double($wn) / $nfn}]
    set ft [expr {double($wt) / $nft}]
    set padp [talc::h3::padoffset $pfet]
    set padn [talc::h3::padoffset $nfet]

    # Arrangement
    # pfet and lvt rows: the two sides interdigitated ABBA with a common centroid, so gradients cancel
    # between outp and outn. Drains are shared in pairs, as the netlist's ad assumes.
    # tail row: one device centred on the same axis, so both sides see the same tail node.
    # P and N sides mirror each other about the vertical centre line of every row.
    # row ends: shorted dummies, so the outer fingers of each side see the same poly neighbourhood.
    set rowp [talc::h3::interleave $nfp $gp $gn $outp $outn VDD VDD]
    set rown [talc::h3::interleave $nfn $gp $gn $outp $outn $tail VSS]
    set rowt [talc::h3::alternate $nft $vbn $tail VSS VSS]
    set widthp [talc::h3::width $lp $rowp]
    set widthn [talc::h3::width $ln $rown]
    set widtht [talc::h3::width $lt $rowt]

    # Outline
    set ringp [expr {$widthp + 2 * ($ringclear + $ringwidth)}]
    set ringn [expr {max($widthn, $widtht) + 2 * ($ringclear + $ringwidth)}]
    set width [expr {max($ringp + 2 * $wellmargin, $ringn + 2 * $implant, 9 * $slot + 0.4)}]
    set width [expr {ceil($width * 50.0) / 50.0}]
    set xc [expr {$x + $width / 2.0}]
    set reachp [expr {$fp / 2.0 + $padp + 0.2}]
    set reachn [expr {$fn / 2.0 + $padn + 0.2}]
    set reacht [expr {$ft / 2.0 + $padn + 0.2}]
    set yt [expr {$y + $implant + $ringwidth + $trackclear + $reacht}]
    set yn [expr {$yt + $reacht + 0.6 + $reachn}]
    set ntop [expr {$yn + $reachn + $trackclear + $ringwidth}]
    set pbottom [expr {$ntop + 0.4 + $wellmargin}]
    set yp [expr {$pbottom + $ringwidth + $trackclear + $reachp}]
    set ptop [expr {$yp + $reachp + $trackclear + $ringwidth}]
    set top [expr {$ptop + $wellmargin}]
    set x2 [expr {$x + $width}]

    # Wells and guard rings
    lassign [talc::h3::wells $xc $y $ringp $ringn $ntop $pbottom $ptop $top] px1 px2 nx1 nx2

    # Devices
    set infop [talc::h3::row ${prefix}p $pfet $yp $fp $lp [talc::h3::grid [expr {$xc - $widthp / 2.0}]] $rowp]
    set infon [talc::h3::row ${prefix}n $nlvt $yn $fn $ln [talc::h3::grid [expr {$xc - $widthn / 2.0}]] $rown]
    set infot [talc::h3::row ${prefix}t $nfet $yt $ft $lt [talc::h3::grid [expr {$xc - $widtht / 2.0}]] $rowt]

    # Tracks
    # The drain tracks sit between source tracks, because a drain track beside a gate track adds to Cf.
    set tracksp [concat [list [talc::h3::gatetrack $gp $yp $fp $padp top] [talc::h3::gatetrack $gn $yp $fp $padp bottom]] \
        [talc::h3::bands [list VDD $outp $outn VDD] $yp $fp]]
    set tracksn [concat [list [talc::h3::gatetrack $gp $yn $fn $padn top] [talc::h3::gatetrack $gn $yn $fn $padn bottom]] \
        [talc::h3::bands [list $tail $outp $outn $tail] $yn $fn]]
    set trackst [concat [list [talc::h3::gatetrack $vbn $yt $ft $padn top]] [talc::h3::bands [list $tail VSS] $yt $ft]]
    talc::h3::tracks $infop $tracksp $x $x2
    talc::h3::tracks $infon $tracksn $x $x2
    talc::h3::tracks $infot $trackst $x $x2
    talc::h3::ringvias VDD $tracksp $px1 $px2
    talc::h3::ringvias VSS $trackst $nx1 $nx2

    # Dummies
    talc::h3::tie $infop $yp $fp $lp $padp [expr {$px1 + $ringwidth}] [expr {$px2 - $ringwidth}]
    talc::h3::tie $infon $yn $fn $ln $padn [expr {$nx1 + $ringwidth}] [expr {$nx2 - $ringwidth}]
    talc::h3::tie $infot $yt $ft $lt $padn [expr {$nx1 + $ringwidth}] [expr {$nx2 - $ringwidth}]

    # Pins
    set all [concat $tracksp $tracksn $trackst]
    set pins {}
    set i -4
    foreach net [list VSS $gp $outp $tail $vbn $tail $outn $gn VDD] {
        set xs [talc::h3::grid [expr {$xc + $i * $slot}]]
        if {$net eq $tail} {
            talc::h3::stub $net $xs $all
        } else {
            lappend pins [talc::h3::stub $net $xs $all $top]
        }
        incr i
    }
    snap $snapping
    return [dict create bbox [list $x $y [talc::h3::grid $x2] [talc::h3::grid $top]] pins $pins]
}

# QTRIM SEGMENT
proc talc::qtrim {prefix x y wx nfx out xg qtrim} {
    namespace upvar ::talc::h3 ringwidth ringwidth ringclear ringclear trackclear trackclear \
        wellmargin wellmargin implant implant slot slot jog jog breakgap breakgap
    set snapping [snap]
    snap internal
    set pfet sky130_fd_pr__pfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set gate @gate
    set finger [expr {double($wx) / $nfx}]
    set lx 0.5
    set wu 0.42
    set lu 0.5
    set we 2.0
    set le 0.15
    set padp [talc::h3::padoffset $pfet]
    set padn [talc::h3::padoffset $nlvt]

    # Arrangement
    # XX: drains shared between finger pairs, sources outside
    # XU: own island to the right, its stripes rising beside it to the tracks above
    # XE: alone in the p-tap ring below
    if {$nfx == 1} {
        set rowx [list [list s $out] [list g $gate] [list s VDD]]
    } else {
        set rowx [list [list s VDD]]
        for {set i 0} {$i < $nfx} {incr i} {
            lappend rowx [list g $gate] [list s [expr {$i % 2 == 0 ? $out : "VDD"}]]
        }
    }
    set rowu [list [list s VDD] [list g $qtrim] [list s $gate]]
    set rowe [list [list s $xg] [list g $qtrim] [list s $gate]]
    set widthx [talc::h3::width $lx $rowx]
    set widthu [talc::h3::width $lu $rowu]
    set widthe [talc::h3::width $le $rowe]
    set gapu [expr {$jog + 0.4}]
    set inner [expr {$widthx + $gapu + $widthu + $jog + 0.13}]

    # Outline
    set ringp [expr {$inner + 2 * ($ringclear + $ringwidth)}]
    set ringn [expr {$widthe + 2 * ($ringclear + $ringwidth)}]
    set width [expr {max($ringp + 2 * $wellmargin, $ringn + 2 * $implant, 6 * $slot + 0.4)}]
    set width [expr {ceil($width * 50.0) / 50.0}]
    set xc [expr {$x + $width / 2.0}]
    set x2 [expr {$x + $width}]
    set reachp [expr {$finger / 2.0 + $padp + 0.2}]
    set reache [expr {$we / 2.0 + $padn + 0.2}]
    set ye [expr {$y + $implant + $ringwidth + $trackclear + $reache}]
    set ntop [expr {$ye + $reache + $trackclear + $ringwidth}]
    set pbottom [expr {$ntop + 0.4 + $wellmargin}]
    set yp [expr {$pbottom + $ringwidth + $trackclear + $reachp}]
    set ptop [expr {$yp + $reachp + $trackclear + $ringwidth}]
    set top [expr {$ptop + $wellmargin}]

    # Wells and guard rings
    lassign [talc::h3::wells $xc $y $ringp $ringn $ntop $pbottom $ptop $top] px1 px2 nx1 nx2

    # Devices
    set xl [talc::h3::grid [expr {$px1 + $ringwidth + $ringclear}]]
    set infox [talc::h3::row ${prefix}x $pfet $yp $finger $lx $xl $rowx]
    set xu [talc::h3::grid [expr {[dict get $infox right] + $gapu}]]
    set infou [talc::h3::row ${prefix}u $pfet $yp $wu $lu $xu $rowu]
    set infoe [talc::h3::row ${prefix}e $nlvt $ye $we $le [talc::h3::grid [expr {$xc - $widthe / 2.0}]] $rowe]

    # Tracks
    set gatep [talc::h3::gatetrack $gate $yp $finger $padp top]
    set tracksp [list $gatep [talc::h3::gatetrack $qtrim $yp $wu $padp bottom]]
    set quarter [expr {$finger / 4.0}]
    lappend tracksp [list VDD [talc::h3::grid [expr {$yp + $quarter - 0.5}]] [talc::h3::grid [expr {$yp + $quarter + 0.5}]] sd]
    lappend tracksp [list $out [talc::h3::grid [expr {$yp - $quarter - 0.5}]] [talc::h3::grid [expr {$yp - $quarter + 0.5}]] sd]
    set trackse [list [talc::h3::gatetrack $qtrim $ye $we $padn top] \
        [list $xg [expr {$ye + 0.14}] [expr {$ye + 0.86}] sd] \
        [list $gate [expr {$ye - 0.86}] [expr {$ye - 0.14}] sd] \
        [list VSS {*}[lrange [talc::h3::gatetrack VSS $ye $we $padn bottom] 1 2] ring]]
    talc::h3::tracks $infox $tracksp $x $x2
    talc::h3::tracks $infou [list [lindex $tracksp 1]] $x $x2
    talc::h3::tracks $infoe $trackse $x $x2
    talc::h3::ringvias VDD $tracksp $px1 $px2
    talc::h3::ringvias VSS $trackse $nx1 $nx2

    # The generator's pad on a 0.15 um gate is under the metal1 minimum area, so the unused one is widened
    set ypad [expr {$ye - $we / 2.0 - $padn}]
    set xe [lindex [dict get $infoe pads] 0 1]
    talc::rect metal1 [expr {$xe - 0.2}] [expr {$ypad - 0.115}] [expr {$xe + 0.2}] [expr {$ypad + 0.115}]

    # XU risers
    lassign [dict get $infou stripes] left right
    set xr [talc::h3::riser [lindex $left 1] left $yp $wu [lindex $tracksp 2 2]]
    talc::h3::landing $xr {*}[lrange [lindex $tracksp 2] 1 2]
    set xr [talc::h3::riser [lindex $right 1] right $yp $wu [lindex $gatep 2]]
    talc::h3::landing $xr {*}[lrange $gatep 1 2]

    # Pins
    set all [concat $tracksp $trackse]
    set pins {}
    set i -2.5
    foreach net [list VSS $xg $gate $qtrim $out VDD] {
        set xs [talc::h3::grid [expr {$xc + $i * $slot}]]
        if {$net eq $gate} {
            talc::h3::stub $net $xs $all
        } else {
            lappend pins [talc::h3::stub $net $xs $all $top]
        }
        set i [expr {$i + 1}]
    }
    snap $snapping
    return [dict create bbox [list $x $y [talc::h3::grid $x2] [talc::h3::grid $top]] pins $pins]
}

# SINGLE TRANSISTOR
proc talc::mos {prefix x y device w l nf d g s b} {
    namespace upvar ::talc::h3 ringwidth ringwidth ringclear ringclear trackclear trackclear \
        wellmargin wellmargin implant implant slot slot jog jog
    set snapping [snap]
    snap internal
    set finger [expr {double($w) / $nf}]
    set pad [talc::h3::padoffset $device]
    set well [string match *pfet* $device]
    set distinct {}
    foreach net [list $d $g $s $b] {
        if {$net ni $distinct} {lappend distinct $net}
    }

    # Drains shared in pairs as in the netlists. Narrow fingers get risers instead of tracks over the diffusion.
    set elements [list [list s $s]]
    for {set i 0} {$i < $nf} {incr i} {
        lappend elements [list g $g] [list s [expr {$i % 2 == 0 ? $d : $s}]]
    }
    set rowwidth [talc::h3::width $l $elements]
    set narrow [expr {$finger < 2.0}]
    if {$narrow} {
        set inner [expr {$rowwidth + 2 * ($jog + 0.13)}]
        set above 1.6
    } else {
        set inner $rowwidth
        set above 0.0
    }

    # Outline
    set ring [expr {$inner + 2 * ($ringclear + $ringwidth)}]
    set margin [expr {$well ? $wellmargin : $implant}]
    set width [expr {max($ring + 2 * $margin, [llength $distinct] * $slot + 0.4)}]
    set width [expr {ceil($width * 50.0) / 50.0}]
    set xc [expr {$x + $width / 2.0}]
    set x2 [expr {$x + $width}]
    set reach [expr {$finger / 2.0 + $pad + 0.2}]
    set yc [expr {$y + $margin + $ringwidth + $trackclear + $reach}]
    set rtop [expr {$yc + $reach + $above + $trackclear + $ringwidth}]
    set top [expr {$rtop + $margin}]
    set rx1 [expr {$xc - $ring / 2.0}]
    set rx2 [expr {$xc + $ring / 2.0}]
    if {$well} {
        talc::rect nwell $x $y $x2 $top
        talc::h3::ring n $rx1 [expr {$y + $margin}] $rx2 $rtop
    } else {
        talc::h3::ring p $rx1 [expr {$y + $margin}] $rx2 $rtop
    }

    # Device
    set info [talc::h3::row ${prefix}m $device $yc $finger $l [talc::h3::grid [expr {$xc - $rowwidth / 2.0}]] $elements]

    # Tracks
    set tracks [list [talc::h3::gatetrack $g $yc $finger $pad top]]
    if {$narrow} {
        set base [lindex $tracks 0 2]
        set trackd [list $d [expr {$base + 0.4}] [expr {$base + 0.8}] none]
        set tracks2 [list $s [expr {$base + 1.2}] [expr {$base + 1.6}] none]
        lappend tracks $trackd $tracks2
        lassign [dict get $info stripes] left right
        set xr [talc::h3::riser [lindex $left 1] left $yc $finger [lindex $tracks2 2]]
        talc::h3::landing $xr {*}[lrange $tracks2 1 2]
        set xr [talc::h3::riser [lindex $right 1] right $yc $finger [lindex $trackd 2]]
        talc::h3::landing $xr {*}[lrange $trackd 1 2]
    } else {
        set tracks [concat $tracks [talc::h3::bands [list $d $s] $yc $finger]]
    }
    if {$b ni [list $d $s]} {
        lappend tracks [list $b {*}[lrange [talc::h3::gatetrack $b $yc $finger $pad bottom] 1 2] ring]
    }
    talc::h3::tracks $info $tracks $x $x2
    talc::h3::ringvias $b $tracks $rx1 $rx2

    # Pins
    set pins {}
    set i [expr {-([llength $distinct] - 1) / 2.0}]
    foreach net $distinct {
        lappend pins [talc::h3::stub $net [talc::h3::grid [expr {$xc + $i * $slot}]] $tracks $top]
        set i [expr {$i + 1}]
    }
    snap $snapping
    return [dict create bbox [list $x $y [talc::h3::grid $x2] [talc::h3::grid $top]] pins $pins]
}

# NETLIST SIZES
# Instance parameters from the cells' netlists, so that a changed schematic redraws the core.
proc talc::read_subckt {path subckt} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text " " text
    set inside 0
    set found [dict create]
    foreach line [split $text "\n"] {
        regsub {;.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        dict set found [string toupper [lindex $words 0]] [dict create nodes $nodes params $params]
    }
    if {[dict size $found] == 0} {
        error "no subckt $subckt in $path"
    }
    return $found
}

proc talc::size {devices name key} {
    if {![dict exists $devices $name params $key]} {
        error "the netlist gives $name no $key"
    }
    set value [dict get $devices $name params $key]
    if {![string is double -strict $value]} {
        error "$name $key = $value is not a number"
    }
    return $value
}

# PIECE CELLS
# Each piece is drawn once in a cell of its own with role names for its nets; instances map the
# roles to nets, so both sides of a stage share one drawing.
namespace eval talc {
    variable pieces [dict create]
    variable placed {}
    variable count 0
}

proc talc::piece {command args} {
    variable pieces
    variable count
    set key [concat $command $args]
    if {[dict exists $pieces $key]} {
        return [dict get $pieces $key]
    }
    set cell "talc_piece_[incr count]"
    load $cell -silent
    set drawn [talc::$command p$count 0 0 {*}$args]
    set box [dict get $drawn bbox]
    if {[lindex $box 0] != 0 || [lindex $box 1] != 0} {
        error "$command drew its box at [lrange $box 0 1], not at the origin"
    }
    dict set pieces $key [dict create cell $cell bbox $box pins [dict get $drawn pins]]
    return [dict get $pieces $key]
}

# place a piece with its box's lower-left at x y, flipped left to right if mirror is set
proc talc::put {piece x y mirror roles} {
    variable placed
    set cell [dict get $piece cell]
    lassign [dict get $piece bbox] x1 y1 x2 y2
    getcell $cell child 0 0 parent [talc::i $x]i [talc::i $y]i
    if {$mirror} {
        sideways
    }
    select clear
    set width [expr {$x2 - $x1}]
    set pins {}
    foreach pin [dict get $piece pins] {
        lassign $pin role left right
        set net [expr {[dict exists $roles $role] ? [dict get $roles $role] : $role}]
        if {$mirror} {
            lappend pins [list $net [expr {$x + $width - $right}] [expr {$x + $width - $left}] [expr {$y + $y2}]]
        } else {
            lappend pins [list $net [expr {$x + $left}] [expr {$x + $right}] [expr {$y + $y2}]]
        }
    }
    set result [dict create bbox [list $x $y [expr {$x + $width}] [expr {$y + $y2 - $y1}]] pins $pins]
    lappend placed $result
    return $result
}

# ROWS
# A row holds the P side's pieces flipped to the left of the centre and the N side's to the right,
# so the two sides are mirror images about the centre line.
namespace eval talc {
    variable gap 2.0
    variable channels {}
}

proc talc::width {items} {
    variable gap
    set total 0
    foreach item $items {
        lassign [dict get [lindex $item 0] bbox] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1 + $gap}]
    }
    return $total
}

proc talc::row {y centre pside nside} {
    variable gap
    set row {}
    set x [expr {-[talc::width $pside] - [talc::width $centre] / 2.0}]
    foreach item [lreverse $pside] {
        lassign $item piece roles
        lappend row [talc::put $piece [expr {$x + $gap / 2.0}] $y 1 $roles]
        set x [expr {$x + [talc::width [list $item]]}]
    }
    foreach item $centre {
        lassign $item piece roles
        lappend row [talc::put $piece [expr {$x + $gap / 2.0}] $y 0 $roles]
        set x [expr {$x + [talc::width [list $item]]}]
    }
    foreach item $nside {
        lassign $item piece roles
        lappend row [talc::put $piece [expr {$x + $gap / 2.0}] $y 0 $roles]
        set x [expr {$x + [talc::width [list $item]]}]
    }
    return $row
}

# CHANNELS
# Above each row every net of the row gets one metal2 track; each pin's metal3 stub runs straight
# up to its track. Nets that leave the channel continue on metal3 trunks at the core's sides.
namespace eval talc {
    variable pitch 1.0
    variable track_width 0.4
    variable clearance 1.5
}

# Tracks and trunks are ordered so that each stage's gates and outputs lie apart with the rails
# between them, because a coupling from gate to output adds to Cf and damps the stage.
namespace eval talc {
    variable ranks {
        G1P 0 G1N 0 G2P 0 G2N 0 SNSP 1 SNSN 1 VSS 2 VDD 4
        XG1N 5 XG2N 5 O1P 6 O1N 6 AOUTP 6 AOUTN 6 XG1P 7 XG2P 7
    }
}

proc talc::rank {net} {
    variable ranks
    if {[dict exists $ranks $net]} {
        return [dict get $ranks $net]
    }
    return 3
}

proc talc::by_rank {a b} {
    set order [expr {[talc::rank $a] - [talc::rank $b]}]
    return [expr {$order != 0 ? $order : [string compare $a $b]}]
}

# A trunk side holds one stage side's nets only, so its cross-coupled gate trunk must not lie
# beside that side's own output; it goes with the bias nets inside VDD.
proc talc::by_trunk_rank {a b} {
    set ra [expr {[string match XG* $a] ? 3 : [talc::rank $a]}]
    set rb [expr {[string match XG* $b] ? 3 : [talc::rank $b]}]
    set order [expr {$ra - $rb}]
    return [expr {$order != 0 ? $order : [string compare $a $b]}]
}

proc talc::channel {row} {
    variable pitch
    variable clearance
    variable channels
    set top -1e9
    set pins {}
    foreach piece $row {
        set top [expr {max($top, [lindex [dict get $piece bbox] 3])}]
        lappend pins {*}[dict get $piece pins]
    }
    set nets {}
    foreach pin $pins {
        if {[lsearch -exact $nets [lindex $pin 0]] < 0} {
            lappend nets [lindex $pin 0]
        }
    }
    set sorted [lsort -command talc::by_rank $nets]
    set tracks [dict create]
    set y [expr {$top + $clearance}]
    foreach net $sorted {
        dict set tracks $net $y
        set y [expr {$y + $pitch}]
    }
    lappend channels [dict create tracks $tracks pins $pins]
    return [expr {$y - $pitch + $clearance + 0.4}]
}

proc talc::route {ports} {
    variable channels
    variable track_width
    variable pitch

    # nets that need a trunk
    set seen [dict create]
    foreach channel $channels {
        foreach net [dict keys [dict get $channel tracks]] {
            dict incr seen $net
        }
    }
    set trunked {}
    dict for {net count} $seen {
        if {$count > 1 || [lsearch -exact $ports $net] >= 0} {
            lappend trunked $net
        }
    }

    # trunk side by the pins' mean position
    set sums [dict create]
    foreach channel $channels {
        foreach pin [dict get $channel pins] {
            lassign $pin net left right
            dict lappend sums $net [expr {($left + $right) / 2.0}]
        }
    }
    set xmin 1e9
    set xmax -1e9
    foreach piece $talc::placed {
        lassign [dict get $piece bbox] x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1)}]
        set xmax [expr {max($xmax, $x2)}]
    }
    set trunks [dict create]
    set left [expr {$xmin - 3.0}]
    set right [expr {$xmax + 3.0}]
    foreach net [lsort -command talc::by_trunk_rank $trunked] {
        set xs [dict get $sums $net]
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        if {$mean < 0} {
            dict set trunks $net [list [expr {$left - 0.6}] $left]
            set left [expr {$left - $pitch}]
        } else {
            dict set trunks $net [list $right [expr {$right + 0.6}]]
            set right [expr {$right + $pitch}]
        }
    }

    # tracks, stubs and vias
    set spans [dict create]
    foreach channel $channels {
        set tracks [dict get $channel tracks]
        set extent [dict create]
        foreach pin [dict get $channel pins] {
            lassign $pin net x1 x2 ytop
            set y [dict get $tracks $net]
            talc::rect metal3 $x1 $ytop $x2 [expr {$y + $track_width}]
            talc::rect via2 $x1 $y $x2 [expr {$y + $track_width}]
            dict lappend extent $net $x1 $x2
        }
        dict for {net y} $tracks {
            set xs [dict get $extent $net]
            if {[dict exists $trunks $net]} {
                lappend xs {*}[dict get $trunks $net]
                lassign [dict get $trunks $net] t1 t2
                talc::rect via2 $t1 $y $t2 [expr {$y + $track_width}]
                dict lappend spans $net $y
            }
            talc::rect metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] [expr {$y + $track_width}]
        }
    }

    # trunks and port labels
    dict for {net xs} $trunks {
        lassign $xs t1 t2
        set ys [dict get $spans $net]
        set bottom [tcl::mathfunc::min {*}$ys]
        set top [expr {[tcl::mathfunc::max {*}$ys] + $track_width}]
        talc::rect metal3 $t1 $bottom $t2 $top
        if {[lsearch -exact $ports $net] >= 0} {
            talc::port $net metal3 $t1 [expr {$top - $track_width}] $t2 $top
        }
    }
    foreach net $ports {
        if {![dict exists $trunks $net]} {
            error "port $net has no pin in the core"
        }
    }
}

# GROUPS
# Pieces side by side in one cell, bottoms aligned, each stub carried up to the group's top.
proc talc::group {prefix x y parts} {
    variable gap
    set drawn {}
    set left $x
    set top $y
    set index 0
    foreach part $parts {
        set command [lindex $part 0]
        set piece [talc::$command ${prefix}_[incr index] $left $y {*}[lrange $part 1 end]]
        lappend drawn $piece
        lassign [dict get $piece bbox] x1 y1 x2 y2
        set left [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }
    set pins {}
    foreach piece $drawn {
        set y2 [lindex [dict get $piece bbox] 3]
        foreach pin [dict get $piece pins] {
            lassign $pin net x1 x2
            if {$y2 < $top} {
                talc::rect metal3 $x1 $y2 $x2 $top
            }
            lappend pins [list $net $x1 $x2]
        }
    }
    return [dict create bbox [list $x $y [expr {$left - $gap}] $top] pins $pins]
}

# a feedback segment's gate network: CX from the output, CY to VSS, the bias resistor from VCN
# and the park switch across it
proc talc::fbseg {prefix x y cx cy length height park_w park_l} {
    return [talc::group $prefix $x $y [list \
        [list cap $cx O G] \
        [list cap $cy G VSS] \
        [list res $length $height VCN G] \
        [list mos sky130_fd_pr__pfet_01v8 $park_w $park_l 1 G PARKB VCN VDD]]]
}

# FLOORPLAN
# Arrangement, a line a group:
# rows: P side mirrored left of the centre line, N side to the right, so gradients reach both alike
# inverters: both sides' fingers interdigitated over the shared tail, rows mirrored about the centre
# MIMs: one cell drawn once for both sides; arrays of at most 3 x 3 are single capacitors, so no dummies
# trim rows: weights 1, 2, 4, 8 in the same order on every node, each switch beside its own MIM
# feedback devices: one isolated p-well a stage on the centre line, P segments left, N segments right
# guard rings: round the inverters, each QTRIM segment of the cross-coupled pair and each trim switch
# dummies: shorted fingers at the ends of the interdigitated rows, so end fingers see the same poly
namespace eval talc {
    variable resistor_height 100
    variable ports {VDD VSS CARB SNSP SNSN VCN VCP VBN VBQ FTRIM3 FTRIM2 FTRIM1 FTRIM0
        QTRIM2 QTRIM1 QTRIM0 PARKB PARK AOUTP AOUTN}
}

proc talc::trim_roles {} {
    return {b3 FTRIM3 b2 FTRIM2 b1 FTRIM1 b0 FTRIM0}
}

# the trim and feedback cells' own sizes, as multiples of their parameters
proc talc::cell_rules {} {
    set ftrim [talc::read_subckt $::talc::root/cells/rmc_ftrim.spice rmc_ftrim_shunt]
    set rules [dict create]
    foreach k {0 1 2 3} {
        set device [dict get $ftrim XC$k params w]
        if {![regexp {^\{sqrt\(([0-9.]+)\*cu\)\}$} $device -> area]} {
            error "rmc_ftrim_shunt XC$k: unexpected size $device"
        }
        dict lappend rules area $area
    }
    set feedback [talc::read_subckt $::talc::root/cells/rmc_feedback.spice rmc_fbseg]
    dict set rules fb_length [talc::size $feedback XM l]
    dict set rules fb_resistor [talc::size $feedback XR l]
    dict set rules park [list [talc::size $feedback XP w] [talc::size $feedback XP l]]
    set device [dict get $feedback XCX params w]
    if {![regexp {^\{sqrt\(([0-9.]+)\*cx\)\}$} $device -> area]} {
        error "rmc_fbseg XCX: unexpected size $device"
    }
    dict set rules fb_area $area
    return $rules
}

# both sides of a stage must be drawn alike, so each P and N instance pair must agree
proc talc::pair {devices name keys} {
    set values {}
    foreach key $keys {
        set p [talc::size $devices ${name}P $key]
        set n [talc::size $devices ${name}N $key]
        if {$p != $n} {
            error "${name}P and ${name}N differ in $key ($p, $n)"
        }
        lappend values $p
    }
    return $values
}

# a MIM pair's side; the pieces draw square plates only
proc talc::square {devices name} {
    lassign [talc::pair $devices $name {w l}] w l
    if {abs($w - $l) > 1e-6} {
        error "${name}P is not square ($w x $l)"
    }
    return $w
}

proc talc::optional {devices name key default} {
    if {[dict exists $devices $name params $key]} {
        return [talc::size $devices $name $key]
    }
    return $default
}

# net names of one side: @ is the side, ~ the other side
proc talc::side_roles {roles side} {
    set other [expr {$side eq "P" ? "N" : "P"}]
    set mapped {}
    foreach {role net} $roles {
        lappend mapped $role [string map [list @ $side ~ $other] $net]
    }
    return $mapped
}

# one row: centre items as they are, the side items for P and N
proc talc::stage_row {y centre side} {
    set pside {}
    set nside {}
    foreach item $side {
        lassign $item piece roles
        lappend pside [list $piece [talc::side_roles $roles P]]
        lappend nside [list $piece [talc::side_roles $roles N]]
    }
    return [talc::row $y $centre $pside $nside]
}

proc talc::build {} {
    variable resistor_height
    variable ports
    set rules [talc::cell_rules]
    if {[dict get $rules area] ne {500 1000 2000 4000}} {
        error "rmc_ftrim's binary weights changed: [dict get $rules area]"
    }
    set fb_area [dict get $rules fb_area]
    set fb_length [dict get $rules fb_length]
    set fb_resistor [dict get $rules fb_resistor]
    set park [dict get $rules park]
    set s1 [talc::read_subckt $::talc::root/cells/rmc_stage1.spice rmc_stage1]
    set s2 [talc::read_subckt $::talc::root/cells/rmc_stage2.spice rmc_stage2]
    set pfet sky130_fd_pr__pfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set h $resistor_height

    # STAGE 1 PIECES
    set cap1 [dict create]
    foreach name {XCB XCD XCG XCF XCA XCBQ XCO XCT} {
        dict set cap1 $name [talc::piece cap [talc::square $s1 $name] top bottom]
    }
    set td1 [talc::piece trim_series {*}[talc::pair $s1 XTD {cu wsw}] a b b3 b2 b1 b0]
    set tg1 [talc::piece trim_shunt {*}[talc::pair $s1 XTG {cu wsw}] node b3 b2 b1 b0]
    set to1 [talc::piece trim_shunt {*}[talc::pair $s1 XTO {cu wsw}] node b3 b2 b1 b0]
    set rb1 [talc::piece res [talc::pair $s1 XRB l] $h n1 n2]
    set rm1 [talc::piece res [talc::pair $s1 XRM l] $h n1 n2]
    set rx1 [talc::piece res [talc::pair $s1 XRX l] $h n1 n2]
    set rt1 [talc::piece res [talc::pair $s1 XRT l] $h n1 n2]
    foreach name {XFA XFB} {
        lassign [talc::pair $s1 $name {cx cy}] cx cy
        dict set seg1 $name [talc::piece fbseg [expr {sqrt($fb_area * $cx)}] [expr {sqrt($fb_area * $cy)}] $fb_resistor $h {*}$park]
    }
    set fp1 [talc::piece mos $pfet {*}[talc::pair $s1 XFP {w l}] 1 d g s VDD]
    set km1 [talc::piece mos $nlvt {*}[talc::pair $s1 XKM {w l}] 1 d g s VSS]
    set kx1 [talc::piece mos $nlvt {*}[talc::pair $s1 XKX {w l}] 1 d g s VSS]
    set kt1 [talc::piece mos $nlvt {*}[talc::pair $s1 XKT {w l}] 1 d g s VSS]
    set mq1 [talc::piece mos $pfet {*}[talc::pair $s1 XMQ {w l}] 1 d g s VDD]
    set qt1 {}
    foreach k {0 1 2} {
        lassign [talc::pair $s1 XX$k {w}] wx
        set nfx [expr {int([talc::optional $s1 XX${k}P nf 1])}]
        lappend qt1 [talc::piece qtrim $wx $nfx out xg qtrim]
    }
    set inv1 [talc::piece inverters \
        {*}[talc::pair $s1 XMP {w l nf}] {*}[talc::pair $s1 XMN {w l nf}] \
        [talc::size $s1 XMT w] [talc::size $s1 XMT l] [talc::size $s1 XMT nf] outp outn gp gn vbn]
    set w1 [talc::pair $s1 XFA w]
    set well1 [talc::piece fbwell $w1 $fb_length \
        {{G1P GA1P F1P} {F1P GB1P O1P} {F1N GB1N O1N} {G1N GA1N F1N}} XCM1]

    # STAGE 2 PIECES
    set cap2 [dict create]
    foreach name {XCD XCG XCF XCA XCBQ XCO} {
        dict set cap2 $name [talc::piece cap [talc::square $s2 $name] top bottom]
    }
    set td2 [talc::piece trim_series {*}[talc::pair $s2 XTD {cu wsw}] a b b3 b2 b1 b0]
    set tg2 [talc::piece trim_shunt {*}[talc::pair $s2 XTG {cu wsw}] node b3 b2 b1 b0]
    set to2 [talc::piece trim_shunt {*}[talc::pair $s2 XTO {cu wsw}] node b3 b2 b1 b0]
    set rm2 [talc::piece res [talc::pair $s2 XRM l] $h n1 n2]
    set rx2 [talc::piece res [talc::pair $s2 XRX l] $h n1 n2]
    foreach name {XFA XFB XFC XFD} {
        lassign [talc::pair $s2 $name {cx cy}] cx cy
        dict set seg2 $name [talc::piece fbseg [expr {sqrt($fb_area * $cx)}] [expr {sqrt($fb_area * $cy)}] $fb_resistor $h {*}$park]
    }
    set fp2 [talc::piece mos $pfet {*}[talc::pair $s2 XFP {w l}] 1 d g s VDD]
    set km2 [talc::piece mos $nlvt {*}[talc::pair $s2 XKM {w l}] 1 d g s VSS]
    set kx2 [talc::piece mos $nlvt {*}[talc::pair $s2 XKX {w l}] 1 d g s VSS]
    set mq2 [talc::piece mos $pfet {*}[talc::pair $s2 XMQ {w l}] 1 d g s VDD]
    set xp2 [talc::piece mos $pfet {*}[talc::pair $s2 XX {w l}] 1 d g s VDD]
    set inv2 [talc::piece inverters \
        {*}[talc::pair $s2 XMP {w l nf}] {*}[talc::pair $s2 XMN {w l nf}] \
        [talc::size $s2 XMT w] [talc::size $s2 XMT l] [talc::size $s2 XMT nf] outp outn gp gn vbn]
    set w2 [talc::pair $s2 XFA w]
    set well2a [talc::piece fbwell $w2 $fb_length \
        {{G2P GA2P F21P} {F21P GB2P F22P} {F21N GB2N F22N} {G2N GA2N F21N}} XCM2]
    set well2b [talc::piece fbwell $w2 $fb_length \
        {{F22P GC2P F23P} {F23P GD2P AOUTP} {F23N GD2N AOUTN} {F22N GC2N F23N}} XCM2]

    # CORE
    load talc_core -silent
    set trim [talc::trim_roles]
    set y 0

    # stage 1 amplifier: inverters over the tail in the centre, Q trim, Q source, cross divider
    set side [list \
        [list [lindex $qt1 0] {out O1@ xg XG1@ qtrim QTRIM0}] \
        [list [lindex $qt1 1] {out O1@ xg XG1@ qtrim QTRIM1}] \
        [list [lindex $qt1 2] {out O1@ xg XG1@ qtrim QTRIM2}] \
        [list $mq1 {d O1@ g VBQ s VDD}] \
        [list $fp1 {d G1@ g VCP s O1@}] \
        [list [dict get $cap1 XCF] {top G1@ bottom O1@}] \
        [list [dict get $cap1 XCA] {top O1~ bottom XG1@}] \
        [list [dict get $cap1 XCBQ] {top XG1@ bottom VDD}] \
        [list [dict get $cap1 XCB] {top SNS@ bottom CARB}] \
        [list $td1 [concat {a SNS@ b G1@} $trim]]]
    set row [talc::stage_row $y [list [list $inv1 {outp O1P outn O1N gp G1P gn G1N vbn TG1}]] $side]
    set y [talc::channel $row]

    # stage 1 gate node
    set side [list \
        [list [dict get $cap1 XCD] {top G1@ bottom SNS@}] \
        [list [dict get $cap1 XCG] {top G1@ bottom VSS}] \
        [list $tg1 [concat {node G1@} $trim]]]
    set row [talc::stage_row $y {} $side]
    set y [talc::channel $row]

    # stage 1 feedback: the segments' devices share one isolated p-well in the centre
    set side [list \
        [list [dict get $seg1 XFA] {O O1@ G GA1@}] \
        [list [dict get $seg1 XFB] {O O1@ G GB1@}] \
        [list $rm1 {n1 O1@ n2 XCM1}] \
        [list $rx1 {n1 XCM1 n2 XG1@}] \
        [list $km1 {d O1@ g PARK s XCM1}] \
        [list $kx1 {d XCM1 g PARK s XG1@}] \
        [list $rt1 {n1 VBN n2 TG1}] \
        [list $kt1 {d TG1 g PARK s VBN}] \
        [list $rb1 {n1 SNS@ n2 VSS}]]
    set row [talc::stage_row $y [list [list $well1 {}]] $side]
    set y [talc::channel $row]

    # stage 1 output node and stage 2 input
    set side [list \
        [list [dict get $cap1 XCO] {top O1@ bottom VSS}] \
        [list [dict get $cap1 XCT] {top O1@ bottom TG1}] \
        [list $to1 [concat {node O1@} $trim]] \
        [list [dict get $cap2 XCD] {top G2@ bottom O1@}] \
        [list $td2 [concat {a O1@ b G2@} $trim]]]
    set row [talc::stage_row $y {} $side]
    set y [talc::channel $row]

    # stage 2 gate node
    set side [list \
        [list [dict get $cap2 XCG] {top G2@ bottom VSS}] \
        [list $tg2 [concat {node G2@} $trim]] \
        [list [dict get $cap2 XCF] {top G2@ bottom AOUT@}]]
    set row [talc::stage_row $y {} $side]
    set y [talc::channel $row]

    # stage 2 amplifier and output node
    set side [list \
        [list $xp2 {d AOUT@ g XG2@ s VDD}] \
        [list $mq2 {d AOUT@ g VBQ s VDD}] \
        [list $fp2 {d G2@ g VCP s AOUT@}] \
        [list [dict get $cap2 XCA] {top AOUT~ bottom XG2@}] \
        [list [dict get $cap2 XCBQ] {top XG2@ bottom VDD}] \
        [list [dict get $cap2 XCO] {top AOUT@ bottom VSS}] \
        [list $to2 [concat {node AOUT@} $trim]] \
        [list $rm2 {n1 AOUT@ n2 XCM2}] \
        [list $rx2 {n1 XCM2 n2 XG2@}] \
        [list $km2 {d AOUT@ g PARK s XCM2}] \
        [list $kx2 {d XCM2 g PARK s XG2@}]]
    set row [talc::stage_row $y [list [list $inv2 {outp AOUTP outn AOUTN gp G2P gn G2N vbn VBN}]] $side]
    set y [talc::channel $row]

    # stage 2 feedback, two segments a side in each row
    set side [list \
        [list [dict get $seg2 XFA] {O AOUT@ G GA2@}] \
        [list [dict get $seg2 XFB] {O AOUT@ G GB2@}]]
    set row [talc::stage_row $y [list [list $well2a {}]] $side]
    set y [talc::channel $row]
    set side [list \
        [list [dict get $seg2 XFC] {O AOUT@ G GC2@}] \
        [list [dict get $seg2 XFD] {O AOUT@ G GD2@}]]
    set row [talc::stage_row $y [list [list $well2b {}]] $side]
    set y [talc::channel $row]

    talc::route $ports
}

# MAIN
set talc::root [file normalize [file join [file dirname [info script]] ..]]
if {[catch {
    talc::build
    load talc_core
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "TALC CORE SIZE %.2f x %.2f um" [talc::u [expr {$x2 - $x1}]] [talc::u [expr {$y2 - $y1}]]]
    # A second GDS write in one session loses the resistor implant, so the core is written once.
    gds write talc_core.gds
} message]} {
    puts "TALC CORE FAILED: $message\n$::errorInfo"
} else {
    puts "TALC CORE WRITTEN"
}
quit -noprompt
