# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc probe.tcl
# writes trim_unit.gds into $env(PROBE_DIR), default build/trim_unit

if {[info exists env(PROBE_DIR)]} {
    set out_dir $env(PROBE_DIR)
} else {
    set out_dir build/trim_unit
}
file mkdir $out_dir
random seed 1

cellname create trim_unit
load trim_unit
box values 0 0 0 0

# one minimum unit
# The generator's own 2 um minimum would apply unless wmin and lmin are passed. Its
# 0.2 um contact inset also leaves the 1.15 um plate without room for a Vmim square
# (0.42 um plus 0.36 um of enclosure each side), so cap_surround is set to 0.
magic::gencell sg13g2::cap_cmim unit w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0

# ports on metal in the top cell
box values 0 0 0 0
select cell unit
set bounds [box values]
set x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
set y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
select clear
# labels attach only to the top cell's own paint, so patches lie inside the plates
box values ${x}um ${y}um ${x}um ${y}um
box grow c 0.3um
paint metal6
label top c metal6
port make 1
box values [expr {$x + 0.675}]um ${y}um [expr {$x + 0.675}]um ${y}um
box grow c 0.15um
paint metal5
label bottom c metal5
port make 2

gds write $out_dir/trim_unit.gds
quit -noprompt
