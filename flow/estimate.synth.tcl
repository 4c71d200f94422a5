yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

read_liberty -lib $liberty
read_slang -D BARLEY_SYNTHESIS --keep-hierarchy --top barley_core {*}[lsort [glob rtl/*.sv]]
synth -top barley_core
dfflibmap -liberty $liberty

# delay-driven mapping with upsizing; the default script keeps ripple carries
abc -liberty $liberty -script "+strash;balance;rewrite;refactor;balance;dch,-f;map,-D,3000;topo;buffer,-p;upsize,-D,3000;topo"
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
stat -liberty $liberty
write_verilog -noattr build/estimate/barley_core.v
