* balfilt bench fixture
.include $ROOT/cells/balfilt.spice
.include $ROOT/cells/balfilt_core.spice
.include $ROOT/benches/seq_cosim.spi
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sampling period and MCLK slot
.param tsample={1/14.3e6} tslot={tsample/8}

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* master clock through 50 ohm with 1 ns edges
VCLK mclk_src 0 pulse(0 {vddd} {tslot/2} 1n 1n {tslot/2-1n} {tslot})
RCLK mclk_src mclk 50

* reset held for two periods and released between clock edges
VRST rstn_src 0 pwl(0 0 {2*tsample} 0 {2*tsample+1n} {vddd})
RRST rstn_src rstn 50

* input through 50 ohm
RIN vin_src vin 50

Xdut vin vout vcm mclk rstn duty0 duty1 hold vdd vddd 0 balfilt

* 2 pF load at VOUT, the input that reads it
XLOAD vout 0 cap_cmim w=36.5u l=36.5u

* A 1 Tohm shunt on every node lets the operating point solve the floating capacitor plates
* and switch-side nodes. It leaks about 2 pA, which moves a 1 pF node by 0.1 uV in a period.
.option rshunt=1e12

* Start the phases in slot 7, because the cross-coupled NANDs have no unique operating point
.nodeset v(xdut.xcore.sh)={vdd} v(xdut.xcore.shb)=0 v(xdut.xcore.p1)=0 v(xdut.xcore.p1b)={vdd} v(xdut.xcore.p2)=0 v(xdut.xcore.p2b)={vdd}
.nodeset v(xdut.xcore.en)=0 v(xdut.xcore.enb)={vdd}

* Start the bias generator's boost finished. Without this the operating point at tt failed and
* fell back to a transient, which began as a power-up with the boost running.
* The first names are those of the core's schematic, the second those of its flat extraction;
* ngspice warns of the names that the run does not hold and ignores them, but it stops on a
* missing node whose value is an expression (syntax error), so the high nodes are preset to 3 V
* at every corner.
.nodeset v(xdut.xcore.xbias.timer)=0
.nodeset v(xdut.xcore.xbias.timer_a)=3
.nodeset v(xdut.xcore.xbias.boost)=0
.nodeset v(xdut.xcore.xbias.boost_b)=3
.nodeset v(xdut.xcore.xbias.boost_late)=0
.nodeset v(xdut.xcore.xbias.boost_late_b)=3
.nodeset v(xdut.xcore.xbias_timer)=0
.nodeset v(xdut.xcore.xbias_timer_a)=3
.nodeset v(xdut.xcore.xbias_boost)=0
.nodeset v(xdut.xcore.xbias_boost_b)=3
.nodeset v(xdut.xcore.xbias_boost_late)=0
.nodeset v(xdut.xcore.xbias_boost_late_b)=3

* Start the integrators empty, as after a long idle at VIN = VDD/2.
* The shunt would otherwise set their floating nodes, and the charge left on the integrating
* capacitors would take the first microseconds of every run to work off.
.ic v(xdut.xcore.x11)={vdd/2} v(xdut.xcore.o11)={vdd/2} v(xdut.xcore.x12)={vdd/2} v(xdut.xcore.o12)={vdd/2}
.ic v(xdut.xcore.x21)={vdd/2} v(xdut.xcore.o21)={vdd/2} v(xdut.xcore.x22)={vdd/2} v(vout)={vdd/2}
.ic v(xdut.xcore.held)={vdd/2}
