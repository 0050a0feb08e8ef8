yosys -import

if {$argc != 2} {
    puts stderr "usage: yosys -c design/chop_clock.tcl -- RTL GATES"
    exit 2
}
lassign $argv rtl gates
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ
read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top chop_clock

# MAP
synth -top chop_clock -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*

# The flop mapping puts an inverter of PD before every reset pin; merging leaves one
opt_merge -share_all
opt_clean -purge

# TIES AND NETS
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -noinit -mapped
tee -o [file rootname $gates]_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $gates
