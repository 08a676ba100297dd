# VMID start-up

## What failed

The first bias_dc run at tt gave a start-up time of 55 us after the end of the 10 us supply ramp, with every bias except VMID settled within 7 us.

## Cause

VMID carries a 0.8 pF MIM capacitor to each rail. The capacitor to VDDA had its bottom plate on VMID, so the estimated 60 fF bottom-plate load sat on VMID alone. The ramp then divided unevenly, and the stack current (tens of nA at tt, a few nA at ss_cold) had to correct the error slowly.

## Fix

Both capacitors have their top plate on VMID, and the bottom-plate estimate now loads the supply. The ramp divides evenly and VMID follows VDDA/2 during the ramp. The start-up time fell to about 7 us at tt in the next run. After the later change to a six-device VBNC stack the slowest bias is VBNC, at 14 to 19 us after the ramp.
