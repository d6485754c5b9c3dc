* ALRIC closed loop on behavioural blocks
.include blocks.spice

.param supply=1.8
.param tref=0.6n
.param advance=0
.param vstart=0.9
.param kvco=150meg
.param lsb=4.17u
.param tstop=4.5u
.param maxstep=7.8p

* release sequence
* The divider is released 100 ps after ref edge 2, as a flop clocked by ref
* would, and the detector on the falling edge after it. Released on the edge,
* this divider starts between +0.3 and +1.8 ns late, so a negative start
* error needs the release moved ahead of the edge (advance=2.55n with
* tref=0.466n gives -1.5 ns, tref=0.6n alone gives +1.5 ns).
.param tdiv={tref+25.1n-advance}
.param tdet={tref+31.35n}

Vdd vdd 0 {supply}
Vss vss 0 0
Vref ref 0 PULSE(0 {supply} {tref} 100p 100p 6.15n 12.5n)
Vdiv div_rst_n 0 PWL(0 0 {tdiv} 0 {tdiv+100p} {supply})
Vdet pfd_rst 0 PWL(0 {supply} {tdet} {supply} {tdet+100p} 0)

* static controls
Varm arm 0 0
Ven en 0 {supply}
Vtail_fast tail_fast 0 0
Vpump pump_en 0 {supply}
Vpreset preset 0 0
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 {supply}
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 0
Vicp5 icp5 0 {supply}
Vrsel0 rsel0 0 0
Vrsel1 rsel1 0 0
Vrsel2 rsel2 0 0
Vrsel3 rsel3 0 0
Vrsel4 rsel4 0 {supply}

Xbias vdd vss en ib_cp ib_vco ib_div ib_buf vcal bias
Xpfd vdd vss ref fb pfd_rst arm up upb dn dnb hold wide late pfd
Xchargepump vdd vss up upb dn dnb pump_en hold icp0 icp1 icp2 icp3 icp4 icp5 ib_cp vctrl vc1 chargepump lsb={lsb}
Xloopfilter vdd vss vctrl vc1 vcal rsel0 rsel1 rsel2 rsel3 rsel4 preset loopfilter
Xvco vdd vss vctrl band0 band1 band2 band3 ib_vco tail_fast lp ln lct vco kvco={kvco}
Xdiv4 vdd vss lp ln ib_div div_p div_n cml_div4
Xdiv8 vdd vss div_p div_n div_rst_n fb tspc_div8
Xoutbuf vdd vss lp ln ib_buf out outbuf

* loads
Cfb fb vss 5f
Cout out vss 100f

.ic v(vctrl)={vstart} v(vc1)={vstart}
* Keep trtol at 1. At the default of 7 the latch edges land on a coarse
* time grid and the locked phase error dithers by about 5 ps per cycle.
.param trtol=1
.option method=trap trtol={trtol}
.tran {maxstep} {tstop} 0 {maxstep} uic

.control
save ref fb vctrl vc1 hold
run
wrdata phase.txt ref fb vctrl
rusage totaltime
.endc

.end
