# aproscal: Magic batch script, one standard cell to SPICE with parasitics.
#
# Run from a scratch directory that holds a copy of the cell's .mag:
#   EXTRACT_CELL=<cell> EXTRACT_STYLE=c|rc EXTRACT_OUT=<file.spice> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     extract_cell.tcl
#
# Style c:  devices and lumped parasitic capacitance (ground and coupling),
#           no threshold (cthresh 0).
# Style rc: the same plus extresist (per-net resistor networks, tolerance 10,
#           cthresh 0).
# ext2spice writes device geometry in microns with no unit suffix (w=0.84
# l=0.15, ad/as in um^2, pd/ps in um): with the decks' `.option scale=1e-6`
# this is exactly the kit's schematic convention (w=840000u).

set cell  $::env(EXTRACT_CELL)
set style $::env(EXTRACT_STYLE)
set out   $::env(EXTRACT_OUT)

load $cell
select top cell
if {$style eq "rc"} {
  extract do resistance
}
extract all
if {$style eq "rc"} {
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  extresist
}
ext2spice lvs
ext2spice cthresh 0
if {$style eq "rc"} {
  ext2spice extresist on
}
ext2spice -o $out
quit -noprompt
