# pa_core RC extraction

set gds [lindex $argv end-1]
set out_dir [lindex $argv end]
file mkdir $out_dir
cd $out_dir

# Flatten the drawn core so that every strap and strip is in one cell
gds read $gds
load pa_core
select top cell
flatten pa_core_flat
load pa_core_flat
select top cell

# Extract with resistance, split at every device terminal
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice cthresh infinite
ext2spice rthresh 0
ext2spice
puts "pa_core_rc: wrote [pwd]/pa_core_flat.spice"
quit -noprompt
