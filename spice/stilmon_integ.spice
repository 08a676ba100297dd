.subckt stilmon_integ_buffer VDDA VSSA VBN VMID BUF_EN BOOST INM OUT

* ENABLE
XME1 ENB BUF_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverters
XME2 ENB BUF_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS width for a balanced edge
XME3 EN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverters
XME4 EN ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS width for a balanced edge
* OFFD rises tens of ns after BUF_EN falls and drops at once when it rises.
XME5 OFFD EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ fast release at wake-up
XME6 OFFD EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ starved, sets the clamp delay
XCE1 OFFD VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 40 fF of delay
XME7 OFFDB OFFD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
XME8 OFFDB OFFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS width for a balanced edge

* BIAS
* The VBN mirror is switched at its drain so that VBN sees no source swing.
XMB1 NBIAS VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 60 nA at 100 nA/um, enough for VRST alone
XMB2 PB EN NBIAS VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drain switch
* BOOST (RST) adds 0.22 uA while INT hangs on VRST, which puts the current where the 32 pF load is.
XMB7 NBOOST VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ 0.22 uA at 100 nA/um, INT settles from 0.8 V in under 1 us at ss
XMB8 NBOOSTE BOOST NBOOST VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drain switches
XMB9 PB EN NBOOSTE VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch
XMB3 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so PB reaches its level fast
XMB4 DA PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feed, equal to XMB3
XMB5 DB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feed, equal to XMB3
* The feeds fade out over tens of ns, and the loop keeps VRST in place while they do.
XMB6 PB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak release
* ENB falls at wake-up and throws PB most of the way to its level, which saves about 50 ns.
XCB1 PB ENB sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ about 20 fF, near the PB node capacitance

* SINK SIDE FVF
XMA1 DA VMID SA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ follower, one unit, 0.26 uA in reset
* Parallel units are entered as one device with m, and mult repeats the count because the kit
* scales its mismatch draw by mult alone.
XMA20 PA INM SA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3  $ three units, 0.8 uA in reset, small to keep the VMID gate charge low
XMA3 SA DA TA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shunt, sinks the slewing current; short, so DA carries little gate

* SOURCE SIDE FVF
* Mirror image of the sink side, with the follower on INM.
XMA4 DB INM SB VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, mirror of XMA1
XMA50 QB VMID SB VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3  $ three input units, mirror of XMA20
XMA6 SB DB TB VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, mirror of XMA3

* VMID KICK COMPENSATION
* The input units pull charge out of VMID when SA and SB drop at wake-up. EN rises on the same
* edge and puts a similar charge back through this gate, because the held sample cannot recover.
XMQ1 VMID EN VMID VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1 fC at wake-up

* SINK MIRRORS
XMC10 PA PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ two PMOS units
XMC2 NA PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half, 0.4 uA in reset
XMC3 NA NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short output mirrors keep their poles well above the 3 MHz crossover
XMN0 OUT NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20  $ 20 units, ratio 20, 9 uA in reset and 2.3 uA with RST low

* SOURCE MIRROR
* One diode unit per ten output units, same unit as the sink side.
XMC4 QB QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, one per ten output units
XMP0 OUT QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10  $ 10 units, ratio 10

* OFF CLAMPS
* Every stage is cut on the same OFFD edge so that neither output device outlives the other.
* The shunt sources open so that SA and SB float up and the input units turn off. The gate clamps
* are minimum size because they only hold nodes that no longer carry current.
XMK1 TA OFFDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ source switch, a few mV at idle
XMK2 TB OFFDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source switch, as XMK1
XMK3 NA OFFD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate clamp, minimum
XMK4 PA OFFDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate clamp, minimum
XMK5 QB OFFDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate clamp, minimum

* OUTPUT RESERVOIR
* Sets the loop bandwidth when only the comparator plate is on VRST, and holds VRST at power-down.
XCR1 OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29  $ 1.76 pF each, the array's unit
XCR2 OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XCR3 OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29

.ends stilmon_integ_buffer

.subckt stilmon_integ_switch VDDA VSSA RST INT VRST RSTD DN

* DRIVE
* Long channels keep the drivers from leaking at ff and 85 C while RST is low.
XMD1 RSTB RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives 128 um of PMOS and the next inverters
XMD2 RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the NMOS width for a balanced edge
XMD3 RSTD RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives 128 um of NMOS
XMD4 RSTD RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the NMOS width for a balanced edge
* The dummy gates switch after both main gates, so the dummies take their
* charge only once the main devices are off.
XMD5 DN RSTD VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ dummies need only half the drive
XMD6 DN RSTD VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS width for a balanced edge
XMD7 DP DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummies need only half the drive
XMD8 DP DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS width for a balanced edge

* TRANSMISSION GATE
* The PMOS is nearly off at mid-rail at ss and 1.62 V, so the NMOS alone sets the on-resistance there.
XMS1 INT RSTD VRST VSSA sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ about 0.4 kOhm at ss, mid-rail
XMS2 INT RSTB VRST VDDA sky130_fd_pr__pfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ as wide as the NMOS, so INT junction leakage nearly cancels

* CHARGE DUMMIES
* Devices shorted on INT cancel the main devices' overlap charge and their share of channel charge.
* The PMOS dummy is 3/4 of the main width, because the main PMOS turns off early in the RSTB edge
* and sends most of its channel charge to INT.
XMS3 INT DN INT VSSA sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ half the main NMOS width, one side of its channel charge
XMS4 INT DP INT VDDA sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ wider than half, see below

.ends stilmon_integ_switch

.subckt stilmon_integ_array INT VSSA
* 17 units of about 1.76 pF, 29.9 pF at tt. Bottom plates sit on VSSA, so they need no parasitic estimate.
XC0 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC1 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC2 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC3 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC4 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC5 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC6 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC7 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC8 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC9 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC10 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC11 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC12 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC13 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC14 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC15 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
XC16 INT VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=29
.ends stilmon_integ_array

.subckt stilmon_integ VDDA VSSA VBN VMID RST BUF_EN INT VRST
Xbuffer VDDA VSSA VBN HELD BUF_EN RST VRST VRST stilmon_integ_buffer
Xswitch VDDA VSSA RST INT VRST RSTD DN stilmon_integ_switch
Xarray INT VSSA stilmon_integ_array

* VMID SAMPLE
* The buffer follows a copy of VMID taken while RST is high, so the level that INT is reset to and
* the level that VRST is driven back to for the auto-zero come from one sample on VSSA. VMID itself
* follows VDDA/2 and would move the threshold by half of any supply change within the trial.
* An nfet alone, because a pfet would tie the sample to VDDA through its well.
XMH VMID RSTD HELD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long against leakage at ff and 85 C
XMHD HELD DN HELD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half the main area, takes its channel charge
XCH HELD VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, so the input units' kick at wake-up moves it little

.ends stilmon_integ
