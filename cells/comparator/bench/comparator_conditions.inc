* comparator_conditions.inc -- included last by every comparator bench: reports the conditions of
* the run's last analysis as the simulator saw them, "COND <name> <value>" in SI units. The
* conditions test (flow/check_conditions.tcl) holds them, the temperature ngspice announces and
* the run folder's corner and netlist files against the spec table's conditions. COND vcm is
* the mean of the two inputs over that analysis; a bench that measures at several input common
* modes prints "COND vcm" itself for each of its analyses.
.control
meas tran cond_vdd avg v(vdd)
meas tran cond_vclk max v(clk)
let cond_half = cond_vclk / 2
meas tran cond_tclk trig v(clk) val=$&cond_half rise=1 targ v(clk) val=$&cond_half rise=2
meas tran cond_thigh trig v(clk) val=$&cond_half rise=1 targ v(clk) val=$&cond_half fall=1
meas tran cond_vinp avg v(inp)
meas tran cond_vinn avg v(inn)
let cond_vcm = (cond_vinp + cond_vinn) / 2
let cond_cp = @cp[capacitance]
let cond_cn = @cn[capacitance]
echo "COND vdd $&cond_vdd"
echo "COND vclk $&cond_vclk"
echo "COND tclk $&cond_tclk"
echo "COND thigh $&cond_thigh"
echo "COND vcm $&cond_vcm"
echo "COND cload_outp $&cond_cp"
echo "COND cload_outn $&cond_cn"
.endc
