# Sequencer synthesis

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set source $root/rtl/ldo_seq.sv
set output_dir $root/build/seq
foreach path [list $liberty $source] {
    if {![file readable $path]} {
        error "synth_seq: cannot read $path"
    }
}
file mkdir $output_dir

# Read and elaborate
puts "synth_seq: reading $source"
read_liberty -lib $liberty
read_slang $source --top ldo_seq
hierarchy -check -top ldo_seq
synth -top ldo_seq -flatten

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge

# Refuse unmapped logic
check -assert -noinit
select -assert-none t:\$*

# Report and write
tee -o $output_dir/ldo_seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output_dir/ldo_seq.v
puts "synth_seq: wrote $output_dir/ldo_seq.v"
