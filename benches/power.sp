ravslice active power at the top bias code
.include $ROOT/spice/slice.spice
.include $ROOT/spice/ravslice.spice
.include $ROOT/build/ctrl/ctrl.spice

* supply and references
vdd VDD 0 {vdd}
vrefh REFH 0 0.98
rrefh REFH VREFH 10
vrefl REFL 0 0.82
rrefl REFL VREFL 10
vref_supply REFSUP 0 {vdd}
iref REFSUP IREF 20u

* input swings across every tap each cycle, changing 1 ns after the falling clock edge
vin IN 0 pulse(0.82 0.98 0.95n 100p 100p 4.9n 10n)
rin IN VIN 200
vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p 2.4n 5n)
rclk CLKS CLK 50
vpd PDS 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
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
save i(vdd) v(VALID) v(VDD)
tran 20p 200n
meas tran idd_avg avg i(vdd) from=100n to=200n
meas tran valid_end find v(VALID) at=199n
meas tran vdd_level find v(VDD) at=150n
let p_mw = -idd_avg * vdd_level * 1e3
echo "valid_end_v = $&valid_end"
echo "p_mw = $&p_mw"
.endc
.end
