* Class-E load network

.subckt output_network vddpa drain b rfout vss

* Element values
* The network search on the whole circuit sets them, weighing the switching point against Pout and
* efficiency at ss_hot. It takes the choke below 20 R / omega, because it absorbs the choke's feed term.
.param lchoke=21.1n lseries=2.46n c2_side=35.18 lmatch=0.028n lport=6.21n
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
