balfilt switched reader, tone at 1.021 MHz (one cycle in 14 samples)
.include $ROOT/benches/fixture_reader.spi

* 0.3 V tone around VDD/2, then a DC level 0.2 V above it for the reference gain
.param ftone={14.3e6/14} tstop=3.36u
BSRC vin_src 0 V = vdd/2 + (time < tstop ? 0.3*sin(2*pi*ftone*time) : 0.2)
VDUTY0 duty0 0 0
VDUTY1 duty1 0 0
VHOLD hold 0 0

.control
set num_threads=1
save v(vout) v(xdut.xcore.p2) v(mclk)
tran 0.2n 5.16u
wrdata wave.txt v(vout) v(xdut.xcore.p2) v(mclk)
.endc
.end
