set out build/layout/named
if {[info exists env(RCP_OUT)]} { set out $env(RCP_OUT) }
set out [file normalize $out]

# the layout drawn with every track labelled, so that inner nets keep the schematic's names
gds read $out/rcp_cell.gds
load rcp_cell
select top cell
flatten rcp_cell_flat
load rcp_cell_flat
cellname delete rcp_cell
cellname rename rcp_cell_flat rcp_cell
load rcp_cell

# capacitance only, every coupling capacitor kept, one line per finger
cd $out
extract style ngspice()
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $out/rcp_cell_fingers.spice
quit -noprompt
