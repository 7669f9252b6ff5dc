# resonator_out for simulation: Magic's extraction as the sign-off runs it (flat, capacitance only),
# with the parallel fingers of each device merged into one instance (M=N).
# Run in build/layout after resonator_out.tcl; writes resonator_out_flat.spice.
# Merging keeps every node and capacitance: the fingers of one device share all four terminals, and
# layout/ports.py writes each merged device with its whole width and nf fingers. It cuts the filter
# run about five times, because each finger is otherwise evaluated on its own (616 transistors
# against 89).
crashbackups stop
drc off
gds read resonator_out.gds
load resonator_out
select top cell
flatten resonator_out_flat
load resonator_out_flat
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o resonator_out_flat.spice
quit -noprompt
