# ldo_core extraction, parallel devices merged

# Flatten first: the generated devices leave each finger's strips apart, so
# fingers merge only once the straps that join them are in the same cell.
load ldo_core
select top cell
flatten ldo_core_flat
load ldo_core_flat
select top cell

# capacitance only, with coupling
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ldo_core_flat.spice
quit -noprompt
