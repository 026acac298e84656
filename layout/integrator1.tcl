set output build/layout
file mkdir $output
drc off
cellname rename (UNNAMED) integrator1
load integrator1

# DRAWING HELPERS

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Stacked vias from metal $low up to metal $high, centred on (x, y). Every metal gets a
# landing pad of at least 0.4 um so that the intermediate levels meet their minimum area.
proc via {low high x y {width 0.2} {height 0.2}} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level < 5} {
            set padx [expr {max($width + 0.2, 0.4) / 2.0}]
            set pady [expr {max($height + 0.2, 0.4) / 2.0}]
            foreach metal [list m$level m[expr {$level + 1}]] {
                rect $metal [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
            }
            rect via$level [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
        } else {
            rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
            rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        }
    }
}

# DEVICE PLACEMENT
# Every generator draws its device centred on its own origin, so an instance is moved until
# the centre of its bounding box sits on the requested point.

proc place {name generator x y parameters} {
    global device
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
    set device($name) [dict create x $x y $y width $width height $height]
}

# A transistor drawn as one or more identical copies stacked upwards, all wired in parallel
proc mos {name type w l fingers x y {copies 1}} {
    global device
    set cover [expr {$l < 0.42 ? 100 : 80}]
    set pitch [expr {$w + 0.74 + 1.5}]
    set names {}
    for {set c 0} {$c < $copies} {incr c} {
        set copy [expr {$copies == 1 ? $name : "${name}_$c"}]
        place $copy sg13_lv_$type $x [expr {$y + ($c - ($copies - 1) / 2.0) * $pitch}] \
            [list w $w l $l nf $fingers conn_gates [expr {$fingers > 1}] viasrc $cover viadrn $cover]
        dict set device($copy) w $w
        dict set device($copy) l $l
        dict set device($copy) fingers $fingers
        lappend names $copy
    }
    set device($name,copies) $names
}

proc get {name key} {
    global device
    return [dict get $device($name) $key]
}

proc left {name} {return [expr {[get $name x] - [get $name width] / 2.0}]}
proc right {name} {return [expr {[get $name x] + [get $name width] / 2.0}]}

# Source and drain column k of a transistor (drains on even k)
proc column {name k} {
    set pitch [expr {[get $name l] + 0.38}]
    return [expr {[get $name x] + ($k - [get $name fingers] / 2.0) * $pitch}]
}

# TRANSISTOR TERMINALS
# A drain or source becomes a metal3 strap across its columns, a gate a metal3 pad beyond the
# gate bar on the side named. Each returns the point where a metal4 stub may land. On gates of
# 0.42 um and longer the source and drain vias cover 80% of the finger, because at full length
# their metal2 comes within 0.11 um of the gate bar.

proc strap_size {name} {
    set w [get $name w]
    set half [expr {[get $name l] >= 0.42 ? ($w - 0.15) * 0.4 + 0.045 : ($w - 0.36) / 2.0 + 0.045}]
    set width [expr {max(0.3, min($w / 2.0 - 0.6, 2.0, $half - 0.2, $w / 2.0 - 0.3))}]
    set offset [expr {min($w / 4.0, $half - $width / 2.0 - 0.05)}]
    if {[get $name fingers] == 1} {set offset 0}
    return [list $offset $width $half]
}

proc strap {name terminal side reach} {
    lassign [strap_size $name] offset width half
    set y [expr {[get $name y] + ($side eq "n" ? $offset : -$offset)}]
    set first [expr {$terminal eq "d" ? 0 : 1}]
    set columns {}
    for {set k $first} {$k <= [get $name fingers]} {incr k 2} {lappend columns [column $name $k]}
    set x1 [expr {min([lindex $columns 0] - 0.11, $reach - 0.2)}]
    set x2 [expr {max([lindex $columns end] + 0.11, $reach + 0.2)}]
    hwire m3 $x1 $x2 $y $width
    foreach x $columns {
        rect via2 [expr {$x - 0.1}] [expr {$y - $width / 2.0 + 0.05}] [expr {$x + 0.1}] [expr {$y + $width / 2.0 - 0.05}]
    }
    return [list $reach $y $width]
}

proc gate {name side x} {
    set pitch [expr {[get $name l] + 0.38}]
    set k [expr {max(0, min([get $name fingers] - 1, int(floor(($x - [column $name 0]) / $pitch))))}]
    set x [expr {[column $name $k] + $pitch / 2.0}]
    set bar [expr {[get $name w] / 2.0 + 0.22}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set ybar [expr {[get $name y] + $sign * $bar}]
    set ypad [expr {$ybar + $sign * 0.3}]
    rect m2 [expr {$x - 0.2}] [expr {$ybar - $sign * 0.145}] [expr {$x + 0.2}] [expr {$ypad + $sign * 0.15}]
    via 2 3 $x $ypad
    if {[get $name fingers] == 1} {
        # the unused gate contact of a single finger is too small a piece of metal2
        set yother [expr {[get $name y] - $sign * $bar}]
        rect m2 [expr {$x - 0.2}] [expr {$yother + $sign * 0.145}] [expr {$x + 0.2}] [expr {$yother - $sign * 0.45}]
    }
    return [list $x $ypad 0.4]
}

# TRACKS AND STUBS
# A track is a horizontal metal5 line for one net; it grows to span every stub that lands on it.

proc track {key net y width} {
    global tracks
    set tracks($key) [dict create net $net y $y width $width xs {}]
}

proc reach {key x} {
    global tracks
    dict lappend tracks($key) xs $x
}

proc ytrack {key} {
    global tracks
    return [dict get $tracks($key) y]
}

# Where a stub coming from y lands on a track: on a supply bus, stubs from below and from above
# land on different halves so that their vias never crowd each other.
proc landing {key y} {
    global tracks
    set yt [ytrack $key]
    set width [dict get $tracks($key) width]
    if {$width < 2.0} {return $yt}
    return [expr {$y < $yt ? $yt - $width / 4.0 : $yt + $width / 4.0}]
}

# Metal4 stub from one or more landing points on the same x (x, y, thickness of the metal3
# under it) to a track
proc stub {points key {width 0.3}} {
    if {[llength [lindex $points 0]] == 1} {set points [list $points]}
    set low 1e9
    set high -1e9
    foreach point $points {
        lassign $point x y thick
        set cut [expr {max($thick - 0.1, 0.2)}]
        rect via3 [expr {$x - 0.1}] [expr {$y - $cut / 2.0}] [expr {$x + 0.1}] [expr {$y + $cut / 2.0}]
        rect m3 [expr {$x - 0.2}] [expr {$y - $cut / 2.0 - 0.05}] [expr {$x + 0.2}] [expr {$y + $cut / 2.0 + 0.05}]
        set low [expr {min($low, $y - $cut / 2.0 - 0.05)}]
        set high [expr {max($high, $y + $cut / 2.0 + 0.05)}]
    }
    set yt [landing $key [expr {($low + $high) / 2.0}]]
    vwire m4 $x [expr {min($low, $yt - 0.15)}] [expr {max($high, $yt + 0.15)}] $width
    via 4 5 $x $yt
    reach $key $x
}

# Metal4 link between two tracks
proc link {x key1 key2 {width 0.3}} {
    set y1 [ytrack $key1]
    set y2 [ytrack $key2]
    vwire m4 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] $width
    via 4 5 $x $y1
    via 4 5 $x $y2
    reach $key1 $x
    reach $key2 $x
}

# Metal4 stub down from a metal5 pin to a track
proc drop {x y key} {
    set yt [landing $key $y]
    via 4 5 $x $y
    vwire m4 $x [expr {min($y, $yt) - 0.15}] [expr {max($y, $yt) + 0.15}] 0.3
    via 4 5 $x $yt
    reach $key $x
}

proc draw_tracks {} {
    global tracks
    foreach key [array names tracks] {
        set xs [dict get $tracks($key) xs]
        if {[llength $xs] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        hwire m5 $x1 $x2 [dict get $tracks($key) y] [dict get $tracks($key) width]
    }
}

# A transistor with its three terminals. Each terminal is {net direction}; direction is up or
# down to the track of that net on that side of the row. The drain stub sits in the gap left
# of the device and the source stub in the gap right of it, the gate stub over the middle.
proc wire_mos {name drain gate source} {
    global below above device
    lassign $drain dnet ddir
    lassign $gate gnet gdir
    lassign $source snet sdir
    set dside [expr {$ddir eq "up" || $sdir eq "down" ? "n" : "s"}]
    if {$ddir eq $sdir} {set dside n}
    set sside [expr {$dside eq "n" ? "s" : "n"}]
    set dpoints {}
    set gpoints {}
    set spoints {}
    foreach copy $device($name,copies) {
        lappend dpoints [strap $copy d $dside [expr {[left $copy] - 0.55}]]
        lappend spoints [strap $copy s $sside [expr {[right $copy] + 0.55}]]
        lappend gpoints [gate $copy [expr {$gdir eq "up" ? "n" : "s"}] [get $copy x]]
    }
    foreach points [list $dpoints $gpoints $spoints] net [list $dnet $gnet $snet] dir [list $ddir $gdir $sdir] {
        set key [expr {$dir eq "up" ? "$above($name)/$net" : "$below($name)/$net"}]
        stub $points $key [expr {$net in {vdd vss} ? 0.6 : 0.3}]
    }
}

# Lay a row of transistors out left to right from x, centred on y, with gap between them. An
# item {skip X} moves the next device to X at least.
proc row {band items x y gap} {
    global below above
    foreach item $items {
        lassign $item name type w l fingers copies
        if {$name eq "skip"} {
            set x [expr {max($x, $type)}]
            continue
        }
        if {$copies eq ""} {set copies 1}
        set width [expr {$fingers * ($l + 0.38) + 0.3 + ($type eq "pmos" ? 0.62 : 0)}]
        mos $name $type $w $l $fingers [expr {$x + $width / 2.0}] $y $copies
        set x [expr {$x + $width + $gap}]
        lassign $band below($name) above($name)
    }
    return [expr {$x - $gap}]
}

# Ring taps from a guard ring's metal1 up to metal4, then a stub to a track
proc ring_tap {x y key {width 0.6}} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via 1 3 $x $y 0.2 0.2
    stub [list $x $y 0.3] $key $width
}

proc nwell_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::nwell_draw
}

proc substrate_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_guard_draw
}

proc pin_label {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# FLOORPLAN
# From the bottom: R1, C1, the vss bus, the NMOS row, the routing channel, the PMOS row with
# the input pair, the vdd bus and the capacitors with Cc over the pair. The CMFB resistors sit
# right of C1 and Rz right of the PMOS row. Every transistor keeps the finger width of the schematic, because the narrow-width
# effect moves the current of a 2 um finger by tens of percent against a wide one; large
# devices are stacked in copies instead.

set margin 14.0
set rowN_y 120.45
set rowN_ring [list [expr {$rowN_y - 8.93}] [expr {$rowN_y + 8.93}]]
set vss_y 109.0
set gap 2.0

# CHANNEL TRACKS
# Stubs from the NMOS row end on the lower half, stubs from the PMOS row on the upper half,
# so the two never meet. Nets used by both rows are jumpered between the halves. The two
# outputs and the two first-stage outputs run at opposite edges of each half, because their
# tracks cross the whole block: coupling between them would add to Cc or to the load and cost
# unity-gain frequency. A virtual ground runs only beside the output its own capacitor drives.

set lower {outn vgp rst firstp cmg ctail pbias nbias csd crd cmo sense vocm atail adiode aout firstn rstb vgn outp}
set upper {vgn outp rstb firstn ibias pbias nbias ginp tail ginn csd crd cmo adiode aout firstp rst vgp outn}
set y [expr {[lindex $rowN_ring 1] + 0.9}]
set previous 0
foreach band {low up} nets [list $lower $upper] {
    foreach net $nets {
        set width [expr {$net in {outp outn} ? 0.8 : 0.4}]
        if {$previous > 0} {set y [expr {$y + $previous / 2.0 + 0.5 + $width / 2.0}]}
        track $band/$net $net $y $width
        set previous $width
    }
    set y [expr {$y + 0.9}]
}
set rowP_ring_bottom [expr {$y + 0.6}]
set rowP_y [expr {$rowP_ring_bottom + 12.93}]
set rowP_ring_top [expr {$rowP_y + 12.93}]
set vdd_y [expr {$rowP_ring_top + 1.9}]
track vss/vss vss $vss_y 3.0
track vdd/vdd vdd $vdd_y 3.0

# The two zero nodes run as a pair on the top tracks, so their drops from Cc and Rz are short and
# alike, and outn runs below outp, which leaves the two outputs within about 1 fF of each other.
# With zp at the bottom of the channel its drops crossed eight tracks and carried 5 fF more than
# zn, and the DAC edges moved about 3 ps further apart than on the schematic (dac_skew).
set y [expr {$vdd_y + 2.3}]
foreach net {ibias aout pbias sense outn outp firstn firstp zp zn} {
    track caps/$net $net $y 0.4
    set y [expr {$y + 0.9}]
}
set caps_bottom [expr {$y + 3.0}]

# NMOS ROW
# Items are {name type finger-width length fingers copies}.

set rowN_end [row {vss low} {
    {shortng nmos 4 0.13 4} {shortno nmos 4 0.13 4} {drvp nmos 2 0.3 15 4}
    {loadp nmos 1.5 1 4} {diop nmos 2 0.3 4} {crossp nmos 2 0.3 3} {shortf nmos 4 0.13 4}
    {crossn nmos 2 0.3 3} {dion nmos 2 0.3 4} {loadn nmos 1.5 1 4} {drvn nmos 2 0.3 15 4}
    {nbias nmos 4 1 4} {pfeed nmos 4 1 6} {ctail nmos 4 1 6 2} {csense nmos 5 1 2}
    {cref nmos 5 1 2} {cdiode nmos 1.5 1 2} {atail nmos 4 1 1} {asense nmos 2 1 1}
    {aref nmos 2 1 1} {rstbn nmos 1 0.13 1}
} $margin $rowN_y $gap]
substrate_ring [expr {$margin - 1.2}] [lindex $rowN_ring 0] [expr {$rowN_end + 1.2}] [lindex $rowN_ring 1]

foreach {name drain gate source} {
    shortng vgp rst vgn      shortno outp rst outn     drvp outp firstn vss
    loadp firstp cmg vss     diop firstp firstp vss    crossp firstp firstn vss
    shortf firstp rst firstn crossn firstn firstp vss  dion firstn firstn vss
    loadn firstn cmg vss     drvn outn firstp vss      nbias nbias nbias vss
    pfeed pbias nbias vss    ctail ctail nbias vss     csense csd sense ctail
    cref crd vocm ctail      cdiode cmo cmo vss        atail atail nbias vss
    asense adiode sense atail aref aout vocm atail     rstbn rstb rst vss
} {
    set sdir [expr {$source eq "vss" ? "down" : "up"}]
    wire_mos $name [list $drain up] [list $gate up] [list $source $sdir]
    ring_tap [get [lindex $device($name,copies) 0] x] [lindex $rowN_ring 0] vss/vss
}

# INPUT PAIR
# Common centroid, ABBA over BAAB, with a dummy at each row end, in its own n-well tied to the
# tail. Each gap between devices carries four stubs: the sources of the left device for both
# rows and the drains of the right device for both rows.

set pair_gap 3.0
set pair_bottom [expr {$rowP_y - 6.37}]
set pair_top [expr {$rowP_y + 6.37}]
set pair_ring [list $margin $rowP_ring_bottom 0 $rowP_ring_top]
foreach level {bottom top} y [list $pair_bottom $pair_top] pattern {{B A A B} {A B B A}} {
    set x [expr {$margin + 1.2}]
    set names {}
    foreach kind [list D {*}$pattern D] k {0 1 2 3 4 5} {
        set name pair_${level}_$k
        if {$kind eq "D"} {
            mos $name pmos 10 0.5 1 [expr {$x + 0.9}] $y
        } else {
            mos $name pmos 10 0.5 4 [expr {$x + 2.22}] $y
        }
        set x [expr {[right $name] + $pair_gap}]
        lappend names $name $kind
    }
    set pair_names($level) $names
}
lset pair_ring 2 [expr {[right pair_bottom_5] + 1.2}]
nwell_ring {*}$pair_ring

foreach level {bottom top} near {0.4 1.1} far {0.4 1.1} gate_offset {-0.6 0.6} {
    foreach {name kind} $pair_names($level) {
        if {$kind eq "D"} {
            set x [get $name x]
            set y [get $name y]
            set reach [expr {[string match *_0 $name] ? [right $name] + $near : [left $name] - $far}]
            hwire m3 [expr {min($x - 0.6, $reach) - 0.15}] [expr {max($x + 0.6, $reach) + 0.15}] $y 2.0
            foreach k {0 1} {
                set column [column $name $k]
                rect via2 [expr {$column - 0.1}] [expr {$y - 0.95}] [expr {$column + 0.1}] [expr {$y + 0.95}]
            }
            lassign [gate $name n $x] gx gy
            vwire m3 $x $y $gy 0.4
            stub [list $reach $y 2.0] up/tail
            continue
        }
        set net [expr {$kind eq "A" ? "firstn" : "firstp"}]
        set input [expr {$kind eq "A" ? "ginp" : "ginn"}]
        stub [strap $name d n [expr {[left $name] - $far}]] up/$net
        stub [strap $name s s [expr {[right $name] + $near}]] up/tail
        stub [gate $name s [expr {[get $name x] + $gate_offset}]] up/$input
    }
}
foreach x [list [expr {$margin + 1.0}] [expr {[lindex $pair_ring 2] - 1.0}]] {
    ring_tap $x $rowP_ring_bottom up/tail
}

# PMOS ROW
# The row leaves a gap above the end of the NMOS row for the jumpers of the bias and CMFB nets.

set jumper_x [expr {$rowN_end + 1.6}]
set rowP_start [expr {[lindex $pair_ring 2] + 4.0}]
set rowP_end [row {up vdd} [list \
    {shortpg pmos 4 0.13 4} {shortpo pmos 4 0.13 4} {srcp pmos 4 0.5 16 4} \
    {tail pmos 4 0.5 18 4} {srcn pmos 4 0.5 16 4} {bias pmos 4 0.5 6} {nfeed pmos 4 0.5 6} \
    [list skip [expr {$jumper_x + 7.5}]] \
    {pbias pmos 4 0.5 4} {csload pmos 4 0.5 3} {crload pmos 4 0.5 3} {cmirror pmos 4 0.5 2} \
    {ainj pmos 4 2 4 2} {adiode pmos 4 2 1} {amirror pmos 4 2 1} {rstbp pmos 2 0.13 1} \
] [expr {$rowP_start + 1.2}] $rowP_y $gap]
nwell_ring $rowP_start $rowP_ring_bottom [expr {$rowP_end + 1.2}] $rowP_ring_top

foreach {name drain gate source} {
    shortpg vgp rstb vgn     shortpo outp rstb outn    srcp outp pbias vdd
    tail tail ibias vdd      srcn outn pbias vdd       bias ibias ibias vdd
    nfeed nbias ibias vdd    pbias pbias pbias vdd     csload csd csd vdd
    crload crd crd vdd       cmirror cmo crd vdd       ainj cmo aout vdd
    adiode adiode adiode vdd amirror aout adiode vdd   rstbp rstb rst vdd
} {
    set sdir [expr {$source eq "vdd" ? "up" : "down"}]
    wire_mos $name [list $drain down] [list $gate down] [list $source $sdir]
    ring_tap [get [lindex $device($name,copies) 0] x] $rowP_ring_top vdd/vdd
}

# JUMPERS
# The integrator nodes join their halves in the left margin, where they also meet C1 and R1;
# the bias and CMFB nets join in the gap of the PMOS row. The links run in mirror order
# (outn vgp vgn outp), so that each virtual ground has the output of its own C1 on one side
# and the other virtual ground on the other.

foreach net {outn vgp vgn outp firstp firstn} margin_x {1.0 1.7 2.4 3.1 4.5 5.9} {
    set link_x($net) $margin_x
    link $margin_x low/$net up/$net
}
foreach net {rst rstb pbias nbias csd crd cmo adiode aout} {
    link $jumper_x low/$net up/$net
    set jumper_x [expr {$jumper_x + 0.7}]
}

# INPUT RESISTORS
# 33 rsil units a side interleaved ABBA, a dummy at each end. The strings run from the right
# end (inp, inn at the bottom) to the left end (vgp, vgn at the top), so the links of one
# string skip over a pair of the other's units: those run in metal3, adjacent links in metal2.

set r1_pitch 1.18
set r1_x [expr {$margin + 2.0 + 41.0}]
set r1_y 14.0
set r1_pad [expr {20.545 / 2.0 + 0.2}]
place r1 rsil $r1_x $r1_y {w 1 l 20.545 nx 68 bar 0 guard 0}
substrate_ring [expr {$r1_x - 41.0}] [expr {$r1_y - 11.6}] [expr {$r1_x + 41.0}] [expr {$r1_y + 11.6}]
proc r1_column {k} {
    global r1_x r1_pitch
    return [expr {$r1_x + ($k - 33.5) * $r1_pitch}]
}

set strings(A) {}
set strings(B) {}
for {set k 66} {$k >= 1} {incr k -1} {
    lappend strings([expr {(($k - 1) % 4) in {0 3} ? "A" : "B"}]) $k
}
foreach side {A B} {
    set units $strings($side)
    for {set j 0} {$j < [llength $units] - 1} {incr j} {
        set here [lindex $units $j]
        set next [lindex $units [expr {$j + 1}]]
        set y [expr {$r1_y + ($j % 2 == 0 ? $r1_pad : -$r1_pad)}]
        if {abs($here - $next) == 1} {
            hwire m2 [r1_column $here] [r1_column $next] $y 0.29
        } else {
            via 2 3 [r1_column $here] $y
            via 2 3 [r1_column $next] $y
            hwire m3 [r1_column $here] [r1_column $next] $y 0.4
        }
    }
}
foreach k {0 67} {
    foreach sign {1 -1} {
        vwire m1 [r1_column $k] [expr {$r1_y + $sign * $r1_pad}] [expr {$r1_y + $sign * 11.6}] 0.3
    }
}

foreach net {inp inn} k {65 66} {
    set x [r1_column $k]
    via 2 3 $x [expr {$r1_y - $r1_pad}]
    vwire m3 $x 0.5 [expr {$r1_y - $r1_pad}] 0.4
    pin_label $net m3 $x 1.0
}
ring_tap [expr {$r1_x - 41.0}] $r1_y vss/vss

# C1
# Eight columns of four 14.42 um units, two columns a side in ABBAABBA order. Top plates
# (virtual grounds) leave on metal6 and bottom plates (outputs) on metal5, the A side's top
# plates and the B side's bottom plates downwards and the others upwards.

set c1_pitch 16.4
set c1_y 68.0
set c1_half 32.44
set c1_left [expr {$margin + 4.5}]
set sides {A B B A A B B A}
for {set c 0} {$c < 8} {incr c} {
    set x [expr {$c1_left + 7.81 + $c * $c1_pitch}]
    place c1_$c cap_cmim $x $c1_y {w 14.42 l 14.42 nx 1 ny 4}
    set c1_x($c) $x
}
set c1_right [expr {$c1_x(7) + 7.81}]
set bus(outp) [expr {$c1_y - $c1_half - 2.0}]
set bus(vgp) [expr {$c1_y - $c1_half - 5.0}]
set bus(outn) [expr {$c1_y + $c1_half + 2.0}]
set bus(vgn) [expr {$c1_y + $c1_half + 5.0}]
for {set c 0} {$c < 8} {incr c} {
    set x $c1_x($c)
    if {[lindex $sides $c] eq "A"} {
        vwire m6 $x [expr {$bus(vgp) - 1.0}] [expr {$c1_y - $c1_half + 1.6}] 4.0
        vwire m5 $x [expr {$c1_y + $c1_half - 1.0}] [expr {$bus(outn) + 1.0}] 4.0
    } else {
        vwire m6 $x [expr {$c1_y + $c1_half - 1.6}] [expr {$bus(vgn) + 1.0}] 4.0
        vwire m5 $x [expr {$bus(outp) - 1.0}] [expr {$c1_y - $c1_half + 1.0}] 4.0
    }
}
foreach net {outp outn} {
    hwire m5 [expr {$link_x($net) - 0.5}] [expr {$c1_right - 2.0}] $bus($net) 2.0
    via 4 5 $link_x($net) $bus($net)
}
foreach net {vgp vgn} {
    hwire m6 [expr {$link_x($net) - 1.0}] [expr {$c1_right - 2.0}] $bus($net) 2.0
    via 4 6 $link_x($net) $bus($net)
}

# Virtual grounds from the left end of R1 to the margin links
foreach net {vgp vgn} k {1 2} rise {2.5 3.5} {
    set x [r1_column $k]
    set y [expr {$r1_y + $r1_pad}]
    via 2 3 $x $y
    vwire m3 $x $y [expr {$y + $rise + 0.2}] 0.4
    hwire m3 [expr {$link_x($net) - 0.2}] [expr {$x + 0.2}] [expr {$y + $rise}] 0.4
    via 3 4 $link_x($net) [expr {$y + $rise}]
    vwire m4 $link_x($net) [expr {$y + $rise}] [ytrack low/$net] 0.3
}
foreach net {outp outn} {
    vwire m4 $link_x($net) $bus($net) [ytrack low/$net] 0.3
}
# outp comes up from below C1 beside vgn; outn's link runs down to the same level beside vgp,
# so the two outputs carry the same wiring to their virtual grounds (dac_skew).
vwire m4 $link_x(outn) [expr {$bus(outp) - 0.15}] $bus(outn) 0.3

# CMFB SENSE RESISTORS
# Each 1.5 mm resistor is sixteen series units, the two strings side by side with the sense
# node in the middle and every terminal at the top, next to the channel.

set sense_pitch 0.68
set sense_length 91.56
set sense_pad [expr {$sense_length / 2.0 + 0.2}]
set sense_x [expr {$c1_right + 3.0 + 12.45}]
set sense_y [expr {[lindex $rowN_ring 1] - 0.3 - 47.11}]
place rsense rsil $sense_x $sense_y [list w 0.5 l $sense_length nx 34 bar 0 guard 0]
substrate_ring [expr {$sense_x - 12.45}] [expr {$sense_y - 47.11}] [expr {$sense_x + 12.45}] [expr {$sense_y + 47.11}]
proc sense_column {k} {
    global sense_x sense_pitch
    return [expr {$sense_x + ($k - 16.5) * $sense_pitch}]
}
for {set k 1} {$k < 32} {incr k} {
    if {$k == 16} {
        set y [expr {$sense_y + $sense_pad}]
    } else {
        set y [expr {$sense_y + (($k < 16 ? $k : $k - 16) % 2 == 1 ? -$sense_pad : $sense_pad)}]
    }
    hwire m2 [sense_column $k] [sense_column [expr {$k + 1}]] $y 0.29
}
foreach k {0 33} {
    foreach sign {1 -1} {
        vwire m1 [sense_column $k] [expr {$sense_y + $sign * $sense_pad}] [expr {$sense_y + $sign * 47.11}] 0.3
        hwire m2 [expr {[sense_column $k] - 0.2}] [expr {[sense_column $k] + 0.2}] [expr {$sense_y + $sign * $sense_pad}] 0.4
    }
}
foreach net {outp sense outn} k {1 16 32} {
    set point [list [sense_column $k] [expr {$sense_y + $sense_pad}] 0.4]
    via 2 3 {*}[lrange $point 0 1]
    stub $point low/$net
}
ring_tap [expr {$sense_x - 12.45}] $vss_y vss/vss

# CAPACITORS ABOVE THE PMOS ROW
# Cc over the input pair, close to the first stage, then the bypass, slow-path and CMFB
# capacitors. Each brings its bottom plate down on a metal5 tab and its top plate on a metal6
# tab with a via to metal5, both picked up by stubs from the capacitor channel below.

set x [expr {$margin + 0.5}]
foreach {name size units top bottom} {
    ccp 19 1 zp firstn    ccn 19 1 zn firstp
    cbyi 20 1 ibias vdd    cbyp 20 1 pbias vdd    cauxa 18.25 2 aout vdd    cauxb 18.25 2 aout vdd
    csensep 11.5 1 outp sense    csensen 11.5 1 outn sense
} {
    if {$name eq "cbyi"} {set x [expr {max($x, $rowP_start)}]}
    set plate [expr {$size + 1.2}]
    set height [expr {$units == 1 ? $plate : $units * ($size + 1.8)}]
    place $name cap_cmim [expr {$x + $plate / 2.0}] [expr {$caps_bottom + $height / 2.0}] \
        [list w $size l $size nx 1 ny $units]
    set cx [get $name x]
    set bottom_x [expr {$cx - $plate / 2.0 + 1.5}]
    set top_x [expr {$cx + $plate / 2.0 - 2.5}]
    vwire m5 $bottom_x [expr {$caps_bottom - 1.5}] [expr {$caps_bottom + 0.5}] 0.6
    vwire m6 $top_x [expr {$caps_bottom - 2.8}] [expr {$caps_bottom + 1.5}] 1.8
    via 5 6 $top_x [expr {$caps_bottom - 2.8}]
    drop $bottom_x [expr {$caps_bottom - 1.2}] [expr {$bottom eq "vdd" ? "vdd/vdd" : "caps/$bottom"}]
    drop $top_x [expr {$caps_bottom - 2.8}] caps/$top
    set x [expr {$x + $plate + 1.5}]
}

# RIGHT MARGIN
# The capacitor channel is fed from the main channel right of the PMOS row.

set right_x [expr {$rowP_end + 2.0}]
foreach net {ibias pbias aout outp outn sense} {
    link $right_x [expr {$net eq "sense" ? "low" : "up"}]/$net caps/$net
    set right_x [expr {$right_x + 0.7}]
}
foreach net {firstn firstp} {
    link $link_x($net) up/$net caps/$net
}

# ZERO RESISTORS
# Rz as two single rsil stripes between dummies, right of the PMOS row: outputs at the bottom
# end from the channel, the zero nodes at the top end into the capacitor channel.

set rz_x [expr {$right_x + 2.5 + 3.25}]
set rz_y [expr {$caps_bottom + 5.0 - 43.83}]
set rz_pad [expr {85.0 / 2.0 + 0.2}]
place rz rsil $rz_x $rz_y {w 1 l 85 nx 4 bar 0 guard 0}
substrate_ring [expr {$rz_x - 3.25}] [expr {$rz_y - 43.83}] [expr {$rz_x + 3.25}] [expr {$rz_y + 43.83}]
foreach k {0 3} {
    foreach sign {1 -1} {
        vwire m1 [expr {$rz_x + ($k - 1.5) * 1.18}] [expr {$rz_y + $sign * $rz_pad}] [expr {$rz_y + $sign * 43.83}] 0.3
    }
}
foreach k {1 2} bottom {outp outn} top {zp zn} {
    set x [expr {$rz_x + ($k - 1.5) * 1.18}]
    foreach sign {-1 1} key [list low/$bottom caps/$top] {
        set y [expr {$rz_y + $sign * $rz_pad}]
        via 2 3 $x $y
        stub [list $x $y 0.4] $key
    }
}
ring_tap [expr {$rz_x - 3.25}] [expr {$rz_y - 20.0}] vss/vss

# PORTS AND TRACKS

draw_tracks
foreach key [array names tracks] {
    set xs [dict get $tracks($key) xs]
    if {[llength $xs] > 0} {
        pin_label [dict get $tracks($key) net] m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [ytrack $key]
    }
}

select top cell
gds write $output/integrator1.gds
quit -noprompt
