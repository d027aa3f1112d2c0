yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(LIBERTY)] || ![file readable $::env(LIBERTY)]} {
    error "LIBERTY must name a readable sky130_fd_sc_hd Liberty file"
}
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang [file join $root rtl test_control.sv]
hierarchy -check -top test_control
synth -flatten -top test_control

# map to kit cells, leaving out the special-purpose ones
set avoid {-dont_use *__lpflow_* -dont_use *__probe*_p_* -dont_use *__macro_sparecell}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# tie cells for any constant
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
yosys rename -enumerate -pattern cell_% t:*

check -assert -mapped -noinit
stat -liberty $liberty

file mkdir [file join $root build synth]
write_verilog -noattr [file join $root build synth test_control.v]
write_json [file join $root build synth test_control.json]
