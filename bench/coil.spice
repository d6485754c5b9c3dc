* ALRIC off-block coil, centre-tapped pi model, Q = 10 at 2.56 GHz
.subckt coil lp ln lct vss
Lp lp np 1.0n
Rp np lct 1.61
Ln lct nn 1.0n
Rn nn ln 1.61
Cp lp vss 50f
Cn ln vss 50f
Ct lct vss 20f
.ends coil
