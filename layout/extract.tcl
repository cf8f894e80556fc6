# Magic: the core's RC extraction for the benches (make gds); env GDS, LABELS, OUT
crashbackups stop
drc off
gds read $env(GDS)
load core
flatten -nolabels flat
load flat
select top cell
# the ports in the schematic's order, then a label on each net's strap, which only names it
set f [open $env(LABELS)]
while {[gets $f line] >= 0} {
    lassign $line net x y layer kind
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$kind eq "port"} { select area label; port make }
}
close $f
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o $env(OUT)
quit -noprompt
