Trim bench
.param trim_bit0=1 trim_bit1=1 trim_bit2=1 trim_bit3=1 trim_bit4=0
.param enable=1

* Divider under test
Xdut vref_pin en trim0 trim1 trim2 trim3 trim4 vbias vthr vdd_pin 0 tsense_divider

* Supply and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_pin 10 $ supply network
vvref vref_src 0 {vref}
rvref vref_src vref_pin 10 $ reference buffer output

* Control inputs
ven en_src 0 {enable*vdd}
ren en_src en 1k $ logic driver output
vtrim0 trim0_src 0 {trim_bit0*vdd}
rtrim0 trim0_src trim0 1k $ logic driver output
vtrim1 trim1_src 0 {trim_bit1*vdd}
rtrim1 trim1_src trim1 1k $ logic driver output
vtrim2 trim2_src 0 {trim_bit2*vdd}
rtrim2 trim2_src trim2 1k $ logic driver output
vtrim3 trim3_src 0 {trim_bit3*vdd}
rtrim3 trim3_src trim3 1k $ logic driver output
vtrim4 trim4_src 0 {trim_bit4*vdd}
rtrim4 trim4_src trim4 1k $ logic driver output

* Next stages: the gate multiplexer in the bias phase with M1 on its output, and the comparator on vthr
Xmux gate vbias sel vdd_pin 0 tsense_gate_mux
vsel sel_src 0 {vdd}
rsel sel_src sel 1k $ logic driver output
Xleak sense gate 0 0 vdd_pin vdd_pin 0 tsense_leak
vsense sense_src 0 1.0
rsense sense_src sense 1k $ sense held mid-discharge
Xcmp sense vthr en cmp_out vdd_pin 0 tsense_comparator
ccmp cmp_out 0 20f $ synchroniser input and route

.control
save v(vbias) v(vthr) v(vref_pin) i(vvref)
shell rm -f vbias_codes.txt

* Step through every trim code
let code = 0
while code < 32
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alterparam trim_bit0 = $&bit0
  alterparam trim_bit1 = $&bit1
  alterparam trim_bit2 = $&bit2
  alterparam trim_bit3 = $&bit3
  alterparam trim_bit4 = $&bit4
  reset
  op
  set name = vbias_code_$&code
  let $name = v(vbias)
  print $name
  print $name >> vbias_codes.txt
  let code = code + 1
end
echo "progress: 32 codes written to vbias_codes.txt"

* Return to the middle code
alterparam trim_bit0 = 1
alterparam trim_bit1 = 1
alterparam trim_bit2 = 1
alterparam trim_bit3 = 1
alterparam trim_bit4 = 0
reset
op
let vthr_v = v(vthr)
let vref_ua = -i(vvref) * 1e6
print vthr_v vref_ua

* Measure ratio drift from 25 to 125 C
* Each op opens a new plot, so the cool ratio is read back through its plot name.
option temp = 25
op
let ratio_cool = v(vbias) / v(vref_pin)
set cool_plot = $curplot
option temp = 125
op
let ratio_hot = v(vbias) / v(vref_pin)
let drift_ppm = (ratio_hot / {$cool_plot}.ratio_cool - 1) * 1e6
print drift_ppm
echo "progress: drift measured"

* Check power-down at 125 C
alterparam enable = 0
reset
option temp = 125
op
let vbias_off_uv = v(vbias) * 1e6
let vref_off_na = -i(vvref) * 1e9
print vbias_off_uv vref_off_na
.endc
.end
