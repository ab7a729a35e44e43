yosys -import

set pdk $::env(PDK_ROOT)
set cells $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build build/rtl

# synthesis onto sky130_fd_sc_hd
read_slang rtl/bhatherm_ctrl.sv --top bhatherm_ctrl
synth -top bhatherm_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
write_verilog -noattr $build/bhatherm_ctrl_gl.v
splitnets -ports
opt_clean -purge
tee -o $build/bhatherm_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr $build/bhatherm_ctrl_mapped.v

# cell port order of the kit's spice subckts
set order [dict create]
set source [open $cells/spice/sky130_fd_sc_hd.spice]
set library [regsub -all {\n\+} [read $source] " "]
close $source
set stubs [open $build/sky130_fd_sc_hd_stubs.v w]
foreach line [split $library "\n"] {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set ports [regexp -all -inline {\S+} $ports]
        dict set order $name $ports
        puts $stubs "(* blackbox *) module $name ([join $ports {, }]);"
        foreach port $ports { puts $stubs "  inout $port;" }
        puts $stubs "endmodule"
    }
}
close $stubs

# instances in that order
design -reset
read_verilog -lib $build/sky130_fd_sc_hd_stubs.v
read_verilog $build/bhatherm_ctrl_mapped.v
hierarchy -top bhatherm_ctrl
write_spice -big_endian $build/bhatherm_ctrl_core.spice

# power pins and the wrapper subckt, ports bit by bit
set ports {ckc rst_n en d}
for {set bit 7} {$bit >= 0} {incr bit -1} { lappend ports trim_${bit}_ }
lappend ports pre run int_rst bs
for {set bit 7} {$bit >= 0} {incr bit -1} { lappend ports sel_${bit}_ }
lappend ports pd
for {set bit 11} {$bit >= 0} {incr bit -1} { lappend ports dout_${bit}_ }
lappend ports valid

set core [open $build/bhatherm_ctrl_core.spice]
set out [open $build/bhatherm_ctrl_gates.spice w]
puts $out "* bhatherm_ctrl on sky130_fd_sc_hd\n"
puts $out ".subckt bhatherm_ctrl_gates vdd vss [join $ports { }]"
set instances 0
while {[gets $core line] >= 0} {
    set tokens [regexp -all -inline {\S+} $line]
    if {[llength $tokens] == 0 || [string index $line 0] eq "*"} { continue }
    if {![string match X* [lindex $tokens 0]]} { error "unexpected netlist line: $line" }
    set type [lindex $tokens end]
    set pins [dict get $order $type]
    if {[llength $pins] != [llength $tokens] - 2} { error "pin count of $type" }
    set nodes {}
    foreach pin $pins node [lrange $tokens 1 end-1] {
        switch -- $pin {
            VPWR - VPB { lappend nodes vdd }
            VGND - VNB { lappend nodes vss }
            default { lappend nodes $node }
        }
    }
    puts $out "[lindex $tokens 0] [join $nodes { }] $type"
    incr instances
}
close $core
puts $out ".ends"
close $out
if {$instances < 100} { error "only $instances cells written" }
