* needs .param vddd in the deck and the sky130_fd_sc_hd spice netlist included by the bench

.subckt menbias_seq_cosim VDDD VSS clk en pd ref_ok count0 count1 count2 count3 count4 count5
+ stup_rel buf_en ready

* inputs
ainputs [%vd(clk VSS) %vd(en VSS) %vd(pd VSS) %vd(ref_ok VSS)
+ %vd(count5 VSS) %vd(count4 VSS) %vd(count3 VSS) %vd(count2 VSS) %vd(count1 VSS) %vd(count0 VSS)]
+ [clk_logic en_logic pd_logic ref_ok_logic
+ count5_logic count4_logic count3_logic count2_logic count1_logic count0_logic] to_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p

* sequencer, vectors msb first
aseq [clk_logic en_logic pd_logic ref_ok_logic
+ count5_logic count4_logic count3_logic count2_logic count1_logic count0_logic]
+ [stup_rel_logic buf_en_logic ready_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/menbias_seq.vvp"] delay=10p

* outputs
aoutputs [stup_rel_logic buf_en_logic ready_logic]
+ [%vd(stup_rel_dac VSS) %vd(buf_en_dac VSS) %vd(ready_dac VSS)] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p

xstup_rel stup_rel_dac VSS VSS VDDD VDDD stup_rel sky130_fd_sc_hd__buf_2
xbuf_en buf_en_dac VSS VSS VDDD VDDD buf_en sky130_fd_sc_hd__buf_2
xready ready_dac VSS VSS VDDD VDDD ready sky130_fd_sc_hd__buf_2

.ends
