xs{k} {ports} {cell_full}
