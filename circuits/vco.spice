* ALRIC LC oscillator with varactor slices and 4-bit capacitor bank

* bank unit
* One step of about 39 fF differential (44 fF on, 5 fF off). The switch sits between the
* bottom plates, so it works at a virtual ground and needs no bias current. The plates are
* biased from the inverted bit, to ground when on and to vdd when off, so the off switch
* junctions stay reverse biased. We use resistors there, not pull-up PMOS, because a pull-up's
* drain junction would be forward biased at the top of the swing.
.subckt vco_unit lp ln sel sel_b vss
* 6.5 x 6.5 um per side
XCP lp plate_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCN ln plate_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* 40 ohm on at tt, 60 ohm at ss and 125 C, so the on unit Q is 23 to 39
XSW plate_p sel plate_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* plate bias, about 36 kohm
XRP plate_p sel_b vss sky130_fd_pr__res_high_po w=0.35 l=40
XRN plate_n sel_b vss sky130_fd_pr__res_high_po w=0.35 l=40
.ends vco_unit

* varactor slice
* The gates are AC coupled to the tank and biased from their own tap, the wells sit on vctrl.
* Each slice is centred at a different vctrl, which flattens Kvco.
.subckt vco_slice lp ln vctrl bias vss count=10
* 27 x 27 um, 4 to 6 times the varactor maximum, so the series loss of span stays small
XCP lp gate_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCN ln gate_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* about 50 kohm, 100 kohm across the tank per slice
XRP gate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=50
XRN gate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=50
* hvt curve, wider and with a smaller process shift than lvt. Narrow fingers (w = 2 um)
* keep the gate resistance down, Q near 12 in accumulation against 8 at w = 5 um.
XVP gate_p vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.5 m={count}
XVN gate_n vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.5 m={count}
.ends vco_slice

.subckt vco vdd vss vctrl band0 band1 band2 band3 ib tail_fast lp ln lct

* tail mirror, 1:45, 5/1 units at the same density
* A 100 uA reference, so the bias cell's noise is multiplied 45 times, not 225, and the
* reference itself slews the 50 pF of gate through the bypass.
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
* gate filter, about 370 kohm into 50 pF, corner near 9 kHz
* Above the corner the bias cell's noise falls as 1/(RC)^2 and the resistor's own as 1/(RC^2),
* and both reach the tail through its full gm, so the capacitance does most of the work.
XRT ib tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=400
* about 40 pF of PMOS gate, inverted from vdd, the tail gate itself adds about 9 pF
XCT vdd tail_gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1200 nf=60 ad=174 as=174 pd=1224 ps=1224
* 4.5 mA, L = 1 um for low flicker noise and output conductance. The current is set by
* start-up at ss and 125 C in the lowest band, where the coil alone is down to 245 ohm.
XPT lct tail_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1125 nf=225 ad=163.9 as=163.9 pd=1196 ps=1196

* filter bypass
* tail_fast is high from the bias enable until the loop's release, so every start or reset
* slews the gate from the diode through XNB and the filter only takes over once the gate has
* settled. The gate sits at 0.46 to 0.50 V, so a PMOS switch would be off there.
XNB tail_gate tail_fast ib vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1.2 V of drive at ss, under 300 ohm against the diode's 2 kohm
* Minimum length keeps its channel and overlap charge near 10 fC, about 0.2 mV on the 50 pF
* when it opens. Regular threshold, because open it sits with both ends at the diode voltage and
* leaks tens of pA at ss, well under a mV across XRT.

* cross-coupled pair
* 192 um each, moderate inversion, small-signal loop gain 2.3 to 3.5 at ss and 125 C
XM1 lp ln vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=192 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
XM2 ln lp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=192 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5

* varactor bias taps
* A divider from vdd down to the tank common mode at lct, about 13 uA. The taps sit 0.19 to
* 0.84 of the way up, about 0.28 V apart at tt while oscillating.
XRS0 lct tap1 vss sky130_fd_pr__res_high_po w=0.35 l=18.8
XRS1 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=21.9
XRS2 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=21.8
XRS3 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=21.9
XRS4 tap4 vdd vss sky130_fd_pr__res_high_po w=0.35 l=15.6

* varactor slices
* outer slices larger, to hold Kvco up towards the ends of the range
XV1 lp ln vctrl tap1 vss vco_slice count=36
XV2 lp ln vctrl tap2 vss vco_slice count=24
XV3 lp ln vctrl tap3 vss vco_slice count=24
XV4 lp ln vctrl tap4 vss vco_slice count=36

* band bit inverters, minimum size, they only drive the plate resistors
XIN0 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 band3_b band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bank, binary weighted, 15 units
XB0_0 lp ln band0 band0_b vss vco_unit
XB1_0 lp ln band1 band1_b vss vco_unit
XB1_1 lp ln band1 band1_b vss vco_unit
XB2_0 lp ln band2 band2_b vss vco_unit
XB2_1 lp ln band2 band2_b vss vco_unit
XB2_2 lp ln band2 band2_b vss vco_unit
XB2_3 lp ln band2 band2_b vss vco_unit
XB3_0 lp ln band3 band3_b vss vco_unit
XB3_1 lp ln band3 band3_b vss vco_unit
XB3_2 lp ln band3 band3_b vss vco_unit
XB3_3 lp ln band3 band3_b vss vco_unit
XB3_4 lp ln band3 band3_b vss vco_unit
XB3_5 lp ln band3 band3_b vss vco_unit
XB3_6 lp ln band3 band3_b vss vco_unit
XB3_7 lp ln band3 band3_b vss vco_unit

* fixed capacitance, 0.87 pF differential, centres the range
* About 0.16 pF under the schematic's first value, because the drawn tank's wiring adds about
* 0.22 pF. Split in two halves with opposite plates, so that lp and ln see the same bottom-plate load.
XCFP lp ln sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
XCFN ln lp sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6

.ends vco
