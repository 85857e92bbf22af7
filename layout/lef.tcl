# ---------------------------------------------------------------------------
# lef.tcl  a drawn block's LEF view, written by Magic from its GDS
# ---------------------------------------------------------------------------
# LEF_CELL names the block, LEF_GDS its GDS and LEF_PORTS its schematic's ports;
# the view is written to the working folder. The kit's PCells are read as they
# are drawn. Each port's label is made a port (text labels alone give no pins);
# labels of inner nets that benches read (vdd_f in the buffer) stay labels, and
# their metal goes under OBS with the rest.
gds readonly true
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
select top cell
# A port with no label makes Magic print "Couldn't find label", which the
# Makefile's lef rule refuses.
if {$::env(LEF_PORTS) eq ""} {
    puts "lef.tcl: Couldn't find label: no ports given"
}
foreach name $::env(LEF_PORTS) {
    findlabel $name
    port make
}
lef write $::env(LEF_CELL).lef
quit -noprompt
