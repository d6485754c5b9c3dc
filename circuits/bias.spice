* ALRIC bias cell
.subckt bias vdd vss en ib_cp ib_vco ib_div ib_buf vcal

* enable inverter
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference divider, vk = vdd/2
* Both halves use one unit, so k depends on matching only. About 10 uA.
XRdt0 vdd dt1 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRdt1 dt1 dt2 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRdt2 dt2 dt3 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRdt3 dt3 vk vss sky130_fd_pr__res_high_po w=0.35 l=22
XRdb0 vk db1 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRdb1 db1 db2 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRdb2 db2 db3 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRdb3 db3 dsw vss sky130_fd_pr__res_high_po w=0.35 l=22
XMdsw dsw en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 mV drop, 0.1 % of vk

* reference resistor, 45 kOhm
* Built from the loop filter's ladder unit (1.41 x 2.7 um, 0.9 kOhm), so that head and body
* resistance follow the loop resistor over corners and Icp*R depends on vdd only.
XRb0 vr rb1 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb3 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb4 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb5 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb6 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb7 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb8 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb9 rb9 rb10 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb10 rb10 rb11 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb11 rb11 rb12 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb12 rb12 rb13 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb13 rb13 rb14 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb14 rb14 rb15 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb15 rb15 rb16 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb16 rb16 rb17 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb17 rb17 rb18 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb18 rb18 rb19 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb19 rb19 rb20 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb20 rb20 rb21 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb21 rb21 rb22 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb22 rb22 rb23 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb23 rb23 rb24 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb24 rb24 rb25 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb25 rb25 rb26 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb26 rb26 rb27 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb27 rb27 rb28 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb28 rb28 rb29 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb29 rb29 rb30 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb30 rb30 rb31 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb31 rb31 rb32 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb32 rb32 rb33 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb33 rb33 rb34 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb34 rb34 rb35 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb35 rb35 rb36 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb36 rb36 rb37 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb37 rb37 rb38 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb38 rb38 rb39 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb39 rb39 rb40 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb40 rb40 rb41 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb41 rb41 rb42 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb42 rb42 rb43 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb43 rb43 rb44 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb44 rb44 rb45 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb45 rb45 rb46 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb46 rb46 rb47 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb47 rb47 rb48 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb48 rb48 rb49 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XRb49 rb49 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7

* reference opamp
* nmos pair at vdd/2. The load is a quarter of the pass device, so the balanced output
* already sits at the pass gate voltage and the systematic offset is small.
XMa1 oa1 vr atail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2 pbias vk atail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa3 oa1 oa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 pbias oa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa5 atail nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
* dominant pole, 65 to 76 degrees of margin over corners
XCa pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pass device and pmos copies
* lvt, because the regular pfet needs 1.4 V of Vsg at L = 2 um and would leave the
* opamp output no room.
XMp0 vr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I_ref = vk/R_b, 20 uA at tt
XMp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror input, 20 uA
XMp2 ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias, 5 uA
XMcb ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ puts about 0.25 V on the sink bottoms

* wide-swing cascode mirror input
XMnr nbias ncasc nr vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn0 nr nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output sinks, 20 uA each, the oscillator's 100 uA
* Units of the mirror input's size. They hold the current within 0.2 % from 0.5 to 1.4 V.
XMccp ib_cp ncasc ncp vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMncp ncp nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcvco ib_vco ncasc nvco vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 100 uA, five units
XMnvco nvco nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMcdiv ib_div ncasc ndiv vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMndiv ndiv nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcbuf ib_buf ncasc nbuf vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnbuf nbuf nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tank replica
* One 5/1 diode at 20 uA gives the tail gate voltage as in the oscillator. Three tail units
* (60 uA) feed an lvt diode at the pair's current density, 1/75 of the oscillator.
XMnrep nrep nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcrep tail_gate ncasc nrep vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtref tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMtail vrep tail_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3 of the 225 tail units
XMpair vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.12 nf=1 ad=1.485 as=1.485 pd=10.82 ps=10.82 $ 384 um / 75

* vcal divider, vplus = 10/22 vdd
XRc0 vdd ct1 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc1 ct1 ct2 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc2 ct2 ct3 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc3 ct3 ct4 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc4 ct4 ct5 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc5 ct5 ct6 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc6 ct6 ct7 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc7 ct7 ct8 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc8 ct8 ct9 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc9 ct9 ct10 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc10 ct10 ct11 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRc11 ct11 vplus vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb0 vplus cb1 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb1 cb1 cb2 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb2 cb2 cb3 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb3 cb3 cb4 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb4 cb4 cb5 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb5 cb5 cb6 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb6 cb6 cb7 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb7 cb7 cb8 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb8 cb8 cb9 vss sky130_fd_pr__res_high_po w=0.35 l=8
XRcb9 cb9 csw vss sky130_fd_pr__res_high_po w=0.35 l=8
XMcsw csw en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCplus vplus vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filters the kick from XMs1

* summing amplifier, vsum = 2 vplus - vrep
* Over the corners the oscillator's span midpoint moves about 0.9 V per volt of vdd, and the
* varactor's own process shift cannot be seen at DC, so a replica plus a fixed offset misses by
* 80 mV. vcal = 20/22 vdd - vrep sits about 65 mV above the midpoint, because the band search
* leaves the oscillator below its frequency at vcal and the pull range reaches one band step
* down. At 20/23 that end fell below the 0.4 V control limit at ss, -40 C and 1.71 V.
XRi0 vrep ri1 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi1 ri1 ri2 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi2 ri2 ri3 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi3 ri3 ri4 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi4 ri4 ri5 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi5 ri5 ri6 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi6 ri6 ri7 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi7 ri7 ri8 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi8 ri8 ri9 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi9 ri9 ri10 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi10 ri10 ri11 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRi11 ri11 vminus vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf0 vminus rf1 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf3 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf4 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf5 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf6 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf7 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf8 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf9 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf10 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=22
XRf11 rf11 vsum vss sky130_fd_pr__res_high_po w=0.35 l=22
XCf vminus vsum sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ cancels the pole of the network and the XMs2 gate
XMs1 os1 vplus stail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm against the 0.3 uA the network draws
XMs2 vsum vminus stail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMs3 os1 os1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long loads for gain
XMs4 vsum os1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs5 stail buf_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 37 uA
* holds vsum against the buffer's kick
XCsum vsum vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vcal buffer, unity gain
* The tail is short of headroom and carries about 180 uA at tt, which slews the 51 pF of the
* loop filter at about 3.5 V/us. Its gate has its own diode, because the preset step kicks
* the tail and would otherwise reach the reference.
XMv1 ov1 vsum vtail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
XMv2 vcal vcal vtail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
XMv3 ov1 ov1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ diode near vcal, small systematic offset
XMv4 vcal ov1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMnbt nbt nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcbt buf_gate ncasc nbt vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpbt buf_gate buf_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMv5 vtail buf_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
* keeps the buffer stable with the preset switches open
XCv vcal vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* kick is high while vr is low and pulls pbias down. Once the reference carries current,
* XMdet holds kick near vss, so XMst is off with Vgs near zero.
XMsup kick en_b vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1.5 uA
XMdet kick vr vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMst pbias kick vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, limits the restart overshoot

* power-down switches
XMoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffn nbias en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffc ncasc en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffk kick en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMofft tail_gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffb buf_gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 10f
Cw_ncasc ncasc vss 10f
Cw_vk vk vss 2f
Cw_vr vr vss 3f
Cw_en en vss 2f
Cw_vrep vrep vss 3f
Cw_tail_gate tail_gate vss 3f
Cw_vplus vplus vss 3f
Cw_vminus vminus vss 3f
Cw_vsum vsum vss 3f
Cw_buf_gate buf_gate vss 5f
Cw_vtail vtail vss 3f
Cw_vcal vcal vss 10f
Cw_ib_cp ib_cp vss 5f
Cw_ib_vco ib_vco vss 5f
Cw_ib_div ib_div vss 5f
Cw_ib_buf ib_buf vss 5f
.ends bias
