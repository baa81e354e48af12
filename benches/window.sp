ravslice sampling window
.include $ROOT/build/ctrl/ctrl.spice

* supply, reference current and the top bias code
vdd VDD 0 {vdd}
vsupply SUPPLY 0 {vdd}
iref SUPPLY IREF 20u
rb2 VDD BIAS2 1k
rb1 VDD BIAS1 1k
rb0 VDD BIAS0 1k
xbias VDD 0 IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias

* clock and power-down through the control, as in the macro
vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p 2.4n 5n)
rclk CLKS CLK 50
vpd PDS 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rpd PDS PD 50
vhalf HALF 0 {vdd/2}
xctrl VDD 0 CLK PD Q1 Q2 Q3 Q4 Q5 Q6 Q7 CCLK CODE2 CODE1 CODE0 VALID ctrl

* one slice in place, six CCLK loads
vin VINS 0 0.9
rin VINS VIN 200
vref VREF 0 0.905
xslice VDD 0 VIN VREF CCLK PD VBN VBP VBC Q1 slice
xload2 VDD 0 VIN VREF CCLK PD VBN VBP VBC Q2 slice
xload3 VDD 0 VIN VREF CCLK PD VBN VBP VBC Q3 slice
xload4 VDD 0 VIN VREF CCLK PD VBN VBP VBC Q4 slice
xload5 VDD 0 VIN VREF CCLK PD VBN VBP VBC Q5 slice
xload6 VDD 0 VIN VREF CCLK PD VBN VBP VBC Q6 slice
xload7 VDD 0 VIN VREF CCLK PD VBN VBP VBC Q7 slice

.control
set num_threads=1
save v(HALF) v(CLK) v(CCLK) v(xslice.SMP) v(xslice.SHT) v(xslice.AZ) v(xslice.AZB) v(xslice.EQ) v(xslice.LAT)
tran 20p 72n

* Preset every edge to -1, so that an edge the run never reaches is caught below.
let clk_rise = -1
let clk_fall = -1
let cclk_rise = -1
let cclk_fall = -1
let cclk_next = -1
let az_open = -1
let azb_open = -1
let sht_off = -1
let smp_on = -1
let strobe = -1
let smp_off = -1
let sht_on = -1
let eq_on = -1
let eq_off = -1
let az_on = -1
let az_end = -1

* time one steady cycle after the wake-up count, CLK rising at 61.95 ns
meas tran clk_rise when v(CLK)=v(HALF) rise=1 from=61n
meas tran clk_fall when v(CLK)=v(HALF) fall=1 from=61n

* Time the slice from the CCLK edges, since the control delays CCLK by up to 1.3 ns at
* ss_cold and the last cycle's auto-zero then runs past the CLK rise.
meas tran cclk_rise when v(CCLK)=v(HALF) rise=1 from=$&clk_rise
meas tran cclk_fall when v(CCLK)=v(HALF) fall=1 from=$&cclk_rise
meas tran cclk_next when v(CCLK)=v(HALF) rise=1 from=$&cclk_fall
meas tran az_open when v(xslice.AZ)=v(HALF) fall=1 from=$&cclk_rise
meas tran azb_open when v(xslice.AZB)=v(HALF) rise=1 from=$&cclk_rise
meas tran sht_off when v(xslice.SHT)=v(HALF) fall=1 from=$&cclk_rise
meas tran smp_on when v(xslice.SMP)=v(HALF) rise=1 from=$&cclk_rise
meas tran strobe when v(xslice.LAT)=v(HALF) rise=1 from=$&cclk_rise
meas tran smp_off when v(xslice.SMP)=v(HALF) fall=1 from=$&cclk_rise
meas tran sht_on when v(xslice.SHT)=v(HALF) rise=1 from=$&cclk_rise
meas tran eq_on when v(xslice.EQ)=v(HALF) rise=1 from=$&cclk_rise
meas tran eq_off when v(xslice.EQ)=v(HALF) fall=1 from=$&cclk_rise
meas tran az_on when v(xslice.AZ)=v(HALF) rise=1 from=$&cclk_rise
meas tran az_end when v(xslice.AZ)=v(HALF) fall=1 from=$&cclk_next

let rise_to_input_ns = 1e9 * (smp_on - clk_rise)
let fall_to_strobe_ns = 1e9 * (strobe - clk_fall)
let amplify_ns = 1e9 * (strobe - smp_on)
let gap_sht_to_smp_ps = 1e12 * (smp_on - sht_off)
let gap_smp_to_sht_ps = 1e12 * (sht_on - smp_off)
let equalise_ns = 1e9 * (eq_off - eq_on)
let autozero_ns = 1e9 * (az_end - az_on)
let cclk_fall_to_strobe_ns = 1e9 * (strobe - cclk_fall)
let decide_to_equalise_ns = 1e9 * (eq_on - strobe)
let gap_equalise_to_autozero_ps = 1e12 * (az_on - eq_off)
let gap_autozero_to_sht_ps = 1e12 * (sht_off - max(az_open, azb_open))
echo "rise_to_input_ns = $&rise_to_input_ns"
echo "fall_to_strobe_ns = $&fall_to_strobe_ns"
echo "amplify_ns = $&amplify_ns"
echo "gap_sht_to_smp_ps = $&gap_sht_to_smp_ps"
echo "gap_smp_to_sht_ps = $&gap_smp_to_sht_ps"
echo "equalise_ns = $&equalise_ns"
echo "autozero_ns = $&autozero_ns"
echo "cclk_fall_to_strobe_ns = $&cclk_fall_to_strobe_ns"
echo "decide_to_equalise_ns = $&decide_to_equalise_ns"
echo "gap_equalise_to_autozero_ps = $&gap_equalise_to_autozero_ps"
echo "gap_autozero_to_sht_ps = $&gap_autozero_to_sht_ps"

* Judge the cycle against the slice's timing. A broken cycle ends the run with an error,
* since this bench has no limit row of its own.
let faults = 0
if clk_rise < 0 | clk_fall < 0 | cclk_rise < 0 | cclk_fall < 0 | cclk_next < 0
  echo "window: the clock has no steady cycle"
  let faults = faults + 1
end
if az_open < 0 | azb_open < 0 | sht_off < 0 | smp_on < 0 | strobe < 0 | smp_off < 0 | sht_on < 0
  echo "window: a switch or strobe edge is missing"
  let faults = faults + 1
end
if eq_on < 0 | eq_off < 0 | az_on < 0 | az_end < 0
  echo "window: an equalise or auto-zero edge is missing"
  let faults = faults + 1
end
if faults = 0
  if az_open > smp_on | azb_open > smp_on
    echo "window: auto-zero is still closed when the input switch closes"
    let faults = faults + 1
  end
  if gap_sht_to_smp_ps < 80 | gap_smp_to_sht_ps < 80
    echo "window: the input and tap switches leave less than 80 ps between them"
    let faults = faults + 1
  end
  if strobe < cclk_fall | smp_on > cclk_fall
    echo "window: the strobe or the input switch falls outside the CCLK phases"
    let faults = faults + 1
  end
  if amplify_ns < 1.5
    echo "window: the amplify phase is shorter than 1.5 ns"
    let faults = faults + 1
  end
  if eq_on < strobe | az_on < eq_off | az_on < sht_on | az_on > cclk_next
    echo "window: equalise, tap switch and auto-zero are out of order after the strobe"
    let faults = faults + 1
  end
end
if faults > 0
  echo "Error: window: $&faults timing faults"
  quit 1
end
echo "window_ok = 1"
.endc
.end
