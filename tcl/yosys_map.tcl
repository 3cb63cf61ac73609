# Yosys: map tests/cases/adder4.v (or $OBTRA_DESIGN) onto one Obtra Liberty ($OBTRA_LIB) and write
# the mapped netlist ($OBTRA_MAPPED). Every cell the library offers may be used.
yosys -import
read_verilog $::env(OBTRA_DESIGN)
synth -top $::env(OBTRA_TOP) -flatten
read_liberty -lib $::env(OBTRA_LIB)
abc -liberty $::env(OBTRA_LIB)
opt_clean -purge
stat -liberty $::env(OBTRA_LIB)
write_verilog -noattr -noexpr $::env(OBTRA_MAPPED)
