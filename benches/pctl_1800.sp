eskdualbandpa power control at 1.8 GHz, code held at levels 15, 10, 5 and 0

.param fband=1.8e9
.param band_level={vdd}
.include benches/pctl_common.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 1/(200*1.8e9)
foreach level 15 10 5 0
  echo "pctl_1800: level $level, 200 ns record"
  alterparam level=$level
  reset
  tran $&step 200n
  meas tran vddpa_reg_l{$level}_v avg v(xdut.vddpa_reg) from=180n to=200n
  wrdata waves_l{$level}.txt v(rfout)
end
.endc
.end
