* ALRIC outbuf, tank to 100 fF CMOS clock

* inverter, wn/wp total widths over nf fingers
.subckt outbuf_inv vdd vss a y wn=1 wp=3 nf=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nf}
+ ad={int((nf+1)/2)*wn/nf*0.29} as={int((nf+2)/2)*wn/nf*0.29}
+ pd={2*int((nf+1)/2)*(wn/nf+0.29)} ps={2*int((nf+2)/2)*(wn/nf+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nf}
+ ad={int((nf+1)/2)*wp/nf*0.29} as={int((nf+2)/2)*wp/nf*0.29}
+ pd={2*int((nf+1)/2)*(wp/nf+0.29)} ps={2*int((nf+2)/2)*(wp/nf+0.29)}
.ends outbuf_inv


.subckt outbuf vdd vss inp inn ib out

* bias pin termination
* The buffer is self-biased and needs no reference. The diode only gives the
* bias cell its usual load, so ib sits about 0.75 V below vdd.
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input coupling, 53 fF against about 6 fF of inverter gate
XCP inp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN inn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* first inverters, held at their trip point by 60 kOhm feedback
XI1P vdd vss ap bp outbuf_inv wn=1 wp=3
XI1N vdd vss an bn outbuf_inv wn=1 wp=3
XRF1P ap bp vss sky130_fd_pr__res_high_po w=0.35 l=60
XRF1N an bn vss sky130_fd_pr__res_high_po w=0.35 l=60

* second inverters, coupled and self-biased again
* The second trip point is set by its own feedback, so a threshold offset
* here costs no duty cycle at small tank swing.
XC2P bp bq sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2N bn bq_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XI2P vdd vss bq cp outbuf_inv wn=1.5 wp=4.5
XI2N vdd vss bq_n cn outbuf_inv wn=1.5 wp=4.5
XRF2P bq cp vss sky130_fd_pr__res_high_po w=0.35 l=60
XRF2N bq_n cn vss sky130_fd_pr__res_high_po w=0.35 l=60

* third inverters, fanout 2.5 into the driver
XI3P vdd vss cp dp outbuf_inv wn=3 wp=9
XI3N vdd vss cn dn outbuf_inv wn=3 wp=9

* cross-coupled pairs
* Each pair averages the edges of both sides, so even-order distortion of the
* tank and equal threshold shifts on both sides cancel in the duty cycle.
XKC1 vdd vss cp cn outbuf_inv wn=0.42 wp=1.2
XKC2 vdd vss cn cp outbuf_inv wn=0.42 wp=1.2
XKD1 vdd vss dp dn outbuf_inv wn=1 wp=3
XKD2 vdd vss dn dp outbuf_inv wn=1 wp=3

* output driver, p/n ratio trimmed for 50 % duty into 100 fF
XI4P vdd vss dp out outbuf_inv wn=9 wp=24 nf=3

* dummy driver keeps dn loaded like dp
XI4N vdd vss dn dummy outbuf_inv wn=9 wp=24 nf=3

* wire loads (estimate), inputs include the MIM bottom plate
CW1 inp vss 2f
CW2 inn vss 2f
CW3 dp vss 3f
CW4 dn vss 3f
CW5 out vss 10f
CW6 dummy vss 3f
.ends outbuf
