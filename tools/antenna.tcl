# Antenna check of the drawn pair with the kit's ratios, run by `make layout` in build/antenna
drc off
addpath ../layout
load basq_refpair
select top cell
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
