# MAGIC_SCRIPT=tests/cases/ring_variants.tcl RING_CASE_DIR=FOLDER magic ... layout/batch.tcl
# from the project root; writes the ring check's inputs into FOLDER, which must exist

set leaf [file normalize layout/copump_half.mag]
set dir [file normalize $env(RING_CASE_DIR)]
set ring_layers psubdiff,psubdiffcont,locali,viali,metal1

units internal
snap internal

proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layers x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layers
}

proc strip {layers x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    erase $layers
}

proc variant {name script} {
    global leaf dir
    file copy -force $leaf [file join $dir $name.mag]
    load [file join $dir $name.mag]
    uplevel #0 $script
    save [file join $dir $name.mag]
}

proc chain {folder name leaves label} {
    cellname create $name
    load $name
    set x 0
    foreach cell $leaves {
        box values ${x}um 0um ${x}um 0um
        getcell [file join $folder $cell] child 0 0
        incr x 25
    }
    if {$label} {
        area 37.0 0.0 38.0 0.6
        label VSS FreeSans 0.2um 0 0 0 c metal1
    }
    save [file join $folder $name.mag]
}

# ring from the box x1..x2, y1..y2 in um, width 0.5 um, contacts along the middle
proc outer_ring {x1 y1 x2 y2 contacts} {
    set sides [list \
            $x1 $y1 $x2 [expr {$y1 + 0.5}] \
            $x1 [expr {$y2 - 0.5}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.5}] $y2 \
            [expr {$x2 - 0.5}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect psubdiff,locali,metal1 $a $b $c $d
    }
    if {$contacts} {
        foreach {a b c d} $sides {
            set a [expr {$a + 0.165}]
            set b [expr {$b + 0.165}]
            set c [expr {$c - 0.165}]
            set d [expr {$d - 0.165}]
            rect psubdiffcont $a $b $c $d
            rect viali $a $b $c $d
        }
    }
}

# leaf ring in um: x 2.9..8.5, y 0..5.8, sides 0.6 wide, contact strips 0.215..0.385 in;
# finger gates at x 5.205, 5.685, 6.165 and 6.645, 0.15 long, y 1.65..4.15
proc left_contacts_only {y1 y2} {
    foreach {a b} [list 0.385 $y1 $y2 5.415] {
        if {$a >= $b} {
            continue
        }
        strip psubdiffcont,viali 3.115 $a 3.285 $b
        rect psubdiff 3.115 $a 3.285 $b
        rect locali,metal1 3.115 $a 3.285 $b
    }
}

proc moved_left_side {outer} {
    global ring_layers
    strip $ring_layers 2.9 0.0 3.5 5.8
    set inner [expr {$outer + 0.6}]
    rect psubdiff,locali,metal1 $outer 0.0 $inner 5.8
    rect psubdiff,locali,metal1 $outer 0.0 3.5 0.6
    rect psubdiff,locali,metal1 $outer 5.2 3.5 5.8
    rect psubdiffcont [expr {$outer + 0.215}] 0.215 [expr {$outer + 0.385}] 5.585
    rect viali [expr {$outer + 0.215}] 0.215 [expr {$outer + 0.385}] 5.585
}

file mkdir $dir/clean $dir/cut

# one side cut across every ring layer
variant ring_cut_top {strip $ring_layers 5.9 5.2 6.2 5.8}
variant ring_cut_bottom {strip $ring_layers 5.9 0.0 6.2 0.6}
variant ring_cut_left {strip $ring_layers 2.9 2.75 3.5 3.05}
variant ring_cut_right {strip $ring_layers 7.9 2.75 8.5 3.05}

# left and top sides meet only at a corner point, which magic does not connect
variant ring_corner_touch {strip $ring_layers 2.9 5.2 3.5 5.8}

# tap and li intact, metal1 cut
variant ring_metal1_cut {
    strip metal1,viali 2.9 2.5 3.5 2.8
    rect locali 2.9 2.5 3.5 2.8
}

# rail cut on both sides of the ring, which is labelled GUARD
variant ring_wrong_net {
    strip metal1 2.6 0.0 2.8 0.6
    strip metal1 8.6 0.0 8.8 0.6
    area 5.9 5.6 6.1 5.8
    label GUARD FreeSans 0.1um 0 0 0 c metal1
}

# left side moved out from the rightmost finger: whole side past 5 um, its contacts
# 5.01 um away, its contacts 4.99 um away
variant ring_far {moved_left_side 1.035}
variant ring_far_contacts {moved_left_side 1.25}
variant ring_near {moved_left_side 1.27}

# left contacts end where the fingers start, top without licon, right without mcon
variant ring_contacts {
    left_contacts_only 1.45 1.65
    strip psubdiffcont 3.285 5.415 8.115 5.585
    rect psubdiff 3.285 5.415 8.115 5.585
    strip viali 8.115 0.385 8.285 5.415
    rect locali,metal1 8.115 0.385 8.285 5.415
}
variant ring_contacts_short {left_contacts_only 1.65 1.82}

# two rings, only one of which meets every rule
variant ring_nested_inner {outer_ring 1.9 -1.0 9.5 6.8 0}
variant ring_nested_outer {
    left_contacts_only 5.415 5.415
    outer_ring 1.9 -1.0 9.5 6.8 1
}

variant ring_no_device {strip nmoslvt 5.0 1.5 7.0 4.3}

# chains of three leaves with VSS labelled in the parent
file copy -force $leaf $dir/clean/copump_half.mag
chain $dir/clean ring_chain {copump_half copump_half copump_half} 1
chain $dir/clean ring_chain_unlabelled {copump_half copump_half copump_half} 0

# same cell names, middle leaf cut
cellname create ring_cases_blank
load ring_cases_blank
foreach cell [cellname list allcells] {
    if {$cell ni {(UNNAMED) ring_cases_blank}} {
        cellname delete $cell -noprompt
    }
}
file copy -force $leaf $dir/cut/ring_leaf.mag
load $dir/cut/ring_leaf.mag
file copy -force $leaf $dir/cut/copump_half.mag
load $dir/cut/copump_half.mag
strip $ring_layers 5.9 5.2 6.2 5.8
save $dir/cut/copump_half.mag
chain $dir/cut ring_chain {ring_leaf copump_half ring_leaf} 1

quit -noprompt
