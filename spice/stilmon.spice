.subckt stilmon VDDA VSSA IREF INT VRST RST BUF_EN CMP_EN AZ LATCH UP DN TRIM0 TRIM1 TRIM2 TRIM3 DOUT
Xbias VDDA VSSA IREF VBP VBPC VBNC VMID VBN stilmon_bias
Xcell VDDA VSSA VBP VBPC VBNC UP DN TRIM0 TRIM1 TRIM2 TRIM3 INT stilmon_cell
Xinteg VDDA VSSA VBN VMID RST BUF_EN INT VRST stilmon_integ
Xcomp VDDA VSSA VBN INT VRST CMP_EN AZ LATCH DOUT stilmon_comp
.ends
