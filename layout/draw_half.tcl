# writes layout/copump_half.mag, or LEAF_DIR/copump_half.mag when LEAF_DIR is set

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

set width 25.0
set height 33.0
set xd 6.0
set yd 2.9

cellname create copump_half_draw
load copump_half_draw
snap internal

# device, four fingers of 2.5 um
box values ${xd}um ${yd}um ${xd}um ${yd}um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm1 w 2.5 l 0.15 nf 4 guard 0 \
    topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
select cell xm1
lassign [box values] bx1 by1 bx2 by2
move [expr {round($xd * 200) - ($bx1 + $bx2) / 2}]i [expr {round($yd * 200) - ($by1 + $by2) / 2}]i
select clear

# gate and drain network
proc dev {layer x1 y1 x2 y2} {
    global xd yd
    rect $layer [expr {$xd + $x1}] [expr {$yd + $y1}] [expr {$xd + $x2}] [expr {$yd + $y2}]
}
dev metal1 -1.7 1.41 0.865 1.64
dev metal1 -1.7 -1.64 0.595 -1.41
dev metal1 -1.7 -1.64 -1.47 1.64
foreach x {-0.595 0.365} {
    dev metal1 $x 1.25 [expr {$x + 0.23}] 1.41
    dev metal1 $x -1.41 [expr {$x + 0.23}] -1.25
}
dev metal1 -1.715 -0.16 -1.455 0.16
dev via1 -1.715 -0.13 -1.455 0.13
dev metal2 [expr {-$xd}] -0.15 -1.4 0.15

# source bus
foreach x {-1.09 -0.13 0.83} {
    dev metal1 $x -0.16 [expr {$x + 0.26}] 0.16
    dev via1 $x -0.13 [expr {$x + 0.26}] 0.13
}
dev metal2 -1.2 -0.15 [expr {$width - $xd}] 0.15

# guard ring
set rx1 [expr {$xd - 3.1}]
set rx2 [expr {$xd + 2.5}]
set ry1 [expr {$yd - 2.9}]
set ry2 [expr {$yd + 2.9}]
foreach {x1 y1 x2 y2} [list \
        $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}] \
        $rx1 [expr {$ry2 - 0.6}] $rx2 $ry2 \
        $rx1 $ry1 [expr {$rx1 + 0.6}] $ry2 \
        [expr {$rx2 - 0.6}] $ry1 $rx2 $ry2] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$rx1 + 0.215}] [expr {$ry1 + 0.215}] [expr {$rx2 - 0.215}] [expr {$ry1 + 0.385}] \
        [expr {$rx1 + 0.215}] [expr {$ry2 - 0.385}] [expr {$rx2 - 0.215}] [expr {$ry2 - 0.215}] \
        [expr {$rx1 + 0.215}] [expr {$ry1 + 0.215}] [expr {$rx1 + 0.385}] [expr {$ry2 - 0.215}] \
        [expr {$rx2 - 0.385}] [expr {$ry1 + 0.215}] [expr {$rx2 - 0.215}] [expr {$ry2 - 0.215}]] {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}

# vss rail
rect metal1 0 0 $width 0.6

# coupling capacitor, bottom plate on the far side
rect metal3 1.26 9.46 23.74 31.94
rect mimcap 1.4 9.6 23.6 31.8
rect mimcapcontact 1.6 9.8 23.4 31.6
rect metal4 1.595 9.795 23.405 31.605

# upper node to the top plate
rect metal2 19.7 2.4 20.7 3.4
rect metal3 19.6 1.4 23.0 4.4
rect via2 19.8 2.5 20.6 3.3
rect via3 21.6 2.4 22.6 3.4
rect metal4 21.3 1.9 22.9 9.8

# ports
pin lower metal2 0 2.75 0.3 3.05 1
pin upper metal2 [expr {$width - 0.3}] 2.75 $width 3.05 2
pin far metal3 11.0 20.0 14.0 23.0 3
pin VSS metal1 12.0 0 13.0 0.6 4

flatten copump_half
load copump_half
select top cell
drc check
drc catchup
puts "drc count: [drc list count total]"
property written_by layout/draw_half.tcl
set folder layout
if {[info exists env(LEAF_DIR)]} { set folder $env(LEAF_DIR) }
file mkdir $folder
save $folder/copump_half
quit -noprompt
