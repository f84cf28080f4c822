* menbias analog top and macro

.subckt menbias_analog VDDA VDDD VSS pd en stup_rel buf_en ref_ok iout0 iout1 iout2 iout3 iout4 iout5
+ iout6 iout7 vline
xref VDDA VSS on arm pbias ncore vref det pcas menbias_ref
xmirror VDDA VSS pbias nbias vcas iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 pcas menbias_mirror
xbuffer VDDA VSS pbias on_b buf_on buf_on_b vref vline vline menbias_buffer
xswitch VDDA VDDD VSS pd en stup_rel buf_en det ref_ok on arm buf_on buf_on_b pbias ncore nbias vcas
+ vline on_b menbias_pdsw

* wire estimates between blocks
* pbias runs over a vdda strap, so that most of its wire capacitance is to vdda
cw_pbias pbias VSS 15f
cw_pbias_vdda pbias VDDA 45f
cw_pcas pcas VSS 10f
cw_vref vref VSS 15f
cw_vline vline VSS 30f
cw_on on VSS 10f
cw_on_b on_b VSS 10f
cw_arm arm VSS 10f
cw_buf_on buf_on VSS 10f
cw_buf_on_b buf_on_b VSS 10f
cw_det det VSS 10f
cw_ncore ncore VSS 10f
cw_nbias nbias VSS 10f
cw_vcas vcas VSS 10f
.ends menbias_analog

.subckt menbias VDDA VDDD VSS clk pd en count0 count1 count2 count3 count4 count5 ready iout0 iout1
+ iout2 iout3 iout4 iout5 iout6 iout7 vline
xanalog VDDA VDDD VSS pd en stup_rel buf_en ref_ok iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ vline menbias_analog
xseq VDDD VSS clk en pd ref_ok count0 count1 count2 count3 count4 count5 stup_rel buf_en ready
+ menbias_seq

* wire estimates to the sequencer
cw_ref_ok ref_ok VSS 10f
cw_stup_rel stup_rel VSS 10f
cw_buf_en buf_en VSS 10f
.ends menbias
