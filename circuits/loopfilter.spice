* ALRIC loop filter: C2, programmable R and C1 with preset to vcal

.subckt loopfilter vdd vss vctrl vc1 vcal rsel0 rsel1 rsel2 rsel3 rsel4 preset

* control inverters, minimum size
XMNI0 rselb0 rsel0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI0 rselb0 rsel0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI1 rselb1 rsel1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI1 rselb1 rsel1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI2 rselb2 rsel2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 rselb2 rsel2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI3 rselb3 rsel3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI3 rselb3 rsel3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI4 rselb4 rsel4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI4 rselb4 rsel4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIP presetb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPIP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resistor ladder, 0.9 kOhm units of res_high_po (1.41 x 2.7 um)
* MSB next to vctrl, so the large on-switches of low codes load C1 and not C2
* 14.4 kOhm
XR4_0 vctrl seg4_1 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_1 seg4_1 seg4_2 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_2 seg4_2 seg4_3 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_3 seg4_3 seg4_4 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_4 seg4_4 seg4_5 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_5 seg4_5 seg4_6 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_6 seg4_6 seg4_7 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_7 seg4_7 seg4_8 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_8 seg4_8 seg4_9 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_9 seg4_9 seg4_10 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_10 seg4_10 seg4_11 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_11 seg4_11 seg4_12 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_12 seg4_12 seg4_13 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_13 seg4_13 seg4_14 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_14 seg4_14 seg4_15 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR4_15 seg4_15 tap3 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
* 7.2 kOhm
XR3_0 tap3 seg3_1 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR3_1 seg3_1 seg3_2 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR3_2 seg3_2 seg3_3 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR3_3 seg3_3 seg3_4 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR3_4 seg3_4 seg3_5 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR3_5 seg3_5 seg3_6 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR3_6 seg3_6 seg3_7 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR3_7 seg3_7 tap2 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
* 3.6 kOhm
XR2_0 tap2 seg2_1 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR2_1 seg2_1 seg2_2 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR2_2 seg2_2 seg2_3 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR2_3 seg2_3 tap1 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
* 1.8 kOhm
XR1_0 tap1 seg1_1 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
XR1_1 seg1_1 tap0 vss sky130_fd_pr__res_high_po W=1.41 L=2.7
* 0.9 kOhm
XR0_0 tap0 vc1 vss sky130_fd_pr__res_high_po W=1.41 L=2.7

* bypass switches, on while the bit is 0, lvt so each stays near 55 Ohm at mid-rail
XMNB4 vctrl rselb4 tap3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPB4 vctrl rsel4 tap3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMNB3 tap3 rselb3 tap2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPB3 tap3 rsel3 tap2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMNB2 tap2 rselb2 tap1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPB2 tap2 rsel2 tap1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMNB1 tap1 rselb1 tap0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPB1 tap1 rsel1 tap0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMNB0 tap0 rselb0 vc1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPB0 tap0 rsel0 vc1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* preset switches, standard threshold and long channel to keep the off leakage low
* vc1 settles to 1 mV of vcal in about 0.26 us at ss
XMNP1 vc1 preset vcal vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPP1 vc1 presetb vcal vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMNP2 vctrl preset vcal vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPP2 vctrl presetb vcal vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* C2, 1.24 pF of MIM plus about 60 fF of switches and wiring
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75

* C1, ten 4.87 pF units, since the on-switches at code 16 add about 1.3 pF
XC1_0 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2
XC1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=49.2 L=49.2

* wire loads (estimate)
CVCTRL vctrl vss 10f
CVC1 vc1 vss 10f
CTAP3 tap3 vss 3f
CTAP2 tap2 vss 3f
CTAP1 tap1 vss 3f
CTAP0 tap0 vss 3f
CVCAL vcal vss 5f

.ends loopfilter
