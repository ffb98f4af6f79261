# TILE_N (even, default 8), TILE_CS (storage units, default 4) and TILE_DIR (default build)
# come from the environment

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y {index 0}} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$index > 0} { port make $index }
}

proc fail {message} {
    puts stderr "tile: $message"
    exit 1
}

proc setting {name default low high} {
    global env
    # no expr on the raw text, which would read 0x8 as 8
    set value $default
    if {[info exists env($name)]} { set value $env($name) }
    if {![regexp {^[0-9]+$} $value] || $value % 2 || $value < $low || $value > $high} {
        fail "$name must be even, $low to $high, not '$value'"
    }
    return [scan $value %d]
}

set stages [setting TILE_N 8 2 24]
set units [setting TILE_CS 4 2 8]
set top copump_n$stages
set folder build
if {[info exists env(TILE_DIR)]} { set folder $env(TILE_DIR) }
set perrow [expr {$stages / 2}]

# leaf geometry in um, from the leaf's lower left corner
set port_y 2.9
set tab {9.5 15.5}
set capm_top 31.8

# storage unit: 25 um square cap_mim_m3_1, about 1.3 pF
set unit_side 25.0
set unit_gap 0.84
set enclosure 0.14

path search "+layout"
if {[catch {load copump_half} message] || ![file readable layout/copump_half.mag]} {
    fail "cannot read layout/copump_half.mag"
}
snap internal
select top cell
lassign [box values] lx1 ly1 lx2 ly2
cellname create $top
load $top
set leaf_w [expr {($lx2 - $lx1) / 200.0}]
set leaf_h [expr {($ly2 - $ly1) / 200.0}]

# row A runs left to right above y = 0; row B runs back below it, turned 180 degrees,
# so that a leaf point (x, y) lands on (x0 + leaf_w - x, -y)
proc leaf_x0 {k} {
    global perrow leaf_w
    if {$k <= $perrow} { return [expr {($k - 1) * $leaf_w}] }
    return [expr {(2 * $perrow - $k) * $leaf_w}]
}

proc leaf_rect {k layer x1 y1 x2 y2} {
    global perrow leaf_w
    set x0 [leaf_x0 $k]
    if {$k <= $perrow} {
        rect $layer [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2
    } else {
        rect $layer [expr {$x0 + $leaf_w - $x2}] [expr {-$y2}] [expr {$x0 + $leaf_w - $x1}] [expr {-$y1}]
    }
}

# row A rail above, row B rail mirrored below
proc rail {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

for {set k 1} {$k <= $stages} {incr k} {
    set x0 [leaf_x0 $k]
    if {$k <= $perrow} {
        box values ${x0}um 0 ${x0}um 0
    } else {
        box values ${x0}um [expr {-$leaf_h}]um ${x0}um [expr {-$leaf_h}]um
    }
    select cell [getcell copump_half]
    identify x$k
    if {$k > $perrow} {
        select cell x$k
        upsidedown
        sideways
    }
}
select clear
set right [expr {$perrow * $leaf_w}]

# rails: RF on met3 next to the rows, VSS on met4 outside it
set rf_y1 [expr {$capm_top + 1.6}]
set rf_y2 [expr {$rf_y1 + 2.0}]
set vss_y1 [expr {$rf_y2 + 0.6}]
set vss_y2 [expr {$vss_y1 + 2.0}]
set rf_x [expr {$right + 3.0}]
set vss_x [expr {$right + 7.0}]
rail metal3 0 $rf_y1 [expr {$rf_x + 2.0}] $rf_y2
rail metal4 0 $vss_y1 [expr {$vss_x + 2.0}] $vss_y2
rect metal3 $rf_x [expr {-$rf_y2}] [expr {$rf_x + 2.0}] $rf_y2
rect metal4 $vss_x [expr {-$vss_y2}] [expr {$vss_x + 2.0}] $vss_y2

# far plates: odd stages to RF, even ones jump the RF rail to VSS
lassign $tab tx1 tx2
for {set k 1} {$k <= $stages} {incr k} {
    if {$k % 2} {
        leaf_rect $k metal3 $tx1 [expr {$capm_top - 0.3}] $tx2 [expr {$rf_y1 + 0.5}]
    } else {
        leaf_rect $k metal3 $tx1 [expr {$capm_top - 0.3}] $tx2 [expr {$rf_y1 - 0.5}]
        leaf_rect $k via3 [expr {$tx1 + 0.5}] [expr {$capm_top + 0.35}] [expr {$tx2 - 0.5}] [expr {$capm_top + 0.95}]
        leaf_rect $k metal4 $tx1 [expr {$capm_top + 0.3}] $tx2 [expr {$vss_y1 + 0.5}]
    }
}

# middle VSS rail on met1, joined to the met4 strap
rect metal1 -7.0 -0.6 [expr {$vss_x + 2.0}] 0.6
rect metal2 $vss_x -0.5 [expr {$vss_x + 2.0}] 0.5
rect via1 [expr {$vss_x + 0.2}] -0.3 [expr {$vss_x + 0.7}] 0.3
rect metal3 $vss_x -1.5 [expr {$vss_x + 2.0}] 1.5
rect via2 [expr {$vss_x + 1.3}] -0.3 [expr {$vss_x + 1.8}] 0.3
rect via3 [expr {$vss_x + 0.2}] 0.7 [expr {$vss_x + 0.8}] 1.3

# chain turn between the rows
set link_x [expr {$right + 0.9}]
rect metal2 [expr {$right - 0.3}] [expr {$port_y - 0.15}] [expr {$link_x + 0.6}] [expr {$port_y + 0.15}]
rect metal2 [expr {$right - 0.3}] [expr {-$port_y - 0.15}] [expr {$link_x + 0.6}] [expr {-$port_y + 0.15}]
rect metal2 $link_x [expr {-$port_y - 0.15}] [expr {$link_x + 0.6}] [expr {$port_y + 0.15}]

# first stage: gate and drain on VSS
rect metal2 -2.0 [expr {$port_y - 0.15}] 0.3 [expr {$port_y + 0.15}]
rect metal2 -2.0 -0.3 -1.4 [expr {$port_y + 0.15}]
rect via1 -1.83 -0.13 -1.57 0.13

# storage capacitor, bottom plate on VSS
set cols [expr {$units / 2}]
set sheet_x2 -10.0
set sheet_w [expr {$cols * $unit_side + ($cols - 1) * $unit_gap + 2 * $enclosure}]
set sheet_h [expr {2 * $unit_side + $unit_gap + 2 * $enclosure}]
set sheet_x1 [expr {$sheet_x2 - $sheet_w}]
set sheet_y1 [expr {-$sheet_h / 2.0}]
rect metal3 $sheet_x1 $sheet_y1 $sheet_x2 [expr {-$sheet_y1}]
for {set col 0} {$col < $cols} {incr col} {
    for {set row 0} {$row < 2} {incr row} {
        set cx [expr {$sheet_x1 + $enclosure + $col * ($unit_side + $unit_gap)}]
        set cy [expr {$sheet_y1 + $enclosure + $row * ($unit_side + $unit_gap)}]
        rect mimcap $cx $cy [expr {$cx + $unit_side}] [expr {$cy + $unit_side}]
        rect mimcapcontact [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $unit_side - 0.2}] [expr {$cy + $unit_side - 0.2}]
    }
}
rect metal4 [expr {$sheet_x1 + $enclosure + 0.195}] [expr {$sheet_y1 + $enclosure + 0.195}] \
    [expr {$sheet_x2 - $enclosure - 0.195}] [expr {-$sheet_y1 - $enclosure - 0.195}]
rect metal3 $sheet_x2 -0.8 -4.0 0.8
rect via2 -6.0 -0.3 -5.4 0.3
rect metal2 -6.2 -0.5 -3.0 0.5
rect via1 -3.6 -0.3 -3.2 0.3

# output to the storage top plate
rect metal2 -8.5 [expr {-$port_y - 0.15}] 0.3 [expr {-$port_y + 0.15}]
rect metal2 -8.5 [expr {-$port_y - 0.5}] -7.5 [expr {-$port_y + 0.5}]
rect via2 -8.35 [expr {-$port_y - 0.3}] -7.65 [expr {-$port_y + 0.3}]
rect metal3 -8.6 [expr {-$port_y - 0.7}] -5.8 [expr {-$port_y + 0.7}]
rect via3 -7.0 [expr {-$port_y - 0.5}] -6.0 [expr {-$port_y + 0.5}]
rect metal4 [expr {$sheet_x2 - 0.5}] [expr {-$port_y - 0.7}] -5.8 [expr {-$port_y + 0.7}]

# ports and chain nodes, labelled in the top cell
rect metal3 [expr {$rf_x + 0.5}] -0.3 [expr {$rf_x + 1.5}] 0.3
pin RF metal3 [expr {$rf_x + 1.0}] 0.0 1
pin OUT metal2 -4.0 [expr {-$port_y}] 2
pin VSS metal1 -6.5 0.0 3
for {set k 1} {$k < $stages} {incr k} {
    if {$k < $perrow} {
        set x [expr {$k * $leaf_w}]
        set y $port_y
    } elseif {$k == $perrow} {
        set x [expr {$link_x + 0.3}]
        set y 0.0
    } else {
        set x [leaf_x0 $k]
        set y [expr {-$port_y}]
    }
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    pin n$k metal2 $x $y
}

# bounding box
select top cell
lassign [box values] bx1 by1 bx2 by2
set box_w [expr {($bx2 - $bx1) / 200.0}]
set box_h [expr {($by2 - $by1) / 200.0}]
puts [format "tile: %s bounding box %.2f x %.2f um, %.0f um2" $top $box_w $box_h [expr {$box_w * $box_h}]]

# the leaf is copied beside the chain, so the chain's use lines carry no path
file mkdir $folder/mag $folder/gds $folder/cells
gds write $folder/gds/$top.gds
file copy -force layout/copump_half.mag $folder/mag/copump_half.mag
cellname filepath copump_half $folder/mag
save $folder/mag/$top

# chain netlist
source layout/chain.tcl
chain_netlist $folder/cells/$top.spice copump_half $stages $units $unit_side \
    "generated by layout/tile.tcl with TILE_N=$stages TILE_CS=$units, the netlist of its layout $top.mag"
quit -noprompt
