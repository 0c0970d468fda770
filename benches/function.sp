balfilt DC gain
.include $ROOT/benches/fixture.spi

* VDD/2, then 0.3 V above it once the start transient has died away
VSRC vin_src 0 pwl(0 {vdd/2} 2.4u {vdd/2} 2.401u {vdd/2+0.3})
VDUTY0 duty0 0 0
VDUTY1 duty1 0 0
VHOLD hold 0 0

.control
set num_threads=1
save v(vout) v(xdut.xcore.p2) v(mclk)
tran 0.2n 4.2u
wrdata wave.txt v(vout) v(xdut.xcore.p2) v(mclk)
.endc
.end
