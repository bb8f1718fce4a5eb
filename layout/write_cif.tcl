set root [file normalize [file join [file dirname [info script]] ..]]
cd [file join $root build layout]

# The rule script reads boxes of one symbol, so the array is flattened first. CIF
# uses the same output style as the GDS, so implants appear as signoff judges them.
load unit_array
flatten unit_array_flat
load unit_array_flat
cif write unit_array
quit -noprompt
