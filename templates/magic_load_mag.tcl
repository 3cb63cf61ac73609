# Read one hd cell from its .mag (filled by obtra, into magic_extract.tcl).
load {mag_path} -dereference
