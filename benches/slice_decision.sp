ravslice drawn slice, 5 mV decisions after full-scale samples
.include $ROOT/build/sim/bias.spice
.include $ROOT/build/sim/ladder.spice

* supply, ladder references and bias reference current
vdd VDD 0 {vdd}
vrefh REFH 0 0.98
rrefh REFH VREFH 10
vrefl REFL 0 0.82
rrefl REFL VREFL 10
vref_supply REFSUP 0 {vdd}
iref REFSUP IREF 20u

* bias block at code 7, powered up
rbias2 VDD BIAS2 1k
rbias1 VDD BIAS1 1k
rbias0 VDD BIAS0 1k
vpd PD 0 0
xbias VDD 0 IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias
xladder VREFH VREFL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder

* clock through the control's own CCLK buffer
vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p 2.4n 5n)
rclk CLKS CLKIN 50
xclkbuf CLKIN 0 0 VDD VDD CCLK sky130_fd_sc_hd__clkbuf_16

* input: two idle cycles at the tap, then 0.98, 0.895, 0.82 and 0.905 V twice,
* each crossing its midpoint 1.2 ns after the CLK fall; CCLK follows the clkbuf_16 up to
* 0.57 ns later (ss_hot), so the input moves sooner after the strobe than in the macro benches
vin IN 0 pwl(0 0.9 10.6n 0.9 10.7n 0.98 15.6n 0.98 15.7n 0.895 20.6n 0.895 20.7n 0.82
+ 25.6n 0.82 25.7n 0.905 30.6n 0.905 30.7n 0.98 35.6n 0.98 35.7n 0.895 40.6n 0.895
+ 40.7n 0.82 45.6n 0.82 45.7n 0.905)
rin IN VIN 200

* the slice under test at the middle tap
xslice VDD 0 VIN TAP4 CCLK PD VBN VBP VBC Q slice

* the other six slices of the macro, on the same VIN, CCLK and bias lines
xslice1 VDD 0 VIN TAP1 CCLK PD VBN VBP VBC Q1 slice
xslice2 VDD 0 VIN TAP2 CCLK PD VBN VBP VBC Q2 slice
xslice3 VDD 0 VIN TAP3 CCLK PD VBN VBP VBC Q3 slice
xslice5 VDD 0 VIN TAP5 CCLK PD VBN VBP VBC Q5 slice
xslice6 VDD 0 VIN TAP6 CCLK PD VBN VBP VBC Q6 slice
xslice7 VDD 0 VIN TAP7 CCLK PD VBN VBP VBC Q7 slice

* every slice output drives a capture flip-flop of the control
xcapture CLKIN Q VDD 0 0 VDD VDD HELD sky130_fd_sc_hd__dfrtn_1
xcapture1 CLKIN Q1 VDD 0 0 VDD VDD HELD1 sky130_fd_sc_hd__dfrtn_1
xcapture2 CLKIN Q2 VDD 0 0 VDD VDD HELD2 sky130_fd_sc_hd__dfrtn_1
xcapture3 CLKIN Q3 VDD 0 0 VDD VDD HELD3 sky130_fd_sc_hd__dfrtn_1
xcapture5 CLKIN Q5 VDD 0 0 VDD VDD HELD5 sky130_fd_sc_hd__dfrtn_1
xcapture6 CLKIN Q6 VDD 0 0 VDD VDD HELD6 sky130_fd_sc_hd__dfrtn_1
xcapture7 CLKIN Q7 VDD 0 0 VDD VDD HELD7 sky130_fd_sc_hd__dfrtn_1

.control
set num_threads=1
save v(Q) v(HELD) v(VDD)

* a 100 ps step caps the internal step at 100 ps and leaves the latch and phase
* edges to the step control; the decisions at tt and ss_hot matched a 20 ps step
* on an earlier layout of the slice, and were not compared again since
tran 100p 58n

* read each decision a quarter period into the next amplify phase, and as the
* control captured it at the end of that phase; a level between the
* thresholds, or no value at all, counts as wrong
compose wanted values 1 0 0 1 1 0 0 1
meas tran supply find v(VDD) at=1n
let n = 0
let errors = 0
while n < 8
  let at = 18.25e-9 + n * 5e-9
  let q_volts = -1
  meas tran q_volts find v(Q) at=$&at
  let at = 22e-9 + n * 5e-9
  let held_volts = -1
  meas tran held_volts find v(HELD) at=$&at
  let decided = -1
  if q_volts > 0.8 * supply
    let decided = 1
  end
  if q_volts < 0.2 * supply
    if q_volts > -0.5
      let decided = 0
    end
  end
  let captured = -1
  if held_volts > 0.8 * supply
    let captured = 1
  end
  if held_volts < 0.2 * supply
    if held_volts > -0.5
      let captured = 0
    end
  end
  if decided = wanted[n]
    if captured = wanted[n]
      echo "sample $&n: Q $&q_volts V, captured $&held_volts V, right"
    else
      echo "sample $&n: Q $&q_volts V, captured $&held_volts V, captured wrong"
      let errors = errors + 1
    end
  else
    echo "sample $&n: Q $&q_volts V, captured $&held_volts V, wrong or late"
    let errors = errors + 1
  end
  let n = n + 1
end
echo "errors = $&errors"
.endc
.end
