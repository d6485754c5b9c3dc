* ALRIC cml_div4, CML divide-by-4 from the tank to the TSPC divider

* CML latch, clock pair on the tail, resistive loads
* wc clock pair, wd sense pair, wx hold pair (nf=2 each), wt/nft tail, rl load length
* skew lengthens one load, so a noiseless simulation leaves the balanced state
.subckt cml_div4_latch vdd vss dp dn ckp ckn qp qn vbn wc=4 wd=6 wx=12 wt=30 nft=6 rl=6 skew=0
* tail, L=0.5 to match the bias diode
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W={wt} nf={nft}
+ ad={int((nft+1)/2)*wt/nft*0.29} as={int((nft+2)/2)*wt/nft*0.29}
+ pd={2*int((nft+1)/2)*(wt/nft+0.29)} ps={2*int((nft+2)/2)*(wt/nft+0.29)}

* clock pair, lvt for headroom under the sense pair
XMC1 track ckp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wc} nf=2 ad={wc/2*0.29} as={wc*0.29} pd={2*(wc/2+0.29)} ps={4*(wc/2+0.29)}
XMC2 hold ckn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wc} nf=2 ad={wc/2*0.29} as={wc*0.29} pd={2*(wc/2+0.29)} ps={4*(wc/2+0.29)}

* sense pair
XMD1 qn dp track vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wd} nf=2 ad={wd/2*0.29} as={wd*0.29} pd={2*(wd/2+0.29)} ps={4*(wd/2+0.29)}
XMD2 qp dn track vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wd} nf=2 ad={wd/2*0.29} as={wd*0.29} pd={2*(wd/2+0.29)} ps={4*(wd/2+0.29)}

* hold pair, twice the sense pair for regeneration gain above 1
XMX1 qn qp hold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wx} nf=2 ad={wx/2*0.29} as={wx*0.29} pd={2*(wx/2+0.29)} ps={4*(wx/2+0.29)}
XMX2 qp qn hold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wx} nf=2 ad={wx/2*0.29} as={wx*0.29} pd={2*(wx/2+0.29)} ps={4*(wx/2+0.29)}

* loads, I*R sets the swing
XRP vdd qp vss sky130_fd_pr__res_high_po w=1.41 l={rl}
XRN vdd qn vss sky130_fd_pr__res_high_po w=1.41 l={rl+skew}
.ends cml_div4_latch


.subckt cml_div4 vdd vss inp inn ib outp outn

* bias diode and mirrors, 20 uA each, lvt to keep ib about 0.75 V below vdd
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPN vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPR vrep ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* tail reference, 10 uA/um like the tails
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock common mode, a Vgs of the clock device over 0.35 V of tail headroom
XMRC vrep vrep vrs vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRRS vrs vss vss sky130_fd_pr__res_high_po w=0.35 l=16
XCCM vss vrep sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* stage 1 input coupling, small caps to keep the tank load low
XCI1 inp ck1p sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCI2 inn ck1n sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRI1 ck1p vrep vss sky130_fd_pr__res_high_po w=0.35 l=19
XRI2 ck1n vrep vss sky130_fd_pr__res_high_po w=0.35 l=19

* stage 1, 2.56 GHz in, 0.3 mA a latch, 1.7 kOhm loads
* Current and R are chosen for a free-running rate near 2.6 GHz, so the
* 2.3 to 2.9 GHz input sits close to the sensitivity minimum.
* 1 % load skew in the master, see cml_div4_latch
XL1M vdd vss s1qn s1qp ck1p ck1n m1qp m1qn vbn cml_div4_latch wc=4 wd=6 wx=12 wt=30 nft=6 rl=6 skew=0.06
XL1S vdd vss m1qp m1qn ck1n ck1p s1qp s1qn vbn cml_div4_latch wc=4 wd=6 wx=12 wt=30 nft=6 rl=6

* stage 2 clock coupling
XCK1 s1qp ck2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCK2 s1qn ck2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRK1 ck2p vrep vss sky130_fd_pr__res_high_po w=0.35 l=19
XRK2 ck2n vrep vss sky130_fd_pr__res_high_po w=0.35 l=19

* stage 2, 1.28 GHz in, 0.2 mA a latch, 2.2 kOhm loads for 0.5 V swing
XL2M vdd vss outn outp ck2p ck2n m2qp m2qn vbn cml_div4_latch wc=3 wd=4 wx=8 wt=20 nft=4 rl=8.5 skew=0.09
XL2S vdd vss m2qp m2qn ck2n ck2p outp outn vbn cml_div4_latch wc=3 wd=4 wx=8 wt=20 nft=4 rl=8.5

.ends cml_div4
