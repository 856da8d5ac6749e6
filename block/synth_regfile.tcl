# Yosys: block/regfile.sv -> our latches and clock gates, the kit's hs cells for the logic (run as:
# yosys -c synth_regfile.tcl; env RTL, LIB (ours), HS_LIB, MAP, OUT, WORDS, BITS, STORAGE=ours|hs:
# hs puts the kit's latch and gate in place of ours, for the area beside).
set LIB $::env(LIB)
set HS_LIB $::env(HS_LIB)
set hs [expr {$::env(STORAGE) eq "hs"}]
# clock_gate is a black box here (its RTL body is the behaviour): regfile_map.v makes it a clock gate
# the gate's model beside the RTL (block/clock_gate.sv)
yosys read_slang $::env(RTL) [file join [file dirname [info script]] clock_gate.sv] \
    --top regfile --blackboxed-module clock_gate \
    -G WORDS=$::env(WORDS) -G BITS=$::env(BITS)
yosys hierarchy -check -top regfile
yosys techmap {*}[expr {$hs ? "-D HS" : ""}] -map $::env(MAP)
yosys read_liberty -lib $LIB
yosys read_liberty -lib $HS_LIB
yosys synth -top regfile -flatten
# latches by the storage's Liberty: $_DLATCH_P_ -> ob_dlxtp_1 (or hs's dlxtp_1, not the reset
# or two-output latches of hs)
if {$hs} {
  yosys dfflibmap -liberty $HS_LIB -dont_use *dlrt* -dont_use *dlrb* -dont_use *dlxb* -dont_use *dlxtp_2 \
      -dont_use *dlxtp_4
} else {
  yosys dfflibmap -liberty $LIB
}
yosys opt_clean
# the decoder and the read multiplexers onto hs cells (abc maps combinational logic only)
yosys abc -liberty $HS_LIB
yosys opt_clean
yosys hilomap -hicell sky130_fd_sc_hs__conb_1 HI -locell sky130_fd_sc_hs__conb_1 LO
# hide every internal wire name, so that the port names win and no assign (net alias) is left
yosys rename -hide w:* i:* o:* %u %d
yosys opt_clean -purge
yosys check -assert
# the cells by type, written before the check below so that a failure shows what was left
yosys tee -o $::env(OUT).stat stat -liberty $LIB -liberty $HS_LIB
# only library cells may remain: ours and hs's
yosys select -assert-none t:* t:ob_* %d t:sky130_fd_sc_hs__* %d
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
