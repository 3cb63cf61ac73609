# Magic: extract one standard cell with parasitic capacitance (filled by obtra).
drc off
load {mag_path} -dereference
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out_spice}
quit -noprompt
