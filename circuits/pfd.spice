* pfd: phase-frequency detector with aligned complementary outputs, reference-loss hold and phase window

* Unit gates take their widths as parameters. Minimum-length devices throughout
* because every gate here is on a timing path. Default widths give a roughly
* balanced gate for a fan-out of two or three.

* inverter
.subckt pfd_inv in out vdd vss wn=0.42 wp=0.84
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* two-input nand
.subckt pfd_nand2 a b y vdd vss wn=0.64 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* three-input nand
.subckt pfd_nand3 a b c y vdd vss wn=0.84 wp=0.84
XMNA y a mid1 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC mid2 c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* two-input nor
.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
XMNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* and-or-invert, y = !(a.b + c)
.subckt pfd_aoi21 a b c y vdd vss wn=0.84 wp=1.68
XMNA y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* single device, so half the stacked pair
XMNC y c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn/2} nf=1 ad={wn/2*0.29} as={wn/2*0.29} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
XMPA top a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB top b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c top vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* and-or-invert, y = !(a.b + c.d)
.subckt pfd_aoi22 a b c d y vdd vss wn=0.42 wp=0.84
XMNA y a mida vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mida b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC y c midc vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMND midc d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA top a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB top b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c top vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPD y d top vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* rising-edge flip-flop with active-low clear
* Six-nand edge-triggered structure, static so that a stopped clock loses no
* state. wclear and wout size the gates on the clear path (X2, X6, X5), and
* size multiplies every width.
.subckt pfd_dff d clk clearb q vdd vss wclear=0.84 wout=0.84 size=1
X1 n4 n2 n1 vdd vss pfd_nand2 wn={0.64*size} wp={0.84*size}
X2 n1 clk clearb n2 vdd vss pfd_nand3 wn={wclear*size} wp={wclear*size}
X3 n2 clk n4 n3 vdd vss pfd_nand3 wn={0.84*size} wp={0.84*size}
X4 n3 d clearb n4 vdd vss pfd_nand3 wn={0.84*size} wp={0.84*size}
X5 n2 qb q vdd vss pfd_nand2 wn={wout*size} wp={wout*size}
X6 q n3 clearb qb vdd vss pfd_nand3 wn={wclear*size} wp={wclear*size}
.ends

* complementary output with alignment latch
* The complement path uses an always-on transmission gate in place of an
* inverter so that both paths have two stages. The cross-coupled pair on the
* outputs then pulls the two edges through the midpoint together. size
* multiplies every width.
.subckt pfd_align in out outb vdd vss size=1
XA in true vdd vss pfd_inv wn={0.42*size} wp={0.84*size}
* pass gate matched to the delay of XA
XTN in vdd comp vss sky130_fd_pr__nfet_01v8 L=0.15 W={0.42*size} nf=1 ad={0.1218*size} as={0.1218*size} pd={2*(0.42*size+0.29)} ps={2*(0.42*size+0.29)}
XTP in vss comp vdd sky130_fd_pr__pfet_01v8 L=0.15 W={0.84*size} nf=1 ad={0.2436*size} as={0.2436*size} pd={2*(0.84*size+0.29)} ps={2*(0.84*size+0.29)}
* drivers for the pump's gate drivers, pfet width sets the crossing balance
XB true out vdd vss pfd_inv wn={1*size} wp={2.4*size}
XC comp outb vdd vss pfd_inv wn={1*size} wp={2.4*size}
* regenerative pair, about half a driver so the drivers still win
XL1 out outb vdd vss pfd_inv wn={0.64*size} wp={1.26*size}
XL2 outb out vdd vss pfd_inv wn={0.64*size} wp={1.26*size}
.ends

* delay of about 1.4 ns for the wide window
* Most of the delay is the RC of a high_po resistor into gate capacitance,
* which moves about 15 % over the corners where a gate chain moves 2:1. The
* nmos and pmos capacitors together keep the load even over the swing.
* xhigh_po is avoided because its voltage coefficient overflows on the wild
* Newton steps of the whole loop's operating point.
.subckt pfd_delay in out vdd vss
XD1 in slowb vdd vss pfd_inv
* about 24 kOhm, sets the window with the capacitors below
XR slowb slow vss sky130_fd_pr__res_high_po W=0.35 L=23.4
* about 100 fF together
XCN vss slow vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCP vdd slow vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2 slow out vdd vss pfd_inv
.ends

.subckt pfd vdd vss ref fb rst arm up upb dn dnb hold wide late

* input buffers, alike on ref and fb
* They keep the flops and delay lines off the pins and give the flops sharper edges.
* That reduces, but does not remove, the dependence of the lock offset at the pins
* on the edges that drive ref and fb.
XIR1 ref refa vdd vss pfd_inv wn=3.78 wp=7.56
XIR2 refa refi vdd vss pfd_inv wn=15.12 wp=30.24
XIF1 fb fba vdd vss pfd_inv wn=3.78 wp=7.56
XIF2 fba fbi vdd vss pfd_inv wn=15.12 wp=30.24

* detector flops
* Clear path upsized because its delay is most of the reset pulse width.
* Every gate from refi and fbi to the pump is sixteen times the unit gate. At unit
* size the random skew between the up and dn paths, switch drivers included,
* was about 16 ps (one sigma) at ss, and about 4.5 ps at eight times.
XUP vdd refi clearb upq vdd vss pfd_dff wclear=1.26 wout=1.68 size=16
XDN vdd fbi clearb dnq vdd vss pfd_dff wclear=1.26 wout=1.68 size=16

* reset gate
* No delay stage is added. The loop through this gate and the flop clear
* already gives about 220 ps of overlap at tt and 280 ps at ss, and both
* flops clear fully before clearb is released.
* wide stack, it drives six clear inputs of the scaled flops
XCLR upq dnq rst clearb vdd vss pfd_aoi21 wn=32 wp=26.88

* output alignment
* A buffer takes the pass gate and driver load off the flop, so the outputs
* are swapped on the align cell to restore polarity. The buffer is scaled
* with the flops because slow edges here shrink short pulses more than long
* ones and bend the transfer.
XBUP upq upqb vdd vss pfd_inv wn=13.44 wp=26.88
XBDN dnq dnqb vdd vss pfd_inv wn=13.44 wp=26.88
XAUP upqb upb up vdd vss pfd_align size=16
XADN dnqb dnb dn vdd vss pfd_align size=16

* hold detection
* The sample flop is clocked through two inverters and refi gets a dummy
* inverter, so that both buffers see the same load and the lock offset stays
* near zero. The dn copy is taken after the output driver and a nor, which
* keeps it well behind the sampling edge (hold margin), so each fb edge sees
* the dn left by the fb edge before it. hold therefore rises at the second fb
* edge with no ref edge between, and the next ref edge clears it through up.
* minimum inverters, light loads
XSF1 fbi fbb vdd vss pfd_inv
XSF2 fbb fbsample vdd vss pfd_inv
XSR1 refi refdummy vdd vss pfd_inv
* The sample clear lasts only as long as the up pulse, so this nor is
* widened to pull the clear inputs down well inside it.
XSCLR up rst sampleclearb vdd vss pfd_nor2 wn=0.84 wp=1.68
XSDNB dn rst dnsampleb vdd vss pfd_nor2 wn=0.84 wp=1.68
XSDN dnsampleb dnsample vdd vss pfd_inv
* default flop size, not on a critical path
XS1 dnsample fbsample sampleclearb sample1 vdd vss pfd_dff
* minimum buffer for the 5 fF hold load
XH1 sample1 holdb vdd vss pfd_inv
XH2 holdb hold vdd vss pfd_inv

* phase window
* wide is set when upq or dnq is still high as its own clock edge comes back
* through a delay line, which takes the reset pulse plus about 1 ns of phase
* error. Both delay lines load refi and fbi alike.
XWDR refi refdelayed vdd vss pfd_delay
XWDF fbi fbdelayed vdd vss pfd_delay
XWRST rst rstb vdd vss pfd_inv
* Each flop samples its detector flop through four minimum inverters. The
* detector flops are large and clear fast, so without this gate delay the
* window would grow by about 0.1 ns and track the delay line's RC alone.
XWLU1 upq upqw1 vdd vss pfd_inv
XWLU2 upqw1 upqw2 vdd vss pfd_inv
XWLU3 upqw2 upqw3 vdd vss pfd_inv
XWLU4 upqw3 upqlate vdd vss pfd_inv
XWLD1 dnq dnqw1 vdd vss pfd_inv
XWLD2 dnqw1 dnqw2 vdd vss pfd_inv
XWLD3 dnqw2 dnqw3 vdd vss pfd_inv
XWLD4 dnqw3 dnqlate vdd vss pfd_inv
* default flop size, the window holds for a whole reference cycle
XWUP upqlate refdelayed rstb wideup vdd vss pfd_dff
XWDN dnqlate fbdelayed rstb widedn vdd vss pfd_dff
XWOR wideup widedn wideb vdd vss pfd_nor2
* minimum buffer for the logic's synchroniser input
XWB wideb wide vdd vss pfd_inv

* race sampler
* The flop takes upq itself through one gate, so its offset is the detector
* flop, that gate and a setup time against the clock's inverters. It stores
* early (the inverse of up), so that its clear leaves late high while rst is.
* While arm is low the gate feeds late back and the flop holds.
XRARM arm armb vdd vss pfd_inv
* minimum, a second light load on upq, and the dummy puts the same on dnq
XRMUX upq arm armb late racedata vdd vss pfd_aoi22
XRDUMMY dnq vss vss vss racedummy vdd vss pfd_aoi22
* Six more inverters after the hold sampler's copy of fb take up most of that
* offset. Every picosecond added here comes off the hold margin against the
* detector's own reset of upq after the fb edge, which leaves the flop's data
* about 0.16 ns after its clock at tt and at ss.
XRC1 fbsample raceclock1 vdd vss pfd_inv
XRC2 raceclock1 raceclock2 vdd vss pfd_inv
XRC3 raceclock2 raceclock3 vdd vss pfd_inv
XRC4 raceclock3 raceclock4 vdd vss pfd_inv
XRC5 raceclock4 raceclock5 vdd vss pfd_inv
XRC6 raceclock5 raceclock vdd vss pfd_inv
* default flop size, it samples once a race
XRS racedata raceclock rstb early vdd vss pfd_dff
* minimum buffer for the logic's synchroniser input
XRL early late vdd vss pfd_inv

* wire loads (estimate)
Cw1 clearb vss 3f
Cw2 upq vss 2f
Cw3 dnq vss 2f
Cw4 sampleclearb vss 2f
Cw5 up vss 2f
Cw6 upb vss 2f
Cw7 dn vss 2f
Cw8 dnb vss 2f
Cw9 hold vss 1f
Cw10 wide vss 1f
Cw11 refdelayed vss 1f
Cw12 fbdelayed vss 1f
Cw13 fbsample vss 1f
Cw14 racedata vss 1f
Cw15 early vss 1f
Cw16 late vss 1f
Cw17 raceclock vss 1f
.ends
