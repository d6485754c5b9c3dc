* ALRIC 2.56 GHz integer-N PLL, top level
.subckt alric vdd vss ref lp ln lct out fb vctrl en tail_fast band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 icp5 rsel0 rsel1 rsel2 rsel3 rsel4 preset pump_en div_rst_n pfd_rst arm wide late

Xbias vdd vss en ib_cp ib_vco ib_div ib_buf vcal bias

Xpfd vdd vss ref fb pfd_rst arm up upb dn dnb hold wide late pfd
Xpump vdd vss up upb dn dnb pump_en hold icp0 icp1 icp2 icp3 icp4 icp5 ib_cp vctrl vc1 chargepump
Xfilter vdd vss vctrl vc1 vcal rsel0 rsel1 rsel2 rsel3 rsel4 preset loopfilter

Xvco vdd vss vctrl band0 band1 band2 band3 ib_vco tail_fast lp ln lct vco
Xdiv4 vdd vss lp ln ib_div div4p div4n cml_div4
Xdiv8 vdd vss div4p div4n div_release_n fb tspc_div8

Xout vdd vss lp ln ib_buf out outbuf

* divider release retimed on the detector's own ref node
* The logic's clock-to-output and clock tree would otherwise delay the race's start
* against the reference edge that the detector compares with.
Xretime ref div_rst_n vss vss vdd vdd div_release_n sky130_fd_sc_hd__dfxtp_1

* wire loads between blocks (estimate)
Cw_lp lp vss 3f
Cw_ln ln vss 3f
Cw_div4p div4p vss 4f
Cw_div4n div4n vss 4f
Cw_fb fb vss 5f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vctrl vctrl vss 10f
Cw_vcal vcal vss 10f
Cw_wide wide vss 5f
Cw_late late vss 5f
Cw_arm arm vss 5f
Cw_ref_retime ref vss 3f
Cw_div_release_n div_release_n vss 2f
.ends alric
