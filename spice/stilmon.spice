.subckt stilmon VDDA VSSA IREF INT VRST RST BUF_EN CMP_EN AZ LATCH UP DN TRIM0 TRIM1 TRIM2 TRIM3 DOUT
Xbias VDDA VSSA IREF VBP VBPC VBNC VMID VBN stilmon_bias
Xcell VDDA VSSA VBP VBPC VBNC UP DN TRIM0 TRIM1 TRIM2 TRIM3 INT stilmon_cell
Xinteg VDDA VSSA VBN VMID RST BUF_EN INT VRST stilmon_integ
Xcomp VDDA VSSA VBN INT VRST CMP_EN AZ LATCH DOUT stilmon_comp

* block-to-block wiring, estimated until the top is drawn
Cw_int INT VSSA 20f
Cw_vrst VRST VSSA 10f
Cw_vbp VBP VSSA 10f
Cw_vbpc VBPC VSSA 10f
Cw_vbnc VBNC VSSA 10f
Cw_vmid VMID VSSA 5f
Cw_vbn VBN VSSA 10f
.ends
