# ramp_ctrl

ramp_ctrl is the burst sequencer in rtl/ramp_ctrl.sv. It runs from the 26 MHz clock, takes the band, the power level and the ramp length at the start of each burst, and drives the stage's enable, the band switches and the DAC code.

| port | direction | use |
|---|---|---|
| clk | in | 26 MHz clock |
| rst_n | in | asynchronous reset, active low |
| tx_on | in | burst request, synchronised by two flops |
| band_req | in | band of the next burst (0 is 900 MHz, 1 is 1.8 GHz) |
| level[3:0] | in | power level, 2 dB a level, 15 is full power |
| ramp_sel[1:0] | in | 1, 4, 16 or 32 cycles a step |
| reg_low | in | supply_reg's flag, high while vddpa_reg is under 0.1 V, synchronised by two flops |
| en_pa | out | the stage's enable |
| band_pa | out | the band switches' setting |
| code[7:0] | out | ramp_dac's code |

## Burst sequence

Times are in clock cycles, counted from the edge at which the synchronised tx_on is first seen high.

1. The burst takes band_req, level and ramp_sel. If band_req differs from band_pa, band_pa changes at once and en_pa may not rise for 32 cycles (1.23 us).
2. en_pa rises at the first edge after that wait at which the synchronised reg_low is high. The code stays at 0 for 4 cycles.
3. The code then steps through 16 raised-cosine steps to the level's code, each step lasting the ramp_sel length. Step k carries level_code x profile(k) / 256, rounded down, with profile(k) = round(128 (1 - cos(pi k / 16))), so step 16 is exactly the level's code.
4. The code holds while tx_on stays high.
5. When the synchronised tx_on is low, the code runs the same steps down, holds 0 for 8 cycles, and en_pa falls.

A tx_on that falls during the ramp up lets the step in progress finish and then turns the ramp down from that step. A tx_on that falls during the band wait or the reg_low wait ends the burst before en_pa rises, and band_pa keeps the new band. A tx_on that rises again during the ramp down is seen only once en_pa has fallen, so every burst starts with vddpa_reg low. Band, level and ramp_sel changes during a burst take effect at the next burst.

While rst_n is low, en_pa and the code are 0 and band_pa follows band_req with no clock (an asynchronous set or clear of its flop). A burst after reset therefore starts in its own band with no band wait, and waits for reg_low like any other.

## Level table

rtl/ramp_levels.svh holds the 16 level codes. It is written by scripts/level_table.py and must not be edited by hand. The committed table is the square law, code(n) = round(255 x 10^((n - 15) / 10)), which gives 8 at level 0 and 255 at level 15.

    python scripts/level_table.py --square-law
    python scripts/level_table.py --from pout_tt.csv

With `--from`, the file holds the columns code and pout_dbm from a Pout against code run at tt. Each level takes the code whose Pout is nearest pout(255) - 2 (15 - n) dB, the higher code on a tie. The script fails on a missing or garbled file, on a Pout that falls as the code rises, and when two levels would share a code.

## Testbench

`make rtl-test` builds tests/ramp_ctrl_tb.sv with Icarus and runs every tests/cases/ramp_ctrl_*.txt in name order. The bench holds its own model of the sequence and compares en_pa, band_pa and code with it every half cycle and just after each change of rst_n or band_req. It fails on any unknown output, and at the end on any required case that no scenario reached (every ramp_sel, a band change, no band change, the reg_low wait, a fall at step 5, rst_n in a hold, levels 0 and 15, falls in both waits and a band load with no clock).

A case file holds one command a line:

| command | action |
|---|---|
| set NAME VALUE | sets an input |
| run N | runs N clock cycles and stops a quarter cycle after the edge |
| delay NS | waits NS nanoseconds, to place an asynchronous change |
| clock on, clock off | starts or stops the clock |
| expect NAME VALUE | checks en_pa, band_pa or code now (VALUE table is the level code of the level input) |
| until NAME VALUE N | runs until the output reaches VALUE, failing after N cycles |

Each case starts in reset with every input at 0. Keep ramp_ctrl_00_reset_no_clock.txt first, since only the first case starts at time 0 with no reset event.

## In a deck

benches/ramp_logic.inc runs ramp_ctrl under d_cosim (Icarus) as subcircuit ramp_logic, with adc_bridge inputs at vdd / 2 and the kit's sky130_fd_sc_hd__buf_2 (en_pa, band_pa) and buf_1 (code) as output buffers. Build the simulation first with `make rtl-cosim`, which writes build/rtl/ramp_ctrl.vvp. The deck includes $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, defines vdd, and is run by `signoff sim`, which supplies the kit's cells and replaces $ROOT in the include by the project's root. A plain ngspice run does not replace $ROOT.

d_cosim holds its outputs at 0 through the operating point, so the include passes band_req to band_pa through XSPICE gates while rst_n is low. Start a burst bench with rst_n low so that its DC point is in its own band.

A 3.5 us run of the include alone at tt, with one burst at level 15 and one cycle a step, took 2.2 s of analysis with a 1 ns step limit and 17.8 s with a 50 ps limit.
