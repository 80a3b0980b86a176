eskdualbandpa Pout against the code at 900 MHz, for the level table

.param fband=900e6
.param band_level=0
.include benches/pctl_stairs.inc

* Step from level 15 to the code that the run is given as code_char, at 100 ns
.param code_l10={code_char} code_l5={code_char} code_l0={code_char}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 1/(50*900e6)
echo "pout_code: 600 ns record"
tran $&step 600n
meas tran vddpa_reg_v avg v(xdut.vddpa_reg) from=580n to=600n
wrdata waves.txt v(rfout) v(xdut.vddpa_reg)
.endc
.end
