* bias cell testbench
.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/bias.spice

* supplies
* The bias cell, the mirror loads and the enable buffer each get their own source,
* so that the cell's supply current is read without the 3 x 20 uA and 100 uA that the loads carry.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vld vld 0 dc {vdd} pwl(0 0 1u {vdd})
Vlg vlg 0 dc {vdd} pwl(0 0 1u {vdd})

* enable through a kit buffer
Ven en_in 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.0001u 0 7u 0 7.0001u {vdd})
Xenbuf en_in 0 0 vlg vlg en sky130_fd_sc_hd__buf_2

Xdut vdd 0 en ib_cp ib_vco ib_div ib_buf vcal bias

* mirror inputs of the blocks, current read by the series sources
Vmcp lcp ib_cp 0
Vmvco lvco ib_vco 0
Vmdiv ldiv ib_div 0
Vmbuf lbuf ib_buf 0
XLcp lcp lcp vld vld sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the oscillator's 100 uA reference diode, five units
XLvco lvco lvco vld vld sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XLdiv ldiv ldiv vld vld sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLbuf lbuf lbuf vld vld sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preset load on vcal, C1 and C2 of the loop filter
* The filter node is first set to vpre (0.4 V, later 1.4 V) and then switched onto vcal,
* through switches of the loop filter's preset size, to see how fast vcal recharges it.
.subckt bench_tgate a b on vdd vss
Xinv on vss vss vdd vdd onb sky130_fd_sc_hd__inv_2
XMn a on b vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMp a onb b vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends
Vpre vpre 0 dc 0.4 pwl(0 0.4 3.4u 0.4 3.41u 1.4)
Vpre_on pre_in 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 2.5u {vdd} 2.5001u 0 3.5u 0 3.5001u {vdd} 4u {vdd} 4.0001u 0)
Vset_on set_in 0 dc {vdd} pwl(0 0 2.51u 0 2.5101u {vdd} 3.49u {vdd} 3.4901u 0 4.01u 0 4.0101u {vdd})
Xpre_buf pre_in 0 0 vlg vlg pre_on sky130_fd_sc_hd__buf_2
Xset_buf set_in 0 0 vlg vlg set_on sky130_fd_sc_hd__buf_2
Xpre vpre vfilter pre_on vlg 0 bench_tgate
Xset vfilter vcal set_on vlg 0 bench_tgate
Cfilter vfilter 0 51p

.option method=trap
.control

* operating point
op
let op_i_cp = i(vmcp)
let op_i_ref = @m.xdut.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
let op_i_supply = -i(vdd)
let op_v_cal = v(vcal)
let op_v_pin = v(ib_cp)
print op_i_cp op_i_ref op_i_supply op_v_cal op_v_pin

* output current against pin voltage, pin moved by the series source
dc vmcp -1.2 0.3 0.01
meas dc i_pin_08 find i(vmcp) when v(ib_cp)=0.8
meas dc i_pin_14 find i(vmcp) when v(ib_cp)=1.4
meas dc i_pin_05 find i(vmcp) when v(ib_cp)=0.5
let pin_change_pct = 100*(i_pin_14 - i_pin_08)/i_pin_08
let pin_low_pct = 100*(i_pin_05 - i_pin_08)/i_pin_08
print pin_change_pct pin_low_pct

save all @m.xdut.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 10u uic
let i_dd = -i(vdd)

* settled, en high
meas tran i_cp avg i(vmcp) from=4.5u to=4.9u
meas tran i_vco avg i(vmvco) from=4.5u to=4.9u
meas tran i_div avg i(vmdiv) from=4.5u to=4.9u
meas tran i_buf avg i(vmbuf) from=4.5u to=4.9u
meas tran i_supply avg i_dd from=4.5u to=4.9u
meas tran v_cal avg v(vcal) from=4.5u to=4.9u
meas tran v_pin avg v(ib_cp) from=4.5u to=4.9u
meas tran i_ref avg @m.xdut.xmp0.msky130_fd_pr__pfet_01v8_lvt[id] from=4.5u to=4.9u
meas tran v_r avg v(xdut.vr) from=4.5u to=4.9u
meas tran i_peak max i(vmcp) from=0 to=4.9u

* preset recharge, from 0.4 V and from 1.4 V to within 10 mV of vcal
meas tran v_cal_pre avg v(vcal) from=3.3u to=3.49u
let level_up = v_cal_pre - 0.01
let level_down = v_cal_pre + 0.01
meas tran t_up when v(vfilter)=level_up cross=last from=2.51u to=3.49u
meas tran t_down when v(vfilter)=level_down cross=last from=4.01u to=4.9u
let settle_up = t_up - 2.51u
let settle_down = t_down - 4.01u

* start-up from the supply ramp
let level_on = 0.98*i_cp
meas tran t_startup when i(vmcp)=level_on rise=1 from=0 to=4.9u

* en low
meas tran i_cp_off avg i(vmcp) from=6.5u to=6.9u
meas tran i_supply_off avg i_dd from=6.5u to=6.9u

* en high again
meas tran t_en_edge when v(en)=0.9 rise=1 from=6.9u to=8u
meas tran t_restart when i(vmcp)=level_on rise=1 from=7u to=9.9u
meas tran i_peak_restart max i(vmcp) from=7u to=9.9u
let restart_delay = t_restart - t_en_edge

* tracking, Iout/(vdd/R_b) with R_b taken from the reference branch
let r_b = v_r/i_ref
let ratio_ref = i_ref*r_b/v(vdd)[length(v(vdd))-1]
let ratio_cp = i_cp*r_b/v(vdd)[length(v(vdd))-1]

print settle_up settle_down i_cp i_vco i_div i_buf i_ref r_b ratio_ref ratio_cp i_supply v_cal v_pin t_startup restart_delay i_peak_restart i_cp_off i_supply_off i_peak
.endc
.end
