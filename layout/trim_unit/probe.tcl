# from the project root
# PROBE_DIR=build/trim_unit magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_unit/probe.tcl </dev/null

if {[info exists env(PROBE_DIR)]} {
    set out_dir $env(PROBE_DIR)
} else {
    set out_dir build/trim_unit
}
file mkdir $out_dir

cellname create trim_unit
load trim_unit
box values 0 0 0 0

# one minimum unit
# Pass wmin and lmin, or the generator raises the plate to its own 2 um floor. With
# its default 0.2 um inset Magic writes no Vmim at all on a 1.15 um plate, since one
# 0.42 um via needs 0.36 um of MIM around it, so cap_surround is 0.
magic::gencell sg13g2::cap_cmim unit w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0

# plate centre
select cell unit
set bounds [box values]
set x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
set y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
select clear

# port patches
# Labels attach only to the top cell's own paint. The Metal5 patch sits beside the
# MIM plate, inside the 0.6 um bottom plate surround.
box values ${x}um ${y}um ${x}um ${y}um
box grow c 0.3um
paint metal6
label top c metal6
port make 1

box values [expr {$x + 0.875}]um ${y}um [expr {$x + 0.875}]um ${y}um
box grow c 0.15um
paint metal5
label bottom c metal5
port make 2

gds write $out_dir/trim_unit.gds
quit -noprompt
