# Keep the nets at the clock gate and the output cells as the RTL draws them.
# Port buffering would otherwise put a buffer on pd ahead of the gate, and a
# buffer on each side of ready_gate, so that ready would no longer fall one
# gate after ref_ok. Buffer removal would also take out the two output drivers.
set_dont_touch [get_nets {clk pd ref_ok ready stup_rel buf_en}]
