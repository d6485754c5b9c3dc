* ALRIC charge pump: steered current DAC with a replica branch held at vc1

.subckt chargepump vdd vss up upb dn dnb en hold icp0 icp1 icp2 icp3 icp4 icp5 ib vctrl vc1

* reference from ib
* ib diode sits near vdd-0.7 V at 20 uA, 3.33 uA a finger
XMPIB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* 16.7 uA (4 LSB) into the nmos reference
XMPREF nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* 3.33 uA into the nmos cascode bias
XMPVCN vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference, wide-swing cascode
* 4 DAC source units, cascode at the density of the shared DAC cascode at code 32
XMNREF nref nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMNREFC nbias vcn nref vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak diode puts the source drains about 0.2 V above vss
XMNVCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos reference, same scheme at 16 units (66.7 uA)
* The up current is copied through this branch and the dn current is not, so its
* two mirrors set most of the up/dn mismatch. At 4 units they gave about 1.3 %
* (one sigma) at ss, and about 0.8 % at 16 units.
XMNPS npref nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMNPSC pbias vcn npref vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
* source at the DAC unit's 10/2, which leaves the cascode about 0.16 V at ff, 125 C, 1.71 V
XMPREFS pref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XMPREFC pbias vcp pref vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=128 nf=8 ad=18.56 as=20.88 pd=132.64 ps=150.06
* weak diode on one unit puts the pmos source drains about 0.2 V below vdd
XMNVS nvcp nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNVSC vcp vcn nvcp vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPVCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* code bit inverters, minimum size
XMNIC0 icpb0 icp0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIC0 icpb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIC1 icpb1 icp1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIC1 icpb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIC2 icpb2 icp2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIC2 icpb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIC3 icpb3 icp3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIC3 icpb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIC4 icpb4 icp4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIC4 icpb4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIC5 icpb5 icp5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIC5 icpb5 icp5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source gates follow the code, off units are pulled to their rail (minimum size, no dc current)
XMNGN0 gn0 icp0 nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGN0 gn0 icpb0 nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNOFF0 gn0 icpb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGP0 gp0 icp0 pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGP0 gp0 icpb0 pbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPOFF0 gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGN1 gn1 icp1 nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGN1 gn1 icpb1 nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNOFF1 gn1 icpb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGP1 gp1 icp1 pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGP1 gp1 icpb1 pbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPOFF1 gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGN2 gn2 icp2 nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGN2 gn2 icpb2 nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNOFF2 gn2 icpb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGP2 gp2 icp2 pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGP2 gp2 icpb2 pbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPOFF2 gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGN3 gn3 icp3 nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGN3 gn3 icpb3 nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNOFF3 gn3 icpb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGP3 gp3 icp3 pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGP3 gp3 icpb3 pbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPOFF3 gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGN4 gn4 icp4 nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGN4 gn4 icpb4 nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNOFF4 gn4 icpb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGP4 gp4 icp4 pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGP4 gp4 icpb4 pbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPOFF4 gp4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGN5 gn5 icp5 nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGN5 gn5 icpb5 nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNOFF5 gn5 icpb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNGP5 gp5 icp5 pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPGP5 gp5 icpb5 pbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPOFF5 gp5 icp5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dn DAC, unit 4.17 uA at W/L = 4/2
XMNS0 ns gn0 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS1 ns gn1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNS2 ns gn2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMNS3 ns gn3 vss vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMNS4 ns gn4 vss vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMNS5 ns gn5 vss vss sky130_fd_pr__nfet_01v8 L=2 W=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
* one cascode for all bits keeps the switched node small (pd about 0.1 pF)
XMNC pd vcn ns vss sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* up DAC, unit 4.17 uA at W/L = 10/2
* At 16/1 the lvt units needed only 0.30 V of gate drive at ff, 125 C and 1.71 V. That left the
* reference cascode in triode and UP 5 % above DN. L = 2 also makes the units less sensitive to
* the few mV between ps and pref.
XMPS0 ps gp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPS1 ps gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMPS2 ps gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMPS3 ps gp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMPS4 ps gp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XMPS5 ps gp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=320 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XMPC pu vcp ps vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86

* pump gating, run = en and not hold, minimum size because it is static
XMNEN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPEN enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG1 run enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNG2 run hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPG1 rung enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2 run hold rung vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRB runb run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRB runb run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers, one gate each from the true and the complement so the aligned edges stay aligned
* nor pull-ups are 36 um to roughly match the nand fall into about 60 fF of switch gates
* Three times the first sizing, which leaves them about 1.4 ps of random skew at ss.
XMNUP1 upg upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMNUP2 upg runb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMPUP1 upm runb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=2 ad=5.22 as=10.44 pd=37.74 ps=75.48
XMPUP2 upg upb upm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=2 ad=5.22 as=10.44 pd=37.74 ps=75.48
XMNUP3 upgb up upn vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMNUP4 upn run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMPUP3 upgb up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMPUP4 upgb run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMNDN1 dng dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMNDN2 dng runb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMPDN1 dnm runb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=2 ad=5.22 as=10.44 pd=37.74 ps=75.48
XMPDN2 dng dnb dnm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=2 ad=5.22 as=10.44 pd=37.74 ps=75.48
XMNDN3 dngb dn dnn vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMNDN4 dnn run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMPDN3 dngb dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMPDN4 dngb run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=25.74 ps=25.74

* steering switches
* The two gates of a pair swing together, so both pairs are off through the
* middle of each edge and pu and pd float. Whatever the replica-side pair
* releases into them then goes to vctrl on the next make. The nmos channel
* charge grows as vctrl falls, where the pmos channel vanishes, so the nmos
* switches are at minimum length, which cuts that charge about fivefold at the
* same drop. The replica-side pmos sizes set what is left. They were fitted on
* the wired netlist from the free-vctrl offset of the detector, pump and filter
* at the lock voltages of tt, ss, ff and ff at 125 C and 1.71 V, and at 0.49 and
* 0.80 V at ss, -40 C and 1.71 V.
* vctrl side: lvt nmos at 8/0.15 and pmos at 16/0.35
XMNUO pu upg vctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPUO pu upgb vctrl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNUR pu upgb rep vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
XMPUR pu upg rep vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=11.75 nf=2 ad=1.70375 as=3.4075 pd=12.33 ps=24.66
XMNDO pd dng vctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPDO pd dngb vctrl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNDR pd dngb rep vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.4 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96
XMPDR pd dng rep vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14.25 nf=2 ad=2.06625 as=4.1325 pd=14.83 ps=29.66

* replica buffer: complementary input pairs into a class-AB output, so rep can source or sink the whole Icp
* input stage tails, 8.3 uA each, the pmos tail two DAC units
XMNT tn nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPT tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* nmos pair, output into gp
* The offset of rep reaches vctrl on the capacitance of pu and pd, about 2 ps per mV, so
* the pairs and their mirror loads are sized for matching (16 and 4 times the first area).
XMN1 a1 rep tn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=80 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8
XMN2 gp vc1 tn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=80 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8
XMP3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 gp a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pmos pair, output into gn
XMP1 b1 rep tp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XMP2 gn vc1 tp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XMN3 b1 b1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 gn b1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floating class-AB control between gp and gn, 8.3 uA, the pmos side two DAC units
XMPF gp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNF gn nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNAB gp vbn2 gn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAB gn vbp2 gp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* translinear stacks set the quiescent current to 6 x 4.17 uA
XMPSB vbn2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one DAC unit
XMNSB2 vbn2 vbn2 sn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSB1 sn sn vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSP vbp2 nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSP2 vbp2 vbp2 sp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSP1 sp sp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output devices carry the full code-63 current either way
* At W=36 the pmos output idled with gp within 0.16 V of vdd at ff, 125 C and 1.71 V, which
* starved XMPF and XMP4 and left rep 24 mV above vc1 (3 to 4 mV at the other corners). At W=6,
* with XMPSP1 cut to keep the 1:6 idle ratio, gp idles 0.35 V lower and the held offset is
* 0.6 to 2.3 mV at every corner. gp then falls to about 0.6 V to source the code-63 current.
XMPO rep gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
XMNO rep gn vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* 1 pF miller capacitors and 1 pF on rep
XCCP rep gp sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCCN rep gn sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCREP rep vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

.ends chargepump
