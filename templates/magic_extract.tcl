# Magic: extract one standard cell with parasitic capacitance (filled by obtra). The load lines
# read the cell: its .mag (hd), or the library GDS read-only (hdll ships no .mag). The .ext goes
# to our work folder, never beside the kit's files.
drc off
{load}
extract path {work_dir}
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out_spice}
quit -noprompt
