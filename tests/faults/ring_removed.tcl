# deliberate test bug: planted to show that the ring check catches a leaf
# without its guard ring; never part of a real build
units internal
snap internal
load layout/copump_half.mag

# all substrate tap, so that no ring survives a moved leaf
select top cell
erase psubdiff,psubdiffcont

# ring sides from layout/draw_half.tcl, x 2.9..8.5 um, y 0..5.8 um, 0.6 um wide
foreach {x1 y1 x2 y2} {
    2.9 0.0 8.5 0.6
    2.9 5.2 8.5 5.8
    2.9 0.0 3.5 5.8
    7.9 0.0 8.5 5.8
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase locali,viali,metal1
}

save layout/copump_half.mag
quit -noprompt
