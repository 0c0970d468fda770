balfilt recovery from integrators at the rails
.include $ROOT/benches/fixture.spi

VSRC vin_src 0 {vdd/2}
VDUTY0 duty0 0 0
VDUTY1 duty1 0 0
VHOLD hold 0 0

* Start every integrator charged to the full supply, the two of a section in
* opposite senses, and the hold node empty. These override the fixture's idle state.
.ic v(xdut.xcore.x11)=0 v(xdut.xcore.o11)={vdd} v(xdut.xcore.x12)={vdd} v(xdut.xcore.o12)=0
.ic v(xdut.xcore.x21)=0 v(xdut.xcore.o21)={vdd} v(xdut.xcore.x22)={vdd} v(vout)=0
.ic v(xdut.xcore.held)=0

.control
set num_threads=1
save v(vout) v(xdut.xcore.p2) v(mclk)
tran 0.2n 5u
wrdata wave.txt v(vout) v(xdut.xcore.p2) v(mclk)
.endc
.end
