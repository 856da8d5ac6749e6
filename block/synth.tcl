# Yosys: block/regbank.sv -> a netlist of our cells only (run as: yosys -c synth.tcl; env RTL, LIB,
# MAP, OUT, WORDS, BITS).
set LIB $::env(LIB)
# clock_gate is a black box here (its RTL body is the behaviour): block/cells_map.v makes it ob_dlclkp_1
# the gate's model beside the RTL (block/clock_gate.sv)
yosys read_slang $::env(RTL) [file join [file dirname [info script]] clock_gate.sv] \
    --top regbank --keep-hierarchy --blackboxed-module clock_gate \
    -G WORDS=$::env(WORDS) -G BITS=$::env(BITS)
yosys hierarchy -check -top regbank
yosys read_liberty -lib $LIB
# -noabc: abc has no logic to optimise here and could not map it (cells_map.v).
# no -flatten: every bank_clkinv stays a module while it is mapped, so that no pass can fold two
# inversions of a clock tree into a wire
yosys synth -top regbank -noabc
# latches by the Liberty: $_DLATCH_P_ -> ob_dlxtp_1, $_DLATCH_N_ -> ob_dlxtn_1
yosys dfflibmap -liberty $LIB
# abc -liberty cannot map onto our one combinational cell (see cells_map.v); the only logic left is
# the clock trees' inversions, mapped here with the clock gates.  check -assert and the select below
# fail on anything else.
yosys techmap -map $::env(MAP)
yosys opt_clean
yosys setattr -mod -unset keep_hierarchy
yosys flatten
# hide every internal wire name, so that the port names win and no assign (net alias) is left
yosys rename -hide w:* i:* o:* %u %d
yosys opt_clean -purge
yosys rename -enumerate -pattern inv_% t:ob_inv_1
yosys check -assert
# the cells by type, written before the check below so that a failure shows what was left
yosys tee -o $::env(OUT).stat stat -liberty $LIB
# only library cells may remain
yosys select -assert-none t:* t:ob_inv_1 %d t:ob_dlxtp_1 %d t:ob_dlxtn_1 %d t:ob_dlclkp_1 %d
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
