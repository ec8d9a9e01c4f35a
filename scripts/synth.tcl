# Conversion control to sg13g2 standard cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set source rtl/conv_ctrl.sv
set wrapper build/logic/conv_ctrl_ports.v

set dont_use {}
foreach cell {sg13g2_sighold sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1
              sg13g2_dlygate4sd3_1 sg13g2_tiehi sg13g2_tielo sg13g2_antennanp} {
    lappend dont_use -dont_use $cell
}

# Port order of the RTL header
proc header_ports {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+conv_ctrl\s*\(([^)]*)\)\s*;} $text -> header]} {
        error "no conv_ctrl header in $path"
    }
    set ports {}
    foreach declaration [split $header ,] {
        if {![regexp {^\s*(input|output)\s+logic\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(\w+)\s*$} \
                  $declaration -> direction range name]} {
            error "can't read port declaration '[string trim $declaration]' in $path"
        }
        lappend ports [list $direction $range $name]
    }
    return $ports
}

# yosys-slang numbers the ports by name, not by their place in the header, so the module is
# renamed and wrapped in one that lists them in the header's order
set ports [header_ports $source]
set names {}
set declarations {}
set connections {}
foreach port $ports {
    lassign $port direction range name
    lappend names $name
    lappend declarations "  $direction $range $name;"
    lappend connections ".$name\($name\)"
}
set channel [open $wrapper w]
puts $channel "module conv_ctrl ([join $names {, }]);"
puts $channel [join $declarations \n]
puts $channel "  conv_ctrl_core core ([join $connections {, }]);"
puts $channel "endmodule"
close $channel

read_liberty -lib $liberty
read_slang $source
yosys rename conv_ctrl conv_ctrl_core
read_verilog $wrapper
hierarchy -check -top conv_ctrl
synth -top conv_ctrl -flatten

# Flip-flops first, then the logic around them
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PP0_} 01 -cell {$_DFF_NN0_} 01
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Ports driven by other ports need a real cell between them
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

tee -o build/logic/cells.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec build/logic/conv_ctrl.v
