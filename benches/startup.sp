ravslice preamplifier and bias start-up
.include $ROOT/spice/slice.spice

* CCLK is held low, so every slice auto-zeroes while the bias and CMFB settle
.param pdon=1

* supply, reference current and bias code 7
vdd VDD 0 {vdd}
vsupply SUPPLY 0 {vdd}
iref SUPPLY IREF 20u
rb2 VDD BIAS2 1k
rb1 VDD BIAS1 1k
rb0 VDD BIAS0 1k
vpd PDS 0 pwl(0 {vdd*pdon} 5n {vdd*pdon} 5.1n 0)
rpd PDS PD 50
xbias VDD 0 IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias

* input, tap and clock
vin VINS 0 0.9
rin VINS VIN 200
vref VREF 0 0.9
vclk CCLKS 0 0
rclk CCLKS CCLK 50

* the slice under test and six more on the same bias lines
xslice VDD 0 VIN VREF CCLK VBN VBP VBC Q1 slice
xload2 VDD 0 VIN VREF CCLK VBN VBP VBC Q2 slice
xload3 VDD 0 VIN VREF CCLK VBN VBP VBC Q3 slice
xload4 VDD 0 VIN VREF CCLK VBN VBP VBC Q4 slice
xload5 VDD 0 VIN VREF CCLK VBN VBP VBC Q5 slice
xload6 VDD 0 VIN VREF CCLK VBN VBP VBC Q6 slice
xload7 VDD 0 VIN VREF CCLK VBN VBP VBC Q7 slice
cq1 Q1 0 5f
cq2 Q2 0 5f
cq3 Q3 0 5f
cq4 Q4 0 5f
cq5 Q5 0 5f
cq6 Q6 0 5f
cq7 Q7 0 5f

* preamplifier outputs forced apart at the start; .ic takes no expressions, so 1.7 V stands for the top rail
.ic v(xslice.OUTP)=1.7 v(xslice.OUTN)=0

.control
set num_threads=1
save v(VBN) v(VBP) v(VBC) v(xslice.OUTP) v(xslice.OUTN)
set worst = 0

* run each start: from power-down, then from the outputs forced apart
foreach case 1 2
  if $case = 1
    alterparam pdon=1
    let release = 5.1e-9
  end
  if $case = 2
    alterparam pdon=0
    let release = 0
  end
  reset
  tran 20p 60n
  let common = (v(xslice.OUTP) + v(xslice.OUTN)) / 2
  let last = length(time) - 1
  let moving = abs(v(VBN) - v(VBN)[last]) gt 0.01
  let moving = moving + (abs(v(VBP) - v(VBP)[last]) gt 0.01)
  let moving = moving + (abs(v(VBC) - v(VBC)[last]) gt 0.01)
  let moving = moving + (abs(common - common[last]) gt 0.01)
  let late = time * (moving gt 0)
  let settled = 1e9 * (vecmax(late) - release)
  echo "# start $case settles $&settled ns after release"
  if settled gt $worst
    set worst = "$&settled"
  end
  destroy all
end

echo "settle_ns = $worst"
.endc
.end
