balfilt supply rejection at 1.021 MHz (one cycle in 14 samples)
.include $ROOT/benches/fixture.spi

* Take the source's level from VCM, as the chip's source does, through the fixture's 50 ohm.
EVIN vin_src 0 vcm 0 1
VDUTY0 duty0 0 0
VDUTY1 duty1 0 0
VHOLD hold 0 0

.control
set num_threads=1

* add 10 mV peak to the fixture's VDD
let supply = @vdd[dc]
alter @vdd[sin] = [ $&supply 10m 1.0214286meg 0 ]

save v(vout) v(vcm) v(xdut.xcore.p2) v(mclk)
tran 0.2n 4.36u

* write VOUT - VCM in the place of VOUT
let output = v(vout) - v(vcm)
wrdata wave.txt output v(xdut.xcore.p2) v(mclk)
.endc
.end
