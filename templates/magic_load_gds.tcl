# Read one cell from its library GDS, read-only: hdll ships no .mag (filled by obtra, into
# magic_extract.tcl).
gds readonly true
gds read {gds_path}
load {cell}
