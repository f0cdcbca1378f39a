# Synthesis check of comiro_ctrl on sky130_fd_sc_hd: yosys -c flow/logic_synth.tcl (TMPDIR=/tmp)

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources {}
foreach name {comiro_pkg comiro_divider comiro_sequencer comiro_chop tdc_decode
              comiro_integrator comiro_lock comiro_ctrl} {
  lappend sources $root/rtl/$name.sv
}

read_slang {*}$sources --top comiro_ctrl
synth -top comiro_ctrl -flatten

# Latches are never intended in this design
select -assert-none {t:$_DLATCH*_} {t:$_SR*_} {t:$dlatch} {t:$adlatch}

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Every cell must now come from the library
select -assert-none {t:$*}
tee -o [pwd]/logic_synth_stat.txt stat -liberty $liberty
