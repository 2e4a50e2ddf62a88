# yosys -c flow/synth.tcl
# Maps espel_ctrl onto the sg13g2 standard cells and writes build/synth/espel_ctrl.v.

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set output  [file join $root build synth espel_ctrl.v]
file mkdir [file dirname $output]

yosys read_liberty -lib $liberty
yosys read_slang --top espel_ctrl [file join $root rtl espel_ctrl.sv]

# keep the hand-made state code, whose single-bit steps suit the decoded controls
yosys synth -top espel_ctrl -flatten -nofsm

# flip-flops and the gate latch
# Scan flip-flops are left out, so the two code bits that reset to one get an inverted reset flip-flop.
yosys dfflibmap -liberty $liberty -dont_use sg13g2_sdf*

# gates
# The logic leaks through power-down at ff, 105 C, so ABC maps onto single-stage inverting cells.
# The two-stage cells left out (and, or, a21o, o21a, the b-input gates) carry an output inverter
# and leaked 10 to 16 nA apiece in that state, against 1 to 7 nA for most single-stage gates.
# Leaving out xor, xnor and mux as well took another 20 nA off the whole logic.
set two_stage {sg13g2_and* sg13g2_or* sg13g2_a21o_* sg13g2_o21a_* sg13g2_nand2b* sg13g2_nor2b*
    sg13g2_nand3b* sg13g2_nor3b* sg13g2_mux* sg13g2_xor* sg13g2_xnor*}
set dont_use {}
foreach pattern $two_stage {
    lappend dont_use -dont_use $pattern
}
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# constants on tie cells, one buffer where two outputs would share a net
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert

# clk loads the instantiated clock gate alone
yosys select -assert-count 1 c:clock_gate
yosys select -assert-count 1 w:clk %co c:* %i

yosys tee -o [file join $root build synth espel_ctrl.stat] stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
