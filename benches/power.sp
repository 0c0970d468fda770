balfilt supply power at 50% bias duty
.include $ROOT/benches/fixture.spi

VSRC vin_src 0 {vdd/2}
* bias-on slots of 8: 4 to 7 set DUTY, 8 asserts HOLD
.param bias_slots=4
VDUTY0 duty0 0 {bias_slots == 5 || bias_slots == 7 ? vddd : 0}
VDUTY1 duty1 0 {bias_slots == 6 || bias_slots == 7 ? vddd : 0}
VHOLD hold 0 {bias_slots == 8 ? vddd : 0}

.control
set num_threads=1
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 0.2n 1.4u
* average over ten whole periods once the filter has settled
meas tran i_vdd avg i(vdd) from=0.7u to=1.3993u
meas tran i_vddd avg i(vddd) from=0.7u to=1.3993u
let avg_mw = -1e3 * (v(vdd)[0] * i_vdd + v(vddd)[0] * i_vddd)
* VDDD feeds the level shifters and output buffers only, because d_cosim draws no supply current
let vddd_mw = -1e3 * v(vddd)[0] * i_vddd
echo "avg_mw = $&avg_mw"
echo "vddd_mw = $&vddd_mw"
.endc
.end
