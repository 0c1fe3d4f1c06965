# cut from one sign-off run by protrace.datasheet (make datasheet-case)
crashbackups stop
if {[catch {
drc off
gds read "/work/main/build/signoff/amp/cells/amp/rc/flat.gds"
if {[cellname list exists "flat"] eq 0} { error {the cell was not read} }
load "flat"
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o flat.spice
} problem]} { puts "Error: $problem" } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
