ravslice power-down current with the clock running
.include $ROOT/spice/ravslice.spice
.include $ROOT/build/ctrl/ctrl.spice

* supply and references; the reference pins have their own sources
vdd VDD 0 {vdd}
vrefh REFH 0 0.98
rrefh REFH VREFH 10
vrefl REFL 0 0.82
rrefl REFL VREFL 10
vref_supply REFSUP 0 {vdd}
iref REFSUP IREF 20u

* input, clock and power-down
vin IN 0 pwl(0 0.82 20n 0.82 20.1n 0.98 40n 0.98 40.1n 0.82)
rin IN VIN 200
vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p 2.4n 5n)
rclk CLKS CLK 50
vpd PDS 0 {vdd}
rpd PDS PD 50
rbias2 VDD BIAS2 1k
rbias1 VDD BIAS1 1k
rbias0 VDD BIAS0 1k

xdut VDD 0 VIN VREFH VREFL IREF CLK PD BIAS2 BIAS1 BIAS0 CODE2 CODE1 CODE0 VALID ravslice
cload2 CODE2 0 5f
cload1 CODE1 0 5f
cload0 CODE0 0 5f
cloadv VALID 0 5f

.control
set num_threads=1
save i(vdd)
tran 200p 120n
meas tran idd_avg avg i(vdd) from=40n to=120n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
