Comparator bias start-up from enable and from a supply ramp
.param ramp=0

* supply, steady or ramping from 0 at 10 us over 10 us
Vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd*(1-ramp)} 20u {vdd})

* enable, 10 ns edge at 10 us
* Ven is stacked on vdd, so with ramp=1 it reads zero and en follows the
* supply through Ren.
Ven en_drive vdd pwl(0 {-vdd*(1-ramp)} 10u {-vdd*(1-ramp)} 10.01u 0)
Ren en_drive en 10k $ output resistance of the controller buffer

* sense node held at the supply, threshold from a divider tap
Rinp vdd inp 10k $ on-resistance of the precharge switch
Vthr thr 0 0.4
Rinm thr inm 200k $ divider tap impedance

Xdut inp inm en out vdd 0 tsense_comparator

* synchroniser input and wire
XLP load_n out vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ flip-flop input, 3 to 6 fF with XLN
XLN load_n out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flip-flop input, 3 to 6 fF with XLP
Cwire out 0 20f $ estimated route to the synchroniser

.control
option num_threads=1

* The bias is read as the voltage across the degeneration resistor, which is
* the branch current times R. The settle time is the last sample outside 5%
* of the final value, so it needs no measure that could fail.

* run the enable step
echo "startup: enable step at 10 us"
tran 20n 200u
let bias = v(xdut.degen)
let supply = -i(vsupply)*1e6
meas tran degen_enable_v avg bias from=180u to=200u
meas tran supply_ua avg supply from=180u to=200u
meas tran out_peak_enable_v max v(out)
let outside = abs(bias - degen_enable_v) gt 0.05*abs(degen_enable_v)
let settle_enable = (vecmax(time*outside) - 10u)*1e6
set settle_enable_value = "$&settle_enable"

* run the supply ramp
echo "startup: supply ramp from 10 us to 20 us, en tied to vdd"
alterparam ramp=1
reset
tran 20n 200u
let bias = v(xdut.degen)
meas tran degen_ramp_v avg bias from=180u to=200u
meas tran out_peak_ramp_v max v(out)
let outside = abs(bias - degen_ramp_v) gt 0.05*abs(degen_ramp_v)
let settle_ramp = (vecmax(time*outside) - 10u)*1e6

* report the slower of the two
let settle_enable = $settle_enable_value
let settle = settle_enable
if settle_ramp > settle_enable
  let settle = settle_ramp
end
echo "settle_enable_us = $&settle_enable"
echo "settle_ramp_us = $&settle_ramp"
echo "settle_us = $&settle"
.endc
.end
