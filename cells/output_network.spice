* Class-E load network

.subckt output_network vddpa drain b rfout vss

* Element values
* The network search on the whole circuit sets them with c2_switch's, weighing the switching point,
* the harmonics and the technique row against Pout and efficiency at ss_hot. It takes the choke below
* 20 R / omega, because it absorbs the choke's feed term. C2 is 7.0 pF, set by hand after the search,
* where Pout at 900 MHz at ss_hot and M3's efficiency gain at 900 MHz both keep their rows.
.param lchoke=13.79n lseries=3.198n c2_side=29.43 lmatch=0.01302n lport=5.545n
.param coil_q=10

* Feed the drain
* The choke's Q of 10 is modelled as a parallel resistor, and its winding resistance as a series one.
lck vddpa nck {lchoke}
rckdc nck drain 0.5
rckq vddpa drain {6.2832*fband*lchoke*coil_q}

* Series coil L2
l2 drain n2 {lseries}
rl2 n2 a {6.2832*fband*lseries/coil_q}

* C2 in four equal units
xc2a a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2b a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2c a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2d a b sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}

* Series coil of the C2 network
ls b ns {lmatch}
rls ns rfout {6.2832*fband*lmatch/coil_q}

* Shunt coil of the L-match at the port
lp rfout np {lport}
rlp np vss {6.2832*fband*lport/coil_q}

.ends output_network
