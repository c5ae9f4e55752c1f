# Magic batch script: the abstract of a cell from its GDS.
# usage: magic -dnull -noconsole -rcfile <sky130A.magicrc> lef.tcl LAYOUT.gds CELL OUT.lef
set arguments [lrange $argv end-2 end]
lassign $arguments layout cell out
gds read $layout
load $cell
select top cell
lef write $out -hide
quit -noprompt
