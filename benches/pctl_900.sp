eskdualbandpa power control at 900 MHz, the code stepped down through levels 15, 10, 5 and 0

.param fband=900e6
.param band_level=0
.include benches/pctl_stairs.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 1/(50*900e6)
echo "pctl_900: levels 15, 10, 5 and 0 for 100, 250, 250 and 500 ns"
tran $&step 1100n
meas tran vddpa_reg_l15_v avg v(xdut.vddpa_reg) from=80n to=100n
meas tran vddpa_reg_l10_v avg v(xdut.vddpa_reg) from=330n to=350n
meas tran vddpa_reg_l5_v avg v(xdut.vddpa_reg) from=580n to=600n
meas tran vddpa_reg_l0_v avg v(xdut.vddpa_reg) from=1080n to=1100n
wrdata waves.txt v(rfout)
.endc
.end
