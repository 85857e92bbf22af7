# ---------------------------------------------------------------------------
# lef.tcl  a drawn block's LEF view, written by Magic from its GDS
# ---------------------------------------------------------------------------
# LEF_CELL names the block and LEF_GDS its GDS; the view is written to the
# working folder. The kit's PCells are read as they are drawn.
gds readonly true
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
select top cell
port makeall
lef write $::env(LEF_CELL).lef
quit -noprompt
