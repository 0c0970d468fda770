balfilt tone at 3.972 MHz (5 cycles in 18 samples)
.include $ROOT/benches/fixture.spi

* 0.3 V tone around VDD/2, then a DC level 0.2 V above it for the reference gain
.param ftone={14.3e6*5/18} tstop=3.63u
BSRC vin_src 0 V = vdd/2 + (time < tstop ? 0.3*sin(2*pi*ftone*time) : 0.2)
VDUTY0 duty0 0 0
VDUTY1 duty1 0 0
VHOLD hold 0 0

.control
set num_threads=1
save v(vout) v(xdut.xcore.p2) v(mclk)
tran 0.2n 5.43u
wrdata wave.txt v(vout) v(xdut.xcore.p2) v(mclk)
.endc
.end
