# Yosys: ob_chain.sv -> netlist of ob_inv_1 (run as: yosys -c synth.tcl; env RTL, LIB, MAP, OUT).
set LIB $::env(LIB)
yosys read_slang $::env(RTL) --top ob_chain --keep-hierarchy
yosys hierarchy -check -top ob_chain
yosys read_liberty -lib $LIB
# --keep-hierarchy above and no -flatten here: every ob_chain_inv stays a module while it is mapped, so that no pass can fold two
# inversions into a wire (see ob_chain.sv)
yosys synth -top ob_chain
# abc -liberty cannot map onto a library whose only logic cell is an inverter (ABC: "Library with
# only 1 cell classes cannot be used", also with the map/amap mappers), so the inverters, the only
# logic left after synth, are mapped by techmap.  check -assert below fails on anything unmapped.
yosys techmap -map $::env(MAP)
yosys opt_clean
# the RTL's keep_hierarchy would stop flatten
yosys setattr -mod -unset keep_hierarchy
yosys flatten
# hide every internal wire name, so that the port names win and no assign (net alias) is left
yosys rename -hide w:* i:* o:* %u %d
yosys opt_clean -purge
# instance names inv_<n> instead of the flattened generate paths
yosys rename -enumerate -pattern inv_% t:ob_inv_1
yosys check -assert
# only library cells may remain
yosys select -assert-none t:* t:ob_inv_1 %d
yosys stat -liberty $LIB
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
