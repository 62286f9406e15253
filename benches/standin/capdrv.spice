* capdrv stand-in (bring-up only): ideal Cs (200 fF a side) through 100 ohm, Gm (10 uS) from the data
.subckt capdrv in_p in_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd vss
rsp in_p xp 100
csp xp tx_p 200f
rsn in_n xn 100
csn xn tx_n 200f
gp vss tx_p cur='10u*(v(in_p)-v(vdd)/2)*2'
gn vss tx_n cur='10u*(v(in_n)-v(vdd)/2)*2'
.ends capdrv
