# Magic: extract one standard cell from the library's GDS (hdll ships no .mag), with parasitic
# capacitance (filled by obtra). Read-only GDS cells; the .ext goes to our work folder.
drc off
gds readonly true
gds read {gds_path}
load {cell}
extract path {work_dir}
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out_spice}
quit -noprompt
