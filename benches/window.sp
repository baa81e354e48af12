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
save v(HALF) v(CLK) v(CCLK) v(xslice.SMP) v(xslice.SHT) v(xslice.AZ) v(xslice.EQ) v(xslice.LAT)
tran 20p 72n

* time one steady cycle after the wake-up count, CLK rising at 61.95 ns
meas tran clk_rise when v(CLK)=v(HALF) rise=1 from=61n
meas tran clk_fall when v(CLK)=v(HALF) fall=1 from=61n
meas tran smp_on when v(xslice.SMP)=v(HALF) rise=1 from=61n
meas tran smp_off when v(xslice.SMP)=v(HALF) fall=1 from=61n
meas tran sht_off when v(xslice.SHT)=v(HALF) fall=1 from=61n
meas tran sht_on when v(xslice.SHT)=v(HALF) rise=1 from=64.5n
meas tran strobe when v(xslice.LAT)=v(HALF) rise=1 from=61n
meas tran eq_on when v(xslice.EQ)=v(HALF) rise=1 from=64.5n
meas tran eq_off when v(xslice.EQ)=v(HALF) fall=1 from=64.5n
meas tran az_on when v(xslice.AZ)=v(HALF) rise=1 from=64.5n
meas tran az_off when v(xslice.AZ)=v(HALF) fall=1 from=64.5n
let rise_to_input_ns = 1e9 * (smp_on - clk_rise)
let fall_to_strobe_ns = 1e9 * (strobe - clk_fall)
let amplify_ns = 1e9 * (strobe - smp_on)
let gap_sht_to_smp_ps = 1e12 * (smp_on - sht_off)
let gap_smp_to_sht_ps = 1e12 * (sht_on - smp_off)
let equalise_ns = 1e9 * (eq_off - eq_on)
let autozero_ns = 1e9 * (az_off - az_on)
echo "rise_to_input_ns = $&rise_to_input_ns"
echo "fall_to_strobe_ns = $&fall_to_strobe_ns"
echo "amplify_ns = $&amplify_ns"
echo "gap_sht_to_smp_ps = $&gap_sht_to_smp_ps"
echo "gap_smp_to_sht_ps = $&gap_smp_to_sht_ps"
echo "equalise_ns = $&equalise_ns"
echo "autozero_ns = $&autozero_ns"
.endc
.end
