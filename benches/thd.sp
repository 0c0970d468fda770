balfilt THD at 510.7 kHz (one cycle in 28 samples)
.include $ROOT/benches/fixture.spi

* 0.6 Vpp around VDD/2
VSRC vin_src 0 sin({vdd/2} 0.3 {14.3e6/28} 0)
VDUTY0 duty0 0 0
VDUTY1 duty1 0 0
VHOLD hold 0 0

.control
set num_threads=1
save v(vout) v(xdut.xcore.p2) v(mclk)
tran 0.2n 4.36u
wrdata wave.txt v(vout) v(xdut.xcore.p2) v(mclk)
.endc
.end
