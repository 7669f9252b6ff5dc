# The top level's own tracks of truldi, without its blocks, extracted for their capacitance
# (the phase bundle's load in benches/clkgen_check.sp). Run in build/top after make layout-top;
# writes truldi_wiring.spice.
crashbackups stop
drc off
gds read truldi.gds
load truldi
foreach instance {xrin xrout xclk xbias xaaf} {
    select cell $instance
    delete
}
flatten truldi_wiring
load truldi_wiring
select top cell
extract do local
extract no resistance
extract all
ext2spice cthresh 0
ext2spice -o truldi_wiring.spice
quit -noprompt
